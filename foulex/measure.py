"""Filter figures from simulation results"""

from collections.abc import Mapping

import numpy as np
from scipy import interpolate

# Limits of the ripple and band-edge rows, which the trim rule weighs
RIPPLE_LIMIT_DB = 1.5
EDGE_LIMIT_PCT = 8.0

SUPPLY_TOLERANCE = 0.05


def _finite(name, *arrays):
    out = [np.asarray(array) for array in arrays]
    for array in out:
        if array.size == 0:
            raise ValueError(f"{name}: empty input")
        if not np.all(np.isfinite(array)):
            raise ValueError(f"{name}: input holds nan or inf")
    return out


def _sweep(name, freq, values):
    freq, values = _finite(name, freq, values)
    if freq.shape != values.shape:
        raise ValueError(f"{name}: {freq.size} frequencies for {values.size} values")
    if np.any(np.diff(freq) <= 0):
        raise ValueError(f"{name}: frequencies must rise")
    return freq.astype(float), values


def gain_db(phasors, source=1.0):
    """Gain in dB of output phasors for a source of the given amplitude."""
    (phasors,) = _finite("gain_db", phasors)
    magnitude = np.abs(phasors) / abs(source)
    if np.any(magnitude == 0):
        raise ValueError("gain_db: zero output")
    return 20 * np.log10(magnitude)


def ripple_db(freq, gain, low=4.7e6, high=21.3e6):
    """Peak-to-peak gain in dB over [low, high]."""
    freq, gain = _sweep("ripple_db", freq, gain)
    slack = 1e-9 * high
    if freq[0] > low + slack or freq[-1] < high - slack:
        raise ValueError(f"ripple_db: sweep {freq[0]:g} to {freq[-1]:g} Hz misses {low:g} to {high:g} Hz")
    inside = gain[(freq >= low - slack) & (freq <= high + slack)]
    if inside.size < 3:
        raise ValueError("ripple_db: fewer than 3 points in the window")
    return float(inside.max() - inside.min())


def _crossing(freq, gain, threshold, indices):
    previous = indices[0]
    if gain[previous] >= threshold:
        raise ValueError("band_edges: sweep starts inside the passband")
    for index in indices[1:]:
        if gain[index] >= threshold:
            fraction = (threshold - gain[previous]) / (gain[index] - gain[previous])
            return freq[previous] + fraction * (freq[index] - freq[previous])
        previous = index
    raise ValueError("band_edges: gain never reaches the edge threshold")


def band_edges(freq, gain, ripple_design_db, low_nominal, high_nominal):
    """Edge errors in percent of nominal (low, high), positive when an edge sits above nominal.

    Each edge is searched from its own stopband toward the centre, so a dip inside
    the passband is never taken for an edge. The sweep must start and end in the stopband.
    """
    freq, gain = _sweep("band_edges", freq, gain)
    passband = (freq >= low_nominal) & (freq <= high_nominal)
    if not np.any(passband):
        raise ValueError("band_edges: no point in the nominal passband")
    threshold = gain[passband].max() - ripple_design_db

    # Search each side from the stopband
    count = freq.size
    low_edge = _crossing(freq, gain, threshold, list(range(count)))
    high_edge = _crossing(freq, gain, threshold, list(range(count - 1, -1, -1)))
    return (100 * (low_edge / low_nominal - 1), 100 * (high_edge / high_nominal - 1))


def trim_score(edge_low_pct, edge_high_pct, ripple_db):
    """Largest share of its limit that ripple or either edge error takes; at most 1 meets both rows."""
    return max(ripple_db / RIPPLE_LIMIT_DB, abs(edge_low_pct) / EDGE_LIMIT_PCT, abs(edge_high_pct) / EDGE_LIMIT_PCT)


