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

HEADER = """kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "crossing runs of the regulator's benches"
"""

# name, process, VIN, temperature, passives, VDDD
CORNERS = [
    ("ss_cold_high", "ss", 3.6, -40, "wcs", 1.08),
    ("ff_hot_low", "ff", 3.0, 105, "bcs", 1.32),
    ("ss_bcs", "ss", 3.0, -40, "bcs", 1.08),
    ("ff_wcs", "ff", 3.6, 105, "wcs", 1.32),
]

# the shortest bench that exercises each block
BENCHES = ["pass_gate", "psr", "loop_gain", "load_regulation", "short_circuit", "recovery",
           "startup", "window"]


def crossing_config():
    text = (ROOT / "signoff" / "weldo.toml").read_text()
    text = re.sub(r'^include = .*\n', "", text, flags=re.M)
    # rows stay out, the runs only print their figures
    text = re.split(r"^\[\[spec\]\]|^# cases from|^# planted faults", text, flags=re.M)[0]
    corners = "".join(
        f'\n[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vin}\ntemp = {temp}\n'
        f'res = "{passives}"\ncap = "{passives}"\nhbt = "{passives}"\nparams = {{vddd = {vddd}}}\n'
        for name, process, vin, temp, passives, vddd in CORNERS)
    return HEADER + corners + "\n" + text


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
