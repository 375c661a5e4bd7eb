* Pass device alone (known-answer case)
vdd vdd 0 {vdd}
xdut vdd 0 gate vout ldo_pass
.end
