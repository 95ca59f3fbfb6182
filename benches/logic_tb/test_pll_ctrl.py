"""cocotb cases of the control logic against the analog stand-in, fixed seeds.

Each case builds its own stand-in from the typical PARAMS (params_typical.json), changed where the
case says, and resets the logic. Times are counted in reference cycles from reset's release.
"""
import copy
import json
import os
import random

import cocotb

from harness import A_CTRL, A_CNT, A_NDIV, A_OVR, A_STAT, A_VREF, S, Harness
from standin import Analog, f_vmid, nearest_code

HERE = os.path.dirname(os.path.abspath(__file__))
with open(os.path.join(HERE, "params_typical.json")) as fh:
    TYPICAL = json.load(fh)

LOCK_ROW_US = 12.0        # specification: lock from reset within 12 us
VREF_CYCLES = 50          # the register's reset value: 0.2 us
FAST_AFTER_FRST = 20      # FAST after each release of FRST: 80 ns (the transconductor's gate line)
CTRL_FLL_ONLY = 0b001     # fll_en, pll_en off: trim ends in HOLD
CTRL_RUN = 0b011
CTRL_RELOCK = 0b111


def states_in_order(log):
    seq = []
    for r in log:
        if not seq or seq[-1] != r["state"]:
            seq.append(r["state"])
    return seq


async def bring_up(h, ctrl=None, n=None, max_cycles=5000):
    """Reset, optionally write CTRL and N during BIAS, and wait for lock (or HOLD for FLL only)."""
    await h.reset()
    if ctrl is not None:
        await h.write(A_CTRL, ctrl)
    if n is not None:
        assert await h.write(A_NDIV, n) == 0
    goal = S["HOLD"] if ctrl == CTRL_FLL_ONLY else S["LOCK"]
    k = await h.wait_for(lambda r: r["state"] == goal and (goal == S["HOLD"] or r["lock"]), max_cycles)
    assert k is not None, f"state {goal} not reached in {max_cycles} cycles (now {h.last['state']})"
    return k


@cocotb.test()
async def reset_sequence(dut):
    """Reset state, then EN and FAST for the register's count, band search, trim, release, lock."""
    h = Harness(dut, TYPICAL, seed=11)
    await h.start()
    await h.tick(3)
    r = h.last
    assert (r["en"], r["fast"], r["frst"], r["preset"], r["band"], r["m"], r["lock"]) == \
        (0, 0, 1, 1, 0, 12, 0), f"reset outputs {r}"
    await h.reset()
    start = len(h.log)
    k = await h.wait_for(lambda r: r["lock"] == 1, 5000)
    assert k is not None, "no lock within 5000 cycles"
    log = h.log[start:]
    order = states_in_order(log)
    assert order == [S["RESET"], S["BIAS"], S["BAND"], S["TRIM"], S["ACQ"], S["LOCK"]], f"states {order}"
    fast = [r["cycle"] for r in log if r["fast"]]
    assert fast == list(range(fast[0], fast[0] + len(fast))), "FAST not one run of cycles"
    frst_end = next(r["cycle"] for r in log if r["en"] and not r["frst"])
    assert frst_end - fast[0] == VREF_CYCLES, f"FAST {frst_end - fast[0]} cycles ahead of FRST's release"
    assert fast[-1] - frst_end + 1 == FAST_AFTER_FRST, \
        f"FAST held {fast[-1] - frst_end + 1} cycles after FRST's release"
    pre = [r for r in log if r["en"] and r["preset"]]
    assert all(r["state"] in (S["BIAS"], S["BAND"], S["TRIM"], S["ACQ"]) for r in pre)
    trim = [r for r in log if r["state"] == S["TRIM"]]
    band = [r for r in log if r["state"] == S["BAND"]]
    lock_us = h.us_since_release(h.last)
    dut._log.info("FAST %d cycles, band search %d, trim %d, lock %.3f us", len(fast), len(band),
                  len(trim), lock_us)
    assert len(trim) <= 6 * (16 + 128 + 3) + 20, f"trim took {len(trim)} cycles (6 counts)"
    assert len(band) <= 125, f"band search took {len(band)} cycles (0.5 us)"
    assert lock_us <= LOCK_ROW_US, f"lock {lock_us} us"
    assert h.last["m"] == 12 and h.last["code"] == nearest_code(TYPICAL, 12)
    assert h.bad_therm == 0, "trim lines not a thermometer code"


