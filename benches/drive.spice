* Bench drivers of the ldo macro's pins.
*
* The trim code, each pin held through 1 kOhm to VDD (1) or VSS (0), as an outside CMOS driver on the
* same supply would hold it; the unused side is 1 POhm (fA at the rails). Every pin carries 1 pF, the
* driver's output and the wire to the macro: a pin node with a gate alone on it stopped ngspice's
* Newton iteration at the supply ramp (doc/failures.md).
.subckt trim_code VDD TRIM3 TRIM2 TRIM1 TRIM0 params: code=8
.param b3={floor(code/8)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
r3h VDD TRIM3 {1k+1e15*(1-b3)}
r3l TRIM3 0 {1k+1e15*b3}
r2h VDD TRIM2 {1k+1e15*(1-b2)}
r2l TRIM2 0 {1k+1e15*b2}
r1h VDD TRIM1 {1k+1e15*(1-b1)}
r1l TRIM1 0 {1k+1e15*b1}
r0h VDD TRIM0 {1k+1e15*(1-b0)}
r0l TRIM0 0 {1k+1e15*b0}
c3 TRIM3 0 1p
c2 TRIM2 0 1p
c1 TRIM1 0 1p
c0 TRIM0 0 1p
.ends trim_code

* EN and PD through 1 kOhm with 10 ns edges: EN goes from en0 to 1 at ten, PD from pd0 to 0 at tpd
* (power-down to active at one edge when both times are equal, as in the plan's wake). en0 = 1 and
* pd0 = 0 hold the macro active from the start, for an operating point of the settled active state.
.subckt mode_pins EN PD params: ten=10u tpd=10u en0=0 pd0=1
ven en_s 0 pwl(0 {vdd*en0} {ten} {vdd*en0} {ten+10n} {vdd})
vpd pd_s 0 pwl(0 {vdd*pd0} {tpd} {vdd*pd0} {tpd+10n} 0)
ren en_s EN 1k
rpd pd_s PD 1k
cen EN 0 1p
cpd PD 0 1p
.ends mode_pins
