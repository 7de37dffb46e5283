"""Channel wiring in benches that split it"""

import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

# nets that a bench renames on purpose, and why
# idle.sp puts every block on its own ammeter; stab.sp opens both follower loops.
RENAMED = {
    "bench/idle.sp": {"vdd_bias": "vdd", "vdd_vsg": "vdd", "vdd_core": "vdd", "vdd_buf": "vdd"},
    "bench/stab.sp": {"fbvsg": "vsg", "fbbuf": "vout"},
}


def instances(text, renamed=None):
    """The instance and wire-load lines of a deck or of the tarq subcircuit, with vss as 0."""
    renamed = dict(renamed or {}, vss="0")
    lines = text.splitlines()
    if any(line.lower().startswith(".subckt tarq ") for line in lines):
        start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt tarq "))
        end = next(i for i, line in enumerate(lines) if line.lower().startswith(".ends tarq"))
        lines = lines[start + 1:end]
    found = {}
    for line in lines:
        words = line.split()
        if not words or words[0][0].lower() not in "xc" or words[0].lower().startswith("cload"):
            continue
        found[words[0].upper()] = [renamed.get(word, word) for word in words[1:]]
    if not found:
        raise ValueError("no instances found")
    return found


def channel():
    return instances((ROOT / "design/tarq.sp").read_text())


@pytest.mark.parametrize("bench", sorted(RENAMED))
def test_bench_repeats_the_channel(bench):
    print(f"comparing {bench} with design/tarq.sp")
    assert instances((ROOT / bench).read_text(), RENAMED[bench]) == channel()


def test_a_moved_net_is_seen():
    text = (ROOT / "bench/idle.sp").read_text().replace("XCORE vdd_core 0 iptat vin vsg v1 v2",
                                                         "XCORE vdd_core 0 iptat vin vsg v2 v1")
    assert instances(text, RENAMED["bench/idle.sp"]) != channel()


def test_a_dropped_load_is_seen():
    text = (ROOT / "bench/stab.sp").read_text().replace("cw_vsg vsg 0 20f\n", "")
    assert instances(text, RENAMED["bench/stab.sp"]) != channel()


def test_an_empty_deck_fails():
    with pytest.raises(ValueError):
        instances("TARQ nothing\n.end\n")


def test_a_missing_deck_fails():
    with pytest.raises(FileNotFoundError):
        instances((ROOT / "bench/no_such_deck.sp").read_text())
