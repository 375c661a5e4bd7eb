* Amplifier of the known-answer case.
.subckt ldo_ota VDD VSS INP INN OUT
r1 INP OUT 1e9
.ends
