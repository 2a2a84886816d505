"""Figures of the jolcg benches, computed from ngspice's printed vectors."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0


class MeasureError(ValueError):
    """The input cannot give the figure: missing, garbled or out of range."""


def _vector(values, name, length=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not a number")
    if length is not None and array.size != length:
        raise MeasureError(f"{name} has {array.size} points, not {length}")
    return array


def settle_time(time, signal, start, tolerance=0.02, final=None):
    """Time from start after which signal stays within tolerance of its final value.

    The final value is the last sample unless given. The result is 0 when the
    signal is already within the band at start.
    """
    time = _vector(time, "time")
    signal = _vector(signal, "signal", time.size)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not increasing")
    if not time[0] <= start <= time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the run")
    final = signal[-1] if final is None else final
    band = abs(final) * tolerance
    if band == 0:
        raise MeasureError("the final value is 0, so a relative band has no width")
    outside = np.nonzero((np.abs(signal - final) > band) & (time >= start))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError("the signal is still outside its band at the end of the run")
    # the crossing into the band, between the last sample outside and the next
    t_a, t_b = time[last], time[last + 1]
    e_a, e_b = abs(signal[last] - final) - band, abs(signal[last + 1] - final) - band
    crossing = t_a + (t_b - t_a) * e_a / (e_a - e_b) if e_a != e_b else t_b
    return max(crossing - start, 0.0)


def code_final_time(time, bits, start, threshold):
    """Time from start of the last change of the code that the bit waveforms spell."""
    time = _vector(time, "time")
    if not bits:
        raise MeasureError("no code bits")
    levels = [_vector(bit, f"bit {n}", time.size) > threshold for n, bit in enumerate(bits)]
    code = sum(level.astype(int) << n for n, level in enumerate(levels))
    changes = np.nonzero(np.diff(code) != 0)[0]
    changes = changes[time[changes + 1] >= start]
    return 0.0 if changes.size == 0 else float(time[changes[-1] + 1] - start)


def code_at_end(bits, threshold):
    """The code that the last sample of each bit waveform spells, LSB first."""
    if not bits:
        raise MeasureError("no code bits")
    code = 0
    for n, bit in enumerate(bits):
        level = _vector(bit, f"bit {n}")[-1]
        if abs(level - threshold) < 0.25 * threshold:
            raise MeasureError(f"bit {n} ends at {level:.3f} V, neither high nor low")
        code |= int(level > threshold) << n
    return code


def band_extreme(frequency, values, low, high, worst):
    """The least ("min") or largest ("max") value between low and high, both ends included."""
    frequency = _vector(frequency, "frequency")
    values = _vector(values, "values", frequency.size)
    if worst not in ("min", "max"):
        raise MeasureError(f"worst is min or max, not {worst!r}")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9) or np.count_nonzero(inside) < 2:
        raise MeasureError(f"the sweep does not cover {low:g} to {high:g} Hz")
    return float(values[inside].min() if worst == "min" else values[inside].max())


def db20(values):
    magnitude = np.abs(np.asarray(values))
    if np.any(magnitude == 0):
        raise MeasureError("a magnitude of 0 has no decibel value")
    return 20 * np.log10(magnitude)


def mu_edwards_sinsky(s11, s12, s21, s22):
    """Edwards-Sinsky mu of a two-port at each frequency; above 1 is unconditionally stable."""
    s11, s12, s21, s22 = (np.asarray(s, dtype=complex) for s in (s11, s12, s21, s22))
    if not s11.size or len({s.shape for s in (s11, s12, s21, s22)}) != 1:
        raise MeasureError("the four S-parameters need the same, non-empty length")
    if not all(np.all(np.isfinite(s)) for s in (s11, s12, s21, s22)):
        raise MeasureError("an S-parameter is not a number")
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))


def tone_amplitude(time, signal, frequency, start, stop):
    """Amplitude of the tone at frequency in signal between start and stop, by a least-squares fit.

    The samples are resampled on a uniform grid so that ngspice's varying step
    does not weight the fit.
    """
    time = _vector(time, "time")
    signal = _vector(signal, "signal", time.size)
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-12):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    periods = (stop - start) * frequency
    if periods < 3:
        raise MeasureError(f"the window holds {periods:.1f} periods, fewer than 3")
    grid = np.linspace(start, stop, int(periods * 64) + 1)
    samples = np.interp(grid, time, signal)
    phase = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(grid), grid - grid[0]])
    weights = np.linalg.lstsq(basis, samples, rcond=None)[0]
    return float(math.hypot(weights[0], weights[1]))


def transducer_gain_db(source_amplitude, output_amplitude, source_ohms=50.0, load_ohms=50.0):
    """Power into the load against the power available from the source."""
    if source_amplitude <= 0 or output_amplitude <= 0:
        raise MeasureError("an amplitude is not positive")
    available = source_amplitude ** 2 / (8 * source_ohms)
    delivered = output_amplitude ** 2 / (2 * load_ohms)
    return 10 * math.log10(delivered / available)


def noise_figure_db(input_noise, source_ohms=50.0):
    """Noise figure from the input-referred noise density (V/sqrt(Hz)) of a circuit whose source is noiseless.

    ngspice's S-parameter ports make no noise, so the input noise holds the
    circuit's own noise alone, and the source's part is taken at T0 = 290 K.
    """
    if not np.isfinite(input_noise) or input_noise < 0:
        raise MeasureError(f"input noise {input_noise!r} is not a density")
    if source_ohms <= 0:
        raise MeasureError("the source resistance is not positive")
    return 10 * math.log10(1 + input_noise ** 2 / (4 * BOLTZMANN * T0 * source_ohms))


def gm_error_pct(gm_sum, target=20e-3):
    """Relative error of gm1 + gm2 from its target, in percent, with its sign."""
    if not np.isfinite(gm_sum) or gm_sum <= 0:
        raise MeasureError(f"gm sum {gm_sum!r} is not a positive number")
    return 100 * (gm_sum - target) / target


def average(time, signal, start, stop):
    """Mean of signal over start to stop by the trapezoid rule."""
    time = _vector(time, "time")
    signal = _vector(signal, "signal", time.size)
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-12):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    grid = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
    values = np.interp(grid, time, signal)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2 / (stop - start))


def worst(values, sense):
    """The worst of several figures: the least for "min" rows, the largest for "max" rows."""
    values = [float(value) for value in values]
    if not values or not all(map(math.isfinite, values)):
        raise MeasureError("no figures, or one that is not a number")
    if sense not in ("min", "max"):
        raise MeasureError(f"sense is min or max, not {sense!r}")
    return min(values) if sense == "min" else max(values)


def _wrdata_rows(path, per_vector, count):
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if rows.shape[0] < 2 or rows.shape[1] != per_vector * count:
        raise MeasureError(f"{path}: {rows.shape[1]} columns for {count} vectors of {per_vector} columns")
    return rows


def read_columns(path, names):
    """Columns of an ngspice wrdata file (x y pairs per vector) as {name: array}; the first x is time or frequency."""
    rows = _wrdata_rows(path, 2, len(names))
    return {"x": rows[:, 0]} | {name: rows[:, 2 * n + 1] for n, name in enumerate(names)}


def read_complex_columns(path, names):
    """Complex vectors of an ngspice wrdata file (x re im per vector) as {name: array}, with "x" the frequency."""
    rows = _wrdata_rows(path, 3, len(names))
    return {"x": rows[:, 0]} | {name: rows[:, 3 * n + 1] + 1j * rows[:, 3 * n + 2] for n, name in enumerate(names)}


def noise_shares(summary, groups):
    """Shares in percent of the output noise power, by device group, from ngspice's noise summary.

    groups maps a name to a pattern searched in each device's name; the first
    that matches takes the device, and the others go to "rest". The shares must
    add up to the printed output noise, and every group must match a device.
    """
    import re

    totals = {}
    for name, value in re.findall(r"(?m)^onoise[._](\S+) = (\S+)$", summary):
        name = name.lower()
        # a transistor's parts follow its model name, a resistor's end in _thermal or _1overf
        if name.startswith("m."):
            whole = re.fullmatch(r"m\.[\w.]+\.msky130_fd_pr__\w+", name)
        else:
            whole = name != "spectrum" and not re.search(r"_(thermal|1overf|shot)$", name)
        if whole:
            totals[name] = float(value)
    spectrum = re.search(r"(?m)^onoise_spectrum = (\S+)$", summary)
    if not totals or not spectrum:
        raise MeasureError("the noise summary lists no contributions or no output noise")
    power = {group: 0.0 for group in [*groups, "rest"]}
    matched = {group: 0 for group in groups}
    for name, density in totals.items():
        group = next((group for group, pattern in groups.items() if re.search(pattern, name)), "rest")
        power[group] += density ** 2
        if group in matched:
            matched[group] += 1
    # a flattened or renamed netlist leaves a group empty, which is no 0% share
    empty = [group for group, count in matched.items() if count == 0]
    if empty:
        raise MeasureError(f"no device in the noise summary matches the group {', '.join(empty)}")
    total = float(spectrum[1]) ** 2
    if total <= 0 or abs(sum(power.values()) / total - 1) > 0.02:
        raise MeasureError("the noise contributions do not add up to the output noise")
    return {group: 100 * value / total for group, value in power.items()}


def step_per_percent(gm, steps):
    """Change of the comparator's input step per 1% change of gm, from trials at several gm values."""
    gm = _vector(gm, "gm")
    steps = _vector(steps, "steps", gm.size)
    if gm.size < 2 or np.ptp(gm) <= 0:
        raise MeasureError("the trials need at least two different gm values")
    slope = np.polyfit(gm, steps, 1)[0]
    return float(abs(slope) * 0.01 * np.mean(gm))


