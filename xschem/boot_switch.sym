v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wmain=@wmain nfmain=@nfmain cside=@cside u=@u"
template="name=x1 wmain=48 nfmain=8 cside=21 u=4"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 60 -30 80 -30 {}
L 4 60 10 80 10 {}
L 4 60 30 80 30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=a dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=b dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=g dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=cp dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=on dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=vdda dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=vss dir=inout}
T {a} -55 -36 0 0 0.2 0.2 {}
T {b} 45 -36 0 0 0.2 0.2 {}
T {g} 45 4 0 0 0.2 0.2 {}
T {cp} 40 24 0 0 0.2 0.2 {}
T {on} -55 -16 0 0 0.2 0.2 {}
T {vdda} -55 4 0 0 0.2 0.2 {}
T {vss} -55 24 0 0 0.2 0.2 {}
T {@symname} -40 -70 0 0 0.2 0.2 {}
T {@name} -40 55 0 0 0.2 0.2 {}
