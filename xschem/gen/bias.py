"""Writes xschem/bias.sch and xschem/bias.sym: the PLL's reference block, from one device list.

The circuit is the device list below (N, P, R, C calls); the writer then adds a wire load on every net the leaf
drives and places the devices in columns of 12, naming every device pin with a lab_pin (no wires).
Run from the repository root: python3 xschem/gen/bias.py (or make schematics).
"""
from common import XSCHEM, header, sym_comment

PORTS = [("EN","in"),("FAST","in"),("IBIAS","out"),("IBGM","out"),("VREF","out"),("VMID","out"),
         ("VH","out"),("VL","out"),("VHH","out"),("VLL","out"),("VDD","inout"),("VSS","inout")]

HEADER = """bias: the PLL's reference block (architecture, Blocks and ports: bias). One leaf; ideal R and C scale with rscale, cscale.
Ports: EN FAST IBIAS IBGM VREF VMID VH VL VHH VLL VDD VSS.
EN high: the bias runs. EN low: every current is off (mirror gates to VDD, tails and sinks off, ladder opened at VDD, follower gates to VSS).
FAST high: the VREF/VMID filter resistor is bypassed, so VREF settles within 0.2 us of EN; the logic drops FAST before trim.
IBIAS: sources 10.25 uA*(VDD/0.7)/rscale into the pump's diode NMOS: an amplifier forces VL = (0.3/0.7)VDD across Rb1 = 29.27k*rscale,
  mirrored 1:1 by stacked PMOS with a cascode at VLL; so Icp ~ VDD/R and Icp*R is free of the R spread.
  Budget: within a few % of VDD/Rb over corners, about 1 % over an output pin of 0.2..0.45 V.
IBGM: sources 20 uA*(VDD/0.7)/rscale into the transconductor's diode NMOS the same way (Rb2 = 15k*rscale); f(VMID) then goes as 1/(R*C).
Ladder VDD..VSS, 14 units of 20k*rscale (2.5 uA): VHH 0.55/0.7, VH 0.5/0.7, mid 0.35/0.7, VL 0.3/0.7, VLL 0.25/0.7 of VDD.
  VH VL VHH VLL drive comparator gates only (and VL, VLL the gates of the current references).
VREF: mid tap through an 8M*rscale / 0.2p*cscale filter (100 kHz, 1.6 us), two-stage amplifier driving an NMOS follower, 300p*cscale
  decoupling. Budget: DC within 0.5 % of VDD/2 over 0.5..1.2 mA; ripple < 1 mV under 0.3 pC packets at 3 GHz.
VMID: the same filtered tap, the same amplifier and follower, 300 uA class-A sink (takes +-0.2 mA), 60p*cscale decoupling; ripple < 1 mV.
Polarity (architecture, Polarity): none of its own. VMID is VCTRL's centre, the integrator's reference and the converter's reset level."""

devs = []   # (kind, name, attrs, pins dict, comment)
def N(name, model, nfin, d, g, s, b="VSS", c=""): devs.append(("n", name, dict(model=model, nfin=nfin), dict(d=d,g=g,s=s,b=b), c))
def P(name, model, nfin, d, g, s, b="VDD", c=""): devs.append(("p", name, dict(model=model, nfin=nfin), dict(d=d,g=g,s=s,b=b), c))
def R(name, val, p, m, c=""): devs.append(("r", name, dict(value=val), dict(p=p,m=m), c))
def C(name, val, p, m, c=""): devs.append(("c", name, dict(value=val), dict(p=p,m=m), c))

