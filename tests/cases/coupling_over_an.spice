* an just over the limit, ap well under
.subckt smdac_core ap an vgp vgn opinp opinn vss
X0 sn an sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
C0 ap vgp 1.0e-16
C1 vgn an 0.31f
C2 an vss 4.1e-14
.ends
