v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div2: TSPC divide-by-2 with D fed back to its own input, so D toggles on every rising CK edge
Q = NOT D and QB = NOT Q, so QB lags Q by one inverter
RST high sets D high (Q low) with CK held or running, and drives every dynamic node; D's pull-down is cut in reset
toggles at 1.2 x the ring's highest frequency (17 GHz) and at the ring's slow start
all devices lvt: stages 2 and 3 are the speed path} -300 -420 0 0 0.25 0.25 {}
C {ipin.sym} -300 100 0 0 {name=p1 lab=CK}
C {ipin.sym} -300 130 0 0 {name=p2 lab=RST}
C {opin.sym} -300 160 0 0 {name=p3 lab=Q}
C {opin.sym} -300 190 0 0 {name=p4 lab=QB}
C {iopin.sym} -300 220 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 250 0 0 {name=p6 lab=VSS}
C {pfet.sym} 0 200 0 0 {name=N1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=l2 lab=A1}
C {lab_pin.sym} -20 200 0 0 {name=l3 lab=D}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=VDD}
T {stage 1 data PMOS, 2 fins: pulls X up within CK's low half at 17 GHz} 40 240 0 0 0.15 0.15 {}
C {pfet.sym} 420 200 0 0 {name=N2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 440 170 0 0 {name=l5 lab=A1}
C {lab_pin.sym} 440 230 0 0 {name=l6 lab=X}
C {lab_pin.sym} 400 200 0 0 {name=l7 lab=CK}
C {lab_pin.sym} 440 200 0 0 {name=l8 lab=VDD}
T {stage 1 clock PMOS, 2 fins, next to X: stage 1 is open while CK is low} 460 240 0 0 0.15 0.15 {}
C {nfet.sym} 840 200 0 0 {name=N3 model=nmos_lvt nfin=2}
C {lab_pin.sym} 860 170 0 0 {name=l9 lab=X}
C {lab_pin.sym} 860 230 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l11 lab=D}
C {lab_pin.sym} 860 200 0 0 {name=l12 lab=VSS}
T {stage 1 data NMOS, 2 fins: X falls fast after D rises} 880 240 0 0 0.15 0.15 {}
C {pfet.sym} 1260 200 0 0 {name=N4 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1280 170 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1280 230 0 0 {name=l14 lab=Y}
C {lab_pin.sym} 1240 200 0 0 {name=l15 lab=CK}
C {lab_pin.sym} 1280 200 0 0 {name=l16 lab=VDD}
T {stage 2 precharge, 2 fins: Y back high within CK's low half} 1300 240 0 0 0.15 0.15 {}
C {nfet.sym} 1680 200 0 0 {name=N5 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1700 170 0 0 {name=l17 lab=Y}
C {lab_pin.sym} 1700 230 0 0 {name=l18 lab=B2}
C {lab_pin.sym} 1660 200 0 0 {name=l19 lab=X}
C {lab_pin.sym} 1700 200 0 0 {name=l20 lab=VSS}
T {stage 2 evaluate, data, 2 fins: the speed path, next to Y} 1720 240 0 0 0.15 0.15 {}
C {nfet.sym} 2100 200 0 0 {name=N6 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2120 170 0 0 {name=l21 lab=B2}
C {lab_pin.sym} 2120 230 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 2080 200 0 0 {name=l23 lab=CK}
C {lab_pin.sym} 2120 200 0 0 {name=l24 lab=VSS}
T {stage 2 evaluate, clock foot, 2 fins} 2140 240 0 0 0.15 0.15 {}
C {pfet.sym} 0 400 0 0 {name=N7 model=pmos_lvt nfin=3}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=l26 lab=D}
C {lab_pin.sym} -20 400 0 0 {name=l27 lab=Y}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=VDD}
T {stage 3 pull-up, 3 fins: D drives stage 1 and the Q inverter (7 fins)} 40 440 0 0 0.15 0.15 {}
C {nfet.sym} 420 400 0 0 {name=N8 model=nmos_lvt nfin=3}
C {lab_pin.sym} 440 370 0 0 {name=l29 lab=D}
C {lab_pin.sym} 440 430 0 0 {name=l30 lab=B3}
C {lab_pin.sym} 400 400 0 0 {name=l31 lab=CK}
C {lab_pin.sym} 440 400 0 0 {name=l32 lab=VSS}
T {stage 3 clock NMOS, 3 fins, next to D: D holds while CK is low} 460 440 0 0 0.15 0.15 {}
C {nfet.sym} 840 400 0 0 {name=N9 model=nmos_lvt nfin=3}
C {lab_pin.sym} 860 370 0 0 {name=l33 lab=B3}
C {lab_pin.sym} 860 430 0 0 {name=l34 lab=B4}
C {lab_pin.sym} 820 400 0 0 {name=l35 lab=Y}
C {lab_pin.sym} 860 400 0 0 {name=l36 lab=VSS}
T {stage 3 data NMOS, 3 fins, as the clock NMOS; its source on the stack foot N19} 880 440 0 0 0.15 0.15 {}
C {pfet.sym} 1260 400 0 0 {name=N10 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1280 370 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1280 430 0 0 {name=l38 lab=Q}
C {lab_pin.sym} 1240 400 0 0 {name=l39 lab=D}
C {lab_pin.sym} 1280 400 0 0 {name=l40 lab=VDD}
T {Q inverter PMOS, 4 fins: 40 fins of switch gate, the next clock and QB's inverter (55 fins, fan-out 8)} 1300 440 0 0 0.15 0.15 {}
C {nfet.sym} 1680 400 0 0 {name=N11 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1700 370 0 0 {name=l41 lab=Q}
C {lab_pin.sym} 1700 430 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 1660 400 0 0 {name=l43 lab=D}
C {lab_pin.sym} 1700 400 0 0 {name=l44 lab=VSS}
T {Q inverter NMOS, 3 fins: NMOS about 1.3 x stronger a fin than PMOS} 1720 440 0 0 0.15 0.15 {}
C {pfet.sym} 2100 400 0 0 {name=N12 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2120 370 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 2120 430 0 0 {name=l46 lab=QB}
C {lab_pin.sym} 2080 400 0 0 {name=l47 lab=Q}
C {lab_pin.sym} 2120 400 0 0 {name=l48 lab=VDD}
T {QB inverter PMOS, 4 fins: 40 fins of switch gate} 2140 440 0 0 0.15 0.15 {}
C {nfet.sym} 0 600 0 0 {name=N13 model=nmos_lvt nfin=3}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=QB}
C {lab_pin.sym} 20 630 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l51 lab=Q}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VSS}
T {QB inverter NMOS, 3 fins} 40 640 0 0 0.15 0.15 {}
C {capa.sym} 420 600 0 0 {name=C1 value=\{cwire\}}
C {lab_pin.sym} 420 570 0 0 {name=l53 lab=X}
C {lab_pin.sym} 420 630 0 0 {name=l54 lab=VSS}
T {wire load} 440 640 0 0 0.15 0.15 {}
C {capa.sym} 840 600 0 0 {name=C2 value=\{cwire\}}
C {lab_pin.sym} 840 570 0 0 {name=l55 lab=Y}
C {lab_pin.sym} 840 630 0 0 {name=l56 lab=VSS}
T {wire load} 860 640 0 0 0.15 0.15 {}
C {capa.sym} 1260 600 0 0 {name=C3 value=\{cwire\}}
C {lab_pin.sym} 1260 570 0 0 {name=l57 lab=D}
C {lab_pin.sym} 1260 630 0 0 {name=l58 lab=VSS}
T {wire load} 1280 640 0 0 0.15 0.15 {}
C {capa.sym} 1680 600 0 0 {name=C4 value=\{cwire\}}
C {lab_pin.sym} 1680 570 0 0 {name=l59 lab=Q}
C {lab_pin.sym} 1680 630 0 0 {name=l60 lab=VSS}
T {wire load} 1700 640 0 0 0.15 0.15 {}
C {capa.sym} 2100 600 0 0 {name=C5 value=\{cwire\}}
C {lab_pin.sym} 2100 570 0 0 {name=l61 lab=QB}
C {lab_pin.sym} 2100 630 0 0 {name=l62 lab=VSS}
T {wire load} 2120 640 0 0 0.15 0.15 {}
T {reset} 0 720 0 0 0.2 0.2 {}
C {nfet.sym} 0 800 0 0 {name=N14 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 770 0 0 {name=l63 lab=Y}
C {lab_pin.sym} 20 830 0 0 {name=l64 lab=B2}
C {lab_pin.sym} -20 800 0 0 {name=l65 lab=RST}
C {lab_pin.sym} 20 800 0 0 {name=l66 lab=VSS}
T {Y reset, 1 fin: pulls Y low through the clock foot while CK is high, so it never fights the precharge} 40 840 0 0 0.15 0.15 {}
C {pfet.sym} 420 800 0 0 {name=N15 model=pmos_lvt nfin=3}
C {lab_pin.sym} 440 770 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 440 830 0 0 {name=l68 lab=D}
C {lab_pin.sym} 400 800 0 0 {name=l69 lab=RSTB}
C {lab_pin.sym} 440 800 0 0 {name=l70 lab=VDD}
T {D set, 3 fins: with N19 off in reset nothing pulls D down} 460 840 0 0 0.15 0.15 {}
C {pfet.sym} 840 800 0 0 {name=N16 model=pmos_lvt nfin=1}
C {lab_pin.sym} 860 770 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 860 830 0 0 {name=l72 lab=RSTB}
C {lab_pin.sym} 820 800 0 0 {name=l73 lab=RST}
C {lab_pin.sym} 860 800 0 0 {name=l74 lab=VDD}
T {reset inverter PMOS, 1 fin} 880 840 0 0 0.15 0.15 {}
C {nfet.sym} 1260 800 0 0 {name=N17 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1280 770 0 0 {name=l75 lab=RSTB}
C {lab_pin.sym} 1280 830 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 1240 800 0 0 {name=l77 lab=RST}
C {lab_pin.sym} 1280 800 0 0 {name=l78 lab=VSS}
T {reset inverter NMOS, 1 fin} 1300 840 0 0 0.15 0.15 {}
C {nfet.sym} 1680 800 0 0 {name=N18 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1700 770 0 0 {name=l79 lab=A1}
C {lab_pin.sym} 1700 830 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 1660 800 0 0 {name=l81 lab=RST}
C {lab_pin.sym} 1700 800 0 0 {name=l82 lab=VSS}
T {A1 reset, 1 fin: the stack node sits between two off devices while CK is high} 1720 840 0 0 0.15 0.15 {}
C {nfet.sym} 2100 800 0 0 {name=N19 model=nmos_lvt nfin=6}
C {lab_pin.sym} 2120 770 0 0 {name=l83 lab=B4}
C {lab_pin.sym} 2120 830 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 2080 800 0 0 {name=l85 lab=RSTB}
C {lab_pin.sym} 2120 800 0 0 {name=l86 lab=VSS}
T {stage 3 foot on RSTB, 6 fins: off in reset, so N8/N9 no longer pull D against N15 at each CK edge (D dipped to 0.49-0.56 V, a crowbar through N1 and N18)
6 fins, twice N8/N9: on whenever the divider runs, so its width loads only the static RSTB; D2's delay +1.3 ps at tt (+2.5 at 3 fins)} 2140 840 0 0 0.15 0.15 {}
C {capa.sym} 0 1000 0 0 {name=C6 value=\{cwire\}}
C {lab_pin.sym} 0 970 0 0 {name=l901 lab=A1}
C {lab_pin.sym} 0 1030 0 0 {name=l902 lab=VSS}
C {capa.sym} 420 1000 0 0 {name=C7 value=\{cwire\}}
C {lab_pin.sym} 420 970 0 0 {name=l903 lab=B2}
C {lab_pin.sym} 420 1030 0 0 {name=l904 lab=VSS}
C {capa.sym} 840 1000 0 0 {name=C8 value=\{cwire\}}
C {lab_pin.sym} 840 970 0 0 {name=l905 lab=B3}
C {lab_pin.sym} 840 1030 0 0 {name=l906 lab=VSS}
C {capa.sym} 1260 1000 0 0 {name=C9 value=\{cwire\}}
C {lab_pin.sym} 1260 970 0 0 {name=l907 lab=RSTB}
C {lab_pin.sym} 1260 1030 0 0 {name=l908 lab=VSS}
C {capa.sym} 1680 1000 0 0 {name=C10 value=\{cwire\}}
C {lab_pin.sym} 1680 970 0 0 {name=l909 lab=B4}
C {lab_pin.sym} 1680 1030 0 0 {name=l910 lab=VSS}
T {wire load on the stack nodes and RSTB: at -40 C a bare stack node floats between edges and the step fails at the next one (B4 floats in reset)} 0 1060 0 0 0.15 0.15 {}
