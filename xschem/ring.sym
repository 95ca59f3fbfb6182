v {xschem version=3.4.6 file_version=1.2}
# ring symbol: ports VTUNE B2 B1 B0 OSC VDD VSS (contract of the oscillator block)
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -80 40 -80 {}
L 4 40 -80 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -80 {}
L 4 -60 -60 -40 -60 {}
T {VTUNE} -35 -65 0 0 0.15 0.15 {}
L 4 -60 -40 -40 -40 {}
T {B2} -35 -45 0 0 0.15 0.15 {}
L 4 -60 -20 -40 -20 {}
T {B1} -35 -25 0 0 0.15 0.15 {}
L 4 -60 0 -40 0 {}
T {B0} -35 -5 0 0 0.15 0.15 {}
L 4 40 -60 60 -60 {}
T {OSC} 35 -65 0 1 0.15 0.15 {}
L 4 -60 20 -40 20 {}
T {VDD} -35 15 0 0 0.15 0.15 {}
L 4 -60 40 -40 40 {}
T {VSS} -35 35 0 0 0.15 0.15 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=VTUNE dir=in}
B 5 -62.5 -42.5 -57.5 -37.5 {name=B2 dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=B1 dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=B0 dir=in}
B 5 57.5 -62.5 62.5 -57.5 {name=OSC dir=out}
B 5 -62.5 17.5 -57.5 22.5 {name=VDD dir=inout}
B 5 -62.5 37.5 -57.5 42.5 {name=VSS dir=inout}
T {@symname} 0 -100 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
