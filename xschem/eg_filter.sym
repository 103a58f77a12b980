v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -70 80 70 {fill=false}
L 4 -80 -50 -100 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VSS dir=inout}
T {VSS} -75 -56 0 0 0.25 0.25 {}
L 4 -80 -30 -100 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VRAW dir=inout}
T {VRAW} -75 -36 0 0 0.25 0.25 {}
L 4 80 -50 100 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=VREF dir=inout}
T {VREF} 75 -56 0 1 0.25 0.25 {}
L 4 -80 -10 -100 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=BYP dir=in}
T {BYP} -75 -16 0 0 0.25 0.25 {}
L 4 -80 10 -100 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=BYPB dir=in}
T {BYPB} -75 4 0 0 0.25 0.25 {}
L 4 -80 30 -100 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=CLAMP dir=in}
T {CLAMP} -75 24 0 0 0.25 0.25 {}
T {@symname} -80 -100 0 0 0.3 0.3 {}
T {@name} -80 75 0 0 0.2 0.2 {}
