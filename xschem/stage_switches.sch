v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} -720 200 0 0 {name=Mpsapp W=20 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -470 200 0 0 {name=Mphsp W=20 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -970 200 0 0 {name=Mphp W=40 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -220 330 0 0 {name=Mpdp W=16 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 1 {name=Mpsapn W=20 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 470 200 0 1 {name=Mphsn W=20 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 970 200 0 1 {name=Mphn W=40 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 330 0 1 {name=Mpdn W=16 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -520 640 0 0 {name=Mdacpp W=20 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -620 760 0 0 {name=Mdaczp W=10 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -380 760 0 1 {name=Mdnp W=10 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 520 640 0 1 {name=Mdacnn W=20 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 760 0 1 {name=Mdaczn W=10 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 760 0 0 {name=Mdnn W=10 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/iopin.sym} -950 100 0 0 {name=p1 lab=ap}
C {devices/iopin.sym} 950 100 0 1 {name=p2 lab=an}
C {devices/iopin.sym} -575 70 0 0 {name=p3 lab=sp}
C {devices/iopin.sym} 575 70 0 1 {name=p4 lab=sn}
C {devices/iopin.sym} -120 280 0 0 {name=p5 lab=vgp}
C {devices/iopin.sym} 120 280 0 1 {name=p6 lab=vgn}
C {devices/iopin.sym} -700 700 0 1 {name=p7 lab=bp}
C {devices/iopin.sym} 700 700 0 0 {name=p8 lab=bn}
C {devices/ipin.sym} -1050 400 0 0 {name=p9 lab=vcmi}
C {devices/ipin.sym} -700 580 0 0 {name=p10 lab=vrefp}
C {devices/ipin.sym} -700 820 0 0 {name=p11 lab=vrefn}
C {devices/ipin.sym} -780 200 0 0 {name=p12 lab=psap}
C {devices/ipin.sym} -530 200 0 0 {name=p13 lab=ph_s}
C {devices/ipin.sym} -1030 200 0 0 {name=p14 lab=ph}
C {devices/ipin.sym} -280 330 0 0 {name=p15 lab=pd}
C {devices/ipin.sym} 320 760 0 0 {name=p16 lab=dac_p}
C {devices/ipin.sym} -320 760 0 1 {name=p17 lab=dac_n}
C {devices/ipin.sym} -580 640 0 0 {name=p18 lab=dac_p_b}
C {devices/ipin.sym} -680 760 0 0 {name=p19 lab=dac_z}
C {devices/ipin.sym} 580 640 0 1 {name=p20 lab=dac_n_b}
C {devices/iopin.sym} -900 900 0 1 {name=p21 lab=vdda}
C {devices/iopin.sym} -900 950 0 1 {name=p22 lab=vss}
T {Stage switches} -900 -60 0 0 0.4 0.4 {}
N -950 100 -950 170 {}
N -950 230 -950 400 {}
N -700 120 -700 170 {}
N -450 120 -450 170 {}
N -700 120 -450 120 {}
N -575 120 -575 70 {}
N -700 230 -700 400 {}
N -450 230 -450 280 {}
N -450 280 -120 280 {}
N -200 280 -200 300 {}
N -200 360 -200 400 {}
N 950 100 950 170 {}
N 950 230 950 400 {}
N 700 120 700 170 {}
N 450 120 450 170 {}
N 700 120 450 120 {}
N 575 120 575 70 {}
N 700 230 700 400 {}
N 450 230 450 280 {}
N 450 280 120 280 {}
N 200 280 200 300 {}
N 200 360 200 400 {}
N -1050 400 950 400 {}
N -1030 200 -990 200 {}
N -780 200 -740 200 {}
N -530 200 -490 200 {}
N -280 330 -240 330 {}
N 990 200 1030 200 {}
N 740 200 780 200 {}
N 490 200 530 200 {}
N 240 330 280 330 {}
N -700 580 500 580 {}
N -500 580 -500 610 {}
N 500 580 500 610 {}
N -500 670 -500 700 {}
N -700 700 -400 700 {}
N -600 700 -600 730 {}
N -400 700 -400 730 {}
N 500 670 500 700 {}
N 700 700 400 700 {}
N 600 700 600 730 {}
N 400 700 400 730 {}
N -700 820 600 820 {}
N -600 790 -600 820 {}
N -400 790 -400 820 {}
N 600 790 600 820 {}
N 400 790 400 820 {}
N -580 640 -540 640 {}
N -680 760 -640 760 {}
N -360 760 -320 760 {}
N 540 640 580 640 {}
N 640 760 680 760 {}
N 360 760 320 760 {}
C {devices/lab_pin.sym} 1030 200 0 1 {name=l1 lab=ph}
C {devices/lab_pin.sym} 780 200 0 1 {name=l2 lab=psap}
C {devices/lab_pin.sym} 530 200 0 1 {name=l3 lab=ph_s}
C {devices/lab_pin.sym} 280 330 0 1 {name=l4 lab=pd}
C {devices/lab_pin.sym} 680 760 0 1 {name=l5 lab=dac_z}
C {devices/lab_pin.sym} -950 200 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -700 200 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -450 200 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} -200 330 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 950 200 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 700 200 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 450 200 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 200 330 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} -500 640 0 1 {name=l14 lab=vdda}
C {devices/lab_pin.sym} -600 760 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -400 760 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 500 640 0 0 {name=l17 lab=vdda}
C {devices/lab_pin.sym} 600 760 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 400 760 0 1 {name=l19 lab=vss}
T {bottom-plate sample} -685 245 0 0 0.2 0.2 {}
T {join top plate,
wide for hold noise} -435 245 0 0 0.2 0.2 {}
T {input plate to vcmi,
wide for hold noise} -935 245 0 0 0.2 0.2 {}
T {virtual ground reset
within one tick} -185 375 0 0 0.2 0.2 {}
T {bottom-plate sample} 685 245 0 1 0.2 0.2 {}
T {join top plate,
wide for hold noise} 435 245 0 1 0.2 0.2 {}
T {input plate to vcmi,
wide for hold noise} 935 245 0 1 0.2 0.2 {}
T {virtual ground reset
within one tick} 185 375 0 1 0.2 0.2 {}
T {to vrefp} -485 685 0 0 0.2 0.2 {}
T {to vrefn for D = 0,
keeps vg low} -585 835 0 0 0.2 0.2 {}
T {to vrefn} -415 835 0 1 0.2 0.2 {}
T {to vrefp} 485 685 0 1 0.2 0.2 {}
T {to vrefn for D = 0,
keeps vg low} 585 835 0 1 0.2 0.2 {}
T {to vrefn} 415 835 0 0 0.2 0.2 {}
