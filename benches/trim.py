"""Trim search: the code nearest the target at 27 C, 3.3 V and 10 mA, then that code over
supply, load and temperature.

Run by signoff as the trim bench, from the project's root, with SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_DIR set. Prints figures as 'name = number'.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

DECK = Path(__file__).resolve().parent / "trim.sp"
CODES = range(-16, 16)
STEP_NOMINAL_UV = 2400.0
TEMPERATURES = (-40.0, 27.0, 105.0)
SUPPLIES = (3.0, 3.6)
LOADS = (0.0, 0.02)

# beyond the trim range and any offset: an op that lands here found the unstarted state
REGULATING_UV = 100e3

NUMBER = r"([-+0-9.eE]+)"
CODE_LINE = re.compile(rf"^code {NUMBER} {NUMBER} {NUMBER}$")
CHOSEN_LINE = re.compile(rf"^chosen {NUMBER}$")
POINT_LINE = re.compile(rf"^point {NUMBER} {NUMBER} {NUMBER} {NUMBER} {NUMBER}$")
LINES = {"code": CODE_LINE, "chosen": CHOSEN_LINE, "point": POINT_LINE}


class TrimError(Exception):
    pass


def number(text):
    try:
        return float(text)
    except ValueError:
        raise TrimError(f"'{text}' is not a number") from None


def whole(value, what):
    if abs(value - round(value)) > 1e-6:
        raise TrimError(f"{what} {value} is not a whole code")
    return int(round(value))


def parse(text):
    """Codes tried (code -> VOUT - 1.2 V and 3 VREF - 1.2 V, uV), the chosen code, and the points."""
    codes, chosen, points = {}, None, {}
    for raw in text.splitlines():
        line = raw.strip()
        head = line.split(" ", 1)[0]
        if head not in LINES:
            continue
        match = LINES[head].match(line)
        if not match:
            raise TrimError(f"unreadable line '{line}'")
        values = [number(group) for group in match.groups()]
        if head == "code":
            if abs(values[1]) > REGULATING_UV:
                raise TrimError(f"'{line}' is no regulating operating point")
            codes[whole(values[0], "tried")] = (values[1], values[2])
        elif head == "chosen":
            chosen = whole(values[0], "chosen")
        else:
            temp, supply, load, vout, target = values
            points[(temp, supply, load)] = vout - target
    if chosen is None:
        raise TrimError("no chosen code")
    expected = {(t, s, i) for t in TEMPERATURES for s in SUPPLIES for i in LOADS}
    missing = expected - set(points)
    if missing or len(points) != len(expected):
        raise TrimError(f"points missing or extra: {sorted(missing) or sorted(set(points) - expected)}")
    return codes, chosen, points


def check_choice(codes, chosen):
    """The chosen code has the smallest error of those tried, and the next code on the far side
    of the target was tried too, so that with VOUT rising in the code no other code is nearer."""
    if chosen not in codes:
        raise TrimError(f"chosen code {chosen} was never tried")
    errors = {code: vout - target for code, (vout, target) in codes.items()}
    nearest = min(errors, key=lambda code: abs(errors[code]))
    if abs(errors[chosen]) > abs(errors[nearest]):
        raise TrimError(f"code {nearest} is nearer the target than the chosen {chosen}")
    beyond = chosen + (1 if errors[chosen] < 0 else -1)
    if beyond in CODES and beyond not in errors:
        raise TrimError(f"code {beyond}, beyond the target from {chosen}, was never tried")
    if beyond in errors and (errors[beyond] < 0) == (errors[chosen] < 0):
        raise TrimError(f"codes {chosen} and {beyond} lie on one side of the target")


def trimmed_errors(points):
    errors = [error / 1000 for error in points.values()]
    return max(errors), min(errors)


def linearity(codes):
    """Smallest and largest step in nominal steps, and the ends in % of the code-0 output."""
    missing = [code for code in CODES if code not in codes]
    if missing:
        raise TrimError(f"codes {missing} missing from the sweep")
    vout = {code: 1.2 + codes[code][0] * 1e-6 for code in CODES}
    steps = [(vout[code + 1] - vout[code]) * 1e6 / STEP_NOMINAL_UV for code in CODES[:-1]]
    return {
        "trim_step_min": min(steps),
        "trim_step_max": max(steps),
        "trim_range_low_pct": 100 * (vout[-16] / vout[0] - 1),
        "trim_range_high_pct": 100 * (vout[15] / vout[0] - 1),
    }


def figures(text, sweep_all):
    codes, chosen, points = parse(text)
    check_choice(codes, chosen)
    high, low = trimmed_errors(points)
    result = {"trim_code": chosen, "trimmed_err_max_mv": high, "trimmed_err_min_mv": low}
    if sweep_all:
        result.update(linearity(codes))
    return result


def simulate(folder, header, netlist, sweep_all):
    body = DECK.read_text().splitlines()
    lines = [body[0], f".include {header}", f".include {netlist}"] + body[1:]
    if sweep_all:
        lines.insert(lines.index(".control") + 1, "set sweep_all")
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    # ngspice's notes go to stderr, which would break into the result lines on one stream
    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as notes:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=notes)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise TrimError(f"ngspice failed in {folder} (exit {result.returncode})")
    for line in (text + (folder / "run.err").read_text(errors="replace")).splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "aborted" in lowered or "timestep too small" in lowered:
            raise TrimError(f"ngspice in {folder}: {line.strip()}")
    return text


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)

    # the nominal run sweeps every code for the steps; a mismatch sample only searches, since
    # one step unit's mismatch (0.4 % of a step) cannot move a step figure visibly
    sweep_all = not os.environ.get("SIGNOFF_SEED")
    try:
        text = simulate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], sweep_all)
        result = figures(text, sweep_all)
    except (TrimError, KeyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
