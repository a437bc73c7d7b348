v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 40 0 0 {name=p1 lab=in}
C {devices/iopin.sym} 40 70 0 0 {name=p2 lab=out}
C {devices/ipin.sym} 40 100 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 40 130 0 0 {name=p4 lab=enb}
C {devices/iopin.sym} 40 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 40 190 0 0 {name=p6 lab=vss}
T {tgate: bootstrapped sampling switch} 40 -180 0 0 0.2 0.2 {}
T {While en is high, CBOOST sits between in and switch_gate, so MSAMPLE sees 0.80 to 0.93 of vdd as gate drive at every input.} 40 -155 0 0 0.2 0.2 {}
T {switch_gate and boost_top then sit above vdd, up to 3.1 V at fast, which puts the gate up to 3.1 V above the body (vss) of} 40 -130 0 0 0.2 0.2 {}
T {MSAMPLE, MINPUT, MPASS_HOLD and MDISCHARGE_TOP. Their gate-source and gate-drain voltages stay within vdd.} 40 -105 0 0 0.2 0.2 {}
T {The nwell of MCHARGE and MPASS is tied to boost_top.} 40 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 300 0 0 {name=MSAMPLE
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 270 0 0 {name=l1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 180 300 0 1 {name=l2 sig_type=std_logic lab=switch_gate}
C {devices/lab_pin.sym} 220 330 0 0 {name=l3 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 220 300 0 0 {name=l4 sig_type=std_logic lab=vss}
T {lvt, 3 um: 0.38 kOhm at slow and 2.8 fF on out. Wider only adds charge injection.} 260 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 420 0 0 {name=MKEEP
L=0.15
W=1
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
C {devices/lab_pin.sym} 220 390 0 0 {name=l5 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 180 420 0 1 {name=l6 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 220 450 0 0 {name=l7 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 220 420 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {holds high inputs while the boost is lost in power-down} 260 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 560 0 0 {name=CBOOST model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 220 530 0 0 {name=l9 sig_type=std_logic lab=boost_top}
C {devices/lab_pin.sym} 220 590 0 0 {name=l10 sig_type=std_logic lab=boost_bottom}
T {8 x 8 um, about 133 fF, ten times the load on switch_gate} 260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MCHARGE
L=0.15
W=2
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
C {devices/lab_pin.sym} 820 270 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 300 0 1 {name=l12 sig_type=std_logic lab=switch_gate}
C {devices/lab_pin.sym} 820 330 0 0 {name=l13 sig_type=std_logic lab=boost_top}
C {devices/lab_pin.sym} 820 300 0 0 {name=l14 sig_type=std_logic lab=boost_top}
T {recharges boost_top to vdd well within the hold} 860 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 420 0 0 {name=MGROUND
L=1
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
C {devices/lab_pin.sym} 820 390 0 0 {name=l15 sig_type=std_logic lab=boost_bottom}
C {devices/lab_pin.sym} 780 420 0 1 {name=l16 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 820 450 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 420 0 0 {name=l18 sig_type=std_logic lab=vss}
T {long and weak, so boost_bottom falls after MSAMPLE is off} 860 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 540 0 0 {name=MINPUT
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
C {devices/lab_pin.sym} 820 510 0 0 {name=l19 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 780 540 0 1 {name=l20 sig_type=std_logic lab=switch_gate}
C {devices/lab_pin.sym} 820 570 0 0 {name=l21 sig_type=std_logic lab=boost_bottom}
C {devices/lab_pin.sym} 820 540 0 0 {name=l22 sig_type=std_logic lab=vss}
T {minimum, little current drawn from in at the hold edge} 860 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=MPASS
L=1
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
C {devices/lab_pin.sym} 1420 270 0 0 {name=l23 sig_type=std_logic lab=boost_top}
C {devices/lab_pin.sym} 1380 300 0 1 {name=l24 sig_type=std_logic lab=pass_gate}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l25 sig_type=std_logic lab=switch_gate}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l26 sig_type=std_logic lab=boost_top}
T {L 1: switch_gate rises over 1 to 2.5 ns, and the hold edge draws little from boost_top} 1460 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 420 0 0 {name=MPASS_ON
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
C {devices/lab_pin.sym} 1420 390 0 0 {name=l27 sig_type=std_logic lab=pass_gate}
C {devices/lab_pin.sym} 1380 420 0 1 {name=l28 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1420 450 0 0 {name=l29 sig_type=std_logic lab=boost_bottom}
C {devices/lab_pin.sym} 1420 420 0 0 {name=l30 sig_type=std_logic lab=vss}
T {minimum, small kick on boost_bottom} 1460 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 540 0 0 {name=MPASS_HOLD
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
C {devices/lab_pin.sym} 1420 510 0 0 {name=l31 sig_type=std_logic lab=pass_gate}
C {devices/lab_pin.sym} 1380 540 0 1 {name=l32 sig_type=std_logic lab=switch_gate}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l33 sig_type=std_logic lab=boost_bottom}
C {devices/lab_pin.sym} 1420 540 0 0 {name=l34 sig_type=std_logic lab=vss}
T {minimum, holds pass_gate at in once en no longer can} 1460 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 660 0 0 {name=MPASS_OFF
L=0.35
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
C {devices/lab_pin.sym} 1420 630 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 660 0 1 {name=l36 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1420 690 0 0 {name=l37 sig_type=std_logic lab=pass_gate}
C {devices/lab_pin.sym} 1420 660 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {L 0.35: its leakage must stay below that of MGROUND, or a long power-down at fast leaves switch_gate near vss} 1460 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MDISCHARGE_TOP
L=0.15
W=1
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
C {devices/lab_pin.sym} 2020 270 0 0 {name=l39 sig_type=std_logic lab=switch_gate}
C {devices/lab_pin.sym} 1980 300 0 1 {name=l40 sig_type=std_logic lab=boost_top}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l41 sig_type=std_logic lab=stack_upper}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l42 sig_type=std_logic lab=vss}
T {gate on boost_top, so stack_upper follows switch_gate while tracking} 2060 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 420 0 0 {name=MDISCHARGE_MID
L=0.15
W=1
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
C {devices/lab_pin.sym} 2020 390 0 0 {name=l43 sig_type=std_logic lab=stack_upper}
C {devices/lab_pin.sym} 1980 420 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 450 0 0 {name=l45 sig_type=std_logic lab=stack_lower}
C {devices/lab_pin.sym} 2020 420 0 0 {name=l46 sig_type=std_logic lab=vss}
T {gate at vdd, so MDISCHARGE never sees more than vdd. 1 um, so it does not slow the fall.} 2060 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 540 0 0 {name=MDISCHARGE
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
C {devices/lab_pin.sym} 2020 510 0 0 {name=l47 sig_type=std_logic lab=stack_lower}
C {devices/lab_pin.sym} 1980 540 0 1 {name=l48 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 540 0 0 {name=l50 sig_type=std_logic lab=vss}
T {minimum, sets the fall of switch_gate at about 1 ns} 2060 570 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 700 0 0 {name=CWIN m=1 value=10f}
C {devices/lab_pin.sym} 2000 670 0 0 {name=l51 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 2000 730 0 0 {name=l52 sig_type=std_logic lab=vss}
T {input route} 2040 730 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 820 0 0 {name=CWGATE m=1 value=3f}
C {devices/lab_pin.sym} 2000 790 0 0 {name=l53 sig_type=std_logic lab=switch_gate}
C {devices/lab_pin.sym} 2000 850 0 0 {name=l54 sig_type=std_logic lab=vss}
T {switch_gate route} 2040 850 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 940 0 0 {name=CWTOP m=1 value=4f}
C {devices/lab_pin.sym} 2000 910 0 0 {name=l55 sig_type=std_logic lab=boost_top}
C {devices/lab_pin.sym} 2000 970 0 0 {name=l56 sig_type=std_logic lab=vss}
T {nwell of MCHARGE and MPASS, and route} 2040 970 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 1060 0 0 {name=CWBOTTOM m=1 value=3f}
C {devices/lab_pin.sym} 2000 1030 0 0 {name=l57 sig_type=std_logic lab=boost_bottom}
C {devices/lab_pin.sym} 2000 1090 0 0 {name=l58 sig_type=std_logic lab=vss}
T {bottom plate to substrate, and route} 2040 1090 0 0 0.2 0.2 {}