# ==== the circuit
# ---- control inverters
P("N1","pmos_rvt",1,"ENB","EN","VDD", c="ENB = not EN: minimum inverter, drives a few switch gates")
N("N2","nmos_rvt",1,"ENB","EN","VSS")
P("N3","pmos_rvt",1,"FASTB","FAST","VDD", c="FASTB = not FAST: minimum inverter")
N("N4","nmos_rvt",1,"FASTB","FAST","VSS")
# ---- master bias
P("N5","pmos_lvt",4,"NBR","ENB","VDD", c="enable switch, 4 fins: a few mV drop at 10 uA")
R("R1","\\{40k*rscale\\}","NBR","NB", c="Rbb: (0.7-0.3 V)/40k = 10 uA master for tails and sinks")
N("N6","nmos_lvt",4,"NB","NB","VSS", c="NB diode: 10 uA per 4 fins, the unit of every tail")
N("N7","nmos_rvt",1,"NB","ENB","VSS", c="EN low: NB to VSS, every tail and sink off")
# ---- ladder VDD..VSS, 14 units of 20k
P("N10","pmos_lvt",32,"LT","ENB","VDD", c="head switch 32 fins, about 0.3 kohm: under 1 mV at 2.5 uA; EN low opens the ladder, taps fall to VSS")
R("R2","\\{60k*rscale\\}","LT","VHH", c="3 units: VHH = 11/14 VDD = 0.55 V; 280k total, 2.5 uA")
R("R3","\\{20k*rscale\\}","VHH","VH", c="1 unit: VH = 10/14 VDD = 0.50 V")
R("R4","\\{60k*rscale\\}","VH","VM", c="3 units: VM = 7/14 VDD = 0.35 V, the VREF/VMID tap")
R("R5","\\{20k*rscale\\}","VM","VL", c="1 unit: VL = 6/14 VDD = 0.30 V, also the current references' target")
R("R6","\\{20k*rscale\\}","VL","VLL", c="1 unit: VLL = 5/14 VDD = 0.25 V, also the output cascodes' gate")
R("R7","\\{100k*rscale\\}","VLL","VSS", c="5 units")
# ---- IBIAS: amplifier forces VL across Rb1 = 29.27k: I = (0.3/0.7)VDD/Rb1 = 10.25 uA (VDD/0.7)/rscale
N("N11","nmos_lvt",4,"T1","NB","VSS", c="tail 10 uA from NB")
N("N12","nmos_slvt",4,"A1","X1","T1", c="input pair slvt 4 fins: works at 0.3 V common mode; X1 on the diode side = non-inverting")
N("N13","nmos_slvt",4,"PG1","VL","T1", c="VL on the output side = inverting")
P("N14","pmos_lvt",2,"A1a","A1","VDD", c="load mirror, 2 stacked lvt: gain of about 20")
P("N15","pmos_lvt",2,"A1","A1","A1a")
P("N16","pmos_lvt",2,"PG1a","A1","VDD")
P("N17","pmos_lvt",2,"PG1","A1","PG1a")
C("C1","\\{1p*cscale\\}","PG1","VDD", c="dominant pole of the reference loop; PG1 follows VDD at HF")
P("N18","pmos_rvt",1,"PG1","EN","VDD", c="EN low: mirror gate to VDD, IBIAS off")
P("N19","pmos_lvt",8,"Q1a","PG1","VDD", c="reference mirror: 2 stacked lvt x8 (long device), about 0.15 V of Vsd")
P("N20","pmos_lvt",8,"Q1b","PG1","Q1a")
P("N21","pmos_lvt",8,"X1","VLL","Q1b", c="cascode, gate at VLL: holds the mirror's Vsd as in the output branch")
R("R8","\\{29.268k*rscale\\}","X1","VSS", c="Rb1 = 0.3 V/10.25 uA, of the filter's kind")
P("N22","pmos_lvt",8,"O1a","PG1","VDD", c="IBIAS out: 1:1 copy of mirror and cascode; 1.2 % over 0.2..0.45 V")
P("N23","pmos_lvt",8,"O1b","PG1","O1a")
P("N24","pmos_lvt",8,"IBIAS","VLL","O1b")
P("N41","pmos_rvt",1,"Q1a","EN","VDD", c="EN low: holds the stacks' middle nodes at VDD (else they float when off)")
P("N42","pmos_rvt",1,"O1a","EN","VDD")
# ---- IBGM: VL across Rb2 = 15k: 20 uA (VDD/0.7)/rscale
N("N25","nmos_lvt",4,"T2","NB","VSS", c="tail 10 uA from NB")
N("N26","nmos_slvt",4,"A2","X2","T2", c="as the IBIAS amplifier")
N("N27","nmos_slvt",4,"PG2","VL","T2")
P("N28","pmos_lvt",2,"A2a","A2","VDD")
P("N29","pmos_lvt",2,"A2","A2","A2a")
P("N30","pmos_lvt",2,"PG2a","A2","VDD")
P("N31","pmos_lvt",2,"PG2","A2","PG2a")
C("C2","\\{1p*cscale\\}","PG2","VDD", c="dominant pole")
P("N32","pmos_rvt",1,"PG2","EN","VDD", c="EN low: IBGM off")
P("N33","pmos_lvt",16,"Q2a","PG2","VDD", c="2 stacked lvt x16: the IBIAS density at 20 uA")
P("N34","pmos_lvt",16,"Q2b","PG2","Q2a")
P("N35","pmos_lvt",16,"X2","VLL","Q2b", c="cascode at VLL")
R("R9","\\{15k*rscale\\}","X2","VSS", c="Rb2 = 0.3 V/20 uA")
P("N36","pmos_lvt",16,"O2a","PG2","VDD", c="IBGM out 1:1")
P("N37","pmos_lvt",16,"O2b","PG2","O2a")
P("N38","pmos_lvt",16,"IBGM","VLL","O2b")
P("N43","pmos_rvt",1,"Q2a","EN","VDD", c="EN low: stack middle nodes to VDD")
P("N44","pmos_rvt",1,"O2a","EN","VDD")
# ---- VREF/VMID filter with FAST bypass
R("R10","\\{8Meg*rscale\\}","VM","VF", c="filter R: with 0.2 pF, 1.6 us (100 kHz)")
C("C3","\\{0.2p*cscale\\}","VF","VSS", c="filter C: small, so the bypassed filter (70k tap) settles in 15 ns")
N("N39","nmos_lvt",4,"VM","FAST","VF", c="FAST bypass: transmission gate lvt 4+4 fins, a few kohm at mid-rail")
P("N40","pmos_lvt",4,"VF","FASTB","VM")
def buffer(tag, out, g, cdec, fol, extra):
    n = [0]
    def nm():
        n[0]+=1; return "N%s%d" % (tag, n[0])
    N(nm(),"nmos_lvt",8,"S1"+tag,"NB","VSS", c="split tail 20 uA a side (slew at start-up); Rdeg between the sources, no DC drop")
    N(nm(),"nmos_lvt",8,"S2"+tag,"NB","VSS")
    R("RD"+tag,"\\{13.4k*rscale\\}","S1"+tag,"S2"+tag, c="degeneration, gm*Rs = 2: more slew per unit of bandwidth")
    N(nm(),"nmos_slvt",8,"A"+tag,out,"S1"+tag, c="input pair slvt 8 fins at 0.35 V; feedback on the diode side")
    N(nm(),"nmos_slvt",8,"B"+tag,"VF","S2"+tag, c="VF on the output side: non-inverting through stage 2")
    P(nm(),"pmos_lvt",16,"A"+tag,"A"+tag,"VDD", c="load mirror lvt x16: weak inversion, Vsg ~0.3 V so stage 2 keeps its Vsd")
    P(nm(),"pmos_lvt",16,"B"+tag,"A"+tag,"VDD")
    P(nm(),"pmos_lvt",32,g,"B"+tag,"VDD", c="stage 2 lvt x32: the load's density at twice its current, no systematic offset")
    N(nm(),"nmos_lvt",12,g,"NB","VSS", c="stage 2 sink 12 fins: matches stage 2 to the load density at Vds 0.55 V (DIBL), offset < 0.5 mV at tt")
    N(nm(),"nmos_rvt",1,g,"ENB","VSS", c="EN low: follower gate to VSS")
    R("RZ"+tag,"\\{3k*rscale\\}",g,"Z"+tag, c="Miller zero nulling, about 1/gm of stage 2")
    C("CC"+tag,"\\{2p*cscale\\}","Z"+tag,"B"+tag, c="Miller: loop crossover about 5 MHz, under the output pole gm_f/Cdec")
    N(nm(),"nmos_slvt",fol,"VDD",g,out, c="follower slvt %d fins: Vgs under 0.3 V at full load, gm ~ 25 mS" % fol)
    C("CD"+tag,"\\{%dp*cscale\\}" % cdec,out,"VSS", c="decoupling %d pF: the converter's packets ripple under 1 mV at cscale 0.85" % cdec)
    extra(nm)