def choose_code(results):
    """Pick the trim code from {code: (edge_low_pct, edge_high_pct, ripple_db)}.

    The code with the least trim score wins, so the one with the most relative
    margin to both limits. A tie goes to the lower code.
    """
    if not results:
        raise ValueError("choose_code: no results")
    for code, figures in results.items():
        values = np.asarray(figures, dtype=float)
        if values.shape != (3,):
            raise ValueError(f"choose_code: code {code} has {values.size} figures, not 3")
        _finite(f"choose_code: code {code}", values)
        if values[2] < 0:
            raise ValueError(f"choose_code: code {code} has negative ripple")
    return min(results, key=lambda code: (trim_score(*results[code]), code))


def refine(freq, gain, factor=16):
    """A sweep resampled factor times finer by a cubic spline through its gain in dB.

    Edges and ripple of the fine sweep take the response between the simulated
    points into account, so a coarse AC sweep serves the trim.
    """
    freq, gain = _sweep("refine", freq, gain)
    if freq.size < 4:
        raise ValueError("refine: fewer than 4 points")
    fine = np.linspace(freq[0], freq[-1], (freq.size - 1) * factor + 1)
    return fine, interpolate.CubicSpline(freq, gain)(fine)


def image_rejection_db(gain_i_pos, gain_i_neg, gain_q_pos, gain_q_neg):
    """Gain at +f over gain at -f in dB, the I or Q figure nearer zero, with its sign.

    Taking the figure nearer zero rather than the lower one keeps the result
    exactly antisymmetric when I and Q are swapped. A tie goes to I.
    """
    values = _finite("image_rejection_db", gain_i_pos, gain_i_neg, gain_q_pos, gain_q_neg)
    i_pos, i_neg, q_pos, q_neg = (float(np.abs(value)) for value in values)
    if min(i_pos, i_neg, q_pos, q_neg) == 0:
        raise ValueError("image_rejection_db: zero gain")
    figure_i = 20 * np.log10(i_pos / i_neg)
    figure_q = 20 * np.log10(q_pos / q_neg)
    return float(figure_q if abs(figure_q) < abs(figure_i) else figure_i)


def noise_per_channel(output_density, quadrature_gain):
    """Per-channel input-referred noise density from the I output density and quadrature gain.

    .noise at one output sums both channels' noise, while the quadrature gain
    counts the signal of both, so the plain ratio reads sqrt(2) low.
    """
    density, gain = _finite("noise_per_channel", output_density, quadrature_gain)
    if np.any(np.abs(gain) == 0):
        raise ValueError("noise_per_channel: zero gain")
    return np.sqrt(2) * np.abs(density) / np.abs(gain)


def _uniform_window(name, time, value, start, stop, frequencies):
    time, value = _finite(name, time, value)
    if time.shape != value.shape:
        raise ValueError(f"{name}: {time.size} times for {value.size} values")
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{name}: time runs backward")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"{name}: record {time[0]:g} to {time[-1]:g} s misses window {start:g} to {stop:g} s")

    # Demand whole periods, because a rectangular window leaks otherwise
    for frequency in frequencies:
        cycles = frequency * (stop - start)
        if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles):
            raise ValueError(f"{name}: window holds {cycles:.4f} periods of {frequency:g} Hz")

    # Resample onto a uniform grid with a cubic spline, whose error at a 1 ns step is
    # far under linear interpolation's 0.1 % of a 14 MHz tone; a repeated time keeps its last value
    count = max(4096, 4 * int(np.count_nonzero((time >= start) & (time <= stop))))
    grid = start + (stop - start) * np.arange(count) / count
    keep = np.append(np.diff(time) > 0, True)
    return grid, interpolate.make_interp_spline(time[keep], value[keep], k=3)(grid)


def _dft_amplitude(grid, samples, frequency):
    phasor = np.sum(samples * np.exp(-2j * np.pi * frequency * grid))
    return float(2 * np.abs(phasor) / grid.size)


def tone_amplitude(time, value, frequency, start, stop):
    """Peak amplitude of one tone from a DFT over [start, stop] of a non-uniform transient."""
    grid, samples = _uniform_window("tone_amplitude", time, value, start, stop, [frequency])
    return _dft_amplitude(grid, samples, frequency)


