"""xschem writer of the div2 and cnt leaves (generators div2.py, cnt.py).

Sch places devices on a grid of 6 columns and names every device pin with a lab_pin (no wires), with a short
comment under each device; sym() writes the box symbol, one B line a pin in port order (ins, outs, inouts).
"""
from common import sym_comment


def esc(s): return s.replace('{','\\{').replace('}','\\}')
class Sch:
    def __init__(s, header):
        s.lines=['v {xschem version=3.4.6 file_version=1.2}','G {}','K {}','V {}','S {}','E {}']
        s.lines.append('T {%s} 0 -%d 0 0 0.25 0.25 {}'%(header, 60+20*header.count('\n')))
        s.nl=0; s.nd=0; s.nc=0; s.np=0
        s.x=0; s.y=200; s.col=0
    def lab(s,x,y,net):
        s.nl+=1; s.lines.append('C {lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}'%(x,y,s.nl,net))
    def ports(s, plist):
        y=-0
        for i,(kind,n) in enumerate(plist):
            s.np+=1
            sym={'i':'ipin.sym','o':'opin.sym','io':'iopin.sym'}[kind]
            s.lines.append('C {%s} %d %d 0 0 {name=p%d lab=%s}'%(sym,-300,100+30*i,s.np,n))
    def _pos(s):
        x=s.col*420; y=s.y
        s.col+=1
        if s.col==6: s.col=0; s.y+=160
        return x,y
    def fet(s,typ,model,nfin,d,g,src,b,comment):
        x,y=s._pos(); s.nd+=1
        s.lines.append('C {%s.sym} %d %d 0 0 {name=N%d model=%s nfin=%d}'%(typ,x,y,s.nd,model,nfin))
        if typ=='nfet':
            s.lab(x+20,y-30,d); s.lab(x+20,y+30,src)
        else:
            s.lab(x+20,y-30,src); s.lab(x+20,y+30,d)
        s.lab(x-20,y,g); s.lab(x+20,y,b)
        s.lines.append('T {%s} %d %d 0 0 0.15 0.15 {}'%(comment,x+40,y+40))
    def cap(s,net,comment='wire load'):
        x,y=s._pos(); s.nc+=1
        s.lines.append('C {capa.sym} %d %d 0 0 {name=C%d value=\\{cwire\\}}'%(x,y,s.nc))
        s.lab(x,y-30,net); s.lab(x,y+30,'VSS')
        s.lines.append('T {%s} %d %d 0 0 0.15 0.15 {}'%(comment,x+20,y+40))
    def text(s,t):
        x,y=s._pos()
        s.lines.append('T {%s} %d %d 0 0 0.2 0.2 {}'%(t,x,y))
    def write(s,fn):
        open(fn,'w').write('\n'.join(s.lines)+'\n')

def sym(fn, ins, outs, ios, gen):
    pins=[(n,'in') for n in ins]+[(n,'out') for n in outs]+[(n,'inout') for n in ios]
    left=[p for p in pins if p[1]!='out']; right=[p for p in pins if p[1]=='out']
    h=max(len(left),len(right))*20+20
    L=['v {xschem version=3.4.6 file_version=1.2}',sym_comment(gen),'G {}','K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}','V {}','S {}','E {}']
    top=-h//2; top=(top//10)*10
    L+=['L 4 -40 %d 40 %d {}'%(top,top),'L 4 40 %d 40 %d {}'%(top,-top),'L 4 40 %d -40 %d {}'%(-top,-top),'L 4 -40 %d -40 %d {}'%(-top,top)]
    pos={}
    li=0; ri=0
    for n,d in left: pos[n]=(-60,top+20+20*li); li+=1
    for n,d in right: pos[n]=(60,top+20+20*ri); ri+=1
    for n,d in pins:
        x,y=pos[n]
        L.append('L 4 %d %d %d %d {}'%(x,y,x+20 if x<0 else x-20,y))
    for n,d in pins:
        x,y=pos[n]
        L.append('B 5 %.1f %.1f %.1f %.1f {name=%s dir=%s}'%(x-2.5,y-2.5,x+2.5,y+2.5,n,d))
    for n,d in pins:
        x,y=pos[n]
        if x<0: L.append('T {%s} -35 %d 0 0 0.15 0.15 {}'%(n,y-5))
        else: L.append('T {%s} 35 %d 0 1 0.15 0.15 {}'%(n,y-5))
    L.append('T {@symname} 0 %d 0 0 0.2 0.2 {hcenter=true}'%(top-15))
    L.append('T {@name} 0 %d 0 0 0.2 0.2 {hcenter=true}'%(-top+5))
    open(fn,'w').write('\n'.join(L)+'\n')
