v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=VCTRL}
C {ipin.sym} 0 60 0 0 {name=p3 lab=M3}
C {ipin.sym} 0 90 0 0 {name=p4 lab=M2}
C {ipin.sym} 0 120 0 0 {name=p5 lab=M1}
C {ipin.sym} 0 150 0 0 {name=p6 lab=M0}
C {ipin.sym} 0 180 0 0 {name=p7 lab=IBGM}
C {ipin.sym} 0 30 0 0 {name=p11 lab=FAST}
C {opin.sym} 0 210 0 0 {name=p8 lab=GMO}
C {iopin.sym} 0 240 0 0 {name=p9 lab=VDD}
C {iopin.sym} 0 270 0 0 {name=p10 lab=VSS}
C {nfet.sym} 300 0 0 0 {name=N1 model=nmos_lvt nfin=8}
C {lab_pin.sym} 320 -30 0 0 {name=l1 lab=IBGM}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=IBGM}
C {lab_pin.sym} 320 30 0 0 {name=l3 lab=SD}
C {lab_pin.sym} 320 0 0 0 {name=l4 lab=VSS}
T {diode of the Io mirror: 22.5 uA on 8 fins (2.8 uA/fin, the units' density); lvt keeps the gate line near 0.47 V} 350 -25 0 0 0.15 0.15 {}
C {res.sym} 300 140 0 0 {name=R1 value=\{7.333k*rscale\}}
C {lab_pin.sym} 300 110 0 0 {name=l5 lab=SD}
C {lab_pin.sym} 300 170 0 0 {name=l6 lab=VSS}
T {0.165 V at 22.5 uA: the units' drop, gm/Id of diode and units about 5 /V} 350 115 0 0 0.15 0.15 {}
C {capa.sym} 300 280 0 0 {name=C1 value=\{2p*cscale\}}
C {lab_pin.sym} 300 250 0 0 {name=l7 lab=GL}
C {lab_pin.sym} 300 310 0 0 {name=l8 lab=VSS}
T {gate-line filter: 2 pF behind R7 and the diode (about 90 kohm), corner about 0.9 MHz, 1 % settling in about 0.8 us} 350 255 0 0 0.15 0.15 {}
C {nfet.sym} 300 420 0 0 {name=N2 model=nmos_lvt nfin=128}
C {lab_pin.sym} 320 390 0 0 {name=l9 lab=D3}
C {lab_pin.sym} 280 420 0 0 {name=l10 lab=GL}
C {lab_pin.sym} 320 450 0 0 {name=l11 lab=S3}
C {lab_pin.sym} 320 420 0 0 {name=l12 lab=VSS}
T {unit group M3: 8 Io = 360 uA, 8 x 16 fins} 350 395 0 0 0.15 0.15 {}
C {res.sym} 300 560 0 0 {name=R2 value=\{458.3*rscale\}}
C {lab_pin.sym} 300 530 0 0 {name=l13 lab=S3}
C {lab_pin.sym} 300 590 0 0 {name=l14 lab=VSS}
T {R1/16: the same 0.165 V at 8 Io} 350 535 0 0 0.15 0.15 {}
C {nfet.sym} 300 700 0 0 {name=N3 model=nmos_slvt nfin=32}
C {lab_pin.sym} 320 670 0 0 {name=l15 lab=GMO}
C {lab_pin.sym} 280 700 0 0 {name=l16 lab=M3}
C {lab_pin.sym} 320 730 0 0 {name=l17 lab=D3}
C {lab_pin.sym} 320 700 0 0 {name=l18 lab=VSS}
T {switch next to GMO, on with M3 high: 32 fins, about 30 mV at 360 uA} 350 675 0 0 0.15 0.15 {}
C {nfet.sym} 800 0 0 0 {name=N4 model=nmos_lvt nfin=64}
C {lab_pin.sym} 820 -30 0 0 {name=l19 lab=D2}
C {lab_pin.sym} 780 0 0 0 {name=l20 lab=GL}
C {lab_pin.sym} 820 30 0 0 {name=l21 lab=S2}
C {lab_pin.sym} 820 0 0 0 {name=l22 lab=VSS}
T {unit group M2: 4 Io, 4 x 16 fins} 850 -25 0 0 0.15 0.15 {}
C {res.sym} 800 140 0 0 {name=R3 value=\{916.7*rscale\}}
C {lab_pin.sym} 800 110 0 0 {name=l23 lab=S2}
C {lab_pin.sym} 800 170 0 0 {name=l24 lab=VSS}
T {R1/8} 850 115 0 0 0.15 0.15 {}
C {nfet.sym} 800 280 0 0 {name=N5 model=nmos_slvt nfin=16}
C {lab_pin.sym} 820 250 0 0 {name=l25 lab=GMO}
C {lab_pin.sym} 780 280 0 0 {name=l26 lab=M2}
C {lab_pin.sym} 820 310 0 0 {name=l27 lab=D2}
C {lab_pin.sym} 820 280 0 0 {name=l28 lab=VSS}
T {switch, half of M3's: the same drop} 850 255 0 0 0.15 0.15 {}
C {nfet.sym} 800 420 0 0 {name=N6 model=nmos_lvt nfin=32}
C {lab_pin.sym} 820 390 0 0 {name=l29 lab=D1}
C {lab_pin.sym} 780 420 0 0 {name=l30 lab=GL}
C {lab_pin.sym} 820 450 0 0 {name=l31 lab=S1}
C {lab_pin.sym} 820 420 0 0 {name=l32 lab=VSS}
T {unit group M1: 2 Io, 2 x 16 fins} 850 395 0 0 0.15 0.15 {}
C {res.sym} 800 560 0 0 {name=R4 value=\{1833.3*rscale\}}
C {lab_pin.sym} 800 530 0 0 {name=l33 lab=S1}
C {lab_pin.sym} 800 590 0 0 {name=l34 lab=VSS}
T {R1/4} 850 535 0 0 0.15 0.15 {}
C {nfet.sym} 800 700 0 0 {name=N7 model=nmos_slvt nfin=8}
C {lab_pin.sym} 820 670 0 0 {name=l35 lab=GMO}
C {lab_pin.sym} 780 700 0 0 {name=l36 lab=M1}
C {lab_pin.sym} 820 730 0 0 {name=l37 lab=D1}
C {lab_pin.sym} 820 700 0 0 {name=l38 lab=VSS}
T {switch, quarter of M3's} 850 675 0 0 0.15 0.15 {}
C {nfet.sym} 1300 0 0 0 {name=N8 model=nmos_lvt nfin=16}
C {lab_pin.sym} 1320 -30 0 0 {name=l39 lab=D0}
C {lab_pin.sym} 1280 0 0 0 {name=l40 lab=GL}
C {lab_pin.sym} 1320 30 0 0 {name=l41 lab=S0}
C {lab_pin.sym} 1320 0 0 0 {name=l42 lab=VSS}
T {unit M0: 1 Io = 45 uA, 16 fins} 1350 -25 0 0 0.15 0.15 {}
C {res.sym} 1300 140 0 0 {name=R5 value=\{3666.7*rscale\}}
C {lab_pin.sym} 1300 110 0 0 {name=l43 lab=S0}
C {lab_pin.sym} 1300 170 0 0 {name=l44 lab=VSS}
T {R1/2: 0.165 V at Io} 1350 115 0 0 0.15 0.15 {}
C {nfet.sym} 1300 280 0 0 {name=N9 model=nmos_slvt nfin=4}
C {lab_pin.sym} 1320 250 0 0 {name=l45 lab=GMO}
C {lab_pin.sym} 1280 280 0 0 {name=l46 lab=M0}
C {lab_pin.sym} 1320 310 0 0 {name=l47 lab=D0}
C {lab_pin.sym} 1320 280 0 0 {name=l48 lab=VSS}
T {switch, an eighth of M3's} 1350 255 0 0 0.15 0.15 {}
C {nfet.sym} 1300 420 0 0 {name=N10 model=nmos_slvt nfin=24}
C {lab_pin.sym} 1320 390 0 0 {name=l49 lab=GMO}
C {lab_pin.sym} 1280 420 0 0 {name=l50 lab=VCTRL}
C {lab_pin.sym} 1320 450 0 0 {name=l51 lab=SG}
C {lab_pin.sym} 1320 420 0 0 {name=l52 lab=VSS}
T {transconductor: slvt, 24 fins near weak inversion (gm_d about 1 mS at 57 uA) so R6 sets most of 1/gm} 1350 395 0 0 0.15 0.15 {}
C {res.sym} 1300 560 0 0 {name=R6 value=\{2k*rscale\}}
C {lab_pin.sym} 1300 530 0 0 {name=l53 lab=SG}
C {lab_pin.sym} 1300 590 0 0 {name=l54 lab=VSS}
T {degeneration: gm = 1/(R6 + 1/gm_d) about 0.34 mS at tt; noise 4kT(R6 + gamma/gm_d), about 7 nV/rtHz} 1350 535 0 0 0.15 0.15 {}
C {capa.sym} 1800 0 0 0 {name=CW1 value=\{cwire\}}
C {lab_pin.sym} 1800 -30 0 0 {name=l55 lab=SD}
C {lab_pin.sym} 1800 30 0 0 {name=l56 lab=VSS}
C {capa.sym} 1800 140 0 0 {name=CW2 value=\{cwire\}}
C {lab_pin.sym} 1800 110 0 0 {name=l57 lab=D3}
C {lab_pin.sym} 1800 170 0 0 {name=l58 lab=VSS}
C {capa.sym} 1800 280 0 0 {name=CW3 value=\{cwire\}}
C {lab_pin.sym} 1800 250 0 0 {name=l59 lab=S3}
C {lab_pin.sym} 1800 310 0 0 {name=l60 lab=VSS}
C {capa.sym} 1800 420 0 0 {name=CW4 value=\{cwire\}}
C {lab_pin.sym} 1800 390 0 0 {name=l61 lab=D2}
C {lab_pin.sym} 1800 450 0 0 {name=l62 lab=VSS}
C {capa.sym} 1800 560 0 0 {name=CW5 value=\{cwire\}}
C {lab_pin.sym} 1800 530 0 0 {name=l63 lab=S2}
C {lab_pin.sym} 1800 590 0 0 {name=l64 lab=VSS}
C {capa.sym} 1800 700 0 0 {name=CW6 value=\{cwire\}}
C {lab_pin.sym} 1800 670 0 0 {name=l65 lab=D1}
C {lab_pin.sym} 1800 730 0 0 {name=l66 lab=VSS}
C {capa.sym} 2100 0 0 0 {name=CW7 value=\{cwire\}}
C {lab_pin.sym} 2100 -30 0 0 {name=l67 lab=S1}
C {lab_pin.sym} 2100 30 0 0 {name=l68 lab=VSS}
C {capa.sym} 2100 140 0 0 {name=CW8 value=\{cwire\}}
C {lab_pin.sym} 2100 110 0 0 {name=l69 lab=D0}
C {lab_pin.sym} 2100 170 0 0 {name=l70 lab=VSS}
C {capa.sym} 2100 280 0 0 {name=CW9 value=\{cwire\}}
C {lab_pin.sym} 2100 250 0 0 {name=l71 lab=S0}
C {lab_pin.sym} 2100 310 0 0 {name=l72 lab=VSS}
C {capa.sym} 2100 420 0 0 {name=CW10 value=\{cwire\}}
C {lab_pin.sym} 2100 390 0 0 {name=l73 lab=SG}
C {lab_pin.sym} 2100 450 0 0 {name=l74 lab=VSS}
C {capa.sym} 2100 560 0 0 {name=CW11 value=\{cwire\}}
C {lab_pin.sym} 2100 530 0 0 {name=l75 lab=GMO}
C {lab_pin.sym} 2100 590 0 0 {name=l76 lab=VSS}
C {capa.sym} 2100 700 0 0 {name=CW12 value=\{cwire\}}
C {lab_pin.sym} 2100 670 0 0 {name=l77 lab=IBGM}
C {lab_pin.sym} 2100 730 0 0 {name=l78 lab=VSS}
T {wire load (cwire) on every driven local net} 1850 -60 0 0 0.15 0.15 {}
C {res.sym} 550 -200 0 0 {name=R7 value=\{81k*rscale\}}
C {lab_pin.sym} 550 -230 0 0 {name=l901 lab=IBGM}
C {lab_pin.sym} 550 -170 0 0 {name=l902 lab=GL}
T {series R of the gate line: carries no DC} 600 -215 0 0 0.15 0.15 {}
C {nfet.sym} 800 -200 0 0 {name=N11 model=nmos_slvt nfin=8}
C {lab_pin.sym} 820 -230 0 0 {name=l903 lab=IBGM}
C {lab_pin.sym} 780 -200 0 0 {name=l904 lab=FAST}
C {lab_pin.sym} 820 -170 0 0 {name=l905 lab=GL}
C {lab_pin.sym} 820 -200 0 0 {name=l906 lab=VSS}
T {bypass of R7 while FAST is high: the line then settles with the diode's 1/gm on 2 pF, tau about 25 ns; 8 fins, as 32 kicked GL 156 uV at FAST's fall} 850 -215 0 0 0.15 0.15 {}
C {capa.sym} 2200 700 0 0 {name=CW13 value=\{cwire\}}
C {lab_pin.sym} 2200 670 0 0 {name=l907 lab=GL}
C {lab_pin.sym} 2200 730 0 0 {name=l908 lab=VSS}
C {nfet.sym} 1200 -400 0 0 {name=N12 model=nmos_slvt nfin=4}
C {lab_pin.sym} 1220 -430 0 0 {name=l909 lab=GL}
C {lab_pin.sym} 1180 -400 0 0 {name=l910 lab=FASTB}
C {lab_pin.sym} 1220 -370 0 0 {name=l911 lab=GL}
C {lab_pin.sym} 1220 -400 0 0 {name=l912 lab=VSS}
T {dummy, half of N11: takes back the channel charge N11 leaves on GL at FAST's fall (GL -156 -> -4 uV at tt)} 1250 -415 0 0 0.15 0.15 {}
C {pfet.sym} 1200 -220 0 0 {name=N13 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1220 -250 0 0 {name=l913 lab=VDD}
C {lab_pin.sym} 1180 -220 0 0 {name=l914 lab=FAST}
C {lab_pin.sym} 1220 -190 0 0 {name=l915 lab=FASTB}
C {lab_pin.sym} 1220 -220 0 0 {name=l916 lab=VDD}
C {nfet.sym} 1200 -100 0 0 {name=N14 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1220 -130 0 0 {name=l917 lab=FASTB}
C {lab_pin.sym} 1180 -100 0 0 {name=l918 lab=FAST}
C {lab_pin.sym} 1220 -70 0 0 {name=l919 lab=VSS}
C {lab_pin.sym} 1220 -100 0 0 {name=l920 lab=VSS}
T {dummy's gate drive} 1250 -235 0 0 0.15 0.15 {}
