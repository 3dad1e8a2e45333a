v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=Mtail W=88 L=1 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} 380 100 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 420 130 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 420 100 0 1 {name=l4 lab=vdda}
T {tail 400 uA, 22x reference} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=M1 W=480 L=0.5 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 780 100 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 820 130 0 1 {name=l7 lab=xp}
C {devices/lab_pin.sym} 820 100 0 1 {name=l8 lab=tail}
T {input, drains on xp, L 0.5 for gain over vg 0.2 to 0.5 V} 860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=M2 W=480 L=0.5 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l11 lab=xn}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l12 lab=tail}
T {input, drains on xn, L 0.5 for gain over vg 0.2 to 0.5 V} 1260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=M5 W=20 L=0.3 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 70 0 1 {name=l21 lab=xp}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l22 lab=vbnc}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l23 lab=sp}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l24 lab=vss}
T {NMOS cascode} 2460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 100 0 0 {name=M6 W=20 L=0.3 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 70 0 1 {name=l25 lab=xn}
C {devices/lab_pin.sym} 2780 100 0 0 {name=l26 lab=vbnc}
C {devices/lab_pin.sym} 2820 130 0 1 {name=l27 lab=sn}
C {devices/lab_pin.sym} 2820 100 0 1 {name=l28 lab=vss}
T {NMOS cascode} 2860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 100 0 0 {name=M7 W=20 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 70 0 1 {name=l29 lab=sn}
C {devices/lab_pin.sym} 3180 100 0 0 {name=l30 lab=vbn}
C {devices/lab_pin.sym} 3220 130 0 1 {name=l31 lab=ssn}
C {devices/lab_pin.sym} 3220 100 0 1 {name=l32 lab=vss}
T {load, 5.4x Md} 3260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M8 W=20 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l33 lab=sp}
C {devices/lab_pin.sym} 380 400 0 0 {name=l34 lab=vbn}
C {devices/lab_pin.sym} 420 430 0 1 {name=l35 lab=ssp}
C {devices/lab_pin.sym} 420 400 0 1 {name=l36 lab=vss}
T {load, 5.4x Md} 460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=Mc W=8 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l37 lab=vdda}
C {devices/lab_pin.sym} 780 400 0 0 {name=l38 lab=cmc}
C {devices/lab_pin.sym} 820 430 0 1 {name=l39 lab=vbn}
C {devices/lab_pin.sym} 820 400 0 1 {name=l40 lab=vdda}
T {2x reference, cmc near ibias} 860 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=Md W=3.7 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l41 lab=vbn}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l42 lab=vbn}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l43 lab=ssd}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l44 lab=vss}
T {load mirror diode} 1260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=Monp W=100 L=0.5 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l45 lab=outp}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l46 lab=xp}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l48 lab=vss}
T {output NMOS, L 0.5 for gain, wide to keep xp low} 1660 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=Mopp W=120 L=0.5 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l49 lab=vdda}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l50 lab=gp}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l51 lab=outp}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l52 lab=vdda}
T {output PMOS, L 0.5 for gain, 10x replica} 2060 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 400 0 0 {name=Ccp model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 370 0 1 {name=l53 lab=zp}
C {devices/lab_pin.sym} 2400 430 0 1 {name=l54 lab=outp}
T {Miller 3.2 pF, first-stage noise} 2460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 400 0 0 {name=Rzp W=4 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 370 0 1 {name=l55 lab=xp}
C {devices/lab_pin.sym} 2800 430 0 1 {name=l56 lab=zp}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l57 lab=vss}
T {zero nulling, about 180 ohm} 2860 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 400 0 0 {name=Clsp model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 370 0 1 {name=l58 lab=gp}
C {devices/lab_pin.sym} 3200 430 0 1 {name=l59 lab=xp}
T {level shift 1.5 pF} 3260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 700 0 0 {name=Rbp W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 670 0 1 {name=l60 lab=vbo}
C {devices/lab_pin.sym} 400 730 0 1 {name=l61 lab=gp}
C {devices/lab_pin.sym} 380 700 0 0 {name=l62 lab=vss}
T {gate bias, tau about 0.1 us for start-up} 460 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=Monn W=100 L=0.5 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 1 {name=l63 lab=outn}
C {devices/lab_pin.sym} 780 700 0 0 {name=l64 lab=xn}
C {devices/lab_pin.sym} 820 730 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 820 700 0 1 {name=l66 lab=vss}
T {output NMOS, L 0.5 for gain, wide to keep xn low} 860 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=Mopn W=120 L=0.5 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l67 lab=vdda}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l68 lab=gn}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l69 lab=outn}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l70 lab=vdda}
T {output PMOS, L 0.5 for gain, 10x replica} 1260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 700 0 0 {name=Ccn model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 670 0 1 {name=l71 lab=zn}
C {devices/lab_pin.sym} 1600 730 0 1 {name=l72 lab=outn}
T {Miller 3.2 pF, first-stage noise} 1660 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 700 0 0 {name=Rzn W=4 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 670 0 1 {name=l73 lab=xn}
C {devices/lab_pin.sym} 2000 730 0 1 {name=l74 lab=zn}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l75 lab=vss}
T {zero nulling, about 180 ohm} 2060 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 700 0 0 {name=Clsn model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 670 0 1 {name=l76 lab=gn}
C {devices/lab_pin.sym} 2400 730 0 1 {name=l77 lab=xn}
T {level shift 1.5 pF} 2460 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 700 0 0 {name=Rbn W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 670 0 1 {name=l78 lab=vbo}
C {devices/lab_pin.sym} 2800 730 0 1 {name=l79 lab=gn}
C {devices/lab_pin.sym} 2780 700 0 0 {name=l80 lab=vss}
T {gate bias, tau about 0.1 us for start-up} 2860 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 1000 0 0 {name=Rsn W=2.85 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 970 0 1 {name=l81 lab=ssn}
C {devices/lab_pin.sym} 3200 1030 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 3180 1000 0 0 {name=l83 lab=vss}
T {0.1 V degeneration, load noise} 3260 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 1000 0 0 {name=Rsp W=2.85 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 970 0 1 {name=l84 lab=ssp}
C {devices/lab_pin.sym} 3600 1030 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 3580 1000 0 0 {name=l86 lab=vss}
T {0.1 V degeneration, load noise} 3660 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4000 1000 0 0 {name=Rsd W=0.69 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4000 970 0 1 {name=l87 lab=ssd}
C {devices/lab_pin.sym} 4000 1030 0 1 {name=l88 lab=vss}
C {devices/lab_pin.sym} 3980 1000 0 0 {name=l89 lab=vss}
T {load mirror, 5.4x Rsn} 4060 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1000 0 0 {name=Colp model=cap_mim_m3_1 W=27.4 L=27.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 970 0 1 {name=l90 lab=outp}
C {devices/lab_pin.sym} 400 1030 0 1 {name=l91 lab=vss}
T {output 1.5 pF, limits the output stage's noise bandwidth} 460 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1000 0 0 {name=Coln model=cap_mim_m3_1 W=27.4 L=27.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 970 0 1 {name=l92 lab=outn}
C {devices/lab_pin.sym} 800 1030 0 1 {name=l93 lab=vss}
T {output 1.5 pF, limits the output stage's noise bandwidth} 860 1040 0 0 0.2 0.2 {}
C {devices/ipin.sym} 0 100 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 0 150 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 0 200 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 0 250 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} 0 300 0 0 {name=p5 lab=xp}
C {devices/iopin.sym} 0 350 0 0 {name=p6 lab=xn}
C {devices/ipin.sym} 0 400 0 0 {name=p7 lab=cmc}
C {devices/ipin.sym} 0 450 0 0 {name=p8 lab=vbp}
C {devices/ipin.sym} 0 500 0 0 {name=p9 lab=vbnc}
C {devices/ipin.sym} 0 550 0 0 {name=p10 lab=vbo}
C {devices/iopin.sym} 0 600 0 0 {name=p11 lab=vdda}
C {devices/iopin.sym} 0 650 0 0 {name=p12 lab=vss}
