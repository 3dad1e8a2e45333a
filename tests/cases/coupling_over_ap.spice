* ap just over the limit, an well under
.subckt smdac_core ap an vgp vgn opinp opinn vss
X0 sp ap sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
C0 vgp ap 3.1e-16
C1 an vgn 1.0e-16
C2 an vss 4.1e-14
.ends
