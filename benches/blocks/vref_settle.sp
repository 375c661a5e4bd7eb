ldo_vref block bench: VREF's settling after ENR, and its recovery from a kick on the bias line
* VDD present from t = 0 (0 to vdd in 10 us); ENR rises at 50 us through 1 kOhm, 10 ns edges. Loads as
* in vref_start.sp. VREF's final value is its mean over 350-450 us after ENR, a window that must be flat
* (vref_flat_pct); at 500 us a 2 nA, 2 us pulse draws 4 fC from VBN (some 3 mV on its 1.3 pF), as a
* consumer's switching edge does in the macro (the amplifier's boost end: VBN -3.5 mV, VBP +2.8 mV).
* Figures:
*   t_settle_us    ENR rise to VREF within 0.05 % of its final value for good (before the kick)
*   vref_flat_pct  VREF's spread over the final value's window, in % of it
*   kick_pct       VREF's largest excursion after the 4 fC kick on VBN, in % of its value at the kick
*   t_kick_us      the kick to VREF back within 0.05 % of that value for good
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
Ikick vbn 0 pwl(0 0 500u 0 500.1u 2n 502u 2n 502.1u 0)

.control
set num_threads=1
save v(vdd) v(vref) v(enr)
tran 50n 800u 0 200n
let hv = v(vdd)/2
meas tran t_en when v(enr)=hv rise=1
meas tran vfin avg v(vref) from=400u to=500u
meas tran vhi max v(vref) from=400u to=500u
meas tran vlo min v(vref) from=400u to=500u
let vref_flat_pct = (vhi - vlo)/vfin*100
let err = abs(v(vref)/vfin - 1)
meas tran t_s when err=5e-4 cross=last from=50u to=500u
let t_settle_us = (t_s - t_en)*1e6
meas tran vk0 find v(vref) at=500u
let errk = abs(v(vref)/vk0 - 1)
meas tran ek max errk from=500u to=800u
let kick_pct = ek*100
let t_kick_us = 0
if ek > 5e-4
  meas tran t_k when errk=5e-4 cross=last from=500u to=800u
  let t_kick_us = (t_k - 500u)*1e6
end
echo "t_settle_us = $&t_settle_us"
echo "vref_flat_pct = $&vref_flat_pct"
echo "kick_pct = $&kick_pct"
echo "t_kick_us = $&t_kick_us"
.endc
.end
