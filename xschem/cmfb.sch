v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 400 0 0 {name=Csep model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -650 260 0 1 {name=Crep model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -920 300 0 0 {name=Mrefp W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -470 250 0 0 {name=Mlevp W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -220 250 0 0 {name=Mfbp W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 400 0 1 {name=Csen model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 260 0 0 {name=Cren model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 420 0 1 {name=Mrefn W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 470 250 0 1 {name=Mlevn W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 250 0 1 {name=Mfbn W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/ipin.sym} -180 480 0 0 {name=p1 lab=voutp}
C {devices/ipin.sym} 180 480 0 1 {name=p2 lab=voutn}
C {devices/iopin.sym} -650 400 0 0 {name=p3 lab=rvp}
C {devices/iopin.sym} 650 400 0 1 {name=p4 lab=rvn}
C {devices/opin.sym} 40 560 0 0 {name=p5 lab=cmc}
C {devices/ipin.sym} -450 320 0 0 {name=p6 lab=vcmref}
C {devices/ipin.sym} -900 230 0 0 {name=p7 lab=vrefp}
C {devices/ipin.sym} 900 490 0 1 {name=p8 lab=vrefn}
C {devices/ipin.sym} -530 250 0 0 {name=p9 lab=psa}
C {devices/ipin.sym} -980 300 0 0 {name=p10 lab=psa_b}
C {devices/ipin.sym} -280 250 0 0 {name=p11 lab=fb}
C {devices/iopin.sym} -1000 520 0 1 {name=p12 lab=vdda}
C {devices/iopin.sym} -1000 570 0 1 {name=p13 lab=vss}
T {Switched-capacitor CMFB} -1000 100 0 0 0.4 0.4 {}
N -650 200 -200 200 {}
N -200 200 -200 220 {}
N -450 200 -450 220 {}
N -650 200 -650 230 {}
N -200 280 -200 340 {}
N -200 340 200 340 {}
N -450 280 -450 320 {}
N -650 290 -650 400 {}
N -900 360 -650 360 {}
N -900 330 -900 360 {}
N -900 270 -900 230 {}
N -980 300 -940 300 {}
N -530 250 -490 250 {}
N -280 250 -240 250 {}
N 650 200 200 200 {}
N 200 200 200 220 {}
N 450 200 450 220 {}
N 650 200 650 230 {}
N 200 280 200 340 {}
N 450 280 450 320 {}
N 650 290 650 400 {}
N 900 360 650 360 {}
N 900 390 900 360 {}
N 900 450 900 490 {}
N 940 420 960 420 {}
N 490 250 530 250 {}
N 240 250 280 250 {}
N -100 340 -100 370 {}
N -100 430 -100 480 {}
N -180 480 -100 480 {}
N 100 340 100 370 {}
N 100 430 100 480 {}
N 100 480 180 480 {}
N 0 340 0 560 {}
N 0 560 40 560 {}
C {devices/lab_pin.sym} 450 320 0 1 {name=l1 lab=vcmref}
C {devices/lab_pin.sym} 960 420 0 1 {name=l2 lab=psa}
C {devices/lab_pin.sym} 530 250 0 1 {name=l3 lab=psa}
C {devices/lab_pin.sym} 280 250 0 1 {name=l4 lab=fb}
C {devices/lab_pin.sym} -200 250 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} -450 250 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -900 300 0 1 {name=l7 lab=vdda}
C {devices/lab_pin.sym} 200 250 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 450 250 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 900 420 0 0 {name=l10 lab=vss}
C {devices/lab_wire.sym} -560 200 0 0 {name=l11 lab=rcp}
C {devices/lab_wire.sym} 560 200 0 1 {name=l12 lab=rcn}
T {sense} -85 445 0 0 0.2 0.2 {}
T {refresh} -665 320 0 1 0.2 0.2 {}
T {to vrefp} -885 335 0 0 0.2 0.2 {}
T {to CMFB level} -435 290 0 0 0.2 0.2 {}
T {to control} -185 290 0 0 0.2 0.2 {}
T {sense} 85 445 0 1 0.2 0.2 {}
T {refresh} 665 320 0 0 0.2 0.2 {}
T {to vrefn} 885 465 0 1 0.2 0.2 {}
T {to CMFB level} 435 290 0 1 0.2 0.2 {}
T {to control} 185 290 0 1 0.2 0.2 {}
