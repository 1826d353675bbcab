import re
import shutil
import subprocess

import pytest

from conftest import ROOT, apply_patch, run

FIGURES = {
    "ret_accuracy": ["err_max_mv", "err_min_mv"],
    "ret_load_step": ["undershoot_mv", "overshoot_mv"],
    "ret_loop_gain": ["pm_deg"],
    "ret_startup": ["vret_peak_v", "iq_ua"],
    "ret_function": ["vret_dev_mv"],
}


@pytest.fixture
def ret_copy(tmp_path):
    """A copy of the tracked sources; weldo_ret is simulated from its netlists, so nothing is built."""
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, check=True,
                           capture_output=True, text=True).stdout.split()
    copy = tmp_path / "weldo"
    for name in files:
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    return copy


def bench_output(copy, bench):
    result = run(["signoff", "sim", "signoff/weldo_ret.toml", bench, "--corner", "tt",
                  "--samples", "0", "--out", str(copy / "build" / "sim")], copy)
    return result.stdout + result.stderr


def test_clean_copy_prints_the_step_figures(ret_copy):
    output = bench_output(ret_copy, "ret_load_step")
    for figure in FIGURES["ret_load_step"]:
        assert re.search(rf"{figure}=\d", output), output


@pytest.mark.parametrize("bench", sorted(FIGURES))
def test_dead_regulator_gives_no_figure(ret_copy, bench):
    apply_patch(ret_copy, "tests/cases/ret_pass_held_off.patch")
    output = bench_output(ret_copy, bench)
    # the loop gain of a dead regulator never crosses 0 dB, so its crossover measure voids the run
    assert "vret_start_v=" in output or (bench == "ret_loop_gain" and "found nothing" in output), output
    for figure in FIGURES[bench]:
        assert f"{figure}=" not in output, output
