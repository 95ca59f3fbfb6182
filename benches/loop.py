#!/usr/bin/env python3
"""Benches `loop` and `settle`: the PLL's loop at one corner (architecture, Sign-off and benches).

One script, two command benches of signoff (`python3 benches/loop.py loop` and `... settle`). It
writes plain ngspice decks from $SIGNOFF_HEADER and $SIGNOFF_NETLIST into $SIGNOFF_DIR, runs them one
after another on one thread, and prints its figures as `name = number`. It shares no result with
any other bench or run: every block figure it needs it measures here, at this corner.

Both benches first measure and fit the blocks that the behavioural ring stands for, and search the
preset codes by simulation:
  1. ring: the transistor ring, loaded as in the oscillator block (D2's clock, the buffer and its
     20 fF), at the window centre in every band, then over VTUNE in the band nearest 6 GHz;
  2. dividers: the delays of D2, D4, D8 and the counter (M = 12) on a 6 GHz clock, transistors;
  3. trim search: the oscillator block (transistor bias, transconductor, converter, integrator,
     window comparator; ring and dividers behavioural on the table of step 1) at M = 12 and
     VCTRL = VMID, released from reset, with the trim code stepped over five codes in one
     transient; the code whose simulated f(VMID) lies nearest 6 GHz is kept, and the band is
     stepped (and the search run again) while VTUNE settles outside VL..VH there.
Bench `loop` then runs
  4. the FLL released from reset at that code with VCTRL = VMID - 25 mV and + 25 mV (two runs
     that differ only in VCTRL), read after VREF has settled: Kosc and where VTUNE settles;
  5. pll_core on transistors at N = 24, started in lock: the parts' operating point with VCTRL and
     VTUNE held at the FLL runs' lock point, REF, FB and OSC held low (OSC held is the ring's kick);
     a pre-run with REF a copy of FB (no phase error) gives FB's settled period and edges; where
     that period is more than 0.2 % off 4 ns or VCTRL lies outside VMID +-0.1 V (the FLL runs clock
     the converter from behavioural dividers) the trim code and VCTRL are moved and a second (and
     third) pre-run checks it; the 40-cycle
     run goes on from the pre-run's end (its node voltages), REF takes over on FB's edges at FB's
     period (an input, printed), steps 20 ps after three edges and runs 40 reference cycles after
     the step: count, correction ratio and the output period's spread (200 steps a cycle over one
     reference cycle); a twin without the step, going on from the 40-cycle run's node voltages
     0.3 ns before the step, gives the free run's drift (the start is near lock, not in it), and
     the correction ratio is taken from the difference of the two runs' phase errors (the
     uncorrected ratio is printed too, as err_ratio_40_uncorrected);
  6. at tt, the power deck: pll_core on transistors at N = 30 (band and VCTRL inputs; the
     frequency it reaches is printed as power_f_osc_ghz).
Bench `settle` then runs
  4. N = 24 from the preset codes (trim, band, VCTRL preset to VMID) with a 100 ps phase error,
     250 reference cycles, ring and dividers behavioural, the rest on transistors.

Values the bench chooses (a trim or band code, a VCTRL or VTUNE start, the reference period of the
40-cycle deck) are inputs and print under names ending `_input`. Every deck prints its cost:
`devices_DECK` (transistor instances), `cost_DECK_points` and `cost_DECK_cpu_s`. Every deck's log is
read for ngspice's errors; a failed simulation or measurement exits non-zero. Loops are bounded by
counts (bands, codes, points), never by seconds.
"""
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import pllmeas  # noqa: E402
import ringfit  # noqa: E402

LEVELS = ["osc_block.spice", "pll_core.spice", "ring_beh.spice"]
FREF = 250e6
TREF = 1 / FREF
F24 = 6.0            # GHz, N = 24
F30 = 7.5            # GHz, N = 30
TRIM_STEP_OCT = 15   # 16 geometric codes over 2.0:1: 15 steps an octave (architecture, f2v)
TRIM_MID = 6         # the search's first guess at R*C = 1 (an input: tt gave code 6, 5.92 GHz)

# Time steps (trap). The ring table: 1.5 ps (50 steps a cycle at 13 GHz, the fastest band at
# ff_cold; 2.5 ps ended in "Timestep too small" there). pll_core on transistors: 2 ps, 83 steps of
# the 6 GHz cycle (4 ps ended in "Timestep too small" at 69 ps, in D2, tt). The decks with the
# behavioural ring (FLL runs, settling) have no 6 GHz waveform, so only the converter's 1.5 GHz
# clock edges (25 ps) and the PFD set their step; but the PFD's latches end such a run in
# "Timestep too small" at larger steps (settling deck from a consistent start, ss_hot and tt: at
# 8 and 10 ps at the first reset, 3.02 to 3.05 ns; at 4 ps at REF's first fall, 0.33 ns; at 8 ps
# with 2 ps breakpoints over +-60 ps or +-150 ps of REF's edges, at the reset or at FB's fall;
# trtol = 1 or itl4 = 100 did not help), so the settling deck keeps 2.5 ps. The FLL decks: 4 ps
# (one of two search decks ended at 1.15 ns at tt and ran again at 2 ps, start_from_op's retry).
# The behavioural ring's phase is
# integrated exactly. The period spread: 200 steps a cycle over one reference cycle, forced by a
# PWL source's breakpoints.
TMAX_RING = 1.5e-12
TMAX_DIV = 2.5e-12
TMAX_FLL = 4e-12
TMAX_CORE = 2e-12
TFINE_CORE = 0.83e-12
TMAX_SETTLE = 2.5e-12
STEP_SCALE = float(os.environ.get("LOOP_STEP_SCALE", "1"))   # 0.5 for the half-step comparison


