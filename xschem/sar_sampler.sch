v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=VIN}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=VCAL}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=VREF}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=TOP}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=SMP}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=SEL}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 30 0 1 {name=l1 sig_type=std_logic lab=smp_b}
C {devices/lab_pin.sym} 880 0 0 0 {name=l2 sig_type=std_logic lab=SMP}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=MN1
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
spiceprefix=X
}
C {devices/lab_pin.sym} 920 130 0 1 {name=l5 sig_type=std_logic lab=smp_b}
C {devices/lab_pin.sym} 880 160 0 0 {name=l6 sig_type=std_logic lab=SMP}
C {devices/lab_pin.sym} 920 190 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 160 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 320 0 0 {name=MP2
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
spiceprefix=X
}
C {devices/lab_pin.sym} 920 350 0 1 {name=l9 sig_type=std_logic lab=phi}
C {devices/lab_pin.sym} 880 320 0 0 {name=l10 sig_type=std_logic lab=smp_b}
C {devices/lab_pin.sym} 920 290 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 320 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=MN2
L=0.15
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 450 0 1 {name=l13 sig_type=std_logic lab=phi}
C {devices/lab_pin.sym} 880 480 0 0 {name=l14 sig_type=std_logic lab=smp_b}
C {devices/lab_pin.sym} 920 510 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 480 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 640 0 0 {name=MP3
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
spiceprefix=X
}
C {devices/lab_pin.sym} 920 670 0 1 {name=l17 sig_type=std_logic lab=phi_b}
C {devices/lab_pin.sym} 880 640 0 0 {name=l18 sig_type=std_logic lab=phi}
C {devices/lab_pin.sym} 920 610 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 640 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MN3
L=0.15
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 770 0 1 {name=l21 sig_type=std_logic lab=phi_b}
C {devices/lab_pin.sym} 880 800 0 0 {name=l22 sig_type=std_logic lab=phi}
C {devices/lab_pin.sym} 920 830 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 800 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 960 0 0 {name=MP4
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 990 0 1 {name=l25 sig_type=std_logic lab=phid0}
C {devices/lab_pin.sym} 880 960 0 0 {name=l26 sig_type=std_logic lab=phi_b}
C {devices/lab_pin.sym} 920 930 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 960 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1120 0 0 {name=MN4
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1090 0 1 {name=l29 sig_type=std_logic lab=phid0}
C {devices/lab_pin.sym} 880 1120 0 0 {name=l30 sig_type=std_logic lab=phi_b}
C {devices/lab_pin.sym} 920 1150 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1120 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 1280 0 0 {name=MP5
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1310 0 1 {name=l33 sig_type=std_logic lab=phid_b}
C {devices/lab_pin.sym} 880 1280 0 0 {name=l34 sig_type=std_logic lab=phid0}
C {devices/lab_pin.sym} 920 1250 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 1280 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1440 0 0 {name=MN5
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
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1410 0 1 {name=l37 sig_type=std_logic lab=phid_b}
C {devices/lab_pin.sym} 880 1440 0 0 {name=l38 sig_type=std_logic lab=phid0}
C {devices/lab_pin.sym} 920 1470 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1440 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 1600 0 0 {name=MP6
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
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1630 0 1 {name=l41 sig_type=std_logic lab=phid}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l42 sig_type=std_logic lab=phid_b}
C {devices/lab_pin.sym} 920 1570 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 1600 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1760 0 0 {name=MN6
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
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1730 0 1 {name=l45 sig_type=std_logic lab=phid}
C {devices/lab_pin.sym} 880 1760 0 0 {name=l46 sig_type=std_logic lab=phid_b}
C {devices/lab_pin.sym} 920 1790 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1760 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 1920 0 0 {name=MP7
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
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1950 0 1 {name=l49 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 880 1920 0 0 {name=l50 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 920 1890 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 1920 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 2080 0 0 {name=MN7
L=0.15
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 2050 0 1 {name=l53 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 880 2080 0 0 {name=l54 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 920 2110 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 2080 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 2240 0 0 {name=MP8A
L=0.15
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 2270 0 1 {name=l57 sig_type=std_logic lab=en_vin_b}
C {devices/lab_pin.sym} 880 2240 0 0 {name=l58 sig_type=std_logic lab=phid}
C {devices/lab_pin.sym} 920 2210 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 2240 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 2400 0 0 {name=MP8B
L=0.15
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 2430 0 1 {name=l61 sig_type=std_logic lab=en_vin_b}
C {devices/lab_pin.sym} 880 2400 0 0 {name=l62 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 920 2370 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 2400 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 2560 0 0 {name=MN8A
L=0.15
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 2530 0 1 {name=l65 sig_type=std_logic lab=en_vin_b}
C {devices/lab_pin.sym} 880 2560 0 0 {name=l66 sig_type=std_logic lab=phid}
C {devices/lab_pin.sym} 920 2590 0 1 {name=l67 sig_type=std_logic lab=n8}
C {devices/lab_pin.sym} 920 2560 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 2720 0 0 {name=MN8B
L=0.15
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 2690 0 1 {name=l69 sig_type=std_logic lab=n8}
C {devices/lab_pin.sym} 880 2720 0 0 {name=l70 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 920 2750 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 2720 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 2880 0 0 {name=MP9
L=0.15
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 2910 0 1 {name=l73 sig_type=std_logic lab=en_vin}
C {devices/lab_pin.sym} 880 2880 0 0 {name=l74 sig_type=std_logic lab=en_vin_b}
C {devices/lab_pin.sym} 920 2850 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 2880 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 3040 0 0 {name=MN9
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
spiceprefix=X
}
C {devices/lab_pin.sym} 920 3010 0 1 {name=l77 sig_type=std_logic lab=en_vin}
C {devices/lab_pin.sym} 880 3040 0 0 {name=l78 sig_type=std_logic lab=en_vin_b}
C {devices/lab_pin.sym} 920 3070 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 3040 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 3200 0 0 {name=MP10A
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 3230 0 1 {name=l81 sig_type=std_logic lab=en_cal_b}
C {devices/lab_pin.sym} 880 3200 0 0 {name=l82 sig_type=std_logic lab=phid}
C {devices/lab_pin.sym} 920 3170 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 3200 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 3360 0 0 {name=MP10B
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 3390 0 1 {name=l85 sig_type=std_logic lab=en_cal_b}
C {devices/lab_pin.sym} 880 3360 0 0 {name=l86 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 920 3330 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 3360 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 3520 0 0 {name=MN10A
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
spiceprefix=X
}
C {devices/lab_pin.sym} 920 3490 0 1 {name=l89 sig_type=std_logic lab=en_cal_b}
C {devices/lab_pin.sym} 880 3520 0 0 {name=l90 sig_type=std_logic lab=phid}
C {devices/lab_pin.sym} 920 3550 0 1 {name=l91 sig_type=std_logic lab=n10}
C {devices/lab_pin.sym} 920 3520 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 3680 0 0 {name=MN10B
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
spiceprefix=X
}
C {devices/lab_pin.sym} 920 3650 0 1 {name=l93 sig_type=std_logic lab=n10}
C {devices/lab_pin.sym} 880 3680 0 0 {name=l94 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 920 3710 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 3680 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 3840 0 0 {name=MP11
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 3870 0 1 {name=l97 sig_type=std_logic lab=en_cal}
C {devices/lab_pin.sym} 880 3840 0 0 {name=l98 sig_type=std_logic lab=en_cal_b}
C {devices/lab_pin.sym} 920 3810 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 3840 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 4000 0 0 {name=MN11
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
spiceprefix=X
}
C {devices/lab_pin.sym} 920 3970 0 1 {name=l101 sig_type=std_logic lab=en_cal}
C {devices/lab_pin.sym} 880 4000 0 0 {name=l102 sig_type=std_logic lab=en_cal_b}
C {devices/lab_pin.sym} 920 4030 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 4000 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=MNVIN
L=0.15
W=60
nf=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l105 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l106 sig_type=std_logic lab=en_vin}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l107 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 160 0 0 {name=MPVIN
L=0.35
W=240
nf=12
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 190 0 1 {name=l109 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 1780 160 0 0 {name=l110 sig_type=std_logic lab=en_vin_b}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l111 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1820 160 0 1 {name=l112 sig_type=std_logic lab=well_vin}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 320 0 0 {name=MNCAL
L=0.15
W=16
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l113 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 1780 320 0 0 {name=l114 sig_type=std_logic lab=en_cal}
C {devices/lab_pin.sym} 1820 350 0 1 {name=l115 sig_type=std_logic lab=VCAL}
C {devices/lab_pin.sym} 1820 320 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 480 0 0 {name=MPCAL
L=0.35
W=32
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 510 0 1 {name=l117 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 1780 480 0 0 {name=l118 sig_type=std_logic lab=en_cal_b}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l119 sig_type=std_logic lab=VCAL}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l120 sig_type=std_logic lab=well_cal}
C {sky130_fd_pr/pfet_01v8.sym} 1800 640 0 0 {name=MPTIE
L=0.15
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l121 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 1780 640 0 0 {name=l122 sig_type=std_logic lab=phid}
C {devices/lab_pin.sym} 1820 610 0 1 {name=l123 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1820 640 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=MPWV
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
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l125 sig_type=std_logic lab=well_vin}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l126 sig_type=std_logic lab=en_vin}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 160 0 0 {name=MNWV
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
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 130 0 1 {name=l129 sig_type=std_logic lab=well_vin}
C {devices/lab_pin.sym} 2680 160 0 0 {name=l130 sig_type=std_logic lab=en_vin}
C {devices/lab_pin.sym} 2720 190 0 1 {name=l131 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 2720 160 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2700 320 0 0 {name=MPWVM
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
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 350 0 1 {name=l133 sig_type=std_logic lab=well_vin}
C {devices/lab_pin.sym} 2680 320 0 0 {name=l134 sig_type=std_logic lab=en_vin_b}
C {devices/lab_pin.sym} 2720 290 0 1 {name=l135 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 2720 320 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2700 480 0 0 {name=MPWC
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
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 510 0 1 {name=l137 sig_type=std_logic lab=well_cal}
C {devices/lab_pin.sym} 2680 480 0 0 {name=l138 sig_type=std_logic lab=en_cal}
C {devices/lab_pin.sym} 2720 450 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2720 480 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 640 0 0 {name=MNWC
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
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 610 0 1 {name=l141 sig_type=std_logic lab=well_cal}
C {devices/lab_pin.sym} 2680 640 0 0 {name=l142 sig_type=std_logic lab=en_cal}
C {devices/lab_pin.sym} 2720 670 0 1 {name=l143 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 2720 640 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2700 800 0 0 {name=MPWCM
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
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 830 0 1 {name=l145 sig_type=std_logic lab=well_cal}
C {devices/lab_pin.sym} 2680 800 0 0 {name=l146 sig_type=std_logic lab=en_cal_b}
C {devices/lab_pin.sym} 2720 770 0 1 {name=l147 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 2720 800 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=MSW
L=0.15
W=10
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l149 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l150 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l151 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l152 sig_type=std_logic lab=cap_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 160 0 0 {name=CB model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 130 0 0 {name=l153 sig_type=std_logic lab=cap_top}
C {devices/lab_pin.sym} 3600 190 0 0 {name=l154 sig_type=std_logic lab=cap_bot}
C {sky130_fd_pr/nfet_01v8.sym} 3600 320 0 0 {name=MNB1
L=0.15
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 290 0 1 {name=l155 sig_type=std_logic lab=cap_bot}
C {devices/lab_pin.sym} 3580 320 0 0 {name=l156 sig_type=std_logic lab=phi_b}
C {devices/lab_pin.sym} 3620 350 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 320 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 480 0 0 {name=MPB2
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 510 0 1 {name=l159 sig_type=std_logic lab=cap_top}
C {devices/lab_pin.sym} 3580 480 0 0 {name=l160 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 3620 450 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3620 480 0 1 {name=l162 sig_type=std_logic lab=cap_top}
C {sky130_fd_pr/pfet_01v8.sym} 3600 640 0 0 {name=MPB3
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
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 670 0 1 {name=l163 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 3580 640 0 0 {name=l164 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 3620 610 0 1 {name=l165 sig_type=std_logic lab=cap_top}
C {devices/lab_pin.sym} 3620 640 0 1 {name=l166 sig_type=std_logic lab=cap_top}
C {sky130_fd_pr/pfet_01v8.sym} 3600 800 0 0 {name=MPB4
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 830 0 1 {name=l167 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 3580 800 0 0 {name=l168 sig_type=std_logic lab=gate_c}
C {devices/lab_pin.sym} 3620 770 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3620 800 0 1 {name=l170 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3600 960 0 0 {name=MPB5
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 930 0 1 {name=l171 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 3580 960 0 0 {name=l172 sig_type=std_logic lab=phi_b}
C {devices/lab_pin.sym} 3620 990 0 1 {name=l173 sig_type=std_logic lab=cap_bot}
C {devices/lab_pin.sym} 3620 960 0 1 {name=l174 sig_type=std_logic lab=pgate}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1120 0 0 {name=MNB6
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
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 1090 0 1 {name=l175 sig_type=std_logic lab=cap_bot}
C {devices/lab_pin.sym} 3580 1120 0 0 {name=l176 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 3620 1150 0 1 {name=l177 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 3620 1120 0 1 {name=l178 sig_type=std_logic lab=cap_bot}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1280 0 0 {name=MNB7
L=0.15
W=4
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 1250 0 1 {name=l179 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 3580 1280 0 0 {name=l180 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3620 1310 0 1 {name=l181 sig_type=std_logic lab=gate_c}
C {devices/lab_pin.sym} 3620 1280 0 1 {name=l182 sig_type=std_logic lab=gate_c}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1440 0 0 {name=MNB8
L=0.15
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 1410 0 1 {name=l183 sig_type=std_logic lab=gate_c}
C {devices/lab_pin.sym} 3580 1440 0 0 {name=l184 sig_type=std_logic lab=phi_b}
C {devices/lab_pin.sym} 3620 1470 0 1 {name=l185 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 1440 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1600 0 0 {name=MPB9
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
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 1630 0 1 {name=l187 sig_type=std_logic lab=gate_c}
C {devices/lab_pin.sym} 3580 1600 0 0 {name=l188 sig_type=std_logic lab=phi_b}
C {devices/lab_pin.sym} 3620 1570 0 1 {name=l189 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3620 1600 0 1 {name=l190 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 1760 0 0 {name=CGC model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 1730 0 0 {name=l191 sig_type=std_logic lab=gate_c}
C {devices/lab_pin.sym} 3600 1790 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 4160 0 0 {name=CPB model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 4130 0 0 {name=l193 sig_type=std_logic lab=phi_b}
C {devices/lab_pin.sym} 900 4190 0 0 {name=l194 sig_type=std_logic lab=VSS}
T {PHASE DRIVERS} 840 -140 0 0 0.4 0.4 {}
T {SMP buffer, 2 um: a light load on the controller's buffer} 1040 -10 0 0 0.25 0.25 {}
T {phi, 1 um: drives only the phi_b inverter} 1040 310 0 0 0.25 0.25 {}
T {phi_b, 1 um into CPB: edges of about 0.5 ns at ff_hot, so the bootstrap nodes are kicked less past VDD; drives MNB1, MPB5, MNB8, MPB9 and the delay stage} 1040 630 0 0 0.25 0.25 {}
T {minimum width: a slow stage, so the input side opens after TOP} 1040 950 0 0 0.25 0.25 {}
T {phid, 4 um: drives the MID tie and both select NANDs} 1040 1590 0 0 0.25 0.25 {}
T {en_vin_b NAND, 8 um: PMOS gates of the VIN switch, 1.4 pF} 1040 2230 0 0 0.25 0.25 {}
T {en_vin, 8 um: NMOS gate of the VIN switch and the well switches} 1040 2870 0 0 0.25 0.25 {}
T {INPUT SELECT} 1740 -140 0 0 0.4 0.4 {}
T {LVT, carries VIN below 0.8 V, 60 um for the Ron spread at ss_cold} 1940 -10 0 0 0.25 0.25 {}
T {LVT, well on MID, carries VIN above 0.8 V, 240 um with the NMOS; L 0.35 is the LVT PMOS minimum} 1940 150 0 0 0.25 0.25 {}
T {VCAL only at 0.6 V, where both halves conduct: 16 um, about a quarter of the VIN NMOS} 1940 310 0 0 0.25 0.25 {}
T {MID to VREF in hold, no VDS on the TOP switch; 8 um} 1940 630 0 0 0.25 0.25 {}
T {WELL SWITCHES} 2640 -140 0 0 0.4 0.4 {}
T {well to VDD when off; minimum width, the well is its only load} 2840 -10 0 0 0.25 0.25 {}
T {well follows MID in track; minimum width} 2840 150 0 0 0.25 0.25 {}
T {BOOTSTRAPPED TOP SWITCH} 3540 -140 0 0 0.4 0.4 {}
T {only device on TOP, regular Vt, shared drain; 10 um keeps the total Ron under 350 ohm at ss_cold; body on cap_bot (MID in track, VSS in hold): isolated p-well in deep n-well} 3740 -10 0 0 0.25 0.25 {}
T {boost cap, 10x the gate load} 3740 150 0 0 0.25 0.25 {}
T {recharge in hold: bottom plate to VSS; 0.5 um, so cap_bot (the body of MSW and MNB6) moves only after the gate has fallen; cap_bot is within 1 mV of VSS 15 ns into the 150 ns hold} 3740 310 0 0 0.25 0.25 {}
T {recharges cap_top to VDD in hold, well on cap_top above VDD; 2 um} 3740 470 0 0 0.25 0.25 {}
T {cap onto gate in track; 4 um} 3740 630 0 0 0.25 0.25 {}
T {cap bottom onto MID in track; 4 um; body on cap_bot: isolated p-well in deep n-well} 3740 1110 0 0 0.25 0.25 {}
T {cascode, gate reaches VIN + VDD; 4 um in two fingers on one drain, which halves the gate node's junction onto gate_c; body on its source gate_c: isolated p-well in deep n-well} 3740 1270 0 0 0.25 0.25 {}
T {SMP buffer, 1 um: half the PMOS} 1040 150 0 0 0.25 0.25 {}
T {phi, 0.5 um: half the PMOS} 1040 470 0 0 0.25 0.25 {}
T {phi_b, 0.5 um: half the PMOS} 1040 790 0 0 0.25 0.25 {}
T {minimum width, as MP4} 1040 1110 0 0 0.25 0.25 {}
T {delay chain, 2 um} 1040 1270 0 0 0.25 0.25 {}
T {delay chain, 1 um} 1040 1430 0 0 0.25 0.25 {}
T {phid, 2 um: half the PMOS} 1040 1750 0 0 0.25 0.25 {}
T {SEL inverter, 1 um: one NAND input, steady within a frame} 1040 1910 0 0 0.25 0.25 {}
T {SEL inverter, 0.5 um: half the PMOS} 1040 2070 0 0 0.25 0.25 {}
T {second NAND input, 8 um as MP8A} 1040 2390 0 0 0.25 0.25 {}
T {series pull-down, 8 um each: as one 4 um device} 1040 2550 0 0 0.25 0.25 {}
T {series pull-down, 8 um as MN8A} 1040 2710 0 0 0.25 0.25 {}
T {en_vin, 4 um: half the PMOS} 1040 3030 0 0 0.25 0.25 {}
T {en_cal_b NAND, 2 um: the 32 um VCAL PMOS gate} 1040 3190 0 0 0.25 0.25 {}
T {second NAND input, 2 um as MP10A} 1040 3350 0 0 0.25 0.25 {}
T {series pull-down, 2 um each} 1040 3510 0 0 0.25 0.25 {}
T {series pull-down, 2 um as MN10A} 1040 3670 0 0 0.25 0.25 {}
T {en_cal, 2 um: the 16 um VCAL NMOS gate} 1040 3830 0 0 0.25 0.25 {}
T {en_cal, 1 um: half the PMOS} 1040 3990 0 0 0.25 0.25 {}
T {VCAL PMOS, 32 um at the LVT minimum L: calibration samples only 0.6 V} 1940 470 0 0 0.25 0.25 {}
T {well to MID in track, PMOS half; minimum width} 2840 310 0 0 0.25 0.25 {}
T {VCAL well to VDD when off; minimum width} 2840 470 0 0 0.25 0.25 {}
T {VCAL well follows MID in track; minimum width} 2840 630 0 0 0.25 0.25 {}
T {VCAL well to MID in track, PMOS half; minimum width} 2840 790 0 0 0.25 0.25 {}
T {pgate to VDD in hold, MPB3 off; gate on gate_c, so pgate rises as the gate discharges and MPB5 is on before it lets go; minimum width} 3740 790 0 0 0.25 0.25 {}
T {pgate to cap_bot in track, MPB3 on; a PMOS stops pgate a threshold above VSS, so MPB4 never sees VDD - VIN; well on pgate; minimum width} 3740 950 0 0 0.25 0.25 {}
T {gate to VSS in hold through MNB7; 8 um, so the switch onto TOP opens before MNB1 pulls its body down} 3740 1430 0 0 0.25 0.25 {}
T {gate_c to VDD in track, so MNB7 and MNB8 see at most VDD; 4 um holds gate_c as the gate rises and as phi_b starts to rise} 3740 1590 0 0 0.25 0.25 {}
T {about 12 fF against the kicks onto gate_c of the rising gate (through MNB7's drain junction) and of phi_b; it also slows the fall of gate_c, so MNB7 keeps under VDD drain to source} 3740 1750 0 0 0.25 0.25 {}
T {about 30 fF: phi_b is kicked past the rails by phi less than 20 mV at ff_hot, and its edges slow} 1040 4150 0 0 0.25 0.25 {}
