* the an net is absent, as in a netlist of some other cell
.subckt smdac_core ap vgp vgn opinp opinn vss
C0 ap vgp 1.6e-16
.ends
