* ldo_speedup: clamps the reference filter in power-down and charges it on wake.
*
* States (ARM, RDY from ldo_ctrl and ldo_vref; H = end-of-injection latch):
*   ARM=1 RDY=0          clamp : VREFF -> SN -> Z -> MC -> VSS
*   ARM=1 RDY=1 H=0      inject: I_inj -> X -> SP -> VREFF; comparator Z vs VREF. I_inj is a copy
*                                of the comparator's Z-side current: 0.5 uA far from VREF, tapering
*                                to 25 nA at the trip, which is at Z = VREF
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
* VREF is a source follower loaded by a few nA (several MOhm at ss_cold): whatever the speed-up
* couples onto it while injecting is compared against, and the hold then has to drain it from
* VREFF's 10 pF through that impedance (a time constant of more than 100 us at ss_cold). So the
* only device working on VREF while injecting is M1's gate, on a fixed well and with a cascoded
* drain, and the slew is low when the comparator decides.

.subckt ldo_speedup VDD VSS ARM RDY ENA VREF VREFF DONE VBN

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
* ENAB = not ENA: the hold timer runs only while the regulator is active. ARM is also set in standby
* (ldo_ctrl), so in standby the speed-up charges VREFF after RDY and then holds it to VREF for as
* long as standby lasts; the timer starts at EN, so the hold still ties VREFF to VREF for 380 us
* after the loop's blocks start and move VREF (review A7: when DONE had ended the hold in standby,
* a wake from standby left VREFF 0.44-0.52 % high). Cost: the unit bias branch, 50 nA, in standby.
xiena  ENA ENAB VDD VSS ldo_speedup_inv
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
* MI: connects the injection source to X while INJ; 2u keeps its drop < 50 mV at 0.5 uA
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

* ---------------- comparator with a tapering injection: TRIP = 1 when Z (= VREFF) > VREF ----------------
* The injection current is a copy of the Z-side current of the comparator's pair, so it tapers as
* VREFF nears VREF: 50 mV/us far from VREF, 2.5 mV/us when the comparator trips. Two errors scale
* with the slew at the trip: the comparator's overshoot, and the shift of VREF itself while VREFF
* ramps (the filter's pseudo-resistor couples about 20 fF from VREFF to VREF, and VREF's source
* impedance is several MOhm at ss_cold: 50 mV/us held VREF 9 mV high). A constant 50 mV/us up to
* the trip left VREFF 15 mV high at ss_cold, more than the hold removes (doc/failures.md).
* MPT: tail, 4 x unit = 200 nA
xmpt CT PB VDD VDD sg13_hv_pmos w=4u l=1u
* MCE: the comparator runs only while injecting. It stops at the start of the hold, when VREF is
* tied to the 10 pF of VREFF. 2u/0.5u: < 20 mV drop at 200 nA
xmce CS INJB CT VDD sg13_hv_pmos w=2u l=0.5u
* pair, wells at VDD, not on CS: CS follows Z up by about 0.6 V while injecting and jumps at EN,
* and with the wells on CS M1's gate-to-well capacitance put that swing on VREF (+57 mV at EN at
* ss_cold). On a fixed well M1's gate charge barely moves while it is off or in weak inversion.
* Both wells alike, so the body effect is common. Units of 1u/2u (ratios by layout): M2 = 1,
* MN1 = 19 units of MN2, so the comparator trips when I(M1) = 19 I(M2), with I(M2) then 1/20 of
* the tail (10 nA): the injection has tapered to 25 nA. With M1 = 19 units that is Z = VREF at
* any corner, but the trip still came 6 mV late at ss_cold and tt (MN1's output conductance and
* the delay at 2.5 mV/us). M1 = 25 units moves the trip n UT ln(25/19) = 9 mV early (the offset
* scales with n UT as the lateness does): VREFF starts the hold 0.3-1.3 mV low at ff_hot, tt and
* ss_cold. Low, not high: below its rest VREF's follower conducts exponentially more, so the hold
* pulls VREFF up several times faster than down (with 23 units it started 2 mV high, and ended
* +0.09 % at ss_cold against -0.03 % now). Far below VREF M2 takes all 200 nA. l = 2u keeps both in
* weak inversion near the trip, so the taper runs over about 3 n UT (0.1 V).
xm1  D1S VREF CS VDD sg13_hv_pmos w=1u l=2u m=25
xm2  D2S Z CS VDD sg13_hv_pmos w=1u l=2u
* M1C, M2C: gate-grounded cascodes (25 and 1 units, wells at VDD). They hold both pair drains near
* 0.8 V, so D1's 0.5 V swing at the trip reaches neither M1's drain overlap on VREF (it lifted VREF
* by 3 mV at ss_cold) nor M1's output conductance (it moved the trip 6-8 mV late). 1u/1u: at
* most 0.9 V of VSG at ss_cold, leaving M1 0.4 V at VDD = 1.5 V
xm1c D1 VSS D1S VDD sg13_hv_pmos w=1u l=1u m=25
xm2c D2 VSS D2S VDD sg13_hv_pmos w=1u l=1u
* NMOS mirror load, diode on the Z side, 19:1: D1 rises when I(M1) > 19 I(M2) and starts low
* when Z = 0. 1u/1u units: D2 (about 0.1 pF) answers within 0.4 us at 10 nA
xmn2 D2 D2 VSS VSS sg13_hv_nmos w=1u l=1u
xmn1 D1 D2 VSS VSS sg13_hv_nmos w=1u l=1u m=19
* MDP: holds D1 low while not injecting (so the latch is never set by a floating node)
xmdp D1 INJB VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* second stage: MN3 = one MN2 unit against MP3's 10 nA (1u/5u on PB, W/L = 0.2 unit), about
* I(M2) at the trip, so MN3 switches when D1 reaches D2's level, where MN1 and MN2 see the same
* drain voltage. A 100 nA second stage switched at D1 = 0.55 V instead: D1 had to climb further
* against MN1's output conductance, and the trip came 8 mV late at tt. MP3's +-30 % moves D1's
* trip level by 10 mV, a fraction of a mV at Z
xmn3 O2 D1 VSS VSS sg13_hv_nmos w=1u l=1u
xmp3 O2 PB VDD VDD sg13_hv_pmos w=1u l=5u
* MOU: holds O2 high while not injecting (TRIP = 0)
xmou O2 INJ VDD VDD sg13_hv_pmos w=1u l=0.5u
xitr O2 TRIP VDD VSS ldo_speedup_inv

