#!/usr/bin/env python3
# ==============================================================================
# measure.py : bench figures from ngspice wrdata records
# ==============================================================================
import argparse
import fnmatch
import sys

import numpy as np


class MeasureError(Exception):
    """A record or a result from which no figure can be decided."""


# ------------------------------------------------------------------------------
# wrdata records
# ------------------------------------------------------------------------------

class Record:
    """Columns of one wrdata file, looked up by their ngspice names."""

    def __init__(self, path, names, data):
        self.path, self.names, self.data = path, names, data

    def __getitem__(self, name):
        matches = [index for index, column in enumerate(self.names) if column == name.lower()]
        if not matches:
            raise MeasureError(f"{self.path}: no column {name!r} (columns: {' '.join(self.names)})")
        # ngspice writes a complex vector as two columns of one name
        if len(matches) > 1:
            raise MeasureError(f"{self.path}: column {name!r} appears {len(matches)} times; "
                               "write real() and imag() as let-vectors")
        return self.data[:, matches[0]]


def _is_number(text):
    try:
        float(text)
        return True
    except ValueError:
        return False


def read_wrdata(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None

    if not lines or not lines[0].split():
        raise MeasureError(f"{path}: no header line of column names")
    names = [name.lower() for name in lines[0].split()]
    if _is_number(names[0]):
        raise MeasureError(f"{path}: first line holds numbers, not names; set wr_vecnames")

    rows, numbers = [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        numbers.append(number)
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields under {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if not rows:
        raise MeasureError(f"{path}: no data rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row = int(np.nonzero(~np.all(np.isfinite(data), axis=1))[0][0])
        raise MeasureError(f"{path}:{numbers[row]}: NaN or infinity")
    return Record(path, names, data)


# ------------------------------------------------------------------------------
# Checks and helpers
# ------------------------------------------------------------------------------

def _series(*arrays, minimum=3, increasing=False):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    if any(array.shape != arrays[0].shape or array.ndim != 1 for array in arrays):
        raise MeasureError("columns differ in length")
    if len(arrays[0]) < minimum:
        raise MeasureError(f"{len(arrays[0])} points, at least {minimum} needed")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError("NaN or infinity in the data")
    if increasing and np.any(np.diff(arrays[0]) < 0):
        raise MeasureError("scale column is not increasing")
    return arrays


def _crossing(x, y, level, index):
    """x where the segment from point index to index + 1 meets level."""
    if y[index + 1] == y[index]:
        return x[index]
    fraction = (level - y[index]) / (y[index + 1] - y[index])
    return x[index] + fraction * (x[index + 1] - x[index])


def _window(t, v, t_start, period, periods):
    """Grid and samples of exactly periods whole periods from t_start."""
    if periods < 1 or int(periods) != periods or period <= 0:
        raise MeasureError(f"need a positive period and a whole number of periods, got {period}, {periods}")
    t_end = t_start + periods * period
    slack = 1e-9 * period
    if t_start < t[0] - slack or t_end > t[-1] + slack:
        raise MeasureError(f"window {t_start:g} to {t_end:g} s lies outside the record {t[0]:g} to {t[-1]:g} s")
    inside = (t > t_start) & (t < t_end)
    if np.count_nonzero(inside) < 8 * periods:
        raise MeasureError(f"{np.count_nonzero(inside)} points in {periods} periods, at least 8 a period needed")
    grid = np.concatenate(([t_start], t[inside], [t_end]))
    return grid, np.interp(grid, t, v)


def _integral(x, y):
    return float(np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2))


def worst(figures, pick):
    """(name, value) of the worst figure; pick is "least" or "greatest"."""
    if pick not in ("least", "greatest"):
        raise MeasureError(f"pick must be 'least' or 'greatest', not {pick!r}")
    if not figures:
        raise MeasureError("no figures to pick a worst from")
    values = np.array(list(figures.values()), dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("NaN among the figures")
    index = int(np.argmin(values) if pick == "least" else np.argmax(values))
    return list(figures)[index], float(values[index])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def fit_line(x, y):
    x, y = _series(x, y, minimum=2)
    if np.ptp(x) == 0:
        raise MeasureError("no spread in x for a line fit")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def linearity(y_in, out, full_scale_in=0.15):
    """(error_pct, full_scale, offset) of out against the swept input."""
    y_in, out = _series(y_in, out)
    slope, intercept = fit_line(y_in, out)
    full_scale = slope * full_scale_in
    if full_scale == 0:
        raise MeasureError("zero full scale, no linearity error can be stated")
    error = np.max(np.abs(out - (slope * y_in + intercept)))
    return float(error / abs(full_scale) * 100), full_scale, intercept


def settle_time(t, v, t0, band=0.01):
    """Time after t0 at which v last leaves final +/- band * |final|, final being the mean of the last 2%."""
    t, v = _series(t, v, increasing=True)
    span = t[-1] - t[0]
    if not t[0] <= t0 < t[-1]:
        raise MeasureError(f"t0 = {t0:g} s lies outside the record")
    final = float(np.mean(v[t >= t[-1] - 0.02 * span]))
    tolerance = band * abs(final)
    if tolerance == 0:
        raise MeasureError("final value is zero, a relative band has no width")

    after = np.nonzero(t >= t0)[0]
    outside = after[np.abs(v[after] - final) > tolerance]
    if len(outside) == 0:
        return 0.0
    last = int(outside[-1])
    if last == len(t) - 1:
        raise MeasureError("never settles inside the band")
    edge = final + np.sign(v[last] - final) * tolerance
    settled = _crossing(t, v, edge, last)
    if settled > t[-1] - 0.1 * span:
        raise MeasureError(f"settles at {settled:g} s, inside the last 10% of the record")
    return float(settled - t0)


def first_rise(t, v, t0, level=0.0):
    """Time after t0 at which v first rises through level; v must start below it."""
    t, v = _series(t, v, increasing=True)
    if not t[0] <= t0 < t[-1]:
        raise MeasureError(f"t0 = {t0:g} s lies outside the record")
    start = float(np.interp(t0, t, v))
    if start >= level:
        raise MeasureError(f"signal is already at {start:g}, not below {level:g}, at t0 = {t0:g} s")
    after = np.nonzero(t > t0)[0]
    above = after[v[after] >= level]
    if len(above) == 0:
        raise MeasureError(f"signal never rises through {level:g} after t0")
    index = int(above[0])
    if t[index - 1] < t0:
        return float(_crossing(np.array([t0, t[index]]), np.array([start, v[index]]), level, 0))
    return float(_crossing(t, v, level, index - 1))


def error_at(t, v, t_at):
    """Distance of v at t_at from final, the mean of the last 2%, in percent of final."""
    t, v = _series(t, v, increasing=True)
    if not t[0] <= t_at <= t[-1]:
        raise MeasureError(f"{t_at:g} s lies outside the record")
    final = float(np.mean(v[t >= t[-1] - 0.02 * (t[-1] - t[0])]))
    if final == 0:
        raise MeasureError("final value is zero, a relative error has no scale")
    return abs(float(np.interp(t_at, t, v)) - final) / abs(final) * 100


def period_average(t, v, t_start, period, periods):
    t, v = _series(t, v, increasing=True)
    grid, samples = _window(t, v, t_start, period, periods)
    return _integral(grid, samples) / (grid[-1] - grid[0])


def tone_amplitude(t, v, t_start, freq, periods):
    t, v = _series(t, v, increasing=True)
    grid, samples = _window(t, v, t_start, 1 / freq, periods)
    omega = 2 * np.pi * freq

    # integrate the piecewise-linear record against exp(-j omega t) exactly,
    # so that a coarse solver step leaks no DC into the tone
    start, end = np.exp(-1j * omega * grid[:-1]), np.exp(-1j * omega * grid[1:])
    width = np.diff(grid)
    slope = np.diff(samples) / np.where(width > 0, width, 1)
    segments = (samples[:-1] * (start - end) / (1j * omega)
                + slope * (width * end / (-1j * omega) + (end - start) / omega ** 2))
    return float(2 / (grid[-1] - grid[0]) * abs(np.sum(segments)))


def phase_margin(f, re, im):
    """(pm_deg, crossover_hz) of the return ratio T = re + j im."""
    f, re, im = _series(f, re, im, increasing=True)
    if np.any(f <= 0) or np.any(np.diff(f) == 0):
        raise MeasureError("frequencies must be positive and strictly increasing")
    ratio = re + 1j * im
    magnitude_db = 20 * np.log10(np.maximum(np.abs(ratio), 1e-300))

    # a return ratio near -1 at low frequency is a sign error or positive feedback
    if re[0] <= 0:
        raise MeasureError(f"T = {ratio[0]:.3g} at {f[0]:g} Hz is not positive real; check the loop's sign")
    if magnitude_db[0] < 0:
        raise MeasureError(f"|T| starts below 1 at {f[0]:g} Hz")
    falling = np.nonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0))[0]
    if len(falling) == 0:
        raise MeasureError("|T| never falls through 1")

    index = int(falling[0])
    log_f = np.log10(f)
    log_crossover = _crossing(log_f, magnitude_db, 0.0, index)
    phase_deg = np.degrees(np.unwrap(np.angle(ratio)))
    fraction = (log_crossover - log_f[index]) / (log_f[index + 1] - log_f[index])
    phase_at = phase_deg[index] + fraction * (phase_deg[index + 1] - phase_deg[index])
    return float(180 + phase_at), float(10 ** log_crossover)


def bandwidth(f, re, im):
    """Frequency where |H| falls 3 dB (half power) below its first point."""
    f, re, im = _series(f, re, im, increasing=True)
    if np.any(f <= 0) or np.any(np.diff(f) == 0):
        raise MeasureError("frequencies must be positive and strictly increasing")
    magnitude = np.abs(re + 1j * im)
    if magnitude[0] == 0:
        raise MeasureError(f"zero response at {f[0]:g} Hz")
    relative_db = 20 * np.log10(np.maximum(magnitude / magnitude[0], 1e-300))
    level = -10 * np.log10(2)
    below = np.nonzero(relative_db < level)[0]
    if len(below) == 0:
        raise MeasureError("response never falls 3 dB")
    return float(10 ** _crossing(np.log10(f), relative_db, level, int(below[0]) - 1))



def return_ratio(v_return, v_drive, i_drive):
    """Middlebrook's double injection: T from (Tv Ti - 1) / (Tv + Ti + 2).

    v_return and v_drive are the two sides of the series voltage probe, with
    v_drive - v_return the injected volt. i_drive is the share of a unit
    injected current that flows into the drive side, the loop's input.
    """
    v_return, v_drive, i_drive = (np.asarray(part, dtype=complex) for part in (v_return, v_drive, i_drive))
    if not (v_return.shape == v_drive.shape == i_drive.shape) or v_return.ndim != 1:
        raise MeasureError("probe records differ in length")
    if np.any(v_drive == 0) or np.any(i_drive == 0):
        raise MeasureError("a probe reads zero, so the loop is open at the break")
    voltage_ratio = -v_return / v_drive
    current_ratio = (1 - i_drive) / i_drive
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def dc_to_average_error(dc, average, share):
    """Percent by which average misses share * dc."""
    if dc == 0:
        raise MeasureError("zero DC product, no error can be stated")
    return abs(average / (share * dc) - 1) * 100


def rejection_at(f, gain, ripple, freq):
    """20 log10 |gain / ripple| at the record's point at freq; both are complex responses."""
    f = np.asarray(f, dtype=float)
    gain, ripple = np.asarray(gain, dtype=complex), np.asarray(ripple, dtype=complex)
    if not (f.shape == gain.shape == ripple.shape) or f.ndim != 1:
        raise MeasureError("responses differ in length")
    if freq <= 0:
        raise MeasureError(f"frequency must be positive, got {freq:g}")
    rows = np.nonzero(np.abs(f - freq) <= 1e-6 * freq)[0]
    if len(rows) != 1:
        raise MeasureError(f"{len(rows)} points at {freq:g} Hz, one needed")
    row = int(rows[0])
    if not (np.isfinite(gain[row]) and np.isfinite(ripple[row])):
        raise MeasureError(f"NaN or infinity at {freq:g} Hz")
    if gain[row] == 0 or ripple[row] == 0:
        raise MeasureError(f"zero gain or ripple response at {freq:g} Hz, no rejection can be stated")
    return float(20 * np.log10(abs(gain[row]) / abs(ripple[row])))


def frequency_label(freq):
    """Short name of a frequency for a figure: 1k, 100k, 2meg, 50."""
    if freq <= 0:
        raise MeasureError(f"frequency must be positive, got {freq:g}")
    if freq >= 1e6:
        return f"{freq / 1e6:g}meg"
    if freq >= 1e3:
        return f"{freq / 1e3:g}k"
    return f"{freq:g}"


def step_resistance(t, v, before, after, current, settled=0.01):
    """(level before, resistance) of a node that a current step moves from window before to window after.

    Each window's two halves must agree within settled times the step, so
    that a node still drifting or still charging gives no figure.
    """
    t, v = _series(t, v, increasing=True)
    if current == 0:
        raise MeasureError("zero test current, no resistance can be stated")
    halves = []
    for name, (start, end) in (("before", before), ("after", after)):
        if not t[0] <= start < end <= t[-1]:
            raise MeasureError(f"{name} window {start:g} to {end:g} s lies outside the record")
        middle = (start + end) / 2
        halves.append([period_average(t, v, start, middle - start, 1),
                       period_average(t, v, middle, end - middle, 1)])
    if before[1] > after[0]:
        raise MeasureError("the before window must end before the after window starts")
    level = (halves[0][0] + halves[0][1]) / 2
    step = (halves[1][0] + halves[1][1]) / 2 - level
    if step == 0:
        raise MeasureError("the node did not move")
    for name, (first, second) in zip(("before", "after"), halves):
        if abs(second - first) > settled * abs(step):
            raise MeasureError(f"node still moves in the {name} window: {abs(second - first):.3g} V "
                               f"against a step of {abs(step):.3g} V")
    resistance = step / current
    if resistance <= 0:
        raise MeasureError(f"the node moved against the test current ({resistance:.3g} ohm)")
    return float(level), float(resistance)


def iq_phase(i_pos, i_neg, q_pos, q_neg):
    """atan2(Q, I) in degrees, I and Q each half the difference of the runs with y and -y."""
    in_phase, quadrature = (i_pos - i_neg) / 2, (q_pos - q_neg) / 2
    if in_phase == 0 and quadrature == 0:
        raise MeasureError("I and Q are both zero, no phase can be stated")
    return float(np.degrees(np.arctan2(quadrature, in_phase)))


def gain_match(full_scale_i, full_scale_q):
    """Percent by which the in-phase channel's full scale differs from the quadrature one's."""
    if full_scale_q == 0:
        raise MeasureError("zero quadrature full scale, no match can be stated")
    return abs(full_scale_i / full_scale_q - 1) * 100


def tone_at_level(t, out, t0, freq, periods, sweep, sweep_out, full_scale_in, tolerance):
    """(rejection_db, full_scale, tone, level) of a tone against the full scale of a two-sided sweep.

    The record's average over the tone window is its level, which must lie
    within tolerance times full scale of the sweep's point at +full_scale_in,
    so that a run at other inputs than the sweep's positive end gives no figure.
    """
    if tolerance <= 0:
        raise MeasureError(f"tolerance must be positive, got {tolerance:g}")
    full_scale = sweep_full_scale(sweep, sweep_out, full_scale_in)
    if full_scale == 0:
        raise MeasureError("zero full scale, no rejection can be stated")
    t, out = _series(t, out, increasing=True)
    level = period_average(t, out, t0, 1 / freq, periods)
    positive = float(sweep_out[np.argmin(np.abs(np.asarray(sweep) - full_scale_in))])
    if abs(level - positive) > tolerance * abs(full_scale):
        raise MeasureError(f"level {level * 1e3:.4g} mV in the tone window is not the sweep's {positive * 1e3:.4g} mV "
                           f"at +{full_scale_in:g}")
    tone = tone_amplitude(t, out, t0, freq, periods)
    if tone == 0:
        raise MeasureError("zero tone, no rejection can be stated")
    return float(20 * np.log10(abs(full_scale) / tone)), float(full_scale), tone, float(level)

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _linearity(record, options):
    error_pct, full_scale, offset = linearity(record[options.x], record[options.y], options.fs)
    if options.current:
        figures = {"error_pct": error_pct, "fullscale_ua": full_scale * 1e6, "offset_ua": offset * 1e6}
    else:
        figures = {"error_pct": error_pct, "fullscale_mv": full_scale * 1e3, "offset_mv": offset * 1e3}
    if options.margins:
        columns = margin_columns(record, options.margins)
        _, least = worst({name: np.min(record[name]) for name in columns}, "least")
        figures["margin_mv"] = least * 1e3
    return figures


def margin_columns(record, patterns):
    """Column names that match the patterns; each pattern must match one at least."""
    columns = []
    for pattern in patterns:
        matches = [name for name in record.names if fnmatch.fnmatchcase(name, pattern.lower())]
        if not matches:
            raise MeasureError(f"{record.path}: no column matches {pattern!r} (columns: {' '.join(record.names)})")
        columns += [name for name in matches if name not in columns]
    return columns


def _yield(record, options):
    offset = record[options.offset]
    if len(offset) != 1:
        raise MeasureError(f"{record.path}: {len(offset)} rows, one operating point expected")
    sweep = read_wrdata(options.sweep)
    error_pct, _, _ = linearity(sweep[options.x], sweep[options.y], options.fs)
    passed = abs(offset[0]) * 1e3 <= options.max_offset_mv and error_pct <= options.max_error_pct
    return {"offset_mv": offset[0] * 1e3, "error_pct": error_pct, "pass": float(passed)}


def _settle(record, options):
    return {"time_us": settle_time(record[options.x], record[options.y], options.t0, options.band) * 1e6}


def _wakeup(record, options):
    t, out = record[options.x], record[options.y]
    ready_s = first_rise(t, record[options.ready], options.t0)
    return {"time_us": settle_time(t, out, options.t0, options.band) * 1e6,
            "error_at_ready_pct": error_at(t, out, ready_s)}


def _average(record, options):
    value = period_average(record[options.x], record[options.y], options.t0, options.period, options.periods)
    return {"average_mv": value * 1e3}


def _tone(record, options):
    value = tone_amplitude(record[options.x], record[options.y], options.t0, options.freq, options.periods)
    return {"amplitude_mv": value * 1e3}


def _pm(record, options):
    pm_deg, crossover_hz = phase_margin(record[options.x], record[options.re], record[options.im])
    return {"pm_deg": pm_deg, "crossover_hz": crossover_hz}


def _f3db(record, options):
    return {"f3db_mhz": bandwidth(record[options.x], record[options.re], record[options.im]) / 1e6}



def _loop(record, options):
    current = read_wrdata(options.current)
    frequency = record[options.x]
    if len(current[options.x]) != len(frequency) or np.any(current[options.x] != frequency):
        raise MeasureError(f"{options.current}: frequencies differ from {record.path}")
    ratio = return_ratio(record["a_re"] + 1j * record["a_im"], record["b_re"] + 1j * record["b_im"],
                         current["x_re"] + 1j * current["x_im"])
    pm_deg, crossover_hz = phase_margin(frequency, ratio.real, ratio.imag)
    return {"pm_deg": pm_deg, "crossover_hz": crossover_hz}


def _feedthrough(record, options):
    t, out = record[options.x], record[options.y]
    positive = period_average(t, out, options.positive[0], options.positive[1] - options.positive[0], 1)
    negative = period_average(t, out, options.negative[0], options.negative[1] - options.negative[0], 1)
    full_scale = (positive - negative) / 2
    tone = tone_amplitude(t, out, options.t0, options.freq, options.periods)
    if tone == 0 or full_scale == 0:
        raise MeasureError("zero tone or full scale, no rejection can be stated")
    return {"rejection_db": 20 * np.log10(abs(full_scale) / tone), "fullscale_mv": full_scale * 1e3,
            "tone_mv": tone * 1e3}


def sweep_full_scale(sweep, out, full_scale_in):
    """Half the output step between the sweep points at -full_scale_in and +full_scale_in."""
    sweep, out = _series(sweep, out, minimum=2)
    levels = {}
    for sign in (-1, 1):
        rows = np.nonzero(np.abs(sweep - sign * full_scale_in) <= 1e-9 * full_scale_in)[0]
        if len(rows) != 1:
            raise MeasureError(f"{len(rows)} sweep points at {sign * full_scale_in:g}, one needed")
        levels[sign] = out[rows[0]]
    return float((levels[1] - levels[-1]) / 2)


def _rejection(record, options):
    sweep = read_wrdata(options.fullscale)
    full_scale = sweep_full_scale(sweep[options.sweep], sweep[options.y], options.fs)
    tone = tone_amplitude(record[options.x], record[options.y], options.t0, options.freq, options.periods)
    if tone == 0 or full_scale == 0:
        raise MeasureError("zero tone or full scale, no rejection can be stated")
    rejection_db = 20 * np.log10(abs(full_scale) / tone)
    if options.current:
        return {"rejection_db": rejection_db, "fullscale_ua": full_scale * 1e6, "tone_ua": tone * 1e6}
    return {"rejection_db": rejection_db, "fullscale_mv": full_scale * 1e3, "tone_mv": tone * 1e3}


def _function(record, options):
    t, out = record[options.x], record[options.y]
    dc = period_average(t, out, options.dc[0], options.dc[1] - options.dc[0], 1)
    average = period_average(t, out, options.t0, options.period, options.periods)
    error_pct = dc_to_average_error(dc, average, options.share)
    return {"error_pct": error_pct, "dc_mv": dc * 1e3, "average_mv": average * 1e3}


def _ripple(record, options):
    gain = record[options.re] + 1j * record[options.im]
    figures = {}
    for text in options.against:
        name, _, path = text.partition("=")
        if not name or not path:
            raise MeasureError(f"ripple {text!r} is not NAME=FILE")
        ripple = read_wrdata(path)
        if len(ripple[options.x]) != len(record[options.x]) or np.any(ripple[options.x] != record[options.x]):
            raise MeasureError(f"{path}: frequencies differ from {record.path}")
        response = ripple[options.re] + 1j * ripple[options.im]
        for freq in options.freq:
            figures[f"{name}_{frequency_label(freq)}_db"] = rejection_at(record[options.x], gain, response, freq)
    return figures


def _resistance(record, options):
    _, resistance = step_resistance(record[options.x], record[options.y], options.before, options.after,
                                    options.current, options.settled)
    return {"step_mv": resistance * options.current * 1e3, "resistance_kohm": resistance / 1e3}


def _iq_function(record, options):
    if options.inverted < options.t0 + options.period * options.periods:
        raise MeasureError("the inverted window starts inside the first one")
    phase = np.radians(options.phase)
    shares = {"i": np.cos(phase) / 2, "q": np.sin(phase) / 2}
    columns = {"i": options.i, "q": options.q}
    figures, errors, averages = {}, {}, {}
    t = record[options.x]
    for channel, column in columns.items():
        out = record[column]
        for start, sign in ((options.t0, "pos"), (options.inverted, "neg")):
            averages[channel, sign] = period_average(t, out, start, options.period, options.periods)
        dc = period_average(t, out, options.dc[0], options.dc[1] - options.dc[0], 1)
        errors[channel] = dc_to_average_error(dc, averages[channel, "pos"], shares[channel])
        figures[f"dc_{channel}_mv"] = dc * 1e3
        figures[f"average_{channel}_mv"] = averages[channel, "pos"] * 1e3
        figures[f"error_{channel}_pct"] = errors[channel]
    _, figures["error_pct"] = worst(errors, "greatest")
    phase_deg = iq_phase(averages["i", "pos"], averages["i", "neg"], averages["q", "pos"], averages["q", "neg"])
    figures["phase_deg"] = phase_deg
    figures["phase_error_deg"] = phase_deg - options.phase
    return figures


def _iq_phase(record, options):
    if options.inverted < options.t0 + options.period * options.periods:
        raise MeasureError("the inverted window starts inside the first one")
    t = record[options.x]
    averages = {}
    for channel, column in (("i", options.i), ("q", options.q)):
        for start, sign in ((options.t0, "pos"), (options.inverted, "neg")):
            averages[channel, sign] = period_average(t, record[column], start, options.period, options.periods)
    phase_deg = iq_phase(averages["i", "pos"], averages["i", "neg"], averages["q", "pos"], averages["q", "neg"])
    return {"i_mv": (averages["i", "pos"] - averages["i", "neg"]) / 2 * 1e3,
            "q_mv": (averages["q", "pos"] - averages["q", "neg"]) / 2 * 1e3,
            "phase_deg": phase_deg, "phase_error_deg": phase_deg - options.phase}


def _crosstalk(record, options):
    sweep = read_wrdata(options.fullscale)
    rejection_db, full_scale, tone, level = tone_at_level(
        record[options.x], record[options.y], options.t0, options.freq, options.periods, sweep[options.sweep],
        sweep[options.y], options.fs, options.tolerance)
    return {"crosstalk_db": rejection_db, "fullscale_mv": full_scale * 1e3, "tone_uv": tone * 1e6,
            "level_mv": level * 1e3}


def _iq_match(record, options):
    full_scales = {}
    for channel, column in (("i", options.i), ("q", options.q)):
        _, full_scales[channel], _ = linearity(record[options.x], record[column], options.fs)
    return {"match_pct": gain_match(full_scales["i"], full_scales["q"]),
            "fullscale_i_mv": full_scales["i"] * 1e3, "fullscale_q_mv": full_scales["q"] * 1e3}


def _iq_wakeup(record, options):
    t = record[options.x]
    ready_s = first_rise(t, record[options.ready], options.t0)
    times, errors = {}, {}
    for column in options.outputs:
        times[column] = settle_time(t, record[column], options.t0, options.band) * 1e6
        errors[column] = error_at(t, record[column], ready_s)
    figures = {}
    for column in options.outputs:
        figures[f"time_{column}_us"] = times[column]
        figures[f"error_at_ready_{column}_pct"] = errors[column]
    _, figures["time_us"] = worst(times, "greatest")
    _, figures["error_at_ready_pct"] = worst(errors, "greatest")
    return figures


def _parser():
    parser = argparse.ArgumentParser(prog="measure.py", description="Bench figures from an ngspice wrdata file.")
    kinds = parser.add_subparsers(dest="kind", required=True, metavar="KIND")

    def kind(name, action, summary, x, y=True):
        sub = kinds.add_parser(name, help=summary)
        sub.add_argument("file", metavar="FILE")
        sub.add_argument("--x", default=x, metavar="COL", help=f"abscissa column (default {x})")
        if y is True:
            sub.add_argument("--y", default="out", metavar="COL", help="ordinate column (default out)")
        elif y is False:
            sub.add_argument("--re", default="re", metavar="COL", help="real part column (default re)")
            sub.add_argument("--im", default="im", metavar="COL", help="imaginary part column (default im)")
        sub.add_argument("--prefix", default="", help="text put before every figure's name")
        sub.set_defaults(action=action)
        return sub

    sub = kind("linearity", _linearity, "error_pct, fullscale_mv, offset_mv of a DC sweep", "v-sweep")
    sub.add_argument("--fs", type=float, default=0.15, help="full-scale input in V (default 0.15)")
    sub.add_argument("--current", action="store_true", help="the output is a current in A, printed in uA")
    sub.add_argument("--margins", nargs="+", default=[], metavar="PATTERN",
                     help="margin columns or shell patterns, the least of all is printed as margin_mv")

    sub = kind("yield", _yield, "offset_mv, error_pct and pass of one mismatch sample", "v-sweep")
    sub.add_argument("sweep", metavar="SWEEP", help="DC sweep record for linearity")
    sub.add_argument("--offset", default="offset", metavar="COL", help="offset column of FILE (default offset)")
    sub.add_argument("--fs", type=float, default=0.15, help="full-scale input in V (default 0.15)")
    sub.add_argument("--max-offset-mv", type=float, default=20.0, help="offset limit in mV (default 20)")
    sub.add_argument("--max-error-pct", type=float, default=1.5, help="linearity limit in %% (default 1.5)")

    sub = kind("settle", _settle, "time_us from t0 to the last exit from the band", "time")
    sub.add_argument("--t0", type=float, default=0.0, help="start in s (default 0)")
    sub.add_argument("--band", type=float, default=0.01, help="band as a share of final (default 0.01)")

    sub = kind("wakeup", _wakeup, "time_us to settle and error_at_ready_pct at READY's rise", "time")
    sub.add_argument("--ready", default="rdy", metavar="COL",
                     help="READY less its threshold, rising through 0 (default rdy)")
    sub.add_argument("--t0", type=float, required=True, help="PD's fall in s")
    sub.add_argument("--band", type=float, default=0.01, help="band as a share of final (default 0.01)")

    sub = kind("average", _average, "average_mv over whole periods", "time")
    sub.add_argument("--t0", type=float, required=True, help="window start in s")
    sub.add_argument("--period", type=float, required=True, help="period in s")
    sub.add_argument("--periods", type=int, required=True, help="whole periods in the window")

    sub = kind("tone", _tone, "amplitude_mv of one tone over whole periods", "time")
    sub.add_argument("--t0", type=float, required=True, help="window start in s")
    sub.add_argument("--freq", type=float, required=True, help="tone frequency in Hz")
    sub.add_argument("--periods", type=int, required=True, help="whole periods in the window")

    sub = kind("loop", _loop, "pm_deg, crossover_hz from double-injection probes", "frequency")
    sub.add_argument("current", metavar="CURRENT", help="current-injection record (x_re, x_im)")

    sub = kind("feedthrough", _feedthrough, "rejection_db of a tone against full scale", "time")
    sub.add_argument("--positive", type=float, nargs=2, required=True, metavar=("FROM", "TO"),
                     help="window of the output at full-scale x and +full-scale y")
    sub.add_argument("--negative", type=float, nargs=2, required=True, metavar=("FROM", "TO"),
                     help="window of the output at full-scale x and -full-scale y")
    sub.add_argument("--t0", type=float, required=True, help="tone window start in s")
    sub.add_argument("--freq", type=float, required=True, help="tone frequency in Hz")
    sub.add_argument("--periods", type=int, required=True, help="whole periods in the tone window")

    sub = kind("rejection", _rejection, "rejection_db of a tone against a swept full scale", "time")
    sub.add_argument("fullscale", metavar="SWEEP", help="DC sweep record holding both full-scale points")
    sub.add_argument("--sweep", default="v-sweep", metavar="COL", help="sweep column of SWEEP (default v-sweep)")
    sub.add_argument("--fs", type=float, default=0.15, help="full-scale input in V (default 0.15)")
    sub.add_argument("--t0", type=float, required=True, help="tone window start in s")
    sub.add_argument("--freq", type=float, required=True, help="tone frequency in Hz")
    sub.add_argument("--periods", type=int, required=True, help="whole periods in the tone window")
    sub.add_argument("--current", action="store_true", help="both records are currents in A, printed in uA")

    sub = kind("function", _function, "error_pct of a periodic average against a share of a DC level", "time")
    sub.add_argument("--dc", type=float, nargs=2, required=True, metavar=("FROM", "TO"), help="DC window in s")
    sub.add_argument("--t0", type=float, required=True, help="periodic window start in s")
    sub.add_argument("--period", type=float, required=True, help="period in s")
    sub.add_argument("--periods", type=int, required=True, help="whole periods in the window")
    sub.add_argument("--share", type=float, default=0.25, help="expected average over DC (default 0.25)")

    sub = kind("ripple", _ripple, "NAME_FREQ_db: gain over each ripple response", "frequency", y=False)
    sub.add_argument("--against", nargs="+", required=True, metavar="NAME=FILE",
                     help="ripple responses with the gain record's columns")
    sub.add_argument("--freq", type=float, nargs="+", required=True, help="frequencies in Hz, points of the records")

    sub = kind("resistance", _resistance, "step_mv and resistance_kohm of a node under a current step", "time")
    sub.add_argument("--before", type=float, nargs=2, required=True, metavar=("FROM", "TO"),
                     help="window before the step in s")
    sub.add_argument("--after", type=float, nargs=2, required=True, metavar=("FROM", "TO"),
                     help="window after the step in s")
    sub.add_argument("--current", type=float, required=True, help="test current step into the node in A")
    sub.add_argument("--settled", type=float, default=0.01,
                     help="largest drift between a window's halves, as a share of the step (default 0.01)")

    sub = kind("iq_function", _iq_function, "error_pct of both I/Q averages and phase_error_deg", "time", y=None)
    sub.add_argument("--i", default="outi", metavar="COL", help="in-phase output column (default outi)")
    sub.add_argument("--q", default="outq", metavar="COL", help="quadrature output column (default outq)")
    sub.add_argument("--dc", type=float, nargs=2, required=True, metavar=("FROM", "TO"), help="DC window in s")
    sub.add_argument("--t0", type=float, required=True, help="periodic window start in s")
    sub.add_argument("--inverted", type=float, required=True, metavar="T",
                     help="start in s of the periodic window with y inverted")
    sub.add_argument("--period", type=float, required=True, help="period in s")
    sub.add_argument("--periods", type=int, required=True, help="whole periods in each window")
    sub.add_argument("--phase", type=float, default=60.0, help="y's lag behind x_I in degrees (default 60)")

    sub = kind("iq_phase", _iq_phase, "phase_error_deg of two windows with y and y inverted", "time", y=None)
    sub.add_argument("--i", default="outi", metavar="COL", help="in-phase output column (default outi)")
    sub.add_argument("--q", default="outq", metavar="COL", help="quadrature output column (default outq)")
    sub.add_argument("--t0", type=float, required=True, help="periodic window start in s")
    sub.add_argument("--inverted", type=float, required=True, metavar="T",
                     help="start in s of the periodic window with y inverted")
    sub.add_argument("--period", type=float, required=True, help="period in s")
    sub.add_argument("--periods", type=int, required=True, help="whole periods in each window")
    sub.add_argument("--phase", type=float, default=60.0, help="y's lag behind x_I in degrees (default 60)")

    sub = kind("crosstalk", _crosstalk, "crosstalk_db of a tone against a swept full scale, at its level", "time")
    sub.add_argument("fullscale", metavar="SWEEP", help="DC sweep record holding both full-scale points")
    sub.add_argument("--sweep", default="v-sweep", metavar="COL", help="sweep column of SWEEP (default v-sweep)")
    sub.add_argument("--fs", type=float, default=0.15, help="full-scale input in V (default 0.15)")
    sub.add_argument("--t0", type=float, required=True, help="tone window start in s")
    sub.add_argument("--freq", type=float, required=True, help="tone frequency in Hz")
    sub.add_argument("--periods", type=int, required=True, help="whole periods in the tone window")
    sub.add_argument("--tolerance", type=float, default=0.01,
                     help="largest distance of the window's level from the sweep's positive end, as a share of "
                          "full scale (default 0.01)")

    sub = kind("iq_match", _iq_match, "match_pct of the two channels' swept full scales", "v-sweep", y=None)
    sub.add_argument("--i", default="outi", metavar="COL", help="in-phase output column (default outi)")
    sub.add_argument("--q", default="outq", metavar="COL", help="quadrature output column (default outq)")
    sub.add_argument("--fs", type=float, default=0.15, help="full-scale input in V (default 0.15)")

    sub = kind("iq_wakeup", _iq_wakeup, "worst time_us and error_at_ready_pct of several outputs", "time", y=None)
    sub.add_argument("--outputs", nargs="+", default=["outi", "outq"], metavar="COL",
                     help="output columns (default outi outq)")
    sub.add_argument("--ready", default="rdy", metavar="COL",
                     help="READY less its threshold, rising through 0 (default rdy)")
    sub.add_argument("--t0", type=float, required=True, help="PD's fall in s")
    sub.add_argument("--band", type=float, default=0.01, help="band as a share of final (default 0.01)")

    kind("pm", _pm, "pm_deg, crossover_hz of a return ratio", "frequency", y=False)
    kind("f3db", _f3db, "f3db_mhz of a transfer function", "frequency", y=False)
    return parser


def main(argv=None):
    options = _parser().parse_args(argv)
    try:
        figures = options.action(read_wrdata(options.file), options)
    except MeasureError as error:
        print(f"measure.py {options.kind}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{options.prefix}{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
