v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Embergap error amplifier} 100 -720 0 0 0.5 0.5 {}
T {two fingers of M1, 1 uA} 470 -430 0 0 0.25 0.25 {}
T {tail mirror diode} 460 -175 0 0 0.25 0.25 {}
T {thick oxide, so its gate does
not leak in power-down} 110 -230 0 0 0.25 0.25 {}
T {two fingers of M1, so OUT
rests at GATE} 700 -510 0 0 0.25 0.25 {}
T {matched to MP1} 1300 -435 0 0 0.25 0.25 {}
T {500 um2 for 0.17 mV of threshold spread,
four fingers for the cross-quad} 560 -315 0 0 0.25 0.25 {}
T {matched to MN1} 1330 -320 0 0 0.25 0.25 {}
T {tail switch, stacked on the tail so that the
pair's leakage into TAIL is cut in power-down
thin oxide, because a thick-oxide switch
starves the tail below 0.9 V in the cold} 1260 -235 0 0 0.25 0.25 {}
T {two copies of MND, 2 uA tail} 1350 -100 0 0 0.25 0.25 {}
T {dominant pole at GATE} 1520 -385 0 0 0.25 0.25 {}
N 100 -580 440 -580 {lab=VDD}
N 440 -580 1020 -580 {lab=VDD}
N 1020 -580 1280 -580 {lab=VDD}
N 1280 -580 1500 -580 {lab=VDD}
N 440 -510 440 -530 {lab=VDD}
N 440 -530 440 -580 {lab=VDD}
N 440 -480 450 -480 {lab=VDD}
N 450 -480 450 -530 {lab=VDD}
N 450 -530 440 -530 {lab=VDD}
N 1020 -510 1020 -530 {lab=VDD}
N 1020 -530 1020 -580 {lab=VDD}
N 1020 -480 1010 -480 {lab=VDD}
N 1010 -480 1010 -530 {lab=VDD}
N 1010 -530 1020 -530 {lab=VDD}
N 1280 -510 1280 -530 {lab=VDD}
N 1280 -530 1280 -580 {lab=VDD}
N 1280 -480 1290 -480 {lab=VDD}
N 1290 -480 1290 -530 {lab=VDD}
N 1290 -530 1280 -530 {lab=VDD}
N 1500 -500 1500 -580 {lab=VDD}
N 100 -480 400 -480 {lab=BIAS}
N 440 -450 440 -140 {lab=NB}
N 440 -140 440 -110 {lab=NB}
N 220 -110 220 -140 {lab=NB}
N 220 -140 440 -140 {lab=NB}
N 440 -140 500 -140 {lab=NB}
N 500 -140 500 -80 {lab=NB}
N 480 -80 500 -80 {lab=NB}
N 500 -80 1210 -80 {lab=NB}
N 100 -80 180 -80 {lab=ENB}
N 220 -50 220 -30 {lab=VSS}
N 220 -30 220 0 {lab=VSS}
N 220 -80 230 -80 {lab=VSS}
N 230 -80 230 -30 {lab=VSS}
N 230 -30 220 -30 {lab=VSS}
N 440 -50 440 -30 {lab=VSS}
N 440 -30 440 0 {lab=VSS}
N 440 -80 430 -80 {lab=VSS}
N 430 -80 430 -30 {lab=VSS}
N 430 -30 440 -30 {lab=VSS}
N 1250 -50 1250 -30 {lab=VSS}
N 1250 -30 1250 0 {lab=VSS}
N 1250 -80 1260 -80 {lab=VSS}
N 1260 -80 1260 -30 {lab=VSS}
N 1260 -30 1250 -30 {lab=VSS}
N 100 0 220 0 {lab=VSS}
N 220 0 440 0 {lab=VSS}
N 440 0 1250 0 {lab=VSS}
N 1060 -480 1150 -480 {lab=DIODE}
N 1150 -480 1240 -480 {lab=DIODE}
N 1150 -480 1150 -420 {lab=DIODE}
N 1150 -420 1020 -420 {lab=DIODE}
N 1020 -450 1020 -420 {lab=DIODE}
N 1020 -420 1020 -370 {lab=DIODE}
N 1280 -450 1280 -400 {lab=OUT}
N 1280 -400 1280 -370 {lab=OUT}
N 1280 -400 1500 -400 {lab=OUT}
N 1500 -400 1720 -400 {lab=OUT}
N 1500 -440 1500 -400 {lab=OUT}
N 920 -340 980 -340 {lab=INP}
N 1320 -340 1400 -340 {lab=INN}
N 1020 -340 1030 -340 {lab=VSS}
N 1030 -340 1030 -300 {lab=VSS}
N 1280 -340 1270 -340 {lab=VSS}
N 1270 -340 1270 -300 {lab=VSS}
N 1020 -310 1020 -250 {lab=TAIL}
N 1280 -310 1280 -250 {lab=TAIL}
N 1020 -250 1150 -250 {lab=TAIL}
N 1150 -250 1280 -250 {lab=TAIL}
N 1150 -250 1150 -230 {lab=TAIL}
N 1070 -200 1110 -200 {lab=EN}
N 1150 -200 1160 -200 {lab=VSS}
N 1160 -200 1160 -160 {lab=VSS}
N 1150 -170 1150 -130 {lab=TD}
N 1150 -130 1250 -130 {lab=TD}
N 1250 -130 1250 -110 {lab=TD}
C {devices/iopin.sym} 100 -580 2 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 100 0 2 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 920 -340 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 1400 -340 2 0 {name=p4 lab=INN}
C {devices/opin.sym} 1720 -400 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} 100 -480 0 0 {name=p6 lab=BIAS}
C {devices/ipin.sym} 1070 -200 0 0 {name=p7 lab=EN}
C {devices/ipin.sym} 100 -80 0 0 {name=p8 lab=ENB}
C {devices/lab_wire.sym} 1100 -420 0 0 {name=l1 sig_type=std_logic lab=DIODE}
C {devices/lab_wire.sym} 800 -80 0 0 {name=l2 sig_type=std_logic lab=NB}
C {devices/lab_wire.sym} 1100 -250 0 0 {name=l3 sig_type=std_logic lab=TAIL}
C {devices/lab_wire.sym} 1245 -130 0 0 {name=l4 sig_type=std_logic lab=TD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -480 0 0 {name=MB
l=10u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -80 0 0 {name=MOFF
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -80 0 1 {name=MND
l=8u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -480 0 1 {name=MP1
l=10u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -480 0 0 {name=MP2
l=10u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -340 0 0 {name=MN1
l=10u
w=50u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/gnd.sym} 1030 -300 0 0 {name=l5 lab=VSS global=false}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -340 0 1 {name=MN2
l=10u
w=50u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/gnd.sym} 1270 -300 0 1 {name=l6 lab=VSS global=false}
C {sg13g2_pr/sg13_lv_nmos.sym} 1130 -200 0 0 {name=MST
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/gnd.sym} 1160 -160 0 0 {name=l7 lab=VSS global=false}
C {sg13g2_pr/sg13_lv_nmos.sym} 1230 -80 0 0 {name=MT[1:0]
l=8u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1500 -470 2 0 {name=CC
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X}
