# ==============================================================================
# rfmeas.py: RF and trim measurements on ngspice results
# ==============================================================================
"""Each function takes plain arrays and raises MeasureError where the data
cannot give the figure, so that a bench never prints a number it did not find."""

import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
HALF_POWER_DB = 10 * math.log10(2)


class MeasureError(Exception):
    pass


# ---- ngspice wrdata tables ---------------------------------------------------

def read_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames. A complex
    vector takes two columns under one name and comes back complex."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    header, rows = lines[0], lines[1:]
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: rows do not match the header {header}")
    table, column = {}, 0
    while column < len(header):
        name = header[column].lower()
        if column + 1 < len(header) and header[column + 1].lower() == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"no vector {name} in the table ({', '.join(table)})") from None


# ---- frequency response --------------------------------------------------------

def db20(values):
    values = np.abs(np.asarray(values))
    if np.any(values <= 0):
        raise MeasureError("zero magnitude has no level in dB")
    return 20 * np.log10(values)


def _check_sweep(freq, values):
    freq, values = np.asarray(freq, float), np.asarray(values)
    if freq.ndim != 1 or freq.shape != values.shape or freq.size < 3:
        raise MeasureError("a sweep needs at least three points and one value each")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise")
    return freq, values


def peak(freq, level_db):
    """Frequency and level of the highest point, refined by a parabola through
    the three points around it. A maximum at either end of the sweep is no peak."""
    freq, level_db = _check_sweep(freq, level_db)
    top = int(np.argmax(level_db))
    if top in (0, freq.size - 1):
        raise MeasureError(f"the largest value lies at the sweep's end ({freq[top]:.4g} Hz)")
    x, y = freq[top - 1:top + 2], level_db[top - 1:top + 2]
    a, b, c = np.polyfit(x - x[1], y, 2)
    if a >= 0:
        return float(freq[top]), float(level_db[top])
    shift = -b / (2 * a)
    return float(x[1] + shift), float(c - b * b / (4 * a))


def value_at(freq, values, where):
    """Linear interpolation inside the sweep, of real or complex values."""
    freq, values = _check_sweep(freq, values)
    if not freq[0] <= where <= freq[-1]:
        raise MeasureError(f"{where:.4g} Hz lies outside the sweep")
    if np.iscomplexobj(values):
        return complex(np.interp(where, freq, values.real) + 1j * np.interp(where, freq, values.imag))
    return float(np.interp(where, freq, values))


def _crossing(freq, level, target, start, step):
    index = start
    while 0 <= index + step < freq.size:
        here, there = level[index], level[index + step]
        if (here - target) * (there - target) <= 0 and here != there:
            share = (target - here) / (there - here)
            return float(freq[index] + share * (freq[index + step] - freq[index]))
        index += step
    raise MeasureError(f"the level never falls 3 dB below the peak on the {'low' if step < 0 else 'high'} side")


def band_3db(freq, level_db):
    """Lower and upper half-power frequencies around the highest point."""
    freq, level_db = _check_sweep(freq, level_db)
    _, top_level = peak(freq, level_db)
    top = int(np.argmax(level_db))
    target = top_level - HALF_POWER_DB
    return _crossing(freq, level_db, target, top, -1), _crossing(freq, level_db, target, top, 1)


# ---- ports and noise -------------------------------------------------------------

def s11(v_port, v_emf):
    """Reflection at a port driven from an EMF behind the reference impedance:
    V = EMF (1 + S11) / 2."""
    v_emf = np.asarray(v_emf)
    if np.any(np.abs(v_emf) == 0):
        raise MeasureError("the source EMF is zero")
    return 2 * np.asarray(v_port) / v_emf - 1


def noise_figure_db(input_noise, source_ohms):
    """input_noise: total noise referred to the EMF, in V/sqrt(Hz), with the
    source resistor itself at 290 K."""
    density = np.asarray(input_noise, float) ** 2
    if np.any(density <= 0) or source_ohms <= 0:
        raise MeasureError("noise density and source resistance must be positive")
    factor = density / (4 * BOLTZMANN * T0 * source_ohms)
    if np.any(factor < 1 - 1e-6):
        raise MeasureError("noise below the source's own: the source is not in the total")
    return 10 * np.log10(factor)


