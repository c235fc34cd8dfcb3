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
