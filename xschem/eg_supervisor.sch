v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Placed by xschem/place.py from xschem/eg_supervisor.txt. Edit the list and place it again.} 0 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=GATE}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=ALIVE}
C {devices/opin.sym} 0 160 0 0 {name=p5 lab=GOOD}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=EN}
C {devices/ipin.sym} 0 240 0 0 {name=p7 lab=ENB}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 70 0 0 {name=MPC
l=10u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 260 100 3 0 {name=l1 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 220 70 0 0 {name=l2 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 260 40 1 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 70 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {two fingers of M1, 1 uA} 330 40 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 350 0 0 {name=RC[19:0]
w=0.5u
l=46u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 200 320 1 0 {name=l5 sig_type=std_logic lab=VC,rcn[18:0]}
C {devices/lab_pin.sym} 200 380 3 0 {name=l6 sig_type=std_logic lab=rcn[18:0],VSS}
T {476k of rppd, so VC tracks VREF} 340 320 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1070 170 0 0 {name=RA[26:0]
w=0.5u
l=11.7u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1070 140 1 0 {name=l7 sig_type=std_logic lab=VDD,ran[25:0]}
C {devices/lab_pin.sym} 1070 200 3 0 {name=l8 sig_type=std_logic lab=ran[25:0],TAP}
T {27 units} 1220 140 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1070 570 0 0 {name=RB[24:0]
w=0.5u
l=11.7u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1070 540 1 0 {name=l9 sig_type=std_logic lab=TAP,rbn[23:0]}
C {devices/lab_pin.sym} 1070 600 3 0 {name=l10 sig_type=std_logic lab=rbn[23:0],DH}
T {25 units, TAP at 0.5 V for VDD at 1.04 V} 1220 540 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1070 850 0 0 {name=RH
w=0.5u
l=11.7u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1070 820 1 0 {name=l11 sig_type=std_logic lab=DH}
C {devices/lab_pin.sym} 1070 880 3 0 {name=l12 sig_type=std_logic lab=DB}
T {one unit of hysteresis, about 20 mV} 1220 820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1030 0 0 {name=MH
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 1000 1 0 {name=l13 sig_type=std_logic lab=DH}
C {devices/lab_pin.sym} 1080 1030 0 0 {name=l14 sig_type=std_logic lab=COB}
C {devices/lab_pin.sym} 1120 1060 3 0 {name=l15 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1120 1030 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {shorts RH while VDD is low} 1190 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1090 1210 0 0 {name=MSW
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1110 1180 1 0 {name=l17 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1070 1210 0 0 {name=l18 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1110 1240 3 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1110 1210 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {cuts the divider in power-down} 1180 1180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 60 0 0 {name=MC1
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2000 30 1 0 {name=l21 sig_type=std_logic lab=CD}
C {devices/lab_pin.sym} 1960 60 0 0 {name=l22 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 2000 90 3 0 {name=l23 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 2000 60 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1970 240 0 0 {name=MC2
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1990 210 1 0 {name=l25 sig_type=std_logic lab=CO}
C {devices/lab_pin.sym} 1950 240 0 0 {name=l26 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 1990 270 3 0 {name=l27 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 1990 240 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1970 430 0 0 {name=ML1
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1990 460 3 0 {name=l29 sig_type=std_logic lab=CD}
C {devices/lab_pin.sym} 1950 430 0 0 {name=l30 sig_type=std_logic lab=CD}
C {devices/lab_pin.sym} 1990 400 1 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1990 430 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1970 620 0 0 {name=ML2
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1990 650 3 0 {name=l33 sig_type=std_logic lab=CO}
C {devices/lab_pin.sym} 1950 620 0 0 {name=l34 sig_type=std_logic lab=CD}
C {devices/lab_pin.sym} 1990 590 1 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1990 620 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1990 810 0 0 {name=MPB
l=10u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2010 840 3 0 {name=l37 sig_type=std_logic lab=NBS}
C {devices/lab_pin.sym} 1970 810 0 0 {name=l38 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 2010 780 1 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2010 810 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {one finger of M1, 0.5 uA} 2080 780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 1010 0 0 {name=MNB
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2000 980 1 0 {name=l41 sig_type=std_logic lab=NBS}
C {devices/lab_pin.sym} 1960 1010 0 0 {name=l42 sig_type=std_logic lab=NBS}
C {devices/lab_pin.sym} 2000 1040 3 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2000 1010 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 1200 0 0 {name=MTS
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2000 1170 1 0 {name=l45 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 1960 1200 0 0 {name=l46 sig_type=std_logic lab=NBS}
C {devices/lab_pin.sym} 2000 1230 3 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2000 1200 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {tail, same as MNB} 2060 1170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 1400 0 0 {name=MSO
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2000 1370 1 0 {name=l49 sig_type=std_logic lab=NBS}
C {devices/lab_pin.sym} 1960 1400 0 0 {name=l50 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2000 1430 3 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2000 1400 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {tail cut-off} 2070 1370 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2450 30 0 0 {name=U1
VDD=VDD
VSS=VSS
prefix=sg13g2_
spiceprefix=X
format="@spiceprefix@name @@Y @@A @VDD @VSS @prefix\\\\inv_1"}
C {devices/lab_pin.sym} 2410 30 0 0 {name=l53 sig_type=std_logic lab=CO}
C {devices/lab_pin.sym} 2490 30 0 1 {name=l54 sig_type=std_logic lab=COB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2480 140 0 0 {name=U2
VDD=VDD
VSS=VSS
prefix=sg13g2_
spiceprefix=X
format="@spiceprefix@name @@Y @@A @VDD @VSS @prefix\\\\inv_1"}
C {devices/lab_pin.sym} 2440 140 0 0 {name=l55 sig_type=std_logic lab=ALIVE}
C {devices/lab_pin.sym} 2520 140 0 1 {name=l56 sig_type=std_logic lab=ALIVEB}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 2510 310 0 0 {name=U3
VDD=VDD
VSS=VSS
prefix=sg13g2_
spiceprefix=X
format="@spiceprefix@name @@Y @@A @@B @@C @VDD @VSS @prefix\\\\nor3_1"}
C {devices/lab_pin.sym} 2450 270 1 0 {name=l57 sig_type=std_logic lab=COB}
C {devices/lab_pin.sym} 2450 310 0 0 {name=l58 sig_type=std_logic lab=ALIVEB}
C {devices/lab_pin.sym} 2450 350 3 0 {name=l59 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2570 310 0 1 {name=l60 sig_type=std_logic lab=GOOD}
T {low unless biased, alive and above threshold} 2600 270 0 0 0.3 0.3 {}
