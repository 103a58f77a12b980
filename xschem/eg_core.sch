v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Placed by xschem/place.py from xschem/eg_core.txt. Edit the list and place it again.} 0 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=GATE}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=X1}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=X2}
C {devices/opin.sym} 0 200 0 0 {name=p6 lab=VREF}
C {devices/ipin.sym} 0 240 0 0 {name=p7 lab=EN}
C {devices/ipin.sym} 0 280 0 0 {name=p8 lab=ENB}
C {devices/ipin.sym} 0 320 0 0 {name=p9 lab=CLAMP}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 70 0 0 {name=M1
l=10u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 260 100 3 0 {name=l1 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 220 70 0 0 {name=l2 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 260 40 1 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 70 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {eight 10u fingers at W/L 8 keep VSG under 0.56 V at slow_cold} 330 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 260 0 0 {name=M2
l=10u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 260 290 3 0 {name=l5 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 220 260 0 0 {name=l6 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 260 230 1 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 260 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {matched to M1, large area for 0.1% current match} 330 230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 450 0 0 {name=M3
l=10u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 260 480 3 0 {name=l9 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 220 450 0 0 {name=l10 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 260 420 1 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 450 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {matched to M1} 330 420 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1010 60 0 0 {name=Q1[35:0]
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {devices/lab_pin.sym} 1030 30 1 0 {name=l13 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 990 60 0 0 {name=l14 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1030 90 3 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1030 60 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {36 units average the 10% area draw} 1110 30 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1010 250 0 0 {name=Q2[287:0]
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {devices/lab_pin.sym} 1030 220 1 0 {name=l17 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 990 250 0 0 {name=l18 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 1030 280 3 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1030 250 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {eight units for each Q1 unit, N = 8} 1110 220 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1540 160 0 0 {name=R1[11:0]
w=1u
l=9.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1540 130 1 0 {name=l21 sig_type=std_logic lab=X2,r1n[10:0]}
C {devices/lab_pin.sym} 1540 190 3 0 {name=l22 sig_type=std_logic lab=r1n[10:0],E2}
T {12 units, 29.8k for 1.8 uA of PTAT current} 1670 130 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1540 540 0 0 {name=R3A[100:0]
w=1u
l=9.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1540 510 1 0 {name=l23 sig_type=std_logic lab=X1,r3a[99:0]}
C {devices/lab_pin.sym} 1540 570 3 0 {name=l24 sig_type=std_logic lab=r3a[99:0],VSS}
T {101 units, ratio to R1 from the cluster sweep} 1670 510 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1540 930 0 0 {name=R3B[100:0]
w=1u
l=9.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1540 900 1 0 {name=l25 sig_type=std_logic lab=X2,r3b[99:0]}
C {devices/lab_pin.sym} 1540 960 3 0 {name=l26 sig_type=std_logic lab=r3b[99:0],VSS}
T {matched to R3A} 1670 900 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1540 1340 0 0 {name=R4[47:0]
w=1u
l=9.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1540 1310 1 0 {name=l27 sig_type=std_logic lab=VREF,r4n[46:0]}
C {devices/lab_pin.sym} 1540 1370 3 0 {name=l28 sig_type=std_logic lab=r4n[46:0],VSS}
T {48 units set VREF near 0.50 V} 1670 1310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2430 70 0 0 {name=MPU
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2450 100 3 0 {name=l29 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 2410 70 0 0 {name=l30 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2450 40 1 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2450 70 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {thick oxide, its leakage lands on GATE} 2520 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 290 0 0 {name=MCL
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2480 260 1 0 {name=l33 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 2440 290 0 0 {name=l34 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} 2480 320 3 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2480 290 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {thick oxide, its leakage lands on VREF} 2550 260 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2990 80 0 0 {name=CW1
model=cparasitic
C=50f
spiceprefix=X}
C {devices/lab_pin.sym} 2990 50 1 0 {name=l37 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 2990 110 3 0 {name=l38 sig_type=std_logic lab=VSS}
T {estimate} 3090 50 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2990 270 0 0 {name=CW2
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 2990 240 1 0 {name=l39 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 2990 300 3 0 {name=l40 sig_type=std_logic lab=VSS}
T {estimate} 3090 240 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2990 460 0 0 {name=CW3
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 2990 430 1 0 {name=l41 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 2990 490 3 0 {name=l42 sig_type=std_logic lab=VSS}
T {estimate} 3090 430 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2990 670 0 0 {name=CW4
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 2990 640 1 0 {name=l43 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 2990 700 3 0 {name=l44 sig_type=std_logic lab=VSS}
T {estimate} 3090 640 0 0 0.3 0.3 {}
