"""TARQ results table"""

import csv
import pathlib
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
        elif extracted == ["tarq_core"]:
            labels.add("extracted core, schematic periphery")
        elif extracted:
            labels.add(f"extracted {' '.join(sorted(extracted))}, schematic rest")
        else:
            labels.add("schematic")
    if len(labels) != 1:
        raise ResultsError(f"{bench_folder}: runs disagree on what was simulated: {sorted(labels)}")
    return labels.pop()


def results(config, run):
    """Lines of the results table of one sign-off run."""
    rows = spec_rows(config)
    by_about = {row.get("about", row["name"]): row for row in rows}
    table = read_markdown(run / "spec" / "table.md")
    try:
        with open(run / "spec" / "values.csv") as handle:
            values = list(csv.DictReader(handle))
    except OSError as error:
        raise ResultsError(f"cannot read the values: {error}") from error

    lines = ["| Row | Limit | tt | Worst | Where | Status | Source |", "|---|---|---|---|---|---|---|"]
    for entry in table:
        row = by_about.get(entry["Row"])
        if row is None:
            raise ResultsError(f"table row {entry['Row']!r} is in no configuration")
        bench = row["figure"].split(".")[0]
        typical = [value["value"] for value in values if value["row"] == row["name"] and value["where"] == "tt"]
        unit = f" ({row['unit']})" if row.get("unit") else ""
        stretch = ", stretch" if row.get("stretch") else ""
        source = source_label(run / "spec" / bench) if (run / "spec" / bench).is_dir() else "no run"
        lines.append(f"| {row['name']}{unit}{stretch} | {entry['Limit']} | {typical[0] if typical else ''} "
                     f"| {entry['Worst']} | {entry['Where']} | {entry['Status']} | {source} |")
    return lines


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: results.py CONFIG RUN_FOLDER")
    try:
        print("\n".join(results(ROOT / sys.argv[1], ROOT / sys.argv[2])))
    except ResultsError as error:
        sys.exit(f"results: {error}")
