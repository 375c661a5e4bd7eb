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
* Matching (review A13): every matched device of the bias cell and the core is a composite of
*   independent units of the old single device's W/L (4 x 4 for the VBP diode, its 1:1 copy and
*   the chain's source; 3 x 3 for the VBN diode; 2 x 2 for the 8x device and VREF's diode).  The
*   VC-to-resistor feedback multiplies IB's mismatch, and VC moves 2.5 mV per per cent of the
*   chain's current, so these devices set VREF's spread: an .op at tt with 1 mV on each unit's gate
*   in turn put the VBP diode and the chain's source at 3/4 of it with 3 x 3 units.  Sigma over the
*   ten seeds: 27.8 mV with single devices; 6.45 mV schematic, 11.83 mV extracted with 3 x 3 units;
*   7.56 mV extracted now (signoff sim signoff/ldo.toml vref --corner tt --samples 10).  The diodes
*   keep the W/L that doc/design.md gives, so consumers still mirror with single l = 4u devices.
* Start-up: static.  Node S is held at VSS in power-down and by a cap_cmim; while S is low,
*   two injectors (an always-on long PMOS with its gate at VSS as current limit, then a small
*   switch gated by S) feed VBN and VC.  Once the cell runs a strong copy of IB pulls S to VDD,
*   which opens the switches; at VDD the copy carries no current.  The switches are small so that
*   a supply step cannot couple S high (a first cut with long injector gates on S did not start
*   from the uic state).  The VC injector's strength trades VREF's settling at the corners: too
*   strong overcharges VC at ff_hot and VREF comes down late; too weak leaves ss_cold slow from
*   below (doc/failures.md).
* Settling: VC and IB form a slow positive-feedback loop (the MOS resistor's gate sits at VC): with
*   VC forced +-5 mV IB moves 1.4 % (an .op at tt, schematic), a loop gain of 0.70, and with some
*   0.47 pF on VC the loop's mode has a 17 us time constant.  VREF within 0.05 % of its final value
*   90.7 / 137.8 / 129.9 us after ENR at tt / ss_cold / ff_hot (signoff sim signoff/ldo_vref.toml
*   vref_settle --corner C --samples 0, extracted).  The same mode carries any kick on the bias
*   lines to VREF: 4 fC drawn from VBN move it 0.12 / 0.09 / 0.13 %, back within 0.05 % in
*   30 / 32 / 32 us (same runs; doc/failures.md).
* Figures of the block (signoff sim signoff/ldo.toml vref --corner C --samples 0, extracted): VREF
*   0.5567 / 0.5391 / 0.5245 V at ss_cold / tt / ff_hot, IB 48.0 / 50.1 / 51.4 nA, 0.136 uA at tt.
*   With the 3 x 3 mirrors (the same bench with --at temp / vdd at tt, schematic): 0.54063 /
*   0.53961 / 0.53410 V at 0 / 27 / 70 C (173 ppm/C over 0-70 C: over the plan's 100, open),
*   0.53933 / 0.53995 V at 1.5 / 2.2 V (0.16 %/V); not rerun with 4 x 4.
* RDY = NOR(TB, ENB, KB): the timer has run, the cell is enabled, and VDD leaves the core its headroom.
*   Timer: a copy of IB (~11 nA) charges CT from 0 V once the cell runs; the PMOS XT_D holds TB
*     high until T passes VDD - VSG.  That trip is higher at ff_hot (high VDD, low |VTP|) than at
*     ss_cold, so the timer runs longest where VREF settles last and RDY rises after VREF is within
*     3 % at every corner: RDY 53.4 / 43.6 / 44.9 us after ENR at ss_cold / tt / ff_hot (signoff
*     sim signoff/ldo.toml vref --corner C --samples 0, extracted).  The plan's 30 us at ss_cold is
*     not met: the cell alone takes 15 us to start there (the 4 x 4 mirrors' gates on VBP), VC
*     then comes up from below through the slow mode, and ff_hot's slow settling sets the timer.
*   Headroom: a replica of the VC branch's current source and cascode (same units, same current)
*     feeds node H, held by the clamp XH_K (gate at VREF) at VREF + VSG, about VC + 0.1 V, against
*     a sink of 0.37 of the replica's current.  When VDD no longer leaves the source and cascode
*     their saturation above H, the replica's current falls below the sink's, K falls and KB
*     rises: RDY falls 4.43 / 3.72 / 3.28 us after VDD crosses the trip on a 25 mV/us fall and the
*     timer is reset, so RDY rises again only a full timer after VDD is back (VREF again within
*     3 %).  The trip follows VC and |VTP|, the core's own headroom: falling 1.420 / 1.345 /
*     1.265 V, rising 1.458 / 1.381 / 1.301 V at ss_cold / tt / ff_hot, +82 / +47 / -0.2 mV from
*     the VDD where VREF has fallen 0.3 % (signoff sim signoff/ldo.toml vref_trip --corner C
*     --samples 0, extracted).  The trip moves about twice as much over the corners as the
*     headroom does (the clamp's VSG): ff_hot's margin is open.  While KB is high a small second
*     sink raises the trip: 36-38 mV of hysteresis.  With no bias (VDD
*     below about 0.5 V, or a cell that has not started) K leaks to VSS: RDY low.  RDY is low at
*     power-on (T at 0, KB high).
* Power-down (ENR = 0): VBN, VC, VREF, S, T pulled to VSS; VBP pulled to VDD; injectors gated.
*
.subckt ldo_vref VDD VSS ENR VREF VBN VBP RDY
* ---- enable inverter: static CMOS, no current at the rails
xie_p ENB ENR VDD VDD sg13_hv_pmos w=0.5u l=0.5u  $ min size: drives six switch gates only
xie_n ENB ENR VSS VSS sg13_hv_nmos w=0.5u l=0.5u  $ min size
*
* ---- bias cell (beta multiplier, weak inversion, MOS resistor)
xmpb_00 nmpb_01 VBP VDD VDD sg13_hv_pmos w=2u l=4u $ VBP diode: 4 x 4 units of 2u/4u (W/L of the single 2u/4u that doc/design.md names), 16 draws: with the chain's source it set 3/4 of VREF's spread (A13)
xmpb_01 nmpb_02 VBP nmpb_01 VDD sg13_hv_pmos w=2u l=4u $ unit of the same composite
xmpb_02 nmpb_03 VBP nmpb_02 VDD sg13_hv_pmos w=2u l=4u $ unit of the same composite
xmpb_03 VBP VBP nmpb_03 VDD sg13_hv_pmos w=2u l=4u $ unit of the same composite
xmpb_10 nmpb_11 VBP VDD VDD sg13_hv_pmos w=2u l=4u $ unit of the same composite
xmpb_11 nmpb_12 VBP nmpb_11 VDD sg13_hv_pmos w=2u l=4u $ unit of the same composite
xmpb_12 nmpb_13 VBP nmpb_12 VDD sg13_hv_pmos w=2u l=4u $ unit of the same composite
xmpb_13 VBP VBP nmpb_13 VDD sg13_hv_pmos w=2u l=4u $ unit of the same composite
xmpb_20 nmpb_21 VBP VDD VDD sg13_hv_pmos w=2u l=4u $ unit of the same composite
xmpb_21 nmpb_22 VBP nmpb_21 VDD sg13_hv_pmos w=2u l=4u $ unit of the same composite
xmpb_22 nmpb_23 VBP nmpb_22 VDD sg13_hv_pmos w=2u l=4u $ unit of the same composite
xmpb_23 VBP VBP nmpb_23 VDD sg13_hv_pmos w=2u l=4u $ unit of the same composite
xmpb_30 nmpb_31 VBP VDD VDD sg13_hv_pmos w=2u l=4u $ unit of the same composite
xmpb_31 nmpb_32 VBP nmpb_31 VDD sg13_hv_pmos w=2u l=4u $ unit of the same composite
xmpb_32 nmpb_33 VBP nmpb_32 VDD sg13_hv_pmos w=2u l=4u $ unit of the same composite
xmpb_33 VBP VBP nmpb_33 VDD sg13_hv_pmos w=2u l=4u $ unit of the same composite
xmpl_00 nmpl_01 VBP VDD VDD sg13_hv_pmos w=2u l=4u $ 1:1 copy of IB into the VBN diode, 4 x 4 units as XMPB
xmpl_01 nmpl_02 VBP nmpl_01 VDD sg13_hv_pmos w=2u l=4u $ unit of the same composite
xmpl_02 nmpl_03 VBP nmpl_02 VDD sg13_hv_pmos w=2u l=4u $ unit of the same composite
xmpl_03 PL VBP nmpl_03 VDD sg13_hv_pmos w=2u l=4u $ unit of the same composite
xmpl_10 nmpl_11 VBP VDD VDD sg13_hv_pmos w=2u l=4u $ unit of the same composite
xmpl_11 nmpl_12 VBP nmpl_11 VDD sg13_hv_pmos w=2u l=4u $ unit of the same composite
xmpl_12 nmpl_13 VBP nmpl_12 VDD sg13_hv_pmos w=2u l=4u $ unit of the same composite
xmpl_13 PL VBP nmpl_13 VDD sg13_hv_pmos w=2u l=4u $ unit of the same composite
xmpl_20 nmpl_21 VBP VDD VDD sg13_hv_pmos w=2u l=4u $ unit of the same composite
xmpl_21 nmpl_22 VBP nmpl_21 VDD sg13_hv_pmos w=2u l=4u $ unit of the same composite
xmpl_22 nmpl_23 VBP nmpl_22 VDD sg13_hv_pmos w=2u l=4u $ unit of the same composite
xmpl_23 PL VBP nmpl_23 VDD sg13_hv_pmos w=2u l=4u $ unit of the same composite
xmpl_30 nmpl_31 VBP VDD VDD sg13_hv_pmos w=2u l=4u $ unit of the same composite
xmpl_31 nmpl_32 VBP nmpl_31 VDD sg13_hv_pmos w=2u l=4u $ unit of the same composite
xmpl_32 nmpl_33 VBP nmpl_32 VDD sg13_hv_pmos w=2u l=4u $ unit of the same composite
xmpl_33 PL VBP nmpl_33 VDD sg13_hv_pmos w=2u l=4u $ unit of the same composite
xmplc VBN VBP PL VDD sg13_hv_pmos w=8u l=1u       $ cascode, gate at VBP: wide so VSG < VSG(MPB), leaves MPL ~0.15 V; line 1.6 -> 0.3 %/V
xmnb_00 nmnb_01 VBN VSS VSS sg13_hv_nmos w=1u l=4u $ VBN diode: 3 x 3 units of 1u/4u (W/L of the 1u/4u of doc/design.md), 9 draws for matching
xmnb_01 nmnb_02 VBN nmnb_01 VSS sg13_hv_nmos w=1u l=4u $ unit of the same composite
xmnb_02 VBN VBN nmnb_02 VSS sg13_hv_nmos w=1u l=4u $ unit of the same composite
xmnb_10 nmnb_11 VBN VSS VSS sg13_hv_nmos w=1u l=4u $ unit of the same composite
xmnb_11 nmnb_12 VBN nmnb_11 VSS sg13_hv_nmos w=1u l=4u $ unit of the same composite
xmnb_12 VBN VBN nmnb_12 VSS sg13_hv_nmos w=1u l=4u $ unit of the same composite
xmnb_20 nmnb_21 VBN VSS VSS sg13_hv_nmos w=1u l=4u $ unit of the same composite
xmnb_21 nmnb_22 VBN nmnb_21 VSS sg13_hv_nmos w=1u l=4u $ unit of the same composite
xmnb_22 VBN VBN nmnb_22 VSS sg13_hv_nmos w=1u l=4u $ unit of the same composite
xmn2_00 nmn2_01 VBN X VSS sg13_hv_nmos w=8u l=4u   $ K = 8 times the VBN diode (V(X) = n UT ln 8 ~ 75 mV at tt), 2 x 2 units of 8u/4u
xmn2_01 XC VBN nmn2_01 VSS sg13_hv_nmos w=8u l=4u  $ unit of the same composite
xmn2_10 nmn2_11 VBN X VSS sg13_hv_nmos w=8u l=4u   $ unit of the same composite
xmn2_11 XC VBN nmn2_11 VSS sg13_hv_nmos w=8u l=4u  $ unit of the same composite
xmnc VBP VC XC VSS sg13_hv_nmos w=2u l=1u         $ cascode, gate at VC: holds MN2's drain near 0.55 V at any VDD
xmr0 X VC R1 VSS sg13_hv_nmos w=0.5u l=20u        $ MOS resistor, triode (Vov ~0.55 V, VDS 75 mV); 2 x l=20u sets IB ~49 nA at tt
xmr1 R1 VC VSS VSS sg13_hv_nmos w=0.5u l=20u      $ second half of the resistor
*
* ---- core, left branch: control voltage VC
xmpc_00 nmpc_01 VBP VDD VDD sg13_hv_pmos w=0.8u l=4u $ 0.4 IB (~21 nA) for the chain near its zero TC; 4 x 4 units of 0.8u/4u: its mismatch against XMPB moves VC (A13)
xmpc_01 nmpc_02 VBP nmpc_01 VDD sg13_hv_pmos w=0.8u l=4u $ unit of the same composite
xmpc_02 nmpc_03 VBP nmpc_02 VDD sg13_hv_pmos w=0.8u l=4u $ unit of the same composite
xmpc_03 PC VBP nmpc_03 VDD sg13_hv_pmos w=0.8u l=4u $ unit of the same composite
xmpc_10 nmpc_11 VBP VDD VDD sg13_hv_pmos w=0.8u l=4u $ unit of the same composite
xmpc_11 nmpc_12 VBP nmpc_11 VDD sg13_hv_pmos w=0.8u l=4u $ unit of the same composite
xmpc_12 nmpc_13 VBP nmpc_12 VDD sg13_hv_pmos w=0.8u l=4u $ unit of the same composite
xmpc_13 PC VBP nmpc_13 VDD sg13_hv_pmos w=0.8u l=4u $ unit of the same composite
xmpc_20 nmpc_21 VBP VDD VDD sg13_hv_pmos w=0.8u l=4u $ unit of the same composite
xmpc_21 nmpc_22 VBP nmpc_21 VDD sg13_hv_pmos w=0.8u l=4u $ unit of the same composite
xmpc_22 nmpc_23 VBP nmpc_22 VDD sg13_hv_pmos w=0.8u l=4u $ unit of the same composite
xmpc_23 PC VBP nmpc_23 VDD sg13_hv_pmos w=0.8u l=4u $ unit of the same composite
xmpc_30 nmpc_31 VBP VDD VDD sg13_hv_pmos w=0.8u l=4u $ unit of the same composite
xmpc_31 nmpc_32 VBP nmpc_31 VDD sg13_hv_pmos w=0.8u l=4u $ unit of the same composite
xmpc_32 nmpc_33 VBP nmpc_32 VDD sg13_hv_pmos w=0.8u l=4u $ unit of the same composite
xmpc_33 PC VBP nmpc_33 VDD sg13_hv_pmos w=0.8u l=4u $ unit of the same composite
xmpcc VC VBP PC VDD sg13_hv_pmos w=8u l=1u        $ cascode as MPLC; VDD - VC = 0.3 V at ss_cold is just enough
xmd0 VC VSS C1 VC sg13_hv_pmos w=0.5u l=20u       $ diode chain (gate at VSS), l = 4 x 20u: long so VC ~1.15 V with TC ~ -0.4 mV/C
xmd1 C1 VSS C2 VC sg13_hv_pmos w=0.5u l=20u       $ chain, one well at VC
xmd2 C2 VSS C3 VC sg13_hv_pmos w=0.5u l=20u       $ chain
xmd3 C3 VSS VSS VC sg13_hv_pmos w=0.5u l=20u      $ chain
*
* ---- core, right branch: VREF
xm1 VDD VC VREF VSS sg13_hv_nmos w=6.5u l=4u      $ S1/Sd = 13: PTAT n*UT*ln(13)/(n+1) cancels the drift of VC; l=4u for low DIBL (line)
xmd_00 nmd_01 VREF VSS VSS sg13_hv_nmos w=0.5u l=4u $ diode, 2 x 2 units of 0.5u/4u: ~10 nA at tt; S1/Sd = 13 kept
xmd_01 VREF VREF nmd_01 VSS sg13_hv_nmos w=0.5u l=4u $ unit of the same composite
xmd_10 nmd_11 VREF VSS VSS sg13_hv_nmos w=0.5u l=4u $ unit of the same composite
xmd_11 VREF VREF nmd_11 VSS sg13_hv_nmos w=0.5u l=4u $ unit of the same composite
*
* ---- static start-up
xsu_c S ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u    $ holds S low in power-down: the cell restarts on every ENR rise
xsu_l S VSS VSS VSS sg13_hv_nmos w=1u l=1u        $ off-state leak (pA) lets S fall if the cell ever stops with ENR high
xsu_cap S VSS cap_cmim w=4u l=4u                  $ ~24 fF: keeps S low against the coupling of XSU_S and the junctions on a fast VDD edge
xsu_s S VBP VDD VDD sg13_hv_pmos w=4u l=1u        $ strong copy (~0.2 uA at the final VBP): ends injection as soon as the cell conducts; no current at VDD
* Each injector: a long PMOS with its gate at VSS as current limit, fed from VDD, then the enable
* switch (ENB), then the switch gated by S. The limiters sit at VDD with their channels on in every
* state, so a PD edge only closes a short switch below them. A first cut put one enable switch
* between VDD and the limiters: in power-down their nodes floated at about VDD/2 with the channels
* nearly off, and at PD's edge the quasi-static channel charge of each 20 um device pulled its
* floating drain to -11 V and stopped ngspice at every PD edge (doc/failures.md).
xsu_ln SN0 VSS VDD VDD sg13_hv_pmos w=0.5u l=20u  $ VBN injector's current limit (~0.5 uA), gate at VSS: it does not couple S to VDD
xsu_en SN1 ENB SN0 VDD sg13_hv_pmos w=0.5u l=0.5u $ enable switch of the VBN injector (off in power-down)
xsu_in VBN S SN1 VDD sg13_hv_pmos w=0.5u l=0.5u   $ VBN injector's switch: small, so a supply step couples < 0.1 V onto S
* VC injector's current limit: only enough to turn the MOS resistor on. One 0.5u x 140u channel, drawn
* as seven 0.5u x 20u in series with one gate and one well at VDD: the composite is the long device
* (the channel's body effect is the same along it), but the single l = 140u model drove its drain
* node to -4.5 V on the supply ramp and stopped ngspice at 12 us (doc/failures.md). A stack of
* four with l = 20u (80u) lost its lower devices to body effect at ss_cold and never started.
xsu_l00 SL1 VSS VDD VDD sg13_hv_pmos w=0.5u l=20u $ 1/7 of the 0.5u x 140u limiter
xsu_l01 SL2 VSS SL1 VDD sg13_hv_pmos w=0.5u l=20u $ 1/7 of the 0.5u x 140u limiter
xsu_l02 SL3 VSS SL2 VDD sg13_hv_pmos w=0.5u l=20u $ 1/7 of the 0.5u x 140u limiter
xsu_l03 SL4 VSS SL3 VDD sg13_hv_pmos w=0.5u l=20u $ 1/7 of the 0.5u x 140u limiter
xsu_l04 SL5 VSS SL4 VDD sg13_hv_pmos w=0.5u l=20u $ 1/7 of the 0.5u x 140u limiter
xsu_l05 SL6 VSS SL5 VDD sg13_hv_pmos w=0.5u l=20u $ 1/7 of the 0.5u x 140u limiter
xsu_l06 SC0 VSS SL6 VDD sg13_hv_pmos w=0.5u l=20u $ 1/7 of the 0.5u x 140u limiter
xsu_ec SC1 ENB SC0 VDD sg13_hv_pmos w=0.5u l=0.5u $ enable switch of the VC injector (off in power-down)
xsu_ic VC S SC1 VDD sg13_hv_pmos w=0.5u l=0.5u    $ VC injector's switch, small for the same reason as xsu_in
*
* ---- ready timer
xt_s T VBP VDD VDD sg13_hv_pmos w=0.4u l=4u       $ ~11 nA copy of IB; starts only when the cell runs
xt_cap T VSS cap_cmim w=15u l=15u                 $ ~0.35 pF: ff_hot sets it (VREF within 3 % at 33.5 us); 14u x 14u let RDY rise 0.3 us early there
xt_c T ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u     $ resets T in power-down
xt_h T KB VSS VSS sg13_hv_nmos w=0.5u l=0.5u      $ resets T while the headroom is lost: a full timer again after VDD returns
xt_d TB T VDD VDD sg13_hv_pmos w=0.5u l=2u        $ detector: TB high until T > VDD - VSG, a trip that rises with VDD and falls with |VTP|, so the
*                                                    timer runs longest at ff_hot, where VREF settles last, and shortest at ss_cold
xt_k TB VBN VSS VSS sg13_hv_nmos w=0.3u l=8u      $ ~7.5 nA pull-down: no current once the detector is off (T near VDD) or in power-down
* ---- headroom detector
xh_p H1 VBP VDD VDD sg13_hv_pmos w=0.8u l=4u      $ replica of XMPC: same size, 0.4 IB, so the same VSD for its current
xh_pc H VBP H1 VDD sg13_hv_pmos w=8u l=1u         $ replica of XMPCC (cascode at VBP)
xh_k K VREF H VDD sg13_hv_pmos w=0.4u l=28u      $ clamp: trip at VDD ~ VREF + VSG(sink); l sets it (34u: ss_cold seeds rose above 1.47 V); well at VDD, not H:
*                                                    H is within 10 mV of VDD wherever the trip can be, so the clamp sits in the logic's well beside XH_IP (K 10.1 -> 7.9 fF drawn)
xh_n K VBN VSS VSS sg13_hv_nmos w=0.3u l=8u       $ sink ~7.5 nA (0.37 of the replica): K high while the replica can deliver it
* hysteresis sink ~0.4 nA while KB is high: 30 mV of VDD at ss_cold, over the 10 mV that 100 Ohm x
* 100 uA lifts. One 0.3u x 140u channel as seven 0.3u x 20u in series (one gate, bulk at VSS: the same
* composite device), for the same reason as the injector's limiter
xh_nh0 K VBN KH1 VSS sg13_hv_nmos w=0.3u l=20u $ 1/7 of the 0.3u x 140u sink
xh_nh1 KH1 VBN KH2 VSS sg13_hv_nmos w=0.3u l=20u $ 1/7 of the 0.3u x 140u sink
xh_nh2 KH2 VBN KH3 VSS sg13_hv_nmos w=0.3u l=20u $ 1/7 of the 0.3u x 140u sink
xh_nh3 KH3 VBN KH4 VSS sg13_hv_nmos w=0.3u l=20u $ 1/7 of the 0.3u x 140u sink
xh_nh4 KH4 VBN KH5 VSS sg13_hv_nmos w=0.3u l=20u $ 1/7 of the 0.3u x 140u sink
xh_nh5 KH5 VBN KH6 VSS sg13_hv_nmos w=0.3u l=20u $ 1/7 of the 0.3u x 140u sink
xh_nh6 KH6 VBN KH VSS sg13_hv_nmos w=0.3u l=20u $ 1/7 of the 0.3u x 140u sink
xh_sw KH KB VSS VSS sg13_hv_nmos w=0.5u l=0.5u    $ hysteresis switch
xh_l K VSS VSS VSS sg13_hv_nmos w=0.5u l=0.5u     $ off-state leak: K low (headroom bad) when nothing is biased
* KB: a PMOS on K against a ~15 nA sink, not an inverter. While the headroom is good K sits some
* 10-60 mV below VDD at any VDD (the replica and clamp in triode), so KB rises once K is VSG(15 nA)
* below VDD, about 0.55 V (0.65 V at ss_cold), where the old inverter waited for mid-supply; and K
* carries 0.25 um2 of gate instead of the inverter's 2 um2.  RDY's fall on a 25 mV/us supply fall:
* 4.43 / 3.72 / 3.28 us drawn at ss_cold / tt / ff_hot, 5.97 / 5.22 / 4.87 us with the inverter
* (signoff sim signoff/ldo.toml vref_trip --corner C --samples 0, extracted; doc/failures.md)
xh_ip KB K VDD VDD sg13_hv_pmos w=0.5u l=0.5u     $ min size: least gate on K (a wider one gained nothing drawn: its gate offset its current)
xh_in KB VBN VSS VSS sg13_hv_nmos w=0.3u l=4u     $ KB's pull-down, ~15 nA: at 7.5 nA (l=8u) KB fell slowly as K came up at the start: RDY 2.6 us later at ss_cold
* ---- RDY = NOR(TB, ENB, KB)
xr_p1 RN TB VDD VDD sg13_hv_pmos w=1.5u l=0.5u    $ three series PMOS, wider to keep the trip central
xr_p2 RN2 ENB RN VDD sg13_hv_pmos w=1.5u l=0.5u   $ series PMOS
xr_p3 RDY KB RN2 VDD sg13_hv_pmos w=1.5u l=0.5u   $ series PMOS
xr_n1 RDY TB VSS VSS sg13_hv_nmos w=0.5u l=0.5u   $ parallel NMOS
xr_n2 RDY ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u  $ parallel NMOS: RDY = 0 at once when ENR falls
xr_n3 RDY KB VSS VSS sg13_hv_nmos w=0.5u l=0.5u   $ parallel NMOS: RDY = 0 within a few us of lost headroom
*
* ---- power-down clamps (ENR = 0)
xpd_bn VBN ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ VBN to VSS
xpd_bp VBP ENR VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ VBP to VDD
xpd_c VC ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u   $ VC to VSS: M1 and the MOS resistor off
xpd_r VREF ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ VREF to VSS
.ends ldo_vref
