pass_edge: ldo_pass with its error amplifier, Cc and output cap, at supply edges and load releases
* Block bench of the pass device's gate aids (reviews A3, B3, B4, A14). Stand-ins (bench only): the
* unit bias IB = 50 nA into the reference's diode-connected devices (VBN, VBP), the divider as an
* ideal 0.4475 x VOUT tap (VREF 0.537 V / 1.2 V) with its 0.6 uA minimum current as 2 MOhm, and
* VREFF at 0.537 V. The amplifier (ldo_ota), Cc (10 pF), the 200 pF output cap_cmim and the gate's
* wire load are those of the top cell.
* Stimulus: mode = 0: VDD 1.5 -> 2.2 V in {tedge} at 20 us, back in {tedge} 200 us later, 10 uA.
* mode = 1: VDD fixed at {vdd}; load 0 -> 100 uA at 20 us, back to 0 at 320 us, 1 us edges, with
* {ibase} of base load.
* Run by hand (ngspice -b, the kit's .spiceinit beside it, PDK=ihp-sg13g2); prints vpre (VOUT before
* the stimulus), vpeak, vdip and vfallmax (VFALL's highest value). Corner block: tt below; ss_cold:
* mos_ss, cap_wcs, res_wcs, temp 0; ff_hot: mos_ff, cap_bcs, res_bcs, temp 70.
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27
.param vdd=1.8 mode=0 tedge=1u ibase=0
.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
.include ../../ip/ldo_ota.spice
.include ../../ip/ldo_pass.spice
.param vlo={mode > 0.5 ? vdd : 1.5} vhi={mode > 0.5 ? vdd : 2.2}
.param t1=20u t2={20u+tedge+200u} tstop={20u+2*tedge+400u}
.tran 20n {tstop}
vdd VDD 0 pwl(0 {vlo} {t1} {vlo} {t1+tedge} {vhi} {t2} {vhi} {t2+tedge} {vlo})
* bias stand-ins
ibn VDD VBN 50n
xmbn VBN VBN 0 0 sg13_hv_nmos w=1u l=4u
ibp VBP 0 50n
xmbp VBP VBP VDD VDD sg13_hv_pmos w=2u l=4u
* divider stand-in and reference
efb FB 0 VOUT 0 0.4475
rdiv VOUT 0 2meg
vreff VREFF 0 0.537
venable ENA 0 {vhi}
* BLO and BLI joined as in the top cell; BOOST = 0, so the boost devices stay off
xota VDD 0 ENA 0 FB VREFF GATE VBN VBP BLO BLO BSTN ldo_ota
xpass VDD 0 GATE VOUT 0 0 VBN VBP VFALL ldo_pass
xcout VOUT 0 cap_cmim w=25u l=25u m=212
xcc GATE VOUT cap_cmim w=41u l=41u m=4
cw_gate GATE 0 40f
* loads: 10 uA (mode 0) or the release step (mode 1)
rload VOUT 0 {mode > 0.5 ? (ibase > 0 ? 1.2/ibase : 1e12) : 120k}
iload VOUT 0 pwl(0 0 20u 0 21u {mode > 0.5 ? 100u : 0} 320u {mode > 0.5 ? 100u : 0} 321u 0)
.control
set num_threads=1
op
print v(vout) v(gate) v(xpass.a) v(xpass.r) v(xpass.nd) v(xpass.d) v(xpass.v) v(vfall)
print i(vdd)
run
meas tran vpre find v(vout) at=19u
meas tran vpeak max v(vout) from=20u
meas tran vdip min v(vout) from=20u
meas tran vfallmax max v(vfall) from=20u
let idd = -i(vdd)
meas tran iddpre avg idd from=10u to=19u
.endc
.end
