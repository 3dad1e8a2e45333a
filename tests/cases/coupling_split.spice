* each part under the limit, their sum over it: ap to vgp and to the joined opamp input
.subckt smdac_core ap an vgp vgn opinp opinn vss
C0 ap vgp 1.6e-16
C1 opinn ap 1.6e-16
C2 an vgn 5.0e-17
.ends
