v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wcomp: window comparator on VTUNE (architecture, Blocks and ports: wcomp): four two-stage continuous-time comparators.
Ports: VTUNE VH VL VHH VLL WHI WLO WOUT VDD VSS. Outputs 0/VDD.
Polarity (architecture, Polarity): WHI = 1 while VTUNE > VH (step the band up); WLO = 1 while VTUNE < VL (step the band down);
WOUT = 1 while VTUNE > VHH or VTUNE < VLL (drift flag).
Each comparator: slvt NMOS pair (A on the mirror's diode side, B on its output side: X is high while A > B) with a 1-fin slvt PMOS mirror
and a 1-fin lvt tail whose gate is on VL (about 2 uA at tt, tracking the ladder; no DC current from the ladder).
Second stage: a 2-fin slvt PMOS on X against a 1-fin lvt sink on VL; the PMOS has twice the mirror's fins, so at balance it carries the
tail current and the sink's, which removes the systematic offset (1 fin gave 3.6 mV at tt and 16 mV at ff_hot).
WOUT is formed by the second stage itself: its two PMOS (on XHH and XLL) are in series, so Y_W is high only while both comparators
are inside (VLL < VTUNE < VHH); the output inverter makes WOUT = (VTUNE > VHH) or (VTUNE < VLL). No other gate.
Budget (architecture, Blocks and ports): offset well inside the 50 mV window margin; a few uA each; 33 transistors (first cut 60).} -200 -900 0 0 0.25 0.25 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=VTUNE}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=VH}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=VL}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=VHH}
C {ipin.sym} -200 -180 0 0 {name=p5 lab=VLL}
C {opin.sym} -200 -150 0 0 {name=p6 lab=WHI}
C {opin.sym} -200 -120 0 0 {name=p7 lab=WLO}
C {opin.sym} -200 -90 0 0 {name=p8 lab=WOUT}
C {iopin.sym} -200 -60 0 0 {name=p9 lab=VDD}
C {iopin.sym} -200 -30 0 0 {name=p10 lab=VSS}
T {comparator H: A = VTUNE, B = VH; XH high while VTUNE > VH} 200 -330 0 0 0.2 0.2 {}
C {nfet.sym} 200 -200 0 0 {name=NAH model=nmos_slvt nfin=2}
C {lab_pin.sym} 220 -230 0 0 {name=l1 lab=DH}
C {lab_pin.sym} 180 -200 0 0 {name=l2 lab=VTUNE}
C {lab_pin.sym} 220 -170 0 0 {name=l3 lab=TH}
C {lab_pin.sym} 220 -200 0 0 {name=l4 lab=VSS}
T {input pair, slvt 2 fins: works from 0.25 V of common mode} 240 -210 0 0 0.2 0.2 {}
C {nfet.sym} 200 -40 0 0 {name=NBH model=nmos_slvt nfin=2}
C {lab_pin.sym} 220 -70 0 0 {name=l5 lab=XH}
C {lab_pin.sym} 180 -40 0 0 {name=l6 lab=VH}
C {lab_pin.sym} 220 -10 0 0 {name=l7 lab=TH}
C {lab_pin.sym} 220 -40 0 0 {name=l8 lab=VSS}
C {pfet.sym} 200 120 0 0 {name=NMAH model=pmos_slvt nfin=1}
C {lab_pin.sym} 220 90 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 180 120 0 0 {name=l10 lab=DH}
C {lab_pin.sym} 220 150 0 0 {name=l11 lab=DH}
C {lab_pin.sym} 220 120 0 0 {name=l12 lab=VDD}
T {mirror diode, slvt 1 fin: headroom for inputs up to VHH} 240 110 0 0 0.2 0.2 {}
C {pfet.sym} 200 280 0 0 {name=NMBH model=pmos_slvt nfin=1}
C {lab_pin.sym} 220 250 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 180 280 0 0 {name=l14 lab=DH}
C {lab_pin.sym} 220 310 0 0 {name=l15 lab=XH}
C {lab_pin.sym} 220 280 0 0 {name=l16 lab=VDD}
C {nfet.sym} 200 440 0 0 {name=NTH model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 410 0 0 {name=l17 lab=TH}
C {lab_pin.sym} 180 440 0 0 {name=l18 lab=VL}
C {lab_pin.sym} 220 470 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 220 440 0 0 {name=l20 lab=VSS}
T {tail, lvt 1 fin, gate on VL: about 2 uA at tt} 240 430 0 0 0.2 0.2 {}
C {pfet.sym} 200 600 0 0 {name=NCH model=pmos_slvt nfin=2}
C {lab_pin.sym} 220 570 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 180 600 0 0 {name=l22 lab=XH}
C {lab_pin.sym} 220 630 0 0 {name=l23 lab=YH}
C {lab_pin.sym} 220 600 0 0 {name=l24 lab=VDD}
T {second stage, slvt 2 fins: twice the mirror, so at balance it carries the sink's current (no systematic offset)} 240 590 0 0 0.2 0.2 {}
C {nfet.sym} 200 760 0 0 {name=NSH model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 730 0 0 {name=l25 lab=YH}
C {lab_pin.sym} 180 760 0 0 {name=l26 lab=VL}
C {lab_pin.sym} 220 790 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 220 760 0 0 {name=l28 lab=VSS}
T {sink, lvt 1 fin on VL: equal to the tail} 240 750 0 0 0.2 0.2 {}
C {pfet.sym} 200 920 0 0 {name=NPOH model=pmos_rvt nfin=1}
C {lab_pin.sym} 220 890 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 180 920 0 0 {name=l30 lab=YH}
C {lab_pin.sym} 220 950 0 0 {name=l31 lab=WHI}
C {lab_pin.sym} 220 920 0 0 {name=l32 lab=VDD}
C {nfet.sym} 200 1080 0 0 {name=NNOH model=nmos_rvt nfin=1}
C {lab_pin.sym} 220 1050 0 0 {name=l33 lab=WHI}
C {lab_pin.sym} 180 1080 0 0 {name=l34 lab=YH}
C {lab_pin.sym} 220 1110 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 220 1080 0 0 {name=l36 lab=VSS}
T {output inverter, rvt 1 fin: WHI = not YH = (VTUNE > VH), full 0/VDD levels} 240 1070 0 0 0.2 0.2 {}
T {comparator L: A = VL, B = VTUNE; XL high while VTUNE < VL} 1000 -330 0 0 0.2 0.2 {}
C {nfet.sym} 1000 -200 0 0 {name=NAL model=nmos_slvt nfin=2}
C {lab_pin.sym} 1020 -230 0 0 {name=l37 lab=DL}
C {lab_pin.sym} 980 -200 0 0 {name=l38 lab=VL}
C {lab_pin.sym} 1020 -170 0 0 {name=l39 lab=TL}
C {lab_pin.sym} 1020 -200 0 0 {name=l40 lab=VSS}
C {nfet.sym} 1000 -40 0 0 {name=NBL model=nmos_slvt nfin=2}
C {lab_pin.sym} 1020 -70 0 0 {name=l41 lab=XL}
C {lab_pin.sym} 980 -40 0 0 {name=l42 lab=VTUNE}
C {lab_pin.sym} 1020 -10 0 0 {name=l43 lab=TL}
C {lab_pin.sym} 1020 -40 0 0 {name=l44 lab=VSS}
C {pfet.sym} 1000 120 0 0 {name=NMAL model=pmos_slvt nfin=1}
C {lab_pin.sym} 1020 90 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 980 120 0 0 {name=l46 lab=DL}
C {lab_pin.sym} 1020 150 0 0 {name=l47 lab=DL}
C {lab_pin.sym} 1020 120 0 0 {name=l48 lab=VDD}
C {pfet.sym} 1000 280 0 0 {name=NMBL model=pmos_slvt nfin=1}
C {lab_pin.sym} 1020 250 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 980 280 0 0 {name=l50 lab=DL}
C {lab_pin.sym} 1020 310 0 0 {name=l51 lab=XL}
C {lab_pin.sym} 1020 280 0 0 {name=l52 lab=VDD}
C {nfet.sym} 1000 440 0 0 {name=NTL model=nmos_lvt nfin=1}
C {lab_pin.sym} 1020 410 0 0 {name=l53 lab=TL}
C {lab_pin.sym} 980 440 0 0 {name=l54 lab=VL}
C {lab_pin.sym} 1020 470 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1020 440 0 0 {name=l56 lab=VSS}
C {pfet.sym} 1000 600 0 0 {name=NCL model=pmos_slvt nfin=2}
C {lab_pin.sym} 1020 570 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 980 600 0 0 {name=l58 lab=XL}
C {lab_pin.sym} 1020 630 0 0 {name=l59 lab=YL}
C {lab_pin.sym} 1020 600 0 0 {name=l60 lab=VDD}
C {nfet.sym} 1000 760 0 0 {name=NSL model=nmos_lvt nfin=1}
C {lab_pin.sym} 1020 730 0 0 {name=l61 lab=YL}
C {lab_pin.sym} 980 760 0 0 {name=l62 lab=VL}
C {lab_pin.sym} 1020 790 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1020 760 0 0 {name=l64 lab=VSS}
C {pfet.sym} 1000 920 0 0 {name=NPOL model=pmos_rvt nfin=1}
C {lab_pin.sym} 1020 890 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 980 920 0 0 {name=l66 lab=YL}
C {lab_pin.sym} 1020 950 0 0 {name=l67 lab=WLO}
C {lab_pin.sym} 1020 920 0 0 {name=l68 lab=VDD}
C {nfet.sym} 1000 1080 0 0 {name=NNOL model=nmos_rvt nfin=1}
C {lab_pin.sym} 1020 1050 0 0 {name=l69 lab=WLO}
C {lab_pin.sym} 980 1080 0 0 {name=l70 lab=YL}
C {lab_pin.sym} 1020 1110 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1020 1080 0 0 {name=l72 lab=VSS}
T {sized as comparator H; WLO = not YL = (VTUNE < VL)} 1040 1070 0 0 0.2 0.2 {}
T {comparator HH: A = VTUNE, B = VHH; XHH high while VTUNE > VHH} 1800 -330 0 0 0.2 0.2 {}
C {nfet.sym} 1800 -200 0 0 {name=NAHH model=nmos_slvt nfin=2}
C {lab_pin.sym} 1820 -230 0 0 {name=l73 lab=DHH}
C {lab_pin.sym} 1780 -200 0 0 {name=l74 lab=VTUNE}
C {lab_pin.sym} 1820 -170 0 0 {name=l75 lab=THH}
C {lab_pin.sym} 1820 -200 0 0 {name=l76 lab=VSS}
C {nfet.sym} 1800 -40 0 0 {name=NBHH model=nmos_slvt nfin=2}
C {lab_pin.sym} 1820 -70 0 0 {name=l77 lab=XHH}
C {lab_pin.sym} 1780 -40 0 0 {name=l78 lab=VHH}
C {lab_pin.sym} 1820 -10 0 0 {name=l79 lab=THH}
C {lab_pin.sym} 1820 -40 0 0 {name=l80 lab=VSS}
C {pfet.sym} 1800 120 0 0 {name=NMAHH model=pmos_slvt nfin=1}
C {lab_pin.sym} 1820 90 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1780 120 0 0 {name=l82 lab=DHH}
C {lab_pin.sym} 1820 150 0 0 {name=l83 lab=DHH}
C {lab_pin.sym} 1820 120 0 0 {name=l84 lab=VDD}
C {pfet.sym} 1800 280 0 0 {name=NMBHH model=pmos_slvt nfin=1}
C {lab_pin.sym} 1820 250 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1780 280 0 0 {name=l86 lab=DHH}
C {lab_pin.sym} 1820 310 0 0 {name=l87 lab=XHH}
C {lab_pin.sym} 1820 280 0 0 {name=l88 lab=VDD}
C {nfet.sym} 1800 440 0 0 {name=NTHH model=nmos_lvt nfin=1}
C {lab_pin.sym} 1820 410 0 0 {name=l89 lab=THH}
C {lab_pin.sym} 1780 440 0 0 {name=l90 lab=VL}
C {lab_pin.sym} 1820 470 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1820 440 0 0 {name=l92 lab=VSS}
T {comparator LL: A = VLL, B = VTUNE; XLL high while VTUNE < VLL} 2600 -330 0 0 0.2 0.2 {}
C {nfet.sym} 2600 -200 0 0 {name=NALL model=nmos_slvt nfin=2}
C {lab_pin.sym} 2620 -230 0 0 {name=l93 lab=DLL}
C {lab_pin.sym} 2580 -200 0 0 {name=l94 lab=VLL}
C {lab_pin.sym} 2620 -170 0 0 {name=l95 lab=TLL}
C {lab_pin.sym} 2620 -200 0 0 {name=l96 lab=VSS}
C {nfet.sym} 2600 -40 0 0 {name=NBLL model=nmos_slvt nfin=2}
C {lab_pin.sym} 2620 -70 0 0 {name=l97 lab=XLL}
C {lab_pin.sym} 2580 -40 0 0 {name=l98 lab=VTUNE}
C {lab_pin.sym} 2620 -10 0 0 {name=l99 lab=TLL}
C {lab_pin.sym} 2620 -40 0 0 {name=l100 lab=VSS}
C {pfet.sym} 2600 120 0 0 {name=NMALL model=pmos_slvt nfin=1}
C {lab_pin.sym} 2620 90 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 2580 120 0 0 {name=l102 lab=DLL}
C {lab_pin.sym} 2620 150 0 0 {name=l103 lab=DLL}
C {lab_pin.sym} 2620 120 0 0 {name=l104 lab=VDD}
C {pfet.sym} 2600 280 0 0 {name=NMBLL model=pmos_slvt nfin=1}
C {lab_pin.sym} 2620 250 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 2580 280 0 0 {name=l106 lab=DLL}
C {lab_pin.sym} 2620 310 0 0 {name=l107 lab=XLL}
C {lab_pin.sym} 2620 280 0 0 {name=l108 lab=VDD}
C {nfet.sym} 2600 440 0 0 {name=NTLL model=nmos_lvt nfin=1}
C {lab_pin.sym} 2620 410 0 0 {name=l109 lab=TLL}
C {lab_pin.sym} 2580 440 0 0 {name=l110 lab=VL}
C {lab_pin.sym} 2620 470 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 2620 440 0 0 {name=l112 lab=VSS}
T {WOUT's second stage: YW high only while both XHH and XLL are low (VTUNE inside VLL..VHH)} 2200 570 0 0 0.2 0.2 {}
C {pfet.sym} 2200 680 0 0 {name=NCW1 model=pmos_slvt nfin=2}
C {lab_pin.sym} 2220 650 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 2180 680 0 0 {name=l114 lab=XHH}
C {lab_pin.sym} 2220 710 0 0 {name=l115 lab=YW1}
C {lab_pin.sym} 2220 680 0 0 {name=l116 lab=VDD}
C {pfet.sym} 2200 840 0 0 {name=NCW2 model=pmos_slvt nfin=2}
C {lab_pin.sym} 2220 810 0 0 {name=l117 lab=YW1}
C {lab_pin.sym} 2180 840 0 0 {name=l118 lab=XLL}
C {lab_pin.sym} 2220 870 0 0 {name=l119 lab=YW}
C {lab_pin.sym} 2220 840 0 0 {name=l120 lab=VDD}
T {two slvt 2-fin PMOS in series: with the other one fully on, each balances the sink as the single 2-fin stage does (at ff_hot 4 fins gave 9.4 mV of offset and 3 fins 6.3 mV)} 2240 830 0 0 0.2 0.2 {}
C {nfet.sym} 2200 1000 0 0 {name=NSW model=nmos_lvt nfin=1}
C {lab_pin.sym} 2220 970 0 0 {name=l121 lab=YW}
C {lab_pin.sym} 2180 1000 0 0 {name=l122 lab=VL}
C {lab_pin.sym} 2220 1030 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 2220 1000 0 0 {name=l124 lab=VSS}
C {pfet.sym} 2200 1160 0 0 {name=NPOW model=pmos_rvt nfin=1}
C {lab_pin.sym} 2220 1130 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 2180 1160 0 0 {name=l126 lab=YW}
C {lab_pin.sym} 2220 1190 0 0 {name=l127 lab=WOUT}
C {lab_pin.sym} 2220 1160 0 0 {name=l128 lab=VDD}
C {nfet.sym} 2200 1320 0 0 {name=NNOW model=nmos_rvt nfin=1}
C {lab_pin.sym} 2220 1290 0 0 {name=l129 lab=WOUT}
C {lab_pin.sym} 2180 1320 0 0 {name=l130 lab=YW}
C {lab_pin.sym} 2220 1350 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 2220 1320 0 0 {name=l132 lab=VSS}
T {output inverter: WOUT = not YW = (VTUNE > VHH) or (VTUNE < VLL)} 2240 1310 0 0 0.2 0.2 {}
T {wire load: cwire from every driven local net to VSS} 0 1500 0 0 0.25 0.25 {}
C {capa.sym} 0 1600 0 0 {name=CW1 value=\{cwire\}}
C {lab_pin.sym} 0 1570 0 0 {name=l201 lab=DH}
C {lab_pin.sym} 0 1630 0 0 {name=l202 lab=VSS}
C {capa.sym} 100 1600 0 0 {name=CW2 value=\{cwire\}}
C {lab_pin.sym} 100 1570 0 0 {name=l203 lab=XH}
C {lab_pin.sym} 100 1630 0 0 {name=l204 lab=VSS}
C {capa.sym} 200 1600 0 0 {name=CW3 value=\{cwire\}}
C {lab_pin.sym} 200 1570 0 0 {name=l205 lab=TH}
C {lab_pin.sym} 200 1630 0 0 {name=l206 lab=VSS}
C {capa.sym} 300 1600 0 0 {name=CW4 value=\{cwire\}}
C {lab_pin.sym} 300 1570 0 0 {name=l207 lab=YH}
C {lab_pin.sym} 300 1630 0 0 {name=l208 lab=VSS}
C {capa.sym} 400 1600 0 0 {name=CW5 value=\{cwire\}}
C {lab_pin.sym} 400 1570 0 0 {name=l209 lab=DL}
C {lab_pin.sym} 400 1630 0 0 {name=l210 lab=VSS}
C {capa.sym} 500 1600 0 0 {name=CW6 value=\{cwire\}}
C {lab_pin.sym} 500 1570 0 0 {name=l211 lab=XL}
C {lab_pin.sym} 500 1630 0 0 {name=l212 lab=VSS}
C {capa.sym} 600 1600 0 0 {name=CW7 value=\{cwire\}}
C {lab_pin.sym} 600 1570 0 0 {name=l213 lab=TL}
C {lab_pin.sym} 600 1630 0 0 {name=l214 lab=VSS}
C {capa.sym} 700 1600 0 0 {name=CW8 value=\{cwire\}}
C {lab_pin.sym} 700 1570 0 0 {name=l215 lab=YL}
C {lab_pin.sym} 700 1630 0 0 {name=l216 lab=VSS}
C {capa.sym} 800 1600 0 0 {name=CW9 value=\{cwire\}}
C {lab_pin.sym} 800 1570 0 0 {name=l217 lab=DHH}
C {lab_pin.sym} 800 1630 0 0 {name=l218 lab=VSS}
C {capa.sym} 900 1600 0 0 {name=CW10 value=\{cwire\}}
C {lab_pin.sym} 900 1570 0 0 {name=l219 lab=XHH}
C {lab_pin.sym} 900 1630 0 0 {name=l220 lab=VSS}
C {capa.sym} 1000 1600 0 0 {name=CW11 value=\{cwire\}}
C {lab_pin.sym} 1000 1570 0 0 {name=l221 lab=THH}
C {lab_pin.sym} 1000 1630 0 0 {name=l222 lab=VSS}
C {capa.sym} 1100 1600 0 0 {name=CW12 value=\{cwire\}}
C {lab_pin.sym} 1100 1570 0 0 {name=l223 lab=DLL}
C {lab_pin.sym} 1100 1630 0 0 {name=l224 lab=VSS}
C {capa.sym} 1200 1600 0 0 {name=CW13 value=\{cwire\}}
C {lab_pin.sym} 1200 1570 0 0 {name=l225 lab=XLL}
C {lab_pin.sym} 1200 1630 0 0 {name=l226 lab=VSS}
C {capa.sym} 1300 1600 0 0 {name=CW14 value=\{cwire\}}
C {lab_pin.sym} 1300 1570 0 0 {name=l227 lab=TLL}
C {lab_pin.sym} 1300 1630 0 0 {name=l228 lab=VSS}
C {capa.sym} 1400 1600 0 0 {name=CW15 value=\{cwire\}}
C {lab_pin.sym} 1400 1570 0 0 {name=l229 lab=YW1}
C {lab_pin.sym} 1400 1630 0 0 {name=l230 lab=VSS}
C {capa.sym} 1500 1600 0 0 {name=CW16 value=\{cwire\}}
C {lab_pin.sym} 1500 1570 0 0 {name=l231 lab=YW}
C {lab_pin.sym} 1500 1630 0 0 {name=l232 lab=VSS}
C {capa.sym} 1600 1600 0 0 {name=CW17 value=\{cwire\}}
C {lab_pin.sym} 1600 1570 0 0 {name=l233 lab=WHI}
C {lab_pin.sym} 1600 1630 0 0 {name=l234 lab=VSS}
C {capa.sym} 1700 1600 0 0 {name=CW18 value=\{cwire\}}
C {lab_pin.sym} 1700 1570 0 0 {name=l235 lab=WLO}
C {lab_pin.sym} 1700 1630 0 0 {name=l236 lab=VSS}
C {capa.sym} 1800 1600 0 0 {name=CW19 value=\{cwire\}}
C {lab_pin.sym} 1800 1570 0 0 {name=l237 lab=WOUT}
C {lab_pin.sym} 1800 1630 0 0 {name=l238 lab=VSS}