@cocotb.test()
async def registers_refused_n(dut):
    """Reset values, read and write, refused N (PSLVERR, error flag, N unchanged), unmapped."""
    h = Harness(dut, TYPICAL, seed=12)
    await h.start()
    await h.reset()
    assert await h.read(A_CTRL) == 0b011
    assert await h.read(A_NDIV) == 24
    assert await h.read(A_VREF) == VREF_CYCLES
    assert await h.read(A_OVR) == 12 << 20
    assert (await h.read(A_STAT)) & (1 << 7) == 0
    for n in range(20, 31, 2):
        assert await h.write(A_NDIV, n) == 0, f"N = {n} refused"
        assert await h.read(A_NDIV) == n
    assert await h.write(A_NDIV, 24) == 0
    for n in (21, 25, 29, 19, 18, 31, 32, 0, 0x118, 0xFFFFFFFF):
        assert await h.write(A_NDIV, n) == 1, f"N = {n:#x} not refused"
        assert await h.read(A_NDIV) == 24, f"N changed by a refused write of {n:#x}"
        assert (await h.read(A_STAT)) & (1 << 7), "error flag not set"
        await h.write(A_STAT, 1 << 7)
        assert (await h.read(A_STAT)) & (1 << 7) == 0, "error flag not cleared by writing 1"
    assert await h.write(A_OVR, (1 << 16) | (9 << 20)) == 1, "pump code 9 not refused"
    assert await h.read(A_OVR) == 12 << 20
    assert await h.write(A_VREF, 77) == 0 and await h.read(A_VREF) == 77
    for a in (0x18, 0x40, 0xFC, 0x02):
        _, err = await h.apb(a)
        assert err == 1, f"address {a:#x} not refused"
    # a valid N reaches the M pins while PRESET is on (here during band search or trim)
    assert await h.write(A_NDIV, 30) == 0
    await h.tick(4)
    assert h.last["m"] == 15 and h.last["preset"] == 1
    st = await h.read(A_STAT)
    assert (st >> 20) & 15 == 15, "STATUS M field"
    cnt = await h.read(A_CNT)
    assert (cnt >> 16) & 0xFFF == 32 * 15, "COUNT target field"


@cocotb.test()
async def trim_nearest_sweep(dut):
    """The trim ends on the nearest code for every right code 0..15 (design review R4)."""
    h = Harness(dut, TYPICAL, seed=13)
    await h.start()
    rng = random.Random(1313)
    misses = []
    for k in range(16):
        p = copy.deepcopy(TYPICAL)
        rc = k + rng.uniform(-0.4, 0.4)            # the analog's exact right code
        p["f_vmid_code0_m12_hz"] = 24 * p["fref_hz"] * 2 ** (rc / p["trim_octave_codes"])
        h.an = Analog(p, seed=100 + k)
        await bring_up(h, ctrl=CTRL_FLL_ONLY, max_cycles=3000)
        want = nearest_code(p, 12)
        got = h.last["code"]
        err = f_vmid(p, 12, got) / 6e9 - 1
        dut._log.info("right code %.2f: trim %d (nearest %d), f(VMID) %+.2f %%", rc, got, want, 100 * err)
        if got != want:
            misses.append((round(rc, 2), got, want))
    assert not misses, f"trim not on the nearest code: {misses}"


