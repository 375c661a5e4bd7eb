ldo_pgood thresholds, delays, dip filter and VDD-good trip over trim codes
* Stand-ins: VREF 0.540 V (VREF_NOM) behind 1 MOhm; VBN from a diode-connected sg13_hv_nmos w=1u l=4u fed by 50 nA;
* logic inputs through 1 kOhm with 10 ns edges; PG loaded with 50 fF; VFALL (the supply-fall flag) at 0. VBN carries 1 pF for the gate
* loads of the other blocks on that rail (without it the solver stalls on the lone high-impedance node).
*  xa  code 8, {vdd}: INP ramps 0.94 -> 1.02 VREF in 1 ms and back in 1 ms: rise_pct, fall_pct
*      (95 x INP/INN where the comparator output CMP switches; fall_pg_pct where PG itself falls)
*  xb  code 8, {vdd}: INP steps 0.90 -> 1.02 VREF (t_rise_us), dips to 0.90 VREF for 50 us and
*      200 us (pg_after_dip50, pg_after_dip200: lowest PG level over the dip and 30 us after, 0/1),
*      then RDY and ENA pulses low (t_fail_rdy_us, t_fail_ena_us: PG fall delay)
*  xc0, xc8, xc15  codes 0, 8, 15, VREF = 1.2 a(code): VDD 2.2 -> 1.0 V (0.8 V/ms) and back:
*      vdd_trip_v (PG falls), vdd_rise_v (PG rises)
* Current and the fail-safe under a collapsing supply are in pgood_failsafe.sp.
.include ../../ip/ldo_pgood.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.8
.param vref=0.540
.options method=gear reltol=1e-4

* ---- shared stand-ins at {vdd} --------------------------------------------------------------------
vdds vdds 0 {vdd}
* one VBN stand-in per instance, as each block has its own mirror branch from ldo_vref
iba vdds vbna 50n
xmba vbna vbna 0 0 sg13_hv_nmos w=1u l=4u
cbna vbna 0 1p
ibb vdds vbnb 50n
xmbb vbnb vbnb 0 0 sg13_hv_nmos w=1u l=4u
cbnb vbnb 0 1p
ibc0 vdds vbnc0 50n
xmbc0 vbnc0 vbnc0 0 0 sg13_hv_nmos w=1u l=4u
cbnc0 vbnc0 0 1p
ibc8 vdds vbnc8 50n
xmbc8 vbnc8 vbnc8 0 0 sg13_hv_nmos w=1u l=4u
cbnc8 vbnc8 0 1p
ibc15 vdds vbnc15 50n
xmbc15 vbnc15 vbnc15 0 0 sg13_hv_nmos w=1u l=4u
cbnc15 vbnc15 0 1p
vref vref_s 0 {vref}
rref vref_s vref 1meg
vhi  hi_s 0 {vdd}
rhi  hi_s hi 1k
rlo  lo_s 0 1k
vlo  lo_s 0 0
* code 8 = 1000
rt3  hi t3 1k
rt3b lo t3b 1k
rt0  lo t0 1k
rt0b hi t0b 1k

* ---- xa: slow ramps ---------------------------------------------------------------------------
vdda vdda 0 {vdd}
vinpa inpa_s 0 pwl(0 {0.94*vref} 0.1m {0.94*vref} 1.1m {1.02*vref} 1.2m {1.02*vref} 2.2m {0.94*vref})
rinpa inpa_s inpa 1k
xa vdda 0 hi hi inpa vref pga vbna 0 t3 lo lo lo t3b hi hi t0b ldo_pgood
cpga pga 0 50f

* ---- xb: step, dips, fail-safe --------------------------------------------------------------------
vddb vddb 0 {vdd}
vinpb inpb_s 0 pwl(0 {0.90*vref} 0.3m {0.90*vref} 0.30001m {1.02*vref}
+ 1m {1.02*vref} 1.00001m {0.90*vref} 1.05m {0.90*vref} 1.05001m {1.02*vref}
+ 1.5m {1.02*vref} 1.50001m {0.90*vref} 1.7m {0.90*vref} 1.70001m {1.02*vref})
rinpb inpb_s inpb 1k
vrdyb rdyb_s 0 pwl(0 {vdd} 2.2m {vdd} 2.20001m 0 2.3m 0 2.30001m {vdd})
rrdyb rdyb_s rdyb 1k
venab enab_s 0 pwl(0 {vdd} 2.6m {vdd} 2.60001m 0 2.7m 0 2.70001m {vdd})
renab enab_s enab 1k
xb vddb 0 enab rdyb inpb vref pgb vbnb 0 t3 lo lo lo t3b hi hi t0b ldo_pgood
cpgb pgb 0 50f

