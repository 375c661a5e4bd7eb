* pdpulse: PD pulses of 1, 10 and 100 us while active, and PG's return after each (review R2)
* Powered up in power-down (VDD ramp of 20 us), woken at 40 us; PD then pulses high for 1 us at
* 500 us, for 10 us at 800 us and for 100 us at 1100 us, each pulse starting 300 us after the last,
* when the macro has woken again (PG back within 200 us is the row). The pulses don't interact: each
* stops the reference, so RDY falls, ARM is set and the wake after it is a whole one. One record for
* the three, to keep the bench short. pg_return_<w>_us is the time from PD's fall to PG's first rise.
.include models_tt.spice
.include ../ip/ldo.spice
.include drive.spice
.param vdd=1.8
vdd VDD 0 pwl(0 0 20u {vdd})
ven en_s 0 pwl(0 0 40u 0 40.01u {vdd})
vpd pd_s 0 pwl(0 {vdd} 40u {vdd} 40.01u 0
+ 500u 0 500.01u {vdd} 501u {vdd} 501.01u 0
+ 800u 0 800.01u {vdd} 810u {vdd} 810.01u 0
+ 1100u 0 1100.01u {vdd} 1200u {vdd} 1200.01u 0)
ren en_s EN 1k
rpd pd_s PD 1k
cen EN 0 1p
cpd PD 0 1p
xcode VDD TRIM3 TRIM2 TRIM1 TRIM0 trim_code code=8
rload VOUT 0 120k
xdut VDD 0 VOUT EN PD TRIM3 TRIM2 TRIM1 TRIM0 PG ldo
.save v(vout) v(pg)
.tran 100n 1.45m 0 0.2u
.meas tran pg_pre_v find v(pg) at=499u
.meas tran t_pg1 when v(pg)=0.9 rise=1 td=501.01u
.meas tran t_pg10 when v(pg)=0.9 rise=1 td=810.01u
.meas tran t_pg100 when v(pg)=0.9 rise=1 td=1200.01u
.meas tran pg_return_1us_us param='(t_pg1-501.01u)*1e6'
.meas tran pg_return_10us_us param='(t_pg10-810.01u)*1e6'
.meas tran pg_return_100us_us param='(t_pg100-1200.01u)*1e6'
.meas tran pg_end_v find v(pg) at=1.45m
.end
