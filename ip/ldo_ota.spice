* ldo_ota: folded-cascode error amplifier of the 1.2 V regulator (after the folded-cascode error
* amplifier of "On-Chip Solar Energy Harvester and PMU with Cold Start-Up and Regulated Output
* Voltage for Biomedical Applications", section IV), biased from VBN/VBP of ldo_vref.
*
* INP = FB and INN = VREFF (review R1): the PMOS pass device inverts, so FB up must drive OUT (the
* pass gate) up. The pmos pair suits the 0.45-0.7 V input common mode down to 1.5 V at ss_cold.
* Currents (unit IB = 50 nA at tt): tail 1 IB, two folded branches 0.5 IB each, cascode bias 2 IB:
* 0.2 uA in all. BOOST (during wake) adds 7 IB to the tail and 7 IB to each sink: x8 slew and gm.
* ENA = 0: every branch cut, OUT pulled to VDD, no static current.
.subckt ldo_ota VDD VSS ENA BOOST INP INN OUT VBN VBP
* -- enable and boost logic: static inverters, no static current
xien ENAB ENA VDD VDD sg13_hv_pmos w=1u l=0.5u
xien2 ENAB ENA VSS VSS sg13_hv_nmos w=0.5u l=0.5u
xibo BOOSTB BOOST VDD VDD sg13_hv_pmos w=1u l=0.5u
xibo2 BOOSTB BOOST VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* boost is only honoured while enabled
xbg1 BOOSTE BOOSTB VSS VSS sg13_hv_nmos w=0.5u l=0.5u
xbg2 BOOSTE ENAB VSS VSS sg13_hv_nmos w=0.5u l=0.5u
xbg3 BOOSTE BOOSTB BG VDD sg13_hv_pmos w=1u l=0.5u
xbg4 BG ENAB VDD VDD sg13_hv_pmos w=1u l=0.5u
xbg5 BOOSTEB BOOSTE VDD VDD sg13_hv_pmos w=1u l=0.5u
xbg6 BOOSTEB BOOSTE VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* BOOSTE here is NOR(BOOSTB, ENAB) = BOOST and ENA; BOOSTEB its inverse.
*
* -- tail: 1 IB mirrored from VBP (same l as the reference diode, w = 2u per IB)
xmt TS VBP VDD VDD sg13_hv_pmos w=2u l=4u
xmte TAIL ENAB TS VDD sg13_hv_pmos w=1u l=0.5u
* boost tail: 7 IB, switched in at its drain so the mirror stays matched
xmtb TSB VBP VDD VDD sg13_hv_pmos w=14u l=4u
xmtbe TAIL BOOSTEB TSB VDD sg13_hv_pmos w=2u l=0.5u
*
* -- input pair: weak inversion (25 nA in 20 um x 1 um) for the most gm per current and a low VSG;
* bulk at TAIL (own n-well) removes body effect, so INP/INN at 0.7 V still leave the tail saturated
* at 1.5 V. Area 20 um2 each keeps offset near 1 mV; common-centroid when drawn.
xm1 X1 INP TAIL TAIL sg13_hv_pmos w=20u l=1u ng=4
xm2 X2 INN TAIL TAIL sg13_hv_pmos w=20u l=1u ng=4
*
* -- folding sinks: 1 IB each (0.5 IB from the pair, 0.5 IB down each folded branch)
xm3 X1 VBN SN1 VSS sg13_hv_nmos w=1u l=4u
xm4 X2 VBN SN2 VSS sg13_hv_nmos w=1u l=4u
* enable switches at the sources: 0.5 um devices at VGS = VDD add a few mV, well within the
* sinks' headroom
xm3e SN1 ENA VSS VSS sg13_hv_nmos w=1u l=0.5u
xm4e SN2 ENA VSS VSS sg13_hv_nmos w=1u l=0.5u
* boost sinks: 7 IB each, matched to the tail boost so the folded branches stay at 0.5 IB x 8
xm3b X1 VBN SB1 VSS sg13_hv_nmos w=7u l=4u
xm4b X2 VBN SB2 VSS sg13_hv_nmos w=7u l=4u
xm3bs SB1 BOOSTE VSS VSS sg13_hv_nmos w=2u l=0.5u
xm4bs SB2 BOOSTE VSS VSS sg13_hv_nmos w=2u l=0.5u
*
* -- nmos cascodes: wide and short (weak inversion), so the sinks keep about 150 mV of VDS
xm5 CL VCN X1 VSS sg13_hv_nmos w=4u l=1u
xm6 OUT VCN X2 VSS sg13_hv_nmos w=4u l=1u
*
* -- pmos wide-swing cascode mirror load. Top devices in weak inversion; their gates on CL, the
* input side's cascode drain, so OUT swings to within about 0.25 V of VDD: the pass gate sits near
* VDD - 0.45 V at zero load.
xm7 P1 CL VDD VDD sg13_hv_pmos w=8u l=2u
xm8 P2 CL VDD VDD sg13_hv_pmos w=8u l=2u
xm9 CL VCP P1 VDD sg13_hv_pmos w=8u l=1u
xm10 OUT VCP P2 VDD sg13_hv_pmos w=8u l=1u
*
* -- cascode bias. VCP: a pmos diode 80x narrower than the cascodes in W/L sits about 0.15 V
* lower, which is the VSD left for xm7/xm8. VCN: an nmos diode 80x narrower than xm5/xm6 leaves
* the sinks about 0.15 V of VDS.
xmcp VCP VCP VDD VDD sg13_hv_pmos w=1u l=10u
xmcps VCP ENA CPS VSS sg13_hv_nmos w=1u l=0.5u
xmcpn CPS VBN VSS VSS sg13_hv_nmos w=1u l=4u
xmcn VCN VCN VSS VSS sg13_hv_nmos w=1u l=20u
xmcns VCN ENAB CNS VDD sg13_hv_pmos w=1u l=0.5u
xmcnp CNS VBP VDD VDD sg13_hv_pmos w=2u l=4u
*
* -- disabled: OUT, CL to VDD (pass off, mirror off), cascode gates to their off rails
xmoff OUT ENA VDD VDD sg13_hv_pmos w=1u l=0.5u
xmcloff CL ENA VDD VDD sg13_hv_pmos w=1u l=0.5u
xmcpoff VCP ENA VDD VDD sg13_hv_pmos w=1u l=0.5u
xmcnoff VCN ENAB VSS VSS sg13_hv_nmos w=1u l=0.5u
.ends ldo_ota
