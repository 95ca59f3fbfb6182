"""Writes xschem/buf.sch and xschem/buf.sym: the four-inverter output buffer.

Run from the repository root: python3 xschem/gen/buf.py (or make schematics).
"""
from common import XSCHEM, header
from sch_osc import Sch, write_sym

fins = [2, 5, 12, 32]   # fins of the four inverters, IN to OUT
hdr = ('buf: inverter buffer, IN to OUT non-inverting (four inverters), drives 20 fF at 7.5 GHz.\\n'
       'Ports: IN OUT VDD VSS.\\n'
       'Polarity (architecture, Polarity): OUT follows the ring output OSC; no control input.\\n'
       'Budget (architecture, Loop budgets): buffer 0.3 mW at 7.5 GHz, tt; edges well under a quarter period (33 ps).')
s = Sch(header('buf', hdr))
for nm, k in [('IN', 'ipin'), ('OUT', 'opin'), ('VDD', 'iopin'), ('VSS', 'iopin')]:
    s.port(k, nm)
notes = ['first stage %d fins: small load on the ring output',
         'fan-out about 2.5: %d fins', 'fan-out about 2.5: %d fins', 'last stage %d fins: 20 fF edges near 20 ps in the slow corner']
nets = ['IN', 'M1', 'M2', 'M3', 'OUT']
n = 0; c = 0
for k, f in enumerate(fins):
    i, o = nets[k], nets[k + 1]
    n += 1; s.p('N%d' % n, 'pmos_rvt', f, o, i, 'VDD', 'VDD', note=notes[k] % f)
    n += 1; s.n('N%d' % n, 'nmos_rvt', f, o, i, 'VSS', 'VSS')
    c += 1; s.cap('C%d' % c, '\\{cwire\\}', o, 'VSS')
s.write(XSCHEM / 'buf.sch')
write_sym(XSCHEM / 'buf.sym', ['IN', 'OUT', 'VDD', 'VSS'], [('IN', 'in'), ('VDD', 'inout'), ('VSS', 'inout')], [('OUT', 'out')], 'buf')
