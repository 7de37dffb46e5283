"""TARQ measurements"""

import math
import re

import numpy as np


class MeasurementError(ValueError):
    pass


# Tables written by ngspice

def read_table(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by name.

    A complex vector fills two columns under one name and is returned complex.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two data rows")
    header = lines[0]
    try:
        data = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: unparsed line ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path}: rows do not match the header {header}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")

    columns = {"scale": data[:, 0]}
    for name in names:
        where = [index for index, word in enumerate(header) if word == name]
        if len(where) == 1:
            columns[name] = data[:, where[0]]
        elif len(where) == 2 and where[1] == where[0] + 1:
            columns[name] = data[:, where[0]] + 1j * data[:, where[1]]
        else:
            raise MeasurementError(f"{path}: no column {name} in {header}")
    return columns


def read_raw(path):
    """Real vectors of an ASCII ngspice raw file, by name, in file order."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise MeasurementError(f"{path}: not an ASCII raw file") from error
    if "complex" in " ".join(l for l in lines[:start] if l.startswith("Flags:")):
        raise MeasurementError(f"{path}: complex raw files are not read here")

    names = [lines[start + k].split("\t")[2] for k in range(count)]
    numbers = []
    for line in lines[values_at:]:
        words = line.split()
        if not words:
            continue
        try:
            numbers.append(float(words[-1]))
        except ValueError as error:
            raise MeasurementError(f"{path}: unparsed value {line!r}") from error
    if len(numbers) != count * points:
        raise MeasurementError(f"{path}: {len(numbers)} values, expected {count * points}")
    table = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value is not finite")
    return [(name, table[:, k]) for k, name in enumerate(names)]


def check_log(text):
    """Refuse an ngspice log that reports an error or a failed operating point.

    A DC solution that falls back to a transient one can rest in the channel's
    unbiased state, which gives a plausible response that is wrong.
    """
    failure = re.search(r"(?im)^(error|.*simulation interrupted|.*timestep too small|.*no such"
                        r"|note: transient op started)", text)
    if failure:
        raise MeasurementError(f"ngspice reported: {failure.group(0).strip()}")


def resample(time, value, step):
    """The record on a uniform grid, from a strictly rising time axis."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("time axis is not strictly rising")
    grid = np.arange(time[0], time[-1] + step / 2, step)
    return grid, np.interp(grid, time, value)


# Tone amplitudes

def fit_tones(time, value, frequencies):
    """Least-squares amplitude of each tone, with a constant in the fit."""
    time = np.asarray(time, float)
    columns = [np.ones_like(time)]
    for frequency in frequencies:
        phase = 2 * math.pi * frequency * time
        columns += [np.sin(phase), np.cos(phase)]
    basis = np.column_stack(columns)
    if basis.shape[0] < basis.shape[1] * 2:
        raise MeasurementError("too few samples for the fit")
    weights, *_ = np.linalg.lstsq(basis, np.asarray(value, float), rcond=None)
    return [math.hypot(weights[1 + 2 * k], weights[2 + 2 * k]) for k in range(len(frequencies))]


def track_tone(time, value, tone=1e3, beside=105.0, window=2e-3, stride=1e-4):
    """Amplitude of one tone in a sliding window, fitted beside a second tone.

    Returns the start time of each window and the tone's amplitude in it.
    """
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    starts, amplitudes = [], []
    count = int(math.floor((time[-1] - time[0] - window) / stride + 1e-9)) + 1
    if count < 1:
        raise MeasurementError("record shorter than one window")
    for index in range(count):
        start = time[0] + index * stride
        inside = (time >= start - 1e-12) & (time < start + window - 1e-12)
        amplitudes.append(fit_tones(time[inside], value[inside], [tone, beside])[0])
        starts.append(start)
    return np.array(starts), np.array(amplitudes)


