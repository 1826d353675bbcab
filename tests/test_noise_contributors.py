"""The noise bench's list of largest sources, on made-up ngspice plots."""
import importlib.util
import math
import os
import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "benches" / "noise_contributors.py"
spec = importlib.util.spec_from_file_location("noise_contributors", SCRIPT)
noise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise)

# a: 3 and 4 uV (5 uV) under a wrong unsuffixed total, b: 6 uV, rref: 1 uV
LINES = [
    "inoise_total = 1.0e-01",
    "onoise_total_n.xdut.xcore.xa.nsg13_hv_nmos = 1.0e-02",
    "onoise_total_n.xdut.xcore.xa.nsg13_hv_nmos_flicker = 0.0e+00",
    "onoise_total_n.xdut.xcore.xa.nsg13_hv_nmos_flicker = 3.0e-06",
    "onoise_total_n.xdut.xcore.xa.nsg13_hv_nmos_idid = 4.0e-06",
    "onoise_total_n.xdut.xcore.xb.nr1 = 6.0e-06",
    "onoise_total_n.xdut.xcore.xb.nr1_body thermal noise = 6.0e-06",
    "onoise_total_rref = 1.0e-06",
    "onoise_total_rref_thermal = 1.0e-06",
]
TOTAL = f"onoise_total = {math.sqrt(9 + 16 + 36 + 1) * 1e-6:.6e}"


@pytest.mark.parametrize("order", [1, -1])
def test_known_sources_in_both_orders(order):
    total, sources = noise.read_plot("\n".join([TOTAL] + LINES[::order]))
    ranked = noise.contributors(total, sources)
    assert [device for device, _ in ranked] == ["xcore.xb", "xcore.xa", "rref"]
    assert [value for _, value in ranked] == pytest.approx([6e-6, 5e-6, 1e-6], rel=1e-6)


def test_total_that_disagrees_fails():
    total, sources = noise.read_plot("\n".join(["onoise_total = 1.6e-05"] + LINES))
    with pytest.raises(ValueError):
        noise.contributors(total, sources)


def test_garbled_line_fails():
    with pytest.raises(ValueError):
        noise.read_plot("\n".join([TOTAL] + LINES + ["onoise_total_n.xdut.xc.nsg13_hv_nmos 2e-6"]))


def test_plot_without_total_fails():
    with pytest.raises(ValueError):
        noise.read_plot("\n".join(LINES))


def test_missing_file_fails(tmp_path):
    (tmp_path / "noise_1ma.txt").write_text("\n".join([TOTAL] + LINES))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode != 0
    assert "1. xcore.xb: 6.00 uV rms" in result.stdout
