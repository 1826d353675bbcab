"""The benches' own measurements, run on a stand-in regulator with known answers."""
import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT

FIGURE = re.compile(r"^([a-z_0-9]+) += +(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)$", re.M)


def run_standin(tmp_path, bench, standin, instance, params, edit=None, timeout=120, netlist="weldo.spice"):
    """Runs a bench's deck with a stand-in in place of the circuit, with the instance's parameters."""
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    deck = deck.replace(".include benches/board.spice\n", (ROOT / "benches" / "board.spice").read_text())
    deck = deck.replace(".include benches/fixture.spice",
                        f".include {ROOT / 'benches' / 'fixture.spice'}")
    deck = deck.replace(f".include netlist/{netlist}",
                        f".include {ROOT / 'tests' / 'cases' / standin}")
    deck = deck.replace(f" {instance}\n", f" {instance} {params}\n")
    if edit:
        deck = edit(deck)
    title, body = deck.split("\n", 1)
    path = tmp_path / f"{bench}.sp"
    path.write_text(f"{title}\n.param vdd=3.3 vddd=1.2\n{body}")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=timeout)
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def run_bench(tmp_path, bench, line=0.0, rout=0.5, iq=95e-6, iref=100e-9):
    return run_standin(tmp_path, bench, "standin.spice", "weldo",
                       f"line={line} rout={rout} iq={iq} iref={iref}")


@pytest.mark.parametrize("rout", [0.5, -0.5])
def test_load_regulation_is_a_magnitude(tmp_path, rout):
    figures = run_bench(tmp_path, "load_regulation", rout=rout)
    assert figures["delta_mv"] == pytest.approx(10.0, abs=0.05)


def test_load_regulation_large_drop_voids_the_figure(tmp_path):
    figures = run_bench(tmp_path, "load_regulation", rout=2.0)
    assert "vout_start_v" in figures
    assert "delta_mv" not in figures


def test_load_regulation_without_bias_gives_nothing(tmp_path):
    figures = run_bench(tmp_path, "load_regulation", iref=0)
    assert "delta_mv" not in figures


@pytest.mark.parametrize("line, worst_high, worst_low", [(0.01, 3.0, -8.0), (-0.01, 3.0, -8.0)])
def test_accuracy_picks_the_extremes_in_both_orders(tmp_path, line, worst_high, worst_low):
    # errors: line*(vin-3.3) - 0.25*iload, so +-3 mV from the supply and -5 mV at 20 mA
    figures = run_bench(tmp_path, "accuracy", line=line, rout=0.25)
    assert figures["err_max_mv"] == pytest.approx(worst_high, abs=0.05)
    assert figures["err_min_mv"] == pytest.approx(worst_low, abs=0.05)


def test_accuracy_out_of_window_gives_nothing(tmp_path):
    figures = run_bench(tmp_path, "accuracy", rout=2.0)
    assert "err_max_mv" not in figures and "err_min_mv" not in figures


@pytest.mark.parametrize("line, psr", [(0.01, 40.0), (0.1, 20.0)])
def test_psr_known_coupling(tmp_path, line, psr):
    figures = run_bench(tmp_path, "psr", line=line, rout=1e-6)
    assert figures["psr_1ma_db"] == pytest.approx(psr, abs=0.05)
    assert figures["psr_20ma_db"] == pytest.approx(psr, abs=0.05)
    assert figures["psr_1khz_db"] == pytest.approx(psr, abs=0.05)
    assert figures["psr_1mhz_db"] == pytest.approx(psr, abs=0.05)


@pytest.mark.parametrize("bias_line", [0.01, -0.02])
def test_psr_bias_line_sensitivity(tmp_path, bias_line):
    # the stand-in's VREF sink moves by bias_line per volt of VIN
    figures = run_standin(tmp_path, "psr", "standin.spice", "weldo",
                          f"line=0.01 rout=1e-6 bias_line={bias_line}")
    assert figures["bias_line_pct_per_v"] == pytest.approx(bias_line * 100, abs=1e-3)


def run_psr_sweep(tmp_path, iload="20m", cout="1u", **params):
    values = {"line": 0.01, "rout": 1e-6, "f0": 1e12, "q": 1, "alpha": 1, "iref": 100e-9}
    values.update(params)

    def edit(deck):
        return deck.replace(".param iload=20m cout=1u", f".param iload={iload} cout={cout}")

    return run_standin(tmp_path, "psr_sweep", "standin_psr.spice", "weldo",
                       " ".join(f"{name}={value}" for name, value in values.items()), edit=edit)


