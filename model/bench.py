"""Block runs for the weldo model at one corner, and the model against the transistors.

Run by signoff as the model bench, from the project's root, with SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_DIR set. Prints figures as 'name = number'.
"""

import json
import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import weldo  # noqa: E402

LOADS = {"1ma": 1e-3, "20ma": 20e-3}
PSR_FREQUENCY = 100e3
LOAD_STEP = (1e-3, 20e-3)
LINE_SPAN = 0.6


def simulate(folder, deck, params, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    body = Path(deck).read_text().splitlines()
    lines = [body[0], f".include {header}", f".include {netlist}"]
    lines += [f".param {name}={value!r}" for name, value in params.items()]
    lines += body[1:]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    # ngspice's notes and the models' warnings go to stderr, which broke into the figure lines
    # on one stream (a run read "ref_op" for "vref_op")
    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as notes:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=notes)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise weldo.ModelError(f"ngspice failed in {folder} (exit {result.returncode})")
    for line in (text + (folder / "run.err").read_text(errors="replace")).splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "aborted" in lowered or "timestep too small" in lowered:
            raise weldo.ModelError(f"ngspice in {folder}: {line.strip()}")
    return text


def block_runs(root, header, netlist, folder, load):
    log = simulate(folder / "open_loop", root / "model/open_loop.sp", {"iload": load}, header, netlist)
    op = weldo.read_figures(log, ["vin_op", "vout_op", "vg_op", "vfb_op", "vref_op"])
    scale, amplifier = weldo.read_table(folder / "open_loop/amplifier.dat",
                                        ["a_re", "a_im", "b_re", "b_im"])
    _, coupling = weldo.read_table(folder / "open_loop/coupling.dat",
                                   ["avg_re", "avg_im", "an2_re", "an2_im"])
    noise_scale, noise = weldo.read_table(folder / "open_loop/noise.dat", ["inoise_spectrum"])
    _, mirror = weldo.read_table(folder / "open_loop/mirror.dat", ["d1_re", "d1_im"])

    pass_params = {name: op[name] for name in ("vin_op", "vg_op", "vout_op")}
    log = simulate(folder / "pass", root / "model/pass.sp", pass_params, header, netlist)
    weldo.read_figures(log, ["iout"])
    _, device = weldo.read_table(folder / "pass/pass.dat",
                                 ["ydrain_re", "ydrain_im", "ygate_re", "ygate_im",
                                  "ysource_re", "ysource_im"])

    frequencies = amplifier[scale]
    for columns in (coupling, device):
        if len(columns[next(iter(columns))]) != len(frequencies):
            raise weldo.ModelError("the block runs' frequency points differ")
    return {
        "op": op,
        "frequency": frequencies,
        "gain": [-a for a in weldo.complex_column(amplifier, "a")],
        "beta": weldo.complex_column(amplifier, "b"),
        "d1": weldo.complex_column(mirror, "d1"),
        "alpha_vg": weldo.complex_column(coupling, "avg"),
        "alpha_n2": weldo.complex_column(coupling, "an2"),
        "ydrain": weldo.complex_column(device, "ydrain"),
        "ygate": weldo.complex_column(device, "ygate"),
        "ysource": weldo.complex_column(device, "ysource"),
        "noise_frequency": noise[noise_scale],
        "noise_in": noise["inoise_spectrum"],
    }


def evaluate(block):
    """PSR and loop gain at every frequency point, from the regulator's equations."""
    supply, loop = [], []
    for k, frequency in enumerate(block["frequency"]):
        yout = weldo.output_admittance(frequency)
        args = (block["ygate"][k], block["beta"][k], block["gain"][k], block["ysource"][k], yout)
        loop.append(weldo.loop_gain(*args))
        supply.append(weldo.supply_gain(block["ydrain"][k], block["ygate"][k], block["alpha_vg"][k],
                                        block["beta"][k], block["gain"][k], block["ysource"][k], yout))
    return supply, loop


def transistor_psr(root, header, netlist, folder):
    log = simulate(folder, root / "benches/psr.sp", {}, header, netlist)
    return weldo.read_figures(log, ["psr_1ma_db", "psr_20ma_db", "psr_1khz_db", "psr_1mhz_db"])


