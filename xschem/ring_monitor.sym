v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=EN_N dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=EN_P dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=OUT_N dir=out}
B 5 97.5 17.5 102.5 22.5 {name=OUT_P dir=out}
T {@symname} -45 -5 0 0 0.25 0.25 {}
T {@name} -75 -55 0 0 0.2 0.2 {}
T {VDD} 5 -75 0 0 0.15 0.15 {}
T {VSS} 5 65 0 0 0.15 0.15 {}
T {EN_N} -75 -25 0 0 0.15 0.15 {}
T {EN_P} -75 15 0 0 0.15 0.15 {}
T {OUT_N} 40 -25 0 0 0.15 0.15 {}
T {OUT_P} 40 15 0 0 0.15 0.15 {}
