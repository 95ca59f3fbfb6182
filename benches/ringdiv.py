"""The ring and the dividers on transistors at the corner: the ring's frequencies, its table for
the behavioural ring, and the dividers' delays."""
import os

from spicerun import (BenchError, CORNER, F24, RUN, STEP_SCALE, SUPPLY, VDD, VWC, deck_head, fig,
                      m_sources, mid_nodesets, pllmeas, ringfit, run_deck, start_from_op)

# Steps: the ring 1.5 ps (50 steps a cycle at 13 GHz, the fastest band at ff_cold; 2.5 ps ended in
# "Timestep too small" there)
TMAX_RING = 1.5e-12
TMAX_DIV = 2.5e-12


# VTUNE points, mV at 0.70 V. The table starts at 200 mV, below VLL (250 mV): under it the lean
# ring's curve is not monotonic (band 3 at tt: 4.12 GHz at 0 V, 3.32 GHz at 200 mV, as the fine
# pair turns off), so the behavioural ring holds its 200 mV frequency down to VTUNE = 0 (the FLL's
# reset start only passes through there).
RING_MV = (200, 300, 350, 400, 450, 500, 600)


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
        "X1 vtune b2 b1 b0 osc vdd 0 ring\nXd2 osc rst q2 q2b vdd 0 div2\nXb osc out vdd 0 buf\n"
        "* D2 held in reset through the operating point, released before the kick\n"
        "Vrst rst 0 pwl(0 {vdd} 10p {vdd} 20p 0)\n"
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
    operating point in reset with the clock held low."""
    circuit = SUPPLY + m_sources(12) + (
        "Vck osc 0 pulse(0 {vdd} 50p 8p 8p 75.33p 166.67p)\n"
        "Xd2 osc rst q2 q2b vdd 0 div2\nXd4 q2 rst ck4 ck4b vdd 0 div2\nXd8 ck4 rst ck8 ck8b vdd 0 div2\n"
        "Xcnt q2 m3 m2 m1 m0 rst fb vdd 0 cnt\n")
    t, s = start_from_op("div_delays", deck_head("divider delays"), circuit, "Vrst rst 0 {vdd}\n",
                         "Vrst rst 0 0\n", {}, 10e-9,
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


