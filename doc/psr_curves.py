"""Writes doc/plots/psr_curves_CORNER.png and doc/psr_curves.rst, which are generated files (make psr_curves)."""
import math
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy

# the datasheet's plot script sets matplotlib up and stops with its hint where it is missing
sys.path.insert(0, str(Path(__file__).resolve().parent))
from datasheet_plots import pyplot

ROOT = Path(__file__).resolve().parent.parent
PLOTS = ROOT / "doc" / "plots"
TABLE = ROOT / "doc" / "psr_curves.rst"
OUT = Path("build") / "signoff" / "psr_curves"
CORNERS = ["tt", "ss_cold", "ff_hot"]
LOADS = [("1m", "1 mA"), ("20m", "20 mA")]
CAPACITORS = [("0.47u", "0.47 uF"), ("1u", "1 uF")]
COMMAND = ["signoff", "sim", "signoff/weldo.toml", "psr_sweep", "--corner", ",".join(CORNERS),
           "--at", "iload=" + ",".join(name for name, _ in LOADS),
           "--at", "cout=" + ",".join(name for name, _ in CAPACITORS),
           "-j", "2", "--out", str(OUT)]
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$", re.M)
FAILED = re.compile(r"(?i)^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small", re.M)
EXTRACTED = re.compile(r"^\* (\w+), extracted by ", re.M)


def fail(message):
    sys.exit(f"psr_curves: {message}")


def run_name(corner, iload, cout):
    return f"{corner}_cout_{cout}_iload_{iload}"


def read_curve(folder):
    """The curve that the bench wrote with its lowest point, checked against the figures in its log."""
    try:
        log = (folder / "run.log").read_text()
        lines = (folder / "psr_curve.dat").read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        fail(f"cannot read the run in {folder}: {error}")
    if error := FAILED.search(log):
        fail(f"ngspice failed in {folder} ({error.group(0).strip()}), see run.log there")
    figures = dict(FIGURE.findall(log))
    try:
        lowest_db, lowest_hz = float(figures["psr_lowest_db"]), float(figures["psr_lowest_hz"])
    except (KeyError, ValueError):
        fail(f"{folder / 'run.log'} holds no lowest point; the bench's guard may have left it out")
    if not lines or lines[0].split()[:2] != ["frequency", "psr_db"]:
        fail(f"{folder / 'psr_curve.dat'} does not start with the frequency and psr_db columns")
    try:
        data = numpy.array([[float(word) for word in line.split()[:2]] for line in lines[1:]])
    except ValueError:
        fail(f"{folder / 'psr_curve.dat'} holds a line that is not numbers")
    if data.ndim != 2 or len(data) < 2 or not numpy.isfinite(data).all():
        fail(f"{folder / 'psr_curve.dat'} holds no finite curve")
    frequency, psr_db = data.T
    if not (math.isclose(frequency[0], 10, rel_tol=1e-6) and math.isclose(frequency[-1], 1e7, rel_tol=1e-6)):
        fail(f"{folder / 'psr_curve.dat'} runs from {frequency[0]:g} to {frequency[-1]:g} Hz, not 10 Hz to 10 MHz")
    lowest = psr_db.argmin()
    if abs(psr_db[lowest] - lowest_db) > 1e-3 or not math.isclose(frequency[lowest], lowest_hz, rel_tol=1e-4):
        fail(f"{folder}: the curve's lowest point ({psr_db[lowest]:.4f} dB at {frequency[lowest]:.5g} Hz) "
             f"is not the one printed ({lowest_db} dB at {lowest_hz} Hz)")
    return frequency, psr_db, lowest_db, lowest_hz


def extracted_cells(folder):
    try:
        return sorted(set(EXTRACTED.findall((folder / "cells.spice").read_text())))
    except OSError as error:
        fail(f"cannot read {folder / 'cells.spice'}: {error}")


def listed(names):
    return " and ".join([", ".join(names[:-1]), names[-1]] if len(names) > 1 else names)


