v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Embergap start-up and alive detector} 100 -540 0 0 0.5 0.5 {}
T {CW1 to CW7 are Metal2 wire loads at 0.17 fF/um
over the lengths of a floorplan sketch} 100 140 0 0 0.25 0.25 {}
T {holds SN high in power-down,
so ALIVE starts low} 160 -480 0 0 0.25 0.25 {}
T {37 fF, pulls SN up with VDD at power-up,
so ALIVE starts low there too} 640 -490 0 0 0.25 0.25 {}
T {about 37 nA at tt, a fifteenth of ten Q1 units
short, so its channel takes little charge from SN at power-up
and SN comes back high within a few us if Q1 stops
gate on VSS, because a gate on ENB would couple ENB edges into SN} 920 -335 0 0 0.25 0.25 {}
T {ten Q1 units, so the trip stays 26 mV under X1
at 1.32 V in the cold and the kick lets go early} 470 -125 0 0 0.25 0.25 {}
T {high once Q1
carries current} 1330 -260 0 0 0.25 0.25 {}
T {injection only
while enabled} 1650 -260 0 0 0.25 0.25 {}
T {thick oxide, because its
leakage lands on GATE} 2110 -100 0 0 0.25 0.25 {}
T {40 um, pull-up drain to
QS and the NOR input} 1090 -155 0 0 0.25 0.25 {}
T {20 um} 1790 -355 0 0 0.25 0.25 {}
T {10 um} 1940 -115 0 0 0.25 0.25 {}
T {10 um} 2330 -195 0 0 0.25 0.25 {}
T {10 um} 290 -55 0 0 0.25 0.25 {}
T {20 um} 290 -255 0 0 0.25 0.25 {}
T {20 um} 1330 5 0 0 0.25 0.25 {}
N 100 -400 370 -400 {lab=VDD}
N 370 -400 600 -400 {lab=VDD}
N 600 -400 820 -400 {lab=VDD}
N 600 -400 600 -330 {lab=VDD}
N 370 -330 370 -350 {lab=VDD}
N 370 -350 370 -400 {lab=VDD}
N 370 -300 380 -300 {lab=VDD}
N 380 -300 380 -350 {lab=VDD}
N 380 -350 370 -350 {lab=VDD}
N 820 -330 820 -350 {lab=VDD}
N 820 -350 820 -400 {lab=VDD}
N 820 -300 830 -300 {lab=VDD}
N 830 -300 830 -350 {lab=VDD}
N 830 -350 820 -350 {lab=VDD}
N 780 -300 740 -300 {lab=VSS}
N 740 -300 740 -280 {lab=VSS}
N 100 -300 200 -300 {lab=EN}
N 200 -300 330 -300 {lab=EN}
N 200 -300 200 -270 {lab=EN}
N 370 -270 370 -200 {lab=SN}
N 370 -130 370 -200 {lab=SN}
N 370 -200 600 -200 {lab=SN}
N 600 -200 820 -200 {lab=SN}
N 600 -270 600 -200 {lab=SN}
N 820 -270 820 -200 {lab=SN}
N 820 -200 1000 -200 {lab=SN}
N 1000 -200 1340 -200 {lab=SN}
N 1000 -200 1000 -170 {lab=SN}
N 100 -100 200 -100 {lab=SENSE}
N 200 -100 330 -100 {lab=SENSE}
N 200 -100 200 -70 {lab=SENSE}
N 370 -70 370 -40 {lab=VSS}
N 370 -40 370 0 {lab=VSS}
N 370 -100 450 -100 {lab=VSS}
N 450 -100 450 -40 {lab=VSS}
N 450 -40 370 -40 {lab=VSS}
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
C {devices/ipin.sym} 100 -300 0 0 {name=p6 lab=EN}
C {devices/ipin.sym} 1150 -40 0 0 {name=p7 lab=ENB}
C {devices/gnd.sym} 140 60 0 0 {name=l1 lab=VSS global=false}
C {devices/lab_wire.sym} 700 -200 0 0 {name=l12 sig_type=std_logic lab=SN}
C {devices/lab_wire.sym} 2000 -160 0 0 {name=l13 sig_type=std_logic lab=KON}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -300 0 0 {name=MPH
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=MPS
l=40u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/gnd.sym} 740 -280 0 0 {name=l2 lab=VSS global=false}
C {sg13g2_pr/npn13G2.sym} 350 -100 0 0 {name=QS[9:0]
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {devices/gnd.sym} 370 0 0 0 {name=l3 lab=VSS global=false}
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
C {sg13g2_pr/cap_cpara.sym} 1000 -140 0 0 {name=CW1
model=cparasitic
C=7f
spiceprefix=X}
C {devices/gnd.sym} 1000 -110 0 0 {name=l5 lab=VSS global=false}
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
C {sg13g2_pr/cap_cpara.sym} 200 -240 0 0 {name=CW6
model=cparasitic
C=3f
spiceprefix=X}
C {devices/gnd.sym} 200 -210 0 0 {name=l10 lab=VSS global=false}
C {sg13g2_pr/cap_cpara.sym} 1240 20 0 0 {name=CW7
model=cparasitic
C=3f
spiceprefix=X}
C {devices/gnd.sym} 1240 50 0 0 {name=l11 lab=VSS global=false}
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=CUP
model=cap_cmim
w=5u
l=5u
m=1
spiceprefix=X}
