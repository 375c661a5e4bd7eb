* ldo_ota: folded-cascode error amplifier of the 1.2 V regulator (after the folded-cascode error
* amplifier of "On-Chip Solar Energy Harvester and PMU with Cold Start-Up and Regulated Output
* Voltage for Biomedical Applications", section IV), biased from VBN/VBP of ldo_vref, with the
* generator of the decaying BOOST current.
*
* INP = FB and INN = VREFF (review R1): the PMOS pass device inverts, so FB up must drive OUT (the
* pass gate) up. The pmos pair suits the 0.45-0.7 V input common mode down to 1.5 V at ss_cold.
* Currents (unit IB = 50 nA at tt): tail 2 IB, folding sinks 2 IB each (1 IB down each folded
* branch), cascode biases 1 IB each: 0.3 uA in all (review A6: twice the first cut's gm1, so the
* UGF rises with the divider's larger minimum current, which raises p2).
*
* BOOST (review A1, B2): one decaying gate voltage BLI scales every boost current together: the
* extra tail (6 IB), the extra folding sinks (6 IB each), the cascode biases' extra (3 IB each) and,
* through BSTN, the divider's bleeder (100 IB). While BOOST = 1 the decay node BLO is held at VBPL,
* a local diode at VBP's density, so each boost device carries its full share (x4 in all). When
* BOOST falls (PG seen), BLO is let go and a 0.6 nA copy of IB charges its 1.9 pF towards VDD at
* about 0.3 mV/us; the boost devices are in weak inversion, so every boost current decays as
* exp(-t / tau) with tau = n UT C / I_c, about 110 us (schematic, block bench ota_decay),
* long beside the unboosted loop's 20 us, so the loop tracks the falling bleeder within 1 %. The
* decay starts at PG: the boosted loop settles within 1 % some 10 us later, while the boost has
* fallen by under 10 % (doc/design.md, BOOST). BLO and BLI are joined in the top cell ldo; ldo_open
* leaves them apart so that the loop bench can hold any boost level.
* ENA = 0: every branch cut, OUT pulled to VDD, BLO at VDD, no static current.
.subckt ldo_ota VDD VSS ENA BOOST INP INN OUT VBN VBP BLO BLI BSTN
* -- enable and boost logic: static inverters, no static current
xien ENAB ENA VDD VDD sg13_hv_pmos w=1u l=0.5u      $ inverter, minimum size: drives a few gates
xien2 ENAB ENA VSS VSS sg13_hv_nmos w=0.5u l=0.5u
xibo BOOSTB BOOST VDD VDD sg13_hv_pmos w=1u l=0.5u  $ inverter, minimum size
xibo2 BOOSTB BOOST VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* BOOSTE = NOR(BOOSTB, ENAB) = BOOST and ENA; BOOSTEB its inverse
xbg1 BOOSTE BOOSTB VSS VSS sg13_hv_nmos w=0.5u l=0.5u  $ NOR, parallel nmos
xbg2 BOOSTE ENAB VSS VSS sg13_hv_nmos w=0.5u l=0.5u
xbg3 BOOSTE BOOSTB BG VDD sg13_hv_pmos w=1u l=0.5u     $ NOR, series pmos
xbg4 BG ENAB VDD VDD sg13_hv_pmos w=1u l=0.5u
xbg5 BOOSTEB BOOSTE VDD VDD sg13_hv_pmos w=1u l=0.5u   $ inverter
xbg6 BOOSTEB BOOSTE VSS VSS sg13_hv_nmos w=0.5u l=0.5u
*
* -- boost level generator. VBPL: pmos diode at VBP's density (2u/4u per IB) fed with 8 IB from VBN
* while BOOSTE = 1, so a device on BLI with w = 2u x k, l = 4u carries k IB at full boost.
xlf LF VBN VSS VSS sg13_hv_nmos w=8u l=4u             $ 8 IB feed: pulls BLO's 1.9 pF to VBPL within about 3 us
xlfs VBPL BOOSTE LF VSS sg13_hv_nmos w=2u l=0.5u      $ feed switch: the diode draws nothing without BOOST
xld VBPL VBPL VDD VDD sg13_hv_pmos w=16u l=4u         $ local diode, 8 IB at VBP's density
xldup VBPL BOOSTE VDD VDD sg13_hv_pmos w=1u l=0.5u    $ VBPL at VDD without BOOST, so the off switches to BLO leak upwards only
xlsn BLO BOOSTE VBPL VSS sg13_hv_nmos w=2u l=0.5u     $ transmission gate BLO-VBPL while boosted
xlsp BLO BOOSTEB VBPL VDD sg13_hv_pmos w=2u l=0.5u
* decay current I_c = IB / 80 (0.6 nA): four l = 20 um devices in series from VBP (w/l 1/160 of
* the 2u/4u unit); it charges BLO towards VDD once BOOST falls, and stops there (VSD = 0)
xic1 IC1 VBP VDD VDD sg13_hv_pmos w=0.5u l=20u
xic2 IC2 VBP IC1 VDD sg13_hv_pmos w=0.5u l=20u
xic3 IC3 VBP IC2 VDD sg13_hv_pmos w=0.5u l=20u
xic4 BLO VBP IC3 VDD sg13_hv_pmos w=0.5u l=20u
* decay capacitor: 1.4 pF of cap_cmim (30.5 um square) plus about 0.5 pF of boost gates on BLI:
* tau = n UT (1.9 pF) / 0.6 nA, some 110 us
xcf BLO VSS cap_cmim w=30.5u l=30.5u
* BLO at VDD while disabled: boost off in power-down and standby
xlup BLO ENA VDD VDD sg13_hv_pmos w=1u l=0.5u
* end of the decay: once the boost has fallen to about 6 %, BLO is pulled to VDD and VBB, BSTN to
* VSS, so the settled state has no node left to a nA current source alone (an operating point of the
* macro failed on that; doc/failures.md). The last 6 % of boost ends at once: 0.3 uA of bleeder,
* a gate step of n UT ln(1.7 / 1.4), which the loop follows within a few mV.
xdp DT BLI VDD VDD sg13_hv_pmos w=8u l=4u            $ detector on BLI: 4 IB at full boost, same decay; a held level (loop bench) keeps it
xdn DT VBN VSS VSS sg13_hv_nmos w=0.5u l=8u           $ against IB / 4: DT falls at 6 % of boost
xdoff DT ENAB VSS VSS sg13_hv_nmos w=0.5u l=0.5u     $ DT low while disabled (VBN may be at VSS)
xdi1 DTB DT VDD VDD sg13_hv_pmos w=0.5u l=2u         $ inverter, long: DT falls slowly, little crowbar
xdi2 DTB DT VSS VSS sg13_hv_nmos w=0.5u l=2u
xfu1 FU DT VDD VDD sg13_hv_pmos w=1u l=0.5u          $ BLO to VDD once DT is low ...
xfu2 BLO BOOSTE FU VDD sg13_hv_pmos w=1u l=0.5u      $ ... and BOOST is not asking for boost
xbbfin VBB DTB VSS VSS sg13_hv_nmos w=0.5u l=0.5u    $ boost sink diode to VSS at the end
xbsfin BSTN DTB VSS VSS sg13_hv_nmos w=0.5u l=0.5u   $ bleeder diode to VSS at the end
*
* -- boost devices on BLI (all 4u long, VBP's density: k IB at full boost, exp decay below)
xbt TAIL BLI VDD VDD sg13_hv_pmos w=12u l=4u         $ extra tail, 6 IB
xbb VBB BLI VDD VDD sg13_hv_pmos w=4u l=4u           $ 2 IB into the boost sink diode VBB
xbc VCN BLI VDD VDD sg13_hv_pmos w=6u l=4u           $ 3 IB extra into the nmos cascode bias
xbs BSTN BLI VDD VDD sg13_hv_pmos w=4u l=4u          $ 2 IB into BSTN, the divider's bleeder diode
* VBB: boost sink diode, 1 IB per 1u/8u (l = 8 um for matching: the boost sinks set the boosted offset)
xbbd VBB VBB VSS VSS sg13_hv_nmos w=2u l=8u
* BSTN: bleeder diode, 2 IB in 2u/4u; the divider's 100u/4u bleeder carries 50 x its current
xbsd BSTN BSTN VSS VSS sg13_hv_nmos w=2u l=4u
* both diodes to VSS while disabled (a decayed boost leaves them at fA, enabled or not)
xbboff VBB ENAB VSS VSS sg13_hv_nmos w=0.5u l=0.5u
xbsoff BSTN ENAB VSS VSS sg13_hv_nmos w=0.5u l=0.5u
*
* -- tail: 2 IB mirrored from VBP (2u/4u per IB), switched at its drain so the mirror stays matched
xmt TS VBP VDD VDD sg13_hv_pmos w=4u l=4u
xmte TAIL ENAB TS VDD sg13_hv_pmos w=2u l=0.5u
*
* -- input pair: weak inversion (50 nA in 20 um x 1 um) for the most gm per current and a low VSG.
* 20 um2 each: sigma(Vt) 1.0 mV a device (4.5 mV um), 1.4 mV of the offset (review A4). Wells at
* VDD, not at TAIL: TAIL moves by about 1 V at EN and by n UT ln 4 while the boost decays, and the
* gate-to-well capacitance put that on VREFF (-0.12 % of VREFF after the decay with wells at TAIL,
* wake bench at tt, schematic; doc/failures.md). The body effect costs about 0.1 V of the tail's
* headroom: 130 mV of margin left at ss_cold, 95 mV boosted (block bench ota, VREFF at 0.537 V).
* Not larger than 20 um2: a 40u x 2u pair doubled the kick on VREFF at EN. Common-centroid when drawn.
xm1 X1 INP TAIL VDD sg13_hv_pmos w=20u l=1u ng=4
xm2 X2 INN TAIL VDD sg13_hv_pmos w=20u l=1u ng=4
*
* -- folding sinks (review A4): in the folded cascode each sink carries twice a pair side's current,
* so its Vt mismatch reaches the input as 2 x gm/I(sink) / gm/I(pair). Long and narrow (8u x 64u,
* 512 um2) they sit in moderate inversion (gm/I about 11 against the pair's 25) with sigma(Vt)
* 0.3 mV: about 0.4 mV of offset, not the first cut's 5.8 mV (1u/4u). The whole amplifier: sigma
* 1.86 mV over the ten seeds with the pass device of this round (block bench ota, tt, schematic;
* 3.25 mV before its injector's mirrors were enlarged: doc/failures.md). They hang on the local diode VBNL.
xm3 X1 VBNL VSS VSS sg13_hv_nmos w=8u l=64u          $ 2 IB
xm4 X2 VBNL VSS VSS sg13_hv_nmos w=8u l=64u          $ 2 IB
* VBNL: 1 IB from a VBP copy into a 4u/64u diode (the sinks' density); to VSS while disabled
xnlfs NLF ENAB VDD VDD sg13_hv_pmos w=2u l=0.5u      $ enable switch at the source: at the drain
*                                                       (0.7 V) body effect left it nearly off
xnlf VBNL VBP NLF VDD sg13_hv_pmos w=2u l=4u          $ 1 IB copy of VBP
xnld VBNL VBNL VSS VSS sg13_hv_nmos w=4u l=64u        $ local diode, 1 IB
xnloff VBNL ENAB VSS VSS sg13_hv_nmos w=0.5u l=0.5u   $ sinks off while disabled
* boost sinks: 6 IB each at VBB's density (6u/8u, 48 um2: 1.5 mV of the boosted offset)
xm3b X1 VBB VSS VSS sg13_hv_nmos w=6u l=8u
xm4b X2 VBB VSS VSS sg13_hv_nmos w=6u l=8u
*
* -- nmos cascodes: wide and short (weak inversion) so that a small VGS leaves the sinks their VDS
xm5 CL VCN X1 VSS sg13_hv_nmos w=8u l=1u              $ 1 IB, 4 IB boosted
xm6 OUT VCN X2 VSS sg13_hv_nmos w=8u l=1u
*
* -- pmos wide-swing cascode mirror load. Top devices 16u x 16u (256 um2: about 0.4 mV of offset);
* their gates on CL, the input side's cascode drain, so OUT swings to within about 0.25 V of VDD.
xm7 P1 CL VDD VDD sg13_hv_pmos w=16u l=16u
xm8 P2 CL VDD VDD sg13_hv_pmos w=16u l=16u
xm9 CL VCP P1 VDD sg13_hv_pmos w=16u l=1u            $ wide, weak inversion: small VSG
xm10 OUT VCP P2 VDD sg13_hv_pmos w=16u l=1u
*
* -- cascode bias (review A5). Each diode carries 1 IB plus 3 IB under boost, 4x like the branches,
* so the cascodes' VGS and the diodes' move together and the margins hold in both states.
* VCP: pmos diode whose VSG exceeds the cascodes' by the top devices' VSD (about 0.17 V);
* VCN: nmos diode whose VGS exceeds the cascodes' by the sinks' VDS (about 0.25 V).
xmcp VCP VCP VDD VDD sg13_hv_pmos w=1u l=6u           $ W/L 1/6 against the cascodes' 16: 0.17 V more VSG
xmcpn VCP VBN CPS VSS sg13_hv_nmos w=1u l=4u          $ 1 IB from VBN
xmcps CPS ENA VSS VSS sg13_hv_nmos w=2u l=0.5u       $ enable switch at the source (body effect)
xmcpb VCP VBB VSS VSS sg13_hv_nmos w=3u l=8u          $ 3 IB under boost from VBB
xmcn VCN VCN VSS VSS sg13_hv_nmos w=0.5u l=30u         $ W/L 1/60 against the cascodes' 8: room for the long sinks' 0.16 V VDSAT
xmcnp VCN VBP CNS VDD sg13_hv_pmos w=2u l=4u          $ 1 IB from VBP
xmcns CNS ENAB VDD VDD sg13_hv_pmos w=2u l=0.5u      $ enable switch at the source (body effect)
*
* -- disabled: OUT, CL to VDD (pass off, mirror off), cascode gates to their off rails
xmoff OUT ENA VDD VDD sg13_hv_pmos w=1u l=0.5u
xmcloff CL ENA VDD VDD sg13_hv_pmos w=1u l=0.5u
xmcpoff VCP ENA VDD VDD sg13_hv_pmos w=1u l=0.5u
xmcnoff VCN ENAB VSS VSS sg13_hv_nmos w=1u l=0.5u
.ends ldo_ota
