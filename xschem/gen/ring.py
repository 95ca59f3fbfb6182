"""Writes xschem/ring.sch and xschem/ring.sym: the banded three-stage current-starved ring oscillator.

Run from the repository root: python3 xschem/gen/ring.py (or make schematics).
"""
from common import XSCHEM, header
from sch_osc import Sch, write_sym

# Sizes (fins), stack depths and flavours of the ring:
# pinv/ninv inverter fins, stack inverter stack depth, sst base starving stack depth, bst band-bit stack depth,
# nt fine footer fins, ntstack its stack depth, cl load device fins, pf fine header fins, pdb fine mirror diode fins,
# nfb fine bias NMOS fins, pb/pw header base and band-bit fins, nb/nw footer base and band-bit fins;
# pmod_f, vmod, pmod, nmod, imod_n, imod_p the flavours of the fine mirror, VTUNE devices, starving devices, inverters.
P = dict(pinv=8, ninv=8, stack=1, sst=5, bst=3, nt=1, ntstack=1, cl=26, pf=1, pdb=1, nfb=1, pmod_f='pmos_rvt',
         pb=2, pw=[1, 2, 4], nb=2, nw=[1, 2, 4], vmod='nmos_lvt',
         pmod='pmos_rvt', nmod='nmos_rvt', imod_n='nmos_rvt', imod_p='pmos_rvt')
hdr = ('ring: three-stage single-ended current-starved ring oscillator.\\n'
       'Ports: VTUNE B2 B1 B0 OSC VDD VSS. VTUNE fine (higher VTUNE = faster); B2..B0 coarse band, BAND 0 slowest, BAND 7 fastest.\\n'
       'Polarity (architecture, Polarity): higher VTUNE is a faster ring; BAND 0 is the slowest ring.\\n'
       'Each stage: inverter starved by a header (PMOS, always-on base + band bits 1, 2, 4) and a footer (NMOS, base + band bits 1, 2, 4 + VTUNE device);\\n'
       'VTUNE also sets a bias current mirrored into a PMOS fine header on each stage, so the fine control adds current on both edges\\n'
       '(Kring falls only about 2:1 from BAND 0 to BAND 7, where a footer-only control would rise with the band). The always-on bases keep the ring running at VTUNE = 0 in BAND 0. Starving devices are stacked (long gate) for flicker noise.\\n'
       'Every stage drives a 1-fin tap inverter (equal loads); stage 3 tap drives the 4-fin output inverter OSC (a TSPC clock input plus buf).\\n'
       'Budget (architecture, Loop budgets): ring 2.0 mW at 7.5 GHz, tt; fine gain spread at most 4:1.')
s = Sch(header('ring', hdr))
for nm, k in [('VTUNE', 'ipin'), ('B2', 'ipin'), ('B1', 'ipin'), ('B0', 'ipin'), ('OSC', 'opin'), ('VDD', 'iopin'), ('VSS', 'iopin')]:
    s.port(k, nm)
# band bit inverters: the PMOS band devices switch on with a low gate
for k in range(3):
    s.p('N%d' % (900 + 2 * k), 'pmos_rvt', 1, 'B%dB' % k, 'B%d' % k, 'VDD', 'VDD', note='band bit inverter, 1 fin: static' if k == 0 else '')
    s.n('N%d' % (901 + 2 * k), 'nmos_rvt', 1, 'B%dB' % k, 'B%d' % k, 'VSS', 'VSS')
    s.cap('C%d' % (900 + k), '\\{cwire\\}', 'B%dB' % k, 'VSS')
s.newcol()
dn = [1]
def nid():
    dn[0] += 1; return 'N%d' % dn[0]
cn = [0]
def cw(net):
    cn[0] += 1; s.cap('C%d' % cn[0], '\\{cwire\\}', net, 'VSS')
def chain(typ, model, nfin, top, bot, gate, cnt, tag, note, on=None):
    # cnt devices in series from top to bot (long gate); internal nodes carry cwire.
    # With on given, all but the device at bot have their gate on 'on' (always conducting),
    # so no node of a switched-off stack floats.
    prev = top
    for j in range(cnt):
        nxt = bot if j == cnt - 1 else '%s_%d' % (tag, j)
        g = gate if (on is None or j == cnt - 1) else on
        if typ == 'n': s.n(nid(), model, nfin, prev, g, nxt, 'VSS', note=note if j == 0 else '')
        else: s.p(nid(), model, nfin, nxt, g, prev, 'VDD', note=note if j == 0 else '')
        if nxt != bot: cw(nxt)
        prev = nxt
