v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=CKC}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=OUTP}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=OUTN}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=LP}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=LN}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=IBIAS}
C {devices/ipin.sym} -200 300 0 0 {name=p11 lab=BEN}
C {devices/iopin.sym} -200 320 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -200 360 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 0 0 {name=RB
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 400 30 0 0 {name=l2 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {0.2 V over the diode: latch tail overdrive} 360 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MBIAS
L=1
W=12
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l4 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 680 0 0 0 {name=l5 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 720 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {bias diode at 10 uA; L 1, as the tails that copy it} 660 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MTAIL
L=1
W=96
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l8 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 980 0 0 0 {name=l9 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {8x: 80 uA preamp tail; more gm at the same gain: noise power 0.6 of the 40 uA tail at ff_hot} 960 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M1
L=0.5
W=20
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l12 sig_type=std_logic lab=om}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l13 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l14 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {20 / 0.5: WL 10 um2 for offset, gm for noise at 40 uA} 1260 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M2
L=0.5
W=20
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l16 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l17 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l18 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {20 / 0.5: WL 10 um2 for offset, gm for noise at 40 uA} 1560 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 0 0 0 {name=M3
L=2
W=51
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l20 sig_type=std_logic lab=om}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l21 sig_type=std_logic lab=om}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {LVT diode load, L 2, twice W for 40 uA: offset halved, gates band-limit} 1860 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 0 0 0 {name=M4
L=2
W=51
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l24 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l25 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l27 sig_type=std_logic lab=VDD}
T {LVT diode load, L 2, twice W for 40 uA: offset halved, gates band-limit} 2160 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 0 0 0 {name=M5
L=2
W=22
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l28 sig_type=std_logic lab=om}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l29 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {cross pair, 0.43 of the diode: gain 4.6 with the shorter input pair} 2460 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 260 0 0 {name=M6
L=2
W=22
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 420 290 0 1 {name=l32 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 380 260 0 0 {name=l33 sig_type=std_logic lab=om}
C {devices/lab_pin.sym} 420 230 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 260 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {cross pair, 0.43 of the diode: gain 4.6 with the shorter input pair} 360 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 260 0 0 {name=MLBIAS
L=1
W=12
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 720 230 0 1 {name=l36 sig_type=std_logic lab=lsrc}
C {devices/lab_pin.sym} 680 260 0 0 {name=l37 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 720 290 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 260 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {overdrive from RB, so trim step holds over corners} 660 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 260 0 0 {name=MLCLK
L=0.15
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l40 sig_type=std_logic lab=ls}
C {devices/lab_pin.sym} 980 260 0 0 {name=l41 sig_type=std_logic lab=CKC}
C {devices/lab_pin.sym} 1020 290 0 1 {name=l42 sig_type=std_logic lab=lsrc}
C {devices/lab_pin.sym} 1020 260 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {latch tail switch, W 4 at minimum L: a small drop beside MLBIAS, which sets the current} 960 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 260 0 0 {name=ML1
L=0.5
W=30
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l44 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l45 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1320 290 0 1 {name=l46 sig_type=std_logic lab=ls}
C {devices/lab_pin.sym} 1320 260 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {LVT for headroom at ss_cold, 15 um2} 1260 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 260 0 0 {name=ML2
L=0.5
W=30
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l48 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l49 sig_type=std_logic lab=om}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l50 sig_type=std_logic lab=ls}
C {devices/lab_pin.sym} 1620 260 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {LVT for headroom at ss_cold, 15 um2} 1560 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 260 0 0 {name=ML3
L=0.3
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1920 230 0 1 {name=l52 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1880 260 0 0 {name=l53 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1920 290 0 1 {name=l54 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 1920 260 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {regeneration, W 4 L 0.3: area for matching} 1860 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 260 0 0 {name=ML4
L=0.3
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l56 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 2180 260 0 0 {name=l57 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 2220 290 0 1 {name=l58 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 2220 260 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {regeneration, W 4 L 0.3: area for matching} 2160 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 260 0 0 {name=ML5
L=0.3
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2520 290 0 1 {name=l60 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 2480 260 0 0 {name=l61 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 2520 230 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 260 0 1 {name=l63 sig_type=std_logic lab=VDD}
T {regeneration, W 4 L 0.3: area for matching} 2460 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 520 0 0 {name=ML6
L=0.3
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 550 0 1 {name=l64 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 380 520 0 0 {name=l65 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 420 490 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 520 0 1 {name=l67 sig_type=std_logic lab=VDD}
T {regeneration, W 4 L 0.3: area for matching} 360 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 520 0 0 {name=MRA
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 720 550 0 1 {name=l68 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 680 520 0 0 {name=l69 sig_type=std_logic lab=CKC}
C {devices/lab_pin.sym} 720 490 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 520 0 1 {name=l71 sig_type=std_logic lab=VDD}
T {reset of xa, minimum W: little load on the regenerating node} 660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 520 0 0 {name=MRB
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 550 0 1 {name=l72 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 980 520 0 0 {name=l73 sig_type=std_logic lab=CKC}
C {devices/lab_pin.sym} 1020 490 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 520 0 1 {name=l75 sig_type=std_logic lab=VDD}
T {reset of xb, minimum W: little load on the regenerating node} 960 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 520 0 0 {name=MRP
L=0.15
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 550 0 1 {name=l76 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 1280 520 0 0 {name=l77 sig_type=std_logic lab=CKC}
C {devices/lab_pin.sym} 1320 490 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 520 0 1 {name=l79 sig_type=std_logic lab=VDD}
T {reset, W 4: LP up before xa} 1260 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 520 0 0 {name=MRN
L=0.15
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620 550 0 1 {name=l80 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l81 sig_type=std_logic lab=CKC}
C {devices/lab_pin.sym} 1620 490 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 520 0 1 {name=l83 sig_type=std_logic lab=VDD}
T {reset, W 4: LN up before xb} 1560 580 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1900 520 0 0 {name=XSET VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1840 500 0 0 {name=l84 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1840 540 0 0 {name=l85 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1960 520 0 1 {name=l86 sig_type=std_logic lab=qb}
T {SR latch, nor2_1: holds the decision through reset} 1860 580 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 2200 520 0 0 {name=XRST VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2140 500 0 0 {name=l87 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 2140 540 0 0 {name=l88 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2260 520 0 1 {name=l89 sig_type=std_logic lab=q}
C {sky130_stdcells/inv_2.sym} 2500 520 0 0 {name=XOUTP VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2460 520 0 0 {name=l90 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2540 520 0 1 {name=l91 sig_type=std_logic lab=OUTP}
T {output buffer, inv_2: drives the wire to the controller} 2460 580 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 400 780 0 0 {name=XOUTN VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 780 0 0 {name=l92 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 440 780 0 1 {name=l93 sig_type=std_logic lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 780 0 0 {name=CFP model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 750 0 0 {name=l94 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 700 810 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {512 fF: sets the trim step, between the largest step at ff_hot and the reach at ss_cold} 660 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 780 0 0 {name=CFN model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 750 0 0 {name=l96 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 1000 810 0 0 {name=l97 sig_type=std_logic lab=VSS}
T {512 fF: sets the trim step, between the largest step at ff_hot and the reach at ss_cold} 960 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 780 0 0 {name=CBIAS model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 750 0 0 {name=l98 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1300 810 0 0 {name=l99 sig_type=std_logic lab=VSS}
T {IBIAS decoupling, 10 x 10 um: holds the latch-tail gate through the clock edges} 1260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 780 0 0 {name=CBIASN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 750 0 0 {name=l100 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1600 810 0 0 {name=l101 sig_type=std_logic lab=VSS}
T {nb decoupling, 10 x 10 um: holds the preamplifier tail gate} 1560 840 0 0 0.2 0.2 {}
T {second half of the SR latch, nand2_1} 2160 580 0 0 0.2 0.2 {}
T {output buffer, inv_2: drives the wire to the controller} 360 840 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 1110 0 0 {name=XBA VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 1110 0 0 {name=l301 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 440 1110 0 1 {name=l302 sig_type=std_logic lab=sa}
T {buffer, inv_1: a load on xa that no decision changes} 360 1170 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 700 1110 0 0 {name=XBB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 660 1110 0 0 {name=l303 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 740 1110 0 1 {name=l304 sig_type=std_logic lab=sb}
T {buffer, inv_1: the same load on xb} 660 1170 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1000 1110 0 0 {name=XCKB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 960 1110 0 0 {name=l305 sig_type=std_logic lab=CKC}
C {devices/lab_pin.sym} 1040 1110 0 1 {name=l306 sig_type=std_logic lab=ckb}
T {CKC inverted for the equaliser timer} 960 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1110 0 0 {name=MTP
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 1080 0 1 {name=l307 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 1110 0 0 {name=l308 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1320 1140 0 1 {name=l309 sig_type=std_logic lab=tm}
C {devices/lab_pin.sym} 1320 1110 0 1 {name=l310 sig_type=std_logic lab=VDD}
T {timer precharge while the latch fires} 1260 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1110 0 0 {name=MTS
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620 1080 0 1 {name=l311 sig_type=std_logic lab=tm}
C {devices/lab_pin.sym} 1580 1110 0 0 {name=l312 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1620 1140 0 1 {name=l313 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} 1620 1110 0 1 {name=l314 sig_type=std_logic lab=VSS}
T {timer starts as CKC falls} 1560 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1110 0 0 {name=MTI
L=1
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1920 1080 0 1 {name=l315 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} 1880 1110 0 0 {name=l316 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1920 1140 0 1 {name=l317 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 1110 0 1 {name=l318 sig_type=std_logic lab=VSS}
T {timer ramp, 1/6 of the 10 uA bias: L 1 as the diode} 1860 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1370 0 0 {name=CT model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1340 0 0 {name=l319 sig_type=std_logic lab=tm}
C {devices/lab_pin.sym} 400 1400 0 0 {name=l320 sig_type=std_logic lab=VSS}
T {timer capacitor, 3 x 3 um: as drawn, equaliser on 27 ns at tt, to CKC rising at ss_cold} 360 1430 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 700 1370 0 0 {name=XTMB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 660 1370 0 0 {name=l321 sig_type=std_logic lab=tm}
C {devices/lab_pin.sym} 740 1370 0 1 {name=l322 sig_type=std_logic lab=tmb}
T {timer threshold near half supply} 660 1430 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1000 1370 0 0 {name=XEQ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 940 1350 0 0 {name=l323 sig_type=std_logic lab=CKC}
C {devices/lab_pin.sym} 940 1390 0 0 {name=l324 sig_type=std_logic lab=tmb}
C {devices/lab_pin.sym} 1060 1370 0 1 {name=l325 sig_type=std_logic lab=eq}
T {equalise from CKC falling to the timer end} 960 1430 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1300 1370 0 0 {name=XEQB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1260 1370 0 0 {name=l326 sig_type=std_logic lab=eq}
C {devices/lab_pin.sym} 1340 1370 0 1 {name=l327 sig_type=std_logic lab=eqb}
T {complement for the PMOS half} 1260 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1370 0 0 {name=MEQN
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620 1340 0 1 {name=l328 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1580 1370 0 0 {name=l329 sig_type=std_logic lab=eq}
C {devices/lab_pin.sym} 1620 1400 0 1 {name=l330 sig_type=std_logic lab=om}
C {devices/lab_pin.sym} 1620 1370 0 1 {name=l331 sig_type=std_logic lab=VSS}
T {equaliser, W 2: op to om while the DAC settles} 1560 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1370 0 0 {name=MEQP
L=0.15
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1920 1340 0 1 {name=l332 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1880 1370 0 0 {name=l333 sig_type=std_logic lab=eqb}
C {devices/lab_pin.sym} 1920 1400 0 1 {name=l334 sig_type=std_logic lab=om}
C {devices/lab_pin.sym} 1920 1370 0 1 {name=l335 sig_type=std_logic lab=VDD}
T {equaliser PMOS, W 4: conducts at the high output common mode} 1860 1430 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 1630 0 0 {name=XBEN VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 1630 0 0 {name=l401 sig_type=std_logic lab=BEN}
C {devices/lab_pin.sym} 440 1630 0 1 {name=l402 sig_type=std_logic lab=benb}
T {bias enable inverted for the power-down switches} 360 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1630 0 0 {name=MPD
L=0.15
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 720 1600 0 1 {name=lMPDd sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 680 1630 0 0 {name=lMPDg sig_type=std_logic lab=benb}
C {devices/lab_pin.sym} 720 1660 0 1 {name=lMPDs sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 1630 0 1 {name=lMPDb sig_type=std_logic lab=VSS}
T {power-down: sinks the 10 uA of IBIAS, nb held near VSS, so the tails and the timer draw nothing} 660 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1630 0 0 {name=MTD
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 1600 0 1 {name=lMTDd sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} 980 1630 0 0 {name=lMTDg sig_type=std_logic lab=benb}
C {devices/lab_pin.sym} 1020 1660 0 1 {name=lMTDs sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 1630 0 1 {name=lMTDb sig_type=std_logic lab=VSS}
T {power-down: holds the timer node low through MTS, so tm cannot drift to the inverter threshold} 960 1690 0 0 0.2 0.2 {}
