"""TARQ model parameter fit"""

import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))
import measure  # noqa: E402
from measure import MeasurementError  # noqa: E402

SIZES = {"half": "small", "full": "large"}
OTA_KEYS = ("isat_a", "slope_per_v", "shape", "offset_v", "bias_a", "cm_per_v", "charge_inp_f_per_v",
            "charge_inn_f_per_v", "gout_s", "pole_hz", "zero_hz")
KEYS = tuple(f"{size}_{key}" for size in SIZES for key in OTA_KEYS) + (
    "c1_f", "c2_f", "buffer_gain", "buffer_pole_hz")
CLIP = 40.0
# the tone of bench/gm.sp's transient (Vtone)
TONE_V = 0.02
TONE_HZ = 1e3


def curve(vd, isat, slope, shape, offset, bias):
    """I = I0 + Isat sinh(a x) / (b + cosh(a x)) with x = vd - offset."""
    u = np.clip(slope * (np.asarray(vd, float) - offset), -CLIP, CLIP)
    return bias + isat * np.sinh(u) / (shape + np.cosh(u))


def characteristic(vd, current, iterations=200):
    """Isat, a, b, the input offset and I0 of the saturating curve fitted to a DC sweep.

    I0 sets the two saturated levels apart from zero by the same amount, as a
    mirror ratio off unity does. Levenberg-Marquardt, started from the measured
    slope and offset with the ideal shape b = 2 and no I0. Returns (parameters,
    rms residual over Isat).
    """
    vd, current = measure.uniform_sweep(vd, current)
    offset = measure.input_offset(vd, current)
    slope_zero = measure.slope_at_zero(vd, current)
    isat = float(np.max(np.abs(current)))
    if slope_zero <= 0 or isat <= 0:
        raise MeasurementError("sweep has no positive slope at zero input")
    params = np.array([isat, 3 * slope_zero / isat, 2.0, offset, 0.0])
    scale = np.array([isat, params[1], 1.0, 1e-3, isat])

    def residual(p):
        return curve(vd, *p) - current

    def jacobian(p):
        isat, slope, shape, offset, _ = p
        u = np.clip(slope * (vd - offset), -CLIP, CLIP)
        s, c = np.sinh(u), np.cosh(u)
        d = shape + c
        du = isat * (shape * c + 1) / d ** 2
        return np.column_stack([s / d, du * (vd - offset), -isat * s / d ** 2, -du * slope,
                                np.ones_like(vd)]) * scale

    damping = 1e-3
    cost = float(np.sum(residual(params) ** 2))
    for _ in range(iterations):
        j = jacobian(params)
        r = residual(params)
        a = j.T @ j
        step = np.linalg.solve(a + damping * np.diag(np.diag(a)), -j.T @ r) * scale
        trial = params + step
        trial_cost = float(np.sum(residual(trial) ** 2)) if trial[0] > 0 and trial[1] > 0 and trial[2] > -1 \
            else math.inf
        if trial_cost < cost:
            converged = cost - trial_cost < 1e-12 * cost
            params, cost, damping = trial, trial_cost, damping / 3
            if converged:
                break
        else:
            damping *= 10
            if damping > 1e12:
                break
    rms = math.sqrt(cost / vd.size) / params[0]
    return dict(zip(("isat_a", "slope_per_v", "shape", "offset_v", "bias_a"), map(float, params))), rms


def common_mode(vd, current, fitted, span=0.1):
    """Relative change of the characteristic per volt of input common mode.

    The sweep drives one input by vd with the other held, so the common mode
    is vd / 2, and I = f(vd) (1 + k vd / 2) with f the characteristic fitted
    to the differential sweep. k is the least-squares value over |vd| <= span.
    """
    vd, current = measure.uniform_sweep(vd, current)
    inside = np.abs(vd) <= span
    if np.count_nonzero(inside) < 10:
        raise MeasurementError("too few points of the single-input sweep near zero")
    keys = ("isat_a", "slope_per_v", "shape", "offset_v", "bias_a")
    differential = curve(vd[inside], *(fitted[key] for key in keys))
    basis = differential * vd[inside] / 2
    if not np.any(basis):
        raise MeasurementError("the fitted characteristic is flat")
    return float(np.sum((current[inside] - differential) * basis) / np.sum(basis * basis))


