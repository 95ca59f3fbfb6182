v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=EN}
C {ipin.sym} 0 30 0 0 {name=p2 lab=FAST}
C {opin.sym} 0 60 0 0 {name=p3 lab=IBIAS}
C {opin.sym} 0 90 0 0 {name=p4 lab=IBGM}
C {opin.sym} 0 120 0 0 {name=p5 lab=VREF}
C {opin.sym} 0 150 0 0 {name=p6 lab=VMID}
C {opin.sym} 0 180 0 0 {name=p7 lab=VH}
C {opin.sym} 0 210 0 0 {name=p8 lab=VL}
C {opin.sym} 0 240 0 0 {name=p9 lab=VHH}
C {opin.sym} 0 270 0 0 {name=p10 lab=VLL}
C {iopin.sym} 0 300 0 0 {name=p11 lab=VDD}
C {iopin.sym} 0 330 0 0 {name=p12 lab=VSS}
C {res.sym} 300 420 0 0 {name=R1 value=\{37k*rscale\}}
C {lab_pin.sym} 300 390 0 0 {name=l13 lab=EN}
C {lab_pin.sym} 300 450 0 0 {name=l14 lab=NB}
T {master: hung from EN itself (a logic level at VDD): (0.7 - 0.33 V)/37k = 10 uA into the NB diode; EN low takes NB to VSS} 350 395 0 0 0.15 0.15 {}
C {nfet.sym} 300 560 0 0 {name=N4 model=nmos_lvt nfin=4}
C {lab_pin.sym} 320 530 0 0 {name=l15 lab=NB}
C {lab_pin.sym} 280 560 0 0 {name=l16 lab=NB}
C {lab_pin.sym} 320 590 0 0 {name=l17 lab=NBM}
C {lab_pin.sym} 320 560 0 0 {name=l18 lab=VSS}
T {NB diode, two stacked 4-fin lvt (a long device): 10 uA} 350 535 0 0 0.15 0.15 {}
C {nfet.sym} 300 700 0 0 {name=N5 model=nmos_lvt nfin=4}
C {lab_pin.sym} 320 670 0 0 {name=l19 lab=NBM}
C {lab_pin.sym} 280 700 0 0 {name=l20 lab=NB}
C {lab_pin.sym} 320 730 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 320 700 0 0 {name=l22 lab=VSS}
C {res.sym} 300 980 0 0 {name=R2 value=\{6k*rscale\}}
C {lab_pin.sym} 300 950 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 300 1010 0 0 {name=l28 lab=VHH}
T {ladder, 3 units: VHH = 11/14 VDD; 28k in all, 25 uA (low Thevenin, about 7k, for the filter)} 350 955 0 0 0.15 0.15 {}
C {res.sym} 300 1120 0 0 {name=R3 value=\{2k*rscale\}}
C {lab_pin.sym} 300 1090 0 0 {name=l29 lab=VHH}
C {lab_pin.sym} 300 1150 0 0 {name=l30 lab=VH}
T {1 unit: VH = 10/14 VDD} 350 1095 0 0 0.15 0.15 {}
C {res.sym} 300 1260 0 0 {name=R4 value=\{6k*rscale\}}
C {lab_pin.sym} 300 1230 0 0 {name=l31 lab=VH}
C {lab_pin.sym} 300 1290 0 0 {name=l32 lab=VM}
T {3 units: VM = 7/14 VDD, the followers' tap} 350 1235 0 0 0.15 0.15 {}
C {res.sym} 300 1400 0 0 {name=R5 value=\{2k*rscale\}}
C {lab_pin.sym} 300 1370 0 0 {name=l33 lab=VM}
C {lab_pin.sym} 300 1430 0 0 {name=l34 lab=VL}
T {1 unit: VL = 6/14 VDD} 350 1375 0 0 0.15 0.15 {}
C {res.sym} 300 1540 0 0 {name=R6 value=\{2k*rscale\}}
C {lab_pin.sym} 300 1510 0 0 {name=l35 lab=VL}
C {lab_pin.sym} 300 1570 0 0 {name=l36 lab=VLL}
T {1 unit: VLL = 5/14 VDD} 350 1515 0 0 0.15 0.15 {}
C {res.sym} 300 1680 0 0 {name=R7 value=\{10k*rscale\}}
C {lab_pin.sym} 300 1650 0 0 {name=l37 lab=VLL}
C {lab_pin.sym} 300 1710 0 0 {name=l38 lab=LB}
T {5 units to the foot switch} 350 1655 0 0 0.15 0.15 {}
C {nfet.sym} 300 1820 0 0 {name=N7 model=nmos_lvt nfin=32}
C {lab_pin.sym} 320 1790 0 0 {name=l39 lab=LB}
C {lab_pin.sym} 280 1820 0 0 {name=l40 lab=EN}
C {lab_pin.sym} 320 1850 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 320 1820 0 0 {name=l42 lab=VSS}
T {ladder foot on EN, 32 fins: about 50 ohm, 0.2 % of the ladder} 350 1795 0 0 0.15 0.15 {}
C {res.sym} 800 0 0 0 {name=R8 value=\{320k*rscale\}}
C {lab_pin.sym} 800 -30 0 0 {name=l43 lab=VM}
C {lab_pin.sym} 800 30 0 0 {name=l44 lab=VMF}
T {reference filter: 320k x 5p = 1.6 us, 100 kHz; 5p against the ladder's 7k settles in about 0.2 us with FAST} 850 -25 0 0 0.15 0.15 {}
C {capa.sym} 800 140 0 0 {name=C1 value=\{5p*cscale\}}
C {lab_pin.sym} 800 110 0 0 {name=l45 lab=VMF}
C {lab_pin.sym} 800 170 0 0 {name=l46 lab=VSS}
C {nfet.sym} 800 280 0 0 {name=N8 model=nmos_slvt nfin=8}
C {lab_pin.sym} 820 250 0 0 {name=l47 lab=VM}
C {lab_pin.sym} 780 280 0 0 {name=l48 lab=FAST}
C {lab_pin.sym} 820 310 0 0 {name=l49 lab=VMF}
C {lab_pin.sym} 820 280 0 0 {name=l50 lab=VSS}
T {FAST bypass, slvt 8 fins: a few kohm against 320k} 850 255 0 0 0.15 0.15 {}
C {nfet.sym} 800 420 0 0 {name=N9 model=nmos_lvt nfin=20}
C {lab_pin.sym} 820 390 0 0 {name=l51 lab=TM}
C {lab_pin.sym} 780 420 0 0 {name=l52 lab=NB}
C {lab_pin.sym} 820 450 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 820 420 0 0 {name=l54 lab=VSS}
T {VMID follower's tail, 58-117 uA over the corners: a packet of the converter moves VMID by its charge over 2p, not by a slewing tail} 850 395 0 0 0.15 0.15 {}
C {nfet.sym} 800 560 0 0 {name=N10 model=nmos_slvt nfin=16}
C {lab_pin.sym} 820 530 0 0 {name=l55 lab=AM}
C {lab_pin.sym} 780 560 0 0 {name=l56 lab=VMF}
C {lab_pin.sym} 820 590 0 0 {name=l57 lab=TM}
C {lab_pin.sym} 820 560 0 0 {name=l58 lab=VSS}
T {slvt pair: works at a 0.33 V common mode} 850 535 0 0 0.15 0.15 {}
C {nfet.sym} 800 700 0 0 {name=N11 model=nmos_slvt nfin=16}
C {lab_pin.sym} 820 670 0 0 {name=l59 lab=VMID}
C {lab_pin.sym} 780 700 0 0 {name=l60 lab=VMID}
C {lab_pin.sym} 820 730 0 0 {name=l61 lab=TM}
C {lab_pin.sym} 820 700 0 0 {name=l62 lab=VSS}
C {pfet.sym} 800 840 0 0 {name=N12 model=pmos_lvt nfin=12}
C {lab_pin.sym} 820 870 0 0 {name=l63 lab=AMA}
C {lab_pin.sym} 780 840 0 0 {name=l64 lab=AM}
C {lab_pin.sym} 820 810 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 820 840 0 0 {name=l66 lab=VDD}
C {pfet.sym} 800 980 0 0 {name=N13 model=pmos_lvt nfin=12}
C {lab_pin.sym} 820 1010 0 0 {name=l67 lab=VMA}
C {lab_pin.sym} 780 980 0 0 {name=l68 lab=AM}
C {lab_pin.sym} 820 950 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 820 980 0 0 {name=l70 lab=VDD}
C {capa.sym} 800 1120 0 0 {name=C2 value=\{2p*cscale\}}
C {lab_pin.sym} 800 1090 0 0 {name=l71 lab=VMID}
C {lab_pin.sym} 800 1150 0 0 {name=l72 lab=VSS}
T {VMID decoupling, 2p: the follower's dominant pole} 850 1095 0 0 0.15 0.15 {}
C {nfet.sym} 800 1260 0 0 {name=N14 model=nmos_lvt nfin=4}
C {lab_pin.sym} 820 1230 0 0 {name=l73 lab=TR}
C {lab_pin.sym} 780 1260 0 0 {name=l74 lab=NB}
C {lab_pin.sym} 820 1290 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 820 1260 0 0 {name=l76 lab=VSS}
T {VREF set-point OTA's tail, about 10 uA} 850 1235 0 0 0.15 0.15 {}
C {nfet.sym} 800 1400 0 0 {name=N15 model=nmos_slvt nfin=4}
C {lab_pin.sym} 820 1370 0 0 {name=l77 lab=AR}
C {lab_pin.sym} 780 1400 0 0 {name=l78 lab=VMF}
C {lab_pin.sym} 820 1430 0 0 {name=l79 lab=TR}
C {lab_pin.sym} 820 1400 0 0 {name=l80 lab=VSS}
T {reference on the diode side} 850 1375 0 0 0.15 0.15 {}
C {nfet.sym} 800 1540 0 0 {name=N16 model=nmos_slvt nfin=4}
C {lab_pin.sym} 820 1510 0 0 {name=l81 lab=G1}
C {lab_pin.sym} 780 1540 0 0 {name=l82 lab=DV}
C {lab_pin.sym} 820 1570 0 0 {name=l83 lab=TR}
C {lab_pin.sym} 820 1540 0 0 {name=l84 lab=VSS}
T {divided VREF on the output side: VREF up, G1 down} 850 1515 0 0 0.15 0.15 {}
C {pfet.sym} 800 1680 0 0 {name=N17 model=pmos_lvt nfin=4}
C {lab_pin.sym} 820 1710 0 0 {name=l85 lab=ARA}
C {lab_pin.sym} 780 1680 0 0 {name=l86 lab=AR}
C {lab_pin.sym} 820 1650 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 820 1680 0 0 {name=l88 lab=VDD}
C {pfet.sym} 800 1820 0 0 {name=N18 model=pmos_lvt nfin=4}
C {lab_pin.sym} 820 1850 0 0 {name=l89 lab=G1A}
C {lab_pin.sym} 780 1820 0 0 {name=l90 lab=AR}
C {lab_pin.sym} 820 1790 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 820 1820 0 0 {name=l92 lab=VDD}
C {capa.sym} 1300 0 0 0 {name=C3 value=\{100f*cscale\}}
C {lab_pin.sym} 1300 -30 0 0 {name=l93 lab=G1}
C {lab_pin.sym} 1300 30 0 0 {name=l94 lab=VSS}
T {set-point loop's pole; the fast loop is the FVF's own} 1350 -25 0 0 0.15 0.15 {}
C {res.sym} 1300 140 0 0 {name=R9 value=\{40k*rscale\}}
C {lab_pin.sym} 1300 110 0 0 {name=l95 lab=VREF}
C {lab_pin.sym} 1300 170 0 0 {name=l96 lab=DV}
T {divider 40k/70k: DV = 7/11 VREF, compared at the mid level (an NMOS pair has no room at 0.55 V)} 1350 115 0 0 0.15 0.15 {}
C {res.sym} 1300 280 0 0 {name=R10 value=\{70k*rscale\}}
C {lab_pin.sym} 1300 250 0 0 {name=l97 lab=DV}
C {lab_pin.sym} 1300 310 0 0 {name=l98 lab=VSS}
C {pfet.sym} 1300 420 0 0 {name=N19 model=pmos_slvt nfin=128}
C {lab_pin.sym} 1320 450 0 0 {name=l99 lab=Y}
C {lab_pin.sym} 1280 420 0 0 {name=l100 lab=G1}
C {lab_pin.sym} 1320 390 0 0 {name=l101 lab=VREF}
C {lab_pin.sym} 1320 420 0 0 {name=l102 lab=VDD}
T {FVF sense device: common gate from VREF to Y at a fixed 120 uA, so its gm (about 2 mS) sets the fast loop} 1350 395 0 0 0.15 0.15 {}
C {nfet.sym} 1300 560 0 0 {name=N20 model=nmos_lvt nfin=48}
C {lab_pin.sym} 1320 530 0 0 {name=l103 lab=Y}
C {lab_pin.sym} 1280 560 0 0 {name=l104 lab=NB}
C {lab_pin.sym} 1320 590 0 0 {name=l105 lab=YB}
C {lab_pin.sym} 1320 560 0 0 {name=l106 lab=VSS}
T {FVF sink, two stacked 48-fin lvt (long, for the node's gain): 12 x NB} 1350 535 0 0 0.15 0.15 {}
C {nfet.sym} 1300 700 0 0 {name=N21 model=nmos_lvt nfin=48}
C {lab_pin.sym} 1320 670 0 0 {name=l107 lab=YB}
C {lab_pin.sym} 1280 700 0 0 {name=l108 lab=NB}
C {lab_pin.sym} 1320 730 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 1320 700 0 0 {name=l110 lab=VSS}
C {pfet.sym} 1300 840 0 0 {name=N22 model=pmos_rvt nfin=600}
C {lab_pin.sym} 1320 870 0 0 {name=l111 lab=VREF}
C {lab_pin.sym} 1280 840 0 0 {name=l112 lab=Y}
C {lab_pin.sym} 1320 810 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1320 840 0 0 {name=l114 lab=VDD}
T {pass device: 1 mA at 0.15 V of Vsd; rvt keeps Y low enough at light load for N19 to stay saturated} 1350 815 0 0 0.15 0.15 {}
C {nfet.sym} 1300 980 0 0 {name=N23 model=nmos_lvt nfin=48}
C {lab_pin.sym} 1320 950 0 0 {name=l115 lab=VREF}
C {lab_pin.sym} 1280 980 0 0 {name=l116 lab=NB}
C {lab_pin.sym} 1320 1010 0 0 {name=l117 lab=PL}
C {lab_pin.sym} 1320 980 0 0 {name=l118 lab=VSS}
T {preload, two stacked 48-fin lvt, about 110 uA: keeps the pass device near its load (fast at the hot corners)} 1350 955 0 0 0.15 0.15 {}
C {nfet.sym} 1300 1120 0 0 {name=N24 model=nmos_lvt nfin=48}
C {lab_pin.sym} 1320 1090 0 0 {name=l119 lab=PL}
C {lab_pin.sym} 1280 1120 0 0 {name=l120 lab=NB}
C {lab_pin.sym} 1320 1150 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 1320 1120 0 0 {name=l122 lab=VSS}
C {pfet.sym} 1300 1260 0 0 {name=N25 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1320 1290 0 0 {name=l123 lab=Y}
C {lab_pin.sym} 1280 1260 0 0 {name=l124 lab=EN}
C {lab_pin.sym} 1320 1230 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 1320 1260 0 0 {name=l126 lab=VDD}
T {EN low: the pass device's gate to VDD} 1350 1235 0 0 0.15 0.15 {}
C {capa.sym} 1300 1400 0 0 {name=C4 value=\{200p*cscale\}}
C {lab_pin.sym} 1300 1370 0 0 {name=l127 lab=VREF}
C {lab_pin.sym} 1300 1430 0 0 {name=l128 lab=VSS}
T {VREF decoupling: the fast loop's dominant pole; 1 mA droops it 5 mV/ns while the loop turns} 1350 1375 0 0 0.15 0.15 {}
C {res.sym} 1300 1540 0 0 {name=R11 value=\{17.78k*rscale\}}
C {lab_pin.sym} 1300 1510 0 0 {name=l129 lab=VREF}
C {lab_pin.sym} 1300 1570 0 0 {name=l130 lab=Q}
T {R11 = 4*Rio: Vpk/R11 = 11.25 uA at tt; ideal x rscale, of the filter's kind} 1350 1515 0 0 0.15 0.15 {}
C {nfet.sym} 1300 1680 0 0 {name=N26 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1320 1650 0 0 {name=l131 lab=TI}
C {lab_pin.sym} 1280 1680 0 0 {name=l132 lab=NB}
C {lab_pin.sym} 1320 1710 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 1320 1680 0 0 {name=l134 lab=VSS}
T {current reference OTA's tail, about 10 uA} 1350 1655 0 0 0.15 0.15 {}
C {nfet.sym} 1300 1820 0 0 {name=N27 model=nmos_slvt nfin=4}
C {lab_pin.sym} 1320 1790 0 0 {name=l135 lab=AI}
C {lab_pin.sym} 1280 1820 0 0 {name=l136 lab=Q}
C {lab_pin.sym} 1320 1850 0 0 {name=l137 lab=TI}
C {lab_pin.sym} 1320 1820 0 0 {name=l138 lab=VSS}
T {Q on the diode side: Q up, GQ up, N31 sinks more} 1350 1795 0 0 0.15 0.15 {}
C {nfet.sym} 1800 0 0 0 {name=N28 model=nmos_slvt nfin=4}
C {lab_pin.sym} 1820 -30 0 0 {name=l139 lab=GQ}
C {lab_pin.sym} 1780 0 0 0 {name=l140 lab=VMID}
C {lab_pin.sym} 1820 30 0 0 {name=l141 lab=TI}
C {lab_pin.sym} 1820 0 0 0 {name=l142 lab=VSS}
C {pfet.sym} 1800 140 0 0 {name=N29 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1820 170 0 0 {name=l143 lab=AIA}
C {lab_pin.sym} 1780 140 0 0 {name=l144 lab=AI}
C {lab_pin.sym} 1820 110 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 1820 140 0 0 {name=l146 lab=VDD}
C {pfet.sym} 1800 280 0 0 {name=N30 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1820 310 0 0 {name=l147 lab=GQA}
C {lab_pin.sym} 1780 280 0 0 {name=l148 lab=AI}
C {lab_pin.sym} 1820 250 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 1820 280 0 0 {name=l150 lab=VDD}
C {capa.sym} 1800 420 0 0 {name=C5 value=\{200f*cscale\}}
C {lab_pin.sym} 1800 390 0 0 {name=l151 lab=GQ}
C {lab_pin.sym} 1800 450 0 0 {name=l152 lab=VSS}
T {current loop's dominant pole; also filters VREF's packet ripple out of the reference current} 1850 395 0 0 0.15 0.15 {}
C {nfet.sym} 1800 560 0 0 {name=N31 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1820 530 0 0 {name=l153 lab=Q}
C {lab_pin.sym} 1780 560 0 0 {name=l154 lab=GQ}
C {lab_pin.sym} 1820 590 0 0 {name=l155 lab=SQ}
C {lab_pin.sym} 1820 560 0 0 {name=l156 lab=VSS}
T {sinks Vpk/R11 at Q = VMID; R12 below it (0.1 V) makes the copy N32 deaf to its own Vds and lifts GQ near the OTA's diode level} 1850 535 0 0 0.15 0.15 {}
C {nfet.sym} 1800 700 0 0 {name=N32 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1820 670 0 0 {name=l157 lab=PD}
C {lab_pin.sym} 1780 700 0 0 {name=l158 lab=GQ}
C {lab_pin.sym} 1820 730 0 0 {name=l159 lab=SP}
C {lab_pin.sym} 1820 700 0 0 {name=l160 lab=VSS}
T {1:1 copy, degenerated by R13 like N31} 1850 675 0 0 0.15 0.15 {}
C {nfet.sym} 1800 840 0 0 {name=N33 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1820 810 0 0 {name=l161 lab=GQ}
C {lab_pin.sym} 1780 840 0 0 {name=l162 lab=VLL}
C {lab_pin.sym} 1820 870 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 1820 840 0 0 {name=l164 lab=VSS}
T {EN low: the ladder floats to VDD, so VLL turns this on and pulls GQ to VSS; EN high, VLL = 0.25 V leaves it off (under 0.1 uA)} 1850 815 0 0 0.15 0.15 {}
C {pfet.sym} 1800 980 0 0 {name=N34 model=pmos_lvt nfin=12}
C {lab_pin.sym} 1820 1010 0 0 {name=l165 lab=PDM}
C {lab_pin.sym} 1780 980 0 0 {name=l166 lab=PD}
C {lab_pin.sym} 1820 950 0 0 {name=l167 lab=VDD}
C {lab_pin.sym} 1820 980 0 0 {name=l168 lab=VDD}
T {IBGM mirror input, 12 fins lvt at 11.25 uA, under the cascode N35 at VLL (a low-voltage cascode mirror)} 1850 955 0 0 0.15 0.15 {}
C {pfet.sym} 1800 1120 0 0 {name=N35 model=pmos_lvt nfin=12}
C {lab_pin.sym} 1820 1150 0 0 {name=l169 lab=PD}
C {lab_pin.sym} 1780 1120 0 0 {name=l170 lab=VLL}
C {lab_pin.sym} 1820 1090 0 0 {name=l171 lab=PDM}
C {lab_pin.sym} 1820 1120 0 0 {name=l172 lab=VDD}
C {pfet.sym} 1800 1540 0 0 {name=N38 model=pmos_lvt nfin=24}
C {lab_pin.sym} 1820 1570 0 0 {name=l181 lab=IGM}
C {lab_pin.sym} 1780 1540 0 0 {name=l182 lab=PD}
C {lab_pin.sym} 1820 1510 0 0 {name=l183 lab=VDD}
C {lab_pin.sym} 1820 1540 0 0 {name=l184 lab=VDD}
T {IBGM: twice the input, with its cascode N39 at VLL} 1850 1515 0 0 0.15 0.15 {}
C {pfet.sym} 1800 1680 0 0 {name=N39 model=pmos_lvt nfin=24}
C {lab_pin.sym} 1820 1710 0 0 {name=l185 lab=IBGM}
C {lab_pin.sym} 1780 1680 0 0 {name=l186 lab=VLL}
C {lab_pin.sym} 1820 1650 0 0 {name=l187 lab=IGM}
C {lab_pin.sym} 1820 1680 0 0 {name=l188 lab=VDD}
C {pfet.sym} 1800 1820 0 0 {name=N40 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1820 1850 0 0 {name=l189 lab=PD}
C {lab_pin.sym} 1780 1820 0 0 {name=l190 lab=EN}
C {lab_pin.sym} 1820 1790 0 0 {name=l191 lab=VDD}
C {lab_pin.sym} 1820 1820 0 0 {name=l192 lab=VDD}
T {EN low: the IBGM mirror's gate to VDD} 1850 1795 0 0 0.15 0.15 {}
T {wire load (cwire) on every driven local net} 2300 -60 0 0 0.15 0.15 {}
C {capa.sym} 2300 280 0 0 {name=CW3 value=\{cwire\}}
C {lab_pin.sym} 2300 250 0 0 {name=l197 lab=NB}
C {lab_pin.sym} 2300 310 0 0 {name=l198 lab=VSS}
C {capa.sym} 2300 420 0 0 {name=CW4 value=\{cwire\}}
C {lab_pin.sym} 2300 390 0 0 {name=l199 lab=NBM}
C {lab_pin.sym} 2300 450 0 0 {name=l200 lab=VSS}
C {capa.sym} 2300 560 0 0 {name=CW5 value=\{cwire\}}
C {lab_pin.sym} 2300 530 0 0 {name=l201 lab=VHH}
C {lab_pin.sym} 2300 590 0 0 {name=l202 lab=VSS}
C {capa.sym} 2300 700 0 0 {name=CW6 value=\{cwire\}}
C {lab_pin.sym} 2300 670 0 0 {name=l203 lab=VH}
C {lab_pin.sym} 2300 730 0 0 {name=l204 lab=VSS}
C {capa.sym} 2300 840 0 0 {name=CW7 value=\{cwire\}}
C {lab_pin.sym} 2300 810 0 0 {name=l205 lab=VM}
C {lab_pin.sym} 2300 870 0 0 {name=l206 lab=VSS}
C {capa.sym} 2300 980 0 0 {name=CW8 value=\{cwire\}}
C {lab_pin.sym} 2300 950 0 0 {name=l207 lab=VL}
C {lab_pin.sym} 2300 1010 0 0 {name=l208 lab=VSS}
C {capa.sym} 2300 1120 0 0 {name=CW9 value=\{cwire\}}
C {lab_pin.sym} 2300 1090 0 0 {name=l209 lab=VLL}
C {lab_pin.sym} 2300 1150 0 0 {name=l210 lab=VSS}
C {capa.sym} 2300 1260 0 0 {name=CW10 value=\{cwire\}}
C {lab_pin.sym} 2300 1230 0 0 {name=l211 lab=LB}
C {lab_pin.sym} 2300 1290 0 0 {name=l212 lab=VSS}
C {capa.sym} 2300 1400 0 0 {name=CW11 value=\{cwire\}}
C {lab_pin.sym} 2300 1370 0 0 {name=l213 lab=TM}
C {lab_pin.sym} 2300 1430 0 0 {name=l214 lab=VSS}
C {capa.sym} 2300 1540 0 0 {name=CW12 value=\{cwire\}}
C {lab_pin.sym} 2300 1510 0 0 {name=l215 lab=AM}
C {lab_pin.sym} 2300 1570 0 0 {name=l216 lab=VSS}
C {capa.sym} 2300 1680 0 0 {name=CW13 value=\{cwire\}}
C {lab_pin.sym} 2300 1650 0 0 {name=l217 lab=TR}
C {lab_pin.sym} 2300 1710 0 0 {name=l218 lab=VSS}
C {capa.sym} 2300 1820 0 0 {name=CW14 value=\{cwire\}}
C {lab_pin.sym} 2300 1790 0 0 {name=l219 lab=AR}
C {lab_pin.sym} 2300 1850 0 0 {name=l220 lab=VSS}
C {capa.sym} 2600 0 0 0 {name=CW15 value=\{cwire\}}
C {lab_pin.sym} 2600 -30 0 0 {name=l221 lab=DV}
C {lab_pin.sym} 2600 30 0 0 {name=l222 lab=VSS}
C {capa.sym} 2600 140 0 0 {name=CW16 value=\{cwire\}}
C {lab_pin.sym} 2600 110 0 0 {name=l223 lab=Y}
C {lab_pin.sym} 2600 170 0 0 {name=l224 lab=VSS}
C {capa.sym} 2600 280 0 0 {name=CW17 value=\{cwire\}}
C {lab_pin.sym} 2600 250 0 0 {name=l225 lab=YB}
C {lab_pin.sym} 2600 310 0 0 {name=l226 lab=VSS}
C {capa.sym} 2600 420 0 0 {name=CW18 value=\{cwire\}}
C {lab_pin.sym} 2600 390 0 0 {name=l227 lab=PL}
C {lab_pin.sym} 2600 450 0 0 {name=l228 lab=VSS}
C {capa.sym} 2600 560 0 0 {name=CW19 value=\{cwire\}}
C {lab_pin.sym} 2600 530 0 0 {name=l229 lab=Q}
C {lab_pin.sym} 2600 590 0 0 {name=l230 lab=VSS}
C {capa.sym} 2600 700 0 0 {name=CW20 value=\{cwire\}}
C {lab_pin.sym} 2600 670 0 0 {name=l231 lab=TI}
C {lab_pin.sym} 2600 730 0 0 {name=l232 lab=VSS}
C {capa.sym} 2600 840 0 0 {name=CW21 value=\{cwire\}}
C {lab_pin.sym} 2600 810 0 0 {name=l233 lab=AI}
C {lab_pin.sym} 2600 870 0 0 {name=l234 lab=VSS}
C {capa.sym} 2600 980 0 0 {name=CW22 value=\{cwire\}}
C {lab_pin.sym} 2600 950 0 0 {name=l235 lab=PD}
C {lab_pin.sym} 2600 1010 0 0 {name=l236 lab=VSS}
C {capa.sym} 2600 1120 0 0 {name=CW23 value=\{cwire\}}
C {lab_pin.sym} 2600 1090 0 0 {name=l237 lab=PDM}
C {lab_pin.sym} 2600 1150 0 0 {name=l238 lab=VSS}
C {capa.sym} 2600 1400 0 0 {name=CW25 value=\{cwire\}}
C {lab_pin.sym} 2600 1370 0 0 {name=l241 lab=IGM}
C {lab_pin.sym} 2600 1430 0 0 {name=l242 lab=VSS}
C {capa.sym} 2600 1540 0 0 {name=CW26 value=\{cwire\}}
C {lab_pin.sym} 2600 1510 0 0 {name=l243 lab=IBIAS}
C {lab_pin.sym} 2600 1570 0 0 {name=l244 lab=VSS}
C {capa.sym} 2600 1680 0 0 {name=CW27 value=\{cwire\}}
C {lab_pin.sym} 2600 1650 0 0 {name=l245 lab=IBGM}
C {lab_pin.sym} 2600 1710 0 0 {name=l246 lab=VSS}
T {upper halves of the OTA loads: each load is two stacked lvt (a long device) for about twice the gain, so the
systematic offsets (output level against the diode level over the gain) fall to about 1 mV} 2900 -100 0 0 0.15 0.15 {}
C {pfet.sym} 2900 0 0 0 {name=N41 model=pmos_lvt nfin=12}
C {lab_pin.sym} 2920 -30 0 0 {name=l247 lab=AMA}
C {lab_pin.sym} 2880 0 0 0 {name=l248 lab=AM}
C {lab_pin.sym} 2920 30 0 0 {name=l249 lab=AM}
C {lab_pin.sym} 2920 0 0 0 {name=l250 lab=VDD}
C {pfet.sym} 2900 140 0 0 {name=N42 model=pmos_lvt nfin=12}
C {lab_pin.sym} 2920 110 0 0 {name=l251 lab=VMA}
C {lab_pin.sym} 2880 140 0 0 {name=l252 lab=AM}
C {lab_pin.sym} 2920 170 0 0 {name=l253 lab=VMID}
C {lab_pin.sym} 2920 140 0 0 {name=l254 lab=VDD}
C {pfet.sym} 2900 280 0 0 {name=N43 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2920 250 0 0 {name=l255 lab=ARA}
C {lab_pin.sym} 2880 280 0 0 {name=l256 lab=AR}
C {lab_pin.sym} 2920 310 0 0 {name=l257 lab=AR}
C {lab_pin.sym} 2920 280 0 0 {name=l258 lab=VDD}
C {pfet.sym} 2900 420 0 0 {name=N44 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2920 390 0 0 {name=l259 lab=G1A}
C {lab_pin.sym} 2880 420 0 0 {name=l260 lab=AR}
C {lab_pin.sym} 2920 450 0 0 {name=l261 lab=G1}
C {lab_pin.sym} 2920 420 0 0 {name=l262 lab=VDD}
C {pfet.sym} 2900 560 0 0 {name=N45 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2920 530 0 0 {name=l263 lab=AIA}
C {lab_pin.sym} 2880 560 0 0 {name=l264 lab=AI}
C {lab_pin.sym} 2920 590 0 0 {name=l265 lab=AI}
C {lab_pin.sym} 2920 560 0 0 {name=l266 lab=VDD}
C {pfet.sym} 2900 700 0 0 {name=N46 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2920 670 0 0 {name=l267 lab=GQA}
C {lab_pin.sym} 2880 700 0 0 {name=l268 lab=AI}
C {lab_pin.sym} 2920 730 0 0 {name=l269 lab=GQ}
C {lab_pin.sym} 2920 700 0 0 {name=l270 lab=VDD}
C {res.sym} 2900 840 0 0 {name=R12 value=\{8.9k*rscale\}}
C {lab_pin.sym} 2900 810 0 0 {name=l271 lab=SQ}
C {lab_pin.sym} 2900 870 0 0 {name=l272 lab=VSS}
T {0.1 V at Vpk/R11 (both scale with VDD/R)} 2950 815 0 0 0.15 0.15 {}
C {res.sym} 2900 980 0 0 {name=R13 value=\{8.9k*rscale\}}
C {lab_pin.sym} 2900 950 0 0 {name=l273 lab=SP}
C {lab_pin.sym} 2900 1010 0 0 {name=l274 lab=VSS}
C {capa.sym} 3200 0 0 0 {name=CW28 value=\{cwire\}}
C {lab_pin.sym} 3200 -30 0 0 {name=l275 lab=AMA}
C {lab_pin.sym} 3200 30 0 0 {name=l276 lab=VSS}
C {capa.sym} 3200 140 0 0 {name=CW29 value=\{cwire\}}
C {lab_pin.sym} 3200 110 0 0 {name=l277 lab=VMA}
C {lab_pin.sym} 3200 170 0 0 {name=l278 lab=VSS}
C {capa.sym} 3200 280 0 0 {name=CW30 value=\{cwire\}}
C {lab_pin.sym} 3200 250 0 0 {name=l279 lab=ARA}
C {lab_pin.sym} 3200 310 0 0 {name=l280 lab=VSS}
C {capa.sym} 3200 420 0 0 {name=CW31 value=\{cwire\}}
C {lab_pin.sym} 3200 390 0 0 {name=l281 lab=G1A}
C {lab_pin.sym} 3200 450 0 0 {name=l282 lab=VSS}
C {capa.sym} 3200 560 0 0 {name=CW32 value=\{cwire\}}
C {lab_pin.sym} 3200 530 0 0 {name=l283 lab=AIA}
C {lab_pin.sym} 3200 590 0 0 {name=l284 lab=VSS}
C {capa.sym} 3200 700 0 0 {name=CW33 value=\{cwire\}}
C {lab_pin.sym} 3200 670 0 0 {name=l285 lab=GQA}
C {lab_pin.sym} 3200 730 0 0 {name=l286 lab=VSS}
C {capa.sym} 3200 840 0 0 {name=CW34 value=\{cwire\}}
C {lab_pin.sym} 3200 810 0 0 {name=l287 lab=SQ}
C {lab_pin.sym} 3200 870 0 0 {name=l288 lab=VSS}
C {capa.sym} 3200 980 0 0 {name=CW35 value=\{cwire\}}
C {lab_pin.sym} 3200 950 0 0 {name=l289 lab=SP}
C {lab_pin.sym} 3200 1010 0 0 {name=l290 lab=VSS}
C {capa.sym} 3400 280 0 0 {name=CW36 value=\{cwire\}}
C {lab_pin.sym} 3400 250 0 0 {name=l291 lab=VREF}
C {lab_pin.sym} 3400 310 0 0 {name=l292 lab=VSS}
C {capa.sym} 3400 420 0 0 {name=CW37 value=\{cwire\}}
C {lab_pin.sym} 3400 390 0 0 {name=l293 lab=VMID}
C {lab_pin.sym} 3400 450 0 0 {name=l294 lab=VSS}
C {capa.sym} 3400 560 0 0 {name=CW38 value=\{cwire\}}
C {lab_pin.sym} 3400 530 0 0 {name=l295 lab=VMF}
C {lab_pin.sym} 3400 590 0 0 {name=l296 lab=VSS}
C {capa.sym} 3400 700 0 0 {name=CW39 value=\{cwire\}}
C {lab_pin.sym} 3400 670 0 0 {name=l297 lab=G1}
C {lab_pin.sym} 3400 730 0 0 {name=l298 lab=VSS}
C {capa.sym} 3400 840 0 0 {name=CW40 value=\{cwire\}}
C {lab_pin.sym} 3400 810 0 0 {name=l299 lab=GQ}
C {lab_pin.sym} 3400 870 0 0 {name=l300 lab=VSS}
C {res.sym} 3800 0 0 0 {name=R14 value=\{19.25k*rscale\}}
C {lab_pin.sym} 3800 -30 0 0 {name=l301 lab=VDD}
C {lab_pin.sym} 3800 30 0 0 {name=l302 lab=SB}
T {Rb: IBIAS = (VDD - VH)/Rb, 2/7 of VDD over 19.25k*rscale, so Icp*R carries neither the R spread nor Vpk's offsets} 3850 -25 0 0 0.15 0.15 {}
C {pfet.sym} 3800 140 0 0 {name=N85 model=pmos_slvt nfin=48}
C {lab_pin.sym} 3820 170 0 0 {name=l303 lab=IBIAS}
C {lab_pin.sym} 3780 140 0 0 {name=l304 lab=PB}
C {lab_pin.sym} 3820 110 0 0 {name=l305 lab=SB}
C {lab_pin.sym} 3820 140 0 0 {name=l306 lab=VDD}
T {pass device in series with Rb: the loop holds Rb's drop, so its threshold drops out; 48 slvt fins still carry the current at 25 mV of Vsd (a 0.45 V pin)} 3850 115 0 0 0.15 0.15 {}
C {capa.sym} 3800 280 0 0 {name=C6 value=\{200f*cscale\}}
C {lab_pin.sym} 3800 250 0 0 {name=l307 lab=PB}
C {lab_pin.sym} 3800 310 0 0 {name=l308 lab=VDD}
T {loop's dominant pole, to VDD so that PB follows the supply} 3850 255 0 0 0.15 0.15 {}
C {pfet.sym} 3800 420 0 0 {name=N86 model=pmos_rvt nfin=1}
C {lab_pin.sym} 3820 450 0 0 {name=l309 lab=PB}
C {lab_pin.sym} 3780 420 0 0 {name=l310 lab=EN}
C {lab_pin.sym} 3820 390 0 0 {name=l311 lab=VDD}
C {lab_pin.sym} 3820 420 0 0 {name=l312 lab=VDD}
T {EN low: pass device off} 3850 395 0 0 0.15 0.15 {}
C {pfet.sym} 4400 1120 0 0 {name=N87 model=pmos_rvt nfin=1}
C {lab_pin.sym} 4420 1150 0 0 {name=l491 lab=TB}
C {lab_pin.sym} 4380 1120 0 0 {name=l492 lab=EN}
C {lab_pin.sym} 4420 1090 0 0 {name=l493 lab=VDD}
C {lab_pin.sym} 4420 1120 0 0 {name=l494 lab=VDD}
T {EN low: the tail node to VDD; with the rvt pair off it floats, and the operating point at ss, -40 C fails} 4450 1095 0 0 0.15 0.15 {}
C {nfet.sym} 3800 560 0 0 {name=N47 model=nmos_lvt nfin=4}
C {lab_pin.sym} 3820 530 0 0 {name=l313 lab=TB}
C {lab_pin.sym} 3780 560 0 0 {name=l314 lab=NB}
C {lab_pin.sym} 3820 590 0 0 {name=l315 lab=TBM}
C {lab_pin.sym} 3820 560 0 0 {name=l316 lab=VSS}
T {IBIAS amplifier's tail, two stacked 4-fin lvt like the NB diode: about 10 uA} 3850 535 0 0 0.15 0.15 {}
C {nfet.sym} 3800 700 0 0 {name=N48 model=nmos_lvt nfin=4}
C {lab_pin.sym} 3820 670 0 0 {name=l317 lab=TBM}
C {lab_pin.sym} 3780 700 0 0 {name=l318 lab=NB}
C {lab_pin.sym} 3820 730 0 0 {name=l319 lab=VSS}
C {lab_pin.sym} 3820 700 0 0 {name=l320 lab=VSS}
T {VH side of the pair, 16 one-fin rvt instances: the offset is 21 mV/4 = 5.3 mV, 2.7 % of Rb's 0.2 V (one draw an instance); rvt leaves the tail node low enough at a 0.5 V common mode} 3850 815 0 0 0.15 0.15 {}
C {nfet.sym} 3800 840 0 0 {name=N49 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3820 810 0 0 {name=l321 lab=AB}
C {lab_pin.sym} 3780 840 0 0 {name=l322 lab=VH}
C {lab_pin.sym} 3820 870 0 0 {name=l323 lab=TB}
C {lab_pin.sym} 3820 840 0 0 {name=l324 lab=VSS}
C {nfet.sym} 3800 980 0 0 {name=N50 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3820 950 0 0 {name=l325 lab=AB}
C {lab_pin.sym} 3780 980 0 0 {name=l326 lab=VH}
C {lab_pin.sym} 3820 1010 0 0 {name=l327 lab=TB}
C {lab_pin.sym} 3820 980 0 0 {name=l328 lab=VSS}
C {nfet.sym} 3800 1120 0 0 {name=N51 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3820 1090 0 0 {name=l329 lab=AB}
C {lab_pin.sym} 3780 1120 0 0 {name=l330 lab=VH}
C {lab_pin.sym} 3820 1150 0 0 {name=l331 lab=TB}
C {lab_pin.sym} 3820 1120 0 0 {name=l332 lab=VSS}
C {nfet.sym} 3800 1260 0 0 {name=N52 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3820 1230 0 0 {name=l333 lab=AB}
C {lab_pin.sym} 3780 1260 0 0 {name=l334 lab=VH}
C {lab_pin.sym} 3820 1290 0 0 {name=l335 lab=TB}
C {lab_pin.sym} 3820 1260 0 0 {name=l336 lab=VSS}
C {nfet.sym} 3800 1400 0 0 {name=N53 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3820 1370 0 0 {name=l337 lab=AB}
C {lab_pin.sym} 3780 1400 0 0 {name=l338 lab=VH}
C {lab_pin.sym} 3820 1430 0 0 {name=l339 lab=TB}
C {lab_pin.sym} 3820 1400 0 0 {name=l340 lab=VSS}
C {nfet.sym} 3800 1540 0 0 {name=N54 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3820 1510 0 0 {name=l341 lab=AB}
C {lab_pin.sym} 3780 1540 0 0 {name=l342 lab=VH}
C {lab_pin.sym} 3820 1570 0 0 {name=l343 lab=TB}
C {lab_pin.sym} 3820 1540 0 0 {name=l344 lab=VSS}
C {nfet.sym} 3800 1680 0 0 {name=N55 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3820 1650 0 0 {name=l345 lab=AB}
C {lab_pin.sym} 3780 1680 0 0 {name=l346 lab=VH}
C {lab_pin.sym} 3820 1710 0 0 {name=l347 lab=TB}
C {lab_pin.sym} 3820 1680 0 0 {name=l348 lab=VSS}
C {nfet.sym} 3800 1820 0 0 {name=N56 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3820 1790 0 0 {name=l349 lab=AB}
C {lab_pin.sym} 3780 1820 0 0 {name=l350 lab=VH}
C {lab_pin.sym} 3820 1850 0 0 {name=l351 lab=TB}
C {lab_pin.sym} 3820 1820 0 0 {name=l352 lab=VSS}
C {nfet.sym} 3800 1960 0 0 {name=N57 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3820 1930 0 0 {name=l353 lab=AB}
C {lab_pin.sym} 3780 1960 0 0 {name=l354 lab=VH}
C {lab_pin.sym} 3820 1990 0 0 {name=l355 lab=TB}
C {lab_pin.sym} 3820 1960 0 0 {name=l356 lab=VSS}
C {nfet.sym} 3800 2100 0 0 {name=N58 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3820 2070 0 0 {name=l357 lab=AB}
C {lab_pin.sym} 3780 2100 0 0 {name=l358 lab=VH}
C {lab_pin.sym} 3820 2130 0 0 {name=l359 lab=TB}
C {lab_pin.sym} 3820 2100 0 0 {name=l360 lab=VSS}
C {nfet.sym} 3800 2240 0 0 {name=N59 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3820 2210 0 0 {name=l361 lab=AB}
C {lab_pin.sym} 3780 2240 0 0 {name=l362 lab=VH}
C {lab_pin.sym} 3820 2270 0 0 {name=l363 lab=TB}
C {lab_pin.sym} 3820 2240 0 0 {name=l364 lab=VSS}
C {nfet.sym} 3800 2380 0 0 {name=N60 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3820 2350 0 0 {name=l365 lab=AB}
C {lab_pin.sym} 3780 2380 0 0 {name=l366 lab=VH}
C {lab_pin.sym} 3820 2410 0 0 {name=l367 lab=TB}
C {lab_pin.sym} 3820 2380 0 0 {name=l368 lab=VSS}
C {nfet.sym} 3800 2520 0 0 {name=N61 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3820 2490 0 0 {name=l369 lab=AB}
C {lab_pin.sym} 3780 2520 0 0 {name=l370 lab=VH}
C {lab_pin.sym} 3820 2550 0 0 {name=l371 lab=TB}
C {lab_pin.sym} 3820 2520 0 0 {name=l372 lab=VSS}
C {nfet.sym} 3800 2660 0 0 {name=N62 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3820 2630 0 0 {name=l373 lab=AB}
C {lab_pin.sym} 3780 2660 0 0 {name=l374 lab=VH}
C {lab_pin.sym} 3820 2690 0 0 {name=l375 lab=TB}
C {lab_pin.sym} 3820 2660 0 0 {name=l376 lab=VSS}
C {nfet.sym} 3800 2800 0 0 {name=N63 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3820 2770 0 0 {name=l377 lab=AB}
C {lab_pin.sym} 3780 2800 0 0 {name=l378 lab=VH}
C {lab_pin.sym} 3820 2830 0 0 {name=l379 lab=TB}
C {lab_pin.sym} 3820 2800 0 0 {name=l380 lab=VSS}
C {nfet.sym} 3800 2940 0 0 {name=N64 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3820 2910 0 0 {name=l381 lab=AB}
C {lab_pin.sym} 3780 2940 0 0 {name=l382 lab=VH}
C {lab_pin.sym} 3820 2970 0 0 {name=l383 lab=TB}
C {lab_pin.sym} 3820 2940 0 0 {name=l384 lab=VSS}
T {SB side, 16 instances: SB up, PB down, more current through Rb} 3850 3055 0 0 0.15 0.15 {}
C {nfet.sym} 3800 3080 0 0 {name=N65 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3820 3050 0 0 {name=l385 lab=PB}
C {lab_pin.sym} 3780 3080 0 0 {name=l386 lab=SB}
C {lab_pin.sym} 3820 3110 0 0 {name=l387 lab=TB}
C {lab_pin.sym} 3820 3080 0 0 {name=l388 lab=VSS}
C {nfet.sym} 3800 3220 0 0 {name=N66 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3820 3190 0 0 {name=l389 lab=PB}
C {lab_pin.sym} 3780 3220 0 0 {name=l390 lab=SB}
C {lab_pin.sym} 3820 3250 0 0 {name=l391 lab=TB}
C {lab_pin.sym} 3820 3220 0 0 {name=l392 lab=VSS}
C {nfet.sym} 3800 3360 0 0 {name=N67 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3820 3330 0 0 {name=l393 lab=PB}
C {lab_pin.sym} 3780 3360 0 0 {name=l394 lab=SB}
C {lab_pin.sym} 3820 3390 0 0 {name=l395 lab=TB}
C {lab_pin.sym} 3820 3360 0 0 {name=l396 lab=VSS}
C {nfet.sym} 3800 3500 0 0 {name=N68 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3820 3470 0 0 {name=l397 lab=PB}
C {lab_pin.sym} 3780 3500 0 0 {name=l398 lab=SB}
C {lab_pin.sym} 3820 3530 0 0 {name=l399 lab=TB}
C {lab_pin.sym} 3820 3500 0 0 {name=l400 lab=VSS}
C {nfet.sym} 3800 3640 0 0 {name=N69 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3820 3610 0 0 {name=l401 lab=PB}
C {lab_pin.sym} 3780 3640 0 0 {name=l402 lab=SB}
C {lab_pin.sym} 3820 3670 0 0 {name=l403 lab=TB}
C {lab_pin.sym} 3820 3640 0 0 {name=l404 lab=VSS}
C {nfet.sym} 3800 3780 0 0 {name=N70 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3820 3750 0 0 {name=l405 lab=PB}
C {lab_pin.sym} 3780 3780 0 0 {name=l406 lab=SB}
C {lab_pin.sym} 3820 3810 0 0 {name=l407 lab=TB}
C {lab_pin.sym} 3820 3780 0 0 {name=l408 lab=VSS}
C {nfet.sym} 3800 3920 0 0 {name=N71 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3820 3890 0 0 {name=l409 lab=PB}
C {lab_pin.sym} 3780 3920 0 0 {name=l410 lab=SB}
C {lab_pin.sym} 3820 3950 0 0 {name=l411 lab=TB}
C {lab_pin.sym} 3820 3920 0 0 {name=l412 lab=VSS}
C {nfet.sym} 3800 4060 0 0 {name=N72 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3820 4030 0 0 {name=l413 lab=PB}
C {lab_pin.sym} 3780 4060 0 0 {name=l414 lab=SB}
C {lab_pin.sym} 3820 4090 0 0 {name=l415 lab=TB}
C {lab_pin.sym} 3820 4060 0 0 {name=l416 lab=VSS}
C {nfet.sym} 3800 4200 0 0 {name=N73 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3820 4170 0 0 {name=l417 lab=PB}
C {lab_pin.sym} 3780 4200 0 0 {name=l418 lab=SB}
C {lab_pin.sym} 3820 4230 0 0 {name=l419 lab=TB}
C {lab_pin.sym} 3820 4200 0 0 {name=l420 lab=VSS}
C {nfet.sym} 3800 4340 0 0 {name=N74 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3820 4310 0 0 {name=l421 lab=PB}
C {lab_pin.sym} 3780 4340 0 0 {name=l422 lab=SB}
C {lab_pin.sym} 3820 4370 0 0 {name=l423 lab=TB}
C {lab_pin.sym} 3820 4340 0 0 {name=l424 lab=VSS}
C {nfet.sym} 3800 4480 0 0 {name=N75 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3820 4450 0 0 {name=l425 lab=PB}
C {lab_pin.sym} 3780 4480 0 0 {name=l426 lab=SB}
C {lab_pin.sym} 3820 4510 0 0 {name=l427 lab=TB}
C {lab_pin.sym} 3820 4480 0 0 {name=l428 lab=VSS}
C {nfet.sym} 3800 4620 0 0 {name=N76 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3820 4590 0 0 {name=l429 lab=PB}
C {lab_pin.sym} 3780 4620 0 0 {name=l430 lab=SB}
C {lab_pin.sym} 3820 4650 0 0 {name=l431 lab=TB}
C {lab_pin.sym} 3820 4620 0 0 {name=l432 lab=VSS}
C {nfet.sym} 3800 4760 0 0 {name=N77 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3820 4730 0 0 {name=l433 lab=PB}
C {lab_pin.sym} 3780 4760 0 0 {name=l434 lab=SB}
C {lab_pin.sym} 3820 4790 0 0 {name=l435 lab=TB}
C {lab_pin.sym} 3820 4760 0 0 {name=l436 lab=VSS}
C {nfet.sym} 3800 4900 0 0 {name=N78 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3820 4870 0 0 {name=l437 lab=PB}
C {lab_pin.sym} 3780 4900 0 0 {name=l438 lab=SB}
C {lab_pin.sym} 3820 4930 0 0 {name=l439 lab=TB}
C {lab_pin.sym} 3820 4900 0 0 {name=l440 lab=VSS}
C {nfet.sym} 3800 5040 0 0 {name=N79 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3820 5010 0 0 {name=l441 lab=PB}
C {lab_pin.sym} 3780 5040 0 0 {name=l442 lab=SB}
C {lab_pin.sym} 3820 5070 0 0 {name=l443 lab=TB}
C {lab_pin.sym} 3820 5040 0 0 {name=l444 lab=VSS}
C {nfet.sym} 3800 5180 0 0 {name=N80 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3820 5150 0 0 {name=l445 lab=PB}
C {lab_pin.sym} 3780 5180 0 0 {name=l446 lab=SB}
C {lab_pin.sym} 3820 5210 0 0 {name=l447 lab=TB}
C {lab_pin.sym} 3820 5180 0 0 {name=l448 lab=VSS}
T {load degeneration, about 0.16 V at 2.4 uA (gm*R near 3): the loads' share falls to about 1.2 %} 4450 -25 0 0 0.15 0.15 {}
C {res.sym} 4400 0 0 0 {name=R15 value=\{60k*rscale\}}
C {lab_pin.sym} 4400 -30 0 0 {name=l449 lab=VDD}
C {lab_pin.sym} 4400 30 0 0 {name=l450 lab=LA1}
C {res.sym} 4400 140 0 0 {name=R16 value=\{60k*rscale\}}
C {lab_pin.sym} 4400 110 0 0 {name=l451 lab=VDD}
C {lab_pin.sym} 4400 170 0 0 {name=l452 lab=LA2}
C {res.sym} 4400 280 0 0 {name=R17 value=\{60k*rscale\}}
C {lab_pin.sym} 4400 250 0 0 {name=l453 lab=VDD}
C {lab_pin.sym} 4400 310 0 0 {name=l454 lab=LB1}
C {res.sym} 4400 420 0 0 {name=R18 value=\{60k*rscale\}}
C {lab_pin.sym} 4400 390 0 0 {name=l455 lab=VDD}
C {lab_pin.sym} 4400 450 0 0 {name=l456 lab=LB2}
T {loads, two 4-fin slvt a side (slvt keeps AB above the tail node)} 4450 535 0 0 0.15 0.15 {}
C {pfet.sym} 4400 560 0 0 {name=N81 model=pmos_slvt nfin=4}
C {lab_pin.sym} 4420 590 0 0 {name=l457 lab=AB}
C {lab_pin.sym} 4380 560 0 0 {name=l458 lab=AB}
C {lab_pin.sym} 4420 530 0 0 {name=l459 lab=LA1}
C {lab_pin.sym} 4420 560 0 0 {name=l460 lab=VDD}
C {pfet.sym} 4400 700 0 0 {name=N82 model=pmos_slvt nfin=4}
C {lab_pin.sym} 4420 730 0 0 {name=l461 lab=AB}
C {lab_pin.sym} 4380 700 0 0 {name=l462 lab=AB}
C {lab_pin.sym} 4420 670 0 0 {name=l463 lab=LA2}
C {lab_pin.sym} 4420 700 0 0 {name=l464 lab=VDD}
C {pfet.sym} 4400 840 0 0 {name=N83 model=pmos_slvt nfin=4}
C {lab_pin.sym} 4420 870 0 0 {name=l465 lab=PB}
C {lab_pin.sym} 4380 840 0 0 {name=l466 lab=AB}
C {lab_pin.sym} 4420 810 0 0 {name=l467 lab=LB1}
C {lab_pin.sym} 4420 840 0 0 {name=l468 lab=VDD}
C {pfet.sym} 4400 980 0 0 {name=N84 model=pmos_slvt nfin=4}
C {lab_pin.sym} 4420 1010 0 0 {name=l469 lab=PB}
C {lab_pin.sym} 4380 980 0 0 {name=l470 lab=AB}
C {lab_pin.sym} 4420 950 0 0 {name=l471 lab=LB2}
C {lab_pin.sym} 4420 980 0 0 {name=l472 lab=VDD}
C {capa.sym} 4800 0 0 0 {name=CW41 value=\{cwire\}}
C {lab_pin.sym} 4800 -30 0 0 {name=l473 lab=SB}
C {lab_pin.sym} 4800 30 0 0 {name=l474 lab=VSS}
C {capa.sym} 4800 140 0 0 {name=CW42 value=\{cwire\}}
C {lab_pin.sym} 4800 110 0 0 {name=l475 lab=PB}
C {lab_pin.sym} 4800 170 0 0 {name=l476 lab=VSS}
C {capa.sym} 4800 280 0 0 {name=CW43 value=\{cwire\}}
C {lab_pin.sym} 4800 250 0 0 {name=l477 lab=TB}
C {lab_pin.sym} 4800 310 0 0 {name=l478 lab=VSS}
C {capa.sym} 4800 420 0 0 {name=CW44 value=\{cwire\}}
C {lab_pin.sym} 4800 390 0 0 {name=l479 lab=TBM}
C {lab_pin.sym} 4800 450 0 0 {name=l480 lab=VSS}
C {capa.sym} 4800 560 0 0 {name=CW45 value=\{cwire\}}
C {lab_pin.sym} 4800 530 0 0 {name=l481 lab=AB}
C {lab_pin.sym} 4800 590 0 0 {name=l482 lab=VSS}
C {capa.sym} 4800 700 0 0 {name=CW46 value=\{cwire\}}
C {lab_pin.sym} 4800 670 0 0 {name=l483 lab=LA1}
C {lab_pin.sym} 4800 730 0 0 {name=l484 lab=VSS}
C {capa.sym} 4800 840 0 0 {name=CW47 value=\{cwire\}}
C {lab_pin.sym} 4800 810 0 0 {name=l485 lab=LA2}
C {lab_pin.sym} 4800 870 0 0 {name=l486 lab=VSS}
C {capa.sym} 4800 980 0 0 {name=CW48 value=\{cwire\}}
C {lab_pin.sym} 4800 950 0 0 {name=l487 lab=LB1}
C {lab_pin.sym} 4800 1010 0 0 {name=l488 lab=VSS}
C {capa.sym} 4800 1120 0 0 {name=CW49 value=\{cwire\}}
C {lab_pin.sym} 4800 1090 0 0 {name=l489 lab=LB2}
C {lab_pin.sym} 4800 1150 0 0 {name=l490 lab=VSS}
C {nfet.sym} 5000 300 0 0 {name=N88 model=nmos_slvt nfin=4}
C {lab_pin.sym} 5020 270 0 0 {name=l495 lab=VMF}
C {lab_pin.sym} 4980 300 0 0 {name=l496 lab=FASTB}
C {lab_pin.sym} 5020 330 0 0 {name=l497 lab=VMF}
C {lab_pin.sym} 5020 300 0 0 {name=l498 lab=VSS}
T {dummy, half of N8: takes back the channel charge N8 leaves on VMF at FAST's fall (VMF -21 -> -4 uV at tt)} 5050 285 0 0 0.15 0.15 {}
C {pfet.sym} 5000 0 0 0 {name=N89 model=pmos_lvt nfin=1}
C {lab_pin.sym} 5020 -30 0 0 {name=l499 lab=VDD}
C {lab_pin.sym} 4980 0 0 0 {name=l500 lab=FAST}
C {lab_pin.sym} 5020 30 0 0 {name=l501 lab=FASTB}
C {lab_pin.sym} 5020 0 0 0 {name=l502 lab=VDD}
C {nfet.sym} 5000 120 0 0 {name=N90 model=nmos_lvt nfin=1}
C {lab_pin.sym} 5020 90 0 0 {name=l503 lab=FASTB}
C {lab_pin.sym} 4980 120 0 0 {name=l504 lab=FAST}
C {lab_pin.sym} 5020 150 0 0 {name=l505 lab=VSS}
C {lab_pin.sym} 5020 120 0 0 {name=l506 lab=VSS}
T {dummy's gate drive} 5050 -15 0 0 0.15 0.15 {}
