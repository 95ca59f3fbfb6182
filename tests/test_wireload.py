"""Known answers of the wire-load report's arithmetic and reading (scripts/wireload.py)."""
import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import wireload as wl  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]


def test_margin_max_bound():
    assert wl.margin(5.0149, None, 5.0) == pytest.approx(-0.0149)
    assert wl.margin(4.7854, None, 5.0) == pytest.approx(0.2146)


def test_margin_min_bound():
    assert wl.margin(7.7356, 7.5, None) == pytest.approx(0.2356)


def test_margin_window_takes_the_nearer_edge():
    assert wl.margin(1.6875, 2.0, 3.0) == pytest.approx(-0.3125)
    assert wl.margin(2.9, 2.0, 3.0) == pytest.approx(0.1)


def test_margin_rejects_swapped_bounds_and_garbage():
    with pytest.raises(wl.ReportError):
        wl.margin(2.5, 3.0, 2.0)
    with pytest.raises(wl.ReportError):
        wl.margin(float("nan"), None, 1.0)
    with pytest.raises(wl.ReportError):
        wl.margin(1.0, None, None)


def test_worst_is_least_margin_not_largest_value():
    per = {"tt": 2.9, "ss_hot": 1.9, "ff_cold": 2.2}
    assert wl.worst(per, 2.0, 3.0, CORNERS) == ("ss_hot", 1.9, pytest.approx(-0.1))
    assert wl.worst({}, 2.0, 3.0, CORNERS) is None


