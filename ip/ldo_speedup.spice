* ldo_speedup: clamps the reference filter in power-down and charges it on wake.
*
* States (ARM, RDY from ldo_ctrl and ldo_vref; H = end-of-injection latch):
*   ARM=1 RDY=0          clamp : VREFF -> SN -> Z -> MC -> VSS
*   ARM=1 RDY=1 H=0      inject: I_inj (10 x VBN current) -> X -> SP -> VREFF; comparator Z vs VREF
*   ARM=1 RDY=1 H=1      hold  : VREFF -> SN -> Z -> MH -> VREF, both directions, for the timer's
*                                time; then DONE = 1
*   ARM=0                idle  : SN, SP off; Z and X parked at VREF; all bias branches cut
* Only two devices touch VREFF, both T-switches whose inner node (Z, X) sits at VREF when off,
* so neither sees a channel voltage in idle:
*   SN  nmos 0.3u: the only junction on VREFF facing VSS (0.6 V reverse, 3.3e-17 A at ss_cold,
*       5.7e-16 A at ff_hot: 0.03 % and 0.0002 % of VREF x g_pseudo, review R3); it clamps, it holds, and it carries the comparator's sense (no current
*       flows through it while injecting, so the comparator sees VREFF itself).
*   SP  pmos, well tied to X: its drain junction on VREFF sees X - VREFF = 0 V in idle. It carries
*       the injection current, which is why the sense path is the other switch.
* The injection current, comparator and timer are all mirrored from VBN, so the injection slew,
* the comparator's speed and the hold time track the one bias current. All branches are cut
* by EN = ARM.RDY: no current but leakage while ARM = 0.

.subckt ldo_speedup VDD VSS ARM RDY VREF VREFF DONE VBN

* --- static HV CMOS gates used below (l = 0.5u: the short, fast end allowed for sg13_hv) ---
.subckt ldo_speedup_inv A Y VDD VSS
xp Y A VDD VDD sg13_hv_pmos w=1u l=0.5u
xn Y A VSS VSS sg13_hv_nmos w=0.5u l=0.5u
.ends ldo_speedup_inv
.subckt ldo_speedup_nand2 A B Y VDD VSS
xpa Y A VDD VDD sg13_hv_pmos w=1u l=0.5u
xpb Y B VDD VDD sg13_hv_pmos w=1u l=0.5u
xna Y A n1 VSS sg13_hv_nmos w=1u l=0.5u
xnb n1 B VSS VSS sg13_hv_nmos w=1u l=0.5u
.ends ldo_speedup_nand2
.subckt ldo_speedup_nor2 A B Y VDD VSS
xpa n1 A VDD VDD sg13_hv_pmos w=2u l=0.5u
xpb Y B n1 VDD sg13_hv_pmos w=2u l=0.5u
xna Y A VSS VSS sg13_hv_nmos w=0.5u l=0.5u
xnb Y B VSS VSS sg13_hv_nmos w=0.5u l=0.5u
.ends ldo_speedup_nor2

* ---------------- control logic ----------------
xiarm  ARM ARMB VDD VSS ldo_speedup_inv
xiarm2 ARMB ARMD VDD VSS ldo_speedup_inv
xirdy  RDY RDYB VDD VSS ldo_speedup_inv
* EN = ARM.RDY: enables bias, comparator, injection and timer
xnen   ARM RDY ENB VDD VSS ldo_speedup_nand2
xien   ENB EN VDD VSS ldo_speedup_inv
* CL = ARM./RDY: clamp
xncl   ARM RDYB CLB VDD VSS ldo_speedup_nand2
xicl   CLB CL VDD VSS ldo_speedup_inv
* end-of-injection latch H: set by TRIP (already 0 while EN = 0), reset while EN = 0
xnorh  ENB HB1 H VDD VSS ldo_speedup_nor2
xnorhb TRIP H HB1 VDD VSS ldo_speedup_nor2
xih    H HB VDD VSS ldo_speedup_inv
* INJ = EN./H
xninj  EN HB INJB VDD VSS ldo_speedup_nand2
xiinj  INJB INJ VDD VSS ldo_speedup_inv
* MH on in hold and idle: /ARM + H = NAND(ARM, /H)
xnhg   ARM HB HG VDD VSS ldo_speedup_nand2
* DONE = H . (timer expired)
xndn   H TD DONEB VDD VSS ldo_speedup_nand2
xidn   DONEB DONE VDD VSS ldo_speedup_inv

* ---------------- switches on VREFF (T-switches) ----------------
* SN: on while ARM (clamp, inject-sense, hold). 0.3u/0.5u: smallest junction on VREFF
* (leakage budget at ss_cold); 200 kOhm on at ss_cold, small against the reference's 1 MOhm
xsn  VREFF ARMD Z VSS sg13_hv_nmos w=0.3u l=0.5u
* MC: clamp Z to VSS while CL; 0.5u gives < 20 kOhm with SN's 200 kOhm dominating
xmc  Z CL VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* MH: Z to VREF in hold (the settling path) and idle (parks Z at VREF); 1u: 40 kOhm at ss_cold
xmh  Z HG VREF VSS sg13_hv_nmos w=1u l=0.5u
* SP: injection switch, well on X so its VREFF junction sees 0 V when X is parked.
* 2u/0.5u conducts 0.5 uA at VSG about 0.8 V (ss_cold), leaving the mirror 0.6 V at VDD = 1.5 V
xsp  VREFF INJB X X sg13_hv_pmos w=2u l=0.5u
* MX: parks X at VREF while not injecting; 0.5u is ample (no current flows)
xmx  X INJB VREF VSS sg13_hv_nmos w=0.5u l=0.5u
* MI: connects the injection mirror to X while INJ; 2u keeps its drop < 50 mV at 0.5 uA
xmi  X INJB IJ VDD sg13_hv_pmos w=2u l=0.5u

