"""Writes xschem/pfd.sch and xschem/pfd.sym: the phase-frequency detector.

Run from the repository root: python3 xschem/gen/pfd.py (or make schematics).
"""
from common import XSCHEM, header
from sch_pump import Sch, G
ND = 6     # inverters in the reset delay
s = Sch(header('pfd', 'pfd: NAND tri-state phase-frequency detector (nine-NAND form, rising edges), a delay in its reset.\n'
        'Ports: REF FB UP UPB DN DNB VDD VSS (architecture, Blocks and ports). UPB, DNB: complements timed to UP, DN.\n'
        'Polarity: REF leading FB gives UP (UP raises VCTRL); FB leading gives DN.\n'
        'Budget: no dead zone; reset pulse (UP and DN both high) 25-40 ps at tt, longer than the pump steering switch.'))
for k, n in [('ipin', 'REF'), ('ipin', 'FB'), ('opin', 'UP'), ('opin', 'UPB'), ('opin', 'DN'), ('opin', 'DNB'), ('iopin', 'VDD'), ('iopin', 'VSS')]:
    s.port(k, n)
g = G(s)
for (inp, p, out, outb) in [('REF', 'U_', 'UP', 'UPB'), ('FB', 'D_', 'DN', 'DNB')]:
    g.inv(inp, p + 'IN', why='input inverter: the NAND core triggers on its falling input, so REF and FB trigger on rising edges')
    g.nand([p + 'IN', p + 'N'], p + 'A', why='input gate: A rises on the edge, held by the active-low output')
    g.nand([p + 'A', p + 'L2'], p + 'L1', why='latch: L1 high = edge seen, cleared by the delayed reset')
    g.nand([p + 'L1', 'RSTD'], p + 'L2', why='latch partner, reset input')
    g.nand([p + 'A', p + 'L1', 'RSTD'], p + 'N', why='active-low output: low from the edge to the delayed reset')
    g.inv(p + 'N', p + 'P', why='true path: inverter')
    g.tg(p + 'N', p + 'Q', why='complement path: always-on transmission gate, matches the inverter delay')
    g.inv(p + 'Q', out, pf=2, nf=2, why='output driver: 2 fins for the pump steering gates')
    g.inv(p + 'P', outb, pf=2, nf=2, why='complement driver, same size and same two-stage depth as the true path')
g.nand(['U_L1', 'U_A', 'D_L1', 'D_A'], 'RST', nf=2, why='reset: both edges seen; NMOS stack of four at 2 fins')
prev = 'RST'
for i in range(ND):
    nxt = 'RSTD' if i == ND - 1 else 'RD%d' % (i + 1)
    g.inv(prev, nxt, why='reset delay: %d lvt inverters stretch UP-and-DN overlap past the pump turn-on' % ND if i == 0 else '')
    prev = nxt
s.write(XSCHEM / 'pfd', 'pfd')
