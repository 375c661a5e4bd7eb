ldo_vref block bench: start on ENR rise, RDY time, VREF, bias current and supply current
* VDD present from t = 0 (0 to vdd in 10 us); ENR rises at 50 us through 1 kOhm, 10 ns edges.
* Loads: VREF 0.3 pF (gates of the filter pseudo-resistor and pgood comparator), VBN 1 pF
* (about 10 mirror gates) plus one real mirror device that reads IB into 0.6 V, VBP 0.5 pF.
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../ip/ldo_vref.spice
.param vdd=1.8
.option method=gear reltol=1e-4

Vdd vdd 0 pwl(0 0 10u {vdd})
Ven en_s 0 pwl(0 0 50u 0 50.01u {vdd})
Ren en_s enr 1k
xdut vdd 0 enr vref vbn vbp rdy ldo_vref
Cvref vref 0 0.3p
Cvbn vbn 0 1p
Cvbp vbp vdd 0.5p
xmt ib_d vbn 0 0 sg13_hv_nmos w=1u l=4u
Vib ib_d 0 0.6
Crdy rdy 0 5f

.control
set num_threads=1
save v(vdd) v(vref) v(rdy) v(enr) v(vbn) v(vbp) i(vdd) i(vib)
tran 20n 300u
let hv = v(vdd)/2
meas tran t_en when v(enr)=hv rise=1
meas tran t_r when v(rdy)=hv rise=1
let t_rdy_us = (t_r - t_en)*1e6
meas tran vref_m find v(vref) at=290u
meas tran ib_a find i(vib) at=300u
let ib_na = -ib_a*1e9
meas tran idd_a avg i(vdd) from=250u to=300u
let idd_ua = -idd_a*1e6
echo "t_rdy_us = $&t_rdy_us"
echo "vref_v = $&vref_m"
echo "ib_na = $&ib_na"
echo "idd_ua = $&idd_ua"
.endc
.end