buffer("R","VREF","GR",300,800, lambda nm: N(nm(),"nmos_lvt",20,"VREF","NB","VSS", c="bleed 50 uA: keeps the follower biased with the converter idle"))
buffer("M","VMID","GM",60,320, lambda nm: N(nm(),"nmos_lvt",120,"VMID","NB","VSS", c="class-A sink 300 uA: VMID sinks up to 0.2 mA"))

# ==== the writer

# wire load on every net the leaf drives
inputs = {"EN","FAST","VDD","VSS"}
nets = []
for k,n,a,p,c in devs:
    for v in p.values():
        if v not in nets: nets.append(v)
for i,net in enumerate([x for x in nets if x not in inputs]):
    C("CW%d"%i, "\\{cwire\\}", net, "VSS", "")

out = ['v {xschem version=3.4.6 file_version=1.2}','G {}','K {}','V {}','S {}','E {}']
out.append("T {%s} 0 -900 0 0 0.2 0.2 {}" % header("bias", HEADER))
for i,(pn,d) in enumerate(PORTS):
    sym = {"in":"ipin.sym","out":"opin.sym","inout":"iopin.sym"}[d]
    out.append("C {%s} 0 %d 0 0 {name=p%d lab=%s}" % (sym, -300+30*i, i+1, pn))
