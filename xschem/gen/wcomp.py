"""Writes xschem/wcomp.sch and xschem/wcomp.sym: the window comparator on VTUNE.

Run from the repository root: python3 xschem/gen/wcomp.py (or make schematics).
"""
from common import XSCHEM, header
from sch_osc import Sch, write_sym

hdr = ('wcomp: window comparator on VTUNE, four two-stage continuous-time comparators.\\n'
       'Ports: VTUNE VH VL VHH VLL WHI WLO WOUT VDD VSS.\\n'
       'Polarity (architecture, Polarity): WHI = 1 when VTUNE > VH (step the band up); WLO = 1 when VTUNE < VL (step the band down);\\n'
       'WOUT = 1 when VTUNE > VHH or VTUNE < VLL (drift flag). Outputs 0/VDD.\\n'
       'Each comparator: slvt NMOS pair with slvt PMOS mirror, PMOS common-source second stage, inverter. Tails and sinks are slvt NMOS with their gates on VL:\\n'
       'a few uA that track the ladder, and no DC current from it. Budget (architecture, Blocks and ports): offset well inside the 50 mV window margin.')
s = Sch(header('wcomp', hdr))
for nm, k in [('VTUNE', 'ipin'), ('VH', 'ipin'), ('VL', 'ipin'), ('VHH', 'ipin'), ('VLL', 'ipin'),
              ('WHI', 'opin'), ('WLO', 'opin'), ('WOUT', 'opin'), ('VDD', 'iopin'), ('VSS', 'iopin')]:
    s.port(k, nm)
cnt = [0, 0]
def nid():
    cnt[0] += 1; return 'N%d' % cnt[0]
def cw(net):
    cnt[1] += 1; s.cap('C%d' % cnt[1], '\\{cwire\\}', net, 'VSS')
def comp(tag, inp, inn, first):
    # returns the node Y, low when inp > inn
    t, a, b, x, y = 'T' + tag, 'A' + tag, 'X' + tag, 'X' + tag, 'Y' + tag
    d1, d2 = 'D' + tag, 'X' + tag
    # input pair, 2 fins x 2 in series: long gate for gain and matching
    s.n(nid(), 'nmos_slvt', 2, d1, inp, 'P1' + tag, 'VSS', note='input pair, slvt 2 fins x 2 in series: works down to 0.25 V common mode, long gate for gain' if first else '')
    s.n(nid(), 'nmos_slvt', 2, 'P1' + tag, inp, t, 'VSS')
    s.n(nid(), 'nmos_slvt', 2, d2, inn, 'P2' + tag, 'VSS')
    s.n(nid(), 'nmos_slvt', 2, 'P2' + tag, inn, t, 'VSS')
    # mirror load, single slvt devices: low Vsg leaves the pair headroom at 0.55 V common mode
    s.p(nid(), 'pmos_slvt', 1, d1, d1, 'VDD', 'VDD', note='mirror load, slvt 1 fin: low Vsg leaves the pair headroom at 0.55 V common mode' if first else '')
    s.p(nid(), 'pmos_slvt', 1, d2, d1, 'VDD', 'VDD')
    # tail 1 fin x 2, gate on VL
    s.n(nid(), 'nmos_slvt', 1, t, 'VL', 'TT' + tag, 'VSS', note='tail, slvt 1 fin x 2 in series, gate on VL: a few uA' if first else '')
    s.n(nid(), 'nmos_slvt', 1, 'TT' + tag, 'VL', 'VSS', 'VSS')
    # second stage: PMOS equal to one mirror half carries tail/2; sink 1 fin x 4 (half the tail): no systematic offset
    s.p(nid(), 'pmos_slvt', 1, y, d2, 'VDD', 'VDD', note='second stage PMOS, copy of a mirror half' if first else '')
    s.n(nid(), 'nmos_slvt', 1, y, 'VL', 'S2' + tag, 'VSS', note='second stage sink, 1 fin x 4 in series: half the tail, balances at the trip point' if first else '')
    s.n(nid(), 'nmos_slvt', 1, 'S2' + tag, 'VL', 'S3' + tag, 'VSS')
    s.n(nid(), 'nmos_slvt', 1, 'S3' + tag, 'VL', 'S4' + tag, 'VSS')
    s.n(nid(), 'nmos_slvt', 1, 'S4' + tag, 'VL', 'VSS', 'VSS')
    for n_ in (d1, d2, t, y, 'P1' + tag, 'P2' + tag, 'TT' + tag, 'S2' + tag, 'S3' + tag, 'S4' + tag):
        cw(n_)
    s.newcol()
    return y
yh = comp('H', 'VTUNE', 'VH', True)
yl = comp('L', 'VL', 'VTUNE', False)
yhh = comp('HH', 'VTUNE', 'VHH', False)
yll = comp('LL', 'VLL', 'VTUNE', False)
for y, o in ((yh, 'WHI'), (yl, 'WLO')):
    s.p(nid(), 'pmos_rvt', 1, o, y, 'VDD', 'VDD', note='output inverter, 1 fin: logic load only')
    s.n(nid(), 'nmos_rvt', 1, o, y, 'VSS', 'VSS')
    cw(o)
# WOUT = NAND(YHH, YLL): either comparator true pulls WOUT high
s.p(nid(), 'pmos_rvt', 1, 'WOUT', yhh, 'VDD', 'VDD', note='NAND2 of the two outer Y nodes: WOUT = above VHH or below VLL')
s.p(nid(), 'pmos_rvt', 1, 'WOUT', yll, 'VDD', 'VDD')
s.n(nid(), 'nmos_rvt', 1, 'WOUT', yhh, 'NA', 'VSS')
s.n(nid(), 'nmos_rvt', 1, 'NA', yll, 'VSS', 'VSS')
cw('WOUT'); cw('NA')
s.write(XSCHEM / 'wcomp.sch')
write_sym(XSCHEM / 'wcomp.sym', ['VTUNE', 'VH', 'VL', 'VHH', 'VLL', 'WHI', 'WLO', 'WOUT', 'VDD', 'VSS'],
          [('VTUNE', 'in'), ('VH', 'in'), ('VL', 'in'), ('VHH', 'in'), ('VLL', 'in'), ('VDD', 'inout'), ('VSS', 'inout')],
          [('WHI', 'out'), ('WLO', 'out'), ('WOUT', 'out')], 'wcomp')
