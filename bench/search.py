"""TARQ trim and distortion searches"""

import os
import pathlib
import re
import subprocess
import sys

import measure
import post

ROOT = pathlib.Path(__file__).resolve().parents[1]
TRIM_TEMP = 27
TRIM_VDD = 1.2


class SimulationError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run this through the sign-off command")
    return value


def simulate(deck, tag, params=None, temp=None, vdd=None):
    """Run one bench deck on the sign-off netlist, with its parameters replaced.

    Returns the run folder, where the deck's tables are written.
    """
    header = pathlib.Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = environment("SIGNOFF_NETLIST")
    if temp is not None:
        header = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", header)
    if vdd is not None:
        header = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", header)

    lines = (ROOT / "bench" / deck).read_text().splitlines()
    for name, value in (params or {}).items():
        pattern = re.compile(rf"^\.param {name}=\S+$")
        hits = [k for k, line in enumerate(lines) if pattern.match(line)]
        if len(hits) != 1:
            raise SimulationError(f"{deck} has no single '.param {name}=' line")
        lines[hits[0]] = f".param {name}={value}"

    folder = pathlib.Path(environment("SIGNOFF_DIR")) / tag
    folder.mkdir(parents=True, exist_ok=True)
    text = "\n".join([lines[0], header, f".include {netlist}"] + lines[1:]) + "\n"
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, ROOT=str(ROOT)))
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    try:
        measure.check_log(log)
    except measure.MeasurementError as error:
        raise SimulationError(f"{tag}: {error}, see {folder / 'run.log'}") from error
    if result.returncode != 0:
        raise SimulationError(f"{tag}: ngspice failed, see {folder / 'run.log'}")
    return folder


def centre(tag, code, temp=None, vdd=None):
    folder = simulate("ac.sp", tag, {"code": code}, temp, vdd)
    table = measure.read_table(folder / "ac.txt", ["h"])
    return measure.bandpass_figures(table["scale"], table["h"])


def trim():
    """Choose the code at 27 C and 1.2 V, then hold it at the corner."""
    codes = list(range(16))
    centres = []
    print(f"trim sweep at {TRIM_TEMP} C and {TRIM_VDD} V, corner process and passives")
    for code in codes:
        f0, _, _ = centre(f"sweep{code:02d}", code, TRIM_TEMP, TRIM_VDD)
        centres.append(f0)
        print(f"  code {code:2d}  f0 {f0:8.2f} Hz")
    steps = [100 * (b / a - 1) for a, b in zip(centres, centres[1:])]
    print(f"span {100 * (centres[0] / centres[8] - 1):+.1f} % to {100 * (centres[15] / centres[8] - 1):+.1f} % "
          f"about code 8, steps {min(steps):.2f} % to {max(steps):.2f} %")
    chosen = measure.choose_code(codes, centres)
    f0, _, _ = centre("held", chosen)
    print(f"code {chosen} held at the corner's supply and temperature")
    post.show("code", chosen)
    post.show("f0_hz", f0)


def distortion_search(tag):
    """Input amplitude in mV for 1% THD at the filter's own centre."""
    f0, _, _ = centre(f"{tag}_ac", 8)
    print(f"filter centre {f0:.2f} Hz from AC")

    def thd_at(millivolts):
        folder = simulate("tone.sp", f"{tag}_{millivolts:07.3f}mV",
                          {"amp": f"{millivolts:.4f}m", "freq": f"{f0:.4f}"})
        table = measure.read_table(folder / "tone.txt", ["y"])
        distortion = measure.settled_thd(table["scale"], table["y"], f0)
        print(f"  {millivolts:8.3f} mV peak  THD {100 * distortion:7.4f} %")
        return distortion

    print("THD sweep, then false position")
    amplitude, _ = measure.amplitude_at_thd(thd_at, 20.0, 300.0)
    return amplitude


def nodes():
    """Harmonics at the input, v1, v2, vout and vsg for three tones at the centre."""
    f0, _, _ = centre("nodes_ac", 8)
    print(f"filter centre {f0:.2f} Hz from AC; harmonics in % of each node's fundamental")
    columns = ["in", "y1", "y2", "y", "ground"]
    names = {"in": "vin", "y1": "v1", "y2": "v2", "y": "vout", "ground": "vsg"}
    for millivolts in (20, 34, 59):
        folder = simulate("nodes.sp", f"nodes_{millivolts:03d}mV", {"amp": f"{millivolts}m", "freq": f"{f0:.4f}"})
        table = measure.read_table(folder / "nodes.txt", columns)
        print(f"tone of {millivolts} mV peak")
        for column in columns:
            time, value = measure.resample(table["scale"], table[column], 1 / f0 / 200)
            last = time >= time[-1] - 10 / f0 + 1 / f0 / 400
            amplitudes = measure.fit_tones(time[last], value[last], [f0 * k for k in range(1, 10)])
            total = measure.thd(time[last], value[last], f0)
            print(f"  {names[column]:5s} fundamental {1e3 * amplitudes[0]:9.4f} mV  THD {100 * total:8.4f} %  "
                  f"H2 {100 * amplitudes[1] / amplitudes[0]:8.4f} %  H3 {100 * amplitudes[2] / amplitudes[0]:8.4f} %",
                  flush=True)
            if column in ("y1", "y"):
                post.show(f"thd_{names[column]}_{millivolts}mv_pct", 100 * total)


def distortion():
    """The 1% THD amplitude, and the dynamic range that it gives with the input-referred noise."""
    amplitude = distortion_search("thd")
    _, _, in_uv, _ = post.noise_figures(simulate("noise.sp", "noise"))
    print(f"input-referred noise {in_uv:.4g} uV rms, amplitude at 1% THD {amplitude:.4g} mV peak")
    post.show("amp_1pct_mv", amplitude)
    post.show("dr_db", measure.dynamic_range_db(amplitude, in_uv))


if __name__ == "__main__":
    # The thd and dr benches make the same search, because benches share no results.
    searches = {"trim": trim, "thd": distortion, "dr": distortion, "nodes": nodes}
    if len(sys.argv) != 2 or sys.argv[1] not in searches:
        sys.exit(f"usage: search.py {{{','.join(searches)}}}")
    try:
        searches[sys.argv[1]]()
    except (measure.MeasurementError, SimulationError) as error:
        sys.exit(f"search {sys.argv[1]}: {error}")
