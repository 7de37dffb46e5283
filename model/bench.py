"""TARQ model agreement bench"""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402
import post  # noqa: E402
import search  # noqa: E402

import fit  # noqa: E402
import model  # noqa: E402

CODE = 8


def block_parameters():
    """Fit every model parameter from this corner's block runs."""
    params = {}

    # fit both transconductor sizes
    folder = search.simulate("gm.sp", "gm")
    sweep = measure.read_table(folder / "gm_dc.txt", ["i_small", "i_large", "i_se_small", "i_se_large"])
    output = measure.read_table(folder / "gm_out.txt", ["i_small", "i_large"])
    response = measure.read_table(folder / "gm_ac.txt", ["i_small", "i_large"])
    tone = measure.read_table(folder / "gm_tone.txt", ["i_small", "i_large", "i_se_small", "i_se_large"])
    otas = {}
    for size, column in fit.SIZES.items():
        otas[size], rms = fit.transconductor(sweep, output, response, tone, column)
        g = fit.doublet(otas[size], [0.0])[0].real
        print(f"{size} size: G {g * 1e9:.4g} nS, Isat {otas[size]['isat_a'] * 1e9:.4g} nA, "
              f"b {otas[size]['shape']:.4g}, common mode {100 * otas[size]['cm_per_v']:+.3g} %/V, "
              f"charge {otas[size]['charge_inp_f_per_v'] * 1e15:+.4g} fF/V (inp) and "
              f"{otas[size]['charge_inn_f_per_v'] * 1e15:+.4g} fF/V (inn), "
              f"fit residual {100 * rms:.3f} % of Isat")
        params.update({f"{size}_{key}": value for key, value in otas[size].items()})

    # measure the node capacitances and the follower
    folder = search.simulate("cap.sp", "cap", {"code": CODE})
    drive_v1 = measure.read_table(folder / "cap_v1.txt", ["y", "h"])
    drive_v2 = measure.read_table(folder / "cap_v2.txt", ["y"])
    params["c1_f"] = fit.capacitance(drive_v1["scale"], drive_v1["y"], ota=otas["half"])
    params["c2_f"] = fit.capacitance(drive_v2["scale"], drive_v2["y"])
    params["buffer_gain"], params["buffer_pole_hz"] = fit.follower(drive_v1["scale"], drive_v1["h"])
    print(f"C1 {params['c1_f'] * 1e12:.4g} pF, C2 {params['c2_f'] * 1e12:.4g} pF, follower gain "
          f"{params['buffer_gain']:.5f} and pole {params['buffer_pole_hz'] / 1e3:.4g} kHz")
    return params


def main():
    folder = pathlib.Path(search.environment("SIGNOFF_DIR"))
    print(f"model bench at corner {os.environ.get('SIGNOFF_CORNER', '?')}, code {CODE}", flush=True)
    params = block_parameters()
    fit.write_params(folder / "params.txt", params)

    # run the model and the transistors
    executable = model.build(folder / "model")
    figures = model.pulse_figures(executable, folder / "params.txt", folder / "model")
    for column, (f0, q, peak) in figures.items():
        print(f"model with {column} transconductors: f0 {f0:.2f} Hz, Q {q:.4f}, peak {peak:+.3f} dB")
    f0_transistor, q_transistor, peak_transistor = search.centre("ac", CODE)
    print(f"transistors: f0 {f0_transistor:.2f} Hz, Q {q_transistor:.4f}, peak {peak_transistor:+.3f} dB")

    f0, q, peak = figures["four"]
    post.show("f0_hz", f0)
    post.show("q", q)
    post.show("peak_gain_db", peak)
    post.show("transistor_f0_hz", f0_transistor)
    post.show("three_q", figures["three"][1])
    post.show("f0_error_pct", error_pct(f0, f0_transistor))


def error_pct(model_value, transistor_value):
    """Model figure against the transistors' in percent."""
    if not model_value > 0 or not transistor_value > 0:
        raise measure.MeasurementError("a centre frequency is missing")
    return 100 * (model_value / transistor_value - 1)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, search.SimulationError, model.ModelError) as error:
        sys.exit(f"model bench: {error}")
