"""TARQ bench figures"""

import os
import pathlib
import sys

import numpy as np

import measure

BAND = (100.0, 10e3)


def folder():
    return pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))


def show(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}")


def bandpass(name, extra=()):
    """Print the bandpass figures of one response table, and return the table."""
    table = measure.read_table(folder() / f"{name}.txt", ["h", *extra])
    f0, q, peak_db = measure.bandpass_figures(table["scale"], table["h"])
    show("f0_hz", f0)
    show("q", q)
    show("peak_gain_db", peak_db)
    return table


def ac():
    bandpass("ac")


def core():
    bandpass("core")


def ground():
    table = bandpass("ground", ["ripple"])
    show("ripple_mv_per_v", 1e3 * measure.magnitude_at(table["scale"], table["ripple"], 1e3))


def noise_figures(run):
    """Output noise and peak gain of one noise bench run, and the input noise they give."""
    table = measure.read_table(run / "ac.txt", ["h"])
    _, _, peak_db = measure.bandpass_figures(table["scale"], table["h"])
    vectors = measure.read_raw(run / "noise.raw")
    spectra = dict(vectors)
    out = measure.integrate_psd(spectra["frequency"], spectra["onoise_spectrum"] ** 2, *BAND)
    return out, peak_db, out * 1e6 / 10 ** (peak_db / 20), vectors


def noise():
    out, peak_db, in_uv, vectors = noise_figures(folder())
    shares = measure.noise_shares(vectors, *BAND)

    # sum the devices by block
    blocks = {}
    for device, rms in shares.items():
        parts = device.split(".")
        block = ".".join(parts[1:3]) if len(parts) > 3 else parts[0]
        blocks[block] = blocks.get(block, 0.0) + rms ** 2
    print("output noise power share by block, 100 Hz to 10 kHz")
    for block, power in sorted(blocks.items(), key=lambda item: -item[1]):
        print(f"  {block:30s} {100 * power / out ** 2:6.1f} %")
    print("largest devices")
    for device, rms in list(shares.items())[:12]:
        print(f"  {device:50s} {rms * 1e6:8.2f} uV  {100 * rms ** 2 / out ** 2:6.1f} %")

    show("out_uv", out * 1e6)
    show("peak_gain_db", peak_db)
    show("in_uv", in_uv)


def stress():
    table = measure.read_table(folder() / "stress.txt", ["y"])
    time, value = measure.resample(table["scale"], table["y"], 1e-5)
    rise, recovery, recovered = measure.stress_figures(time, value)
    if not recovered:
        print("the 1 kHz component is still outside 1 dB at the end of the record")
    show("rise_db", rise)
    show("recovery_cycles", recovery)


def func():
    table = measure.read_table(folder() / "func.txt", ["y", "x"])
    time, output = measure.resample(table["scale"], table["y"], 1e-5)
    _, source = measure.resample(table["scale"], table["x"], 1e-5)
    last = time >= time[-1] - 10e-3
    gain = measure.fit_tones(time[last], output[last], [1e3])[0]
    drive = measure.fit_tones(time[last], source[last], [1e3])[0]
    show("tone_gain_db", 20 * np.log10(gain / drive))


def stab():
    for name, figure in (("vsg", "vsg_pm_deg"), ("buf", "out_pm_deg")):
        table = measure.read_table(folder() / f"stab_{name}.txt", ["t"])
        margin, unity = measure.phase_margin(table["scale"], table["t"])
        print(f"{name} follower unity-gain frequency {unity:.4g} Hz, DC loop gain {abs(table['t'][0]):.4g}")
        show(figure, margin)


def gm():
    sweep = measure.read_table(folder() / "gm_dc.txt", ["i_small", "i_large", "ib_small", "ib_large", "kelvin"])
    output = measure.read_table(folder() / "gm_out.txt", ["i_small", "i_large"])
    response = measure.read_table(folder() / "gm_ac.txt", ["i_small", "i_large"])
    kelvin = float(np.mean(sweep["kelvin"]))
    vd = sweep["scale"]

    for size in ("small", "large"):
        current = sweep[f"i_{size}"]
        tail = float(np.interp(0.0, vd, sweep[f"ib_{size}"]))
        g = measure.slope_at_zero(vd, current)
        gout = -measure.slope_at_zero(output["scale"], output[f"i_{size}"])
        negative, positive = measure.linear_range(vd, current)
        pole, zero = measure.mirror_doublet(response["scale"], response[f"i_{size}"])
        print(f"{size} transconductor at {kelvin - 273.15:.4g} C, tail current {tail * 1e9:.4g} nA")
        show(f"g_{size}_ns", g * 1e9)
        show(f"kappa_{size}", measure.kappa(g, tail, kelvin))
        show(f"ib_{size}_na", tail * 1e9)
        show(f"linear_{size}_neg_mv", negative * 1e3)
        show(f"linear_{size}_pos_mv", positive * 1e3)
        show(f"thd_{size}_mv", measure.thd_amplitude(vd, current) * 1e3)
        show(f"offset_{size}_mv", measure.input_offset(vd, current) * 1e3)
        show(f"gout_{size}_ns", gout * 1e9)
        show(f"gain_{size}_db", measure.dc_gain_db(g, gout))
        show(f"pole_{size}_hz", pole)
        show(f"zero_{size}_hz", zero)


if __name__ == "__main__":
    benches = {"ac": ac, "core": core, "ground": ground, "noise": noise, "stress": stress, "func": func,
               "stab": stab, "gm": gm}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        sys.exit(f"usage: post.py {{{','.join(benches)}}}")
    try:
        log = folder() / "run.log"
        if not log.is_file():
            raise measure.MeasurementError(f"no ngspice log in {folder()}")
        measure.check_log(log.read_text())
        benches[sys.argv[1]]()
    except measure.MeasurementError as error:
        sys.exit(f"post {sys.argv[1]}: {error}")