* ---- xc: VDD trip over codes (each with its own supply, code and scaled VREF) ------------------------
.param a0=0.540/(1-8*0.0143) a15=0.540/(1+7*0.0143)
vddc vddc 0 pwl(0 2.2 0.2m 2.2 1.7m 1.0 3.2m 2.2)
rhic vddc hic 1k
rloc loc 0 1k
* code 0: VREF 0.6063
vr0  r0_s 0 {a0}
rr0  r0_s r0 1meg
vi0  i0_s 0 {1.02*a0}
ri0  i0_s i0 1k
xc0 vddc 0 hic hic i0 r0 pgc0 vbnc0 0 loc loc loc loc hic hic hic hic ldo_pgood
* code 8: VREF 0.540
vi8  i8_s 0 {1.02*vref}
ri8  i8_s i8 1k
xc8 vddc 0 hic hic i8 vref pgc8 vbnc8 0 hic loc loc loc loc hic hic hic ldo_pgood
* code 15: VREF 0.4881
vr15 r15_s 0 {a15}
rr15 r15_s r15 1meg
vi15 i15_s 0 {1.02*a15}
ri15 i15_s i15 1k
xc15 vddc 0 hic hic i15 r15 pgc15 vbnc15 0 hic hic hic hic loc loc loc loc ldo_pgood
cpgc0 pgc0 0 50f
cpgc8 pgc8 0 50f
cpgc15 pgc15 0 50f

.control
set num_threads=1
save vdda inpa vref pga xa.cmp vddb pgb vddc pgc0 pgc8 pgc15
tran 1u 3.3m
let vh = v(vdda)[0]/2
* thresholds where the comparator output CMP switches, then where PG itself falls
meas tran vinr find v(inpa) when v(xa.cmp)=$&vh rise=1 td=0.1m
meas tran vinf find v(inpa) when v(xa.cmp)=$&vh fall=1 td=1.2m
meas tran vinpf find v(inpa) when v(pga)=$&vh fall=1 td=1.2m
let rise_pct = 95*vinr/v(vref)[0]
let fall_pct = 95*vinf/v(vref)[0]
let fall_pg_pct = 95*vinpf/v(vref)[0]
echo "rise_pct = $&rise_pct"
echo "fall_pct = $&fall_pct"
echo "fall_pg_pct = $&fall_pg_pct"
* rising delay after the step at 0.3 ms
meas tran tpr when v(pgb)=$&vh rise=1 td=0.3m
let t_rise_us = (tpr - 0.3m)*1e6
echo "t_rise_us = $&t_rise_us"
* dips at 1.0 ms (50 us) and 1.5 ms (200 us): lowest PG over the dip and 30 us after, as 0/1
meas tran pmin50 min v(pgb) from=1m to=1.08m
meas tran pmin200 min v(pgb) from=1.5m to=1.73m
let pg_after_dip50 = (pmin50/v(vddb)[0]) gt 0.5
let pg_after_dip200 = (pmin200/v(vddb)[0]) gt 0.5
echo "pg_after_dip50 = $&pg_after_dip50"
echo "pg_after_dip200 = $&pg_after_dip200"
meas tran tdf when v(pgb)=$&vh fall=1 td=1.5m
let t_dip_fall_us = (tdf - 1.5m)*1e6
echo "t_dip_fall_us = $&t_dip_fall_us"
* fail-safe: PG fall delay after RDY (2.2 ms) and ENA (2.6 ms) fall
meas tran tfr when v(pgb)=$&vh fall=1 td=2.2m
meas tran tfe when v(pgb)=$&vh fall=1 td=2.6m
let t_fail_rdy_us = (tfr - 2.2m)*1e6
let t_fail_ena_us = (tfe - 2.6m)*1e6
echo "t_fail_rdy_us = $&t_fail_rdy_us"
echo "t_fail_ena_us = $&t_fail_ena_us"
* VDD-good trip per code: PG falls (VDD going down) and rises again (VDD going up)
let pgr0 = v(pgc0)/v(vddc)
let pgr8 = v(pgc8)/v(vddc)
let pgr15 = v(pgc15)/v(vddc)
meas tran tf0 when pgr0=0.5 fall=1 td=0.2m
meas tran tr0 when pgr0=0.5 rise=1 td=1.7m
meas tran tf8 when pgr8=0.5 fall=1 td=0.2m
meas tran tr8 when pgr8=0.5 rise=1 td=1.7m
meas tran tf15 when pgr15=0.5 fall=1 td=0.2m
meas tran tr15 when pgr15=0.5 rise=1 td=1.7m
meas tran vdd_trip_v_code0 find v(vddc) at=tf0
meas tran vdd_rise_v_code0 find v(vddc) at=tr0
meas tran vdd_trip_v_code8 find v(vddc) at=tf8
meas tran vdd_rise_v_code8 find v(vddc) at=tr8
meas tran vdd_trip_v_code15 find v(vddc) at=tf15
meas tran vdd_rise_v_code15 find v(vddc) at=tr15
.endc
.end
