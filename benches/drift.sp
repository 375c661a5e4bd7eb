* drift: VREFF against VREF over 20 ms after the wake (review R3: a current into VREFF other than the
* pseudo-resistor's charges the filter capacitor and moves VREFF steadily; "a 20 ms transient after
* DONE shows no drift")
* The function bench's wake (VDD ramps in 20 us in power-down; PD falls and EN rises at 40 us; 10 uA;
* code 8), run to 20 ms with a 2 us maximum step. off_1ms_pct and off_20ms_pct: (VREFF / VREF - 1) x
* 100 at 1.04 ms (1 ms after EN; the speed-up's residual is left there) and at 20 ms.
* drift_pct: |off_20ms - off_1ms|, the share of VREF that VREFF moved in those 19 ms.
.include models_tt.spice
.include ../ip/ldo.spice
.include drive.spice
.param vdd=1.8
vdd VDD 0 pwl(0 0 20u {vdd})
xmode EN PD mode_pins ten=40u tpd=40u
xcode VDD TRIM3 TRIM2 TRIM1 TRIM0 trim_code code=8
rload VOUT 0 120k
xdut VDD 0 VOUT EN PD TRIM3 TRIM2 TRIM1 TRIM0 PG ldo
.save v(vout) v(xdut.xm.vref) v(xdut.xm.vreff)
.tran 1u 20m 0 2u
.meas tran vref_1 find v(xdut.xm.vref) at=1.04m
.meas tran vreff_1 find v(xdut.xm.vreff) at=1.04m
.meas tran vref_20 find v(xdut.xm.vref) at=20m
.meas tran vreff_20 find v(xdut.xm.vreff) at=20m
.meas tran off_1ms_pct param='(vreff_1/vref_1 - 1)*100'
.meas tran off_20ms_pct param='(vreff_20/vref_20 - 1)*100'
.meas tran drift_pct param='abs(off_20ms_pct - off_1ms_pct)'
.end
