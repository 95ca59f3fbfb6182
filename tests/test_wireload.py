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


def _block(tmp_path, bench, corner, load, rc, log, run_log=None):
    folder = tmp_path / load / bench / corner
    folder.mkdir(parents=True)
    (tmp_path / load / bench / f"{corner}.json").write_text(json.dumps({"rc": rc, "cpu_s": 12.5, "command": "x"}))
    (tmp_path / load / bench / f"{corner}.log").write_text(log)
    if run_log is not None:
        (folder / "spec" / bench / f"{corner}_cwire_3e-16").mkdir(parents=True)
        (folder / "spec" / bench / f"{corner}_cwire_3e-16" / "run.log").write_text(run_log)
    return str(folder)


def test_block_run_reads_figures_and_keeps_a_refusal_as_failed(tmp_path):
    f = _block(tmp_path, "buf", "tt", "0.30fF", 0, "Not a sign-off. Schematic of buf\n",
               "buf_rise_ps = 12.717\nNote: Simulation executed\n")
    r = wl.block_run("buf", "tt", f, "0.30fF")
    assert r["failure"] is None and r["figures"] == {"buf_rise_ps": 12.717} and r["cpu_s"] == 12.5
    f = _block(tmp_path, "pfd", "tt", "0.30fF", 2,
               "SIGNOFF ERROR: the deck of bench pfd never uses {cwire}, which this row or its corners set\n")
    assert wl.block_run("pfd", "tt", f, "0.30fF")["failure"].startswith("SIGNOFF ERROR")
    f = _block(tmp_path, "lf", "tt", "0.30fF", 1, "row lf_zero, missed on the schematic: 3.2 %\n", "lf_fz_khz = 290\n")
    assert wl.block_run("lf", "tt", f, "0.30fF")["failure"].startswith("row lf_zero, missed")
    assert wl.block_run("cp", "tt", str(tmp_path / "0.30fF" / "cp" / "tt"), "0.30fF")["failure"].startswith("no record")
    f = _block(tmp_path, "gm", "tt", "0.30fF", 0, "Not a sign-off.\n", "gm deck: nothing\n")
    assert wl.block_run("gm", "tt", f, "0.30fF")["failure"] == "the deck printed no figure"


def test_block_section_marks_failed_and_unprinted_figures():
    runs = [{"bench": "buf", "corner": "tt", "load": "0.15fF", "rc": 0, "cpu_s": 2.0, "verdict": [],
             "failure": None, "figures": {"buf_rise_ps": 12.0}},
            {"bench": "buf", "corner": "tt", "load": "0.30fF", "rc": 0, "cpu_s": 2.1, "verdict": [],
             "failure": None, "figures": {"buf_rise_ps": 12.7}},
            {"bench": "buf", "corner": "ss_hot", "load": "0.30fF", "rc": 2, "cpu_s": 0.5, "verdict": [],
             "failure": "SIGNOFF ERROR: refused", "figures": {}}]
    text = "\n".join(wl.block_section({"runs_of": "runs", "runs": runs, "moves": []},
                                     {"buf": ["buf_rise_ps", "buf_fall_ps"]}))
    assert "| buf | buf_rise_ps | 12.00 / 12.70 | not run / failed |" in text
    assert "| buf | buf_fall_ps | **not printed** / **not printed** | not run / failed |" in text
    assert "**not run** at 0.15 fF; **failed** at 0.30 fF: SIGNOFF ERROR: refused" in text
    assert "| buf | tt | 0, 2 | 0, 2 | ran to its end at both loads |" in text
    with pytest.raises(wl.ReportError):
        wl.block_section({"runs_of": "runs", "runs": runs, "moves": []}, {"pfd": ["pfd_reset_ps"]})


def test_replace_section_in_place_or_before_the_record():
    sec = ["## The block decks at 0.30 fF", "", "new", ""]
    text = "# R\n\n## The runs at 0.30 fF\n\nruns\n\n## The record at 0.15 fF\n\nrec\n"
    once = wl.replace_section(text, sec)
    assert once.index("new") < once.index("## The record at 0.15 fF")
    assert wl.replace_section(once, ["## The block decks at 0.30 fF", "", "newer", ""]).count("new") == 1
    with pytest.raises(wl.ReportError):
        wl.replace_section("# R\n", sec)


def test_row_verdict_short_form():
    assert wl.row_verdict("row lf_zero, met on the schematic: 0.0294059 % (at least -2, at most 2) at tt "
                          "cwire=3e-16") == "lf_zero met: 0.0294059 %"
    assert wl.row_verdict("row lf_zero, not measured: no value") == "row lf_zero, not measured: no value"


def test_largest_move_skips_costs_and_rounding():
    fa = {"pfd_reset_ps": 39.62, "pfd_tran_points": 24555, "pfd_slope_small": 1.141, "x_ps": 0.004}
    fb = {"pfd_reset_ps": 51.94, "pfd_tran_points": 40000, "pfd_slope_small": 1.157, "x_ps": -0.004}
    k, a, b, rel = wl.largest_move(fa, fb)
    assert (k, a, b) == ("pfd_reset_ps", 39.62, 51.94) and rel == pytest.approx(23.72, abs=0.01)
    assert wl.largest_move({"a": 1.0}, {"a": 1.005}) is None
