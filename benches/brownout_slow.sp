* brownout_slow: a supercapacitor drifting slowly through the headroom trip, 100 Ohm of source, 100 uA (B1)
* The source rises from 0 to 1.8 V in 20 us (EN tied to VDD through 1 kOhm, PD low: the macro starts by
* itself), steps to 1.55 V at 400 us, then drifts down at 0.5 mV/us to 1.30 V, stays 100 us, and drifts
* back to 1.55 V at the same rate; the record ends 300 us later. VDD is the source behind 100 Ohm, the
* load 100 uA (12 kOhm at 1.2 V), so each reboot of the rail lifts VDD by about 10 mV when the load
* goes away: a trip without enough hysteresis would cycle.
* Figures:
*   rdy_edges    the number of RDY edges in the drift, as the total variation of RDY / VDD (0 or 1
*                away from an edge, whatever VDD does): 2 for one fall and one rise, more if RDY cycles
*   idd_ua       mean current from the source over the drift
*   vout_end_v   VOUT at the end of the record, 300 us after the source is back at 1.55 V
.include models_tt.spice
.include ../ip/ldo.spice
.include drive.spice
.param vdd=1.8
vs src 0 pwl(0 0 20u 1.8 400u 1.8 420u 1.55 920u 1.30 1020u 1.30 1520u 1.55 1820u 1.55)
rs src VDD 100
ren VDD EN 1k
rpd 0 PD 1k
cen EN 0 1p
cpd PD 0 1p
xcode VDD TRIM3 TRIM2 TRIM1 TRIM0 trim_code code=8
rload VOUT 0 12k
xdut VDD 0 VOUT EN PD TRIM3 TRIM2 TRIM1 TRIM0 PG ldo
* |d(RDY/VDD)/dt|, a bench-only behavioural source whose integral counts RDY's edges
brdyd rdyd 0 v='abs(ddt(v(xdut.xm.rdy)/max(v(vdd), 0.5)))'
.save v(vout) v(pg) v(vdd) v(rdyd) v(xdut.xm.rdy) i(vs)
.tran 200n 1820u
.meas tran rdy_edges integ v(rdyd) from=420u to=1820u
.meas tran is_a avg i(vs) from=420u to=1520u
.meas tran idd_ua param='-is_a*1e6'
.meas tran vout_end_v find v(vout) at=1820u
.end
