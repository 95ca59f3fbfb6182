v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring: three-stage single-ended current-starved ring oscillator with 3-bit parallel-PMOS bands (architecture, Blocks and ports: ring).
Ports: VTUNE B2 B1 B0 OSC VDD VSS. VTUNE is the fine input; B2..B0 are the band bits, static levels from the logic, active high.
Polarity (architecture, Polarity): higher VTUNE is a faster ring; BAND 0 (B2..B0 = 000) is the slowest, BAND 7 the fastest.
How it works: every stage is a 32-fin slvt inverter starved by a 32-fin lvt PMOS header (gate VP) and a 32-fin lvt NMOS footer (gate VN).
VN is a diode that sums two currents, mirrored 32:6 into the stages: the band current from the band mirror, and the fine current of a degenerated pair.
Fine: NI1/NI2 compare VTUNE with VRI = 4/7 VDD (the centre of VLL..VHH, from the ratiometric divider RDA/RDB); RD (25k) sets the gain,
so the fine current rises as (VTUNE - VRI)/RD over the outer window and saturates towards 0 and VDD (this bounds the top frequency).
Band: the master of the band mirror is a 3-fin PMOS diode plus PMOS segments of 1, 2 and 4 fins; each segment is in series with a PMOS switch
whose gate is its band bit directly: a bit high switches its segment out of the master, so the same master current gives more output current.
So the band devices need no inverted bit and the leaf holds no gate. Band current = Iref * 6/(3 + segments left in): BAND 0 keeps a current of
Iref*6/10, the keep-alive that runs the ring at VTUNE = 0 (the FLL's reset state). Iref is RREF into a 1-fin lvt diode near its
zero-temperature-coefficient point, which holds the band currents flat over temperature (the drift room of the outer window).
Loads: each stage node carries a 24-fin lvt dummy inverter (gate capacitance that does not spread with cscale); OSC is a 4-fin rvt inverter on R3
(drives D2's clock and the buffer). Starving devices are single: a stacked pair (tried at tt on an ideal bias current) compressed f at high current.
Budget (architecture, Loop budgets): 2.0 mW at 7.5 GHz, tt; fine gain spread at most 4:1; 40 transistors (design review L3: 45 at most).} -200 -1000 0 0 0.25 0.25 {}
C {ipin.sym} -200 -270 0 0 {name=p1 lab=VTUNE}
C {ipin.sym} -200 -240 0 0 {name=p2 lab=B2}
C {ipin.sym} -200 -210 0 0 {name=p3 lab=B1}
C {ipin.sym} -200 -180 0 0 {name=p4 lab=B0}
C {opin.sym} -200 -150 0 0 {name=p5 lab=OSC}
C {iopin.sym} -200 -120 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 -90 0 0 {name=p7 lab=VSS}
C {res.sym} 200 -200 0 0 {name=RREF value=\{24k*rscale\}}
C {lab_pin.sym} 200 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 200 -170 0 0 {name=l2 lab=VNB}
T {Iref = (VDD - VGS)/RREF, about 12 uA at tt} 240 -210 0 0 0.2 0.2 {}
C {nfet.sym} 200 0 0 0 {name=NREF model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 -30 0 0 {name=l3 lab=VNB}
C {lab_pin.sym} 180 0 0 0 {name=l4 lab=VNB}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=VSS}
T {reference diode, 1 fin: about 12 uA a fin, near the lvt zero-TC point} 240 -10 0 0 0.2 0.2 {}
C {capa.sym} 200 160 0 0 {name=CNB value=\{50f*cscale\}}
C {lab_pin.sym} 200 130 0 0 {name=l7 lab=VNB}
C {lab_pin.sym} 200 190 0 0 {name=l8 lab=VSS}
T {filters VNB, the gate of the tails and of the band master sink} 240 150 0 0 0.2 0.2 {}
C {res.sym} 600 -200 0 0 {name=RDA value=\{150k*rscale\}}
C {lab_pin.sym} 600 -230 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 600 -170 0 0 {name=l10 lab=VRI}
C {res.sym} 600 -40 0 0 {name=RDB value=\{200k*rscale\}}
C {lab_pin.sym} 600 -70 0 0 {name=l11 lab=VRI}
C {lab_pin.sym} 600 -10 0 0 {name=l12 lab=VSS}
T {VRI = 4/7 VDD (0.40 V at 0.70 V): the pair balances at the centre of the window; 2 uA} 640 -210 0 0 0.2 0.2 {}
C {nfet.sym} 600 160 0 0 {name=NT1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 130 0 0 {name=l13 lab=SA}
C {lab_pin.sym} 580 160 0 0 {name=l14 lab=VNB}
C {lab_pin.sym} 620 190 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 620 160 0 0 {name=l16 lab=VSS}
C {nfet.sym} 600 320 0 0 {name=NT2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 290 0 0 {name=l17 lab=SB}
C {lab_pin.sym} 580 320 0 0 {name=l18 lab=VNB}
C {lab_pin.sym} 620 350 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 620 320 0 0 {name=l20 lab=VSS}
T {pair tails, 1 fin each: about Iref each (9 uA at tt, less Vds than the diode)} 640 150 0 0 0.2 0.2 {}
C {res.sym} 600 480 0 0 {name=RD value=\{25k*rscale\}}
C {lab_pin.sym} 600 450 0 0 {name=l21 lab=SA}
C {lab_pin.sym} 600 510 0 0 {name=l22 lab=SB}
T {degeneration: fine gain about 1/RD, so Kring holds over the window and temperature} 640 470 0 0 0.2 0.2 {}
C {nfet.sym} 1000 -200 0 0 {name=NI1 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1020 -230 0 0 {name=l23 lab=VPF}
C {lab_pin.sym} 980 -200 0 0 {name=l24 lab=VTUNE}
C {lab_pin.sym} 1020 -170 0 0 {name=l25 lab=SA}
C {lab_pin.sym} 1020 -200 0 0 {name=l26 lab=VSS}
C {nfet.sym} 1000 -40 0 0 {name=NI2 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1020 -70 0 0 {name=l27 lab=VPG}
C {lab_pin.sym} 980 -40 0 0 {name=l28 lab=VRI}
C {lab_pin.sym} 1020 -10 0 0 {name=l29 lab=SB}
C {lab_pin.sym} 1020 -40 0 0 {name=l30 lab=VSS}
T {input pair, slvt 2 fins: low VGS so the tails keep headroom at VLL} 1040 -210 0 0 0.2 0.2 {}
C {pfet.sym} 1000 160 0 0 {name=NPF model=pmos_lvt nfin=8}
C {lab_pin.sym} 1020 130 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 980 160 0 0 {name=l32 lab=VPF}
C {lab_pin.sym} 1020 190 0 0 {name=l33 lab=VPF}
C {lab_pin.sym} 1020 160 0 0 {name=l34 lab=VDD}
C {pfet.sym} 1000 320 0 0 {name=NPG model=pmos_lvt nfin=8}
C {lab_pin.sym} 1020 290 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 980 320 0 0 {name=l36 lab=VPG}
C {lab_pin.sym} 1020 350 0 0 {name=l37 lab=VPG}
C {lab_pin.sym} 1020 320 0 0 {name=l38 lab=VDD}
T {pair loads, 8-fin diodes: low VSG keeps NI1 saturated up to VHH; equal drains on both sides (no DIBL offset)} 1040 150 0 0 0.2 0.2 {}
C {pfet.sym} 1000 480 0 0 {name=NPFO model=pmos_lvt nfin=8}
C {lab_pin.sym} 1020 450 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 980 480 0 0 {name=l40 lab=VPF}
C {lab_pin.sym} 1020 510 0 0 {name=l41 lab=VN}
C {lab_pin.sym} 1020 480 0 0 {name=l42 lab=VDD}
T {fine current 1:1 into the sum diode VN} 1040 470 0 0 0.2 0.2 {}
C {nfet.sym} 1400 -200 0 0 {name=NB1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 -230 0 0 {name=l43 lab=VPB}
C {lab_pin.sym} 1380 -200 0 0 {name=l44 lab=VNB}
C {lab_pin.sym} 1420 -170 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1420 -200 0 0 {name=l46 lab=VSS}
T {band master current: Iref} 1440 -210 0 0 0.2 0.2 {}
C {pfet.sym} 1400 -40 0 0 {name=NPB0 model=pmos_lvt nfin=3}
C {lab_pin.sym} 1420 -70 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1380 -40 0 0 {name=l48 lab=VPB}
C {lab_pin.sym} 1420 -10 0 0 {name=l49 lab=VPB}
C {lab_pin.sym} 1420 -40 0 0 {name=l50 lab=VDD}
T {band master base, 3 fins: BAND 7 (all segments out) gives 2 Iref, BAND 0 0.6 Iref} 1440 -50 0 0 0.2 0.2 {}
C {pfet.sym} 1400 120 0 0 {name=NPS0 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 90 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1380 120 0 0 {name=l52 lab=VPB}
C {lab_pin.sym} 1420 150 0 0 {name=l53 lab=XB0}
C {lab_pin.sym} 1420 120 0 0 {name=l54 lab=VDD}
C {pfet.sym} 1400 280 0 0 {name=NPW0 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 250 0 0 {name=l55 lab=XB0}
C {lab_pin.sym} 1380 280 0 0 {name=l56 lab=B0}
C {lab_pin.sym} 1420 310 0 0 {name=l57 lab=VPB}
C {lab_pin.sym} 1420 280 0 0 {name=l58 lab=VDD}
T {bit 0: segment 1 fin, switch 1 fin (on while B0 is low)} 1440 110 0 0 0.2 0.2 {}
C {pfet.sym} 1800 120 0 0 {name=NPS1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1820 90 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1780 120 0 0 {name=l60 lab=VPB}
C {lab_pin.sym} 1820 150 0 0 {name=l61 lab=XB1}
C {lab_pin.sym} 1820 120 0 0 {name=l62 lab=VDD}
C {pfet.sym} 1800 280 0 0 {name=NPW1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1820 250 0 0 {name=l63 lab=XB1}
C {lab_pin.sym} 1780 280 0 0 {name=l64 lab=B1}
C {lab_pin.sym} 1820 310 0 0 {name=l65 lab=VPB}
C {lab_pin.sym} 1820 280 0 0 {name=l66 lab=VDD}
T {bit 1: segment 2 fins, switch 2 fins} 1840 110 0 0 0.2 0.2 {}
C {pfet.sym} 2200 120 0 0 {name=NPS2 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2220 90 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 2180 120 0 0 {name=l68 lab=VPB}
C {lab_pin.sym} 2220 150 0 0 {name=l69 lab=XB2}
C {lab_pin.sym} 2220 120 0 0 {name=l70 lab=VDD}
C {pfet.sym} 2200 280 0 0 {name=NPW2 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2220 250 0 0 {name=l71 lab=XB2}
C {lab_pin.sym} 2180 280 0 0 {name=l72 lab=B2}
C {lab_pin.sym} 2220 310 0 0 {name=l73 lab=VPB}
C {lab_pin.sym} 2220 280 0 0 {name=l74 lab=VDD}
T {bit 2: segment 4 fins, switch 4 fins} 2240 110 0 0 0.2 0.2 {}
C {capa.sym} 1800 -200 0 0 {name=CPB value=\{50f*cscale\}}
C {lab_pin.sym} 1800 -230 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 1800 -170 0 0 {name=l76 lab=VPB}
C {pfet.sym} 1800 -40 0 0 {name=NPBO model=pmos_lvt nfin=6}
C {lab_pin.sym} 1820 -70 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1780 -40 0 0 {name=l78 lab=VPB}
C {lab_pin.sym} 1820 -10 0 0 {name=l79 lab=VN}
C {lab_pin.sym} 1820 -40 0 0 {name=l80 lab=VDD}
T {band output, 6 fins: Iref*6/(3..10 fins of master) into VN} 1840 -50 0 0 0.2 0.2 {}
C {nfet.sym} 2600 -200 0 0 {name=NVN model=nmos_lvt nfin=6}
C {lab_pin.sym} 2620 -230 0 0 {name=l81 lab=VN}
C {lab_pin.sym} 2580 -200 0 0 {name=l82 lab=VN}
C {lab_pin.sym} 2620 -170 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 2620 -200 0 0 {name=l84 lab=VSS}
T {sum diode, 6 fins: footers mirror it 32:6} 2640 -210 0 0 0.2 0.2 {}
C {capa.sym} 2600 -40 0 0 {name=CVN value=\{50f*cscale\}}
C {lab_pin.sym} 2600 -70 0 0 {name=l85 lab=VN}
C {lab_pin.sym} 2600 -10 0 0 {name=l86 lab=VSS}
T {holds VN against the footers' gate kick} 2640 -50 0 0 0.2 0.2 {}
C {nfet.sym} 2600 120 0 0 {name=NVP model=nmos_lvt nfin=6}
C {lab_pin.sym} 2620 90 0 0 {name=l87 lab=VP}
C {lab_pin.sym} 2580 120 0 0 {name=l88 lab=VN}
C {lab_pin.sym} 2620 150 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 2620 120 0 0 {name=l90 lab=VSS}
C {pfet.sym} 2600 280 0 0 {name=NPVP model=pmos_lvt nfin=6}
C {lab_pin.sym} 2620 250 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 2580 280 0 0 {name=l92 lab=VP}
C {lab_pin.sym} 2620 310 0 0 {name=l93 lab=VP}
C {lab_pin.sym} 2620 280 0 0 {name=l94 lab=VDD}
T {copy of the sum into the header diode VP, 6 fins: headers mirror it 32:6} 2640 110 0 0 0.2 0.2 {}
C {capa.sym} 2600 440 0 0 {name=CVP value=\{50f*cscale\}}
C {lab_pin.sym} 2600 410 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 2600 470 0 0 {name=l96 lab=VP}
C {pfet.sym} 3000 -200 0 0 {name=NPH1 model=pmos_lvt nfin=32}
C {lab_pin.sym} 3020 -230 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 2980 -200 0 0 {name=l98 lab=VP}
C {lab_pin.sym} 3020 -170 0 0 {name=l99 lab=SP1}
C {lab_pin.sym} 3020 -200 0 0 {name=l100 lab=VDD}
C {pfet.sym} 3000 -40 0 0 {name=NPI1 model=pmos_slvt nfin=32}
C {lab_pin.sym} 3020 -70 0 0 {name=l101 lab=SP1}
C {lab_pin.sym} 2980 -40 0 0 {name=l102 lab=R3}
C {lab_pin.sym} 3020 -10 0 0 {name=l103 lab=R1}
C {lab_pin.sym} 3020 -40 0 0 {name=l104 lab=VDD}
C {nfet.sym} 3000 120 0 0 {name=NNI1 model=nmos_slvt nfin=32}
C {lab_pin.sym} 3020 90 0 0 {name=l105 lab=R1}
C {lab_pin.sym} 2980 120 0 0 {name=l106 lab=R3}
C {lab_pin.sym} 3020 150 0 0 {name=l107 lab=SN1}
C {lab_pin.sym} 3020 120 0 0 {name=l108 lab=VSS}
C {nfet.sym} 3000 280 0 0 {name=NF1 model=nmos_lvt nfin=32}
C {lab_pin.sym} 3020 250 0 0 {name=l109 lab=SN1}
C {lab_pin.sym} 2980 280 0 0 {name=l110 lab=VN}
C {lab_pin.sym} 3020 310 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 3020 280 0 0 {name=l112 lab=VSS}
T {stage 1: header and footer lvt 32 fins (starving, set the current); inverter slvt 32 fins: strong against the starving devices, so f follows the current (16 fins compressed Kring 1.4:1 from band 0 to 7)} 3040 -210 0 0 0.2 0.2 {}
C {pfet.sym} 3000 440 0 0 {name=NLP1 model=pmos_lvt nfin=24}
C {lab_pin.sym} 3020 410 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 2980 440 0 0 {name=l114 lab=R1}
C {lab_pin.sym} 3020 470 0 0 {name=l115 lab=L1}
C {lab_pin.sym} 3020 440 0 0 {name=l116 lab=VDD}
C {nfet.sym} 3000 600 0 0 {name=NLN1 model=nmos_lvt nfin=24}
C {lab_pin.sym} 3020 570 0 0 {name=l117 lab=L1}
C {lab_pin.sym} 2980 600 0 0 {name=l118 lab=R1}
C {lab_pin.sym} 3020 630 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 3020 600 0 0 {name=l120 lab=VSS}
T {load of R1: dummy lvt inverter, 24 fins, its gate capacitance sets f with the inverters' (a MOS capacitor with all terminals on VSS stopped the operating point at ff_cold: singular matrix)} 3040 430 0 0 0.2 0.2 {}
C {pfet.sym} 3400 -200 0 0 {name=NPH2 model=pmos_lvt nfin=32}
C {lab_pin.sym} 3420 -230 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 3380 -200 0 0 {name=l122 lab=VP}
C {lab_pin.sym} 3420 -170 0 0 {name=l123 lab=SP2}
C {lab_pin.sym} 3420 -200 0 0 {name=l124 lab=VDD}
C {pfet.sym} 3400 -40 0 0 {name=NPI2 model=pmos_slvt nfin=32}
C {lab_pin.sym} 3420 -70 0 0 {name=l125 lab=SP2}
C {lab_pin.sym} 3380 -40 0 0 {name=l126 lab=R1}
C {lab_pin.sym} 3420 -10 0 0 {name=l127 lab=R2}
C {lab_pin.sym} 3420 -40 0 0 {name=l128 lab=VDD}
C {nfet.sym} 3400 120 0 0 {name=NNI2 model=nmos_slvt nfin=32}
C {lab_pin.sym} 3420 90 0 0 {name=l129 lab=R2}
C {lab_pin.sym} 3380 120 0 0 {name=l130 lab=R1}
C {lab_pin.sym} 3420 150 0 0 {name=l131 lab=SN2}
C {lab_pin.sym} 3420 120 0 0 {name=l132 lab=VSS}
C {nfet.sym} 3400 280 0 0 {name=NF2 model=nmos_lvt nfin=32}
C {lab_pin.sym} 3420 250 0 0 {name=l133 lab=SN2}
C {lab_pin.sym} 3380 280 0 0 {name=l134 lab=VN}
C {lab_pin.sym} 3420 310 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 3420 280 0 0 {name=l136 lab=VSS}
T {stage 2: as stage 1} 3440 -210 0 0 0.2 0.2 {}
C {pfet.sym} 3400 440 0 0 {name=NLP2 model=pmos_lvt nfin=24}
C {lab_pin.sym} 3420 410 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 3380 440 0 0 {name=l138 lab=R2}
C {lab_pin.sym} 3420 470 0 0 {name=l139 lab=L2}
C {lab_pin.sym} 3420 440 0 0 {name=l140 lab=VDD}
C {nfet.sym} 3400 600 0 0 {name=NLN2 model=nmos_lvt nfin=24}
C {lab_pin.sym} 3420 570 0 0 {name=l141 lab=L2}
C {lab_pin.sym} 3380 600 0 0 {name=l142 lab=R2}
C {lab_pin.sym} 3420 630 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 3420 600 0 0 {name=l144 lab=VSS}
T {load of R2, as R1} 3440 430 0 0 0.2 0.2 {}
C {pfet.sym} 3800 -200 0 0 {name=NPH3 model=pmos_lvt nfin=32}
C {lab_pin.sym} 3820 -230 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 3780 -200 0 0 {name=l146 lab=VP}
C {lab_pin.sym} 3820 -170 0 0 {name=l147 lab=SP3}
C {lab_pin.sym} 3820 -200 0 0 {name=l148 lab=VDD}
C {pfet.sym} 3800 -40 0 0 {name=NPI3 model=pmos_slvt nfin=32}
C {lab_pin.sym} 3820 -70 0 0 {name=l149 lab=SP3}
C {lab_pin.sym} 3780 -40 0 0 {name=l150 lab=R2}
C {lab_pin.sym} 3820 -10 0 0 {name=l151 lab=R3}
C {lab_pin.sym} 3820 -40 0 0 {name=l152 lab=VDD}
C {nfet.sym} 3800 120 0 0 {name=NNI3 model=nmos_slvt nfin=32}
C {lab_pin.sym} 3820 90 0 0 {name=l153 lab=R3}
C {lab_pin.sym} 3780 120 0 0 {name=l154 lab=R2}
C {lab_pin.sym} 3820 150 0 0 {name=l155 lab=SN3}
C {lab_pin.sym} 3820 120 0 0 {name=l156 lab=VSS}
C {nfet.sym} 3800 280 0 0 {name=NF3 model=nmos_lvt nfin=32}
C {lab_pin.sym} 3820 250 0 0 {name=l157 lab=SN3}
C {lab_pin.sym} 3780 280 0 0 {name=l158 lab=VN}
C {lab_pin.sym} 3820 310 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 3820 280 0 0 {name=l160 lab=VSS}
T {stage 3: as stage 1} 3840 -210 0 0 0.2 0.2 {}
C {pfet.sym} 3800 440 0 0 {name=NLP3 model=pmos_lvt nfin=24}
C {lab_pin.sym} 3820 410 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} 3780 440 0 0 {name=l162 lab=R3}
C {lab_pin.sym} 3820 470 0 0 {name=l163 lab=L3}
C {lab_pin.sym} 3820 440 0 0 {name=l164 lab=VDD}
C {nfet.sym} 3800 600 0 0 {name=NLN3 model=nmos_lvt nfin=24}
C {lab_pin.sym} 3820 570 0 0 {name=l165 lab=L3}
C {lab_pin.sym} 3780 600 0 0 {name=l166 lab=R3}
C {lab_pin.sym} 3820 630 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 3820 600 0 0 {name=l168 lab=VSS}
T {load of R3, as R1 (R3 also drives the output inverter)} 3840 430 0 0 0.2 0.2 {}
C {pfet.sym} 4200 -200 0 0 {name=NPO model=pmos_rvt nfin=4}
C {lab_pin.sym} 4220 -230 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 4180 -200 0 0 {name=l170 lab=R3}
C {lab_pin.sym} 4220 -170 0 0 {name=l171 lab=OSC}
C {lab_pin.sym} 4220 -200 0 0 {name=l172 lab=VDD}
C {nfet.sym} 4200 -40 0 0 {name=NO model=nmos_rvt nfin=4}
C {lab_pin.sym} 4220 -70 0 0 {name=l173 lab=OSC}
C {lab_pin.sym} 4180 -40 0 0 {name=l174 lab=R3}
C {lab_pin.sym} 4220 -10 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 4220 -40 0 0 {name=l176 lab=VSS}
T {output inverter, rvt 4 fins: drives D2's clock and the buffer (12 fins of gate)} 4240 -210 0 0 0.2 0.2 {}
T {wire load: cwire from every driven local net to VSS} 0 800 0 0 0.25 0.25 {}
C {capa.sym} 0 900 0 0 {name=CW1 value=\{cwire\}}
C {lab_pin.sym} 0 870 0 0 {name=l201 lab=VNB}
C {lab_pin.sym} 0 930 0 0 {name=l202 lab=VSS}
C {capa.sym} 100 900 0 0 {name=CW2 value=\{cwire\}}
C {lab_pin.sym} 100 870 0 0 {name=l203 lab=VRI}
C {lab_pin.sym} 100 930 0 0 {name=l204 lab=VSS}
C {capa.sym} 200 900 0 0 {name=CW3 value=\{cwire\}}
C {lab_pin.sym} 200 870 0 0 {name=l205 lab=SA}
C {lab_pin.sym} 200 930 0 0 {name=l206 lab=VSS}
C {capa.sym} 300 900 0 0 {name=CW4 value=\{cwire\}}
C {lab_pin.sym} 300 870 0 0 {name=l207 lab=SB}
C {lab_pin.sym} 300 930 0 0 {name=l208 lab=VSS}
C {capa.sym} 400 900 0 0 {name=CW5 value=\{cwire\}}
C {lab_pin.sym} 400 870 0 0 {name=l209 lab=VPF}
C {lab_pin.sym} 400 930 0 0 {name=l210 lab=VSS}
C {capa.sym} 500 900 0 0 {name=CW6 value=\{cwire\}}
C {lab_pin.sym} 500 870 0 0 {name=l211 lab=VPG}
C {lab_pin.sym} 500 930 0 0 {name=l212 lab=VSS}
C {capa.sym} 600 900 0 0 {name=CW7 value=\{cwire\}}
C {lab_pin.sym} 600 870 0 0 {name=l213 lab=VPB}
C {lab_pin.sym} 600 930 0 0 {name=l214 lab=VSS}
C {capa.sym} 700 900 0 0 {name=CW8 value=\{cwire\}}
C {lab_pin.sym} 700 870 0 0 {name=l215 lab=XB0}
C {lab_pin.sym} 700 930 0 0 {name=l216 lab=VSS}
C {capa.sym} 800 900 0 0 {name=CW9 value=\{cwire\}}
C {lab_pin.sym} 800 870 0 0 {name=l217 lab=XB1}
C {lab_pin.sym} 800 930 0 0 {name=l218 lab=VSS}
C {capa.sym} 900 900 0 0 {name=CW10 value=\{cwire\}}
C {lab_pin.sym} 900 870 0 0 {name=l219 lab=XB2}
C {lab_pin.sym} 900 930 0 0 {name=l220 lab=VSS}
C {capa.sym} 1000 900 0 0 {name=CW11 value=\{cwire\}}
C {lab_pin.sym} 1000 870 0 0 {name=l221 lab=VN}
C {lab_pin.sym} 1000 930 0 0 {name=l222 lab=VSS}
C {capa.sym} 1100 900 0 0 {name=CW12 value=\{cwire\}}
C {lab_pin.sym} 1100 870 0 0 {name=l223 lab=VP}
C {lab_pin.sym} 1100 930 0 0 {name=l224 lab=VSS}
C {capa.sym} 1200 900 0 0 {name=CW13 value=\{cwire\}}
C {lab_pin.sym} 1200 870 0 0 {name=l225 lab=SP1}
C {lab_pin.sym} 1200 930 0 0 {name=l226 lab=VSS}
C {capa.sym} 1300 900 0 0 {name=CW14 value=\{cwire\}}
C {lab_pin.sym} 1300 870 0 0 {name=l227 lab=SP2}
C {lab_pin.sym} 1300 930 0 0 {name=l228 lab=VSS}
C {capa.sym} 1400 900 0 0 {name=CW15 value=\{cwire\}}
C {lab_pin.sym} 1400 870 0 0 {name=l229 lab=SP3}
C {lab_pin.sym} 1400 930 0 0 {name=l230 lab=VSS}
C {capa.sym} 1500 900 0 0 {name=CW16 value=\{cwire\}}
C {lab_pin.sym} 1500 870 0 0 {name=l231 lab=SN1}
C {lab_pin.sym} 1500 930 0 0 {name=l232 lab=VSS}
C {capa.sym} 1600 900 0 0 {name=CW17 value=\{cwire\}}
C {lab_pin.sym} 1600 870 0 0 {name=l233 lab=SN2}
C {lab_pin.sym} 1600 930 0 0 {name=l234 lab=VSS}
C {capa.sym} 1700 900 0 0 {name=CW18 value=\{cwire\}}
C {lab_pin.sym} 1700 870 0 0 {name=l235 lab=SN3}
C {lab_pin.sym} 1700 930 0 0 {name=l236 lab=VSS}
C {capa.sym} 1800 900 0 0 {name=CW19 value=\{cwire\}}
C {lab_pin.sym} 1800 870 0 0 {name=l237 lab=R1}
C {lab_pin.sym} 1800 930 0 0 {name=l238 lab=VSS}
C {capa.sym} 1900 900 0 0 {name=CW20 value=\{cwire\}}
C {lab_pin.sym} 1900 870 0 0 {name=l239 lab=R2}
C {lab_pin.sym} 1900 930 0 0 {name=l240 lab=VSS}
C {capa.sym} 2000 900 0 0 {name=CW21 value=\{cwire\}}
C {lab_pin.sym} 2000 870 0 0 {name=l241 lab=R3}
C {lab_pin.sym} 2000 930 0 0 {name=l242 lab=VSS}
C {capa.sym} 2100 900 0 0 {name=CW22 value=\{cwire\}}
C {lab_pin.sym} 2100 870 0 0 {name=l243 lab=L1}
C {lab_pin.sym} 2100 930 0 0 {name=l244 lab=VSS}
C {capa.sym} 2200 900 0 0 {name=CW23 value=\{cwire\}}
C {lab_pin.sym} 2200 870 0 0 {name=l245 lab=L2}
C {lab_pin.sym} 2200 930 0 0 {name=l246 lab=VSS}
C {capa.sym} 2300 900 0 0 {name=CW24 value=\{cwire\}}
C {lab_pin.sym} 2300 870 0 0 {name=l247 lab=L3}
C {lab_pin.sym} 2300 930 0 0 {name=l248 lab=VSS}
C {capa.sym} 2400 900 0 0 {name=CW25 value=\{cwire\}}
C {lab_pin.sym} 2400 870 0 0 {name=l249 lab=OSC}
C {lab_pin.sym} 2400 930 0 0 {name=l250 lab=VSS}
