ldo_vref block bench: power-down (ENR = 0) supply current and clamped outputs
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../ip/ldo_vref.spice
.param vdd=1.8
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Ven enr 0 0
xdut vdd 0 enr vref vbn vbp rdy ldo_vref
Cvref vref 0 0.3p
Cvbn vbn 0 1p
Cvbp vbp vdd 0.5p

.control
set num_threads=1
save v(vdd) v(vref) v(vbn) v(vbp) v(rdy) i(vdd)
tran 100n 200u
meas tran idd_a avg i(vdd) from=100u to=200u
let ipd_na = -idd_a*1e9
meas tran vref_v find v(vref) at=200u
meas tran vbn_v find v(vbn) at=200u
meas tran vbp_v find v(vbp) at=200u
meas tran rdy_v find v(rdy) at=200u
echo "ipd_na = $&ipd_na"
echo "vref_v = $&vref_v"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "rdy_v = $&rdy_v"
.endc
.end
