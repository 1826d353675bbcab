"""Lists the largest sources of integrated output noise in the noise bench.

ngspice prints each noise source of the integrated-noise plot as
"onoise_total_<source> = <V rms>". The unsuffixed total that it also prints
for each OSDI device does not agree with that device's sources, so a device's
noise is summed here from its sources alone and checked against the circuit's
own onoise_total.
"""
import math
import os
import sys
from collections import defaultdict
from pathlib import Path

TOTAL = "onoise_total"
LOADS = ("1ma", "20ma")
COUNT = 5


def read_plot(text):
    """The circuit's total and every source, in V rms.

    A list, not a dictionary, because ngspice gives some sources one name twice.
    """
    total = None
    sources = []
    for line in text.splitlines():
        if not line.startswith(TOTAL):
            continue
        name, separator, value = line.rpartition(" = ")
        if not separator:
            raise ValueError(f"unreadable line: {line!r}")
        if name == TOTAL:
            total = float(value)
        elif name.startswith(TOTAL + "_"):
            sources.append((name[len(TOTAL) + 1:], float(value)))
    if total is None or not sources:
        raise ValueError("no integrated noise in the file")
    return total, sources


def device_of(source):
    # ngspice prefixes an element inside a subcircuit with its type letter
    if source[1:2] == ".":
        source = source[2:]
    if "." in source:
        return source.rsplit(".", 1)[0].removeprefix("xdut.")
    return source.split("_", 1)[0]


def contributors(total, sources):
    """Each device's integrated noise in V rms, largest first."""
    totals = set()
    for name, _ in sources:
        for position, character in enumerate(name):
            if character in "_ ":
                totals.add(name[:position])
    power = defaultdict(float)
    for name, value in sources:
        if name not in totals:
            power[device_of(name)] += value * value
    summed = math.sqrt(sum(power.values()))
    if not math.isclose(summed, total, rel_tol=0.01):
        raise ValueError(f"sources add up to {summed:.4g} V, not the total {total:.4g} V")
    ranked = sorted(power.items(), key=lambda item: item[1], reverse=True)
    return [(device, math.sqrt(value)) for device, value in ranked]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for load in LOADS:
        total, sources = read_plot((folder / f"noise_{load}.txt").read_text())
        print(f"noise at {load[:-2]} mA: {total * 1e6:.2f} uV rms from 10 Hz to 100 kHz, largest sources:")
        for rank, (device, value) in enumerate(contributors(total, sources)[:COUNT], 1):
            print(f"  {rank}. {device}: {value * 1e6:.2f} uV rms")
    return 0


if __name__ == "__main__":
    sys.exit(main())
