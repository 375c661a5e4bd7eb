* ldo_ctrl -- mode control of the ldo macro: static HV CMOS gates and two level latches.
*
* Runs from VDD (1.5-2.2 V, defined from 0 V up) on sg13_hv devices only: the kit's standard
* cells are 1.2 V devices and the control must work while VOUT is off.
*
*   ENR    = not PD
*   ENA    = EN and not PD
*   OFF    = not (ENA and RDY)          pass device off and VOUT discharged until RDY
*   ARM    = set-dominant latch: ARM = not RDY or not ENA or (ARM and not DONE)
*   BOOST  = not OFF and not PGSEEN,  PGSEEN = not OFF and (PG or PGSEEN)  (cleared while OFF = 1)
*   T3..T0 = TRIM3..TRIM0 buffered, T3B..T0B their inverses
*
* ARM is the output of the NAND whose other input is RDY: with RDY = 0 its PMOS holds ARM at VDD
* whatever the latch state, so ARM follows VDD from the first millivolts of a supply ramp without
* any supply edge. OFF is a NAND with RDY too, so it is high by the same argument.
* Every gate is complementary static CMOS: no static current in any state (only leakage,
* about 5 pA a gate at ff_hot, 2.2 V, 70 C). External pins (EN, PD, TRIM) see one inverter each.
*
* Sizes (l = 0.5u everywhere: the shortest hv channel allowed here, leakage a few pA at ff_hot):
*   input/internal inverter  n 0.5u / p 1.5u  -- PMOS 3x wider puts the switching point near VDD/2
*                                              (hv PMOS carries about 1/3-1/5 of the NMOS current)
*   output drivers           n 1u / p 3u      -- a few 50 fF gates and the pass switch gate
*                                              switch in a few ns
*   2-input NAND/NOR         series devices doubled in width to keep the switching point central

.subckt ldo_ctrl VDD VSS EN PD TRIM3 TRIM2 TRIM1 TRIM0 RDY DONE PG ENR ENA OFF ARM BOOST
+ T3 T2 T1 T0 T3B T2B T1B T0B

* ---- power-down and enable ------------------------------------------------------------------
* ENR = not PD (output driver: enables the reference and bias)
xmp_enr ENR PD  VDD VDD sg13_hv_pmos w=3u   l=0.5u   ; output driver, 3x NMOS for a central trip
xmn_enr ENR PD  VSS VSS sg13_hv_nmos w=1u   l=0.5u   ; output driver
* PDI = PD again (internal copy so that PD sees only one gate)
xmp_pdi PDI ENR VDD VDD sg13_hv_pmos w=1.5u l=0.5u   ; internal inverter
xmn_pdi PDI ENR VSS VSS sg13_hv_nmos w=0.5u l=0.5u   ; internal inverter
* ENB = not EN (the only load on the EN pin)
xmp_enb ENB EN  VDD VDD sg13_hv_pmos w=1.5u l=0.5u   ; input inverter, trip near VDD/2
xmn_enb ENB EN  VSS VSS sg13_hv_nmos w=0.5u l=0.5u   ; input inverter
* ENAB = ENB or PDI = not ENA  (NOR then inverter gives ENA with a driver stage)
xmp_o1  na1 ENB  VDD VDD sg13_hv_pmos w=3u   l=0.5u  ; NOR2 series PMOS, doubled width
xmp_o2  ENA0 PDI na1 VDD sg13_hv_pmos w=3u   l=0.5u  ; NOR2 series PMOS, doubled width
xmn_o1  ENA0 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u  ; NOR2 parallel NMOS
xmn_o2  ENA0 PDI VSS VSS sg13_hv_nmos w=0.5u l=0.5u  ; NOR2 parallel NMOS
xmp_eab ENAB ENA0 VDD VDD sg13_hv_pmos w=1.5u l=0.5u ; internal inverter
xmn_eab ENAB ENA0 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; internal inverter
xmp_ena ENA ENAB VDD VDD sg13_hv_pmos w=3u   l=0.5u  ; output driver (OTA, pgood, divider)
xmn_ena ENA ENAB VSS VSS sg13_hv_nmos w=1u   l=0.5u  ; output driver

* ---- OFF = NAND(ENA, RDY) -----------------------------------------------------------------------
xmp_f1  OFF ENA VDD VDD sg13_hv_pmos w=3u  l=0.5u    ; parallel PMOS: RDY = 0 alone holds OFF high
xmp_f2  OFF RDY VDD VDD sg13_hv_pmos w=3u  l=0.5u    ; parallel PMOS, the power-on path
xmn_f1  OFF ENA nf  VSS sg13_hv_nmos w=2u  l=0.5u    ; series NMOS, doubled width (drives pass switch)
xmn_f2  nf  RDY VSS VSS sg13_hv_nmos w=2u  l=0.5u    ; series NMOS, doubled width

