* ldo_pgood -- power-good of the ldo macro.
*
* PG = 1 when VOUT is above 95 % (FBPG = INP above VREF = INN), back to 0 when it falls below 92 %;
* a dip below 92 % shorter than the timer (about 150 us at tt) is ignored (review R8); PG is forced
* low at once while ENA = 0, RDY = 0 or VDD is below about 1.41 V (review R10).
*
*   bias       one 15 nA branch mirrored from VBN (the only VBN consumer) into a local PMOS diode
*              VBPL; every other current is a PMOS copy of it with l = 4u (5 nA per 1u of width),
*              so ratios hold and the whole block is off when ENA = 0 or VBN = 0.
*   CMP        PMOS-input two-stage comparator, INP against INN. Hysteresis inside: when the output
*              is good the NMOS mirror of the first stage gains 50 % width, so the INP side must carry
*              1.5x the INN side current: the trip moves down by ln(1.5)/(gm/I) = about 18 mV at 27 C
*              (3 % of VREF, 95 % -> 92 %; the pair sits near weak inversion, gm/I about 22/V).
*              Chosen over switching the input level because INP is a single tap of the output
*              divider and INN (VREF) has 1 MOhm source impedance: neither can be divided here.
*   VDD-good   rhigh divider VDD -> VSS (40 MOhm, 45 nA at 1.8 V) with 16 taps b(code); a 4-level
*              tree of transmission gates driven by T3..T0 picks b(code) = b8/(1 + 0.0143 (code - 8)),
*              b8 = VREF_NOM/1.39, the same law as the output divider, so that VREF/b(code) = 1.39 V on
*              every trimmed part; a second comparator with a little hysteresis compares it with VREF.
*              Centred at 1.39 V, not 1.44 V (review A4, A15): the trip follows VREF, and an untrimmed
*              part (its trim may come from the 1.2 V domain it supplies) with VREF 5 % high must
*              still see VDD-good rise below 1.49 V at 1.5 V; at 1.44 V 4 of 10 seeds at ss_cold
*              never raised PG. The floor of the range is kept by ldo_vref's RDY, which falls on lost
*              headroom, and by this comparator's own falling trip (about 1.36 V nominal).
*              Four bits, not three: with the same law the only error left is the trim half step
*              (0.72 %); three bits would add +-1.4 % and leave little room for comparator offset in
*              the 1.35-1.5 V window.
*   timer      slow falling edge: while CMP = 0 a 2.5 nA source charges 1.26 pF (cmim 29u x 29u) until
*              an NMOS detector (5 nA load) turns on: about 150 us at tt. CMP = 1 resets the
*              capacitor at once, so the rising edge is fast.
*   output     PG = NOR(FAIL, EXPIRED), FAIL = NAND(ENA, RDY, VOK): the fail-safe path bypasses the
*              timer, and FAIL also presets the timer to expired so PG can only rise through CMP.
*
* Fail-safe: every "good" level (O2M, O2V, TD high) is made by a PMOS current source copied from
* VBN and every "bad" level by an NMOS that needs no bias; with no bias the NMOS devices (wider,
* shorter, leakier) win, and the state held before the bias collapsed was already bad. A comparison
* with VREF reads "VDD good" once VREF itself collapses (and the local PMOS bias decays slowly after
* VBN stops), so a VREF-present guard (XREF) also forces VDD-good bad when VREF is below ~0.4 V.
* No static current in power-down: the VBN feeder, the divider and every PMOS source are switched
* off by ENA.

.subckt ldo_pgood VDD VSS ENA RDY INP INN PG VBN VFALL T3 T2 T1 T0 T3B T2B T1B T0B

* ---- local logic inverters (n 0.5u / p 1.5u, l 0.5u: minimal, trip near VDD/2) -------------------
xmp_ea  ENAB ENA VDD VDD sg13_hv_pmos w=1.5u l=0.5u  ; ENAB for power-down switches
xmn_ea  ENAB ENA VSS VSS sg13_hv_nmos w=0.5u l=0.5u

