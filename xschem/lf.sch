v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lf: second-order passive loop filter with a preset switch.
Ports: VCTRL VMID PRESET VSS (architecture, Blocks and ports).
Polarity: pump current into VCTRL raises it (UP raises VCTRL, higher VCTRL is a faster oscillator block).
PRESET high connects VCTRL to VMID (reset sequence: VCTRL preset to VMID).
Budget: R = 6 kOhm, C1 = 103 pF, C2 = 2.2 pF (C1/C2 = 47, zero 258 kHz = fc/7 at tt), all x rscale, cscale.} 0 -400 0 0 0.3 0.3 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VCTRL}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=VMID}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=PRESET}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VSS}
C {res.sym} 0 0 0 0 {name=R1 value=\{6k*rscale\}}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VCTRL}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VZ}
T {R = 6 kOhm: Icp.R = 0.074 V at N = 24 (architecture, Loop budgets)} 30 40 0 0 0.2 0.2 {}
C {capa.sym} 200 0 0 0 {name=C1 value=\{103p*cscale\}}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=VZ}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=VSS}
T {C1 = 103 pF: zero 1/(2.pi.R.C1) = 258 kHz = fc/7} 230 40 0 0 0.2 0.2 {}
C {capa.sym} 400 0 0 0 {name=C2 value=\{2.2p*cscale\}}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=VCTRL}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=VSS}
T {C2 = 2.2 pF: C1/C2 = 47, pole 48 fz} 430 40 0 0 0.2 0.2 {}
C {nfet.sym} 600 0 0 0 {name=N1 model=nmos_slvt nfin=96}
C {lab_pin.sym} 620 -30 0 0 {name=l7 lab=VMID}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=PRESET}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=VCTRL}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=VSS}
T {preset switch, NMOS pass gate (no VDD port for a complement): 96 slvt fins, Ron about 1/50 of R so VCTRL is within 1 % of VMID in under 1 us; gate 0 V when off, VCTRL and VMID at or above 0.25 V hold it well off} 630 40 0 0 0.2 0.2 {}
C {capa.sym} 800 0 0 0 {name=C3 value=\{cwire\}}
C {lab_pin.sym} 800 -30 0 0 {name=l11 lab=VCTRL}
C {lab_pin.sym} 800 30 0 0 {name=l12 lab=VSS}
T {wire load} 830 40 0 0 0.2 0.2 {}
C {capa.sym} 1000 0 0 0 {name=C4 value=\{cwire\}}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 lab=VZ}
C {lab_pin.sym} 1000 30 0 0 {name=l14 lab=VSS}
T {wire load} 1030 40 0 0 0.2 0.2 {}
