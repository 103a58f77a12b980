v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Embergap start-up and alive detector} 100 -540 0 0 0.5 0.5 {}
T {CW1 to CW8 are Metal2 wire loads at 0.17 fF/um
over the lengths of a floorplan sketch} 100 260 0 0 0.25 0.25 {}
T {four Q1 units, 0.2 uA at tt} 470 -125 0 0 0.25 0.25 {}
T {mirror 1:16, so that the decision sits 26 mV
or more under X1 in operation, also in the cold
at 1.32 V} 660 -370 0 0 0.25 0.25 {}
T {four 0.15/40 thin-oxide devices on EN, 8 to 30 nA at
0.4 V and about 120 nA at 1.2 V, so SP reads low
whenever Q1 carries no current} 420 240 0 0 0.25 0.25 {}
T {0.3/40 thick oxide while SP is low, 80 to
140 nA: ALIVE falls at about half the Q1 current
at which it rose, so the kick does not let go and
come back while the core starts. Thin-oxide gates
here would leak about 40 nA a device at fast_hot
in power-down, where SPB is high} 960 40 0 0 0.25 0.25 {}
T {holds SP low
in power-down} 700 -120 0 0 0.25 0.25 {}
T {high once Q1
carries current} 1330 -260 0 0 0.25 0.25 {}
T {injection only
while enabled} 1650 -260 0 0 0.25 0.25 {}
T {thick oxide, because its
leakage lands on GATE} 2110 -100 0 0 0.25 0.25 {}
T {20 um} 1790 -355 0 0 0.25 0.25 {}
T {10 um} 1940 -115 0 0 0.25 0.25 {}
T {10 um} 2330 -195 0 0 0.25 0.25 {}
T {10 um} 290 -55 0 0 0.25 0.25 {}
T {20 um} 1020 -120 0 0 0.25 0.25 {}
T {10 um} 470 -175 0 0 0.25 0.25 {}
T {20 um} 1330 5 0 0 0.25 0.25 {}
T {30 um} 310 215 0 0 0.25 0.25 {}
N 100 -400 370 -400 {lab=VDD}
N 370 -400 520 -400 {lab=VDD}
N 520 -400 520 -430 {lab=VDD}
N 520 -430 620 -430 {lab=VDD}
N 620 -430 620 -410 {lab=VDD}
N 620 -380 640 -380 {lab=VDD}
N 640 -380 640 -430 {lab=VDD}
N 640 -430 620 -430 {lab=VDD}
N 620 -300 650 -300 {lab=VDD}
N 650 -300 650 -430 {lab=VDD}
N 650 -430 640 -430 {lab=VDD}
N 620 -350 620 -330 {lab=SS}
N 560 -380 580 -380 {lab=ENB}
N 370 -400 370 -350 {lab=VDD}
N 370 -350 370 -330 {lab=VDD}
N 370 -300 360 -300 {lab=VDD}
N 360 -300 360 -350 {lab=VDD}
N 360 -350 370 -350 {lab=VDD}
N 370 -270 370 -250 {lab=SD}
N 370 -250 370 -130 {lab=SD}
N 370 -250 450 -250 {lab=SD}
N 450 -250 450 -300 {lab=SD}
N 410 -300 450 -300 {lab=SD}
N 450 -300 580 -300 {lab=SD}
N 450 -250 450 -220 {lab=SD}
N 100 -100 200 -100 {lab=SENSE}
N 200 -100 330 -100 {lab=SENSE}
N 200 -100 200 -70 {lab=SENSE}
N 370 -70 370 -40 {lab=VSS}
N 370 -40 370 0 {lab=VSS}
N 370 -100 450 -100 {lab=VSS}
N 450 -100 450 -40 {lab=VSS}
N 450 -40 370 -40 {lab=VSS}
N 620 -270 620 -230 {lab=SP}
N 620 -230 620 -190 {lab=SP}
N 620 -230 780 -230 {lab=SP}
N 780 -230 780 -190 {lab=SP}
N 780 -230 900 -230 {lab=SP}
N 900 -230 1000 -230 {lab=SP}
N 900 -230 900 -190 {lab=SP}
N 900 -130 900 140 {lab=VSS}
N 900 -160 930 -160 {lab=VSS}
N 930 -160 930 -80 {lab=VSS}
N 930 -80 930 0 {lab=VSS}
N 930 0 930 80 {lab=VSS}
N 930 80 930 140 {lab=VSS}
N 840 -160 860 -160 {lab=SPB}
N 840 -160 840 -80 {lab=SPB}
N 840 -80 840 0 {lab=SPB}
N 840 0 840 80 {lab=SPB}
N 840 80 840 100 {lab=SPB}
N 1000 -230 1000 -200 {lab=SP}
N 1000 -230 1040 -230 {lab=SP}
N 620 -130 620 -110 {}
N 620 -50 620 -30 {}
N 620 30 620 50 {}
N 620 110 620 140 {lab=VSS}
N 620 -160 650 -160 {lab=VSS}
N 620 -80 650 -80 {lab=VSS}
N 620 0 650 0 {lab=VSS}
N 620 80 650 80 {lab=VSS}
N 650 -160 650 -80 {lab=VSS}
N 650 -80 650 0 {lab=VSS}
N 650 0 650 80 {lab=VSS}
N 650 80 650 140 {lab=VSS}
N 540 -160 580 -160 {lab=EN}
N 540 -80 580 -80 {lab=EN}
N 540 0 580 0 {lab=EN}
N 540 80 580 80 {lab=EN}
N 540 -160 540 -80 {lab=EN}
N 540 -80 540 0 {lab=EN}
N 540 0 540 80 {lab=EN}
N 540 80 540 180 {lab=EN}
N 100 180 300 180 {lab=EN}
N 300 180 540 180 {lab=EN}
N 700 -160 740 -160 {lab=ENB}
N 780 -130 780 -110 {lab=VSS}
N 780 -110 780 -90 {lab=VSS}
N 780 -160 790 -160 {lab=VSS}
N 790 -160 790 -110 {lab=VSS}
N 790 -110 780 -110 {lab=VSS}
N 1120 -230 1300 -230 {lab=SPB}
N 1300 -230 1300 -200 {lab=SPB}
N 1300 -200 1340 -200 {lab=SPB}
N 1150 -40 1240 -40 {lab=ENB}
N 1240 -40 1310 -40 {lab=ENB}
N 1240 -40 1240 -10 {lab=ENB}
N 1310 -40 1310 -160 {lab=ENB}
N 1310 -160 1340 -160 {lab=ENB}
N 1310 -40 1600 -40 {lab=ENB}
N 1600 -40 1600 -140 {lab=ENB}
N 1600 -140 1640 -140 {lab=ENB}
N 1460 -180 1500 -180 {lab=ALIVE}
N 1500 -180 1640 -180 {lab=ALIVE}
N 1500 -180 1500 -400 {lab=ALIVE}
N 1500 -400 1700 -400 {lab=ALIVE}
N 1700 -400 2350 -400 {lab=ALIVE}
N 1700 -400 1700 -370 {lab=ALIVE}
N 1760 -160 1850 -160 {lab=KON}
N 1850 -160 2040 -160 {lab=KON}
N 1850 -160 1850 -130 {lab=KON}
N 2080 -130 2080 -110 {lab=VSS}
N 2080 -110 2080 -60 {lab=VSS}
N 2080 -160 2090 -160 {lab=VSS}
N 2090 -160 2090 -110 {lab=VSS}
N 2090 -110 2080 -110 {lab=VSS}
N 2080 -190 2080 -240 {lab=KICK}
N 2080 -240 2240 -240 {lab=KICK}
N 2240 -240 2350 -240 {lab=KICK}
N 2240 -240 2240 -210 {lab=KICK}
N 100 60 140 60 {lab=VSS}
C {devices/iopin.sym} 100 -400 2 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 100 60 2 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 100 -100 0 0 {name=p3 lab=SENSE}
C {devices/iopin.sym} 2350 -240 0 0 {name=p4 lab=KICK}
C {devices/opin.sym} 2350 -400 0 0 {name=p5 lab=ALIVE}
C {devices/ipin.sym} 100 180 0 0 {name=p6 lab=EN}
C {devices/ipin.sym} 1150 -40 0 0 {name=p7 lab=ENB}
C {devices/gnd.sym} 140 60 0 0 {name=l1 lab=VSS global=false}
C {devices/lab_wire.sym} 520 -300 0 0 {name=l12 sig_type=std_logic lab=SD}
C {devices/lab_wire.sym} 900 -230 0 0 {name=l14 sig_type=std_logic lab=SP}
C {devices/lab_wire.sym} 1200 -230 0 0 {name=l15 sig_type=std_logic lab=SPB}
C {devices/lab_wire.sym} 2000 -160 0 0 {name=l13 sig_type=std_logic lab=KON}
C {devices/lab_pin.sym} 700 -160 0 0 {name=l16 sig_type=std_logic lab=ENB}
C {sg13g2_pr/sg13_lv_pmos.sym} 390 -300 0 1 {name=MSD
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MSO
l=1u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 350 -100 0 0 {name=QS[3:0]
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {devices/gnd.sym} 370 0 0 0 {name=l3 lab=VSS global=false}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -160 0 0 {name=MSN1
l=40u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -80 0 0 {name=MSN2
l=40u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MSN3
l=40u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 80 0 0 {name=MSN4
l=40u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/gnd.sym} 620 140 0 0 {name=l17 lab=VSS global=false}
C {devices/gnd.sym} 650 140 0 0 {name=l18 lab=VSS global=false}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -160 0 0 {name=MSH
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/gnd.sym} 780 -90 0 0 {name=l19 lab=VSS global=false}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1080 -230 0 0 {name=U0
VDD=VDD
VSS=VSS
prefix=sg13g2_
spiceprefix=X
format="@spiceprefix@name @@Y @@A @VDD @VSS @prefix\\\\inv_1"}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1400 -180 0 0 {name=U1
VDD=VDD
VSS=VSS
prefix=sg13g2_
spiceprefix=X
format="@spiceprefix@name @@Y @@A @@B @VDD @VSS @prefix\\\\nor2_1"}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1700 -160 0 0 {name=U2
VDD=VDD
VSS=VSS
prefix=sg13g2_
spiceprefix=X
format="@spiceprefix@name @@Y @@A @@B @VDD @VSS @prefix\\\\nor2_1"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 -160 0 0 {name=MK
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/gnd.sym} 2080 -60 0 0 {name=l4 lab=VSS global=false}
C {sg13g2_pr/cap_cpara.sym} 1000 -170 0 0 {name=CW1
model=cparasitic
C=7f
spiceprefix=X}
C {devices/gnd.sym} 1000 -140 0 0 {name=l5 lab=VSS global=false}
C {sg13g2_pr/cap_cpara.sym} 1700 -340 0 0 {name=CW2
model=cparasitic
C=3f
spiceprefix=X}
C {devices/gnd.sym} 1700 -310 0 0 {name=l6 lab=VSS global=false}
C {sg13g2_pr/cap_cpara.sym} 1850 -100 0 0 {name=CW3
model=cparasitic
C=2f
spiceprefix=X}
C {devices/gnd.sym} 1850 -70 0 0 {name=l7 lab=VSS global=false}
C {sg13g2_pr/cap_cpara.sym} 2240 -180 0 0 {name=CW4
model=cparasitic
C=2f
spiceprefix=X}
C {devices/gnd.sym} 2240 -150 0 0 {name=l8 lab=VSS global=false}
C {sg13g2_pr/cap_cpara.sym} 200 -40 0 0 {name=CW5
model=cparasitic
C=2f
spiceprefix=X}
C {devices/gnd.sym} 200 -10 0 0 {name=l9 lab=VSS global=false}
C {sg13g2_pr/cap_cpara.sym} 300 210 0 0 {name=CW6
model=cparasitic
C=5f
spiceprefix=X}
C {devices/gnd.sym} 300 240 0 0 {name=l10 lab=VSS global=false}
C {sg13g2_pr/cap_cpara.sym} 1240 20 0 0 {name=CW7
model=cparasitic
C=3f
spiceprefix=X}
C {devices/gnd.sym} 1240 50 0 0 {name=l11 lab=VSS global=false}
C {sg13g2_pr/cap_cpara.sym} 450 -190 0 0 {name=CW8
model=cparasitic
C=3f
spiceprefix=X}
C {devices/gnd.sym} 450 -160 0 0 {name=l20 lab=VSS global=false}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -160 0 0 {name=MSN5
l=40u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/gnd.sym} 900 140 0 0 {name=l21 lab=VSS global=false}
C {devices/gnd.sym} 930 140 0 0 {name=l22 lab=VSS global=false}
C {devices/lab_pin.sym} 840 100 0 0 {name=l23 sig_type=std_logic lab=SPB}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -380 0 0 {name=MSS
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 560 -380 0 0 {name=l24 sig_type=std_logic lab=ENB}
T {thick oxide, cuts the mirror's
leakage into SP in power-down} 470 -500 0 0 0.25 0.25 {}
