"""Command bench 'model': the Verilog-A model (model/ldo.va), fitted from block benches, against the
transistors on the wake from power-down.

At the corner of the run ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), in $SIGNOFF_DIR:
  1. three block benches of the transistor netlists (decks written here), run side by side with the
     transistors' wake of step 4, one thread each:
     refpath  ldo_vref + ldo_filter + ldo_speedup from power-down: VREF's start, RDY, the speed-up's
              charge of VREFF and its hold's end, a 0.1 V line step, the headroom trip on a 25 mV/us fall
     loop     ldo_vref (bias, raw reference and RDY) + ldo_ota + ldo_pass + ldo_divider + ldo_pgood with
              the 200 pF output and 10 pF Miller cmim: OFF falls and BOOST rises at RDY, VREFF (a
              stand-in) follows VREF at once, BOOST ends at PG, then a 0 -> 100 uA load step
     dropout  ldo_pass with its gate at VSS, 100 uA: the dropout resistance
  2. model/fit.py fits the model's parameters from those records (never from the whole macro's wake);
  3. OpenVAF compiles model/ldo.va into ldo.osdi in the run's folder;
  4. the model's wake and the transistors' wake, with the stimulus of pumice/wake.py (sb = 0, iload 0:
     VDD ramps in 20 us with PD high, PD falls and EN rises at 40 us through 1 kOhm, 10 ns edges),
     each measured by pumice.wake.measure (EN to VOUT within 2 % of its DC value and PG high, for good).
Prints wake_err_pct = |t_wake(model) - t_wake(transistors)| / t_wake(transistors) x 100, and
t_wake_model_us, t_wake_transistors_us; speedup_fit_pct, the rms misfit of the model's speed-up law
to VREFF's charge in the refpath bench (% of VREF). The fitted parameters go to model_params.txt.

With --fit (the bench 'model_fit'), only the refpath block bench and its fit run, and only
speedup_fit_pct and the reference's parameters are printed: the row model_fit and its planted fault
need no more, and a fault run then costs one block bench rather than the whole wake.
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import MeasureError
from .spice import PIN_LOADS, Env, params, run, trim_lines
from .waveform import read_table
from . import wake
from .wake import COLUMNS, measure

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import fit as fitter  # noqa: E402  (model/fit.py, beside this package)

ROOT = Path(__file__).resolve().parents[1]
T_ENR = 40e-6              # ENR's rise in the block benches (VDD ramps in 5 us; 35 us in power-down first)
REF_LINE, REF_FALL = 580e-6, 660e-6   # refpath: line step (+0.1 V in 20 us), then the supply's fall
FALL_RATE = 2.5e3          # V/s, refpath's supply fall (2.5 mV/us: RDY's 3-4 us fall delay is then under 10 mV)
LOOP_LOAD = 540e-6         # loop: the 100 uA load, in a 20 us ramp (a 1 us edge stopped ngspice at ss_cold)
LOOP_STOP = 660e-6
WAKE_RECORD = 1.0e-3       # transistors' wake: record after EN (the boost ends some 0.45 ms after EN; the drawn
                           # reference's VREF still moved 0.43 % in the 200 us before 0.7 ms at tt)
WAKE_WINDOW = 200e-6
MODEL_RECORD = 1.4e-3      # the model's wake: pumice/wake.py's record


def _supply(vsup, extra=""):
    return f"pwl(0 0 5u {vsup:g}{extra})"


def _enable(vsup, later=""):
    """ENR (and ENA) rising at T_ENR with a 10 ns edge to the supply's level (then following the
    supply's own steps, given as further pwl points)."""
    return f"ven en_s 0 pwl(0 0 {T_ENR:g} 0 {T_ENR + 10e-9:g} {vsup:g}{later})"


