* ldo_pass: PMOS pass device of the 1.2 V regulator with its gate aids: gate pull-up and output
* discharge while OFF, a supply-edge injector (reviews A3, B4), a load-release pull-up (A14, B3) and
* a fast-supply-fall flag VFALL (B5). sg13_hv devices and cap_cmim only; reasons beside each device.
*
* GATE comes from the error amplifier (ldo_ota), VOUT is the regulated rail with the 200 pF cap_cmim
* and Cc = 10 pF (GATE to VOUT) of the top cell. OFF (0/VDD) = 1 holds the pass device off and VOUT
* at VSS: power-down, standby, and the wake until the reference reports RDY (review R11).
* BOOST (0/VDD): ldo_ctrl's wake state; the release pull-up is off while it is 1.
* VBN, VBP: the unit bias IB = 50 nA of ldo_vref (doc/design.md); both off in power-down.
* VFALL (0/VDD): 1 while VDD falls faster than about 1-2 V/ms at tt, for ldo_pgood's deglitch (B5):
* a PG deglitch that holds PG through load-step dips can drop it at once while VFALL is 1.
.subckt ldo_pass VDD VSS GATE VOUT OFF BOOST VBN VBP VFALL
* Pass device. 100 uA at an inversion coefficient of 3 or less needs W/L around 400 (specific current
* of sg13_hv_pmos roughly 0.1 uA per square); dropout at 100 uA is then a few Vdsat, well under 250 mV.
* 40 fingers of 5 um keep each finger short for the layout and the gate cap near 0.3 pF, small beside Cc.
xmp VOUT GATE VDD VDD sg13_hv_pmos w=200u l=0.5u ng=40
* OFF inverter: OFFB drives the pull-up. Minimum-ish hv devices; no static current.
xinvp OFFB OFF VDD VDD sg13_hv_pmos w=1u l=0.5u
xinvn OFFB OFF VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* Gate pull-up while OFF: strong enough (tens of uA) to override the OTA's sub-uA output at once.
xmpu GATE OFFB VDD VDD sg13_hv_pmos w=2u l=0.5u
* VOUT discharge while OFF: about 10 uA at VGS = VDD, so 200 pF falls from 1.2 V in some 30 us;
* long channel keeps the pull-down current bounded at ff_hot, 2.2 V.
xmdis VOUT OFF VSS VSS sg13_hv_nmos w=0.5u l=4u
*
* ---- Supply-edge injector (A3, B4): I(GATE) = N x Cr x dA/dt, both ways, with N x Cr = 10 pF, about
* Cc + the gate's other capacitance to VSS and VOUT. The gate must follow VDD with the pass device's
* VSG kept; at a supply edge only the charge (Cc + Cgate) x dVDD/dt does that, far beyond the OTA's
* 25 nA. The replica Cr hangs from node A, which a pmos diode (xma) holds one VSG below VDD; a class-AB
* pmos (xms, gate at R, two VSG below VDD) takes Cr's discharge when VDD falls. By KCL at A,
* I(xma) - I(xms) = Cr dA/dt; xmb copies I(xma) x 10 into GATE and xmnn copies I(xms) x 10 out of
* it. Each copy is ten fingers of its diode's own geometry, so the quiescent copies (21 nA each at
* tt) cancel to within 0.2 nA at all three corners and the amplifier's input sees under 0.25 mV of
* it (block bench ota_vos, extracted amplifier, schematic pass device; doc/failures.md). Cr and
* Cc are both cap_cmim, so the ratio holds over the cap corners. Iq comes from the translinear loop
* xr1 + xr2 = xma + xms: Iq = I1 sqrt(Sa Ss / S1 S2) = I1 / 2.
* Limit of this circuit: A lags VDD by the rise of xma's VSG from Iq to the edge's current,
* n UT ln(I_peak / Iq), some 0.3 V on a 1 us edge, and the gate lags with it; any mirror whose
* quiescent output stays within the budget has the same lag (doc/failures.md). 100 us edges are met.
* Static, tt, 1.8 V (pass_edge bench, operating point, schematic): 34 nA.
xcr A VSS cap_cmim w=25.8u l=25.8u
* A's diode: W/L 2 at Iq = 2.3 nA sits in weak inversion, so the 10x copy matches in ratio;
* 12u x 6u (72 um2): the two quiescent copies into GATE (about 22 nA each) cancel only as well as
* these mirrors match, and their difference reaches the amplifier's input as I / gm (1.4 uS): at
* 4u x 2u it doubled the amplifier's offset sigma (ota bench, tt, schematic; doc/failures.md).
xma A A VDD VDD sg13_hv_pmos w=12u l=6u
* Copy into GATE, N = 10: ten fingers of xma's 12u x 6u. Up to 7 uA on a 1 us edge of 0.7 V (at
* l = 2 um; at l = 6 um the larger gates on A lag more: doc/sweeps.md).
xmb GATE A VDD VDD sg13_hv_pmos w=120u l=6u ng=10
* Class-AB sink of A: source at A (own well), gate at R; W/L 8 sets Iq with the stack below.
xms ND R A A sg13_hv_pmos w=16u l=2u ng=2
* ND diode and its copy that pulls GATE down on a falling VDD (10x, see above). A 9:10 ratio suited
* l = 2 um, where the nmos copy's larger VDS raised its current; at l = 8 um the copy reads 9.1 x
* and 9:10 left 2 nA into GATE, -1.3 to -1.7 mV of systematic offset (doc/failures.md).
xmnd ND ND VSS VSS sg13_hv_nmos w=8u l=8u          $ 64 um2, for the same reason as xma
xmnn GATE ND VSS VSS sg13_hv_nmos w=80u l=8u ng=10 $ ten fingers of xmnd's 8u x 8u
* R = VDD - 2 VSG(I1): two pmos diodes of W/L 8 (the second in its own well, as xms) carry
* I1 = 4.5 nA from a VBN copy of W/L 1/40 against the reference's 1/4.
xr1 R1 R1 VDD VDD sg13_hv_pmos w=16u l=2u ng=2
xr2 R R R1 R1 sg13_hv_pmos w=16u l=2u ng=2
xri R VBN VSS VSS sg13_hv_nmos w=0.5u l=20u
* R must follow a falling VDD at once (the stack can only pull it up): 0.3 pF from VDD, about ten
* times R's own capacitance to VSS.
xcx VDD R cap_cmim w=14u l=14u
*
* ---- VFALL (B5): high while I(xms) > 2 I(xma), that is while Cr |dVDD/dt| exceeds about Iq; at tt
* it is high for falls of 7 and 2 V/ms and stays low for 0.7 V/ms (pass_edge, schematic). F: sourced
* by twice A's current, sunk by ND's; high (VFALL low) when idle, with no current in the inverter.
* The copies keep their diodes' channel lengths (6 um on A, 8 um on ND): at l = 2 um each carried
* about half its W/L share, which left F2 stuck high at rest and the release boost off
* (doc/failures.md). xfp: xma's geometry (1 x I); xfn: half of xmnd's width (I/2).
xfp F A VDD VDD sg13_hv_pmos w=12u l=6u           $ 1 x I(xma): twice xfn's share
xfn F ND VSS VSS sg13_hv_nmos w=4u l=8u           $ 1/2 x I(xms)
* output inverter: minimum devices, drives ldo_pgood's gate only
xfip VFALL F VDD VDD sg13_hv_pmos w=1u l=0.5u
xfin VFALL F VSS VSS sg13_hv_nmos w=0.5u l=0.5u
*
* ---- Load-release pull-up (A14, B3): a one-way Miller boost. Only Cc lifts the gate otherwise, so
* a 100 uA release needs VOUT to rise as far as the gate must (about 0.25 V at tt). Cv feeds node V,
* held nearly still by a flipped voltage follower: xvf (gate at VBN, source at V) carries Id = 21 nA
* from xvb, and the shunt xvd (gate at Y, xvf's drain) takes Id plus all of Cv's current, Y moving by
* n UT ln(I / Id) on a few fF instead of V on Cv. xvd's copy xvc, less xvl's threshold (6 Id),
* flows through the pmos diode xvp, and xvu copies that x 20 (by W/L) into GATE. While VOUT rises
* faster than 5 Id / Cv, about 50 mV/us, the gate gets 20 x (Cv dVOUT/dt - 5 Id) more; falling VOUT
* gives nothing (one way), so its charge is bounded by VOUT's rise. Off while BOOST (the wake's own
* ramp is a rise) and while VDD rises (F2 high: the injector is still delivering its charge, and both
* together would lift the gate too far).
* A first cut took Cv's current in a plain diode at V, which had to rise n UT ln(I / Id), some 0.1 V
* of VOUT's rise, before the boost reached I: 1.33 V at tt. With the follower the detector is fast,
* and the threshold rose from 2 Id to 6 Id: at 2 Id a 100 uA load step pulled VOUT to 0.19 V, the
* boost firing, it seems, on VOUT's climb back while the load still needed the gate low (pass_edge,
* tt, schematic; doc/failures.md).
* Static, tt, 1.8 V: 45 nA, xvb 20.9 nA and xvc 23.9 nA (xvd at 84 mV of VDS copies 14 % high; the
* 6 Id threshold covers it); xvp and xvu carry none (ota_vos bench, end of its 1 ms, schematic).
xcv VOUT V cap_cmim w=36.5u l=36.5u             $ Cv = 2 pF: with x20, 40 pF of Miller boost beside Cc
* follower: xvf wide and short (W/L 4 against VBN's 1/4) so that V sits above VSS by the difference
* of their VGS: 84 / 93 mV at tt / ff_hot (ota_vos bench, schematic), about 3 UT of VDS for xvd;
* xvd and its 1:1 copy at the unit mirror's l = 4 um; Id from W/L 1/5 on VBP (2/4 at IB)
xvd V Y VSS VSS sg13_hv_nmos w=1u l=4u
xvf Y VBN V VSS sg13_hv_nmos w=4u l=1u
xvb Y VBP YS VDD sg13_hv_pmos w=1u l=5u
xvc D Y VSS VSS sg13_hv_nmos w=1u l=4u
* while OFF (power-down, standby, wake before RDY): xvb's supply cut and Y held at VSS, so Y does not
* float up with VBN at VSS and turn xvc on against the gate pull-up; minimum devices
xvbs YS OFF VDD VDD sg13_hv_pmos w=0.5u l=0.5u
xvy Y OFF VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* threshold 6 Id (W/L 1.2): the dead zone keeps the loop's small signals and its recoveries out
xvl D VBP VDD VDD sg13_hv_pmos w=4.8u l=4u
* pmos diode and its x20 copy at l = 0.5 um: small gates, so D moves within a microsecond from
* zero current; their ratio needs no precision (the dead zone sets the static current, zero): x20 by
* W/L, x11 to x15 in the kit's model from 20 nA to 1 uA (the 0.5 um wide diode's narrow-width Vt;
* hand run of the pair alone, tt)
xvp D D VDD VDD sg13_hv_pmos w=0.5u l=0.5u
* off while BOOST = 1 or F2 = 1: V is shorted to VSS, xvf then pulls Y low and D stays at VDD;
* minimum devices (no floating node in either state, so the operating point is defined)
xvs V BOOST VSS VSS sg13_hv_nmos w=0.5u l=0.5u
xvs2 V F2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
xvu GATE D VDD VDD sg13_hv_pmos w=10u l=0.5u
* F2: 1 while I(xma) > 2 I(xms), that is while the injector drives GATE up; copies at their diodes'
* lengths (see xfp): xgp half of xma (I/2), xgn as xmnd (1 x I(xms)), so F2 is low at rest
xgp F2 A VDD VDD sg13_hv_pmos w=6u l=6u           $ 1/2 x I(xma)
xgn F2 ND VSS VSS sg13_hv_nmos w=8u l=8u          $ 1 x I(xms): twice xgp's share
.ends ldo_pass
