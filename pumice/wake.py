"""Command bench 'wake': wake-up and reference settling times against DC values.

Runs one transient in $SIGNOFF_DIR (wake_tran.sp): VDD ramps from 0 in 20 us with PD high, then PD
falls and EN rises at one edge at 40 us (sb = 0, from power-down), or PD falls at 40 us and EN rises
at 600 us (sb = 1, from standby: second review, case 3). EN and PD pass through 1 kOhm with 10 ns
edges; the record runs 1.4 ms past EN. measure() reads wake.dat (time, v(en), v(vout), v(pg), VREF,
VREFF, DONE and the filter capacitors' currents). The DC values come from the record's last 200 us
(pumice.settle.dc_point): VREFF's DC value is VREF's, VOUT's is VOUT x VREF / VREFF; a record whose
VREF or VOUT still moves there fails. Prints:
  t_wake_us         EN rise to VOUT within 2 % of vout_dc and PG high, both for good
  t_ref_us          EN rise to VREFF within 1 % of vreff_dc for good
  t_out_us          VREFF within 1 % to VOUT within 2 % (review R9)
  t_rdy_us          EN rise to RDY high (the reference's share of the wake; 0 from standby)
  t_done_us         EN rise to DONE rising (the speed-up's end)
  peak_after_pg_pct VOUT's highest value from PG's rise for good to the end of the record, against
                    vout_dc: the overshoot as BOOST ends (review A1)
  vout_err_1ms_pct  |VOUT - vout_dc| / vout_dc, 1 ms after t_wake (review R6): the speed-up's
                    residual as the output carries it
  residual_pct      (VREFF - VREF) / VREF at the end of the record
  injected_pc       charge into the filter capacitor from EN rise to the end of the record (R2)
"""
import os
import sys
from pathlib import Path

import numpy as np

from . import MeasureError
from .settle import crossing, dc_point, settling_time, stays_from
from .spice import PIN_LOADS, Env, params, transient, trim_lines
from .waveform import read_table

COLUMNS = ["v(en)", "v(vout)", "v(pg)", "v(xdut.xm.vref)", "v(xdut.xm.vreff)", "v(xdut.xm.done)", "v(xdut.xm.rdy)"]
FILTER_CAPS = ["@r.xdut.xm.xfilt.xc1.r1[i]", "@r.xdut.xm.xfilt.xc2.r1[i]"]
RECORD_S = 1.4e-3      # record after EN rises
DC_WINDOW_S = 200e-6   # the record's end from which the DC values are read


class Figures(dict):
    """The figures measured, and in .missing the reason for each figure that could not be."""

    def __init__(self):
        super().__init__()
        self.missing = {}


def measure(folder, table="wake.dat", dc_window=DC_WINDOW_S):
    """The wake's figures from a record (wake.dat unless named), its DC values read over the last
    dc_window of it. A record without DC values or without EN fails whole; a
    figure whose event never comes (VREFF never within 1 % of VREF, PG never high for good) is left
    out with its reason in .missing, so that its row fails with no value and the others still show."""
    folder = Path(folder)
    try:
        wave = read_table(folder / table, COLUMNS + FILTER_CAPS)
    except MeasureError as error:
        if "no column @r" not in str(error):
            raise
        wave = read_table(folder / table, COLUMNS)
    t = wave["time"]
    dc = dc_point(t, wave["v(vout)"], wave["v(xdut.xm.vref)"], wave["v(xdut.xm.vreff)"], t[-1], dc_window)
    high = 0.5 * float(np.max(wave["v(en)"]))
    if high < 0.5:
        raise MeasureError("EN never rises: no supply in the record")
    t_en = crossing(t, wave["v(en)"], high, rising=True)
    figures = Figures()
    figures["residual_pct"] = dc["residual"] * 100
    found, why = {}, {}
    for name, event in (("vout", lambda: t_en + settling_time(t, wave["v(vout)"], dc["vout_dc"], 0.02, t_en)),
                        ("pg", lambda: stays_from(t, wave["v(pg)"], high, t_en, above=True)),
                        ("ref", lambda: t_en + settling_time(t, wave["v(xdut.xm.vreff)"], dc["vreff_dc"], 0.01, t_en))):
        try:
            found[name] = event()
        except MeasureError as error:
            found[name] = None
            why[name] = f"{name}: {error}"
    try:
        figures["t_rdy_us"] = (crossing(t, wave["v(xdut.xm.rdy)"], high, True, t_en) - t_en) * 1e6
    except MeasureError as error:
        figures.missing["t_rdy_us"] = f"RDY: {error}"
    if found["pg"] is not None:
        after = t >= found["pg"]
        figures["peak_after_pg_pct"] = (float(np.max(wave["v(vout)"][after])) / dc["vout_dc"] - 1) * 100
    if found["vout"] is not None and found["pg"] is not None:
        t_wake = max(found["vout"], found["pg"])
        figures["t_wake_us"] = (t_wake - t_en) * 1e6
        if t[-1] >= t_wake + 1e-3:
            late = float(np.interp(t_wake + 1e-3, t, wave["v(vout)"]))
            figures["vout_err_1ms_pct"] = abs(late - dc["vout_dc"]) / dc["vout_dc"] * 100
        else:
            figures.missing["vout_err_1ms_pct"] = "the record ends less than 1 ms after the wake"
    else:
        figures.missing["t_wake_us"] = "; ".join(why.values())
    if found["ref"] is not None:
        figures["t_ref_us"] = (found["ref"] - t_en) * 1e6
        if found["vout"] is not None:
            figures["t_out_us"] = (found["vout"] - found["ref"]) * 1e6
    else:
        figures.missing["t_ref_us"] = "VREFF never within 1 % of VREF's DC value: " + why["ref"]
    try:
        figures["t_done_us"] = (crossing(t, wave["v(xdut.xm.done)"], high, True, t_en) - t_en) * 1e6
    except MeasureError:
        pass  # no speed-up run in this record (a wake from standby with the filter already settled)
    caps = [name for name in FILTER_CAPS if name in wave]
    if caps:
        after = t >= t_en
        current = sum(wave[name] for name in caps)
        figures["injected_pc"] = float(np.trapezoid(current[after], t[after])) * 1e12
    return figures


def simulate(env, iload, sb, code=8, record=RECORD_S, name="wake", backward_euler=True):
    """The bench's transient at a trim code; leaves NAME.dat (wake.dat) in the folder."""
    setting = dict(vsup=env.vdd, iload=iload, code=code)
    t_en = 600e-6 if sb else 40e-6
    lines = ["* wake transient", env.header(), f'.include "{env.netlist}"', env.top, params(**setting),
             "vdd VDD 0 pwl(0 0 20u {vsup})",
             f"ven en_s 0 pwl(0 0 {t_en:g} 0 {t_en + 10e-9:g} {{vsup}})",
             "vpd pd_s 0 pwl(0 {vsup} 40u {vsup} 40.01u 0)", "ren en_s EN 1k", "rpd pd_s PD 1k",
             *trim_lines(), *PIN_LOADS, "rload VOUT 0 {1.2/max(iload,1e-9)}",
             "xdut VDD 0 VOUT EN PD TRIM3 TRIM2 TRIM1 TRIM0 PG ldo"]
    transient(env, f"{name}_tran", lines, t_en + record, COLUMNS + FILTER_CAPS, f"{name}.dat",
              backward_euler=backward_euler)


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
    for name, reason in figures.missing.items():
        print(f"* not measured: {name}: {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