def stress_figures(time, value, t_on=10e-3, t_off=48.10e-3, reference=(5e-3, 10e-3),
                   window=2e-3, stride=1e-4, period=1e-3, tolerance_db=1.0):
    """Rise and recovery of the 1 kHz output component under the stress input.

    Returns (rise_db, recovery_cycles, recovered). When the record ends before
    the tone settles, recovery_cycles is the record length after t_off and
    recovered is False.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time[0] > reference[0] or time[-1] < t_off + window:
        raise MeasurementError("record does not span the reference and the recovery")
    starts, amplitudes = track_tone(time, value, window=window, stride=stride)
    ends = starts + window
    margin = 1e-9

    # reference from the tone alone
    before = (starts >= reference[0] - margin) & (ends <= reference[1] + margin)
    if not np.any(before) or np.mean(amplitudes[before]) <= 0:
        raise MeasurementError("no reference window")
    level = np.mean(amplitudes[before])
    readings = 20 * np.log10(np.maximum(amplitudes, 1e-30) / level)

    # rise over windows wholly inside the stress tone
    during = (starts >= t_on - margin) & (ends <= t_off + margin)
    if not np.any(during):
        raise MeasurementError("no window inside the stress tone")
    rise = float(np.max(readings[during]))

    # recovery: end of the window after the last one outside the band
    after = np.flatnonzero(ends >= t_off - margin)
    outside = [index for index in after if abs(readings[index]) > tolerance_db]
    if not outside:
        settled_end = ends[after[0]]
    elif outside[-1] == len(readings) - 1:
        return rise, (ends[-1] - t_off) / period, False
    else:
        settled_end = ends[outside[-1] + 1]
    return rise, max(0.0, (settled_end - t_off) / period), True


# Distortion

def thd(time, value, frequency, harmonics=9):
    """Total harmonic distortion of a record holding whole periods."""
    frequencies = [frequency * k for k in range(1, harmonics + 1)]
    amplitudes = fit_tones(time, value, frequencies)
    if amplitudes[0] <= 0:
        raise MeasurementError("no fundamental")
    return math.sqrt(sum(a * a for a in amplitudes[1:])) / amplitudes[0]


def settled_thd(time, value, frequency, periods=10):
    """THD of the last whole periods of a tone record, resampled at 200 points a period."""
    period = 1 / frequency
    time, value = resample(time, value, period / 200)
    last = time >= time[-1] - periods * period + period / 400
    return thd(time[last], value[last], frequency)


def amplitude_at_thd(thd_of, low, high, target=0.01, resolution=0.5, steps=6):
    """Smallest amplitude in [low, high] where thd_of crosses target.

    A coarse sweep from low to high finds the first bracket, which false
    position on log THD against log amplitude then narrows to the resolution.
    Returns (amplitude, sweep), where sweep lists every (amplitude, thd)
    evaluated. An amplitude of high with nothing over the target means the
    crossing lies above the range.
    """
    if not 0 < low < high:
        raise MeasurementError("bad search range")
    sweep = []

    def evaluate(amplitude):
        distortion = thd_of(amplitude)
        if not math.isfinite(distortion) or distortion < 0:
            raise MeasurementError(f"THD at {amplitude} is {distortion}")
        sweep.append((amplitude, distortion))
        return distortion

    grid = list(np.geomspace(low, high, steps))
    if evaluate(grid[0]) >= target:
        return grid[0], sweep
    below, thd_below = grid[0], sweep[-1][1]
    for amplitude in grid[1:]:
        distortion = evaluate(amplitude)
        if distortion >= target:
            above, thd_above = amplitude, distortion
            break
        below, thd_below = amplitude, distortion
    else:
        return high, sweep

    # Illinois false position on log THD against log amplitude
    margin = 0.25 * resolution
    weight_below = weight_above = 1.0
    last = None
    while above - below > resolution:
        if thd_below > 0:
            error_below = weight_below * math.log(thd_below / target)
            error_above = weight_above * math.log(thd_above / target)
            fraction = error_below / (error_below - error_above)
            guess = below * (above / below) ** fraction
        else:
            guess = 0.5 * (below + above)
        point = min(max(guess, below + margin), above - margin)
        distortion = evaluate(point)
        if distortion >= target:
            above, thd_above = point, distortion
            weight_above, weight_below = 1.0, (0.5 * weight_below if last == "above" else 1.0)
            last = "above"
        else:
            below, thd_below = point, distortion
            weight_below, weight_above = 1.0, (0.5 * weight_above if last == "below" else 1.0)
            last = "below"
    return 0.5 * (below + above), sweep


# Small-signal figures

def bandpass_figures(frequency, response):
    """Centre frequency, Q and peak gain in dB of a sampled bandpass response."""
    frequency = np.asarray(frequency, float)
    magnitude = np.abs(np.asarray(response))
    if frequency.size < 5 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency axis is not strictly rising")
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == magnitude.size - 1:
        raise MeasurementError("peak at the edge of the sweep")

    # refine the peak on a parabola in dB against log frequency
    x = np.log10(frequency[peak - 1:peak + 2])
    y = 20 * np.log10(magnitude[peak - 1:peak + 2])
    a, b, c = np.polyfit(x - x[1], y, 2)
    offset = -b / (2 * a) if a < 0 else 0.0
    offset = min(max(offset, x[0] - x[1]), x[2] - x[1])
    f0 = 10 ** (x[1] + offset)
    peak_db = c - b * b / (4 * a) if a < 0 else y[1]

    # half-power edges on log frequency
    level = peak_db - 20 * math.log10(math.sqrt(2))
    decibels = 20 * np.log10(np.maximum(magnitude, 1e-30))
    low_side = np.flatnonzero(decibels[:peak] < level)
    high_side = np.flatnonzero(decibels[peak:] < level)
    if low_side.size == 0 or high_side.size == 0:
        raise MeasurementError("sweep does not reach both half-power edges")
    i = low_side[-1]
    j = peak + high_side[0]
    logf = np.log10(frequency)
    f_low = 10 ** np.interp(level, [decibels[i], decibels[i + 1]], [logf[i], logf[i + 1]])
    f_high = 10 ** np.interp(level, [decibels[j], decibels[j - 1]], [logf[j], logf[j - 1]])
    return f0, f0 / (f_high - f_low), peak_db


def magnitude_at(frequency, response, target):
    """Magnitude of a sampled response at one frequency, interpolated on log frequency."""
    frequency = np.asarray(frequency, float)
    magnitude = np.abs(np.asarray(response))
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency axis is not strictly rising")
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasurementError(f"{target} Hz lies outside the sweep")
    return float(np.interp(math.log10(target), np.log10(frequency), magnitude))


def integrate_psd(frequency, density, f_low, f_high):
    """RMS value of a power spectral density (V^2/Hz) between two frequencies.

    Each interval is integrated exactly as a power law, which is exact for a flat
    and for a 1/f spectrum.
    """
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency axis is not strictly rising")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasurementError("density is negative or not finite")
    if f_low < frequency[0] * (1 - 1e-9) or f_high > frequency[-1] * (1 + 1e-9):
        raise MeasurementError("band lies outside the sweep")
    total = 0.0
    for k in range(frequency.size - 1):
        a, b = max(frequency[k], f_low), min(frequency[k + 1], f_high)
        if b <= a:
            continue
        d0, d1 = density[k], density[k + 1]
        if d0 <= 0 or d1 <= 0:
            slope_total = 0.5 * (d0 + d1) * (b - a)
        else:
            # integrate on frequencies relative to the interval's start
            # A device whose density is round-off gives exponents in the thousands, and
            # absolute frequencies raised to them overflow.
            start = frequency[k]
            exponent = math.log(d1 / d0) / math.log(frequency[k + 1] / start)
            if abs(exponent + 1) < 1e-9:
                slope_total = d0 * start * math.log(b / a)
            else:
                slope_total = d0 * start * ((b / start) ** (exponent + 1) - (a / start) ** (exponent + 1)) \
                    / (exponent + 1)
        total += slope_total
    return math.sqrt(total)


def noise_shares(vectors, f_low, f_high):
    """Integrated output noise of each device, from ngspice's per-device spectra.

    Takes the (name, density) pairs of a noise1 plot saved with one point per
    summary. A device's total is the onoise_ vector whose name no longer name
    extends. Returns {device: rms volts}, largest first.
    """
    frequency = dict(vectors).get("frequency")
    if frequency is None:
        raise MeasurementError("no frequency vector")
    names = [name for name, _ in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = [name for name in names
              if not any(name != other and name.startswith(other) and name[len(other)] in "_ "
                         for other in names)]
    if not totals:
        raise MeasurementError("no per-device noise vectors")
    density = dict(vectors)
    shares = {name[len("onoise_"):]: integrate_psd(frequency, density[name] ** 2, f_low, f_high)
              for name in totals}
    return dict(sorted(shares.items(), key=lambda item: -item[1]))


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees and unity-gain frequency of a loop gain T.

    T is the returned signal over the injected one, positive at low frequency
    for negative feedback, so the margin is 180 degrees plus the phase of T at
    the first frequency where |T| falls to one.
    """
    frequency = np.asarray(frequency, float)
    loop_gain = np.asarray(loop_gain, complex)
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasurementError("loop gain is below one at the start of the sweep")
    if abs(np.angle(loop_gain[0], deg=True)) > 90:
        raise MeasurementError("loop gain is not positive at low frequency")
    crossing = np.flatnonzero(magnitude <= 1)
    if crossing.size == 0:
        raise MeasurementError("loop gain never falls to one")
    k = crossing[0]
    phase = np.degrees(np.unwrap(np.angle(loop_gain[:k + 1])))
    logf = np.log10(frequency[k - 1:k + 1])
    logm = np.log10(magnitude[k - 1:k + 1])
    share = (0 - logm[0]) / (logm[1] - logm[0])
    unity = 10 ** (logf[0] + share * (logf[1] - logf[0]))
    phase_at_unity = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180.0 + phase_at_unity, unity


