v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -30 -80 -30 {}
N -200 -10 -80 -10 {}
N -200 10 -80 10 {}
N -200 30 -80 30 {}
N 80 -30 200 -30 {}
N 80 10 140 10 {}
N 80 30 140 30 {}
C {devices/iopin.sym} -200 -30 0 1 {name=p1 lab=a}
C {devices/iopin.sym} 200 -30 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -200 -10 0 0 {name=p3 lab=on}
C {devices/iopin.sym} -200 10 0 1 {name=p4 lab=vdda}
C {devices/iopin.sym} -200 30 0 1 {name=p5 lab=vss}
C {xschem/boot_switch.sym} 0 0 0 0 {name=x1 wmain=48 nfmain=8 cside=21 u=4}
C {devices/lab_pin.sym} 140 10 0 1 {name=l1 lab=g}
C {devices/lab_pin.sym} 140 30 0 1 {name=l2 lab=cp}
T {input switch: Ron under 40 ohm at ss_hot} -200 90 0 0 0.2 0.2 {}
