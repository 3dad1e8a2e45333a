v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} -20 80 0 0 {name=Mref W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 230 80 0 0 {name=Mb1 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 230 400 0 0 {name=Mnc W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 400 0 0 {name=Mb2 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 80 0 0 {name=Mrep W=12 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1230 400 0 0 {name=Mb3 W=16 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1230 80 0 0 {name=Mcr W=4.3 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 730 80 0 0 {name=Mb4 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 730 400 0 0 {name=Mnd W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 750 490 0 0 {name=Rnd W=0.69 L=19.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 980 80 0 0 {name=Mb5 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 400 0 0 {name=Mncr W=16 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/iopin.sym} -100 140 0 1 {name=p1 lab=ibias}
C {devices/opin.sym} 810 250 0 0 {name=p2 lab=vbnc}
C {devices/opin.sym} 560 250 0 0 {name=p3 lab=vbo}
C {devices/opin.sym} 1310 250 0 0 {name=p4 lab=vcmref}
C {devices/iopin.sym} -140 0 0 1 {name=p5 lab=vdda}
C {devices/iopin.sym} -140 560 0 1 {name=p6 lab=vss}
T {Bias mirrors} -140 -100 0 0 0.4 0.4 {}
N -140 0 1250 0 {}
N -140 560 1250 560 {}
N 0 50 0 0 {}
N 250 50 250 0 {}
N 500 50 500 0 {}
N 750 50 750 0 {}
N 1000 50 1000 0 {}
N 1250 50 1250 0 {}
N 0 80 20 80 {}
N 20 80 20 50 {}
N 20 50 0 50 {}
N 250 80 270 80 {}
N 270 80 270 50 {}
N 270 50 250 50 {}
N 500 80 520 80 {}
N 520 80 520 50 {}
N 520 50 500 50 {}
N 750 80 770 80 {}
N 770 80 770 50 {}
N 770 50 750 50 {}
N 1000 80 1020 80 {}
N 1020 80 1020 50 {}
N 1020 50 1000 50 {}
N 1250 80 1270 80 {}
N 1270 80 1270 50 {}
N 1270 50 1250 50 {}
N -100 140 960 140 {}
N 0 110 0 140 {}
N -40 80 -40 140 {}
N 210 80 210 140 {}
N 710 80 710 140 {}
N 960 80 960 140 {}
N 460 80 460 120 {}
N 460 120 500 120 {}
N 1210 80 1210 120 {}
N 1210 120 1250 120 {}
N 250 110 250 370 {}
N 500 110 500 370 {}
N 750 110 750 370 {}
N 1000 110 1000 370 {}
N 1250 110 1250 370 {}
N 210 400 210 330 {}
N 210 330 460 330 {}
N 460 330 460 400 {}
N 210 350 250 350 {}
N 710 400 710 350 {}
N 710 350 750 350 {}
N 960 400 960 330 {}
N 960 330 1210 330 {}
N 1210 330 1210 400 {}
N 960 350 1000 350 {}
N 500 250 560 250 {}
N 750 250 810 250 {}
N 1250 250 1310 250 {}
N 250 400 270 400 {}
N 270 400 270 430 {}
N 270 430 250 430 {}
N 250 430 250 560 {}
N 500 400 520 400 {}
N 520 400 520 430 {}
N 520 430 500 430 {}
N 500 430 500 560 {}
N 1000 400 1020 400 {}
N 1020 400 1020 430 {}
N 1020 430 1000 430 {}
N 1000 430 1000 560 {}
N 1250 400 1270 400 {}
N 1270 400 1270 430 {}
N 1270 430 1250 430 {}
N 1250 430 1250 560 {}
N 750 400 770 400 {}
N 770 400 770 560 {}
N 750 430 750 460 {}
N 750 520 750 560 {}
N 730 490 730 540 {}
N 730 540 750 540 {}
C {devices/lab_wire.sym} 250 220 0 1 {name=l1 lab=vbm}
C {devices/lab_wire.sym} 1000 220 0 1 {name=l2 lab=vcn}
C {devices/lab_wire.sym} 750 445 0 0 {name=l3 lab=snd}
T {reference diode, 20 uA} 25 115 0 0 0.2 0.2 {}
T {20 uA} 275 115 0 0 0.2 0.2 {}
T {sink mirror diode} 275 450 0 0 0.2 0.2 {}
T {20 uA sink} 525 450 0 0 0.2 0.2 {}
T {output PMOS replica, 1:10} 525 115 0 0 0.2 0.2 {}
T {20 uA sink, saturated
down to vcmref 0.25 V} 1275 450 0 0 0.2 0.2 {}
T {CMFB level, at the current density
of Mc in the opamp} 1275 115 0 0 0.2 0.2 {}
T {20 uA} 775 115 0 0 0.2 0.2 {}
T {cascode gate, Vgs plus 0.2 V} 785 445 0 0 0.2 0.2 {}
T {lifts vbnc 0.2 V
for load headroom} 715 480 0 1 0.2 0.2 {}
T {20 uA} 1025 115 0 0 0.2 0.2 {}
T {CMFB level mirror diode,
low Vdsat} 1025 450 0 0 0.2 0.2 {}
