* overload: loads past the 100 uA of the specification at the corner's supply (review R8: at ss_cold,
* 1.5 V, PG's slow falling edge must not hide a lasting overload)
* Powered up in power-down (VDD ramp of 20 us), woken at 40 us with no load; 10 uA from 400 us (a
* current source switched on only once the macro regulates); 150 uA from 600 us; from 1.05 ms a
* 60 Ohm load besides (20 mA at 1.2 V: a short of the supplied domain), held to the end. Each level is read 450 us after it starts (PG's falling deglitch is 100-150 us):
*   vout_150_v, pg_150_frac    VOUT and PG / VDD at 1.05 ms (150 uA)
*   vout_short_v, pg_short_frac  VOUT and PG / VDD at 1.5 ms (60 Ohm: the pass device out of regulation;
*                              it still held 2 mA at 1.235 V at ss_cold)
* PG must follow VOUT: high while VOUT is above the 92 % trip (1.104 V), low once it is below.
.include models_tt.spice
.include ../ip/ldo.spice
.include drive.spice
.param vdd=1.8
vdd VDD 0 pwl(0 0 20u {vdd})
xmode EN PD mode_pins ten=40u tpd=40u
xcode VDD TRIM3 TRIM2 TRIM1 TRIM0 trim_code code=8
iload VOUT 0 pwl(0 0 400u 0 401u 10u 600u 10u 601u 150u)
* the short: a bench switch (1 us edge) in series with 60 Ohm
vsh shc 0 pwl(0 0 1.05m 0 1.051m 1)
ssh VOUT shn shc 0 swshort
rsh shn 0 60
.model swshort sw vt=0.5 vh=0.1 ron=1 roff=1e12
xdut VDD 0 VOUT EN PD TRIM3 TRIM2 TRIM1 TRIM0 PG ldo
.save v(vout) v(pg)
.tran 0.2u 1.5m 0 0.5u
.meas tran vout_150_v find v(vout) at=1.049m
.meas tran pg_150_v find v(pg) at=1.049m
.meas tran pg_150_frac param='pg_150_v/vdd'
.meas tran vout_short_v find v(vout) at=1.5m
.meas tran pg_short_v find v(pg) at=1.5m
.meas tran pg_short_frac param='pg_short_v/vdd'
.end