@cocotb.test()
async def band_search_every_start(dut):
    """From every start band (set by the override, then released) tracking ends in a band whose
    inner window holds VTUNE, stepping straight there."""
    h = Harness(dut, TYPICAL, seed=14)
    await h.start()
    code = nearest_code(TYPICAL, 12)
    trim_ovr = (1 << 8) | (code << 12)
    await h.reset()
    await h.write(A_CTRL, CTRL_FLL_ONLY)
    await h.write(A_OVR, trim_ovr | 1)
    assert await h.wait_for(lambda r: r["state"] == S["HOLD"], 500) is not None
    bad = []
    for s in range(8):
        await h.write(A_OVR, trim_ovr | 1 | (s << 4))
        await h.tick(12)
        assert h.last["band"] == s, "override not applied"
        start = len(h.log)
        await h.write(A_OVR, trim_ovr)
        await h.tick(150)
        bands = [r["band"] for r in h.log[start:]]
        steps = sum(1 for a, b in zip(bands, bands[1:]) if a != b)
        r = h.last
        inside = not r["whi"] and not r["wlo"]
        dut._log.info("start band %d: end band %d after %d steps, VTUNE %.3f V", s, r["band"], steps,
                      r["vtune"])
        if not inside or steps != abs(r["band"] - s):
            bad.append((s, r["band"], steps, round(r["vtune"], 3)))
    assert not bad, f"band search failed from (start, end, steps, VTUNE): {bad}"


@cocotb.test()
async def band_toggle_r5(dut):
    """WHI in band b and WLO in band b+1 (inner windows that do not overlap): the band toggles at
    most once (design review R5)."""
    p = copy.deepcopy(TYPICAL)
    code = nearest_code(p, 12)
    f = f_vmid(p, 12, code)
    p["bands"][3]["f_vh_hz"] = f * 0.985             # band 3 tops out below the target at VH
    p["bands"][4]["f_vl_hz"] = f * 1.015             # band 4 starts above it at VL
    p["bands"][4]["f_vh_hz"] = max(p["bands"][4]["f_vh_hz"], f * 1.2)
    h = Harness(dut, p, seed=15)
    await h.start()
    await h.reset()
    await h.write(A_CTRL, CTRL_FLL_ONLY)
    await h.write(A_OVR, (1 << 8) | (code << 12))
    start = len(h.log)
    assert await h.wait_for(lambda r: r["state"] == S["HOLD"], 1000) is not None
    await h.tick(600)
    bands = [r["band"] for r in h.log[start:]]
    first = bands.index(4) if 4 in bands else None
    assert first is not None, f"band 4 never reached: {sorted(set(bands))}"
    changes = sum(1 for a, b in zip(bands[first:], bands[first + 1:]) if a != b)
    dut._log.info("after reaching band 4: %d band changes, end band %d", changes, bands[-1])
    assert changes <= 1, f"band toggled {changes} times between bands 3 and 4"


@cocotb.test()
async def watchdog_dead_ck8(dut):
    """The divider stops while locked (design review P2): with no packets the transconductor runs
    VTUNE to the fast end, and the stand-in keeps CK8 stopped until FRST (the latch-up). The
    watchdog sets band 0 and FRST, the search starts again and the loop locks again; band
    tracking holds while CK8 is stopped."""
    h = Harness(dut, TYPICAL, seed=16)
    await h.start()
    await bring_up(h)
    b = h.last["band"]
    h.an.dead = True
    start = len(h.log)
    k = await h.wait_for(lambda r: r["state"] == S["FRST"], 200)
    assert k is not None, "watchdog did not fire within 200 cycles of CK8 stopping"
    await h.tick(3)
    assert h.last["band"] == 0, "band not 0"
    assert h.last["frst"] == 1, "FRST not applied"
    bands = [r["band"] for r in h.log[start:]]
    assert max(bands) == b, f"band moved up while CK8 was dead: {sorted(set(bands))}"
    assert (await h.read(A_STAT)) & (1 << 8), "watchdog flag not set"
    k2 = await h.wait_for(lambda r: r["lock"] == 1, 5000)
    assert k2 is not None, (f"no relock after the watchdog: states {states_in_order(h.log[start:])}, "
                            f"band {h.last['band']}, VTUNE {h.last['vtune']:.3f}, f {h.last['f']:.4g}, "
                            f"dead {h.an.dead}")
    fires = sum(1 for a, c in zip(h.log[start:], h.log[start + 1:])
                if c["state"] == S["FRST"] and a["state"] != S["FRST"])
    rel = next(c for a, c in zip(h.log[start:], h.log[start + 1:]) if a["frst"] and not c["frst"])
    fast = [r["cycle"] for r in h.log[start:] if r["fast"]]
    assert fast == list(range(rel["cycle"], rel["cycle"] + FAST_AFTER_FRST)), \
        f"FAST after the watchdog's release: cycles {fast[:3]}..{fast[-3:]} (release at {rel['cycle']})"
    dut._log.info("watchdog after %d cycles, relock %d cycles later, %d restarts", k, k2, fires)
    assert fires == 1, f"{fires} restarts"


