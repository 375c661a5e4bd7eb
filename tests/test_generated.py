"""Generated files equal what their generator writes now."""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_divider_is_generated():
    committed = (ROOT / "ip" / "ldo_divider.spice").read_text()
    vref = re.search(r"VREF_NOM = ([0-9.]+) V", committed)[1]
    fresh = subprocess.run([sys.executable, str(ROOT / "tools" / "gen_divider.py"), vref],
                           capture_output=True, text=True, check=True).stdout
    assert fresh == committed
