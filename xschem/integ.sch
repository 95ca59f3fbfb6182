v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {integ: OTA-C integrator of the oscillator block (architecture, Blocks and ports; The oscillator block).
Ports: SUM VTUNE FRST T15 .. T1 VMID VDD VSS.
How it works: a two-stage OTA (NMOS pair with a stacked PMOS mirror; stacked PMOS common source with a stacked NMOS
current sink; Miller capacitor with a series resistor) holds SUM, its inverting input, at VMID; Cint runs from VTUNE to
SUM, so VTUNE = VMID - integral(i into SUM)/Cint. The converter delivers each slice's net charge into SUM in one event.
Polarity (architecture, Polarity): the converter's charge into SUM lowers VTUNE (the ring slows); a net charge out of
SUM (the transconductor's, collected on the slice) raises it. FRST high pulls VTUNE to VSS (the slow end) and holds SUM
at VMID, so on release VTUNE starts at the slow end and Cint is charged to VMID.
Cint: a 0.8 copy of the converter's Cf array on the same thermometer code: 509.1 fF base plus 15 increments,
Cint(c) = 509.1 fF * 2^(c/15) (0.736 pF at code 8), each increment switched to SUM by an NMOS on Ti; switched off, its
SUM-side plate is held at DC by a 10 Mohm bleed to VTUNE (across the increment: no DC path into SUM; with leakage alone
the operating point failed at ss_cold). With Cint = 0.8 Cf the FLL's
bandwidth Kring*Cf*Vpk/(2*Cint) = Kring*0.125 V/(2 pi): 80 to 318 MHz for Kring 4 to 16 GHz/V at 0.7 V, whatever the code.
Bias: 21 kohm x rscale from VDD into a 2-fin diode (about 18 uA); no bias port on this leaf.
Budget (architecture, Blocks and ports and Loop budgets): OTA 0.4 mW; beta*GBW towards the packet rate f/2 with SUM
loaded by the delivering Cf (the integ bench prints it); about 40 transistors (here 29).} 0 -620 0 0 0 0.3 0.3 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=SUM}
C {opin.sym} -600 30 0 0 {name=p2 lab=VTUNE}
C {ipin.sym} -600 60 0 0 {name=p3 lab=FRST}
C {ipin.sym} -600 90 0 0 {name=p4 lab=T15}
C {ipin.sym} -600 120 0 0 {name=p5 lab=T14}
C {ipin.sym} -600 150 0 0 {name=p6 lab=T13}
C {ipin.sym} -600 180 0 0 {name=p7 lab=T12}
C {ipin.sym} -600 210 0 0 {name=p8 lab=T11}
C {ipin.sym} -600 240 0 0 {name=p9 lab=T10}
C {ipin.sym} -600 270 0 0 {name=p10 lab=T9}
C {ipin.sym} -600 300 0 0 {name=p11 lab=T8}
C {ipin.sym} -600 330 0 0 {name=p12 lab=T7}
C {ipin.sym} -600 360 0 0 {name=p13 lab=T6}
C {ipin.sym} -600 390 0 0 {name=p14 lab=T5}
C {ipin.sym} -600 420 0 0 {name=p15 lab=T4}
C {ipin.sym} -600 450 0 0 {name=p16 lab=T3}
C {ipin.sym} -600 480 0 0 {name=p17 lab=T2}
C {ipin.sym} -600 510 0 0 {name=p18 lab=T1}
C {ipin.sym} -600 540 0 0 {name=p19 lab=VMID}
C {iopin.sym} -600 570 0 0 {name=p20 lab=VDD}
C {iopin.sym} -600 600 0 0 {name=p21 lab=VSS}
C {res.sym} 100 0 0 0 {name=R1 value=\{21k*rscale\}}
C {lab_pin.sym} 100 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 100 30 0 0 {name=l2 lab=NB}
T {bias: (0.7 - 0.33 V)/21 kohm = 18 uA into the diode} 130 10 0 0 0 0.12 0.12 {}
C {nfet.sym} 280 0 0 0 {name=N1 model=nmos_slvt nfin=2}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=NB}
C {lab_pin.sym} 260 0 0 0 {name=l4 lab=NB}
C {lab_pin.sym} 300 30 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=VSS}
T {bias diode, 2 fins: the reference for the tail (x12) and the output sink (x30 stacked)} 240 40 0 0 0 0.12 0.12 {}
C {nfet.sym} 480 0 0 0 {name=N2 model=nmos_slvt nfin=24}
C {lab_pin.sym} 500 -30 0 0 {name=l7 lab=TL}
C {lab_pin.sym} 460 0 0 0 {name=l8 lab=NB}
C {lab_pin.sym} 500 30 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=VSS}
T {tail, 24 fins: about 12 x the bias, 0.2 mA; runs with 0.13 V across it under a pair at 0.35 V} 440 40 0 0 0 0.12 0.12 {}
C {nfet.sym} 680 0 0 0 {name=N3 model=nmos_slvt nfin=48}
C {lab_pin.sym} 700 -30 0 0 {name=l11 lab=X}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=VMID}
C {lab_pin.sym} 700 30 0 0 {name=l13 lab=TL}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=VSS}
T {pair, non-inverting side at VMID: 48 fins, moderate inversion at 0.1 mA for gm (GBW = gm1/Cc)} 640 40 0 0 0 0.12 0.12 {}
C {nfet.sym} 880 0 0 0 {name=N4 model=nmos_slvt nfin=48}
C {lab_pin.sym} 900 -30 0 0 {name=l15 lab=Y}
C {lab_pin.sym} 860 0 0 0 {name=l16 lab=SUM}
C {lab_pin.sym} 900 30 0 0 {name=l17 lab=TL}
C {lab_pin.sym} 900 0 0 0 {name=l18 lab=VSS}
T {pair, inverting side on SUM: 48 fins, matched to N3} 840 60 0 0 0 0.12 0.12 {}
C {pfet.sym} 1080 -100 0 0 {name=N5 model=pmos_slvt nfin=16}
C {lab_pin.sym} 1100 -130 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1060 -100 0 0 {name=l20 lab=Y}
C {lab_pin.sym} 1100 -70 0 0 {name=l21 lab=YM}
C {lab_pin.sym} 1100 -100 0 0 {name=l22 lab=VDD}
T {mirror diode, upper: 16 fins, two stacked for output resistance (ASAP7 has one gate length)} 1040 -60 0 0 0 0.12 0.12 {}
C {pfet.sym} 1080 0 0 0 {name=N6 model=pmos_slvt nfin=16}
C {lab_pin.sym} 1100 -30 0 0 {name=l23 lab=YM}
C {lab_pin.sym} 1060 0 0 0 {name=l24 lab=Y}
C {lab_pin.sym} 1100 30 0 0 {name=l25 lab=Y}
C {lab_pin.sym} 1100 0 0 0 {name=l26 lab=VDD}
T {mirror diode, lower: 16 fins} 1040 40 0 0 0 0.12 0.12 {}
C {pfet.sym} 1280 -100 0 0 {name=N7 model=pmos_slvt nfin=16}
C {lab_pin.sym} 1300 -130 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1260 -100 0 0 {name=l28 lab=Y}
C {lab_pin.sym} 1300 -70 0 0 {name=l29 lab=XM}
C {lab_pin.sym} 1300 -100 0 0 {name=l30 lab=VDD}
T {mirror output, upper: 16 fins, matched to N5} 1240 -60 0 0 0 0.12 0.12 {}
C {pfet.sym} 1280 0 0 0 {name=N8 model=pmos_slvt nfin=16}
C {lab_pin.sym} 1300 -30 0 0 {name=l31 lab=XM}
C {lab_pin.sym} 1260 0 0 0 {name=l32 lab=Y}
C {lab_pin.sym} 1300 30 0 0 {name=l33 lab=X}
C {lab_pin.sym} 1300 0 0 0 {name=l34 lab=VDD}
T {mirror output, lower: 16 fins, matched to N6} 1240 40 0 0 0 0.12 0.12 {}
C {pfet.sym} 1480 -100 0 0 {name=N9 model=pmos_slvt nfin=80}
C {lab_pin.sym} 1500 -130 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1460 -100 0 0 {name=l36 lab=X}
C {lab_pin.sym} 1500 -70 0 0 {name=l37 lab=VM}
C {lab_pin.sym} 1500 -100 0 0 {name=l38 lab=VDD}
T {second stage, upper: 80 fins stacked, 5 x the mirror's width for 0.26 mA, so X rests near Y (small systematic offset)} 1440 -60 0 0 0 0.12 0.12 {}
C {pfet.sym} 1480 0 0 0 {name=N10 model=pmos_slvt nfin=80}
C {lab_pin.sym} 1500 -30 0 0 {name=l39 lab=VM}
C {lab_pin.sym} 1460 0 0 0 {name=l40 lab=X}
C {lab_pin.sym} 1500 30 0 0 {name=l41 lab=VTUNE}
C {lab_pin.sym} 1500 0 0 0 {name=l42 lab=VDD}
T {second stage, lower: 80 fins} 1440 40 0 0 0 0.12 0.12 {}
C {nfet.sym} 1680 0 0 0 {name=N11 model=nmos_slvt nfin=60}
C {lab_pin.sym} 1700 -30 0 0 {name=l43 lab=VTUNE}
C {lab_pin.sym} 1660 0 0 0 {name=l44 lab=NB}
C {lab_pin.sym} 1700 30 0 0 {name=l45 lab=VL}
C {lab_pin.sym} 1700 0 0 0 {name=l46 lab=VSS}
T {output sink, upper: 60 fins stacked (30 x the diode's width in series pairs), output resistance for the second stage's gain} 1640 40 0 0 0 0.12 0.12 {}
C {nfet.sym} 1680 100 0 0 {name=N12 model=nmos_slvt nfin=60}
C {lab_pin.sym} 1700 70 0 0 {name=l47 lab=VL}
C {lab_pin.sym} 1660 100 0 0 {name=l48 lab=NB}
C {lab_pin.sym} 1700 130 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 1700 100 0 0 {name=l50 lab=VSS}
T {output sink, lower: 60 fins} 1640 140 0 0 0 0.12 0.12 {}
C {capa.sym} 1900 0 0 0 {name=C1 value=\{100f*cscale\}}
C {lab_pin.sym} 1900 -30 0 0 {name=l51 lab=VTUNE}
C {lab_pin.sym} 1900 30 0 0 {name=l52 lab=CZ}
T {Miller capacitor 100 fF: loop crossover about 1.9 GHz with SUM loaded by Cf at mid code} 1930 0 0 0 0 0.12 0.12 {}
C {res.sym} 2100 0 0 0 {name=R2 value=\{5k*rscale\}}
C {lab_pin.sym} 2100 -30 0 0 {name=l53 lab=CZ}
C {lab_pin.sym} 2100 30 0 0 {name=l54 lab=X}
T {series resistor 5 kohm: moves the Miller zero into the left half-plane near the output pole set by Cint and Cf (phase margin about 50 deg)} 2130 40 0 0 0 0.12 0.12 {}
C {nfet.sym} 2300 0 0 0 {name=N13 model=nmos_slvt nfin=32}
C {lab_pin.sym} 2320 -30 0 0 {name=l55 lab=VTUNE}
C {lab_pin.sym} 2280 0 0 0 {name=l56 lab=FRST}
C {lab_pin.sym} 2320 30 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 2320 0 0 0 {name=l58 lab=VSS}
T {reset to the slow end: 32 fins, 160 ohm, holds VTUNE within about 50 mV of VSS against the output stage} 2260 40 0 0 0 0.12 0.12 {}
C {nfet.sym} 2500 0 0 0 {name=N14 model=nmos_slvt nfin=16}
C {lab_pin.sym} 2520 -30 0 0 {name=l59 lab=SUM}
C {lab_pin.sym} 2480 0 0 0 {name=l60 lab=FRST}
C {lab_pin.sym} 2520 30 0 0 {name=l61 lab=VMID}
C {lab_pin.sym} 2520 0 0 0 {name=l62 lab=VSS}
T {reset of SUM to VMID: 16 fins, 570 ohm at VGS 0.35 V} 2460 60 0 0 0 0.12 0.12 {}
C {capa.sym} 2700 0 0 0 {name=C2 value=\{cwire\}}
C {lab_pin.sym} 2700 -30 0 0 {name=l63 lab=NB}
C {lab_pin.sym} 2700 30 0 0 {name=l64 lab=VSS}
C {capa.sym} 2800 0 0 0 {name=C3 value=\{cwire\}}
C {lab_pin.sym} 2800 -30 0 0 {name=l65 lab=TL}
C {lab_pin.sym} 2800 30 0 0 {name=l66 lab=VSS}
C {capa.sym} 2900 0 0 0 {name=C4 value=\{cwire\}}
C {lab_pin.sym} 2900 -30 0 0 {name=l67 lab=X}
C {lab_pin.sym} 2900 30 0 0 {name=l68 lab=VSS}
C {capa.sym} 3000 0 0 0 {name=C5 value=\{cwire\}}
C {lab_pin.sym} 3000 -30 0 0 {name=l69 lab=Y}
C {lab_pin.sym} 3000 30 0 0 {name=l70 lab=VSS}
C {capa.sym} 3100 0 0 0 {name=C6 value=\{cwire\}}
C {lab_pin.sym} 3100 -30 0 0 {name=l71 lab=YM}
C {lab_pin.sym} 3100 30 0 0 {name=l72 lab=VSS}
C {capa.sym} 3200 0 0 0 {name=C7 value=\{cwire\}}
C {lab_pin.sym} 3200 -30 0 0 {name=l73 lab=XM}
C {lab_pin.sym} 3200 30 0 0 {name=l74 lab=VSS}
C {capa.sym} 3300 0 0 0 {name=C8 value=\{cwire\}}
C {lab_pin.sym} 3300 -30 0 0 {name=l75 lab=VM}
C {lab_pin.sym} 3300 30 0 0 {name=l76 lab=VSS}
C {capa.sym} 3400 0 0 0 {name=C9 value=\{cwire\}}
C {lab_pin.sym} 3400 -30 0 0 {name=l77 lab=VL}
C {lab_pin.sym} 3400 30 0 0 {name=l78 lab=VSS}
C {capa.sym} 3500 0 0 0 {name=C10 value=\{cwire\}}
C {lab_pin.sym} 3500 -30 0 0 {name=l79 lab=CZ}
C {lab_pin.sym} 3500 30 0 0 {name=l80 lab=VSS}
C {capa.sym} 3600 0 0 0 {name=C11 value=\{cwire\}}
C {lab_pin.sym} 3600 -30 0 0 {name=l81 lab=VTUNE}
C {lab_pin.sym} 3600 30 0 0 {name=l82 lab=VSS}
C {capa.sym} 3700 0 0 0 {name=C12 value=\{cwire\}}
C {lab_pin.sym} 3700 -30 0 0 {name=l83 lab=SUM}
C {lab_pin.sym} 3700 30 0 0 {name=l84 lab=VSS}
T {wire load on every driven local net} 2700 50 0 0 0 0.12 0.12 {}
C {capa.sym} 100 300 0 0 {name=C13 value=\{509.1f*cscale\}}
C {lab_pin.sym} 100 270 0 0 {name=l85 lab=VTUNE}
C {lab_pin.sym} 100 330 0 0 {name=l86 lab=SUM}
T {Cint base = 0.8 x the converter's Cmin} 130 300 0 0 0 0.12 0.12 {}
T {Increments Ci = 0.8 x the converter's (509.1 fF*(2^(i/15) - 2^((i-1)/15))), each from VTUNE to CIi, switched to SUM by an NMOS on Ti.
The 15 NMOS are all 16 fins for one reason: 570 ohm at VGS 0.35 V, Ron*Ci at most 26 ps (46 fF), small against the loop's 85 ps.} 250 200 0 0 0 0.15 0.15 {}
C {capa.sym} 300 300 0 0 {name=C14 value=\{24.08f*cscale\}}
C {lab_pin.sym} 300 270 0 0 {name=l87 lab=VTUNE}
C {lab_pin.sym} 300 330 0 0 {name=l88 lab=CI1}
C {nfet.sym} 280 450 0 0 {name=N15 model=nmos_slvt nfin=16}
C {lab_pin.sym} 300 420 0 0 {name=l89 lab=CI1}
C {lab_pin.sym} 260 450 0 0 {name=l90 lab=T1}
C {lab_pin.sym} 300 480 0 0 {name=l91 lab=SUM}
C {lab_pin.sym} 300 450 0 0 {name=l92 lab=VSS}
C {capa.sym} 300 600 0 0 {name=C15 value=\{cwire\}}
C {lab_pin.sym} 300 570 0 0 {name=l93 lab=CI1}
C {lab_pin.sym} 300 630 0 0 {name=l94 lab=VSS}
C {capa.sym} 450 300 0 0 {name=C16 value=\{25.22f*cscale\}}
C {lab_pin.sym} 450 270 0 0 {name=l95 lab=VTUNE}
C {lab_pin.sym} 450 330 0 0 {name=l96 lab=CI2}
C {nfet.sym} 430 450 0 0 {name=N16 model=nmos_slvt nfin=16}
C {lab_pin.sym} 450 420 0 0 {name=l97 lab=CI2}
C {lab_pin.sym} 410 450 0 0 {name=l98 lab=T2}
C {lab_pin.sym} 450 480 0 0 {name=l99 lab=SUM}
C {lab_pin.sym} 450 450 0 0 {name=l100 lab=VSS}
C {capa.sym} 450 600 0 0 {name=C17 value=\{cwire\}}
C {lab_pin.sym} 450 570 0 0 {name=l101 lab=CI2}
C {lab_pin.sym} 450 630 0 0 {name=l102 lab=VSS}
C {capa.sym} 600 300 0 0 {name=C18 value=\{26.41f*cscale\}}
C {lab_pin.sym} 600 270 0 0 {name=l103 lab=VTUNE}
C {lab_pin.sym} 600 330 0 0 {name=l104 lab=CI3}
C {nfet.sym} 580 450 0 0 {name=N17 model=nmos_slvt nfin=16}
C {lab_pin.sym} 600 420 0 0 {name=l105 lab=CI3}
C {lab_pin.sym} 560 450 0 0 {name=l106 lab=T3}
C {lab_pin.sym} 600 480 0 0 {name=l107 lab=SUM}
C {lab_pin.sym} 600 450 0 0 {name=l108 lab=VSS}
C {capa.sym} 600 600 0 0 {name=C19 value=\{cwire\}}
C {lab_pin.sym} 600 570 0 0 {name=l109 lab=CI3}
C {lab_pin.sym} 600 630 0 0 {name=l110 lab=VSS}
C {capa.sym} 750 300 0 0 {name=C20 value=\{27.66f*cscale\}}
C {lab_pin.sym} 750 270 0 0 {name=l111 lab=VTUNE}
C {lab_pin.sym} 750 330 0 0 {name=l112 lab=CI4}
C {nfet.sym} 730 450 0 0 {name=N18 model=nmos_slvt nfin=16}
C {lab_pin.sym} 750 420 0 0 {name=l113 lab=CI4}
C {lab_pin.sym} 710 450 0 0 {name=l114 lab=T4}
C {lab_pin.sym} 750 480 0 0 {name=l115 lab=SUM}
C {lab_pin.sym} 750 450 0 0 {name=l116 lab=VSS}
C {capa.sym} 750 600 0 0 {name=C21 value=\{cwire\}}
C {lab_pin.sym} 750 570 0 0 {name=l117 lab=CI4}
C {lab_pin.sym} 750 630 0 0 {name=l118 lab=VSS}
C {capa.sym} 900 300 0 0 {name=C22 value=\{28.97f*cscale\}}
C {lab_pin.sym} 900 270 0 0 {name=l119 lab=VTUNE}
C {lab_pin.sym} 900 330 0 0 {name=l120 lab=CI5}
C {nfet.sym} 880 450 0 0 {name=N19 model=nmos_slvt nfin=16}
C {lab_pin.sym} 900 420 0 0 {name=l121 lab=CI5}
C {lab_pin.sym} 860 450 0 0 {name=l122 lab=T5}
C {lab_pin.sym} 900 480 0 0 {name=l123 lab=SUM}
C {lab_pin.sym} 900 450 0 0 {name=l124 lab=VSS}
C {capa.sym} 900 600 0 0 {name=C23 value=\{cwire\}}
C {lab_pin.sym} 900 570 0 0 {name=l125 lab=CI5}
C {lab_pin.sym} 900 630 0 0 {name=l126 lab=VSS}
C {capa.sym} 1050 300 0 0 {name=C24 value=\{30.34f*cscale\}}
C {lab_pin.sym} 1050 270 0 0 {name=l127 lab=VTUNE}
C {lab_pin.sym} 1050 330 0 0 {name=l128 lab=CI6}
C {nfet.sym} 1030 450 0 0 {name=N20 model=nmos_slvt nfin=16}
C {lab_pin.sym} 1050 420 0 0 {name=l129 lab=CI6}
C {lab_pin.sym} 1010 450 0 0 {name=l130 lab=T6}
C {lab_pin.sym} 1050 480 0 0 {name=l131 lab=SUM}
C {lab_pin.sym} 1050 450 0 0 {name=l132 lab=VSS}
C {capa.sym} 1050 600 0 0 {name=C25 value=\{cwire\}}
C {lab_pin.sym} 1050 570 0 0 {name=l133 lab=CI6}
C {lab_pin.sym} 1050 630 0 0 {name=l134 lab=VSS}
C {capa.sym} 1200 300 0 0 {name=C26 value=\{31.77f*cscale\}}
C {lab_pin.sym} 1200 270 0 0 {name=l135 lab=VTUNE}
C {lab_pin.sym} 1200 330 0 0 {name=l136 lab=CI7}
C {nfet.sym} 1180 450 0 0 {name=N21 model=nmos_slvt nfin=16}
C {lab_pin.sym} 1200 420 0 0 {name=l137 lab=CI7}
C {lab_pin.sym} 1160 450 0 0 {name=l138 lab=T7}
C {lab_pin.sym} 1200 480 0 0 {name=l139 lab=SUM}
C {lab_pin.sym} 1200 450 0 0 {name=l140 lab=VSS}
C {capa.sym} 1200 600 0 0 {name=C27 value=\{cwire\}}
C {lab_pin.sym} 1200 570 0 0 {name=l141 lab=CI7}
C {lab_pin.sym} 1200 630 0 0 {name=l142 lab=VSS}
C {capa.sym} 1350 300 0 0 {name=C28 value=\{33.27f*cscale\}}
C {lab_pin.sym} 1350 270 0 0 {name=l143 lab=VTUNE}
C {lab_pin.sym} 1350 330 0 0 {name=l144 lab=CI8}
C {nfet.sym} 1330 450 0 0 {name=N22 model=nmos_slvt nfin=16}
C {lab_pin.sym} 1350 420 0 0 {name=l145 lab=CI8}
C {lab_pin.sym} 1310 450 0 0 {name=l146 lab=T8}
C {lab_pin.sym} 1350 480 0 0 {name=l147 lab=SUM}
C {lab_pin.sym} 1350 450 0 0 {name=l148 lab=VSS}
C {capa.sym} 1350 600 0 0 {name=C29 value=\{cwire\}}
C {lab_pin.sym} 1350 570 0 0 {name=l149 lab=CI8}
C {lab_pin.sym} 1350 630 0 0 {name=l150 lab=VSS}
C {capa.sym} 1500 300 0 0 {name=C30 value=\{34.85f*cscale\}}
C {lab_pin.sym} 1500 270 0 0 {name=l151 lab=VTUNE}
C {lab_pin.sym} 1500 330 0 0 {name=l152 lab=CI9}
C {nfet.sym} 1480 450 0 0 {name=N23 model=nmos_slvt nfin=16}
C {lab_pin.sym} 1500 420 0 0 {name=l153 lab=CI9}
C {lab_pin.sym} 1460 450 0 0 {name=l154 lab=T9}
C {lab_pin.sym} 1500 480 0 0 {name=l155 lab=SUM}
C {lab_pin.sym} 1500 450 0 0 {name=l156 lab=VSS}
C {capa.sym} 1500 600 0 0 {name=C31 value=\{cwire\}}
C {lab_pin.sym} 1500 570 0 0 {name=l157 lab=CI9}
C {lab_pin.sym} 1500 630 0 0 {name=l158 lab=VSS}
C {capa.sym} 1650 300 0 0 {name=C32 value=\{36.50f*cscale\}}
C {lab_pin.sym} 1650 270 0 0 {name=l159 lab=VTUNE}
C {lab_pin.sym} 1650 330 0 0 {name=l160 lab=CI10}
C {nfet.sym} 1630 450 0 0 {name=N24 model=nmos_slvt nfin=16}
C {lab_pin.sym} 1650 420 0 0 {name=l161 lab=CI10}
C {lab_pin.sym} 1610 450 0 0 {name=l162 lab=T10}
C {lab_pin.sym} 1650 480 0 0 {name=l163 lab=SUM}
C {lab_pin.sym} 1650 450 0 0 {name=l164 lab=VSS}
C {capa.sym} 1650 600 0 0 {name=C33 value=\{cwire\}}
C {lab_pin.sym} 1650 570 0 0 {name=l165 lab=CI10}
C {lab_pin.sym} 1650 630 0 0 {name=l166 lab=VSS}
C {capa.sym} 1800 300 0 0 {name=C34 value=\{38.22f*cscale\}}
C {lab_pin.sym} 1800 270 0 0 {name=l167 lab=VTUNE}
C {lab_pin.sym} 1800 330 0 0 {name=l168 lab=CI11}
C {nfet.sym} 1780 450 0 0 {name=N25 model=nmos_slvt nfin=16}
C {lab_pin.sym} 1800 420 0 0 {name=l169 lab=CI11}
C {lab_pin.sym} 1760 450 0 0 {name=l170 lab=T11}
C {lab_pin.sym} 1800 480 0 0 {name=l171 lab=SUM}
C {lab_pin.sym} 1800 450 0 0 {name=l172 lab=VSS}
C {capa.sym} 1800 600 0 0 {name=C35 value=\{cwire\}}
C {lab_pin.sym} 1800 570 0 0 {name=l173 lab=CI11}
C {lab_pin.sym} 1800 630 0 0 {name=l174 lab=VSS}
C {capa.sym} 1950 300 0 0 {name=C36 value=\{40.03f*cscale\}}
C {lab_pin.sym} 1950 270 0 0 {name=l175 lab=VTUNE}
C {lab_pin.sym} 1950 330 0 0 {name=l176 lab=CI12}
C {nfet.sym} 1930 450 0 0 {name=N26 model=nmos_slvt nfin=16}
C {lab_pin.sym} 1950 420 0 0 {name=l177 lab=CI12}
C {lab_pin.sym} 1910 450 0 0 {name=l178 lab=T12}
C {lab_pin.sym} 1950 480 0 0 {name=l179 lab=SUM}
C {lab_pin.sym} 1950 450 0 0 {name=l180 lab=VSS}
C {capa.sym} 1950 600 0 0 {name=C37 value=\{cwire\}}
C {lab_pin.sym} 1950 570 0 0 {name=l181 lab=CI12}
C {lab_pin.sym} 1950 630 0 0 {name=l182 lab=VSS}
C {capa.sym} 2100 300 0 0 {name=C38 value=\{41.92f*cscale\}}
C {lab_pin.sym} 2100 270 0 0 {name=l183 lab=VTUNE}
C {lab_pin.sym} 2100 330 0 0 {name=l184 lab=CI13}
C {nfet.sym} 2080 450 0 0 {name=N27 model=nmos_slvt nfin=16}
C {lab_pin.sym} 2100 420 0 0 {name=l185 lab=CI13}
C {lab_pin.sym} 2060 450 0 0 {name=l186 lab=T13}
C {lab_pin.sym} 2100 480 0 0 {name=l187 lab=SUM}
C {lab_pin.sym} 2100 450 0 0 {name=l188 lab=VSS}
C {capa.sym} 2100 600 0 0 {name=C39 value=\{cwire\}}
C {lab_pin.sym} 2100 570 0 0 {name=l189 lab=CI13}
C {lab_pin.sym} 2100 630 0 0 {name=l190 lab=VSS}
C {capa.sym} 2250 300 0 0 {name=C40 value=\{43.91f*cscale\}}
C {lab_pin.sym} 2250 270 0 0 {name=l191 lab=VTUNE}
C {lab_pin.sym} 2250 330 0 0 {name=l192 lab=CI14}
C {nfet.sym} 2230 450 0 0 {name=N28 model=nmos_slvt nfin=16}
C {lab_pin.sym} 2250 420 0 0 {name=l193 lab=CI14}
C {lab_pin.sym} 2210 450 0 0 {name=l194 lab=T14}
C {lab_pin.sym} 2250 480 0 0 {name=l195 lab=SUM}
C {lab_pin.sym} 2250 450 0 0 {name=l196 lab=VSS}
C {capa.sym} 2250 600 0 0 {name=C41 value=\{cwire\}}
C {lab_pin.sym} 2250 570 0 0 {name=l197 lab=CI14}
C {lab_pin.sym} 2250 630 0 0 {name=l198 lab=VSS}
C {capa.sym} 2400 300 0 0 {name=C42 value=\{45.98f*cscale\}}
C {lab_pin.sym} 2400 270 0 0 {name=l199 lab=VTUNE}
C {lab_pin.sym} 2400 330 0 0 {name=l200 lab=CI15}
C {nfet.sym} 2380 450 0 0 {name=N29 model=nmos_slvt nfin=16}
C {lab_pin.sym} 2400 420 0 0 {name=l201 lab=CI15}
C {lab_pin.sym} 2360 450 0 0 {name=l202 lab=T15}
C {lab_pin.sym} 2400 480 0 0 {name=l203 lab=SUM}
C {lab_pin.sym} 2400 450 0 0 {name=l204 lab=VSS}
C {capa.sym} 2400 600 0 0 {name=C43 value=\{cwire\}}
C {lab_pin.sym} 2400 570 0 0 {name=l205 lab=CI15}
C {lab_pin.sym} 2400 630 0 0 {name=l206 lab=VSS}
T {Off-increment ties N30..N44: PMOS from CIi to VTUNE, gate on Ti itself (on while the bit is low): an off increment holds no
charge. 4 fins; its switch to SUM then has both ends at or above 0.2 V with its gate at 0 V, so it leaks little into SUM.} 250 680 0 0 0 0.15 0.15 {}
C {pfet.sym} 340 450 0 0 {name=N30 model=pmos_slvt nfin=4}
C {lab_pin.sym} 360 420 0 0 {name=l1000 lab=VTUNE}
C {lab_pin.sym} 320 450 0 0 {name=l1001 lab=T1}
C {lab_pin.sym} 360 480 0 0 {name=l1002 lab=CI1}
C {lab_pin.sym} 360 450 0 0 {name=l1003 lab=VDD}
C {pfet.sym} 490 450 0 0 {name=N31 model=pmos_slvt nfin=4}
C {lab_pin.sym} 510 420 0 0 {name=l1004 lab=VTUNE}
C {lab_pin.sym} 470 450 0 0 {name=l1005 lab=T2}
C {lab_pin.sym} 510 480 0 0 {name=l1006 lab=CI2}
C {lab_pin.sym} 510 450 0 0 {name=l1007 lab=VDD}
C {pfet.sym} 640 450 0 0 {name=N32 model=pmos_slvt nfin=4}
C {lab_pin.sym} 660 420 0 0 {name=l1008 lab=VTUNE}
C {lab_pin.sym} 620 450 0 0 {name=l1009 lab=T3}
C {lab_pin.sym} 660 480 0 0 {name=l1010 lab=CI3}
C {lab_pin.sym} 660 450 0 0 {name=l1011 lab=VDD}
C {pfet.sym} 790 450 0 0 {name=N33 model=pmos_slvt nfin=4}
C {lab_pin.sym} 810 420 0 0 {name=l1012 lab=VTUNE}
C {lab_pin.sym} 770 450 0 0 {name=l1013 lab=T4}
C {lab_pin.sym} 810 480 0 0 {name=l1014 lab=CI4}
C {lab_pin.sym} 810 450 0 0 {name=l1015 lab=VDD}
C {pfet.sym} 940 450 0 0 {name=N34 model=pmos_slvt nfin=4}
C {lab_pin.sym} 960 420 0 0 {name=l1016 lab=VTUNE}
C {lab_pin.sym} 920 450 0 0 {name=l1017 lab=T5}
C {lab_pin.sym} 960 480 0 0 {name=l1018 lab=CI5}
C {lab_pin.sym} 960 450 0 0 {name=l1019 lab=VDD}
C {pfet.sym} 1090 450 0 0 {name=N35 model=pmos_slvt nfin=4}
C {lab_pin.sym} 1110 420 0 0 {name=l1020 lab=VTUNE}
C {lab_pin.sym} 1070 450 0 0 {name=l1021 lab=T6}
C {lab_pin.sym} 1110 480 0 0 {name=l1022 lab=CI6}
C {lab_pin.sym} 1110 450 0 0 {name=l1023 lab=VDD}
C {pfet.sym} 1240 450 0 0 {name=N36 model=pmos_slvt nfin=4}
C {lab_pin.sym} 1260 420 0 0 {name=l1024 lab=VTUNE}
C {lab_pin.sym} 1220 450 0 0 {name=l1025 lab=T7}
C {lab_pin.sym} 1260 480 0 0 {name=l1026 lab=CI7}
C {lab_pin.sym} 1260 450 0 0 {name=l1027 lab=VDD}
C {pfet.sym} 1390 450 0 0 {name=N37 model=pmos_slvt nfin=4}
C {lab_pin.sym} 1410 420 0 0 {name=l1028 lab=VTUNE}
C {lab_pin.sym} 1370 450 0 0 {name=l1029 lab=T8}
C {lab_pin.sym} 1410 480 0 0 {name=l1030 lab=CI8}
C {lab_pin.sym} 1410 450 0 0 {name=l1031 lab=VDD}
C {pfet.sym} 1540 450 0 0 {name=N38 model=pmos_slvt nfin=4}
C {lab_pin.sym} 1560 420 0 0 {name=l1032 lab=VTUNE}
C {lab_pin.sym} 1520 450 0 0 {name=l1033 lab=T9}
C {lab_pin.sym} 1560 480 0 0 {name=l1034 lab=CI9}
C {lab_pin.sym} 1560 450 0 0 {name=l1035 lab=VDD}
C {pfet.sym} 1690 450 0 0 {name=N39 model=pmos_slvt nfin=4}
C {lab_pin.sym} 1710 420 0 0 {name=l1036 lab=VTUNE}
C {lab_pin.sym} 1670 450 0 0 {name=l1037 lab=T10}
C {lab_pin.sym} 1710 480 0 0 {name=l1038 lab=CI10}
C {lab_pin.sym} 1710 450 0 0 {name=l1039 lab=VDD}
C {pfet.sym} 1840 450 0 0 {name=N40 model=pmos_slvt nfin=4}
C {lab_pin.sym} 1860 420 0 0 {name=l1040 lab=VTUNE}
C {lab_pin.sym} 1820 450 0 0 {name=l1041 lab=T11}
C {lab_pin.sym} 1860 480 0 0 {name=l1042 lab=CI11}
C {lab_pin.sym} 1860 450 0 0 {name=l1043 lab=VDD}
C {pfet.sym} 1990 450 0 0 {name=N41 model=pmos_slvt nfin=4}
C {lab_pin.sym} 2010 420 0 0 {name=l1044 lab=VTUNE}
C {lab_pin.sym} 1970 450 0 0 {name=l1045 lab=T12}
C {lab_pin.sym} 2010 480 0 0 {name=l1046 lab=CI12}
C {lab_pin.sym} 2010 450 0 0 {name=l1047 lab=VDD}
C {pfet.sym} 2140 450 0 0 {name=N42 model=pmos_slvt nfin=4}
C {lab_pin.sym} 2160 420 0 0 {name=l1048 lab=VTUNE}
C {lab_pin.sym} 2120 450 0 0 {name=l1049 lab=T13}
C {lab_pin.sym} 2160 480 0 0 {name=l1050 lab=CI13}
C {lab_pin.sym} 2160 450 0 0 {name=l1051 lab=VDD}
C {pfet.sym} 2290 450 0 0 {name=N43 model=pmos_slvt nfin=4}
C {lab_pin.sym} 2310 420 0 0 {name=l1052 lab=VTUNE}
C {lab_pin.sym} 2270 450 0 0 {name=l1053 lab=T14}
C {lab_pin.sym} 2310 480 0 0 {name=l1054 lab=CI14}
C {lab_pin.sym} 2310 450 0 0 {name=l1055 lab=VDD}
C {pfet.sym} 2440 450 0 0 {name=N44 model=pmos_slvt nfin=4}
C {lab_pin.sym} 2460 420 0 0 {name=l1056 lab=VTUNE}
C {lab_pin.sym} 2420 450 0 0 {name=l1057 lab=T15}
C {lab_pin.sym} 2460 480 0 0 {name=l1058 lab=CI15}
C {lab_pin.sym} 2460 450 0 0 {name=l1059 lab=VDD}
