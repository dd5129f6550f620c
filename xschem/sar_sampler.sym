v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 100 -80 100 -80 -20 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VIN dir=in}
T {VIN} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VCAL dir=in}
T {VCAL} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VREF dir=in}
T {VREF} -75 34 0 0 0.15 0.15 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=TOP dir=inout}
T {TOP} 75 -6 0 1 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=SMP dir=in}
T {SMP} -75 54 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=SEL dir=in}
T {SEL} -75 74 0 0 0.15 0.15 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=VDD dir=inout}
T {VDD} 75 14 0 1 0.15 0.15 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=VSS dir=inout}
T {VSS} 75 34 0 1 0.15 0.15 {}
T {@symname} 0 105 0 0 0.2 0.2 {hcenter=true}
T {@name} -80 -35 0 0 0.2 0.2 {}
