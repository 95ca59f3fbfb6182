"""Writes xschem/cnt.sch and xschem/cnt.sym: the synchronous divide-by-M counter (M = 10..15).

Run from the repository root: python3 xschem/gen/cnt.py (or make schematics).
"""
from common import XSCHEM, header
from sch_div import Sch, sym

F='lvt'   # flavour of the counter's gates and flip-flops
n='nmos_'+F; p='pmos_'+F
hdr='''cnt: synchronous divide-by-M counter, M = 10..15 (M3..M0 binary, MSB first), clocked by D2's Q.
Ports: CK M3 M2 M1 M0 FB VDD VSS.  FB: one rising edge every M rising edges of CK, high for one CK cycle.
State S3..S0 counts down M, M-1, ..., 1; at S = 1 (the terminal count, TC high) the next edge loads M
from the pins, so a new M takes effect only when a count ends (architecture, Sequence). TC is registered
from S = 2 a cycle early; FB is its duplicate flip-flop, so FB's rising edge is one flop's clock-to-output
after CK: the PLL's feedback timing edge. From any power-up state S and TC reach the count cycle within
7 edges (S = 0 wraps to 15 and counts down; all 32 states of S and TC enumerated on the next-state
logic), and FB equals TC after one edge. M is read only at the loading edge, one CK period after FB
rises: it must be steady around that edge. Static transmission-gate flip-flops and static gates only.
Polarity (architecture, Polarity): FB's rising edge is the edge the PFD compares with REF's.
Budget (architecture, Risks): counts right at 4.5 GHz on CK at every corner, ss_hot and ss_cold included.'''
s=Sch(header('cnt', hdr))
s.ports([('i','CK'),('i','M3'),('i','M2'),('i','M1'),('i','M0'),('o','FB'),('io','VDD'),('io','VSS')])
loaded=set()
def inv(a,y,f=2,why='',mp=None,mn=None):
    s.fet('pfet',mp or p,f,y,a,'VDD','VDD',why or 'inverter')
    s.fet('nfet',mn or n,f,y,a,'VSS','VSS','')
    loaded.add(y)
def tg(a,b,en,enb,f=2,why='transmission gate'):
    s.fet('nfet',n,f,b,en,a,'VSS',why)
    s.fet('pfet',p,f,b,enb,a,'VDD','')
def cinv(a,y,en,enb,f=1,tag='',why='clocked inverter, weak keeper'):
    s.fet('pfet',p,f,tag+'cp',a,'VDD','VDD',why)
    s.fet('pfet',p,f,y,enb,tag+'cp','VDD','')
    s.fet('nfet',n,f,y,en,tag+'cn','VSS','')
    s.fet('nfet',n,f,tag+'cn',a,'VSS','VSS','')
def nand2(a,b,y,f=2,why='NAND2'):
    s.fet('pfet',p,f,y,a,'VDD','VDD',why)
    s.fet('pfet',p,f,y,b,'VDD','VDD','')
    s.fet('nfet',n,f,y,a,y+'_n','VSS','')
    s.fet('nfet',n,f,y+'_n',b,'VSS','VSS','')
    loaded.add(y)
def nor2(a,b,y,f=2,why='NOR2'):
    s.fet('pfet',p,f,y+'_p',a,'VDD','VDD',why)
    s.fet('pfet',p,f,y,b,y+'_p','VDD','')
    s.fet('nfet',n,f,y,a,'VSS','VSS','')
    s.fet('nfet',n,f,y,b,'VSS','VSS','')
    loaded.add(y)
def nor3(a,b,c,y,f=2,why='NOR3'):
    s.fet('pfet',p,f+1,y+'_p1',a,'VDD','VDD',why)
    s.fet('pfet',p,f+1,y+'_p2',b,y+'_p1','VDD','')
    s.fet('pfet',p,f+1,y,c,y+'_p2','VDD','')
    for x in (a,b,c): s.fet('nfet',n,f,y,x,'VSS','VSS','')
    loaded.add(y)
