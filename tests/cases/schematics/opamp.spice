* opamp: netlist of the label-only drawing, written by xschem
**.subckt opamp inp inn outp outn xp xn cmc vbp vbnc vbo vdda vss
*.ipin inp
*.ipin inn
*.opin outp
*.opin outn
*.iopin xp
*.iopin xn
*.ipin cmc
*.ipin vbp
*.ipin vbnc
*.ipin vbo
*.iopin vdda
*.iopin vss
XMtail tail vbp vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=88 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM1 xp inp tail tail sky130_fd_pr__pfet_01v8 L=0.5 W=480 nf=32 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2 xn inn tail tail sky130_fd_pr__pfet_01v8 L=0.5 W=480 nf=32 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM5 xp vbnc sp vss sky130_fd_pr__nfet_01v8 L=0.3 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM6 xn vbnc sn vss sky130_fd_pr__nfet_01v8 L=0.3 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM7 sn vbn ssn vss sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM8 sp vbn ssp vss sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMc vbn cmc vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMd vbn vbn ssd vss sky130_fd_pr__nfet_01v8 L=0.5 W=3.7 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMonp outp xp vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=20 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMopp outp gp vdda vdda sky130_fd_pr__pfet_01v8 L=0.5 W=120 nf=12 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XCcp zp outp sky130_fd_pr__cap_mim_m3_1 W=40 L=40 MF=1 m=1
XRzp zp xp vss sky130_fd_pr__res_high_po W=4 L=1 mult=1 m=1
XClsp gp xp sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 MF=1 m=1
XRbp gp vbo vss sky130_fd_pr__res_high_po W=0.35 L=80 mult=1 m=1
XMonn outn xn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=20 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMopn outn gn vdda vdda sky130_fd_pr__pfet_01v8 L=0.5 W=120 nf=12 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XCcn zn outn sky130_fd_pr__cap_mim_m3_1 W=40 L=40 MF=1 m=1
XRzn zn xn vss sky130_fd_pr__res_high_po W=4 L=1 mult=1 m=1
XClsn gn xn sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 MF=1 m=1
XRbn gn vbo vss sky130_fd_pr__res_high_po W=0.35 L=80 mult=1 m=1
XRsn vss ssn vss sky130_fd_pr__res_high_po W=2.85 L=3.5 mult=1 m=1
XRsp vss ssp vss sky130_fd_pr__res_high_po W=2.85 L=3.5 mult=1 m=1
XRsd vss ssd vss sky130_fd_pr__res_high_po W=0.69 L=5.3 mult=1 m=1
XColp outp vss sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4 MF=1 m=1
XColn outn vss sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4 MF=1 m=1
**.ends
.end
