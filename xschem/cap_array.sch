v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1620 160 0 0 {name=Csp0 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1440 160 0 0 {name=Csp1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1260 160 0 0 {name=Csp2 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1080 160 0 0 {name=Csp3 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -840 160 0 0 {name=Cffp0 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -660 160 0 0 {name=Cffp1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -420 160 0 0 {name=Cfsp0 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -240 160 0 0 {name=Cfsp1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 160 0 1 {name=Csn0 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 160 0 1 {name=Csn1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 160 0 1 {name=Csn2 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 160 0 1 {name=Csn3 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 160 0 1 {name=Cffn0 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 160 0 1 {name=Cffn1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 160 0 1 {name=Cfsn0 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 160 0 1 {name=Cfsn1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -810 440 0 0 {name=Cd0 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -630 440 0 0 {name=Cd1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -450 440 0 0 {name=Cd2 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -270 440 0 0 {name=Cd3 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -90 440 0 0 {name=Cd4 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 90 440 0 0 {name=Cd5 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 270 440 0 0 {name=Cd6 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 440 0 0 {name=Cd7 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 630 440 0 0 {name=Cd8 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 810 440 0 0 {name=Cd9 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -810 620 0 0 {name=Cd10 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -630 620 0 0 {name=Cd11 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -450 620 0 0 {name=Cd12 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -270 620 0 0 {name=Cd13 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -90 620 0 0 {name=Cd14 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 90 620 0 0 {name=Cd15 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 270 620 0 0 {name=Cd16 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 620 0 0 {name=Cd17 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 630 620 0 0 {name=Cd18 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 810 620 0 0 {name=Cd19 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/iopin.sym} -1350 270 0 0 {name=p1 lab=ap}
C {devices/iopin.sym} 1350 270 0 1 {name=p2 lab=an}
C {devices/iopin.sym} -1350 50 0 0 {name=p3 lab=sp}
C {devices/iopin.sym} 1350 50 0 1 {name=p4 lab=sn}
C {devices/iopin.sym} -540 50 0 0 {name=p5 lab=vgp}
C {devices/iopin.sym} 540 50 0 1 {name=p6 lab=vgn}
C {devices/iopin.sym} -330 270 0 0 {name=p7 lab=bp}
C {devices/iopin.sym} 330 270 0 1 {name=p8 lab=bn}
C {devices/iopin.sym} -750 270 0 0 {name=p9 lab=voutp}
C {devices/iopin.sym} 750 270 0 1 {name=p10 lab=voutn}
C {devices/iopin.sym} -960 530 0 1 {name=p11 lab=vss}
T {Capacitor array} -1860 -80 0 0 0.4 0.4 {}
N -1620 100 -1080 100 {}
N -1620 220 -1080 220 {}
N -840 100 -240 100 {}
N -840 220 -660 220 {}
N -420 220 -240 220 {}
N 1620 100 1080 100 {}
N 1620 220 1080 220 {}
N 840 100 240 100 {}
N 840 220 660 220 {}
N 420 220 240 220 {}
N -1350 100 -1350 50 {}
N -1350 220 -1350 270 {}
N -540 100 -540 50 {}
N -750 220 -750 270 {}
N -330 220 -330 270 {}
N 1350 100 1350 50 {}
N 1350 220 1350 270 {}
N 540 100 540 50 {}
N 750 220 750 270 {}
N 330 220 330 270 {}
N -1620 100 -1620 130 {}
N -1620 190 -1620 220 {}
N -1440 100 -1440 130 {}
N -1440 190 -1440 220 {}
N -1260 100 -1260 130 {}
N -1260 190 -1260 220 {}
N -1080 100 -1080 130 {}
N -1080 190 -1080 220 {}
N -840 100 -840 130 {}
N -840 190 -840 220 {}
N -660 100 -660 130 {}
N -660 190 -660 220 {}
N -420 100 -420 130 {}
N -420 190 -420 220 {}
N -240 100 -240 130 {}
N -240 190 -240 220 {}
N 240 100 240 130 {}
N 240 190 240 220 {}
N 420 100 420 130 {}
N 420 190 420 220 {}
N 660 100 660 130 {}
N 660 190 660 220 {}
N 840 100 840 130 {}
N 840 190 840 220 {}
N 1080 100 1080 130 {}
N 1080 190 1080 220 {}
N 1260 100 1260 130 {}
N 1260 190 1260 220 {}
N 1440 100 1440 130 {}
N 1440 190 1440 220 {}
N 1620 100 1620 130 {}
N 1620 190 1620 220 {}
N -880 380 810 380 {}
N -880 500 810 500 {}
N -880 560 810 560 {}
N -880 680 810 680 {}
N -880 380 -880 680 {}
N -960 530 -880 530 {}
N -810 380 -810 410 {}
N -810 470 -810 500 {}
N -630 380 -630 410 {}
N -630 470 -630 500 {}
N -450 380 -450 410 {}
N -450 470 -450 500 {}
N -270 380 -270 410 {}
N -270 470 -270 500 {}
N -90 380 -90 410 {}
N -90 470 -90 500 {}
N 90 380 90 410 {}
N 90 470 90 500 {}
N 270 380 270 410 {}
N 270 470 270 500 {}
N 450 380 450 410 {}
N 450 470 450 500 {}
N 630 380 630 410 {}
N 630 470 630 500 {}
N 810 380 810 410 {}
N 810 470 810 500 {}
N -810 560 -810 590 {}
N -810 650 -810 680 {}
N -630 560 -630 590 {}
N -630 650 -630 680 {}
N -450 560 -450 590 {}
N -450 650 -450 680 {}
N -270 560 -270 590 {}
N -270 650 -270 680 {}
N -90 560 -90 590 {}
N -90 650 -90 680 {}
N 90 560 90 590 {}
N 90 650 90 680 {}
N 270 560 270 590 {}
N 270 650 270 680 {}
N 450 560 450 590 {}
N 450 650 450 680 {}
N 630 560 630 590 {}
N 630 650 630 680 {}
N 810 560 810 590 {}
N 810 650 810 680 {}
T {Cs unit} -1620 60 0 0 0.2 0.2 {}
T {Cff unit} -840 60 0 0 0.2 0.2 {}
T {Cfs unit} -420 60 0 0 0.2 0.2 {}
T {Cs unit} 1620 60 0 1 0.2 0.2 {}
T {Cff unit} 840 60 0 1 0.2 0.2 {}
T {Cfs unit} 420 60 0 1 0.2 0.2 {}
T {dummy ring} -880 710 0 0 0.2 0.2 {}
