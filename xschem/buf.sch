v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buf: inverter buffer, IN to OUT non-inverting (four inverters), drives 20 fF at 7.5 GHz.
Ports: IN OUT VDD VSS.
Polarity (architecture, Polarity): OUT follows the ring output OSC; no control input.
Budget (architecture, Loop budgets): buffer 0.3 mW at 7.5 GHz, tt; edges well under a quarter period (33 ps).} 0 -560 0 0 0.25 0.25 {}
C {ipin.sym} -200 -270 0 0 {name=p1 lab=IN}
C {opin.sym} -200 -240 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 -210 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -180 0 0 {name=p4 lab=VSS}
C {pfet.sym} 200 -200 0 0 {name=N1 model=pmos_rvt nfin=2}
C {lab_pin.sym} 220 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 220 -170 0 0 {name=l2 lab=M1}
C {lab_pin.sym} 180 -200 0 0 {name=l3 lab=IN}
C {lab_pin.sym} 220 -200 0 0 {name=l4 lab=VDD}
T {first stage 2 fins: small load on the ring output} 260 -210 0 0 0.2 0.2 {}
C {nfet.sym} 200 -60 0 0 {name=N2 model=nmos_rvt nfin=2}
C {lab_pin.sym} 220 -90 0 0 {name=l5 lab=M1}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 180 -60 0 0 {name=l7 lab=IN}
C {lab_pin.sym} 220 -60 0 0 {name=l8 lab=VSS}
C {capa.sym} 200 80 0 0 {name=C1 value=\{cwire\}}
C {lab_pin.sym} 200 50 0 0 {name=l9 lab=M1}
C {lab_pin.sym} 200 110 0 0 {name=l10 lab=VSS}
C {pfet.sym} 200 220 0 0 {name=N3 model=pmos_rvt nfin=5}
C {lab_pin.sym} 220 190 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 220 250 0 0 {name=l12 lab=M2}
C {lab_pin.sym} 180 220 0 0 {name=l13 lab=M1}
C {lab_pin.sym} 220 220 0 0 {name=l14 lab=VDD}
T {fan-out about 2.5: 5 fins} 260 210 0 0 0.2 0.2 {}
C {nfet.sym} 200 360 0 0 {name=N4 model=nmos_rvt nfin=5}
C {lab_pin.sym} 220 330 0 0 {name=l15 lab=M2}
C {lab_pin.sym} 220 390 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 180 360 0 0 {name=l17 lab=M1}
C {lab_pin.sym} 220 360 0 0 {name=l18 lab=VSS}
C {capa.sym} 200 500 0 0 {name=C2 value=\{cwire\}}
C {lab_pin.sym} 200 470 0 0 {name=l19 lab=M2}
C {lab_pin.sym} 200 530 0 0 {name=l20 lab=VSS}
C {pfet.sym} 200 640 0 0 {name=N5 model=pmos_rvt nfin=12}
C {lab_pin.sym} 220 610 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 220 670 0 0 {name=l22 lab=M3}
C {lab_pin.sym} 180 640 0 0 {name=l23 lab=M2}
C {lab_pin.sym} 220 640 0 0 {name=l24 lab=VDD}
T {fan-out about 2.5: 12 fins} 260 630 0 0 0.2 0.2 {}
C {nfet.sym} 200 780 0 0 {name=N6 model=nmos_rvt nfin=12}
C {lab_pin.sym} 220 750 0 0 {name=l25 lab=M3}
C {lab_pin.sym} 220 810 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 180 780 0 0 {name=l27 lab=M2}
C {lab_pin.sym} 220 780 0 0 {name=l28 lab=VSS}
C {capa.sym} 200 920 0 0 {name=C3 value=\{cwire\}}
C {lab_pin.sym} 200 890 0 0 {name=l29 lab=M3}
C {lab_pin.sym} 200 950 0 0 {name=l30 lab=VSS}
C {pfet.sym} 200 1060 0 0 {name=N7 model=pmos_rvt nfin=32}
C {lab_pin.sym} 220 1030 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 220 1090 0 0 {name=l32 lab=OUT}
C {lab_pin.sym} 180 1060 0 0 {name=l33 lab=M3}
C {lab_pin.sym} 220 1060 0 0 {name=l34 lab=VDD}
T {last stage 32 fins: 20 fF edges near 20 ps in the slow corner} 260 1050 0 0 0.2 0.2 {}
C {nfet.sym} 200 1200 0 0 {name=N8 model=nmos_rvt nfin=32}
C {lab_pin.sym} 220 1170 0 0 {name=l35 lab=OUT}
C {lab_pin.sym} 220 1230 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 180 1200 0 0 {name=l37 lab=M3}
C {lab_pin.sym} 220 1200 0 0 {name=l38 lab=VSS}
C {capa.sym} 200 1340 0 0 {name=C4 value=\{cwire\}}
C {lab_pin.sym} 200 1310 0 0 {name=l39 lab=OUT}
C {lab_pin.sym} 200 1370 0 0 {name=l40 lab=VSS}
