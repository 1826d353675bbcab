import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
from merge_parallel import merge  # noqa: E402


def devices(lines):
    return [line for line in lines if line.startswith("XM")]


def test_fingers_in_either_order_become_one_device():
    lines = [".subckt p A G B S",
             "X0 A G B S sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=20u l=0.6u",
             "X1 B G A S sg13_hv_nmos ad=3p pd=4u as=1p ps=2u w=20u l=0.6u",
             "C0 A B 1f",
             ".ends p"]
    merged, fingers, count = merge(lines)
    assert (fingers, count) == (2, 1)
    assert devices(merged) == ["XM0 A G B S sg13_hv_nmos ad=1p as=3p l=0.6u pd=2u ps=4u w=20u m=2"]
    assert "C0 A B 1f" in merged and merged[0] == ".subckt p A G B S" and merged[-1] == ".ends p"


@pytest.mark.parametrize("other", ["X1 A H B S sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=20u l=0.6u",
                                   "X1 A G B S sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=20u l=0.5u",
                                   "X1 A G B S sg13_hv_nmos ad=1p pd=2u as=1p ps=4u w=20u l=0.6u",
                                   "X1 A G C S sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=20u l=0.6u"])
def test_devices_that_differ_stay_apart(other):
    lines = ["X0 A G B S sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=20u l=0.6u", other]
    merged, fingers, count = merge(lines)
    assert (fingers, count) == (2, 2)


def test_a_multiplied_device_is_refused():
    with pytest.raises(ValueError):
        merge(["X0 A G B S sg13_hv_nmos w=20u l=0.6u m=2"])