def im3_dbc(time, value, f1=12e6, f2=14e6, start=0.6e-6, stop=1.6e-6):
    """Larger third-order product over the smaller tone, in dBc."""
    products = [2 * f1 - f2, 2 * f2 - f1]
    grid, samples = _uniform_window("im3_dbc", time, value, start, stop, [f1, f2] + products)
    tone = min(_dft_amplitude(grid, samples, frequency) for frequency in (f1, f2))
    product = max(_dft_amplitude(grid, samples, frequency) for frequency in products)
    if tone == 0:
        raise ValueError("im3_dbc: no tone")
    if product == 0:
        raise ValueError("im3_dbc: products exactly zero")
    return float(20 * np.log10(product / tone))


def tian_loop_gain(a, b, c, d):
    """Loop gain T(f) from the two AC runs of a Tian probe.

    The probe sits at a break x-y of the loop:
        vprobe y x dc 0 ac {vac}    series voltage, v(y) = v(x) + vac
        iprobe 0 x dc 0 ac {iac}    shunt current injected into x
    Run 1 has vac=1, iac=0 and run 2 vac=0, iac=1. In each run the node voltage
    v(x) and the probe current from x to y, -i(vprobe), are read:
        a = v(x) and b = -i(vprobe) in run 1, c = v(x) and d = -i(vprobe) in run 2.
    T is positive at low frequency for a loop with negative feedback, and the
    result does not depend on which side of the break drives.
    """
    a, b, c, d = (np.asarray(value, dtype=complex) for value in _finite("tian_loop_gain", a, b, c, d))
    cross = a * d - b * c
    return (2 * cross - a + d) / (-2 * cross + a - d + 1)


def unity_crossings(freq, loop_gain):
    """Every unity crossing of |T| as (frequency, phase margin in degrees), lowest frequency first."""
    freq, loop_gain = _sweep("unity_crossings", freq, np.asarray(loop_gain, dtype=complex))
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise ValueError("unity_crossings: zero loop gain")
    level = np.log(magnitude)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    above = level >= 0

    # Interpolate phase and frequency at each crossing on a log frequency axis
    crossings = []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        fraction = level[index] / (level[index] - level[index + 1])
        crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
        frequency = np.exp(np.log(freq[index]) + fraction * (np.log(freq[index + 1]) - np.log(freq[index])))
        margin = (180.0 + crossing_phase) % 360.0
        crossings.append((float(frequency), float(margin - 360.0 if margin > 180.0 else margin)))
    if not crossings:
        raise ValueError("unity_crossings: |T| never crosses 1")
    return crossings


def phase_margin_deg(freq, loop_gain):
    """Phase margin at the unity crossing of |T|, the worst if |T| crosses 1 more than once."""
    return min(margin for _, margin in unity_crossings(freq, loop_gain))


def crossover_margin_deg(freq, loop_gain):
    """Phase margin at the highest-frequency unity crossing of |T|.

    In place in the complex leapfrog, one amplifier's return ratio hovers near
    unity below and inside the passband, because the other integrators hold its
    virtual ground there. Those crossings follow the filter's own poles. The
    amplifier's own crossover is the last one, where its bandwidth acts.
    """
    return unity_crossings(freq, loop_gain)[-1][1]


def smallest_margin(margins):
    """Smallest of several phase margins, as (name, margin); a sequence is named by index."""
    items = dict(margins) if isinstance(margins, Mapping) else dict(enumerate(margins))
    if not items:
        raise ValueError("smallest_margin: no margins")
    for name, margin in items.items():
        if margin is None or not np.isfinite(margin):
            raise ValueError(f"smallest_margin: no figure for {name}")
    name = min(items, key=lambda key: items[key])
    return name, float(items[name])


def preset_misses(outputs, level, tolerance=0.050):
    """Outputs whose record does not start within tolerance of level, as {index: first value}.

    A preset case whose operating point failed starts where it should end, so
    its record must be seen to start at the preset level.
    """
    if len(outputs) == 0:
        raise ValueError("preset_misses: no outputs")
    misses = {}
    for index, output in enumerate(outputs):
        (output,) = _finite(f"preset_misses: output {index}", output)
        if abs(float(output[0]) - level) > tolerance:
            misses[index] = float(output[0])
    return misses


