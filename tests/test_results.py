"""Results table tests"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))
import results  # noqa: E402

EXTRACTED = """* The cells of bench ac
* tarq_core, extracted by Magic
.subckt tarq_core vdd vss
X0 a b c d sg13_lv_nmos w=1u l=1u
.ends tarq_core

* tarq_vsg
.subckt tarq_vsg vdd vss
.ends tarq_vsg
"""

SCHEMATIC = """* The cells of bench ac
* tarq_core
.subckt tarq_core vdd vss
.ends tarq_core
"""


def bench_runs(folder, *texts):
    for index, text in enumerate(texts):
        run = folder / f"run{index}"
        run.mkdir(parents=True)
        (run / "cells.spice").write_text(text)
    return folder


def test_label_of_a_partly_extracted_run(tmp_path):
    assert results.source_label(bench_runs(tmp_path / "ac", EXTRACTED, EXTRACTED)) == "extracted but tarq_vsg"


def test_label_of_a_wholly_extracted_run(tmp_path):
    drawn = EXTRACTED.replace("* tarq_vsg\n", "* tarq_vsg, extracted by Magic\n")
    assert results.source_label(bench_runs(tmp_path / "ac", drawn)) == "extracted"


def test_label_of_a_schematic_run(tmp_path):
    assert results.source_label(bench_runs(tmp_path / "ac", SCHEMATIC)) == "schematic"


@pytest.mark.parametrize("order", [(EXTRACTED, SCHEMATIC), (SCHEMATIC, EXTRACTED)])
def test_runs_that_disagree_fail(tmp_path, order):
    with pytest.raises(results.ResultsError):
        results.source_label(bench_runs(tmp_path / "ac", *order))


def test_missing_and_empty_cells_fail(tmp_path):
    (tmp_path / "ac" / "run0").mkdir(parents=True)
    with pytest.raises(results.ResultsError):
        results.source_label(tmp_path / "ac")
    with pytest.raises(results.ResultsError):
        results.source_label(bench_runs(tmp_path / "dc", "* nothing here\n"))


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit |\n| a | b |\n")
    with pytest.raises(results.ResultsError):
        results.read_markdown(path)
    path.write_text("| Row | Limit |\n|---|---|\n| a |\n")
    with pytest.raises(results.ResultsError):
        results.read_markdown(path)


def test_results_line(tmp_path):
    config = tmp_path / "try.toml"
    config.write_text('[[spec]]\nname = "q"\nfigure = "ac.q"\nmin = 1.7\nabout = "quality factor"\n')
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
        "| quality factor | at least 1.7 | 1.9 |  | slow_cold | 1.9 | 2.1 | met |\n")
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nq,tt,2.05,,schematic\n"
                                             "q,slow_cold,1.9,,schematic\n")
    bench_runs(run / "spec" / "ac", EXTRACTED)
    lines = results.results(config, run)
    assert lines[-1] == "| q | at least 1.7 | 2.05 | 1.9 | slow_cold | met | extracted but tarq_vsg |"


def test_unknown_row_fails(tmp_path):
    config = tmp_path / "try.toml"
    config.write_text('[[spec]]\nname = "q"\nfigure = "ac.q"\nmin = 1.7\nabout = "quality factor"\n')
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "table.md").write_text("| Row | Limit | Worst | Where | Status |\n|---|---|---|---|---|\n"
                                           "| gain | at least 0 | 1 | tt | met |\n")
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(results.ResultsError):
        results.results(config, run)


def test_typical_value_takes_the_nominal_or_the_sample_range():
    rows = [{"where": "tt", "value": "2.05"}, {"where": "slow_cold", "value": "1.9"}]
    assert results.typical_value(rows) == "2.05"
    rows = [{"where": "tt ptat_delay=1m", "value": "0.16"}]
    assert results.typical_value(rows) == "0.16"
    samples = [{"where": "tt sample 2", "value": "2.2"}, {"where": "tt sample 1", "value": "1.8"},
               {"where": "fast_hot sample 1", "value": "2.9"}]
    assert results.typical_value(samples) == "1.8 to 2.2 (2 samples)"
    assert results.typical_value([{"where": "fast_hot", "value": "1"}]) == ""


def sample_runs(folder, corner, logs, deck_logs=None):
    for index, text in enumerate(logs, start=1):
        run = folder / f"{corner}_sample_{index}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(text)
        (run / "run.log").write_text(deck_logs[index - 1] if deck_logs else "Circuit: TARQ\n")


def test_spread_of_known_samples(tmp_path):
    sample_runs(tmp_path, "tt", ["f0_hz = 990\nq = 2.1\n", "f0_hz = 1010\nq = 1.9\n"],
                ["offset_mv = -1.5e-01\n", "offset_mv = 2.5e-01\n"])
    sample_runs(tmp_path, "slow_cold", ["f0_hz = 900\nq = 2\n"], ["offset_mv = 0\n"])
    table = results.spread(tmp_path, ["f0_hz", "q", "offset_mv"])
    assert table["tt"]["offset_mv"][:2] == (-0.15, 0.25)
    low, high, sigma = table["tt"]["f0_hz"]
    assert (low, high) == (990.0, 1010.0)
    assert sigma == pytest.approx(14.142, rel=1e-4)
    assert table["tt"]["q"][:2] == (1.9, 2.1)
    assert table["slow_cold"]["f0_hz"] == (900.0, 900.0, 0.0)


@pytest.mark.parametrize("text", ["f0_hz = 990\n", "f0_hz = 99x\nq = 2\n", "f0_hz = 990\nq = 2\nq = 2\n", None])
def test_spread_refuses_missing_or_garbled_figures(tmp_path, text):
    if text is None:
        (tmp_path / "tt_sample_1").mkdir()
    else:
        sample_runs(tmp_path, "tt", [text])
    with pytest.raises(results.ResultsError):
        results.spread(tmp_path, ["f0_hz", "q"])


def test_mismatch_statistics_of_known_samples(tmp_path):
    sample_runs(tmp_path, "tt", ["q = 2.2\n", "q = 1.8\n", "q = 2.0\n"])
    sample_runs(tmp_path, "slow_cold", ["q = 1.5\n", "q = 2.5\n"])
    lines = results.mismatch_lines(tmp_path, ["q"])
    rows = {line.split(" | ")[0].strip("| "): line.split(" | ")[3:] for line in lines[2:]}
    assert [float(cell.strip(" |")) for cell in rows["tt"]] == pytest.approx([2.0, 0.2, 1.8, 2.2, 1.2, 2.8])
    assert [float(cell.strip(" |")) for cell in rows["slow_cold"]] == \
        pytest.approx([2.0, 0.70711, 1.5, 2.5, -0.82843, 4.82843], rel=1e-4)


def test_mismatch_statistics_refuse_a_single_or_garbled_sample(tmp_path):
    sample_runs(tmp_path / "one", "tt", ["q = 2\n"])
    with pytest.raises(results.ResultsError):
        results.mismatch_lines(tmp_path / "one", ["q"])
    sample_runs(tmp_path / "garbled", "tt", ["q = 2\n", "q = two\n"])
    with pytest.raises(results.ResultsError):
        results.mismatch_lines(tmp_path / "garbled", ["q"])
    with pytest.raises(results.ResultsError):
        results.mismatch_lines(tmp_path / "absent", ["q"])


def characteristics_run(tmp_path, values):
    config = tmp_path / "try.toml"
    config.write_text('[[spec]]\nname = "q"\nfigure = "ac.q"\nmin = 1.7\nabout = "quality factor"\n'
                      '[[spec]]\nname = "agree"\nfigure = "model.f0_error_pct"\nmax = 3\nunit = "%"\n')
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
        "| quality factor | at least 1.7 | 1.9 |  | slow_cold | 1.9 | 2.1 | met |\n"
        "| agree | at most 3 | -0.9 | % | fast_hot | -0.9 | -0.2 | met |\n")
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    bench_runs(run / "spec" / "ac", EXTRACTED)
    bench_runs(run / "spec" / "model", EXTRACTED)
    return config, run


def test_characteristics_of_known_values(tmp_path):
    config, run = characteristics_run(tmp_path, "q,tt sample 1,2.1,,schematic\nq,tt sample 2,1.9,,schematic\n"
                                                "q,fast_hot sample 1,2.2,,schematic\nagree,tt,-0.2,%,schematic\n"
                                                "agree,fast_hot,-0.9,%,schematic\n")
    lines = results.characteristics(config, run)
    rows = "\n".join(lines).split("   * - ")[2:]
    assert [cell.strip() for cell in rows[0].split("\n     -")] == \
        ["q", "1.9", "2", "2.2", "", "at least 1.7", "extracted but tarq_vsg"]
    assert [cell.strip() for cell in rows[1].split("\n     -")] == \
        ["agree", "-0.9", "-0.2", "-0.2", "%", "at most 3", "model against extracted but tarq_vsg"]


def test_characteristics_take_code_8_as_typical(tmp_path):
    config, run = characteristics_run(tmp_path, "q,tt code=15,2.3,,schematic\nq,tt code=8,2.1,,schematic\n"
                                                "q,tt code=0,1.9,,schematic\nq,fast_hot code=0,1.8,,schematic\n"
                                                "agree,tt,-0.2,%,schematic\n")
    rows = "\n".join(results.characteristics(config, run)).split("   * - ")[2:]
    assert [cell.strip() for cell in rows[0].split("\n     -")][:4] == ["q", "1.8", "2.1", "2.3"]


@pytest.mark.parametrize("values", ["q,tt,2.0,,schematic\n", "q,tt,2.x,,schematic\nagree,tt,1,%,schematic\n"])
def test_characteristics_refuse_missing_or_garbled_values(tmp_path, values):
    config, run = characteristics_run(tmp_path, values)
    with pytest.raises(results.ResultsError):
        results.characteristics(config, run)
