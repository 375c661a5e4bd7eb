"""Decks of the whole macro for the command benches, and the settled operating point.

The operating point of the whole regulator does not converge from ngspice's own start (gmin and
source stepping fail, and the transient fallback stops with 'timestep too small'; doc/failures.md).
So an operating point here is always reached in two runs:
  1. a transient that powers the macro up with EN tied high, as the start bench does, until it has
     settled; its last time point gives every node's voltage;
  2. the deck with DC sources and those voltages as .nodeset, whose operating point then converges
     from the running state. Each such point is checked: the log must show no fallback, and the
     reference must be running (VREF above 0.3 V, RDY high).
The deck's own figures are then taken from that operating point, never from the transient's end.
"""
import os
import re
import subprocess
from pathlib import Path

from . import MeasureError
from .waveform import NUMBER

SETTLE_S = 0.8e-3        # transient from the supply ramp to the settled active state (DONE by about 0.35 ms at ss_cold)
RAMP_S = 20e-6           # supply ramp of the settling run
# Maximum time steps of the settling run, tried in turn. The kit's PSP devices bring some 3400 inner
# nodes on stiff branches, and at a logic edge a large step's Newton iterate can give NaN, after which
# ngspice fails every smaller step at that time too (doc/failures.md). A 0.2 us maximum step alone did
# not cure it (two of five trim seeds at tt still stopped); the sign-off's trtol = 1 did, on every deck
# tried (tries() below). Only the run's last point is used, so the step does not change the result.
STEPS = (0.5e-6, 0.2e-6)


class Env:
    """What signoff gives a command bench: its folder, the header (models, seed) and the cells."""

    def __init__(self):
        self.folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            raise MeasureError("a command bench needs SIGNOFF_HEADER and SIGNOFF_NETLIST")
        self.header_text = Path(header).read_text()
        self.netlist = netlist
        self.root = Path.cwd()
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        self.top = top_cells(self.root)

    def header(self, temp=None):
        """The header, at the corner's temperature or at the one asked for."""
        if temp is None:
            return self.header_text
        text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", self.header_text)
        if count != 1:
            raise MeasureError("the header holds no single .temp line to set")
        return text


def top_cells(root):
    """ldo_open and ldo from ip/ldo.spice, without its includes of the leaf files (the netlist has those)."""
    text = (Path(root) / "ip" / "ldo.spice").read_text()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


# Every pin that a bench drives carries 1 pF besides its 1 kOhm: the driver's output and the wire to the
# macro. A pin node with a gate alone on it stopped ngspice's Newton iteration (doc/failures.md).
PIN_LOADS = ["cen EN 0 1p", "cpd PD 0 1p"] + [f"ct{bit} TRIM{bit} 0 1p" for bit in range(4)]


def trim_lines():
    """TRIM3..TRIM0 held at the code (parameter code) through 1 kOhm to VDD or VSS."""
    lines = []
    for bit in range(4):
        b = f"(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))"
        lines.append(f"rh{bit} VDD TRIM{bit} {{1k+1e15*(1-{b})}}")
        lines.append(f"rl{bit} TRIM{bit} 0 {{1k+1e15*{b}}}")
    return lines