class BenchError(RuntimeError):
    """A simulation or a measurement that did not give its figure."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: this bench runs under signoff")
    return value


HEADER = env("SIGNOFF_HEADER")
NETLIST = env("SIGNOFF_NETLIST")
RUN = env("SIGNOFF_DIR")
CORNER = env("SIGNOFF_CORNER")
VDD = float(env("SIGNOFF_VDD"))
RSCALE = float(env("SIGNOFF_RSCALE"))
CSCALE = float(env("SIGNOFF_CSCALE"))
S = VDD / 0.7                    # ladder levels are ratiometric to VDD
VMID = 0.35 * S                  # VCTRL's and SUM's reference (contract)
VREF_NOM = 0.55 * S
VL, VWC, VH = ringfit.window(VDD)


def fig(name, value, fmt=".6g"):
    print(f"{name} = {value:{fmt}}", flush=True)


# --------------------------------------------------------------------------------------------
# decks


def library_texts():
    texts = [open(NETLIST).read()]
    texts += [open(os.path.join(ROOT, "spice", f)).read() for f in LEVELS]
    return texts


def deck_head(title, table=None):
    lines = [f"* {title}", f".include {HEADER}", f".include {NETLIST}"]
    lines += [f".include {os.path.join(ROOT, 'spice', f)}" for f in LEVELS]
    if table:
        lines.append(f".include {table}")
    lines.append(".option method=trap")
    return "\n".join(lines) + "\n"


_BAD = re.compile(r"\berror\b|aborted|timestep too small|singular matrix|no convergence|"
                  r"iteration limit|gmin stepping failed|source stepping failed", re.I)


SHUNT_1G = ".option rshunt=1e9\n"
SHUNT_2G = ("* this deck's second start: no operating point with the 1 GOhm shunt, so 2 GOhm (at most\n"
            "* 0.35 nA a node)\n.option rshunt=2e9\n")
OP_FAILED = re.compile(r"operating point could not be simulated|Transient op failed|initial timepoint")


def run_deck(name, text, shunt_retry=True):
    """Write and run one deck; return its log. Any ngspice error fails the bench. Prints the deck's
    transistor count, ngspice's CPU seconds and the time points it kept.

    A deck with the 1 GOhm node shunt whose operating point fails runs once more as NAME_r2g with
    the shunt at 2 GOhm (printed), unless `shunt_retry` is off (a caller with its own next start,
    cheaper than a second failure: a failing operating point of the oscillator block costs about
    1.3 minutes). Operating points of the ring (its metastable one, loop gain in
    the hundreds) and of the oscillator block are narrow Newton targets: a 0.15 fF load on OSC and
    the bias's outputs tipped the ring's deck at tt (band 5, -40 C) and osc_block's at ff_cold, and
    either converged with the shunt at 0.5 or 2 GOhm (design failures, ring decks)."""
    try:
        return _run_deck_once(name, text)
    except BenchError as exc:
        if not shunt_retry or SHUNT_1G not in text or not OP_FAILED.search(str(exc)):
            raise
        print(f"# {name}: no operating point with the 1 GOhm node shunt (see its log); once more at "
              "2 GOhm", flush=True)
        return _run_deck_once(f"{name}_r2g", text.replace(SHUNT_1G, SHUNT_2G))


def _run_deck_once(name, text):
    path = os.path.join(RUN, f"{name}.sp")
    with open(path, "w") as f:
        f.write(text)
    try:
        devices = pllmeas.count_devices(text, library_texts())
    except ValueError as exc:
        raise BenchError(f"deck {name}: {exc}") from None
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    proc = subprocess.run(["ngspice", "-b", path], cwd=RUN, capture_output=True, text=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    log = proc.stdout + proc.stderr
    with open(os.path.join(RUN, f"{name}.log"), "w") as f:
        f.write(log)
    bad = [l for l in log.splitlines() if _BAD.search(l) and "warning" not in l.lower()]
    if proc.returncode != 0 or bad:
        raise BenchError(f"deck {name} failed (exit {proc.returncode}): {bad[:3]}")
    points = sum(int(m) for m in re.findall(r"No\. of Data Rows\s*:\s*(\d+)", log))
    print(f"devices_{name} = {devices}")
    print(f"cost_{name}_cpu_s = {cpu:.1f}")
    print(f"cost_{name}_points = {points}", flush=True)
    return log


def wr(name):
    try:
        return pllmeas.read_wrdata_named(os.path.join(RUN, name))
    except (OSError, ValueError) as exc:
        raise BenchError(f"{name}: {exc}") from None


def trim_pins(code):
    """The thermometer trim: code c = 0..15 sets T1..Tc high, the rest low (contract). Returns
    {k: 0 or 1} for T15..T1; the one place where a code becomes pin levels."""
    if not 0 <= code <= 15:
        raise BenchError(f"trim code {code} outside 0..15")
    return {k: int(k <= code) for k in range(15, 0, -1)}


TPINS = " ".join(f"t{k}" for k in range(15, 0, -1))


def trim_sources(schedule):
    """Sources for T15..T1: schedule = [(t_start, code), ...], the first at t = 0; each change
    takes 20 ps."""
    out = []
    for k in range(15, 0, -1):
        pts = []
        for i, (ts, code) in enumerate(schedule):
            lvl = "{vdd}" if trim_pins(code)[k] else "0"
            if i:
                pts.append(f"{ts:.4e} {prev}")
                pts.append(f"{ts + 20e-12:.4e} {lvl}")
            else:
                pts.append(f"0 {lvl}")
            prev = lvl
        out.append(f"Vt{k} t{k} 0 pwl({' '.join(pts)})" if len(schedule) > 1
                   else f"Vt{k} t{k} 0 {pts[0].split()[1]}")
    return "\n".join(out) + "\n"


def m_sources(m):
    """Static M3..M0 levels (M binary, MSB first)."""
    return "".join(f"Vm{k} m{k} 0 {'{vdd}' if (m >> k) & 1 else '0'}\n" for k in (3, 2, 1, 0))


def band_sources(band):
    return "".join(f"Vb{k} b{k} 0 {'{vdd}' if (band >> k) & 1 else '0'}\n" for k in (2, 1, 0))


SUPPLY = "Vdd vdd 0 {vdd}\n"


# --------------------------------------------------------------------------------------------
# 1. ring, 2. dividers


# VTUNE points, mV at 0.70 V. The table starts at 200 mV, below VLL (250 mV): under it the lean
# ring's curve is not monotonic (band 3 at tt: 4.12 GHz at 0 V, 3.32 GHz at 200 mV, as the fine
# pair turns off), so the behavioural ring holds its 200 mV frequency down to VTUNE = 0 (the FLL's
# reset start only passes through there).
RING_MV = (200, 300, 350, 400, 450, 500, 600)


def mid_nodesets(cell, prefix):
    """.nodeset of every inner node of `cell` (from the netlist) at VDD/2: a neutral first guess
    for its operating point (without it, the ring's fails at some bands at ff_cold, a NaN at its
    reference node)."""
    text = open(NETLIST).read()
    m = re.search(rf"^\.subckt {cell} (.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise BenchError(f"cell {cell} not in the netlist")
    ports = set(m.group(1).upper().split()) | {"VDD", "VSS", "0"}
    nodes = set()
    for line in m.group(2).splitlines():
        t = line.split()
        if not t or t[0][0] in "*.+":
            continue
        if t[0][0] in "NnMm":
            nodes.update(t[1:5])
        elif t[0][0] in "RrCc":
            nodes.update(t[1:3])
    return "".join(f".nodeset v({prefix}{n.lower()})={{vdd/2}}\n"
                   for n in sorted(nodes) if n.upper() not in ports)


def ring_deck(title, bands, points_mv, tstop, seeded=False):
    """The transistor ring loaded as in the oscillator block (D2's clock and the buffer with its
    20 fF), one short transient a point, started from the operating point with OSC held low (the
    kick); prints f_bB_vMMM = GHz (ringfit's form). VTUNE is ratiometric to VDD."""
    loops = " ".join(str(b) for b in bands)
    pts = " ".join(f"{p:03d}" for p in points_mv)
    return deck_head(title) + SUPPLY + (
        "* a 1 GOhm shunt on every node (at most 0.7 nA against the ring's tens of uA): without it the\n"
        "* operating point of some bands does not converge (ff_cold, the ring's bias node)\n"
        ".option rshunt=1e9\n"
        "Vtune vtune 0 0.35\nVb2 b2 0 0\nVb1 b1 0 0\nVb0 b0 0 0\n"
        "X1 vtune b2 b1 b0 osc vdd 0 ring\nXd2 osc q2 q2b vdd 0 div2\nXb osc out vdd 0 buf\n"
        "Co out 0 20f\n" + (mid_nodesets("ring", "x1.") if seeded else "") +
        "* the kick: 0.3 mA out of OSC for 15 ps from the operating point (the ring's metastable one)\n"
        "Ikick osc 0 pulse(0 0.3m 0 5p 5p 10p 1)\n.control\nlet vd = @vdd[dc]\nlet vr = vd/0.7\n"
        f"foreach nb {loops}\n"
        "  let b2v = vd*floor($nb/4)\n  let b1v = vd*(floor($nb/2) - 2*floor($nb/4))\n"
        "  let b0v = vd*($nb - 2*floor($nb/2))\n"
        "  alter vb2 dc = $&b2v\n  alter vb1 dc = $&b1v\n  alter vb0 dc = $&b0v\n"
        f"  foreach mv {pts}\n"
        "    let vt = vr*$mv/1000\n    alter vtune dc = $&vt\n"
        f"    tran {TMAX_RING * STEP_SCALE:.3e} {tstop:.3e} 0 {TMAX_RING * STEP_SCALE:.3e}\n"
        "    let vh = vd/2\n"
        "    meas tran ta when v(osc)=$&vh rise=3\n    meas tran tb when v(osc)=$&vh rise=6\n"
        "    let fg = 3/(tb-ta)/1e9\n    echo \"f_b{$nb}_v$mv = $&fg\"\n    destroy all\n  end\nend\n"
        ".endc\n.end\n")


# The ring's operating point (its metastable one, loop gain in the hundreds) is a narrow Newton
# target: at some bands and corners it fails from the default guess (each start also tries the
# shunt at 2 GOhm, run_deck), so a deck starts unseeded, then with every inner node at VDD/2.
RING_TRIES = (("", False), ("_seeded", True))


def run_ring(name, title, bands, points_mv, tstop, tries=RING_TRIES):
    """Run a ring deck, trying the next start where it fails (RING_TRIES); return the log.
    ngspice's own words stay in each deck's log: signoff reads an error line on a command bench's
    output as a failed run."""
    for i, (sfx, seeded) in enumerate(tries):
        try:
            return run_deck(name + sfx, ring_deck(title, bands, points_mv, tstop, seeded=seeded))
        except BenchError:
            if i == len(tries) - 1:
                raise
            print(f"# {name + sfx}: the deck did not run to its end (see its log); again with the "
                  "inner nodes seeded at VDD/2")


def ring_measure(top=F24):
    """Bands at the window centre, one deck each from band 0 up, until one runs 5 % above `top`
    (GHz) or band 7 is done: {band: f at the centre, GHz}. Bands far above the targets are left out
    (at ff_cold the operating point of band 7 does not converge: a NaN at the ring's reference)."""
    centre = {}
    for b in range(8):
        log = run_ring(f"ring_b{b}", f"ring: band {b} at the window centre", (b,), (400,), 2.0e-9)
        figs = pllmeas.parse_figures(log)
        if f"f_b{b}_v400" not in figs:
            raise BenchError(f"ring_b{b}: no frequency")
        centre[b] = figs[f"f_b{b}_v400"]
        fig(f"ring_f_b{b}_centre_ghz", centre[b], ".5f")
        if centre[b] > 1.05 * top:
            break
    return centre


def ring_table(band):
    log = run_ring(f"ring_table_b{band}", f"ring: band {band} over VTUNE", (band,), RING_MV, 3.0e-9)
    try:
        table = ringfit.parse_ring_figures(log, VDD)
    except ValueError as exc:
        raise BenchError(f"ring table of band {band}: {exc}") from None
    if band not in table:
        raise BenchError(f"ring table of band {band}: no figures")
    v, f = table[band]
    try:
        k = ringfit.kring(v, f, VWC)
    except ValueError as exc:
        raise BenchError(f"ring table of band {band}: {exc}") from None
    fig(f"ring_kring_b{band}_ghz_per_v", k, ".4f")
    return v, f


def divider_delays():
    """Delays of D2, D4, D8 and the counter (M = 12) on a 6 GHz clock, transistors, from their
    operating point with the clock held low."""
    circuit = SUPPLY + m_sources(12) + (
        "Vck osc 0 pulse(0 {vdd} 50p 8p 8p 75.33p 166.67p)\n"
        "Xd2 osc q2 q2b vdd 0 div2\nXd4 q2 ck4 ck4b vdd 0 div2\nXd8 ck4 ck8 ck8b vdd 0 div2\n"
        "Xcnt q2 m3 m2 m1 m0 fb vdd 0 cnt\n")
    t, s = start_from_op("div_delays", deck_head("divider delays"), circuit, "", "", {}, 10e-9,
                         TMAX_DIV * STEP_SCALE, ["v(osc)", "v(q2)", "v(ck4)", "v(ck8)", "v(fb)"])
    try:
        e = {n: pllmeas.rising_edges(t, s[f"v({n})"], VDD / 2) for n in ("osc", "q2", "ck4", "ck8", "fb")}
        d = {"d2": pllmeas.edge_delay(e["osc"], e["q2"]), "d4": pllmeas.edge_delay(e["q2"], e["ck4"]),
             "d8": pllmeas.edge_delay(e["ck4"], e["ck8"]), "cnt": pllmeas.edge_delay(e["q2"], e["fb"])}
    except ValueError as exc:
        raise BenchError(f"divider delays: {exc}") from None
    for k, v in d.items():
        fig(f"div_delay_{k}_ps", v * 1e12, ".2f")
    return d


def write_ring_table(v, f, band):
    path = os.path.join(RUN, f"ring_table_b{band}.spice")
    ringfit.write_table(v, f, band, path, source=f"the ring's deck in this bench at {CORNER}")
    return path


# --------------------------------------------------------------------------------------------
# 3. the oscillator block with the behavioural ring: trim search and FLL runs


def cf_estimate(code):
    """Cf at a code, for the converter's mean current on VREF at the operating point only
    (contract: Cf(c) = Cmin*2^(c/15), about 0.9 pF at mid code)."""
    return 0.9e-12 * CSCALE * 2 ** ((code - 7.5) / 15)


OP_SHUNT = ("* operating-point deck only: a 1 GOhm shunt on every node (at most 0.7 nA) lets the TSPC\n"
            "* dividers' floating nodes (clock held) converge; the transient that starts from this\n"
            "* operating point has no shunt\n.option rshunt=1e9\n")


RETRY_POINTS = 60000   # a deck run again at half its step: at most this many points (see below)


def start_from_op(name, head, circuit, op_only, tran_only, overrides, t_stop, tmax, save,
                  state=None, state_at=None):
    """Run `circuit` from its operating point: deck NAME_op finds the operating point of the
    circuit with `op_only` (held nodes, resets), deck NAME starts the transient from it node by
    node (`.ic`) with `tran_only` in their place and `overrides` ({node: V}, the ring's kick)
    over it. Returns the saved vectors.

    `state` ({node: V}, from an earlier run's `state_at`) replaces the operating point: the
    transient starts from those node voltages (a circuit's state is its node voltages), and no
    NAME_op deck runs. `state_at` (s): every node's voltage at that instant of this run is read
    (a `meas` a node) and returned as a third item, the state from which a later deck goes on.

    No `uic`: with it, ngspice took the node voltages but not the transistors' charges, so the
    first time point jumped away from them (the settling deck at ss_hot: VTUNE 0.356 V at the
    operating point, 0.181 V at 0.02 ps; the PFD's nodes past VDD) and the first steps of a deck
    fought that jump. Without it the transient's initial point is solved with every node held at
    its `.ic` value, so the charges match the operating point and the run starts there."""
    if state is None:
        log = run_deck(f"{name}_op", head + circuit + op_only + OP_SHUNT +
                       ".control\nset numdgt=15\nop\nprint all\n.endc\n.end\n")
        nodes = {n: v for n, v in pllmeas.parse_figures(log).items() if not n.endswith("#branch")}
        if len(nodes) < 10 or "vdd" not in nodes:
            raise BenchError(f"{name}_op: node voltages missing from the log")
    else:
        nodes = dict(state)
    # nodes that a voltage source of the transient's circuit sets (V, or B with V =) are left to
    # the source
    for line in (circuit + tran_only).splitlines():
        tok = line.split()
        if len(tok) >= 3 and (tok[0][0] in "vV" or re.match(r"(?i)b\S*\s+\S+\s+\S+\s+v\s*=", line)):
            nodes.pop(tok[1].lower(), None)
    nodes.update(overrides)
    ics = "".join(f".ic v({n})={v:.12g}\n" for n, v in sorted(nodes.items()))
    names = sorted(nodes)
    probe = ("".join(f"meas tran st{i} find v({n}) at={state_at:.9e}\n" for i, n in enumerate(names))
             if state_at is not None else "")
    # a transient that ends in "Timestep too small" is run again once at half the step (printed),
    # where the half step keeps the deck within RETRY_POINTS time points (a limit by count: the
    # 40-cycle decks and the settling deck at half their step would take 180k to 800k points, hours
    # of CPU at ff_cold, beyond the bench's share of the whole run)
    for attempt in range(2):
        try:
            log = run_deck(name, head + circuit + tran_only + ics +
                           f".tran {tmax:.3e} {t_stop:.6e} 0 {tmax:.3e}\n"
                           ".control\nset numdgt=15\nset wr_singlescale\nset wr_vecnames\nrun\n"
                           f"wrdata {name}.txt {' '.join(save)}\n" + probe + ".endc\n.end\n")
            break
        except BenchError as exc:
            if attempt or "timestep too small" not in str(exc).lower():
                raise
            if t_stop / (tmax / 2) > RETRY_POINTS:
                raise BenchError(f"{name}: the transient stopped short at the {tmax * 1e12:.3f} ps step, "
                                 f"and at half of it the deck would take {t_stop / (tmax / 2):.0f} "
                                 f"points, over the retry's limit of {RETRY_POINTS}") from None
            # ngspice's own words stay in NAME.log: signoff reads an error line on the bench's
            # output as a failed run, and this one is recovered
            print(f"# {name}: the transient stopped short, its step cut below ngspice's least "
                  f"(see {name}.log); run again at half the step")
            tmax /= 2
            fig(f"retry_{name}_tmax_ps", tmax * 1e12, ".3f")
    if state_at is None:
        return wr(f"{name}.txt")
    got = {int(m.group(1)): float(m.group(2))
           for m in re.finditer(r"^st(\d+)\s*=\s*(\S+)\s*$", log, re.M)}
    if sorted(got) != list(range(len(names))) or not all(math.isfinite(v) for v in got.values()):
        raise BenchError(f"{name}: {len(got)} of {len(names)} node voltages read at "
                         f"{state_at * 1e9:.4f} ns")
    t, sv = wr(f"{name}.txt")
    return t, sv, {n: got[i] for i, n in enumerate(names)}


def fll_deck(name, table, schedule, dv, t_rel, t_stop, delays, save):
    """The oscillator block with the behavioural ring at M = 12, VCTRL = VMID + dv, the trim code
    following `schedule`, started from its operating point with FRST held (VTUNE at the slow end,
    SUM at VMID) and the converter's mean current at lock on VREF, released at t_rel."""
    i_op = 4 * cf_estimate(schedule[-1][1]) * 0.2 * S * F24 * 1e9 / 8
    circuit = SUPPLY + m_sources(12) + trim_sources(schedule) + (
        "Ven en 0 {vdd}\nVfast fast 0 0\nVib ibias 0 {0.3*vdd/0.7}\n"
        f"Vfrst frst 0 pwl(0 {{vdd}} {t_rel:.4e} {{vdd}} {t_rel + 20e-12:.4e} 0)\n"
        f"Vdv vctrl vmid {dv:.5f}\n"
        f"* the converter's mean current at lock, on VREF at the operating point, handed over to the\n"
        f"* converter as the FLL is released\n"
        f"Iop vref 0 pwl(0 {i_op:.4e} {t_rel:.4e} {i_op:.4e} {t_rel + 2e-9:.4e} 0)\n"
        f"Xosc vctrl m3 m2 m1 m0 {TPINS} frst en fast osc fb ck8 whi wlo wout ibias vref vmid"
        f" vtune vdd 0 osc_block_beh nhalf=12 tdiv2={delays['d2']:.4e} tcnt={delays['cnt']:.4e}"
        " phi0=-17 osc=0\n")
    head = deck_head(f"oscillator block, behavioural ring: {name}", table)
    return start_from_op(name, head, circuit, "", "", {}, t_stop, TMAX_FLL * STEP_SCALE, save)


FLL_SAVE = ["v(xosc.xbeh.phi)", "v(vtune)", "v(vref)", "v(vmid)", "v(whi)", "v(wlo)"]
# The first window holds the FLL's start from reset: at 20 ns it read 5 % low at tt (the first two
# codes of a run read alike, so the search saw f rise with the code); 40 ns.
SEARCH_FIRST, SEARCH_NEXT, SEARCH_READ = 40e-9, 12e-9, 5e-9
T_REL = 1e-9


def search_run(name, table, codes, delays):
    """Codes stepped in one transient, the first from reset: {code: (f Hz, VTUNE, WHI, WLO)} read
    over the last SEARCH_READ of each window."""
    ends, schedule, t = [], [], 0.0
    for i, c in enumerate(codes):
        schedule.append((t, c))
        t = (T_REL + SEARCH_FIRST) if i == 0 else t + SEARCH_NEXT
        ends.append(t)
    time, s = fll_deck(name, table, schedule, 0.0, T_REL, ends[-1], delays, FLL_SAVE)
    out = {}
    for c, te in zip(codes, ends):
        try:
            f = pllmeas.phase_frequency(time, s["v(xosc.xbeh.phi)"], te - SEARCH_READ, te)
            vt, _ = pllmeas.window_mean_drift(time, s["v(vtune)"], te - SEARCH_READ, te)
        except ValueError as exc:
            raise BenchError(f"{name}, code {c}: {exc}") from None
        whi = float(np.interp(te, time, s["v(whi)"])) > VDD / 2
        wlo = float(np.interp(te, time, s["v(wlo)"])) > VDD / 2
        out[c] = (f, vt, whi, wlo)
        fig(f"search_{name}_f_c{c}_ghz", f / 1e9, ".5f")
        fig(f"search_{name}_vtune_c{c}_v", vt, ".4f")
    return out


def trim_and_band(centre, delays):
    """The preset codes, searched by simulation: the band nearest 6 GHz at the window centre (ring
    deck), its table; the trim code nearest 6 GHz at VCTRL = VMID among five codes stepped in one
    FLL transient (a second transient if the nearest is at an end); the band stepped while VTUNE
    settles outside VL..VH there (WHI or WLO of the window comparator), at most twice. Returns
    (band, (v, f), table path, trim code, {code: (f, vtune, whi, wlo)})."""
    rc = RSCALE * CSCALE
    start = int(min(13, max(2, TRIM_MID - round(TRIM_STEP_OCT * math.log2(rc)))))
    fig("trim_code_start_input", start, "d")
    band = min(centre, key=lambda b: abs(centre[b] - F24))
    tried = set()
    for attempt in range(3):
        tried.add(band)
        v, f = ring_table(band)
        table = write_ring_table(v, f, band)
        res = search_run(f"search_b{band}", table, [start - 2, start - 1, start, start + 1, start + 2], delays)
        try:
            code = pllmeas.nearest_code({c: r[0] for c, r in res.items()}, F24 * 1e9)
            lo, hi = min(res), max(res)
            more = []
            if res[lo][0] < F24 * 1e9 and lo > 0:        # even the lowest code is too slow
                more = list(range(lo - 1, max(-1, lo - 5), -1))
            elif res[hi][0] > F24 * 1e9 and hi < 15:     # even the highest code is too fast
                more = list(range(hi + 1, min(16, hi + 5)))
            if more:
                # four more codes beyond the end, in a second transient
                res.update(search_run(f"search2_b{band}", table, more, delays))
                code = pllmeas.nearest_code({c: r[0] for c, r in res.items()}, F24 * 1e9)
        except ValueError as exc:
            raise BenchError(f"trim search: {exc}") from None
        f_c, vt_c, whi, wlo = res[code]
        if not (whi or wlo):
            return band, (v, f), table, code, res
        nxt = band + 1 if whi else band - 1
        if not 0 <= nxt <= 7 or nxt in tried:
            break
        band = nxt
    raise BenchError(f"band search: VTUNE settles at {vt_c:.4f} V (WHI {whi}, WLO {wlo}) in band {band} "
                     f"at trim code {code}, and no untried band remains")


# --------------------------------------------------------------------------------------------
# bench loop


FLL_T_STOP, FLL_READ = 30e-9, 10e-9
DV_KOSC = 0.025


def kosc_runs(table, code, delays):
    """Two FLL runs released from reset that differ only in VCTRL (VMID -+ 25 mV), read over the
    last 10 ns (VREF settled: its drift over the window printed)."""
    out = {}
    for tag, dv in (("lo", -DV_KOSC), ("hi", DV_KOSC)):
        time, s = fll_deck(f"fll_{tag}", table, [(0, code)], dv, T_REL, FLL_T_STOP, delays, FLL_SAVE)
        t0, t1 = FLL_T_STOP - FLL_READ, FLL_T_STOP
        try:
            f = pllmeas.phase_frequency(time, s["v(xosc.xbeh.phi)"], t0, t1)
            vt, vt_drift = pllmeas.window_mean_drift(time, s["v(vtune)"], t0, t1)
            vref, vref_drift = pllmeas.window_mean_drift(time, s["v(vref)"], t0, t1)
            vmid, _ = pllmeas.window_mean_drift(time, s["v(vmid)"], t0, t1)
        except ValueError as exc:
            raise BenchError(f"fll_{tag}: {exc}") from None
        sel = (time >= t0) & (time <= t1)
        ripple = float(np.max(s["v(vtune)"][sel]) - np.min(s["v(vtune)"][sel]))
        fig(f"fll_{tag}_f_ghz", f / 1e9, ".5f")
        fig(f"fll_{tag}_vtune_v", vt, ".4f")
        fig(f"fll_{tag}_vtune_drift_mv", vt_drift * 1e3, ".3f")
        fig(f"fll_{tag}_vtune_ripple_mv", ripple * 1e3, ".2f")
        fig(f"fll_{tag}_vref_mv", vref * 1e3, ".2f")
        fig(f"fll_{tag}_vref_drift_mv", vref_drift * 1e3, ".3f")
        fig(f"fll_{tag}_vmid_mv", vmid * 1e3, ".2f")
        out[tag] = (f, vt, vmid)
    return out


_PFD_OP = {}


def pfd_nodesets(prefix):
    """.nodeset lines for the PFD inside a larger deck, from the PFD's own operating point with REF
    and FB high, where its reset leaves UP and DN low (with REF low its operating point fails at
    ss_cold and ff_cold; inside pll_core, unseeded, it fails at ss_cold)."""
    if not _PFD_OP:
        log = run_deck("pfd_op", deck_head("PFD operating point, REF and FB high") + SUPPLY +
                       "Vref ref 0 {vdd}\nVfb fb 0 {vdd}\nX1 ref fb up upb dn dnb vdd 0 pfd\n" + OP_SHUNT +
                       ".control\nset numdgt=15\nop\nprint all\n.endc\n.end\n")
        figs = pllmeas.parse_figures(log)
        _PFD_OP.update({n[3:]: v for n, v in figs.items() if n.startswith("x1.")})
        for n in ("up", "upb", "dn", "dnb"):
            if n not in figs:
                raise BenchError(f"pfd_op: v({n}) missing from the log")
            _PFD_OP["/" + n] = figs[n]
    lines = []
    for n, v in sorted(_PFD_OP.items()):
        node = f"{prefix}{n[1:]}" if n.startswith("/") else f"{prefix}xpfd.{n}"
        lines.append(f".nodeset v({node})={v:.6g}")
    return "\n".join(lines) + "\n"


def core_deck(name, m, code, band, vctrl, vtune, ref, t_stop, save, fine=None, state=None, state_at=None):
    """pll_core on transistors at M, started from its operating point with VCTRL and VTUNE held at
    the settled FLL state (FRST held there, so SUM sits at VMID), REF, FB and OSC held low (OSC
    held is the ring's kick), then released; `ref` is the REF source's text. The operating point
    carries no converter current on VREF: with it, it does not converge (the pre-run lets VREF
    settle under the converter before REF takes over). `fine`: (t0, t1) over which a PWL source's breakpoints force
    steps of TFINE_CORE (the period spread). `state`, `state_at`: as start_from_op's (a run that goes
    on from an earlier run's node voltages, and the node voltages at an instant of this one)."""
    circuit = SUPPLY + m_sources(m) + trim_sources([(0, code)]) + band_sources(band) + (
        "Ven en 0 {vdd}\nVfast fast 0 0\nVpre preset 0 0\n"
        f"Xcore ref m3 m2 m1 m0 {TPINS} b2 b1 b0 frst en fast preset out osc fb vctrl vtune whi wlo"
        " wout vref vdd 0 pll_core\nCo out 0 20f\n")
    op_only = (f"Vfrst frst 0 {{vdd}}\nVhold_vctrl vctrl 0 {vctrl:.6f}\n"
               f"Vhold_vtune vtune 0 {vtune:.6f}\nVhold_ref ref 0 0\nVhold_fb fb 0 0\n"
               "Vhold_osc osc 0 0\n" + pfd_nodesets("xcore."))
    tran_only = "Vfrst frst 0 0\n" + ref
    if fine:
        t0, t1 = fine
        n = int(round((t1 - t0) / (TFINE_CORE * STEP_SCALE)))
        pts = " ".join(f"{t0 + k * (t1 - t0) / n:.6e} 0" for k in range(n + 1))
        tran_only += (f"* breakpoints every {TFINE_CORE * STEP_SCALE * 1e12:.3f} ps over the period-spread window\n"
                      f"Vfine fine 0 pwl(0 0 {pts})\nRfine fine 0 1meg\n")
    return start_from_op(name, deck_head(f"pll_core on transistors: {name}"), circuit, op_only,
                         tran_only, {}, t_stop, TMAX_CORE * STEP_SCALE, save, state, state_at)


K_STEP = 3           # REF edges before the 20 ps step
N_AFTER = 40
STEP = 20e-12


PRE_STOPS = (21e-9, 29e-9, 37e-9)   # pre-run lengths tried in turn until FB's period has settled
PRE_SETTLED = 3e-3   # FB's last two periods in the pre-run agree within this share
# FB's period further than this from 4 ns: the trim code and VCTRL are corrected and a second
# (and third) pre-run checks it. The 40-cycle deck's reference is FB's settled period (printed as
# ref_period_input_ps), so this bounds how far the run's reference lies from 250 MHz: at 5 % one
# pre-run served, but the reference was then 3884.6 ps at tt (+3 %, 257 MHz), not the row's; at
# 0.2 % it takes two or three pre-runs (about 300 s of CPU more at tt).
PRE_RETUNE = 2e-3


def pre_run(name, code, band, vctrl, vtune, stops):
    """pll_core with REF a copy of FB (the phase detector sees no error, the pump only its reset
    pulses): FB's last rising edge, its period (checked settled) and the instant at which REF may
    take over (FB and the reference clock both low). The ring's start and the FLL's settling from
    the operating point take 10 to 15 ns; a longer run of `stops` follows while FB's last two
    periods still differ. Returns (t_last, period, t_sw, vtune settled, the run's end state, the
    end's time, the stops left); t_last and t_sw moved on to after the end (_pre_run)."""
    for i, stop in enumerate(stops):
        try:
            return _pre_run(name if i == 0 else f"{name}_{i + 1}", code, band, vctrl, vtune, stop) + (stops[i:],)
        except _Unsettled as exc:
            last = exc
    raise BenchError(f"{name}: {last}")


class _Unsettled(Exception):
    pass


def _pre_run(name, code, band, vctrl, vtune, PRE_STOP):
    """One pre-run; FB's last edge t_last, its period, the switch-over instant t_sw (all moved on
    by whole FB periods to after the run's end, where the 40-cycle deck goes on from its node
    voltages), the settled VTUNE and the run's end state (node voltages 2 ps before PRE_STOP)."""
    t_state = PRE_STOP - 2e-12        # a time point of the run (ngspice's meas refuses its end)
    t, s, state = core_deck(name, 12, code, band, vctrl, vtune, "Bref ref 0 V = v(fb)\n", PRE_STOP,
                            ["v(fb)", "v(osc)", "v(vtune)"], state_at=t_state)
    try:
        rise = pllmeas.rising_edges(t, s["v(fb)"], VDD / 2)
        fall = pllmeas.rising_edges(t, -s["v(fb)"], -VDD / 2)
        rise = rise[rise < PRE_STOP - 0.6e-9]
        if len(rise) < 3:
            raise ValueError(f"{len(rise)} FB edges before {(PRE_STOP - 0.6e-9) * 1e9:.1f} ns, 3 needed")
        p1, p2 = np.diff(rise[-3:])
        if abs(p2 - p1) > PRE_SETTLED * p2:
            raise _Unsettled(f"FB's period not settled in {PRE_STOP * 1e9:.0f} ns: {p1 * 1e12:.1f} "
                             f"then {p2 * 1e12:.1f} ps")
        t_last = rise[-1]
        fall = fall[fall > t_last]
        if len(fall) == 0:
            raise ValueError("FB does not fall after its last edge")
        t_sw = max(fall[0], t_last + 1e-9) + 0.1e-9
        if t_sw > t_last + p2 - 0.5e-9:
            raise ValueError("no instant where FB and the reference clock are both low")
    except ValueError as exc:
        raise BenchError(f"{name}: {exc}") from None
    vt = float(np.mean(s["v(vtune)"][t > t_last - p2]))
    fig(f"{name}_fb_period_ps", p2 * 1e12, ".3f")
    fig(f"{name}_vtune_v", vt, ".4f")
    # the 40-cycle deck goes on from this run's end (PRE_STOP): FB's edges and the switch-over move
    # on by whole settled periods (FB's last two within PRE_SETTLED) until the switch-over lies
    # after the end
    k = max(0, math.ceil((PRE_STOP + 0.05e-9 - t_sw) / p2))
    return t_last + k * p2, p2, t_sw + k * p2, vt, state, t_state


def loop_decks(code, band, vctrl, vtune, kosc):
    """Pre-run (REF a copy of FB) at the searched code and the FLL runs' lock VCTRL. The FLL runs
    clock the converter from the behavioural dividers; on transistors f(VCTRL) differs, so if FB's
    period is off 4 ns, the trim code is moved to the nearest (15 codes an octave) and VCTRL by the
    rest through Kosc, as the logic's trim on the transistor loop would, and a second pre-run
    checks it. Then the 40-cycle run: REF takes over on FB's edges at FB's period and steps 20 ps
    after K_STEP edges; its twin without the step gives the free run's drift, which the step's
    response leaves out (err_ratio_40 from the difference of the two runs' phase errors)."""
    vt_start = vtune
    t_last, period, t_sw, vt, state, t0, stops = pre_run("core_pre", code, band, vctrl, vt_start, PRE_STOPS)
    f1, v1, c1 = 24 / period, vctrl, code
    # also where the FLL runs' lock point leaves VCTRL outside its window, VMID +-0.1 V
    # (architecture, R4): at ff_hot it was 0.506 V, 139 mV above VMID, with FB 3.6 % fast
    if abs(period / TREF - 1) > PRE_RETUNE or abs(vctrl - VMID) > 0.1 * S:
        # the code whose f(VMID) lies nearest 6 GHz (f at VMID through Kosc), as the logic's trim
        # would choose it; then VCTRL for the rest
        f_vmid = f1 + (VMID - v1) * kosc
        if not f_vmid > 0:
            raise BenchError(f"pll_core: f at VMID through Kosc is {f_vmid / 1e9:.3f} GHz")
        code = int(min(15, max(0, c1 + round(TRIM_STEP_OCT * math.log2(f_vmid / (F24 * 1e9))))))
        f1c = f1 * 2 ** (-(code - c1) / TRIM_STEP_OCT)      # f1 moved to the new code
        vctrl = min(0.5 * S, max(0.2 * S, v1 + (F24 * 1e9 - f1c) / kosc))
        vt_start = vt
        t_last, period, t_sw, vt, state, t0, stops = pre_run("core_pre2", code, band, vctrl, vt_start, stops)
        f2 = 24 / period
        if abs(period / TREF - 1) > PRE_RETUNE or abs(vctrl - VMID) > 0.1 * S:
            # once more, through the gain that the two pre-runs show on transistors
            kt = (f2 - f1c) / (vctrl - v1) if abs(vctrl - v1) > 1e-3 else kosc
            fig("kosc_core_ghz_per_v", kt / 1e9, ".4f")
            if not kt > 0:
                raise BenchError(f"pll_core: f falls with VCTRL between the pre-runs ({kt / 1e9:.3f} GHz/V)")
            vctrl = min(0.5 * S, max(0.2 * S, vctrl + (F24 * 1e9 - f2) / kt))
            vt_start = vt
            t_last, period, t_sw, vt, state, t0, stops = pre_run("core_pre3", code, band, vctrl, vt_start, stops)
    fig("trim_code_core_input", code, "d")
    fig("vctrl_start_input_v", vctrl, ".5f")
    fig("vtune_core_start_input_v", vt_start, ".5f")
    fig("ref_period_input_ps", period * 1e12, ".4f")
    fig("ref_offset_ppm_input", (TREF / period - 1) * 1e6, ".2f")
    n_ref = K_STEP + N_AFTER + 1
    t_sw = max(t_sw, t_last + period / 2 + 0.2e-9)
    edges = pllmeas.ref_edges(t_last + period, period, n_ref, K_STEP, STEP)
    fine = (edges[K_STEP - 1] - 0.2e-9, edges[K_STEP - 1] - 0.2e-9 + period)
    # The start is close to lock but not in it: the pre-run's FB period and VTUNE leave a residual
    # frequency error and a slow FLL drift, which move the phase by tens of ps over 40 cycles with
    # no step at all. So the same deck runs twice, with the 20 ps step and without it (identical up
    # to the step); the step's response is the difference of the two runs' phase errors, and the
    # free run's own error is printed beside it.
    # The 40-cycle run goes on from the pre-run's end (its node voltages at t0); the twin goes on
    # from the 40-cycle run's node voltages at t_pre, 0.3 ns before REF's step begins to move it
    # (the move's tanh is then 1e-4 of the way: under 1 fs), so the two runs are the same circuit
    # in the same state up to the step, and the twin's first K_STEP phase errors are the run's.
    t_pre = edges[0] + (K_STEP - 0.25) * period - 0.3e-9
    t, s, err, ref_e, fb_e, osc_e, state_pre = core_40_run(
        "core_40", code, band, vctrl, vt_start, t_last, period, t_sw, STEP, fine,
        state=state, t0=t0, state_at=t_pre)
    _, _, err_twin, _, _, _ = core_40_run("core_40_free", code, band, vctrl, vt_start, t_last,
                                          period, t_sw, 0.0, None, state=state_pre, t0=t_pre, k0=K_STEP)
    err_free = np.concatenate([err[:K_STEP], err_twin])
    fig("loop_free_start_ns", t_pre * 1e9, ".4f")
    try:
        n = min(len(err), len(err_free))
        diff = err[:n] - err_free[:n]
        ratio = pllmeas.err_ratio(diff, K_STEP, n=N_AFTER, pre=K_STEP)
        raw = pllmeas.err_ratio(err, K_STEP, n=N_AFTER, pre=K_STEP)
        j0 = int(np.argmin(np.abs(fb_e - ref_e[K_STEP])))
        count = pllmeas.count_errors(fb_e[j0:j0 + N_AFTER + 1], osc_e, 24)
        win = osc_e[(osc_e >= fine[0]) & (osc_e <= fine[1])]
        jit = pllmeas.det_jitter_pp_ps(win)
        f_osc = pllmeas.frequency(win)
    except ValueError as exc:
        raise BenchError(f"core_40: {exc}") from None
    if _CMP:   # model against transistors, row model_phase_step (benches/blocks.py)
        import blocks
        blocks.phase_step_compare(sys.modules[__name__], _CMP, diff, K_STEP, _CMP["kosc"], _CMP["fll_bw"])
    for k in range(0, n, 4):
        print(f"loop_err_{k:02d}_ps = {err[k] * 1e12:.3f}")
        print(f"loop_err_free_{k:02d}_ps = {err_free[k] * 1e12:.3f}")
    fig("loop_err_at_step_ps", diff[K_STEP] * 1e12, ".3f")
    fig("loop_err_after_40_ps", diff[K_STEP + N_AFTER] * 1e12, ".3f")
    fig("loop_free_drift_40_ps", (err_free[K_STEP + N_AFTER] - err_free[K_STEP]) * 1e12, ".3f")
    fig("err_ratio_40_uncorrected", raw, ".4f")
    fig("err_ratio_40", ratio, ".4f")
    fig("count_errors", count, "d")
    fig("det_jitter_pp_ps", jit, ".3f")
    fig("det_jitter_periods", len(win) - 1, "d")
    fig("loop_f_osc_ghz", f_osc / 1e9, ".5f")
    sel = t > edges[0]
    fig("loop_vctrl_span_mv", (np.max(s["v(vctrl)"][sel]) - np.min(s["v(vctrl)"][sel])) * 1e3, ".3f")
    return code, vctrl, 24 / period


def core_40_run(name, code, band, vctrl, vt_start, t_last, period, t_sw, step, fine,
                state=None, t0=0.0, state_at=None, k0=0):
    """One 40-cycle run of pll_core: REF a copy of FB until t_sw, then the reference clock at FB's
    pre-run period, moved by `step` from edge K_STEP on. Returns the waveforms, the phase errors
    and the REF, FB and OSC edges (and, with `state_at`, the node voltages then).
    Times are the pre-run's; with `state` (node voltages at t0) the deck starts there, its own
    time 0 being t0, and holds REF's edges from k0 on."""
    n_ref = K_STEP + N_AFTER + 1
    edges = pllmeas.ref_edges(t_last + period, period, n_ref, K_STEP, step)
    # REF: a smooth square in time, no breakpoints (a PWL reference ended in "Timestep too small" at
    # its falling edge, tt): rising where sin() of its phase does, 20 ps edges, moved by `step` over
    # 50 ps in the low half-period before edge K_STEP; it takes over from the copy of FB at t_sw,
    # half a period before its first edge, where both are low.
    a = 2.1972 / (2 * math.pi * 20e-12 / period)
    t_mv = edges[0] + (K_STEP - 0.25) * period
    tm = f"(time + {t0:.9e})" if t0 else "time"     # the pre-run's time
    ref = (f"* REF: a copy of FB until {t_sw * 1e9:.4f} ns, then the reference clock: first edge at\n"
           f"* {edges[0] * 1e9:.4f} ns, period {period * 1e12:.4f} ps (FB's in the pre-run), {step * 1e12:.0f} ps later"
           f" from edge {K_STEP} on (times of the pre-run; this deck's time 0 is its {t0 * 1e9:.4f} ns)\n"
           f"Brclk rclk 0 V = {{vdd}}/2*(1 + tanh({a:.4f}*sin(2*pi*({tm} - {edges[0]:.6e} - {step:.3e}*0.5*"
           f"(1 + tanh(({tm} - {t_mv:.6e})/50e-12)))/{period:.6e})))\n"
           f"Bref ref 0 V = v(fb) + (v(rclk) - v(fb))*0.5*(1 + tanh(({tm} - {t_sw:.6e})/5e-12))\n")
    # half a period past REF's last edge: at ff_hot (CI run of commit 12a37db) FB lagged REF by
    # 0.67 ns at the end (the free run's drift), and a stop 0.5 ns past REF's last edge left out
    # FB's last edge ("43 phase errors, 44 needed")
    t_stop = edges[-1] + 0.5 * period
    save = ["v(ref)", "v(fb)", "v(osc)", "v(vctrl)", "v(vtune)"]
    at = None if state_at is None else state_at - t0
    out = core_deck(name, 12, code, band, vctrl, vt_start, ref, t_stop - t0, save,
                    fine=None if fine is None else (fine[0] - t0, fine[1] - t0), state=state, state_at=at)
    t, s = out[0] + t0, out[1]
    try:
        ref_e = pllmeas.rising_edges(t, s["v(ref)"], VDD / 2)
        ref_e = ref_e[ref_e > t_sw]
        fb_e = pllmeas.rising_edges(t, s["v(fb)"], VDD / 2)
        osc_e = pllmeas.rising_edges(t, s["v(osc)"], VDD / 2)
        if len(ref_e) != n_ref - k0:
            raise ValueError(f"{len(ref_e)} REF edges after the switch, {n_ref - k0} placed")
        err = pllmeas.phase_errors(ref_e, fb_e)
        if len(err) < n_ref - k0:
            raise ValueError(f"{len(err)} phase errors, {n_ref - k0} needed")
    except ValueError as exc:
        raise BenchError(f"{name}: {exc}") from None
    if state_at is None:
        return t, s, err, ref_e, fb_e, osc_e
    return t, s, err, ref_e, fb_e, osc_e, out[2]


def power_deck(code, centre, vctrl, vtune, band):
    """pll_core on transistors at N = 30, REF a copy of FB (the phase detector in lock), power over
    the last three reference cycles of six."""
    t_stop = 6 * TREF
    t, s = core_deck("core_power", 15, code, band, vctrl, vtune, "Bref ref 0 V = v(fb)\n", t_stop,
                     ["v(osc)", "i(vdd)"])
    try:
        p = pllmeas.power_mw(t, s["i(vdd)"], VDD, FREF, t0=3 * TREF)
        osc = pllmeas.rising_edges(t, s["v(osc)"], VDD / 2)
        f = pllmeas.frequency(osc[osc > 3 * TREF])
    except ValueError as exc:
        raise BenchError(f"core_power: {exc}") from None
    fig("power_mw", p, ".4f")
    fig("power_f_osc_ghz", f / 1e9, ".4f")


_CMP = {}   # block figures for the model's comparison rows (bench loop only)


def bench_loop():
    centre = ring_measure(F30 if CORNER == "tt" else F24)
    delays = divider_delays()
    band, (v, f), table, code, res = trim_and_band(centre, delays)
    fig("band_n24_input", band, "d")
    fig("trim_code_input", code, "d")
    fig("fll_trim_err_pct", (res[code][0] / (F24 * 1e9) - 1) * 100, ".3f")
    k = kosc_runs(table, code, delays)
    (f_lo, vt_lo, vm_lo), (f_hi, vt_hi, vm_hi) = k["lo"], k["hi"]
    fig("fll_kosc_ghz_per_v", (f_hi - f_lo) / 1e9 / (2 * DV_KOSC), ".4f")
    fig("fll_vtune_margin_mv", min(min(x - VL, VH - x) for x in (vt_lo, vt_hi)) * 1e3, ".2f")
    try:
        vc, w = pllmeas.lock_point(vm_lo - DV_KOSC, f_lo, vm_hi + DV_KOSC, f_hi, F24 * 1e9)
    except ValueError as exc:
        raise BenchError(f"lock point: {exc}") from None
    vt = vt_lo + w * (vt_hi - vt_lo)
    fig("vctrl_lock_fll_v", vc, ".5f")
    fig("vtune_start_input_v", vt, ".5f")
    kosc = (f_hi - f_lo) / (2 * DV_KOSC)
    # model against transistors (rows model_fll_step, model_phase_step): the block figures the
    # model needs, measured here, and the FLL's step run (benches/blocks.py)
    import blocks
    _CMP.update(blocks.loop_blocks(sys.modules[__name__]), kosc=kosc)
    _, _CMP["fll_bw"] = blocks.fll_step_compare(sys.modules[__name__], table, code, delays, v, f, kosc)
    code_core, vc_core, f_core = loop_decks(code, band, vc, vt, kosc)
    if CORNER == "tt":
        # N = 30: M = 15 scales the offset current by 15/12 at the same Cf, so the 40-cycle deck's
        # trim code serves; VCTRL from its start, by Kosc for the rest
        b30 = min(centre, key=lambda b: abs(centre[b] - F30))
        vc30 = min(0.5 * S, max(0.2 * S, vc_core + (F30 * 1e9 - f_core * 15 / 12) / kosc))
        fig("band_n30_input", b30, "d")
        fig("vctrl_n30_input_v", vc30, ".5f")
        fig("vtune_n30_input_v", VWC, ".5f")
        power_deck(code_core, centre, vc30, VWC, b30)


# --------------------------------------------------------------------------------------------
# bench settle


SETTLE_CYCLES = 250
SETTLE_ERR0 = 100e-12


def bench_settle():
    centre = ring_measure()
    delays = divider_delays()
    band, (v, f), table, code, res = trim_and_band(centre, delays)
    fig("band_n24_input", band, "d")
    fig("trim_code_input", code, "d")
    f_c, vt_c, _, _ = res[code]
    fig("fll_trim_err_pct", (f_c / (F24 * 1e9) - 1) * 100, ".3f")
    fig("vtune_start_input_v", vt_c, ".5f")
    # The behavioural counter's first rising FB edge: its phase (OSC cycles, delayed by the
    # dividers) starts at -17 and reaches 0 at 17/f; REF's first edge 100 ps after it.
    fg = f_c / 1e9
    phi0 = -17 + (delays["d2"] + delays["cnt"]) * f_c
    t_fb1 = 17 / f_c
    t_ref1 = t_fb1 + SETTLE_ERR0
    t_stop = t_ref1 + (SETTLE_CYCLES - 1) * TREF + 1e-9
    # REF: high at the operating point, as FB is there (the behavioural counter's phase -17 of 24),
    # so the PFD sits in its reset state with UP and DN low, as in its own operating point that
    # seeds it. With REF low and FB high the PFD's operating point failed at tt ("trouble with node
    # xpfd.u_in") and at ss_hot held DN high and UP half way, pulling VCTRL and VMID to 0.11 V
    # through the preset switch, after which FB slipped cycles. REF falls at 0.3 ns, after the
    # preset's release, and then rises at t_ref1 and every reference period: a PWL whose corners
    # are breakpoints, so the steps are fine at REF's edges.
    pts = ["0 {vdd}", "0.3n {vdd}", "0.32n 0"]
    for k in range(SETTLE_CYCLES + 1):
        tk = t_ref1 + k * TREF
        pts += [f"{tk - 10e-12:.6e} 0", f"{tk + 10e-12:.6e} {{vdd}}", f"{tk + TREF / 2 - 10e-12:.6e} {{vdd}}",
                f"{tk + TREF / 2 + 10e-12:.6e} 0"]
    circuit = SUPPLY + m_sources(12) + trim_sources([(0, code)]) + (
        "Ven en 0 {vdd}\nVfast fast 0 0\n"
        f"Vref ref 0 pwl({' '.join(pts)})\n"
        f"Xcore ref m3 m2 m1 m0 {TPINS} frst en fast preset osc fb vctrl vtune whi wlo wout vref vdd 0"
        f" pll_core_beh nhalf=12 tdiv2={delays['d2']:.4e} tcnt={delays['cnt']:.4e} phi0={phi0:.6f} osc=0\n")
    # operating point: VCTRL preset to VMID, VTUNE held at the search's settled value, FRST held
    # (SUM at VMID), REF and FB high, the PFD seeded with UP and DN low (from its own operating
    # point with REF and FB high: a PFD left with UP high there pushes the pump's current through
    # the preset switch into VMID, 65 mV at tt); the transient releases the preset at 0.1 ns. No
    # converter current on VREF at the operating point: with it the operating point does not
    # converge (as in pll_core). The ring and dividers are behavioural with OSC held at VSS (osc=0):
    # no 6 GHz square to evaluate; CK4, CK4B, CK8, CK8B and FB come from the integrated phase.
    op_only = (f"Vfrst frst 0 {{vdd}}\nVpre preset 0 {{vdd}}\nVhold_vtune vtune 0 {vt_c:.6f}\n"
               + pfd_nodesets("xcore."))
    tran_only = "Vfrst frst 0 0\nVpre preset 0 pwl(0 {vdd} 0.1n {vdd} 0.12n 0)\n"
    t, s = start_from_op("settle", deck_head("settling from preset codes, behavioural ring", table),
                         circuit, op_only, tran_only, {}, t_stop, TMAX_SETTLE * STEP_SCALE,
                         ["v(ref)", "v(fb)", "v(vctrl)", "v(vtune)"])
    try:
        ref_e = pllmeas.rising_edges(t, s["v(ref)"], VDD / 2)
        fb_e = pllmeas.rising_edges(t, s["v(fb)"], VDD / 2)
        if len(ref_e) != SETTLE_CYCLES:
            raise ValueError(f"{len(ref_e)} REF edges, {SETTLE_CYCLES} placed")
        err = pllmeas.phase_errors(ref_e, fb_e)
        if len(err) != SETTLE_CYCLES:
            raise ValueError(f"{len(err)} phase errors, {SETTLE_CYCLES} needed")
        e_last = pllmeas.settle_err_ps(err, last=20)
    except ValueError as exc:
        raise BenchError(f"settle: {exc}") from None
    fig("settle_err_first_ps", err[0] * 1e12, ".3f")
    fig("settle_err_peak_ps", np.max(np.abs(err)) * 1e12, ".3f")
    for k in range(0, SETTLE_CYCLES, 10):
        print(f"settle_err_{k:03d}_ps = {err[k] * 1e12:.3f}")
    fig("settle_err_ps", e_last, ".3f")
    fig("settle_vctrl_end_v", float(s["v(vctrl)"][-1]), ".5f")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("loop", "settle", "model"):
        raise BenchError("usage: loop.py loop|settle|model")
    print(f"{sys.argv[1]} bench at {CORNER}, vdd = {VDD}")
    if sys.argv[1] == "model":
        import blocks     # bench model: block decks and the sampled model (benches/blocks.py)
        blocks.bench_model(sys.modules[__name__])
        return
    bench_loop() if sys.argv[1] == "loop" else bench_settle()


if __name__ == "__main__":
    try:
        main()
    except BenchError as exc:
        print(f"{' '.join(sys.argv[1:])} bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