def main():
    root = Path.cwd()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    work = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and work):
        raise weldo.ModelError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    work = Path(work)

    blocks, supplies, figures, curves = {}, {}, {}, {}
    for name, load in LOADS.items():
        block = block_runs(root, header, netlist, work / name, load)
        supply, loop = evaluate(block)
        blocks[name] = block
        supplies[name] = supply

        frequencies = block["frequency"]
        at = weldo.point(frequencies, range(len(frequencies)), PSR_FREQUENCY)
        figures[f"model_psr_{name}_db"] = weldo.rejection_db(supply[at])
        figures[f"gm_{name}_ms"] = block["ygate"][0].real * 1e3
        figures[f"gds_{name}_ms"] = block["ydrain"][0].real * 1e3
        figures[f"amp_gain_{name}_db"] = 20 * math.log10(abs(block["gain"][0]))
        figures[f"alpha_vg_{name}"] = abs(block["alpha_vg"][at])
        figures[f"alpha_n2_{name}"] = abs(block["alpha_n2"][at])
        figures[f"loop_gain_{name}_db"] = 20 * math.log10(abs(loop[0]))

        # noise points are the first ones of the ac grid
        count = len(block["noise_frequency"])
        if any(abs(f / g - 1) > 1e-6 for f, g in zip(block["noise_frequency"], frequencies[:count])):
            raise weldo.ModelError("the noise points are not those of the ac grid")
        density = weldo.closed_loop_noise(block["noise_in"], loop[:count])
        figures[f"noise_{name}_uv"] = weldo.integrated_noise(block["noise_frequency"], density) * 1e6
        curves[name] = {
            "frequency": frequencies,
            "psr_db": [weldo.rejection_db(h) for h in supply],
            "noise_frequency": block["noise_frequency"],
            "noise_density": density,
        }

    # output error around the 1 mA operating point
    light, heavy = blocks["1ma"], blocks["20ma"]
    beta = light["op"]["vfb_op"] / light["op"]["vout_op"]
    mirror_to_pair = 1 / (2 * abs(light["d1"][0]))
    sigma_offset = weldo.offset_sigma(mirror_to_pair)
    sigma_ratio = weldo.ratio_sigma()
    line = abs(supplies["1ma"][0]) * LINE_SPAN
    zout = [abs(weldo.output_impedance(block["ygate"][0], block["beta"][0], block["gain"][0], block["ysource"][0]))
            for block in (light, heavy)]
    load = weldo.load_regulation(*LOAD_STEP, *zout)
    high, low = weldo.output_error(light["op"]["vref_op"], light["op"]["vfb_op"], beta,
                                   sigma_offset, sigma_ratio, line, load)
    figures["divider_ratio"] = beta
    figures["offset_sigma_mv"] = sigma_offset * 1e3
    figures["line_mv"] = line * 1e3
    figures["load_regulation_mv"] = load * 1e3
    figures["output_error_high_mv"] = high * 1e3
    figures["output_error_low_mv"] = low * 1e3

    # trimmed error about the trim condition, with the transistors' drift over temperature
    log = simulate(work / "drift", root / "model/drift.sp", {}, header, netlist)
    drift = weldo.read_figures(log, ["deviation_cold_uv", "deviation_room_uv", "deviation_hot_uv"])
    drifts = [(drift[name] - drift["deviation_room_uv"]) * 1e-6 for name in ("deviation_cold_uv", "deviation_hot_uv")]
    trim_line = max(abs(supplies[name][0]) for name in LOADS) * LINE_SPAN / 2
    lighter = weldo.load_regulation(*LOAD_STEP, *zout, start=0, stop=weldo.TRIM_LOAD)
    heavier = weldo.load_regulation(*LOAD_STEP, *zout, start=weldo.TRIM_LOAD, stop=LOAD_STEP[1])
    high, low = weldo.trimmed_error(weldo.TRIM_STEP, drifts, trim_line, lighter, heavier)
    figures["drift_cold_mv"] = drifts[0] * 1e3
    figures["drift_hot_mv"] = drifts[1] * 1e3
    figures["trimmed_err_high_mv"] = high * 1e3
    figures["trimmed_err_low_mv"] = low * 1e3

    transistor = transistor_psr(root, header, netlist, work / "psr")
    figures["transistor_psr_1ma_db"] = transistor["psr_1ma_db"]
    figures["transistor_psr_20ma_db"] = transistor["psr_20ma_db"]
    figures["psr_error_db"] = weldo.psr_error_db(
        [figures["model_psr_1ma_db"], figures["model_psr_20ma_db"]],
        [transistor["psr_1ma_db"], transistor["psr_20ma_db"]])

    # the transistor points for the datasheet's PSR plot, as frequency, load and dB
    points = [[1e3, 20e-3, transistor["psr_1khz_db"]], [PSR_FREQUENCY, 1e-3, transistor["psr_1ma_db"]],
              [PSR_FREQUENCY, 20e-3, transistor["psr_20ma_db"]], [1e6, 20e-3, transistor["psr_1mhz_db"]]]
    (work / "model.json").write_text(json.dumps({"figures": figures, "curves": curves, "transistor": points},
                                                indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except weldo.ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
