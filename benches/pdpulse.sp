* pdpulse: a PD pulse while active, and PG's return (review R2)
* Powered up in power-down (VDD ramp of 20 us), woken at 40 us; PD pulses high at 500 us for tpulse; pg_return_us is the time from PD's fall to PG
* high for good. A short pulse half-discharges nothing that the wake does not restore: ARM is set
* while RDY is low, so each pulse gets a full speed-up.
.include models_tt.spice
.include ../ip/ldo.spice
.include drive.spice
.param vdd=1.8 tpulse=10u
vdd VDD 0 pwl(0 0 20u {vdd})
ven en_s 0 pwl(0 0 40u 0 40.01u {vdd})
vpd pd_s 0 pwl(0 {vdd} 40u {vdd} 40.01u 0 500u 0 500.01u {vdd} {500u+tpulse} {vdd} {500.01u+tpulse} 0)
ren en_s EN 1k
rpd pd_s PD 1k
xcode VDD TRIM3 TRIM2 TRIM1 TRIM0 trim_code code=8
rload VOUT 0 120k
xdut VDD 0 VOUT EN PD TRIM3 TRIM2 TRIM1 TRIM0 PG ldo
.save v(vout) v(pg)
.tran 0.5u 1.2m
.meas tran pg_pre_v find v(pg) at=499u
.meas tran t_pgup when v(pg)=0.9 rise=last
.meas tran pg_return_us param='(t_pgup-500.01u-tpulse)*1e6'
.meas tran pg_end_v find v(pg) at=1.2m
.end
