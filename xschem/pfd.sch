v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: NAND tri-state phase-frequency detector (nine-NAND form), rising edges, with a delay in its reset.
Ports: REF FB UP UPB DN DNB VDD VSS (architecture, Blocks and ports).
Polarity: REF leading FB gives UP (UP raises VCTRL); FB leading REF gives DN. UPB and DNB are the complements
of UP and DN for the pump's steering switches, timed to them by a pass gate that matches the output inverter.
How it works: each side is the nine-NAND cell (input gate A, latch L1/L2, output gate N) behind an input
inverter, so a rising edge of REF (FB) pulls U_N (D_N) low and raises UP (DN). When UP and DN are both high,
RST = NAND(UP, DN) falls and, through two inverters (the delay in the reset), RSTD clears both sides:
both outputs stay high together for the reset pulse, so no phase offset falls into a dead zone.
Budget: reset pulse (UP and DN both high) 25..40 ps at tt and longer than the pump's turn-on; UPB and DNB
within a few ps of UP and DN; at most about 50 transistors (here 56: 24 a side, 8 in the reset).
All gates lvt, single fin except the output gates (2-fin pull-down and reset pull-up), the UP and DN drivers (3 fins) and the reset path (2 fins).} -300 -560 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=REF}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=FB}
C {opin.sym} -300 -240 0 0 {name=p3 lab=UP}
C {opin.sym} -300 -210 0 0 {name=p4 lab=UPB}
C {opin.sym} -300 -180 0 0 {name=p5 lab=DN}
C {opin.sym} -300 -150 0 0 {name=p6 lab=DNB}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 -90 0 0 {name=p8 lab=VSS}
T {REF side} 0 -80 0 0 0.25 0.25 {}
C {pfet.sym} 0 0 0 0 {name=NU1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=lNU1s lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=lNU1g lab=REF}
C {lab_pin.sym} 20 30 0 0 {name=lNU1d lab=U_IN}
C {lab_pin.sym} 20 0 0 0 {name=lNU1b lab=VDD}
T {input inverter: the NAND cell acts on a falling input, so REF acts on its rising edge} 30 40 0 0 0.2 0.2 {}
C {nfet.sym} 250 0 0 0 {name=NU2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 270 -30 0 0 {name=lNU2d lab=U_IN}
C {lab_pin.sym} 230 0 0 0 {name=lNU2g lab=REF}
C {lab_pin.sym} 270 30 0 0 {name=lNU2s lab=VSS}
C {lab_pin.sym} 270 0 0 0 {name=lNU2b lab=VSS}
T {1 fin} 280 40 0 0 0.2 0.2 {}
C {pfet.sym} 500 0 0 0 {name=NU3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 520 -30 0 0 {name=lNU3s lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=lNU3g lab=U_IN}
C {lab_pin.sym} 520 30 0 0 {name=lNU3d lab=U_A}
C {lab_pin.sym} 520 0 0 0 {name=lNU3b lab=VDD}
T {gate A = NAND(U_IN, U_N): rises on the edge} 530 40 0 0 0.2 0.2 {}
C {pfet.sym} 750 0 0 0 {name=NU4 model=pmos_lvt nfin=1}
C {lab_pin.sym} 770 -30 0 0 {name=lNU4s lab=VDD}
C {lab_pin.sym} 730 0 0 0 {name=lNU4g lab=U_N}
C {lab_pin.sym} 770 30 0 0 {name=lNU4d lab=U_A}
C {lab_pin.sym} 770 0 0 0 {name=lNU4b lab=VDD}
T {1 fin} 780 40 0 0 0.2 0.2 {}
C {nfet.sym} 1000 0 0 0 {name=NU5 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1020 -30 0 0 {name=lNU5d lab=U_A}
C {lab_pin.sym} 980 0 0 0 {name=lNU5g lab=U_IN}
C {lab_pin.sym} 1020 30 0 0 {name=lNU5s lab=U_AS}
C {lab_pin.sym} 1020 0 0 0 {name=lNU5b lab=VSS}
T {1 fin} 1030 40 0 0 0.2 0.2 {}
C {nfet.sym} 1250 0 0 0 {name=NU6 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1270 -30 0 0 {name=lNU6d lab=U_AS}
C {lab_pin.sym} 1230 0 0 0 {name=lNU6g lab=U_N}
C {lab_pin.sym} 1270 30 0 0 {name=lNU6s lab=VSS}
C {lab_pin.sym} 1270 0 0 0 {name=lNU6b lab=VSS}
T {1 fin} 1280 40 0 0 0.2 0.2 {}
C {pfet.sym} 0 200 0 0 {name=NU7 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 170 0 0 {name=lNU7s lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=lNU7g lab=U_A}
C {lab_pin.sym} 20 230 0 0 {name=lNU7d lab=U_L1}
C {lab_pin.sym} 20 200 0 0 {name=lNU7b lab=VDD}
T {latch L1 = NAND(U_A, U_L2): low once the edge is seen, until the reset} 30 240 0 0 0.2 0.2 {}
C {pfet.sym} 250 200 0 0 {name=NU8 model=pmos_lvt nfin=1}
C {lab_pin.sym} 270 170 0 0 {name=lNU8s lab=VDD}
C {lab_pin.sym} 230 200 0 0 {name=lNU8g lab=U_L2}
C {lab_pin.sym} 270 230 0 0 {name=lNU8d lab=U_L1}
C {lab_pin.sym} 270 200 0 0 {name=lNU8b lab=VDD}
T {1 fin} 280 240 0 0 0.2 0.2 {}
C {nfet.sym} 500 200 0 0 {name=NU9 model=nmos_lvt nfin=1}
C {lab_pin.sym} 520 170 0 0 {name=lNU9d lab=U_L1}
C {lab_pin.sym} 480 200 0 0 {name=lNU9g lab=U_A}
C {lab_pin.sym} 520 230 0 0 {name=lNU9s lab=U_L1S}
C {lab_pin.sym} 520 200 0 0 {name=lNU9b lab=VSS}
T {1 fin} 530 240 0 0 0.2 0.2 {}
C {nfet.sym} 750 200 0 0 {name=NU10 model=nmos_lvt nfin=1}
C {lab_pin.sym} 770 170 0 0 {name=lNU10d lab=U_L1S}
C {lab_pin.sym} 730 200 0 0 {name=lNU10g lab=U_L2}
C {lab_pin.sym} 770 230 0 0 {name=lNU10s lab=VSS}
C {lab_pin.sym} 770 200 0 0 {name=lNU10b lab=VSS}
T {1 fin} 780 240 0 0 0.2 0.2 {}
C {pfet.sym} 1000 200 0 0 {name=NU11 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1020 170 0 0 {name=lNU11s lab=VDD}
C {lab_pin.sym} 980 200 0 0 {name=lNU11g lab=U_L1}
C {lab_pin.sym} 1020 230 0 0 {name=lNU11d lab=U_L2}
C {lab_pin.sym} 1020 200 0 0 {name=lNU11b lab=VDD}
T {latch L2 = NAND(U_L1, RSTD): RSTD low sets it} 1030 240 0 0 0.2 0.2 {}
C {pfet.sym} 1250 200 0 0 {name=NU12 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1270 170 0 0 {name=lNU12s lab=VDD}
C {lab_pin.sym} 1230 200 0 0 {name=lNU12g lab=RSTD}
C {lab_pin.sym} 1270 230 0 0 {name=lNU12d lab=U_L2}
C {lab_pin.sym} 1270 200 0 0 {name=lNU12b lab=VDD}
T {1 fin} 1280 240 0 0 0.2 0.2 {}
C {nfet.sym} 1500 200 0 0 {name=NU13 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1520 170 0 0 {name=lNU13d lab=U_L2}
C {lab_pin.sym} 1480 200 0 0 {name=lNU13g lab=U_L1}
C {lab_pin.sym} 1520 230 0 0 {name=lNU13s lab=U_L2S}
C {lab_pin.sym} 1520 200 0 0 {name=lNU13b lab=VSS}
T {1 fin} 1530 240 0 0 0.2 0.2 {}
C {nfet.sym} 1750 200 0 0 {name=NU14 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1770 170 0 0 {name=lNU14d lab=U_L2S}
C {lab_pin.sym} 1730 200 0 0 {name=lNU14g lab=RSTD}
C {lab_pin.sym} 1770 230 0 0 {name=lNU14s lab=VSS}
C {lab_pin.sym} 1770 200 0 0 {name=lNU14b lab=VSS}
T {1 fin} 1780 240 0 0 0.2 0.2 {}
C {pfet.sym} 0 400 0 0 {name=NU15 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 370 0 0 {name=lNU15s lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=lNU15g lab=U_A}
C {lab_pin.sym} 20 430 0 0 {name=lNU15d lab=U_N}
C {lab_pin.sym} 20 400 0 0 {name=lNU15b lab=VDD}
T {output gate N = NAND3(U_A, U_L1, RSTD): active-low UP} 30 440 0 0 0.2 0.2 {}
C {pfet.sym} 250 400 0 0 {name=NU16 model=pmos_lvt nfin=1}
C {lab_pin.sym} 270 370 0 0 {name=lNU16s lab=VDD}
C {lab_pin.sym} 230 400 0 0 {name=lNU16g lab=U_L1}
C {lab_pin.sym} 270 430 0 0 {name=lNU16d lab=U_N}
C {lab_pin.sym} 270 400 0 0 {name=lNU16b lab=VDD}
T {1 fin} 280 440 0 0 0.2 0.2 {}
C {pfet.sym} 500 400 0 0 {name=NU17 model=pmos_lvt nfin=2}
C {lab_pin.sym} 520 370 0 0 {name=lNU17s lab=VDD}
C {lab_pin.sym} 480 400 0 0 {name=lNU17g lab=RSTD}
C {lab_pin.sym} 520 430 0 0 {name=lNU17d lab=U_N}
C {lab_pin.sym} 520 400 0 0 {name=lNU17b lab=VDD}
T {2 fins: the reset pull-up ends the reset pulse (UP and DN fall)} 530 440 0 0 0.2 0.2 {}
C {nfet.sym} 750 400 0 0 {name=NU18 model=nmos_lvt nfin=2}
C {lab_pin.sym} 770 370 0 0 {name=lNU18d lab=U_N}
C {lab_pin.sym} 730 400 0 0 {name=lNU18g lab=U_A}
C {lab_pin.sym} 770 430 0 0 {name=lNU18s lab=U_NS1}
C {lab_pin.sym} 770 400 0 0 {name=lNU18b lab=VSS}
T {2 fins: the three-high pull-down sets UP's rising edge} 780 440 0 0 0.2 0.2 {}
C {nfet.sym} 1000 400 0 0 {name=NU19 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1020 370 0 0 {name=lNU19d lab=U_NS1}
C {lab_pin.sym} 980 400 0 0 {name=lNU19g lab=U_L1}
C {lab_pin.sym} 1020 430 0 0 {name=lNU19s lab=U_NS2}
C {lab_pin.sym} 1020 400 0 0 {name=lNU19b lab=VSS}
T {2 fins} 1030 440 0 0 0.2 0.2 {}
C {nfet.sym} 1250 400 0 0 {name=NU20 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1270 370 0 0 {name=lNU20d lab=U_NS2}
C {lab_pin.sym} 1230 400 0 0 {name=lNU20g lab=RSTD}
C {lab_pin.sym} 1270 430 0 0 {name=lNU20s lab=VSS}
C {lab_pin.sym} 1270 400 0 0 {name=lNU20b lab=VSS}
T {2 fins} 1280 440 0 0 0.2 0.2 {}
C {pfet.sym} 1500 400 0 0 {name=NU21 model=pmos_lvt nfin=3}
C {lab_pin.sym} 1520 370 0 0 {name=lNU21s lab=VDD}
C {lab_pin.sym} 1480 400 0 0 {name=lNU21g lab=U_N}
C {lab_pin.sym} 1520 430 0 0 {name=lNU21d lab=UP}
C {lab_pin.sym} 1520 400 0 0 {name=lNU21b lab=VDD}
T {UP driver, 3 fins: the pump dummy-side PMOS switch and the reset NAND; sized so that UPB (pass gate) keeps within 4 ps} 1530 440 0 0 0.2 0.2 {}
C {nfet.sym} 1750 400 0 0 {name=NU22 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1770 370 0 0 {name=lNU22d lab=UP}
C {lab_pin.sym} 1730 400 0 0 {name=lNU22g lab=U_N}
C {lab_pin.sym} 1770 430 0 0 {name=lNU22s lab=VSS}
C {lab_pin.sym} 1770 400 0 0 {name=lNU22b lab=VSS}
T {3 fins} 1780 440 0 0 0.2 0.2 {}
C {nfet.sym} 2000 400 0 0 {name=NU23 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2020 370 0 0 {name=lNU23d lab=UPB}
C {lab_pin.sym} 1980 400 0 0 {name=lNU23g lab=VDD}
C {lab_pin.sym} 2020 430 0 0 {name=lNU23s lab=U_N}
C {lab_pin.sym} 2020 400 0 0 {name=lNU23b lab=VSS}
T {UPB = U_N through a pass gate held on: its delay matches UP's inverter} 2030 440 0 0 0.2 0.2 {}
C {pfet.sym} 2250 400 0 0 {name=NU24 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2270 370 0 0 {name=lNU24s lab=U_N}
C {lab_pin.sym} 2230 400 0 0 {name=lNU24g lab=VSS}
C {lab_pin.sym} 2270 430 0 0 {name=lNU24d lab=UPB}
C {lab_pin.sym} 2270 400 0 0 {name=lNU24b lab=VDD}
T {1 fin} 2280 440 0 0 0.2 0.2 {}
T {FB side: the same cell} 0 520 0 0 0.25 0.25 {}
C {pfet.sym} 0 600 0 0 {name=ND1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=lND1s lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=lND1g lab=FB}
C {lab_pin.sym} 20 630 0 0 {name=lND1d lab=D_IN}
C {lab_pin.sym} 20 600 0 0 {name=lND1b lab=VDD}
T {input inverter: FB acts on its rising edge} 30 640 0 0 0.2 0.2 {}
C {nfet.sym} 250 600 0 0 {name=ND2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 270 570 0 0 {name=lND2d lab=D_IN}
C {lab_pin.sym} 230 600 0 0 {name=lND2g lab=FB}
C {lab_pin.sym} 270 630 0 0 {name=lND2s lab=VSS}
C {lab_pin.sym} 270 600 0 0 {name=lND2b lab=VSS}
T {1 fin} 280 640 0 0 0.2 0.2 {}
C {pfet.sym} 500 600 0 0 {name=ND3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 520 570 0 0 {name=lND3s lab=VDD}
C {lab_pin.sym} 480 600 0 0 {name=lND3g lab=D_IN}
C {lab_pin.sym} 520 630 0 0 {name=lND3d lab=D_A}
C {lab_pin.sym} 520 600 0 0 {name=lND3b lab=VDD}
T {gate A = NAND(D_IN, D_N)} 530 640 0 0 0.2 0.2 {}
C {pfet.sym} 750 600 0 0 {name=ND4 model=pmos_lvt nfin=1}
C {lab_pin.sym} 770 570 0 0 {name=lND4s lab=VDD}
C {lab_pin.sym} 730 600 0 0 {name=lND4g lab=D_N}
C {lab_pin.sym} 770 630 0 0 {name=lND4d lab=D_A}
C {lab_pin.sym} 770 600 0 0 {name=lND4b lab=VDD}
T {1 fin} 780 640 0 0 0.2 0.2 {}
C {nfet.sym} 1000 600 0 0 {name=ND5 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1020 570 0 0 {name=lND5d lab=D_A}
C {lab_pin.sym} 980 600 0 0 {name=lND5g lab=D_IN}
C {lab_pin.sym} 1020 630 0 0 {name=lND5s lab=D_AS}
C {lab_pin.sym} 1020 600 0 0 {name=lND5b lab=VSS}
T {1 fin} 1030 640 0 0 0.2 0.2 {}
C {nfet.sym} 1250 600 0 0 {name=ND6 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1270 570 0 0 {name=lND6d lab=D_AS}
C {lab_pin.sym} 1230 600 0 0 {name=lND6g lab=D_N}
C {lab_pin.sym} 1270 630 0 0 {name=lND6s lab=VSS}
C {lab_pin.sym} 1270 600 0 0 {name=lND6b lab=VSS}
T {1 fin} 1280 640 0 0 0.2 0.2 {}
C {pfet.sym} 0 800 0 0 {name=ND7 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 770 0 0 {name=lND7s lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=lND7g lab=D_A}
C {lab_pin.sym} 20 830 0 0 {name=lND7d lab=D_L1}
C {lab_pin.sym} 20 800 0 0 {name=lND7b lab=VDD}
T {latch L1 = NAND(D_A, D_L2)} 30 840 0 0 0.2 0.2 {}
C {pfet.sym} 250 800 0 0 {name=ND8 model=pmos_lvt nfin=1}
C {lab_pin.sym} 270 770 0 0 {name=lND8s lab=VDD}
C {lab_pin.sym} 230 800 0 0 {name=lND8g lab=D_L2}
C {lab_pin.sym} 270 830 0 0 {name=lND8d lab=D_L1}
C {lab_pin.sym} 270 800 0 0 {name=lND8b lab=VDD}
T {1 fin} 280 840 0 0 0.2 0.2 {}
C {nfet.sym} 500 800 0 0 {name=ND9 model=nmos_lvt nfin=1}
C {lab_pin.sym} 520 770 0 0 {name=lND9d lab=D_L1}
C {lab_pin.sym} 480 800 0 0 {name=lND9g lab=D_A}
C {lab_pin.sym} 520 830 0 0 {name=lND9s lab=D_L1S}
C {lab_pin.sym} 520 800 0 0 {name=lND9b lab=VSS}
T {1 fin} 530 840 0 0 0.2 0.2 {}
C {nfet.sym} 750 800 0 0 {name=ND10 model=nmos_lvt nfin=1}
C {lab_pin.sym} 770 770 0 0 {name=lND10d lab=D_L1S}
C {lab_pin.sym} 730 800 0 0 {name=lND10g lab=D_L2}
C {lab_pin.sym} 770 830 0 0 {name=lND10s lab=VSS}
C {lab_pin.sym} 770 800 0 0 {name=lND10b lab=VSS}
T {1 fin} 780 840 0 0 0.2 0.2 {}
C {pfet.sym} 1000 800 0 0 {name=ND11 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1020 770 0 0 {name=lND11s lab=VDD}
C {lab_pin.sym} 980 800 0 0 {name=lND11g lab=D_L1}
C {lab_pin.sym} 1020 830 0 0 {name=lND11d lab=D_L2}
C {lab_pin.sym} 1020 800 0 0 {name=lND11b lab=VDD}
T {latch L2 = NAND(D_L1, RSTD)} 1030 840 0 0 0.2 0.2 {}
C {pfet.sym} 1250 800 0 0 {name=ND12 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1270 770 0 0 {name=lND12s lab=VDD}
C {lab_pin.sym} 1230 800 0 0 {name=lND12g lab=RSTD}
C {lab_pin.sym} 1270 830 0 0 {name=lND12d lab=D_L2}
C {lab_pin.sym} 1270 800 0 0 {name=lND12b lab=VDD}
T {1 fin} 1280 840 0 0 0.2 0.2 {}
C {nfet.sym} 1500 800 0 0 {name=ND13 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1520 770 0 0 {name=lND13d lab=D_L2}
C {lab_pin.sym} 1480 800 0 0 {name=lND13g lab=D_L1}
C {lab_pin.sym} 1520 830 0 0 {name=lND13s lab=D_L2S}
C {lab_pin.sym} 1520 800 0 0 {name=lND13b lab=VSS}
T {1 fin} 1530 840 0 0 0.2 0.2 {}
C {nfet.sym} 1750 800 0 0 {name=ND14 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1770 770 0 0 {name=lND14d lab=D_L2S}
C {lab_pin.sym} 1730 800 0 0 {name=lND14g lab=RSTD}
C {lab_pin.sym} 1770 830 0 0 {name=lND14s lab=VSS}
C {lab_pin.sym} 1770 800 0 0 {name=lND14b lab=VSS}
T {1 fin} 1780 840 0 0 0.2 0.2 {}
C {pfet.sym} 0 1000 0 0 {name=ND15 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 970 0 0 {name=lND15s lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=lND15g lab=D_A}
C {lab_pin.sym} 20 1030 0 0 {name=lND15d lab=D_N}
C {lab_pin.sym} 20 1000 0 0 {name=lND15b lab=VDD}
T {output gate N = NAND3(D_A, D_L1, RSTD): active-low DN} 30 1040 0 0 0.2 0.2 {}
C {pfet.sym} 250 1000 0 0 {name=ND16 model=pmos_lvt nfin=1}
C {lab_pin.sym} 270 970 0 0 {name=lND16s lab=VDD}
C {lab_pin.sym} 230 1000 0 0 {name=lND16g lab=D_L1}
C {lab_pin.sym} 270 1030 0 0 {name=lND16d lab=D_N}
C {lab_pin.sym} 270 1000 0 0 {name=lND16b lab=VDD}
T {1 fin} 280 1040 0 0 0.2 0.2 {}
C {pfet.sym} 500 1000 0 0 {name=ND17 model=pmos_lvt nfin=2}
C {lab_pin.sym} 520 970 0 0 {name=lND17s lab=VDD}
C {lab_pin.sym} 480 1000 0 0 {name=lND17g lab=RSTD}
C {lab_pin.sym} 520 1030 0 0 {name=lND17d lab=D_N}
C {lab_pin.sym} 520 1000 0 0 {name=lND17b lab=VDD}
T {2 fins: the reset pull-up ends the reset pulse (UP and DN fall)} 530 1040 0 0 0.2 0.2 {}
C {nfet.sym} 750 1000 0 0 {name=ND18 model=nmos_lvt nfin=2}
C {lab_pin.sym} 770 970 0 0 {name=lND18d lab=D_N}
C {lab_pin.sym} 730 1000 0 0 {name=lND18g lab=D_A}
C {lab_pin.sym} 770 1030 0 0 {name=lND18s lab=D_NS1}
C {lab_pin.sym} 770 1000 0 0 {name=lND18b lab=VSS}
T {2 fins, as NU18} 780 1040 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1000 0 0 {name=ND19 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1020 970 0 0 {name=lND19d lab=D_NS1}
C {lab_pin.sym} 980 1000 0 0 {name=lND19g lab=D_L1}
C {lab_pin.sym} 1020 1030 0 0 {name=lND19s lab=D_NS2}
C {lab_pin.sym} 1020 1000 0 0 {name=lND19b lab=VSS}
T {2 fins} 1030 1040 0 0 0.2 0.2 {}
C {nfet.sym} 1250 1000 0 0 {name=ND20 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1270 970 0 0 {name=lND20d lab=D_NS2}
C {lab_pin.sym} 1230 1000 0 0 {name=lND20g lab=RSTD}
C {lab_pin.sym} 1270 1030 0 0 {name=lND20s lab=VSS}
C {lab_pin.sym} 1270 1000 0 0 {name=lND20b lab=VSS}
T {2 fins} 1280 1040 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1000 0 0 {name=ND21 model=pmos_lvt nfin=3}
C {lab_pin.sym} 1520 970 0 0 {name=lND21s lab=VDD}
C {lab_pin.sym} 1480 1000 0 0 {name=lND21g lab=D_N}
C {lab_pin.sym} 1520 1030 0 0 {name=lND21d lab=DN}
C {lab_pin.sym} 1520 1000 0 0 {name=lND21b lab=VDD}
T {DN driver, 3 fins, as NU21} 1530 1040 0 0 0.2 0.2 {}
C {nfet.sym} 1750 1000 0 0 {name=ND22 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1770 970 0 0 {name=lND22d lab=DN}
C {lab_pin.sym} 1730 1000 0 0 {name=lND22g lab=D_N}
C {lab_pin.sym} 1770 1030 0 0 {name=lND22s lab=VSS}
C {lab_pin.sym} 1770 1000 0 0 {name=lND22b lab=VSS}
T {3 fins} 1780 1040 0 0 0.2 0.2 {}
C {nfet.sym} 2000 1000 0 0 {name=ND23 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2020 970 0 0 {name=lND23d lab=DNB}
C {lab_pin.sym} 1980 1000 0 0 {name=lND23g lab=VDD}
C {lab_pin.sym} 2020 1030 0 0 {name=lND23s lab=D_N}
C {lab_pin.sym} 2020 1000 0 0 {name=lND23b lab=VSS}
T {DNB = D_N through a pass gate held on, timed to DN} 2030 1040 0 0 0.2 0.2 {}
C {pfet.sym} 2250 1000 0 0 {name=ND24 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2270 970 0 0 {name=lND24s lab=D_N}
C {lab_pin.sym} 2230 1000 0 0 {name=lND24g lab=VSS}
C {lab_pin.sym} 2270 1030 0 0 {name=lND24d lab=DNB}
C {lab_pin.sym} 2270 1000 0 0 {name=lND24b lab=VDD}
T {1 fin} 2280 1040 0 0 0.2 0.2 {}
T {Reset: RST = NAND(UP, DN), then two inverters (the delay in the reset) to RSTD} 0 1120 0 0 0.25 0.25 {}
C {pfet.sym} 0 1200 0 0 {name=NR1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 1170 0 0 {name=lNR1s lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=lNR1g lab=UP}
C {lab_pin.sym} 20 1230 0 0 {name=lNR1d lab=RST}
C {lab_pin.sym} 20 1200 0 0 {name=lNR1b lab=VDD}
T {2 fins: falls only while UP and DN are both high} 30 1240 0 0 0.2 0.2 {}
C {pfet.sym} 250 1200 0 0 {name=NR2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 270 1170 0 0 {name=lNR2s lab=VDD}
C {lab_pin.sym} 230 1200 0 0 {name=lNR2g lab=DN}
C {lab_pin.sym} 270 1230 0 0 {name=lNR2d lab=RST}
C {lab_pin.sym} 270 1200 0 0 {name=lNR2b lab=VDD}
T {2 fins} 280 1240 0 0 0.2 0.2 {}
C {nfet.sym} 500 1200 0 0 {name=NR3 model=nmos_lvt nfin=2}
C {lab_pin.sym} 520 1170 0 0 {name=lNR3d lab=RST}
C {lab_pin.sym} 480 1200 0 0 {name=lNR3g lab=UP}
C {lab_pin.sym} 520 1230 0 0 {name=lNR3s lab=RSTS}
C {lab_pin.sym} 520 1200 0 0 {name=lNR3b lab=VSS}
T {2 fins} 530 1240 0 0 0.2 0.2 {}
C {nfet.sym} 750 1200 0 0 {name=NR4 model=nmos_lvt nfin=2}
C {lab_pin.sym} 770 1170 0 0 {name=lNR4d lab=RSTS}
C {lab_pin.sym} 730 1200 0 0 {name=lNR4g lab=DN}
C {lab_pin.sym} 770 1230 0 0 {name=lNR4s lab=VSS}
C {lab_pin.sym} 770 1200 0 0 {name=lNR4b lab=VSS}
T {2 fins} 780 1240 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1200 0 0 {name=NR5 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1020 1170 0 0 {name=lNR5s lab=VDD}
C {lab_pin.sym} 980 1200 0 0 {name=lNR5g lab=RST}
C {lab_pin.sym} 1020 1230 0 0 {name=lNR5d lab=RD1}
C {lab_pin.sym} 1020 1200 0 0 {name=lNR5b lab=VDD}
T {delay inverter, 2 fins: with the NAND and the UP and DN drivers it sets the reset pulse near 33 ps at tt} 1030 1240 0 0 0.2 0.2 {}
C {nfet.sym} 1250 1200 0 0 {name=NR6 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1270 1170 0 0 {name=lNR6d lab=RD1}
C {lab_pin.sym} 1230 1200 0 0 {name=lNR6g lab=RST}
C {lab_pin.sym} 1270 1230 0 0 {name=lNR6s lab=VSS}
C {lab_pin.sym} 1270 1200 0 0 {name=lNR6b lab=VSS}
T {2 fins} 1280 1240 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1200 0 0 {name=NR7 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1520 1170 0 0 {name=lNR7s lab=VDD}
C {lab_pin.sym} 1480 1200 0 0 {name=lNR7g lab=RD1}
C {lab_pin.sym} 1520 1230 0 0 {name=lNR7d lab=RSTD}
C {lab_pin.sym} 1520 1200 0 0 {name=lNR7b lab=VDD}
T {delay inverter, 2 fins: drives six gates} 1530 1240 0 0 0.2 0.2 {}
C {nfet.sym} 1750 1200 0 0 {name=NR8 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1770 1170 0 0 {name=lNR8d lab=RSTD}
C {lab_pin.sym} 1730 1200 0 0 {name=lNR8g lab=RD1}
C {lab_pin.sym} 1770 1230 0 0 {name=lNR8s lab=VSS}
C {lab_pin.sym} 1770 1200 0 0 {name=lNR8b lab=VSS}
T {2 fins} 1780 1240 0 0 0.2 0.2 {}
T {Wire load on every gate output} 0 1320 0 0 0.25 0.25 {}
C {capa.sym} 0 1400 0 0 {name=C1 value=\{cwire\}}
C {lab_pin.sym} 0 1370 0 0 {name=lC1p lab=U_IN}
C {lab_pin.sym} 0 1430 0 0 {name=lC1m lab=VSS}
C {capa.sym} 100 1400 0 0 {name=C2 value=\{cwire\}}
C {lab_pin.sym} 100 1370 0 0 {name=lC2p lab=U_A}
C {lab_pin.sym} 100 1430 0 0 {name=lC2m lab=VSS}
C {capa.sym} 200 1400 0 0 {name=C3 value=\{cwire\}}
C {lab_pin.sym} 200 1370 0 0 {name=lC3p lab=U_L1}
C {lab_pin.sym} 200 1430 0 0 {name=lC3m lab=VSS}
C {capa.sym} 300 1400 0 0 {name=C4 value=\{cwire\}}
C {lab_pin.sym} 300 1370 0 0 {name=lC4p lab=U_L2}
C {lab_pin.sym} 300 1430 0 0 {name=lC4m lab=VSS}
C {capa.sym} 400 1400 0 0 {name=C5 value=\{cwire\}}
C {lab_pin.sym} 400 1370 0 0 {name=lC5p lab=U_N}
C {lab_pin.sym} 400 1430 0 0 {name=lC5m lab=VSS}
C {capa.sym} 500 1400 0 0 {name=C6 value=\{cwire\}}
C {lab_pin.sym} 500 1370 0 0 {name=lC6p lab=UP}
C {lab_pin.sym} 500 1430 0 0 {name=lC6m lab=VSS}
C {capa.sym} 600 1400 0 0 {name=C7 value=\{cwire\}}
C {lab_pin.sym} 600 1370 0 0 {name=lC7p lab=UPB}
C {lab_pin.sym} 600 1430 0 0 {name=lC7m lab=VSS}
C {capa.sym} 700 1400 0 0 {name=C8 value=\{cwire\}}
C {lab_pin.sym} 700 1370 0 0 {name=lC8p lab=D_IN}
C {lab_pin.sym} 700 1430 0 0 {name=lC8m lab=VSS}
C {capa.sym} 800 1400 0 0 {name=C9 value=\{cwire\}}
C {lab_pin.sym} 800 1370 0 0 {name=lC9p lab=D_A}
C {lab_pin.sym} 800 1430 0 0 {name=lC9m lab=VSS}
C {capa.sym} 900 1400 0 0 {name=C10 value=\{cwire\}}
C {lab_pin.sym} 900 1370 0 0 {name=lC10p lab=D_L1}
C {lab_pin.sym} 900 1430 0 0 {name=lC10m lab=VSS}
C {capa.sym} 1000 1400 0 0 {name=C11 value=\{cwire\}}
C {lab_pin.sym} 1000 1370 0 0 {name=lC11p lab=D_L2}
C {lab_pin.sym} 1000 1430 0 0 {name=lC11m lab=VSS}
C {capa.sym} 1100 1400 0 0 {name=C12 value=\{cwire\}}
C {lab_pin.sym} 1100 1370 0 0 {name=lC12p lab=D_N}
C {lab_pin.sym} 1100 1430 0 0 {name=lC12m lab=VSS}
C {capa.sym} 1200 1400 0 0 {name=C13 value=\{cwire\}}
C {lab_pin.sym} 1200 1370 0 0 {name=lC13p lab=DN}
C {lab_pin.sym} 1200 1430 0 0 {name=lC13m lab=VSS}
C {capa.sym} 1300 1400 0 0 {name=C14 value=\{cwire\}}
C {lab_pin.sym} 1300 1370 0 0 {name=lC14p lab=DNB}
C {lab_pin.sym} 1300 1430 0 0 {name=lC14m lab=VSS}
C {capa.sym} 1400 1400 0 0 {name=C15 value=\{cwire\}}
C {lab_pin.sym} 1400 1370 0 0 {name=lC15p lab=RST}
C {lab_pin.sym} 1400 1430 0 0 {name=lC15m lab=VSS}
C {capa.sym} 1500 1400 0 0 {name=C16 value=\{cwire\}}
C {lab_pin.sym} 1500 1370 0 0 {name=lC16p lab=RD1}
C {lab_pin.sym} 1500 1430 0 0 {name=lC16m lab=VSS}
C {capa.sym} 1600 1400 0 0 {name=C17 value=\{cwire\}}
C {lab_pin.sym} 1600 1370 0 0 {name=lC17p lab=RSTD}
C {lab_pin.sym} 1600 1430 0 0 {name=lC17m lab=VSS}
