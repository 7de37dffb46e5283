"""Measurement code tests"""

import math
import pathlib
import sys
import warnings

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))
import measure  # noqa: E402
import post  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
STEP = 1e-5


def tone(time, amplitude, frequency, start=0.0):
    return amplitude * np.sin(2 * math.pi * frequency * (time - start))


def bandpass(signal, f0=1e3, q=2.0, gain=1.0, rate=1 / STEP):
    """Bilinear-transform biquad of (w0/Q) s / (s^2 + (w0/Q) s + w0^2)."""
    w0 = 2 * rate * math.tan(math.pi * f0 / rate)
    k = 2 * rate
    b0 = gain * w0 / q * k
    a0 = k * k + w0 / q * k + w0 * w0
    a1 = 2 * w0 * w0 - 2 * k * k
    a2 = k * k - w0 / q * k + w0 * w0
    out = np.zeros_like(signal)
    x1 = x2 = y1 = y2 = 0.0
    for n, x in enumerate(signal):
        y = (b0 * x - b0 * x2 - a1 * y1 - a2 * y2) / a0
        out[n] = y
        x2, x1, y2, y1 = x1, x, y1, y
    return out


def stress_input(time, t_on=10e-3, t_off=48.10e-3):
    burst = np.where((time >= t_on) & (time <= t_off), tone(time, 0.4, 105.0, t_on), 0.0)
    return tone(time, 0.05, 1e3) + burst


def envelope_record(time, envelope):
    return envelope * tone(time, 0.05, 1e3)


