"""Reruns the short-circuit, start-up and status decks with the kit's SWSOA = 1 and lists each excursion.

Each deck is first written by signoff sim at the given corner, then run again by ngspice with
SWSOA set before the models are read, so every PSP device reports its voltages above the kit's limits.
"""
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# every node lies between VSS and VIN, so a larger value is an unconverged Newton iterate, which the models report too
PHYSICAL = 3.7
EXCURSION = re.compile(r"n\.(\S+?)\.n?sg13_(\w+): PSP103VA: (\w+)=(\S+) has exceeded (\w+)=(\S+)")


def excursions(log):
    # the search for the operating point wanders widely, so only the transient after it counts
    start = log.find("Initial Transient Solution")
    if start < 0:
        sys.exit("swsoa: the log has no transient solution")
    worst = {}
    for line in log[start:].splitlines():
        match = EXCURSION.search(line)
        if not match:
            continue
        device, kind, quantity, value, _, limit = match.groups()
        if abs(float(value)) > PHYSICAL:
            continue
        key = (device, kind, quantity, float(limit))
        worst[key] = max(worst.get(key, 0.0), abs(float(value)))
    return worst


def run(bench, corner, vout_target=None):
    out = ROOT / "build" / "swsoa" / bench
    command = ["signoff", "sim", "signoff/weldo.toml", bench, "--corner", corner, "--samples", "0",
               "-j", "2", "--out", str(out.relative_to(ROOT))]
    if vout_target:
        command += ["--at", f"vout_target={vout_target}"]
    # the rows' verdicts do not matter here, only the deck written for the corner
    subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder = out / "spec" / bench / (f"{corner}_vout_target_{vout_target}" if vout_target else corner)
    if not (folder / "run.sp").is_file():
        sys.exit(f"swsoa: signoff sim wrote no deck in {folder}")
    shutil.copy(out / "spice" / ".spiceinit", folder)
    deck = (folder / "run.sp").read_text()
    (folder / "soa.sp").write_text(deck.replace("\n.temp", "\n.param SWSOA=1\n.temp", 1))
    result = subprocess.run(["ngspice", "-b", "soa.sp"], cwd=folder, capture_output=True, text=True)
    if result.returncode:
        sys.exit(f"swsoa: {bench} failed, see {folder}")
    return excursions(result.stdout + result.stderr)


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "ff_hot"
    for bench, target in (("short_circuit", None), ("startup", None), ("status", "1.2")):
        worst = run(bench, corner, target)
        print(f"{bench} at {corner}: {len(worst)} excursions")
        for (device, kind, quantity, limit), value in sorted(worst.items()):
            print(f"  {device:40s} {kind:8s} {quantity:4s} {value:6.3f} V (limit {limit:g} V)")


if __name__ == "__main__":
    main()
