* Extracted core, capacitor array only, as Magic writes it
.subckt smdac_core ap an bp bn voutp voutn xp xn rvp rvn vcmi vrefp vrefn ibias psa
+ psa_b psap ph_s ph pd fb dac_p dac_n dac_p_b dac_z dac_n_b vdda vss vgp vgn cmc opinp opinn opcmc
X1 a_100_200# ap sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X2 a_100_200# ap sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X3 a_100_200# ap sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66 m=2
X4 a_100_300# an sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X5 a_100_300# an sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X6 a_100_300# an sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X7 a_100_300# an sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X8 vgp voutp sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X9 vgp voutp sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X10 vgn voutn sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X11 vgn voutn sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X12 vgp bp sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X13 vgp bp sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X14 vgn bn sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X15 vgn bn sky130_fd_pr__cap_mim_m3_1 l=12.0 w=12.0
X16 vss vss sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X17 cmc voutp sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X18 voutp vss sky130_fd_pr__cap_mim_m3_1 l=27.4 w=27.4
C0 vgp vss 0.21f
C1 bp voutp 0.12f
.ends

* A cell after the core that also holds capacitors
.subckt boot_fb a b on vdda vss
XC1 vgp bp sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5 mf=1 m=1
.ends boot_fb