* ---------------- injection source: 2.5 x I(M2), 500 nA far from VREF, 25 nA at the trip ----------------
* MNI: copy of I(M2), 1:1 with MN2
xmni PI D2 VSS VSS sg13_hv_nmos w=1u l=1u
* MPP: PMOS diode of that copy; MPO: 2.5 x it. 500 nA charges the filter's 5.5 pC in about 11 us
* (12 us at ss_cold); the taper over the last 0.1 V adds about 10 us
xmpp PI PI VDD VDD sg13_hv_pmos w=2u l=1u
xmpo IJ PI VDD VDD sg13_hv_pmos w=5u l=1u
* MPPU: holds PI at VDD while not injecting, so MPO is off whatever D2 did last
xmppu PI INJ VDD VDD sg13_hv_pmos w=0.5u l=0.5u
* MIU: holds IJ at VDD while not injecting, so MI sees VSG = 0 exactly: a floating IJ is kicked
* above VDD at ARM's fall and MI then leaks charge into X, VREF and VREFF. 1u/0.5u
xmiu IJ INJ VDD VDD sg13_hv_pmos w=1u l=0.5u

* ---------------- hold timer: starts at H, DONE after C_T x V_trip / I_T ----------------
* MTT: half a unit = 25 nA (0.5u against MPD's 1u), so the hold lasts about 380 us
xmtt TA PB VDD VDD sg13_hv_pmos w=0.5u l=1u
* MTS, MTA: pass the timer current only in hold (H = 1) and while active (ENA = 1)
xmts TM HB TA VDD sg13_hv_pmos w=1u l=0.5u
xmta TC ENAB TM VDD sg13_hv_pmos w=1u l=0.5u
* MTR, MTQ: discharge the timer cap while H = 0 or ENA = 0
xmtr TC HB VSS VSS sg13_hv_nmos w=1u l=0.5u
xmtq TC ENAB VSS VSS sg13_hv_nmos w=1u l=0.5u
* C_T: 12 pF (4 plates of 45u x 45u); 25 nA to the 0.8 V trip of the starved inverter = 380 us.
* The hold must outlast VREF's own settling after RDY, not only the hold path's 1 MOhm x 10 pF:
* in the whole macro at tt VREF still moved 1.3 % for some 100 us after RDY, and a 48 us hold left
* that error on VREFF (second review, case 2; doc/failures.md). At ss_cold the hold path is VREF's
* follower, some 9 MOhm against the filter's 9.1 pF (80 us): a comparator offset of 20 mV on a
* mismatch seed needs 3.2 time constants to fall within 0.15 %, and 190 us left seeds 0.68 % off
* (review A15); 380 us is 4.7 of them. The output does not wait for DONE.
xct  TC VSS cap_cmim w=45u l=45u m=4
* starved first inverter (l = 4u) so its crossbar current on the slow ramp stays below 100 nA
xtp1 TD1 TC VDD VDD sg13_hv_pmos w=0.5u l=4u
xtn1 TD1 TC VSS VSS sg13_hv_nmos w=0.5u l=4u
xitd TD1 TD VDD VSS ldo_speedup_inv

.ends ldo_speedup