def macro(ramp, loop="joined", boost=None, supply_ac=False):
    """Sources and the macro (ldo_open) with EN tied high and PD low.

    Parameters of the deck: vsup (V), iload (A, as a resistor at 1.2 V), code, and b (BOOST level,
    with boost='held'). loop: 'joined' (FBD and FBO through a 0 V source) or 'broken' (1 GH between
    them, the test signal through 1 kF). boost: None (the amplifier's own boost decay node BLO drives
    the boost gates BLI) or 'held' (BLI held at the level b: every boost current, amplifier and
    bleeder, at b times its full value; BLO open).

    The held level: a boost device on BLI carries k IB at full boost because BLO then sits at the
    amplifier's local diode, at VBP's density (2u/4u per IB). The bench copies the macro's VBP into a
    2u/4u pmos, which so carries IB at the corner, mirrors b times that current out of a 2u/4u pmos
    diode, and holds BLI at that diode's gate through 1 kOhm: the boost devices then carry b times
    their full share, in weak or moderate inversion alike. The amplifier's own decay node BLO, left
    apart, is tied to VDD through 1 kOhm (its decayed state), so that no node of the operating point
    hangs on the amplifier's 0.6 nA decay current alone.
    """
    supply = "pwl(0 0 20u {vsup})" if ramp else ("dc {vsup} ac 1" if supply_ac else "dc {vsup}")
    lines = [f"vdd VDD 0 {supply}", "ren VDD EN 1k", "rpd 0 PD 1k", *trim_lines(), *PIN_LOADS,
             "rload VOUT 0 {1.2/max(iload,1e-9)}",
             "xdut VDD 0 VOUT EN PD TRIM3 TRIM2 TRIM1 TRIM0 PG FBD FBO BOOSTC BOOSTA ldo_open"]
    if loop == "joined":
        lines.append("vfj FBD FBO 0")
    else:
        lines += ["lbrk FBD FBO 1G", "cbrk FBO ac_s 1k", "vac ac_s 0 dc 0 ac 1"]
    if boost is None:
        lines.append("vbj BOOSTC BOOSTA 0")
    else:
        lines += ["bvbp vbpc 0 v = v(xdut.vbp)", "xrib rib vbpc VDD VDD sg13_hv_pmos w=2u l=4u", "vrib rib 0 0",
                  "xrbl blr blr VDD VDD sg13_hv_pmos w=2u l=4u", "fbl blr 0 vrib {b}",
                  "ebl bli_s 0 blr 0 1", "rbl bli_s BOOSTA 1k", "rblo BOOSTC VDD 1k"]
    return lines


# Before each operating point of ldo_open (instance xdut):
# - the series resistor inside each of the filter's two cap_cmim (the kit's 55 mOhm) is set to 1 kOhm.
#   At 55 mOhm the two capacitors put 36 S on VREFF's row of the matrix beside the pseudo-resistor's
#   0.2 pS, which double precision keeps only to a few per cent: Newton's steps on VREFF are then
#   tens of mV, the pseudo-resistor's conductance falls further, and the iteration ends in NaN below
#   27 C (doc/failures.md). No DC current flows in a capacitor's branch, so the operating point is
#   unchanged (VOUT within 34 uV for 1 kOhm, 10 kOhm or none), and the series zero moves from about
#   600 GHz to 35 MHz, far above the loop's crossover (a few kHz; phase margin the same to 0.002 deg
#   at ss, 27 C).
# - ngspice's own fallback, a transient operating point, is cut to 2 ns: a point that needs it is
#   refused anyway (run() fails on 'transient op').
# - the Newton iteration from the .nodeset may take up to 1000 iterations at an operating point and
#   500 at each further point of a DC sweep (ngspice's 100 and 50): on seven of the 30 trim seeds at
#   commit bcdc359 the direct iteration needed more than 100, and the gmin and source stepping that
#   ngspice then tried ended in NaN; with the higher limits the same decks converge in 15-60 s
#   (doc/failures.md).
OP_SETUP = "\n".join(["alter @r.xdut.xfilt.xc1.r1[resistance]=1k", "alter @r.xdut.xfilt.xc2.r1[resistance]=1k",
                      "optran 1 1 1 1n 2n 0", "option itl1=1000 itl2=500"])


def params(**values):
    return ".param " + " ".join(f"{name}={value:g}" for name, value in values.items())