# ---- one code: gain, band, match and noise ---------------------------------------------

def response_figures(ac_table, noise_table, gain_node, centre, source_ohms):
    """Figures of an AC table (frequency, the gain node, v(rfin), v(emf),
    EMF = 1) and a .noise table (frequency, inoise_spectrum): the gain is
    the node over half the EMF."""
    freq = column(ac_table, "frequency")
    gain = db20(2 * column(ac_table, gain_node))
    f_peak, top = peak(freq, gain)
    low, high = band_3db(freq, gain)
    gamma = s11(value_at(freq, column(ac_table, "v(rfin)"), centre),
                value_at(freq, column(ac_table, "v(emf)"), centre))
    nf = noise_figure_db(column(noise_table, "inoise_spectrum"), source_ohms)
    return {"f_peak_ghz": f_peak / 1e9, "gain_peak_db": top, "gain_4g_db": value_at(freq, gain, centre),
            "bw_3db_mhz": (high - low) / 1e6, "s11_4g_db": float(db20(gamma)),
            "nf_4g_db": value_at(column(noise_table, "frequency"), nf, centre)}


# ---- trim --------------------------------------------------------------------------

def best_code(peaks, centre):
    """The code whose gain peak lies nearest the centre; on a tie the lower code."""
    if not peaks:
        raise MeasureError("no code was measured")
    return min(sorted(peaks), key=lambda code: abs(peaks[code] - centre))


def step_pct(peaks, code, centre):
    """Frequency step of one LSB at a code, in % of the centre. A larger code
    adds capacitance, so the step is the fall from code to code + 1 (from
    code - 1 to code at the top code)."""
    low = code if code + 1 in peaks else code - 1
    if low not in peaks or low + 1 not in peaks:
        raise MeasureError(f"no neighbouring codes around {code}")
    step = (peaks[low] - peaks[low + 1]) / centre * 100
    if step <= 0:
        raise MeasureError(f"the peak does not fall from code {low} to {low + 1}")
    return step


def code_from_bits(levels, vdd):
    """Bits read as node voltages, LSB first; a level between 20% and 80% of
    the supply is no logic level."""
    code = 0
    for weight, level in enumerate(levels):
        if 0.2 * vdd < level < 0.8 * vdd or not math.isfinite(level):
            raise MeasureError(f"bit {weight} sits at {level:.3g} V, no logic level")
        code |= (level > vdd / 2) << weight
    return code


# ---- bank steps -----------------------------------------------------------------------

def _code_peaks(peaks):
    """Peaks of codes 0 to N, each a finite frequency."""
    codes = sorted(peaks)
    if len(codes) < 2 or codes != list(range(len(codes))):
        raise MeasureError(f"codes must run from 0 without a gap, got {codes}")
    freq = np.array([peaks[code] for code in codes], float)
    if not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise MeasureError("a peak frequency is not a positive number")
    return freq


def referred_step_pct(f_low, f_high, centre):
    """Step from a code (peak f_low) to the next (f_high), referred to a tank
    resonant at the centre: (f_low - f_high) / f_mid * (centre / f_mid)^2 in %.
    That is the capacitance step as a share of twice the tank at the centre, so
    steps at either end of the range compare with the trimmed one."""
    if not (f_low > 0 and f_high > 0 and centre > 0) or not math.isfinite(f_low + f_high + centre):
        raise MeasureError("peak frequencies and centre must be positive numbers")
    if f_high >= f_low:
        raise MeasureError(f"the peak does not fall from {f_low:.6g} Hz to {f_high:.6g} Hz")
    middle = (f_low + f_high) / 2
    return (f_low - f_high) / middle * (centre / middle) ** 2 * 100


def referred_steps(peaks, centre):
    """Every referred step of a full sweep, step k from code k to k + 1."""
    freq = _code_peaks(peaks)
    return [referred_step_pct(freq[code], freq[code + 1], centre) for code in range(freq.size - 1)]


