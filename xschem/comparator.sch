v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 940 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 0 1340 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} 1500 1100 0 0 {name=p3 lab=vrefp}
C {devices/ipin.sym} 1860 1100 0 1 {name=p4 lab=vrefn}
C {devices/ipin.sym} 2060 940 0 1 {name=p5 lab=vcmi}
C {devices/ipin.sym} 1920 880 0 0 {name=p6 lab=reset}
C {devices/ipin.sym} 0 1800 0 0 {name=p7 lab=first}
C {devices/ipin.sym} 700 1800 0 0 {name=p8 lab=first_b}
C {devices/ipin.sym} 1400 1800 0 0 {name=p9 lab=second}
C {devices/ipin.sym} 2100 1800 0 0 {name=p10 lab=second_b}
C {devices/ipin.sym} 700 300 0 0 {name=p11 lab=strobe}
C {devices/ipin.sym} 250 80 0 0 {name=p12 lab=ibias}
C {devices/opin.sym} 3800 300 0 0 {name=p13 lab=out}
C {devices/opin.sym} 4150 300 0 0 {name=p14 lab=outb}
C {devices/iopin.sym} -100 0 0 1 {name=p15 lab=vdda}
C {devices/iopin.sym} -100 600 0 1 {name=p16 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 880 0 0 {name=Cp1 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 270 880 0 0 {name=Cp2 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 880 0 0 {name=Cp3 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 610 880 0 0 {name=Cp4 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 880 0 0 {name=Cp5 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 880 0 0 {name=Cp6 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 880 0 0 {name=Cp7 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1290 880 0 0 {name=Cp8 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 880 0 0 {name=Ctp model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1280 0 0 {name=Cn1 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 270 1280 0 0 {name=Cn2 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 1280 0 0 {name=Cn3 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 610 1280 0 0 {name=Cn4 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1280 0 0 {name=Cn5 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 1280 0 0 {name=Cn6 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 1280 0 0 {name=Cn7 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1290 1280 0 0 {name=Cn8 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 1280 0 0 {name=Ctn model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 80 1680 0 0 {name=MPD1 W=1 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 80 1920 0 0 {name=MND1 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 1880 0 0 {name=CD1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 380 1680 0 0 {name=MPE1 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 1920 0 0 {name=MNE1 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 780 1680 0 0 {name=MPD2 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 1920 0 0 {name=MND2 W=0.42 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 1880 0 0 {name=CD2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1680 0 0 {name=MPE2 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1920 0 0 {name=MNE2 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1680 0 0 {name=MPD3 W=1 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1920 0 0 {name=MND3 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 1880 0 0 {name=CD3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1780 1680 0 0 {name=MPE3 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1920 0 0 {name=MNE3 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2180 1680 0 0 {name=MPD4 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2180 1920 0 0 {name=MND4 W=0.42 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2350 1880 0 0 {name=CD4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2480 1680 0 0 {name=MPE4 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2480 1920 0 0 {name=MNE4 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1540 1040 2 1 {name=MTP1 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1040 0 0 {name=MTP2 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1440 0 0 {name=MTN1 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1540 1440 2 1 {name=MTN2 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 880 0 0 {name=MR1 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1280 0 0 {name=MR2 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 330 80 0 0 {name=MA0 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 210 0 0 {name=MA1 W=16 L=0.7 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 520 210 0 1 {name=MA2 W=16 L=0.7 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 200 480 0 0 {name=RA1 W=0.35 L=52 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 500 480 0 1 {name=RA2 W=0.35 L=52 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 780 80 0 0 {name=MPS W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 520 0 0 {name=MNS W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1630 80 0 0 {name=ML0 W=6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1430 210 0 0 {name=ML1 W=3 L=0.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1870 210 0 1 {name=ML2 W=3 L=0.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1470 320 0 1 {name=ML3 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1830 320 0 0 {name=ML4 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1470 440 0 1 {name=ML5 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1830 440 0 0 {name=ML6 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1320 500 0 1 {name=MLR1 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 500 0 0 {name=MLR2 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1030 500 0 0 {name=MLR3 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2270 500 0 1 {name=MLR4 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2580 80 0 0 {name=MPQ1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2580 190 0 0 {name=MPQ2 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2580 480 0 0 {name=MNQ1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2780 480 0 0 {name=MNQ2 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3420 80 0 1 {name=MPQB1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3420 190 0 1 {name=MPQB2 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3420 480 0 1 {name=MNQB1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3220 480 0 1 {name=MNQB2 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3680 150 0 0 {name=MPO1 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3680 450 0 0 {name=MNO1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4030 150 0 0 {name=MPO2 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4030 450 0 0 {name=MNO2 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Comparator} -100 -120 0 0 0.4 0.4 {}
N -100 0 4050 0 {}
N -100 600 4050 600 {}
N 350 50 350 0 {}
N 350 80 370 80 {}
N 370 80 370 50 {}
N 370 50 350 50 {}
N 250 80 310 80 {}
N 350 110 350 150 {}
N 200 150 500 150 {}
N 200 150 200 180 {}
N 500 150 500 180 {}
N 200 210 220 210 {}
N 220 210 220 180 {}
N 220 180 200 180 {}
N 500 210 480 210 {}
N 480 210 480 180 {}
N 480 180 500 180 {}
N 160 210 120 210 {}
N 540 210 580 210 {}
N 200 240 200 450 {}
N 500 240 500 450 {}
N 200 510 200 600 {}
N 500 510 500 600 {}
N 180 480 180 540 {}
N 180 540 200 540 {}
N 520 480 520 540 {}
N 520 540 500 540 {}
N 800 50 800 0 {}
N 800 80 820 80 {}
N 820 80 820 50 {}
N 820 50 800 50 {}
N 800 550 800 600 {}
N 800 520 820 520 {}
N 820 520 820 550 {}
N 820 550 800 550 {}
N 760 80 760 520 {}
N 700 300 760 300 {}
N 800 110 800 490 {}
N 800 300 900 300 {}
N 1650 50 1650 0 {}
N 1650 80 1670 80 {}
N 1670 80 1670 50 {}
N 1670 50 1650 50 {}
N 1610 80 1570 80 {}
N 1650 110 1650 150 {}
N 1450 150 1850 150 {}
N 1450 150 1450 180 {}
N 1850 150 1850 180 {}
N 1410 210 1370 210 {}
N 1890 210 1930 210 {}
N 1450 240 1450 290 {}
N 1850 240 1850 290 {}
N 1450 350 1450 410 {}
N 1850 350 1850 410 {}
N 1490 320 1490 440 {}
N 1810 320 1810 440 {}
N 1450 370 1810 370 {}
N 1850 390 1490 390 {}
N 1450 440 1430 440 {}
N 1430 440 1430 470 {}
N 1430 470 1450 470 {}
N 1850 440 1870 440 {}
N 1870 440 1870 470 {}
N 1870 470 1850 470 {}
N 1450 470 1450 600 {}
N 1850 470 1850 600 {}
N 1450 265 1050 265 {}
N 1050 265 1050 470 {}
N 1050 500 1070 500 {}
N 1070 500 1070 530 {}
N 1070 530 1050 530 {}
N 1050 530 1050 600 {}
N 1450 380 1300 380 {}
N 1300 380 1300 470 {}
N 1300 500 1280 500 {}
N 1280 500 1280 530 {}
N 1280 530 1300 530 {}
N 1300 530 1300 600 {}
N 1850 265 2250 265 {}
N 2250 265 2250 470 {}
N 2250 500 2230 500 {}
N 2230 500 2230 530 {}
N 2230 530 2250 530 {}
N 2250 530 2250 600 {}
N 1850 380 2000 380 {}
N 2000 380 2000 470 {}
N 2000 500 2020 500 {}
N 2020 500 2020 530 {}
N 2020 530 2000 530 {}
N 2000 530 2000 600 {}
N 2600 50 2600 0 {}
N 2600 80 2620 80 {}
N 2620 80 2620 50 {}
N 2620 50 2600 50 {}
N 2600 110 2600 160 {}
N 2600 220 2600 450 {}
N 2600 400 2800 400 {}
N 2800 400 2800 450 {}
N 2600 480 2620 480 {}
N 2620 480 2620 510 {}
N 2620 510 2600 510 {}
N 2600 510 2600 600 {}
N 2800 480 2820 480 {}
N 2820 480 2820 510 {}
N 2820 510 2800 510 {}
N 2800 510 2800 600 {}
N 2560 80 2480 80 {}
N 2480 80 2480 480 {}
N 2480 480 2560 480 {}
N 2480 280 2440 280 {}
N 3400 50 3400 0 {}
N 3400 80 3380 80 {}
N 3380 80 3380 50 {}
N 3380 50 3400 50 {}
N 3400 110 3400 160 {}
N 3400 220 3400 450 {}
N 3400 400 3200 400 {}
N 3200 400 3200 450 {}
N 3400 480 3380 480 {}
N 3380 480 3380 510 {}
N 3380 510 3400 510 {}
N 3400 510 3400 600 {}
N 3200 480 3180 480 {}
N 3180 480 3180 510 {}
N 3180 510 3200 510 {}
N 3200 510 3200 600 {}
N 3440 80 3520 80 {}
N 3520 80 3520 480 {}
N 3520 480 3440 480 {}
N 3520 280 3560 280 {}
N 3700 120 3700 0 {}
N 3700 150 3720 150 {}
N 3720 150 3720 120 {}
N 3720 120 3700 120 {}
N 3700 480 3700 600 {}
N 3700 450 3720 450 {}
N 3720 450 3720 480 {}
N 3720 480 3700 480 {}
N 3660 150 3660 450 {}
N 3660 300 3620 300 {}
N 3700 180 3700 420 {}
N 3700 300 3800 300 {}
N 4050 120 4050 0 {}
N 4050 150 4070 150 {}
N 4070 150 4070 120 {}
N 4070 120 4050 120 {}
N 4050 480 4050 600 {}
N 4050 450 4070 450 {}
N 4070 450 4070 480 {}
N 4070 480 4050 480 {}
N 4010 150 4010 450 {}
N 4010 300 3970 300 {}
N 4050 180 4050 420 {}
N 4050 300 4150 300 {}
N 100 820 2100 820 {}
N 0 940 1290 940 {}
N 100 820 100 850 {}
N 270 820 270 850 {}
N 440 820 440 850 {}
N 610 820 610 850 {}
N 780 820 780 850 {}
N 950 820 950 850 {}
N 1120 820 1120 850 {}
N 1290 820 1290 850 {}
N 1460 820 1460 850 {}
N 100 910 100 940 {}
N 270 910 270 940 {}
N 440 910 440 940 {}
N 610 910 610 940 {}
N 780 910 780 940 {}
N 950 910 950 940 {}
N 1120 910 1120 940 {}
N 1290 910 1290 940 {}
N 1460 910 1460 980 {}
N 1460 980 1800 980 {}
N 1560 980 1560 1010 {}
N 1800 980 1800 1010 {}
N 1560 1070 1560 1100 {}
N 1560 1100 1500 1100 {}
N 1800 1070 1800 1100 {}
N 1800 1100 1860 1100 {}
N 2000 820 2000 850 {}
N 2000 910 2000 940 {}
N 2000 940 2060 940 {}
N 1920 880 1960 880 {}
N 100 1220 2100 1220 {}
N 0 1340 1290 1340 {}
N 100 1220 100 1250 {}
N 270 1220 270 1250 {}
N 440 1220 440 1250 {}
N 610 1220 610 1250 {}
N 780 1220 780 1250 {}
N 950 1220 950 1250 {}
N 1120 1220 1120 1250 {}
N 1290 1220 1290 1250 {}
N 1460 1220 1460 1250 {}
N 100 1310 100 1340 {}
N 270 1310 270 1340 {}
N 440 1310 440 1340 {}
N 610 1310 610 1340 {}
N 780 1310 780 1340 {}
N 950 1310 950 1340 {}
N 1120 1310 1120 1340 {}
N 1290 1310 1290 1340 {}
N 1460 1310 1460 1380 {}
N 1460 1380 1800 1380 {}
N 1560 1380 1560 1410 {}
N 1800 1380 1800 1410 {}
N 1560 1470 1560 1500 {}
N 1800 1470 1800 1500 {}
N 2000 1220 2000 1250 {}
N 2000 1310 2000 1340 {}
N 0 1600 2500 1600 {}
N 0 2000 2500 2000 {}
N 100 1650 100 1600 {}
N 100 1680 120 1680 {}
N 120 1680 120 1650 {}
N 120 1650 100 1650 {}
N 100 1950 100 2000 {}
N 100 1920 120 1920 {}
N 120 1920 120 1950 {}
N 120 1950 100 1950 {}
N 60 1680 60 1920 {}
N 0 1800 60 1800 {}
N 100 1710 100 1890 {}
N 100 1800 360 1800 {}
N 250 1800 250 1850 {}
N 250 1910 250 2000 {}
N 400 1650 400 1600 {}
N 400 1680 420 1680 {}
N 420 1680 420 1650 {}
N 420 1650 400 1650 {}
N 400 1950 400 2000 {}
N 400 1920 420 1920 {}
N 420 1920 420 1950 {}
N 420 1950 400 1950 {}
N 360 1680 360 1920 {}
N 400 1710 400 1890 {}
N 400 1800 500 1800 {}
N 800 1650 800 1600 {}
N 800 1680 820 1680 {}
N 820 1680 820 1650 {}
N 820 1650 800 1650 {}
N 800 1950 800 2000 {}
N 800 1920 820 1920 {}
N 820 1920 820 1950 {}
N 820 1950 800 1950 {}
N 760 1680 760 1920 {}
N 700 1800 760 1800 {}
N 800 1710 800 1890 {}
N 800 1800 1060 1800 {}
N 950 1800 950 1850 {}
N 950 1910 950 2000 {}
N 1100 1650 1100 1600 {}
N 1100 1680 1120 1680 {}
N 1120 1680 1120 1650 {}
N 1120 1650 1100 1650 {}
N 1100 1950 1100 2000 {}
N 1100 1920 1120 1920 {}
N 1120 1920 1120 1950 {}
N 1120 1950 1100 1950 {}
N 1060 1680 1060 1920 {}
N 1100 1710 1100 1890 {}
N 1100 1800 1200 1800 {}
N 1500 1650 1500 1600 {}
N 1500 1680 1520 1680 {}
N 1520 1680 1520 1650 {}
N 1520 1650 1500 1650 {}
N 1500 1950 1500 2000 {}
N 1500 1920 1520 1920 {}
N 1520 1920 1520 1950 {}
N 1520 1950 1500 1950 {}
N 1460 1680 1460 1920 {}
N 1400 1800 1460 1800 {}
N 1500 1710 1500 1890 {}
N 1500 1800 1760 1800 {}
N 1650 1800 1650 1850 {}
N 1650 1910 1650 2000 {}
N 1800 1650 1800 1600 {}
N 1800 1680 1820 1680 {}
N 1820 1680 1820 1650 {}
N 1820 1650 1800 1650 {}
N 1800 1950 1800 2000 {}
N 1800 1920 1820 1920 {}
N 1820 1920 1820 1950 {}
N 1820 1950 1800 1950 {}
N 1760 1680 1760 1920 {}
N 1800 1710 1800 1890 {}
N 1800 1800 1900 1800 {}
N 2200 1650 2200 1600 {}
N 2200 1680 2220 1680 {}
N 2220 1680 2220 1650 {}
N 2220 1650 2200 1650 {}
N 2200 1950 2200 2000 {}
N 2200 1920 2220 1920 {}
N 2220 1920 2220 1950 {}
N 2220 1950 2200 1950 {}
N 2160 1680 2160 1920 {}
N 2100 1800 2160 1800 {}
N 2200 1710 2200 1890 {}
N 2200 1800 2460 1800 {}
N 2350 1800 2350 1850 {}
N 2350 1910 2350 2000 {}
N 2500 1650 2500 1600 {}
N 2500 1680 2520 1680 {}
N 2520 1680 2520 1650 {}
N 2520 1650 2500 1650 {}
N 2500 1950 2500 2000 {}
N 2500 1920 2520 1920 {}
N 2520 1920 2520 1950 {}
N 2520 1950 2500 1950 {}
N 2460 1680 2460 1920 {}
N 2500 1710 2500 1890 {}
N 2500 1800 2600 1800 {}
C {devices/lab_pin.sym} 120 210 0 0 {name=l1 lab=gp}
C {devices/lab_pin.sym} 580 210 0 1 {name=l2 lab=gn}
C {devices/lab_wire.sym} 280 150 0 0 {name=l3 lab=tail}
C {devices/lab_wire.sym} 200 350 0 1 {name=l4 lab=da}
C {devices/lab_wire.sym} 500 350 0 0 {name=l5 lab=db}
C {devices/lab_pin.sym} 900 300 0 1 {name=l6 lab=strobe_b}
C {devices/lab_pin.sym} 1570 80 0 0 {name=l7 lab=strobe_b}
C {devices/lab_wire.sym} 1750 150 0 0 {name=l8 lab=ltail}
C {devices/lab_pin.sym} 1370 210 0 0 {name=l9 lab=da}
C {devices/lab_pin.sym} 1930 210 0 1 {name=l10 lab=db}
C {devices/lab_pin.sym} 1450 210 0 1 {name=l11 lab=vdda}
C {devices/lab_pin.sym} 1850 210 0 0 {name=l12 lab=vdda}
C {devices/lab_pin.sym} 1450 320 0 0 {name=l13 lab=vdda}
C {devices/lab_pin.sym} 1850 320 0 1 {name=l14 lab=vdda}
C {devices/lab_wire.sym} 1200 265 0 0 {name=l15 lab=xa}
C {devices/lab_wire.sym} 2100 265 0 1 {name=l16 lab=xb}
C {devices/lab_wire.sym} 1380 380 0 0 {name=l17 lab=oa}
C {devices/lab_wire.sym} 1920 380 0 1 {name=l18 lab=ob}
C {devices/lab_pin.sym} 1010 500 0 0 {name=l19 lab=strobe_b}
C {devices/lab_pin.sym} 1340 500 0 1 {name=l20 lab=strobe_b}
C {devices/lab_pin.sym} 2290 500 0 1 {name=l21 lab=strobe_b}
C {devices/lab_pin.sym} 1960 500 0 0 {name=l22 lab=strobe_b}
C {devices/lab_pin.sym} 2440 280 0 0 {name=l23 lab=ob}
C {devices/lab_pin.sym} 2560 190 0 0 {name=l24 lab=qb}
C {devices/lab_pin.sym} 2760 480 0 0 {name=l25 lab=qb}
C {devices/lab_pin.sym} 2600 190 0 1 {name=l26 lab=vdda}
C {devices/lab_wire.sym} 2600 135 0 1 {name=l27 lab=nq}
C {devices/lab_wire.sym} 2700 400 0 0 {name=l28 lab=q}
C {devices/lab_pin.sym} 3560 280 0 1 {name=l29 lab=oa}
C {devices/lab_pin.sym} 3440 190 0 1 {name=l30 lab=q}
C {devices/lab_pin.sym} 3240 480 0 1 {name=l31 lab=q}
C {devices/lab_pin.sym} 3400 190 0 0 {name=l32 lab=vdda}
C {devices/lab_wire.sym} 3400 135 0 0 {name=l33 lab=nqb}
C {devices/lab_wire.sym} 3300 400 0 1 {name=l34 lab=qb}
C {devices/lab_pin.sym} 3620 300 0 0 {name=l35 lab=qb}
C {devices/lab_pin.sym} 3970 300 0 0 {name=l36 lab=q}
C {devices/lab_pin.sym} 1520 1040 0 0 {name=l37 lab=first_b_d}
C {devices/lab_pin.sym} 1760 1040 0 0 {name=l38 lab=second_d}
C {devices/lab_pin.sym} 1560 1040 0 1 {name=l39 lab=vdda}
C {devices/lab_pin.sym} 1800 1040 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 2000 880 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 2100 820 0 1 {name=l42 lab=gp}
C {devices/lab_wire.sym} 1620 980 0 0 {name=l43 lab=tp}
C {devices/lab_pin.sym} 1520 1440 0 0 {name=l44 lab=second_b_d}
C {devices/lab_pin.sym} 1760 1440 0 0 {name=l45 lab=first_d}
C {devices/lab_pin.sym} 1560 1440 0 1 {name=l46 lab=vdda}
C {devices/lab_pin.sym} 1800 1440 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1560 1500 0 0 {name=l48 lab=vrefp}
C {devices/lab_pin.sym} 1800 1500 0 1 {name=l49 lab=vrefn}
C {devices/lab_pin.sym} 2000 1280 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 2000 1340 0 1 {name=l51 lab=vcmi}
C {devices/lab_pin.sym} 1960 1280 0 0 {name=l52 lab=reset}
C {devices/lab_pin.sym} 2100 1220 0 1 {name=l53 lab=gn}
C {devices/lab_wire.sym} 1620 1380 0 0 {name=l54 lab=tn}
C {devices/lab_pin.sym} 0 1600 0 0 {name=l55 lab=vdda}
C {devices/lab_pin.sym} 0 2000 0 0 {name=l56 lab=vss}
C {devices/lab_wire.sym} 180 1800 0 0 {name=l57 lab=first_x}
C {devices/lab_pin.sym} 500 1800 0 1 {name=l58 lab=first_d}
C {devices/lab_wire.sym} 880 1800 0 0 {name=l59 lab=first_b_x}
C {devices/lab_pin.sym} 1200 1800 0 1 {name=l60 lab=first_b_d}
C {devices/lab_wire.sym} 1580 1800 0 0 {name=l61 lab=second_x}
C {devices/lab_pin.sym} 1900 1800 0 1 {name=l62 lab=second_d}
C {devices/lab_wire.sym} 2280 1800 0 0 {name=l63 lab=second_b_x}
C {devices/lab_pin.sym} 2600 1800 0 1 {name=l64 lab=second_b_d}
T {C1 unit, 10 fF} 100 780 0 0 0.2 0.2 {}
T {Ct = C1/8} 1475 780 0 0 0.2 0.2 {}
T {C1 unit, 10 fF} 100 1180 0 0 0.2 0.2 {}
T {Ct = C1/8} 1475 1180 0 0 0.2 0.2 {}
T {short device closes the plate switch at once,
long one opens it after the reset and the decision} 115 1725 0 0 0.2 0.2 {}
T {plain PMOS near vdda} 1575 1075 0 0 0.2 0.2 {}
T {plain NMOS near vss} 1815 1075 0 0 0.2 0.2 {}
T {small, injection matched} 2015 955 0 0 0.2 0.2 {}
T {20 uA from ibias, 1:1} 375 105 0 0 0.2 0.2 {}
T {area against gate load, offset} 225 255 0 0 0.2 0.2 {}
T {49 kohm, output CM 0.5 V} 225 525 0 0 0.2 0.2 {}
T {StrongARM tail, decision within 1.2 ns} 1675 115 0 0 0.2 0.2 {}
T {low input CM, so PMOS} 1465 232 0 0 0.2 0.2 {}
T {reset low} 1285 545 0 1 0.2 0.2 {}
T {NOR, small gates on oa and ob} 2625 125 0 0 0.2 0.2 {}
T {output buffer} 3725 195 0 0 0.2 0.2 {}
T {L = 4 um: PMOS switches open as late as NMOS ones} 815 2025 0 0 0.2 0.2 {}