def run(folder, name, text, minutes=30, strict=True):
    """Run one deck in the folder; returns its log. Any error, fallback or unconverged point fails,
    unless strict is False: then the caller reads each point and treats a missing one itself."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice ran past {minutes} minutes on {name}") from None
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    bad = re.search(r"(?im)^.*(\berror\b|fatal|timestep too small|transient op|"
                    r"no such vector|aborted).*$", log)
    if done.returncode != 0 or bad and strict:
        raise MeasureError(f"ngspice failed on {name}: {bad[0].strip() if bad else 'exit ' + str(done.returncode)}; see {name}.log")
    return log


def tries(steps, backward_euler=True):
    """The attempts of a run, (maximum step, option line or None). First the bench's step with
    ngspice's default truncation control (trtol = 7, half the points of the sign-off's trtol = 1);
    after a stop at an edge, the sign-off's own options (trtol = 1) at each step of `steps` in turn,
    and, for a bench with few runs, the last with maxord = 1 (backward Euler). A run that still
    stops gives no value, and its row fails (doc/design.md, numerics)."""
    attempts = [(steps[0], "option trtol=7")] + [(step, None) for step in steps]
    if backward_euler:
        attempts.append((steps[-1], "option maxord=1"))
    return attempts


def transient(env, name, lines, stop, save, table, start=0.0, steps=STEPS, backward_euler=True):
    """Run a transient deck (its element lines given) to `stop` and write the saved vectors to
    `table` (a wrdata file with names), through the attempts of tries(steps)."""
    attempts = tries(steps, backward_euler)
    for attempt, (step, option) in enumerate(attempts):
        deck = [*lines, ".control", "set num_threads=1", *([option] if option else []),
                "save " + " ".join(save),
                f"tran 100n {stop:g} {start:g} {step:g}", "set wr_singlescale", "set wr_vecnames",
                f"wrdata {table} " + " ".join(save), ".endc", ".end"]
        try:
            return run(env.folder, name, "\n".join(deck) + "\n")
        except MeasureError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(attempts) - 1:
                raise
            print(f"* {name}: ngspice stopped at an edge; again with {attempts[attempt + 1]}")


def settled(env, name, temp=None, **values):
    """The .nodeset lines of the macro settled in the active state at the given parameters.

    values: vsup, iload, code, b; boost='held' holds the boost level at b as macro() does.
    """
    boost = values.pop("boost", None)
    attempts = tries(STEPS)
    for attempt, (step, option) in enumerate(attempts):
        lines = ["* settling run: supply ramp with EN high, to the settled active state",
                 env.header(temp), f'.include "{env.netlist}"', env.top, params(**values),
                 *macro(True, "joined", boost),
                 ".control", "set num_threads=1", *([option] if option else []),
                 f"tran 200n {SETTLE_S:g} {SETTLE_S - 2e-6:g} {step:g}",
                 "set filetype=ascii", f"write {name}.raw", ".endc", ".end"]
        try:
            run(env.folder, name, "\n".join(lines) + "\n")
            break
        except MeasureError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(attempts) - 1:
                raise
            print(f"* {name}: ngspice stopped at an edge; again with {attempts[attempt + 1]}")
    voltages = last_point(env.folder / f"{name}.raw")
    # FBD and FBO both exist in the settling run, joined by vfj: a broken loop starts from them too.
    return [f".nodeset v({node})={value:.9g}" for node, value in voltages.items()]


def last_point(path):
    """{node: voltage} at the last time point of an ASCII raw file, circuit nodes only."""
    if not Path(path).is_file():
        raise MeasureError(f"{path}: no raw file")
    text = Path(path).read_text()
    head, _, body = text.partition("Values:")
    names = re.findall(r"(?m)^\t\d+\t(\S+)\t", head)
    count = re.search(r"(?m)^No\. Points:\s*(\d+)", head)
    if not names or not count or not body.strip():
        raise MeasureError(f"{path}: not a raw file with values")
    words = body.split()
    per = len(names) + 1
    if len(words) != per * int(count[1]):
        raise MeasureError(f"{path}: {len(words)} values for {count[1]} points of {len(names)} vectors")
    last = words[-per:]
    found = {}
    for name, word in zip(names, last[1:]):
        if not re.fullmatch(NUMBER, word):
            raise MeasureError(f"{path}: {name} = {word} is not a number")
        if name.startswith("v(") and "#" not in name:
            found[name[2:-1]] = float(word)
    if not found:
        raise MeasureError(f"{path}: no node voltages")
    return found


def values(log, names):
    """The last value of each name printed as 'name = number' in a log."""
    found = {}
    for name in names:
        every = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*({NUMBER})\s*$", log)
        if not every:
            raise MeasureError(f"no value of {name} in the log")
        found[name] = float(every[-1])
    return found


def running(point, where):
    """Fail unless the reference runs at this operating point."""
    if point["vref"] < 0.3 or point["rdy"] < 0.5:
        raise MeasureError(f"the reference has not started at {where} (VREF {point['vref']:.3f} V, RDY {point['rdy']:.2f} of VDD)")
