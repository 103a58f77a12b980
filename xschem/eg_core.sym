v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -90 80 90 {fill=false}
L 4 -80 -70 -100 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=VDD dir=inout}
T {VDD} -75 -76 0 0 0.25 0.25 {}
L 4 -80 -50 -100 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VSS dir=inout}
T {VSS} -75 -56 0 0 0.25 0.25 {}
L 4 -80 -30 -100 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=GATE dir=inout}
T {GATE} -75 -36 0 0 0.25 0.25 {}
L 4 -80 -10 -100 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=X1 dir=inout}
T {X1} -75 -16 0 0 0.25 0.25 {}
L 4 -80 10 -100 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=X2 dir=inout}
T {X2} -75 4 0 0 0.25 0.25 {}
L 4 80 -70 100 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=VREF dir=out}
T {VREF} 75 -76 0 1 0.25 0.25 {}
L 4 -80 30 -100 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=EN dir=in}
T {EN} -75 24 0 0 0.25 0.25 {}
L 4 -80 50 -100 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=ENB dir=in}
T {ENB} -75 44 0 0 0.25 0.25 {}
L 4 -80 70 -100 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=CLAMP dir=in}
T {CLAMP} -75 64 0 0 0.25 0.25 {}
T {@symname} -80 -120 0 0 0.3 0.3 {}
T {@name} -80 95 0 0 0.2 0.2 {}