def _time_mean(time, value, begin):
    grid = np.concatenate(([begin], time[time > begin]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (grid[-1] - grid[0]))


def _rows(name, signals, count):
    array = np.atleast_2d(np.asarray(signals, dtype=float))
    if array.shape[1] != count:
        raise ValueError(f"{name}: {array.shape[1]} samples for {count} time points")
    return array


def settling_time(time, outputs_cm, outputs_diff, supply_current, edge_time, vcm_target,
                  enabled_supply_current, tolerance=0.020, final_window=1e-6, end_time=None):
    """Start-up time from the EN edge, or None when there is no figure.

    outputs_cm and outputs_diff are one array or a list of arrays on the time
    axis, and outputs_diff None leaves the differential outputs unchecked.
    There is no figure if the outputs never stay in the band, if any final
    common mode is more than tolerance from vcm_target, or if the final supply
    current is more than 5 % from enabled_supply_current, because a filter that
    never starts or latches at a rail would otherwise settle at once. An output
    still outside the band within the final window also has no figure, since
    its final value is not settled. Give end_time to reject a record that stops early.
    """
    (time,) = _finite("settling_time", time)
    time = time.astype(float)
    count = time.size
    common = _rows("settling_time", outputs_cm, count)
    differential = np.empty((0, count)) if outputs_diff is None else _rows("settling_time", outputs_diff, count)
    current = _rows("settling_time", supply_current, count)[0]
    _finite("settling_time", common, current)
    if differential.size:
        _finite("settling_time", differential)
    if np.any(np.diff(time) < 0):
        raise ValueError("settling_time: time runs backward")
    if end_time is not None and time[-1] < end_time * (1 - 1e-9):
        raise ValueError(f"settling_time: record ends at {time[-1]:g} s, before {end_time:g} s")
    final_start = time[-1] - final_window
    if final_start <= edge_time or time[0] > edge_time:
        raise ValueError("settling_time: record too short for the edge and the final window")

    # Reject a filter that never starts or sits at a rail
    final_common = np.array([_time_mean(time, row, final_start) for row in common])
    final_current = _time_mean(time, current, final_start)
    if np.any(np.abs(final_common - vcm_target) > tolerance):
        return None
    if abs(final_current - enabled_supply_current) > SUPPLY_TOLERANCE * abs(enabled_supply_current):
        return None

    # Find the last excursion after the edge
    deviation = np.vstack([np.abs(common - final_common[:, None]), np.abs(differential)])
    after = time >= edge_time
    outside = np.any(deviation > tolerance, axis=0) & after
    if not np.any(outside):
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    if time[last] >= final_start:
        return None

    # Interpolate the band entry of every signal that was outside at the last excursion
    entry = time[last]
    for row in deviation:
        if row[last] > tolerance:
            fraction = (row[last] - tolerance) / (row[last] - row[last + 1])
            entry = max(entry, time[last] + fraction * (time[last + 1] - time[last]))
    return float(max(entry, edge_time) - edge_time)


def _record(name, time, value, start, stop):
    """A finite record of rising time that covers [start, stop], as arrays."""
    time, value = _finite(name, time, value)
    if time.shape != value.shape:
        raise ValueError(f"{name}: {time.size} times for {value.size} values")
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{name}: time runs backward")
    slack = 1e-9 * max(abs(start), abs(stop))
    if not stop > start or time[0] > start + slack or time[-1] < stop - slack:
        raise ValueError(f"{name}: record {time[0]:g} to {time[-1]:g} s misses window {start:g} to {stop:g} s")
    return time, value


def window_mean(time, value, start, stop):
    """Time-weighted mean of a non-uniform record over [start, stop], interpolated at both ends.

    A record that does not cover the whole window raises ValueError, so a
    transient that stopped early gives no figure.
    """
    time, value = _record("window_mean", time, value, start, stop)
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def sliding_phasor(time, value, frequency, start, stop, per_period=64):
    """Complex amplitude of one tone over the period that ends at each grid time from start + T to stop.

    The record is resampled onto a grid of per_period points a period, so
    each window holds whole periods and a tone's image or harmonic at a whole
    multiple of the frequency leaves no ripple on the result.
    """
    period = 1.0 / frequency
    periods = (stop - start) / period
    if periods < 1:
        raise ValueError(f"sliding_phasor: {stop - start:g} s holds less than one period of {frequency:g} Hz")
    count = int(round(periods * per_period))
    step = (stop - start) / count
    time, value = _record("sliding_phasor", time, value, start, stop)
    grid = start + step * np.arange(count + 1)
    keep = np.append(np.diff(time) > 0, True)
    samples = interpolate.make_interp_spline(time[keep], value[keep], k=3)(np.clip(grid, time[0], time[-1]))

    # Trapezoid sums over each window of per_period steps
    product = samples * np.exp(-2j * np.pi * frequency * grid)
    cumulative = np.concatenate(([0], np.cumsum((product[1:] + product[:-1]) / 2)))
    window = per_period
    phasor = 2 * step * (cumulative[window:] - cumulative[:-window]) / period
    return grid[window:], phasor


def tone_settling_time(time, signals, frequency, edge_time, end_time, final_window,
                       amplitude_tolerance=0.01, phase_tolerance_deg=1.0):
    """Time from edge_time until every signal's tone stays within tolerance of its final amplitude and phase.

    The final phasor of each signal is its one-tone DFT over the last
    final_window before end_time, which must hold whole periods. Amplitude and
    phase are followed by a DFT over the one period that ends at each time, so
    the figure includes up to one period of that window's lag. Returns None
    when a signal is still outside the band within the final window, and raises
    ValueError for a record that stops before end_time or holds no tone.
    """
    time = np.asarray(time, dtype=float)
    rows = np.atleast_2d(np.asarray(signals, dtype=float))
    if rows.shape[1] != time.size:
        raise ValueError(f"tone_settling_time: {rows.shape[1]} samples for {time.size} time points")
    if time.size == 0 or time[-1] < end_time * (1 - 1e-9):
        last = time[-1] if time.size else float("nan")
        raise ValueError(f"tone_settling_time: record ends at {last:g} s, before {end_time:g} s")
    final_start = end_time - final_window
    if final_start <= edge_time:
        raise ValueError("tone_settling_time: the final window begins before the edge")
    period = 1.0 / frequency
    begin = edge_time - period
    settle = 0.0
    for index, row in enumerate(rows):
        grid, phasor = sliding_phasor(time, row, frequency, begin, end_time)
        final_grid, final_samples = _uniform_window("tone_settling_time", time, row, final_start, end_time, [frequency])
        final = 2 * np.sum(final_samples * np.exp(-2j * np.pi * frequency * final_grid)) / final_grid.size
        if abs(final) == 0:
            raise ValueError(f"tone_settling_time: signal {index} holds no tone at {frequency:g} Hz")
        ratio = phasor / final
        outside = ((np.abs(np.abs(ratio) - 1) > amplitude_tolerance)
                   | (np.abs(np.degrees(np.angle(ratio))) > phase_tolerance_deg))
        outside &= grid >= edge_time
        if not np.any(outside):
            continue
        last = int(np.nonzero(outside)[0][-1])
        if grid[last] >= final_start:
            return None
        settle = max(settle, grid[last + 1] - edge_time)
    return float(settle)


def _parts(name, out_i, out_q):
    out_i, out_q = _finite(name, out_i, out_q)
    if out_i.shape != out_q.shape:
        raise ValueError(f"{name}: {out_i.size} I phasors for {out_q.size} Q phasors")
    out_i, out_q = out_i.astype(complex), out_q.astype(complex)
    return (out_i + 1j * out_q) / 2, np.conj(out_i - 1j * out_q) / 2


def _scalar(value):
    return complex(value) if np.ndim(value) == 0 else value


def complex_parts(out_i, out_q):
    """Parts of z = I + jQ at +f and -f from the AC phasors of the I and Q outputs, as (positive, negative).

    The negative part is the complex amplitude of z's exp(-j w t) term, so for
    a source at -f it is the gain at -f, as the positive part is for +f.
    """
    positive, negative = _parts("complex_parts", out_i, out_q)
    return _scalar(positive), _scalar(negative)


def complex_tone(time, out_i, out_q, frequency, start, stop):
    """Complex amplitude of z = i + jq at a signed frequency from a DFT over [start, stop] of a non-uniform transient.

    A tone A exp(j(2 pi f t + phi)) returns A exp(j phi) for either sign of f.
    """
    if not np.isfinite(frequency) or frequency == 0:
        raise ValueError(f"complex_tone: no tone at {frequency} Hz")
    grid, samples_i = _uniform_window("complex_tone", time, out_i, start, stop, [abs(frequency)])
    _, samples_q = _uniform_window("complex_tone", time, out_q, start, stop, [abs(frequency)])
    samples = samples_i + 1j * samples_q
    return complex(np.sum(samples * np.exp(-2j * np.pi * frequency * grid)) / grid.size)


def _side(name, side):
    if side not in (1, -1) or isinstance(side, bool):
        raise ValueError(f"{name}: side is {side!r}, not +1 or -1")


def _ratio_db(name, unwanted, wanted):
    unwanted, wanted = np.abs(unwanted), np.abs(wanted)
    if np.any(wanted == 0):
        raise ValueError(f"{name}: zero gain")
    if np.any(unwanted == 0):
        raise ValueError(f"{name}: unwanted part exactly zero")
    figure = 20 * np.log10(wanted / unwanted)
    return float(figure) if figure.ndim == 0 else figure


def antenna_image_db(wanted_i, wanted_q, image_i, image_q, side):
    """Image rejection in dB of one antenna at the summed outputs.

    side is +1 for antenna 1, whose band lies at +f, and -1 for antenna 2, whose
    band lies at -f. wanted_i and wanted_q are the output phasors with the
    antenna driven in its band, image_i and image_q with it driven at the
    mirror frequency, and each run is read at the frequency of its own source.
    """
    _side("antenna_image_db", side)
    wanted_positive, wanted_negative = _parts("antenna_image_db", wanted_i, wanted_q)
    image_positive, image_negative = _parts("antenna_image_db", image_i, image_q)
    if wanted_positive.shape != image_positive.shape:
        raise ValueError(f"antenna_image_db: {wanted_positive.size} wanted and {image_positive.size} image phasors")
    if side > 0:
        return _ratio_db("antenna_image_db", image_negative, wanted_positive)
    return _ratio_db("antenna_image_db", image_positive, wanted_negative)


def crosstalk_db(out_i, out_q, side):
    """Part at the other sign of frequency over the part in the antenna's own band, in dB.

    out_i and out_q are the summed output phasors with the antenna driven in its
    own band, side +1 for antenna 1 (+f) and -1 for antenna 2 (-f). The result
    is negative for a receiver that keeps the antennas apart. Phasors of exactly
    symmetric I and Q, as a run without mismatch can print, leave exactly zero
    at the other sign and raise ValueError, because they hold no figure.
    """
    _side("crosstalk_db", side)
    positive, negative = _parts("crosstalk_db", out_i, out_q)
    if side > 0:
        return -_ratio_db("crosstalk_db", negative, positive)
    return -_ratio_db("crosstalk_db", positive, negative)


def combined_noise(density, combiner_gain):
    """Per-channel input-referred noise density from the quadrature combiner's output.

    The combiner passes only the +f part of z, so noise lying at -f is not
    counted. Its gain for the quadrature source adds both channels' signal in
    amplitude, while their noise adds in power, hence the factor sqrt(2).
    """
    density, gain = _finite("combined_noise", density, combiner_gain)
    if np.any(np.real(density) < 0) or np.any(np.imag(density) != 0):
        raise ValueError("combined_noise: a density must be real and not negative")
    if np.any(np.abs(gain) == 0):
        raise ValueError("combined_noise: zero gain")
    return np.sqrt(2) * np.real(density) / np.abs(gain)
