v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: current-steering charge pump, Icp = M.Iu, M = 8.M3 + 4.M2 + 2.M1 + M0 (10..15), Iu = IBIAS/10.
Ports: UP UPB DN DNB M3 M2 M1 M0 IBIAS VCTRL VDD VSS (architecture, Blocks and ports). M bits static.
Polarity: UP high steers the PMOS source into VCTRL (VCTRL rises); DN high steers the NMOS sink to VCTRL (it falls).
UPB and DNB are the complements from the PFD: steered off, each current goes to DUM, held at VCTRL by buffer A2.
Sinks: four binary groups sized by nfin (8:4:2:1 units of 2 fins), each an rvt source under a self-biased slvt cascode
on IBIAS (the cascode holds the source's drain near 0.13 V at every corner, so the sink is flat from 0.25 V up).
A group is disabled by pulling its source's gate to VSS (static); its cascode stays on, so no node floats.
Only the steering switches (NSW1, NSW2, NPSW1, NPSW2) switch. The replica groups share the group gates GN3..GN0:
with switches held on and A1 forcing REP to VCTRL, the single PMOS source carries the replica sink's M.Iu at the
drain voltage of VCTRL, and its copy NPA/NPC gives the same UP current: UP and DN match over the window.
Budget (at every corner): Icp within 1 % of M.Iu, UP and DN within 1 % over VCTRL 0.25..0.45 V, DUM within 5 mV of
VCTRL, operating point without rshunt at M = 10, 12, 15; at most about 60 transistors (here 56).} -300 -560 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=UP}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=UPB}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=DN}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=DNB}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=M3}
C {ipin.sym} -300 -150 0 0 {name=p6 lab=M2}
C {ipin.sym} -300 -120 0 0 {name=p7 lab=M1}
C {ipin.sym} -300 -90 0 0 {name=p8 lab=M0}
C {iopin.sym} -300 -60 0 0 {name=p9 lab=IBIAS}
C {iopin.sym} -300 -30 0 0 {name=p10 lab=VCTRL}
C {iopin.sym} -300 0 0 0 {name=p11 lab=VDD}
C {iopin.sym} -300 30 0 0 {name=p12 lab=VSS}
T {Reference: IBIAS = 10 Iu into 10 units} 0 -80 0 0 0.25 0.25 {}
C {nfet.sym} 0 0 0 0 {name=NR1 model=nmos_rvt nfin=20}
C {lab_pin.sym} 20 -30 0 0 {name=lNR1d lab=XR}
C {lab_pin.sym} -20 0 0 0 {name=lNR1g lab=IBIAS}
C {lab_pin.sym} 20 30 0 0 {name=lNR1s lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=lNR1b lab=VSS}
T {10 units of 2 fins: 0.5 uA a fin, weak inversion} 30 40 0 0 0.2 0.2 {}
C {nfet.sym} 300 0 0 0 {name=NR2 model=nmos_slvt nfin=20}
C {lab_pin.sym} 320 -30 0 0 {name=lNR2d lab=IBIAS}
C {lab_pin.sym} 280 0 0 0 {name=lNR2g lab=IBIAS}
C {lab_pin.sym} 320 30 0 0 {name=lNR2s lab=XR}
C {lab_pin.sym} 320 0 0 0 {name=lNR2b lab=VSS}
T {slvt cascode on the rvt gate: XR = VBN - Vgs,slvt = 0.13 V} 330 40 0 0 0.2 0.2 {}
C {capa.sym} 600 0 0 0 {name=C1 value=\{cwire\}}
C {lab_pin.sym} 600 -30 0 0 {name=lC1p lab=XR}
C {lab_pin.sym} 600 30 0 0 {name=lC1m lab=VSS}
T {Output sinks: group i has 2^i units; source gate GNi switched, cascode always on} 0 120 0 0 0.25 0.25 {}
C {nfet.sym} 0 200 0 0 {name=NA3 model=nmos_rvt nfin=16}
C {lab_pin.sym} 20 170 0 0 {name=lNA3d lab=XA3}
C {lab_pin.sym} -20 200 0 0 {name=lNA3g lab=GN3}
C {lab_pin.sym} 20 230 0 0 {name=lNA3s lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=lNA3b lab=VSS}
T {8 units (M3)} 30 240 0 0 0.2 0.2 {}
C {nfet.sym} 250 200 0 0 {name=NC3 model=nmos_slvt nfin=16}
C {lab_pin.sym} 270 170 0 0 {name=lNC3d lab=NS}
C {lab_pin.sym} 230 200 0 0 {name=lNC3g lab=IBIAS}
C {lab_pin.sym} 270 230 0 0 {name=lNC3s lab=XA3}
C {lab_pin.sym} 270 200 0 0 {name=lNC3b lab=VSS}
T {cascode, same density as NR2} 280 240 0 0 0.2 0.2 {}
C {nfet.sym} 500 200 0 0 {name=NA2 model=nmos_rvt nfin=8}
C {lab_pin.sym} 520 170 0 0 {name=lNA2d lab=XA2}
C {lab_pin.sym} 480 200 0 0 {name=lNA2g lab=GN2}
C {lab_pin.sym} 520 230 0 0 {name=lNA2s lab=VSS}
C {lab_pin.sym} 520 200 0 0 {name=lNA2b lab=VSS}
T {4 units (M2)} 530 240 0 0 0.2 0.2 {}
C {nfet.sym} 750 200 0 0 {name=NC2 model=nmos_slvt nfin=8}
C {lab_pin.sym} 770 170 0 0 {name=lNC2d lab=NS}
C {lab_pin.sym} 730 200 0 0 {name=lNC2g lab=IBIAS}
C {lab_pin.sym} 770 230 0 0 {name=lNC2s lab=XA2}
C {lab_pin.sym} 770 200 0 0 {name=lNC2b lab=VSS}
T {cascode} 780 240 0 0 0.2 0.2 {}
C {nfet.sym} 1000 200 0 0 {name=NA1 model=nmos_rvt nfin=4}
C {lab_pin.sym} 1020 170 0 0 {name=lNA1d lab=XA1}
C {lab_pin.sym} 980 200 0 0 {name=lNA1g lab=GN1}
C {lab_pin.sym} 1020 230 0 0 {name=lNA1s lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=lNA1b lab=VSS}
T {2 units (M1)} 1030 240 0 0 0.2 0.2 {}
C {nfet.sym} 1250 200 0 0 {name=NC1 model=nmos_slvt nfin=4}
C {lab_pin.sym} 1270 170 0 0 {name=lNC1d lab=NS}
C {lab_pin.sym} 1230 200 0 0 {name=lNC1g lab=IBIAS}
C {lab_pin.sym} 1270 230 0 0 {name=lNC1s lab=XA1}
C {lab_pin.sym} 1270 200 0 0 {name=lNC1b lab=VSS}
T {cascode} 1280 240 0 0 0.2 0.2 {}
C {nfet.sym} 1500 200 0 0 {name=NA0 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1520 170 0 0 {name=lNA0d lab=XA0}
C {lab_pin.sym} 1480 200 0 0 {name=lNA0g lab=GN0}
C {lab_pin.sym} 1520 230 0 0 {name=lNA0s lab=VSS}
C {lab_pin.sym} 1520 200 0 0 {name=lNA0b lab=VSS}
T {1 unit (M0)} 1530 240 0 0 0.2 0.2 {}
C {nfet.sym} 1750 200 0 0 {name=NC0 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1770 170 0 0 {name=lNC0d lab=NS}
C {lab_pin.sym} 1730 200 0 0 {name=lNC0g lab=IBIAS}
C {lab_pin.sym} 1770 230 0 0 {name=lNC0s lab=XA0}
C {lab_pin.sym} 1770 200 0 0 {name=lNC0b lab=VSS}
T {cascode} 1780 240 0 0 0.2 0.2 {}
C {capa.sym} 2000 200 0 0 {name=C2 value=\{cwire\}}
C {lab_pin.sym} 2000 170 0 0 {name=lC2p lab=XA3}
C {lab_pin.sym} 2000 230 0 0 {name=lC2m lab=VSS}
C {capa.sym} 2100 200 0 0 {name=C3 value=\{cwire\}}
C {lab_pin.sym} 2100 170 0 0 {name=lC3p lab=XA2}
C {lab_pin.sym} 2100 230 0 0 {name=lC3m lab=VSS}
C {capa.sym} 2200 200 0 0 {name=C4 value=\{cwire\}}
C {lab_pin.sym} 2200 170 0 0 {name=lC4p lab=XA1}
C {lab_pin.sym} 2200 230 0 0 {name=lC4m lab=VSS}
C {capa.sym} 2300 200 0 0 {name=C5 value=\{cwire\}}
C {lab_pin.sym} 2300 170 0 0 {name=lC5p lab=XA0}
C {lab_pin.sym} 2300 230 0 0 {name=lC5m lab=VSS}
T {Replica sinks: a copy of the output groups on the same gates, drain at REP} 0 320 0 0 0.25 0.25 {}
C {nfet.sym} 0 400 0 0 {name=NB3 model=nmos_rvt nfin=16}
C {lab_pin.sym} 20 370 0 0 {name=lNB3d lab=XB3}
C {lab_pin.sym} -20 400 0 0 {name=lNB3g lab=GN3}
C {lab_pin.sym} 20 430 0 0 {name=lNB3s lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=lNB3b lab=VSS}
T {copy of NA3} 30 440 0 0 0.2 0.2 {}
C {nfet.sym} 250 400 0 0 {name=ND3 model=nmos_slvt nfin=16}
C {lab_pin.sym} 270 370 0 0 {name=lND3d lab=NRS}
C {lab_pin.sym} 230 400 0 0 {name=lND3g lab=IBIAS}
C {lab_pin.sym} 270 430 0 0 {name=lND3s lab=XB3}
C {lab_pin.sym} 270 400 0 0 {name=lND3b lab=VSS}
T {copy of NC3} 280 440 0 0 0.2 0.2 {}
C {nfet.sym} 500 400 0 0 {name=NB2 model=nmos_rvt nfin=8}
C {lab_pin.sym} 520 370 0 0 {name=lNB2d lab=XB2}
C {lab_pin.sym} 480 400 0 0 {name=lNB2g lab=GN2}
C {lab_pin.sym} 520 430 0 0 {name=lNB2s lab=VSS}
C {lab_pin.sym} 520 400 0 0 {name=lNB2b lab=VSS}
T {copy of NA2} 530 440 0 0 0.2 0.2 {}
C {nfet.sym} 750 400 0 0 {name=ND2 model=nmos_slvt nfin=8}
C {lab_pin.sym} 770 370 0 0 {name=lND2d lab=NRS}
C {lab_pin.sym} 730 400 0 0 {name=lND2g lab=IBIAS}
C {lab_pin.sym} 770 430 0 0 {name=lND2s lab=XB2}
C {lab_pin.sym} 770 400 0 0 {name=lND2b lab=VSS}
T {copy of NC2} 780 440 0 0 0.2 0.2 {}
C {nfet.sym} 1000 400 0 0 {name=NB1 model=nmos_rvt nfin=4}
C {lab_pin.sym} 1020 370 0 0 {name=lNB1d lab=XB1}
C {lab_pin.sym} 980 400 0 0 {name=lNB1g lab=GN1}
C {lab_pin.sym} 1020 430 0 0 {name=lNB1s lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=lNB1b lab=VSS}
T {copy of NA1} 1030 440 0 0 0.2 0.2 {}
C {nfet.sym} 1250 400 0 0 {name=ND1 model=nmos_slvt nfin=4}
C {lab_pin.sym} 1270 370 0 0 {name=lND1d lab=NRS}
C {lab_pin.sym} 1230 400 0 0 {name=lND1g lab=IBIAS}
C {lab_pin.sym} 1270 430 0 0 {name=lND1s lab=XB1}
C {lab_pin.sym} 1270 400 0 0 {name=lND1b lab=VSS}
T {copy of NC1} 1280 440 0 0 0.2 0.2 {}
C {nfet.sym} 1500 400 0 0 {name=NB0 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1520 370 0 0 {name=lNB0d lab=XB0}
C {lab_pin.sym} 1480 400 0 0 {name=lNB0g lab=GN0}
C {lab_pin.sym} 1520 430 0 0 {name=lNB0s lab=VSS}
C {lab_pin.sym} 1520 400 0 0 {name=lNB0b lab=VSS}
T {copy of NA0} 1530 440 0 0 0.2 0.2 {}
C {nfet.sym} 1750 400 0 0 {name=ND0 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1770 370 0 0 {name=lND0d lab=NRS}
C {lab_pin.sym} 1730 400 0 0 {name=lND0g lab=IBIAS}
C {lab_pin.sym} 1770 430 0 0 {name=lND0s lab=XB0}
C {lab_pin.sym} 1770 400 0 0 {name=lND0b lab=VSS}
T {copy of NC0} 1780 440 0 0 0.2 0.2 {}
C {capa.sym} 2000 400 0 0 {name=C6 value=\{cwire\}}
C {lab_pin.sym} 2000 370 0 0 {name=lC6p lab=XB3}
C {lab_pin.sym} 2000 430 0 0 {name=lC6m lab=VSS}
C {capa.sym} 2100 400 0 0 {name=C7 value=\{cwire\}}
C {lab_pin.sym} 2100 370 0 0 {name=lC7p lab=XB2}
C {lab_pin.sym} 2100 430 0 0 {name=lC7m lab=VSS}
C {capa.sym} 2200 400 0 0 {name=C8 value=\{cwire\}}
C {lab_pin.sym} 2200 370 0 0 {name=lC8p lab=XB1}
C {lab_pin.sym} 2200 430 0 0 {name=lC8m lab=VSS}
C {capa.sym} 2300 400 0 0 {name=C9 value=\{cwire\}}
C {lab_pin.sym} 2300 370 0 0 {name=lC9p lab=XB0}
C {lab_pin.sym} 2300 430 0 0 {name=lC9m lab=VSS}
T {NMOS steering switches (DN to VCTRL, DNB to DUM) and the replica's switch held on} 0 520 0 0 0.25 0.25 {}
C {nfet.sym} 0 600 0 0 {name=NSW1 model=nmos_slvt nfin=6}
C {lab_pin.sym} 20 570 0 0 {name=lNSW1d lab=VCTRL}
C {lab_pin.sym} -20 600 0 0 {name=lNSW1g lab=DN}
C {lab_pin.sym} 20 630 0 0 {name=lNSW1s lab=NS}
C {lab_pin.sym} 20 600 0 0 {name=lNSW1b lab=VSS}
T {slvt, 6 fins: under 10 mV drop at 15 uA with VCTRL at 0.45 V} 30 640 0 0 0.2 0.2 {}
C {nfet.sym} 300 600 0 0 {name=NSW2 model=nmos_slvt nfin=6}
C {lab_pin.sym} 320 570 0 0 {name=lNSW2d lab=DUM}
C {lab_pin.sym} 280 600 0 0 {name=lNSW2g lab=DNB}
C {lab_pin.sym} 320 630 0 0 {name=lNSW2s lab=NS}
C {lab_pin.sym} 320 600 0 0 {name=lNSW2b lab=VSS}
T {equal to NSW1: NS stays put when DN and DNB swap} 330 640 0 0 0.2 0.2 {}
C {nfet.sym} 600 600 0 0 {name=NSW3 model=nmos_slvt nfin=6}
C {lab_pin.sym} 620 570 0 0 {name=lNSW3d lab=REP}
C {lab_pin.sym} 580 600 0 0 {name=lNSW3g lab=VDD}
C {lab_pin.sym} 620 630 0 0 {name=lNSW3s lab=NRS}
C {lab_pin.sym} 620 600 0 0 {name=lNSW3b lab=VSS}
T {replica of NSW1, held on} 630 640 0 0 0.2 0.2 {}
C {capa.sym} 900 600 0 0 {name=C10 value=\{cwire\}}
C {lab_pin.sym} 900 570 0 0 {name=lC10p lab=NS}
C {lab_pin.sym} 900 630 0 0 {name=lC10m lab=VSS}
C {capa.sym} 1000 600 0 0 {name=C11 value=\{cwire\}}
C {lab_pin.sym} 1000 570 0 0 {name=lC11p lab=NRS}
C {lab_pin.sym} 1000 630 0 0 {name=lC11m lab=VSS}
T {PMOS sources on VBP (replica-set) and their steering switches (UPB to VCTRL, UP to DUM)} 0 720 0 0 0.25 0.25 {}
C {pfet.sym} 0 800 0 0 {name=NPA model=pmos_rvt nfin=30}
C {lab_pin.sym} 20 770 0 0 {name=lNPAs lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=lNPAg lab=VBP}
C {lab_pin.sym} 20 830 0 0 {name=lNPAd lab=XP}
C {lab_pin.sym} 20 800 0 0 {name=lNPAb lab=VDD}
T {UP source: 30 fins carry 10..15 uA (M = 10..15)} 30 840 0 0 0.2 0.2 {}
C {pfet.sym} 300 800 0 0 {name=NPC model=pmos_slvt nfin=30}
C {lab_pin.sym} 320 770 0 0 {name=lNPCs lab=XP}
C {lab_pin.sym} 280 800 0 0 {name=lNPCg lab=VBP}
C {lab_pin.sym} 320 830 0 0 {name=lNPCd lab=PS}
C {lab_pin.sym} 320 800 0 0 {name=lNPCb lab=VDD}
T {self-biased slvt cascode on VBP} 330 840 0 0 0.2 0.2 {}
C {pfet.sym} 600 800 0 0 {name=NPB model=pmos_rvt nfin=30}
C {lab_pin.sym} 620 770 0 0 {name=lNPBs lab=VDD}
C {lab_pin.sym} 580 800 0 0 {name=lNPBg lab=VBP}
C {lab_pin.sym} 620 830 0 0 {name=lNPBd lab=XPR}
C {lab_pin.sym} 620 800 0 0 {name=lNPBb lab=VDD}
T {replica of NPA} 630 840 0 0 0.2 0.2 {}
C {pfet.sym} 900 800 0 0 {name=NPD model=pmos_slvt nfin=30}
C {lab_pin.sym} 920 770 0 0 {name=lNPDs lab=XPR}
C {lab_pin.sym} 880 800 0 0 {name=lNPDg lab=VBP}
C {lab_pin.sym} 920 830 0 0 {name=lNPDd lab=PRS}
C {lab_pin.sym} 920 800 0 0 {name=lNPDb lab=VDD}
T {replica of NPC} 930 840 0 0 0.2 0.2 {}
C {pfet.sym} 1200 800 0 0 {name=NPSW1 model=pmos_slvt nfin=6}
C {lab_pin.sym} 1220 770 0 0 {name=lNPSW1s lab=PS}
C {lab_pin.sym} 1180 800 0 0 {name=lNPSW1g lab=UPB}
C {lab_pin.sym} 1220 830 0 0 {name=lNPSW1d lab=VCTRL}
C {lab_pin.sym} 1220 800 0 0 {name=lNPSW1b lab=VDD}
T {slvt, 6 fins, as NSW1} 1230 840 0 0 0.2 0.2 {}
C {pfet.sym} 1500 800 0 0 {name=NPSW2 model=pmos_slvt nfin=6}
C {lab_pin.sym} 1520 770 0 0 {name=lNPSW2s lab=PS}
C {lab_pin.sym} 1480 800 0 0 {name=lNPSW2g lab=UP}
C {lab_pin.sym} 1520 830 0 0 {name=lNPSW2d lab=DUM}
C {lab_pin.sym} 1520 800 0 0 {name=lNPSW2b lab=VDD}
T {equal to NPSW1} 1530 840 0 0 0.2 0.2 {}
C {pfet.sym} 1800 800 0 0 {name=NPSW3 model=pmos_slvt nfin=6}
C {lab_pin.sym} 1820 770 0 0 {name=lNPSW3s lab=PRS}
C {lab_pin.sym} 1780 800 0 0 {name=lNPSW3g lab=VSS}
C {lab_pin.sym} 1820 830 0 0 {name=lNPSW3d lab=REP}
C {lab_pin.sym} 1820 800 0 0 {name=lNPSW3b lab=VDD}
T {replica of NPSW1, held on} 1830 840 0 0 0.2 0.2 {}
C {capa.sym} 2100 800 0 0 {name=C12 value=\{cwire\}}
C {lab_pin.sym} 2100 770 0 0 {name=lC12p lab=XP}
C {lab_pin.sym} 2100 830 0 0 {name=lC12m lab=VSS}
C {capa.sym} 2200 800 0 0 {name=C13 value=\{cwire\}}
C {lab_pin.sym} 2200 770 0 0 {name=lC13p lab=PS}
C {lab_pin.sym} 2200 830 0 0 {name=lC13m lab=VSS}
C {capa.sym} 2300 800 0 0 {name=C14 value=\{cwire\}}
C {lab_pin.sym} 2300 770 0 0 {name=lC14p lab=XPR}
C {lab_pin.sym} 2300 830 0 0 {name=lC14m lab=VSS}
C {capa.sym} 2400 800 0 0 {name=C15 value=\{cwire\}}
C {lab_pin.sym} 2400 770 0 0 {name=lC15p lab=PRS}
C {lab_pin.sym} 2400 830 0 0 {name=lC15m lab=VSS}
T {Group gates: Mi high passes IBIAS to GNi; Mi low pulls GNi to VSS (static, set at terminal count)} 0 920 0 0 0.25 0.25 {}
C {nfet.sym} 0 1000 0 0 {name=NI3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 970 0 0 {name=lNI3d lab=M3B}
C {lab_pin.sym} -20 1000 0 0 {name=lNI3g lab=M3}
C {lab_pin.sym} 20 1030 0 0 {name=lNI3s lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=lNI3b lab=VSS}
T {M3 complement for the pull-down, 1 fin (static)} 30 1040 0 0 0.2 0.2 {}
C {pfet.sym} 250 1000 0 0 {name=NPI3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 270 970 0 0 {name=lNPI3s lab=VDD}
C {lab_pin.sym} 230 1000 0 0 {name=lNPI3g lab=M3}
C {lab_pin.sym} 270 1030 0 0 {name=lNPI3d lab=M3B}
C {lab_pin.sym} 270 1000 0 0 {name=lNPI3b lab=VDD}
T {1 fin} 280 1040 0 0 0.2 0.2 {}
C {nfet.sym} 500 1000 0 0 {name=NG3 model=nmos_slvt nfin=1}
C {lab_pin.sym} 520 970 0 0 {name=lNG3d lab=IBIAS}
C {lab_pin.sym} 480 1000 0 0 {name=lNG3g lab=M3}
C {lab_pin.sym} 520 1030 0 0 {name=lNG3s lab=GN3}
C {lab_pin.sym} 520 1000 0 0 {name=lNG3b lab=VSS}
T {pass: slvt so that 0.3 V of gate drive passes IBIAS; no DC current} 530 1040 0 0 0.2 0.2 {}
C {nfet.sym} 750 1000 0 0 {name=NQ3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 770 970 0 0 {name=lNQ3d lab=GN3}
C {lab_pin.sym} 730 1000 0 0 {name=lNQ3g lab=M3B}
C {lab_pin.sym} 770 1030 0 0 {name=lNQ3s lab=VSS}
C {lab_pin.sym} 770 1000 0 0 {name=lNQ3b lab=VSS}
T {pull-down: disabled group's source off} 780 1040 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1000 0 0 {name=NI2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1020 970 0 0 {name=lNI2d lab=M2B}
C {lab_pin.sym} 980 1000 0 0 {name=lNI2g lab=M2}
C {lab_pin.sym} 1020 1030 0 0 {name=lNI2s lab=VSS}
C {lab_pin.sym} 1020 1000 0 0 {name=lNI2b lab=VSS}
T {M2 complement} 1030 1040 0 0 0.2 0.2 {}
C {pfet.sym} 1250 1000 0 0 {name=NPI2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1270 970 0 0 {name=lNPI2s lab=VDD}
C {lab_pin.sym} 1230 1000 0 0 {name=lNPI2g lab=M2}
C {lab_pin.sym} 1270 1030 0 0 {name=lNPI2d lab=M2B}
C {lab_pin.sym} 1270 1000 0 0 {name=lNPI2b lab=VDD}
T {1 fin} 1280 1040 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1000 0 0 {name=NG2 model=nmos_slvt nfin=1}
C {lab_pin.sym} 1520 970 0 0 {name=lNG2d lab=IBIAS}
C {lab_pin.sym} 1480 1000 0 0 {name=lNG2g lab=M2}
C {lab_pin.sym} 1520 1030 0 0 {name=lNG2s lab=GN2}
C {lab_pin.sym} 1520 1000 0 0 {name=lNG2b lab=VSS}
T {pass, as NG3} 1530 1040 0 0 0.2 0.2 {}
C {nfet.sym} 1750 1000 0 0 {name=NQ2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1770 970 0 0 {name=lNQ2d lab=GN2}
C {lab_pin.sym} 1730 1000 0 0 {name=lNQ2g lab=M2B}
C {lab_pin.sym} 1770 1030 0 0 {name=lNQ2s lab=VSS}
C {lab_pin.sym} 1770 1000 0 0 {name=lNQ2b lab=VSS}
T {pull-down, as NQ3} 1780 1040 0 0 0.2 0.2 {}
C {nfet.sym} 0 1200 0 0 {name=NI1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 1170 0 0 {name=lNI1d lab=M1B}
C {lab_pin.sym} -20 1200 0 0 {name=lNI1g lab=M1}
C {lab_pin.sym} 20 1230 0 0 {name=lNI1s lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=lNI1b lab=VSS}
T {M1 complement} 30 1240 0 0 0.2 0.2 {}
C {pfet.sym} 250 1200 0 0 {name=NPI1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 270 1170 0 0 {name=lNPI1s lab=VDD}
C {lab_pin.sym} 230 1200 0 0 {name=lNPI1g lab=M1}
C {lab_pin.sym} 270 1230 0 0 {name=lNPI1d lab=M1B}
C {lab_pin.sym} 270 1200 0 0 {name=lNPI1b lab=VDD}
T {1 fin} 280 1240 0 0 0.2 0.2 {}
C {nfet.sym} 500 1200 0 0 {name=NG1 model=nmos_slvt nfin=1}
C {lab_pin.sym} 520 1170 0 0 {name=lNG1d lab=IBIAS}
C {lab_pin.sym} 480 1200 0 0 {name=lNG1g lab=M1}
C {lab_pin.sym} 520 1230 0 0 {name=lNG1s lab=GN1}
C {lab_pin.sym} 520 1200 0 0 {name=lNG1b lab=VSS}
T {pass, as NG3} 530 1240 0 0 0.2 0.2 {}
C {nfet.sym} 750 1200 0 0 {name=NQ1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 770 1170 0 0 {name=lNQ1d lab=GN1}
C {lab_pin.sym} 730 1200 0 0 {name=lNQ1g lab=M1B}
C {lab_pin.sym} 770 1230 0 0 {name=lNQ1s lab=VSS}
C {lab_pin.sym} 770 1200 0 0 {name=lNQ1b lab=VSS}
T {pull-down, as NQ3} 780 1240 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1200 0 0 {name=NI0 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1020 1170 0 0 {name=lNI0d lab=M0B}
C {lab_pin.sym} 980 1200 0 0 {name=lNI0g lab=M0}
C {lab_pin.sym} 1020 1230 0 0 {name=lNI0s lab=VSS}
C {lab_pin.sym} 1020 1200 0 0 {name=lNI0b lab=VSS}
T {M0 complement} 1030 1240 0 0 0.2 0.2 {}
C {pfet.sym} 1250 1200 0 0 {name=NPI0 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1270 1170 0 0 {name=lNPI0s lab=VDD}
C {lab_pin.sym} 1230 1200 0 0 {name=lNPI0g lab=M0}
C {lab_pin.sym} 1270 1230 0 0 {name=lNPI0d lab=M0B}
C {lab_pin.sym} 1270 1200 0 0 {name=lNPI0b lab=VDD}
T {1 fin} 1280 1240 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1200 0 0 {name=NG0 model=nmos_slvt nfin=1}
C {lab_pin.sym} 1520 1170 0 0 {name=lNG0d lab=IBIAS}
C {lab_pin.sym} 1480 1200 0 0 {name=lNG0g lab=M0}
C {lab_pin.sym} 1520 1230 0 0 {name=lNG0s lab=GN0}
C {lab_pin.sym} 1520 1200 0 0 {name=lNG0b lab=VSS}
T {pass, as NG3} 1530 1240 0 0 0.2 0.2 {}
C {nfet.sym} 1750 1200 0 0 {name=NQ0 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1770 1170 0 0 {name=lNQ0d lab=GN0}
C {lab_pin.sym} 1730 1200 0 0 {name=lNQ0g lab=M0B}
C {lab_pin.sym} 1770 1230 0 0 {name=lNQ0s lab=VSS}
C {lab_pin.sym} 1770 1200 0 0 {name=lNQ0b lab=VSS}
T {pull-down, as NQ3} 1780 1240 0 0 0.2 0.2 {}
C {capa.sym} 2000 1000 0 0 {name=C16 value=\{cwire\}}
C {lab_pin.sym} 2000 970 0 0 {name=lC16p lab=M3B}
C {lab_pin.sym} 2000 1030 0 0 {name=lC16m lab=VSS}
C {capa.sym} 2100 1000 0 0 {name=C17 value=\{cwire\}}
C {lab_pin.sym} 2100 970 0 0 {name=lC17p lab=M2B}
C {lab_pin.sym} 2100 1030 0 0 {name=lC17m lab=VSS}
C {capa.sym} 2200 1000 0 0 {name=C18 value=\{cwire\}}
C {lab_pin.sym} 2200 970 0 0 {name=lC18p lab=M1B}
C {lab_pin.sym} 2200 1030 0 0 {name=lC18m lab=VSS}
C {capa.sym} 2300 1000 0 0 {name=C19 value=\{cwire\}}
C {lab_pin.sym} 2300 970 0 0 {name=lC19p lab=M0B}
C {lab_pin.sym} 2300 1030 0 0 {name=lC19m lab=VSS}
C {capa.sym} 2000 1200 0 0 {name=C20 value=\{cwire\}}
C {lab_pin.sym} 2000 1170 0 0 {name=lC20p lab=GN3}
C {lab_pin.sym} 2000 1230 0 0 {name=lC20m lab=VSS}
C {capa.sym} 2100 1200 0 0 {name=C21 value=\{cwire\}}
C {lab_pin.sym} 2100 1170 0 0 {name=lC21p lab=GN2}
C {lab_pin.sym} 2100 1230 0 0 {name=lC21m lab=VSS}
C {capa.sym} 2200 1200 0 0 {name=C22 value=\{cwire\}}
C {lab_pin.sym} 2200 1170 0 0 {name=lC22p lab=GN1}
C {lab_pin.sym} 2200 1230 0 0 {name=lC22m lab=VSS}
C {capa.sym} 2300 1200 0 0 {name=C23 value=\{cwire\}}
C {lab_pin.sym} 2300 1170 0 0 {name=lC23p lab=GN0}
C {lab_pin.sym} 2300 1230 0 0 {name=lC23m lab=VSS}
T {A1, replica amplifier: VBP = A1.(REP - VCTRL); stage two is NPB/NPD into REP, Miller CC1} 0 1320 0 0 0.25 0.25 {}
C {nfet.sym} 0 1400 0 0 {name=NT1 model=nmos_rvt nfin=4}
C {lab_pin.sym} 20 1370 0 0 {name=lNT1d lab=T1}
C {lab_pin.sym} -20 1400 0 0 {name=lNT1g lab=IBIAS}
C {lab_pin.sym} 20 1430 0 0 {name=lNT1s lab=VSS}
C {lab_pin.sym} 20 1400 0 0 {name=lNT1b lab=VSS}
T {tail, 2 Iu} 30 1440 0 0 0.2 0.2 {}
C {nfet.sym} 250 1400 0 0 {name=NI1A model=nmos_slvt nfin=4}
C {lab_pin.sym} 270 1370 0 0 {name=lNI1Ad lab=D1}
C {lab_pin.sym} 230 1400 0 0 {name=lNI1Ag lab=REP}
C {lab_pin.sym} 270 1430 0 0 {name=lNI1As lab=T1}
C {lab_pin.sym} 270 1400 0 0 {name=lNI1Ab lab=VSS}
T {slvt pair: input range down to 0.25 V at 0.665 V} 280 1440 0 0 0.2 0.2 {}
C {nfet.sym} 500 1400 0 0 {name=NI1B model=nmos_slvt nfin=4}
C {lab_pin.sym} 520 1370 0 0 {name=lNI1Bd lab=VBP}
C {lab_pin.sym} 480 1400 0 0 {name=lNI1Bg lab=VCTRL}
C {lab_pin.sym} 520 1430 0 0 {name=lNI1Bs lab=T1}
C {lab_pin.sym} 520 1400 0 0 {name=lNI1Bb lab=VSS}
T {inverting input on VCTRL} 530 1440 0 0 0.2 0.2 {}
C {pfet.sym} 750 1400 0 0 {name=NPL1A model=pmos_lvt nfin=2}
C {lab_pin.sym} 770 1370 0 0 {name=lNPL1As lab=VDD}
C {lab_pin.sym} 730 1400 0 0 {name=lNPL1Ag lab=D1}
C {lab_pin.sym} 770 1430 0 0 {name=lNPL1Ad lab=D1}
C {lab_pin.sym} 770 1400 0 0 {name=lNPL1Ab lab=VDD}
T {mirror load: D1 sits near VBP, small systematic offset} 780 1440 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1400 0 0 {name=NPL1B model=pmos_lvt nfin=2}
C {lab_pin.sym} 1020 1370 0 0 {name=lNPL1Bs lab=VDD}
C {lab_pin.sym} 980 1400 0 0 {name=lNPL1Bg lab=D1}
C {lab_pin.sym} 1020 1430 0 0 {name=lNPL1Bd lab=VBP}
C {lab_pin.sym} 1020 1400 0 0 {name=lNPL1Bb lab=VDD}
T {mirror output} 1030 1440 0 0 0.2 0.2 {}
C {capa.sym} 1300 1400 0 0 {name=CC1 value=\{100f*cscale\}}
C {lab_pin.sym} 1300 1370 0 0 {name=lCC1p lab=VBP}
C {lab_pin.sym} 1300 1430 0 0 {name=lCC1m lab=REP}
T {Miller: loop crossover near 50 MHz, REP pole far above} 1330 1440 0 0 0.2 0.2 {}
C {capa.sym} 2000 1400 0 0 {name=C24 value=\{cwire\}}
C {lab_pin.sym} 2000 1370 0 0 {name=lC24p lab=T1}
C {lab_pin.sym} 2000 1430 0 0 {name=lC24m lab=VSS}
C {capa.sym} 2100 1400 0 0 {name=C25 value=\{cwire\}}
C {lab_pin.sym} 2100 1370 0 0 {name=lC25p lab=D1}
C {lab_pin.sym} 2100 1430 0 0 {name=lC25m lab=VSS}
C {capa.sym} 2200 1400 0 0 {name=C26 value=\{cwire\}}
C {lab_pin.sym} 2200 1370 0 0 {name=lC26p lab=VBP}
C {lab_pin.sym} 2200 1430 0 0 {name=lC26m lab=VSS}
C {capa.sym} 2300 1400 0 0 {name=C27 value=\{cwire\}}
C {lab_pin.sym} 2300 1370 0 0 {name=lC27p lab=REP}
C {lab_pin.sym} 2300 1430 0 0 {name=lC27m lab=VSS}
T {A2, dummy buffer: Y = A.(DUM - VCTRL) drives the PMOS source NPO against the sink NO; Miller CC2} 0 1520 0 0 0.25 0.25 {}
C {nfet.sym} 0 1600 0 0 {name=NT2 model=nmos_rvt nfin=4}
C {lab_pin.sym} 20 1570 0 0 {name=lNT2d lab=T2}
C {lab_pin.sym} -20 1600 0 0 {name=lNT2g lab=IBIAS}
C {lab_pin.sym} 20 1630 0 0 {name=lNT2s lab=VSS}
C {lab_pin.sym} 20 1600 0 0 {name=lNT2b lab=VSS}
T {tail, 2 Iu} 30 1640 0 0 0.2 0.2 {}
C {nfet.sym} 250 1600 0 0 {name=NI2A model=nmos_slvt nfin=4}
C {lab_pin.sym} 270 1570 0 0 {name=lNI2Ad lab=D2}
C {lab_pin.sym} 230 1600 0 0 {name=lNI2Ag lab=DUM}
C {lab_pin.sym} 270 1630 0 0 {name=lNI2As lab=T2}
C {lab_pin.sym} 270 1600 0 0 {name=lNI2Ab lab=VSS}
T {slvt pair, as A1} 280 1640 0 0 0.2 0.2 {}
C {nfet.sym} 500 1600 0 0 {name=NI2B model=nmos_slvt nfin=4}
C {lab_pin.sym} 520 1570 0 0 {name=lNI2Bd lab=Y}
C {lab_pin.sym} 480 1600 0 0 {name=lNI2Bg lab=VCTRL}
C {lab_pin.sym} 520 1630 0 0 {name=lNI2Bs lab=T2}
C {lab_pin.sym} 520 1600 0 0 {name=lNI2Bb lab=VSS}
T {inverting input on VCTRL} 530 1640 0 0 0.2 0.2 {}
C {pfet.sym} 750 1600 0 0 {name=NPL2A model=pmos_lvt nfin=2}
C {lab_pin.sym} 770 1570 0 0 {name=lNPL2As lab=VDD}
C {lab_pin.sym} 730 1600 0 0 {name=lNPL2Ag lab=D2}
C {lab_pin.sym} 770 1630 0 0 {name=lNPL2Ad lab=D2}
C {lab_pin.sym} 770 1600 0 0 {name=lNPL2Ab lab=VDD}
T {mirror load} 780 1640 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1600 0 0 {name=NPL2B model=pmos_lvt nfin=2}
C {lab_pin.sym} 1020 1570 0 0 {name=lNPL2Bs lab=VDD}
C {lab_pin.sym} 980 1600 0 0 {name=lNPL2Bg lab=D2}
C {lab_pin.sym} 1020 1630 0 0 {name=lNPL2Bd lab=Y}
C {lab_pin.sym} 1020 1600 0 0 {name=lNPL2Bb lab=VDD}
T {mirror output} 1030 1640 0 0 0.2 0.2 {}
C {pfet.sym} 1250 1600 0 0 {name=NPO model=pmos_lvt nfin=48}
C {lab_pin.sym} 1270 1570 0 0 {name=lNPOs lab=VDD}
C {lab_pin.sym} 1230 1600 0 0 {name=lNPOg lab=Y}
C {lab_pin.sym} 1270 1630 0 0 {name=lNPOd lab=DUM}
C {lab_pin.sym} 1270 1600 0 0 {name=lNPOb lab=VDD}
T {48 fins: at 0.5 uA a fin, as the mirror load, so Y sits near D2 (systematic offset under 1 mV)} 1280 1640 0 0 0.2 0.2 {}
C {nfet.sym} 1550 1600 0 0 {name=NO model=nmos_rvt nfin=50}
C {lab_pin.sym} 1570 1570 0 0 {name=lNOd lab=DUM}
C {lab_pin.sym} 1530 1600 0 0 {name=lNOg lab=IBIAS}
C {lab_pin.sym} 1570 1630 0 0 {name=lNOs lab=VSS}
C {lab_pin.sym} 1570 1600 0 0 {name=lNOb lab=VSS}
T {sink 25 Iu: above the 15 Iu that DUM must take or give} 1580 1640 0 0 0.2 0.2 {}
C {capa.sym} 1800 1600 0 0 {name=CC2 value=\{100f*cscale\}}
C {lab_pin.sym} 1800 1570 0 0 {name=lCC2p lab=Y}
C {lab_pin.sym} 1800 1630 0 0 {name=lCC2m lab=DUM}
T {Miller compensation} 1830 1640 0 0 0.2 0.2 {}
C {capa.sym} 2000 1600 0 0 {name=C28 value=\{cwire\}}
C {lab_pin.sym} 2000 1570 0 0 {name=lC28p lab=T2}
C {lab_pin.sym} 2000 1630 0 0 {name=lC28m lab=VSS}
C {capa.sym} 2100 1600 0 0 {name=C29 value=\{cwire\}}
C {lab_pin.sym} 2100 1570 0 0 {name=lC29p lab=D2}
C {lab_pin.sym} 2100 1630 0 0 {name=lC29m lab=VSS}
C {capa.sym} 2200 1600 0 0 {name=C30 value=\{cwire\}}
C {lab_pin.sym} 2200 1570 0 0 {name=lC30p lab=Y}
C {lab_pin.sym} 2200 1630 0 0 {name=lC30m lab=VSS}
C {capa.sym} 2300 1600 0 0 {name=C31 value=\{cwire\}}
C {lab_pin.sym} 2300 1570 0 0 {name=lC31p lab=DUM}
C {lab_pin.sym} 2300 1630 0 0 {name=lC31m lab=VSS}
