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
N 80 -30 320 -30 {}
N 80 10 120 10 {}
N 80 30 120 30 {}
N 320 10 280 10 {}
N 320 30 280 30 {}
N 480 -30 600 -30 {}
N 480 -10 520 -10 {}
N 480 10 520 10 {}
N 480 30 520 30 {}
C {devices/iopin.sym} -200 -30 0 1 {name=p1 lab=a}
C {devices/iopin.sym} 600 -30 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -200 -10 0 0 {name=p3 lab=on}
C {devices/iopin.sym} -200 10 0 1 {name=p4 lab=vdda}
C {devices/iopin.sym} -200 30 0 1 {name=p5 lab=vss}
C {xschem/boot_switch.sym} 0 0 0 0 {name=xa wmain=34 nfmain=8 cside=18.5 u=4}
C {devices/lab_wire.sym} 200 -30 0 0 {name=l1 lab=mid}
C {devices/lab_pin.sym} 120 10 0 1 {name=l2 lab=ga}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 lab=cpa}
C {xschem/boot_switch.sym} 400 0 0 1 {name=xb wmain=34 nfmain=8 cside=18.5 u=4}
C {devices/lab_pin.sym} 280 10 0 0 {name=l4 lab=gb}
C {devices/lab_pin.sym} 280 30 0 0 {name=l5 lab=cpb}
C {devices/lab_pin.sym} 520 -10 0 1 {name=l6 lab=on}
C {devices/lab_pin.sym} 520 10 0 1 {name=l7 lab=vdda}
C {devices/lab_pin.sym} 520 30 0 1 {name=l8 lab=vss}
T {first-stage short within one tick: two halves in series, each boosted from its own side} -200 90 0 0 0.2 0.2 {}
