"""The model's equations and its reading of block runs, on typed-in values."""
import cmath
import math
import os
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import weldo  # noqa: E402


# supply gain: gds = 2 mS, gm = 100 mS, beta*A = 100, gs = 120 mS, no capacitor
def test_supply_gain_known_answer():
    loop = weldo.loop_gain(0.1, 1 / 3, 300, 0.12, 0)
    assert loop == pytest.approx(0.1 * 100 / 0.12, rel=1e-9)
    gain = weldo.supply_gain(2e-3, 0.1, 0, 1 / 3, 300, 0.12, 0)
    assert gain == pytest.approx(2e-3 / 0.12 / (1 + loop), rel=1e-9)
    assert weldo.rejection_db(gain) == pytest.approx(74.084, abs=1e-3)


def test_supply_gain_sign_of_gate_coupling():
    adding = weldo.supply_gain(2e-3, 0.1, 0.01, 1 / 3, 300, 0.12, 0)
    cancelling = weldo.supply_gain(2e-3, 0.1, -0.01, 1 / 3, 300, 0.12, 0)
    assert abs(adding) == pytest.approx(3 * abs(cancelling), rel=1e-9)
    assert weldo.rejection_db(adding) == pytest.approx(70.56, abs=0.01)


def test_output_admittance_is_the_capacitor_in_band():
    y = weldo.output_admittance(100e3)
    assert abs(y) == pytest.approx(2 * math.pi * 100e3 * 1e-6, rel=1e-3)
    assert cmath.phase(y) == pytest.approx(math.pi / 2, abs=0.01)


@pytest.mark.parametrize("model, transistor, expected", [
    ([60.0, 70.0], [61.0, 75.0], 5.0),
    ([70.0, 60.0], [75.0, 61.0], 5.0),
    ([60.0, 70.0], [57.0, 70.5], 3.0),
    ([70.0, 60.0], [70.5, 57.0], 3.0),
])
def test_psr_error_takes_the_larger_absolute_difference(model, transistor, expected):
    assert weldo.psr_error_db(model, transistor) == pytest.approx(expected)


def test_psr_error_needs_matching_points():
    with pytest.raises(weldo.ModelError):
        weldo.psr_error_db([60.0], [60.0, 61.0])
    with pytest.raises(weldo.ModelError):
        weldo.psr_error_db([], [])


def test_integrated_noise_of_a_flat_density():
    frequencies = [10.0, 1e3, 1e5 + 10]
    assert weldo.integrated_noise(frequencies, [10e-9] * 3) == pytest.approx(10e-9 * math.sqrt(1e5), rel=1e-9)
    with pytest.raises(weldo.ModelError):
        weldo.integrated_noise([10.0, 5.0], [1e-9, 1e-9])


def test_closed_loop_noise_follows_the_loop():
    shaped = weldo.closed_loop_noise([1.0, 1.0], [1000.0, 1.0])
    assert shaped[0] == pytest.approx(1000 / 1001)
    assert shaped[1] == pytest.approx(0.5)


def test_matching_sigmas():
    assert weldo.offset_sigma(0) == pytest.approx(math.sqrt(2) * 2.2e-9 / math.sqrt(128e-12), rel=1e-9)
    assert weldo.offset_sigma(1) > weldo.offset_sigma(0.5) > weldo.offset_sigma(0)
    assert weldo.ratio_sigma() == pytest.approx(2.5e-4, rel=1e-3)


def test_load_regulation():
    assert weldo.load_regulation(1e-3, 20e-3, 0.1, 0.1) == pytest.approx(1.9e-3, rel=1e-9)
    # Zout falling as 1/I integrates to a logarithm
    assert weldo.load_regulation(1e-3, 20e-3, 0.2, 0.01) == pytest.approx(0.2e-3 * math.log(20), rel=1e-9)
    with pytest.raises(weldo.ModelError):
        weldo.load_regulation(20e-3, 1e-3, 0.1, 0.1)


def test_output_error_bounds():
    high, low = weldo.output_error(0.4, 0.401, 1 / 3, 0, 0, 1e-3, 2e-3)
    assert high == pytest.approx(3e-3 + 3e-3)
    assert low == pytest.approx(3e-3 - 3e-3)
    high, low = weldo.output_error(0.4, 0.4, 1 / 3, 1e-3, 0, 0, 0)
    assert (high, low) == pytest.approx((9e-3, -9e-3))


