"""Command bench 'wakemc': the wake of one mismatch seed, untrimmed and at its trimmed code.

Review A15: an untrimmed part must wake too, since its trim may come from the 1.2 V domain that it
supplies, and the wake must hold on every seed. Run by signoff for each corner and seed (the rows
name ss_cold and samples = 10), in $SIGNOFF_DIR. Three transients of the whole macro:
  - the trim reading of pumice.trim: VOUT at code 8, 27 C, 1.8 V, 10 uA, and the code chosen from it
    by the divider's law;
  - the wake from power-down at the corner, 0 uA, at code 8 (untrimmed) and at the chosen code
    (trimmed), each recorded RECORD_S past EN: past the speed-up's hold (DONE), so that VREFF's
    residual is the one the filter then keeps, and short enough for ten seeds in CI.
The trim reading and the untrimmed wake run side by side (one thread each); a seed whose code is 8
is its own trimmed part, and its one wake gives both sets of figures. Each wake is measured
by pumice.wake.measure, its DC values read over the record's last DC_WINDOW_S. Prints, for each of
untrimmed and trimmed: t_wake_<which>_us (EN to VOUT within 2 % of its DC value and PG high, both
for good; none when PG never rises, and its row then fails) and residual_<which>_pct (|VREFF / VREF -
1| at the record's end, which VOUT carries, since the loop holds FB at VREFF); and code.
"""
import sys
from concurrent.futures import ThreadPoolExecutor

from . import MeasureError
from . import trim, wake
from .spice import Env

RECORD_S = 0.7e-3     # EN to the record's end: DONE comes 0.45-0.5 ms after EN at ss_cold
DC_WINDOW_S = 100e-6  # VREF and VOUT flat within 0.05 % over the record's last 100 us


def run_wake(env, code, which):
    wake.simulate(env, 0.0, 0, code=code, record=RECORD_S, name=f"wake_{which}", backward_euler=False)
    return wake.measure(env.folder, table=f"wake_{which}.dat", dc_window=DC_WINDOW_S)


def main():
    try:
        env = Env()
        with ThreadPoolExecutor(max_workers=2) as pool:
            reading = pool.submit(trim.simulate, env, "wakemc_trim", 27.0, [trim.NOMINAL])
            untrimmed = pool.submit(run_wake, env, 8, "untrimmed")
            ((vout8, _),) = reading.result()
            code = trim.choose_code(vout8)
            found = {"untrimmed": untrimmed.result()}
        # at code 8 the trimmed part is the untrimmed one: the same deck, not simulated twice
        found["trimmed"] = found["untrimmed"] if code == 8 else run_wake(env, code, "trimmed")
    except MeasureError as error:
        print(f"Error: wakemc: {error}")
        return 1
    print(f"code = {code}")
    for which, figures in found.items():
        if "t_wake_us" in figures:
            print(f"t_wake_{which}_us = {figures['t_wake_us']:.6g}")
        print(f"residual_{which}_pct = {abs(figures['residual_pct']):.6g}")
        for name in ("t_rdy_us", "t_ref_us", "t_done_us", "peak_after_pg_pct"):
            if name in figures:
                print(f"* {which} {name} = {figures[name]:.6g}")
        for name, reason in figures.missing.items():
            if name != "vout_err_1ms_pct":
                print(f"* {which}: not measured: {name}: {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
