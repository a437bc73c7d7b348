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
T {tgate: sampling switch} 40 -120 0 0 0.2 0.2 {}
T {out is the shared drain of four fingers, halving its junction on the top plate} 40 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=MN
L=0.15
W=20
nf=4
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
C {devices/lab_pin.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 180 200 0 1 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 230 0 0 {name=l3 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=vss}
T {lvt, widest that keeps out under 25 fF} 260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 200 0 0 {name=MP
L=0.15
W=48
nf=4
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
C {devices/lab_pin.sym} 640 230 0 0 {name=l5 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 600 200 0 1 {name=l6 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 640 170 0 0 {name=l7 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 640 200 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {pfet carries the top of the range} 680 240 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 200 0 0 {name=CWIN m=1 value=10f}
C {devices/lab_pin.sym} 1040 170 0 0 {name=l9 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l10 sig_type=std_logic lab=vss}
T {input route} 1080 240 0 0 0.2 0.2 {}