@cocotb.test()
async def n_change_locked(dut):
    """N 24 -> 30 -> 20 while locked (second review, case 3): M moves at REF's fall while locked,
    then the pump turns off (PRESET), band search and trim run again, and the loop locks at the
    new N on the code nearest for it (the offset units' error differs with M)."""
    p = copy.deepcopy(TYPICAL)
    h = Harness(dut, p, seed=17)
    h.an.m_error = {15: 0.05, 10: -0.05}
    await h.start()
    await bring_up(h)
    edges = []

    async def watch_m():
        while True:
            await dut.m.value_change
            edges.append((h.ref_phase_ps(), h.last["state"], h.an.theta, h.an.f))
    cocotb.start_soon(watch_m())
    bad = []
    for n in (30, 20):
        m = n // 2
        start = len(h.log)
        assert await h.write(A_NDIV, n) == 0
        k = await h.wait_for(lambda r: r["state"] == S["LOCK"] and r["lock"] and r["m"] == m, 6000)
        assert k is not None, f"no relock at N = {n}"
        log = h.log[start:]
        order = states_in_order(log)
        ic = next(i for i, r in enumerate(log) if r["m"] == m)
        ip = next(i for i, r in enumerate(log) if r["preset"])
        want = nearest_code(p, m, h.an.m_error)
        cnt = await h.read(A_CNT)
        dut._log.info("N %d: states %s, M at cycle %d, PRESET at %d, code %d (nearest %d), "
                      "count %d, relock %.2f us", n, order, ic, ip, h.last["code"], want,
                      cnt & 0xFFF, k * h.tref_ps * 1e-6)
        if not (order[:4] == [S["LOCK"], S["NEWN"], S["BAND"], S["TRIM"]] and 0 < ip - ic <= 3
                and h.last["code"] == want and abs((cnt & 0xFFF) - 32 * m) <= 1):
            bad.append((n, order, ic, ip, h.last["code"], want))
    off = [e for e in edges if e[0] != h.tref_ps // 2]
    assert not off, f"M changed off REF's falling edge: {off}"
    # while locked, M moves (half a reference period after REF's rise) after FB's rise (theta after
    # REF's) and the counter's 4 clock edges (CK = f/2: 8/f), and before FB's next rise
    half = 0.5 / TYPICAL["fref_hz"]
    late = [e for e in edges if e[1] == S["LOCK"] and not (-half < e[2] and e[2] + 8 / e[3] < half)]
    locked = [e for e in edges if e[1] == S["LOCK"]]
    assert len(locked) == 2 and not late, f"M moved inside the counter's reads: {late or edges}"
    assert not bad, f"new N not handled: {bad}"


@cocotb.test()
async def n_change_before_lock(dut):
    """A new N written during trim and during acquisition: M moves only while PRESET has been on
    for a cycle, the search starts again at the new M, and the loop locks at the new N."""
    h = Harness(dut, TYPICAL, seed=20)
    await h.start()
    edges = []

    async def watch_m():
        while True:
            await dut.m.value_change
            if int(dut.rst_n.value):          # not the reset's own return of M to 12
                edges.append((h.ref_phase_ps(), h.log[-1]["preset"], h.log[-2]["preset"],
                              h.last["state"]))
    cocotb.start_soon(watch_m())
    bad = []
    for n, when in ((28, "TRIM"), (22, "ACQ")):
        await h.reset()
        assert await h.wait_for(lambda r: r["state"] == S[when], 3000) is not None
        start = len(h.log)
        assert await h.write(A_NDIV, n) == 0
        k = await h.wait_for(lambda r: r["lock"] == 1, 6000)
        order = states_in_order(h.log[start:])
        want = nearest_code(TYPICAL, n // 2)
        dut._log.info("N %d written in %s: states %s, code %d (nearest %d), lock %s", n, when, order,
                      h.last["code"], want, k)
        if k is None or h.last["m"] != n // 2 or h.last["code"] != want or S["BAND"] not in order \
                or S["TRIM"] not in order[order.index(S["BAND"]):]:
            bad.append((n, when, order, h.last["m"], h.last["code"], k))
    unsafe = [e for e in edges if e[0] != h.tref_ps // 2 or not (e[1] and e[2])]
    assert len(edges) == 2 and not unsafe, f"M moved without PRESET on for a cycle: {unsafe or edges}"
    assert not bad, f"new N before lock not handled: {bad}"


@cocotb.test()
async def sticky_loss_of_lock(dut):
    """A phase hit past half a reference period drops lock; the loss-of-lock flag stays set after
    relock until written with 1."""
    h = Harness(dut, TYPICAL, seed=18)
    await h.start()
    await bring_up(h)
    assert (await h.read(A_STAT)) & (1 << 5) == 0
    h.an.theta_kick_s = 0.7 / TYPICAL["fref_hz"]
    k = await h.wait_for(lambda r: r["lock"] == 0, 20)
    assert k is not None, "lock not lost after the phase hit"
    st = await h.read(A_STAT)
    assert st & (1 << 5) and int(dut.irq.value) == 1, "loss of lock not flagged"
    k2 = await h.wait_for(lambda r: r["lock"] == 1, 3000)
    assert k2 is not None, "no relock"
    assert (await h.read(A_STAT)) & (1 << 5), "sticky flag cleared by relock"
    await h.write(A_STAT, 1 << 5)
    st = await h.read(A_STAT)
    assert st & (1 << 5) == 0 and st & (1 << 4), "flag not cleared by writing 1, or lock lost"
    assert int(dut.irq.value) == 0


@cocotb.test()
async def drift_flag(dut):
    """The ring slows while locked (temperature): VTUNE passes VHH, the drift flag sets, the band
    stays frozen and lock holds; with relock enabled the loop searches again and relocks."""
    h = Harness(dut, TYPICAL, seed=19)
    await h.start()
    await bring_up(h)
    b = h.last["band"]
    seen = 0
    for _ in range(3000):
        await h.tick()
        if h.last["wout"]:
            seen += 1
            if seen >= 40:
                break
        else:
            h.an.ring_scale *= 1 - 2e-4
    assert seen >= 40, "VTUNE never passed the outer window"
    st = await h.read(A_STAT)
    dut._log.info("ring scaled %.3f, VTUNE %.3f V, band %d, STATUS %#x", h.an.ring_scale,
                  h.last["vtune"], h.last["band"], st)
    assert st & (1 << 6), "drift flag not set"
    assert h.last["band"] == b and h.last["lock"] == 1, "band moved or lock lost while locked"
    await h.write(A_CTRL, CTRL_RELOCK)
    start = len(h.log)
    k = await h.wait_for(lambda r: r["state"] == S["LOCK"] and r["lock"] and r["band"] != b, 6000)
    order = states_in_order(h.log[start:])
    assert k is not None, f"no relock in another band: states {order}"
    assert S["BAND"] in order and S["TRIM"] in order
