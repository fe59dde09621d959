v {xschem version=3.4.5 file_version=1.2}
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
L 4 -100 -30 -80 -30 {}
L 4 -100 30 -80 30 {}
L 4 80 -30 100 -30 {}
L 4 80 30 100 30 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=inp dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=inn dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=out dir=out}
B 5 97.5 27.5 102.5 32.5 {name=outb dir=out}
T {VDD} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 44 0 0 0.2 0.2 {hcenter=true}
T {inp} -74 -37 0 0 0.2 0.2 {}
T {inn} -74 23 0 0 0.2 0.2 {}
T {out} 74 -37 0 1 0.2 0.2 {}
T {outb} 74 23 0 1 0.2 0.2 {}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 8 -78 0 0 0.25 0.25 {}