li = [0]
def lab(x,y,net):
    li[0]+=1; out.append("C {lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}" % (x,y,li[0],net))
col=0; row=0
for k,n,a,p,c in devs:
    x = 300 + col*420; y = 0 + row*140
    if k in "np":
        out.append("C {%s} %d %d 0 0 {name=%s model=%s nfin=%s}" % ("nfet.sym" if k=="n" else "pfet.sym", x,y,n,a["model"],a["nfin"]))
        if k=="n": pos = dict(d=(20,-30), g=(-20,0), s=(20,30), b=(20,0))
        else: pos = dict(s=(20,-30), g=(-20,0), d=(20,30), b=(20,0))
        for pin,(dx,dy) in pos.items(): lab(x+dx,y+dy,p[pin])
    else:
        out.append("C {%s} %d %d 0 0 {name=%s value=%s}" % ("res.sym" if k=="r" else "capa.sym", x,y,n,a["value"]))
        lab(x,y-30,p["p"]); lab(x,y+30,p["m"])
    if c: out.append("T {%s} %d %d 0 0 0.15 0.15 {}" % (c, x+50, y-25))
    row += 1
    if row == 12: row=0; col+=1
open(XSCHEM / "bias.sch","w").write("\n".join(out)+"\n")

# symbol, the form of buf.sym: a box, one B line a pin in port order
ins = [p for p in PORTS if p[1]!="out"]; outs=[p for p in PORTS if p[1]=="out"]
h = 20*max(len(ins),len(outs))+20
s = ['v {xschem version=3.4.6 file_version=1.2}',sym_comment('bias'),'G {}','K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}','V {}','S {}','E {}']
s += ["L 4 -60 -20 60 -20 {}","L 4 60 -20 60 %d {}"%h,"L 4 60 %d -60 %d {}"%(h,h),"L 4 -60 %d -60 -20 {}"%h]
lines=[]; texts=[]
for pn,d in PORTS:
    if d=="out":
        y = 20*outs.index((pn,d)); lines.append("L 4 60 %d 80 %d {}"%(y,y))
        s.append("B 5 77.5 %.1f 82.5 %.1f {name=%s dir=out}"%(y-2.5,y+2.5,pn)); texts.append("T {%s} 55 %d 0 1 0.15 0.15 {}"%(pn,y-5))
    else:
        y = 20*ins.index((pn,d)); lines.append("L 4 -80 %d -60 %d {}"%(y,y))
        s.append("B 5 -82.5 %.1f -77.5 %.1f {name=%s dir=%s}"%(y-2.5,y+2.5,pn,d)); texts.append("T {%s} -55 %d 0 0 0.15 0.15 {}"%(pn,y-5))
s += lines + texts
s += ["T {@symname} 0 -35 0 0 0.2 0.2 {hcenter=true}", "T {@name} 0 %d 0 0 0.2 0.2 {hcenter=true}"%(h+5)]
open(XSCHEM / "bias.sym","w").write("\n".join(s)+"\n")
