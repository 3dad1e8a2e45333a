v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -400 60 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=on}
C {devices/iopin.sym} -400 180 0 0 {name=p4 lab=vdda}
C {devices/iopin.sym} -400 240 0 0 {name=p5 lab=vss}
C {devices/iopin.sym} -400 300 0 0 {name=p6 lab=g}
C {devices/iopin.sym} -400 360 0 0 {name=p7 lab=cp}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=wmain L=0.15 nf=nfmain mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=a}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {switch, wmain sets Ron} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C1 model=cap_mim_m3_1 W=cside L=cside MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l5 lab=cp}
C {devices/lab_pin.sym} 400 30 0 1 {name=l6 lab=cn}
T {boost cap, cside sets the boost against the gate load} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R1 W=0.35 L='48/u' model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l7 lab=on}
C {devices/lab_pin.sym} 800 30 0 1 {name=l8 lab=onf}
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 lab=vss}
T {filters the phase edge and its overshoot} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M2 W=u L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l10 lab=vdda}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l11 lab=onf}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l12 lab=onb}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l13 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M3 W='0.5*u' L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l14 lab=onb}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l15 lab=onf}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l17 lab=vss}
T {on complement} 1660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=R2 W=0.35 L='64/u' model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=l18 lab=onb}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l19 lab=ond}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l20 lab=vss}
T {delays M5 until M9 conducts} 2060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M4 W=u L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l21 lab=vdda}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 lab=g}
C {devices/lab_pin.sym} 20 330 0 1 {name=l23 lab=cp}
C {devices/lab_pin.sym} 20 300 0 1 {name=l24 lab=cp}
T {recharge boost cap} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M5 W='3*u' L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l25 lab=cn}
C {devices/lab_pin.sym} 380 300 0 0 {name=l26 lab=ond}
C {devices/lab_pin.sym} 420 330 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 300 0 1 {name=l28 lab=vss}
T {bottom plate to ground, holds cn while g rises} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M6 W=u L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l29 lab=cp}
C {devices/lab_pin.sym} 780 300 0 0 {name=l30 lab=pg}
C {devices/lab_pin.sym} 820 330 0 1 {name=l31 lab=g}
C {devices/lab_pin.sym} 820 300 0 1 {name=l32 lab=cp}
T {boost to gate} 860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M7 W=0.42 L=0.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l33 lab=cp}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l34 lab=g}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l35 lab=pg}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l36 lab=cp}
T {weak, holds M6 off} 1260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l37 lab=pg}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l38 lab=on}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l39 lab=cn}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l40 lab=vss}
T {turn-on kick, minimum size} 1660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M13 W='0.5*u' L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l41 lab=pg}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l42 lab=g}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l43 lab=cn}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l44 lab=vss}
T {pg rides on cn} 2060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M9 W='2*u' L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l45 lab=cn}
C {devices/lab_pin.sym} -20 600 0 0 {name=l46 lab=g}
C {devices/lab_pin.sym} 20 630 0 1 {name=l47 lab=a}
C {devices/lab_pin.sym} 20 600 0 1 {name=l48 lab=vss}
T {bottom plate follows a} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M10 W='2.5*u' L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l49 lab=g}
C {devices/lab_pin.sym} 380 600 0 0 {name=l50 lab=cp}
C {devices/lab_pin.sym} 420 630 0 1 {name=l51 lab=gx}
C {devices/lab_pin.sym} 420 600 0 1 {name=l52 lab=vss}
T {gate discharge, gate on cp} 460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M12 W='2.5*u' L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l53 lab=gx}
C {devices/lab_pin.sym} 780 600 0 0 {name=l54 lab=vdda}
C {devices/lab_pin.sym} 820 630 0 1 {name=l55 lab=gy}
C {devices/lab_pin.sym} 820 600 0 1 {name=l56 lab=vss}
T {cascode, keeps M11 within VDDA} 860 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M11 W='3*u' L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l57 lab=gy}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l58 lab=onb}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l60 lab=vss}
T {Sizes: main switch wmain and nfmain, boost cap side cside, helper unit width u (um).} 0 760 0 0 0.2 0.2 {}
T {pg rides on cn and the discharge stack on cp, so no device sees more than VDDA plus the} 0 800 0 0 0.2 0.2 {}
T {edge kicks between any two of its terminals. g and cp are pins only for testbench probes.} 0 830 0 0 0.2 0.2 {}
