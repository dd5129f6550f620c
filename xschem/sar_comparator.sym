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
P 4 5 -80 -20 80 -20 80 140 -80 140 -80 -20 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=INP dir=in}
T {INP} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=INN dir=in}
T {INN} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=CKC dir=in}
T {CKC} -75 34 0 0 0.15 0.15 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUTP dir=out}
T {OUTP} 75 -6 0 1 0.15 0.15 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=out}
T {OUTN} 75 14 0 1 0.15 0.15 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=LP dir=inout}
T {LP} 75 34 0 1 0.15 0.15 {}
L 4 100 60 80 60 {}
B 5 97.5 57.5 102.5 62.5 {name=LN dir=inout}
T {LN} 75 54 0 1 0.15 0.15 {}
L 4 100 80 80 80 {}
B 5 97.5 77.5 102.5 82.5 {name=IBIAS dir=inout}
T {IBIAS} 75 74 0 1 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=BEN dir=in}
T {BEN} -75 54 0 0 0.15 0.15 {}
L 4 100 100 80 100 {}
B 5 97.5 97.5 102.5 102.5 {name=VDD dir=inout}
T {VDD} 75 94 0 1 0.15 0.15 {}
L 4 100 120 80 120 {}
B 5 97.5 117.5 102.5 122.5 {name=VSS dir=inout}
T {VSS} 75 114 0 1 0.15 0.15 {}
T {@symname} 0 145 0 0 0.2 0.2 {hcenter=true}
T {@name} -80 -35 0 0 0.2 0.2 {}
