v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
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
T {reference: IBIAS = 10 Iu} 0 -80 0 0 0.25 0.25 {}
C {nfet.sym} 0 0 0 0 {name=NR1A model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=lNR1Ad lab=XR}
C {lab_pin.sym} -20 0 0 0 {name=lNR1Ag lab=IBIAS}
C {lab_pin.sym} 20 30 0 0 {name=lNR1As lab=XR1}
C {lab_pin.sym} 20 0 0 0 {name=lNR1Ab lab=VSS}
T {three in series: a long device, so an offset moves the current less than in one 20 nm device; each level in one-fin instances, one an Iu, since mismatch is one draw an instance} 30 40 0 0 0.2 0.2 {}
C {nfet.sym} 300 0 0 0 {name=NR1B model=nmos_rvt nfin=1}
C {lab_pin.sym} 320 -30 0 0 {name=lNR1Bd lab=XR1}
C {lab_pin.sym} 280 0 0 0 {name=lNR1Bg lab=IBIAS}
C {lab_pin.sym} 320 30 0 0 {name=lNR1Bs lab=XR2}
C {lab_pin.sym} 320 0 0 0 {name=lNR1Bb lab=VSS}
C {nfet.sym} 600 0 0 0 {name=NR1C model=nmos_rvt nfin=1}
C {lab_pin.sym} 620 -30 0 0 {name=lNR1Cd lab=XR2}
C {lab_pin.sym} 580 0 0 0 {name=lNR1Cg lab=IBIAS}
C {lab_pin.sym} 620 30 0 0 {name=lNR1Cs lab=SR}
C {lab_pin.sym} 620 0 0 0 {name=lNR1Cb lab=VSS}
C {nfet.sym} 900 0 0 0 {name=NRC model=nmos_slvt nfin=10}
C {lab_pin.sym} 920 -30 0 0 {name=lNRCd lab=IBIAS}
C {lab_pin.sym} 880 0 0 0 {name=lNRCg lab=IBIAS}
C {lab_pin.sym} 920 30 0 0 {name=lNRCs lab=XR}
C {lab_pin.sym} 920 0 0 0 {name=lNRCb lab=VSS}
T {slvt cascode on the rvt gate: XR = IBIAS - Vgs,slvt} 930 40 0 0 0.2 0.2 {}
C {res.sym} 1200 0 0 0 {name=RR value=\{3.2k*rscale\}}
C {lab_pin.sym} 1200 -30 0 0 {name=lRRp lab=SR}
C {lab_pin.sym} 1200 30 0 0 {name=lRRm lab=VSS}
T {33 mV} 1230 40 0 0 0.2 0.2 {}
T {sink group M3: 8 Iu} 0 80 0 0 0.25 0.25 {}
C {nfet.sym} 0 160 0 0 {name=NA3A model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 130 0 0 {name=lNA3Ad lab=XA3}
C {lab_pin.sym} -20 160 0 0 {name=lNA3Ag lab=IBIAS}
C {lab_pin.sym} 20 190 0 0 {name=lNA3As lab=XA31}
C {lab_pin.sym} 20 160 0 0 {name=lNA3Ab lab=VSS}
C {nfet.sym} 300 160 0 0 {name=NA3B model=nmos_rvt nfin=1}
C {lab_pin.sym} 320 130 0 0 {name=lNA3Bd lab=XA31}
C {lab_pin.sym} 280 160 0 0 {name=lNA3Bg lab=IBIAS}
C {lab_pin.sym} 320 190 0 0 {name=lNA3Bs lab=XA32}
C {lab_pin.sym} 320 160 0 0 {name=lNA3Bb lab=VSS}
C {nfet.sym} 600 160 0 0 {name=NA3C model=nmos_rvt nfin=1}
C {lab_pin.sym} 620 130 0 0 {name=lNA3Cd lab=XA32}
C {lab_pin.sym} 580 160 0 0 {name=lNA3Cg lab=IBIAS}
C {lab_pin.sym} 620 190 0 0 {name=lNA3Cs lab=SA3}
C {lab_pin.sym} 620 160 0 0 {name=lNA3Cb lab=VSS}
C {nfet.sym} 900 160 0 0 {name=NC3 model=nmos_slvt nfin=8}
C {lab_pin.sym} 920 130 0 0 {name=lNC3d lab=NS}
C {lab_pin.sym} 880 160 0 0 {name=lNC3g lab=NG3}
C {lab_pin.sym} 920 190 0 0 {name=lNC3s lab=XA3}
C {lab_pin.sym} 920 160 0 0 {name=lNC3b lab=VSS}
T {cascode} 930 200 0 0 0.2 0.2 {}
C {nfet.sym} 1200 160 0 0 {name=NSEL3 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1220 130 0 0 {name=lNSEL3d lab=IBIAS}
C {lab_pin.sym} 1180 160 0 0 {name=lNSEL3g lab=M3}
C {lab_pin.sym} 1220 190 0 0 {name=lNSEL3s lab=NG3}
C {lab_pin.sym} 1220 160 0 0 {name=lNSEL3b lab=VSS}
C {nfet.sym} 1800 160 0 0 {name=NOFF3 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1820 130 0 0 {name=lNOFF3d lab=NG3}
C {lab_pin.sym} 1780 160 0 0 {name=lNOFF3g lab=IBIAS}
C {lab_pin.sym} 1820 190 0 0 {name=lNOFF3s lab=M3}
C {lab_pin.sym} 1820 160 0 0 {name=lNOFF3b lab=VSS}
T {select: cascode gate to IBIAS while M3 is high} 1230 200 0 0 0.2 0.2 {}
T {an off group leaks through its slvt cascode at Vgs = 0, about 20 nA a fin at 125 C} 1230 580 0 0 0.2 0.2 {}
T {off: pulls the gate down to M3 when it is low, Vgs = 0 when it is high, so no complement of M is needed} 1830 200 0 0 0.2 0.2 {}
C {res.sym} 1500 160 0 0 {name=RA3 value=\{4k*rscale\}}
C {lab_pin.sym} 1500 130 0 0 {name=lRA3p lab=SA3}
C {lab_pin.sym} 1500 190 0 0 {name=lRA3m lab=VSS}
T {sink group M2: 4 Iu} 0 240 0 0 0.25 0.25 {}
C {nfet.sym} 0 320 0 0 {name=NA2A model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 290 0 0 {name=lNA2Ad lab=XA2}
C {lab_pin.sym} -20 320 0 0 {name=lNA2Ag lab=IBIAS}
C {lab_pin.sym} 20 350 0 0 {name=lNA2As lab=XA21}
C {lab_pin.sym} 20 320 0 0 {name=lNA2Ab lab=VSS}
C {nfet.sym} 300 320 0 0 {name=NA2B model=nmos_rvt nfin=1}
C {lab_pin.sym} 320 290 0 0 {name=lNA2Bd lab=XA21}
C {lab_pin.sym} 280 320 0 0 {name=lNA2Bg lab=IBIAS}
C {lab_pin.sym} 320 350 0 0 {name=lNA2Bs lab=XA22}
C {lab_pin.sym} 320 320 0 0 {name=lNA2Bb lab=VSS}
C {nfet.sym} 600 320 0 0 {name=NA2C model=nmos_rvt nfin=1}
C {lab_pin.sym} 620 290 0 0 {name=lNA2Cd lab=XA22}
C {lab_pin.sym} 580 320 0 0 {name=lNA2Cg lab=IBIAS}
C {lab_pin.sym} 620 350 0 0 {name=lNA2Cs lab=SA2}
C {lab_pin.sym} 620 320 0 0 {name=lNA2Cb lab=VSS}
C {nfet.sym} 900 320 0 0 {name=NC2 model=nmos_slvt nfin=4}
C {lab_pin.sym} 920 290 0 0 {name=lNC2d lab=NS}
C {lab_pin.sym} 880 320 0 0 {name=lNC2g lab=NG2}
C {lab_pin.sym} 920 350 0 0 {name=lNC2s lab=XA2}
C {lab_pin.sym} 920 320 0 0 {name=lNC2b lab=VSS}
T {cascode} 930 360 0 0 0.2 0.2 {}
C {nfet.sym} 1200 320 0 0 {name=NSEL2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1220 290 0 0 {name=lNSEL2d lab=IBIAS}
C {lab_pin.sym} 1180 320 0 0 {name=lNSEL2g lab=M2}
C {lab_pin.sym} 1220 350 0 0 {name=lNSEL2s lab=NG2}
C {lab_pin.sym} 1220 320 0 0 {name=lNSEL2b lab=VSS}
C {nfet.sym} 1800 320 0 0 {name=NOFF2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1820 290 0 0 {name=lNOFF2d lab=NG2}
C {lab_pin.sym} 1780 320 0 0 {name=lNOFF2g lab=IBIAS}
C {lab_pin.sym} 1820 350 0 0 {name=lNOFF2s lab=M2}
C {lab_pin.sym} 1820 320 0 0 {name=lNOFF2b lab=VSS}
C {res.sym} 1500 320 0 0 {name=RA2 value=\{8k*rscale\}}
C {lab_pin.sym} 1500 290 0 0 {name=lRA2p lab=SA2}
C {lab_pin.sym} 1500 350 0 0 {name=lRA2m lab=VSS}
T {sink group M1: 2 Iu} 0 400 0 0 0.25 0.25 {}
C {nfet.sym} 0 480 0 0 {name=NA1A model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 450 0 0 {name=lNA1Ad lab=XA1}
C {lab_pin.sym} -20 480 0 0 {name=lNA1Ag lab=IBIAS}
C {lab_pin.sym} 20 510 0 0 {name=lNA1As lab=XA11}
C {lab_pin.sym} 20 480 0 0 {name=lNA1Ab lab=VSS}
C {nfet.sym} 300 480 0 0 {name=NA1B model=nmos_rvt nfin=1}
C {lab_pin.sym} 320 450 0 0 {name=lNA1Bd lab=XA11}
C {lab_pin.sym} 280 480 0 0 {name=lNA1Bg lab=IBIAS}
C {lab_pin.sym} 320 510 0 0 {name=lNA1Bs lab=XA12}
C {lab_pin.sym} 320 480 0 0 {name=lNA1Bb lab=VSS}
C {nfet.sym} 600 480 0 0 {name=NA1C model=nmos_rvt nfin=1}
C {lab_pin.sym} 620 450 0 0 {name=lNA1Cd lab=XA12}
C {lab_pin.sym} 580 480 0 0 {name=lNA1Cg lab=IBIAS}
C {lab_pin.sym} 620 510 0 0 {name=lNA1Cs lab=SA1}
C {lab_pin.sym} 620 480 0 0 {name=lNA1Cb lab=VSS}
C {nfet.sym} 900 480 0 0 {name=NC1 model=nmos_slvt nfin=2}
C {lab_pin.sym} 920 450 0 0 {name=lNC1d lab=NS}
C {lab_pin.sym} 880 480 0 0 {name=lNC1g lab=NG1}
C {lab_pin.sym} 920 510 0 0 {name=lNC1s lab=XA1}
C {lab_pin.sym} 920 480 0 0 {name=lNC1b lab=VSS}
T {cascode} 930 520 0 0 0.2 0.2 {}
C {nfet.sym} 1200 480 0 0 {name=NSEL1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1220 450 0 0 {name=lNSEL1d lab=IBIAS}
C {lab_pin.sym} 1180 480 0 0 {name=lNSEL1g lab=M1}
C {lab_pin.sym} 1220 510 0 0 {name=lNSEL1s lab=NG1}
C {lab_pin.sym} 1220 480 0 0 {name=lNSEL1b lab=VSS}
C {nfet.sym} 1800 480 0 0 {name=NOFF1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1820 450 0 0 {name=lNOFF1d lab=NG1}
C {lab_pin.sym} 1780 480 0 0 {name=lNOFF1g lab=IBIAS}
C {lab_pin.sym} 1820 510 0 0 {name=lNOFF1s lab=M1}
C {lab_pin.sym} 1820 480 0 0 {name=lNOFF1b lab=VSS}
C {res.sym} 1500 480 0 0 {name=RA1 value=\{16k*rscale\}}
C {lab_pin.sym} 1500 450 0 0 {name=lRA1p lab=SA1}
C {lab_pin.sym} 1500 510 0 0 {name=lRA1m lab=VSS}
T {sink group M0: 1 Iu} 0 560 0 0 0.25 0.25 {}
C {nfet.sym} 0 640 0 0 {name=NA0A model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 610 0 0 {name=lNA0Ad lab=XA0}
C {lab_pin.sym} -20 640 0 0 {name=lNA0Ag lab=IBIAS}
C {lab_pin.sym} 20 670 0 0 {name=lNA0As lab=XA01}
C {lab_pin.sym} 20 640 0 0 {name=lNA0Ab lab=VSS}
C {nfet.sym} 300 640 0 0 {name=NA0B model=nmos_rvt nfin=1}
C {lab_pin.sym} 320 610 0 0 {name=lNA0Bd lab=XA01}
C {lab_pin.sym} 280 640 0 0 {name=lNA0Bg lab=IBIAS}
C {lab_pin.sym} 320 670 0 0 {name=lNA0Bs lab=XA02}
C {lab_pin.sym} 320 640 0 0 {name=lNA0Bb lab=VSS}
C {nfet.sym} 600 640 0 0 {name=NA0C model=nmos_rvt nfin=1}
C {lab_pin.sym} 620 610 0 0 {name=lNA0Cd lab=XA02}
C {lab_pin.sym} 580 640 0 0 {name=lNA0Cg lab=IBIAS}
C {lab_pin.sym} 620 670 0 0 {name=lNA0Cs lab=SA0}
C {lab_pin.sym} 620 640 0 0 {name=lNA0Cb lab=VSS}
C {nfet.sym} 900 640 0 0 {name=NC0 model=nmos_slvt nfin=1}
C {lab_pin.sym} 920 610 0 0 {name=lNC0d lab=NS}
C {lab_pin.sym} 880 640 0 0 {name=lNC0g lab=NG0}
C {lab_pin.sym} 920 670 0 0 {name=lNC0s lab=XA0}
C {lab_pin.sym} 920 640 0 0 {name=lNC0b lab=VSS}
T {cascode} 930 680 0 0 0.2 0.2 {}
C {nfet.sym} 1200 640 0 0 {name=NSEL0 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1220 610 0 0 {name=lNSEL0d lab=IBIAS}
C {lab_pin.sym} 1180 640 0 0 {name=lNSEL0g lab=M0}
C {lab_pin.sym} 1220 670 0 0 {name=lNSEL0s lab=NG0}
C {lab_pin.sym} 1220 640 0 0 {name=lNSEL0b lab=VSS}
C {nfet.sym} 1800 640 0 0 {name=NOFF0 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1820 610 0 0 {name=lNOFF0d lab=NG0}
C {lab_pin.sym} 1780 640 0 0 {name=lNOFF0g lab=IBIAS}
C {lab_pin.sym} 1820 670 0 0 {name=lNOFF0s lab=M0}
C {lab_pin.sym} 1820 640 0 0 {name=lNOFF0b lab=VSS}
C {res.sym} 1500 640 0 0 {name=RA0 value=\{32k*rscale\}}
C {lab_pin.sym} 1500 610 0 0 {name=lRA0p lab=SA0}
C {lab_pin.sym} 1500 670 0 0 {name=lRA0m lab=VSS}
T {steering: DN to VCTRL, DNB to the dummy; UPB to VCTRL, UP to the dummy} 0 720 0 0 0.25 0.25 {}
C {nfet.sym} 0 800 0 0 {name=NSW1 model=nmos_slvt nfin=5}
C {lab_pin.sym} 20 770 0 0 {name=lNSW1d lab=VCTRL}
C {lab_pin.sym} -20 800 0 0 {name=lNSW1g lab=DN}
C {lab_pin.sym} 20 830 0 0 {name=lNSW1s lab=NS}
C {lab_pin.sym} 20 800 0 0 {name=lNSW1b lab=VSS}
C {nfet.sym} 300 800 0 0 {name=NSW2 model=nmos_slvt nfin=5}
C {lab_pin.sym} 320 770 0 0 {name=lNSW2d lab=DUM}
C {lab_pin.sym} 280 800 0 0 {name=lNSW2g lab=DNB}
C {lab_pin.sym} 320 830 0 0 {name=lNSW2s lab=NS}
C {lab_pin.sym} 320 800 0 0 {name=lNSW2b lab=VSS}
C {pfet.sym} 600 800 0 0 {name=NPSW1 model=pmos_slvt nfin=6}
C {lab_pin.sym} 620 770 0 0 {name=lNPSW1s lab=PS}
C {lab_pin.sym} 580 800 0 0 {name=lNPSW1g lab=UPB}
C {lab_pin.sym} 620 830 0 0 {name=lNPSW1d lab=VCTRL}
C {lab_pin.sym} 620 800 0 0 {name=lNPSW1b lab=VDD}
C {pfet.sym} 900 800 0 0 {name=NPSW2 model=pmos_slvt nfin=6}
C {lab_pin.sym} 920 770 0 0 {name=lNPSW2s lab=PS}
C {lab_pin.sym} 880 800 0 0 {name=lNPSW2g lab=UP}
C {lab_pin.sym} 920 830 0 0 {name=lNPSW2d lab=DUM}
C {lab_pin.sym} 920 800 0 0 {name=lNPSW2b lab=VDD}
C {pfet.sym} 1200 800 0 0 {name=NP model=pmos_slvt nfin=12}
C {lab_pin.sym} 1220 770 0 0 {name=lNPs lab=VDD}
C {lab_pin.sym} 1180 800 0 0 {name=lNPg lab=VBP}
C {lab_pin.sym} 1220 830 0 0 {name=lNPd lab=PS}
C {lab_pin.sym} 1220 800 0 0 {name=lNPb lab=VDD}
T {UP source: set by the dummy loop to the sink's current; slvt puts VBP near D, so the loads' drains match} 1230 840 0 0 0.2 0.2 {}
T {dummy loop: VBP rises with DUM - VCTRL, DUM carries I_up - I_dn while idle} 0 880 0 0 0.25 0.25 {}
C {nfet.sym} -600 960 0 0 {name=NTB model=nmos_rvt nfin=1}
C {lab_pin.sym} -580 930 0 0 {name=lNTBd lab=T}
C {lab_pin.sym} -620 960 0 0 {name=lNTBg lab=IBIAS}
C {lab_pin.sym} -580 990 0 0 {name=lNTBs lab=XT}
C {lab_pin.sym} -580 960 0 0 {name=lNTBb lab=VSS}
C {nfet.sym} -300 960 0 0 {name=NTC model=nmos_rvt nfin=1}
C {lab_pin.sym} -280 930 0 0 {name=lNTCd lab=XT}
C {lab_pin.sym} -320 960 0 0 {name=lNTCg lab=IBIAS}
C {lab_pin.sym} -280 990 0 0 {name=lNTCs lab=ST}
C {lab_pin.sym} -280 960 0 0 {name=lNTCb lab=VSS}
C {res.sym} 0 960 0 0 {name=RT value=\{32k*rscale\}}
C {lab_pin.sym} 0 930 0 0 {name=lRTp lab=ST}
C {lab_pin.sym} 0 990 0 0 {name=lRTm lab=VSS}
T {tail: the reference's lower two devices and its R at one fin; a third device and the cascode leave T no room at VCTRL 0.25 V} -600 1000 0 0 0.2 0.2 {}
C {nfet.sym} 300 960 0 0 {name=NIA0 model=nmos_slvt nfin=1}
C {lab_pin.sym} 320 930 0 0 {name=lNIA0d lab=D}
C {lab_pin.sym} 280 960 0 0 {name=lNIA0g lab=DUM}
C {lab_pin.sym} 320 990 0 0 {name=lNIA0s lab=T}
C {lab_pin.sym} 320 960 0 0 {name=lNIA0b lab=VSS}
T {slvt pair (inputs down to 0.23 V) in eight one-fin instances a side: each draws its own offset, so the offset averages down} 330 1000 0 0 0.2 0.2 {}
C {nfet.sym} 600 960 0 0 {name=NIA1 model=nmos_slvt nfin=1}
C {lab_pin.sym} 620 930 0 0 {name=lNIA1d lab=D}
C {lab_pin.sym} 580 960 0 0 {name=lNIA1g lab=DUM}
C {lab_pin.sym} 620 990 0 0 {name=lNIA1s lab=T}
C {lab_pin.sym} 620 960 0 0 {name=lNIA1b lab=VSS}
C {nfet.sym} 900 960 0 0 {name=NIA2 model=nmos_slvt nfin=1}
C {lab_pin.sym} 920 930 0 0 {name=lNIA2d lab=D}
C {lab_pin.sym} 880 960 0 0 {name=lNIA2g lab=DUM}
C {lab_pin.sym} 920 990 0 0 {name=lNIA2s lab=T}
C {lab_pin.sym} 920 960 0 0 {name=lNIA2b lab=VSS}
C {nfet.sym} 1200 960 0 0 {name=NIA3 model=nmos_slvt nfin=1}
C {lab_pin.sym} 1220 930 0 0 {name=lNIA3d lab=D}
C {lab_pin.sym} 1180 960 0 0 {name=lNIA3g lab=DUM}
C {lab_pin.sym} 1220 990 0 0 {name=lNIA3s lab=T}
C {lab_pin.sym} 1220 960 0 0 {name=lNIA3b lab=VSS}
C {nfet.sym} 1500 960 0 0 {name=NIA4 model=nmos_slvt nfin=1}
C {lab_pin.sym} 1520 930 0 0 {name=lNIA4d lab=D}
C {lab_pin.sym} 1480 960 0 0 {name=lNIA4g lab=DUM}
C {lab_pin.sym} 1520 990 0 0 {name=lNIA4s lab=T}
C {lab_pin.sym} 1520 960 0 0 {name=lNIA4b lab=VSS}
C {nfet.sym} 1800 960 0 0 {name=NIA5 model=nmos_slvt nfin=1}
C {lab_pin.sym} 1820 930 0 0 {name=lNIA5d lab=D}
C {lab_pin.sym} 1780 960 0 0 {name=lNIA5g lab=DUM}
C {lab_pin.sym} 1820 990 0 0 {name=lNIA5s lab=T}
C {lab_pin.sym} 1820 960 0 0 {name=lNIA5b lab=VSS}
C {nfet.sym} 2100 960 0 0 {name=NIA6 model=nmos_slvt nfin=1}
C {lab_pin.sym} 2120 930 0 0 {name=lNIA6d lab=D}
C {lab_pin.sym} 2080 960 0 0 {name=lNIA6g lab=DUM}
C {lab_pin.sym} 2120 990 0 0 {name=lNIA6s lab=T}
C {lab_pin.sym} 2120 960 0 0 {name=lNIA6b lab=VSS}
C {nfet.sym} 2400 960 0 0 {name=NIA7 model=nmos_slvt nfin=1}
C {lab_pin.sym} 2420 930 0 0 {name=lNIA7d lab=D}
C {lab_pin.sym} 2380 960 0 0 {name=lNIA7g lab=DUM}
C {lab_pin.sym} 2420 990 0 0 {name=lNIA7s lab=T}
C {lab_pin.sym} 2420 960 0 0 {name=lNIA7b lab=VSS}
C {nfet.sym} 300 1080 0 0 {name=NIB0 model=nmos_slvt nfin=1}
C {lab_pin.sym} 320 1050 0 0 {name=lNIB0d lab=VBP}
C {lab_pin.sym} 280 1080 0 0 {name=lNIB0g lab=VCTRL}
C {lab_pin.sym} 320 1110 0 0 {name=lNIB0s lab=T}
C {lab_pin.sym} 320 1080 0 0 {name=lNIB0b lab=VSS}
C {nfet.sym} 600 1080 0 0 {name=NIB1 model=nmos_slvt nfin=1}
C {lab_pin.sym} 620 1050 0 0 {name=lNIB1d lab=VBP}
C {lab_pin.sym} 580 1080 0 0 {name=lNIB1g lab=VCTRL}
C {lab_pin.sym} 620 1110 0 0 {name=lNIB1s lab=T}
C {lab_pin.sym} 620 1080 0 0 {name=lNIB1b lab=VSS}
C {nfet.sym} 900 1080 0 0 {name=NIB2 model=nmos_slvt nfin=1}
C {lab_pin.sym} 920 1050 0 0 {name=lNIB2d lab=VBP}
C {lab_pin.sym} 880 1080 0 0 {name=lNIB2g lab=VCTRL}
C {lab_pin.sym} 920 1110 0 0 {name=lNIB2s lab=T}
C {lab_pin.sym} 920 1080 0 0 {name=lNIB2b lab=VSS}
C {nfet.sym} 1200 1080 0 0 {name=NIB3 model=nmos_slvt nfin=1}
C {lab_pin.sym} 1220 1050 0 0 {name=lNIB3d lab=VBP}
C {lab_pin.sym} 1180 1080 0 0 {name=lNIB3g lab=VCTRL}
C {lab_pin.sym} 1220 1110 0 0 {name=lNIB3s lab=T}
C {lab_pin.sym} 1220 1080 0 0 {name=lNIB3b lab=VSS}
C {nfet.sym} 1500 1080 0 0 {name=NIB4 model=nmos_slvt nfin=1}
C {lab_pin.sym} 1520 1050 0 0 {name=lNIB4d lab=VBP}
C {lab_pin.sym} 1480 1080 0 0 {name=lNIB4g lab=VCTRL}
C {lab_pin.sym} 1520 1110 0 0 {name=lNIB4s lab=T}
C {lab_pin.sym} 1520 1080 0 0 {name=lNIB4b lab=VSS}
C {nfet.sym} 1800 1080 0 0 {name=NIB5 model=nmos_slvt nfin=1}
C {lab_pin.sym} 1820 1050 0 0 {name=lNIB5d lab=VBP}
C {lab_pin.sym} 1780 1080 0 0 {name=lNIB5g lab=VCTRL}
C {lab_pin.sym} 1820 1110 0 0 {name=lNIB5s lab=T}
C {lab_pin.sym} 1820 1080 0 0 {name=lNIB5b lab=VSS}
C {nfet.sym} 2100 1080 0 0 {name=NIB6 model=nmos_slvt nfin=1}
C {lab_pin.sym} 2120 1050 0 0 {name=lNIB6d lab=VBP}
C {lab_pin.sym} 2080 1080 0 0 {name=lNIB6g lab=VCTRL}
C {lab_pin.sym} 2120 1110 0 0 {name=lNIB6s lab=T}
C {lab_pin.sym} 2120 1080 0 0 {name=lNIB6b lab=VSS}
C {nfet.sym} 2400 1080 0 0 {name=NIB7 model=nmos_slvt nfin=1}
C {lab_pin.sym} 2420 1050 0 0 {name=lNIB7d lab=VBP}
C {lab_pin.sym} 2380 1080 0 0 {name=lNIB7g lab=VCTRL}
C {lab_pin.sym} 2420 1110 0 0 {name=lNIB7s lab=T}
C {lab_pin.sym} 2420 1080 0 0 {name=lNIB7b lab=VSS}
C {pfet.sym} 300 1200 0 0 {name=NLA0 model=pmos_slvt nfin=2}
C {lab_pin.sym} 320 1170 0 0 {name=lNLA0s lab=LA}
C {lab_pin.sym} 280 1200 0 0 {name=lNLA0g lab=D}
C {lab_pin.sym} 320 1230 0 0 {name=lNLA0d lab=D}
C {lab_pin.sym} 320 1200 0 0 {name=lNLA0b lab=VDD}
C {pfet.sym} 1500 1200 0 0 {name=NLB0 model=pmos_slvt nfin=2}
C {lab_pin.sym} 1520 1170 0 0 {name=lNLB0s lab=LB}
C {lab_pin.sym} 1480 1200 0 0 {name=lNLB0g lab=D}
C {lab_pin.sym} 1520 1230 0 0 {name=lNLB0d lab=VBP}
C {lab_pin.sym} 1520 1200 0 0 {name=lNLB0b lab=VDD}
C {pfet.sym} 600 1200 0 0 {name=NLA1 model=pmos_slvt nfin=2}
C {lab_pin.sym} 620 1170 0 0 {name=lNLA1s lab=LA}
C {lab_pin.sym} 580 1200 0 0 {name=lNLA1g lab=D}
C {lab_pin.sym} 620 1230 0 0 {name=lNLA1d lab=D}
C {lab_pin.sym} 620 1200 0 0 {name=lNLA1b lab=VDD}
C {pfet.sym} 1800 1200 0 0 {name=NLB1 model=pmos_slvt nfin=2}
C {lab_pin.sym} 1820 1170 0 0 {name=lNLB1s lab=LB}
C {lab_pin.sym} 1780 1200 0 0 {name=lNLB1g lab=D}
C {lab_pin.sym} 1820 1230 0 0 {name=lNLB1d lab=VBP}
C {lab_pin.sym} 1820 1200 0 0 {name=lNLB1b lab=VDD}
C {pfet.sym} 900 1200 0 0 {name=NLA2 model=pmos_slvt nfin=2}
C {lab_pin.sym} 920 1170 0 0 {name=lNLA2s lab=LA}
C {lab_pin.sym} 880 1200 0 0 {name=lNLA2g lab=D}
C {lab_pin.sym} 920 1230 0 0 {name=lNLA2d lab=D}
C {lab_pin.sym} 920 1200 0 0 {name=lNLA2b lab=VDD}
C {pfet.sym} 2100 1200 0 0 {name=NLB2 model=pmos_slvt nfin=2}
C {lab_pin.sym} 2120 1170 0 0 {name=lNLB2s lab=LB}
C {lab_pin.sym} 2080 1200 0 0 {name=lNLB2g lab=D}
C {lab_pin.sym} 2120 1230 0 0 {name=lNLB2d lab=VBP}
C {lab_pin.sym} 2120 1200 0 0 {name=lNLB2b lab=VDD}
C {pfet.sym} 1200 1200 0 0 {name=NLA3 model=pmos_slvt nfin=2}
C {lab_pin.sym} 1220 1170 0 0 {name=lNLA3s lab=LA}
C {lab_pin.sym} 1180 1200 0 0 {name=lNLA3g lab=D}
C {lab_pin.sym} 1220 1230 0 0 {name=lNLA3d lab=D}
C {lab_pin.sym} 1220 1200 0 0 {name=lNLA3b lab=VDD}
C {pfet.sym} 2400 1200 0 0 {name=NLB3 model=pmos_slvt nfin=2}
C {lab_pin.sym} 2420 1170 0 0 {name=lNLB3s lab=LB}
C {lab_pin.sym} 2380 1200 0 0 {name=lNLB3g lab=D}
C {lab_pin.sym} 2420 1230 0 0 {name=lNLB3d lab=VBP}
C {lab_pin.sym} 2420 1200 0 0 {name=lNLB3b lab=VDD}
T {load in four instances a side; slvt and two fins keep D 0.15 V above T at the window's top} 330 1240 0 0 0.2 0.2 {}
C {res.sym} 2700 1200 0 0 {name=RLA value=\{150k*rscale\}}
C {lab_pin.sym} 2700 1170 0 0 {name=lRLAp lab=VDD}
C {lab_pin.sym} 2700 1230 0 0 {name=lRLAm lab=LA}
T {degeneration, about 0.1 V: gm.R 2 to 3, so the load's offset reaches DUM divided by 3 to 4} 2730 1240 0 0 0.2 0.2 {}
C {res.sym} 3000 1200 0 0 {name=RLB value=\{150k*rscale\}}
C {lab_pin.sym} 3000 1170 0 0 {name=lRLBp lab=VDD}
C {lab_pin.sym} 3000 1230 0 0 {name=lRLBm lab=LB}
C {capa.sym} 1500 1320 0 0 {name=CC value=\{150f*cscale\}}
C {lab_pin.sym} 1500 1290 0 0 {name=lCCp lab=VBP}
C {lab_pin.sym} 1500 1350 0 0 {name=lCCm lab=DUM}
T {Miller, with NP as the second stage} 1530 1360 0 0 0.2 0.2 {}
C {capa.sym} 1700 1320 0 0 {name=CD value=\{500f*cscale\}}
C {lab_pin.sym} 1700 1290 0 0 {name=lCDp lab=DUM}
C {lab_pin.sym} 1700 1350 0 0 {name=lCDm lab=VSS}
T {holds DUM through the steering edges} 1730 1360 0 0 0.2 0.2 {}
T {wire load} 0 1600 0 0 0.25 0.25 {}
C {capa.sym} 0 1680 0 0 {name=CW1 value=\{cwire\}}
C {lab_pin.sym} 0 1650 0 0 {name=lCW1p lab=XR}
C {lab_pin.sym} 0 1710 0 0 {name=lCW1m lab=VSS}
C {capa.sym} 100 1680 0 0 {name=CW2 value=\{cwire\}}
C {lab_pin.sym} 100 1650 0 0 {name=lCW2p lab=XR1}
C {lab_pin.sym} 100 1710 0 0 {name=lCW2m lab=VSS}
C {capa.sym} 200 1680 0 0 {name=CW3 value=\{cwire\}}
C {lab_pin.sym} 200 1650 0 0 {name=lCW3p lab=XR2}
C {lab_pin.sym} 200 1710 0 0 {name=lCW3m lab=VSS}
C {capa.sym} 300 1680 0 0 {name=CW4 value=\{cwire\}}
C {lab_pin.sym} 300 1650 0 0 {name=lCW4p lab=SR}
C {lab_pin.sym} 300 1710 0 0 {name=lCW4m lab=VSS}
C {capa.sym} 400 1680 0 0 {name=CW5 value=\{cwire\}}
C {lab_pin.sym} 400 1650 0 0 {name=lCW5p lab=XA3}
C {lab_pin.sym} 400 1710 0 0 {name=lCW5m lab=VSS}
C {capa.sym} 500 1680 0 0 {name=CW6 value=\{cwire\}}
C {lab_pin.sym} 500 1650 0 0 {name=lCW6p lab=XA31}
C {lab_pin.sym} 500 1710 0 0 {name=lCW6m lab=VSS}
C {capa.sym} 600 1680 0 0 {name=CW7 value=\{cwire\}}
C {lab_pin.sym} 600 1650 0 0 {name=lCW7p lab=XA32}
C {lab_pin.sym} 600 1710 0 0 {name=lCW7m lab=VSS}
C {capa.sym} 700 1680 0 0 {name=CW8 value=\{cwire\}}
C {lab_pin.sym} 700 1650 0 0 {name=lCW8p lab=SA3}
C {lab_pin.sym} 700 1710 0 0 {name=lCW8m lab=VSS}
C {capa.sym} 800 1680 0 0 {name=CW9 value=\{cwire\}}
C {lab_pin.sym} 800 1650 0 0 {name=lCW9p lab=NG3}
C {lab_pin.sym} 800 1710 0 0 {name=lCW9m lab=VSS}
C {capa.sym} 900 1680 0 0 {name=CW10 value=\{cwire\}}
C {lab_pin.sym} 900 1650 0 0 {name=lCW10p lab=XA2}
C {lab_pin.sym} 900 1710 0 0 {name=lCW10m lab=VSS}
C {capa.sym} 0 1800 0 0 {name=CW11 value=\{cwire\}}
C {lab_pin.sym} 0 1770 0 0 {name=lCW11p lab=XA21}
C {lab_pin.sym} 0 1830 0 0 {name=lCW11m lab=VSS}
C {capa.sym} 100 1800 0 0 {name=CW12 value=\{cwire\}}
C {lab_pin.sym} 100 1770 0 0 {name=lCW12p lab=XA22}
C {lab_pin.sym} 100 1830 0 0 {name=lCW12m lab=VSS}
C {capa.sym} 200 1800 0 0 {name=CW13 value=\{cwire\}}
C {lab_pin.sym} 200 1770 0 0 {name=lCW13p lab=SA2}
C {lab_pin.sym} 200 1830 0 0 {name=lCW13m lab=VSS}
C {capa.sym} 300 1800 0 0 {name=CW14 value=\{cwire\}}
C {lab_pin.sym} 300 1770 0 0 {name=lCW14p lab=NG2}
C {lab_pin.sym} 300 1830 0 0 {name=lCW14m lab=VSS}
C {capa.sym} 400 1800 0 0 {name=CW15 value=\{cwire\}}
C {lab_pin.sym} 400 1770 0 0 {name=lCW15p lab=XA1}
C {lab_pin.sym} 400 1830 0 0 {name=lCW15m lab=VSS}
C {capa.sym} 500 1800 0 0 {name=CW16 value=\{cwire\}}
C {lab_pin.sym} 500 1770 0 0 {name=lCW16p lab=XA11}
C {lab_pin.sym} 500 1830 0 0 {name=lCW16m lab=VSS}
C {capa.sym} 600 1800 0 0 {name=CW17 value=\{cwire\}}
C {lab_pin.sym} 600 1770 0 0 {name=lCW17p lab=XA12}
C {lab_pin.sym} 600 1830 0 0 {name=lCW17m lab=VSS}
C {capa.sym} 700 1800 0 0 {name=CW18 value=\{cwire\}}
C {lab_pin.sym} 700 1770 0 0 {name=lCW18p lab=SA1}
C {lab_pin.sym} 700 1830 0 0 {name=lCW18m lab=VSS}
C {capa.sym} 800 1800 0 0 {name=CW19 value=\{cwire\}}
C {lab_pin.sym} 800 1770 0 0 {name=lCW19p lab=NG1}
C {lab_pin.sym} 800 1830 0 0 {name=lCW19m lab=VSS}
C {capa.sym} 900 1800 0 0 {name=CW20 value=\{cwire\}}
C {lab_pin.sym} 900 1770 0 0 {name=lCW20p lab=XA0}
C {lab_pin.sym} 900 1830 0 0 {name=lCW20m lab=VSS}
C {capa.sym} 0 1920 0 0 {name=CW21 value=\{cwire\}}
C {lab_pin.sym} 0 1890 0 0 {name=lCW21p lab=XA01}
C {lab_pin.sym} 0 1950 0 0 {name=lCW21m lab=VSS}
C {capa.sym} 100 1920 0 0 {name=CW22 value=\{cwire\}}
C {lab_pin.sym} 100 1890 0 0 {name=lCW22p lab=XA02}
C {lab_pin.sym} 100 1950 0 0 {name=lCW22m lab=VSS}
C {capa.sym} 200 1920 0 0 {name=CW23 value=\{cwire\}}
C {lab_pin.sym} 200 1890 0 0 {name=lCW23p lab=SA0}
C {lab_pin.sym} 200 1950 0 0 {name=lCW23m lab=VSS}
C {capa.sym} 300 1920 0 0 {name=CW24 value=\{cwire\}}
C {lab_pin.sym} 300 1890 0 0 {name=lCW24p lab=NG0}
C {lab_pin.sym} 300 1950 0 0 {name=lCW24m lab=VSS}
C {capa.sym} 400 1920 0 0 {name=CW25 value=\{cwire\}}
C {lab_pin.sym} 400 1890 0 0 {name=lCW25p lab=NS}
C {lab_pin.sym} 400 1950 0 0 {name=lCW25m lab=VSS}
C {capa.sym} 500 1920 0 0 {name=CW26 value=\{cwire\}}
C {lab_pin.sym} 500 1890 0 0 {name=lCW26p lab=PS}
C {lab_pin.sym} 500 1950 0 0 {name=lCW26m lab=VSS}
C {capa.sym} 600 1920 0 0 {name=CW27 value=\{cwire\}}
C {lab_pin.sym} 600 1890 0 0 {name=lCW27p lab=DUM}
C {lab_pin.sym} 600 1950 0 0 {name=lCW27m lab=VSS}
C {capa.sym} 700 1920 0 0 {name=CW28 value=\{cwire\}}
C {lab_pin.sym} 700 1890 0 0 {name=lCW28p lab=VBP}
C {lab_pin.sym} 700 1950 0 0 {name=lCW28m lab=VSS}
C {capa.sym} 800 1920 0 0 {name=CW29 value=\{cwire\}}
C {lab_pin.sym} 800 1890 0 0 {name=lCW29p lab=T}
C {lab_pin.sym} 800 1950 0 0 {name=lCW29m lab=VSS}
C {capa.sym} 900 1920 0 0 {name=CW30 value=\{cwire\}}
C {lab_pin.sym} 900 1890 0 0 {name=lCW30p lab=D}
C {lab_pin.sym} 900 1950 0 0 {name=lCW30m lab=VSS}
C {capa.sym} 100 2040 0 0 {name=CW31 value=\{cwire\}}
C {lab_pin.sym} 100 2010 0 0 {name=lCW31p lab=LA}
C {lab_pin.sym} 100 2070 0 0 {name=lCW31m lab=VSS}
C {capa.sym} 200 2040 0 0 {name=CW32 value=\{cwire\}}
C {lab_pin.sym} 200 2010 0 0 {name=lCW32p lab=LB}
C {lab_pin.sym} 200 2070 0 0 {name=lCW32m lab=VSS}
C {capa.sym} 300 2040 0 0 {name=CW33 value=\{cwire\}}
C {lab_pin.sym} 300 2010 0 0 {name=lCW33p lab=XT}
C {lab_pin.sym} 300 2070 0 0 {name=lCW33m lab=VSS}
C {capa.sym} 400 2040 0 0 {name=CW34 value=\{cwire\}}
C {lab_pin.sym} 400 2010 0 0 {name=lCW34p lab=ST}
C {lab_pin.sym} 400 2070 0 0 {name=lCW34m lab=VSS}
T {the sinks' further one-fin instances, one an Iu at each level} 0 2300 0 0 0.25 0.25 {}
C {nfet.sym} 0 2400 0 0 {name=NR1A1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 2370 0 0 {name=lNR1A1d lab=XR}
C {lab_pin.sym} -20 2400 0 0 {name=lNR1A1g lab=IBIAS}
C {lab_pin.sym} 20 2430 0 0 {name=lNR1A1s lab=XR1}
C {lab_pin.sym} 20 2400 0 0 {name=lNR1A1b lab=VSS}
C {nfet.sym} 300 2400 0 0 {name=NR1A2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 320 2370 0 0 {name=lNR1A2d lab=XR}
C {lab_pin.sym} 280 2400 0 0 {name=lNR1A2g lab=IBIAS}
C {lab_pin.sym} 320 2430 0 0 {name=lNR1A2s lab=XR1}
C {lab_pin.sym} 320 2400 0 0 {name=lNR1A2b lab=VSS}
C {nfet.sym} 600 2400 0 0 {name=NR1A3 model=nmos_rvt nfin=1}
C {lab_pin.sym} 620 2370 0 0 {name=lNR1A3d lab=XR}
C {lab_pin.sym} 580 2400 0 0 {name=lNR1A3g lab=IBIAS}
C {lab_pin.sym} 620 2430 0 0 {name=lNR1A3s lab=XR1}
C {lab_pin.sym} 620 2400 0 0 {name=lNR1A3b lab=VSS}
C {nfet.sym} 900 2400 0 0 {name=NR1A4 model=nmos_rvt nfin=1}
C {lab_pin.sym} 920 2370 0 0 {name=lNR1A4d lab=XR}
C {lab_pin.sym} 880 2400 0 0 {name=lNR1A4g lab=IBIAS}
C {lab_pin.sym} 920 2430 0 0 {name=lNR1A4s lab=XR1}
C {lab_pin.sym} 920 2400 0 0 {name=lNR1A4b lab=VSS}
C {nfet.sym} 1200 2400 0 0 {name=NR1A5 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1220 2370 0 0 {name=lNR1A5d lab=XR}
C {lab_pin.sym} 1180 2400 0 0 {name=lNR1A5g lab=IBIAS}
C {lab_pin.sym} 1220 2430 0 0 {name=lNR1A5s lab=XR1}
C {lab_pin.sym} 1220 2400 0 0 {name=lNR1A5b lab=VSS}
C {nfet.sym} 1500 2400 0 0 {name=NR1A6 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1520 2370 0 0 {name=lNR1A6d lab=XR}
C {lab_pin.sym} 1480 2400 0 0 {name=lNR1A6g lab=IBIAS}
C {lab_pin.sym} 1520 2430 0 0 {name=lNR1A6s lab=XR1}
C {lab_pin.sym} 1520 2400 0 0 {name=lNR1A6b lab=VSS}
C {nfet.sym} 1800 2400 0 0 {name=NR1A7 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1820 2370 0 0 {name=lNR1A7d lab=XR}
C {lab_pin.sym} 1780 2400 0 0 {name=lNR1A7g lab=IBIAS}
C {lab_pin.sym} 1820 2430 0 0 {name=lNR1A7s lab=XR1}
C {lab_pin.sym} 1820 2400 0 0 {name=lNR1A7b lab=VSS}
C {nfet.sym} 2100 2400 0 0 {name=NR1A8 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2120 2370 0 0 {name=lNR1A8d lab=XR}
C {lab_pin.sym} 2080 2400 0 0 {name=lNR1A8g lab=IBIAS}
C {lab_pin.sym} 2120 2430 0 0 {name=lNR1A8s lab=XR1}
C {lab_pin.sym} 2120 2400 0 0 {name=lNR1A8b lab=VSS}
C {nfet.sym} 2400 2400 0 0 {name=NR1A9 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2420 2370 0 0 {name=lNR1A9d lab=XR}
C {lab_pin.sym} 2380 2400 0 0 {name=lNR1A9g lab=IBIAS}
C {lab_pin.sym} 2420 2430 0 0 {name=lNR1A9s lab=XR1}
C {lab_pin.sym} 2420 2400 0 0 {name=lNR1A9b lab=VSS}
C {nfet.sym} 0 2520 0 0 {name=NR1B1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 2490 0 0 {name=lNR1B1d lab=XR1}
C {lab_pin.sym} -20 2520 0 0 {name=lNR1B1g lab=IBIAS}
C {lab_pin.sym} 20 2550 0 0 {name=lNR1B1s lab=XR2}
C {lab_pin.sym} 20 2520 0 0 {name=lNR1B1b lab=VSS}
C {nfet.sym} 300 2520 0 0 {name=NR1B2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 320 2490 0 0 {name=lNR1B2d lab=XR1}
C {lab_pin.sym} 280 2520 0 0 {name=lNR1B2g lab=IBIAS}
C {lab_pin.sym} 320 2550 0 0 {name=lNR1B2s lab=XR2}
C {lab_pin.sym} 320 2520 0 0 {name=lNR1B2b lab=VSS}
C {nfet.sym} 600 2520 0 0 {name=NR1B3 model=nmos_rvt nfin=1}
C {lab_pin.sym} 620 2490 0 0 {name=lNR1B3d lab=XR1}
C {lab_pin.sym} 580 2520 0 0 {name=lNR1B3g lab=IBIAS}
C {lab_pin.sym} 620 2550 0 0 {name=lNR1B3s lab=XR2}
C {lab_pin.sym} 620 2520 0 0 {name=lNR1B3b lab=VSS}
C {nfet.sym} 900 2520 0 0 {name=NR1B4 model=nmos_rvt nfin=1}
C {lab_pin.sym} 920 2490 0 0 {name=lNR1B4d lab=XR1}
C {lab_pin.sym} 880 2520 0 0 {name=lNR1B4g lab=IBIAS}
C {lab_pin.sym} 920 2550 0 0 {name=lNR1B4s lab=XR2}
C {lab_pin.sym} 920 2520 0 0 {name=lNR1B4b lab=VSS}
C {nfet.sym} 1200 2520 0 0 {name=NR1B5 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1220 2490 0 0 {name=lNR1B5d lab=XR1}
C {lab_pin.sym} 1180 2520 0 0 {name=lNR1B5g lab=IBIAS}
C {lab_pin.sym} 1220 2550 0 0 {name=lNR1B5s lab=XR2}
C {lab_pin.sym} 1220 2520 0 0 {name=lNR1B5b lab=VSS}
C {nfet.sym} 1500 2520 0 0 {name=NR1B6 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1520 2490 0 0 {name=lNR1B6d lab=XR1}
C {lab_pin.sym} 1480 2520 0 0 {name=lNR1B6g lab=IBIAS}
C {lab_pin.sym} 1520 2550 0 0 {name=lNR1B6s lab=XR2}
C {lab_pin.sym} 1520 2520 0 0 {name=lNR1B6b lab=VSS}
C {nfet.sym} 1800 2520 0 0 {name=NR1B7 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1820 2490 0 0 {name=lNR1B7d lab=XR1}
C {lab_pin.sym} 1780 2520 0 0 {name=lNR1B7g lab=IBIAS}
C {lab_pin.sym} 1820 2550 0 0 {name=lNR1B7s lab=XR2}
C {lab_pin.sym} 1820 2520 0 0 {name=lNR1B7b lab=VSS}
C {nfet.sym} 2100 2520 0 0 {name=NR1B8 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2120 2490 0 0 {name=lNR1B8d lab=XR1}
C {lab_pin.sym} 2080 2520 0 0 {name=lNR1B8g lab=IBIAS}
C {lab_pin.sym} 2120 2550 0 0 {name=lNR1B8s lab=XR2}
C {lab_pin.sym} 2120 2520 0 0 {name=lNR1B8b lab=VSS}
C {nfet.sym} 2400 2520 0 0 {name=NR1B9 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2420 2490 0 0 {name=lNR1B9d lab=XR1}
C {lab_pin.sym} 2380 2520 0 0 {name=lNR1B9g lab=IBIAS}
C {lab_pin.sym} 2420 2550 0 0 {name=lNR1B9s lab=XR2}
C {lab_pin.sym} 2420 2520 0 0 {name=lNR1B9b lab=VSS}
C {nfet.sym} 0 2640 0 0 {name=NR1C1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 2610 0 0 {name=lNR1C1d lab=XR2}
C {lab_pin.sym} -20 2640 0 0 {name=lNR1C1g lab=IBIAS}
C {lab_pin.sym} 20 2670 0 0 {name=lNR1C1s lab=SR}
C {lab_pin.sym} 20 2640 0 0 {name=lNR1C1b lab=VSS}
C {nfet.sym} 300 2640 0 0 {name=NR1C2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 320 2610 0 0 {name=lNR1C2d lab=XR2}
C {lab_pin.sym} 280 2640 0 0 {name=lNR1C2g lab=IBIAS}
C {lab_pin.sym} 320 2670 0 0 {name=lNR1C2s lab=SR}
C {lab_pin.sym} 320 2640 0 0 {name=lNR1C2b lab=VSS}
C {nfet.sym} 600 2640 0 0 {name=NR1C3 model=nmos_rvt nfin=1}
C {lab_pin.sym} 620 2610 0 0 {name=lNR1C3d lab=XR2}
C {lab_pin.sym} 580 2640 0 0 {name=lNR1C3g lab=IBIAS}
C {lab_pin.sym} 620 2670 0 0 {name=lNR1C3s lab=SR}
C {lab_pin.sym} 620 2640 0 0 {name=lNR1C3b lab=VSS}
C {nfet.sym} 900 2640 0 0 {name=NR1C4 model=nmos_rvt nfin=1}
C {lab_pin.sym} 920 2610 0 0 {name=lNR1C4d lab=XR2}
C {lab_pin.sym} 880 2640 0 0 {name=lNR1C4g lab=IBIAS}
C {lab_pin.sym} 920 2670 0 0 {name=lNR1C4s lab=SR}
C {lab_pin.sym} 920 2640 0 0 {name=lNR1C4b lab=VSS}
C {nfet.sym} 1200 2640 0 0 {name=NR1C5 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1220 2610 0 0 {name=lNR1C5d lab=XR2}
C {lab_pin.sym} 1180 2640 0 0 {name=lNR1C5g lab=IBIAS}
C {lab_pin.sym} 1220 2670 0 0 {name=lNR1C5s lab=SR}
C {lab_pin.sym} 1220 2640 0 0 {name=lNR1C5b lab=VSS}
C {nfet.sym} 1500 2640 0 0 {name=NR1C6 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1520 2610 0 0 {name=lNR1C6d lab=XR2}
C {lab_pin.sym} 1480 2640 0 0 {name=lNR1C6g lab=IBIAS}
C {lab_pin.sym} 1520 2670 0 0 {name=lNR1C6s lab=SR}
C {lab_pin.sym} 1520 2640 0 0 {name=lNR1C6b lab=VSS}
C {nfet.sym} 1800 2640 0 0 {name=NR1C7 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1820 2610 0 0 {name=lNR1C7d lab=XR2}
C {lab_pin.sym} 1780 2640 0 0 {name=lNR1C7g lab=IBIAS}
C {lab_pin.sym} 1820 2670 0 0 {name=lNR1C7s lab=SR}
C {lab_pin.sym} 1820 2640 0 0 {name=lNR1C7b lab=VSS}
C {nfet.sym} 2100 2640 0 0 {name=NR1C8 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2120 2610 0 0 {name=lNR1C8d lab=XR2}
C {lab_pin.sym} 2080 2640 0 0 {name=lNR1C8g lab=IBIAS}
C {lab_pin.sym} 2120 2670 0 0 {name=lNR1C8s lab=SR}
C {lab_pin.sym} 2120 2640 0 0 {name=lNR1C8b lab=VSS}
C {nfet.sym} 2400 2640 0 0 {name=NR1C9 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2420 2610 0 0 {name=lNR1C9d lab=XR2}
C {lab_pin.sym} 2380 2640 0 0 {name=lNR1C9g lab=IBIAS}
C {lab_pin.sym} 2420 2670 0 0 {name=lNR1C9s lab=SR}
C {lab_pin.sym} 2420 2640 0 0 {name=lNR1C9b lab=VSS}
C {nfet.sym} 0 2760 0 0 {name=NA3A1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 2730 0 0 {name=lNA3A1d lab=XA3}
C {lab_pin.sym} -20 2760 0 0 {name=lNA3A1g lab=IBIAS}
C {lab_pin.sym} 20 2790 0 0 {name=lNA3A1s lab=XA31}
C {lab_pin.sym} 20 2760 0 0 {name=lNA3A1b lab=VSS}
C {nfet.sym} 300 2760 0 0 {name=NA3A2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 320 2730 0 0 {name=lNA3A2d lab=XA3}
C {lab_pin.sym} 280 2760 0 0 {name=lNA3A2g lab=IBIAS}
C {lab_pin.sym} 320 2790 0 0 {name=lNA3A2s lab=XA31}
C {lab_pin.sym} 320 2760 0 0 {name=lNA3A2b lab=VSS}
C {nfet.sym} 600 2760 0 0 {name=NA3A3 model=nmos_rvt nfin=1}
C {lab_pin.sym} 620 2730 0 0 {name=lNA3A3d lab=XA3}
C {lab_pin.sym} 580 2760 0 0 {name=lNA3A3g lab=IBIAS}
C {lab_pin.sym} 620 2790 0 0 {name=lNA3A3s lab=XA31}
C {lab_pin.sym} 620 2760 0 0 {name=lNA3A3b lab=VSS}
C {nfet.sym} 900 2760 0 0 {name=NA3A4 model=nmos_rvt nfin=1}
C {lab_pin.sym} 920 2730 0 0 {name=lNA3A4d lab=XA3}
C {lab_pin.sym} 880 2760 0 0 {name=lNA3A4g lab=IBIAS}
C {lab_pin.sym} 920 2790 0 0 {name=lNA3A4s lab=XA31}
C {lab_pin.sym} 920 2760 0 0 {name=lNA3A4b lab=VSS}
C {nfet.sym} 1200 2760 0 0 {name=NA3A5 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1220 2730 0 0 {name=lNA3A5d lab=XA3}
C {lab_pin.sym} 1180 2760 0 0 {name=lNA3A5g lab=IBIAS}
C {lab_pin.sym} 1220 2790 0 0 {name=lNA3A5s lab=XA31}
C {lab_pin.sym} 1220 2760 0 0 {name=lNA3A5b lab=VSS}
C {nfet.sym} 1500 2760 0 0 {name=NA3A6 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1520 2730 0 0 {name=lNA3A6d lab=XA3}
C {lab_pin.sym} 1480 2760 0 0 {name=lNA3A6g lab=IBIAS}
C {lab_pin.sym} 1520 2790 0 0 {name=lNA3A6s lab=XA31}
C {lab_pin.sym} 1520 2760 0 0 {name=lNA3A6b lab=VSS}
C {nfet.sym} 1800 2760 0 0 {name=NA3A7 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1820 2730 0 0 {name=lNA3A7d lab=XA3}
C {lab_pin.sym} 1780 2760 0 0 {name=lNA3A7g lab=IBIAS}
C {lab_pin.sym} 1820 2790 0 0 {name=lNA3A7s lab=XA31}
C {lab_pin.sym} 1820 2760 0 0 {name=lNA3A7b lab=VSS}
C {nfet.sym} 0 2880 0 0 {name=NA3B1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 2850 0 0 {name=lNA3B1d lab=XA31}
C {lab_pin.sym} -20 2880 0 0 {name=lNA3B1g lab=IBIAS}
C {lab_pin.sym} 20 2910 0 0 {name=lNA3B1s lab=XA32}
C {lab_pin.sym} 20 2880 0 0 {name=lNA3B1b lab=VSS}
C {nfet.sym} 300 2880 0 0 {name=NA3B2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 320 2850 0 0 {name=lNA3B2d lab=XA31}
C {lab_pin.sym} 280 2880 0 0 {name=lNA3B2g lab=IBIAS}
C {lab_pin.sym} 320 2910 0 0 {name=lNA3B2s lab=XA32}
C {lab_pin.sym} 320 2880 0 0 {name=lNA3B2b lab=VSS}
C {nfet.sym} 600 2880 0 0 {name=NA3B3 model=nmos_rvt nfin=1}
C {lab_pin.sym} 620 2850 0 0 {name=lNA3B3d lab=XA31}
C {lab_pin.sym} 580 2880 0 0 {name=lNA3B3g lab=IBIAS}
C {lab_pin.sym} 620 2910 0 0 {name=lNA3B3s lab=XA32}
C {lab_pin.sym} 620 2880 0 0 {name=lNA3B3b lab=VSS}
C {nfet.sym} 900 2880 0 0 {name=NA3B4 model=nmos_rvt nfin=1}
C {lab_pin.sym} 920 2850 0 0 {name=lNA3B4d lab=XA31}
C {lab_pin.sym} 880 2880 0 0 {name=lNA3B4g lab=IBIAS}
C {lab_pin.sym} 920 2910 0 0 {name=lNA3B4s lab=XA32}
C {lab_pin.sym} 920 2880 0 0 {name=lNA3B4b lab=VSS}
C {nfet.sym} 1200 2880 0 0 {name=NA3B5 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1220 2850 0 0 {name=lNA3B5d lab=XA31}
C {lab_pin.sym} 1180 2880 0 0 {name=lNA3B5g lab=IBIAS}
C {lab_pin.sym} 1220 2910 0 0 {name=lNA3B5s lab=XA32}
C {lab_pin.sym} 1220 2880 0 0 {name=lNA3B5b lab=VSS}
C {nfet.sym} 1500 2880 0 0 {name=NA3B6 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1520 2850 0 0 {name=lNA3B6d lab=XA31}
C {lab_pin.sym} 1480 2880 0 0 {name=lNA3B6g lab=IBIAS}
C {lab_pin.sym} 1520 2910 0 0 {name=lNA3B6s lab=XA32}
C {lab_pin.sym} 1520 2880 0 0 {name=lNA3B6b lab=VSS}
C {nfet.sym} 1800 2880 0 0 {name=NA3B7 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1820 2850 0 0 {name=lNA3B7d lab=XA31}
C {lab_pin.sym} 1780 2880 0 0 {name=lNA3B7g lab=IBIAS}
C {lab_pin.sym} 1820 2910 0 0 {name=lNA3B7s lab=XA32}
C {lab_pin.sym} 1820 2880 0 0 {name=lNA3B7b lab=VSS}
C {nfet.sym} 0 3000 0 0 {name=NA3C1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 2970 0 0 {name=lNA3C1d lab=XA32}
C {lab_pin.sym} -20 3000 0 0 {name=lNA3C1g lab=IBIAS}
C {lab_pin.sym} 20 3030 0 0 {name=lNA3C1s lab=SA3}
C {lab_pin.sym} 20 3000 0 0 {name=lNA3C1b lab=VSS}
C {nfet.sym} 300 3000 0 0 {name=NA3C2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 320 2970 0 0 {name=lNA3C2d lab=XA32}
C {lab_pin.sym} 280 3000 0 0 {name=lNA3C2g lab=IBIAS}
C {lab_pin.sym} 320 3030 0 0 {name=lNA3C2s lab=SA3}
C {lab_pin.sym} 320 3000 0 0 {name=lNA3C2b lab=VSS}
C {nfet.sym} 600 3000 0 0 {name=NA3C3 model=nmos_rvt nfin=1}
C {lab_pin.sym} 620 2970 0 0 {name=lNA3C3d lab=XA32}
C {lab_pin.sym} 580 3000 0 0 {name=lNA3C3g lab=IBIAS}
C {lab_pin.sym} 620 3030 0 0 {name=lNA3C3s lab=SA3}
C {lab_pin.sym} 620 3000 0 0 {name=lNA3C3b lab=VSS}
C {nfet.sym} 900 3000 0 0 {name=NA3C4 model=nmos_rvt nfin=1}
C {lab_pin.sym} 920 2970 0 0 {name=lNA3C4d lab=XA32}
C {lab_pin.sym} 880 3000 0 0 {name=lNA3C4g lab=IBIAS}
C {lab_pin.sym} 920 3030 0 0 {name=lNA3C4s lab=SA3}
C {lab_pin.sym} 920 3000 0 0 {name=lNA3C4b lab=VSS}
C {nfet.sym} 1200 3000 0 0 {name=NA3C5 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1220 2970 0 0 {name=lNA3C5d lab=XA32}
C {lab_pin.sym} 1180 3000 0 0 {name=lNA3C5g lab=IBIAS}
C {lab_pin.sym} 1220 3030 0 0 {name=lNA3C5s lab=SA3}
C {lab_pin.sym} 1220 3000 0 0 {name=lNA3C5b lab=VSS}
C {nfet.sym} 1500 3000 0 0 {name=NA3C6 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1520 2970 0 0 {name=lNA3C6d lab=XA32}
C {lab_pin.sym} 1480 3000 0 0 {name=lNA3C6g lab=IBIAS}
C {lab_pin.sym} 1520 3030 0 0 {name=lNA3C6s lab=SA3}
C {lab_pin.sym} 1520 3000 0 0 {name=lNA3C6b lab=VSS}
C {nfet.sym} 1800 3000 0 0 {name=NA3C7 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1820 2970 0 0 {name=lNA3C7d lab=XA32}
C {lab_pin.sym} 1780 3000 0 0 {name=lNA3C7g lab=IBIAS}
C {lab_pin.sym} 1820 3030 0 0 {name=lNA3C7s lab=SA3}
C {lab_pin.sym} 1820 3000 0 0 {name=lNA3C7b lab=VSS}
C {nfet.sym} 0 3120 0 0 {name=NA2A1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 3090 0 0 {name=lNA2A1d lab=XA2}
C {lab_pin.sym} -20 3120 0 0 {name=lNA2A1g lab=IBIAS}
C {lab_pin.sym} 20 3150 0 0 {name=lNA2A1s lab=XA21}
C {lab_pin.sym} 20 3120 0 0 {name=lNA2A1b lab=VSS}
C {nfet.sym} 300 3120 0 0 {name=NA2A2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 320 3090 0 0 {name=lNA2A2d lab=XA2}
C {lab_pin.sym} 280 3120 0 0 {name=lNA2A2g lab=IBIAS}
C {lab_pin.sym} 320 3150 0 0 {name=lNA2A2s lab=XA21}
C {lab_pin.sym} 320 3120 0 0 {name=lNA2A2b lab=VSS}
C {nfet.sym} 600 3120 0 0 {name=NA2A3 model=nmos_rvt nfin=1}
C {lab_pin.sym} 620 3090 0 0 {name=lNA2A3d lab=XA2}
C {lab_pin.sym} 580 3120 0 0 {name=lNA2A3g lab=IBIAS}
C {lab_pin.sym} 620 3150 0 0 {name=lNA2A3s lab=XA21}
C {lab_pin.sym} 620 3120 0 0 {name=lNA2A3b lab=VSS}
C {nfet.sym} 0 3240 0 0 {name=NA2B1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 3210 0 0 {name=lNA2B1d lab=XA21}
C {lab_pin.sym} -20 3240 0 0 {name=lNA2B1g lab=IBIAS}
C {lab_pin.sym} 20 3270 0 0 {name=lNA2B1s lab=XA22}
C {lab_pin.sym} 20 3240 0 0 {name=lNA2B1b lab=VSS}
C {nfet.sym} 300 3240 0 0 {name=NA2B2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 320 3210 0 0 {name=lNA2B2d lab=XA21}
C {lab_pin.sym} 280 3240 0 0 {name=lNA2B2g lab=IBIAS}
C {lab_pin.sym} 320 3270 0 0 {name=lNA2B2s lab=XA22}
C {lab_pin.sym} 320 3240 0 0 {name=lNA2B2b lab=VSS}
C {nfet.sym} 600 3240 0 0 {name=NA2B3 model=nmos_rvt nfin=1}
C {lab_pin.sym} 620 3210 0 0 {name=lNA2B3d lab=XA21}
C {lab_pin.sym} 580 3240 0 0 {name=lNA2B3g lab=IBIAS}
C {lab_pin.sym} 620 3270 0 0 {name=lNA2B3s lab=XA22}
C {lab_pin.sym} 620 3240 0 0 {name=lNA2B3b lab=VSS}
C {nfet.sym} 0 3360 0 0 {name=NA2C1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 3330 0 0 {name=lNA2C1d lab=XA22}
C {lab_pin.sym} -20 3360 0 0 {name=lNA2C1g lab=IBIAS}
C {lab_pin.sym} 20 3390 0 0 {name=lNA2C1s lab=SA2}
C {lab_pin.sym} 20 3360 0 0 {name=lNA2C1b lab=VSS}
C {nfet.sym} 300 3360 0 0 {name=NA2C2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 320 3330 0 0 {name=lNA2C2d lab=XA22}
C {lab_pin.sym} 280 3360 0 0 {name=lNA2C2g lab=IBIAS}
C {lab_pin.sym} 320 3390 0 0 {name=lNA2C2s lab=SA2}
C {lab_pin.sym} 320 3360 0 0 {name=lNA2C2b lab=VSS}
C {nfet.sym} 600 3360 0 0 {name=NA2C3 model=nmos_rvt nfin=1}
C {lab_pin.sym} 620 3330 0 0 {name=lNA2C3d lab=XA22}
C {lab_pin.sym} 580 3360 0 0 {name=lNA2C3g lab=IBIAS}
C {lab_pin.sym} 620 3390 0 0 {name=lNA2C3s lab=SA2}
C {lab_pin.sym} 620 3360 0 0 {name=lNA2C3b lab=VSS}
C {nfet.sym} 0 3480 0 0 {name=NA1A1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 3450 0 0 {name=lNA1A1d lab=XA1}
C {lab_pin.sym} -20 3480 0 0 {name=lNA1A1g lab=IBIAS}
C {lab_pin.sym} 20 3510 0 0 {name=lNA1A1s lab=XA11}
C {lab_pin.sym} 20 3480 0 0 {name=lNA1A1b lab=VSS}
C {nfet.sym} 0 3600 0 0 {name=NA1B1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 3570 0 0 {name=lNA1B1d lab=XA11}
C {lab_pin.sym} -20 3600 0 0 {name=lNA1B1g lab=IBIAS}
C {lab_pin.sym} 20 3630 0 0 {name=lNA1B1s lab=XA12}
C {lab_pin.sym} 20 3600 0 0 {name=lNA1B1b lab=VSS}
C {nfet.sym} 0 3720 0 0 {name=NA1C1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 3690 0 0 {name=lNA1C1d lab=XA12}
C {lab_pin.sym} -20 3720 0 0 {name=lNA1C1g lab=IBIAS}
C {lab_pin.sym} 20 3750 0 0 {name=lNA1C1s lab=SA1}
C {lab_pin.sym} 20 3720 0 0 {name=lNA1C1b lab=VSS}