def charge(time, current, amplitude, frequency):
    """Coefficient q of a charge q v^2 that one driven input sends to the output.

    The input is v = A sin(wt), so d(q v^2)/dt = q A^2 w sin(2wt). q is the
    sin(2wt) part of the output current over whole periods, by least squares
    against a constant and the first three harmonics, divided by A^2 w. The
    cos(2wt) part is the static curve's, which the DC sweeps give.
    """
    time = np.asarray(time, float)
    current = np.asarray(current, float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 50:
        raise MeasurementError("tone run is too short or its columns differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasurementError("tone run holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("tone run's time does not rise")
    if amplitude <= 0 or frequency <= 0:
        raise MeasurementError("tone amplitude and frequency must be positive")
    periods = math.floor((time[-1] - time[0]) * frequency + 1e-9)
    if periods < 2:
        raise MeasurementError("tone run holds fewer than two whole periods")
    inside = time <= time[0] + periods / frequency + 1e-12
    w = 2 * math.pi * frequency
    t = time[inside]
    basis = [np.ones_like(t)]
    for k in (1, 2, 3):
        basis += [np.sin(k * w * t), np.cos(k * w * t)]
    coefficients, *_ = np.linalg.lstsq(np.array(basis).T, current[inside], rcond=None)
    return float(coefficients[3] / (amplitude ** 2 * w))


def doublet(fit, frequency):
    """G (1 + s/wz) / (1 + s/wp) of one fitted transconductor."""
    s = 2j * math.pi * np.asarray(frequency, float)
    g = fit["isat_a"] * fit["slope_per_v"] / (1 + fit["shape"])
    return g * (1 + s / (2 * math.pi * fit["zero_hz"])) / (1 + s / (2 * math.pi * fit["pole_hz"]))


def transconductor(sweep, output, response, tone, size):
    """Parameters of one size from the gm bench's DC sweep, held-output sweep, AC response and tone run.

    The tone run drives inn of the differential copy and inp of the one-input copy.
    """
    column = f"i_{size}"
    fitted, rms = characteristic(sweep["scale"], sweep[column])
    if rms > 0.01:
        raise MeasurementError(f"{size} characteristic fits only to {100 * rms:.2f} % of Isat")
    fitted["cm_per_v"] = common_mode(sweep["scale"], sweep[f"i_se_{size}"], fitted)
    fitted["charge_inp_f_per_v"] = charge(tone["scale"], tone[f"i_se_{size}"], TONE_V, TONE_HZ)
    fitted["charge_inn_f_per_v"] = charge(tone["scale"], tone[column], TONE_V, TONE_HZ)
    fitted["gout_s"] = -measure.slope_at_zero(output["scale"], output[column])
    if fitted["gout_s"] <= 0:
        raise MeasurementError(f"{size} output conductance is not positive")
    fitted["pole_hz"], fitted["zero_hz"] = measure.mirror_doublet(response["scale"], response[column])
    return fitted, rms


def capacitance(frequency, admittance, at=1e3, ota=None):
    """Capacitance in farads from the imaginary part of a node admittance at one frequency.

    The transconductor that feeds the node back onto itself (G4 on v1) adds the
    imaginary part of its own doublet, which the model carries already, so it is
    taken out.
    """
    frequency = np.asarray(frequency, float)
    admittance = np.asarray(admittance, complex)
    if frequency.size < 2 or frequency.shape != admittance.shape or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("admittance sweep is not a rising frequency axis")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at} Hz lies outside the admittance sweep")
    susceptance = float(np.interp(math.log10(at), np.log10(frequency), admittance.imag))
    if ota is not None:
        susceptance -= float(doublet(ota, [at])[0].imag)
    value = susceptance / (2 * math.pi * at)
    if value <= 0:
        raise MeasurementError("node capacitance is not positive")
    return value


def follower(frequency, gain):
    """DC gain and -3 dB frequency of the output follower's closed-loop response."""
    frequency = np.asarray(frequency, float)
    magnitude = np.abs(np.asarray(gain, complex))
    if frequency.size < 3 or frequency.shape != magnitude.shape or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("follower sweep is not a rising frequency axis")
    level = magnitude[0] / math.sqrt(2)
    below = np.flatnonzero(magnitude < level)
    if not 0 < magnitude[0] <= 1.5 or below.size == 0 or below[0] == 0:
        raise MeasurementError("follower response has no -3 dB point in the sweep")
    k = below[0]
    logf = np.log10(frequency[k - 1:k + 1])
    pole = 10 ** np.interp(level, magnitude[k - 1:k + 1][::-1], logf[::-1])
    return float(magnitude[0]), float(pole)


def write_params(path, params):
    """Write one 'name value' line per model parameter, refusing a missing one."""
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise MeasurementError(f"model parameters missing: {', '.join(missing)}")
    bad = [key for key in KEYS if not math.isfinite(params[key])]
    if bad:
        raise MeasurementError(f"model parameters not finite: {', '.join(bad)}")
    pathlib.Path(path).write_text("".join(f"{key} {params[key]:.9e}\n" for key in KEYS))


def read_params(path):
    """Model parameters from a file that write_params made."""
    try:
        lines = pathlib.Path(path).read_text().split("\n")
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    params = {}
    for line in filter(str.strip, lines):
        words = line.split()
        try:
            if len(words) != 2 or words[0] not in KEYS or words[0] in params:
                raise ValueError(line)
            params[words[0]] = float(words[1])
        except ValueError as error:
            raise MeasurementError(f"{path}: unparsed line {line!r}") from error
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    return params
