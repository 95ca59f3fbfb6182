v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -80 40 -80 {}
L 4 40 -80 40 100 {}
L 4 40 100 -40 100 {}
L 4 -40 100 -40 -80 {}
L 4 -60 -60 -40 -60 {}
L 4 -60 -40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 60 -60 40 -60 {}
L 4 -60 40 -40 40 {}
L 4 -60 60 -40 60 {}
L 4 -60 80 -40 80 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=CK dir=in}
B 5 -62.5 -42.5 -57.5 -37.5 {name=M3 dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=M2 dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=M1 dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=M0 dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=RST dir=in}
B 5 57.5 -62.5 62.5 -57.5 {name=FB dir=out}
B 5 -62.5 57.5 -57.5 62.5 {name=VDD dir=inout}
B 5 -62.5 77.5 -57.5 82.5 {name=VSS dir=inout}
T {CK} -35 -65 0 0 0.15 0.15 {}
T {M3} -35 -45 0 0 0.15 0.15 {}
T {M2} -35 -25 0 0 0.15 0.15 {}
T {M1} -35 -5 0 0 0.15 0.15 {}
T {M0} -35 15 0 0 0.15 0.15 {}
T {FB} 35 -65 0 1 0.15 0.15 {}
T {RST} -35 35 0 0 0.15 0.15 {}
T {VDD} -35 55 0 0 0.15 0.15 {}
T {VSS} -35 75 0 0 0.15 0.15 {}
T {@symname} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 105 0 0 0.2 0.2 {hcenter=true}
