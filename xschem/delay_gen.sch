v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 40 0 0 {name=p1 lab=start}
C {devices/ipin.sym} 40 70 0 0 {name=p2 lab=pd}
C {devices/opin.sym} 40 100 0 0 {name=p3 lab=ln_en}
C {devices/opin.sym} 40 130 0 0 {name=p4 lab=trig}
C {devices/opin.sym} 40 160 0 0 {name=p5 lab=vmid}
C {devices/iopin.sym} 40 190 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 40 220 0 0 {name=p7 lab=vss}
T {delay_gen: starved delay chain with a replica-biased low-power window} 40 -180 0 0 0.2 0.2 {}
T {Only the rising start is starved. The falling start resets every stage through unstarved devices.} 40 -150 0 0 0.2 0.2 {}
T {T1 is a stage starved from a replica of the FIA stack (pmos and lvt nmos diodes in series) and a stage starved by a triode nmos at full gate drive.} 40 -120 0 0 0.2 0.2 {}
T {Neither stage uses the poly resistor, so T1 follows the transistors and the supply as the FIA does. The two window stages are starved from the resistor bias.} 40 -90 0 0 0.2 0.2 {}
T {vmid is taken from a second resistor leg into a long diode near its zero-TC bias. pd cuts every static current and ties every bias gate and vmid to vss.} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MPDBP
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
C {devices/lab_pin.sym} 220 230 0 0 {name=l0 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 180 200 0 1 {name=l1 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 220 170 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 200 0 0 {name=l3 sig_type=std_logic lab=vdd}
T {pd inverter, minimum} 260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 200 0 0 {name=MPDBN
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
C {devices/lab_pin.sym} 640 170 0 0 {name=l4 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 600 200 0 1 {name=l5 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 640 230 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 200 0 0 {name=l7 sig_type=std_logic lab=vss}
T {pd inverter, minimum} 680 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=MPSW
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
C {devices/lab_pin.sym} 1060 230 0 0 {name=l8 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l9 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1060 170 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l11 sig_type=std_logic lab=vdd}
T {pd switch, cuts both resistor legs} 1100 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 200 0 0 {name=R1
W=0.35
L=1400
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1460 170 0 0 {name=l12 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l13 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1440 200 0 1 {name=l14 sig_type=std_logic lab=vss}
T {0.8 uA at typical, 1.4 MOhm} 1500 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 200 0 0 {name=MB
L=2
W=1.0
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
C {devices/lab_pin.sym} 1900 170 0 0 {name=l15 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1860 200 0 1 {name=l16 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1900 230 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l18 sig_type=std_logic lab=vss}
T {diode, long L for mirror accuracy} 1940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=MPD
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
C {devices/lab_pin.sym} 2320 170 0 0 {name=l19 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2280 200 0 1 {name=l20 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2320 230 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 200 0 0 {name=l22 sig_type=std_logic lab=vss}
T {pd ties bias gate to vss} 2360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 420 0 0 {name=R3A
W=0.35
L=690
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 390 0 0 {name=l23 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 200 450 0 0 {name=l24 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 180 420 0 1 {name=l25 sig_type=std_logic lab=vss}
T {1.3 uA at typical, so vmid recovers from pd within 1 us} 240 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 420 0 0 {name=R3B
W=0.35
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 390 0 0 {name=l26 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 620 450 0 0 {name=l27 sig_type=std_logic lab=nmid}
C {devices/lab_pin.sym} 600 420 0 1 {name=l28 sig_type=std_logic lab=vss}
T {tap 15 mV above the diode, centres vmid over the corners} 660 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 420 0 0 {name=MV
L=10
W=1.0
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
C {devices/lab_pin.sym} 1060 390 0 0 {name=l29 sig_type=std_logic lab=nmid}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l30 sig_type=std_logic lab=nmid}
C {devices/lab_pin.sym} 1060 450 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 420 0 0 {name=l32 sig_type=std_logic lab=vss}
T {diode near zero TC, 0.89 V at typical, 130 kOhm source} 1100 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 420 0 0 {name=MPD3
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
C {devices/lab_pin.sym} 1480 390 0 0 {name=l33 sig_type=std_logic lab=nmid}
C {devices/lab_pin.sym} 1440 420 0 1 {name=l34 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 420 0 0 {name=l36 sig_type=std_logic lab=vss}
T {pd ties vmid to vss through R3B} 1520 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 420 0 0 {name=CMID model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 390 0 0 {name=l37 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1880 450 0 0 {name=l38 sig_type=std_logic lab=vss}
T {0.53 pF, 4 fC packets move vmid by 8 mV} 1920 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 420 0 0 {name=MRP
L=2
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
C {devices/lab_pin.sym} 2320 450 0 0 {name=l39 sig_type=std_logic lab=prep}
C {devices/lab_pin.sym} 2280 420 0 1 {name=l40 sig_type=std_logic lab=prep}
C {devices/lab_pin.sym} 2320 390 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 420 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {replica of the FIA pmos, L 2 holds the stack to 0.75 uA} 2360 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 640 0 0 {name=MPU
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
C {devices/lab_pin.sym} 220 670 0 0 {name=l43 sig_type=std_logic lab=prep}
C {devices/lab_pin.sym} 180 640 0 1 {name=l44 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 220 610 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 640 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {holds prep at vdd in pd} 260 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 640 0 0 {name=MRS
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
C {devices/lab_pin.sym} 640 610 0 0 {name=l47 sig_type=std_logic lab=prep}
C {devices/lab_pin.sym} 600 640 0 1 {name=l48 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 640 670 0 0 {name=l49 sig_type=std_logic lab=nrep}
C {devices/lab_pin.sym} 640 640 0 0 {name=l50 sig_type=std_logic lab=vss}
T {pd switch in the stack, under 10 mV drop} 680 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 640 0 0 {name=MRN
L=0.8
W=0.42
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
C {devices/lab_pin.sym} 1060 610 0 0 {name=l51 sig_type=std_logic lab=nrep}
C {devices/lab_pin.sym} 1020 640 0 1 {name=l52 sig_type=std_logic lab=nrep}
C {devices/lab_pin.sym} 1060 670 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 640 0 0 {name=l54 sig_type=std_logic lab=vss}
T {replica of the FIA lvt nmos, same L} 1100 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 640 0 0 {name=MPD2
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
C {devices/lab_pin.sym} 1480 610 0 0 {name=l55 sig_type=std_logic lab=nrep}
C {devices/lab_pin.sym} 1440 640 0 1 {name=l56 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1480 670 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 640 0 0 {name=l58 sig_type=std_logic lab=vss}
T {pd ties replica gate to vss} 1520 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 640 0 0 {name=MP1A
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
C {devices/lab_pin.sym} 1900 670 0 0 {name=l59 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1860 640 0 1 {name=l60 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1900 610 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 640 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {unstarved reset pull-up} 1940 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 640 0 0 {name=MP1B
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
C {devices/lab_pin.sym} 2320 670 0 0 {name=l63 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 2280 640 0 1 {name=l64 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 2320 610 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 640 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {holds a1 high in pd} 2360 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 860 0 0 {name=MN1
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
C {devices/lab_pin.sym} 220 830 0 0 {name=l67 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 180 860 0 1 {name=l68 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 220 890 0 0 {name=l69 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 220 860 0 0 {name=l70 sig_type=std_logic lab=vss}
T {switch, minimum} 260 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 860 0 0 {name=MS1
L=0.8
W=1.2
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
C {devices/lab_pin.sym} 640 830 0 0 {name=l71 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 600 860 0 1 {name=l72 sig_type=std_logic lab=nrep}
C {devices/lab_pin.sym} 640 890 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 860 0 0 {name=l74 sig_type=std_logic lab=vss}
T {starved, 2.86 x replica current, tracking part of T1} 680 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 860 0 0 {name=MF1P
L=0.5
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
C {devices/lab_pin.sym} 1060 890 0 0 {name=l75 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1020 860 0 1 {name=l76 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1060 830 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 860 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {follower, long L limits crowbar} 1100 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 860 0 0 {name=MF1N
L=0.5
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
C {devices/lab_pin.sym} 1480 830 0 0 {name=l79 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1440 860 0 1 {name=l80 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1480 890 0 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 860 0 0 {name=l82 sig_type=std_logic lab=vss}
T {follower, long L limits crowbar} 1520 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 860 0 0 {name=MP2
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
C {devices/lab_pin.sym} 1900 890 0 0 {name=l83 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1860 860 0 1 {name=l84 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1900 830 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 860 0 0 {name=l86 sig_type=std_logic lab=vdd}
T {unstarved reset pull-up} 1940 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 860 0 0 {name=MN2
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
C {devices/lab_pin.sym} 2320 830 0 0 {name=l87 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 2280 860 0 1 {name=l88 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 2320 890 0 0 {name=l89 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 2320 860 0 0 {name=l90 sig_type=std_logic lab=vss}
T {switch, minimum} 2360 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1080 0 0 {name=MS2
L=4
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
C {devices/lab_pin.sym} 220 1050 0 0 {name=l91 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 180 1080 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 1110 0 0 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1080 0 0 {name=l94 sig_type=std_logic lab=vss}
T {starved at full gate drive, no resistor in T1} 260 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1080 0 0 {name=MC2
L=2.5
W=2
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
C {devices/lab_pin.sym} 640 1050 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 1080 0 1 {name=l96 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 640 1110 0 0 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 1080 0 0 {name=l98 sig_type=std_logic lab=vss}
T {MOS capacitor, 40 fF, rest of T1} 680 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1080 0 0 {name=MF2P
L=0.5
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
C {devices/lab_pin.sym} 1060 1110 0 0 {name=l99 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 1020 1080 0 1 {name=l100 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1060 1050 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 1080 0 0 {name=l102 sig_type=std_logic lab=vdd}
T {follower, long L limits crowbar} 1100 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1080 0 0 {name=MF2N
L=0.5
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
C {devices/lab_pin.sym} 1480 1050 0 0 {name=l103 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 1440 1080 0 1 {name=l104 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1480 1110 0 0 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 1080 0 0 {name=l106 sig_type=std_logic lab=vss}
T {follower, long L limits crowbar} 1520 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1080 0 0 {name=MP3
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
C {devices/lab_pin.sym} 1900 1110 0 0 {name=l107 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 1860 1080 0 1 {name=l108 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 1900 1050 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 1080 0 0 {name=l110 sig_type=std_logic lab=vdd}
T {unstarved reset pull-up} 1940 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1080 0 0 {name=MN3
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
C {devices/lab_pin.sym} 2320 1050 0 0 {name=l111 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 2280 1080 0 1 {name=l112 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 2320 1110 0 0 {name=l113 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 2320 1080 0 0 {name=l114 sig_type=std_logic lab=vss}
T {switch, minimum} 2360 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=MS3
L=2
W=0.9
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
C {devices/lab_pin.sym} 220 1270 0 0 {name=l115 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 180 1300 0 1 {name=l116 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 220 1330 0 0 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l118 sig_type=std_logic lab=vss}
T {starved, sets T2 - T1 with MS4} 260 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1300 0 0 {name=MF3P
L=0.5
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
C {devices/lab_pin.sym} 640 1330 0 0 {name=l119 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 600 1300 0 1 {name=l120 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 640 1270 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 1300 0 0 {name=l122 sig_type=std_logic lab=vdd}
T {follower, long L limits crowbar} 680 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1300 0 0 {name=MF3N
L=0.5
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
C {devices/lab_pin.sym} 1060 1270 0 0 {name=l123 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 1020 1300 0 1 {name=l124 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 1060 1330 0 0 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 1300 0 0 {name=l126 sig_type=std_logic lab=vss}
T {follower, long L limits crowbar} 1100 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1300 0 0 {name=MP4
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
C {devices/lab_pin.sym} 1480 1330 0 0 {name=l127 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} 1440 1300 0 1 {name=l128 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 1480 1270 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l130 sig_type=std_logic lab=vdd}
T {unstarved reset pull-up} 1520 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1300 0 0 {name=MN4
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
C {devices/lab_pin.sym} 1900 1270 0 0 {name=l131 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} 1860 1300 0 1 {name=l132 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 1900 1330 0 0 {name=l133 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 1900 1300 0 0 {name=l134 sig_type=std_logic lab=vss}
T {switch, minimum} 1940 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1300 0 0 {name=MS4
L=2
W=0.9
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
C {devices/lab_pin.sym} 2320 1270 0 0 {name=l135 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 2280 1300 0 1 {name=l136 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2320 1330 0 0 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 1300 0 0 {name=l138 sig_type=std_logic lab=vss}
T {starved, 0.9 holds T2 - T1 above 7 ns} 2360 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1520 0 0 {name=MF4P
L=0.5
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
C {devices/lab_pin.sym} 220 1550 0 0 {name=l139 sig_type=std_logic lab=x5}
C {devices/lab_pin.sym} 180 1520 0 1 {name=l140 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} 220 1490 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 1520 0 0 {name=l142 sig_type=std_logic lab=vdd}
T {follower, long L limits crowbar} 260 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1520 0 0 {name=MF4N
L=0.5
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
C {devices/lab_pin.sym} 640 1490 0 0 {name=l143 sig_type=std_logic lab=x5}
C {devices/lab_pin.sym} 600 1520 0 1 {name=l144 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} 640 1550 0 0 {name=l145 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 1520 0 0 {name=l146 sig_type=std_logic lab=vss}
T {follower, long L limits crowbar} 680 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1520 0 0 {name=MBln_en1P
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
C {devices/lab_pin.sym} 1060 1550 0 0 {name=l147 sig_type=std_logic lab=ln_en_b}
C {devices/lab_pin.sym} 1020 1520 0 1 {name=l148 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 1060 1490 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 1520 0 0 {name=l150 sig_type=std_logic lab=vdd}
T {buffer, minimum} 1100 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1520 0 0 {name=MBln_en1N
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
C {devices/lab_pin.sym} 1480 1490 0 0 {name=l151 sig_type=std_logic lab=ln_en_b}
C {devices/lab_pin.sym} 1440 1520 0 1 {name=l152 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 1480 1550 0 0 {name=l153 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 1520 0 0 {name=l154 sig_type=std_logic lab=vss}
T {buffer, minimum} 1520 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1520 0 0 {name=MBln_en2P
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 1900 1550 0 0 {name=l155 sig_type=std_logic lab=ln_en}
C {devices/lab_pin.sym} 1860 1520 0 1 {name=l156 sig_type=std_logic lab=ln_en_b}
C {devices/lab_pin.sym} 1900 1490 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 1520 0 0 {name=l158 sig_type=std_logic lab=vdd}
T {drives 20 to 30 fF in under 0.3 ns} 1940 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1520 0 0 {name=MBln_en2N
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 2320 1490 0 0 {name=l159 sig_type=std_logic lab=ln_en}
C {devices/lab_pin.sym} 2280 1520 0 1 {name=l160 sig_type=std_logic lab=ln_en_b}
C {devices/lab_pin.sym} 2320 1550 0 0 {name=l161 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 1520 0 0 {name=l162 sig_type=std_logic lab=vss}
T {drives 20 to 30 fF in under 0.3 ns} 2360 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1740 0 0 {name=MBtrig1P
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
C {devices/lab_pin.sym} 220 1770 0 0 {name=l163 sig_type=std_logic lab=trig_b}
C {devices/lab_pin.sym} 180 1740 0 1 {name=l164 sig_type=std_logic lab=x5}
C {devices/lab_pin.sym} 220 1710 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 1740 0 0 {name=l166 sig_type=std_logic lab=vdd}
T {buffer, minimum} 260 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1740 0 0 {name=MBtrig1N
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
C {devices/lab_pin.sym} 640 1710 0 0 {name=l167 sig_type=std_logic lab=trig_b}
C {devices/lab_pin.sym} 600 1740 0 1 {name=l168 sig_type=std_logic lab=x5}
C {devices/lab_pin.sym} 640 1770 0 0 {name=l169 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 1740 0 0 {name=l170 sig_type=std_logic lab=vss}
T {buffer, minimum} 680 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1740 0 0 {name=MBtrig2P
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 1060 1770 0 0 {name=l171 sig_type=std_logic lab=trig}
C {devices/lab_pin.sym} 1020 1740 0 1 {name=l172 sig_type=std_logic lab=trig_b}
C {devices/lab_pin.sym} 1060 1710 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 1740 0 0 {name=l174 sig_type=std_logic lab=vdd}
T {drives 20 to 30 fF in under 0.3 ns} 1100 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1740 0 0 {name=MBtrig2N
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 1480 1710 0 0 {name=l175 sig_type=std_logic lab=trig}
C {devices/lab_pin.sym} 1440 1740 0 1 {name=l176 sig_type=std_logic lab=trig_b}
C {devices/lab_pin.sym} 1480 1770 0 0 {name=l177 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 1740 0 0 {name=l178 sig_type=std_logic lab=vss}
T {drives 20 to 30 fF in under 0.3 ns} 1520 1780 0 0 0.2 0.2 {}
C {devices/capa.sym} 1880 1740 0 0 {name=CW1 m=1 value=5f}
C {devices/lab_pin.sym} 1880 1710 0 0 {name=l179 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1880 1770 0 0 {name=l180 sig_type=std_logic lab=vss}
T {bias line along the chain} 1920 1780 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 1740 0 0 {name=CW2 m=1 value=5f}
C {devices/lab_pin.sym} 2300 1710 0 0 {name=l181 sig_type=std_logic lab=ln_en}
C {devices/lab_pin.sym} 2300 1770 0 0 {name=l182 sig_type=std_logic lab=vss}
T {route to comparator} 2340 1780 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1960 0 0 {name=CW3 m=1 value=5f}
C {devices/lab_pin.sym} 200 1930 0 0 {name=l183 sig_type=std_logic lab=trig}
C {devices/lab_pin.sym} 200 1990 0 0 {name=l184 sig_type=std_logic lab=vss}
T {route to comparator} 240 2000 0 0 0.2 0.2 {}
C {devices/capa.sym} 620 1960 0 0 {name=CW4 m=1 value=5f}
C {devices/lab_pin.sym} 620 1930 0 0 {name=l185 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 620 1990 0 0 {name=l186 sig_type=std_logic lab=vss}
T {route to comparator} 660 2000 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 1960 0 0 {name=CW5 m=1 value=5f}
C {devices/lab_pin.sym} 1040 1930 0 0 {name=l187 sig_type=std_logic lab=nrep}
C {devices/lab_pin.sym} 1040 1990 0 0 {name=l188 sig_type=std_logic lab=vss}
T {bias line to MS1} 1080 2000 0 0 0.2 0.2 {}
