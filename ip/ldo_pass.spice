* ldo_pass: PMOS pass device of the 1.2 V regulator, with its gate pull-up and output discharge
* while OFF. sg13_hv devices; sizes are first-cut, reasons beside each device.
*
* GATE comes from the error amplifier (ldo_ota), VOUT is the regulated rail with the 200 pF cap_cmim
* of the top cell. OFF (0/VDD) = 1 holds the pass device off and VOUT at VSS: power-down, standby,
* and the wake until the reference reports RDY (review R11).
.subckt ldo_pass VDD VSS GATE VOUT OFF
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
.ends ldo_pass
