"""TARQ results table"""

import csv
import pathlib
import statistics
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]


class ResultsError(ValueError):
    pass


def spec_rows(config):
    """The [[spec]] rows of a configuration and the files it includes, in order."""
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultsError(f"cannot read {config}: {error}") from error
    included = data.get("include", [])
    rows = []
    for name in [included] if isinstance(included, str) else included:
        rows += spec_rows(ROOT / name)
    return rows + data.get("spec", [])


def read_markdown(path):
    """Rows of a Markdown table as dictionaries keyed by its header."""
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ResultsError(f"cannot read {path}: {error}") from error
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if len(cells) < 3 or not set(cells[1][0]) <= set("-:"):
        raise ResultsError(f"{path}: not a Markdown table")
    header = cells[0]
    for row in cells[2:]:
        if len(row) != len(header):
            raise ResultsError(f"{path}: a row does not match the header")
    return [dict(zip(header, row)) for row in cells[2:]]


def source_label(bench_folder):
    """What a bench simulated, read from the cells.spice of every one of its runs."""
    labels = set()
    runs = sorted(bench_folder.glob("*/cells.spice"))
    if not runs:
        raise ResultsError(f"{bench_folder}: no run holds a cells.spice")
    for cells in runs:
        extracted, schematic = [], []
        lines = cells.read_text().splitlines()
        for before, line in zip(lines, lines[1:]):
            if not line.lower().startswith(".subckt"):
                continue
            name = line.split()[1]
            if before.startswith("*") and "extracted by magic" in before.lower():
                extracted.append(name)
            else:
                schematic.append(name)
        if not extracted and not schematic:
            raise ResultsError(f"{cells}: no subcircuit")
        if not schematic:
            labels.add("extracted")
        elif extracted:
            labels.add(f"extracted but {', '.join(sorted(schematic))}")
        else:
            labels.add("schematic")
    if len(labels) != 1:
        raise ResultsError(f"{bench_folder}: runs disagree on what was simulated: {sorted(labels)}")
    return labels.pop()


def figure_source(run, row):
    """What a row's figure was taken from: the label of its bench's runs, against the model where it is one."""
    bench = row["figure"].split(".")[0]
    if not (run / "spec" / bench).is_dir():
        return "no run"
    label = source_label(run / "spec" / bench)
    return f"model against {label}" if bench == "model" else label


def typical_value(values):
    """The figure at tt, or the range of its mismatch samples there."""
    words = [(value["where"].split(), value["value"]) for value in values]
    nominal = [figure for where, figure in words if where[:1] == ["tt"] and "sample" not in where]
    if len(nominal) == 1:
        return nominal[0]
    sampled = [float(figure) for where, figure in words if where[:2] == ["tt", "sample"]]
    if nominal or not sampled:
        return "" if not nominal else " / ".join(nominal)
    return f"{min(sampled):.5g} to {max(sampled):.5g} ({len(sampled)} samples)"


def samples(bench_folder, names):
    """Figures of each corner's mismatch samples.

    Reads the "name = value" lines that the deck (run.log) and the post script
    (post.log) printed in every CORNER_sample_N run folder. A name printed twice
    is refused. Returns {corner: [{name: value}, ...]}.
    """
    found = {}
    for folder in sorted(bench_folder.glob("*_sample_*")):
        corner = folder.name.rsplit("_sample_", 1)[0]
        try:
            text = (folder / "run.log").read_text() + "\n" + (folder / "post.log").read_text()
        except OSError as error:
            raise ResultsError(f"cannot read the figures of {folder}: {error}") from error
        figures = {}
        for line in text.splitlines():
            name, _, value = line.strip().partition(" = ")
            if name in figures:
                raise ResultsError(f"{folder}: {name} printed twice")
            if name in names:
                try:
                    figures[name] = float(value)
                except ValueError as error:
                    raise ResultsError(f"{folder}: unparsed figure {line!r}") from error
        if set(figures) != set(names):
            raise ResultsError(f"{folder}: figures missing from {sorted(names)}")
        found.setdefault(corner, []).append(figures)
    if not found:
        raise ResultsError(f"{bench_folder}: no mismatch samples")
    return found


def spread(bench_folder, names):
    """Least, greatest and standard deviation of figures over each corner's mismatch samples.

    Returns {corner: {name: (least, greatest, sigma)}}.
    """
    table = {}
    for corner, runs in samples(bench_folder, names).items():
        table[corner] = {}
        for name in names:
            values = [run[name] for run in runs]
            sigma = statistics.stdev(values) if len(values) > 1 else 0.0
            table[corner][name] = (min(values), max(values), sigma)
    return table


