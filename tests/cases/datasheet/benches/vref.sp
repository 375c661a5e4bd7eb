* Reference alone (known-answer case)
vdd vdd 0 {vdd}
xdut vdd 0 enr vref ldo_vref w=1u
.end
