v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -90 40 -90 {}
L 4 40 -90 40 90 {}
L 4 40 90 -40 90 {}
L 4 -40 90 -40 -90 {}
L 4 -60 -70 -40 -70 {}
L 4 -60 -50 -40 -50 {}
L 4 -60 -30 -40 -30 {}
L 4 40 -30 60 -30 {}
L 4 40 -10 60 -10 {}
L 4 40 10 60 10 {}
L 4 40 30 60 30 {}
L 4 -60 50 -40 50 {}
L 4 -60 70 -40 70 {}
B 5 -62.5 -72.5 -57.5 -67.5 {name=REF dir=in}
B 5 -62.5 -52.5 -57.5 -47.5 {name=FB dir=in}
B 5 -62.5 -32.5 -57.5 -27.5 {name=PRESET dir=in}
B 5 57.5 -32.5 62.5 -27.5 {name=UP dir=out}
B 5 57.5 -12.5 62.5 -7.5 {name=UPB dir=out}
B 5 57.5 7.5 62.5 12.5 {name=DN dir=out}
B 5 57.5 27.5 62.5 32.5 {name=DNB dir=out}
B 5 -62.5 47.5 -57.5 52.5 {name=VDD dir=inout}
B 5 -62.5 67.5 -57.5 72.5 {name=VSS dir=inout}
T {REF} -35 -75 0 0 0.15 0.15 {}
T {FB} -35 -55 0 0 0.15 0.15 {}
T {PRESET} -35 -35 0 0 0.15 0.15 {}
T {UP} 35 -35 0 1 0.15 0.15 {}
T {UPB} 35 -15 0 1 0.15 0.15 {}
T {DN} 35 5 0 1 0.15 0.15 {}
T {DNB} 35 25 0 1 0.15 0.15 {}
T {VDD} -35 45 0 0 0.15 0.15 {}
T {VSS} -35 65 0 0 0.15 0.15 {}
T {@symname} 0 -105 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 95 0 0 0.2 0.2 {hcenter=true}
