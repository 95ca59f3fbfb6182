"""The corner decks' trim increments in groups (benches/spicerun.py): the cells as drawn
(build/*.spice, from `make netlists`), a code held, a trim search's schedule, and the deck's node
lists."""

import importlib
import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ["pfd", "cp", "lf", "bias", "gm", "f2v", "integ", "ring", "wcomp", "div2", "cnt", "buf"]


@pytest.fixture(scope="module")
def sr(tmp_path_factory):
    run = tmp_path_factory.mktemp("run")
    cells = run / "cells.spice"
    cells.write_text("".join((ROOT / "build" / f"{c}.spice").read_text() for c in LEAVES))
    (run / "header.spice").write_text("* header\n")
    env = {"SIGNOFF_HEADER": str(run / "header.spice"), "SIGNOFF_NETLIST": str(cells), "SIGNOFF_DIR": str(run),
           "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_RSCALE": "1.0", "SIGNOFF_CSCALE": "1.0"}
    old = {k: os.environ.get(k) for k in env}
    os.environ.update(env)
    cwd = os.getcwd()
    os.chdir(ROOT)
    sys.path.insert(0, str(ROOT / "benches"))
    try:
        yield importlib.import_module("spicerun")
    finally:
        os.chdir(cwd)
        for k, v in old.items():
            if v is None:
                os.environ.pop(k, None)
            else:
                os.environ[k] = v


def body(text, cell):
    m = re.search(rf"(?ims)^\.subckt {cell}\s.*?$(.*?)^\.ends", text)
    return [l for l in m.group(1).splitlines() if l.strip() and not l.startswith("*")]


def cap_sum(lines, a, b):
    """Capacitance between nodes a and b in fF, from {xf*cscale} terms."""
    total = 0.0
    for l in lines:
        t = l.split()
        if t[0][0] == "C" and {t[1], t[2]} == {a, b}:
            total += sum(float(x) for x in re.findall(r"([\d.]+)f\*cscale", t[3]))
    return total


def test_held_code_two_groups(sr):
    drive = sr.trim_drive(sr.trim_sources([(0, 8)]))
    assert drive == (0,) * 8 + (1,) * 7
    path, maps = sr.trim_cells(drive)
    drawn = open(sr.NETLIST).read()
    merged = open(path).read()
    d, g = body(drawn, "f2v"), body(merged, "f2v")
    # one on group and one off group in each of the four branches: 13 increments of 15 go, with
    # their switch and tie each
    assert sum(l[0] == "N" for l in d) - sum(l[0] == "N" for l in g) == 4 * 13 * 2
    assert "N7 B1_1 T1 VSS VSS nmos_rvt nfin=24 m=8" in g
    assert "N15 B1_9 T9 VSS VSS nmos_rvt nfin=24 m=7" in g
    on = sum(cap_sum(d, "P1", f"B1_{k}") for k in range(1, 9))
    off = sum(cap_sum(d, "P1", f"B1_{k}") for k in range(9, 16))
    assert cap_sum(g, "P1", "B1_1") == pytest.approx(on)
    assert cap_sum(g, "P1", "B1_9") == pytest.approx(off)
    nodes, devs = maps["f2v"]
    assert nodes["b1_5"] == "b1_1" and nodes["b4_15"] == "b4_9" and "b1_9" not in nodes
    assert maps["integ"][0]["ci8"] == "ci1" and maps["integ"][0]["ci10"] == "ci9"
    # the other cells as they were
    assert body(drawn, "ring") == body(merged, "ring")


def test_search_schedule_groups_by_source(sr):
    drive = sr.trim_drive(sr.trim_sources([(0, 9), (10e-9, 10), (16e-9, 11)]))
    # T1..T9 on throughout, T10 and T11 switched at their own instants, T12..T15 off
    assert drive == (0,) * 9 + (1, 2) + (3,) * 4
    _, maps = sr.trim_cells(drive)
    nodes = maps["integ"][0]
    assert "ci10" not in nodes and "ci11" not in nodes and nodes["ci15"] == "ci12"


def test_no_trim_sources_no_groups(sr):
    text = sr.deck_head("t") + "Vt1 t1 0 0\n.tran 1p 1n\n"
    assert sr.trim_deck(text) == (text, None)
    noise = sr.deck_head("t") + sr.trim_sources([(0, 8)]) + ".noise v(out) vin dec 10 1 1g\n"
    assert sr.trim_deck(noise) == (noise, None)


def test_deck_node_lists(sr):
    text = (sr.deck_head("t") + sr.trim_sources([(0, 8)]) +
            f"Xosc vctrl m3 m2 m1 m0 {sr.TPINS} b2 b1 b0 frst en fast osc q2 ck8 whi wlo wout ibias vref "
            "vmid vtune vdd 0 osc_block\n.option rshunt=1e9\n"
            ".ic v(xosc.xf2v.b1_1)=0.1\n.ic v(xosc.xf2v.b1_5)=0.2\n.ic v(n.xosc.xf2v.n8#di)=0.3\n"
            ".ic v(n.xosc.xint.n16#di)=0.3\n.ic v(n.xosc.xgm.n16#di)=0.3\n.tran 1p 1n\n.control\nrun\n"
            "meas tran st0 find v(xosc.xf2v.b2_12) at=1n\nprint all\n.endc\n")
    out, complete = sr.trim_deck(text)
    assert ".ic v(xosc.xf2v.b1_1)=0.1" in out and "b1_5" not in out
    # n8 is the f2v's second increment's switch, n16 the integrator's; the transconductor's n16 stays
    assert "n.xosc.xf2v.n8#di" not in out and "n.xosc.xint.n16#di" not in out
    assert ".ic v(n.xosc.xgm.n16#di)=0.3" in out
    assert "meas tran st0 find v(xosc.xf2v.b2_9) at=1n" in out
    assert ".param trim_gshunt=1e-09" in out
    log = "xosc.xf2v.b1_1 = 1.0e-09\nn.xosc.xf2v.n7#di = 2.0e-01\nxosc.xint.ci1 = 3.0e-01\n"
    done = complete(log)
    assert "xosc.xf2v.b1_8 = 1.0e-09" in done and "n.xosc.xf2v.n14#di = 2.0e-01" in done
    assert "xosc.xint.ci8 = 3.0e-01" in done and "xosc.xf2v.b1_9 " not in done
