"""The logic bench's harness: drives pll_ctrl (inside logic_tb_top) under cocotb against the analog
stand-in (standin.Analog), one reference cycle a step, and keeps a log of every cycle.

Timing: REF rises at k*Tref. 100 ps after each rise the harness reads the logic's outputs (the
flip-flops of that edge), steps the stand-in one reference cycle, and sets WHI, WLO, WOUT (read
through the logic's synchronisers), UP and DN (as the PFD shows them half a cycle after REF, where
the logic samples them on REF's fall) and CK8's half period. APB transfers are driven on REF's
falling edges and complete on the next rise (PREADY is high).
"""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, Event, FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from standin import Analog

A_CTRL, A_NDIV, A_VREF, A_OVR, A_STAT, A_CNT = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14
STATES = ["RESET", "BIAS", "FRST", "BAND", "TRIM", "HOLD", "ACQ", "LOCK", "NEWN"]
S = {name: k for k, name in enumerate(STATES)}


def therm_code(t):
    """Trim code from the thermometer T15..T1 (bit 0 is T1); None if it is not a thermometer."""
    c = bin(t).count("1")
    return c if t == (1 << c) - 1 else None


class Harness:
    def __init__(self, dut, params, seed=1):
        self.dut = dut
        self.an = Analog(params, seed)
        self.tref_ps = int(round(1e12 / params["fref_hz"]))
        self.cycle = 0
        self.release_cycle = None
        self.log = []            # one dict a cycle
        self.bad_therm = 0       # cycles whose trim lines were not a thermometer code
        self.trace = None        # list of rows when a trace is kept
        self.ev = Event()
        self.last = None

    async def start(self):
        d = self.dut
        for s in (d.psel, d.penable, d.pwrite, d.whi, d.wlo, d.wout, d.up, d.dn):
            s.value = 0
        d.paddr.value = 0
        d.pwdata.value = 0
        d.ck8_half_fs.value = 0
        d.rst_n.value = 0
        Clock(d.clk_ref, self.tref_ps, unit="ps").start()
        await RisingEdge(d.clk_ref)
        self.t_edge0 = get_sim_time("ps")      # a rising edge of REF, for phases of events
        await Timer(100, "ps")
        cocotb.start_soon(self._run())

    def outputs(self):
        d = self.dut
        t = d.trim_t.value.to_unsigned()
        code = therm_code(t)
        if code is None:
            self.bad_therm += 1
            code = bin(t).count("1")
        return {
            "en": int(d.en.value), "fast": int(d.fast.value), "frst": int(d.frst.value),
            "preset": int(d.preset.value), "band": d.band.value.to_unsigned(), "code": code,
            "m": d.m.value.to_unsigned(), "lock": int(d.lock.value), "irq": int(d.irq.value),
            "state": d.u_ctrl.u_seq.st.value.to_unsigned(),
        }

    async def _run(self):
        d = self.dut
        while True:
            o = self.outputs()
            r = self.an.step(o["en"], o["fast"], o["frst"], o["preset"], o["band"], o["code"], o["m"])
            d.whi.value = r["whi"]
            d.wlo.value = r["wlo"]
            d.wout.value = r["wout"]
            d.up.value = r["up"]
            d.dn.value = r["dn"]
            d.ck8_half_fs.value = r["ck8_half_fs"]
            o.update(r)
            o["cycle"] = self.cycle
            o["f"] = self.an.f
            o["theta"] = self.an.theta
            o["vtune"] = self.an.vtune
            o["vc"] = self.an.vc
            self.log.append(o)
            self.last = o
            if self.trace is not None and self.release_cycle is not None:
                self.trace.append(o)
            self.cycle += 1
            ev, self.ev = self.ev, Event()
            ev.set()
            await Timer(self.tref_ps, "ps")

    async def tick(self, n=1):
        for _ in range(n):
            await self.ev.wait()

    async def reset(self, cycles=4):
        d = self.dut
        d.rst_n.value = 0
        await ClockCycles(d.clk_ref, cycles)
        self.an.reset()
        await FallingEdge(d.clk_ref)
        d.rst_n.value = 1
        self.release_cycle = self.cycle

    async def wait_for(self, pred, max_cycles):
        """Step until pred(last cycle's record) holds; the cycles it took, or None."""
        for k in range(max_cycles):
            await self.tick()
            if pred(self.last):
                return k + 1
        return None

    def ref_phase_ps(self):
        """Now, in ps after REF's last rise."""
        return round(get_sim_time("ps") - self.t_edge0) % self.tref_ps

    def us_since_release(self, rec):
        return (rec["cycle"] - self.release_cycle) * self.tref_ps * 1e-6

    async def apb(self, addr, data=None):
        """One APB transfer; returns (prdata, pslverr)."""
        d = self.dut
        await FallingEdge(d.clk_ref)
        d.psel.value = 1
        d.penable.value = 0
        d.pwrite.value = 0 if data is None else 1
        d.paddr.value = addr
        d.pwdata.value = 0 if data is None else data
        await FallingEdge(d.clk_ref)
        d.penable.value = 1
        await Timer(1, "ps")
        rdata, err = d.prdata.value.to_unsigned(), int(d.pslverr.value)
        await RisingEdge(d.clk_ref)
        await Timer(1000, "ps")
        d.psel.value = 0
        d.penable.value = 0
        d.pwrite.value = 0
        return rdata, err

    async def read(self, addr):
        return (await self.apb(addr))[0]

    async def write(self, addr, data):
        return (await self.apb(addr, data))[1]
