v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=TOP}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VREF}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=B1}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=B2}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=B3}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=B4}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=B5}
C {devices/ipin.sym} -200 280 0 0 {name=p8 lab=B6}
C {devices/ipin.sym} -200 320 0 0 {name=p9 lab=B7}
C {devices/ipin.sym} -200 360 0 0 {name=p10 lab=B8}
C {devices/ipin.sym} -200 400 0 0 {name=p11 lab=B9}
C {devices/ipin.sym} -200 440 0 0 {name=p12 lab=B10}
C {devices/ipin.sym} -200 480 0 0 {name=p13 lab=TRM}
C {devices/iopin.sym} -200 520 0 0 {name=p14 lab=VDD}
C {devices/iopin.sym} -200 560 0 0 {name=p15 lab=VSS}
T {BINARY ARRAY, TOP PLATES ON TOP} 0 -240 0 0 0.4 0.4 {}
T {BOTTOM-PLATE SWITCHES} 1700 -240 0 0 0.4 0.4 {}
T {BREAK-BEFORE-MAKE DRIVERS} 2900 -240 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=C1[511:0] model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l1 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 100 30 0 0 {name=l2 sig_type=std_logic lab=bot1}
T {512 x Cu, one instance each for its own mismatch draw} 140 -20 0 0 0.25 0.25 {}
C {devices/capa.sym} 900 0 0 0 {name=Cw1
m=1
value=411.6f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l3 sig_type=std_logic lab=bot1}
C {devices/lab_pin.sym} 900 30 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {wire estimate: plate to substrate 0.8 fF a unit, 2 fF feed} 940 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -80 0 0 {name=MP1
L=0.15
W=128.0
nf=16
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
C {devices/lab_pin.sym} 1820 -50 0 1 {name=l5 sig_type=std_logic lab=bot1}
C {devices/lab_pin.sym} 1780 -80 0 0 {name=l6 sig_type=std_logic lab=gp1}
C {devices/lab_pin.sym} 1820 -110 0 1 {name=l7 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1820 -80 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 80 0 0 {name=MN1
L=0.15
W=24.0
nf=4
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
C {devices/lab_pin.sym} 1820 50 0 1 {name=l9 sig_type=std_logic lab=bot1}
C {devices/lab_pin.sym} 1780 80 0 0 {name=l10 sig_type=std_logic lab=gn1}
C {devices/lab_pin.sym} 1820 110 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 80 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {128 um: Vsg is only 1.2 V, slews 13.8 pF to 0.1 LSB in 35 ns at ss_cold} 1860 -100 0 0 0.25 0.25 {}
T {24 um: clears the MSB in the same time} 1860 60 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_1.sym} 3000 -120 0 0 {name=XNAND1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2940 -140 0 0 {name=l13 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 2940 -100 0 0 {name=l14 sig_type=std_logic lab=gnb1}
C {devices/lab_pin.sym} 3060 -120 0 1 {name=l15 sig_type=std_logic lab=pn1}
C {sky130_stdcells/inv_1.sym} 3200 -120 0 0 {name=XIP1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3160 -120 0 0 {name=l16 sig_type=std_logic lab=pn1}
C {devices/lab_pin.sym} 3240 -120 0 1 {name=l17 sig_type=std_logic lab=pnb1}
C {sky130_stdcells/inv_8.sym} 3400 -120 0 0 {name=XDP1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3360 -120 0 0 {name=l18 sig_type=std_logic lab=pnb1}
C {devices/lab_pin.sym} 3440 -120 0 1 {name=l19 sig_type=std_logic lab=gp1}
C {sky130_stdcells/inv_1.sym} 3600 -120 0 0 {name=XFP1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3560 -120 0 0 {name=l20 sig_type=std_logic lab=gp1}
C {devices/lab_pin.sym} 3640 -120 0 1 {name=l21 sig_type=std_logic lab=gpb1}
C {sky130_stdcells/nor2_1.sym} 3000 120 0 0 {name=XNOR1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2940 100 0 0 {name=l22 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 2940 140 0 0 {name=l23 sig_type=std_logic lab=gpb1}
C {devices/lab_pin.sym} 3060 120 0 1 {name=l24 sig_type=std_logic lab=nn1}
C {sky130_stdcells/inv_1.sym} 3200 120 0 0 {name=XIN1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3160 120 0 0 {name=l25 sig_type=std_logic lab=nn1}
C {devices/lab_pin.sym} 3240 120 0 1 {name=l26 sig_type=std_logic lab=nnb1}
C {sky130_stdcells/inv_8.sym} 3400 120 0 0 {name=XDN1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3360 120 0 0 {name=l27 sig_type=std_logic lab=nnb1}
C {devices/lab_pin.sym} 3440 120 0 1 {name=l28 sig_type=std_logic lab=gn1}
C {sky130_stdcells/inv_1.sym} 3600 120 0 0 {name=XFN1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3560 120 0 0 {name=l29 sig_type=std_logic lab=gn1}
C {devices/lab_pin.sym} 3640 120 0 1 {name=l30 sig_type=std_logic lab=gnb1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 560 0 0 {name=C2[255:0] model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 530 0 0 {name=l31 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 100 590 0 0 {name=l32 sig_type=std_logic lab=bot2}
T {256 x Cu, one instance each for its own mismatch draw} 140 540 0 0 0.25 0.25 {}
C {devices/capa.sym} 900 560 0 0 {name=Cw2
m=1
value=206.8f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 530 0 0 {name=l33 sig_type=std_logic lab=bot2}
C {devices/lab_pin.sym} 900 590 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {wire estimate: plate to substrate 0.8 fF a unit, 2 fF feed} 940 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 480 0 0 {name=MP2
L=0.15
W=64.0
nf=8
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
C {devices/lab_pin.sym} 1820 510 0 1 {name=l35 sig_type=std_logic lab=bot2}
C {devices/lab_pin.sym} 1780 480 0 0 {name=l36 sig_type=std_logic lab=gp2}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l37 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 640 0 0 {name=MN2
L=0.15
W=12.0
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
C {devices/lab_pin.sym} 1820 610 0 1 {name=l39 sig_type=std_logic lab=bot2}
C {devices/lab_pin.sym} 1780 640 0 0 {name=l40 sig_type=std_logic lab=gn2}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 640 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {scaled with the bit, minimum width below 8 Cu} 1860 460 0 0 0.25 0.25 {}
T {scaled with the bit} 1860 620 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_1.sym} 3000 440 0 0 {name=XNAND2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2940 420 0 0 {name=l43 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 2940 460 0 0 {name=l44 sig_type=std_logic lab=gnb2}
C {devices/lab_pin.sym} 3060 440 0 1 {name=l45 sig_type=std_logic lab=pn2}
C {sky130_stdcells/inv_1.sym} 3200 440 0 0 {name=XIP2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3160 440 0 0 {name=l46 sig_type=std_logic lab=pn2}
C {devices/lab_pin.sym} 3240 440 0 1 {name=l47 sig_type=std_logic lab=pnb2}
C {sky130_stdcells/inv_8.sym} 3400 440 0 0 {name=XDP2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3360 440 0 0 {name=l48 sig_type=std_logic lab=pnb2}
C {devices/lab_pin.sym} 3440 440 0 1 {name=l49 sig_type=std_logic lab=gp2}
C {sky130_stdcells/inv_1.sym} 3600 440 0 0 {name=XFP2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3560 440 0 0 {name=l50 sig_type=std_logic lab=gp2}
C {devices/lab_pin.sym} 3640 440 0 1 {name=l51 sig_type=std_logic lab=gpb2}
C {sky130_stdcells/nor2_1.sym} 3000 680 0 0 {name=XNOR2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2940 660 0 0 {name=l52 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 2940 700 0 0 {name=l53 sig_type=std_logic lab=gpb2}
C {devices/lab_pin.sym} 3060 680 0 1 {name=l54 sig_type=std_logic lab=nn2}
C {sky130_stdcells/inv_1.sym} 3200 680 0 0 {name=XIN2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3160 680 0 0 {name=l55 sig_type=std_logic lab=nn2}
C {devices/lab_pin.sym} 3240 680 0 1 {name=l56 sig_type=std_logic lab=nnb2}
C {sky130_stdcells/inv_8.sym} 3400 680 0 0 {name=XDN2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3360 680 0 0 {name=l57 sig_type=std_logic lab=nnb2}
C {devices/lab_pin.sym} 3440 680 0 1 {name=l58 sig_type=std_logic lab=gn2}
C {sky130_stdcells/inv_1.sym} 3600 680 0 0 {name=XFN2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3560 680 0 0 {name=l59 sig_type=std_logic lab=gn2}
C {devices/lab_pin.sym} 3640 680 0 1 {name=l60 sig_type=std_logic lab=gnb2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1120 0 0 {name=C3[127:0] model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1090 0 0 {name=l61 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 100 1150 0 0 {name=l62 sig_type=std_logic lab=bot3}
T {128 x Cu, one instance each for its own mismatch draw} 140 1100 0 0 0.25 0.25 {}
C {devices/capa.sym} 900 1120 0 0 {name=Cw3
m=1
value=104.4f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 1090 0 0 {name=l63 sig_type=std_logic lab=bot3}
C {devices/lab_pin.sym} 900 1150 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {wire estimate: plate to substrate 0.8 fF a unit, 2 fF feed} 940 1100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1040 0 0 {name=MP3
L=0.15
W=32.0
nf=4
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
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l65 sig_type=std_logic lab=bot3}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l66 sig_type=std_logic lab=gp3}
C {devices/lab_pin.sym} 1820 1010 0 1 {name=l67 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1820 1040 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MN3
L=0.15
W=6.0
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
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l69 sig_type=std_logic lab=bot3}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l70 sig_type=std_logic lab=gn3}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {scaled with the bit, minimum width below 8 Cu} 1860 1020 0 0 0.25 0.25 {}
T {scaled with the bit} 1860 1180 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_1.sym} 3000 1000 0 0 {name=XNAND3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2940 980 0 0 {name=l73 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 2940 1020 0 0 {name=l74 sig_type=std_logic lab=gnb3}
C {devices/lab_pin.sym} 3060 1000 0 1 {name=l75 sig_type=std_logic lab=pn3}
C {sky130_stdcells/inv_1.sym} 3200 1000 0 0 {name=XIP3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3160 1000 0 0 {name=l76 sig_type=std_logic lab=pn3}
C {devices/lab_pin.sym} 3240 1000 0 1 {name=l77 sig_type=std_logic lab=pnb3}
C {sky130_stdcells/inv_4.sym} 3400 1000 0 0 {name=XDP3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3360 1000 0 0 {name=l78 sig_type=std_logic lab=pnb3}
C {devices/lab_pin.sym} 3440 1000 0 1 {name=l79 sig_type=std_logic lab=gp3}
C {sky130_stdcells/inv_1.sym} 3600 1000 0 0 {name=XFP3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3560 1000 0 0 {name=l80 sig_type=std_logic lab=gp3}
C {devices/lab_pin.sym} 3640 1000 0 1 {name=l81 sig_type=std_logic lab=gpb3}
C {sky130_stdcells/nor2_1.sym} 3000 1240 0 0 {name=XNOR3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2940 1220 0 0 {name=l82 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 2940 1260 0 0 {name=l83 sig_type=std_logic lab=gpb3}
C {devices/lab_pin.sym} 3060 1240 0 1 {name=l84 sig_type=std_logic lab=nn3}
C {sky130_stdcells/inv_1.sym} 3200 1240 0 0 {name=XIN3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3160 1240 0 0 {name=l85 sig_type=std_logic lab=nn3}
C {devices/lab_pin.sym} 3240 1240 0 1 {name=l86 sig_type=std_logic lab=nnb3}
C {sky130_stdcells/inv_4.sym} 3400 1240 0 0 {name=XDN3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3360 1240 0 0 {name=l87 sig_type=std_logic lab=nnb3}
C {devices/lab_pin.sym} 3440 1240 0 1 {name=l88 sig_type=std_logic lab=gn3}
C {sky130_stdcells/inv_1.sym} 3600 1240 0 0 {name=XFN3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3560 1240 0 0 {name=l89 sig_type=std_logic lab=gn3}
C {devices/lab_pin.sym} 3640 1240 0 1 {name=l90 sig_type=std_logic lab=gnb3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1680 0 0 {name=C4[63:0] model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1650 0 0 {name=l91 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 100 1710 0 0 {name=l92 sig_type=std_logic lab=bot4}
T {64 x Cu, one instance each for its own mismatch draw} 140 1660 0 0 0.25 0.25 {}
C {devices/capa.sym} 900 1680 0 0 {name=Cw4
m=1
value=53.2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 1650 0 0 {name=l93 sig_type=std_logic lab=bot4}
C {devices/lab_pin.sym} 900 1710 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {wire estimate: plate to substrate 0.8 fF a unit, 2 fF feed} 940 1660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1600 0 0 {name=MP4
L=0.15
W=16.0
nf=2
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
C {devices/lab_pin.sym} 1820 1630 0 1 {name=l95 sig_type=std_logic lab=bot4}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l96 sig_type=std_logic lab=gp4}
C {devices/lab_pin.sym} 1820 1570 0 1 {name=l97 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1820 1600 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1760 0 0 {name=MN4
L=0.15
W=3.0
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
C {devices/lab_pin.sym} 1820 1730 0 1 {name=l99 sig_type=std_logic lab=bot4}
C {devices/lab_pin.sym} 1780 1760 0 0 {name=l100 sig_type=std_logic lab=gn4}
C {devices/lab_pin.sym} 1820 1790 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 1760 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {scaled with the bit, minimum width below 8 Cu} 1860 1580 0 0 0.25 0.25 {}
T {scaled with the bit} 1860 1740 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_1.sym} 3000 1560 0 0 {name=XNAND4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2940 1540 0 0 {name=l103 sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} 2940 1580 0 0 {name=l104 sig_type=std_logic lab=gnb4}
C {devices/lab_pin.sym} 3060 1560 0 1 {name=l105 sig_type=std_logic lab=pn4}
C {sky130_stdcells/inv_1.sym} 3200 1560 0 0 {name=XIP4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3160 1560 0 0 {name=l106 sig_type=std_logic lab=pn4}
C {devices/lab_pin.sym} 3240 1560 0 1 {name=l107 sig_type=std_logic lab=pnb4}
C {sky130_stdcells/inv_4.sym} 3400 1560 0 0 {name=XDP4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3360 1560 0 0 {name=l108 sig_type=std_logic lab=pnb4}
C {devices/lab_pin.sym} 3440 1560 0 1 {name=l109 sig_type=std_logic lab=gp4}
C {sky130_stdcells/inv_1.sym} 3600 1560 0 0 {name=XFP4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3560 1560 0 0 {name=l110 sig_type=std_logic lab=gp4}
C {devices/lab_pin.sym} 3640 1560 0 1 {name=l111 sig_type=std_logic lab=gpb4}
C {sky130_stdcells/nor2_1.sym} 3000 1800 0 0 {name=XNOR4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2940 1780 0 0 {name=l112 sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} 2940 1820 0 0 {name=l113 sig_type=std_logic lab=gpb4}
C {devices/lab_pin.sym} 3060 1800 0 1 {name=l114 sig_type=std_logic lab=nn4}
C {sky130_stdcells/inv_1.sym} 3200 1800 0 0 {name=XIN4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3160 1800 0 0 {name=l115 sig_type=std_logic lab=nn4}
C {devices/lab_pin.sym} 3240 1800 0 1 {name=l116 sig_type=std_logic lab=nnb4}
C {sky130_stdcells/inv_4.sym} 3400 1800 0 0 {name=XDN4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3360 1800 0 0 {name=l117 sig_type=std_logic lab=nnb4}
C {devices/lab_pin.sym} 3440 1800 0 1 {name=l118 sig_type=std_logic lab=gn4}
C {sky130_stdcells/inv_1.sym} 3600 1800 0 0 {name=XFN4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3560 1800 0 0 {name=l119 sig_type=std_logic lab=gn4}
C {devices/lab_pin.sym} 3640 1800 0 1 {name=l120 sig_type=std_logic lab=gnb4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2240 0 0 {name=C5[31:0] model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 2210 0 0 {name=l121 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 100 2270 0 0 {name=l122 sig_type=std_logic lab=bot5}
T {32 x Cu, one instance each for its own mismatch draw} 140 2220 0 0 0.25 0.25 {}
C {devices/capa.sym} 900 2240 0 0 {name=Cw5
m=1
value=27.6f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 2210 0 0 {name=l123 sig_type=std_logic lab=bot5}
C {devices/lab_pin.sym} 900 2270 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {wire estimate: plate to substrate 0.8 fF a unit, 2 fF feed} 940 2220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2160 0 0 {name=MP5
L=0.15
W=8.0
nf=2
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
C {devices/lab_pin.sym} 1820 2190 0 1 {name=l125 sig_type=std_logic lab=bot5}
C {devices/lab_pin.sym} 1780 2160 0 0 {name=l126 sig_type=std_logic lab=gp5}
C {devices/lab_pin.sym} 1820 2130 0 1 {name=l127 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1820 2160 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2320 0 0 {name=MN5
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 1820 2290 0 1 {name=l129 sig_type=std_logic lab=bot5}
C {devices/lab_pin.sym} 1780 2320 0 0 {name=l130 sig_type=std_logic lab=gn5}
C {devices/lab_pin.sym} 1820 2350 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 2320 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {scaled with the bit, minimum width below 8 Cu} 1860 2140 0 0 0.25 0.25 {}
T {scaled with the bit} 1860 2300 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_1.sym} 3000 2120 0 0 {name=XNAND5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2940 2100 0 0 {name=l133 sig_type=std_logic lab=B5}
C {devices/lab_pin.sym} 2940 2140 0 0 {name=l134 sig_type=std_logic lab=gnb5}
C {devices/lab_pin.sym} 3060 2120 0 1 {name=l135 sig_type=std_logic lab=pn5}
C {sky130_stdcells/inv_1.sym} 3200 2120 0 0 {name=XIP5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3160 2120 0 0 {name=l136 sig_type=std_logic lab=pn5}
C {devices/lab_pin.sym} 3240 2120 0 1 {name=l137 sig_type=std_logic lab=pnb5}
C {sky130_stdcells/inv_2.sym} 3400 2120 0 0 {name=XDP5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3360 2120 0 0 {name=l138 sig_type=std_logic lab=pnb5}
C {devices/lab_pin.sym} 3440 2120 0 1 {name=l139 sig_type=std_logic lab=gp5}
C {sky130_stdcells/inv_1.sym} 3600 2120 0 0 {name=XFP5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3560 2120 0 0 {name=l140 sig_type=std_logic lab=gp5}
C {devices/lab_pin.sym} 3640 2120 0 1 {name=l141 sig_type=std_logic lab=gpb5}
C {sky130_stdcells/nor2_1.sym} 3000 2360 0 0 {name=XNOR5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2940 2340 0 0 {name=l142 sig_type=std_logic lab=B5}
C {devices/lab_pin.sym} 2940 2380 0 0 {name=l143 sig_type=std_logic lab=gpb5}
C {devices/lab_pin.sym} 3060 2360 0 1 {name=l144 sig_type=std_logic lab=nn5}
C {sky130_stdcells/inv_1.sym} 3200 2360 0 0 {name=XIN5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3160 2360 0 0 {name=l145 sig_type=std_logic lab=nn5}
C {devices/lab_pin.sym} 3240 2360 0 1 {name=l146 sig_type=std_logic lab=nnb5}
C {sky130_stdcells/inv_2.sym} 3400 2360 0 0 {name=XDN5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3360 2360 0 0 {name=l147 sig_type=std_logic lab=nnb5}
C {devices/lab_pin.sym} 3440 2360 0 1 {name=l148 sig_type=std_logic lab=gn5}
C {sky130_stdcells/inv_1.sym} 3600 2360 0 0 {name=XFN5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3560 2360 0 0 {name=l149 sig_type=std_logic lab=gn5}
C {devices/lab_pin.sym} 3640 2360 0 1 {name=l150 sig_type=std_logic lab=gnb5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2800 0 0 {name=C6[15:0] model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 2770 0 0 {name=l151 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 100 2830 0 0 {name=l152 sig_type=std_logic lab=bot6}
T {16 x Cu, one instance each for its own mismatch draw} 140 2780 0 0 0.25 0.25 {}
C {devices/capa.sym} 900 2800 0 0 {name=Cw6
m=1
value=14.8f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 2770 0 0 {name=l153 sig_type=std_logic lab=bot6}
C {devices/lab_pin.sym} 900 2830 0 0 {name=l154 sig_type=std_logic lab=VSS}
T {wire estimate: plate to substrate 0.8 fF a unit, 2 fF feed} 940 2780 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2720 0 0 {name=MP6
L=0.15
W=4.0
nf=2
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
C {devices/lab_pin.sym} 1820 2750 0 1 {name=l155 sig_type=std_logic lab=bot6}
C {devices/lab_pin.sym} 1780 2720 0 0 {name=l156 sig_type=std_logic lab=gp6}
C {devices/lab_pin.sym} 1820 2690 0 1 {name=l157 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1820 2720 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2880 0 0 {name=MN6
L=0.15
W=0.75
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
C {devices/lab_pin.sym} 1820 2850 0 1 {name=l159 sig_type=std_logic lab=bot6}
C {devices/lab_pin.sym} 1780 2880 0 0 {name=l160 sig_type=std_logic lab=gp6}
C {devices/lab_pin.sym} 1820 2910 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 2880 0 1 {name=l162 sig_type=std_logic lab=VSS}
T {scaled with the bit, minimum width below 8 Cu} 1860 2700 0 0 0.25 0.25 {}
T {scaled with the bit} 1860 2860 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 3200 2680 0 0 {name=XIP6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {16 Cu and below: one inverter drives both gates; the crowbar through switches this small is a few fC} 3300 2640 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 3160 2680 0 0 {name=l166 sig_type=std_logic lab=B6}
C {devices/lab_pin.sym} 3240 2680 0 1 {name=l167 sig_type=std_logic lab=gp6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 3360 0 0 {name=C7[7:0] model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 3330 0 0 {name=l181 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 100 3390 0 0 {name=l182 sig_type=std_logic lab=bot7}
T {8 x Cu, one instance each for its own mismatch draw} 140 3340 0 0 0.25 0.25 {}
C {devices/capa.sym} 900 3360 0 0 {name=Cw7
m=1
value=8.4f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 3330 0 0 {name=l183 sig_type=std_logic lab=bot7}
C {devices/lab_pin.sym} 900 3390 0 0 {name=l184 sig_type=std_logic lab=VSS}
T {wire estimate: plate to substrate 0.8 fF a unit, 2 fF feed} 940 3340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3280 0 0 {name=MP7
L=0.15
W=2.0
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
C {devices/lab_pin.sym} 1820 3310 0 1 {name=l185 sig_type=std_logic lab=bot7}
C {devices/lab_pin.sym} 1780 3280 0 0 {name=l186 sig_type=std_logic lab=gp7}
C {devices/lab_pin.sym} 1820 3250 0 1 {name=l187 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1820 3280 0 1 {name=l188 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3440 0 0 {name=MN7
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
C {devices/lab_pin.sym} 1820 3410 0 1 {name=l189 sig_type=std_logic lab=bot7}
C {devices/lab_pin.sym} 1780 3440 0 0 {name=l190 sig_type=std_logic lab=gp7}
C {devices/lab_pin.sym} 1820 3470 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 3440 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {scaled with the bit, minimum width below 8 Cu} 1860 3260 0 0 0.25 0.25 {}
T {scaled with the bit} 1860 3420 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 3200 3240 0 0 {name=XIP7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3160 3240 0 0 {name=l196 sig_type=std_logic lab=B7}
C {devices/lab_pin.sym} 3240 3240 0 1 {name=l197 sig_type=std_logic lab=gp7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 3920 0 0 {name=C8[3:0] model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 3890 0 0 {name=l211 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 100 3950 0 0 {name=l212 sig_type=std_logic lab=bot8}
T {4 x Cu, one instance each for its own mismatch draw} 140 3900 0 0 0.25 0.25 {}
C {devices/capa.sym} 900 3920 0 0 {name=Cw8
m=1
value=5.2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 3890 0 0 {name=l213 sig_type=std_logic lab=bot8}
C {devices/lab_pin.sym} 900 3950 0 0 {name=l214 sig_type=std_logic lab=VSS}
T {wire estimate: plate to substrate 0.8 fF a unit, 2 fF feed} 940 3900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3840 0 0 {name=MP8
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 1820 3870 0 1 {name=l215 sig_type=std_logic lab=bot8}
C {devices/lab_pin.sym} 1780 3840 0 0 {name=l216 sig_type=std_logic lab=gp8}
C {devices/lab_pin.sym} 1820 3810 0 1 {name=l217 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1820 3840 0 1 {name=l218 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 4000 0 0 {name=MN8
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
C {devices/lab_pin.sym} 1820 3970 0 1 {name=l219 sig_type=std_logic lab=bot8}
C {devices/lab_pin.sym} 1780 4000 0 0 {name=l220 sig_type=std_logic lab=gp8}
C {devices/lab_pin.sym} 1820 4030 0 1 {name=l221 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 4000 0 1 {name=l222 sig_type=std_logic lab=VSS}
T {scaled with the bit, minimum width below 8 Cu} 1860 3820 0 0 0.25 0.25 {}
T {scaled with the bit} 1860 3980 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 3200 3800 0 0 {name=XIP8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3160 3800 0 0 {name=l226 sig_type=std_logic lab=B8}
C {devices/lab_pin.sym} 3240 3800 0 1 {name=l227 sig_type=std_logic lab=gp8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 4480 0 0 {name=C9[1:0] model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 4450 0 0 {name=l241 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 100 4510 0 0 {name=l242 sig_type=std_logic lab=bot9}
T {2 x Cu, one instance each for its own mismatch draw} 140 4460 0 0 0.25 0.25 {}
C {devices/capa.sym} 900 4480 0 0 {name=Cw9
m=1
value=3.6f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 4450 0 0 {name=l243 sig_type=std_logic lab=bot9}
C {devices/lab_pin.sym} 900 4510 0 0 {name=l244 sig_type=std_logic lab=VSS}
T {wire estimate: plate to substrate 0.8 fF a unit, 2 fF feed} 940 4460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 4400 0 0 {name=MP9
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 4430 0 1 {name=l245 sig_type=std_logic lab=bot9}
C {devices/lab_pin.sym} 1780 4400 0 0 {name=l246 sig_type=std_logic lab=gp9}
C {devices/lab_pin.sym} 1820 4370 0 1 {name=l247 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1820 4400 0 1 {name=l248 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 4560 0 0 {name=MN9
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
C {devices/lab_pin.sym} 1820 4530 0 1 {name=l249 sig_type=std_logic lab=bot9}
C {devices/lab_pin.sym} 1780 4560 0 0 {name=l250 sig_type=std_logic lab=gp9}
C {devices/lab_pin.sym} 1820 4590 0 1 {name=l251 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 4560 0 1 {name=l252 sig_type=std_logic lab=VSS}
T {scaled with the bit, minimum width below 8 Cu} 1860 4380 0 0 0.25 0.25 {}
T {scaled with the bit} 1860 4540 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 3200 4360 0 0 {name=XIP9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3160 4360 0 0 {name=l256 sig_type=std_logic lab=B9}
C {devices/lab_pin.sym} 3240 4360 0 1 {name=l257 sig_type=std_logic lab=gp9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 5040 0 0 {name=C10 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 5010 0 0 {name=l271 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 100 5070 0 0 {name=l272 sig_type=std_logic lab=bot10}
T {1 x Cu, one instance each for its own mismatch draw} 140 5020 0 0 0.25 0.25 {}
C {devices/capa.sym} 900 5040 0 0 {name=Cw10
m=1
value=2.8f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 5010 0 0 {name=l273 sig_type=std_logic lab=bot10}
C {devices/lab_pin.sym} 900 5070 0 0 {name=l274 sig_type=std_logic lab=VSS}
T {wire estimate: plate to substrate 0.8 fF a unit, 2 fF feed} 940 5020 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 4960 0 0 {name=MP10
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
C {devices/lab_pin.sym} 1820 4990 0 1 {name=l275 sig_type=std_logic lab=bot10}
C {devices/lab_pin.sym} 1780 4960 0 0 {name=l276 sig_type=std_logic lab=gp10}
C {devices/lab_pin.sym} 1820 4930 0 1 {name=l277 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1820 4960 0 1 {name=l278 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 5120 0 0 {name=MN10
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
C {devices/lab_pin.sym} 1820 5090 0 1 {name=l279 sig_type=std_logic lab=bot10}
C {devices/lab_pin.sym} 1780 5120 0 0 {name=l280 sig_type=std_logic lab=gp10}
C {devices/lab_pin.sym} 1820 5150 0 1 {name=l281 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 5120 0 1 {name=l282 sig_type=std_logic lab=VSS}
T {minimum width, 1 Cu} 1860 4940 0 0 0.25 0.25 {}
T {minimum width} 1860 5100 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 3200 4920 0 0 {name=XIP10 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3160 4920 0 0 {name=l286 sig_type=std_logic lab=B10}
C {devices/lab_pin.sym} 3240 4920 0 1 {name=l287 sig_type=std_logic lab=gp10}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 5600 0 0 {name=CT model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 5570 0 0 {name=l301 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 100 5630 0 0 {name=l302 sig_type=std_logic lab=botT}
T {1 x Cu, one instance each for its own mismatch draw} 140 5580 0 0 0.25 0.25 {}
C {devices/capa.sym} 900 5600 0 0 {name=CwT
m=1
value=2.8f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 5570 0 0 {name=l303 sig_type=std_logic lab=botT}
C {devices/lab_pin.sym} 900 5630 0 0 {name=l304 sig_type=std_logic lab=VSS}
T {wire estimate: plate to substrate 0.8 fF a unit, 2 fF feed} 940 5580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 5520 0 0 {name=MPT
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
C {devices/lab_pin.sym} 1820 5550 0 1 {name=l305 sig_type=std_logic lab=botT}
C {devices/lab_pin.sym} 1780 5520 0 0 {name=l306 sig_type=std_logic lab=gpT}
C {devices/lab_pin.sym} 1820 5490 0 1 {name=l307 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1820 5520 0 1 {name=l308 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 5680 0 0 {name=MNT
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
C {devices/lab_pin.sym} 1820 5650 0 1 {name=l309 sig_type=std_logic lab=botT}
C {devices/lab_pin.sym} 1780 5680 0 0 {name=l310 sig_type=std_logic lab=gpT}
C {devices/lab_pin.sym} 1820 5710 0 1 {name=l311 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 5680 0 1 {name=l312 sig_type=std_logic lab=VSS}
T {minimum width, 1 Cu} 1860 5500 0 0 0.25 0.25 {}
T {minimum width} 1860 5660 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 3200 5480 0 0 {name=XIPT VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3160 5480 0 0 {name=l316 sig_type=std_logic lab=TRM}
C {devices/lab_pin.sym} 3240 5480 0 1 {name=l317 sig_type=std_logic lab=gpT}
C {devices/capa.sym} 900 -160 0 0 {name=Cwtop
m=1
value=6f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 -190 0 0 {name=l331 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 900 -130 0 0 {name=l332 sig_type=std_logic lab=VSS}
T {wire estimate: TOP on metal 4 over the shielding bottom plates} 940 -180 0 0 0.25 0.25 {}
T {inv_1 drives both gates of this bit's switch, a few fF} 3300 3200 0 0 0.25 0.25 {}
T {inv_1 drives both gates of this bit's switch, a few fF} 3300 3760 0 0 0.25 0.25 {}
T {inv_1 drives both gates of this bit's switch, a few fF} 3300 4320 0 0 0.25 0.25 {}
T {inv_1 drives both gates of this bit's switch, a few fF} 3300 4880 0 0 0.25 0.25 {}
T {inv_1 drives both gates of this bit's switch, a few fF} 3300 5440 0 0 0.25 0.25 {}
T {XNAND1, nand2_1: gp1 falls only once gn1 is low, so the PMOS waits for the NMOS to open} 3700 -140 0 0 0.2 0.2 {}
T {XIP1, inv_1: restores the polarity ahead of the gate driver} 3700 -110 0 0 0.2 0.2 {}
T {XDP1, inv_8: the 128 um PMOS switch gate, 250 fF in about 1 ns} 3700 -80 0 0 0.2 0.2 {}
T {XFP1, inv_1: reports gp1 to the NOR, one gate load on the switch gate} 3700 -50 0 0 0.2 0.2 {}
T {XNOR1, nor2_1: gn1 rises only once gp1 is high, so the NMOS waits for the PMOS to open} 3700 -20 0 0 0.2 0.2 {}
T {XIN1, inv_1: restores the polarity ahead of the gate driver} 3700 10 0 0 0.2 0.2 {}
T {XDN1, inv_8: the 24 um NMOS switch gate, the same cell as the PMOS side so both paths take the same delay} 3700 40 0 0 0.2 0.2 {}
T {XFN1, inv_1: reports gn1 to the NAND, one gate load on the switch gate} 3700 70 0 0 0.2 0.2 {}
T {XNAND2, nand2_1: gp2 falls only once gn2 is low, so the PMOS waits for the NMOS to open} 3700 420 0 0 0.2 0.2 {}
T {XIP2, inv_1: restores the polarity ahead of the gate driver} 3700 450 0 0 0.2 0.2 {}
T {XDP2, inv_8: the 64 um PMOS switch gate, sized down with the bit} 3700 480 0 0 0.2 0.2 {}
T {XFP2, inv_1: reports gp2 to the NOR, one gate load on the switch gate} 3700 510 0 0 0.2 0.2 {}
T {XNOR2, nor2_1: gn2 rises only once gp2 is high, so the NMOS waits for the PMOS to open} 3700 540 0 0 0.2 0.2 {}
T {XIN2, inv_1: restores the polarity ahead of the gate driver} 3700 570 0 0 0.2 0.2 {}
T {XDN2, inv_8: the 12 um NMOS switch gate, the same cell as the PMOS side so both paths take the same delay} 3700 600 0 0 0.2 0.2 {}
T {XFN2, inv_1: reports gn2 to the NAND, one gate load on the switch gate} 3700 630 0 0 0.2 0.2 {}
T {XNAND3, nand2_1: gp3 falls only once gn3 is low, so the PMOS waits for the NMOS to open} 3700 980 0 0 0.2 0.2 {}
T {XIP3, inv_1: restores the polarity ahead of the gate driver} 3700 1010 0 0 0.2 0.2 {}
T {XDP3, inv_4: the 32 um PMOS switch gate, sized down with the bit} 3700 1040 0 0 0.2 0.2 {}
T {XFP3, inv_1: reports gp3 to the NOR, one gate load on the switch gate} 3700 1070 0 0 0.2 0.2 {}
T {XNOR3, nor2_1: gn3 rises only once gp3 is high, so the NMOS waits for the PMOS to open} 3700 1100 0 0 0.2 0.2 {}
T {XIN3, inv_1: restores the polarity ahead of the gate driver} 3700 1130 0 0 0.2 0.2 {}
T {XDN3, inv_4: the 6 um NMOS switch gate, the same cell as the PMOS side so both paths take the same delay} 3700 1160 0 0 0.2 0.2 {}
T {XFN3, inv_1: reports gn3 to the NAND, one gate load on the switch gate} 3700 1190 0 0 0.2 0.2 {}
T {XNAND4, nand2_1: gp4 falls only once gn4 is low, so the PMOS waits for the NMOS to open} 3700 1540 0 0 0.2 0.2 {}
T {XIP4, inv_1: restores the polarity ahead of the gate driver} 3700 1570 0 0 0.2 0.2 {}
T {XDP4, inv_4: the 16 um PMOS switch gate, sized down with the bit} 3700 1600 0 0 0.2 0.2 {}
T {XFP4, inv_1: reports gp4 to the NOR, one gate load on the switch gate} 3700 1630 0 0 0.2 0.2 {}
T {XNOR4, nor2_1: gn4 rises only once gp4 is high, so the NMOS waits for the PMOS to open} 3700 1660 0 0 0.2 0.2 {}
T {XIN4, inv_1: restores the polarity ahead of the gate driver} 3700 1690 0 0 0.2 0.2 {}
T {XDN4, inv_4: the 3 um NMOS switch gate, the same cell as the PMOS side so both paths take the same delay} 3700 1720 0 0 0.2 0.2 {}
T {XFN4, inv_1: reports gn4 to the NAND, one gate load on the switch gate} 3700 1750 0 0 0.2 0.2 {}
T {XNAND5, nand2_1: gp5 falls only once gn5 is low, so the PMOS waits for the NMOS to open} 3700 2100 0 0 0.2 0.2 {}
T {XIP5, inv_1: restores the polarity ahead of the gate driver} 3700 2130 0 0 0.2 0.2 {}
T {XDP5, inv_2: the 8 um PMOS switch gate, sized down with the bit} 3700 2160 0 0 0.2 0.2 {}
T {XFP5, inv_1: reports gp5 to the NOR, one gate load on the switch gate} 3700 2190 0 0 0.2 0.2 {}
T {XNOR5, nor2_1: gn5 rises only once gp5 is high, so the NMOS waits for the PMOS to open} 3700 2220 0 0 0.2 0.2 {}
T {XIN5, inv_1: restores the polarity ahead of the gate driver} 3700 2250 0 0 0.2 0.2 {}
T {XDN5, inv_2: the 1.5 um NMOS switch gate, the same cell as the PMOS side so both paths take the same delay} 3700 2280 0 0 0.2 0.2 {}
T {XFN5, inv_1: reports gn5 to the NAND, one gate load on the switch gate} 3700 2310 0 0 0.2 0.2 {}
