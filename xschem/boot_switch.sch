v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 1120 640 0 1 {name=p1 lab=a}
C {devices/iopin.sym} 1480 500 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -680 380 0 0 {name=p3 lab=on}
C {devices/iopin.sym} -720 0 0 1 {name=p4 lab=vdda}
C {devices/iopin.sym} -720 720 0 1 {name=p5 lab=vss}
C {devices/iopin.sym} 1900 280 0 0 {name=p6 lab=g}
C {devices/iopin.sym} 1900 120 0 0 {name=p7 lab=cp}
C {sky130_fd_pr/nfet_01v8.sym} 1380 560 0 0 {name=M1 W=wmain L=0.15 nf=nfmain mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=C1 model=cap_mim_m3_1 W=cside L=cside MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -600 440 0 0 {name=R1 W=0.35 L='48/u' model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} -200 440 0 0 {name=M2 W=u L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -200 560 0 0 {name=M3 W='0.5*u' L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 0 430 0 0 {name=R2 W=0.35 L='64/u' model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 280 70 0 0 {name=M4 W=u L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 560 0 0 {name=M5 W='3*u' L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 1 {name=M6 W=u L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 200 0 0 {name=M7 W=0.42 L=0.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 360 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 360 0 0 {name=M13 W='0.5*u' L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 560 0 0 {name=M9 W='2*u' L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1580 360 0 0 {name=M10 W='2.5*u' L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1580 470 0 0 {name=M12 W='2.5*u' L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1580 580 0 0 {name=M11 W='3*u' L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Bootstrapped switch} -720 -100 0 0 0.4 0.4 {}
N -720 0 1620 0 {}
N -720 720 1620 720 {}
N -680 380 -600 380 {}
N -600 380 -600 410 {}
N -600 470 -600 500 {}
N -600 500 -220 500 {}
N -220 440 -220 560 {}
N -180 410 -180 0 {}
N -180 440 -160 440 {}
N -160 440 -160 410 {}
N -160 410 -180 410 {}
N -180 470 -180 530 {}
N -180 500 -100 500 {}
N -100 500 -100 400 {}
N -100 400 0 400 {}
N -180 560 -160 560 {}
N -160 560 -160 590 {}
N -160 590 -180 590 {}
N -180 590 -180 720 {}
N 0 460 0 560 {}
N 0 560 360 560 {}
N 300 40 300 0 {}
N 300 70 320 70 {}
N 320 70 320 100 {}
N 320 100 300 100 {}
N 300 100 300 120 {}
N 300 120 1900 120 {}
N 400 120 400 270 {}
N 400 330 400 480 {}
N 400 480 1200 480 {}
N 400 480 400 530 {}
N 400 560 420 560 {}
N 420 560 420 590 {}
N 420 590 400 590 {}
N 400 590 400 720 {}
N 700 120 700 170 {}
N 700 200 680 200 {}
N 680 200 680 170 {}
N 680 170 700 170 {}
N 700 230 700 280 {}
N 740 200 760 200 {}
N 760 200 760 250 {}
N 760 250 900 250 {}
N 900 120 900 170 {}
N 900 200 920 200 {}
N 920 200 920 170 {}
N 920 170 900 170 {}
N 900 230 900 300 {}
N 860 200 820 200 {}
N 820 200 820 280 {}
N 700 280 1900 280 {}
N 780 300 1000 300 {}
N 780 300 780 330 {}
N 1000 300 1000 330 {}
N 740 280 740 360 {}
N 780 390 780 480 {}
N 1000 390 1000 480 {}
N 1140 280 1140 560 {}
N 1140 560 1160 560 {}
N 1200 480 1200 530 {}
N 1200 590 1200 640 {}
N 1120 640 1400 640 {}
N 1400 590 1400 640 {}
N 1340 280 1340 560 {}
N 1340 560 1360 560 {}
N 1400 530 1400 500 {}
N 1400 500 1480 500 {}
N 1400 560 1420 560 {}
N 1420 560 1420 720 {}
N 1600 330 1600 280 {}
N 1540 120 1540 360 {}
N 1540 360 1560 360 {}
N 1600 390 1600 440 {}
N 1600 500 1600 550 {}
N 1600 610 1600 720 {}
N 1600 360 1620 360 {}
N 1600 470 1620 470 {}
N 1600 580 1620 580 {}
N 1620 360 1620 720 {}
C {devices/lab_pin.sym} 260 70 0 0 {name=l1 lab=g}
C {devices/lab_pin.sym} 960 360 0 0 {name=l2 lab=on}
C {devices/lab_pin.sym} 1560 470 0 0 {name=l3 lab=vdda}
C {devices/lab_pin.sym} 1560 580 0 0 {name=l4 lab=onb}
C {devices/lab_pin.sym} -620 440 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} -20 430 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 1200 560 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 780 360 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 1000 360 0 1 {name=l9 lab=vss}
C {devices/lab_wire.sym} -400 500 0 0 {name=l10 lab=onf}
C {devices/lab_wire.sym} -140 500 0 0 {name=l11 lab=onb}
C {devices/lab_wire.sym} 180 560 0 0 {name=l12 lab=ond}
C {devices/lab_wire.sym} 600 480 0 0 {name=l13 lab=cn}
C {devices/lab_wire.sym} 960 300 0 0 {name=l14 lab=pg}
C {devices/lab_wire.sym} 1600 415 0 0 {name=l15 lab=gx}
C {devices/lab_wire.sym} 1600 525 0 0 {name=l16 lab=gy}
T {switch, wmain sets Ron} 1415 600 0 0 0.2 0.2 {}
T {boost cap, cside sets the boost
against the gate load} 415 345 0 0 0.2 0.2 {}
T {filters the phase edge
and its overshoot} -585 525 0 0 0.2 0.2 {}
T {on complement} -155 605 0 0 0.2 0.2 {}
T {delays M5 until M9 conducts} 15 480 0 0 0.2 0.2 {}
T {recharge boost cap} 330 95 0 0 0.2 0.2 {}
T {bottom plate to ground,
holds cn while g rises} 415 600 0 0 0.2 0.2 {}
T {boost to gate} 690 240 0 1 0.2 0.2 {}
T {weak, holds M6 off} 935 240 0 0 0.2 0.2 {}
T {turn-on kick,
minimum size} 1015 410 0 0 0.2 0.2 {}
T {pg rides on cn} 795 410 0 0 0.2 0.2 {}
T {bottom plate
follows a} 1215 600 0 0 0.2 0.2 {}
T {gate discharge, gate on cp} 1710 355 0 0 0.2 0.2 {}
T {cascode, keeps M11 within VDDA} 1710 465 0 0 0.2 0.2 {}
T {Sizes: main switch wmain and nfmain, boost cap side cside, helper unit width u (um).} -720 780 0 0 0.2 0.2 {}
T {pg rides on cn and the discharge stack on cp, so no device sees more than VDDA plus the} -720 810 0 0 0.2 0.2 {}
T {edge kicks between any two of its terminals. g and cp are pins only for testbench probes.} -720 835 0 0 0.2 0.2 {}
