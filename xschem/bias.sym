v {xschem version=3.4.6 file_version=1.2}
# Symbol of the bias leaf (architecture, Blocks and ports: bias); ports in the contract's order.
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 180 {}
L 4 60 180 -60 180 {}
L 4 -60 180 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=EN dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=FAST dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=IBIAS dir=out}
B 5 77.5 17.5 82.5 22.5 {name=IBGM dir=out}
B 5 77.5 37.5 82.5 42.5 {name=VREF dir=out}
B 5 77.5 57.5 82.5 62.5 {name=VMID dir=out}
B 5 77.5 77.5 82.5 82.5 {name=VH dir=out}
B 5 77.5 97.5 82.5 102.5 {name=VL dir=out}
B 5 77.5 117.5 82.5 122.5 {name=VHH dir=out}
B 5 77.5 137.5 82.5 142.5 {name=VLL dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=VDD dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=VSS dir=inout}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
L 4 60 60 80 60 {}
L 4 60 80 80 80 {}
L 4 60 100 80 100 {}
L 4 60 120 80 120 {}
L 4 60 140 80 140 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
T {EN} -55 -5 0 0 0.15 0.15 {}
T {FAST} -55 15 0 0 0.15 0.15 {}
T {IBIAS} 55 -5 0 1 0.15 0.15 {}
T {IBGM} 55 15 0 1 0.15 0.15 {}
T {VREF} 55 35 0 1 0.15 0.15 {}
T {VMID} 55 55 0 1 0.15 0.15 {}
T {VH} 55 75 0 1 0.15 0.15 {}
T {VL} 55 95 0 1 0.15 0.15 {}
T {VHH} 55 115 0 1 0.15 0.15 {}
T {VLL} 55 135 0 1 0.15 0.15 {}
T {VDD} -55 35 0 0 0.15 0.15 {}
T {VSS} -55 55 0 0 0.15 0.15 {}
T {@symname} 0 -35 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 185 0 0 0.2 0.2 {hcenter=true}
