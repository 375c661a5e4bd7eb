* Pass device of the known-answer case.
.subckt ldo_pass VDD VSS GATE VOUT
r1 VDD VOUT 1e6
.ends