* ---- bias: VBN -> 15 nA -> local PMOS diode VBPL ---------------------------------------------------
xmn_bf  nbf  VBN  VSS VSS sg13_hv_nmos w=0.3u l=4u   ; 15 nA = 50 nA x 0.3u/1u (design.md mirror rule)
xmn_bs  VBPL ENA  nbf VSS sg13_hv_nmos w=1u   l=0.5u ; cuts the feeder in standby (VBN alive, ENA = 0)
xmp_bd  VBPL VBPL VDD VDD sg13_hv_pmos w=3u   l=4u   ; local diode: 15 nA, i.e. 5 nA per 1u at l = 4u
xmp_bo  VBPL ENA  VDD VDD sg13_hv_pmos w=0.5u l=0.5u ; ENA = 0: VBPL to VDD, every PMOS source off

* ---- CMP: INP against INN -----------------------------------------------------------------------
xmp_mt  tm   VBPL VDD VDD sg13_hv_pmos w=4u l=4u    ; tail 20 nA (10 nA a side: weak inversion)
xmp_m1  o1m  INP  tm  tm  sg13_hv_pmos w=32u l=2u   ; input pair, 64 um2 each, W/L 16 for weak inversion: at 32 um2 each
xmp_m2  am   INN  tm  tm  sg13_hv_pmos w=32u l=2u   ; with the 64 um2 mirror the trip's sigma was 2.36 mV over ten seeds (A4: 2 mV); bulk at the tail
xmn_m3  am   am   VSS VSS sg13_hv_nmos w=6u l=24u   ; mirror diode (INN side): 144 um2, so the mirror adds about
*                                                    1 mV at the input, not the 3 mV of a 1u/4u pair (review A4);
*                                                    pair and mirror at this area: 1.59 mV sigma (pgood_vos, tt)
xmn_m4  o1m  am   VSS VSS sg13_hv_nmos w=6u l=24u   ; mirror output: 1:1 gives the 95 % trip
xmn_m5b o1m  am   hm  VSS sg13_hv_nmos w=3u l=24u   ; +50 % mirror width: trip about 18 mV (3 %) lower
xmn_m4b hm   CMP  VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; hysteresis switch at the source, on while CMP = 1:
*                                                    on the drain side its gate charge kicked o1m
*                                                    against the switching and the loop ringed
xmn_m6  O2M  o1m  VSS VSS sg13_hv_nmos w=1u l=1u    ; second stage: INP low -> o1m high -> O2M low (bad)
xmp_m7  O2M  VBPL VDD VDD sg13_hv_pmos w=1u l=4u    ; 5 nA pull-up: "good" needs bias
xmn_m8  O2M  ENAB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; power-down: defined bad level, no floating gate
xmp_c1  CMPB O2M  VDD VDD sg13_hv_pmos w=1.5u l=0.5u ; CMPB
xmn_c1  CMPB O2M  VSS VSS sg13_hv_nmos w=0.5u l=0.5u
xmp_c2  CMP  CMPB VDD VDD sg13_hv_pmos w=1.5u l=0.5u ; CMP (hysteresis switch and timer)
xmn_c2  CMP  CMPB VSS VSS sg13_hv_nmos w=0.5u l=0.5u

* ---- VDD-good: rhigh divider, 16 taps ----------------------------------------------------------
* b(k) = b8/(1 + 0.0143 (k - 8)), b8 = VREF_NOM/1.39 = 0.540/1.39 (VREF_NOM of ldo_divider.spice);
* rhigh about 2.96 kOhm per um at w = 0.5u, 13529 um in all (40 MOhm).
xmp_dt  ntop ENAB VDD VDD sg13_hv_pmos w=2u l=0.5u   ; divider switch, about 30 kOhm << 40 MOhm;
*                                                      at the top so a weak switch reads VDD low
xr_t    ntop d0  VSS rhigh w=0.5u l=7594.2u   ; 1 - b(0)          22.45 MOhm
xr_0    d0   d1  VSS rhigh w=0.5u l=94.3u  ; b(0)  - b(1)       279 kOhm
xr_1    d1   d2  VSS rhigh w=0.5u l=91.4u   ; b(1)  - b(2)
xr_2    d2   d3  VSS rhigh w=0.5u l=88.5u
xr_3    d3   d4  VSS rhigh w=0.5u l=85.9u
xr_4    d4   d5  VSS rhigh w=0.5u l=83.3u
xr_5    d5   d6  VSS rhigh w=0.5u l=80.8u
xr_6    d6   d7  VSS rhigh w=0.5u l=78.5u
xr_7    d7   d8  VSS rhigh w=0.5u l=76.2u
xr_8    d8   d9  VSS rhigh w=0.5u l=74.1u
xr_9    d9   d10 VSS rhigh w=0.5u l=72.0u
xr_10   d10  d11 VSS rhigh w=0.5u l=70.1u
xr_11   d11  d12 VSS rhigh w=0.5u l=68.2u
xr_12   d12  d13 VSS rhigh w=0.5u l=66.3u
xr_13   d13  d14 VSS rhigh w=0.5u l=64.6u
xr_14   d14  d15 VSS rhigh w=0.5u l=62.9u   ; b(14) - b(15)      186 kOhm
xr_b    d15  VSS VSS rhigh w=0.5u l=4777.6u   ; b(15)              14.13 MOhm

