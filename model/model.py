"""TARQ model build, runs and responses"""

import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))
import measure  # noqa: E402
from measure import MeasurementError  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
SOURCES = ["tarq_model_pkg.sv", "tarq_ota.sv", "tarq_channel.sv", "tarq_model_tb.sv"]
COLUMNS = ["time", "vin", "v1", "v2", "four", "three", "i1"]
PULSE = {"pulse_v": 1e-3, "pulse_on": 20e-3, "pulse_width": 10e-6, "stop": 80e-3, "every": 10}
GRID = np.geomspace(100.0, 10e3, 401)


class ModelError(RuntimeError):
    pass


def build(folder):
    """Compile the model with Verilator into folder and return the executable."""
    if shutil.which("verilator") is None:
        raise ModelError("verilator is not on PATH")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "-Wall", "--timing", "-j", "1", "-Mdir", str(folder / "obj"),
               "--top-module", "tarq_model_tb", "-o", "tarq_model", *[str(HERE / name) for name in SOURCES]]
    print(f"building the model in {folder}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "verilator.log").write_text(result.stdout + result.stderr)
    executable = folder / "obj" / "tarq_model"
    if result.returncode != 0 or not executable.is_file():
        raise ModelError(f"verilator failed, see {folder / 'verilator.log'}")
    return executable


def run(executable, params, out, **stimulus):
    """Run the model on a parameter file with the given stimulus and return its record."""
    arguments = [f"+params={params}", f"+out={out}"] + [f"+{key}={value}" for key, value in stimulus.items()]
    result = subprocess.run([str(executable), *arguments], capture_output=True, text=True)
    pathlib.Path(out).with_suffix(".log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        lines = [line for line in (result.stdout + result.stderr).splitlines() if "Fatal" in line or "Error" in line]
        raise ModelError(f"model run failed: {lines[0] if lines else 'exit ' + str(result.returncode)}")
    return read_record(out)


def read_record(path):
    """Columns of a model record by name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read model record {path}: {error}") from error
    if header != COLUMNS or data.shape[0] < 2 or data.shape[1] != len(COLUMNS):
        raise MeasurementError(f"{path}: not a model record")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    return {name: data[:, k] for k, name in enumerate(COLUMNS)}


def response(record, column, start, frequency=GRID):
    """Frequency response of one output from a pulse record, as its spectrum over the input's.

    The output's level just before the pulse is taken off, so the operating
    point's offset does not enter.
    """
    time = record["time"]
    after = time >= start - 1e-12
    if np.count_nonzero(after) < 100 or not np.any(record["vin"][after]):
        raise MeasurementError("record holds no pulse")
    kernel = np.exp(-2j * math.pi * np.outer(frequency, time[after]))
    output = record[column][after] - record[column][after][0]
    return kernel @ output / (kernel @ record["vin"][after])


def pulse_figures(executable, params, folder):
    """f0, Q and peak gain of the four- and three-transconductor channels from one pulse run."""
    record = run(executable, params, pathlib.Path(folder) / "pulse.txt", **PULSE)
    return {column: measure.bandpass_figures(GRID, response(record, column, PULSE["pulse_on"]))
            for column in ("four", "three")}
