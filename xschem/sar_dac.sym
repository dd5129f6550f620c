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
P 4 5 -80 -20 80 -20 80 260 -80 260 -80 -20 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=TOP dir=inout}
T {TOP} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VREF dir=inout}
T {VREF} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=B1 dir=in}
T {B1} -75 34 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=B2 dir=in}
T {B2} -75 54 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=B3 dir=in}
T {B3} -75 74 0 0 0.15 0.15 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=B4 dir=in}
T {B4} -75 94 0 0 0.15 0.15 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=B5 dir=in}
T {B5} -75 114 0 0 0.15 0.15 {}
L 4 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=B6 dir=in}
T {B6} -75 134 0 0 0.15 0.15 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=B7 dir=in}
T {B7} -75 154 0 0 0.15 0.15 {}
L 4 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=B8 dir=in}
T {B8} -75 174 0 0 0.15 0.15 {}
L 4 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=B9 dir=in}
T {B9} -75 194 0 0 0.15 0.15 {}
L 4 -100 220 -80 220 {}
B 5 -102.5 217.5 -97.5 222.5 {name=B10 dir=in}
T {B10} -75 214 0 0 0.15 0.15 {}
L 4 -100 240 -80 240 {}
B 5 -102.5 237.5 -97.5 242.5 {name=TRM dir=in}
T {TRM} -75 234 0 0 0.15 0.15 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VDD dir=inout}
T {VDD} 75 -6 0 1 0.15 0.15 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
T {VSS} 75 14 0 1 0.15 0.15 {}
T {@symname} 0 265 0 0 0.2 0.2 {hcenter=true}
T {@name} -80 -35 0 0 0.2 0.2 {}
