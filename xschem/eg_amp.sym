v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -70 -80 70 80 {fill=false}
L 4 -70 -60 -90 -60 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=VDD dir=inout}
T {VDD} -65 -66 0 0 0.25 0.25 {}
L 4 -70 -40 -90 -40 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=VSS dir=inout}
T {VSS} -65 -46 0 0 0.25 0.25 {}
L 4 -70 -20 -90 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=INP dir=in}
T {INP} -65 -26 0 0 0.25 0.25 {}
L 4 -70 0 -90 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=INN dir=in}
T {INN} -65 -6 0 0 0.25 0.25 {}
L 4 70 -60 90 -60 {}
B 5 87.5 -62.5 92.5 -57.5 {name=OUT dir=out}
T {OUT} 65 -66 0 1 0.25 0.25 {}
L 4 -70 20 -90 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=BIAS dir=in}
T {BIAS} -65 14 0 0 0.25 0.25 {}
L 4 -70 40 -90 40 {}
B 5 -92.5 37.5 -87.5 42.5 {name=EN dir=in}
T {EN} -65 34 0 0 0.25 0.25 {}
L 4 -70 60 -90 60 {}
B 5 -92.5 57.5 -87.5 62.5 {name=ENB dir=in}
T {ENB} -65 54 0 0 0.25 0.25 {}
T {@symname} -70 -110 0 0 0.3 0.3 {}
T {@name} -70 85 0 0 0.2 0.2 {}
