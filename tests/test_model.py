"""Model and parameter fit tests"""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import bench  # noqa: E402
import measure  # noqa: E402
import records  # noqa: E402
import fit  # noqa: E402
import model  # noqa: E402
from measure import MeasurementError  # noqa: E402

G = 30e-9
F0 = 1e3
C = G / (2 * math.pi * F0)
SLOPE = 33.0
SHAPE = 2.0


def ideal_params(**changes):
    """A channel with G2 = G3 = G, G1 = G4 = G/2, C1 = C2 = C and no parasitics."""
    params = {}
    for size, g in (("half", G / 2), ("full", G)):
        params.update({f"{size}_isat_a": g * (1 + SHAPE) / SLOPE, f"{size}_slope_per_v": SLOPE,
                       f"{size}_shape": SHAPE, f"{size}_offset_v": 0.0, f"{size}_bias_a": 0.0, f"{size}_cm_per_v": 0.0,
                       f"{size}_charge_inp_f_per_v": 0.0, f"{size}_charge_inn_f_per_v": 0.0,
                       f"{size}_gout_s": 0.0, f"{size}_pole_hz": 1e9, f"{size}_zero_hz": 1e9})
    params.update(c1_f=C, c2_f=C, buffer_gain=1.0, buffer_pole_hz=1e9)
    params.update(changes)
    return params


@pytest.fixture(scope="module")
def executable(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model"))


@pytest.fixture
def params(tmp_path):
    path = tmp_path / "params.txt"
    fit.write_params(path, ideal_params())
    return path


# Model runs with known answers

def test_model_centre_q_and_gain(executable, params, tmp_path):
    figures = model.pulse_figures(executable, params, tmp_path)
    for column in ("four", "three"):
        f0, q, peak = figures[column]
        print(f"{column}: f0 {f0:.3f} Hz, Q {q:.4f}, peak {peak:+.4f} dB")
        assert f0 == pytest.approx(F0, rel=0.005)
        assert q == pytest.approx(2.0, rel=0.01)
        assert abs(peak) < 0.05


def test_model_centre_follows_capacitance(executable, tmp_path):
    path = tmp_path / "params.txt"
    fit.write_params(path, ideal_params(c1_f=2 * C, c2_f=2 * C))
    f0, q, _ = model.pulse_figures(executable, path, tmp_path)["four"]
    assert f0 == pytest.approx(F0 / 2, rel=0.005)
    assert q == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_large_input_saturates_at_tail_current(executable, params, tmp_path, sign):
    record = model.run(executable, params, tmp_path / "step.txt", pulse_v=sign * 1.0, pulse_on=1e-3,
                       pulse_width=1.0, stop=3e-3, every=10)
    isat = ideal_params()["half_isat_a"]
    assert sign * record["i1"][-1] == pytest.approx(isat, rel=1e-3)
    assert np.max(np.abs(record["i1"])) <= isat * (1 + 1e-9)


def test_three_transconductors_lose_damping_when_g1_saturates(executable, params, tmp_path):
    # Under a 400 mV tone the saturated G1 no longer damps v1 in the three-transconductor channel,
    # so its output swings about 40 % further; with G1 wired as in four, both would be equal.
    record = model.run(executable, params, tmp_path / "tone.txt", tone1_v=0.4, tone1_hz=F0, stop=20e-3)
    last = record["time"] > 10e-3
    assert np.ptp(record["three"][last]) > 1.2 * np.ptp(record["four"][last])


# Parameter files

@pytest.mark.parametrize("damage", ["missing file", "missing key", "garbled value", "unknown key",
                                    "twice", "negative capacitance"])
def test_model_refuses_bad_parameter_file(executable, tmp_path, damage):
    path = tmp_path / "params.txt"
    lines = [f"{key} {value:.9e}" for key, value in ideal_params().items()]
    if damage == "missing key":
        lines = lines[1:]
    elif damage == "garbled value":
        lines[3] = lines[3].split()[0] + " 1.0x-3"
    elif damage == "unknown key":
        lines.append("c3_f 1e-12")
    elif damage == "twice":
        lines.append(lines[0])
    elif damage == "negative capacitance":
        lines = [line if not line.startswith("c1_f") else "c1_f -1e-11" for line in lines]
    if damage != "missing file":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model.ModelError):
        model.run(executable, path, tmp_path / "out.txt", stop=1e-4)


def test_parameter_file_round_trip(tmp_path):
    fit.write_params(tmp_path / "params.txt", ideal_params())
    assert fit.read_params(tmp_path / "params.txt") == pytest.approx(ideal_params(), rel=1e-8)


@pytest.mark.parametrize("damage", ["missing", "garbled", "not finite"])
def test_parameter_writer_and_reader_refuse_bad_values(tmp_path, damage):
    params = ideal_params()
    if damage == "missing":
        del params["c2_f"]
    elif damage == "not finite":
        params["c2_f"] = math.nan
    if damage == "garbled":
        fit.write_params(tmp_path / "params.txt", params)
        text = (tmp_path / "params.txt").read_text().replace("e-12", "x-12", 1)
        (tmp_path / "params.txt").write_text(text)
        with pytest.raises(MeasurementError):
            fit.read_params(tmp_path / "params.txt")
    else:
        with pytest.raises(MeasurementError):
            fit.write_params(tmp_path / "params.txt", params)


