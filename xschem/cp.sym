v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -130 40 -130 {}
L 4 40 -130 40 130 {}
L 4 40 130 -40 130 {}
L 4 -40 130 -40 -130 {}
L 4 -60 -110 -40 -110 {}
L 4 -60 -90 -40 -90 {}
L 4 -60 -70 -40 -70 {}
L 4 -60 -50 -40 -50 {}
L 4 -60 -30 -40 -30 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 10 -40 10 {}
L 4 -60 30 -40 30 {}
L 4 -60 50 -40 50 {}
L 4 -60 70 -40 70 {}
L 4 -60 90 -40 90 {}
L 4 -60 110 -40 110 {}
B 5 -62.5 -112.5 -57.5 -107.5 {name=UP dir=in}
B 5 -62.5 -92.5 -57.5 -87.5 {name=UPB dir=in}
B 5 -62.5 -72.5 -57.5 -67.5 {name=DN dir=in}
B 5 -62.5 -52.5 -57.5 -47.5 {name=DNB dir=in}
B 5 -62.5 -32.5 -57.5 -27.5 {name=M3 dir=in}
B 5 -62.5 -12.5 -57.5 -7.5 {name=M2 dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=M1 dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=M0 dir=in}
B 5 -62.5 47.5 -57.5 52.5 {name=IBIAS dir=inout}
B 5 -62.5 67.5 -57.5 72.5 {name=VCTRL dir=inout}
B 5 -62.5 87.5 -57.5 92.5 {name=VDD dir=inout}
B 5 -62.5 107.5 -57.5 112.5 {name=VSS dir=inout}
T {UP} -35 -115 0 0 0.15 0.15 {}
T {UPB} -35 -95 0 0 0.15 0.15 {}
T {DN} -35 -75 0 0 0.15 0.15 {}
T {DNB} -35 -55 0 0 0.15 0.15 {}
T {M3} -35 -35 0 0 0.15 0.15 {}
T {M2} -35 -15 0 0 0.15 0.15 {}
T {M1} -35 5 0 0 0.15 0.15 {}
T {M0} -35 25 0 0 0.15 0.15 {}
T {IBIAS} -35 45 0 0 0.15 0.15 {}
T {VCTRL} -35 65 0 0 0.15 0.15 {}
T {VDD} -35 85 0 0 0.15 0.15 {}
T {VSS} -35 105 0 0 0.15 0.15 {}
T {@symname} 0 -145 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 135 0 0 0.2 0.2 {hcenter=true}
