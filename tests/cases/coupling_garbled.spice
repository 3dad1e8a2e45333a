* a capacitor value that does not parse
.subckt smdac_core ap an vgp vgn opinp opinn vss
C0 ap vgp 1.6e-16
C1 an vgn 5.0e-1x7
.ends