# Fits

def test_characteristic_fit_recovers_known_curve():
    vd = np.arange(-0.25, 0.25 + 1e-9, 0.5e-3)
    known = {"isat_a": 3.3e-9, "slope_per_v": 29.0, "shape": 1.97, "offset_v": -1.5e-3, "bias_a": -1.1e-10}
    fitted, rms = fit.characteristic(vd, fit.curve(vd, *known.values()))
    assert rms < 1e-6
    for key, value in known.items():
        assert fitted[key] == pytest.approx(value, rel=1e-3, abs=1e-6 if key == "offset_v" else 0)


@pytest.mark.parametrize("damage", ["nan", "uneven", "flat", "reversed"])
def test_characteristic_fit_refuses_bad_sweep(damage):
    vd = np.arange(-0.25, 0.25 + 1e-9, 0.5e-3)
    current = fit.curve(vd, 3e-9, 33.0, 2.0, 0.0, 0.0)
    if damage == "nan":
        current[10] = math.nan
    elif damage == "uneven":
        vd = vd * (1 + 0.01 * np.sin(np.arange(vd.size)))
    elif damage == "flat":
        current = np.full_like(vd, 1e-12)
    elif damage == "reversed":
        current = -current
    with pytest.raises(MeasurementError):
        fit.characteristic(vd, current)


@pytest.mark.parametrize("known", [-0.04, 0.09])
def test_common_mode_fit_recovers_known_slope(known):
    vd = np.arange(-0.25, 0.25 + 1e-9, 0.5e-3)
    shape = {"isat_a": 3e-9, "slope_per_v": 33.0, "shape": 2.0, "offset_v": 0.0, "bias_a": 0.0}
    single = fit.curve(vd, *shape.values()) * (1 + known * vd / 2)
    found = fit.common_mode(vd, single, shape)
    print(f"common mode {known:+.3f} /V fitted as {found:+.5f} /V")
    assert found == pytest.approx(known, rel=1e-3)


def test_common_mode_fit_sees_the_sweep_turned_round():
    vd = np.arange(-0.25, 0.25 + 1e-9, 0.5e-3)
    shape = {"isat_a": 3e-9, "slope_per_v": 33.0, "shape": 2.0, "offset_v": 0.0, "bias_a": 0.0}
    single = fit.curve(vd, *shape.values()) * (1 + 0.05 * vd / 2)
    assert fit.common_mode(vd, single[::-1] * -1, shape) == pytest.approx(-0.05, rel=1e-3)


@pytest.mark.parametrize("damage", ["nan", "short"])
def test_common_mode_fit_refuses_bad_sweep(damage):
    vd = np.arange(-0.25, 0.25 + 1e-9, 0.5e-3)
    shape = {"isat_a": 3e-9, "slope_per_v": 33.0, "shape": 2.0, "offset_v": 0.0, "bias_a": 0.0}
    single = fit.curve(vd, *shape.values())
    if damage == "nan":
        single[20] = math.nan
    else:
        vd, single = vd[:5] + 0.2, single[:5]
    with pytest.raises(MeasurementError):
        fit.common_mode(vd, single, shape)


def tone_run(q, start=1e-3, periods=5, points=400, uneven=False):
    """The output current of a transconductor driven by 20 mV at 1 kHz on one input."""
    w = 2 * math.pi * 1e3
    time = start + np.arange(periods * points + 1) / (points * 1e3)
    if uneven:
        time = time + 0.3 / (points * 1e3) * np.sin(np.arange(time.size))
    current = (32e-9 * 0.02 * np.sin(w * time) + 2e-13 * np.cos(2 * w * time)
               + q * 0.02 ** 2 * w * np.sin(2 * w * time) + 1e-13 * np.sin(3 * w * time))
    return time, current


@pytest.mark.parametrize("known", [-3.2e-13, 6.8e-13])
@pytest.mark.parametrize("uneven", [False, True])
def test_charge_fit_recovers_known_q(known, uneven):
    time, current = tone_run(known, uneven=uneven)
    found = fit.charge(time, current, 0.02, 1e3)
    print(f"charge {known * 1e15:+.1f} fF/V fitted as {found * 1e15:+.4f} fF/V")
    assert found == pytest.approx(known, rel=1e-3)


def test_charge_fit_reads_the_amplitude_squared():
    time, current = tone_run(5e-13)
    assert fit.charge(time, current, 0.04, 1e3) == pytest.approx(5e-13 / 4, rel=1e-3)


