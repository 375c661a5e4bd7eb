ldo_vref block bench: start from the zero-current state with VDD already present
* All nodes at 0 V (uic), VDD and ENR at {vdd} from t = 0; run at ss_cold (1.5 V) and ff_hot (2.2 V).
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../ip/ldo_vref.spice
.param vdd=1.8
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Ren vdd enr 1k
xdut vdd 0 enr vref vbn vbp rdy ldo_vref
Cvref vref 0 0.3p
Cvbn vbn 0 1p
Cvbp vbp vdd 0.5p
xmt ib_d vbn 0 0 sg13_hv_nmos w=1u l=4u
Vib ib_d 0 0.6

.control
set num_threads=1
save v(vdd) v(vref) v(rdy) i(vib)
tran 20n 300u uic
let hv = v(vdd)/2
meas tran t_r when v(rdy)=hv rise=1
let t_rdy_us = t_r*1e6
meas tran vref_v find v(vref) at=290u
meas tran ib_a find i(vib) at=300u
let ib_na = -ib_a*1e9
echo "t_rdy_us = $&t_rdy_us"
echo "vref_v = $&vref_v"
echo "ib_na = $&ib_na"
.endc
.end
