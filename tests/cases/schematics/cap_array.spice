* cap_array: netlist of the label-only drawing, written by xschem
**.subckt cap_array ap an sp sn vgp vgn bp bn voutp voutn vss
*.iopin ap
*.iopin an
*.iopin sp
*.iopin sn
*.iopin vgp
*.iopin vgn
*.iopin bp
*.iopin bn
*.iopin voutp
*.iopin voutn
*.iopin vss
XCsp0 sp ap sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCsp1 sp ap sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCsp2 sp ap sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCsp3 sp ap sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCffp0 vgp voutp sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCffp1 vgp voutp sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCfsp0 vgp bp sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCfsp1 vgp bp sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCsn0 sn an sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCsn1 sn an sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCsn2 sn an sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCsn3 sn an sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCffn0 vgn voutn sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCffn1 vgn voutn sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCfsn0 vgn bn sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCfsn1 vgn bn sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCd0 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCd1 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCd2 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCd3 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCd4 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCd5 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCd6 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCd7 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCd8 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCd9 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCd10 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCd11 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCd12 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCd13 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCd14 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCd15 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCd16 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCd17 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCd18 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCd19 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
**.ends
.end