@pytest.mark.parametrize("damage", ["nan", "short", "falling", "no amplitude"])
def test_charge_fit_refuses_bad_run(damage):
    time, current = tone_run(5e-13)
    amplitude = 0.02
    if damage == "nan":
        current[100] = math.nan
    elif damage == "short":
        time, current = time[:600], current[:600]
    elif damage == "falling":
        time = time[::-1]
    else:
        amplitude = 0.0
    with pytest.raises(MeasurementError):
        fit.charge(time, current, amplitude, 1e3)


def test_charge_term_gives_the_second_harmonic_of_the_resonator(executable, tmp_path):
    """G1's charge q sends q A^2 w at 2w into v1, which the resonator passes at 1 / sqrt(10) of 1 / G4.

    For q = 200 fF/V, A = 20 mV and G4 = 15 nS that is 5.03 pA and 0.053 % of the fundamental.
    """
    frequency = 1e3
    thd = {}
    for q in (0.0, 2e-13, 4e-13):
        params = tmp_path / "params.txt"
        fit.write_params(params, ideal_params(half_charge_inp_f_per_v=q))
        record = model.run(executable, params, tmp_path / "tone.txt", tone1_v=0.02, tone1_hz=frequency,
                           stop=30e-3 + 10 / frequency, every=5)
        thd[q] = measure.settled_thd(record["time"], record["four"], frequency, 10)
    added = {q: math.sqrt(thd[q] ** 2 - thd[0.0] ** 2) for q in (2e-13, 4e-13)}
    expected = 2e-13 * 0.02 ** 2 * 2 * math.pi * frequency / (G / 2) / math.sqrt(10) / 0.02
    print(f"added distortion {100 * added[2e-13]:.4f} % and {100 * added[4e-13]:.4f} %, "
          f"expected {100 * expected:.4f} % for 200 fF/V")
    assert added[2e-13] == pytest.approx(expected, rel=0.05)
    assert added[4e-13] == pytest.approx(2 * expected, rel=0.05)


def test_capacitance_takes_out_the_damping_doublet():
    frequency = np.geomspace(100, 1e5, 31)
    ota = dict(ideal_params(), **{"half_pole_hz": 1e5, "half_zero_hz": 3e5})
    ota = {key[len("half_"):]: value for key, value in ota.items() if key.startswith("half_")}
    admittance = 2j * math.pi * frequency * 10e-12 + fit.doublet(ota, frequency) + 0.04e-9
    assert fit.capacitance(frequency, admittance, ota=ota) == pytest.approx(10e-12, rel=1e-4)
    assert fit.capacitance(frequency, admittance) == pytest.approx(10e-12 - G / 2 * (1 / 1e5 - 1 / 3e5) / (2 * math.pi),
                                                                   rel=1e-3)


@pytest.mark.parametrize("damage", ["outside", "negative"])
def test_capacitance_refuses_bad_sweep(damage):
    frequency = np.geomspace(100, 1e4, 21)
    admittance = 2j * math.pi * frequency * 10e-12
    with pytest.raises(MeasurementError):
        if damage == "outside":
            fit.capacitance(frequency, admittance, at=50.0)
        else:
            fit.capacitance(frequency, -admittance)


def test_follower_gain_and_pole():
    frequency = np.geomspace(100, 1e7, 51)
    response = 0.9993 / (1 + 1j * frequency / 40e3)
    gain, pole = fit.follower(frequency, response)
    assert gain == pytest.approx(0.9993, rel=1e-5)
    assert pole == pytest.approx(40e3, rel=0.02)


def test_follower_refuses_a_response_without_corner():
    frequency = np.geomspace(100, 1e4, 21)
    with pytest.raises(MeasurementError):
        fit.follower(frequency, np.ones_like(frequency))


# Agreement figure

@pytest.mark.parametrize("model_f0, transistor_f0, expected", [(1030.0, 1000.0, 3.0), (1000.0, 1030.0, -2.9126)])
def test_error_pct_sign_and_size(model_f0, transistor_f0, expected):
    assert bench.error_pct(model_f0, transistor_f0) == pytest.approx(expected, abs=1e-3)


def test_error_pct_refuses_missing_figure():
    with pytest.raises(MeasurementError):
        bench.error_pct(0.0, 1000.0)


def test_record_reader_refuses_garbled_record(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("time vin v1 v2 four three i1\n0 0 0 0 0 0 0\n1e-6 0 0 0 x 0 0\n")
    with pytest.raises(MeasurementError):
        model.read_record(path)


# THD crossing of the records

def test_crossing_interpolates_on_log_scales():
    assert records.crossing([5, 10, 20, 40], [0.001, 0.005, 0.02, 0.05]) == pytest.approx(10 * 2 ** 0.5)
    assert records.crossing([5, 10, 20], [0.001, 0.002, 0.005]) is None


@pytest.mark.parametrize("amplitudes, distortions", [([5, 10], [0.001]), ([5, 10], [0.02, 0.05]),
                                                     ([10, 5], [0.001, 0.02]), ([5, 10], [math.nan, 0.02])])
def test_crossing_refuses_bad_sweeps(amplitudes, distortions):
    with pytest.raises(MeasurementError):
        records.crossing(amplitudes, distortions)