@pytest.mark.parametrize("cout", [0.47e-6, 1e-6])
def test_psr_sweep_follows_the_output_capacitor(tmp_path, cout):
    # 1 ohm inside against the part (10 mohm, 0.5 nH): a low-pass from the 40 dB coupling, lowest at 10 Hz
    figures = run_psr_sweep(tmp_path, cout=cout, rout=1.0)
    for label, frequency in [("10hz", 10.0), ("100khz", 1e5), ("1mhz", 1e6), ("10mhz", 1e7)]:
        w = 2 * math.pi * frequency
        part = 1 / (1j * w * cout) + 0.01 + 1j * w * 0.5e-9
        psr = -20 * math.log10(0.01 * abs(part / (1.0 + part)))
        assert figures[f"psr_{label}_db"] == pytest.approx(psr, abs=0.05)
    assert len([name for name in figures if re.fullmatch(r"psr_[0-9]+[km]?hz_db", name)]) == 19
    assert figures["psr_lowest_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["psr_lowest_hz"] == pytest.approx(10.0, rel=1e-6)


@pytest.mark.parametrize("f0, q", [(3e6, 5), (200e3, 2)])
def test_psr_sweep_finds_the_lowest_point(tmp_path, f0, q):
    # the ring peaks q/sqrt(1 - 1/(4 q^2)) high at f0*sqrt(1 - 1/(2 q^2)), on a grid of 100 points a decade
    figures = run_psr_sweep(tmp_path, f0=f0, q=q)
    peak = q / math.sqrt(1 - 1 / (4 * q * q))
    assert figures["psr_lowest_db"] == pytest.approx(40 - 20 * math.log10(peak), abs=0.02)
    assert figures["psr_lowest_hz"] == pytest.approx(f0 * math.sqrt(1 - 1 / (2 * q * q)), rel=0.012)


@pytest.mark.parametrize("alpha", [0.5, 2.0])
def test_psr_sweep_alpha_from_1_mhz(tmp_path, alpha):
    # VG's pole at 2 MHz leaves alpha/sqrt(1.25) at 1 MHz, the largest from 1 to 10 MHz
    figures = run_psr_sweep(tmp_path, alpha=alpha)
    assert figures["alpha_vg_max"] == pytest.approx(alpha / math.sqrt(1.25), rel=1e-3)


def test_psr_sweep_writes_the_curve(tmp_path):
    figures = run_psr_sweep(tmp_path, f0=3e6, q=5, alpha=2.0)
    lines = (tmp_path / "psr_curve.dat").read_text().splitlines()
    assert lines[0].split() == ["frequency", "psr_db", "alpha_vg"]
    data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    assert len(data) == 601
    assert data[0, 0] == pytest.approx(10.0) and data[-1, 0] == pytest.approx(1e7)
    assert data[:, 1].min() == pytest.approx(figures["psr_lowest_db"], abs=1e-4)
    assert data[data[:, 1].argmin(), 0] == pytest.approx(figures["psr_lowest_hz"], rel=1e-6)


def test_psr_sweep_without_bias_gives_nothing(tmp_path):
    figures = run_psr_sweep(tmp_path, iref=0)
    assert "vout_start_v" in figures
    assert not [name for name in figures if name.startswith(("psr_", "alpha_"))]
    assert not (tmp_path / "psr_curve.dat").exists()


def test_psr_sweep_without_vg_gives_no_alpha(tmp_path):
    # the plain stand-in has no VG node
    figures = run_bench(tmp_path, "psr_sweep", line=0.01, rout=1e-6)
    assert "alpha_vg_max" not in figures


@pytest.mark.parametrize("rout, undershoot", [(0.5, 9.95), (1.0, 19.9)])
def test_undershoot(tmp_path, rout, undershoot):
    figures = run_bench(tmp_path, "load_step", rout=rout)
    assert figures["undershoot_mv"] == pytest.approx(undershoot, abs=0.1)


def test_undershoot_without_bias_gives_nothing(tmp_path):
    figures = run_bench(tmp_path, "load_step", iref=0)
    assert "vout_start_v" in figures and "undershoot_mv" not in figures


def test_quiescent_current(tmp_path):
    figures = run_bench(tmp_path, "quiescent", iq=47e-6)
    assert figures["iq_ua"] == pytest.approx(47.0, abs=0.2)


def test_startup_figures(tmp_path):
    # the stand-in's VREF sink follows the 0 to 3.3 V ramp in 10 us up to 2.8 V, so it reaches 90 % at 7.64 us
    figures = run_bench(tmp_path, "startup", rout=1e-3)
    assert figures["vout_peak_v"] == pytest.approx(1.2, abs=1e-3)
    assert figures["settle_error_mv"] == pytest.approx(0.0, abs=0.1)
    assert figures["bias_settle_us"] == pytest.approx(7.64, abs=0.05)


def run_pass_ratio(tmp_path, k, error):
    return run_standin(tmp_path, "pass_ratio", "standin_pass.spice", "weldo_pass",
                       f"k={k} error={error}", netlist="weldo_pass.spice")


@pytest.mark.parametrize("error, expected", [(0.05, -4.762), (-0.05, 5.263)])
def test_pass_ratio_error(tmp_path, error, expected):
    # 40 mA at VG = 0.5 V + sqrt(0.4) with k = 0.1 A/V2; the sense carries (1 + error)/150 of it
    figures = run_pass_ratio(tmp_path, 0.1, error)
    assert figures["vg_40ma_v"] == pytest.approx(0.5 + math.sqrt(0.4), abs=2e-3)
    assert figures["ratio_error_pct"] == pytest.approx(expected, abs=0.01)


def test_pass_ratio_dead_device_gives_nothing(tmp_path):
    # 0.1 mA/V2 never reaches 40 mA below 2.7 V
    figures = run_pass_ratio(tmp_path, 1e-4, 0.0)
    assert "ipass_max_ma" in figures and "ratio_error_pct" not in figures


def test_startup_time(tmp_path):
    # VOUT = 1.2 V + 0.4*(VIN - 3.3 V) passes 1.17 V as the 10 us ramp passes 3.225 V
    figures = run_bench(tmp_path, "startup", line=0.4, rout=1e-3)
    assert figures["startup_time_us"] == pytest.approx(9.773, abs=0.01)


def test_short_circuit_current(tmp_path):
    # 24 ohm inside: 1.176 V before the short, 1.2 V / 24.01 ohm in it
    figures = run_bench(tmp_path, "short_circuit", rout=24.0)
    assert figures["ishort_ma"] == pytest.approx(49.98, abs=0.05)
    assert figures["ripple_pct"] == pytest.approx(0.0, abs=0.01)


def run_short(tmp_path, bench, **params):
    values = {"ilim": 40e-3, "ifast": 44e-3, "surge": 0, "width": 0, "iref": 100e-9}
    values.update(params)
    return run_standin(tmp_path, bench, "standin_short.spice", "weldo",
                       " ".join(f"{name}={value}" for name, value in values.items()))


@pytest.mark.parametrize("ifast, ratio", [(44e-3, 1.1), (38e-3, 0.95)])
def test_fast_threshold_over_the_settled_limit(tmp_path, ifast, ratio):
    # FAST rises where the output current passes ifast as VG is swept, read against the settled 40 mA
    figures = run_short(tmp_path, "short_circuit", ifast=ifast)
    assert figures["ishort_ma"] == pytest.approx(40.0, abs=0.05)
    assert figures["fast_threshold_ratio"] == pytest.approx(ratio, abs=2e-3)


def test_fast_threshold_without_bias_gives_nothing(tmp_path):
    figures = run_short(tmp_path, "short_circuit", iref=0)
    assert "ishort_ma" not in figures and "fast_threshold_ratio" not in figures


@pytest.mark.parametrize("surge, width, peak, excess", [
    # a pulse on top of the 40 mA limit: its 50 ns average rises over 50 ns and falls over 50 ns
    # after it, so it stays above 60 mA for the width plus 50 ns times (1 - 2*20 mA/surge)
    (100e-3, 300e-9, 140.0, 0.330),
    (100e-3, 1e-6, 140.0, 1.030),
    (40e-3, 300e-9, 80.0, 0.300),
])
def test_hard_short_peak_and_excess(tmp_path, surge, width, peak, excess):
    figures = run_short(tmp_path, "hard_short", surge=surge, width=width, tclose=3.1e-6)
    assert figures["short_supply_peak_ma"] == pytest.approx(peak, abs=0.5)
    assert figures["short_excess_us"] == pytest.approx(excess, abs=0.004)


def test_hard_short_without_bias_gives_nothing(tmp_path):
    figures = run_short(tmp_path, "hard_short", surge=100e-3, width=300e-9, iref=0)
    assert "vout_start_v" in figures
    assert "short_supply_peak_ma" not in figures and "short_excess_us" not in figures


@pytest.mark.parametrize("line, rout, deviation", [(0.1, 0.001, 10.0), (-0.1, 0.001, 10.0), (0.05, 0.05, 5.9)])
def test_function_deviation_is_the_larger_magnitude(tmp_path, line, rout, deviation):
    # VIN carries 0.1 V of ripple and the load toggles 2 to 18 mA, so VOUT moves by line*0.1 V
    # and by rout*18 mA, which settles within each 480 ns pulse while rout*1 uF stays near 50 ns
    figures = run_bench(tmp_path, "function", line=line, rout=rout)
    assert figures["vout_dev_mv"] == pytest.approx(deviation, abs=0.1)


def test_function_without_bias_gives_nothing(tmp_path):
    figures = run_bench(tmp_path, "function", iref=0)
    assert "vout_start_v" in figures and "vout_dev_mv" not in figures


def run_loop_gain(tmp_path, a1=30, a2=10, p1=10e3, p2=1e6, iref=100e-9):
    return run_standin(tmp_path, "loop_gain", "standin_core.spice", "weldo_core",
                       f"a1={a1} a2={a2} p1={p1} p2={p2} iref={iref}")


def two_pole_margin(a0, p1, p2):
    frequency = np.logspace(3, 9, 200001)
    gain = a0 / np.abs((1 + 1j * frequency / p1) * (1 + 1j * frequency / p2))
    crossover = frequency[np.argmin(np.abs(gain - 1))]
    return crossover, 180 - np.degrees(np.arctan(crossover / p1) + np.arctan(crossover / p2))


@pytest.mark.parametrize("a2, p2", [(10, 1e6), (10, 300e3), (40, 1e6)])
def test_loop_gain_margin_of_two_poles(tmp_path, a2, p2):
    figures = run_loop_gain(tmp_path, a2=a2, p2=p2)
    crossover, margin = two_pole_margin(30 * a2 / 3, 10e3, p2)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["crossover_hz"] == pytest.approx(crossover, rel=0.01)
    assert figures["dc_loop_gain_db"] == pytest.approx(20 * np.log10(30 * a2 / 3), abs=0.1)
    assert figures["pole_n1_hz"] == pytest.approx(10e3, rel=0.02)
    assert figures["pole_n2_hz"] == pytest.approx(p2, rel=0.02)


def test_loop_gain_without_bias_gives_no_margin(tmp_path):
    figures = run_loop_gain(tmp_path, iref=0)
    assert "vout_start_v" in figures and "pm_deg" not in figures


def run_status(tmp_path, vout_target, rout=0.5, start=True):
    def edit(deck):
        deck = re.sub(r'sim_args=\["[^"]*"\]', 'sim_args=["weldo_seq_cosim.vvp"]', deck)
        if not start:
            deck = re.sub(r"^vstart start_src 0 .*$", "vstart start_src 0 0", deck, flags=re.M)
        return deck.replace(".param vout_target=1.2", f".param vout_target={vout_target}")

    shutil.copy(ROOT / "build" / "weldo_seq_cosim.vvp", tmp_path)
    return run_standin(tmp_path, "status", "standin_flags.spice", "weldo", f"rout={rout}",
                       edit=edit, timeout=300)


@pytest.mark.parametrize("vout_target, rout, word", [(1.20, 0.5, 127), (1.15, 0.5, 33), (1.25, 0.5, 33),
                                                     (1.20, 2.0, 111)])
def test_status_word_and_verdict(tmp_path, vout_target, rout, word):
    # at 2 ohm the 20 mA step sits 40 mV low, below VWLO, so only STATUS[4] drops
    figures = run_status(tmp_path, vout_target, rout)
    assert figures["status_word"] == word
    assert figures["done"] == 1
    assert figures["accepted"] == (word == 127)
    assert figures["rejected"] == (word != 127)


def test_status_without_a_start_gives_no_verdict(tmp_path):
    # the sequencer never runs, so DONE stays low; a missing sequencer image was tried
    # here first, but ngspice then hung now and then instead of holding the outputs low
    figures = run_status(tmp_path, 1.20, start=False)
    assert figures["done"] == 0
    assert "accepted" not in figures and "rejected" not in figures


def run_recovery(tmp_path, ilim=40e-3, ripple=2e-3, iref=100e-9):
    return run_standin(tmp_path, "recovery", "standin_recovery.spice", "weldo",
                       f"ilim={ilim} ripple={ripple} iref={iref}")


@pytest.mark.parametrize("ilim, ripple", [(40e-3, 2e-3), (30e-3, 2e-3), (40e-3, 0.5e-3)])
def test_recovery_ripple_and_ramp(tmp_path, ilim, ripple):
    # the supply carries ilim twice over, once into VOUT and once to VSS, and the sine rides on it
    figures = run_recovery(tmp_path, ilim=ilim, ripple=ripple)
    assert figures["recovery_current_ma"] == pytest.approx(2000 * ilim, rel=0.01)
    assert figures["recovery_ripple_pct"] == pytest.approx(100 * 2 * ripple / (2 * ilim), rel=0.03)


def test_recovery_gate_edge_and_closing_peak(tmp_path):
    # 100 kohm and 1 pF: 2.2 time constants from 10 to 90 %; VOUT only falls as the short closes
    figures = run_recovery(tmp_path)
    assert figures["short_gate_edge_ns"] == pytest.approx(219.7, rel=0.02)
    assert figures["vout_close_peak_v"] == pytest.approx(1.2, abs=2e-3)


def test_recovery_without_bias_gives_nothing(tmp_path):
    figures = run_recovery(tmp_path, iref=0)
    assert "vout_start_v" in figures and "recovery_ripple_pct" not in figures


# the 1 kohm in front of VREF is the only noisy part of the stand-in, and reaches VOUT times 3
@pytest.mark.parametrize("iref, expected", [(100e-9, True), (0, False)])
def test_noise_integrates_the_reference_resistor(tmp_path, iref, expected):
    figures = run_standin(tmp_path, "noise", "standin.spice", "weldo",
                          f"line=0 rout=1e-6 iref={iref}")
    if not expected:
        assert "noise_1ma_uv" not in figures and "noise_20ma_uv" not in figures
        return
    boltzmann, kelvin = 1.380649e-23, 300.15
    known = 3 * math.sqrt(4 * boltzmann * kelvin * 1e3 * (100e3 - 10)) * 1e6
    assert figures["noise_1ma_uv"] == pytest.approx(known, rel=0.01)
    assert figures["noise_20ma_uv"] == pytest.approx(known, rel=0.01)


def run_edge(tmp_path, cout="1u", istart="0.1m", **params):
    values = {"rout": 0.25, "kfast": 20, "early": 0, "offset": 0, "iref": 100e-9}
    values.update(params)

    def edit(deck):
        return deck.replace(".param cout=1u istart=0.1m", f".param cout={cout} istart={istart}")

    return run_standin(tmp_path, "edge_step", "standin_edge.spice", "weldo",
                       " ".join(f"{name}={value}" for name, value in values.items()), edit=edit)


@pytest.mark.parametrize("cout", ["0.47u", "1u"])
@pytest.mark.parametrize("istart, rout, undershoot", [("0", 0.25, 5.0), ("0.1m", 0.25, 4.975), ("0", 0.1, 2.0)])
def test_edge_undershoot_and_fast_peak(tmp_path, cout, istart, rout, undershoot):
    # VOUT settles rout*(20 mA - istart) lower within a few rout*COUT, and FAST follows its drop
    # below 3 VREF, which is rout*20 mA; the 1 V that FAST holds over the first 0.5 us is no part of the edge
    figures = run_edge(tmp_path, cout=cout, istart=istart, rout=rout, early=1)
    assert figures["vout_start_v"] == pytest.approx(1.2 - rout * float(istart.replace("m", "e-3")), abs=1e-3)
    assert figures["undershoot_mv"] == pytest.approx(undershoot, abs=0.005)
    assert figures["fast_peak_v"] == pytest.approx(20 * rout * 20e-3, abs=1e-4)


@pytest.mark.parametrize("params", [{"iref": 0}, {"offset": 0.04}, {"offset": -0.04}, {"drift": 1e3}])
def test_edge_without_bias_off_target_or_unsettled_gives_nothing(tmp_path, params):
    # a drift of 1 mV/us moves VOUT 0.99 mV over the 0.99 us before the edge that the guard reads
    figures = run_edge(tmp_path, **params)
    assert "vout_start_v" in figures
    assert "undershoot_mv" not in figures and "fast_peak_v" not in figures


def test_edge_without_fast_gives_no_peak(tmp_path):
    # the plain stand-in has no FAST node, so its measure fails and no peak may be printed
    figures = run_standin(tmp_path, "edge_step", "standin.spice", "weldo", "rout=0.25")
    assert figures["undershoot_mv"] == pytest.approx(4.975, abs=0.005)
    assert "fast_peak_v" not in figures
