"""Command bench 'psr': supply rejection at 1 kHz with a 50 uA load, at the settled active state.

AC of 1 V on VDD; psr_db = -20 log10 |v(VOUT)| at 1 kHz. The amplifier and divider stay in the
normal state (ldo_ctrl's BOOST, released once PG has risen). Prints ref_v, vout_op_v and psr_db.
"""
import sys

from . import MeasureError
from .spice import OP_SETUP, Env, macro, params, run, running, settled, values


def main():
    try:
        env = Env()
        setting = dict(vsup=env.vdd, iload=50e-6, code=8, b=0)
        nodesets = settled(env, "psr_settle", **setting)
        lines = ["* supply rejection at the settled active state", env.header(), f'.include "{env.netlist}"',
                 env.top, params(**setting), *macro(False, "joined", None, supply_ac=True), *nodesets,
                 ".control", "set num_threads=1", OP_SETUP, "op",
                 "let ref_v = v(xdut.vref)", "let rdy_v = v(xdut.rdy)/v(vdd)", "let vout_op_v = v(vout)",
                 "print ref_v rdy_v vout_op_v",
                 "ac dec 20 10 1meg", "meas ac psr_at find vdb(vout) at=1k", "let psr_db = -psr_at",
                 "print psr_db", "set wr_singlescale", "set wr_vecnames", "wrdata psr.dat vdb(vout)",
                 ".endc", ".end"]
        log = run(env.folder, "psr_ac", "\n".join(lines) + "\n")
        point = values(log, ["ref_v", "rdy_v", "vout_op_v", "psr_db"])
        running({"vref": point["ref_v"], "rdy": point["rdy_v"]}, "the operating point")
    except MeasureError as error:
        print(f"Error: psr: {error}")
        return 1
    for name in ("ref_v", "vout_op_v", "psr_db"):
        print(f"{name} = {point[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
