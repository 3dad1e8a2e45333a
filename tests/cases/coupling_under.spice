* input-plate coupling just under the limit on both sides
.subckt smdac_core ap an vgp vgn opinp opinn vss
X0 sp ap sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X1 sn an sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
C0 ap vgp 2.9e-16
C1 vgn an 0.29f
C2 ap vss 4.3e-14
C3 vgp vgn 3.1e-15
.ends