def mismatch_lines(bench_folder, names=("f0_hz", "q", "peak_gain_db")):
    """Mean, sigma, least, greatest and the mean plus and minus four sigma of each figure, by corner."""
    lines = ["| Corner | Figure | Samples | Mean | Sigma | Min | Max | Mean - 4 sigma | Mean + 4 sigma |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, runs in samples(bench_folder, list(names)).items():
        if len(runs) < 2:
            raise ResultsError(f"{bench_folder}: {corner} has only one sample")
        for name in names:
            values = [run[name] for run in runs]
            mean, sigma = statistics.mean(values), statistics.stdev(values)
            cells = [mean, sigma, min(values), max(values), mean - 4 * sigma, mean + 4 * sigma]
            lines.append(f"| {corner} | {name} | {len(values)} | " + " | ".join(f"{c:.4g}" for c in cells) + " |")
    return lines


def run_rows(config, run):
    """Each line of a run's spec table with its configuration row and its values."""
    by_about = {row.get("about", row["name"]): row for row in spec_rows(config)}
    table = read_markdown(run / "spec" / "table.md")
    try:
        with open(run / "spec" / "values.csv") as handle:
            values = list(csv.DictReader(handle))
    except OSError as error:
        raise ResultsError(f"cannot read the values: {error}") from error
    for entry in table:
        row = by_about.get(entry["Row"])
        if row is None:
            raise ResultsError(f"table row {entry['Row']!r} is in no configuration")
        yield entry, row, [value for value in values if value["row"] == row["name"]]


def rst_row(cells):
    """One row of an RST list-table."""
    return [f"   {'*' if k == 0 else ' '} - {cell}".rstrip() for k, cell in enumerate(cells)]


def results(config, run):
    """Lines of the results table of one sign-off run."""
    lines = ["| Row | Limit | tt | Worst | Where | Status | Source |", "|---|---|---|---|---|---|---|"]
    for entry, row, figures in run_rows(config, run):
        typical = typical_value(figures)
        unit = f" ({row['unit']})" if row.get("unit") else ""
        stretch = ", stretch" if row.get("stretch") else ""
        source = figure_source(run, row)
        lines.append(f"| {row['name']}{unit}{stretch} | {entry['Limit']} | {typical} "
                     f"| {entry['Worst']} | {entry['Where']} | {entry['Status']} | {source} |")
    return lines


def spread_lines(run, bench="ac", names=("f0_hz", "q", "peak_gain_db", "offset_mv")):
    """Lines of the mismatch spread table of one bench."""
    table = spread(run / "spec" / bench, list(names))
    lines = ["| Corner | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for corner, figures in table.items():
        cells = [f"{low:.4g} to {high:.4g} (sigma {sigma:.3g})" for low, high, sigma in figures.values()]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


def characteristics(config, run):
    """Minimum, typical and maximum of every row over the corners and samples, as an RST table.

    Typical is the figure at tt, the one at code 8 where the row is judged at
    several codes, or the mean of the tt samples where the row has no nominal
    run there.
    """
    lines = [".. list-table::", "   :header-rows: 1", ""]
    lines += rst_row(("Row", "Min", "Typ", "Max", "Unit", "Limit", "Source"))
    for entry, row, figures in run_rows(config, run):
        try:
            numbers = [float(value["value"]) for value in figures]
        except ValueError as error:
            raise ResultsError(f"{row['name']}: unparsed value ({error})") from error
        if not numbers:
            raise ResultsError(f"{row['name']}: no figure in the run")
        words = [value["where"].split() for value in figures]
        nominal = [n for n, where in zip(numbers, words) if where[:1] == ["tt"] and "sample" not in where]
        sampled = [n for n, where in zip(numbers, words) if where[:2] == ["tt", "sample"]]
        middle = [n for n, where in zip(numbers, words)
                  if where[:1] == ["tt"] and "sample" not in where and "code=8" in where]
        if len(nominal) == 1:
            typical = f"{nominal[0]:.4g}"
        elif len(middle) == 1:
            typical = f"{middle[0]:.4g}"
        else:
            typical = f"{statistics.mean(sampled):.4g}" if sampled else ""
        source = figure_source(run, row)
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        cells = (name, f"{min(numbers):.4g}", typical, f"{max(numbers):.4g}", row.get("unit", ""),
                 entry["Limit"], source)
        lines += rst_row(cells)
    return lines


def spread_rst(run, bench="ac", names=("f0_hz", "q", "peak_gain_db", "offset_mv")):
    """The mismatch spread of one bench as an RST table of least, greatest and sigma."""
    table = spread(run / "spec" / bench, list(names))
    lines = [".. list-table::", "   :header-rows: 1", ""]
    lines += rst_row(("Corner",) + tuple(names))
    for corner, figures in table.items():
        lines += rst_row((corner,) + tuple(f"{low:.4g} to {high:.4g}, sigma {sigma:.3g}"
                                           for low, high, sigma in figures.values()))
    return lines


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if arguments[:1] == ["--mismatch"]:
        try:
            for folder in arguments[1:] or sys.exit("usage: results.py --mismatch BENCH_FOLDER ..."):
                print(f"\n{folder}\n")
                print("\n".join(mismatch_lines(ROOT / folder)))
        except ResultsError as error:
            sys.exit(f"results: {error}")
        sys.exit(0)
    datasheet = arguments[:1] == ["--datasheet"]
    if datasheet:
        arguments = arguments[1:]
    if len(arguments) != (3 if datasheet else 2):
        sys.exit("usage: results.py CONFIG RUN_FOLDER, or results.py --datasheet CONFIG RUN_FOLDER LABEL")
    try:
        config, run = ROOT / arguments[0], ROOT / arguments[1]
        if datasheet:
            lines = [f".. Generated by bench/results.py --datasheet from {arguments[2]}. Do not edit.", "",
                     "Electrical characteristics", "--------------------------", "",
                     f"These figures come from {arguments[2]}.", ""]
            lines += characteristics(config, run)
            lines += ["", "Mismatch spread of the ac bench", "-------------------------------", ""]
            lines += spread_rst(run)
        else:
            lines = results(config, run)
            if (run / "spec" / "ac").is_dir():
                lines += ["", "Mismatch spread of the ac bench's samples", ""] + spread_lines(run)
        print("\n".join(lines))
    except ResultsError as error:
        sys.exit(f"results: {error}")
