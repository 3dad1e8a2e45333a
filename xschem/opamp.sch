v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fully differential two-stage opamp} -1580 -120 0 0 0.4 0.4 {}
N -1580 0 1140 0 {}
N -1580 640 1140 640 {}
N 0 0 0 30 {}
N 0 60 20 60 {}
N 20 60 20 30 {}
N 20 30 0 30 {}
N 0 90 0 140 {}
N -100 60 -40 60 {}
N -360 140 360 140 {}
N -360 170 -340 170 {}
N -340 170 -340 140 {}
N -460 170 -400 170 {}
N 360 170 340 170 {}
N 340 170 340 140 {}
N 400 170 460 170 {}
N -360 200 -360 260 {}
N -360 230 -580 230 {}
N 360 200 360 260 {}
N 360 230 580 230 {}
N -360 290 -380 290 {}
N -380 290 -380 640 {}
N 360 290 380 290 {}
N 380 290 380 640 {}
N -320 290 320 290 {}
N 0 290 0 330 {}
N 0 330 -60 330 {}
N -360 320 -360 380 {}
N 360 320 360 380 {}
N -360 410 -380 410 {}
N 360 410 380 410 {}
N -320 410 320 410 {}
N -360 440 -360 500 {}
N 360 440 360 500 {}
N -360 560 -360 640 {}
N 360 560 360 640 {}
N -900 0 -900 130 {}
N -900 160 -920 160 {}
N -920 160 -920 130 {}
N -920 130 -900 130 {}
N -860 160 -580 160 {}
N -580 160 -580 170 {}
N -740 120 -740 160 {}
N -820 60 -740 60 {}
N -580 230 -580 540 {}
N -580 540 -860 540 {}
N -580 540 -530 540 {}
N -580 300 -780 300 {}
N -780 360 -780 410 {}
N -780 470 -900 470 {}
N -900 190 -900 510 {}
N -900 320 -1200 320 {}
N -1140 320 -1140 350 {}
N -1140 410 -1140 640 {}
N -900 540 -920 540 {}
N -920 540 -920 570 {}
N -920 570 -900 570 {}
N -900 570 -900 640 {}
N 900 0 900 130 {}
N 900 160 920 160 {}
N 920 160 920 130 {}
N 920 130 900 130 {}
N 860 160 580 160 {}
N 580 160 580 170 {}
N 740 120 740 160 {}
N 820 60 740 60 {}
N 580 230 580 540 {}
N 580 540 860 540 {}
N 580 540 530 540 {}
N 580 300 780 300 {}
N 780 360 780 410 {}
N 780 470 900 470 {}
N 900 190 900 510 {}
N 900 320 1200 320 {}
N 1140 320 1140 350 {}
N 1140 410 1140 640 {}
N 900 540 920 540 {}
N 920 540 920 570 {}
N 920 570 900 570 {}
N 900 570 900 640 {}
N -1440 0 -1440 130 {}
N -1440 160 -1420 160 {}
N -1420 160 -1420 130 {}
N -1420 130 -1440 130 {}
N -1540 160 -1480 160 {}
N -1440 190 -1440 320 {}
N -1480 350 -1480 270 {}
N -1480 270 -1440 270 {}
N -1440 350 -1420 350 {}
N -1420 350 -1420 640 {}
N -1440 380 -1440 420 {}
N -1440 480 -1440 640 {}
C {sky130_fd_pr/pfet_01v8.sym} -20 60 0 0 {name=Mtail W=88 L=1 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {tail 400 uA, 22x reference} 30 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -380 170 0 0 {name=M1 W=480 L=0.5 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {input, drains on xp,
L 0.5 for gain over vg 0.2 to 0.5 V} -345 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 170 0 1 {name=M2 W=480 L=0.5 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {input, drains on xn,
L 0.5 for gain over vg 0.2 to 0.5 V} 345 195 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -340 290 0 1 {name=M5 W=20 L=0.3 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NMOS cascode} -395 330 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 290 0 0 {name=M6 W=20 L=0.3 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NMOS cascode} 395 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 410 0 0 {name=M7 W=20 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {load, 5.4x Md} 395 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -340 410 0 1 {name=M8 W=20 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {load, 5.4x Md} -395 450 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1460 160 0 0 {name=Mc W=8 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2x reference, cmc near ibias} -1425 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1460 350 0 0 {name=Md W=3.7 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {load mirror diode} -1410 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -880 540 0 1 {name=Monp W=100 L=0.5 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output NMOS, L 0.5 for gain,
wide to keep xp low} -915 575 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -880 160 0 1 {name=Mopp W=120 L=0.5 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output PMOS, L 0.5 for gain,
10x replica} -915 195 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -780 440 0 0 {name=Ccp model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
T {Miller 3.2 pF,
first-stage noise} -765 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -780 330 0 0 {name=Rzp W=4 L=1 model=res_high_po spiceprefix=X mult=1}
T {zero nulling, about 180 ohm} -765 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -580 200 0 0 {name=Clsp model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
T {level shift 1.5 pF} -565 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -740 90 0 0 {name=Rbp W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
T {gate bias, tau about 0.1 us for start-up} -725 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 540 0 0 {name=Monn W=100 L=0.5 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output NMOS, L 0.5 for gain,
wide to keep xn low} 915 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 160 0 0 {name=Mopn W=120 L=0.5 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output PMOS, L 0.5 for gain,
10x replica} 915 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 440 0 1 {name=Ccn model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
T {Miller 3.2 pF,
first-stage noise} 765 480 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 330 0 1 {name=Rzn W=4 L=1 model=res_high_po spiceprefix=X mult=1}
T {zero nulling, about 180 ohm} 765 365 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 200 0 1 {name=Clsn model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
T {level shift 1.5 pF} 565 245 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 740 90 0 1 {name=Rbn W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
T {gate bias, tau about 0.1 us for start-up} 725 15 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 530 0 1 {name=Rsn W=2.85 L=3.5 model=res_high_po spiceprefix=X mult=1}
T {0.1 V degeneration, load noise} 345 570 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -360 530 0 0 {name=Rsp W=2.85 L=3.5 model=res_high_po spiceprefix=X mult=1}
T {0.1 V degeneration, load noise} -345 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1440 450 0 1 {name=Rsd W=0.69 L=5.3 model=res_high_po spiceprefix=X mult=1}
T {load mirror, 5.4x Rsn} -1455 490 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1140 380 0 0 {name=Colp model=cap_mim_m3_1 W=27.4 L=27.4 MF=1 spiceprefix=X}
T {output 1.5 pF, limits the output
stage's noise bandwidth} -1125 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 380 0 1 {name=Coln model=cap_mim_m3_1 W=27.4 L=27.4 MF=1 spiceprefix=X}
T {output 1.5 pF, limits the output
stage's noise bandwidth} 1125 425 0 1 0.2 0.2 {}
C {devices/ipin.sym} -460 170 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 460 170 0 1 {name=p2 lab=inn}
C {devices/opin.sym} -1200 320 0 1 {name=p3 lab=outp}
C {devices/opin.sym} 1200 320 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -530 540 0 0 {name=p5 lab=xp}
C {devices/iopin.sym} 530 540 0 1 {name=p6 lab=xn}
C {devices/ipin.sym} -1540 160 0 0 {name=p7 lab=cmc}
C {devices/ipin.sym} -100 60 0 0 {name=p8 lab=vbp}
C {devices/ipin.sym} -60 330 0 0 {name=p9 lab=vbnc}
C {devices/ipin.sym} -820 60 0 0 {name=p10 lab=vbo}
C {devices/iopin.sym} -1580 0 0 1 {name=p11 lab=vdda}
C {devices/iopin.sym} -1580 640 0 1 {name=p12 lab=vss}
C {devices/lab_wire.sym} -200 140 0 0 {name=l1 lab=tail}
C {devices/lab_wire.sym} -360 350 0 1 {name=l2 lab=sp}
C {devices/lab_wire.sym} 360 350 0 0 {name=l3 lab=sn}
C {devices/lab_wire.sym} -360 470 0 1 {name=l4 lab=ssp}
C {devices/lab_wire.sym} 360 470 0 0 {name=l5 lab=ssn}
C {devices/lab_wire.sym} 0 410 0 0 {name=l6 lab=vbn}
C {devices/lab_wire.sym} -640 160 0 0 {name=l7 lab=gp}
C {devices/lab_wire.sym} 640 160 0 1 {name=l8 lab=gn}
C {devices/lab_wire.sym} -780 385 0 0 {name=l9 lab=zp}
C {devices/lab_wire.sym} 780 385 0 1 {name=l10 lab=zn}
C {devices/lab_wire.sym} -1440 230 0 1 {name=l11 lab=vbn}
C {devices/lab_wire.sym} -1440 400 0 0 {name=l12 lab=ssd}
C {devices/lab_pin.sym} -760 90 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 760 90 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} -800 330 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 800 330 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 820 60 0 1 {name=l17 lab=vbo}
