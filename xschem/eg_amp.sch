v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Placed by xschem/place.py from xschem/eg_amp.txt. Edit the list and place it again.} 0 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=INN}
C {devices/opin.sym} 0 160 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=BIAS}
C {devices/ipin.sym} 0 240 0 0 {name=p7 lab=EN}
C {devices/ipin.sym} 0 280 0 0 {name=p8 lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 90 0 0 {name=MN1
l=10u
w=50u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 240 60 1 0 {name=l1 sig_type=std_logic lab=DIODE}
C {devices/lab_pin.sym} 200 90 0 0 {name=l2 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 240 120 3 0 {name=l3 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 240 90 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {500 um2 for 0.17 mV of threshold spread} 310 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 300 0 0 {name=MN2
l=10u
w=50u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 240 270 1 0 {name=l5 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 200 300 0 0 {name=l6 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 240 330 3 0 {name=l7 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 240 300 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {matched to MN1} 310 270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 830 70 0 0 {name=MP1
l=10u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 850 100 3 0 {name=l9 sig_type=std_logic lab=DIODE}
C {devices/lab_pin.sym} 810 70 0 0 {name=l10 sig_type=std_logic lab=DIODE}
C {devices/lab_pin.sym} 850 40 1 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 850 70 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {two fingers of M1, so OUT rests at GATE} 920 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 830 290 0 0 {name=MP2
l=10u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 850 320 3 0 {name=l13 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 810 290 0 0 {name=l14 sig_type=std_logic lab=DIODE}
C {devices/lab_pin.sym} 850 260 1 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 850 290 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {matched to MP1} 920 260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1430 70 0 0 {name=MB
l=10u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1450 100 3 0 {name=l17 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1410 70 0 0 {name=l18 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} 1450 40 1 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1450 70 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {two fingers of M1, 1 uA} 1520 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1410 250 0 0 {name=MND
l=8u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1430 220 1 0 {name=l21 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1390 250 0 0 {name=l22 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1430 280 3 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1430 250 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1410 460 0 0 {name=MT[1:0]
l=8u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1430 430 1 0 {name=l25 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1390 460 0 0 {name=l26 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1430 490 3 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1430 460 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {two copies of MND, 2 uA tail} 1490 430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 650 0 0 {name=MOFF
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1440 620 1 0 {name=l29 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1400 650 0 0 {name=l30 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1440 680 3 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 650 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {tail cut-off} 1510 620 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2260 70 0 0 {name=CC
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2260 40 1 0 {name=l33 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2260 100 3 0 {name=l34 sig_type=std_logic lab=VDD}
T {dominant pole at GATE} 2350 40 0 0 0.3 0.3 {}
