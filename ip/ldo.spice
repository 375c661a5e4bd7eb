* ldo: 1.2 V, 0-100 uA capacitor-less nanopower regulator macro (IHP SG13G2, sg13_hv devices).
* Top cell: the eight leaf blocks, the 200 pF output cap_cmim, the Miller cap_cmim, and estimated
* wire loads on the nets between blocks. Benches .include this file; the leaf files are included
* below for runs by hand, and the sign-off tool replaces them with its own copies of the listed cells.
*
* ldo_open is the whole macro with two joints left open, for the loop and supply-rejection benches
* only: FBD/FBO (the divider's FB output and the error amplifier's INP, review R1: the loop is broken
* there with its DC point kept) and BOOSTC/BOOSTA (the error amplifier's boost decay node BLO and the
* gate BLI of every boost device, amplifier and bleeder alike, so a bench can hold any boost level in
* an AC analysis: review B2). The product cell, ldo, joins both.
.include ldo_ctrl.spice
.include ldo_vref.spice
.include ldo_filter.spice
.include ldo_speedup.spice
.include ldo_ota.spice
.include ldo_pass.spice
.include ldo_divider.spice
.include ldo_pgood.spice

.subckt ldo_open VDD VSS VOUT EN PD TRIM3 TRIM2 TRIM1 TRIM0 PG FBD FBO BOOSTC BOOSTA
xctrl VDD VSS EN PD TRIM3 TRIM2 TRIM1 TRIM0 RDY DONE PG ENR ENA OFF ARM BOOST T3 T2 T1 T0 T3B T2B T1B T0B ldo_ctrl
xvref VDD VSS ENR VREF VBN VBP RDY ldo_vref
xfilt VREF VREFF VSS ldo_filter
xspd VDD VSS ARM RDY ENA VREF VREFF DONE VBN ldo_speedup
* error amplifier: INP = FB, INN = VREFF (review R1)
* BOOST (logic, from ldo_ctrl) starts and ends the boost; BLO/BLI carry its decaying level and BSTN
* the bleeder's share of it to the divider
xota VDD VSS ENA BOOST FBO VREFF GATE VBN VBP BOOSTC BOOSTA BSTN ldo_ota
* pass device with its gate aids (supply-edge injector, release pull-up, off while BOOST); VFALL
* (1 while VDD falls faster than about 2 V/ms) drops ldo_pgood's deglitch (review B5)
xpass VDD VSS GATE VOUT OFF BOOST VBN VBP VFALL ldo_pass
xdiv VOUT VSS FBD FBPG VBN BSTN T3 T2 T1 T0 T3B T2B T1B T0B ldo_divider
xpg VDD VSS ENA RDY FBPG VREF PG VBN VFALL T3 T2 T1 T0 T3B T2B T1B T0B ldo_pgood
* Output capacitor: 200 pF of cap_cmim (1.5 fF/um2; 212 plates of 25 um x 25 um, 0.13 mm2).
xcout VOUT VSS cap_cmim w=25u l=25u m=212
* Miller capacitor from the pass gate to VOUT: 10 pF (4 plates of 41 um x 41 um). It sets the
* UGF at beta gm1 / Cc below the zero-load pole, and couples a VOUT drop onto the gate at once.
xcc GATE VOUT cap_cmim w=41u l=41u m=4
* Estimated wire loads between blocks (about 0.2 fF/um of route; lengths from the floor plan
* estimate: core blocks within 100 um, the pass device and divider beside the output cap).
cw_vref VREF VSS 20f
cw_vreff VREFF VSS 10f
cw_vbn VBN VSS 40f
cw_vbp VBP VSS 20f
cw_fb FBD VSS 20f
cw_fbpg FBPG VSS 20f
cw_gate GATE VSS 40f
cw_rdy RDY VSS 20f
cw_arm ARM VSS 10f
cw_done DONE VSS 10f
cw_ena ENA VSS 20f
cw_off OFF VSS 20f
cw_boost BOOST VSS 20f
cw_bstn BSTN VSS 20f
cw_pg PG VSS 20f
cw_vfall VFALL VSS 10f
.ends ldo_open

* The macro: ldo_open with both joints closed.
.subckt ldo VDD VSS VOUT EN PD TRIM3 TRIM2 TRIM1 TRIM0 PG
xm VDD VSS VOUT EN PD TRIM3 TRIM2 TRIM1 TRIM0 PG FB FB BLVL BLVL ldo_open
.ends ldo
