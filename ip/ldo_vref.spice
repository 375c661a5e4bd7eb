* ldo_vref: voltage reference, bias cell, start-up and ready timer of the ldo macro
* IHP SG13G2, sg13_hv devices only. VDD 1.5-2.2 V. Budget 0.2 uA at tt (1.8 V, 27 C).
*
* Bias cell: beta multiplier in weak inversion (VBN diode vs. 8x device MN2, 1:1 PMOS mirror)
*   with a triode MOS resistor MR whose gate sits at VC.  IB = UT*ln(8) / R(MR), and
*   1/R = mu_n*Cox*(W/L)*(VC - VTN) with VC - VTN ~ (|VTP| - VTN) + Vov(P diode): the
*   n/p threshold shifts of a process corner cancel in the overdrive, so IB moves ~1.2:1
*   over corners, crossings and supply (review R5).  The VBP and VBN diodes of doc/design.md
*   are the cell's own mirror diodes: no extra branch for them.
* Core (feedback-free, two branches, after the reference paper's technique):
*   left branch: a copy of IB (0.4 IB) into a stacked chain of diode-connected long PMOS
*   (4 x l=20u, one well at VC) near its zero-TC current gives the control voltage VC ~1.15 V;
*   right branch: NMOS M1 (gate VC, source VREF) into the diode-connected NMOS MD.  Both in
*   weak inversion with the body at VSS, so in the EKV model VTN cancels:
*     VREF = (VC + n*UT*ln(S1/Sd)) / (n + 1)
*   The ratio S1/Sd = 13 adds the PTAT part that balances VC's and n's drift.
*   Why the core takes its current from the bias cell: sg13_hv has no native device and a
*   zero-VGS hv device conducts fA, so a self-biased feedback-free branch would settle in ms,
*   not in the 30 us RDY budget.  The bias cell's current moves little, so VC is defined.
* Start-up: static.  Node S is held at VSS in power-down and by a cap_cmim; while S is low,
*   two injectors (an always-on long PMOS with its gate at VSS as current limit, then a small
*   switch gated by S) feed VBN and VC.  Once the cell runs a copy of IB pulls S to VDD, which
*   opens the switches; at VDD the copy carries no current.  The switches are small so that a
*   supply step cannot couple S high (a first cut with long injector gates on S did not start
*   from the uic state).
* RDY: a copy of IB (~11 nA) charges CT from 0 V after the cell has started; an inverter and a
*   NOR with ENB give RDY.  First cut: sized for margin over VREF's settling (60-75 us), not
*   yet the 30 us budget, and it does not watch VDD (early on a slow supply ramp).
*   RDY is low at power-on (CT at 0, NOR input ENB or TB high).
* Power-down (ENR = 0): VBN, VC, VREF, S, T pulled to VSS; VBP pulled to VDD; injectors gated.
*
.subckt ldo_vref VDD VSS ENR VREF VBN VBP RDY
* ---- enable inverter: static CMOS, no current at the rails
xie_p ENB ENR VDD VDD sg13_hv_pmos w=0.5u l=0.5u  $ min size: drives six switch gates only
xie_n ENB ENR VSS VSS sg13_hv_nmos w=0.5u l=0.5u  $ min size
*
* ---- bias cell (beta multiplier, weak inversion, MOS resistor)
xmpb VBP VBP VDD VDD sg13_hv_pmos w=2u l=4u       $ VBP diode, fixed by doc/design.md; carries IB
xmpl PL VBP VDD VDD sg13_hv_pmos w=2u l=4u        $ 1:1 copy of IB into the VBN diode
xmplc VBN VBP PL VDD sg13_hv_pmos w=8u l=1u       $ cascode, gate at VBP: wide so VSG < VSG(MPB), leaves MPL ~0.15 V; line 1.6 -> 0.3 %/V
xmnb VBN VBN VSS VSS sg13_hv_nmos w=1u l=4u       $ VBN diode, fixed by doc/design.md; carries IB
xmn2 XC VBN X VSS sg13_hv_nmos w=8u l=4u          $ K = 8 times the VBN diode: V(X) = UT*ln(8) ~ 75 mV at tt
xmnc VBP VC XC VSS sg13_hv_nmos w=2u l=1u         $ cascode, gate at VC: holds MN2's drain near 0.55 V at any VDD
xmr0 X VC R1 VSS sg13_hv_nmos w=0.5u l=20u        $ MOS resistor, triode (Vov ~0.55 V, VDS 75 mV); 2 x l=20u sets IB ~49 nA at tt
xmr1 R1 VC VSS VSS sg13_hv_nmos w=0.5u l=20u      $ second half of the resistor
*
* ---- core, left branch: control voltage VC
xmpc PC VBP VDD VDD sg13_hv_pmos w=0.8u l=4u      $ 0.4 IB (~21 nA): enough density for the chain to sit near zero TC
xmpcc VC VBP PC VDD sg13_hv_pmos w=8u l=1u        $ cascode as MPLC; VDD - VC = 0.3 V at ss_cold is just enough
xmd0 VC VSS C1 VC sg13_hv_pmos w=0.5u l=20u       $ diode chain (gate at VSS), l = 4 x 20u: long so VC ~1.15 V with TC ~ -0.4 mV/C
xmd1 C1 VSS C2 VC sg13_hv_pmos w=0.5u l=20u       $ chain, one well at VC
xmd2 C2 VSS C3 VC sg13_hv_pmos w=0.5u l=20u       $ chain
xmd3 C3 VSS VSS VC sg13_hv_pmos w=0.5u l=20u      $ chain
*
* ---- core, right branch: VREF
xm1 VDD VC VREF VSS sg13_hv_nmos w=6.5u l=4u      $ S1/Sd = 13: PTAT n*UT*ln(13)/(n+1) cancels the drift of VC; l=4u for low DIBL (line)
xmd VREF VREF VSS VSS sg13_hv_nmos w=0.5u l=4u    $ diode: ~10 nA at tt, ~4 nA at ss_cold, sets VREF's settling (~C/gm)
*
* ---- static start-up
xsu_c S ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u    $ holds S low in power-down: the cell restarts on every ENR rise
xsu_l S VSS VSS VSS sg13_hv_nmos w=1u l=1u        $ off-state leak (pA) lets S fall if the cell ever stops with ENR high
xsu_cap S VSS cap_cmim w=4u l=4u                  $ ~24 fF: keeps S low against gate/junction coupling on a fast VDD edge
xsu_s S VBP VDD VDD sg13_hv_pmos w=1u l=4u        $ ~25 nA copy of IB: pulls S to VDD within ~1 us of the cell running; no current at VDD
xsu_e SE ENB VDD VDD sg13_hv_pmos w=0.5u l=0.5u   $ enable switch of the injectors (off in power-down)
xsu_ln SN1 VSS SE VDD sg13_hv_pmos w=0.5u l=20u   $ VBN injector's current limit (~0.5 uA), gate at VSS: it does not couple S to VDD
xsu_in VBN S SN1 VDD sg13_hv_pmos w=0.5u l=0.5u   $ VBN injector's switch: small, so a supply step couples < 0.1 V onto S
xsu_l0 SC1 VSS SE VDD sg13_hv_pmos w=0.5u l=20u   $ VC injector's current limit, 4 x l=20u in series: ~0.1 uA, only enough to
xsu_l1 SC2 VSS SC1 VDD sg13_hv_pmos w=0.5u l=20u  $   turn the MOS resistor on (the zero state has VC = 0); a stronger one
xsu_l2 SC3 VSS SC2 VDD sg13_hv_pmos w=0.5u l=20u  $   overcharged VC to 1.5 V and VREF settled 40 us late
xsu_l3 SC4 VSS SC3 VDD sg13_hv_pmos w=0.5u l=20u  $   (doc/failures.md)
xsu_ic VC S SC4 VDD sg13_hv_pmos w=0.5u l=0.5u    $ VC injector's switch, small for the same reason as xsu_in
*
* ---- ready timer
xt_s T VBP VDD VDD sg13_hv_pmos w=0.4u l=4u       $ ~11 nA copy of IB; starts only when the cell runs
xt_cap T VSS cap_cmim w=30u l=30u                 $ ~1.35 pF: T reaches VDD/2 after VREF is within 3 % at every corner (first cut: 70-90 us)
xt_c T ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u     $ resets T in power-down
xt1_p TB T VDD VDD sg13_hv_pmos w=0.5u l=2u       $ inverter on the slow ramp: long devices limit the crowbar current
xt1_n TB T VSS VSS sg13_hv_nmos w=0.5u l=2u       $ threshold ~0.45 VDD
xr_p1 RN TB VDD VDD sg13_hv_pmos w=1u l=0.5u      $ NOR(TB, ENB) = RDY: series PMOS
xr_p2 RDY ENB RN VDD sg13_hv_pmos w=1u l=0.5u     $ series PMOS
xr_n1 RDY TB VSS VSS sg13_hv_nmos w=0.5u l=0.5u   $ parallel NMOS
xr_n2 RDY ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u  $ parallel NMOS: RDY = 0 at once when ENR falls
*
* ---- power-down clamps (ENR = 0)
xpd_bn VBN ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ VBN to VSS
xpd_bp VBP ENR VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ VBP to VDD
xpd_c VC ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u   $ VC to VSS: M1 and the MOS resistor off
xpd_r VREF ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ VREF to VSS
.ends ldo_vref
