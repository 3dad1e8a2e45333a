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
C {xschem/boot_switch.sym} 0 0 0 0 {name=xa wmain=34 nfmain=8 cside=18.5 u=4}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} -80 -10 0 0 {name=l2 lab=on}
C {devices/lab_pin.sym} -80 10 0 0 {name=l3 lab=vdda}
C {devices/lab_pin.sym} -80 30 0 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 80 -30 0 1 {name=l5 lab=mid}
C {devices/lab_pin.sym} 80 10 0 1 {name=l6 lab=ga}
C {devices/lab_pin.sym} 80 30 0 1 {name=l7 lab=cpa}
C {xschem/boot_switch.sym} 400 0 0 0 {name=xb wmain=34 nfmain=8 cside=18.5 u=4}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l8 lab=b}
C {devices/lab_pin.sym} 320 -10 0 0 {name=l9 lab=on}
C {devices/lab_pin.sym} 320 10 0 0 {name=l10 lab=vdda}
C {devices/lab_pin.sym} 320 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l12 lab=mid}
C {devices/lab_pin.sym} 480 10 0 1 {name=l13 lab=gb}
C {devices/lab_pin.sym} 480 30 0 1 {name=l14 lab=cpb}
T {first-stage short within one tick: two halves in series, each boosted from its own side} 0 120 0 0 0.2 0.2 {}