* tap tree: 2:1 transmission-gate muxes, level 1 by T0, then T1, T2, T3 (code = 8 T3 + 4 T2 + 2 T1 + T0).
* Each gate is an NMOS (gate S, passes when S = 1) and a PMOS (gate SB, keeps the pass on at low VDD),
* both n 0.5u / p 0.5u, l 0.5u: they only charge a comparator gate (a few fF) from a 10 MOhm tap, so
* their on-resistance hardly matters; minimal size keeps their leakage at pA.
xg1_0an d0 T0B m1_0 VSS sg13_hv_nmos w=0.5u l=0.5u
xg1_0ap d0 T0 m1_0 VDD sg13_hv_pmos w=0.5u l=0.5u
xg1_0bn d1 T0 m1_0 VSS sg13_hv_nmos w=0.5u l=0.5u
xg1_0bp d1 T0B m1_0 VDD sg13_hv_pmos w=0.5u l=0.5u
xg1_1an d2 T0B m1_1 VSS sg13_hv_nmos w=0.5u l=0.5u
xg1_1ap d2 T0 m1_1 VDD sg13_hv_pmos w=0.5u l=0.5u
xg1_1bn d3 T0 m1_1 VSS sg13_hv_nmos w=0.5u l=0.5u
xg1_1bp d3 T0B m1_1 VDD sg13_hv_pmos w=0.5u l=0.5u
xg1_2an d4 T0B m1_2 VSS sg13_hv_nmos w=0.5u l=0.5u
xg1_2ap d4 T0 m1_2 VDD sg13_hv_pmos w=0.5u l=0.5u
xg1_2bn d5 T0 m1_2 VSS sg13_hv_nmos w=0.5u l=0.5u
xg1_2bp d5 T0B m1_2 VDD sg13_hv_pmos w=0.5u l=0.5u
xg1_3an d6 T0B m1_3 VSS sg13_hv_nmos w=0.5u l=0.5u
xg1_3ap d6 T0 m1_3 VDD sg13_hv_pmos w=0.5u l=0.5u
xg1_3bn d7 T0 m1_3 VSS sg13_hv_nmos w=0.5u l=0.5u
xg1_3bp d7 T0B m1_3 VDD sg13_hv_pmos w=0.5u l=0.5u
xg1_4an d8 T0B m1_4 VSS sg13_hv_nmos w=0.5u l=0.5u
xg1_4ap d8 T0 m1_4 VDD sg13_hv_pmos w=0.5u l=0.5u
xg1_4bn d9 T0 m1_4 VSS sg13_hv_nmos w=0.5u l=0.5u
xg1_4bp d9 T0B m1_4 VDD sg13_hv_pmos w=0.5u l=0.5u
xg1_5an d10 T0B m1_5 VSS sg13_hv_nmos w=0.5u l=0.5u
xg1_5ap d10 T0 m1_5 VDD sg13_hv_pmos w=0.5u l=0.5u
xg1_5bn d11 T0 m1_5 VSS sg13_hv_nmos w=0.5u l=0.5u
xg1_5bp d11 T0B m1_5 VDD sg13_hv_pmos w=0.5u l=0.5u
xg1_6an d12 T0B m1_6 VSS sg13_hv_nmos w=0.5u l=0.5u
xg1_6ap d12 T0 m1_6 VDD sg13_hv_pmos w=0.5u l=0.5u
xg1_6bn d13 T0 m1_6 VSS sg13_hv_nmos w=0.5u l=0.5u
xg1_6bp d13 T0B m1_6 VDD sg13_hv_pmos w=0.5u l=0.5u
xg1_7an d14 T0B m1_7 VSS sg13_hv_nmos w=0.5u l=0.5u
xg1_7ap d14 T0 m1_7 VDD sg13_hv_pmos w=0.5u l=0.5u
xg1_7bn d15 T0 m1_7 VSS sg13_hv_nmos w=0.5u l=0.5u
xg1_7bp d15 T0B m1_7 VDD sg13_hv_pmos w=0.5u l=0.5u
xg2_0an m1_0 T1B m2_0 VSS sg13_hv_nmos w=0.5u l=0.5u
xg2_0ap m1_0 T1 m2_0 VDD sg13_hv_pmos w=0.5u l=0.5u
xg2_0bn m1_1 T1 m2_0 VSS sg13_hv_nmos w=0.5u l=0.5u
xg2_0bp m1_1 T1B m2_0 VDD sg13_hv_pmos w=0.5u l=0.5u
xg2_1an m1_2 T1B m2_1 VSS sg13_hv_nmos w=0.5u l=0.5u
xg2_1ap m1_2 T1 m2_1 VDD sg13_hv_pmos w=0.5u l=0.5u
xg2_1bn m1_3 T1 m2_1 VSS sg13_hv_nmos w=0.5u l=0.5u
xg2_1bp m1_3 T1B m2_1 VDD sg13_hv_pmos w=0.5u l=0.5u
xg2_2an m1_4 T1B m2_2 VSS sg13_hv_nmos w=0.5u l=0.5u
xg2_2ap m1_4 T1 m2_2 VDD sg13_hv_pmos w=0.5u l=0.5u
xg2_2bn m1_5 T1 m2_2 VSS sg13_hv_nmos w=0.5u l=0.5u
xg2_2bp m1_5 T1B m2_2 VDD sg13_hv_pmos w=0.5u l=0.5u
xg2_3an m1_6 T1B m2_3 VSS sg13_hv_nmos w=0.5u l=0.5u
xg2_3ap m1_6 T1 m2_3 VDD sg13_hv_pmos w=0.5u l=0.5u
xg2_3bn m1_7 T1 m2_3 VSS sg13_hv_nmos w=0.5u l=0.5u
xg2_3bp m1_7 T1B m2_3 VDD sg13_hv_pmos w=0.5u l=0.5u
xg3_0an m2_0 T2B m3_0 VSS sg13_hv_nmos w=0.5u l=0.5u
xg3_0ap m2_0 T2 m3_0 VDD sg13_hv_pmos w=0.5u l=0.5u
xg3_0bn m2_1 T2 m3_0 VSS sg13_hv_nmos w=0.5u l=0.5u
xg3_0bp m2_1 T2B m3_0 VDD sg13_hv_pmos w=0.5u l=0.5u
xg3_1an m2_2 T2B m3_1 VSS sg13_hv_nmos w=0.5u l=0.5u
xg3_1ap m2_2 T2 m3_1 VDD sg13_hv_pmos w=0.5u l=0.5u
xg3_1bn m2_3 T2 m3_1 VSS sg13_hv_nmos w=0.5u l=0.5u
xg3_1bp m2_3 T2B m3_1 VDD sg13_hv_pmos w=0.5u l=0.5u
xg4_an m3_0 T3B VTAP VSS sg13_hv_nmos w=0.5u l=0.5u
xg4_ap m3_0 T3 VTAP VDD sg13_hv_pmos w=0.5u l=0.5u
xg4_bn m3_1 T3 VTAP VSS sg13_hv_nmos w=0.5u l=0.5u
xg4_bp m3_1 T3B VTAP VDD sg13_hv_pmos w=0.5u l=0.5u

