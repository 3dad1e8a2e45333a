v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -100 130 0 0 {name=p1 lab=in}
C {devices/opin.sym} 1000 130 0 0 {name=p2 lab=out}
C {devices/opin.sym} 1000 390 0 0 {name=p3 lab=outb}
C {devices/iopin.sym} -240 0 0 1 {name=p4 lab=vddd}
C {devices/iopin.sym} -240 260 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -20 70 0 0 {name=MP1 W=1.68 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -20 190 0 0 {name=MN1 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 280 70 0 0 {name=MP2 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 190 0 0 {name=MN2 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 580 70 0 0 {name=MP3 W=8 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 190 0 0 {name=MN3 W=3 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 70 0 0 {name=MP4 W=24 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 190 0 0 {name=MN4 W=8 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 280 450 2 1 {name=MP5 W=6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 330 2 1 {name=MN5 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 580 450 2 1 {name=MP6 W=24 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 330 2 1 {name=MN6 W=8 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Phase driver} -240 -100 0 0 0.4 0.4 {}
N -240 0 1100 0 {}
N 1100 0 1100 520 {}
N 300 520 1100 520 {}
N -240 260 900 260 {}
N 0 40 0 0 {}
N 0 70 20 70 {}
N 20 70 20 40 {}
N 20 40 0 40 {}
N 0 220 0 260 {}
N 0 190 20 190 {}
N 20 190 20 220 {}
N 20 220 0 220 {}
N 0 100 0 160 {}
N -40 70 -40 190 {}
N 300 40 300 0 {}
N 300 70 320 70 {}
N 320 70 320 40 {}
N 320 40 300 40 {}
N 300 220 300 260 {}
N 300 190 320 190 {}
N 320 190 320 220 {}
N 320 220 300 220 {}
N 300 100 300 160 {}
N 260 70 260 190 {}
N 600 40 600 0 {}
N 600 70 620 70 {}
N 620 70 620 40 {}
N 620 40 600 40 {}
N 600 220 600 260 {}
N 600 190 620 190 {}
N 620 190 620 220 {}
N 620 220 600 220 {}
N 600 100 600 160 {}
N 560 70 560 190 {}
N 900 40 900 0 {}
N 900 70 920 70 {}
N 920 70 920 40 {}
N 920 40 900 40 {}
N 900 220 900 260 {}
N 900 190 920 190 {}
N 920 190 920 220 {}
N 920 220 900 220 {}
N 900 100 900 160 {}
N 860 70 860 190 {}
N -100 130 -40 130 {}
N 0 130 260 130 {}
N 300 130 560 130 {}
N 600 130 860 130 {}
N 900 130 1000 130 {}
N 300 300 300 260 {}
N 300 330 320 330 {}
N 320 330 320 300 {}
N 320 300 300 300 {}
N 300 480 300 520 {}
N 300 450 320 450 {}
N 320 450 320 480 {}
N 320 480 300 480 {}
N 300 360 300 420 {}
N 260 330 260 450 {}
N 600 300 600 260 {}
N 600 330 620 330 {}
N 620 330 620 300 {}
N 620 300 600 300 {}
N 600 480 600 520 {}
N 600 450 620 450 {}
N 620 450 620 480 {}
N 620 480 600 480 {}
N 600 360 600 420 {}
N 560 330 560 450 {}
N 150 130 150 390 {}
N 150 390 260 390 {}
N 300 390 560 390 {}
N 600 390 1000 390 {}
C {devices/lab_wire.sym} 100 130 0 0 {name=l1 lab=x1}
C {devices/lab_wire.sym} 430 130 0 0 {name=l2 lab=x2}
C {devices/lab_wire.sym} 730 130 0 0 {name=l3 lab=x3}
C {devices/lab_wire.sym} 430 390 0 0 {name=l4 lab=y1}
T {light load on the bridge} 25 105 0 0 0.2 0.2 {}
T {0.3 pF in 0.3 ns at ss_cold} 925 105 0 0 0.2 0.2 {}
T {one stage less, skew 60 ps} 325 490 0 0 0.2 0.2 {}
T {0.3 pF in 0.3 ns at ss_cold} 625 490 0 0 0.2 0.2 {}