def test_read_figures():
    text = "noise\nvout_op = 1.2\nvg_op = 2.3e+00\n"
    assert weldo.read_figures(text, ["vout_op", "vg_op"]) == {"vout_op": 1.2, "vg_op": 2.3}
    with pytest.raises(weldo.ModelError, match="no value for vg_op"):
        weldo.read_figures("vout_op = 1.2\n", ["vout_op", "vg_op"])
    with pytest.raises(weldo.ModelError, match="holds no number"):
        weldo.read_figures("vout_op = 1.2\nvg_op = nan-ish\n", ["vout_op", "vg_op"])


def test_read_table(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" frequency a_re a_im\n 1e1 3 -4\n 1e2 2 0\n")
    scale, columns = weldo.read_table(good, ["a_re", "a_im"])
    assert scale == "frequency"
    assert columns["frequency"] == [10.0, 100.0]
    assert weldo.complex_column(columns, "a") == [3 - 4j, 2 + 0j]

    with pytest.raises(weldo.ModelError, match="cannot read"):
        weldo.read_table(tmp_path / "absent.dat", ["a_re"])
    with pytest.raises(weldo.ModelError, match="no column b_re"):
        weldo.read_table(good, ["a_re", "b_re"])
    ragged = tmp_path / "ragged.dat"
    ragged.write_text(" frequency a_re a_im\n 1e1 3 -4\n 1e2 2\n")
    with pytest.raises(weldo.ModelError, match="line 3"):
        weldo.read_table(ragged, ["a_re", "a_im"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" frequency a_re a_im\n 1e1 3 -4\n 1e2 x 0\n")
    with pytest.raises(weldo.ModelError, match="holds no number"):
        weldo.read_table(garbled, ["a_re", "a_im"])


def test_point_needs_the_frequency():
    assert weldo.point([1e4, 1e5], ["a", "b"], 1e5) == "b"
    with pytest.raises(weldo.ModelError):
        weldo.point([1e4, 2e5], ["a", "b"], 1e5)


def test_failed_simulation_stops_the_bench(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "netlist.spice"
    header.write_text("* empty\n")
    netlist.write_text("* empty\n")
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nx1 a b no_such_cell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(weldo.ModelError):
        bench.simulate(tmp_path / "run", deck, {}, header, netlist)


def test_bench_needs_its_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(weldo.ModelError, match="must be set"):
        bench.main()


# Zout 20 mohm at 1 mA and 5 mohm at 20 mA: a power law of exponent log(1/4)/log(20)
def test_load_regulation_limits():
    exponent = math.log(0.25) / math.log(20)
    whole = weldo.load_regulation(1e-3, 20e-3, 0.02, 0.005)
    assert weldo.load_regulation(1e-3, 20e-3, 0.02, 0.005, start=1e-3, stop=20e-3) == whole
    lighter = weldo.load_regulation(1e-3, 20e-3, 0.02, 0.005, start=0, stop=10e-3)
    assert lighter == pytest.approx(0.02 * 1e-3 ** -exponent * 10e-3 ** (exponent + 1) / (exponent + 1), rel=1e-9)
    heavier = weldo.load_regulation(1e-3, 20e-3, 0.02, 0.005, start=10e-3, stop=20e-3)
    assert lighter + heavier == pytest.approx(
        weldo.load_regulation(1e-3, 20e-3, 0.02, 0.005, start=0, stop=20e-3), rel=1e-9)
    with pytest.raises(weldo.ModelError):
        weldo.load_regulation(1e-3, 20e-3, 0.02, 0.0001, start=0, stop=10e-3)


def test_trimmed_error_known_answer():
    high, low = weldo.trimmed_error(2.4e-3, [-0.5e-3, 2e-3], 0.1e-3, 1.5e-3, 1e-3)
    assert high == pytest.approx(1.2e-3 + 2e-3 + 0.1e-3 + 1.5e-3)
    assert low == pytest.approx(-1.2e-3 - 0.5e-3 - 0.1e-3 - 1e-3)
    high, low = weldo.trimmed_error(2.4e-3, [0.3e-3, 0.4e-3], 0, 0, 0)
    assert low == pytest.approx(-1.2e-3)
