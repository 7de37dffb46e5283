"""Channel wiring in benches that split it"""

import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

# benches that split the channel, with what each changes on purpose
# Every other instance line must equal design/tarq.sp's. idle.sp puts every block on its own
# ammeter, stab.sp opens both follower loops, cap.sp holds vsg with a source in place of the
# signal ground, stress3.sp swaps the core for its three-transconductor copy, and nodes.sp
# only splits the channel so that v1 can be read.
SPLIT = {
    "bench/idle.sp": {"nets": {"vdd_bias": "vdd", "vdd_vsg": "vdd", "vdd_core": "vdd", "vdd_buf": "vdd"}},
    "bench/stab.sp": {"nets": {"fbvsg": "vsg", "fbbuf": "vout"}},
    "bench/cap.sp": {"dropped": {"XVSG"}},
    "bench/stress3.sp": {"cells": {"tarq_core3": "tarq_core"}},
    "bench/nodes.sp": {},
}


def instances(text, nets=None, cells=None):
    """The instance and wire-load lines of a deck or of the tarq subcircuit, with vss as 0."""
    renamed = dict(nets or {}, vss="0", **(cells or {}))
    lines = text.splitlines()
    if any(line.lower().startswith(".subckt tarq ") for line in lines):
        start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt tarq "))
        end = next(i for i, line in enumerate(lines) if line.lower().startswith(".ends tarq"))
        lines = lines[start + 1:end]
    else:
        lines = [line for line in lines if not line.startswith(" ")]
        subckts = [i for i, line in enumerate(lines) if line.lower().startswith((".subckt", ".ends"))]
        for first, last in reversed(list(zip(subckts[::2], subckts[1::2]))):
            del lines[first:last + 1]
    found = {}
    for line in lines:
        words = line.split("$")[0].split()
        if not words or words[0][0].lower() not in "xc" or words[0].lower().startswith("cload"):
            continue
        found[words[0].upper()] = [renamed.get(word, word) for word in words[1:]]
    if not found:
        raise ValueError("no instances found")
    return found


def channel(dropped=()):
    lines = instances((ROOT / "design/tarq.sp").read_text())
    return {name: words for name, words in lines.items() if name not in dropped}


def split(bench, text=None):
    changes = SPLIT[bench]
    text = (ROOT / bench).read_text() if text is None else text
    return instances(text, changes.get("nets"), changes.get("cells"))


@pytest.mark.parametrize("bench", sorted(SPLIT))
def test_bench_repeats_the_channel(bench):
    print(f"comparing {bench} with design/tarq.sp")
    assert split(bench) == channel(SPLIT[bench].get("dropped", ()))


@pytest.mark.parametrize("bench", sorted(SPLIT))
def test_bench_says_how_it_differs(bench):
    head = (ROOT / bench).read_text().splitlines()[:12]
    assert any("design/tarq.sp" in line for line in head), f"{bench} does not say at its top how it differs"


def test_a_moved_net_is_seen():
    text = (ROOT / "bench/idle.sp").read_text().replace("XCORE vdd_core 0 iptat vin vsg v1 v2",
                                                         "XCORE vdd_core 0 iptat vin vsg v2 v1")
    assert split("bench/idle.sp", text) != channel()


def test_a_dropped_block_is_seen():
    text = (ROOT / "bench/stab.sp").read_text().replace("XBUF vdd 0 iptat v1 fbbuf vout tarq_buf\n", "")
    assert split("bench/stab.sp", text) != channel()


def test_a_moved_net_in_the_copy_is_seen():
    text = (ROOT / "bench/stress3.sp").read_text().replace("XCORE vdd 0 iptat vin vsg v1 v2 tarq_core3",
                                                           "XCORE vdd 0 iptat vsg vin v1 v2 tarq_core3")
    assert split("bench/stress3.sp", text) != channel()


def test_a_dropped_diode_is_seen():
    text = (ROOT / "bench/stab.sp").read_text().replace("XDA0 0 trim0 dantenna l=0.78u w=0.78u\n", "")
    assert split("bench/stab.sp", text) != channel()


def test_an_empty_deck_fails():
    with pytest.raises(ValueError):
        instances("TARQ nothing\n.end\n")


def test_a_missing_deck_fails():
    with pytest.raises(FileNotFoundError):
        instances((ROOT / "bench/no_such_deck.sp").read_text())


def capacitors(text, subckt):
    """The capacitor lines of one subcircuit, keyed by instance name."""
    lines = text.splitlines()
    start = [i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {subckt} ")]
    if len(start) != 1:
        raise ValueError(f"no single .subckt {subckt}")
    end = next(i for i in range(start[0], len(lines)) if lines[i].lower().startswith(".ends"))
    found = {}
    for line in lines[start[0] + 1:end]:
        words = line.split("$")[0].split()
        if words and "cap_cmim" in words:
            found[words[0].upper()] = words[1:]
    if not found:
        raise ValueError(f"{subckt} has no capacitors")
    return found


def core_capacitors():
    return capacitors((ROOT / "design/tarq_core.sp").read_text(), "tarq_core")


def test_three_transconductor_copy_keeps_the_core_capacitors():
    print("comparing the capacitors of bench/stress3.sp with design/tarq_core.sp")
    copy = capacitors((ROOT / "bench/stress3.sp").read_text(), "tarq_core3")
    assert copy == core_capacitors()


def test_a_resized_capacitor_is_seen():
    text = (ROOT / "bench/stress3.sp").read_text().replace("XC2a v2 vsg cap_cmim w=30u l=29.2u",
                                                           "XC2a v2 vsg cap_cmim w=30u l=27.7u")
    assert capacitors(text, "tarq_core3") != core_capacitors()


def test_a_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        capacitors((ROOT / "design/tarq_core.sp").read_text(), "tarq_core3")
