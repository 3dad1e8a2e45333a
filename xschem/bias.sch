v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=Mref W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} 380 100 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 420 130 0 1 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 420 100 0 1 {name=l4 lab=vdda}
T {reference diode, 20 uA} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=Mb1 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l5 lab=vdda}
C {devices/lab_pin.sym} 780 100 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 820 130 0 1 {name=l7 lab=vbm}
C {devices/lab_pin.sym} 820 100 0 1 {name=l8 lab=vdda}
T {20 uA} 860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=Mnc W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l9 lab=vbm}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l10 lab=vbm}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l12 lab=vss}
T {sink mirror diode} 1260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=Mb2 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l13 lab=vbo}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l14 lab=vbm}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l16 lab=vss}
T {20 uA sink} 1660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 100 0 0 {name=Mrep W=12 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 70 0 1 {name=l17 lab=vdda}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l18 lab=vbo}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l19 lab=vbo}
C {devices/lab_pin.sym} 2020 100 0 1 {name=l20 lab=vdda}
T {output PMOS replica, 1:10} 2060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=Mb3 W=16 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 70 0 1 {name=l21 lab=vcmref}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l22 lab=vcn}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l24 lab=vss}
T {20 uA sink, saturated down to vcmref 0.25 V} 2460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 100 0 0 {name=Mcr W=4.3 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 70 0 1 {name=l25 lab=vdda}
C {devices/lab_pin.sym} 2780 100 0 0 {name=l26 lab=vcmref}
C {devices/lab_pin.sym} 2820 130 0 1 {name=l27 lab=vcmref}
C {devices/lab_pin.sym} 2820 100 0 1 {name=l28 lab=vdda}
T {CMFB level, at the current density of Mc in the opamp} 2860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 100 0 0 {name=Mb4 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 130 0 1 {name=l29 lab=vbnc}
C {devices/lab_pin.sym} 3180 100 0 0 {name=l30 lab=ibias}
C {devices/lab_pin.sym} 3220 70 0 1 {name=l31 lab=vdda}
C {devices/lab_pin.sym} 3220 100 0 1 {name=l32 lab=vdda}
T {20 uA} 3260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 100 0 0 {name=Mnd W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 70 0 1 {name=l33 lab=vbnc}
C {devices/lab_pin.sym} 3580 100 0 0 {name=l34 lab=vbnc}
C {devices/lab_pin.sym} 3620 130 0 1 {name=l35 lab=snd}
C {devices/lab_pin.sym} 3620 100 0 1 {name=l36 lab=vss}
T {cascode gate, Vgs plus 0.2 V} 3660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4000 100 0 0 {name=Rnd W=0.69 L=19.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4000 70 0 1 {name=l37 lab=snd}
C {devices/lab_pin.sym} 4000 130 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 3980 100 0 0 {name=l39 lab=vss}
T {lifts vbnc 0.2 V for load headroom} 4060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 100 0 0 {name=Mb5 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 70 0 1 {name=l40 lab=vdda}
C {devices/lab_pin.sym} 4380 100 0 0 {name=l41 lab=ibias}
C {devices/lab_pin.sym} 4420 130 0 1 {name=l42 lab=vcn}
C {devices/lab_pin.sym} 4420 100 0 1 {name=l43 lab=vdda}
T {20 uA} 4460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 100 0 0 {name=Mncr W=16 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 70 0 1 {name=l44 lab=vcn}
C {devices/lab_pin.sym} 4780 100 0 0 {name=l45 lab=vcn}
C {devices/lab_pin.sym} 4820 130 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 4820 100 0 1 {name=l47 lab=vss}
T {CMFB level mirror diode, low Vdsat} 4860 140 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 100 0 0 {name=p1 lab=ibias}
C {devices/opin.sym} 0 150 0 0 {name=p2 lab=vbnc}
C {devices/opin.sym} 0 200 0 0 {name=p3 lab=vbo}
C {devices/opin.sym} 0 250 0 0 {name=p4 lab=vcmref}
C {devices/iopin.sym} 0 300 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} 0 350 0 0 {name=p6 lab=vss}
