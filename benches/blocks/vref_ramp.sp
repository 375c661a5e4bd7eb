ldo_vref block bench: slow supply ramp (supercapacitor charged from 0 V)
* VDD 0 to {vdd} in 100 ms, ENR following VDD (as ldo_ctrl drives it with PD low), long time step.
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../ip/ldo_vref.spice
.param vdd=1.5
.option method=gear reltol=1e-4

Vdd vdd 0 pwl(0 0 100m {vdd})
Ren vdd enr 1k
xdut vdd 0 enr vref vbn vbp rdy ldo_vref
Cvref vref 0 0.3p
Cvbn vbn 0 1p
Cvbp vbp vdd 0.5p

.control
set num_threads=1
save v(vdd) v(vref) v(rdy)
tran 10u 120m 0 10u
meas tran vfin find v(vdd) at=119m
let hvf = vfin/2
meas tran t_r when v(rdy)=hvf rise=1
let t_rdy_ms = t_r*1e3
meas tran vdd_at_rdy find v(vdd) at=t_r
meas tran vref_at_rdy find v(vref) at=t_r
meas tran vref_v find v(vref) at=119m
meas tran rdy_end find v(rdy) at=119m
echo "t_rdy_ms = $&t_rdy_ms"
echo "vdd_at_rdy = $&vdd_at_rdy"
echo "vref_at_rdy = $&vref_at_rdy"
echo "vref_v = $&vref_v"
echo "rdy_end = $&rdy_end"
.endc
.end