# Trim and dynamic range

def choose_code(codes, centres, target=1000.0):
    """The trim code whose centre frequency lies nearest the target (lower code on a tie)."""
    if len(codes) == 0 or len(codes) != len(centres):
        raise MeasurementError("codes and centre frequencies do not pair up")
    if not all(math.isfinite(f) and f > 0 for f in centres):
        raise MeasurementError("a centre frequency is missing")
    pairs = sorted(zip(codes, centres))
    return min(pairs, key=lambda pair: (abs(pair[1] - target), pair[0]))[0]


def dynamic_range_db(amplitude_peak_mv, input_noise_uv):
    """RMS input at 1% THD over the rms input-referred noise, in dB."""
    if amplitude_peak_mv <= 0 or input_noise_uv <= 0:
        raise MeasurementError("amplitude and noise must be positive")
    return 20 * math.log10(amplitude_peak_mv / math.sqrt(2) * 1e3 / input_noise_uv)


# Transconductor

THERMAL_VOLTAGE_PER_KELVIN = 1.380649e-23 / 1.602176634e-19


def uniform_sweep(x, y):
    """A DC sweep as float arrays, refused unless its input steps are equal and rising."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 9:
        raise MeasurementError("sweep is too short or its columns differ in length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("sweep holds a value that is not finite")
    step = np.diff(x)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise MeasurementError("sweep steps are not equal and rising")
    if not x[0] < 0 < x[-1]:
        raise MeasurementError("sweep does not span zero")
    return x, y


def local_slope(x, y, half_width=4):
    """Slope of a uniform sweep at its inner points, from a least-squares line over 2k+1 points."""
    x, y = uniform_sweep(x, y)
    if x.size < 2 * half_width + 3:
        raise MeasurementError("sweep is shorter than the slope window")
    offsets = np.arange(-half_width, half_width + 1)
    weights = offsets / (np.sum(offsets ** 2) * (x[1] - x[0]))
    return x[half_width:-half_width], np.correlate(y, weights, mode="valid")


def slope_at_zero(x, y, half_width=4):
    """Slope of a sweep at zero input, such as G from Iout(Vd)."""
    inner, slope = local_slope(x, y, half_width)
    if not inner[0] < 0 < inner[-1]:
        raise MeasurementError("zero input lies outside the slope window")
    return float(np.interp(0.0, inner, slope))


def input_offset(x, y):
    """Input at which the output crosses zero, taking the crossing nearest zero input."""
    x, y = uniform_sweep(x, y)
    signs = np.sign(y)
    crossings = []
    for k in np.flatnonzero(signs[:-1] * signs[1:] <= 0):
        if y[k] == y[k + 1]:
            continue
        crossings.append(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))
    if not crossings:
        raise MeasurementError("output never crosses zero in the sweep")
    return float(min(crossings, key=abs))


def linear_range(x, y, fall=0.01, half_width=4):
    """Inputs below and above zero at which the slope has fallen by a fraction from its value at zero.

    Returns (negative, positive), each the first crossing met walking out from zero.
    """
    inner, slope = local_slope(x, y, half_width)
    reference = slope_at_zero(x, y, half_width)
    if reference <= 0:
        raise MeasurementError("slope at zero input is not positive")
    level = (1 - fall) * reference
    edges = []
    for side in (np.flatnonzero(inner < 0)[::-1], np.flatnonzero(inner > 0)):
        low = [k for k in side if slope[k] < level]
        if not low:
            raise MeasurementError(f"slope does not fall by {100 * fall:g} % within the sweep")
        k = low[0]
        j = k + 1 if inner[k] < 0 else k - 1
        share = (level - slope[j]) / (slope[k] - slope[j])
        edges.append(float(inner[j] + share * (inner[k] - inner[j])))
    return edges[0], edges[1]


def characteristic_thd(x, y, amplitude, samples=512, harmonics=15):
    """THD of the output when a sine of the given peak drives a static characteristic about zero."""
    x, y = uniform_sweep(x, y)
    if not 0 < amplitude <= min(-x[0], x[-1]):
        raise MeasurementError(f"amplitude {amplitude} lies outside the sweep")
    phase = 2 * math.pi * (np.arange(samples) + 0.5) / samples
    output = np.interp(amplitude * np.sin(phase), x, y)
    return thd(phase / (2 * math.pi), output, 1.0, harmonics)


def thd_amplitude(x, y, target=0.01, low=0.005, resolution=2e-5):
    """Input peak amplitude in volts at which the characteristic's THD reaches the target."""
    x, y = uniform_sweep(x, y)
    high = min(-x[0], x[-1])
    amplitude, sweep = amplitude_at_thd(lambda a: characteristic_thd(x, y, a), low, high, target,
                                        resolution, steps=12)
    if max(distortion for _, distortion in sweep) < target:
        raise MeasurementError(f"THD stays under {100 * target:g} % up to {high} V")
    if amplitude <= low:
        raise MeasurementError(f"THD is already {100 * target:g} % at {low} V")
    return amplitude


