"""Writes the datasheet's plots under doc/plots, which are generated files (make plots)."""
import functools
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

try:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
except ImportError:
    sys.exit("plots: /usr/bin/python3 has no matplotlib; install it with apt-get install python3-matplotlib")

ROOT = Path(__file__).resolve().parent.parent
PLOTS = ROOT / "doc" / "plots"
CORNER = "tt"
EXTRACTED = f"{CORNER}, the four drawn blocks extracted"
FAILED = re.compile(r"(?i)^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small")


def fail(message):
    sys.exit(f"plots: {message}")


def read_wrdata(path):
    """The columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        fail(f"cannot read {path}: {error}")
    if not lines:
        fail(f"{path} is empty")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            row = []
        if len(row) != len(names) or not all(map(math.isfinite, row)):
            fail(f"{path} line {number} does not hold {len(names)} numbers: {line.strip()[:80]!r}")
        rows.append(row)
    if not rows:
        fail(f"{path} holds no data")
    return dict(zip(names, numpy.array(rows).T))


def simulate(bench, vectors, at=None, config="signoff/weldo.toml"):
    """Runs a bench of CONFIG at the corner, then each of its assembled decks again with VECTORS written out.

    Returns {run folder name: {vector: values}}, with the time in "time".
    """
    out = Path("build") / "plots" / bench
    command = ["signoff", "sim", config, bench, "--corner", CORNER, "--samples", "0",
               "-j", "2", "--out", str(out)]
    if at:
        command += ["--at", at]
    print(" ".join(command), flush=True)

    # a row's verdict is left to signoff run, so only a missing deck stops here
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    names = [CORNER]
    if at:
        parameter, values = at.split("=")
        names = [f"{CORNER}_{parameter}_{value}" for value in values.split(",")]
    folders = [ROOT / out / "spec" / bench / name for name in names]
    for folder in folders:
        if not (folder / "run.sp").is_file():
            fail(f"signoff sim wrote no {folder / 'run.sp'} (exit {result.returncode})\n{result.stdout}{result.stderr}")

    # the assembled deck runs again with the vectors written out, so the committed bench stays as it is
    # ngspice finds the kit's models through the start-up file that signoff wrote
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / out / "spice"), OMP_NUM_THREADS="1")
    runs = {}
    for folder in folders:
        deck = (folder / "run.sp").read_text()
        if deck.count("\n.control\n") != 1 or deck.count("\n.endc\n") != 1:
            fail(f"{folder / 'run.sp'} has no single .control block")
        # every vector stays saved, since some decks read a node before their transient, and the
        # transient's plot is written, since some decks end in a DC sweep or a linearized copy
        listed = " ".join(vectors)
        deck = deck.replace("\n.control\n", f"\n.control\nsave all {listed}\n")
        deck = deck.replace("\n.endc\n", f"\nsetplot tran1\nset wr_singlescale\nset wr_vecnames\nwrdata plot.dat {listed}\n.endc\n")
        (folder / "plot.sp").write_text(deck)
        (folder / "plot.dat").unlink(missing_ok=True)
        done = subprocess.run(["ngspice", "-b", "plot.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / "plot.log").write_text(log)
        errors = [line.strip() for line in log.splitlines() if FAILED.search(line)]
        if done.returncode or errors:
            fail(f"ngspice failed on {folder / 'plot.sp'} ({errors[0] if errors else f'exit {done.returncode}'}), "
                 "see plot.log there")
        data = read_wrdata(folder / "plot.dat")
        missing = [name for name in ["time", *vectors] if name not in data]
        if missing:
            fail(f"{folder / 'plot.dat'} lacks {', '.join(missing)}")
        runs[folder.name] = data
    return runs


def figure(rows=1, columns=1, **options):
    plot, axes = pyplot.subplots(rows, columns, figsize=(8, 5), dpi=100, sharex="col", squeeze=False, **options)
    for axis in axes.flat:
        axis.grid(True, color="0.85", linewidth=0.6)
        axis.ticklabel_format(axis="y", useOffset=False)
        axis.margins(x=0)
    return plot, axes


def save(plot, name):
    plot.tight_layout()
    path = PLOTS / f"{name}.png"
    plot.savefig(path, metadata={"Software": "doc/datasheet_plots.py, make plots"})
    pyplot.close(plot)
    print(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)")


def load_step():
    data = simulate("load_step", ["v(vout)", "@iload[current]"])[CORNER]
    time = data["time"] * 1e6
    plot, axes = figure(2, height_ratios=[2, 1])
    axes[0, 0].plot(time, data["v(vout)"], color="C0")
    axes[0, 0].set_ylabel("VOUT (V)")
    axes[0, 0].set_title(f"Load step 0.1 to 20 mA in 1 us, 1 uF, {EXTRACTED}")
    axes[1, 0].plot(time, data["@iload[current]"] * 1e3, color="C1")
    axes[1, 0].set_ylabel("Load current (mA)")
    axes[1, 0].set_xlabel("Time (us)")
    save(plot, "load_step")


def ret_load_step():
    runs = simulate("ret_load_step", ["v(vret)", "@iload[current]"], at="cret=100p,1n",
                    config="signoff/weldo_ret.toml")
    plot, axes = figure(2, 2, height_ratios=[2, 1], sharey="row")
    for column, (start, label) in enumerate([(95, "10 uA to 1 mA in 1 us"), (195, "1 mA to 10 uA in 1 us")]):
        for index, (name, cret) in enumerate([("100p", "100 pF"), ("1n", "1 nF")]):
            data = runs[f"{CORNER}_cret_{name}"]
            time = data["time"] * 1e6
            window = (time >= start) & (time <= start + 35)
            axes[0, column].plot(time[window], data["v(vret)"][window], color=f"C{index}", label=cret)
            if index == 0:
                axes[1, column].plot(time[window], data["@iload[current]"][window] * 1e3, color="C2")
        axes[0, column].set_title(f"weldo_ret, {label}, {CORNER}", fontsize=10)
        axes[1, column].set_xlabel("Time (us)")
    axes[0, 0].set_ylabel("VRET (V)")
    axes[1, 0].set_ylabel("Load current (mA)")
    axes[0, 0].legend(loc="lower right")
    save(plot, "ret_load_step")


def startup():
    runs = simulate("startup", ["v(vin)", "v(vout)"], at="cout=0.47u,1u")
    plot, axes = figure()
    axis = axes[0, 0]
    for index, (label, cout) in enumerate([("0.47u", "0.47 uF"), ("1u", "1 uF")]):
        data = runs[f"{CORNER}_cout_{label}"]
        time = data["time"] * 1e6
        if index == 0:
            axis.plot(time, data["v(vin)"], color="0.5", label="VIN")
        axis.plot(time, data["v(vout)"], color=f"C{index}", label=f"VOUT, {cout}")
    axis.axhline(1.30, color="C3", linestyle="--", linewidth=1, label="Overshoot limit 1.30 V")
    axis.set_xlim(0, 60)
    axis.set_ylabel("Voltage (V)")
    axis.set_xlabel("Time (us)")
    axis.set_title(f"Start-up from a 10 us VIN ramp, {EXTRACTED}")
    axis.legend(loc="lower right")
    save(plot, "startup")


def short_and_recovery():
    plot, axes = figure(2, 2)

    # the output current is read at VIN, because the short's own current also carries COUT's discharge
    # and the recovery bench's short lies inside the test block
    benches = [("short_circuit", "Short of VOUT outside the IP, 1 uF"), ("recovery", "Test short and recovery, 1 uF")]
    for column, (bench, title) in enumerate(benches):
        data = simulate(bench, ["v(vout)", "i(vsup)"])[CORNER]
        time = data["time"] * 1e6
        current = -data["i(vsup)"] * 1e3
        axes[0, column].plot(time, current, color="C1")
        axes[0, column].set_ylabel("VIN current (mA)")

        # the hard short's first microseconds would flatten the limit, so their peak is written instead
        axes[0, column].set_ylim(-5, 160)
        if current.max() > 160:
            peak = current.argmax()
            axes[0, column].text(time[peak] + 2, 140, f"peak {current[peak]:.0f} mA at {time[peak]:.1f} us", fontsize=8)
        axes[0, column].set_title(title, fontsize=10)
        axes[1, column].plot(time, data["v(vout)"], color="C0")
        axes[1, column].set_ylabel("VOUT (V)")
        axes[1, column].set_xlabel("Time (us)")
    plot.suptitle(f"Current limit, {EXTRACTED}")
    save(plot, "short_recovery")


def lanes(axis, time, signals, vddd):
    """Logic signals one above the other, a single line as its voltage over VDDD, a bus as its value."""
    for lane, (name, values) in enumerate(reversed(signals)):
        if values.ndim == 1:
            axis.plot(time, lane + 0.1 + 0.8 * values / vddd, color="C2")
            continue
        code = (1 << numpy.arange(len(values))) @ (values > vddd / 2)
        axis.plot(time[[0, -1]], [lane + 0.1] * 2, time[[0, -1]], [lane + 0.9] * 2, color="C4")
        changes = numpy.flatnonzero(numpy.diff(code)) + 1
        for start, end in zip([0, *changes], [*changes, len(code) - 1]):
            axis.plot([time[start]] * 2, [lane + 0.1, lane + 0.9], color="C4")
            if time[end] - time[start] > 0.03 * (time[-1] - time[0]):
                axis.text((time[start] + time[end]) / 2, lane + 0.5, str(code[start]),
                          ha="center", va="center", fontsize=8)
    axis.set_yticks(numpy.arange(len(signals)) + 0.5, [name for name, _ in reversed(signals)])
    axis.set_ylim(0, len(signals))
    axis.grid(False, axis="y")


def status():
    load = [f"v(load{bit})" for bit in range(4)]
    word = [f"v(status{bit})" for bit in range(7)]
    vectors = ["v(vout)", "v(vddd)", *load, "v(short)", "v(test_en)", "v(lo)", "v(hi)", "v(il)", *word, "v(done)"]
    data = simulate("status", vectors, at="vout_target=1.2")[f"{CORNER}_vout_target_1.2"]
    time = data["time"] * 1e6
    vddd = numpy.median(data["v(vddd)"])

    plot, axes = figure(3, height_ratios=[3, 2, 3])
    vout = axes[0, 0]
    vout.plot(time, data["v(vout)"], color="C0")
    vout.axhspan(1.17, 1.23, color="C2", alpha=0.15, linewidth=0, label="Window 1.17 to 1.23 V")
    vout.set_ylim(1.10, 1.30)
    vout.set_xlim(time[0], time[-1])
    vout.set_ylabel("VOUT (V)")
    vout.legend(loc="lower left", fontsize=8)
    vout.set_title(f"Test sequence through the sequencer, VREF for 1.20 V, {EXTRACTED}", fontsize=10)

    # the short pulls VOUT far below the window, so its lowest value is written instead of drawn
    shorted = data["v(short)"] > vddd / 2
    vout.text(time[shorted].mean(), 1.12, f"down to {data['v(vout)'][shorted].min():.2f} V in the short",
              ha="center", fontsize=8)

    lanes(axes[1, 0], time, [("LOAD[3:0]", numpy.array([data[name] for name in load])), ("SHORT", data["v(short)"]),
                             ("TEST_EN", data["v(test_en)"])], vddd)
    lanes(axes[2, 0], time, [("WIN_LO_OK", data["v(lo)"]), ("WIN_HI_OK", data["v(hi)"]),
                             ("ILIM_OK", data["v(il)"]), ("STATUS[6:0]", numpy.array([data[name] for name in word])),
                             ("DONE", data["v(done)"])], vddd)
    axes[2, 0].set_xlabel("Time (us)")
    save(plot, "status")


def en_start():
    runs = simulate("en_start", ["v(en)", "v(vout)", "v(vret)", "i(vmain)"], at="cout=0.47u,1u")
    plot, axes = figure(3, height_ratios=[2, 1, 1])
    for index, (label, cout) in enumerate([("0.47u", "0.47 uF"), ("1u", "1 uF")]):
        data = runs[f"{CORNER}_cout_{label}"]
        time = data["time"] * 1e6
        window = time >= 190
        if index == 0:
            axes[0, 0].plot(time[window], data["v(en)"][window], color="0.5", label="EN")
        axes[0, 0].plot(time[window], data["v(vout)"][window], color=f"C{index}", label=f"VOUT, {cout}")
        axes[1, 0].plot(time[window], data["i(vmain)"][window] * 1e3, color=f"C{index}")
        axes[2, 0].plot(time[window], data["v(vret)"][window] * 1e3, color=f"C{index}")
    axes[0, 0].set_ylabel("Voltage (V)")
    axes[0, 0].legend(loc="lower right", fontsize=8)
    axes[0, 0].set_title(f"EN start into a discharged COUT beside weldo_ret (100 pF, 100 uA)\n{EXTRACTED}", fontsize=10)
    axes[1, 0].set_ylabel("weldo VIN (mA)")
    axes[2, 0].set_ylabel("VRET (mV)")
    axes[2, 0].set_xlabel("Time (us)")
    save(plot, "en_start")


@functools.cache
def model_curves():
    """The model bench's curves and transistor points at the corner, from its model.json."""
    out = Path("build") / "plots" / "model"
    command = ["signoff", "sim", "signoff/weldo.toml", "model", "--corner", CORNER, "--out", str(out)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    path = ROOT / out / "spec" / "model" / CORNER / "model.json"
    if result.returncode or not path.is_file():
        fail(f"the model bench failed (exit {result.returncode}), see {path.parent}\n{result.stdout}{result.stderr}")
    try:
        return json.loads(path.read_text())
    except ValueError as error:
        fail(f"cannot read {path}: {error}")


def psr():
    model = model_curves()
    plot, axes = figure()
    axis = axes[0, 0]
    for index, (name, label) in enumerate([("1ma", "1 mA"), ("20ma", "20 mA")]):
        curve = model["curves"][name]
        axis.semilogx(curve["frequency"], curve["psr_db"], color=f"C{index}", label=f"Model, {label}")
        points = [(f, db) for f, load, db in model["transistor"] if abs(load - float(label.split()[0]) * 1e-3) < 1e-9]
        axis.semilogx(*zip(*points), "o", color=f"C{index}", markerfacecolor="none", label=f"Transistors, {label}")
    axis.plot([1e5], [45], "v", color="C3", label="Limit, 45 dB at 100 kHz")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("PSR (dB)")
    axis.set_title(f"Supply rejection, 1 uF, model and transistors, {EXTRACTED}", fontsize=10)
    axis.legend(loc="lower left", fontsize=8)
    save(plot, "psr")


def noise():
    model = model_curves()
    plot, axes = figure()
    axis = axes[0, 0]
    for index, (name, label) in enumerate([("1ma", "1 mA"), ("20ma", "20 mA")]):
        curve = model["curves"][name]
        total = model["figures"][f"noise_{name}_uv"]
        axis.loglog(curve["noise_frequency"], numpy.array(curve["noise_density"]) * 1e9, color=f"C{index}",
                    label=f"{label}, {total:.1f} uV rms from 10 Hz to 100 kHz")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Output noise (nV/sqrt(Hz))")
    axis.set_title(f"Output noise from .noise through the model's loop, {EXTRACTED}", fontsize=10)
    axis.legend(loc="upper right", fontsize=8)
    save(plot, "noise")


FIGURES = [psr, noise, load_step, ret_load_step, startup, en_start, short_and_recovery, status]


def main(names):
    chosen = [function for function in FIGURES if not names or function.__name__ in names]
    if unknown := set(names) - {function.__name__ for function in FIGURES}:
        fail(f"no plot named {', '.join(sorted(unknown))}; there are {', '.join(function.__name__ for function in FIGURES)}")
    PLOTS.mkdir(parents=True, exist_ok=True)
    for function in chosen:
        function()


if __name__ == "__main__":
    main(sys.argv[1:])
