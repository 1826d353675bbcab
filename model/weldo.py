"""Small-signal and error model of the weldo regulator.

Symbols follow the PSR analysis of "A High-Stability Voltage Regulator with
Transient Response Enhancement and Enhanced PSR" (Methods, PSR analysis):
path 1 is the pass device's drain conductance, path 2 the coupling from VIN
into the pass gate.
"""

import cmath
import math
import re

VREF = 0.40
COUT = 1e-6
ESR = 10e-3
ESL = 0.5e-9

# kit mismatch, threshold in V*m and sheet share in m
AVT_LV_PMOS = 2.2e-9
AVT_LV_NMOS = 3.9e-9
A_RPPD = 1.5e-2 * 1e-6

# drawn sizes of the matched devices, m2
PAIR_AREA = 128e-12
MIRROR_AREA = 60e-12
# an arm unit is two 4 um by 300 um pieces in series
DIVIDER_UNIT_AREA = 2 * 4e-6 * 300e-6

# trim step, 0.2 % of VOUT, and the trim condition's load
TRIM_STEP = 2.4e-3
TRIM_LOAD = 10e-3


class ModelError(Exception):
    pass


# reading simulation results

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")


def read_figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"'{line.strip()}' holds no number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError("no value for " + ", ".join(missing))
    return found


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise ModelError(f"{path} is empty")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise ModelError(f"{path} has no column " + ", ".join(missing))
    columns = {name: [] for name in [header[0]] + list(names)}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise ModelError(f"{path} line {number} has {len(row)} fields, not {len(header)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise ModelError(f"{path} line {number} holds no number") from None
        for name in columns:
            columns[name].append(values[header.index(name)])
    if len(columns[header[0]]) < 2:
        raise ModelError(f"{path} holds fewer than two points")
    return header[0], columns


def complex_column(columns, name):
    return [complex(re_, im) for re_, im in zip(columns[name + "_re"], columns[name + "_im"])]


# regulator equations

def output_admittance(frequency, cout=COUT):
    s = 2j * math.pi * frequency
    return 1 / (1 / (s * cout) + ESR + s * ESL)


def loop_gain(ygate, beta, gain, ysource, yout):
    """T = gm * beta * A / (gs + Y_out); the output pole is gs / Cout."""
    return ygate * beta * gain / (ysource + yout)


def supply_gain(ydrain, ygate, alpha_vg, beta, gain, ysource, yout):
    """VOUT/VIN: path 1 (gds) plus path 2 (gm * alpha at VG), over the closed loop.

    The follower's source node sums gds*vin + gm*(vg - vout) - (gmb + gds)*vout,
    and the amplifier returns vg = alpha*vin - A*beta*vout.
    """
    open_loop = (ydrain + ygate * alpha_vg) / (ysource + yout)
    return open_loop / (1 + loop_gain(ygate, beta, gain, ysource, yout))


def output_impedance(ygate, beta, gain, ysource):
    """Closed-loop impedance at VOUT without the capacitor: 1 / (gs + gm * beta * A)."""
    return 1 / (ysource + ygate * beta * gain)


def rejection_db(gain):
    return -20 * math.log10(abs(gain))


def psr_error_db(model_db, transistor_db):
    """Largest absolute difference over the load points, in dB."""
    if not model_db or len(model_db) != len(transistor_db):
        raise ModelError("the model and the transistors need the same load points")
    return max(abs(m - t) for m, t in zip(model_db, transistor_db))


def integrated_noise(frequencies, density):
    """RMS of a V/sqrt(Hz) density over its frequency points, trapezoids on V^2/Hz."""
    total = 0.0
    for k in range(1, len(frequencies)):
        width = frequencies[k] - frequencies[k - 1]
        if width <= 0:
            raise ModelError("noise frequencies must rise")
        total += 0.5 * (density[k] ** 2 + density[k - 1] ** 2) * width
    return math.sqrt(total)


def closed_loop_noise(input_density, loop):
    """Input-referred noise at VOUT shaped by T / (1 + T)."""
    return [v * abs(t / (1 + t)) for v, t in zip(input_density, loop)]


def offset_sigma(mirror_to_pair_gm):
    """Input offset sigma of stage 1: the pair, and the mirror referred through gm_m / gm_p."""
    pair = AVT_LV_PMOS / math.sqrt(PAIR_AREA)
    mirror = AVT_LV_NMOS / math.sqrt(MIRROR_AREA)
    return math.sqrt(2 * pair ** 2 + 2 * (mirror * mirror_to_pair_gm) ** 2)


def ratio_sigma():
    """Relative sigma of R3/(R1 + R2 + R3) with three equal units: sqrt(6)/3 of one unit's."""
    unit = A_RPPD / math.sqrt(DIVIDER_UNIT_AREA)
    return math.sqrt(6) / 3 * unit


def load_regulation(current_low, current_high, zout_low, zout_high, start=None, stop=None):
    """Integral of Zout over the load from start to stop (the two points' currents unless given),
    with Zout a power law of the current through the two points."""
    if current_low <= 0 or current_high <= current_low:
        raise ModelError("load currents must be positive and rising")
    start = current_low if start is None else start
    stop = current_high if stop is None else stop
    exponent = math.log(zout_high / zout_low) / math.log(current_high / current_low)
    if exponent <= -1 and min(start, stop) <= 0:
        raise ModelError("Zout grows too fast toward no load for its integral to converge")
    if abs(exponent + 1) < 1e-9:
        return zout_low * current_low * math.log(stop / start)
    return zout_low * current_low ** -exponent * (
        stop ** (exponent + 1) - start ** (exponent + 1)) / (exponent + 1)


def trimmed_error(step, drifts, line, load_lighter, load_heavier):
    """VOUT - 3 VREF bounds after trim: half a step left at the trim point, then the worst
    temperature drift, line and load, each taken away from the trim condition."""
    high = step / 2 + max(0, *drifts) + line + load_lighter
    low = -step / 2 + min(0, *drifts) - line - load_heavier
    return high, low


def output_error(vref, vfb, beta, sigma_offset, sigma_ratio, line, load):
    """VOUT - VREF/beta_nominal bounds: systematic, 3 sigma of offset and ratio, plus line and load."""
    systematic = vfb / beta - 3 * vref
    random = math.sqrt((3 * sigma_offset) ** 2 + (vref * 3 * sigma_ratio) ** 2) / beta
    return systematic + random + line + load, systematic - random - line - load


def point(frequencies, values, frequency):
    for f, value in zip(frequencies, values):
        if abs(f / frequency - 1) < 1e-6:
            return value
    raise ModelError(f"no point at {frequency:g} Hz")
