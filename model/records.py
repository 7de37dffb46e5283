"""TARQ long records on the model"""

import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402

import model  # noqa: E402

OUT = ROOT / "build" / "model"
TONE = {"tone1_v": 0.05, "tone1_hz": 1e3}
BLOCKER_ON = 10e-3
BURST = 4 / 105.0
AMPLITUDES_MV = [5, 10, 20, 30, 50, 75, 100, 150, 200, 300]


def blocker(amplitude, length):
    return {"tone2_v": amplitude, "tone2_hz": 105.0, "tone2_on": BLOCKER_ON, "tone2_off": BLOCKER_ON + length}


def stress_case(executable, params, name, amplitude, length, tail=10e-3):
    """Rise and recovery of both channels under one blocker.

    The record goes into a folder named after the corner folder that holds params.txt,
    so that the records of one corner are not overwritten by the next.
    """
    t_off = BLOCKER_ON + length
    every = 10 if length < 0.1 else 100
    folder = OUT / pathlib.Path(params).parent.name
    folder.mkdir(parents=True, exist_ok=True)
    record = model.run(executable, params, folder / f"stress_{name}.txt", stop=t_off + tail, every=every,
                       **TONE, **blocker(amplitude, length))
    figures = {}
    for column in ("four", "three"):
        time, value = measure.resample(record["time"], record[column], 1e-5)
        figures[column] = measure.stress_figures(time, value, t_on=BLOCKER_ON, t_off=t_off)
    return figures


def stress(params):
    executable = model.build(OUT)
    cases = [("spec", 0.4, BURST), ("long", 0.4, 2.0)]
    cases += [(f"{round(1e3 * amplitude):04d}mV", amplitude, BURST) for amplitude in (0.1, 0.2, 0.7, 1.0)]
    print("stress input: 50 mV at 1 kHz, 105 Hz blocker from 10 ms; rise in dB, recovery in 1 kHz cycles")
    late = False
    print(f"{'case':>10} {'blocker':>9} {'length':>9} | {'four: rise':>11} {'recovery':>9} | "
          f"{'three: rise':>11} {'recovery':>9}")
    for name, amplitude, length in cases:
        figures = stress_case(executable, params, name, amplitude, length)
        row = f"{name:>10} {1e3 * amplitude:6.0f} mV {1e3 * length:6.1f} ms"
        for column in ("four", "three"):
            rise, recovery, recovered = figures[column]
            row += f" | {rise:+11.2f} {recovery:8.2f}{'' if recovered else '+'}"
        print(row, flush=True)
        late = late or not all(recovered for _, _, recovered in figures.values())
    if late:
        print("+ the tone had not come back within 1 dB by the end of the record")


def thd_at(executable, params, amplitude, frequency, settle=30e-3, periods=10):
    """THD of both channels' outputs for one tone, over whole periods after it settles."""
    period = 1 / frequency
    stop = settle + periods * period
    record = model.run(executable, params, OUT / "tone.txt", tone1_v=amplitude, tone1_hz=frequency,
                       stop=stop, every=5)
    return {column: measure.settled_thd(record["time"], record[column], frequency, periods)
            for column in ("four", "three")}


def thd(params):
    executable = model.build(OUT)
    f0 = model.pulse_figures(executable, params, OUT)["four"][0]
    print(f"model centre {f0:.2f} Hz; THD in % of both channels")
    table = ["frequency_hz amplitude_mv four three"]
    for frequency in (f0 / 2, f0, 2 * f0):
        print(f"tone at {frequency:.1f} Hz")
        sweep = {"four": [], "three": []}
        for millivolts in AMPLITUDES_MV:
            figures = thd_at(executable, params, millivolts * 1e-3, frequency)
            for column in sweep:
                sweep[column].append(figures[column])
            print(f"  {millivolts:5d} mV  four {100 * figures['four']:8.3f} %  three {100 * figures['three']:8.3f} %",
                  flush=True)
            table.append(f"{frequency:.3f} {millivolts} {figures['four']:.6e} {figures['three']:.6e}")
        for column, values in sweep.items():
            amplitude = crossing(AMPLITUDES_MV, values)
            reached = f"at {amplitude:.1f} mV" if amplitude else f"not reached by {AMPLITUDES_MV[-1]} mV"
            print(f"  {column}: 1 % THD {reached}")
    (OUT / "thd_sweep.txt").write_text("\n".join(table) + "\n")


def crossing(amplitudes, distortions, target=0.01):
    """Amplitude where THD first reaches the target, interpolated on log scales.

    Returns None when the sweep stays below the target.
    """
    if len(amplitudes) != len(distortions) or len(amplitudes) < 2:
        raise measure.MeasurementError("amplitudes and distortions do not pair up")
    if not all(a > 0 and d > 0 and math.isfinite(d) for a, d in zip(amplitudes, distortions)):
        raise measure.MeasurementError("an amplitude or distortion is not positive")
    if any(b <= a for a, b in zip(amplitudes, amplitudes[1:])):
        raise measure.MeasurementError("amplitudes do not rise")
    if distortions[0] >= target:
        raise measure.MeasurementError(f"THD is already {100 * target:g} % at the first amplitude")
    for k in range(1, len(amplitudes)):
        if distortions[k] >= target:
            share = math.log(target / distortions[k - 1]) / math.log(distortions[k] / distortions[k - 1])
            return amplitudes[k - 1] * (amplitudes[k] / amplitudes[k - 1]) ** share
    return None


if __name__ == "__main__":
    records = {"stress": stress, "thd": thd}
    if len(sys.argv) != 3 or sys.argv[1] not in records:
        sys.exit(f"usage: records.py {{{','.join(records)}}} PARAMS")
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        records[sys.argv[1]](pathlib.Path(sys.argv[2]).resolve())
    except (measure.MeasurementError, model.ModelError) as error:
        sys.exit(f"records {sys.argv[1]}: {error}")
