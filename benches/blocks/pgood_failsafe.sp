ldo_pgood supply current by state and fail-safe under a collapsing supply
* Stand-ins: VREF 0.6 V behind 1 MOhm; VBN from a diode-connected sg13_hv_nmos w=1u l=4u fed by 50 nA
* (1 pF on it for the other blocks' gate loads); logic inputs through 1 kOhm; PG loaded with 50 fF.
*  xd  code 8, {vdd}: supply current with PG high, PG low, standby (ENA = 0, VBN alive), power-down
*      (ENA = 0, VBN = 0)
*  xe  code 8: VDD 1.8 -> 0.9 V, 1.1 ms at 0.9 V, -> 0 V and back to 1.8 V; VREF and the bias current
*      collapse smoothly below VDD = 1.1 V and RDY (stand-in) falls when VREF is 3 % low, as ldo_vref
*      states; ENA stays tied to VDD: pg_lowvdd_max_v is PG's highest level while VDD < 1.3 V
*  xf  as xe, but VBN is pulled to 0 and VREF drops within 2 us as VDD passes 1.1 V, and RDY stays tied
*      to VDD: with neither reference nor bias nor RDY to rely on, PG must not float high
.include ../../ip/ldo_pgood.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.8
.options method=gear reltol=1e-4

* ---- shared stand-ins at {vdd} --------------------------------------------------------------------
vdds vdds 0 {vdd}
.param vref=0.6
vref vref_s 0 {vref}
rref vref_s vref 1meg
vhi  hi_s 0 {vdd}
rhi  hi_s hi 1k
rlo  lo_s 0 1k
vlo  lo_s 0 0
rt3  hi t3 1k
rt3b lo t3b 1k
rt0b hi t0b 1k

* ---- xd: supply current by state ----------------------------------------------------------------------
vddd vddd 0 {vdd}
ibd  vdds vbnd pwl(0 50n 2.4m 50n 2.40001m 0)
xmbd vbnd vbnd 0 0 sg13_hv_nmos w=1u l=4u
cbnd vbnd 0 1p
vinpd inpd_s 0 pwl(0 {1.02*vref} 0.8m {1.02*vref} 0.80001m {0.90*vref})
rinpd inpd_s inpd 1k
venad enad_s 0 pwl(0 {vdd} 1.6m {vdd} 1.60001m 0)
renad enad_s enad 1k
xd vddd 0 enad hi inpd vref pgd vbnd 0 t3 lo lo lo t3b hi hi t0b ldo_pgood
cpgd pgd 0 50f

* ---- xe: collapse of VDD, VREF and bias -------------------------------------------------------------
* VDD 1.8 -> 0.9 V (0.2-0.9 ms), held, -> 0 (2.0-2.6 ms), back to 1.8 V (2.7-3.3 ms).
* bias: the diode fed from VDD through 24 MOhm (50 nA at 1.8 V, falling with VDD, none below 0.6 V);
* VREF and INP fade to 0 while VDD passes 1.15 -> 1.05 V; RDY falls when VREF is 3 % low
vdde vdde 0 pwl(0 1.8 0.2m 1.8 0.9m 0.9 2.0m 0.9 2.6m 0 2.7m 0 3.3m 1.8)
rbe  vdde vbne 24meg
xmbe vbne vbne 0 0 sg13_hv_nmos w=1u l=4u
cbne vbne 0 1p
vre  re_s 0 pwl(0 0.6 0.706m 0.6 0.783m 0 3.05m 0 3.083m 0.6)
rre  re_s re 1meg
vie  ie_s 0 pwl(0 0.612 0.706m 0.612 0.783m 0 3.05m 0 3.083m 0.612)
rie  ie_s ie 1k
vge  ge 0 pwl(0 1 0.708m 1 0.709m 0 3.082m 0 3.083m 1)
brye rye_s 0 v = v(vdde)*v(ge)
rrye rye_s rye 1k
rhie vdde hie 1k
rloe loe 0 1k
xe vdde 0 hie rye ie re pge vbne 0 hie loe loe loe loe hie hie hie ldo_pgood
cpge pge 0 50f

* ---- xf: abrupt collapse, RDY stuck high ----------------------------------------------------------
* VBN switched to 0, VREF and INP dropped in 2 us as VDD passes 1.1 V (0.744 ms), back at 3.067 ms
vddf vddf 0 pwl(0 1.8 0.2m 1.8 0.9m 0.9 2.0m 0.9 2.6m 0 2.7m 0 3.3m 1.8)
vgf  gf 0 pwl(0 0 0.744m 0 0.746m 1 3.066m 1 3.068m 0)
rbf  vddf vbnf 24meg
sbf  vbnf 0 gf 0 swf
.model swf sw(vt=0.5 vh=0.1 ron=1k roff=1e15)
xmbf vbnf vbnf 0 0 sg13_hv_nmos w=1u l=4u
cbnf vbnf 0 1p
brf  rf_s 0 v = 0.6*(1-v(gf))
rrf  rf_s rf 1meg
bif  if_s 0 v = 0.612*(1-v(gf))
rif  if_s if 1k
rhif vddf hif 1k
rlof lof 0 1k
xf vddf 0 hif hif if rf pgf vbnf 0 hif lof lof lof lof hif hif hif ldo_pgood
cpgf pgf 0 50f

.control
set num_threads=1
save vddd pgd vdde pge vddf pgf i(vddd)
tran 0.5u 3.3m
* supply current by state (nA)
meas tran ion  avg i(vddd) from=0.4m to=0.8m
meas tran ilow avg i(vddd) from=1.3m to=1.6m
meas tran isb  avg i(vddd) from=2.0m to=2.4m
meas tran ipd  avg i(vddd) from=2.8m to=3.3m
let idd_pg_high_na = -ion*1e9
let idd_pg_low_na = -ilow*1e9
let idd_standby_na = -isb*1e9
let idd_pd_na = -ipd*1e9
echo "idd_pg_high_na = $&idd_pg_high_na"
echo "idd_pg_low_na = $&idd_pg_low_na"
echo "idd_standby_na = $&idd_standby_na"
echo "idd_pd_na = $&idd_pd_na"
* collapse: PG's highest level while VDD < 1.3 V (0.6 ms to 3.12 ms), and PG high again at the end
* (pge_end_v, pgf_end_v: VDD back above 1.75 V)
meas tran pg_lowvdd_max_v max v(pge) from=0.6m to=3.12m
meas tran pgf_lowvdd_max_v max v(pgf) from=0.6m to=3.12m
meas tran pge_end_v max v(pge) from=3.25m to=3.3m
meas tran pgf_end_v max v(pgf) from=3.25m to=3.3m
.endc
.end