def nearest_ratio(error, below, above):
    """|error| of the held code over the smaller |error| of its neighbours; at most 1 when it is the nearest."""
    values = [float(value) for value in (error, below, above)]
    if not all(map(math.isfinite, values)):
        raise MeasureError("an error is not a number")
    nearest = min(abs(values[1]), abs(values[2]))
    if nearest == 0:
        raise MeasureError("a neighbouring code lands exactly on target, so the ratio has no value")
    return abs(values[0]) / nearest


def compression_point(levels, gains, drop=1.0):
    """Input level at which the gain has fallen by drop below its value at the lowest level.

    levels and gains are in dB and may come in any order. The point is
    interpolated linearly between the last level above the drop and the first
    below it, and a sweep whose gain never falls that far has no point.
    """
    levels = _vector(levels, "levels")
    gains = _vector(gains, "gains", levels.size)
    if levels.size < 2:
        raise MeasureError("a compression point needs at least two levels")
    if drop <= 0:
        raise MeasureError("the gain drop is not positive")
    order = np.argsort(levels)
    levels, gains = levels[order], gains[order]
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("a level appears twice")
    loss = gains[0] - gains
    below = np.nonzero(loss >= drop)[0]
    if below.size == 0:
        raise MeasureError(f"the gain falls by {loss.max():.2f} dB at most, never by {drop:g} dB")
    last = below[0]
    fraction = (drop - loss[last - 1]) / (loss[last] - loss[last - 1])
    return float(levels[last - 1] + fraction * (levels[last] - levels[last - 1]))