def continuous_code(peaks, centre):
    """The code, as a real number, at which the gain peak crosses the centre:
    linear in 1/f^2 (that is, in capacitance) between the two codes around it."""
    freq = _code_peaks(peaks)
    if np.any(np.diff(freq) >= 0):
        raise MeasureError("the peak does not fall with every code")
    if not freq[-1] <= centre <= freq[0]:
        raise MeasureError(f"{centre:.6g} Hz lies outside the codes' range {freq[-1]:.6g} to {freq[0]:.6g} Hz")
    code = min(int(np.searchsorted(-freq, -centre, side="right")) - 1, freq.size - 2)
    low, high, target = freq[code] ** -2, freq[code + 1] ** -2, centre ** -2
    return code + (target - low) / (high - low)


# ---- tank at a node ---------------------------------------------------------------------

def coil_admittance(freq, inductance, resistance):
    """A coil with its series loss."""
    if inductance <= 0 or resistance < 0:
        raise MeasureError("a coil needs a positive inductance and a loss of zero or more")
    return 1 / (resistance + 2j * math.pi * np.asarray(freq, float) * inductance)


def tank_capacitance(freq, v_node, inductance, resistance):
    """Capacitance at a node fed by 1 A (AC), with its coil's own branch taken
    out of the node's admittance."""
    v_node = np.asarray(v_node, complex)
    if np.any(np.abs(v_node) == 0) or not np.all(np.isfinite(v_node)):
        raise MeasureError("the node voltage is zero or not a number")
    admittance = 1 / v_node - coil_admittance(freq, inductance, resistance)
    return admittance.imag / (2 * math.pi * np.asarray(freq, float))


def node_capacitance(freq, c_series, v_top, v_node):
    """Capacitance from a node to ground, found from the divider that a known
    series capacitor (from the top node) makes with it."""
    v_top, v_node = np.asarray(v_top, complex), np.asarray(v_node, complex)
    if c_series <= 0 or np.any(np.abs(v_node) == 0):
        raise MeasureError("the series capacitor and the node voltage must not be zero")
    omega = 2 * math.pi * np.asarray(freq, float)
    return (1j * omega * c_series * (v_top - v_node) / v_node).imag / omega


def series_junction(c_series, c_node, c_junction):
    """What a junction adds at the top of a series capacitor when it sits at
    the bottom node, beside the rest of that node's capacitance: the tank with
    it less the tank without it."""
    if not (c_series > 0 and c_junction >= 0 and c_node > c_junction):
        raise MeasureError("need a positive series capacitor and a node holding more than its junction")
    rest = c_node - c_junction
    return c_series * c_node / (c_series + c_node) - c_series * rest / (c_series + rest)


def edwards_sinsky_mu(s11, s12, s21, s22):
    """mu of a two-port: 1 or more at a frequency means unconditionally stable there."""
    s11, s12, s21, s22 = (np.asarray(value, complex) for value in (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21)
    if np.any(denominator == 0):
        raise MeasureError("mu is undefined where the denominator is zero")
    return (1 - np.abs(s11) ** 2) / denominator


def least(freq, values, where=None):
    """Least value and its frequency, over the points where `where` is true."""
    freq, values = _check_sweep(freq, np.asarray(values, float))
    keep = np.ones(freq.size, bool) if where is None else np.asarray(where, bool)
    if keep.shape != freq.shape or not keep.any():
        raise MeasureError("no point to take the least of")
    index = np.flatnonzero(keep)[np.argmin(values[keep])]
    return float(values[index]), float(freq[index])


def kick_decay(time, values, delay):
    """Ringing after a kick into a circuit at rest: the largest excursion from
    the resting level in [start + delay, start + 2 delay] over that in
    [start, start + delay), where the kick starts at the first sample that
    moves by 1% of the largest excursion."""
    time, values = _check_sweep(time, values)
    excursion = np.abs(values - values[0])
    largest = excursion.max()
    if delay <= 0 or largest == 0:
        raise MeasureError("no kick in the record, or no delay to wait")
    start = time[np.argmax(excursion > 0.01 * largest)]
    if time[-1] < start + 2 * delay:
        raise MeasureError("the record ends before two delays past the kick")
    first = (time >= start) & (time < start + delay)
    later = (time >= start + delay) & (time <= start + 2 * delay)
    return float(excursion[later].max() / excursion[first].max())


# ---- bench output ----------------------------------------------------------------------

def print_figures(figures):
    """One "name = value" line a figure, as signoff reads them."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
