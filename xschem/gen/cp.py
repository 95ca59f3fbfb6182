"""Writes xschem/cp.sch and xschem/cp.sym: the current-steering charge pump.

Run from the repository root: python3 xschem/gen/cp.py (or make schematics).
"""
from common import XSCHEM, header
from sch_pump import Sch, G
s = Sch(header('cp', 'cp: current-steering charge pump of M unit cells, M = 8.M3+4.M2+2.M1+M0 (10..15), Icp = M.Iu, Iu = IBIAS/10.\n'
        'Ports: UP UPB DN DNB M3 M2 M1 M0 IBIAS VCTRL VDD VSS (architecture, Blocks and ports). M bits static.\n'
        'Polarity: UP high steers the PMOS source current into VCTRL (raises it); DN high steers the NMOS sink to VCTRL.\n'
        'Steered off, each current goes to DUM, held at VCTRL by a unity-gain buffer (A2), so no source ever switches off.\n'
        'A replica branch (4 units of each, switches on) and amplifier A1 set the sinks gate VBN so that replica source and sink\n'
        'currents are equal at a drain voltage of VCTRL: UP and DN match over the window. IBIAS: diode-connected NMOS, 10 units.\n'
        'Budget: UP and DN within 1 % over VCTRL 0.25..0.45 V at tt; headroom at 0.665 V; every current device a stack of four\n'
        'single-fin rvt devices (the long device the field would use), one stack per unit, so each unit draws its own offsets.'))
for k, n in [('ipin', 'UP'), ('ipin', 'UPB'), ('ipin', 'DN'), ('ipin', 'DNB'), ('ipin', 'M3'), ('ipin', 'M2'), ('ipin', 'M1'), ('ipin', 'M0'),
             ('iopin', 'IBIAS'), ('iopin', 'VCTRL'), ('iopin', 'VDD'), ('iopin', 'VSS')]:
    s.port(k, n)
g = G(s)
K = 4
def nstack(top, gate, bot, tag, nf=1, why=''):
    for i in range(K):
        b = bot if i == K - 1 else '%s_%d' % (tag, i + 1)
        s.fet(g.nm(), 'nmos_rvt', nf, top, gate, b, 'VSS', why if i == 0 else '')
        top = b
def pstack(top, gate, bot, tag, nf=1, why=''):
    # top = source side (VDD), bot = drain
    for i in range(K):
        b = bot if i == K - 1 else '%s_%d' % (tag, i + 1)
        s.fet(g.nm(), 'pmos_rvt', nf, b, gate, top, 'VDD', why if i == 0 else '')
        top = b
# bias: IBIAS diode, 10 units
for u in range(10):
    nstack('IBIAS', 'IBIAS', 'VSS', 'BD%d' % u, why='IBIAS diode: 10 unit stacks, so a unit carries IBIAS/10 = Iu' if u == 0 else '')
# PMOS reference: 4 units of NMOS mirror into a PMOS diode of 4 units
for u in range(4):
    nstack('VBP', 'IBIAS', 'VSS', 'BM%d' % u, why='4 Iu into the PMOS diode' if u == 0 else '')
    pstack('VDD', 'VBP', 'VBP', 'PD%d' % u, why='PMOS diode, 4 units: VBP for every source' if u == 0 else '')
g.wire('VBP')
# bit inverters and gate switches
for b in range(4):
    m = 'M%d' % b; mb = 'M%dB' % b
    g.inv(m, mb, why='bit complement' if b == 0 else '')
    gp = 'GP%d' % b; gn = 'GN%d' % b
    s.fet(g.nm(), 'nmos_lvt', 1, gp, m, 'VBP', 'VSS', 'gate switches: a unit group takes VBP, VBN when its bit is 1' if b == 0 else '')
    s.fet(g.nm(), 'pmos_lvt', 1, gp, mb, 'VBP', 'VDD')
    s.fet(g.nm(), 'pmos_lvt', 1, gp, m, 'VDD', 'VDD', 'bit 0: source gates to VDD, sink gates to VSS (group off)' if b == 0 else '')
    s.fet(g.nm(), 'nmos_lvt', 1, gn, m, 'VBN', 'VSS')
    s.fet(g.nm(), 'pmos_lvt', 1, gn, mb, 'VBN', 'VDD')
    s.fet(g.nm(), 'nmos_lvt', 1, gn, mb, 'VSS', 'VSS')
    g.wire(gp); g.wire(gn)
    for u in range(1 << b):
        pstack('VDD', gp, 'PS', 'P%d_%d' % (b, u), why='source unit of group %d: Iu, stack of 4 for length and headroom' % (1 << b) if u == 0 else '')
        nstack('NS', gn, 'VSS', 'S%d_%d' % (b, u), why='sink unit of group %d' % (1 << b) if u == 0 else '')
