* Reference of the known-answer case.
.subckt ldo_vref VDD VSS ENR VREF
r1 VDD VREF 1e9
.ends
