"""Writes xschem/div2.sch and xschem/div2.sym: the TSPC divide-by-2.

Run from the repository root: python3 xschem/gen/div2.py (or make schematics).
"""
from common import XSCHEM, header
from sch_div import Sch, sym

MC='lvt'   # flavour of the TSPC core
# fins: F1 stage 1 PMOS, F1N stage 1 NMOS, F2P stage 2 precharge, F2 stage 2 evaluate, F3P stage 3 pull-up,
# F3 stage 3 NMOS, FO output and complement inverters
F1, F1N, F2P, F2, F3P, F3, FO = 2, 1, 2, 2, 2, 2, 3
hdr='''div2: TSPC divide-by-2 (true single-phase clock flip-flop with its output fed back), used three times:
D2 on the ring's OSC, D4 on D2's Q, D8 on D4's Q. Ports: CK Q QB VDD VSS.
Q toggles on each rising edge of CK (Q = f(CK)/2); QB is its complement, one inverter later.
Polarity (architecture, Polarity): no control input; a rising CK edge is the active edge.
Budget (architecture, Blocks and ports; design review P2): toggles at 1.2x the ring's highest frequency
at every corner; works down to the ring's start-up frequency at ff_hot (TSPC leakage at 125 C).
Q and QB each drive the next div2's CK, or a few fins of the converter's phase-logic gates.'''
s=Sch(header('div2', hdr))
s.ports([('i','CK'),('o','Q'),('o','QB'),('io','VDD'),('io','VSS')])
n='nmos_'+MC; p='pmos_'+MC
# stage 1: p-latch, transparent while CK low: X = not D
s.fet('pfet',p,F1,'A1','D','VDD','VDD','stage 1 pull-up, data: 2 fins, X follows D while CK low')
s.fet('pfet',p,F1,'X','CK','A1','VDD','stage 1 clock PMOS: 2 fins, opens the latch while CK low')
s.fet('nfet',n,F1N,'X','D','VSS','VSS','stage 1 pull-down: 1 fin, NMOS twice as strong as PMOS per fin')
# stage 2: precharged while CK low, evaluates Y = not X on CK rising
s.fet('pfet',p,F2P,'Y','CK','VDD','VDD','stage 2 precharge: 2 fins')
s.fet('nfet',n,F2,'Y','X','B2','VSS','stage 2 evaluate, data: 2 fins, the speed path')
s.fet('nfet',n,F2,'B2','CK','VSS','VSS','stage 2 evaluate, clock foot: 2 fins')
# stage 3: n-latch, D = not Y while CK high
s.fet('pfet',p,F3P,'D','Y','VDD','VDD','stage 3 pull-up: 2 fins')
s.fet('nfet',n,F3,'D','CK','B3','VSS','stage 3 clock NMOS: 2 fins')
s.fet('nfet',n,F3,'B3','Y','VSS','VSS','stage 3 data NMOS: 2 fins')
# output: D -> inverter -> Q ; Q -> inverter -> QB
fo=FO
s.fet('pfet','pmos_rvt',fo,'Q','D','VDD','VDD','output inverter: %d fins, drives the next CK and a few fins of phase logic'%fo)
s.fet('nfet','nmos_rvt',fo,'Q','D','VSS','VSS','output inverter NMOS')
s.fet('pfet','pmos_rvt',fo,'QB','Q','VDD','VDD','complement inverter: %d fins'%fo)
s.fet('nfet','nmos_rvt',fo,'QB','Q','VSS','VSS','complement inverter NMOS')
for net in ['X','Y','D','Q','QB']: s.cap(net)
s.write(XSCHEM / 'div2.sch')
sym(XSCHEM / 'div2.sym',['CK'],['Q','QB'],['VDD','VSS'],'div2')
