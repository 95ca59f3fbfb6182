v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd} -300 -400 0 0 0.4 0.4 {}
T {The reset clears the armed latch M, and M alone clears the output gate N: the reset releases only settled nodes.} -300 -340 0 0 0.25 0.25 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=REF}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=FB}
C {ipin.sym} -300 -240 0 0 {name=p9 lab=PRESET}
C {opin.sym} -300 -210 0 0 {name=p3 lab=UP}
C {opin.sym} -300 -180 0 0 {name=p4 lab=UPB}
C {opin.sym} -300 -150 0 0 {name=p5 lab=DN}
C {opin.sym} -300 -120 0 0 {name=p6 lab=DNB}
C {iopin.sym} -300 -90 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 -60 0 0 {name=p8 lab=VSS}
T {REF side} 0 -80 0 0 0.25 0.25 {}
C {nfet.sym} 0 0 0 0 {name=NU1 model=nmos_slvt nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=lNU1d lab=U_M}
C {lab_pin.sym} -20 0 0 0 {name=lNU1g lab=REF}
C {lab_pin.sym} 20 30 0 0 {name=lNU1s lab=U_MS}
C {lab_pin.sym} 20 0 0 0 {name=lNU1b lab=VSS}
T {hold M low: REF} 30 40 0 0 0.2 0.2 {}
C {nfet.sym} 250 0 0 0 {name=NU2 model=nmos_slvt nfin=1}
C {lab_pin.sym} 270 -30 0 0 {name=lNU2d lab=U_MS}
C {lab_pin.sym} 230 0 0 0 {name=lNU2g lab=U_MB}
C {lab_pin.sym} 270 30 0 0 {name=lNU2s lab=VSS}
C {lab_pin.sym} 270 0 0 0 {name=lNU2b lab=VSS}
T {hold: MB} 280 40 0 0 0.2 0.2 {}
C {nfet.sym} 500 0 0 0 {name=NU3 model=nmos_slvt nfin=1}
C {lab_pin.sym} 520 -30 0 0 {name=lNU3d lab=U_M}
C {lab_pin.sym} 480 0 0 0 {name=lNU3g lab=RST}
C {lab_pin.sym} 520 30 0 0 {name=lNU3s lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=lNU3b lab=VSS}
T {clear} 530 40 0 0 0.2 0.2 {}
C {pfet.sym} 750 0 0 0 {name=NU4 model=pmos_slvt nfin=1}
C {lab_pin.sym} 770 -30 0 0 {name=lNU4s lab=U_MQ}
C {lab_pin.sym} 730 0 0 0 {name=lNU4g lab=RST}
C {lab_pin.sym} 770 30 0 0 {name=lNU4d lab=U_MP}
C {lab_pin.sym} 770 0 0 0 {name=lNU4b lab=VDD}
T {clear} 780 40 0 0 0.2 0.2 {}
C {pfet.sym} 1000 0 0 0 {name=NU5 model=pmos_slvt nfin=1}
C {lab_pin.sym} 1020 -30 0 0 {name=lNU5s lab=U_MP}
C {lab_pin.sym} 980 0 0 0 {name=lNU5g lab=REF}
C {lab_pin.sym} 1020 30 0 0 {name=lNU5d lab=U_M}
C {lab_pin.sym} 1020 0 0 0 {name=lNU5b lab=VDD}
T {arm while REF is low} 1030 40 0 0 0.2 0.2 {}
C {pfet.sym} 1250 0 0 0 {name=NU6 model=pmos_slvt nfin=1}
C {lab_pin.sym} 1270 -30 0 0 {name=lNU6s lab=U_MP}
C {lab_pin.sym} 1230 0 0 0 {name=lNU6g lab=U_MB}
C {lab_pin.sym} 1270 30 0 0 {name=lNU6d lab=U_M}
C {lab_pin.sym} 1270 0 0 0 {name=lNU6b lab=VDD}
T {keep armed} 1280 40 0 0 0.2 0.2 {}
C {nfet.sym} 1500 0 0 0 {name=NU19 model=nmos_slvt nfin=1}
C {lab_pin.sym} 1520 -30 0 0 {name=lNU19d lab=U_M}
C {lab_pin.sym} 1480 0 0 0 {name=lNU19g lab=PRESET}
C {lab_pin.sym} 1520 30 0 0 {name=lNU19s lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=lNU19b lab=VSS}
T {preset: clear} 1530 40 0 0 0.2 0.2 {}
C {pfet.sym} 1750 0 0 0 {name=NU20 model=pmos_slvt nfin=2}
C {lab_pin.sym} 1770 -30 0 0 {name=lNU20s lab=VDD}
C {lab_pin.sym} 1730 0 0 0 {name=lNU20g lab=PRESET}
C {lab_pin.sym} 1770 30 0 0 {name=lNU20d lab=U_MQ}
C {lab_pin.sym} 1770 0 0 0 {name=lNU20b lab=VDD}
T {preset: cut arming} 1780 40 0 0 0.2 0.2 {}
C {pfet.sym} 0 220 0 0 {name=NU7 model=pmos_slvt nfin=1}
C {lab_pin.sym} 20 190 0 0 {name=lNU7s lab=VDD}
C {lab_pin.sym} -20 220 0 0 {name=lNU7g lab=U_M}
C {lab_pin.sym} 20 250 0 0 {name=lNU7d lab=U_MB}
C {lab_pin.sym} 20 220 0 0 {name=lNU7b lab=VDD}
T {latch inverter} 30 260 0 0 0.2 0.2 {}
C {nfet.sym} 250 220 0 0 {name=NU8 model=nmos_slvt nfin=1}
C {lab_pin.sym} 270 190 0 0 {name=lNU8d lab=U_MB}
C {lab_pin.sym} 230 220 0 0 {name=lNU8g lab=U_M}
C {lab_pin.sym} 270 250 0 0 {name=lNU8s lab=VSS}
C {lab_pin.sym} 270 220 0 0 {name=lNU8b lab=VSS}
C {nfet.sym} 500 220 0 0 {name=NU9 model=nmos_slvt nfin=2}
C {lab_pin.sym} 520 190 0 0 {name=lNU9d lab=U_N}
C {lab_pin.sym} 480 220 0 0 {name=lNU9g lab=U_M}
C {lab_pin.sym} 520 250 0 0 {name=lNU9s lab=U_NS}
C {lab_pin.sym} 520 220 0 0 {name=lNU9b lab=VSS}
T {set: armed and REF high} 530 260 0 0 0.2 0.2 {}
C {nfet.sym} 750 220 0 0 {name=NU10 model=nmos_slvt nfin=2}
C {lab_pin.sym} 770 190 0 0 {name=lNU10d lab=U_NS}
C {lab_pin.sym} 730 220 0 0 {name=lNU10g lab=REF}
C {lab_pin.sym} 770 250 0 0 {name=lNU10s lab=VSS}
C {lab_pin.sym} 770 220 0 0 {name=lNU10b lab=VSS}
C {nfet.sym} 1000 220 0 0 {name=NU11 model=nmos_slvt nfin=1}
C {lab_pin.sym} 1020 190 0 0 {name=lNU11d lab=U_NS}
C {lab_pin.sym} 980 220 0 0 {name=lNU11g lab=UP}
C {lab_pin.sym} 1020 250 0 0 {name=lNU11s lab=VSS}
C {lab_pin.sym} 1020 220 0 0 {name=lNU11b lab=VSS}
T {hold UP} 1030 260 0 0 0.2 0.2 {}
C {pfet.sym} 1250 220 0 0 {name=NU12 model=pmos_slvt nfin=1}
C {lab_pin.sym} 1270 190 0 0 {name=lNU12s lab=VDD}
C {lab_pin.sym} 1230 220 0 0 {name=lNU12g lab=U_M}
C {lab_pin.sym} 1270 250 0 0 {name=lNU12d lab=U_N}
C {lab_pin.sym} 1270 220 0 0 {name=lNU12b lab=VDD}
T {clear once disarmed} 1280 260 0 0 0.2 0.2 {}
C {pfet.sym} 0 440 0 0 {name=NU13 model=pmos_slvt nfin=1}
C {lab_pin.sym} 20 410 0 0 {name=lNU13s lab=U_NP}
C {lab_pin.sym} -20 440 0 0 {name=lNU13g lab=REF}
C {lab_pin.sym} 20 470 0 0 {name=lNU13d lab=U_N}
C {lab_pin.sym} 20 440 0 0 {name=lNU13b lab=VDD}
T {idle} 30 480 0 0 0.2 0.2 {}
C {pfet.sym} 250 440 0 0 {name=NU14 model=pmos_slvt nfin=1}
C {lab_pin.sym} 270 410 0 0 {name=lNU14s lab=VDD}
C {lab_pin.sym} 230 440 0 0 {name=lNU14g lab=UP}
C {lab_pin.sym} 270 470 0 0 {name=lNU14d lab=U_NP}
C {lab_pin.sym} 270 440 0 0 {name=lNU14b lab=VDD}
C {pfet.sym} 500 440 0 0 {name=NU15 model=pmos_slvt nfin=2}
C {lab_pin.sym} 520 410 0 0 {name=lNU15s lab=VDD}
C {lab_pin.sym} 480 440 0 0 {name=lNU15g lab=U_N}
C {lab_pin.sym} 520 470 0 0 {name=lNU15d lab=UP}
C {lab_pin.sym} 520 440 0 0 {name=lNU15b lab=VDD}
T {UP driver} 530 480 0 0 0.2 0.2 {}
C {nfet.sym} 750 440 0 0 {name=NU16 model=nmos_slvt nfin=2}
C {lab_pin.sym} 770 410 0 0 {name=lNU16d lab=UP}
C {lab_pin.sym} 730 440 0 0 {name=lNU16g lab=U_N}
C {lab_pin.sym} 770 470 0 0 {name=lNU16s lab=VSS}
C {lab_pin.sym} 770 440 0 0 {name=lNU16b lab=VSS}
C {nfet.sym} 1000 440 0 0 {name=NU17 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1020 410 0 0 {name=lNU17d lab=UPB}
C {lab_pin.sym} 980 440 0 0 {name=lNU17g lab=VDD}
C {lab_pin.sym} 1020 470 0 0 {name=lNU17s lab=U_N}
C {lab_pin.sym} 1020 440 0 0 {name=lNU17b lab=VSS}
T {UPB pass gate, always on: lvt and one fin, so its delay into UPB's load matches the slvt driver's into UP's} 1030 480 0 0 0.2 0.2 {}
C {pfet.sym} 1250 440 0 0 {name=NU18 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1270 410 0 0 {name=lNU18s lab=U_N}
C {lab_pin.sym} 1230 440 0 0 {name=lNU18g lab=VSS}
C {lab_pin.sym} 1270 470 0 0 {name=lNU18d lab=UPB}
C {lab_pin.sym} 1270 440 0 0 {name=lNU18b lab=VDD}
T {FB side} 0 720 0 0 0.25 0.25 {}
C {nfet.sym} 0 800 0 0 {name=ND1 model=nmos_slvt nfin=1}
C {lab_pin.sym} 20 770 0 0 {name=lND1d lab=D_M}
C {lab_pin.sym} -20 800 0 0 {name=lND1g lab=FB}
C {lab_pin.sym} 20 830 0 0 {name=lND1s lab=D_MS}
C {lab_pin.sym} 20 800 0 0 {name=lND1b lab=VSS}
T {hold M low: FB} 30 840 0 0 0.2 0.2 {}
C {nfet.sym} 250 800 0 0 {name=ND2 model=nmos_slvt nfin=1}
C {lab_pin.sym} 270 770 0 0 {name=lND2d lab=D_MS}
C {lab_pin.sym} 230 800 0 0 {name=lND2g lab=D_MB}
C {lab_pin.sym} 270 830 0 0 {name=lND2s lab=VSS}
C {lab_pin.sym} 270 800 0 0 {name=lND2b lab=VSS}
T {hold: MB} 280 840 0 0 0.2 0.2 {}
C {nfet.sym} 500 800 0 0 {name=ND3 model=nmos_slvt nfin=1}
C {lab_pin.sym} 520 770 0 0 {name=lND3d lab=D_M}
C {lab_pin.sym} 480 800 0 0 {name=lND3g lab=RST}
C {lab_pin.sym} 520 830 0 0 {name=lND3s lab=VSS}
C {lab_pin.sym} 520 800 0 0 {name=lND3b lab=VSS}
T {clear} 530 840 0 0 0.2 0.2 {}
C {pfet.sym} 750 800 0 0 {name=ND4 model=pmos_slvt nfin=1}
C {lab_pin.sym} 770 770 0 0 {name=lND4s lab=D_MQ}
C {lab_pin.sym} 730 800 0 0 {name=lND4g lab=RST}
C {lab_pin.sym} 770 830 0 0 {name=lND4d lab=D_MP}
C {lab_pin.sym} 770 800 0 0 {name=lND4b lab=VDD}
T {clear} 780 840 0 0 0.2 0.2 {}
C {pfet.sym} 1000 800 0 0 {name=ND5 model=pmos_slvt nfin=1}
C {lab_pin.sym} 1020 770 0 0 {name=lND5s lab=D_MP}
C {lab_pin.sym} 980 800 0 0 {name=lND5g lab=FB}
C {lab_pin.sym} 1020 830 0 0 {name=lND5d lab=D_M}
C {lab_pin.sym} 1020 800 0 0 {name=lND5b lab=VDD}
T {arm while FB is low} 1030 840 0 0 0.2 0.2 {}
C {pfet.sym} 1250 800 0 0 {name=ND6 model=pmos_slvt nfin=1}
C {lab_pin.sym} 1270 770 0 0 {name=lND6s lab=D_MP}
C {lab_pin.sym} 1230 800 0 0 {name=lND6g lab=D_MB}
C {lab_pin.sym} 1270 830 0 0 {name=lND6d lab=D_M}
C {lab_pin.sym} 1270 800 0 0 {name=lND6b lab=VDD}
T {keep armed} 1280 840 0 0 0.2 0.2 {}
C {nfet.sym} 1500 800 0 0 {name=ND19 model=nmos_slvt nfin=1}
C {lab_pin.sym} 1520 770 0 0 {name=lND19d lab=D_M}
C {lab_pin.sym} 1480 800 0 0 {name=lND19g lab=PRESET}
C {lab_pin.sym} 1520 830 0 0 {name=lND19s lab=VSS}
C {lab_pin.sym} 1520 800 0 0 {name=lND19b lab=VSS}
T {preset: clear} 1530 840 0 0 0.2 0.2 {}
C {pfet.sym} 1750 800 0 0 {name=ND20 model=pmos_slvt nfin=2}
C {lab_pin.sym} 1770 770 0 0 {name=lND20s lab=VDD}
C {lab_pin.sym} 1730 800 0 0 {name=lND20g lab=PRESET}
C {lab_pin.sym} 1770 830 0 0 {name=lND20d lab=D_MQ}
C {lab_pin.sym} 1770 800 0 0 {name=lND20b lab=VDD}
T {preset: cut arming} 1780 840 0 0 0.2 0.2 {}
C {pfet.sym} 0 1020 0 0 {name=ND7 model=pmos_slvt nfin=1}
C {lab_pin.sym} 20 990 0 0 {name=lND7s lab=VDD}
C {lab_pin.sym} -20 1020 0 0 {name=lND7g lab=D_M}
C {lab_pin.sym} 20 1050 0 0 {name=lND7d lab=D_MB}
C {lab_pin.sym} 20 1020 0 0 {name=lND7b lab=VDD}
T {latch inverter} 30 1060 0 0 0.2 0.2 {}
C {nfet.sym} 250 1020 0 0 {name=ND8 model=nmos_slvt nfin=1}
C {lab_pin.sym} 270 990 0 0 {name=lND8d lab=D_MB}
C {lab_pin.sym} 230 1020 0 0 {name=lND8g lab=D_M}
C {lab_pin.sym} 270 1050 0 0 {name=lND8s lab=VSS}
C {lab_pin.sym} 270 1020 0 0 {name=lND8b lab=VSS}
C {nfet.sym} 500 1020 0 0 {name=ND9 model=nmos_slvt nfin=2}
C {lab_pin.sym} 520 990 0 0 {name=lND9d lab=D_N}
C {lab_pin.sym} 480 1020 0 0 {name=lND9g lab=D_M}
C {lab_pin.sym} 520 1050 0 0 {name=lND9s lab=D_NS}
C {lab_pin.sym} 520 1020 0 0 {name=lND9b lab=VSS}
T {set: armed and FB high} 530 1060 0 0 0.2 0.2 {}
C {nfet.sym} 750 1020 0 0 {name=ND10 model=nmos_slvt nfin=2}
C {lab_pin.sym} 770 990 0 0 {name=lND10d lab=D_NS}
C {lab_pin.sym} 730 1020 0 0 {name=lND10g lab=FB}
C {lab_pin.sym} 770 1050 0 0 {name=lND10s lab=VSS}
C {lab_pin.sym} 770 1020 0 0 {name=lND10b lab=VSS}
C {nfet.sym} 1000 1020 0 0 {name=ND11 model=nmos_slvt nfin=1}
C {lab_pin.sym} 1020 990 0 0 {name=lND11d lab=D_NS}
C {lab_pin.sym} 980 1020 0 0 {name=lND11g lab=DN}
C {lab_pin.sym} 1020 1050 0 0 {name=lND11s lab=VSS}
C {lab_pin.sym} 1020 1020 0 0 {name=lND11b lab=VSS}
T {hold DN} 1030 1060 0 0 0.2 0.2 {}
C {pfet.sym} 1250 1020 0 0 {name=ND12 model=pmos_slvt nfin=1}
C {lab_pin.sym} 1270 990 0 0 {name=lND12s lab=VDD}
C {lab_pin.sym} 1230 1020 0 0 {name=lND12g lab=D_M}
C {lab_pin.sym} 1270 1050 0 0 {name=lND12d lab=D_N}
C {lab_pin.sym} 1270 1020 0 0 {name=lND12b lab=VDD}
T {clear once disarmed} 1280 1060 0 0 0.2 0.2 {}
C {pfet.sym} 0 1240 0 0 {name=ND13 model=pmos_slvt nfin=1}
C {lab_pin.sym} 20 1210 0 0 {name=lND13s lab=D_NP}
C {lab_pin.sym} -20 1240 0 0 {name=lND13g lab=FB}
C {lab_pin.sym} 20 1270 0 0 {name=lND13d lab=D_N}
C {lab_pin.sym} 20 1240 0 0 {name=lND13b lab=VDD}
T {idle} 30 1280 0 0 0.2 0.2 {}
C {pfet.sym} 250 1240 0 0 {name=ND14 model=pmos_slvt nfin=1}
C {lab_pin.sym} 270 1210 0 0 {name=lND14s lab=VDD}
C {lab_pin.sym} 230 1240 0 0 {name=lND14g lab=DN}
C {lab_pin.sym} 270 1270 0 0 {name=lND14d lab=D_NP}
C {lab_pin.sym} 270 1240 0 0 {name=lND14b lab=VDD}
C {pfet.sym} 500 1240 0 0 {name=ND15 model=pmos_slvt nfin=2}
C {lab_pin.sym} 520 1210 0 0 {name=lND15s lab=VDD}
C {lab_pin.sym} 480 1240 0 0 {name=lND15g lab=D_N}
C {lab_pin.sym} 520 1270 0 0 {name=lND15d lab=DN}
C {lab_pin.sym} 520 1240 0 0 {name=lND15b lab=VDD}
T {DN driver} 530 1280 0 0 0.2 0.2 {}
C {nfet.sym} 750 1240 0 0 {name=ND16 model=nmos_slvt nfin=2}
C {lab_pin.sym} 770 1210 0 0 {name=lND16d lab=DN}
C {lab_pin.sym} 730 1240 0 0 {name=lND16g lab=D_N}
C {lab_pin.sym} 770 1270 0 0 {name=lND16s lab=VSS}
C {lab_pin.sym} 770 1240 0 0 {name=lND16b lab=VSS}
C {nfet.sym} 1000 1240 0 0 {name=ND17 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1020 1210 0 0 {name=lND17d lab=DNB}
C {lab_pin.sym} 980 1240 0 0 {name=lND17g lab=VDD}
C {lab_pin.sym} 1020 1270 0 0 {name=lND17s lab=D_N}
C {lab_pin.sym} 1020 1240 0 0 {name=lND17b lab=VSS}
T {DNB pass gate, always on: lvt and one fin, so its delay into DNB's load matches the slvt driver's into DN's} 1030 1280 0 0 0.2 0.2 {}
C {pfet.sym} 1250 1240 0 0 {name=ND18 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1270 1210 0 0 {name=lND18s lab=D_N}
C {lab_pin.sym} 1230 1240 0 0 {name=lND18g lab=VSS}
C {lab_pin.sym} 1270 1270 0 0 {name=lND18d lab=DNB}
C {lab_pin.sym} 1270 1240 0 0 {name=lND18b lab=VDD}
T {reset} 0 1520 0 0 0.25 0.25 {}
C {pfet.sym} 0 1600 0 0 {name=NR1 model=pmos_slvt nfin=2}
C {lab_pin.sym} 20 1570 0 0 {name=lNR1s lab=RP}
C {lab_pin.sym} -20 1600 0 0 {name=lNR1g lab=UPB}
C {lab_pin.sym} 20 1630 0 0 {name=lNR1d lab=RST}
C {lab_pin.sym} 20 1600 0 0 {name=lNR1b lab=VDD}
T {reset NOR of UPB and DNB: it and the three gates behind it set the reset pulse, so its stack has 2 fins and no delay line} 30 1640 0 0 0.2 0.2 {}
C {pfet.sym} 250 1600 0 0 {name=NR2 model=pmos_slvt nfin=2}
C {lab_pin.sym} 270 1570 0 0 {name=lNR2s lab=VDD}
C {lab_pin.sym} 230 1600 0 0 {name=lNR2g lab=DNB}
C {lab_pin.sym} 270 1630 0 0 {name=lNR2d lab=RP}
C {lab_pin.sym} 270 1600 0 0 {name=lNR2b lab=VDD}
C {nfet.sym} 500 1600 0 0 {name=NR3 model=nmos_slvt nfin=1}
C {lab_pin.sym} 520 1570 0 0 {name=lNR3d lab=RST}
C {lab_pin.sym} 480 1600 0 0 {name=lNR3g lab=UPB}
C {lab_pin.sym} 520 1630 0 0 {name=lNR3s lab=VSS}
C {lab_pin.sym} 520 1600 0 0 {name=lNR3b lab=VSS}
C {nfet.sym} 750 1600 0 0 {name=NR4 model=nmos_slvt nfin=1}
C {lab_pin.sym} 770 1570 0 0 {name=lNR4d lab=RST}
C {lab_pin.sym} 730 1600 0 0 {name=lNR4g lab=DNB}
C {lab_pin.sym} 770 1630 0 0 {name=lNR4s lab=VSS}
C {lab_pin.sym} 770 1600 0 0 {name=lNR4b lab=VSS}
T {wire load} 0 1820 0 0 0.25 0.25 {}
C {capa.sym} 0 1900 0 0 {name=C1 value=\{cwire\}}
C {lab_pin.sym} 0 1870 0 0 {name=lC1p lab=U_M}
C {lab_pin.sym} 0 1930 0 0 {name=lC1m lab=VSS}
C {capa.sym} 100 1900 0 0 {name=C2 value=\{cwire\}}
C {lab_pin.sym} 100 1870 0 0 {name=lC2p lab=U_MB}
C {lab_pin.sym} 100 1930 0 0 {name=lC2m lab=VSS}
C {capa.sym} 200 1900 0 0 {name=C3 value=\{cwire\}}
C {lab_pin.sym} 200 1870 0 0 {name=lC3p lab=U_N}
C {lab_pin.sym} 200 1930 0 0 {name=lC3m lab=VSS}
C {capa.sym} 300 1900 0 0 {name=C4 value=\{cwire\}}
C {lab_pin.sym} 300 1870 0 0 {name=lC4p lab=UP}
C {lab_pin.sym} 300 1930 0 0 {name=lC4m lab=VSS}
C {capa.sym} 400 1900 0 0 {name=C5 value=\{cwire\}}
C {lab_pin.sym} 400 1870 0 0 {name=lC5p lab=UPB}
C {lab_pin.sym} 400 1930 0 0 {name=lC5m lab=VSS}
C {capa.sym} 500 1900 0 0 {name=C6 value=\{cwire\}}
C {lab_pin.sym} 500 1870 0 0 {name=lC6p lab=D_M}
C {lab_pin.sym} 500 1930 0 0 {name=lC6m lab=VSS}
C {capa.sym} 600 1900 0 0 {name=C7 value=\{cwire\}}
C {lab_pin.sym} 600 1870 0 0 {name=lC7p lab=D_MB}
C {lab_pin.sym} 600 1930 0 0 {name=lC7m lab=VSS}
C {capa.sym} 700 1900 0 0 {name=C8 value=\{cwire\}}
C {lab_pin.sym} 700 1870 0 0 {name=lC8p lab=D_N}
C {lab_pin.sym} 700 1930 0 0 {name=lC8m lab=VSS}
C {capa.sym} 800 1900 0 0 {name=C9 value=\{cwire\}}
C {lab_pin.sym} 800 1870 0 0 {name=lC9p lab=DN}
C {lab_pin.sym} 800 1930 0 0 {name=lC9m lab=VSS}
C {capa.sym} 900 1900 0 0 {name=C10 value=\{cwire\}}
C {lab_pin.sym} 900 1870 0 0 {name=lC10p lab=DNB}
C {lab_pin.sym} 900 1930 0 0 {name=lC10m lab=VSS}
C {capa.sym} 1000 1900 0 0 {name=C11 value=\{cwire\}}
C {lab_pin.sym} 1000 1870 0 0 {name=lC11p lab=RST}
C {lab_pin.sym} 1000 1930 0 0 {name=lC11m lab=VSS}
