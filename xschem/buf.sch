v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buf: inverter buffer, IN to OUT non-inverting, drives 20 fF at 7.5 GHz.
Polarity: OUT follows OSC; no control input.} 0 -300 0 0 0.3 0.3 {}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=IN}
C {opin.sym} 0 -170 0 0 {name=p2 lab=OUT}
C {iopin.sym} 0 -140 0 0 {name=p3 lab=VDD}
C {iopin.sym} 0 -110 0 0 {name=p4 lab=VSS}
C {pfet.sym} 200 -100 0 0 {name=N1 model=pmos_rvt nfin=2}
C {lab_pin.sym} 180 -100 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 220 -130 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 220 -100 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 220 -70 0 0 {name=l4 lab=MID}
C {nfet.sym} 200 0 0 0 {name=N2 model=nmos_rvt nfin=2}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=MID}
C {lab_pin.sym} 220 0 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 30 0 0 {name=l8 lab=VSS}
T {first stage 2 fins each: the ring sees about two gate loads} 260 -60 0 0 0.2 0.2 {}
C {capa.sym} 300 -30 0 0 {name=C1 value=\{cwire\}}
C {lab_pin.sym} 300 -60 0 0 {name=l9 lab=MID}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=VSS}
