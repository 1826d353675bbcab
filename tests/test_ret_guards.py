import re

import pytest

from conftest import apply_patch, run, tracked_copy

FIGURES = {
    "ret_accuracy": ["err_max_mv", "err_min_mv"],
    "ret_load_step": ["undershoot_mv", "overshoot_mv"],
    "ret_loop_gain": ["pm_deg"],
    "ret_startup": ["vret_peak_v", "iq_ua"],
    "ret_function": ["vret_dev_mv"],
}


@pytest.fixture
def ret_copy(tmp_path):
    """weldo_ret is simulated from its netlists, so its copy needs nothing built."""
    return tracked_copy(tmp_path)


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
