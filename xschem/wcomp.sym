v {xschem version=3.4.6 file_version=1.2}
# wcomp symbol: ports VTUNE VH VL VHH VLL WHI WLO WOUT VDD VSS (contract of the oscillator block)
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -90 40 -90 {}
L 4 40 -90 40 70 {}
L 4 40 70 -40 70 {}
L 4 -40 70 -40 -90 {}
L 4 -60 -70 -40 -70 {}
T {VTUNE} -35 -75 0 0 0.15 0.15 {}
L 4 -60 -50 -40 -50 {}
T {VH} -35 -55 0 0 0.15 0.15 {}
L 4 -60 -30 -40 -30 {}
T {VL} -35 -35 0 0 0.15 0.15 {}
L 4 -60 -10 -40 -10 {}
T {VHH} -35 -15 0 0 0.15 0.15 {}
L 4 -60 10 -40 10 {}
T {VLL} -35 5 0 0 0.15 0.15 {}
L 4 40 -70 60 -70 {}
T {WHI} 35 -75 0 1 0.15 0.15 {}
L 4 40 -50 60 -50 {}
T {WLO} 35 -55 0 1 0.15 0.15 {}
L 4 40 -30 60 -30 {}
T {WOUT} 35 -35 0 1 0.15 0.15 {}
L 4 -60 30 -40 30 {}
T {VDD} -35 25 0 0 0.15 0.15 {}
L 4 -60 50 -40 50 {}
T {VSS} -35 45 0 0 0.15 0.15 {}
B 5 -62.5 -72.5 -57.5 -67.5 {name=VTUNE dir=in}
B 5 -62.5 -52.5 -57.5 -47.5 {name=VH dir=in}
B 5 -62.5 -32.5 -57.5 -27.5 {name=VL dir=in}
B 5 -62.5 -12.5 -57.5 -7.5 {name=VHH dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=VLL dir=in}
B 5 57.5 -72.5 62.5 -67.5 {name=WHI dir=out}
B 5 57.5 -52.5 62.5 -47.5 {name=WLO dir=out}
B 5 57.5 -32.5 62.5 -27.5 {name=WOUT dir=out}
B 5 -62.5 27.5 -57.5 32.5 {name=VDD dir=inout}
B 5 -62.5 47.5 -57.5 52.5 {name=VSS dir=inout}
T {@symname} 0 -110 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 75 0 0 0.2 0.2 {hcenter=true}