def kappa(transconductance, tail_current, kelvin):
    """Slope factor from G = kappa Ib / (3 UT) of the diffusor-degenerated pair."""
    if transconductance <= 0 or tail_current <= 0 or kelvin <= 0:
        raise MeasurementError("transconductance, tail current and temperature must be positive")
    return 3 * THERMAL_VOLTAGE_PER_KELVIN * kelvin * transconductance / tail_current


def dc_gain_db(transconductance, output_conductance):
    """G over the output conductance, in dB."""
    if transconductance <= 0 or output_conductance <= 0:
        raise MeasurementError("transconductance and output conductance must be positive")
    return 20 * math.log10(transconductance / output_conductance)


def mirror_doublet(frequency, response, floor=0.75):
    """Pole and zero in Hz of G (1 + s/wz) / (1 + s/wp) fitted to a transconductance response.

    The fit runs from the lowest frequency up to where the magnitude first falls
    below floor of its value there.
    """
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    if frequency.size < 5 or frequency.shape != response.shape or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency axis is not strictly rising")
    if not np.all(np.isfinite(response)) or response[0] == 0:
        raise MeasurementError("response is missing or not finite")
    ratio = response / response[0]
    below = np.flatnonzero(np.abs(ratio) < floor)
    if below.size == 0:
        raise MeasurementError(f"response never falls to {floor:g} of its DC value")
    band = slice(0, below[0])
    if below[0] < 4:
        raise MeasurementError("too few points below the mirror pole")
    # solve H = G + s G/wz - s H/wp for G, G/wz and 1/wp
    s = 2j * math.pi * frequency[band]
    basis = np.column_stack([np.ones_like(s), s, -s * response[band]])
    (gain, lead, tau_pole), *_ = np.linalg.lstsq(np.vstack([basis.real, basis.imag]),
                                                 np.concatenate([response[band].real, response[band].imag]),
                                                 rcond=None)
    tau_zero = lead / gain if gain != 0 else -1.0
    if not (tau_pole > 0 and tau_zero > 0):
        raise MeasurementError("fitted pole or zero is not in the left half plane")
    return 1 / (2 * math.pi * tau_pole), 1 / (2 * math.pi * tau_zero)
