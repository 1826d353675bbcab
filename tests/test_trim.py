"""The trim bench's reading of ngspice's lines, on typed-in logs."""
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402

TEMPERATURES = ("-40", "27", "105")
SUPPLIES = ("3", "3.6")
LOADS = ("0", "0.02")


def point_lines(errors):
    """One line a point, VOUT - 1.2 V in uV from the given errors and 3 VREF 60 uV low."""
    lines, errors = [], iter(errors)
    for temp in TEMPERATURES:
        for supply in SUPPLIES:
            for load in LOADS:
                lines.append(f"point {temp} {supply} {load} {next(errors) - 60} -60")
    return lines


SEARCH = ["Note: a line ngspice prints", "code 0 -1900 -60", "code 1 460 -60", "chosen 1"]
ERRORS = [-1200, 2500, -300, 800, 400, -2600, 5100, 0, 100, 700, -50, 3300]


def test_known_answer():
    result = trim.figures("\n".join(SEARCH + point_lines(ERRORS)), sweep_all=False)
    assert result == {"trim_code": 1, "trimmed_err_max_mv": pytest.approx(5.1),
                      "trimmed_err_min_mv": pytest.approx(-2.6)}


def test_worst_in_both_orders():
    forward = trim.figures("\n".join(SEARCH + point_lines(ERRORS)), sweep_all=False)
    backward = trim.figures("\n".join(SEARCH + point_lines(ERRORS)[::-1]), sweep_all=False)
    assert forward == backward
    mirrored = trim.figures("\n".join(SEARCH + point_lines([-e for e in ERRORS])), sweep_all=False)
    assert mirrored["trimmed_err_max_mv"] == pytest.approx(2.6)
    assert mirrored["trimmed_err_min_mv"] == pytest.approx(-5.1)


def test_linearity_known_answer():
    # 2.4 mV steps, but 1.2 mV from 4 to 5 and 3.6 mV from -8 to -7: code 0 sits 400 uV low
    vout, codes = -40000.0, []
    for code in range(-16, 16):
        codes.append(f"code {code} {vout} 0")
        vout += 1200 if code == 4 else 3600 if code == -8 else 2400
    result = trim.figures("\n".join(codes + ["chosen 0"] + point_lines(ERRORS)), sweep_all=True)
    assert result["trim_code"] == 0
    assert result["trim_step_min"] == pytest.approx(0.5)
    assert result["trim_step_max"] == pytest.approx(1.5)
    assert result["trim_range_low_pct"] == pytest.approx(100 * (1.16 / 1.1996 - 1))
    assert result["trim_range_high_pct"] == pytest.approx(100 * (1.2344 / 1.1996 - 1))


@pytest.mark.parametrize("broken", [
    SEARCH[:-1] + point_lines(ERRORS),
    SEARCH + point_lines(ERRORS)[:-1],
    SEARCH + point_lines(ERRORS) + ["point 27 3 0 oops -60"],
    SEARCH + point_lines(ERRORS) + ["chosen 1.5"],
    ["code 0 -1900 -60", "code 1 460 -60", "chosen 0"] + point_lines(ERRORS),
    ["code 1 460 -60", "chosen 1"] + point_lines(ERRORS),
    ["code 0 -1900 -60", "code 1 -460 -60", "chosen 1"] + point_lines(ERRORS),
    ["code 0 -1019250 -60", "code 1 460 -60", "chosen 1"] + point_lines(ERRORS),
    [],
])
def test_missing_or_garbled(broken):
    with pytest.raises(trim.TrimError):
        trim.figures("\n".join(broken), sweep_all=False)


def test_sweep_needs_every_code():
    with pytest.raises(trim.TrimError):
        trim.figures("\n".join(SEARCH + point_lines(ERRORS)), sweep_all=True)
