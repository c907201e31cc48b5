"""Measurements on ngspice wrdata files: sine fits, crossings, loop gain and phase margin."""
import math
import pathlib

import numpy as np


class MeasureError(ValueError):
    pass


# wrdata files

def read_wrdata(path):
    """Read a file written by ngspice `wrdata` after `set wr_singlescale` and `set wr_vecnames`.

    Returns name -> array, the scale column (time, frequency, ...) included under its name.
    In a file whose scale is frequency, ngspice writes a complex vector as two adjacent
    columns of the same name (real, imaginary); those come back as one complex array.
    """
    path = pathlib.Path(path)
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    names = lines[0].split()
    if _is_number(names[0]):
        raise MeasureError(f"{path}: no header line of vector names (set wr_vecnames)")
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsable line: {line.strip()}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        row = int(np.flatnonzero(~np.all(np.isfinite(table), axis=1))[0]) + 2
        raise MeasureError(f"{path}:{row}: value not finite")

    scale = names[0]
    data = {scale: table[:, 0]}
    column = 1
    while column < len(names):
        name = names[column]
        pair = scale == "frequency" and column + 1 < len(names) and names[column + 1] == name
        if name == scale:
            raise MeasureError(f"{path}: scale {name} repeated (write with set wr_singlescale)")
        if name in data:
            raise MeasureError(f"{path}: column {name} twice")
        if pair:
            data[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            data[name] = table[:, column]
            column += 1
    return data


def column(data, name, path=""):
    if name not in data:
        raise MeasureError(f"{path}: no column {name} (has {', '.join(data)})")
    return data[name]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# checks

def _finite(*arrays):
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise MeasureError("value not finite")


def _increasing(x, what):
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{what} not strictly increasing")


# sine fit

def sine_fit(t, y, freq, start):
    """Fit y ~ offset + amplitude*cos(2 pi freq t + phase) over whole cycles from start.

    Takes the largest whole number of periods between start and the end of the record.
    ngspice steps are not uniform, so each sample is weighted by its share of time
    (trapezoid rule): dense steps do not outweigh sparse ones, and a pure sine is fitted
    exactly whatever the spacing.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape:
        raise MeasureError("time and signal differ in shape")
    if not (math.isfinite(freq) and freq > 0 and math.isfinite(start)):
        raise MeasureError(f"bad frequency {freq} or start {start}")
    _finite(t, y)
    _increasing(t, "time")
    if start < t[0]:
        raise MeasureError(f"start {start} s before the record begins at {t[0]} s")

    # The 1e-9 keeps a record that ends on a whole cycle from losing it to round-off.
    period = 1.0 / freq
    cycles = math.floor((t[-1] - start) / period * (1 + 1e-9))
    if cycles < 2:
        raise MeasureError(f"only {max(cycles, 0)} whole cycles after start {start} s, need 2")
    end = min(start + cycles * period, t[-1])

    # window ends interpolated, samples weighted by trapezoids
    inside = (t > start) & (t < end)
    times = np.concatenate([[start], t[inside], [end]])
    samples = np.concatenate([[np.interp(start, t, y)], y[inside], [np.interp(end, t, y)]])
    steps = np.diff(times)
    weights = np.concatenate([steps, [0.0]]) + np.concatenate([[0.0], steps])

    # weighted least squares by its 3 x 3 normal equations
    angle = 2 * np.pi * freq * times
    basis = [np.ones_like(times), np.cos(angle), np.sin(angle)]
    normal = [[np.sum(weights * row * col) for col in basis] for row in basis]
    projection = [np.sum(weights * row * samples) for row in basis]
    offset, a, b = np.linalg.solve(normal, projection)

    # a cos + b sin = amplitude cos(angle + phase) with a = A cos(phase), b = -A sin(phase)
    return math.hypot(a, b), math.atan2(-b, a), float(offset)


def phasor(t, y, freq, start):
    amplitude, phase, _ = sine_fit(t, y, freq, start)
    return amplitude * np.exp(1j * phase)


# crossings and ratios

def zero_crossing(x, y):
    """x at the first sign change of y, by linear interpolation."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
        raise MeasureError("need two or more points of equal x and y length")
    _finite(x, y)
    changes = np.flatnonzero(y[:-1] * y[1:] <= 0)
    if len(changes) == 0:
        raise MeasureError("y does not cross zero")
    k = changes[0]
    if y[k] == 0:
        return float(x[k])
    return float(x[k] + (x[k + 1] - x[k]) * y[k] / (y[k] - y[k + 1]))


def gain_db(out_amplitude, in_amplitude):
    if not (out_amplitude > 0 and in_amplitude > 0
            and math.isfinite(out_amplitude) and math.isfinite(in_amplitude)):
        raise MeasureError(f"amplitudes must be positive: {out_amplitude}, {in_amplitude}")
    return 20 * math.log10(out_amplitude / in_amplitude)


def complex_difference(reading_p, reading_n):
    """Differential gain from the two single-output channel readings."""
    _finite(reading_p, reading_n)
    return reading_p - reading_n


# loop gain

def tian_loop_gain(v_voltage_run, i_current_run):
    """Loop gain T(f) from Tian's two AC runs at one break point.

    The break splits a node into a, the side that drives (the output that closes the
    loop), and b, the side it drives. The bench places

        Vtian b a dc 0 ac 1
        Itian 0 a dc 0 ac 0

    and runs the same sweep twice: the voltage run saves v(a) as tian_v, the current run
    (Vtian ac 0, Itian ac 1) saves i(Vtian) as tian_i:

        ac dec 50 1 1g
        let tian_v = v(a)
        set voltage_run = $curplot
        alter @Vtian[acmag] = 0
        alter @Itian[acmag] = 1
        ac dec 50 1 1g
        let tian_i = i(Vtian)
        let tian_v = {$voltage_run}.tian_v
        wrdata cmloop_CASE.txt tian_v tian_i

    Then

        T = (tian_i - tian_v) / (1 + tian_v - tian_i)

    which is Middlebrook's null double injection loop gain (Tian et al., Striving for
    small-signal stability, 2001), exact for any linear network around the break. A stable
    negative-feedback loop has T positive and large at low frequency. With a and b
    swapped, a high-gain loop reads T near -1/2, which phase_margin rejects.
    """
    v = np.asarray(v_voltage_run, dtype=complex)
    i = np.asarray(i_current_run, dtype=complex)
    if v.shape != i.shape:
        raise MeasureError("voltage run and current run differ in length")
    _finite(v, i)
    denominator = 1 + v - i
    if np.any(denominator == 0):
        raise MeasureError("loop gain infinite at the break")
    return (i - v) / denominator


def phase_margin(freq, T):
    """(pm_deg, unity_hz) where |T| first falls through 1.

    pm_deg = 180 + phase of T, the phase unwrapped from the lowest frequency, so a
    single-pole loop gives about 90 degrees. Both figures are interpolated linearly in
    log frequency, |T| in log magnitude. T must have a positive real part at the first
    frequency, so a sweep starts below the loop's first pole.
    """
    freq = np.asarray(freq, dtype=float)
    T = np.asarray(T, dtype=complex)
    if freq.ndim != 1 or freq.shape != T.shape or len(freq) < 2:
        raise MeasureError("need two or more frequencies of equal length")
    _finite(freq, T)
    if freq[0] <= 0:
        raise MeasureError("frequencies must be positive")
    _increasing(freq, "frequency")
    if abs(T[0]) < 1:
        raise MeasureError(f"|T| starts below 1 ({abs(T[0]):.3g})")
    if T[0].real <= 0:
        raise MeasureError("T is not positive at low frequency: positive feedback or a reversed probe")

    log_freq = np.log10(freq)
    log_magnitude = np.log10(np.abs(T))
    if np.all(log_magnitude > 0):
        raise MeasureError(f"|T| never falls to 1 (last {abs(T[-1]):.3g} at {freq[-1]:.3g} Hz)")
    log_unity = zero_crossing(log_freq, log_magnitude)
    phase = np.degrees(np.unwrap(np.angle(T)))
    return 180 + float(np.interp(log_unity, log_freq, phase)), float(10 ** log_unity)


# null of test_in against the shorted offset

# The null ramp moves 0.1875 mV/us (15 mV in 80 us) and ngspice steps 0.2 us, so each held
# crossing can be up to 0.0375 mV of ramp late. The two up crossings read high and the
# two down crossings low, so their mean is off by at most half of that.
NULL_STEP_MV = 0.1875 * 0.2 / 2

# The shorted offset is a large-signal reading, but it is divided by the small-signal gain
# at the null. The gain falls 1 dB at 1.37 mV of input at ss_hot, so over a 1 mV swing the
# mean gain is about 2 % low; larger offsets need a wider share. The tone's 22.5 kHz gain
# differs from the gain at DC by under 0.1 %.
NULL_GAIN_SHARE = 0.02


def input_offset_mv(output_offset_mv, gain_db):
    """The shorted output offset referred to test_in by the differential gain through the pads."""
    if not (math.isfinite(output_offset_mv) and math.isfinite(gain_db)):
        raise MeasureError(f"offset {output_offset_mv} mV or gain {gain_db} dB is not finite")
    if gain_db <= 0:
        raise MeasureError(f"gain {gain_db} dB: the pads give no gain")
    return output_offset_mv / 10 ** (gain_db / 20)


def null_tolerance_mv(offset_mv):
    return NULL_STEP_MV + NULL_GAIN_SHARE * abs(offset_mv)


def null_agreement(output_offset_mv, gain_db, null_mv):
    """(input offset, null plus input offset, tolerance), all mV.

    The null is the test_in level that zeroes the output, so it is minus the input offset,
    and the sum is zero when the two readings agree.
    """
    offset = input_offset_mv(output_offset_mv, gain_db)
    if not math.isfinite(null_mv):
        raise MeasureError(f"null {null_mv} mV is not finite")
    return offset, null_mv + offset, null_tolerance_mv(offset)
