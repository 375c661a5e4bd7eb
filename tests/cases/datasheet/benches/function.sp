* Whole macro (known-answer case)
.include ../ip/ldo.spice
vdd VDD 0 {vdd}
xdut VDD 0 VOUT EN ldo
* xnot VDD 0 VOUT EN ldo_pass
.end
