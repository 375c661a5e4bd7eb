* Top cell of the known-answer case: three blocks.
.include ldo_vref.spice
.subckt ldo VDD VSS VOUT EN
xref VDD VSS EN VREF ldo_vref
xamp VDD VSS VREF FB GATE
+ ldo_ota
xpass VDD VSS GATE VOUT ldo_pass
.ends
