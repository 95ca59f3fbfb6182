v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -60 {}
L 4 -60 -40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 60 -40 40 -40 {}
L 4 60 -20 40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=CK dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=RST dir=in}
B 5 57.5 -42.5 62.5 -37.5 {name=Q dir=out}
B 5 57.5 -22.5 62.5 -17.5 {name=QB dir=out}
B 5 -62.5 -2.5 -57.5 2.5 {name=VDD dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=VSS dir=inout}
T {CK} -35 -45 0 0 0.15 0.15 {}
T {RST} -35 -25 0 0 0.15 0.15 {}
T {Q} 35 -45 0 1 0.15 0.15 {}
T {QB} 35 -25 0 1 0.15 0.15 {}
T {VDD} -35 -5 0 0 0.15 0.15 {}
T {VSS} -35 15 0 0 0.15 0.15 {}
T {@symname} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 45 0 0 0.2 0.2 {hcenter=true}
