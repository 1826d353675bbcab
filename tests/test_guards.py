import re

import pytest

from conftest import apply_patch, run


def bench_figures(copy, bench):
    result = run(["signoff", "sim", "signoff/weldo.toml", bench, "--corner", "tt",
                  "--samples", "0"], copy)
    return result.stdout + result.stderr


def test_psr_clean_copy_prints_figures(project_copy):
    output = bench_figures(project_copy, "psr")
    assert re.search(r"psr_1ma_db=\d", output), output
    assert re.search(r"psr_20ma_db=\d", output), output


@pytest.mark.parametrize("bench, figure", [("psr", "psr_1ma_db"), ("psr", "psr_20ma_db"),
                                           ("quiescent", "iq_ua")])
def test_dead_regulator_gives_no_figure(project_copy, bench, figure):
    apply_patch(project_copy, "tests/cases/pass_held_off.patch")
    output = bench_figures(project_copy, bench)
    assert "vout_start_v=" in output, output
    assert f"{figure}=" not in output, output
