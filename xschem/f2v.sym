v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 520 {}
L 4 60 520 -60 520 {}
L 4 -60 520 -60 -20 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CK8 dir=in}
T {CK8} -55 -5 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=CK8B dir=in}
T {CK8B} -55 15 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=CK4 dir=in}
T {CK4} -55 35 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=CK4B dir=in}
T {CK4B} -55 55 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=T15 dir=in}
T {T15} -55 75 0 0 0.15 0.15 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=T14 dir=in}
T {T14} -55 95 0 0 0.15 0.15 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=T13 dir=in}
T {T13} -55 115 0 0 0.15 0.15 {}
L 4 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=T12 dir=in}
T {T12} -55 135 0 0 0.15 0.15 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=T11 dir=in}
T {T11} -55 155 0 0 0.15 0.15 {}
L 4 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=T10 dir=in}
T {T10} -55 175 0 0 0.15 0.15 {}
L 4 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=T9 dir=in}
T {T9} -55 195 0 0 0.15 0.15 {}
L 4 -80 220 -60 220 {}
B 5 -82.5 217.5 -77.5 222.5 {name=T8 dir=in}
T {T8} -55 215 0 0 0.15 0.15 {}
L 4 -80 240 -60 240 {}
B 5 -82.5 237.5 -77.5 242.5 {name=T7 dir=in}
T {T7} -55 235 0 0 0.15 0.15 {}
L 4 -80 260 -60 260 {}
B 5 -82.5 257.5 -77.5 262.5 {name=T6 dir=in}
T {T6} -55 255 0 0 0.15 0.15 {}
L 4 -80 280 -60 280 {}
B 5 -82.5 277.5 -77.5 282.5 {name=T5 dir=in}
T {T5} -55 275 0 0 0.15 0.15 {}
L 4 -80 300 -60 300 {}
B 5 -82.5 297.5 -77.5 302.5 {name=T4 dir=in}
T {T4} -55 295 0 0 0.15 0.15 {}
L 4 -80 320 -60 320 {}
B 5 -82.5 317.5 -77.5 322.5 {name=T3 dir=in}
T {T3} -55 315 0 0 0.15 0.15 {}
L 4 -80 340 -60 340 {}
B 5 -82.5 337.5 -77.5 342.5 {name=T2 dir=in}
T {T2} -55 335 0 0 0.15 0.15 {}
L 4 -80 360 -60 360 {}
B 5 -82.5 357.5 -77.5 362.5 {name=T1 dir=in}
T {T1} -55 355 0 0 0.15 0.15 {}
L 4 -80 380 -60 380 {}
B 5 -82.5 377.5 -77.5 382.5 {name=FRST dir=in}
T {FRST} -55 375 0 0 0.15 0.15 {}
L 4 -80 400 -60 400 {}
B 5 -82.5 397.5 -77.5 402.5 {name=VREF dir=in}
T {VREF} -55 395 0 0 0.15 0.15 {}
L 4 -80 420 -60 420 {}
B 5 -82.5 417.5 -77.5 422.5 {name=VMID dir=in}
T {VMID} -55 415 0 0 0.15 0.15 {}
L 4 -80 440 -60 440 {}
B 5 -82.5 437.5 -77.5 442.5 {name=GMO dir=inout}
T {GMO} -55 435 0 0 0.15 0.15 {}
L 4 -80 460 -60 460 {}
B 5 -82.5 457.5 -77.5 462.5 {name=SUM dir=inout}
T {SUM} -55 455 0 0 0.15 0.15 {}
L 4 -80 480 -60 480 {}
B 5 -82.5 477.5 -77.5 482.5 {name=VDD dir=inout}
T {VDD} -55 475 0 0 0.15 0.15 {}
L 4 -80 500 -60 500 {}
B 5 -82.5 497.5 -77.5 502.5 {name=VSS dir=inout}
T {VSS} -55 495 0 0 0.15 0.15 {}
T {@symname} 0 -35 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 525 0 0 0.2 0.2 {hcenter=true}
