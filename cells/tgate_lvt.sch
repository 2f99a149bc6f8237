v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LVT transmission gate} 0 -260 0 0 0.4 0.4 {}
T {LVT devices: only for plates whose leakage holds no charge} 0 -220 0 0 0.25 0.25 {}
T {M2: W 4 L 0.35, shortest LVT bin: 3.97 kOhm worst over 0.6 to 1.15 V} 240 -170 0 0 0.2 0.2 {}
T {M1: W 4 L 0.15, 802 Ohm worst over vcm +-0.25 at ss_cold} 240 130 0 0 0.2 0.2 {}
N 40 0 220 0 {lab=a}
N 220 -50 220 0 {lab=a}
N 220 0 220 50 {lab=a}
N 220 110 320 110 {lab=b}
N 320 0 320 110 {lab=b}
N 220 -110 320 -110 {lab=b}
N 320 -110 320 0 {lab=b}
N 320 0 440 0 {lab=b}
N 40 80 180 80 {lab=on}
N 40 -80 180 -80 {lab=on_b}
N 220 80 260 80 {lab=vss}
N 220 -80 260 -80 {lab=vdd}
C {devices/iopin.sym} 40 0 2 0 {name=p1 lab=a}
C {devices/iopin.sym} 440 0 0 0 {name=p2 lab=b}
C {devices/ipin.sym} 40 80 0 0 {name=p3 lab=on}
C {devices/ipin.sym} 40 -80 0 0 {name=p4 lab=on_b}
C {devices/iopin.sym} 260 -80 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 260 80 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 80 0 0 {name=M1
W=4
L=0.15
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -80 0 0 {name=M2
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
