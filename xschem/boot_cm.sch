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
C {xschem/boot_switch.sym} 0 0 0 0 {name=x1 wmain=2 nfmain=1 cside=7 u=1}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} -80 -10 0 0 {name=l2 lab=on}
C {devices/lab_pin.sym} -80 10 0 0 {name=l3 lab=vdda}
C {devices/lab_pin.sym} -80 30 0 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 80 -30 0 1 {name=l5 lab=b}
C {devices/lab_pin.sym} 80 10 0 1 {name=l6 lab=g}
C {devices/lab_pin.sym} 80 30 0 1 {name=l7 lab=cp}
T {CMFB refresh switch, 100 fF load} 0 120 0 0 0.2 0.2 {}