xc_vt   VTAP VSS  cap_cmim w=15u l=15u              ; 0.34 pF: the 10 MOhm tap would otherwise take the
*                                                    input pair's kickback (Cgd) as negative feedback and
*                                                    the comparator oscillated at its trip; tau 3.3 us
* VDD comparator: same structure as CMP, VTAP on the output side, 10 nA tail.
xmp_vt  tv   VBPL VDD VDD sg13_hv_pmos w=2u l=4u    ; tail 10 nA
xmp_v1  o1v  VTAP tv  tv  sg13_hv_pmos w=16u l=4u    ; input pair, 64 um2 each (review A4: at 32 um2 with a 48 um2 mirror
xmp_v2  av   INN  tv  tv  sg13_hv_pmos w=16u l=4u   ; the trip's sigma was 2.41 mV; now 1.73 mV, pgood_vos, tt)
xmn_v3  av   av   VSS VSS sg13_hv_nmos w=6u l=18u   ; mirror diode, 108 um2 (was 1.5u/4u, then 4u/12u; same W/L)
xmn_v4  o1v  av   VSS VSS sg13_hv_nmos w=6u l=18u   ; mirror output 1:1: rising trip at VTAP = VREF
xmn_v5b o1v  av   hv  VSS sg13_hv_nmos w=1.2u l=18u ; +20 %: falling trip lower, no chatter (block bench:
*                                                    1.46 V rising, 1.41 V falling, ss_cold and ff_hot)
xmn_v4b hv   VOK  VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; hysteresis switch at the source, on while VOK = 1
xmn_v6  O2V  o1v  VSS VSS sg13_hv_nmos w=1u l=1u    ; second stage, O2V low = VDD low (bad)
xmp_v7  O2V  VBPL VDD VDD sg13_hv_pmos w=1u l=4u    ; 5 nA pull-up: "good" needs bias
xmn_v8  O2V  ENAB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; power-down: bad
* VREF-present guard: a comparison with VREF reads "VDD good" once VREF itself collapses, so VREF must
* also be above an absolute level. XREF is pulled up by 2.5 nA and down by a wide NMOS on INN that
* takes 2.5 nA at VGS about 0.38 V (tt), 0.5 V (ss_cold): VREF below that (collapsed) forces O2V bad.
xmn_ra  XREF INN  VSS VSS sg13_hv_nmos w=10u l=1u   ; VREF-present sensor, wide for a low trip level
xmp_rl  XREF VBPL VDD VDD sg13_hv_pmos w=0.5u l=4u  ; 2.5 nA load
xmn_v9  O2V  XREF VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; VREF absent: VDD-good forced bad
* Enable blanking: both comparators start from their power-down levels when ENA rises, and until
* their 10-20 nA stages have settled CMP can read 'good' for a moment. With RDY already high (a wake
* from standby) that let PG pulse high for 1.3 us with VOUT at 0 V and set ldo_ctrl's PGSEEN, which
* ended BOOST before the output had risen (wake bench, tt, sb = 1: 369 us; doc/failures.md). BK rises
* from VSS at ENA on a 5 nA copy into 0.22 pF and reaches VDD/2 some 40 us later; until then VDD-good
* reads bad, so FAIL holds PG low and the timer preset. A wake's output needs longer than that to
* reach 95 % (80 us or more), so the blanking never delays PG.
xmp_bk  BK   VBPL VDD VDD sg13_hv_pmos w=1u l=4u    ; 5 nA charging source, off while ENA = 0
xmn_bk  BK   ENAB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; holds BK at VSS while ENA = 0
xc_bk   BK   VSS  cap_cmim w=12u l=12u             ; 0.22 pF: 0.9 V x 0.22 pF / 5 nA = 40 us
xmp_bi  BKB  BK   VDD VDD sg13_hv_pmos w=0.5u l=4u  ; inverter on a 23 mV/us ramp: long devices keep its
xmn_bi  BKB  BK   VSS VSS sg13_hv_nmos w=0.5u l=4u  ; crowbar current to some 100 nA for a few us
xmn_v10 O2V  BKB  VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; blanking: VDD-good bad while BK is low
xmp_k1  VOKB O2V  VDD VDD sg13_hv_pmos w=1.5u l=0.5u ; VOKB
xmn_k1  VOKB O2V  VSS VSS sg13_hv_nmos w=0.5u l=0.5u
xmp_k2  VOK  VOKB VDD VDD sg13_hv_pmos w=1.5u l=0.5u ; VOK
xmn_k2  VOK  VOKB VSS VSS sg13_hv_nmos w=0.5u l=0.5u

* ---- FAIL = NAND(ENA, RDY, VOK) ------------------------------------------------------------------
xmp_f1  FAIL ENA VDD VDD sg13_hv_pmos w=1.5u l=0.5u  ; parallel PMOS: any input low -> fail at once
xmp_f2  FAIL RDY VDD VDD sg13_hv_pmos w=1.5u l=0.5u
xmp_f3  FAIL VOK VDD VDD sg13_hv_pmos w=1.5u l=0.5u
xmn_f1  FAIL ENA nf1 VSS sg13_hv_nmos w=1.5u l=0.5u  ; series NMOS, tripled width
xmn_f2  nf1  RDY nf2 VSS sg13_hv_nmos w=1.5u l=0.5u
xmn_f3  nf2  VOK VSS VSS sg13_hv_nmos w=1.5u l=0.5u
xmp_fb  FAILB FAIL VDD VDD sg13_hv_pmos w=1.5u l=0.5u ; FAILB
xmn_fb  FAILB FAIL VSS VSS sg13_hv_nmos w=0.5u l=0.5u

* ---- timer (slow falling edge) -------------------------------------------------------------------
xmp_tc  nch  VBPL VDD VDD sg13_hv_pmos w=0.5u l=4u   ; 2.5 nA charging source
xmp_ts  TC   CMP  nch VDD sg13_hv_pmos w=0.5u l=0.5u ; charges only while CMP = 0
xmn_r1  TC   CMP  nr  VSS sg13_hv_nmos w=0.5u l=1u  ; CMP = 1 (and no FAIL): reset to 0 in ~0.1 us
xmn_r2  nr   FAILB VSS VSS sg13_hv_nmos w=0.5u l=1u  ; (gentle edge: a hard one stalled the solver)
xmp_tf  TC   FAILB VDD VDD sg13_hv_pmos w=0.5u l=2u ; FAIL: preset expired (TC at VDD) within ~1 us;
*                                                    PG is already low through FAIL itself
* No deglitch while the supply falls (review B5): VFALL (from ldo_pass, 1 while VDD falls faster than
* about 2 V/ms) with CMP = 0 presets the timer to expired at once, so a VOUT that drops below 92 %
* because the supply falls takes PG down within a microsecond, while a load step's dip (VDD steady,
* VFALL = 0) keeps the deglitch, about 150 us at tt (R8). Two minimum series PMOS, no static current.
xmp_vf1 TC   CMP  nvf VDD sg13_hv_pmos w=0.5u l=0.5u ; passes while CMP = 0 (VOUT below the trip)
xmp_vf2 nvf  VFALLB VDD VDD sg13_hv_pmos w=0.5u l=0.5u ; passes while VFALL = 1
xmp_vfi VFALLB VFALL VDD VDD sg13_hv_pmos w=1.5u l=0.5u ; VFALL inverter
xmn_vfi VFALLB VFALL VSS VSS sg13_hv_nmos w=0.5u l=0.5u
xc_t    TC   VSS  cap_cmim w=29u l=29u               ; 1.26 pF: about 0.3 V x 1.26 pF / 2.5 nA = 150 us
xmn_td  TD   TC   VSS VSS sg13_hv_nmos w=1u l=1u     ; detector: EXP flips near TC = 0.3 V (tt)
xmp_tl  TD   VBPL VDD VDD sg13_hv_pmos w=1u l=4u     ; 5 nA load: TD high (not expired) needs bias
xmp_te  EXP  TD   VDD VDD sg13_hv_pmos w=1.5u l=0.5u ; EXP = expired
xmn_te  EXP  TD   VSS VSS sg13_hv_nmos w=0.5u l=0.5u

* ---- PG = NOR(FAIL, EXP), push-pull 0/VDD ----------------------------------------------------------
xmp_p1  np1  FAIL VDD VDD sg13_hv_pmos w=3u l=0.5u   ; series PMOS, a few 50 fF loads in ns
xmp_p2  PG   EXP  np1 VDD sg13_hv_pmos w=3u l=0.5u
xmn_p1  PG   FAIL VSS VSS sg13_hv_nmos w=1u l=0.5u   ; either input pulls PG low at once
xmn_p2  PG   EXP  VSS VSS sg13_hv_nmos w=1u l=0.5u
.ends ldo_pgood