* ---------------- bias from VBN, cut while EN = 0 ----------------
* MNB: unit mirror of VBN (w = 1u x 50nA/50nA, l = 4u per the bias convention), 50 nA
xmnb NB VBN VSS VSS sg13_hv_nmos w=1u l=4u
* MNE: enable switch of the unit branch; 1u/0.5u, a few mV drop at 50 nA
xmne PB EN NB VSS sg13_hv_nmos w=1u l=0.5u
* MPD: PMOS diode carrying 50 nA; the mirrors below scale as w = 1u x I/50nA. l = 1u, not the
* VBP convention's 4u: the unit current must pull PB's gate load (about 0.1 pF) down within 1 us
* of EN, and these mirrors set currents to +-20 %, not ratios that need matching
xmpd PB PB VDD VDD sg13_hv_pmos w=1u l=1u
* MPU: pulls PB to VDD while EN = 0 so every PMOS mirror is off; 1u/0.5u
xmpu PB EN VDD VDD sg13_hv_pmos w=1u l=0.5u
* MPI: injection source, 10 x unit = 500 nA: the filter's 5.5 pC in 11 us (ss_cold 12 us for
* 6 pC), a slew of 50 mV/us that the 200 nA comparator stops within 0.1 % of VREF (below)
xmpi IJ PB VDD VDD sg13_hv_pmos w=10u l=1u
* MIU: holds IJ at VDD while not injecting, so MI sees VSG = 0 exactly: a floating IJ is kicked
* above VDD by PB's rise at ARM's fall (through MPI's gate) and MI then leaks charge into X,
* VREF and VREFF. 1u/0.5u
xmiu IJ INJ VDD VDD sg13_hv_pmos w=1u l=0.5u

* ---------------- comparator: TRIP = 1 when Z (= VREFF) > VREF ----------------
* MPT: tail, 4 x unit = 200 nA; the pair's gm sets the overshoot at the injection slew
xmpt CT PB VDD VDD sg13_hv_pmos w=4u l=1u
* MCE: the comparator runs only while injecting. It stops at the start of the hold, when VREF is
* tied to the 10 pF of VREFF, so its switching-off kick (D1 and CS through M1's gate, 2 mV) is
* divided by 10 pF and removed by the hold; at ARM's fall nothing on VREF moves.
* 2u/0.5u: < 20 mV drop at 200 nA
xmce CS INJB CT VDD sg13_hv_pmos w=2u l=0.5u
* pair, well on CS (no body effect): w = 8-12u, l = 1u keeps VSG about 0.7 V at ss_cold, so the
* tail has 0.2 V at VDD = 1.5 V, VREF = 0.6 V. M1 is 1.5 x M2: in weak inversion the pair
* balances at Z = VREF - n UT ln 1.5 = VREF - 14 mV (tt), a deliberate early trip that the
* comparator's delay (about 0.25 us at the 50 mV/us injection slew, both set by VBN) uses up,
* so VREFF lands within a few mV of VREF and the hold has little charge to move
xm1  D1 VREF CS CS sg13_hv_pmos w=12u l=1u
xm2  D2 Z CS CS sg13_hv_pmos w=8u l=1u
* NMOS mirror load, diode on the Z side: D1 rises when Z > VREF and starts low when Z = 0
xmn2 D2 D2 VSS VSS sg13_hv_nmos w=1u l=1u
xmn1 D1 D2 VSS VSS sg13_hv_nmos w=1u l=1u
* MDP: holds D1 low while not injecting (so the latch is never set by a floating node)
xmdp D1 INJB VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* second stage: MN3 = MN1 and MP3 = 2 x unit = 100 nA, the current of each pair side:
* no systematic offset
xmn3 O2 D1 VSS VSS sg13_hv_nmos w=1u l=1u
xmp3 O2 PB VDD VDD sg13_hv_pmos w=2u l=1u
* MOU: holds O2 high while not injecting (TRIP = 0)
xmou O2 INJ VDD VDD sg13_hv_pmos w=1u l=0.5u
xitr O2 TRIP VDD VSS ldo_speedup_inv

* ---------------- hold timer: starts at H, DONE after C_T x V_trip / I_T ----------------
* MTT: unit mirror = 50 nA
xmtt TA PB VDD VDD sg13_hv_pmos w=1u l=1u
* MTS: passes the timer current only in hold (H = 1)
xmts TC HB TA VDD sg13_hv_pmos w=1u l=0.5u
* MTR: discharges the timer cap while H = 0
xmtr TC HB VSS VSS sg13_hv_nmos w=1u l=0.5u
* C_T: 12 pF (4 plates of 45u x 45u); 50 nA to the 0.8 V trip of the starved inverter = 190 us.
* The hold must outlast VREF's own settling after RDY, not only the hold path's 1 MOhm x 10 pF:
* in the whole macro at tt VREF still moved 1.3 % for some 100 us after RDY, and a 48 us hold left
* that error on VREFF (second review, case 2; docs/failures.md). The output does not wait for DONE.
xct  TC VSS cap_cmim w=45u l=45u m=4
* starved first inverter (l = 4u) so its crossbar current on the slow ramp stays below 100 nA
xtp1 TD1 TC VDD VDD sg13_hv_pmos w=0.5u l=4u
xtn1 TD1 TC VSS VSS sg13_hv_nmos w=0.5u l=4u
xitd TD1 TD VDD VSS ldo_speedup_inv

.ends ldo_speedup
