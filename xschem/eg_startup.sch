v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Placed by xschem/place.py from xschem/eg_startup.txt. Edit the list and place it again.} 0 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=SENSE}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=KICK}
C {devices/opin.sym} 0 160 0 0 {name=p5 lab=ALIVE}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=EN}
C {devices/ipin.sym} 0 240 0 0 {name=p7 lab=ENB}
C {sg13g2_pr/npn13G2.sym} 250 60 0 0 {name=QS
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {devices/lab_pin.sym} 270 30 1 0 {name=l1 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 230 60 0 0 {name=l2 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 270 90 3 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 270 60 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {one Q1 unit, so it mirrors a Q1 unit current} 340 30 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 230 260 0 0 {name=MPS
l=160u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 250 290 3 0 {name=l5 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 210 260 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 250 230 1 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 250 260 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {about 10 nA, a fifth of a Q1 unit at tt, gate grounded because its large gate would couple ENB into SN} 320 230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 450 0 0 {name=MPH
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 240 480 3 0 {name=l9 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 200 450 0 0 {name=l10 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 240 420 1 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 450 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {holds SN high in power-down, so ALIVE starts low} 310 420 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1420 50 0 0 {name=U1
VDD=VDD
VSS=VSS
prefix=sg13g2_
spiceprefix=X
format="@spiceprefix@name @@Y @@A @@B @VDD @VSS @prefix\\\\nor2_1"}
C {devices/lab_pin.sym} 1360 30 0 0 {name=l13 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1360 70 0 0 {name=l14 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1480 50 0 1 {name=l15 sig_type=std_logic lab=ALIVE}
T {high once Q1 carries current} 1560 20 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1440 190 0 0 {name=U2
VDD=VDD
VSS=VSS
prefix=sg13g2_
spiceprefix=X
format="@spiceprefix@name @@Y @@A @@B @VDD @VSS @prefix\\\\nor2_1"}
C {devices/lab_pin.sym} 1380 170 0 0 {name=l16 sig_type=std_logic lab=ALIVE}
C {devices/lab_pin.sym} 1380 210 0 0 {name=l17 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1500 190 0 1 {name=l18 sig_type=std_logic lab=KON}
T {injection only while enabled} 1560 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 80 0 0 {name=MK
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1980 50 1 0 {name=l19 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 1940 80 0 0 {name=l20 sig_type=std_logic lab=KON}
C {devices/lab_pin.sym} 1980 110 3 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 80 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {thick oxide, its leakage lands on GATE} 2040 50 0 0 0.3 0.3 {}
