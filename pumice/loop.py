"""Command bench 'loop': the regulation loop's gain and margin at the settled active state.

The loop is broken at FB with its DC point kept: 1 GH from the divider's FBD to the amplifier's FBO,
the test signal through 1 kF to FBO, so T = -v(FBD)/v(FBO) (review R1). The sign of the
low-frequency return ratio is checked first: sign_ok = 1 when its phase lies within 90 degrees of 0
(negative feedback); margins are printed only then. Parameters: iload (A) and boost (1 holds the
amplifier and divider in their BOOST state). Prints ref_v, vout_op_v, sign_ok, pm_deg, ugf_hz,
p2_hz (the frequency where the phase has fallen by 135 degrees: the output pole, when the
dominant pole lies decades below it) and gm_db (when the phase passes -180 degrees in the sweep).
"""
import os
import sys

from . import MeasureError
from .spice import OP_SETUP, Env, macro, params, run, running, settled, values


def main():
    try:
        env = Env()
        iload = float(os.environ.get("SIGNOFF_ILOAD", "0"))
        boost = float(os.environ.get("SIGNOFF_BOOST", "0"))
        held = "held" if boost else None
        setting = dict(vsup=env.vdd, iload=iload, code=8, b=boost)
        nodesets = settled(env, "loop_settle", boost=held, **setting)
        lines = ["* loop gain at the settled active state", env.header(), f'.include "{env.netlist}"', env.top,
                 params(**setting), *macro(False, "broken", held), *nodesets,
                 ".control", "set num_threads=1", OP_SETUP, "op",
                 "let ref_v = v(xdut.vref)", "let rdy_v = v(xdut.rdy)/v(vdd)", "let vout_op_v = v(vout)",
                 "print ref_v rdy_v vout_op_v",
                 "ac dec 40 0.01 100meg",
                 "let tl = -v(fbd)/v(fbo)", "let mag = db(tl)", "let ph = 180*cph(tl)/pi",
                 "let sign_ok = abs(ph[0]) lt 90", "print sign_ok",
                 "let crosses = vecmin(mag) lt 0",
                 "if sign_ok",
                 "if crosses",
                 "  meas ac ugf_hz when mag=0 fall=1", "  meas ac ph_ugf find ph when mag=0 fall=1",
                 "  let pm_deg = 180 + ph_ugf", "  print pm_deg",
                 "  let p2_ph = ph[0] - 135",
                 "  if vecmin(ph) lt p2_ph", "    meas ac p2_hz when ph=p2_ph fall=1", "  end",
                 "  let past = ph lt -180",
                 "  if vecmax(past) gt 0", "    let gm_db = -vecmax(mag*past - 1000*(1-past))", "    print gm_db", "  end",
                 "end", "end", ".endc", ".end"]
        log = run(env.folder, "loop_ac", "\n".join(lines) + "\n")
        point = values(log, ["ref_v", "rdy_v", "vout_op_v", "sign_ok"])
        running({"vref": point["ref_v"], "rdy": point["rdy_v"]}, "the loop's operating point")
    except MeasureError as error:
        print(f"Error: loop: {error}")
        return 1
    print(f"ref_v = {point['ref_v']:.6g}")
    print(f"vout_op_v = {point['vout_op_v']:.6g}")
    print(f"sign_ok = {point['sign_ok']:g}")
    for name in ("pm_deg", "ugf_hz", "p2_hz", "gm_db"):
        try:
            print(f"{name} = {values(log, [name])[name]:.6g}")
        except MeasureError:
            pass  # not reached in the sweep (gm_db, p2_hz) or the sign check failed: the row then fails
    return 0


if __name__ == "__main__":
    sys.exit(main())