if P.get('pf'):
    # fine bias: VTUNE's NMOS draws a current from a PMOS diode; VP mirrors it into each stage's header,
    # so VTUNE adds current on both edges (Kring flat over bands, no saturation on the header side)
    chain('p', P['pmod_f'], P['pdb'], 'VDD', 'VP', 'VP', P.get('pfst', 1), 'PD', 'fine mirror diode, %d fins x %d in series' % (P['pdb'], P.get('pfst', 1)))
    chain('n', P['vmod'], P['nfb'], 'VP', 'VSS', 'VTUNE', P['ntstack'], 'ND', 'fine bias NMOS on VTUNE, %d fins: its current is mirrored into the headers' % P['nfb'])
    cw('VP')
    s.newcol()
for i in (1, 2, 3):
    a = 'R%d' % (3 if i == 1 else i - 1); r = 'R%d' % i
    ph, nl = 'PH%d' % i, 'NL%d' % i
    f = i == 1
    ss = P['sst']
    chain('p', P['pmod'], P['pb'], 'VDD', ph, 'VSS', ss, 'PB%d' % i, 'header base, always on, %d fins x %d in series: sets BAND 0 and keeps the ring alive at VTUNE = 0; long gate, light flicker' % (P['pb'], ss) if f else '')
    for k in range(3):
        if P['pw'][k]: chain('p', P['pmod'], P['pw'][k], 'VDD', ph, 'B%dB' % k, P.get('bst', ss), 'PB%d%d' % (i, k), 'header band bit %d: %d fins x %d in series (switch at PH, the rest always on): binary steps below the fine span' % (k, P['pw'][k], P.get('bst', ss)) if f else '', on='VSS')
    if P.get('pf'):
        chain('p', P['pmod_f'], P['pf'], 'VDD', ph, 'VP', P.get('pfst', 1), 'PF%d' % i, 'fine header, %d fin: mirror of the VTUNE bias, fine current on the rising edge' % P['pf'] if f else '')
    chain('p', P['imod_p'], P['pinv'], ph, r, a, P['stack'], 'PX%d' % i, 'inverter PMOS %d fins: stronger than the starving devices, which set the current' % P['pinv'] if f else '')
    chain('n', P['imod_n'], P['ninv'], r, nl, a, P['stack'], 'NX%d' % i, 'inverter NMOS %d fins' % P['ninv'] if f else '')
    chain('n', P['nmod'], P['nb'], nl, 'VSS', 'VDD', ss, 'NB%d' % i, 'footer base, always on, %d fins x %d in series: matches the header base; keeps the ring alive at VTUNE = 0' % (P['nb'], ss) if f else '')
    for k in range(3):
        if P['nw'][k]: chain('n', P['nmod'], P['nw'][k], nl, 'VSS', 'B%d' % k, P.get('bst', ss), 'NB%d%d' % (i, k), 'footer band bit %d: %d fins x %d in series, the switch at NL: tracks the header bit' % (k, P['nw'][k], P.get('bst', ss)) if f else '', on='VDD')
    chain('n', P['vmod'], P['nt'], nl, 'VSS', 'VTUNE', P['ntstack'], 'NT%d' % i, 'fine footer on VTUNE, %d fin lvt: the same added current in every band keeps Kring within about 2:1 over bands' % P['nt'] if f else '')
    if P.get('cl'):
        s.n(nid(), 'nmos_rvt', P['cl'], 'VSS', r, 'VSS', 'VSS', note='load: gate of %d fins, sets the frequency scale from device capacitance (no ideal capacitor)' % P['cl'] if f else '')
    cw(ph); cw(nl); cw(r)
    # tap inverter on every stage: equal load; only stage 3's drives the output
    t = 'T%d' % i
    s.p(nid(), 'pmos_rvt', 1, t, r, 'VDD', 'VDD', note='tap inverter, 1 fin: same load on every stage' if f else '')
    s.n(nid(), 'nmos_rvt', 1, t, r, 'VSS', 'VSS')
    cw(t)
    s.newcol()
s.p(nid(), 'pmos_rvt', P.get('po', 4), 'OSC', 'T3', 'VDD', 'VDD', note='output inverter, %d fins: drives a divider clock input and buf' % P.get('po', 4))
s.n(nid(), 'nmos_rvt', P.get('no', 4), 'OSC', 'T3', 'VSS', 'VSS')
cw('OSC')
s.write(XSCHEM / 'ring.sch')
write_sym(XSCHEM / 'ring.sym', ['VTUNE', 'B2', 'B1', 'B0', 'OSC', 'VDD', 'VSS'],
          [('VTUNE', 'in'), ('B2', 'in'), ('B1', 'in'), ('B0', 'in'), ('VDD', 'inout'), ('VSS', 'inout')], [('OSC', 'out')], 'ring')
