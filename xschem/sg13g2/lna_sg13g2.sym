v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 0 100 0 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=RFIN dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=LS dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=RFOUT dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {RFIN} -75 -26 0 0 0.2 0.2 {}
T {LS} -75 14 0 0 0.2 0.2 {}
T {RFOUT} 75 -6 0 1 0.2 0.2 {}
T {VDD} 4 -76 0 0 0.2 0.2 {}
T {VSS} 4 62 0 0 0.2 0.2 {}
T {@symname} 0 -50 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 40 0 0 0.25 0.25 {hcenter=true}