def test_read_values_known_and_garbled(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text("row,where,value,unit,netlist\nrange_low,tt cwire=3e-16,4.79,GHz,configured\n"
                 "range_low,ff_cold,5.0149,GHz,schematic\n")
    assert wl.read_values(str(p), CORNERS) == {"range_low": {"tt": 4.79, "ff_cold": 5.0149}}
    p.write_text("row,where,value,unit,netlist\nrange_low,tt,4.7.9,GHz,schematic\n")
    with pytest.raises(wl.ReportError):
        wl.read_values(str(p), CORNERS)
    p.write_text("row,where,value,unit,netlist\nrange_low,nokit_corner,4.79,GHz,schematic\n")
    with pytest.raises(wl.ReportError):
        wl.read_values(str(p), CORNERS)
    with pytest.raises(wl.ReportError):
        wl.read_values(str(tmp_path / "missing.csv"), CORNERS)


def test_goal_value_reads_only_a_ratio_of_rows():
    vals = {"osc_gain_max": 3.3781, "osc_gain_min": 2.684}
    g = {"figure": "osc_gain_ratio", "value": "spec.osc_gain_max / spec.osc_gain_min"}
    assert wl.goal_value(g, vals.get) == pytest.approx(1.2586, abs=1e-4)
    with pytest.raises(wl.ReportError):
        wl.goal_value({"figure": "x", "value": "spec.a * spec.b"}, vals.get)


def test_record_reads_logs_only_of_runs_that_did_not_stop(tmp_path):
    rec = tmp_path / "pll"
    (rec / "spec").mkdir(parents=True)
    (rec / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    items = [{"name": "fll_kosc", "status": "error", "text": "1 of 5 runs gave no value"}]
    (rec / "report.json").write_text(json.dumps({"checks": {"spec": {"items": items}}}))
    for c, body in (("tt", "fll_kosc_ghz_per_v = 2.9087\n"),
                    ("ff_cold", "fll_kosc_ghz_per_v = 3.1981\nloop bench failed: core_40: stopped\n")):
        (rec / "spec" / "loop" / c).mkdir(parents=True)
        (rec / "spec" / "loop" / c / "command.log").write_text(body)
    rows = [{"name": "fll_kosc", "figure": "loop.fll_kosc_ghz_per_v", "min": 3.0, "max": 4.5}]
    vals, from_logs, stopped = wl.record_values(str(rec), CORNERS, rows)
    assert vals == {"fll_kosc": {"tt": 2.9087}}
    assert from_logs == {"fll_kosc": True}
    assert stopped == ["loop ff_cold"]


def test_read_figures_skips_comments_and_words(tmp_path):
    p = tmp_path / "command.log"
    p.write_text("# ring_tm40: the deck stopped\nf_low_ghz = 4.7854\nnote = abc\nx = -1.5e-3\n")
    assert wl.read_figures(str(p)) == {"f_low_ghz": 4.7854, "x": -1.5e-3}


def test_leaf_nets_sorts_loaded_stack_and_missing():
    sub = wl.parse_subckts(
        ".subckt inv2 A Y VDD VSS\n"
        "N1 Y A VDD VDD pmos_lvt nfin=2\nN2 Y A S1 VSS nmos_lvt nfin=2\nN3 S1 A VSS VSS nmos_lvt nfin=2\n"
        "N4 Z Y VDD VDD pmos_lvt nfin=2\nN5 Z Y VSS VSS nmos_lvt nfin=2\n"
        "C1 Y VSS {cwire} m=1\nC2 Z VSS {100f*cscale} m=1\n.ends\n")
    ports, elems = sub["inv2"]
    loaded, stack, un_ports, un_inner = wl.leaf_nets(ports, elems)
    assert loaded == {"Y"}
    assert stack == {"S1"}
    assert un_ports == ["A"]
    assert un_inner == ["Z"]  # a designed capacitor is not its wire load


def _run(tmp_path, log_text, command_log, bench="loop", corner="ss_hot", rc=1):
    folder = tmp_path / bench / corner
    (folder / "spec" / bench / f"{corner}_cwire_3e-16").mkdir(parents=True)
    (folder / "spec" / bench / f"{corner}_cwire_3e-16" / "command.log").write_text(command_log)
    (tmp_path / bench / f"{corner}.log").write_text(log_text)
    return {"bench": bench, "corner": corner, "rc": rc, "folder": str(folder)}


ROWS = [{"name": "power", "figure": "loop.power_mw", "bench": "loop", "corners": ["tt"]},
        {"name": "fll_kosc", "figure": "loop.fll_kosc_ghz_per_v", "bench": "loop", "corners": None}]


def test_a_tt_only_row_judged_elsewhere_is_no_failure(tmp_path):
    r = _run(tmp_path, "row power, not measured: 1 of 1 runs gave no value: at ss_hot cwire=3e-16, no line "
             "'power_mw = number' was printed\nrow fll_kosc, missed on the schematic: 2.6 GHz/V\n",
             "fll_kosc_ghz_per_v = 2.6\n")
    assert wl.run_failure(r, ROWS) is None


def test_a_stopped_bench_or_a_lost_row_is_a_failure(tmp_path):
    r = _run(tmp_path, "row fll_kosc, not measured: ...\n",
             "fll_kosc_ghz_per_v = 3.2\nloop bench failed: core_40: stopped\n", corner="ff_cold")
    assert "bench failed" in wl.run_failure(r, ROWS)
    r = _run(tmp_path, "row fll_kosc, not measured: 1 of 1 runs gave no value: at tt cwire=3e-16, no line\n",
             "x = 1\n", corner="tt")
    assert wl.run_failure(r, ROWS).startswith("row fll_kosc")
    r = _run(tmp_path, "SIGNOFF ERROR: the deck of bench pfd never uses {cwire}\n", "", bench="pfd", rc=2)
    assert wl.run_failure(r, ROWS).startswith("SIGNOFF ERROR")


def test_finished_record_reads_a_completed_log_only(tmp_path):
    (tmp_path / "loop").mkdir()
    (tmp_path / "loop" / "tt.log").write_text("row fll_kosc, missed on the schematic: 2.9\n"
                                              "Not a sign-off. Schematic of pfd; runs in x\n")
    (tmp_path / "loop" / "ss_hot.log").write_text("")  # still running: no verdict line yet
    (tmp_path / "pfd").mkdir()
    (tmp_path / "pfd" / "tt.log").write_text("SIGNOFF ERROR: the deck of bench pfd never uses {cwire}\n")
    assert wl.finished_record("loop", "tt", str(tmp_path))["rc"] == 1
    assert wl.finished_record("loop", "ss_hot", str(tmp_path)) is None
    assert wl.finished_record("pfd", "tt", str(tmp_path))["rc"] == 2
    assert wl.finished_record("osc", "tt", str(tmp_path)) is None


def test_notes_by_row_and_by_corner(tmp_path):
    p = tmp_path / "notes.toml"
    p.write_text('[cause]\nrange_high = "slower ring"\n[cause.osc_trim_residual]\n'
                 'ss_hot = "code 2 for 3"\ntt = "band 1 for 0"\n')
    n = wl.read_notes(str(p))
    assert n["range_high"] == "slower ring"
    assert n[("osc_trim_residual", "ss_hot")] == "code 2 for 3"
    assert n[("osc_trim_residual", "tt")] == "band 1 for 0"
    assert "osc_trim_residual" not in n
    p.write_text('[cause]\nrange_high = 3\n')
    with pytest.raises(wl.ReportError):
        wl.read_notes(str(p))
    p.write_text('[cause.fll_kosc]\ntt = 2.9\n')
    with pytest.raises(wl.ReportError):
        wl.read_notes(str(p))


def test_verdict_changes_both_ways_and_only_measured_corners():
    rows = [{"name": "osc_p2_recovery", "min": 1.0, "max": None, "unit": ""},
            {"name": "osc_drift_room", "min": 0.0, "max": None, "unit": "%"}]
    base = {"osc_p2_recovery": {"tt": 1.0, "ss_hot": 0.0}, "osc_drift_room": {"ss_cold": -0.25, "tt": 2.3}}
    dbl = {"osc_p2_recovery": {"tt": 0.0, "ss_hot": 0.0}, "osc_drift_room": {"ss_cold": 0.44}}
    got = {(f["row"]["name"], f["corner"], f["met_a"], f["met_b"])
           for f in wl.verdict_changes(rows, base, dbl, CORNERS)}
    assert got == {("osc_p2_recovery", "tt", True, False), ("osc_drift_room", "ss_cold", False, True)}
    assert wl.verdict_changes(rows, dbl, dbl, CORNERS) == []
