"""Runs the shortest bench of each block at the crossings of the specification's ranges.

Writes build/crossings.toml, a copy of signoff/weldo.toml's benches and cells with four
crossing corners in place of the locked ones, and runs each bench there through signoff sim.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CORNERS = """kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "crossing runs of the regulator's benches"

[[corner]]
name = "ss_cold_high"
process = "ss"
vdd = 3.6
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vddd = 1.08}

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 3.0
temp = 105
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vddd = 1.32}

[[corner]]
name = "ss_bcs"
process = "ss"
vdd = 3.0
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vddd = 1.08}

[[corner]]
name = "ff_wcs"
process = "ff"
vdd = 3.6
temp = 105
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vddd = 1.32}
"""

# the shortest bench that exercises each block
BENCHES = ["pass_gate", "psr", "loop_gain", "load_regulation", "short_circuit", "recovery",
           "startup", "window"]


def crossing_config():
    text = (ROOT / "signoff" / "weldo.toml").read_text()
    text = re.sub(r'^include = .*\n', "", text, flags=re.M)
    # rows stay out, the runs only print their figures
    text = re.split(r"^\[\[spec\]\]|^# cases from|^# planted faults", text, flags=re.M)[0]
    return CORNERS + "\n" + text


def main():
    config = ROOT / "build" / "crossings.toml"
    config.parent.mkdir(exist_ok=True)
    config.write_text(crossing_config())
    failed = 0
    for bench in BENCHES:
        result = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), bench,
                                 "--samples", "0", "-j", os.environ.get("CORES", "2"),
                                 "--out", f"build/crossings/{bench}"],
                                cwd=ROOT, capture_output=True, text=True)
        print(result.stdout, end="")
        if result.returncode:
            print(result.stderr, end="")
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