def hertz(value):
    for scale, prefix in [(1e6, "MHz"), (1e3, "kHz"), (1, "Hz")]:
        if value >= scale:
            return f"{value / scale:.3g} {prefix}"
    return f"{value:.3g} Hz"


def simulate():
    print(" ".join(COMMAND), flush=True)
    result = subprocess.run(COMMAND, cwd=ROOT, capture_output=True, text=True)
    runs = {}
    for corner in CORNERS:
        for iload, _ in LOADS:
            for cout, _ in CAPACITORS:
                folder = ROOT / OUT / "spec" / "psr_sweep" / run_name(corner, iload, cout)
                if not (folder / "run.sp").is_file():
                    fail(f"signoff sim wrote no {folder / 'run.sp'} (exit {result.returncode})\n{result.stdout}{result.stderr}")
                runs[corner, iload, cout] = read_curve(folder)
    cells = extracted_cells(folder)
    return runs, cells


def draw(corner, runs, cells):
    plot, axis = pyplot.subplots(figsize=(7, 4.2), dpi=90)
    axis.grid(True, which="both", color="0.88", linewidth=0.5)
    for color, (iload, load) in enumerate(LOADS):
        for style, (cout, capacitor) in zip(["--", "-"], CAPACITORS):
            frequency, psr_db, lowest_db, lowest_hz = runs[corner, iload, cout]
            axis.semilogx(frequency, psr_db, style, color=f"C{color}", linewidth=1.2,
                          label=f"{load}, {capacitor}, lowest {lowest_db:.1f} dB at {hertz(lowest_hz)}")
            axis.plot([lowest_hz], [lowest_db], "o", color=f"C{color}", markersize=5, markerfacecolor="none")
    axis.set_xlim(10, 1e7)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("PSR (dB)")
    axis.set_title(f"Supply rejection at {corner}, {listed(cells)} extracted", fontsize=9)
    axis.legend(loc="lower left", fontsize=7)
    plot.text(0.01, 0.01, f"make psr_curves: {' '.join(COMMAND)}\n"
              f"curves from {OUT}/spec/psr_sweep/{corner}_cout_C_iload_I", fontsize=6, color="0.3")
    plot.tight_layout(rect=(0, 0.05, 1, 1))
    path = PLOTS / f"psr_curves_{corner}.png"
    plot.savefig(path, metadata={"Software": "doc/psr_curves.py, make psr_curves"})
    pyplot.close(plot)
    print(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)")


def write_table(runs, cells):
    rows = [("Corner", "Load", "COUT", "Lowest PSR (dB)", "Frequency", "Run")]
    for corner in CORNERS:
        for iload, load in LOADS:
            for cout, capacitor in CAPACITORS:
                _, _, lowest_db, lowest_hz = runs[corner, iload, cout]
                rows.append((corner, load, capacitor, f"{lowest_db:.1f}", hertz(lowest_hz), run_name(corner, iload, cout)))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    text = [
        ".. generated by doc/psr_curves.py (make psr_curves)",
        "",
        "Supply rejection from 10 Hz to 10 MHz",
        "-------------------------------------",
        "",
        *textwrap.wrap("The curves are AC runs of the psr_sweep bench at 100 points a decade, with "
                       f"{listed(cells)} extracted. They were made by ``make psr_curves``, which runs::", 79),
        "",
        f"   {' '.join(COMMAND)}",
        "",
        *textwrap.wrap(f"and leaves each curve's run in {OUT}/spec/psr_sweep under the name in the last "
                       "column. The lowest point of each curve is given below and marked on the plots.", 79),
        "",
        rule, lines[0], rule, *lines[1:], rule,
    ]
    for corner in CORNERS:
        text += ["", f".. figure:: plots/psr_curves_{corner}.png", "",
                 f"   Supply rejection at {corner}, 1 and 20 mA, 0.47 and 1 uF."]
    TABLE.write_text("\n".join(text) + "\n")
    print(f"wrote {TABLE.relative_to(ROOT)}")


def main():
    runs, cells = simulate()
    PLOTS.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        draw(corner, runs, cells)
    write_table(runs, cells)


if __name__ == "__main__":
    main()
