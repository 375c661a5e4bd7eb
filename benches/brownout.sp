* brownout: two supply dips with EN tied high, 1.8 -> 0.6 V and 1.8 -> 1.2 V, each and back (A2, B1, R10)
* VDD rises from 0 to 1.8 V in 20 us with EN tied to VDD through 1 kOhm and PD low, so the macro starts
* by itself. Dip 1 starts at t1 = 400 us: VDD falls to 0.6 V in {tfall}, stays there 50 us and rises
* back to 1.8 V in 100 us; dip 2 (to 1.2 V) starts 400 us after dip 1 has ended, when the macro has woken
* again, so the two events do not interact and share one record. Load {iload} as a resistor at 1.2 V.
* Figures:
*   pg_false_us  time PG is high (above half of VDD) while VOUT is below 1.08 V, whole record (R10)
*   vout_back_v  VOUT 390 us after VDD is back at 1.8 V, after each dip (vb1, vb2); the one farther
*                from 1.2 V is printed (A2: 1.164-1.236 V)
*   pg_back      PG / VDD at the same instants, the lower of the two: 1 when PG is high both times (A2)
* The 390 us cover a wake as from power-down at ss_cold (the plan's 150-200 us) with margin.
.include models_tt.spice
.include ../ip/ldo.spice
.include drive.spice
.param vdd=1.8 iload=0 tfall=50u
.param t1=400u
.param t1e={t1+tfall+50u+100u}
.param t2={t1e+400u}
.param t2e={t2+tfall+50u+100u}
.param tend={t2e+400u}
vdd VDD 0 pwl(0 0 20u 1.8 {t1} 1.8 {t1+tfall} 0.6 {t1+tfall+50u} 0.6 {t1e} 1.8
+ {t2} 1.8 {t2+tfall} 1.2 {t2+tfall+50u} 1.2 {t2e} 1.8 {tend} 1.8)
ren VDD EN 1k
rpd 0 PD 1k
cen EN 0 1p
cpd PD 0 1p
xcode VDD TRIM3 TRIM2 TRIM1 TRIM0 trim_code code=8
rload VOUT 0 {1.2/max(iload,1e-9)}
xdut VDD 0 VOUT EN PD TRIM3 TRIM2 TRIM1 TRIM0 PG ldo
* PG high while VOUT is below 1.08 V, as a 0/1 waveform for the integral (a bench-only behavioural
* source). Smooth (tanh steps 5 mV and 1 mV wide): a 0/1 step flips at every Newton iteration at
* an edge and stops ngspice there (doc/failures.md).
bfalse pgfalse 0 v='(0.5 + 0.5*tanh((v(pg) - 0.5*v(vdd))/5m)) * (0.5 - 0.5*tanh((v(vout) - 1.08)/1m))'
.save v(vout) v(pg) v(vdd) v(pgfalse) v(xdut.xm.rdy)
.tran 200n {tend}
.meas tran pg_false_s integ v(pgfalse) from=0 to={tend}
.meas tran pg_false_us param='pg_false_s*1e6'
.meas tran vb1 find v(vout) at={t1e+390u}
.meas tran vb2 find v(vout) at={t2e+390u}
.meas tran pgb1 find v(pg) at={t1e+390u}
.meas tran pgb2 find v(pg) at={t2e+390u}
.meas tran vout_back_v param='abs(vb1-1.2) > abs(vb2-1.2) ? vb1 : vb2'
.meas tran pg_back param='min(pgb1, pgb2)/1.8'
.end
