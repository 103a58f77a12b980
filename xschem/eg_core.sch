v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Embergap bandgap core} 100 -1080 0 0 0.5 0.5 {}
T {thick oxide, its leakage
lands on GATE} 420 -870 0 0 0.25 0.25 {}
T {eight 10u fingers at W/L 8 keep
VSG under 0.56 V at slow_cold} 620 -630 0 0 0.25 0.25 {}
T {matched to M1, large area
for 0.1% current match} 1220 -630 0 0 0.25 0.25 {}
T {matched to M1} 1820 -630 0 0 0.25 0.25 {}
T {36 units average the
10% area draw} 640 -400 0 0 0.25 0.25 {}
T {eight units for each
Q1 unit, N = 8} 1240 -160 0 0 0.25 0.25 {}
T {12 units, 29.8k for
1.8 uA of PTAT current} 790 -320 0 0 0.25 0.25 {}
T {99 units, ratio to R1 centred
on the corners' temperature sweeps} 400 -40 0 0 0.25 0.25 {}
T {matched to R3A} 1190 -415 0 0 0.25 0.25 {}
T {thick oxide, its
leakage lands on VREF} 1760 -360 0 0 0.25 0.25 {}
T {47 units and the 0.6-unit
network set VREF at 0.500 V} 2210 -170 0 0 0.25 0.25 {}
T {0.6 of a unit, R || (R + R/2), from
identical segments, so every segment
keeps the same head resistance and TC} 2330 -425 0 0 0.25 0.25 {}
T {not used in the core} 110 -230 0 0 0.25 0.25 {}
T {cascode on M3 alone, own n-well;
holds M3's drain within a few tens
of mV of X1 so that M3 sees the
drain voltage of M1 and M2} 1760 -560 0 0 0.25 0.25 {}
T {one M1 finger, I / 8} 1500 -690 0 0 0.25 0.25 {}
T {follower MN on X1, sunk by MS from
M4's current: CG sits one NMOS VGS
under X1 and the cascode's VSG lifts
M3's drain back to X1, so NMOS and
PMOS corners partly cancel} 1380 -300 0 0 0.25 0.25 {}
N 100 -960 140 -960 {lab=VDD}
N 320 -870 320 -880 {lab=VDD}
N 320 -880 320 -890 {lab=VDD}
N 320 -840 330 -840 {lab=VDD}
N 330 -840 330 -880 {lab=VDD}
N 330 -880 320 -880 {lab=VDD}
N 100 -840 280 -840 {lab=EN}
N 100 -720 320 -720 {lab=GATE}
N 320 -720 480 -720 {lab=GATE}
N 480 -720 1080 -720 {lab=GATE}
N 1080 -720 1440 -720 {lab=GATE}
N 1440 -720 1680 -720 {lab=GATE}
N 320 -810 320 -720 {lab=GATE}
N 480 -720 480 -600 {lab=GATE}
N 1080 -720 1080 -600 {lab=GATE}
N 1680 -720 1680 -600 {lab=GATE}
N 520 -630 520 -640 {lab=VDD}
N 520 -640 520 -650 {lab=VDD}
N 520 -600 530 -600 {lab=VDD}
N 530 -600 530 -640 {lab=VDD}
N 530 -640 520 -640 {lab=VDD}
N 1120 -630 1120 -640 {lab=VDD}
N 1120 -640 1120 -650 {lab=VDD}
N 1120 -600 1130 -600 {lab=VDD}
N 1130 -600 1130 -640 {lab=VDD}
N 1130 -640 1120 -640 {lab=VDD}
N 1720 -630 1720 -640 {lab=VDD}
N 1720 -640 1720 -650 {lab=VDD}
N 1720 -600 1730 -600 {lab=VDD}
N 1730 -600 1730 -640 {lab=VDD}
N 1730 -640 1720 -640 {lab=VDD}
N 520 -570 520 -500 {lab=X1}
N 520 -500 520 -440 {lab=X1}
N 520 -440 520 -410 {lab=X1}
N 520 -500 640 -500 {lab=X1}
N 480 -380 460 -380 {lab=X1}
N 460 -380 460 -440 {lab=X1}
N 460 -440 520 -440 {lab=X1}
N 520 -350 520 -320 {lab=VSS}
N 520 -320 520 -290 {lab=VSS}
N 520 -380 620 -380 {lab=VSS}
N 620 -380 620 -320 {lab=VSS}
N 620 -320 520 -320 {lab=VSS}
N 1120 -570 1120 -500 {lab=X2}
N 1120 -500 1240 -500 {lab=X2}
N 1120 -330 1120 -350 {lab=X2,r1n[10:0]}
N 1120 -270 1120 -250 {lab=r1n[10:0],E2}
N 1120 -170 1120 -200 {lab=E2}
N 1080 -140 1060 -140 {lab=E2}
N 1060 -140 1060 -200 {lab=E2}
N 1060 -200 1120 -200 {lab=E2}
N 1120 -110 1120 -80 {lab=VSS}
N 1120 -80 1120 -50 {lab=VSS}
N 1120 -140 1220 -140 {lab=VSS}
N 1220 -140 1220 -80 {lab=VSS}
N 1220 -80 1120 -80 {lab=VSS}
N 1320 -430 1320 -450 {lab=X2,r3b[97:0]}
N 1320 -370 1320 -350 {lab=r3b[97:0],VSS}
N 700 -50 700 -70 {lab=X1,r3a[97:0]}
N 700 10 700 30 {lab=r3a[97:0],VSS}
N 1720 -570 1720 -560 {lab=D3}
N 1720 -560 1720 -550 {lab=D3}
N 1720 -520 1730 -520 {lab=D3}
N 1730 -520 1730 -560 {lab=D3}
N 1730 -560 1720 -560 {lab=D3}
N 1720 -490 1720 -460 {lab=VREF}
N 1720 -460 1720 -430 {lab=VREF}
N 1720 -460 2100 -460 {lab=VREF}
N 2100 -460 2220 -460 {lab=VREF}
N 2220 -460 2300 -460 {lab=VREF}
N 1600 -400 1680 -400 {lab=CLAMP}
N 1720 -370 1720 -360 {lab=VSS}
N 1720 -360 1720 -350 {lab=VSS}
N 1720 -400 1730 -400 {lab=VSS}
N 1730 -400 1730 -360 {lab=VSS}
N 1730 -360 1720 -360 {lab=VSS}
N 2100 -460 2100 -430 {lab=VREF}
N 2220 -460 2220 -430 {lab=VREF}
N 2220 -370 2220 -310 {lab=r4mid}
N 2100 -370 2100 -230 {lab=r4top}
N 2220 -250 2220 -230 {lab=r4top}
N 2100 -230 2220 -230 {lab=r4top}
N 2100 -170 2100 -190 {lab=r4top,r4n[45:0]}
N 2100 -110 2100 -90 {lab=r4n[45:0],VSS}
N 1440 -720 1440 -600 {lab=GATE}
N 1480 -630 1480 -640 {lab=VDD}
N 1480 -640 1480 -650 {lab=VDD}
N 1480 -600 1490 -600 {lab=VDD}
N 1490 -600 1490 -640 {lab=VDD}
N 1490 -640 1480 -640 {lab=VDD}
N 1480 -570 1480 -510 {lab=ND}
N 1480 -510 1480 -490 {lab=ND}
N 1420 -510 1480 -510 {lab=ND}
N 1420 -510 1420 -460 {lab=ND}
N 1420 -460 1440 -460 {lab=ND}
N 1480 -510 1540 -510 {lab=ND}
N 1540 -510 1540 -460 {lab=ND}
N 1480 -430 1480 -420 {lab=VSS}
N 1480 -420 1480 -410 {lab=VSS}
N 1480 -460 1490 -460 {lab=VSS}
N 1490 -460 1490 -420 {lab=VSS}
N 1490 -420 1480 -420 {lab=VSS}
N 1580 -430 1580 -420 {lab=VSS}
N 1580 -420 1580 -410 {lab=VSS}
N 1580 -460 1590 -460 {lab=VSS}
N 1590 -460 1590 -420 {lab=VSS}
N 1590 -420 1580 -420 {lab=VSS}
N 1580 -620 1580 -650 {lab=VDD}
N 1520 -590 1540 -590 {lab=X1}
N 1580 -560 1580 -530 {lab=CG}
N 1580 -530 1580 -490 {lab=CG}
N 1580 -530 1680 -530 {lab=CG}
N 1680 -530 1680 -520 {lab=CG}
N 1580 -590 1590 -590 {lab=VSS}
N 1590 -590 1590 -570 {lab=VSS}
N 100 -100 140 -100 {lab=VSS}
C {devices/iopin.sym} 100 -960 2 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 100 -100 2 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 100 -720 2 0 {name=p3 lab=GATE}
C {devices/iopin.sym} 640 -500 0 0 {name=p4 lab=X1}
C {devices/iopin.sym} 1240 -500 0 0 {name=p5 lab=X2}
C {devices/opin.sym} 2300 -460 0 0 {name=p6 lab=VREF}
C {devices/ipin.sym} 100 -840 0 0 {name=p7 lab=EN}
C {devices/ipin.sym} 100 -250 0 0 {name=p8 lab=ENB}
C {devices/ipin.sym} 1600 -400 0 0 {name=p9 lab=CLAMP}
C {devices/vdd.sym} 140 -960 0 0 {name=l1 lab=VDD global=false}
C {devices/gnd.sym} 140 -100 0 0 {name=l2 lab=VSS global=false}
C {devices/lab_pin.sym} 1120 -350 0 0 {name=l3 sig_type=std_logic lab=X2,r1n[10:0]}
C {devices/lab_pin.sym} 1120 -250 0 0 {name=l4 sig_type=std_logic lab=r1n[10:0],E2}
C {devices/lab_pin.sym} 1320 -450 0 0 {name=l5 sig_type=std_logic lab=X2,r3b[97:0]}
C {devices/lab_pin.sym} 1320 -350 0 0 {name=l6 sig_type=std_logic lab=r3b[97:0],VSS}
C {devices/lab_pin.sym} 700 -70 0 0 {name=l7 sig_type=std_logic lab=X1,r3a[97:0]}
C {devices/lab_pin.sym} 700 30 0 0 {name=l8 sig_type=std_logic lab=r3a[97:0],VSS}
C {devices/lab_pin.sym} 2100 -190 0 0 {name=l9 sig_type=std_logic lab=r4top,r4n[45:0]}
C {devices/lab_pin.sym} 2100 -90 0 0 {name=l10 sig_type=std_logic lab=r4n[45:0],VSS}
C {devices/lab_wire.sym} 1110 -200 0 0 {name=l11 sig_type=std_logic lab=E2}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -840 0 0 {name=MPU
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/vdd.sym} 320 -890 0 0 {name=l12 lab=VDD global=false}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -600 0 0 {name=M1
l=10u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/vdd.sym} 520 -650 0 0 {name=l13 lab=VDD global=false}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -600 0 0 {name=M2
l=10u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/vdd.sym} 1120 -650 0 0 {name=l14 lab=VDD global=false}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -600 0 0 {name=M3
l=10u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/vdd.sym} 1720 -650 0 0 {name=l15 lab=VDD global=false}
C {sg13g2_pr/npn13G2.sym} 500 -380 0 0 {name=Q1[35:0]
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {devices/gnd.sym} 520 -290 0 0 {name=l16 lab=VSS global=false}
C {sg13g2_pr/npn13G2.sym} 1100 -140 0 0 {name=Q2[287:0]
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {devices/gnd.sym} 1120 -50 0 0 {name=l17 lab=VSS global=false}
C {sg13g2_pr/rppd.sym} 1120 -300 0 0 {name=R1[11:0]
w=1u
l=9.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 1320 -400 0 0 {name=R3B[98:0]
w=1u
l=9.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 700 -20 0 0 {name=R3A[98:0]
w=1u
l=9.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -400 0 0 {name=MCL
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/gnd.sym} 1720 -350 0 0 {name=l18 lab=VSS global=false}
C {sg13g2_pr/rppd.sym} 2100 -140 0 0 {name=R4[46:0]
w=1u
l=9.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -520 0 0 {name=MC
l=1u
w=96u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -600 0 0 {name=M4
l=10u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/vdd.sym} 1480 -650 0 0 {name=l19 lab=VDD global=false}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -460 0 0 {name=MD
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/gnd.sym} 1480 -410 0 0 {name=l20 lab=VSS global=false}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -460 0 0 {name=MS
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/gnd.sym} 1580 -410 0 0 {name=l21 lab=VSS global=false}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -590 0 0 {name=MN
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/vdd.sym} 1580 -650 0 0 {name=l22 lab=VDD global=false}
C {devices/gnd.sym} 1590 -570 0 0 {name=l23 lab=VSS global=false}
C {devices/lab_pin.sym} 1520 -590 0 0 {name=l24 sig_type=std_logic lab=X1}
C {devices/lab_wire.sym} 1730 -540 0 0 {name=l25 sig_type=std_logic lab=D3}
C {devices/lab_wire.sym} 1450 -510 0 0 {name=l26 sig_type=std_logic lab=ND}
C {devices/lab_wire.sym} 1630 -530 0 0 {name=l27 sig_type=std_logic lab=CG}
C {sg13g2_pr/rppd.sym} 2100 -400 0 0 {name=R4P
w=1u
l=9.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 2220 -400 0 0 {name=R4S
w=1u
l=9.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 2220 -280 0 0 {name=R4H[1:0]
w=1u
l=9.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_wire.sym} 2220 -330 0 0 {name=l28 sig_type=std_logic lab=r4mid}
C {devices/lab_wire.sym} 2160 -230 0 0 {name=l29 sig_type=std_logic lab=r4top}