def _tran(lines, stop, save, table, step):
    return [*lines, ".control", "set num_threads=1", "save " + " ".join(save),
            f"tran 50n {stop:g} 0 {step:g}", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {table} " + " ".join(save), ".endc", ".end"]


def refpath_deck(env):
    vsup = env.vdd
    t_end = REF_FALL + (vsup + 0.1 - 1.1) / FALL_RATE
    later = f" {REF_LINE:g} {vsup:g} {REF_LINE + 20e-6:g} {vsup + 0.1:g} {REF_FALL:g} {vsup + 0.1:g} {t_end:g} 1.1"
    lines = ["* refpath: ldo_vref, ldo_filter, ldo_speedup from power-down", env.header(),
             f'.include "{env.netlist}"', f"vdd VDD 0 pwl(0 0 5u {vsup:g}{later})",
             _enable(vsup, later), "ren en_s ENR 1k", "cenr ENR 0 1p", "rena en_s ENA 1k", "cena ENA 0 1p",
             "xvref VDD 0 ENR VREF VBN VBP RDY ldo_vref",
             "xfilt VREF VREFF 0 ldo_filter",
             "xspd VDD 0 ARM RDY ENA VREF VREFF DONE VBN ldo_speedup",
             # the top cell's wire loads, and the gates of the blocks not in this bench
             "cw_vref VREF 0 20f", "cg_vref VREF 0 0.1p", "cw_vreff VREFF 0 10f",
             "xcg VREFF 0 cap_cmim w=8u l=8u", "cw_vbn VBN 0 40f", "cg_vbn VBN 0 1p", "cw_vbp VBP 0 20f",
             "cg_vbp VBP VDD 0.5p", "cw_rdy RDY 0 25f", "cw_arm ARM 0 10f", "cw_done DONE 0 15f",
             # ldo_ctrl's ARM latch (bench stand-in, as benches/blocks/speedup_wake.sp): set at the
             # start, cleared when DONE rises
             "bdl 0 dl i = (v(DONE) > v(VDD)/2 || v(dl) > 0.3) && v(dl) < 1 ? 10u : 0", "cdl dl 0 0.5p",
             "rdl dl 0 1e12", "barm arms 0 v = v(VDD) * (1 - min(max((v(dl) - 0.4) / 0.2, 0), 1))",
             "rarm arms ARM 1k"]
    save = ["v(vdd)", "v(vref)", "v(vreff)", "v(rdy)", "v(arm)", "i(vdd)"]
    return _tran(lines, t_end + 10e-6, save, "refpath.dat", 0.2e-6)


def loop_deck(env):
    vsup = env.vdd
    code8 = ["rt3 VDDL T3 1k", "rt2 T2 0 1k", "rt1 T1 0 1k", "rt0 T0 0 1k",
             "rt3b T3B 0 1k", "rt2b VDDL T2B 1k", "rt1b VDDL T1B 1k", "rt0b VDDL T0B 1k"]
    rdy = "min(max((v(RDY) - 0.4 * v(VDDL)) / (0.2 * v(VDDL)), 0), 1)"
    lines = ["* loop: ldo_ota, ldo_pass, ldo_divider, ldo_pgood, biased by ldo_vref", env.header(),
             f'.include "{env.netlist}"',
             f"vddr VDDR 0 {_supply(vsup)}", f"vddo VDDO 0 {_supply(vsup)}", f"vddl VDDL 0 {_supply(vsup)}",
             _enable(vsup), "ren en_s ENR 1k", "cenr ENR 0 1p", "rena en_s ENA 1k", "cena ENA 0 1p",
             "xvref VDDR 0 ENR VREF VBN VBP RDY ldo_vref",
             # ldo_ctrl as a bench stand-in: OFF = not RDY; BOOST = RDY and not PGSEEN, PGSEEN set by PG
             "bps 0 ps i = (v(PG) > v(VDDL)/2 || v(ps) > 0.3) && v(ps) < 1 ? 10u : 0", "cps ps 0 0.5p",
             "rps ps 0 1e12",
             f"boff off_s 0 v = v(VDDL) * (1 - {rdy})", "roff off_s OFF 1k",
             f"bbst bst_s 0 v = v(VDDL) * {rdy} * (1 - min(max((v(ps) - 0.4) / 0.2, 0), 1))",
             "rbst bst_s BOOST 1k",
             # VREFF stand-in: the filter's output at VREF from RDY on (the speed-up is fitted apart)
             f"bvf vf_s 0 v = v(VREF) * {rdy}", "rvf vf_s VREFF 10k",
             *code8,
             "xota VDDO 0 ENA BOOST FB VREFF GATE VBN VBP BLVL BLVL BSTN ldo_ota",
             "xpass VDDL 0 GATE VOUT OFF BOOST VBN VBP VFALL ldo_pass",
             "vdivm VOUT VOUTD 0",
             "xdiv VOUTD 0 FB FBPG VBN BSTN T3 T2 T1 T0 T3B T2B T1B T0B ldo_divider",
             "xpg VDDL 0 ENA RDY FBPG VREF PG VBN VFALL T3 T2 T1 T0 T3B T2B T1B T0B ldo_pgood",
             "xcout VOUT 0 cap_cmim w=25u l=25u m=212", "xcc GATE VOUT cap_cmim w=41u l=41u m=4",
             # the top cell's wire loads
             "cw_vref VREF 0 20f", "cw_vreff VREFF 0 10f", "cw_vbn VBN 0 40f", "cw_vbp VBP 0 20f",
             "cw_fb FB 0 20f", "cw_fbpg FBPG 0 20f", "cw_gate GATE 0 40f", "cw_rdy RDY 0 20f",
             "cw_ena ENA 0 20f", "cw_off OFF 0 20f", "cw_boost BOOST 0 20f", "cw_bstn BSTN 0 20f",
             "cw_pg PG 0 20f", "cw_vfall VFALL 0 10f",
             f"iload VOUT 0 pwl(0 0 {LOOP_LOAD:g} 0 {LOOP_LOAD + 20e-6:g} 100u)"]
    save = ["v(vddl)", "v(vref)", "v(vreff)", "v(rdy)", "v(vout)", "v(pg)", "i(vdivm)",
            "i(vddo)", "i(vddl)"]
    return _tran(lines, LOOP_STOP, save, "loop.dat", 0.2e-6)


def dropout_deck(env):
    lines = ["* dropout: ldo_pass fully on, 100 uA", env.header(), f'.include "{env.netlist}"',
             f"vdd VDD 0 {env.vdd:g}",
             # bias stand-ins for the gate aids only (the pass device's gate is held at VSS)
             "ibn VDD VBN 50n", "xmbn VBN VBN 0 0 sg13_hv_nmos w=1u l=4u",
             "ibp VBP 0 50n", "xmbp VBP VBP VDD VDD sg13_hv_pmos w=2u l=4u",
             "vg GATE 0 0", "voff OFF 0 0", "vbst BOOST 0 0",
             "xpass VDD 0 GATE VOUT OFF BOOST VBN VBP VFALL ldo_pass", "iout VOUT 0 100u",
             ".control", "set num_threads=1", "op", "echo \"dropout_vout = $&v(vout)\"", ".endc", ".end"]
    return lines


def _record(folder, table, mapping):
    """{name: array} from a wrdata table, renamed by mapping {name: column}."""
    wave = read_table(Path(folder) / table, list(mapping.values()))
    return {"time": wave["time"]} | {name: wave[column] for name, column in mapping.items()}


def run_blocks(env):
    """Runs the three block benches side by side (refpath and loop in two threads, dropout in the
    caller's); returns the dropout bench's log."""
    folder = env.folder
    with ThreadPoolExecutor(max_workers=2) as pool:
        ref = pool.submit(run, folder, "refpath", "\n".join(refpath_deck(env)) + "\n", 10)
        loop = pool.submit(run, folder, "loop", "\n".join(loop_deck(env)) + "\n", 15)
        log = run(folder, "dropout", "\n".join(dropout_deck(env)) + "\n", minutes=5)
        ref.result(), loop.result()
    return log


def reference_params(folder):
    """The reference's, RDY's and the speed-up's parameters from the refpath bench's record."""
    ref = _record(folder, "refpath.dat", {"vdd": "v(vdd)", "vref": "v(vref)", "vreff": "v(vreff)",
                                          "rdy": "v(rdy)", "arm": "v(arm)", "idd": "i(vdd)"})
    ref["idd"] = -ref["idd"]
    return fitter.reference(ref, T_ENR, REF_LINE, 0.1, REF_FALL)


def fit_blocks(env, dropout_log):
    """The fitted parameters of model/ldo.va from the block benches' records (run_blocks)."""
    folder = env.folder
    found = re.findall(r"(?m)^dropout_vout = (\S+)", dropout_log)
    if not found:
        raise MeasureError("the dropout bench printed no VOUT")
    par = fitter.dropout(env.vdd, float(found[-1]), 100e-6)
    lp = _record(folder, "loop.dat", {"vdd": "v(vddl)", "vref": "v(vref)", "vreff": "v(vreff)", "rdy": "v(rdy)",
                                      "vout": "v(vout)", "pg": "v(pg)", "idiv": "i(vdivm)",
                                      "iota": "i(vddo)", "iloop": "i(vddl)"})
    lp["iota"], lp["iloop"] = -lp["iota"], -lp["iloop"]
    par.update(reference_params(folder))
    par.update(fitter.loop(lp, T_ENR, LOOP_LOAD, 100e-6, par["RON"]))
    par["IPD"] = par.pop("IPD_REF") + par.pop("IPD_LOOP")
    return par


MODEL_KEYS = ["VREF0", "KLINE", "VDDF", "TAU_REF", "T_RDY", "VTRIP", "SLEW", "E0", "VW", "T_HOLD", "BETA8", "SR",
              "KBOOST", "WU", "KWU", "GP", "VDEAD", "RON", "RLOAD", "RDIV", "IBLEED", "TAU_BOOST", "TH_RISE",
              "TH_FALL", "T_PGR", "IPD", "ISB", "IACT", "IBOOST"]


def model_card(par):
    """The .model line of the fitted model (parameters not fitted keep ldo.va's defaults)."""
    return ".model ldomod ldo_model " + " ".join(f"{key}={par[key]:.6g}" for key in MODEL_KEYS if key in par)


def compile_model(folder):
    """ldo.osdi in the run's folder from model/ldo.va (OpenVAF): each corner's run compiles its own,
    so runs side by side never read a file that another is writing."""
    source, target = ROOT / "model" / "ldo.va", Path(folder).resolve() / "ldo.osdi"
    done = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise MeasureError(f"openvaf failed on model/ldo.va: {(done.stdout + done.stderr)[-400:]}")
    return target


MODEL_SAVE = ["v(en)", "v(vout)", "v(pg)", "ndut#vr", "ndut#vf", "ndut#xa", "ndut#xr"]


def model_wake(folder, osdi, card, vsup, temp, record=MODEL_RECORD):
    """The model's wake, pumice/wake.py's stimulus; writes model_wake.dat with wake.dat's columns."""
    t_en = 40e-6
    lines = ["* model wake", f".temp {temp:g}", ".option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-15 pivtol=1e-20",
             params(vsup=vsup, iload=0, code=8), "vdd VDD 0 pwl(0 0 20u {vsup})",
             f"ven en_s 0 pwl(0 0 {t_en:g} 0 {t_en + 10e-9:g} {{vsup}})",
             "vpd pd_s 0 pwl(0 {vsup} 40u {vsup} 40.01u 0)", "ren en_s EN 1k", "rpd pd_s PD 1k",
             *trim_lines(), *PIN_LOADS, "rload VOUT 0 {1.2/max(iload,1e-9)}",
             "ndut VDD 0 VOUT EN PD TRIM3 TRIM2 TRIM1 TRIM0 PG ldomod", card,
             ".control", f"pre_osdi {osdi}", "set num_threads=1", f"tran 100n {t_en + record:g} 0 0.2u",
             "set wr_singlescale", "set wr_vecnames", "wrdata model_raw.dat " + " ".join(MODEL_SAVE), ".endc", ".end"]
    run(folder, "model_wake", "\n".join(lines) + "\n", minutes=5)
    wave = read_table(Path(folder) / "model_raw.dat", MODEL_SAVE)
    vdd = np.interp(wave["time"], [0, 20e-6], [0, vsup])
    rdy = vdd * 0.5 * (1 + np.tanh((wave["ndut#xr"] - 1) / 0.02))
    done = vdd * (wave["ndut#xa"] > 1)
    columns = [wave["v(en)"], wave["v(vout)"], wave["v(pg)"], wave["ndut#vr"], wave["ndut#vf"], done, rdy]
    rows = np.column_stack([wave["time"], *columns])
    np.savetxt(Path(folder) / "model_wake.dat", rows, fmt="%.9e", header="time " + " ".join(COLUMNS), comments="")


def transistor_wake(env, record=WAKE_RECORD):
    """The transistors' wake: the wake bench's own deck and attempts (pumice/wake.py: sb = 0, iload 0,
    code 8), its record cut to `record` after EN; wake.dat."""
    wake.simulate(env, 0.0, 0, record=record)


def reference_fit(env):
    """The bench 'model_fit': the refpath block bench alone and the fit of the reference and speed-up."""
    run(env.folder, "refpath", "\n".join(refpath_deck(env)) + "\n", minutes=10)
    return reference_params(env.folder)


def print_fit(par):
    """The fitted parameters as notes, and the speed-up law's misfit as a figure."""
    for key, value in par.items():
        print(f"* fitted {key} {value:.6g}")
    print(f"speedup_fit_pct = {par['SPEEDUP_FIT_PCT']:.6g}")


def main(argv):
    if argv[1:] == ["--fit"]:
        try:
            par = reference_fit(Env())
        except (MeasureError, fitter.FitError) as error:
            print(f"Error: model_fit: {error}")
            return 1
        print_fit(par)
        return 0
    try:
        env = Env()
        # the transistors' wake (the longest run) beside the block benches: neither reads the other
        with ThreadPoolExecutor(max_workers=1) as pool:
            wake = pool.submit(transistor_wake, env)
            try:
                par = fit_blocks(env, run_blocks(env))
            finally:
                wake.result()
        with open(env.folder / "model_params.txt", "w") as out:
            for key, value in par.items():
                out.write(f"{key} {value:.6g}\n")
        osdi = compile_model(env.folder)
        model_wake(env.folder, osdi, model_card(par), env.vdd, env.temp)
        t_model = measure(env.folder, "model_wake.dat").get("t_wake_us")
        if t_model is None:
            raise MeasureError("the model's wake gives no t_wake")
        t_tr = measure(env.folder, "wake.dat", WAKE_WINDOW).get("t_wake_us")
        if t_tr is None:
            raise MeasureError("the transistors' wake gives no t_wake")
    except (MeasureError, fitter.FitError) as error:
        print(f"Error: model: {error}")
        return 1
    print_fit(par)
    print(f"t_wake_model_us = {t_model:.6g}")
    print(f"t_wake_transistors_us = {t_tr:.6g}")
    print(f"wake_err_pct = {abs(t_model - t_tr) / t_tr * 100:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