def dff(d,q,qb,tag,fo=2,why=''):
    # positive-edge master-slave: master transparent while CK low (CKB high), slave while CK high
    tg(d,tag+'m1','CKB','CKI',2,'%s: master input gate, open while CK low %s'%(tag,why))
    inv(tag+'m1',tag+'m2',2,'%s: master inverter'%tag)
    cinv(tag+'m2',tag+'m1','CKI','CKB',1,tag+'m','%s: master keeper, on while CK high, 1 fin (weak)'%tag)
    tg(tag+'m2',tag+'s1','CKI','CKB',2,'%s: slave input gate, open while CK high'%tag)
    inv(tag+'s1',q,fo,'%s: slave inverter, drives Q: %d fins'%(tag,fo))
    cinv(q,tag+'s1','CKB','CKI',1,tag+'s','%s: slave keeper, on while CK low, 1 fin (weak)'%tag)
    if qb: inv(q,qb,2,'%s: complement output'%tag)
# local clock: CK -> 2-fin input inverter (light load on D2's Q) -> CKB (6 fins) ; CKB -> CKI (6 fins)
inv('CK','CKX',2,'clock input inverter, 2 fins: light load on D2 Q')
inv('CKX','CKI',6,'true clock to 6 flip-flops: 6 fins')
inv('CKI','CKB',6,'complement clock: 6 fins, one inverter after CKI')
# state flip-flops
for i in range(4): dff('D%d'%i,'S%d'%i,'S%dB'%i,'F%d'%i)
dff('TCN','TC','TCB','FT')
dff('TCN','FB',None,'FF',4,'(FB: duplicate of TC, 4-fin output)')
# terminal count a cycle early: TCN = (S == 2) = NOR(NAND(S3B,S2B), NAND(S1,S0B))
nand2('S3B','S2B','TA',2,'TC decode: S3 = S2 = 0')
nand2('S1','S0B','TBx',2,'TC decode: S1 = 1, S0 = 0')
nor2('TA','TBx','TCN',2,'TC decode: S = 2')
# down count: bit i toggles when all lower bits are 0
nor2('S0','S1','T2',2,'bit 2 toggles when S1 = S0 = 0')
inv('T2','T2B',2,'')
nor3('S0','S1','S2','T3',2,'bit 3 toggles when S2 = S1 = S0 = 0 (3-fin PMOS stack)')
inv('T3','T3B',2,'')
# N_i = toggle ? S_iB : S_i (transmission-gate multiplexer)
s.text('N0 = S0B: bit 0 always toggles')
tg('S1B','N1','S0B','S0',2,'N1 = S1 xor (S0 = 0)')
tg('S1','N1','S0','S0B',2,'')
tg('S2B','N2','T2','T2B',2,'N2 = S2 xor T2')
tg('S2','N2','T2B','T2',2,'')
tg('S3B','N3','T3','T3B',2,'N3 = S3 xor T3')
tg('S3','N3','T3B','T3',2,'')
loaded.update(['N1','N2','N3'])
# load multiplexer: D_i = TC ? M_i : N_i = NAND(NAND(TC, M_i), NAND(TCB, N_i))
for i in range(4):
    Ni = 'S0B' if i==0 else 'N%d'%i
    nand2('TC','M%d'%i,'LA%d'%i,2,'load M%d at terminal count'%i)
    nand2('TCB',Ni,'LB%d'%i,2,'count otherwise')
    nand2('LA%d'%i,'LB%d'%i,'D%d'%i,2,'next state bit %d'%i)
for i in range(4):
    for t in ('m1','m2','s1'): loaded.add('F%d'%i+t)
for t in ('FT','FF'):
    for u in ('m1','m2','s1'): loaded.add(t+u)
for net in sorted(loaded): s.cap(net)
s.write(XSCHEM / 'cnt.sch')
sym(XSCHEM / 'cnt.sym',['CK','M3','M2','M1','M0'],['FB'],['VDD','VSS'],'cnt')
