"""Writes xschem/f2v.sch and xschem/f2v.sym: the switched-capacitor frequency-to-charge converter of the oscillator block.

Run from the repository root: python3 xschem/gen/f2v.py (or make schematics).
"""
from common import XSCHEM, header
from sch_fll import Sch, sym, ge_expr

CMIN = 0.9e-12 / 2 ** 0.5          # Cf at code 0; code c gives CMIN*2^(c/15), 7.5 -> 0.9 pF
CCOL = '4p'
ports = [('CK8', 'i'), ('CK8B', 'i'), ('CK4', 'i'), ('CK4B', 'i'), ('TRIM3', 'i'), ('TRIM2', 'i'), ('TRIM1', 'i'),
         ('TRIM0', 'i'), ('VREF', 'i'), ('VMID', 'i'), ('GMO', 'b'), ('SUM', 'b'), ('VDD', 'b'), ('VSS', 'b')]
hdr = """f2v: switched-capacitor frequency-to-charge converter of the oscillator block, 4 slices on the four phases of
CK8 and CK4 (each phase 2 VCO periods, one packet a phase). Reset: a slice's top plate at VMID, bottom at VSS.
Its phase: top plate on SUM, then (two gate delays later) bottom to VREF: Cf*VREF of positive charge INTO SUM.
Phase end: top leaves SUM before the bottom falls, so no charge is pulled back.
Polarity (architecture, Polarity): charge into SUM lowers VTUNE and slows the ring; higher TRIM = larger Cf = lower f.
Cf: CMIN*2^(code/15), CMIN = 0.636 pF, 16 geometric codes over 2.0:1 (4.7 % steps), 0.9 pF at mid code:
a base capacitor plus 15 increments whose bottom plates join the slice's bottom node when code >= i
(thermometer decoder T1..T15 of monotone complex gates). Ideal capacitors x cscale.
Collection: two ping-pong capacitors of 4 pF: one collects the transconductor's charge from GMO during a phase
while the other, which collected during the previous phase, sits on SUM with that phase's packet; so each packet
carries the gm charge since the previous packet of any slice and the net charge at lock is near zero. Their
switches run on the slices' delayed phase signals, so the collected charge meets SUM with the bottom-plate step.
(Two capacitors alternating on CK4's phases do what four rotating ones would, in any divider phase order.)
Budget (architecture, Blocks and ports): k*Cf ~ 3.6 pF at mid code; VREF supplies about Cf*VREF a packet (~1 mA at 6 GHz)."""
s = Sch('f2v', header('f2v', hdr), ports)
bits = ['TRIM3', 'TRIM2', 'TRIM1', 'TRIM0']
# thermometer decoder
for i in range(1, 16):
    e = ge_expr(bits, i)
    s.cgate(e, 'TB%d' % i, 2, 2, note='T%d = (code >= %d), monotone complex gate' % (i, i))
    s.inv('TB%d' % i, 'T%d' % i, 2, 2)
    s.wire('TB%d' % i); s.wire('T%d' % i)
# slices
slices = [('A', 'CK8', 'CK4'), ('B', 'CK8', 'CK4B'), ('C', 'CK8B', 'CK4'), ('D', 'CK8B', 'CK4B')]
for nm, a, b in slices:
    n1, ph, pb, p, x, pd, pdb, top, bot = ['%s%s' % (q, nm) for q in
                                           ('PHN', 'PHW', 'PB', 'P', 'X', 'PD', 'PDB', 'TOP', 'BOT')]
    s.nand2(a, b, n1, 4, 4, note='slice %s fires while %s and %s are high' % (nm, a, b))
    s.inv(n1, ph, 32, 32)
    s.inv(ph, pb, 128, 128, note='PB and P drive the top-plate switches')
    s.inv(pb, p, 128, 128)
    s.inv(p, x, 128, 128, note='two more gate delays: the bottom plate moves after the top joins SUM')
    s.inv(x, pd, 384, 384)
    s.inv(pd, pdb, 512, 512)
    s.tg(top, 'SUM', p, pb, 384, note='top plate to SUM in the slice phase: ~18 ohm, tau < 30 ps at the largest Cf')
    s.tg(top, 'VMID', pb, p, 96, note='top plate to VMID in reset')
    s.fet('n', 'nmos_slvt', 768, bot, pd, 'VREF', note='bottom to VREF: NMOS pull-up, Vgs >= 0.35 V; ~10 ohm with the PMOS')
    s.fet('p', 'pmos_slvt', 768, bot, pdb, 'VREF', note='parallel PMOS pull-up')
    s.fet('n', 'nmos_slvt', 384, bot, pdb, 'VSS', note='bottom to VSS in reset')
    s.cap(top, bot, '%.4gf*cscale' % (CMIN * 1e15), note='base capacitor, code 0')
    for i in range(1, 16):
        dc = CMIN * (2 ** (i / 15) - 2 ** ((i - 1) / 15))
        bi = 'B%s%d' % (nm, i)
        s.cap(top, bi, '%.4gf*cscale' % (dc * 1e15), note='increment %d: code %d is 4.7 %% above code %d' % (i, i, i - 1))
        s.fet('n', 'nmos_slvt', 96, bi, 'T%d' % i, bot, note='trim switch (static), bottom swings 0..VREF only')
        s.res(bi, 'VSS', '10meg*rscale', note='bleed: defines the node while its switch is off')
        s.wire(bi)
    for n in (n1, ph, pb, p, x, pd, pdb, top, bot):
        s.wire(n)

# collection capacitors, switched by the slices' own delayed phase signals (PD, PDB): A collects from GMO while
# slice A or C fires and sits on SUM while slice B or D fires; B the reverse (CK4 high = slices A, C).
# Joining SUM on PD lines the collected charge up with the bottom-plate step of the same packet.
NC = 768
for cap, coll, xfer in (('CA', 'AC', 'BD'), ('CB', 'BD', 'AC')):
    for sl in coll:
        s.tg(cap, 'GMO', 'PD' + sl, 'PDB' + sl, NC, note='%s on GMO while slice %s fires (collects)' % (cap, sl))
    for sl in xfer:
        s.tg(cap, 'SUM', 'PD' + sl, 'PDB' + sl, NC,
             note='%s on SUM with the packet of slice %s, ~10 ohm: its 4 pF settles as fast as Cf' % (cap, sl))
    s.cap(cap, 'VSS', CCOL + '*cscale', note='4 pF: the gm charge of a packet (0.32 pC) moves it ~0.08 V')
    s.wire(cap)
s.wire('GMO'); s.wire('SUM')
s.write(XSCHEM / 'f2v.sch')
sym('f2v', ports, XSCHEM / 'f2v.sym', 'f2v')
