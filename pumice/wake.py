"""Command bench 'wake': wake-up and reference settling times against DC values.

Runs, in $SIGNOFF_DIR: the settled operating point of the active state (pumice.spice), which gives the
DC values vout_dc and vreff_dc (wake_dc.log); then the wake transient (wake_tran.sp): VDD ramps from
0 in 20 us with PD high, then PD falls and EN rises at one edge at 40 us (sb = 0, from power-down),
or PD falls at 40 us and EN rises at 600 us (sb = 1, from standby: second review, case 3). EN and PD
pass through 1 kOhm with 10 ns edges. measure() reads wake.dat (time, v(en), v(vout), v(pg),
v(xdut.xm.vreff), v(xdut.xm.done), and the filter capacitors' currents) and wake_dc.log. Prints:
  t_wake_us         EN rise to VOUT within 2 % of vout_dc and PG high, both for good
  t_ref_us          EN rise to VREFF within 1 % of vreff_dc for good
  t_out_us          VREFF within 1 % to VOUT within 2 % (review R9)
  t_done_us         EN rise to DONE rising (the speed-up's end)
  vout_err_1ms_pct  |VOUT - vout_dc| / vout_dc, 1 ms after t_wake (review R6)
  injected_pc       charge into the filter capacitor from EN rise to the end of the record (R2)
"""
import os
import sys
from pathlib import Path

import numpy as np

from . import MeasureError
from .settle import crossing, settling_time, stays_from
from .spice import OP_SETUP, Env, macro, params, run, running, settled, trim_lines, values
from .waveform import read_table, read_values

COLUMNS = ["v(en)", "v(vout)", "v(pg)", "v(xdut.xm.vreff)", "v(xdut.xm.done)"]
FILTER_CAPS = ["@r.xdut.xm.xfilt.xc1.r1[i]", "@r.xdut.xm.xfilt.xc2.r1[i]"]
RECORD_S = 1.4e-3      # record after EN rises


def measure(folder):
    folder = Path(folder)
    dc = read_values(folder / "wake_dc.log", ["vout_dc", "vreff_dc"])
    try:
        wave = read_table(folder / "wake.dat", COLUMNS + FILTER_CAPS)
    except MeasureError as error:
        if "no column @r" not in str(error):
            raise
        wave = read_table(folder / "wake.dat", COLUMNS)
    t = wave["time"]
    high = 0.5 * float(np.max(wave["v(en)"]))
    if high < 0.5:
        raise MeasureError("EN never rises: no supply in the record")
    t_en = crossing(t, wave["v(en)"], high, rising=True)
    t_vout = t_en + settling_time(t, wave["v(vout)"], dc["vout_dc"], 0.02, t_en)
    t_pg = stays_from(t, wave["v(pg)"], high, t_en, above=True)
    t_ref = t_en + settling_time(t, wave["v(xdut.xm.vreff)"], dc["vreff_dc"], 0.01, t_en)
    t_wake = max(t_vout, t_pg)
    figures = {
        "t_wake_us": (t_wake - t_en) * 1e6,
        "t_ref_us": (t_ref - t_en) * 1e6,
        "t_out_us": (t_vout - t_ref) * 1e6,
    }
    try:
        figures["t_done_us"] = (crossing(t, wave["v(xdut.xm.done)"], high, True, t_en) - t_en) * 1e6
    except MeasureError:
        pass  # no speed-up run in this record (a wake from standby with the filter already settled)
    caps = [name for name in FILTER_CAPS if name in wave]
    if caps:
        after = t >= t_en
        current = sum(wave[name] for name in caps)
        figures["injected_pc"] = float(np.trapezoid(current[after], t[after])) * 1e12
    if t[-1] >= t_wake + 1e-3:
        late = float(np.interp(t_wake + 1e-3, t, wave["v(vout)"]))
        figures["vout_err_1ms_pct"] = abs(late - dc["vout_dc"]) / dc["vout_dc"] * 100
    return figures


def simulate(env, iload, sb):
    """The two runs of the bench; leaves wake_dc.log and wake.dat in the folder."""
    setting = dict(vsup=env.vdd, iload=iload, code=8, b=0)
    nodesets = settled(env, "wake_settle", **setting)
    lines = ["* DC values of the settled active state", env.header(), f'.include "{env.netlist}"', env.top,
             params(**setting), *macro(False), *nodesets, ".control", "set num_threads=1", OP_SETUP, "op",
             "let vout_dc = v(vout)", "let vreff_dc = v(xdut.vreff)", "let vref_dc = v(xdut.vref)",
             "let rdy_dc = v(xdut.rdy)/v(vdd)", "print vout_dc vreff_dc vref_dc rdy_dc", ".endc", ".end"]
    log = run(env.folder, "wake_dc", "\n".join(lines) + "\n")
    point = values(log, ["vref_dc", "rdy_dc"])
    running({"vref": point["vref_dc"], "rdy": point["rdy_dc"]}, "the settled active state")
    t_en = 600e-6 if sb else 40e-6
    lines = ["* wake transient", env.header(), f'.include "{env.netlist}"', env.top, params(**setting),
             "vdd VDD 0 pwl(0 0 20u {vsup})",
             f"ven en_s 0 pwl(0 0 {t_en:g} 0 {t_en + 10e-9:g} {{vsup}})",
             "vpd pd_s 0 pwl(0 {vsup} 40u {vsup} 40.01u 0)", "ren en_s EN 1k", "rpd pd_s PD 1k",
             *trim_lines(), "rload VOUT 0 {1.2/max(iload,1e-9)}",
             "xdut VDD 0 VOUT EN PD TRIM3 TRIM2 TRIM1 TRIM0 PG ldo",
             ".control", "set num_threads=1",
             "save v(en) v(vout) v(pg) v(xdut.xm.vreff) v(xdut.xm.done) " + " ".join(FILTER_CAPS),
             f"tran 100n {t_en + RECORD_S:g}", "set wr_singlescale", "set wr_vecnames",
             "wrdata wake.dat v(en) v(vout) v(pg) v(xdut.xm.vreff) v(xdut.xm.done) " + " ".join(FILTER_CAPS),
             ".endc", ".end"]
    text = "\n".join(lines) + "\n"
    for attempt, step in enumerate((None, 73e-9, 47e-9)):
        try:
            run(env.folder, "wake_tran", text if step is None else text.replace(f"tran 100n {t_en + RECORD_S:g}", f"tran 100n {t_en + RECORD_S:g} 0 {step:g}"))
            return
        except MeasureError as error:
            if "timestep too small" not in str(error).lower() or attempt == 2:
                raise
            print("* wake_tran: ngspice stopped at an edge; again with a smaller maximum step")


def main(argv):
    """With a folder as argument, only measures what is there; otherwise runs the bench."""
    try:
        if len(argv) > 1:
            folder = argv[1]
        else:
            env = Env()
            simulate(env, float(os.environ.get("SIGNOFF_ILOAD", "0")), float(os.environ.get("SIGNOFF_SB", "0")))
            folder = env.folder
        figures = measure(folder)
    except MeasureError as error:
        print(f"Error: wake: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
