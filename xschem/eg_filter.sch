v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Embergap quiet output: R_F with C_F after the core, bypassed until READY} 100 -560 0 0 0.5 0.5 {}
T {28 rhigh segments of 0.5 x 250 um, 0.74 Mohm each,
20.7 Mohm in all: with C_F and the 2 pF load the
corner is 1.2 kHz at tt, and rhigh reads about 0.65
of that at fast_hot and 1.45 at slow_cold. Long
straight segments, so no bend adds head resistance} 260 -500 0 0 0.25 0.25 {}
T {thin oxide, 7/0.13 um as two fingers with
VREF on the shared middle diffusion: at most
10 kohm at slow_cold with 0.5 V on both sides,
where 1/0.13 um reads 62 kohm; open, it has
no voltage across it and leaks about 3 pA a
side at fast_hot} 540 -500 0 0 0.25 0.25 {}
T {thick-oxide dummy on the pin side, driven the
other way: it takes back the charge that the
switch leaves on VREF when it opens, within
0.05 mV at the three corners at 5/0.45 um. A
thin-oxide dummy would cancel as well, but its
gate leaks 64 pA into VREF at fast_hot, 0.8 mV
through R_F} 760 -470 0 0 0.25 0.25 {}
T {4 pF, so that VREF settles within
10 us of PD at slow_cold (at most 6 pF
by the plan); the bottom plate on VSS} 860 -60 0 0 0.25 0.25 {}
T {thick oxide with a long gate, holds
VREF in power-down and leaks under
1 pA through R_F at fast_hot} 1090 -60 0 0 0.25 0.25 {}
T {CW1 to CW3 are Metal2 wire loads at 0.17 fF/um
over the lengths of a floorplan sketch} 100 60 0 0 0.25 0.25 {}
N 100 -400 250 -400 {lab=VRAW}
N 250 -400 600 -400 {lab=VRAW}
N 400 -330 400 -350 {lab=VRAW,rf[26:0]}
N 600 -400 600 -330 {lab=VRAW}
N 400 -270 400 -240 {lab=rf[26:0],VREF}
N 600 -270 600 -200 {lab=VREF}
N 600 -200 800 -200 {lab=VREF}
N 800 -200 850 -200 {lab=VREF}
N 850 -200 950 -200 {lab=VREF}
N 950 -200 1050 -200 {lab=VREF}
N 1050 -200 1150 -200 {lab=VREF}
N 1150 -200 1300 -200 {lab=VREF}
N 800 -270 800 -200 {lab=VREF}
N 800 -330 800 -350 {lab=VREF}
N 800 -350 850 -350 {lab=VREF}
N 850 -350 850 -200 {lab=VREF}
N 950 -200 950 -180 {lab=VREF}
N 1050 -200 1050 -180 {lab=VREF}
N 1150 -200 1150 -180 {lab=VREF}
N 600 -300 630 -300 {lab=VSS}
N 630 -300 630 -250 {lab=VSS}
N 800 -300 830 -300 {lab=VSS}
N 830 -300 830 -250 {lab=VSS}
N 950 -120 950 -100 {lab=VSS}
N 1050 -120 1050 -100 {lab=VSS}
N 1050 -150 1080 -150 {lab=VSS}
N 1080 -150 1080 -100 {lab=VSS}
N 1150 -120 1150 -100 {lab=VSS}
N 500 -300 560 -300 {lab=BYP}
N 250 -400 250 -330 {lab=VRAW}
N 250 -270 250 -240 {lab=rf[20],rf[13],rf[6]}
N 170 -300 210 -300 {lab=BYP}
N 250 -300 280 -300 {lab=VSS}
N 280 -300 280 -250 {lab=VSS}
N 700 -300 760 -300 {lab=BYPB}
N 970 -150 1010 -150 {lab=CLAMP}
N 100 -20 240 -20 {lab=BYP}
N 240 -20 240 -10 {lab=BYP}
N 100 20 160 20 {lab=BYPB}
N 160 20 160 30 {lab=BYPB}
N 100 -60 120 -60 {lab=CLAMP}
N 100 -120 140 -120 {lab=VSS}
C {devices/iopin.sym} 100 -400 2 0 {name=p1 lab=VRAW}
C {devices/iopin.sym} 1300 -200 0 0 {name=p2 lab=VREF}
C {devices/iopin.sym} 100 -120 2 0 {name=p3 lab=VSS}
C {devices/ipin.sym} 100 -60 0 0 {name=p4 lab=CLAMP}
C {devices/ipin.sym} 100 -20 0 0 {name=p5 lab=BYP}
C {devices/ipin.sym} 100 20 0 0 {name=p6 lab=BYPB}
C {devices/gnd.sym} 140 -120 0 0 {name=l1 lab=VSS global=false}
C {sg13g2_pr/rhigh.sym} 400 -300 0 0 {name=RF[27:0]
w=0.5u
l=250u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 400 -240 0 0 {name=l2 sig_type=std_logic lab=rf[26:0],VREF}
C {devices/lab_pin.sym} 400 -350 0 0 {name=l3 sig_type=std_logic lab=VRAW,rf[26:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -300 0 0 {name=MB
l=0.13u
w=7u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/gnd.sym} 630 -250 0 0 {name=l4 lab=VSS global=false}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l5 sig_type=std_logic lab=BYP}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -300 0 0 {name=MBD
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/gnd.sym} 830 -250 0 0 {name=l6 lab=VSS global=false}
C {devices/lab_pin.sym} 700 -300 0 0 {name=l7 sig_type=std_logic lab=BYPB}
C {sg13g2_pr/cap_cmim.sym} 950 -150 0 0 {name=CF
model=cap_cmim
w=51.6u
l=51.6u
m=1
spiceprefix=X}
C {devices/gnd.sym} 950 -100 0 0 {name=l8 lab=VSS global=false}
C {sg13g2_pr/sg13_hv_nmos.sym} 1030 -150 0 0 {name=MCF
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/gnd.sym} 1050 -100 0 0 {name=l9 lab=VSS global=false}
C {devices/gnd.sym} 1080 -100 0 0 {name=l10 lab=VSS global=false}
C {devices/lab_pin.sym} 970 -150 0 0 {name=l11 sig_type=std_logic lab=CLAMP}
C {sg13g2_pr/cap_cpara.sym} 1150 -150 0 0 {name=CW1
model=cparasitic
C=10f
spiceprefix=X}
C {devices/gnd.sym} 1150 -100 0 0 {name=l12 lab=VSS global=false}
C {sg13g2_pr/cap_cpara.sym} 240 20 0 0 {name=CW2
model=cparasitic
C=5f
spiceprefix=X}
C {devices/gnd.sym} 240 50 0 0 {name=l13 lab=VSS global=false}
C {sg13g2_pr/cap_cpara.sym} 160 60 0 0 {name=CW3
model=cparasitic
C=5f
spiceprefix=X}
C {devices/gnd.sym} 160 90 0 0 {name=l14 lab=VSS global=false}
C {devices/lab_wire.sym} 1240 -200 0 0 {name=l15 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 -300 0 0 {name=MT[2:0]
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 250 -240 0 0 {name=l16 sig_type=std_logic lab=rf[20],rf[13],rf[6]}
C {devices/lab_pin.sym} 170 -300 0 0 {name=l17 sig_type=std_logic lab=BYP}
C {devices/gnd.sym} 280 -250 0 0 {name=l18 lab=VSS global=false}
T {three small switches tie R_F's taps at
7, 14 and 21 segments to VRAW while the
bypass is closed: R_F's own capacitance to
the substrate, 0.66 pF spread along it,
then charges in 0.13 us instead of 2 us
at slow_cold, so VREF and R_F sit on
VRAW when the bypass opens. Minimum size,
for their charge and leakage} 20 -720 0 0 0.25 0.25 {}