def balance_point(positions, steps, reach=1.0):
    """Position at which the trials' steps cross zero, linear between the two trials around the crossing.

    Ordered by position, the steps must change sign at most once. Where they
    keep one sign (the comparator kept a trial on the wrong side of the
    balance), the line through the two trials at the end nearer zero is
    extended, at most reach beyond that end.
    """
    positions = _vector(positions, "positions")
    steps = _vector(steps, "steps", positions.size)
    order = np.argsort(positions)
    positions, steps = positions[order], steps[order]
    if positions.size < 2 or np.any(np.diff(positions) <= 0):
        raise MeasureError("the trials need at least two different positions, none repeated")
    changes = np.nonzero(np.sign(steps[1:]) != np.sign(steps[:-1]))[0]
    if changes.size > 1:
        raise MeasureError(f"the steps change sign {changes.size} times along the trials")
    if changes.size == 1:
        low = changes[0]
    else:
        low = 0 if abs(steps[0]) < abs(steps[-1]) else positions.size - 2
    p_a, p_b, s_a, s_b = positions[low], positions[low + 1], steps[low], steps[low + 1]
    if s_a == s_b:
        raise MeasureError("the steps do not change with position")
    crossing = float(p_a + (p_b - p_a) * s_a / (s_a - s_b))
    if not positions[0] - reach <= crossing <= positions[-1] + reach:
        raise MeasureError(f"the crossing {crossing:.3f} lies more than {reach:g} beyond the trials")
    return crossing


def interpolate_code(codes, values, at, reach=1.0):
    """Value at a fractional code, linear between held codes, at most reach codes beyond the outer ones."""
    codes = _vector(codes, "codes")
    values = _vector(values, "values", codes.size)
    order = np.argsort(codes)
    codes, values = codes[order], values[order]
    if np.any(np.diff(codes) <= 0):
        raise MeasureError("the held codes repeat")
    if not math.isfinite(at) or not codes[0] - reach <= at <= codes[-1] + reach:
        raise MeasureError(f"code {at!r} lies outside the held codes {codes[0]:g} to {codes[-1]:g}")
    if at < codes[0]:
        return float(values[0] + (at - codes[0]) * (values[1] - values[0]) / (codes[1] - codes[0]))
    if at > codes[-1]:
        return float(values[-1] + (at - codes[-1]) * (values[-1] - values[-2]) / (codes[-1] - codes[-2]))
    return float(np.interp(at, codes, values))