def damaged(folder, case, damage):
    """A copy of a case file with one value garbled, cut short, or never written."""
    lines = (CASES / case).read_text().splitlines(keepends=True)
    target = folder / f"{damage}_{case}"
    if damage == "garbled":
        row = next(k for k, line in enumerate(lines) if "e-0" in line)
        lines[row] = lines[row].replace("e-0", "x-0", 1)
        target.write_text("".join(lines))
    elif damage == "short":
        target.write_text("".join(lines[:len(lines) // 3 or 1]))
    return target


# Reading ngspice tables

def test_read_table_real_and_complex():
    table = measure.read_table(CASES / "wrdata_ac.txt", ["v(b)", "v(a)"])
    assert table["scale"][0] == pytest.approx(100.0)
    assert table["v(b)"][0] == pytest.approx(0.7169568 - 0.45047724j)
    assert table["v(a)"][1] == pytest.approx(1.0)


@pytest.mark.parametrize("damage", ["garbled", "short", "missing"])
def test_read_table_refuses_bad_files(tmp_path, damage):
    with pytest.raises(measure.MeasurementError):
        measure.read_table(damaged(tmp_path, "wrdata_ac.txt", damage), ["v(b)"])


def test_read_table_refuses_missing_column():
    with pytest.raises(measure.MeasurementError):
        measure.read_table(CASES / "wrdata_ac.txt", ["v(out)"])


def test_resample_refuses_unordered_time():
    with pytest.raises(measure.MeasurementError):
        measure.resample([0.0, 2e-6, 1e-6], [0.0, 1.0, 2.0], 1e-6)


# Tone tracking

def test_tone_beside_105_hz_reads_true():
    time = np.arange(0, 20e-3, STEP)
    record = tone(time, 0.05, 1e3) + tone(time, 0.02, 105.0, 3e-3)
    _, amplitudes = measure.track_tone(time, record)
    assert np.max(np.abs(20 * np.log10(amplitudes / 0.05))) < 0.05


def test_amplitude_step_followed_within_2_ms():
    time = np.arange(0, 30e-3, STEP)
    record = envelope_record(time, np.where(time < 20e-3, 1.0, 2.0))
    starts, amplitudes = measure.track_tone(time, record)
    after = np.flatnonzero(starts >= 20e-3 - 1e-9)[0]
    assert 20 * math.log10(amplitudes[after] / 0.1) == pytest.approx(0, abs=0.05)
    straddling = np.flatnonzero(starts >= 19e-3 - 1e-9)[0]
    assert 0.05 * 1.2 < amplitudes[straddling] < 0.1 * 0.9


# Stress figures

def test_linear_bandpass_reads_no_rise():
    time = np.arange(0, 58.1e-3 + STEP / 2, STEP)
    output = bandpass(stress_input(time))
    rise, recovery, recovered = measure.stress_figures(time, output)
    assert recovered
    assert rise < 0.1
    assert recovery < 2.5


def test_known_rise_and_recovery():
    time = np.arange(0, 58.1e-3 + STEP / 2, STEP)
    envelope = np.where((time >= 10e-3) & (time < 48.10e-3 + 3e-3), 10 ** (3 / 20), 1.0)
    rise, recovery, recovered = measure.stress_figures(time, envelope_record(time, envelope))
    assert rise == pytest.approx(3.0, abs=0.05)
    assert recovered
    assert 4.2 < recovery < 4.7


def test_dip_is_no_rise():
    time = np.arange(0, 58.1e-3 + STEP / 2, STEP)
    envelope = np.where((time >= 10e-3) & (time < 48.10e-3), 10 ** (-3 / 20), 1.0)
    rise, _, _ = measure.stress_figures(time, envelope_record(time, envelope))
    assert rise < 0.05


@pytest.mark.parametrize("first, second", [(2.0, 4.0), (4.0, 2.0)])
def test_rise_takes_the_larger_bump(first, second):
    time = np.arange(0, 58.1e-3 + STEP / 2, STEP)
    envelope = np.ones_like(time)
    envelope[(time >= 15e-3) & (time < 20e-3)] = 10 ** (first / 20)
    envelope[(time >= 30e-3) & (time < 35e-3)] = 10 ** (second / 20)
    rise, _, _ = measure.stress_figures(time, envelope_record(time, envelope))
    assert rise == pytest.approx(4.0, abs=0.05)


def test_unsettled_record_is_not_recovered():
    time = np.arange(0, 58.1e-3 + STEP / 2, STEP)
    envelope = np.where(time >= 10e-3, 2.0, 1.0)
    _, recovery, recovered = measure.stress_figures(time, envelope_record(time, envelope))
    assert not recovered
    assert recovery == pytest.approx(10.0, abs=0.01)


def test_short_record_fails():
    time = np.arange(0, 30e-3, STEP)
    with pytest.raises(measure.MeasurementError):
        measure.stress_figures(time, tone(time, 0.05, 1e3))


# Distortion

def test_settled_thd_reads_the_last_periods():
    time = np.arange(0, 30e-3, 1e-6)
    settled = np.sin(2 * math.pi * 1e3 * time) + 0.02 * np.sin(2 * math.pi * 3e3 * time)
    record = np.where(time < 15e-3, 5 * np.sin(2 * math.pi * 2e3 * time), settled)
    assert measure.settled_thd(time, record, 1e3) == pytest.approx(0.02, rel=1e-3)
    assert measure.settled_thd(time, record, 1e3, periods=20) > 0.05


def test_settled_thd_refuses_a_garbled_time_axis():
    time = np.arange(0, 20e-3, 1e-6)
    with pytest.raises(measure.MeasurementError):
        measure.settled_thd(time[::-1], np.sin(2 * math.pi * 1e3 * time), 1e3)


def test_thd_known_harmonics():
    time = np.arange(0, 10e-3, STEP)
    record = tone(time, 0.1, 1e3) + tone(time, 0.001, 3e3) + 0.3
    assert measure.thd(time, record, 1e3) == pytest.approx(0.01, rel=1e-4)
    record = tone(time, 0.001, 1e3) + tone(time, 0.1, 3e3)
    assert measure.thd(time, record, 1e3) == pytest.approx(100, rel=1e-4)


def test_search_finds_the_crossing():
    amplitude, sweep = measure.amplitude_at_thd(lambda a: 0.01 * (a / 100) ** 2, 20, 300)
    assert amplitude == pytest.approx(100, abs=0.5)
    assert sweep[0][0] == pytest.approx(20)


def test_search_needs_few_runs_on_a_power_law():
    # five grid points up to the bracket, then one pair about the predicted crossing
    amplitude, sweep = measure.amplitude_at_thd(lambda a: 0.01 * (a / 107) ** 2.4, 20, 300)
    assert amplitude == pytest.approx(107, abs=0.5)
    assert len(sweep) <= 7


def test_search_reaches_the_resolution_off_a_power_law():
    def bent(a):
        return 0.01 * (a / 80) ** 2 if a < 80 else 0.01 * (a / 80) ** 6
    amplitude, sweep = measure.amplitude_at_thd(bent, 20, 300)
    assert amplitude == pytest.approx(80, abs=0.5)
    assert len(sweep) <= 12


def test_search_takes_the_first_crossing_of_a_hump():
    def hump(a):
        return 0.02 if 60 <= a <= 90 else 0.001 * a / 100
    amplitude, _ = measure.amplitude_at_thd(hump, 20, 300, steps=12)
    assert 55 < amplitude <= 60.5


def test_search_edges():
    assert measure.amplitude_at_thd(lambda a: 0.001, 20, 300)[0] == 300
    assert measure.amplitude_at_thd(lambda a: 0.05, 20, 300)[0] == 20
    with pytest.raises(measure.MeasurementError):
        measure.amplitude_at_thd(lambda a: float("nan"), 20, 300)


# Small-signal figures

def analytic_bandpass(frequency, f0, q, gain):
    s = 2j * math.pi * frequency
    w0 = 2 * math.pi * f0
    return gain * (w0 / q) * s / (s * s + (w0 / q) * s + w0 * w0)


@pytest.mark.parametrize("f0, q, gain", [(1000.0, 2.0, 1.0), (800.0, 4.0, 0.5)])
def test_bandpass_figures(f0, q, gain):
    frequency = np.geomspace(100, 10e3, 401)
    centre, quality, peak_db = measure.bandpass_figures(frequency, analytic_bandpass(frequency, f0, q, gain))
    assert centre == pytest.approx(f0, rel=2e-3)
    assert quality == pytest.approx(q, rel=5e-3)
    assert peak_db == pytest.approx(20 * math.log10(gain), abs=0.01)


def test_bandpass_peak_at_edge_fails():
    frequency = np.geomspace(100, 500, 101)
    with pytest.raises(measure.MeasurementError):
        measure.bandpass_figures(frequency, analytic_bandpass(frequency, 1000, 2, 1))


def test_magnitude_at_reads_a_known_response():
    frequency = np.geomspace(50, 20e3, 301)
    response = analytic_bandpass(frequency, 1000.0, 2.0, 1.0)
    # |H| of the Q = 2 bandpass at half and twice its centre is 1 / sqrt(1 + 4 * 1.5^2)
    assert measure.magnitude_at(frequency, response, 1000.0) == pytest.approx(1.0, rel=1e-3)
    assert measure.magnitude_at(frequency, response, 500.0) == pytest.approx(1 / math.sqrt(10), rel=2e-3)
    assert measure.magnitude_at(frequency, response, 2000.0) == pytest.approx(1 / math.sqrt(10), rel=2e-3)


def test_magnitude_at_refuses_bad_input():
    frequency = np.geomspace(50, 20e3, 301)
    response = analytic_bandpass(frequency, 1000.0, 2.0, 1.0)
    with pytest.raises(measure.MeasurementError):
        measure.magnitude_at(frequency, response, 30e3)
    with pytest.raises(measure.MeasurementError):
        measure.magnitude_at(frequency[::-1], response[::-1], 1000.0)


def test_integrate_white_and_flicker():
    frequency = np.geomspace(10, 100e3, 101)
    white = measure.integrate_psd(frequency, np.full(frequency.size, 1e-12), 100, 10e3)
    assert white == pytest.approx(math.sqrt(9900e-12), rel=1e-9)
    flicker = measure.integrate_psd(frequency, 1e-10 / frequency, 100, 10e3)
    assert flicker == pytest.approx(math.sqrt(1e-10 * math.log(100)), rel=1e-6)


def test_integrate_a_steep_round_off_density():
    # a density that rises 2000-fold in power law over one point, as round-off noise does
    frequency = np.array([100.0, 101.0])
    density = np.array([1e-30, 1e-30 * 1.01 ** 2000])
    expected = 1e-30 * 100 * (1.01 ** 2001 - 1) / 2001
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        total = measure.integrate_psd(frequency, density, 100, 101)
    assert total == pytest.approx(math.sqrt(expected), rel=1e-9)


def test_integrate_refuses_bad_input():
    frequency = np.geomspace(10, 100e3, 11)
    with pytest.raises(measure.MeasurementError):
        measure.integrate_psd(frequency, -np.ones(11), 100, 10e3)
    with pytest.raises(measure.MeasurementError):
        measure.integrate_psd(frequency, np.ones(11), 1, 10e3)


def two_pole_loop(frequency, first, second, unity):
    def shape(f):
        return (1 + 1j * f / first) * (1 + 1j * f / second)
    return abs(shape(unity)) / shape(frequency)


def test_phase_margin_known_answer():
    frequency = np.geomspace(1, 1e6, 601)
    margin, unity = measure.phase_margin(frequency, two_pole_loop(frequency, 10, 1e3, 1e3))
    expected = 180 - math.degrees(math.atan(100)) - 45
    assert margin == pytest.approx(expected, abs=0.3)
    assert unity == pytest.approx(1e3, rel=0.01)


def test_phase_margin_refuses_inverted_loop():
    frequency = np.geomspace(1, 1e6, 601)
    with pytest.raises(measure.MeasurementError):
        measure.phase_margin(frequency, -two_pole_loop(frequency, 10, 1e3, 1e3))


# Trim and dynamic range

@pytest.mark.parametrize("centres", [[940.0, 985.0, 1020.0], [1020.0, 985.0, 940.0]])
def test_choose_code_both_orders(centres):
    codes = [7, 8, 9]
    assert measure.choose_code(codes, centres) == codes[centres.index(985.0)]


def test_choose_code_tie_and_gap():
    assert measure.choose_code([9, 8], [1010.0, 990.0]) == 8
    with pytest.raises(measure.MeasurementError):
        measure.choose_code([8, 9], [990.0, float("nan")])


def test_dynamic_range():
    assert measure.dynamic_range_db(100.0, 70.71068) == pytest.approx(60.0, abs=1e-4)
    with pytest.raises(measure.MeasurementError):
        measure.dynamic_range_db(100.0, 0.0)


# Noise spectra and shares

def test_noise_shares_add_up_to_the_total():
    vectors = measure.read_raw(CASES / "noise_small.raw")
    spectra = dict(vectors)
    total = measure.integrate_psd(spectra["frequency"], spectra["onoise_spectrum"] ** 2, 100, 10e3)
    # ngspice's own integral of the same run is 5.309945 uV
    assert total == pytest.approx(5.309945e-6, rel=2e-3)
    shares = measure.noise_shares(vectors, 100, 10e3)
    assert list(shares) == ["n.xr1.nr1", "n.xm1.nsg13_lv_pmos"]
    assert math.sqrt(sum(rms ** 2 for rms in shares.values())) == pytest.approx(total, rel=1e-3)


@pytest.mark.parametrize("damage", ["garbled", "short", "missing"])
def test_read_raw_refuses_bad_files(tmp_path, damage):
    with pytest.raises(measure.MeasurementError):
        measure.read_raw(damaged(tmp_path, "noise_small.raw", damage))


# Transconductor figures

KELVIN = 300.15
THERMAL = 1.380649e-23 * KELVIN / 1.602176634e-19
TAIL = 2.8e-9
KAPPA = 0.88
SWEEP = np.linspace(-0.25, 0.25, 1001)


def ideal_current(vd, offset=0.0, kappa=KAPPA, tail=TAIL):
    """Output current of the diffusor-degenerated pair, sinh(x) / (2 + cosh(x))."""
    x = kappa * (np.asarray(vd) - offset) / THERMAL
    return tail * np.sinh(x) / (2 + np.cosh(x))


def test_ideal_transconductor_known_answer():
    current = ideal_current(SWEEP)
    g = measure.slope_at_zero(SWEEP, current)
    assert g == pytest.approx(KAPPA * TAIL / (3 * THERMAL), rel=1e-3)
    assert measure.kappa(g, TAIL, KELVIN) == pytest.approx(KAPPA, abs=1e-3)
    # the slope ratio 3 (2 cosh x + 1) / (2 + cosh x)^2 falls to 0.99 at x = 0.79537
    negative, positive = measure.linear_range(SWEEP, current)
    assert positive == pytest.approx(23.38e-3, abs=0.1e-3)
    assert negative == pytest.approx(-23.38e-3, abs=0.1e-3)
    assert measure.input_offset(SWEEP, current) == pytest.approx(0.0, abs=1e-6)


def test_ideal_transconductor_thd_amplitude():
    # 1 % THD of sinh(x) / (2 + cosh(x)) at a peak of x = 1.6774, from a 1024-point FFT
    amplitude = measure.thd_amplitude(SWEEP, ideal_current(SWEEP))
    assert amplitude == pytest.approx(1.6774 * THERMAL / KAPPA, abs=0.2e-3)


def test_characteristic_thd_of_a_cubic():
    # x - 4 x^3 driven at 0.1 V peak: fundamental 0.097, third harmonic 0.001
    assert measure.characteristic_thd(SWEEP, SWEEP - 4 * SWEEP ** 3, 0.1) == pytest.approx(0.001 / 0.097, rel=1e-3)
    assert measure.characteristic_thd(SWEEP, 3 * SWEEP, 0.1) < 1e-6


@pytest.mark.parametrize("offset", [1.5e-3, -3e-3])
def test_offset_moves_the_linear_range(offset):
    current = ideal_current(SWEEP, offset)
    assert measure.input_offset(SWEEP, current) == pytest.approx(offset, abs=1e-5)
    negative, positive = measure.linear_range(SWEEP, current)
    assert negative == pytest.approx(offset - 23.38e-3, abs=0.15e-3)
    assert positive == pytest.approx(offset + 23.38e-3, abs=0.15e-3)


@pytest.mark.parametrize("near, far", [(4e-3, -10e-3), (-4e-3, 10e-3)])
def test_offset_takes_the_crossing_nearest_zero(near, far):
    assert measure.input_offset(SWEEP, (SWEEP - near) * (SWEEP - far)) == pytest.approx(near, abs=1e-5)


def test_transconductor_sweeps_refused():
    current = ideal_current(SWEEP)
    with pytest.raises(measure.MeasurementError):
        measure.slope_at_zero(SWEEP[SWEEP > 0], current[SWEEP > 0])
    uneven = SWEEP.copy()
    uneven[300] += 1e-4
    with pytest.raises(measure.MeasurementError):
        measure.slope_at_zero(uneven, current)
    garbled = current.copy()
    garbled[10] = float("nan")
    with pytest.raises(measure.MeasurementError):
        measure.linear_range(SWEEP, garbled)
    with pytest.raises(measure.MeasurementError):
        measure.input_offset(SWEEP, current + 1e-6)
    with pytest.raises(measure.MeasurementError):
        measure.thd_amplitude(SWEEP, 3 * SWEEP)
    with pytest.raises(measure.MeasurementError):
        measure.characteristic_thd(SWEEP, current, 0.3)
    with pytest.raises(measure.MeasurementError):
        measure.linear_range(SWEEP, 3 * SWEEP)


def doublet(frequency, pole, zero, gain=30e-9):
    s = 2j * math.pi * np.asarray(frequency)
    return gain * (1 + s / (2 * math.pi * zero)) / (1 + s / (2 * math.pi * pole))


@pytest.mark.parametrize("pole, zero", [(110e3, 220e3), (160e3, 430e3)])
def test_mirror_doublet_known_answer(pole, zero):
    frequency = np.geomspace(100, 10e6, 201)
    fitted_pole, fitted_zero = measure.mirror_doublet(frequency, doublet(frequency, pole, zero))
    assert fitted_pole == pytest.approx(pole, rel=1e-3)
    assert fitted_zero == pytest.approx(zero, rel=1e-3)


def test_mirror_doublet_refuses_bad_responses():
    frequency = np.geomspace(100, 10e6, 201)
    with pytest.raises(measure.MeasurementError):
        measure.mirror_doublet(frequency[:60], doublet(frequency[:60], 110e3, 300e3))
    response = doublet(frequency, 110e3, 300e3)
    response[5] = complex("nan")
    with pytest.raises(measure.MeasurementError):
        measure.mirror_doublet(frequency, response)


def test_dc_gain_and_kappa_refuse_bad_values():
    assert measure.dc_gain_db(30e-9, 30e-12) == pytest.approx(60.0)
    with pytest.raises(measure.MeasurementError):
        measure.dc_gain_db(30e-9, 0.0)
    with pytest.raises(measure.MeasurementError):
        measure.kappa(30e-9, -2.8e-9, KELVIN)


def write_columns(path, scale, columns):
    """A table in the layout of ngspice's wrdata with wr_singlescale and wr_vecnames."""
    names, data = [scale[0]], [scale[1]]
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    rows = [" ".join(f"{value:.10e}" for value in row) for row in np.column_stack(data)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def write_gm_run(folder):
    level = np.linspace(-0.02, 0.02, 21)
    frequency = np.geomspace(100, 10e6, 201)
    write_columns(folder / "gm_dc.txt", ("v-sweep", SWEEP), [
        ("i_small", ideal_current(SWEEP, 1e-3)), ("i_large", ideal_current(SWEEP, -2e-3, tail=2 * TAIL)),
        ("ib_small", np.full(SWEEP.size, TAIL)), ("ib_large", np.full(SWEEP.size, 2 * TAIL)),
        ("kelvin", np.full(SWEEP.size, KELVIN))])
    write_columns(folder / "gm_out.txt", ("v-sweep", level), [
        ("i_small", -30e-12 * level), ("i_large", -60e-12 * level)])
    write_columns(folder / "gm_ac.txt", ("frequency", frequency), [
        ("i_small", doublet(frequency, 110e3, 300e3)), ("i_large", doublet(frequency, 160e3, 400e3))])


def printed_figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


def test_gm_bench_figures(tmp_path, monkeypatch, capsys):
    write_gm_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.gm()
    figures = printed_figures(capsys.readouterr().out)
    g = KAPPA * TAIL / (3 * THERMAL)
    assert figures["g_small_ns"] == pytest.approx(g * 1e9, rel=2e-3)
    assert figures["g_large_ns"] == pytest.approx(2 * g * 1e9, rel=2e-3)
    assert figures["kappa_large"] == pytest.approx(KAPPA, abs=2e-3)
    assert figures["offset_small_mv"] == pytest.approx(1.0, abs=0.01)
    assert figures["offset_large_mv"] == pytest.approx(-2.0, abs=0.01)
    assert figures["linear_small_pos_mv"] == pytest.approx(24.38, abs=0.15)
    assert figures["linear_large_neg_mv"] == pytest.approx(-25.38, abs=0.15)
    assert figures["gain_small_db"] == pytest.approx(20 * math.log10(g / 30e-12), abs=0.02)
    assert figures["pole_small_hz"] == pytest.approx(110e3, rel=1e-3)
    assert figures["pole_large_hz"] == pytest.approx(160e3, rel=1e-3)
    assert figures["thd_small_mv"] > 45


@pytest.mark.parametrize("damage", ["garbled", "missing"])
def test_gm_bench_refuses_bad_runs(tmp_path, monkeypatch, damage):
    write_gm_run(tmp_path)
    if damage == "missing":
        (tmp_path / "gm_ac.txt").unlink()
    else:
        table = tmp_path / "gm_dc.txt"
        lines = table.read_text().splitlines()
        lines[400] = lines[400].replace("e-", "x-", 1)
        table.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasurementError):
        post.gm()


# ngspice logs

def test_check_log_passes_a_clean_run():
    measure.check_log("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


@pytest.mark.parametrize("line", ["Note: Transient op started", "Error: no such vector h",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-3",
                                  "Simulation interrupted due to error!"])
def test_check_log_refuses_a_failed_run(line):
    with pytest.raises(measure.MeasurementError):
        measure.check_log(f"Circuit: tarq\n{line}\n")
