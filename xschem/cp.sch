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
C {nfet.sym} 0 0 0 0 {name=NR1A model=nmos_rvt nfin=10}
C {lab_pin.sym} 20 -30 0 0 {name=lNR1Ad lab=XR}
C {lab_pin.sym} -20 0 0 0 {name=lNR1Ag lab=IBIAS}
C {lab_pin.sym} 20 30 0 0 {name=lNR1As lab=XR1}
C {lab_pin.sym} 20 0 0 0 {name=lNR1Ab lab=VSS}
T {three in series: a long device, so an offset moves the current less than in one 20 nm device} 30 40 0 0 0.2 0.2 {}
C {nfet.sym} 300 0 0 0 {name=NR1B model=nmos_rvt nfin=10}
C {lab_pin.sym} 320 -30 0 0 {name=lNR1Bd lab=XR1}
C {lab_pin.sym} 280 0 0 0 {name=lNR1Bg lab=IBIAS}
C {lab_pin.sym} 320 30 0 0 {name=lNR1Bs lab=XR2}
C {lab_pin.sym} 320 0 0 0 {name=lNR1Bb lab=VSS}
C {nfet.sym} 600 0 0 0 {name=NR1C model=nmos_rvt nfin=10}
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
C {nfet.sym} 0 160 0 0 {name=NA3A model=nmos_rvt nfin=8}
C {lab_pin.sym} 20 130 0 0 {name=lNA3Ad lab=XA3}
C {lab_pin.sym} -20 160 0 0 {name=lNA3Ag lab=IBIAS}
C {lab_pin.sym} 20 190 0 0 {name=lNA3As lab=XA31}
C {lab_pin.sym} 20 160 0 0 {name=lNA3Ab lab=VSS}
C {nfet.sym} 300 160 0 0 {name=NA3B model=nmos_rvt nfin=8}
C {lab_pin.sym} 320 130 0 0 {name=lNA3Bd lab=XA31}
C {lab_pin.sym} 280 160 0 0 {name=lNA3Bg lab=IBIAS}
C {lab_pin.sym} 320 190 0 0 {name=lNA3Bs lab=XA32}
C {lab_pin.sym} 320 160 0 0 {name=lNA3Bb lab=VSS}
C {nfet.sym} 600 160 0 0 {name=NA3C model=nmos_rvt nfin=8}
C {lab_pin.sym} 620 130 0 0 {name=lNA3Cd lab=XA32}
C {lab_pin.sym} 580 160 0 0 {name=lNA3Cg lab=IBIAS}
C {lab_pin.sym} 620 190 0 0 {name=lNA3Cs lab=SA3}
C {lab_pin.sym} 620 160 0 0 {name=lNA3Cb lab=VSS}
C {nfet.sym} 900 160 0 0 {name=NC3 model=nmos_slvt nfin=8}
C {lab_pin.sym} 920 130 0 0 {name=lNC3d lab=YA3}
C {lab_pin.sym} 880 160 0 0 {name=lNC3g lab=IBIAS}
C {lab_pin.sym} 920 190 0 0 {name=lNC3s lab=XA3}
C {lab_pin.sym} 920 160 0 0 {name=lNC3b lab=VSS}
T {cascode} 930 200 0 0 0.2 0.2 {}
C {nfet.sym} 1200 160 0 0 {name=NW3 model=nmos_lvt nfin=16}
C {lab_pin.sym} 1220 130 0 0 {name=lNW3d lab=NS}
C {lab_pin.sym} 1180 160 0 0 {name=lNW3g lab=M3}
C {lab_pin.sym} 1220 190 0 0 {name=lNW3s lab=YA3}
C {lab_pin.sym} 1220 160 0 0 {name=lNW3b lab=VSS}
T {group switch (static)} 1230 200 0 0 0.2 0.2 {}
C {res.sym} 1500 160 0 0 {name=RA3 value=\{4k*rscale\}}
C {lab_pin.sym} 1500 130 0 0 {name=lRA3p lab=SA3}
C {lab_pin.sym} 1500 190 0 0 {name=lRA3m lab=VSS}
T {sink group M2: 4 Iu} 0 240 0 0 0.25 0.25 {}
C {nfet.sym} 0 320 0 0 {name=NA2A model=nmos_rvt nfin=4}
C {lab_pin.sym} 20 290 0 0 {name=lNA2Ad lab=XA2}
C {lab_pin.sym} -20 320 0 0 {name=lNA2Ag lab=IBIAS}
C {lab_pin.sym} 20 350 0 0 {name=lNA2As lab=XA21}
C {lab_pin.sym} 20 320 0 0 {name=lNA2Ab lab=VSS}
C {nfet.sym} 300 320 0 0 {name=NA2B model=nmos_rvt nfin=4}
C {lab_pin.sym} 320 290 0 0 {name=lNA2Bd lab=XA21}
C {lab_pin.sym} 280 320 0 0 {name=lNA2Bg lab=IBIAS}
C {lab_pin.sym} 320 350 0 0 {name=lNA2Bs lab=XA22}
C {lab_pin.sym} 320 320 0 0 {name=lNA2Bb lab=VSS}
C {nfet.sym} 600 320 0 0 {name=NA2C model=nmos_rvt nfin=4}
C {lab_pin.sym} 620 290 0 0 {name=lNA2Cd lab=XA22}
C {lab_pin.sym} 580 320 0 0 {name=lNA2Cg lab=IBIAS}
C {lab_pin.sym} 620 350 0 0 {name=lNA2Cs lab=SA2}
C {lab_pin.sym} 620 320 0 0 {name=lNA2Cb lab=VSS}
C {nfet.sym} 900 320 0 0 {name=NC2 model=nmos_slvt nfin=4}
C {lab_pin.sym} 920 290 0 0 {name=lNC2d lab=YA2}
C {lab_pin.sym} 880 320 0 0 {name=lNC2g lab=IBIAS}
C {lab_pin.sym} 920 350 0 0 {name=lNC2s lab=XA2}
C {lab_pin.sym} 920 320 0 0 {name=lNC2b lab=VSS}
T {cascode} 930 360 0 0 0.2 0.2 {}
C {nfet.sym} 1200 320 0 0 {name=NW2 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1220 290 0 0 {name=lNW2d lab=NS}
C {lab_pin.sym} 1180 320 0 0 {name=lNW2g lab=M2}
C {lab_pin.sym} 1220 350 0 0 {name=lNW2s lab=YA2}
C {lab_pin.sym} 1220 320 0 0 {name=lNW2b lab=VSS}
C {res.sym} 1500 320 0 0 {name=RA2 value=\{8k*rscale\}}
C {lab_pin.sym} 1500 290 0 0 {name=lRA2p lab=SA2}
C {lab_pin.sym} 1500 350 0 0 {name=lRA2m lab=VSS}
T {sink group M1: 2 Iu} 0 400 0 0 0.25 0.25 {}
C {nfet.sym} 0 480 0 0 {name=NA1A model=nmos_rvt nfin=2}
C {lab_pin.sym} 20 450 0 0 {name=lNA1Ad lab=XA1}
C {lab_pin.sym} -20 480 0 0 {name=lNA1Ag lab=IBIAS}
C {lab_pin.sym} 20 510 0 0 {name=lNA1As lab=XA11}
C {lab_pin.sym} 20 480 0 0 {name=lNA1Ab lab=VSS}
C {nfet.sym} 300 480 0 0 {name=NA1B model=nmos_rvt nfin=2}
C {lab_pin.sym} 320 450 0 0 {name=lNA1Bd lab=XA11}
C {lab_pin.sym} 280 480 0 0 {name=lNA1Bg lab=IBIAS}
C {lab_pin.sym} 320 510 0 0 {name=lNA1Bs lab=XA12}
C {lab_pin.sym} 320 480 0 0 {name=lNA1Bb lab=VSS}
C {nfet.sym} 600 480 0 0 {name=NA1C model=nmos_rvt nfin=2}
C {lab_pin.sym} 620 450 0 0 {name=lNA1Cd lab=XA12}
C {lab_pin.sym} 580 480 0 0 {name=lNA1Cg lab=IBIAS}
C {lab_pin.sym} 620 510 0 0 {name=lNA1Cs lab=SA1}
C {lab_pin.sym} 620 480 0 0 {name=lNA1Cb lab=VSS}
C {nfet.sym} 900 480 0 0 {name=NC1 model=nmos_slvt nfin=2}
C {lab_pin.sym} 920 450 0 0 {name=lNC1d lab=YA1}
C {lab_pin.sym} 880 480 0 0 {name=lNC1g lab=IBIAS}
C {lab_pin.sym} 920 510 0 0 {name=lNC1s lab=XA1}
C {lab_pin.sym} 920 480 0 0 {name=lNC1b lab=VSS}
T {cascode} 930 520 0 0 0.2 0.2 {}
C {nfet.sym} 1200 480 0 0 {name=NW1 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1220 450 0 0 {name=lNW1d lab=NS}
C {lab_pin.sym} 1180 480 0 0 {name=lNW1g lab=M1}
C {lab_pin.sym} 1220 510 0 0 {name=lNW1s lab=YA1}
C {lab_pin.sym} 1220 480 0 0 {name=lNW1b lab=VSS}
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
C {lab_pin.sym} 920 610 0 0 {name=lNC0d lab=YA0}
C {lab_pin.sym} 880 640 0 0 {name=lNC0g lab=IBIAS}
C {lab_pin.sym} 920 670 0 0 {name=lNC0s lab=XA0}
C {lab_pin.sym} 920 640 0 0 {name=lNC0b lab=VSS}
T {cascode} 930 680 0 0 0.2 0.2 {}
C {nfet.sym} 1200 640 0 0 {name=NW0 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1220 610 0 0 {name=lNW0d lab=NS}
C {lab_pin.sym} 1180 640 0 0 {name=lNW0g lab=M0}
C {lab_pin.sym} 1220 670 0 0 {name=lNW0s lab=YA0}
C {lab_pin.sym} 1220 640 0 0 {name=lNW0b lab=VSS}
C {res.sym} 1500 640 0 0 {name=RA0 value=\{32k*rscale\}}
C {lab_pin.sym} 1500 610 0 0 {name=lRA0p lab=SA0}
C {lab_pin.sym} 1500 670 0 0 {name=lRA0m lab=VSS}
T {lvt: off groups leak under 0.1 % at 125 C (slvt: 1 %)} 1230 580 0 0 0.2 0.2 {}
T {steering: DN to VCTRL, DNB to the dummy; UPB to VCTRL, UP to the dummy} 0 720 0 0 0.25 0.25 {}
C {nfet.sym} 0 800 0 0 {name=NSW1 model=nmos_slvt nfin=6}
C {lab_pin.sym} 20 770 0 0 {name=lNSW1d lab=VCTRL}
C {lab_pin.sym} -20 800 0 0 {name=lNSW1g lab=DN}
C {lab_pin.sym} 20 830 0 0 {name=lNSW1s lab=NS}
C {lab_pin.sym} 20 800 0 0 {name=lNSW1b lab=VSS}
C {nfet.sym} 300 800 0 0 {name=NSW2 model=nmos_slvt nfin=6}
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
C {pfet.sym} 1200 800 0 0 {name=NP model=pmos_lvt nfin=12}
C {lab_pin.sym} 1220 770 0 0 {name=lNPs lab=VDD}
C {lab_pin.sym} 1180 800 0 0 {name=lNPg lab=VBP}
C {lab_pin.sym} 1220 830 0 0 {name=lNPd lab=PS}
C {lab_pin.sym} 1220 800 0 0 {name=lNPb lab=VDD}
T {UP source: set by the dummy loop to the sink's current} 1230 840 0 0 0.2 0.2 {}
T {dummy loop: VBP rises with DUM - VCTRL, DUM carries I_up - I_dn while idle} 0 880 0 0 0.25 0.25 {}
C {nfet.sym} 0 960 0 0 {name=NT model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 930 0 0 {name=lNTd lab=T}
C {lab_pin.sym} -20 960 0 0 {name=lNTg lab=IBIAS}
C {lab_pin.sym} 20 990 0 0 {name=lNTs lab=VSS}
C {lab_pin.sym} 20 960 0 0 {name=lNTb lab=VSS}
T {tail} 30 1000 0 0 0.2 0.2 {}
C {nfet.sym} 300 960 0 0 {name=NIA model=nmos_slvt nfin=4}
C {lab_pin.sym} 320 930 0 0 {name=lNIAd lab=D}
C {lab_pin.sym} 280 960 0 0 {name=lNIAg lab=DUM}
C {lab_pin.sym} 320 990 0 0 {name=lNIAs lab=T}
C {lab_pin.sym} 320 960 0 0 {name=lNIAb lab=VSS}
T {slvt pair: inputs down to 0.23 V} 330 1000 0 0 0.2 0.2 {}
C {nfet.sym} 600 960 0 0 {name=NIB model=nmos_slvt nfin=4}
C {lab_pin.sym} 620 930 0 0 {name=lNIBd lab=VBP}
C {lab_pin.sym} 580 960 0 0 {name=lNIBg lab=VCTRL}
C {lab_pin.sym} 620 990 0 0 {name=lNIBs lab=T}
C {lab_pin.sym} 620 960 0 0 {name=lNIBb lab=VSS}
C {pfet.sym} 900 960 0 0 {name=NLA model=pmos_lvt nfin=2}
C {lab_pin.sym} 920 930 0 0 {name=lNLAs lab=VDD}
C {lab_pin.sym} 880 960 0 0 {name=lNLAg lab=D}
C {lab_pin.sym} 920 990 0 0 {name=lNLAd lab=D}
C {lab_pin.sym} 920 960 0 0 {name=lNLAb lab=VDD}
C {pfet.sym} 1200 960 0 0 {name=NLB model=pmos_lvt nfin=2}
C {lab_pin.sym} 1220 930 0 0 {name=lNLBs lab=VDD}
C {lab_pin.sym} 1180 960 0 0 {name=lNLBg lab=D}
C {lab_pin.sym} 1220 990 0 0 {name=lNLBd lab=VBP}
C {lab_pin.sym} 1220 960 0 0 {name=lNLBb lab=VDD}
T {load at NP's density: D near VBP} 1230 1000 0 0 0.2 0.2 {}
C {capa.sym} 1500 960 0 0 {name=CC value=\{150f*cscale\}}
C {lab_pin.sym} 1500 930 0 0 {name=lCCp lab=VBP}
C {lab_pin.sym} 1500 990 0 0 {name=lCCm lab=DUM}
T {Miller, with NP as the second stage} 1530 1000 0 0 0.2 0.2 {}
C {capa.sym} 1700 960 0 0 {name=CD value=\{500f*cscale\}}
C {lab_pin.sym} 1700 930 0 0 {name=lCDp lab=DUM}
C {lab_pin.sym} 1700 990 0 0 {name=lCDm lab=VSS}
T {holds DUM through the steering edges} 1730 1000 0 0 0.2 0.2 {}
T {wire load} 0 1040 0 0 0.25 0.25 {}
C {capa.sym} 0 1120 0 0 {name=CW1 value=\{cwire\}}
C {lab_pin.sym} 0 1090 0 0 {name=lCW1p lab=XR}
C {lab_pin.sym} 0 1150 0 0 {name=lCW1m lab=VSS}
C {capa.sym} 100 1120 0 0 {name=CW2 value=\{cwire\}}
C {lab_pin.sym} 100 1090 0 0 {name=lCW2p lab=XR1}
C {lab_pin.sym} 100 1150 0 0 {name=lCW2m lab=VSS}
C {capa.sym} 200 1120 0 0 {name=CW3 value=\{cwire\}}
C {lab_pin.sym} 200 1090 0 0 {name=lCW3p lab=XR2}
C {lab_pin.sym} 200 1150 0 0 {name=lCW3m lab=VSS}
C {capa.sym} 300 1120 0 0 {name=CW4 value=\{cwire\}}
C {lab_pin.sym} 300 1090 0 0 {name=lCW4p lab=SR}
C {lab_pin.sym} 300 1150 0 0 {name=lCW4m lab=VSS}
C {capa.sym} 400 1120 0 0 {name=CW5 value=\{cwire\}}
C {lab_pin.sym} 400 1090 0 0 {name=lCW5p lab=XA3}
C {lab_pin.sym} 400 1150 0 0 {name=lCW5m lab=VSS}
C {capa.sym} 500 1120 0 0 {name=CW6 value=\{cwire\}}
C {lab_pin.sym} 500 1090 0 0 {name=lCW6p lab=XA31}
C {lab_pin.sym} 500 1150 0 0 {name=lCW6m lab=VSS}
C {capa.sym} 600 1120 0 0 {name=CW7 value=\{cwire\}}
C {lab_pin.sym} 600 1090 0 0 {name=lCW7p lab=XA32}
C {lab_pin.sym} 600 1150 0 0 {name=lCW7m lab=VSS}
C {capa.sym} 700 1120 0 0 {name=CW8 value=\{cwire\}}
C {lab_pin.sym} 700 1090 0 0 {name=lCW8p lab=SA3}
C {lab_pin.sym} 700 1150 0 0 {name=lCW8m lab=VSS}
C {capa.sym} 800 1120 0 0 {name=CW9 value=\{cwire\}}
C {lab_pin.sym} 800 1090 0 0 {name=lCW9p lab=YA3}
C {lab_pin.sym} 800 1150 0 0 {name=lCW9m lab=VSS}
C {capa.sym} 900 1120 0 0 {name=CW10 value=\{cwire\}}
C {lab_pin.sym} 900 1090 0 0 {name=lCW10p lab=XA2}
C {lab_pin.sym} 900 1150 0 0 {name=lCW10m lab=VSS}
C {capa.sym} 0 1240 0 0 {name=CW11 value=\{cwire\}}
C {lab_pin.sym} 0 1210 0 0 {name=lCW11p lab=XA21}
C {lab_pin.sym} 0 1270 0 0 {name=lCW11m lab=VSS}
C {capa.sym} 100 1240 0 0 {name=CW12 value=\{cwire\}}
C {lab_pin.sym} 100 1210 0 0 {name=lCW12p lab=XA22}
C {lab_pin.sym} 100 1270 0 0 {name=lCW12m lab=VSS}
C {capa.sym} 200 1240 0 0 {name=CW13 value=\{cwire\}}
C {lab_pin.sym} 200 1210 0 0 {name=lCW13p lab=SA2}
C {lab_pin.sym} 200 1270 0 0 {name=lCW13m lab=VSS}
C {capa.sym} 300 1240 0 0 {name=CW14 value=\{cwire\}}
C {lab_pin.sym} 300 1210 0 0 {name=lCW14p lab=YA2}
C {lab_pin.sym} 300 1270 0 0 {name=lCW14m lab=VSS}
C {capa.sym} 400 1240 0 0 {name=CW15 value=\{cwire\}}
C {lab_pin.sym} 400 1210 0 0 {name=lCW15p lab=XA1}
C {lab_pin.sym} 400 1270 0 0 {name=lCW15m lab=VSS}
C {capa.sym} 500 1240 0 0 {name=CW16 value=\{cwire\}}
C {lab_pin.sym} 500 1210 0 0 {name=lCW16p lab=XA11}
C {lab_pin.sym} 500 1270 0 0 {name=lCW16m lab=VSS}
C {capa.sym} 600 1240 0 0 {name=CW17 value=\{cwire\}}
C {lab_pin.sym} 600 1210 0 0 {name=lCW17p lab=XA12}
C {lab_pin.sym} 600 1270 0 0 {name=lCW17m lab=VSS}
C {capa.sym} 700 1240 0 0 {name=CW18 value=\{cwire\}}
C {lab_pin.sym} 700 1210 0 0 {name=lCW18p lab=SA1}
C {lab_pin.sym} 700 1270 0 0 {name=lCW18m lab=VSS}
C {capa.sym} 800 1240 0 0 {name=CW19 value=\{cwire\}}
C {lab_pin.sym} 800 1210 0 0 {name=lCW19p lab=YA1}
C {lab_pin.sym} 800 1270 0 0 {name=lCW19m lab=VSS}
C {capa.sym} 900 1240 0 0 {name=CW20 value=\{cwire\}}
C {lab_pin.sym} 900 1210 0 0 {name=lCW20p lab=XA0}
C {lab_pin.sym} 900 1270 0 0 {name=lCW20m lab=VSS}
C {capa.sym} 0 1360 0 0 {name=CW21 value=\{cwire\}}
C {lab_pin.sym} 0 1330 0 0 {name=lCW21p lab=XA01}
C {lab_pin.sym} 0 1390 0 0 {name=lCW21m lab=VSS}
C {capa.sym} 100 1360 0 0 {name=CW22 value=\{cwire\}}
C {lab_pin.sym} 100 1330 0 0 {name=lCW22p lab=XA02}
C {lab_pin.sym} 100 1390 0 0 {name=lCW22m lab=VSS}
C {capa.sym} 200 1360 0 0 {name=CW23 value=\{cwire\}}
C {lab_pin.sym} 200 1330 0 0 {name=lCW23p lab=SA0}
C {lab_pin.sym} 200 1390 0 0 {name=lCW23m lab=VSS}
C {capa.sym} 300 1360 0 0 {name=CW24 value=\{cwire\}}
C {lab_pin.sym} 300 1330 0 0 {name=lCW24p lab=YA0}
C {lab_pin.sym} 300 1390 0 0 {name=lCW24m lab=VSS}
C {capa.sym} 400 1360 0 0 {name=CW25 value=\{cwire\}}
C {lab_pin.sym} 400 1330 0 0 {name=lCW25p lab=NS}
C {lab_pin.sym} 400 1390 0 0 {name=lCW25m lab=VSS}
C {capa.sym} 500 1360 0 0 {name=CW26 value=\{cwire\}}
C {lab_pin.sym} 500 1330 0 0 {name=lCW26p lab=PS}
C {lab_pin.sym} 500 1390 0 0 {name=lCW26m lab=VSS}
C {capa.sym} 600 1360 0 0 {name=CW27 value=\{cwire\}}
C {lab_pin.sym} 600 1330 0 0 {name=lCW27p lab=DUM}
C {lab_pin.sym} 600 1390 0 0 {name=lCW27m lab=VSS}
C {capa.sym} 700 1360 0 0 {name=CW28 value=\{cwire\}}
C {lab_pin.sym} 700 1330 0 0 {name=lCW28p lab=VBP}
C {lab_pin.sym} 700 1390 0 0 {name=lCW28m lab=VSS}
C {capa.sym} 800 1360 0 0 {name=CW29 value=\{cwire\}}
C {lab_pin.sym} 800 1330 0 0 {name=lCW29p lab=T}
C {lab_pin.sym} 800 1390 0 0 {name=lCW29m lab=VSS}
C {capa.sym} 900 1360 0 0 {name=CW30 value=\{cwire\}}
C {lab_pin.sym} 900 1330 0 0 {name=lCW30p lab=D}
C {lab_pin.sym} 900 1390 0 0 {name=lCW30m lab=VSS}
