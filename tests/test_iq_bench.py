import re

import pytest
from conftest import ROOT

# Nets where the chain stops: supplies, bias currents, resets, the tank and the PFD's DIV input.
BOUNDARY = {"vdd", "0", "div_reset", "div_resetb", "p", "n", "div"}
TOP_NAMES = {"vss": "0"}


def instances(text, rename=None):
    """{name: (nets, cell)} of the X lines of a netlist, joined over continuation lines, in lower case."""
    rename = rename or {}
    found = {}
    for line in re.sub(r"\n\+", " ", text).lower().splitlines():
        words = line.split("$")[0].split()
        if words and words[0].startswith("x"):
            nets = tuple(rename.get(net, net) for net in words[1:-1])
            found[words[0]] = (nets, words[-1])
    return found


def chain(found, start="xiq"):
    """The instances reached from start through nets that are not on the boundary."""
    if start not in found:
        raise ValueError(f"no instance {start}")
    reached, nets = {start}, set(found[start][0]) - BOUNDARY
    grown = True
    while grown:
        grown = False
        for name, (pins, cell) in found.items():
            if name not in reached and cell != "bias" and nets & set(pins):
                reached.add(name)
                nets |= set(pins) - BOUNDARY
                grown = True
    return {name: found[name] for name in reached}


def top_chain():
    text = (ROOT / "ip" / "larkpll.sp").read_text()
    body = text[text.lower().index("\n", text.lower().index(".subckt larkpll")):]
    return chain(instances(body, TOP_NAMES))


def bench_chain():
    return chain(instances((ROOT / "benches" / "iq.sp").read_text()))


def test_iq_bench_copies_the_top_level_chain():
    top = top_chain()
    assert {"xiq", "xbufi", "xbufq", "xobufi", "xobufq", "xhalfi", "xhalfq", "xhalf2", "xc2c", "xdiv"} <= set(top)
    assert bench_chain() == top


def test_chain_stops_at_div_and_leaves_the_logic_clock_out():
    top = top_chain()
    cells = sorted(cell for _, cell in top.values())
    assert "pfd" not in cells
    assert "xlogclk" not in top
    assert cells.count("tspc4") == 1


def test_q_dummy_loaded_like_the_i_halver():
    top = top_chain()
    i_load = [name for name, (pins, _) in top.items() if pins[2:4] == ("h1p", "h1n")]
    q_load = [name for name, (pins, _) in top.items() if pins[2:4] == ("h2p", "h2n")]
    assert [top[name][1] for name in i_load] == [top[name][1] for name in q_load] == ["half"]


def test_a_changed_instance_is_seen():
    text = (ROOT / "benches" / "iq.sp").read_text()
    changed = text.replace("xhalfq2 vdd 0 h2p h2n", "xhalfq2 vdd 0 h2n h2p")
    assert changed != text
    assert chain(instances(changed)) != top_chain()
    dropped = text.replace("xhalfq2 vdd 0 h2p h2n div_reset h4p h4n icml_h3 half\n", "")
    assert dropped != text
    assert chain(instances(dropped)) != top_chain()


def test_missing_start_fails():
    with pytest.raises(ValueError):
        chain(instances("xbuf vdd 0 a b c d ibias buf1\n"))
