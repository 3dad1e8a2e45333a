* a netlist cut short before .ends
.subckt smdac_core ap an vgp vgn opinp opinn vss
C0 ap vgp 1.6e-16
C1 an vgn
