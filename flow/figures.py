import math
import re
import sys
from pathlib import Path


class ReportError(Exception):
    pass


# detailed router's marker list: a type line, then sources and a box
DRC_LINES = (
    re.compile(r"violation type:\s*\S.*"),
    re.compile(r"srcs:.*"),
    re.compile(r"bbox\s*=\s*\(.*\)\s*-\s*\(.*\)\s*on Layer\s+\S+"),
)


def route_violations(text):
    count = 0
    boxes = 0
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if DRC_LINES[0].fullmatch(line):
            count += 1
        elif DRC_LINES[2].fullmatch(line):
            boxes += 1
        elif not DRC_LINES[1].fullmatch(line):
            raise ReportError(f"unexpected line {number} in the DRC report: {line!r}")
    if boxes != count:
        raise ReportError(f"the DRC report lists {count} violations but {boxes} boxes")
    return count


def corner_slacks(text):
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(setup_slack_ns|hold_slack_ns)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        name, value = match.groups()
        if name in values:
            raise ReportError(f"{name} is given twice")
        try:
            number = float(value)
        except ValueError:
            raise ReportError(f"{name} is not a number: {value!r}") from None
        # an unconstrained design reports an infinite slack
        if not math.isfinite(number) or abs(number) > 1e6:
            raise ReportError(f"{name} = {value} means that no path was timed")
        values[name] = number
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if name not in values:
            raise ReportError(f"{name} is missing from the timing report")
    return values["setup_slack_ns"], values["hold_slack_ns"]


def worst(reports):
    if not reports:
        raise ReportError("no corner was timed")
    slacks = [corner_slacks(text) for text in reports]
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def main(arguments):
    if len(arguments) < 2:
        print("usage: figures.py DRC_REPORT CORNER_REPORT...", file=sys.stderr)
        return 2
    try:
        violations = route_violations(read(arguments[0]))
        setup, hold = worst([read(path) for path in arguments[1:]])
    except ReportError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
