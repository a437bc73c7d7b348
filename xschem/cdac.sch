v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 40 0 0 {name=p1 lab=top}
C {devices/ipin.sym} 40 70 0 0 {name=p2 lab=vref}
C {devices/iopin.sym} 40 100 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} 40 130 0 0 {name=p4 lab=sw_a1}
C {devices/ipin.sym} 40 160 0 0 {name=p5 lab=sw_a2}
C {devices/ipin.sym} 40 190 0 0 {name=p6 lab=sw_a3}
C {devices/ipin.sym} 40 220 0 0 {name=p7 lab=sw_a4}
C {devices/ipin.sym} 40 250 0 0 {name=p8 lab=sw_a5}
C {devices/ipin.sym} 40 280 0 0 {name=p9 lab=sw_a6}
C {devices/ipin.sym} 40 310 0 0 {name=p10 lab=sw_a7}
C {devices/ipin.sym} 40 340 0 0 {name=p11 lab=sw_a8}
C {devices/ipin.sym} 40 370 0 0 {name=p12 lab=sw_a9}
C {devices/ipin.sym} 40 400 0 0 {name=p13 lab=sw_b1}
C {devices/ipin.sym} 40 430 0 0 {name=p14 lab=sw_b2}
C {devices/ipin.sym} 40 460 0 0 {name=p15 lab=sw_b3}
C {devices/ipin.sym} 40 490 0 0 {name=p16 lab=sw_b4}
C {devices/ipin.sym} 40 520 0 0 {name=p17 lab=sw_b5}
C {devices/ipin.sym} 40 550 0 0 {name=p18 lab=sw_b6}
C {devices/ipin.sym} 40 580 0 0 {name=p19 lab=sw_b7}
C {devices/ipin.sym} 40 610 0 0 {name=p20 lab=sw_b8}
C {devices/ipin.sym} 40 640 0 0 {name=p21 lab=sw_b9}
C {devices/ipin.sym} 40 670 0 0 {name=p22 lab=sw_l}
T {cdac: one side of the array} 40 -120 0 0 0.2 0.2 {}
T {Units are 1.35 x 1.35 um. mult is written into the netlist so the model draws one sigma per group.} 40 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=CA1 model=cap_mim_m3_1 W=1.35 L=1.35 MF=120 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 200 170 0 0 {name=l1 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 200 230 0 0 {name=l2 sig_type=std_logic lab=bot_a1}
T {120 units, reset at vref} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 200 0 0 {name=MPA1
L=0.15
W=16.8
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 230 0 0 {name=l3 sig_type=std_logic lab=bot_a1}
C {devices/lab_pin.sym} 660 200 0 1 {name=l4 sig_type=std_logic lab=sw_a1}
C {devices/lab_pin.sym} 700 170 0 0 {name=l5 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 700 200 0 0 {name=l6 sig_type=std_logic lab=vref}
T {pull-up, 0.14 um a unit for 5 ns at slow} 740 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 200 0 0 {name=MNA1
L=0.15
W=3.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 170 0 0 {name=l7 sig_type=std_logic lab=bot_a1}
C {devices/lab_pin.sym} 1140 200 0 1 {name=l8 sig_type=std_logic lab=sw_a1}
C {devices/lab_pin.sym} 1180 230 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l10 sig_type=std_logic lab=vss}
T {pull-down, 0.03 um a unit} 1220 240 0 0 0.2 0.2 {}
C {devices/capa.sym} 1640 200 0 0 {name=CWA1 m=1 value=15f}
C {devices/lab_pin.sym} 1640 170 0 0 {name=l11 sig_type=std_logic lab=bot_a1}
C {devices/lab_pin.sym} 1640 230 0 0 {name=l12 sig_type=std_logic lab=vss}
T {bottom-plate wiring} 1680 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 420 0 0 {name=CB1 model=cap_mim_m3_1 W=1.35 L=1.35 MF=120 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 200 390 0 0 {name=l13 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 200 450 0 0 {name=l14 sig_type=std_logic lab=bot_b1}
T {120 units, reset at vss} 240 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 420 0 0 {name=MPB1
L=0.15
W=16.8
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 450 0 0 {name=l15 sig_type=std_logic lab=bot_b1}
C {devices/lab_pin.sym} 660 420 0 1 {name=l16 sig_type=std_logic lab=sw_b1}
C {devices/lab_pin.sym} 700 390 0 0 {name=l17 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 700 420 0 0 {name=l18 sig_type=std_logic lab=vref}
T {pull-up, 0.14 um a unit for 5 ns at slow} 740 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 420 0 0 {name=MNB1
L=0.15
W=3.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 390 0 0 {name=l19 sig_type=std_logic lab=bot_b1}
C {devices/lab_pin.sym} 1140 420 0 1 {name=l20 sig_type=std_logic lab=sw_b1}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 420 0 0 {name=l22 sig_type=std_logic lab=vss}
T {pull-down, 0.03 um a unit} 1220 460 0 0 0.2 0.2 {}
C {devices/capa.sym} 1640 420 0 0 {name=CWB1 m=1 value=15f}
C {devices/lab_pin.sym} 1640 390 0 0 {name=l23 sig_type=std_logic lab=bot_b1}
C {devices/lab_pin.sym} 1640 450 0 0 {name=l24 sig_type=std_logic lab=vss}
T {bottom-plate wiring} 1680 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 640 0 0 {name=CA2 model=cap_mim_m3_1 W=1.35 L=1.35 MF=64 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 200 610 0 0 {name=l25 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 200 670 0 0 {name=l26 sig_type=std_logic lab=bot_a2}
T {64 units, reset at vref} 240 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 640 0 0 {name=MPA2
L=0.15
W=8.96
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 670 0 0 {name=l27 sig_type=std_logic lab=bot_a2}
C {devices/lab_pin.sym} 660 640 0 1 {name=l28 sig_type=std_logic lab=sw_a2}
C {devices/lab_pin.sym} 700 610 0 0 {name=l29 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 700 640 0 0 {name=l30 sig_type=std_logic lab=vref}
T {pull-up, 0.14 um a unit for 5 ns at slow} 740 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 640 0 0 {name=MNA2
L=0.15
W=1.92
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 610 0 0 {name=l31 sig_type=std_logic lab=bot_a2}
C {devices/lab_pin.sym} 1140 640 0 1 {name=l32 sig_type=std_logic lab=sw_a2}
C {devices/lab_pin.sym} 1180 670 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l34 sig_type=std_logic lab=vss}
T {pull-down, 0.03 um a unit} 1220 680 0 0 0.2 0.2 {}
C {devices/capa.sym} 1640 640 0 0 {name=CWA2 m=1 value=8f}
C {devices/lab_pin.sym} 1640 610 0 0 {name=l35 sig_type=std_logic lab=bot_a2}
C {devices/lab_pin.sym} 1640 670 0 0 {name=l36 sig_type=std_logic lab=vss}
T {bottom-plate wiring} 1680 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 860 0 0 {name=CB2 model=cap_mim_m3_1 W=1.35 L=1.35 MF=64 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 200 830 0 0 {name=l37 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 200 890 0 0 {name=l38 sig_type=std_logic lab=bot_b2}
T {64 units, reset at vss} 240 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 860 0 0 {name=MPB2
L=0.15
W=8.96
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 890 0 0 {name=l39 sig_type=std_logic lab=bot_b2}
C {devices/lab_pin.sym} 660 860 0 1 {name=l40 sig_type=std_logic lab=sw_b2}
C {devices/lab_pin.sym} 700 830 0 0 {name=l41 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 700 860 0 0 {name=l42 sig_type=std_logic lab=vref}
T {pull-up, 0.14 um a unit for 5 ns at slow} 740 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 860 0 0 {name=MNB2
L=0.15
W=1.92
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 830 0 0 {name=l43 sig_type=std_logic lab=bot_b2}
C {devices/lab_pin.sym} 1140 860 0 1 {name=l44 sig_type=std_logic lab=sw_b2}
C {devices/lab_pin.sym} 1180 890 0 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 860 0 0 {name=l46 sig_type=std_logic lab=vss}
T {pull-down, 0.03 um a unit} 1220 900 0 0 0.2 0.2 {}
C {devices/capa.sym} 1640 860 0 0 {name=CWB2 m=1 value=8f}
C {devices/lab_pin.sym} 1640 830 0 0 {name=l47 sig_type=std_logic lab=bot_b2}
C {devices/lab_pin.sym} 1640 890 0 0 {name=l48 sig_type=std_logic lab=vss}
T {bottom-plate wiring} 1680 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1080 0 0 {name=CA3 model=cap_mim_m3_1 W=1.35 L=1.35 MF=32 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 200 1050 0 0 {name=l49 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 200 1110 0 0 {name=l50 sig_type=std_logic lab=bot_a3}
T {32 units, reset at vref} 240 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 1080 0 0 {name=MPA3
L=0.15
W=4.48
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 1110 0 0 {name=l51 sig_type=std_logic lab=bot_a3}
C {devices/lab_pin.sym} 660 1080 0 1 {name=l52 sig_type=std_logic lab=sw_a3}
C {devices/lab_pin.sym} 700 1050 0 0 {name=l53 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 700 1080 0 0 {name=l54 sig_type=std_logic lab=vref}
T {pull-up, 0.14 um a unit for 5 ns at slow} 740 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1080 0 0 {name=MNA3
L=0.15
W=0.96
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 1050 0 0 {name=l55 sig_type=std_logic lab=bot_a3}
C {devices/lab_pin.sym} 1140 1080 0 1 {name=l56 sig_type=std_logic lab=sw_a3}
C {devices/lab_pin.sym} 1180 1110 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 1080 0 0 {name=l58 sig_type=std_logic lab=vss}
T {pull-down, 0.03 um a unit} 1220 1120 0 0 0.2 0.2 {}
C {devices/capa.sym} 1640 1080 0 0 {name=CWA3 m=1 value=4f}
C {devices/lab_pin.sym} 1640 1050 0 0 {name=l59 sig_type=std_logic lab=bot_a3}
C {devices/lab_pin.sym} 1640 1110 0 0 {name=l60 sig_type=std_logic lab=vss}
T {bottom-plate wiring} 1680 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1300 0 0 {name=CB3 model=cap_mim_m3_1 W=1.35 L=1.35 MF=32 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 200 1270 0 0 {name=l61 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 200 1330 0 0 {name=l62 sig_type=std_logic lab=bot_b3}
T {32 units, reset at vss} 240 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 1300 0 0 {name=MPB3
L=0.15
W=4.48
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 1330 0 0 {name=l63 sig_type=std_logic lab=bot_b3}
C {devices/lab_pin.sym} 660 1300 0 1 {name=l64 sig_type=std_logic lab=sw_b3}
C {devices/lab_pin.sym} 700 1270 0 0 {name=l65 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 700 1300 0 0 {name=l66 sig_type=std_logic lab=vref}
T {pull-up, 0.14 um a unit for 5 ns at slow} 740 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1300 0 0 {name=MNB3
L=0.15
W=0.96
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 1270 0 0 {name=l67 sig_type=std_logic lab=bot_b3}
C {devices/lab_pin.sym} 1140 1300 0 1 {name=l68 sig_type=std_logic lab=sw_b3}
C {devices/lab_pin.sym} 1180 1330 0 0 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l70 sig_type=std_logic lab=vss}
T {pull-down, 0.03 um a unit} 1220 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1640 1300 0 0 {name=CWB3 m=1 value=4f}
C {devices/lab_pin.sym} 1640 1270 0 0 {name=l71 sig_type=std_logic lab=bot_b3}
C {devices/lab_pin.sym} 1640 1330 0 0 {name=l72 sig_type=std_logic lab=vss}
T {bottom-plate wiring} 1680 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1520 0 0 {name=CA4 model=cap_mim_m3_1 W=1.35 L=1.35 MF=16 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 200 1490 0 0 {name=l73 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 200 1550 0 0 {name=l74 sig_type=std_logic lab=bot_a4}
T {16 units, reset at vref} 240 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 1520 0 0 {name=MPA4
L=0.15
W=2.24
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 1550 0 0 {name=l75 sig_type=std_logic lab=bot_a4}
C {devices/lab_pin.sym} 660 1520 0 1 {name=l76 sig_type=std_logic lab=sw_a4}
C {devices/lab_pin.sym} 700 1490 0 0 {name=l77 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 700 1520 0 0 {name=l78 sig_type=std_logic lab=vref}
T {pull-up, 0.14 um a unit for 5 ns at slow} 740 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1520 0 0 {name=MNA4
L=0.15
W=0.48
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 1490 0 0 {name=l79 sig_type=std_logic lab=bot_a4}
C {devices/lab_pin.sym} 1140 1520 0 1 {name=l80 sig_type=std_logic lab=sw_a4}
C {devices/lab_pin.sym} 1180 1550 0 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 1520 0 0 {name=l82 sig_type=std_logic lab=vss}
T {pull-down, 0.03 um a unit} 1220 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 1520 0 0 {name=CB4 model=cap_mim_m3_1 W=1.35 L=1.35 MF=16 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 1640 1490 0 0 {name=l83 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1640 1550 0 0 {name=l84 sig_type=std_logic lab=bot_b4}
T {16 units, reset at vss} 1680 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1740 0 0 {name=MPB4
L=0.15
W=2.24
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1770 0 0 {name=l85 sig_type=std_logic lab=bot_b4}
C {devices/lab_pin.sym} 180 1740 0 1 {name=l86 sig_type=std_logic lab=sw_b4}
C {devices/lab_pin.sym} 220 1710 0 0 {name=l87 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 220 1740 0 0 {name=l88 sig_type=std_logic lab=vref}
T {pull-up, 0.14 um a unit for 5 ns at slow} 260 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1740 0 0 {name=MNB4
L=0.15
W=0.48
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 1710 0 0 {name=l89 sig_type=std_logic lab=bot_b4}
C {devices/lab_pin.sym} 660 1740 0 1 {name=l90 sig_type=std_logic lab=sw_b4}
C {devices/lab_pin.sym} 700 1770 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 1740 0 0 {name=l92 sig_type=std_logic lab=vss}
T {pull-down, 0.03 um a unit} 740 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 1740 0 0 {name=CA5 model=cap_mim_m3_1 W=1.35 L=1.35 MF=8 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 1160 1710 0 0 {name=l93 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1160 1770 0 0 {name=l94 sig_type=std_logic lab=bot_a5}
T {8 units, reset at vref} 1200 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 1740 0 0 {name=MPA5
L=0.15
W=1.12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 1770 0 0 {name=l95 sig_type=std_logic lab=bot_a5}
C {devices/lab_pin.sym} 1620 1740 0 1 {name=l96 sig_type=std_logic lab=sw_a5}
C {devices/lab_pin.sym} 1660 1710 0 0 {name=l97 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1660 1740 0 0 {name=l98 sig_type=std_logic lab=vref}
T {pull-up, 0.14 um a unit for 5 ns at slow} 1700 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1960 0 0 {name=MNA5
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1930 0 0 {name=l99 sig_type=std_logic lab=bot_a5}
C {devices/lab_pin.sym} 180 1960 0 1 {name=l100 sig_type=std_logic lab=sw_a5}
C {devices/lab_pin.sym} 220 1990 0 0 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1960 0 0 {name=l102 sig_type=std_logic lab=vss}
T {minimum} 260 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 1960 0 0 {name=CB5 model=cap_mim_m3_1 W=1.35 L=1.35 MF=8 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 680 1930 0 0 {name=l103 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 680 1990 0 0 {name=l104 sig_type=std_logic lab=bot_b5}
T {8 units, reset at vss} 720 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1960 0 0 {name=MPB5
L=0.15
W=1.12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 1990 0 0 {name=l105 sig_type=std_logic lab=bot_b5}
C {devices/lab_pin.sym} 1140 1960 0 1 {name=l106 sig_type=std_logic lab=sw_b5}
C {devices/lab_pin.sym} 1180 1930 0 0 {name=l107 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1180 1960 0 0 {name=l108 sig_type=std_logic lab=vref}
T {pull-up, 0.14 um a unit for 5 ns at slow} 1220 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1960 0 0 {name=MNB5
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 1930 0 0 {name=l109 sig_type=std_logic lab=bot_b5}
C {devices/lab_pin.sym} 1620 1960 0 1 {name=l110 sig_type=std_logic lab=sw_b5}
C {devices/lab_pin.sym} 1660 1990 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 1960 0 0 {name=l112 sig_type=std_logic lab=vss}
T {minimum} 1700 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2180 0 0 {name=CA6 model=cap_mim_m3_1 W=1.35 L=1.35 MF=8 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 200 2150 0 0 {name=l113 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 200 2210 0 0 {name=l114 sig_type=std_logic lab=bot_a6}
T {8 units, reset at vref} 240 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 2180 0 0 {name=MPA6
L=0.15
W=1.12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 2210 0 0 {name=l115 sig_type=std_logic lab=bot_a6}
C {devices/lab_pin.sym} 660 2180 0 1 {name=l116 sig_type=std_logic lab=sw_a6}
C {devices/lab_pin.sym} 700 2150 0 0 {name=l117 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 700 2180 0 0 {name=l118 sig_type=std_logic lab=vref}
T {pull-up, 0.14 um a unit for 5 ns at slow} 740 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 2180 0 0 {name=MNA6
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 2150 0 0 {name=l119 sig_type=std_logic lab=bot_a6}
C {devices/lab_pin.sym} 1140 2180 0 1 {name=l120 sig_type=std_logic lab=sw_a6}
C {devices/lab_pin.sym} 1180 2210 0 0 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 2180 0 0 {name=l122 sig_type=std_logic lab=vss}
T {minimum} 1220 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 2180 0 0 {name=CB6 model=cap_mim_m3_1 W=1.35 L=1.35 MF=8 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 1640 2150 0 0 {name=l123 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1640 2210 0 0 {name=l124 sig_type=std_logic lab=bot_b6}
T {8 units, reset at vss} 1680 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2400 0 0 {name=MPB6
L=0.15
W=1.12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 2430 0 0 {name=l125 sig_type=std_logic lab=bot_b6}
C {devices/lab_pin.sym} 180 2400 0 1 {name=l126 sig_type=std_logic lab=sw_b6}
C {devices/lab_pin.sym} 220 2370 0 0 {name=l127 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 220 2400 0 0 {name=l128 sig_type=std_logic lab=vref}
T {pull-up, 0.14 um a unit for 5 ns at slow} 260 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 2400 0 0 {name=MNB6
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 2370 0 0 {name=l129 sig_type=std_logic lab=bot_b6}
C {devices/lab_pin.sym} 660 2400 0 1 {name=l130 sig_type=std_logic lab=sw_b6}
C {devices/lab_pin.sym} 700 2430 0 0 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 2400 0 0 {name=l132 sig_type=std_logic lab=vss}
T {minimum} 740 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 2400 0 0 {name=CA7 model=cap_mim_m3_1 W=1.35 L=1.35 MF=4 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 1160 2370 0 0 {name=l133 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1160 2430 0 0 {name=l134 sig_type=std_logic lab=bot_a7}
T {4 units, reset at vref} 1200 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 2400 0 0 {name=MPA7
L=0.15
W=0.56
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 2430 0 0 {name=l135 sig_type=std_logic lab=bot_a7}
C {devices/lab_pin.sym} 1620 2400 0 1 {name=l136 sig_type=std_logic lab=sw_a7}
C {devices/lab_pin.sym} 1660 2370 0 0 {name=l137 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1660 2400 0 0 {name=l138 sig_type=std_logic lab=vref}
T {pull-up, 0.14 um a unit for 5 ns at slow} 1700 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2620 0 0 {name=MNA7
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 2590 0 0 {name=l139 sig_type=std_logic lab=bot_a7}
C {devices/lab_pin.sym} 180 2620 0 1 {name=l140 sig_type=std_logic lab=sw_a7}
C {devices/lab_pin.sym} 220 2650 0 0 {name=l141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 2620 0 0 {name=l142 sig_type=std_logic lab=vss}
T {minimum} 260 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 2620 0 0 {name=CB7 model=cap_mim_m3_1 W=1.35 L=1.35 MF=4 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 680 2590 0 0 {name=l143 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 680 2650 0 0 {name=l144 sig_type=std_logic lab=bot_b7}
T {4 units, reset at vss} 720 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 2620 0 0 {name=MPB7
L=0.15
W=0.56
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 2650 0 0 {name=l145 sig_type=std_logic lab=bot_b7}
C {devices/lab_pin.sym} 1140 2620 0 1 {name=l146 sig_type=std_logic lab=sw_b7}
C {devices/lab_pin.sym} 1180 2590 0 0 {name=l147 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1180 2620 0 0 {name=l148 sig_type=std_logic lab=vref}
T {pull-up, 0.14 um a unit for 5 ns at slow} 1220 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 2620 0 0 {name=MNB7
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 2590 0 0 {name=l149 sig_type=std_logic lab=bot_b7}
C {devices/lab_pin.sym} 1620 2620 0 1 {name=l150 sig_type=std_logic lab=sw_b7}
C {devices/lab_pin.sym} 1660 2650 0 0 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 2620 0 0 {name=l152 sig_type=std_logic lab=vss}
T {minimum} 1700 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2840 0 0 {name=CA8 model=cap_mim_m3_1 W=1.35 L=1.35 MF=2 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 200 2810 0 0 {name=l153 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 200 2870 0 0 {name=l154 sig_type=std_logic lab=bot_a8}
T {2 units, reset at vref} 240 2880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 2840 0 0 {name=MPA8
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 2870 0 0 {name=l155 sig_type=std_logic lab=bot_a8}
C {devices/lab_pin.sym} 660 2840 0 1 {name=l156 sig_type=std_logic lab=sw_a8}
C {devices/lab_pin.sym} 700 2810 0 0 {name=l157 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 700 2840 0 0 {name=l158 sig_type=std_logic lab=vref}
T {minimum} 740 2880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 2840 0 0 {name=MNA8
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 2810 0 0 {name=l159 sig_type=std_logic lab=bot_a8}
C {devices/lab_pin.sym} 1140 2840 0 1 {name=l160 sig_type=std_logic lab=sw_a8}
C {devices/lab_pin.sym} 1180 2870 0 0 {name=l161 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 2840 0 0 {name=l162 sig_type=std_logic lab=vss}
T {minimum} 1220 2880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 2840 0 0 {name=CB8 model=cap_mim_m3_1 W=1.35 L=1.35 MF=2 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 1640 2810 0 0 {name=l163 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1640 2870 0 0 {name=l164 sig_type=std_logic lab=bot_b8}
T {2 units, reset at vss} 1680 2880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3060 0 0 {name=MPB8
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 3090 0 0 {name=l165 sig_type=std_logic lab=bot_b8}
C {devices/lab_pin.sym} 180 3060 0 1 {name=l166 sig_type=std_logic lab=sw_b8}
C {devices/lab_pin.sym} 220 3030 0 0 {name=l167 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 220 3060 0 0 {name=l168 sig_type=std_logic lab=vref}
T {minimum} 260 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 3060 0 0 {name=MNB8
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 3030 0 0 {name=l169 sig_type=std_logic lab=bot_b8}
C {devices/lab_pin.sym} 660 3060 0 1 {name=l170 sig_type=std_logic lab=sw_b8}
C {devices/lab_pin.sym} 700 3090 0 0 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 3060 0 0 {name=l172 sig_type=std_logic lab=vss}
T {minimum} 740 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 3060 0 0 {name=CA9 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 1160 3030 0 0 {name=l173 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1160 3090 0 0 {name=l174 sig_type=std_logic lab=bot_a9}
T {1 units, reset at vref} 1200 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 3060 0 0 {name=MPA9
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 3090 0 0 {name=l175 sig_type=std_logic lab=bot_a9}
C {devices/lab_pin.sym} 1620 3060 0 1 {name=l176 sig_type=std_logic lab=sw_a9}
C {devices/lab_pin.sym} 1660 3030 0 0 {name=l177 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1660 3060 0 0 {name=l178 sig_type=std_logic lab=vref}
T {minimum} 1700 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3280 0 0 {name=MNA9
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 3250 0 0 {name=l179 sig_type=std_logic lab=bot_a9}
C {devices/lab_pin.sym} 180 3280 0 1 {name=l180 sig_type=std_logic lab=sw_a9}
C {devices/lab_pin.sym} 220 3310 0 0 {name=l181 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 3280 0 0 {name=l182 sig_type=std_logic lab=vss}
T {minimum} 260 3320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 3280 0 0 {name=CB9 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 680 3250 0 0 {name=l183 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 680 3310 0 0 {name=l184 sig_type=std_logic lab=bot_b9}
T {1 units, reset at vss} 720 3320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 3280 0 0 {name=MPB9
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 3310 0 0 {name=l185 sig_type=std_logic lab=bot_b9}
C {devices/lab_pin.sym} 1140 3280 0 1 {name=l186 sig_type=std_logic lab=sw_b9}
C {devices/lab_pin.sym} 1180 3250 0 0 {name=l187 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1180 3280 0 0 {name=l188 sig_type=std_logic lab=vref}
T {minimum} 1220 3320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 3280 0 0 {name=MNB9
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 3250 0 0 {name=l189 sig_type=std_logic lab=bot_b9}
C {devices/lab_pin.sym} 1620 3280 0 1 {name=l190 sig_type=std_logic lab=sw_b9}
C {devices/lab_pin.sym} 1660 3310 0 0 {name=l191 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 3280 0 0 {name=l192 sig_type=std_logic lab=vss}
T {minimum} 1700 3320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 3500 0 0 {name=CL model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 200 3470 0 0 {name=l193 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 200 3530 0 0 {name=l194 sig_type=std_logic lab=bot_l}
T {1 units, reset at vref} 240 3540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 3500 0 0 {name=MPL
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 3530 0 0 {name=l195 sig_type=std_logic lab=bot_l}
C {devices/lab_pin.sym} 660 3500 0 1 {name=l196 sig_type=std_logic lab=sw_l}
C {devices/lab_pin.sym} 700 3470 0 0 {name=l197 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 700 3500 0 0 {name=l198 sig_type=std_logic lab=vref}
T {minimum} 740 3540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 3500 0 0 {name=MNL
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 3470 0 0 {name=l199 sig_type=std_logic lab=bot_l}
C {devices/lab_pin.sym} 1140 3500 0 1 {name=l200 sig_type=std_logic lab=sw_l}
C {devices/lab_pin.sym} 1180 3530 0 0 {name=l201 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 3500 0 0 {name=l202 sig_type=std_logic lab=vss}
T {minimum} 1220 3540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 3500 0 0 {name=CDUMMY model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 1640 3470 0 0 {name=l203 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1640 3530 0 0 {name=l204 sig_type=std_logic lab=vss}
T {dummy, bottom tied to vss} 1680 3540 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 3720 0 0 {name=CWTOP m=1 value=25f}
C {devices/lab_pin.sym} 200 3690 0 0 {name=l205 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 200 3750 0 0 {name=l206 sig_type=std_logic lab=vss}
T {top net across the array, keep Cp small} 240 3760 0 0 0.2 0.2 {}