* ---- ARM: set-dominant level latch --------------------------------------------------------------
* ARM = NAND(RDY, ENA, X), X = NAND(ARM, DONEB): RDY = 0 or ENA = 0 sets ARM, DONE = 1 (with RDY = 1
* and ENA = 1) clears it. With ARM set in standby too, ldo_speedup holds VREFF to VREF there, its hold
* timer reset while ENA = 0, and the hold ends some 380 us after each entry to active (review A7).
xmp_db  DONEB DONE VDD VDD sg13_hv_pmos w=1.5u l=0.5u ; DONE inverter
xmn_db  DONEB DONE VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; DONE inverter
xmp_x1  X ARM   VDD VDD sg13_hv_pmos w=1.5u l=0.5u   ; latch NAND, internal node, minimal
xmp_x2  X DONEB VDD VDD sg13_hv_pmos w=1.5u l=0.5u   ; latch NAND
xmn_x1  X ARM   nx  VSS sg13_hv_nmos w=1u   l=0.5u   ; latch NAND series NMOS
xmn_x2  nx DONEB VSS VSS sg13_hv_nmos w=1u  l=0.5u   ; latch NAND series NMOS
xmp_a1  ARM RDY VDD VDD sg13_hv_pmos w=3u   l=0.5u   ; set device: RDY = 0 pulls ARM to VDD
xmp_a3  ARM ENA VDD VDD sg13_hv_pmos w=3u   l=0.5u   ; set device: ENA = 0 (standby, power-down)
xmp_a2  ARM X   VDD VDD sg13_hv_pmos w=3u   l=0.5u   ; hold device
xmn_a1  ARM RDY na  VSS sg13_hv_nmos w=3u   l=0.5u   ; series NMOS, tripled width for three in series
xmn_a3  na  ENA na2 VSS sg13_hv_nmos w=3u   l=0.5u   ; series NMOS
xmn_a2  na2 X   VSS VSS sg13_hv_nmos w=3u   l=0.5u   ; series NMOS

* ---- BOOST and the PGSEEN latch -----------------------------------------------------------------
* PGSEENB = NOR(PG, PGSEEN); PGSEEN = NOR(OFF, PGSEENB): reset-dominant, cleared while OFF = 1, i.e.
* in power-down, standby and until RDY. A first cut cleared it only while ENA = 0: with EN tied high
* through the supply ramp ENA never was 0, the latch came up in either state (by seed), and a part
* that came up with PGSEEN = 1 woke with no BOOST (ss seed 2: VOUT at 1.2 V after 0.6 ms;
* doc/failures.md). OFF = 1 from the first millivolts of a ramp (a NAND with RDY = 0).
xmp_s1  ns1 PG     VDD VDD sg13_hv_pmos w=3u   l=0.5u  ; NOR2 series PMOS
xmp_s2  SEENB PGSEEN ns1 VDD sg13_hv_pmos w=3u l=0.5u  ; NOR2 series PMOS
xmn_s1  SEENB PG     VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; NOR2 parallel NMOS
xmn_s2  SEENB PGSEEN VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; NOR2 parallel NMOS
xmp_s3  ns2 OFF    VDD VDD sg13_hv_pmos w=3u   l=0.5u  ; NOR2 series PMOS
xmp_s4  PGSEEN SEENB ns2 VDD sg13_hv_pmos w=3u l=0.5u  ; NOR2 series PMOS
xmn_s3  PGSEEN OFF   VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; NOR2 parallel NMOS: OFF = 1 clears
xmn_s4  PGSEEN SEENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; NOR2 parallel NMOS
* BOOST = NOR(OFF, PGSEEN) (output: the OTA's boost level generator). OFF = 1 while ENA = 0 or
* RDY = 0, so BOOST is off while RDY is low (review B1) and in power-down and standby. BOOST only
* starts and stops the OTA's boost: its fall lets the OTA's decay node go, and the boost currents
* (OTA and bleeder together) then fade over about 150 us (review A1, B2; ldo_ota).
xmp_b1  nb1 OFF    VDD VDD sg13_hv_pmos w=2u   l=0.5u  ; NOR2 series PMOS, doubled width; drives four gates
xmp_b2  BOOST PGSEEN nb1 VDD sg13_hv_pmos w=2u l=0.5u  ; NOR2 series PMOS
xmn_b1  BOOST OFF    VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; NOR2 parallel NMOS
xmn_b2  BOOST PGSEEN VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; NOR2 parallel NMOS

* ---- trim code buffers (each TRIM pin sees one inverter) ------------------------------------------
xmp_t3b T3B TRIM3 VDD VDD sg13_hv_pmos w=3u l=0.5u   ; input inverter and driver of TkB
xmn_t3b T3B TRIM3 VSS VSS sg13_hv_nmos w=1u l=0.5u   ; (divider and pgood transmission gates)
xmp_t3  T3  T3B   VDD VDD sg13_hv_pmos w=3u l=0.5u   ; driver of Tk
xmn_t3  T3  T3B   VSS VSS sg13_hv_nmos w=1u l=0.5u
xmp_t2b T2B TRIM2 VDD VDD sg13_hv_pmos w=3u l=0.5u   ; as T3
xmn_t2b T2B TRIM2 VSS VSS sg13_hv_nmos w=1u l=0.5u
xmp_t2  T2  T2B   VDD VDD sg13_hv_pmos w=3u l=0.5u
xmn_t2  T2  T2B   VSS VSS sg13_hv_nmos w=1u l=0.5u
xmp_t1b T1B TRIM1 VDD VDD sg13_hv_pmos w=3u l=0.5u   ; as T3
xmn_t1b T1B TRIM1 VSS VSS sg13_hv_nmos w=1u l=0.5u
xmp_t1  T1  T1B   VDD VDD sg13_hv_pmos w=3u l=0.5u
xmn_t1  T1  T1B   VSS VSS sg13_hv_nmos w=1u l=0.5u
xmp_t0b T0B TRIM0 VDD VDD sg13_hv_pmos w=3u l=0.5u   ; as T3
xmn_t0b T0B TRIM0 VSS VSS sg13_hv_nmos w=1u l=0.5u
xmp_t0  T0  T0B   VDD VDD sg13_hv_pmos w=3u l=0.5u
xmn_t0  T0  T0B   VSS VSS sg13_hv_nmos w=1u l=0.5u
.ends ldo_ctrl
