pgood_vos: the offsets of ldo_pgood's two comparators, for their spread over mismatch seeds (review A4)
* Block bench of ldo_pgood alone (the stand-ins of pgood_thresholds.sp: VREF 0.540 V behind 1 MOhm,
* VBN from a diode fed by 50 nA, logic through 1 kOhm, PG on 50 fF). Code 8.
*  xa  INP ramps 0.94 -> 1.02 VREF in 1 ms at 1.8 V: where the comparator output CMP rises
*  xc  VDD rises 1.25 -> 1.55 V in 1 ms (from below the trip, PG low), INP held good: where PG rises
* Prints (sigma over seeds is each comparator's input-referred offset sigma; the mean is the
* systematic trip, shown by pgood_thresholds.sp):
*   cmp_rise_mv  INP at CMP's rise, mV (PG comparator, FBPG against VREF; its hysteresis is applied
*                on the falling side, so the rising trip is the bare comparison)
*   vok_rise_mv  VDD at PG's rise on the rising supply times the code-8 tap ratio b8 = 0.540 / 1.39,
*                mV: the VDD-good comparator's input at its trip, with the tap divider's mismatch
*   vdd_rise_v   VDD at PG's rise, for reading
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.8
.param vref=0.540
.include ../../ip/ldo_pgood.spice

* every supply rises from 0 V in 20 us: the operating point at t = 0 is the trivial one (an operating
* point at full supply failed to converge on some seeds of larger comparator devices)
vdds vdds 0 pwl(0 0 20u {vdd})
iba vdds vbna 50n
xmba vbna vbna 0 0 sg13_hv_nmos w=1u l=4u
cbna vbna 0 1p
vrefs vref_s 0 pwl(0 0 20u {vref})
rref vref_s vref 1meg
vhi  hi_s 0 pwl(0 0 20u {vdd})
rhi  hi_s hi 1k
rlo  lo 0 1k
rt3  hi t3 1k
rt3b lo t3b 1k
rt0  lo t0 1k
rt0b hi t0b 1k

* xa: slow ramp of INP at code 8
vdda vdda 0 pwl(0 0 20u {vdd})
vinpa inpa_s 0 pwl(0 0 20u {0.94*vref} 0.1m {0.94*vref} 1.1m {1.02*vref})
rinpa inpa_s inpa 1k
xa vdda 0 hi hi inpa vref pga vbna 0 t3 lo lo lo t3b hi hi t0b ldo_pgood
cpga pga 0 50f

* xc: the supply's rise at code 8, INP held at 1.02 VREF; its own bias from its own supply
vddc vddc 0 pwl(0 0 20u 1.25 0.1m 1.25 1.1m 1.55)
ibc vddc vbnc 50n
xmbc vbnc vbnc 0 0 sg13_hv_nmos w=1u l=4u
cbnc vbnc 0 1p
rhic vddc hic 1k
rloc loc 0 1k
vi8  i8_s 0 pwl(0 0 20u {1.02*vref})
ri8  i8_s i8 1k
xc vddc 0 hic hic i8 vref pgc vbnc 0 hic loc loc loc loc hic hic hic ldo_pgood
cpgc pgc 0 50f

* half of each supply, the logic threshold at which the outputs are read (bench sources)
bha ha 0 v = v(vdda)/2
bhc hc 0 v = v(vddc)/2

.control
set num_threads=1
save vdda inpa xa.cmp vddc pgc ha hc
tran 1u 1.1m 0 1u
meas tran vinr find v(inpa) when v(xa.cmp)=v(ha) rise=1 td=0.1m
meas tran tr when v(pgc)=v(hc) rise=1 td=0.1m
meas tran vdd_rise_v find v(vddc) at=tr
let cmp_rise_mv = vinr*1000
let vok_rise_mv = vdd_rise_v*0.540/1.39*1000
echo "cmp_rise_mv = $&cmp_rise_mv"
echo "vok_rise_mv = $&vok_rise_mv"
echo "vdd_rise_v = $&vdd_rise_v"
.endc
.end
