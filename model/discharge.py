"""Supercapacitor discharge through sleep and wake cycles, run on the Verilog-A model alone.

The supercapacitor (C_CAP = 10 mF, leakage 1 uA at 2.2 V as 2.2 MOhm) starts at 2.2 V and feeds the
macro's model (model/ldo.va, its parameters the fit at the typical corner, ldo.va's defaults; ngspice
at 27 C). Each cycle: 1 s in power-down (PD high, EN low), then 10 ms active (PD low, EN high) with
100 uA drawn from VOUT from 0.3 ms after EN (once the wake is over) to the cycle's end. The run ends
at the first active cycle in which VOUT falls below 1.164 V (the function_tt band) under the load.

Compressed schedule: the capacitor in the run is C_CAP / COMPRESS. Every current is the real one, so
the supply falls COMPRESS times faster per cycle (about 4 mV a cycle instead of 0.2 mV, still
quasi-static beside the macro's microsecond dynamics), and the real lifetime and number of cycles
are COMPRESS times those of the run; the charges, and so the share that the macro itself used, are
unchanged. Prints the lifetime, the number of cycles and the macro's share of the charge drawn from
the supercapacitor; writes doc/discharge.png (matplotlib).

Usage: python3 model/discharge.py [--out build/discharge]  (make discharge)
"""
import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
C_CAP = 10e-3          # F, supercapacitor
R_LEAK = 2.2e6         # Ohm, its leakage: 1 uA at 2.2 V
V_START = 2.2          # V
T_SLEEP, T_AWAKE = 1.0, 10e-3   # s
I_LOAD = 100e-6        # A, while awake, from T_LOAD_ON after EN
T_LOAD_ON = 0.3e-3
V_MIN = 1.164          # V, VOUT below this under load: the macro no longer regulates
COMPRESS = 50
MAX_CYCLES = 200       # of the compressed run (the real count is COMPRESS times this)


def deck(osdi, cycles):
    period = T_SLEEP + T_AWAKE
    stop = cycles * period
    return f"""* supercapacitor discharge through sleep and wake cycles, model alone (compressed x{COMPRESS})
.option method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-15 pivtol=1e-20
.temp 27
ccap VCAP 0 {C_CAP / COMPRESS:g} ic={V_START:g}
rleak VCAP 0 {R_LEAK:g}
* the macro's supply through a 0 V meter; its own current is i(vmac) less the load's
vmac VCAP VDD 0
* awake window ctl (0/1) and the load window lw, each cycle: sleep T_SLEEP, then awake T_AWAKE
vctl ctl 0 pulse(0 1 {T_SLEEP:g} 1u 1u {T_AWAKE - 2e-6:g} {period:g})
vlw lw 0 pulse(0 1 {T_SLEEP + T_LOAD_ON:g} 1u 1u {T_AWAKE - T_LOAD_ON - 3e-6:g} {period:g})
ben en_s 0 v = v(VDD) * v(ctl)
bpd pd_s 0 v = v(VDD) * (1 - v(ctl))
ren en_s EN 1k
rpd pd_s PD 1k
cen EN 0 1p
cpd PD 0 1p
* code 8
rt3 VDD TRIM3 1k
rt2 TRIM2 0 1k
rt1 TRIM1 0 1k
rt0 TRIM0 0 1k
vld VOUT vl 0
bload vl 0 i = {I_LOAD:g} * v(lw) * min(max(v(VOUT) / 0.1, 0), 1)
ndut VDD 0 VOUT EN PD TRIM3 TRIM2 TRIM1 TRIM0 PG ldomod
.model ldomod ldo_model
.control
pre_osdi {osdi}
set num_threads=1
tran 10u {stop:g} 0 2m uic
set wr_singlescale
set wr_vecnames
wrdata discharge.dat v(vcap) v(vout) v(pg) v(ctl) v(lw) i(vmac) i(vld)
.endc
.end
"""


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / "build" / "discharge"))
    args = parser.parse_args(argv[1:])
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    osdi = ROOT / "build" / "model" / "ldo.osdi"
    osdi.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run(["openvaf", str(ROOT / "model" / "ldo.va"), "-o", str(osdi)], check=True, capture_output=True)
    (out / "discharge.sp").write_text(deck(osdi, MAX_CYCLES))
    done = subprocess.run(["ngspice", "-b", "discharge.sp"], cwd=out, capture_output=True, text=True)
    (out / "discharge.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (out / "discharge.dat").is_file():
        print("Error: discharge: ngspice failed; see discharge.log")
        return 1
    data = np.loadtxt(out / "discharge.dat", skiprows=1)
    t, vcap, vout, pg, ctl, lw, imac, ild = data.T
    period = T_SLEEP + T_AWAKE
    # each cycle's regulation: lowest VOUT while the load is on, past its first 50 us
    cycles = int(t[-1] // period)
    end = None
    lowest = []
    for n in range(cycles):
        start = n * period + T_SLEEP + T_LOAD_ON + 50e-6
        inside = (t >= start) & (t <= n * period + period - 10e-6)
        if not np.any(inside):
            continue
        low = float(np.min(vout[inside]))
        lowest.append((n + 1, float(np.interp(start, t, vcap)), low))
        if low < V_MIN:
            end = n
            break
    if end is None:
        print(f"Error: discharge: VOUT still regulates after {cycles} compressed cycles; raise MAX_CYCLES")
        return 1
    t_end = end * period + T_SLEEP   # the failing cycle's wake
    keep = t <= t_end
    q_total = float(np.trapezoid(imac[keep], t[keep]))
    q_load = float(np.trapezoid(ild[keep], t[keep]))
    q_leak = float(np.trapezoid(vcap[keep] / R_LEAK, t[keep]))
    q_macro = q_total - q_load
    share = q_macro / (q_total + q_leak) * 100
    v_end = float(np.interp(t_end, t, vcap))
    print(f"supercapacitor {C_CAP * 1e3:g} mF, leakage {V_START / R_LEAK * 1e6:g} uA at {V_START:g} V, "
          f"from {V_START:g} V; cycles of {T_SLEEP:g} s power-down and {T_AWAKE * 1e3:g} ms active at "
          f"{I_LOAD * 1e6:g} uA (compressed x{COMPRESS})")
    print(f"lifetime_s = {t_end * COMPRESS:.6g}")
    print(f"cycles = {end * COMPRESS}")
    print(f"vcap_end_v = {v_end:.4g}")
    print(f"macro_share_pct = {share:.4g}")
    print(f"charge: macro {q_macro * COMPRESS * 1e3:.4g} mC, load {q_load * COMPRESS * 1e3:.4g} mC, "
          f"leakage {q_leak * COMPRESS * 1e3:.4g} mC")
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("Error: discharge: matplotlib is not installed (pip install matplotlib)")
        return 1
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    hours = t[keep] * COMPRESS / 3600
    ax.plot(hours, vcap[keep], label="supercapacitor")
    n, vc, low = np.array(lowest).T
    ax.plot((n - 1 + T_SLEEP / period) * period * COMPRESS / 3600, low, ".", ms=3,
            label="VOUT, lowest while active at 100 uA")
    ax.axhline(V_MIN, color="gray", lw=0.8, ls="--")
    ax.set_xlabel("time (h)")
    ax.set_ylabel("V")
    ax.set_title("Discharge of 10 mF (1 uA leakage): 1 s power-down, 10 ms at 100 uA (model, tt)", fontsize=8)
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "discharge.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
