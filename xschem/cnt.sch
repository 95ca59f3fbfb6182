v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cnt: divide-by-M counter, M = 8 + 4 M2 + 2 M1 + M0 (10..15 with M3 = 1; M3 is not read), clocked by D2's Q.
How it works: a chain of three divide-by-2/3 cells (the modular chain of Vaucher et al., "A family of
low-power truly modular programmable dividers in standard 0.35-um CMOS technology", 2000), each of two
true single-phase clock (TSPC) flip-flops whose first stage is the cell's gate. Cell i (clock C0 = CK,
C1 = A0, C2 = A1) holds A_i (its output, the next cell's clock) and MO_i (its modulus output):
  A_i' = NOR(A_i, MO_i AND M_i)      (divides C_i by 2; by 3 once a count when MO_i and M_i are high)
  MO_i' = MO_(i+1) AND A_i           (MO_2' = A_2: the last cell's modulus input is high)
Each rising edge of CK updates cell 0; a rising edge of A_i updates cell i+1. The count is 8 + 4 M2 +
2 M1 + M0 edges of CK. FB = MO_0: high for one CK period once a count; its rising edge is the output of
cell 0's MO flip-flop, clocked by CK, so FB rises one flip-flop's clock-to-output after CK (the PLL's
feedback timing edge). A TSPC flip-flop's output is the first-stage gate's output sampled at the rising
clock (three stages: gate, precharged evaluate, output); every flip-flop here either toggles (A_i) or
is high for one clock only (MO_i), so no output is held high across a clock edge, where a TSPC third
stage would glitch. AB_i = NOT A_i and MOB_i = NOT MO_i are static inverters.
M is read once a count: M_0 on the first CK edge after FB rises, M_1 on the first or second, M_2 by
the fourth, so the count that starts at FB runs on the M read there; a change of M at any other time
takes effect at the next terminal count (FB). M must be steady from FB's rising edge to the fourth CK
edge after it; the logic changes M on the reference clock's falling edge, half a reference period from
FB in lock.
Reset: RST high (FRST) sets every flip-flop output high (A0 A1 A2 FB MO1 MO2) with CK held at either
level or running; A0 and A1 then hold cells 1 and 2 at their clock's high level. Every dynamic and stack
node is driven (Nr01-Nr16), so the operating point needs no node shunt. From that state, after RST falls,
the cell equations give FB on CK edges 2 and 8 and the count cycle from edge 8 on (M = 10).
From any other state the chain reaches its count cycle within 15 CK edges (all 64 states of the six
flip-flops enumerated on the cell equations above, not on transistors); no state locks up.
Polarity (architecture, Polarity): FB's rising edge is the edge the PFD compares with REF's.
Budget (architecture, Blocks and ports: cnt; Risks): counts right at 1.2 x 3.75 GHz = 4.5 GHz on CK at
every corner; does not stall at 2.5 GHz at ff_hot; at most about 80 transistors: 96 here (80 and the reset's 16).
Load assumed on FB: 2 fins of PFD gate and a wire. Every logic net carries the wire load cwire;
stack nodes are shared diffusion inside a gate. All devices lvt (4.5 GHz at ss, 0.665 V).} -300 -700 0 0 0.25 0.25 {}
C {ipin.sym} -300 100 0 0 {name=p1 lab=CK}
C {ipin.sym} -300 130 0 0 {name=p2 lab=M3}
C {ipin.sym} -300 160 0 0 {name=p3 lab=M2}
C {ipin.sym} -300 190 0 0 {name=p4 lab=M1}
C {ipin.sym} -300 220 0 0 {name=p5 lab=M0}
C {ipin.sym} -300 250 0 0 {name=p6 lab=RST}
C {opin.sym} -300 280 0 0 {name=p7 lab=FB}
C {iopin.sym} -300 310 0 0 {name=p8 lab=VDD}
C {iopin.sym} -300 340 0 0 {name=p9 lab=VSS}
C {lab_pin.sym} -200 130 0 0 {name=lm3 lab=M3}
T {M3: not read (M = 10..15 always has M3 = 1); the pin keeps the contract's port list} -180 120 0 0 0.15 0.15 {}
T {cell 0, A flip-flop, clock CK: A0' = NOR(A0, FB AND M0)} 0 110 0 0 0.2 0.2 {}
C {pfet.sym} 0 200 0 0 {name=Na01 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 170 0 0 {name=la01s lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=la01d lab=ua01}
C {lab_pin.sym} -20 200 0 0 {name=la01g lab=A0}
C {lab_pin.sym} 20 200 0 0 {name=la01b lab=VDD}
T {gate pull-up, A0, 2 fins: three PMOS in series, X must rise within CK's low half} 40 240 0 0 0.15 0.15 {}
C {pfet.sym} 420 200 0 0 {name=Na02 model=pmos_lvt nfin=2}
C {lab_pin.sym} 440 170 0 0 {name=la02s lab=ua01}
C {lab_pin.sym} 440 230 0 0 {name=la02d lab=ua02}
C {lab_pin.sym} 400 200 0 0 {name=la02g lab=FB}
C {lab_pin.sym} 440 200 0 0 {name=la02b lab=VDD}
T {gate pull-up, FB, 2 fins (parallel with M0)} 460 240 0 0 0.15 0.15 {}
C {pfet.sym} 840 200 0 0 {name=Na03 model=pmos_lvt nfin=2}
C {lab_pin.sym} 860 170 0 0 {name=la03s lab=ua01}
C {lab_pin.sym} 860 230 0 0 {name=la03d lab=ua02}
C {lab_pin.sym} 820 200 0 0 {name=la03g lab=M0}
C {lab_pin.sym} 860 200 0 0 {name=la03b lab=VDD}
T {gate pull-up, M0, 2 fins} 880 240 0 0 0.15 0.15 {}
C {pfet.sym} 1260 200 0 0 {name=Na04 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1280 170 0 0 {name=la04s lab=ua02}
C {lab_pin.sym} 1280 230 0 0 {name=la04d lab=XA0}
C {lab_pin.sym} 1240 200 0 0 {name=la04g lab=CK}
C {lab_pin.sym} 1280 200 0 0 {name=la04b lab=VDD}
T {clock PMOS, 2 fins, next to XA0: the gate is open while CK is low} 1300 240 0 0 0.15 0.15 {}
C {nfet.sym} 1680 200 0 0 {name=Na05 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1700 170 0 0 {name=la05d lab=XA0}
C {lab_pin.sym} 1700 230 0 0 {name=la05s lab=VSS}
C {lab_pin.sym} 1660 200 0 0 {name=la05g lab=A0}
C {lab_pin.sym} 1700 200 0 0 {name=la05b lab=VSS}
T {gate pull-down, A0, 1 fin: one NMOS outruns three PMOS of 2 fins} 1720 240 0 0 0.15 0.15 {}
C {nfet.sym} 2100 200 0 0 {name=Na06 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2120 170 0 0 {name=la06d lab=XA0}
C {lab_pin.sym} 2120 230 0 0 {name=la06s lab=da0}
C {lab_pin.sym} 2080 200 0 0 {name=la06g lab=FB}
C {lab_pin.sym} 2120 200 0 0 {name=la06b lab=VSS}
T {gate pull-down, FB, 1 fin (in series with M0)} 2140 240 0 0 0.15 0.15 {}
C {nfet.sym} 2520 200 0 0 {name=Na07 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2540 170 0 0 {name=la07d lab=da0}
C {lab_pin.sym} 2540 230 0 0 {name=la07s lab=VSS}
C {lab_pin.sym} 2500 200 0 0 {name=la07g lab=M0}
C {lab_pin.sym} 2540 200 0 0 {name=la07b lab=VSS}
T {gate pull-down, M0, 1 fin} 2560 240 0 0 0.15 0.15 {}
C {pfet.sym} 2940 200 0 0 {name=Na08 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2960 170 0 0 {name=la08s lab=VDD}
C {lab_pin.sym} 2960 230 0 0 {name=la08d lab=YA0}
C {lab_pin.sym} 2920 200 0 0 {name=la08g lab=CK}
C {lab_pin.sym} 2960 200 0 0 {name=la08b lab=VDD}
T {precharge, 2 fins} 2980 240 0 0 0.15 0.15 {}
C {nfet.sym} 3360 200 0 0 {name=Na09 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3380 170 0 0 {name=la09d lab=YA0}
C {lab_pin.sym} 3380 230 0 0 {name=la09s lab=ea0}
C {lab_pin.sym} 3340 200 0 0 {name=la09g lab=XA0}
C {lab_pin.sym} 3380 200 0 0 {name=la09b lab=VSS}
T {evaluate, data, 2 fins} 3400 240 0 0 0.15 0.15 {}
C {nfet.sym} 3780 200 0 0 {name=Na10 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3800 170 0 0 {name=la10d lab=ea0}
C {lab_pin.sym} 3800 230 0 0 {name=la10s lab=VSS}
C {lab_pin.sym} 3760 200 0 0 {name=la10g lab=CK}
C {lab_pin.sym} 3800 200 0 0 {name=la10b lab=VSS}
T {evaluate, clock foot, 2 fins} 3820 240 0 0 0.15 0.15 {}
C {pfet.sym} 4200 200 0 0 {name=Na11 model=pmos_lvt nfin=3}
C {lab_pin.sym} 4220 170 0 0 {name=la11s lab=VDD}
C {lab_pin.sym} 4220 230 0 0 {name=la11d lab=A0}
C {lab_pin.sym} 4180 200 0 0 {name=la11g lab=YA0}
C {lab_pin.sym} 4220 200 0 0 {name=la11b lab=VDD}
T {output pull-up, 3 fins: A0 clocks cell 1 (18 fins of gate)} 4240 240 0 0 0.15 0.15 {}
C {nfet.sym} 4620 200 0 0 {name=Na12 model=nmos_lvt nfin=3}
C {lab_pin.sym} 4640 170 0 0 {name=la12d lab=A0}
C {lab_pin.sym} 4640 230 0 0 {name=la12s lab=fa0}
C {lab_pin.sym} 4600 200 0 0 {name=la12g lab=CK}
C {lab_pin.sym} 4640 200 0 0 {name=la12b lab=VSS}
T {output clock NMOS, 3 fins, next to A0: A0 holds while CK is low} 4660 240 0 0 0.15 0.15 {}
C {nfet.sym} 5040 200 0 0 {name=Na13 model=nmos_lvt nfin=3}
C {lab_pin.sym} 5060 170 0 0 {name=la13d lab=fa0}
C {lab_pin.sym} 5060 230 0 0 {name=la13s lab=VSS}
C {lab_pin.sym} 5020 200 0 0 {name=la13g lab=YA0}
C {lab_pin.sym} 5060 200 0 0 {name=la13b lab=VSS}
T {output data NMOS, 3 fins} 5080 240 0 0 0.15 0.15 {}
T {cell 0, MO flip-flop, clock CK: FB' = NOR(MOB1, AB0) = MO1 AND A0} 0 310 0 0 0.2 0.2 {}
C {pfet.sym} 0 400 0 0 {name=Nb01 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 370 0 0 {name=lb01s lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=lb01d lab=ub01}
C {lab_pin.sym} -20 400 0 0 {name=lb01g lab=MOB1}
C {lab_pin.sym} 20 400 0 0 {name=lb01b lab=VDD}
T {gate pull-up, MOB1, 2 fins (series)} 40 440 0 0 0.15 0.15 {}
C {pfet.sym} 420 400 0 0 {name=Nb02 model=pmos_lvt nfin=2}
C {lab_pin.sym} 440 370 0 0 {name=lb02s lab=ub01}
C {lab_pin.sym} 440 430 0 0 {name=lb02d lab=ub02}
C {lab_pin.sym} 400 400 0 0 {name=lb02g lab=AB0}
C {lab_pin.sym} 440 400 0 0 {name=lb02b lab=VDD}
T {gate pull-up, AB0, 2 fins (series)} 460 440 0 0 0.15 0.15 {}
C {pfet.sym} 840 400 0 0 {name=Nb03 model=pmos_lvt nfin=2}
C {lab_pin.sym} 860 370 0 0 {name=lb03s lab=ub02}
C {lab_pin.sym} 860 430 0 0 {name=lb03d lab=XM0}
C {lab_pin.sym} 820 400 0 0 {name=lb03g lab=CK}
C {lab_pin.sym} 860 400 0 0 {name=lb03b lab=VDD}
T {clock PMOS, 2 fins, next to XM0} 880 440 0 0 0.15 0.15 {}
C {nfet.sym} 1260 400 0 0 {name=Nb04 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1280 370 0 0 {name=lb04d lab=XM0}
C {lab_pin.sym} 1280 430 0 0 {name=lb04s lab=VSS}
C {lab_pin.sym} 1240 400 0 0 {name=lb04g lab=MOB1}
C {lab_pin.sym} 1280 400 0 0 {name=lb04b lab=VSS}
T {gate pull-down, MOB1, 1 fin (parallel)} 1300 440 0 0 0.15 0.15 {}
C {nfet.sym} 1680 400 0 0 {name=Nb05 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1700 370 0 0 {name=lb05d lab=XM0}
C {lab_pin.sym} 1700 430 0 0 {name=lb05s lab=VSS}
C {lab_pin.sym} 1660 400 0 0 {name=lb05g lab=AB0}
C {lab_pin.sym} 1700 400 0 0 {name=lb05b lab=VSS}
T {gate pull-down, AB0, 1 fin (parallel)} 1720 440 0 0 0.15 0.15 {}
C {pfet.sym} 2100 400 0 0 {name=Nb06 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2120 370 0 0 {name=lb06s lab=VDD}
C {lab_pin.sym} 2120 430 0 0 {name=lb06d lab=YM0}
C {lab_pin.sym} 2080 400 0 0 {name=lb06g lab=CK}
C {lab_pin.sym} 2120 400 0 0 {name=lb06b lab=VDD}
T {precharge, 2 fins} 2140 440 0 0 0.15 0.15 {}
C {nfet.sym} 2520 400 0 0 {name=Nb07 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2540 370 0 0 {name=lb07d lab=YM0}
C {lab_pin.sym} 2540 430 0 0 {name=lb07s lab=em0}
C {lab_pin.sym} 2500 400 0 0 {name=lb07g lab=XM0}
C {lab_pin.sym} 2540 400 0 0 {name=lb07b lab=VSS}
T {evaluate, data, 2 fins} 2560 440 0 0 0.15 0.15 {}
C {nfet.sym} 2940 400 0 0 {name=Nb08 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2960 370 0 0 {name=lb08d lab=em0}
C {lab_pin.sym} 2960 430 0 0 {name=lb08s lab=VSS}
C {lab_pin.sym} 2920 400 0 0 {name=lb08g lab=CK}
C {lab_pin.sym} 2960 400 0 0 {name=lb08b lab=VSS}
T {evaluate, clock foot, 2 fins} 2980 440 0 0 0.15 0.15 {}
C {pfet.sym} 3360 400 0 0 {name=Nb09 model=pmos_lvt nfin=3}
C {lab_pin.sym} 3380 370 0 0 {name=lb09s lab=VDD}
C {lab_pin.sym} 3380 430 0 0 {name=lb09d lab=FB}
C {lab_pin.sym} 3340 400 0 0 {name=lb09g lab=YM0}
C {lab_pin.sym} 3380 400 0 0 {name=lb09b lab=VDD}
T {FB pull-up, 3 fins: the timing edge, into the PFD's 2 fins and cell 0's gate (4 fins)} 3400 440 0 0 0.15 0.15 {}
C {nfet.sym} 3780 400 0 0 {name=Nb10 model=nmos_lvt nfin=3}
C {lab_pin.sym} 3800 370 0 0 {name=lb10d lab=FB}
C {lab_pin.sym} 3800 430 0 0 {name=lb10s lab=fm0}
C {lab_pin.sym} 3760 400 0 0 {name=lb10g lab=CK}
C {lab_pin.sym} 3800 400 0 0 {name=lb10b lab=VSS}
T {FB clock NMOS, 3 fins, next to FB} 3820 440 0 0 0.15 0.15 {}
C {nfet.sym} 4200 400 0 0 {name=Nb11 model=nmos_lvt nfin=3}
C {lab_pin.sym} 4220 370 0 0 {name=lb11d lab=fm0}
C {lab_pin.sym} 4220 430 0 0 {name=lb11s lab=VSS}
C {lab_pin.sym} 4180 400 0 0 {name=lb11g lab=YM0}
C {lab_pin.sym} 4220 400 0 0 {name=lb11b lab=VSS}
T {FB data NMOS, 3 fins} 4240 440 0 0 0.15 0.15 {}
T {cell 0 inverter} 0 510 0 0 0.2 0.2 {}
C {pfet.sym} 0 600 0 0 {name=Nc01 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=lc01s lab=VDD}
C {lab_pin.sym} 20 630 0 0 {name=lc01d lab=AB0}
C {lab_pin.sym} -20 600 0 0 {name=lc01g lab=A0}
C {lab_pin.sym} 20 600 0 0 {name=lc01b lab=VDD}
T {AB0 = NOT A0, 1 fin: drives 3 fins of gate} 40 640 0 0 0.15 0.15 {}
C {nfet.sym} 420 600 0 0 {name=Nc02 model=nmos_lvt nfin=1}
C {lab_pin.sym} 440 570 0 0 {name=lc02d lab=AB0}
C {lab_pin.sym} 440 630 0 0 {name=lc02s lab=VSS}
C {lab_pin.sym} 400 600 0 0 {name=lc02g lab=A0}
C {lab_pin.sym} 440 600 0 0 {name=lc02b lab=VSS}
T {AB0 inverter NMOS, 1 fin} 460 640 0 0 0.15 0.15 {}
T {cell 1, A flip-flop, clock A0: A1' = NOR(A1, MO1 AND M1); at most CK/2, 2-fin output} 0 710 0 0 0.2 0.2 {}
C {pfet.sym} 0 800 0 0 {name=Na21 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 770 0 0 {name=la21s lab=VDD}
C {lab_pin.sym} 20 830 0 0 {name=la21d lab=ua11}
C {lab_pin.sym} -20 800 0 0 {name=la21g lab=A1}
C {lab_pin.sym} 20 800 0 0 {name=la21b lab=VDD}
T {gate pull-up, A1, 2 fins} 40 840 0 0 0.15 0.15 {}
C {pfet.sym} 420 800 0 0 {name=Na22 model=pmos_lvt nfin=2}
C {lab_pin.sym} 440 770 0 0 {name=la22s lab=ua11}
C {lab_pin.sym} 440 830 0 0 {name=la22d lab=ua12}
C {lab_pin.sym} 400 800 0 0 {name=la22g lab=MO1}
C {lab_pin.sym} 440 800 0 0 {name=la22b lab=VDD}
T {gate pull-up, MO1, 2 fins} 460 840 0 0 0.15 0.15 {}
C {pfet.sym} 840 800 0 0 {name=Na23 model=pmos_lvt nfin=2}
C {lab_pin.sym} 860 770 0 0 {name=la23s lab=ua11}
C {lab_pin.sym} 860 830 0 0 {name=la23d lab=ua12}
C {lab_pin.sym} 820 800 0 0 {name=la23g lab=M1}
C {lab_pin.sym} 860 800 0 0 {name=la23b lab=VDD}
T {gate pull-up, M1, 2 fins} 880 840 0 0 0.15 0.15 {}
C {pfet.sym} 1260 800 0 0 {name=Na24 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1280 770 0 0 {name=la24s lab=ua12}
C {lab_pin.sym} 1280 830 0 0 {name=la24d lab=XA1}
C {lab_pin.sym} 1240 800 0 0 {name=la24g lab=A0}
C {lab_pin.sym} 1280 800 0 0 {name=la24b lab=VDD}
T {clock PMOS, 2 fins, next to XA1} 1300 840 0 0 0.15 0.15 {}
C {nfet.sym} 1680 800 0 0 {name=Na25 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1700 770 0 0 {name=la25d lab=XA1}
C {lab_pin.sym} 1700 830 0 0 {name=la25s lab=VSS}
C {lab_pin.sym} 1660 800 0 0 {name=la25g lab=A1}
C {lab_pin.sym} 1700 800 0 0 {name=la25b lab=VSS}
T {gate pull-down, A1, 1 fin} 1720 840 0 0 0.15 0.15 {}
C {nfet.sym} 2100 800 0 0 {name=Na26 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2120 770 0 0 {name=la26d lab=XA1}
C {lab_pin.sym} 2120 830 0 0 {name=la26s lab=da1}
C {lab_pin.sym} 2080 800 0 0 {name=la26g lab=MO1}
C {lab_pin.sym} 2120 800 0 0 {name=la26b lab=VSS}
T {gate pull-down, MO1, 1 fin} 2140 840 0 0 0.15 0.15 {}
C {nfet.sym} 2520 800 0 0 {name=Na27 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2540 770 0 0 {name=la27d lab=da1}
C {lab_pin.sym} 2540 830 0 0 {name=la27s lab=VSS}
C {lab_pin.sym} 2500 800 0 0 {name=la27g lab=M1}
C {lab_pin.sym} 2540 800 0 0 {name=la27b lab=VSS}
T {gate pull-down, M1, 1 fin} 2560 840 0 0 0.15 0.15 {}
C {pfet.sym} 2940 800 0 0 {name=Na28 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2960 770 0 0 {name=la28s lab=VDD}
C {lab_pin.sym} 2960 830 0 0 {name=la28d lab=YA1}
C {lab_pin.sym} 2920 800 0 0 {name=la28g lab=A0}
C {lab_pin.sym} 2960 800 0 0 {name=la28b lab=VDD}
T {precharge, 2 fins} 2980 840 0 0 0.15 0.15 {}
C {nfet.sym} 3360 800 0 0 {name=Na29 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3380 770 0 0 {name=la29d lab=YA1}
C {lab_pin.sym} 3380 830 0 0 {name=la29s lab=ea1}
C {lab_pin.sym} 3340 800 0 0 {name=la29g lab=XA1}
C {lab_pin.sym} 3380 800 0 0 {name=la29b lab=VSS}
T {evaluate, data, 2 fins} 3400 840 0 0 0.15 0.15 {}
C {nfet.sym} 3780 800 0 0 {name=Na30 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3800 770 0 0 {name=la30d lab=ea1}
C {lab_pin.sym} 3800 830 0 0 {name=la30s lab=VSS}
C {lab_pin.sym} 3760 800 0 0 {name=la30g lab=A0}
C {lab_pin.sym} 3800 800 0 0 {name=la30b lab=VSS}
T {evaluate, clock foot, 2 fins} 3820 840 0 0 0.15 0.15 {}
C {pfet.sym} 4200 800 0 0 {name=Na31 model=pmos_lvt nfin=2}
C {lab_pin.sym} 4220 770 0 0 {name=la31s lab=VDD}
C {lab_pin.sym} 4220 830 0 0 {name=la31d lab=A1}
C {lab_pin.sym} 4180 800 0 0 {name=la31g lab=YA1}
C {lab_pin.sym} 4220 800 0 0 {name=la31b lab=VDD}
T {output pull-up, 2 fins: A1 clocks cell 2 (15 fins of gate)} 4240 840 0 0 0.15 0.15 {}
C {nfet.sym} 4620 800 0 0 {name=Na32 model=nmos_lvt nfin=2}
C {lab_pin.sym} 4640 770 0 0 {name=la32d lab=A1}
C {lab_pin.sym} 4640 830 0 0 {name=la32s lab=fa1}
C {lab_pin.sym} 4600 800 0 0 {name=la32g lab=A0}
C {lab_pin.sym} 4640 800 0 0 {name=la32b lab=VSS}
T {output clock NMOS, 2 fins, next to A1} 4660 840 0 0 0.15 0.15 {}
C {nfet.sym} 5040 800 0 0 {name=Na33 model=nmos_lvt nfin=2}
C {lab_pin.sym} 5060 770 0 0 {name=la33d lab=fa1}
C {lab_pin.sym} 5060 830 0 0 {name=la33s lab=VSS}
C {lab_pin.sym} 5020 800 0 0 {name=la33g lab=YA1}
C {lab_pin.sym} 5060 800 0 0 {name=la33b lab=VSS}
T {output data NMOS, 2 fins} 5080 840 0 0 0.15 0.15 {}
T {cell 1, MO flip-flop, clock A0: MO1' = NOR(MOB2, AB1) = MO2 AND A1} 0 910 0 0 0.2 0.2 {}
C {pfet.sym} 0 1000 0 0 {name=Nb21 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 970 0 0 {name=lb21s lab=VDD}
C {lab_pin.sym} 20 1030 0 0 {name=lb21d lab=ub11}
C {lab_pin.sym} -20 1000 0 0 {name=lb21g lab=MOB2}
C {lab_pin.sym} 20 1000 0 0 {name=lb21b lab=VDD}
T {gate pull-up, MOB2, 2 fins (series)} 40 1040 0 0 0.15 0.15 {}
C {pfet.sym} 420 1000 0 0 {name=Nb22 model=pmos_lvt nfin=2}
C {lab_pin.sym} 440 970 0 0 {name=lb22s lab=ub11}
C {lab_pin.sym} 440 1030 0 0 {name=lb22d lab=ub12}
C {lab_pin.sym} 400 1000 0 0 {name=lb22g lab=AB1}
C {lab_pin.sym} 440 1000 0 0 {name=lb22b lab=VDD}
T {gate pull-up, AB1, 2 fins (series)} 460 1040 0 0 0.15 0.15 {}
C {pfet.sym} 840 1000 0 0 {name=Nb23 model=pmos_lvt nfin=2}
C {lab_pin.sym} 860 970 0 0 {name=lb23s lab=ub12}
C {lab_pin.sym} 860 1030 0 0 {name=lb23d lab=XM1}
C {lab_pin.sym} 820 1000 0 0 {name=lb23g lab=A0}
C {lab_pin.sym} 860 1000 0 0 {name=lb23b lab=VDD}
T {clock PMOS, 2 fins, next to XM1} 880 1040 0 0 0.15 0.15 {}
C {nfet.sym} 1260 1000 0 0 {name=Nb24 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1280 970 0 0 {name=lb24d lab=XM1}
C {lab_pin.sym} 1280 1030 0 0 {name=lb24s lab=VSS}
C {lab_pin.sym} 1240 1000 0 0 {name=lb24g lab=MOB2}
C {lab_pin.sym} 1280 1000 0 0 {name=lb24b lab=VSS}
T {gate pull-down, MOB2, 1 fin} 1300 1040 0 0 0.15 0.15 {}
C {nfet.sym} 1680 1000 0 0 {name=Nb25 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1700 970 0 0 {name=lb25d lab=XM1}
C {lab_pin.sym} 1700 1030 0 0 {name=lb25s lab=VSS}
C {lab_pin.sym} 1660 1000 0 0 {name=lb25g lab=AB1}
C {lab_pin.sym} 1700 1000 0 0 {name=lb25b lab=VSS}
T {gate pull-down, AB1, 1 fin} 1720 1040 0 0 0.15 0.15 {}
C {pfet.sym} 2100 1000 0 0 {name=Nb26 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2120 970 0 0 {name=lb26s lab=VDD}
C {lab_pin.sym} 2120 1030 0 0 {name=lb26d lab=YM1}
C {lab_pin.sym} 2080 1000 0 0 {name=lb26g lab=A0}
C {lab_pin.sym} 2120 1000 0 0 {name=lb26b lab=VDD}
T {precharge, 2 fins} 2140 1040 0 0 0.15 0.15 {}
C {nfet.sym} 2520 1000 0 0 {name=Nb27 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2540 970 0 0 {name=lb27d lab=YM1}
C {lab_pin.sym} 2540 1030 0 0 {name=lb27s lab=em1}
C {lab_pin.sym} 2500 1000 0 0 {name=lb27g lab=XM1}
C {lab_pin.sym} 2540 1000 0 0 {name=lb27b lab=VSS}
T {evaluate, data, 2 fins} 2560 1040 0 0 0.15 0.15 {}
C {nfet.sym} 2940 1000 0 0 {name=Nb28 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2960 970 0 0 {name=lb28d lab=em1}
C {lab_pin.sym} 2960 1030 0 0 {name=lb28s lab=VSS}
C {lab_pin.sym} 2920 1000 0 0 {name=lb28g lab=A0}
C {lab_pin.sym} 2960 1000 0 0 {name=lb28b lab=VSS}
T {evaluate, clock foot, 2 fins} 2980 1040 0 0 0.15 0.15 {}
C {pfet.sym} 3360 1000 0 0 {name=Nb29 model=pmos_lvt nfin=2}
C {lab_pin.sym} 3380 970 0 0 {name=lb29s lab=VDD}
C {lab_pin.sym} 3380 1030 0 0 {name=lb29d lab=MO1}
C {lab_pin.sym} 3340 1000 0 0 {name=lb29g lab=YM1}
C {lab_pin.sym} 3380 1000 0 0 {name=lb29b lab=VDD}
T {output pull-up, 2 fins: MO1 drives 6 fins} 3400 1040 0 0 0.15 0.15 {}
C {nfet.sym} 3780 1000 0 0 {name=Nb30 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3800 970 0 0 {name=lb30d lab=MO1}
C {lab_pin.sym} 3800 1030 0 0 {name=lb30s lab=fm1}
C {lab_pin.sym} 3760 1000 0 0 {name=lb30g lab=A0}
C {lab_pin.sym} 3800 1000 0 0 {name=lb30b lab=VSS}
T {output clock NMOS, 2 fins, next to MO1} 3820 1040 0 0 0.15 0.15 {}
C {nfet.sym} 4200 1000 0 0 {name=Nb31 model=nmos_lvt nfin=2}
C {lab_pin.sym} 4220 970 0 0 {name=lb31d lab=fm1}
C {lab_pin.sym} 4220 1030 0 0 {name=lb31s lab=VSS}
C {lab_pin.sym} 4180 1000 0 0 {name=lb31g lab=YM1}
C {lab_pin.sym} 4220 1000 0 0 {name=lb31b lab=VSS}
T {output data NMOS, 2 fins} 4240 1040 0 0 0.15 0.15 {}
T {cell 1 inverters} 0 1110 0 0 0.2 0.2 {}
C {pfet.sym} 0 1200 0 0 {name=Nc21 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 1170 0 0 {name=lc21s lab=VDD}
C {lab_pin.sym} 20 1230 0 0 {name=lc21d lab=AB1}
C {lab_pin.sym} -20 1200 0 0 {name=lc21g lab=A1}
C {lab_pin.sym} 20 1200 0 0 {name=lc21b lab=VDD}
T {AB1 = NOT A1, 1 fin: 3 fins of gate} 40 1240 0 0 0.15 0.15 {}
C {nfet.sym} 420 1200 0 0 {name=Nc22 model=nmos_lvt nfin=1}
C {lab_pin.sym} 440 1170 0 0 {name=lc22d lab=AB1}
C {lab_pin.sym} 440 1230 0 0 {name=lc22s lab=VSS}
C {lab_pin.sym} 400 1200 0 0 {name=lc22g lab=A1}
C {lab_pin.sym} 440 1200 0 0 {name=lc22b lab=VSS}
T {AB1 inverter NMOS, 1 fin} 460 1240 0 0 0.15 0.15 {}
C {pfet.sym} 840 1200 0 0 {name=Nc23 model=pmos_lvt nfin=1}
C {lab_pin.sym} 860 1170 0 0 {name=lc23s lab=VDD}
C {lab_pin.sym} 860 1230 0 0 {name=lc23d lab=MOB1}
C {lab_pin.sym} 820 1200 0 0 {name=lc23g lab=MO1}
C {lab_pin.sym} 860 1200 0 0 {name=lc23b lab=VDD}
T {MOB1 = NOT MO1, 1 fin: 3 fins of gate in cell 0} 880 1240 0 0 0.15 0.15 {}
C {nfet.sym} 1260 1200 0 0 {name=Nc24 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1280 1170 0 0 {name=lc24d lab=MOB1}
C {lab_pin.sym} 1280 1230 0 0 {name=lc24s lab=VSS}
C {lab_pin.sym} 1240 1200 0 0 {name=lc24g lab=MO1}
C {lab_pin.sym} 1280 1200 0 0 {name=lc24b lab=VSS}
T {MOB1 inverter NMOS, 1 fin} 1300 1240 0 0 0.15 0.15 {}
T {cell 2, A flip-flop, clock A1: A2' = NOR(A2, MO2 AND M2); at most CK/4} 0 1310 0 0 0.2 0.2 {}
C {pfet.sym} 0 1400 0 0 {name=Na41 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 1370 0 0 {name=la41s lab=VDD}
C {lab_pin.sym} 20 1430 0 0 {name=la41d lab=ua21}
C {lab_pin.sym} -20 1400 0 0 {name=la41g lab=A2}
C {lab_pin.sym} 20 1400 0 0 {name=la41b lab=VDD}
T {gate pull-up, A2, 2 fins} 40 1440 0 0 0.15 0.15 {}
C {pfet.sym} 420 1400 0 0 {name=Na42 model=pmos_lvt nfin=2}
C {lab_pin.sym} 440 1370 0 0 {name=la42s lab=ua21}
C {lab_pin.sym} 440 1430 0 0 {name=la42d lab=ua22}
C {lab_pin.sym} 400 1400 0 0 {name=la42g lab=MO2}
C {lab_pin.sym} 440 1400 0 0 {name=la42b lab=VDD}
T {gate pull-up, MO2, 2 fins} 460 1440 0 0 0.15 0.15 {}
C {pfet.sym} 840 1400 0 0 {name=Na43 model=pmos_lvt nfin=2}
C {lab_pin.sym} 860 1370 0 0 {name=la43s lab=ua21}
C {lab_pin.sym} 860 1430 0 0 {name=la43d lab=ua22}
C {lab_pin.sym} 820 1400 0 0 {name=la43g lab=M2}
C {lab_pin.sym} 860 1400 0 0 {name=la43b lab=VDD}
T {gate pull-up, M2, 2 fins} 880 1440 0 0 0.15 0.15 {}
C {pfet.sym} 1260 1400 0 0 {name=Na44 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1280 1370 0 0 {name=la44s lab=ua22}
C {lab_pin.sym} 1280 1430 0 0 {name=la44d lab=XA2}
C {lab_pin.sym} 1240 1400 0 0 {name=la44g lab=A1}
C {lab_pin.sym} 1280 1400 0 0 {name=la44b lab=VDD}
T {clock PMOS, 2 fins, next to XA2} 1300 1440 0 0 0.15 0.15 {}
C {nfet.sym} 1680 1400 0 0 {name=Na45 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1700 1370 0 0 {name=la45d lab=XA2}
C {lab_pin.sym} 1700 1430 0 0 {name=la45s lab=VSS}
C {lab_pin.sym} 1660 1400 0 0 {name=la45g lab=A2}
C {lab_pin.sym} 1700 1400 0 0 {name=la45b lab=VSS}
T {gate pull-down, A2, 1 fin} 1720 1440 0 0 0.15 0.15 {}
C {nfet.sym} 2100 1400 0 0 {name=Na46 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2120 1370 0 0 {name=la46d lab=XA2}
C {lab_pin.sym} 2120 1430 0 0 {name=la46s lab=da2}
C {lab_pin.sym} 2080 1400 0 0 {name=la46g lab=MO2}
C {lab_pin.sym} 2120 1400 0 0 {name=la46b lab=VSS}
T {gate pull-down, MO2, 1 fin} 2140 1440 0 0 0.15 0.15 {}
C {nfet.sym} 2520 1400 0 0 {name=Na47 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2540 1370 0 0 {name=la47d lab=da2}
C {lab_pin.sym} 2540 1430 0 0 {name=la47s lab=VSS}
C {lab_pin.sym} 2500 1400 0 0 {name=la47g lab=M2}
C {lab_pin.sym} 2540 1400 0 0 {name=la47b lab=VSS}
T {gate pull-down, M2, 1 fin} 2560 1440 0 0 0.15 0.15 {}
C {pfet.sym} 2940 1400 0 0 {name=Na48 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2960 1370 0 0 {name=la48s lab=VDD}
C {lab_pin.sym} 2960 1430 0 0 {name=la48d lab=YA2}
C {lab_pin.sym} 2920 1400 0 0 {name=la48g lab=A1}
C {lab_pin.sym} 2960 1400 0 0 {name=la48b lab=VDD}
T {precharge, 2 fins} 2980 1440 0 0 0.15 0.15 {}
C {nfet.sym} 3360 1400 0 0 {name=Na49 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3380 1370 0 0 {name=la49d lab=YA2}
C {lab_pin.sym} 3380 1430 0 0 {name=la49s lab=ea2}
C {lab_pin.sym} 3340 1400 0 0 {name=la49g lab=XA2}
C {lab_pin.sym} 3380 1400 0 0 {name=la49b lab=VSS}
T {evaluate, data, 2 fins} 3400 1440 0 0 0.15 0.15 {}
C {nfet.sym} 3780 1400 0 0 {name=Na50 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3800 1370 0 0 {name=la50d lab=ea2}
C {lab_pin.sym} 3800 1430 0 0 {name=la50s lab=VSS}
C {lab_pin.sym} 3760 1400 0 0 {name=la50g lab=A1}
C {lab_pin.sym} 3800 1400 0 0 {name=la50b lab=VSS}
T {evaluate, clock foot, 2 fins} 3820 1440 0 0 0.15 0.15 {}
C {pfet.sym} 4200 1400 0 0 {name=Na51 model=pmos_lvt nfin=2}
C {lab_pin.sym} 4220 1370 0 0 {name=la51s lab=VDD}
C {lab_pin.sym} 4220 1430 0 0 {name=la51d lab=A2}
C {lab_pin.sym} 4180 1400 0 0 {name=la51g lab=YA2}
C {lab_pin.sym} 4220 1400 0 0 {name=la51b lab=VDD}
T {output pull-up, 2 fins} 4240 1440 0 0 0.15 0.15 {}
C {nfet.sym} 4620 1400 0 0 {name=Na52 model=nmos_lvt nfin=2}
C {lab_pin.sym} 4640 1370 0 0 {name=la52d lab=A2}
C {lab_pin.sym} 4640 1430 0 0 {name=la52s lab=fa2}
C {lab_pin.sym} 4600 1400 0 0 {name=la52g lab=A1}
C {lab_pin.sym} 4640 1400 0 0 {name=la52b lab=VSS}
T {output clock NMOS, 2 fins, next to A2} 4660 1440 0 0 0.15 0.15 {}
C {nfet.sym} 5040 1400 0 0 {name=Na53 model=nmos_lvt nfin=2}
C {lab_pin.sym} 5060 1370 0 0 {name=la53d lab=fa2}
C {lab_pin.sym} 5060 1430 0 0 {name=la53s lab=VSS}
C {lab_pin.sym} 5020 1400 0 0 {name=la53g lab=YA2}
C {lab_pin.sym} 5060 1400 0 0 {name=la53b lab=VSS}
T {output data NMOS, 2 fins} 5080 1440 0 0 0.15 0.15 {}
T {cell 2, MO flip-flop, clock A1: MO2' = NOT AB2 = A2 (its modulus input is high)} 0 1510 0 0 0.2 0.2 {}
C {pfet.sym} 0 1600 0 0 {name=Nb41 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 1570 0 0 {name=lb41s lab=VDD}
C {lab_pin.sym} 20 1630 0 0 {name=lb41d lab=ub21}
C {lab_pin.sym} -20 1600 0 0 {name=lb41g lab=AB2}
C {lab_pin.sym} 20 1600 0 0 {name=lb41b lab=VDD}
T {gate pull-up, AB2, 2 fins} 40 1640 0 0 0.15 0.15 {}
C {pfet.sym} 420 1600 0 0 {name=Nb42 model=pmos_lvt nfin=2}
C {lab_pin.sym} 440 1570 0 0 {name=lb42s lab=ub21}
C {lab_pin.sym} 440 1630 0 0 {name=lb42d lab=XM2}
C {lab_pin.sym} 400 1600 0 0 {name=lb42g lab=A1}
C {lab_pin.sym} 440 1600 0 0 {name=lb42b lab=VDD}
T {clock PMOS, 2 fins, next to XM2} 460 1640 0 0 0.15 0.15 {}
C {nfet.sym} 840 1600 0 0 {name=Nb43 model=nmos_lvt nfin=1}
C {lab_pin.sym} 860 1570 0 0 {name=lb43d lab=XM2}
C {lab_pin.sym} 860 1630 0 0 {name=lb43s lab=VSS}
C {lab_pin.sym} 820 1600 0 0 {name=lb43g lab=AB2}
C {lab_pin.sym} 860 1600 0 0 {name=lb43b lab=VSS}
T {gate pull-down, AB2, 1 fin} 880 1640 0 0 0.15 0.15 {}
C {pfet.sym} 1260 1600 0 0 {name=Nb44 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1280 1570 0 0 {name=lb44s lab=VDD}
C {lab_pin.sym} 1280 1630 0 0 {name=lb44d lab=YM2}
C {lab_pin.sym} 1240 1600 0 0 {name=lb44g lab=A1}
C {lab_pin.sym} 1280 1600 0 0 {name=lb44b lab=VDD}
T {precharge, 2 fins} 1300 1640 0 0 0.15 0.15 {}
C {nfet.sym} 1680 1600 0 0 {name=Nb45 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1700 1570 0 0 {name=lb45d lab=YM2}
C {lab_pin.sym} 1700 1630 0 0 {name=lb45s lab=em2}
C {lab_pin.sym} 1660 1600 0 0 {name=lb45g lab=XM2}
C {lab_pin.sym} 1700 1600 0 0 {name=lb45b lab=VSS}
T {evaluate, data, 2 fins} 1720 1640 0 0 0.15 0.15 {}
C {nfet.sym} 2100 1600 0 0 {name=Nb46 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2120 1570 0 0 {name=lb46d lab=em2}
C {lab_pin.sym} 2120 1630 0 0 {name=lb46s lab=VSS}
C {lab_pin.sym} 2080 1600 0 0 {name=lb46g lab=A1}
C {lab_pin.sym} 2120 1600 0 0 {name=lb46b lab=VSS}
T {evaluate, clock foot, 2 fins} 2140 1640 0 0 0.15 0.15 {}
C {pfet.sym} 2520 1600 0 0 {name=Nb47 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2540 1570 0 0 {name=lb47s lab=VDD}
C {lab_pin.sym} 2540 1630 0 0 {name=lb47d lab=MO2}
C {lab_pin.sym} 2500 1600 0 0 {name=lb47g lab=YM2}
C {lab_pin.sym} 2540 1600 0 0 {name=lb47b lab=VDD}
T {output pull-up, 2 fins: MO2 drives 6 fins} 2560 1640 0 0 0.15 0.15 {}
C {nfet.sym} 2940 1600 0 0 {name=Nb48 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2960 1570 0 0 {name=lb48d lab=MO2}
C {lab_pin.sym} 2960 1630 0 0 {name=lb48s lab=fm2}
C {lab_pin.sym} 2920 1600 0 0 {name=lb48g lab=A1}
C {lab_pin.sym} 2960 1600 0 0 {name=lb48b lab=VSS}
T {output clock NMOS, 2 fins, next to MO2} 2980 1640 0 0 0.15 0.15 {}
C {nfet.sym} 3360 1600 0 0 {name=Nb49 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3380 1570 0 0 {name=lb49d lab=fm2}
C {lab_pin.sym} 3380 1630 0 0 {name=lb49s lab=VSS}
C {lab_pin.sym} 3340 1600 0 0 {name=lb49g lab=YM2}
C {lab_pin.sym} 3380 1600 0 0 {name=lb49b lab=VSS}
T {output data NMOS, 2 fins} 3400 1640 0 0 0.15 0.15 {}
T {cell 2 inverters} 0 1710 0 0 0.2 0.2 {}
C {pfet.sym} 0 1800 0 0 {name=Nc41 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 1770 0 0 {name=lc41s lab=VDD}
C {lab_pin.sym} 20 1830 0 0 {name=lc41d lab=AB2}
C {lab_pin.sym} -20 1800 0 0 {name=lc41g lab=A2}
C {lab_pin.sym} 20 1800 0 0 {name=lc41b lab=VDD}
T {AB2 = NOT A2, 1 fin: 3 fins of gate} 40 1840 0 0 0.15 0.15 {}
C {nfet.sym} 420 1800 0 0 {name=Nc42 model=nmos_lvt nfin=1}
C {lab_pin.sym} 440 1770 0 0 {name=lc42d lab=AB2}
C {lab_pin.sym} 440 1830 0 0 {name=lc42s lab=VSS}
C {lab_pin.sym} 400 1800 0 0 {name=lc42g lab=A2}
C {lab_pin.sym} 440 1800 0 0 {name=lc42b lab=VSS}
T {AB2 inverter NMOS, 1 fin} 460 1840 0 0 0.15 0.15 {}
C {pfet.sym} 840 1800 0 0 {name=Nc43 model=pmos_lvt nfin=1}
C {lab_pin.sym} 860 1770 0 0 {name=lc43s lab=VDD}
C {lab_pin.sym} 860 1830 0 0 {name=lc43d lab=MOB2}
C {lab_pin.sym} 820 1800 0 0 {name=lc43g lab=MO2}
C {lab_pin.sym} 860 1800 0 0 {name=lc43b lab=VDD}
T {MOB2 = NOT MO2, 1 fin: 3 fins of gate in cell 1} 880 1840 0 0 0.15 0.15 {}
C {nfet.sym} 1260 1800 0 0 {name=Nc44 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1280 1770 0 0 {name=lc44d lab=MOB2}
C {lab_pin.sym} 1280 1830 0 0 {name=lc44s lab=VSS}
C {lab_pin.sym} 1240 1800 0 0 {name=lc44g lab=MO2}
C {lab_pin.sym} 1280 1800 0 0 {name=lc44b lab=VSS}
T {MOB2 inverter NMOS, 1 fin} 1300 1840 0 0 0.15 0.15 {}
T {wire loads: every logic net, cwire to VSS} 0 1910 0 0 0.2 0.2 {}
C {capa.sym} 0 2000 0 0 {name=C1 value=\{cwire\}}
C {lab_pin.sym} 0 1970 0 0 {name=lk1a lab=XA0}
C {lab_pin.sym} 0 2030 0 0 {name=lk1b lab=VSS}
C {capa.sym} 200 2000 0 0 {name=C2 value=\{cwire\}}
C {lab_pin.sym} 200 1970 0 0 {name=lk2a lab=YA0}
C {lab_pin.sym} 200 2030 0 0 {name=lk2b lab=VSS}
C {capa.sym} 400 2000 0 0 {name=C3 value=\{cwire\}}
C {lab_pin.sym} 400 1970 0 0 {name=lk3a lab=A0}
C {lab_pin.sym} 400 2030 0 0 {name=lk3b lab=VSS}
C {capa.sym} 600 2000 0 0 {name=C4 value=\{cwire\}}
C {lab_pin.sym} 600 1970 0 0 {name=lk4a lab=XM0}
C {lab_pin.sym} 600 2030 0 0 {name=lk4b lab=VSS}
C {capa.sym} 800 2000 0 0 {name=C5 value=\{cwire\}}
C {lab_pin.sym} 800 1970 0 0 {name=lk5a lab=YM0}
C {lab_pin.sym} 800 2030 0 0 {name=lk5b lab=VSS}
C {capa.sym} 1000 2000 0 0 {name=C6 value=\{cwire\}}
C {lab_pin.sym} 1000 1970 0 0 {name=lk6a lab=FB}
C {lab_pin.sym} 1000 2030 0 0 {name=lk6b lab=VSS}
C {capa.sym} 1200 2000 0 0 {name=C7 value=\{cwire\}}
C {lab_pin.sym} 1200 1970 0 0 {name=lk7a lab=AB0}
C {lab_pin.sym} 1200 2030 0 0 {name=lk7b lab=VSS}
C {capa.sym} 1400 2000 0 0 {name=C8 value=\{cwire\}}
C {lab_pin.sym} 1400 1970 0 0 {name=lk8a lab=XA1}
C {lab_pin.sym} 1400 2030 0 0 {name=lk8b lab=VSS}
C {capa.sym} 1600 2000 0 0 {name=C9 value=\{cwire\}}
C {lab_pin.sym} 1600 1970 0 0 {name=lk9a lab=YA1}
C {lab_pin.sym} 1600 2030 0 0 {name=lk9b lab=VSS}
C {capa.sym} 1800 2000 0 0 {name=C10 value=\{cwire\}}
C {lab_pin.sym} 1800 1970 0 0 {name=lk10a lab=A1}
C {lab_pin.sym} 1800 2030 0 0 {name=lk10b lab=VSS}
C {capa.sym} 2000 2000 0 0 {name=C11 value=\{cwire\}}
C {lab_pin.sym} 2000 1970 0 0 {name=lk11a lab=XM1}
C {lab_pin.sym} 2000 2030 0 0 {name=lk11b lab=VSS}
C {capa.sym} 2200 2000 0 0 {name=C12 value=\{cwire\}}
C {lab_pin.sym} 2200 1970 0 0 {name=lk12a lab=YM1}
C {lab_pin.sym} 2200 2030 0 0 {name=lk12b lab=VSS}
C {capa.sym} 2400 2000 0 0 {name=C13 value=\{cwire\}}
C {lab_pin.sym} 2400 1970 0 0 {name=lk13a lab=MO1}
C {lab_pin.sym} 2400 2030 0 0 {name=lk13b lab=VSS}
C {capa.sym} 2600 2000 0 0 {name=C14 value=\{cwire\}}
C {lab_pin.sym} 2600 1970 0 0 {name=lk14a lab=AB1}
C {lab_pin.sym} 2600 2030 0 0 {name=lk14b lab=VSS}
C {capa.sym} 2800 2000 0 0 {name=C15 value=\{cwire\}}
C {lab_pin.sym} 2800 1970 0 0 {name=lk15a lab=MOB1}
C {lab_pin.sym} 2800 2030 0 0 {name=lk15b lab=VSS}
C {capa.sym} 3000 2000 0 0 {name=C16 value=\{cwire\}}
C {lab_pin.sym} 3000 1970 0 0 {name=lk16a lab=XA2}
C {lab_pin.sym} 3000 2030 0 0 {name=lk16b lab=VSS}
C {capa.sym} 3200 2000 0 0 {name=C17 value=\{cwire\}}
C {lab_pin.sym} 3200 1970 0 0 {name=lk17a lab=YA2}
C {lab_pin.sym} 3200 2030 0 0 {name=lk17b lab=VSS}
C {capa.sym} 3400 2000 0 0 {name=C18 value=\{cwire\}}
C {lab_pin.sym} 3400 1970 0 0 {name=lk18a lab=A2}
C {lab_pin.sym} 3400 2030 0 0 {name=lk18b lab=VSS}
C {capa.sym} 3600 2000 0 0 {name=C19 value=\{cwire\}}
C {lab_pin.sym} 3600 1970 0 0 {name=lk19a lab=XM2}
C {lab_pin.sym} 3600 2030 0 0 {name=lk19b lab=VSS}
C {capa.sym} 3800 2000 0 0 {name=C20 value=\{cwire\}}
C {lab_pin.sym} 3800 1970 0 0 {name=lk20a lab=YM2}
C {lab_pin.sym} 3800 2030 0 0 {name=lk20b lab=VSS}
C {capa.sym} 4000 2000 0 0 {name=C21 value=\{cwire\}}
C {lab_pin.sym} 4000 1970 0 0 {name=lk21a lab=MO2}
C {lab_pin.sym} 4000 2030 0 0 {name=lk21b lab=VSS}
C {capa.sym} 4200 2000 0 0 {name=C22 value=\{cwire\}}
C {lab_pin.sym} 4200 1970 0 0 {name=lk22a lab=AB2}
C {lab_pin.sym} 4200 2030 0 0 {name=lk22b lab=VSS}
C {capa.sym} 4400 2000 0 0 {name=C23 value=\{cwire\}}
C {lab_pin.sym} 4400 1970 0 0 {name=lk23a lab=MOB2}
C {lab_pin.sym} 4400 2030 0 0 {name=lk23b lab=VSS}
T {reset: every flip-flop output high, so A0 and A1 hold cells 1 and 2 at their clock's high level} 0 2110 0 0 0.2 0.2 {}
C {pfet.sym} 0 2200 0 0 {name=Nr01 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 2170 0 0 {name=lr01s lab=VDD}
C {lab_pin.sym} 20 2230 0 0 {name=lr01d lab=RSTB}
C {lab_pin.sym} -20 2200 0 0 {name=lr01g lab=RST}
C {lab_pin.sym} 20 2200 0 0 {name=lr01b lab=VDD}
T {reset inverter PMOS, 1 fin} 40 2240 0 0 0.15 0.15 {}
C {nfet.sym} 420 2200 0 0 {name=Nr02 model=nmos_lvt nfin=1}
C {lab_pin.sym} 440 2170 0 0 {name=lr02s lab=RSTB}
C {lab_pin.sym} 440 2230 0 0 {name=lr02d lab=VSS}
C {lab_pin.sym} 400 2200 0 0 {name=lr02g lab=RST}
C {lab_pin.sym} 440 2200 0 0 {name=lr02b lab=VSS}
T {reset inverter NMOS, 1 fin} 460 2240 0 0 0.15 0.15 {}
C {nfet.sym} 840 2200 0 0 {name=Nr03 model=nmos_lvt nfin=1}
C {lab_pin.sym} 860 2170 0 0 {name=lr03s lab=YA0}
C {lab_pin.sym} 860 2230 0 0 {name=lr03d lab=ea0}
C {lab_pin.sym} 820 2200 0 0 {name=lr03g lab=RST}
C {lab_pin.sym} 860 2200 0 0 {name=lr03b lab=VSS}
T {YA0 reset, 1 fin: through the clock foot, so never against the precharge} 880 2240 0 0 0.15 0.15 {}
C {pfet.sym} 1260 2200 0 0 {name=Nr04 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1280 2170 0 0 {name=lr04s lab=VDD}
C {lab_pin.sym} 1280 2230 0 0 {name=lr04d lab=A0}
C {lab_pin.sym} 1240 2200 0 0 {name=lr04g lab=RSTB}
C {lab_pin.sym} 1280 2200 0 0 {name=lr04b lab=VDD}
T {A0 set, 1 fin: holds A0 while CK is low} 1300 2240 0 0 0.15 0.15 {}
C {pfet.sym} 1680 2200 0 0 {name=Nr05 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1700 2170 0 0 {name=lr05s lab=VDD}
C {lab_pin.sym} 1700 2230 0 0 {name=lr05d lab=XM0}
C {lab_pin.sym} 1660 2200 0 0 {name=lr05g lab=RSTB}
C {lab_pin.sym} 1700 2200 0 0 {name=lr05b lab=VDD}
T {XM0 set, 1 fin: the gate's inputs are low, so XM0 floats while CK is high} 1720 2240 0 0 0.15 0.15 {}
C {pfet.sym} 2100 2200 0 0 {name=Nr06 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2120 2170 0 0 {name=lr06s lab=VDD}
C {lab_pin.sym} 2120 2230 0 0 {name=lr06d lab=FB}
C {lab_pin.sym} 2080 2200 0 0 {name=lr06g lab=RSTB}
C {lab_pin.sym} 2120 2200 0 0 {name=lr06b lab=VDD}
T {FB set, 1 fin: holds FB while CK is low} 2140 2240 0 0 0.15 0.15 {}
C {nfet.sym} 2520 2200 0 0 {name=Nr07 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2540 2170 0 0 {name=lr07s lab=YA1}
C {lab_pin.sym} 2540 2230 0 0 {name=lr07d lab=ea1}
C {lab_pin.sym} 2500 2200 0 0 {name=lr07g lab=RST}
C {lab_pin.sym} 2540 2200 0 0 {name=lr07b lab=VSS}
T {YA1 reset, 1 fin} 2560 2240 0 0 0.15 0.15 {}
C {pfet.sym} 2940 2200 0 0 {name=Nr08 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2960 2170 0 0 {name=lr08s lab=VDD}
C {lab_pin.sym} 2960 2230 0 0 {name=lr08d lab=XM1}
C {lab_pin.sym} 2920 2200 0 0 {name=lr08g lab=RSTB}
C {lab_pin.sym} 2960 2200 0 0 {name=lr08b lab=VDD}
T {XM1 set, 1 fin} 2980 2240 0 0 0.15 0.15 {}
C {nfet.sym} 3360 2200 0 0 {name=Nr09 model=nmos_lvt nfin=1}
C {lab_pin.sym} 3380 2170 0 0 {name=lr09s lab=YA2}
C {lab_pin.sym} 3380 2230 0 0 {name=lr09d lab=ea2}
C {lab_pin.sym} 3340 2200 0 0 {name=lr09g lab=RST}
C {lab_pin.sym} 3380 2200 0 0 {name=lr09b lab=VSS}
T {YA2 reset, 1 fin} 3400 2240 0 0 0.15 0.15 {}
C {pfet.sym} 3780 2200 0 0 {name=Nr10 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3800 2170 0 0 {name=lr10s lab=VDD}
C {lab_pin.sym} 3800 2230 0 0 {name=lr10d lab=XM2}
C {lab_pin.sym} 3760 2200 0 0 {name=lr10g lab=RSTB}
C {lab_pin.sym} 3800 2200 0 0 {name=lr10b lab=VDD}
T {XM2 set, 1 fin} 3820 2240 0 0 0.15 0.15 {}
C {nfet.sym} 0 2400 0 0 {name=Nr11 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 2370 0 0 {name=lr11s lab=ua01}
C {lab_pin.sym} 20 2430 0 0 {name=lr11d lab=VSS}
C {lab_pin.sym} -20 2400 0 0 {name=lr11g lab=RST}
C {lab_pin.sym} 20 2400 0 0 {name=lr11b lab=VSS}
T {ua01 reset, 1 fin: the gates' pull-up stacks sit between off devices in reset, so each stack node is pulled low} 40 2440 0 0 0.15 0.15 {}
C {nfet.sym} 420 2400 0 0 {name=Nr12 model=nmos_lvt nfin=1}
C {lab_pin.sym} 440 2370 0 0 {name=lr12s lab=ua02}
C {lab_pin.sym} 440 2430 0 0 {name=lr12d lab=VSS}
C {lab_pin.sym} 400 2400 0 0 {name=lr12g lab=RST}
C {lab_pin.sym} 440 2400 0 0 {name=lr12b lab=VSS}
T {ua02 reset, 1 fin} 460 2440 0 0 0.15 0.15 {}
C {nfet.sym} 840 2400 0 0 {name=Nr13 model=nmos_lvt nfin=1}
C {lab_pin.sym} 860 2370 0 0 {name=lr13s lab=ua11}
C {lab_pin.sym} 860 2430 0 0 {name=lr13d lab=VSS}
C {lab_pin.sym} 820 2400 0 0 {name=lr13g lab=RST}
C {lab_pin.sym} 860 2400 0 0 {name=lr13b lab=VSS}
T {ua11 reset, 1 fin} 880 2440 0 0 0.15 0.15 {}
C {nfet.sym} 1260 2400 0 0 {name=Nr14 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1280 2370 0 0 {name=lr14s lab=ua12}
C {lab_pin.sym} 1280 2430 0 0 {name=lr14d lab=VSS}
C {lab_pin.sym} 1240 2400 0 0 {name=lr14g lab=RST}
C {lab_pin.sym} 1280 2400 0 0 {name=lr14b lab=VSS}
T {ua12 reset, 1 fin} 1300 2440 0 0 0.15 0.15 {}
C {nfet.sym} 1680 2400 0 0 {name=Nr15 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1700 2370 0 0 {name=lr15s lab=ua21}
C {lab_pin.sym} 1700 2430 0 0 {name=lr15d lab=VSS}
C {lab_pin.sym} 1660 2400 0 0 {name=lr15g lab=RST}
C {lab_pin.sym} 1700 2400 0 0 {name=lr15b lab=VSS}
T {ua21 reset, 1 fin} 1720 2440 0 0 0.15 0.15 {}
C {nfet.sym} 2100 2400 0 0 {name=Nr16 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2120 2370 0 0 {name=lr16s lab=ua22}
C {lab_pin.sym} 2120 2430 0 0 {name=lr16d lab=VSS}
C {lab_pin.sym} 2080 2400 0 0 {name=lr16g lab=RST}
C {lab_pin.sym} 2120 2400 0 0 {name=lr16b lab=VSS}
T {ua22 reset, 1 fin} 2140 2440 0 0 0.15 0.15 {}