g.wire('PS'); g.wire('NS')
# steering
s.fet(g.nm(), 'pmos_slvt', 2, 'VCTRL', 'UPB', 'PS', 'VDD', 'steering: UP high (UPB low) sends the source current to VCTRL; slvt 2 fins, drop under 30 mV at 15 Iu')
s.fet(g.nm(), 'pmos_slvt', 2, 'DUM', 'UP', 'PS', 'VDD', 'else to DUM')
s.fet(g.nm(), 'nmos_slvt', 2, 'VCTRL', 'DN', 'NS', 'VSS', 'DN high: the sink draws from VCTRL')
s.fet(g.nm(), 'nmos_slvt', 2, 'DUM', 'DNB', 'NS', 'VSS', 'else from DUM')
g.wire('DUM'); g.wire('VCTRL')
# replica branch, 4 units
for u in range(4):
    pstack('VDD', 'VBP', 'RP', 'RP%d' % u, why='replica source: 4 units' if u == 0 else '')
    nstack('RN', 'VBN', 'VSS', 'RS%d' % u, why='replica sink: 4 units on VBN' if u == 0 else '')
s.fet(g.nm(), 'pmos_slvt', 1, 'X', 'VSS', 'RP', 'VDD', 'replica of the closed steering switch')
s.fet(g.nm(), 'nmos_slvt', 1, 'X', 'VDD', 'RN', 'VSS', 'replica of the closed steering switch')
g.wire('RP'); g.wire('RN'); g.wire('X')
# A1: X to the diode side, VCTRL to the output side; output VBN
s.fet(g.nm(), 'nmos_slvt', 2, 'A1D', 'X', 'A1T', 'VSS', 'A1 input pair, slvt: works with VCTRL down to 0.25 V')
s.fet(g.nm(), 'nmos_slvt', 2, 'VBN', 'VCTRL', 'A1T', 'VSS')
s.fet(g.nm(), 'pmos_slvt', 2, 'A1D', 'A1D', 'VDD', 'VDD', 'A1 mirror load')
s.fet(g.nm(), 'pmos_slvt', 2, 'VBN', 'A1D', 'VDD', 'VDD')
nstack('A1T', 'IBIAS', 'VSS', 'A1S', nf=4, why='A1 tail: 4 Iu')
s.cap('CB1', '\\{4p*cscale\\}', 'VBN', 'VSS', 'A1 dominant pole, and a quiet VBN')
g.wire('A1D'); g.wire('A1T'); g.wire('VBN')
# A2: unity-gain buffer VCTRL -> DUM
s.fet(g.nm(), 'nmos_slvt', 8, 'A2D', 'VCTRL', 'A2T', 'VSS', 'A2 input pair: buffer sources or sinks up to its 30 Iu tail, twice the largest Icp')
s.fet(g.nm(), 'nmos_slvt', 8, 'DUM', 'DUM', 'A2T', 'VSS')
s.fet(g.nm(), 'pmos_slvt', 8, 'A2D', 'A2D', 'VDD', 'VDD', 'A2 mirror load')
s.fet(g.nm(), 'pmos_slvt', 8, 'DUM', 'A2D', 'VDD', 'VDD')
nstack('A2T', 'IBIAS', 'VSS', 'A2S', nf=30, why='A2 tail: 30 Iu')
s.cap('CB2', '\\{200f*cscale\\}', 'DUM', 'VSS', 'A2 load: holds DUM through a steering edge')
g.wire('A2D'); g.wire('A2T')
s.write(XSCHEM / 'cp', 'cp')
