v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Embergap supply supervisor} 100 -1320 0 0 0.5 0.5 {}
T {CW1 to CW17 are Metal2 wire loads at 0.17 fF/um
over the lengths of a floorplan sketch} 100 -140 0 0 0.25 0.25 {}
T {one finger of M1,
0.5 uA} 110 -1110 0 0 0.25 0.25 {}
T {two fingers of M1, 1 uA} 780 -1110 0 0 0.25 0.25 {}
T {thick oxide, so its gate
does not leak in power-down} 110 -800 0 0 0.25 0.25 {}
T {cuts the divider and the comparator loads,
the only paths through which thin-oxide
leakage reaches VDD, 5k at slow_cold} 1480 -1130 0 0 0.25 0.25 {}
T {tail, same as MNB} 1330 -500 0 0 0.25 0.25 {}
T {holds CO low while ALIVE is
low, power-down included, so
GOOD needs a fresh rising
decision with the core valid} 1810 -660 0 0 0.25 0.25 {}
T {low unless biased, alive,
above threshold and above
the core's dropout} 2290 -860 0 0 0.25 0.25 {}
T {476k of rppd, so VC
tracks VREF} 520 -80 0 0 0.25 0.25 {}
T {27 units} 960 -170 0 0 0.25 0.25 {}
T {25 units, TAP at 0.5 V
for VDD at 1.04 V} 1200 -270 0 0 0.25 0.25 {}
T {shorts RH while
VDD is low} 1440 -400 0 0 0.25 0.25 {}
T {one unit of hysteresis,
about 20 mV} 1990 -390 0 0 0.25 0.25 {}
T {40 um, copy leg to
the comparator} 770 -925 0 0 0.25 0.25 {}
T {30 um} 1030 -585 0 0 0.25 0.25 {}
T {40 um, switch to
divider and loads} 1140 -1040 0 0 0.25 0.25 {}
T {15 um} 1780 -300 0 0 0.25 0.25 {}
T {15 um} 1375 -760 0 0 0.25 0.25 {}
T {20 um} 2000 -735 0 0 0.25 0.25 {}
T {10 um} 1500 -575 0 0 0.25 0.25 {}
T {30 um} 650 -495 0 0 0.25 0.25 {}
T {20 um} 2190 -690 0 0 0.25 0.25 {}
T {10 um} 2095 -520 0 0 0.25 0.25 {}
T {20 um} 2580 -695 0 0 0.25 0.25 {}
T {30 um} 470 -950 0 0 0.25 0.25 {}
T {10 um} 1880 -530 0 0 0.25 0.25 {}
T {40 um} 290 -355 0 0 0.25 0.25 {}
T {40 um} 100 -555 0 0 0.25 0.25 {}
T {dropout detector: one npn13G2 unit on a tap near the top of
the divider over 1.15M of rppd. SUP rises once the unit's current
passes MDB's copy of the comparator bias, near (VBE + 0.14 V) / 0.925,
which follows VBE over temperature and, in DC, stays 100 mV or more
above the supply at which VC falls under TAP} 2760 -1400 0 0 0.25 0.25 {}
T {RE is rppd like the resistors that set the bias,
so its drop at the trip holds over resistor corners
and temperature. MDB is long, so the copy does not
rise with SUP at fast corners} 3200 -1120 0 0 0.25 0.25 {}
T {holds SUP low in power-down} 3560 -860 0 0 0.25 0.25 {}
T {4 to 27 nA at the trip on a low
tap, so SUP reads low while the npn
is off and the bias is absent} 3240 -800 0 0 0.25 0.25 {}
T {wide enough that the npn
stays out of saturation} 2600 -1180 0 0 0.25 0.25 {}
T {four 0.15/40 thin-oxide devices on TAP,
5 to 30 nA, so an unbiased comparator
reads low} 2680 -460 0 0 0.25 0.25 {}
T {40 um} 2790 -870 0 0 0.25 0.25 {}
T {30 um} 3460 -1020 0 0 0.25 0.25 {}
N 100 -1200 400 -1200 {lab=VDD}
N 400 -1200 680 -1200 {lab=VDD}
N 680 -1200 1120 -1200 {lab=VDD}
N 1120 -1200 1290 -1200 {lab=VDD}
N 1290 -1200 1460 -1200 {lab=VDD}
N 400 -1130 400 -1150 {lab=VDD}
N 400 -1150 400 -1200 {lab=VDD}
N 400 -1100 390 -1100 {lab=VDD}
N 390 -1100 390 -1150 {lab=VDD}
N 390 -1150 400 -1150 {lab=VDD}
N 680 -1130 680 -1150 {lab=VDD}
N 680 -1150 680 -1200 {lab=VDD}
N 680 -1100 690 -1100 {lab=VDD}
N 690 -1100 690 -1150 {lab=VDD}
N 690 -1150 680 -1150 {lab=VDD}
N 1290 -1130 1290 -1150 {lab=VDD}
N 1290 -1150 1290 -1200 {lab=VDD}
N 1290 -1100 1300 -1100 {lab=VDD}
N 1300 -1100 1300 -1150 {lab=VDD}
N 1300 -1150 1290 -1150 {lab=VDD}
N 1130 -860 1120 -860 {lab=VDD}
N 1120 -860 1120 -1200 {lab=VDD}
N 1450 -860 1460 -860 {lab=VDD}
N 1460 -860 1460 -1200 {lab=VDD}
N 440 -1100 540 -1100 {lab=GATE}
N 540 -1100 640 -1100 {lab=GATE}
N 540 -1100 540 -1000 {lab=GATE}
N 500 -1000 540 -1000 {lab=GATE}
N 540 -1000 540 -970 {lab=GATE}
N 680 -1070 680 -1000 {lab=VC}
N 680 -1000 680 -940 {lab=VC}
N 680 -1000 760 -1000 {lab=VC}
N 400 -1070 400 -740 {lab=NBS}
N 400 -740 400 -600 {lab=NBS}
N 400 -600 400 -570 {lab=NBS}
N 260 -710 260 -740 {lab=NBS}
N 260 -740 400 -740 {lab=NBS}
N 440 -540 460 -540 {lab=NBS}
N 460 -540 460 -600 {lab=NBS}
N 460 -600 400 -600 {lab=NBS}
N 460 -540 560 -540 {lab=NBS}
N 560 -540 1250 -540 {lab=NBS}
N 560 -540 560 -510 {lab=NBS}
N 100 -680 160 -680 {lab=ENB}
N 160 -680 220 -680 {lab=ENB}
N 160 -680 160 -650 {lab=ENB}
N 260 -650 260 -630 {lab=VSS}
N 260 -630 260 -610 {lab=VSS}
N 260 -680 270 -680 {lab=VSS}
N 270 -680 270 -630 {lab=VSS}
N 270 -630 260 -630 {lab=VSS}
N 400 -510 400 -490 {lab=VSS}
N 400 -490 400 -460 {lab=VSS}
N 400 -540 390 -540 {lab=VSS}
N 390 -540 390 -490 {lab=VSS}
N 390 -490 400 -490 {lab=VSS}
N 1130 -1000 1210 -1000 {lab=VS}
N 1210 -1000 1290 -1000 {lab=VS}
N 1290 -1000 1450 -1000 {lab=VS}
N 1290 -1070 1290 -1000 {lab=VS}
N 1130 -890 1130 -1000 {lab=VS}
N 1450 -890 1450 -1000 {lab=VS}
N 1210 -1000 1210 -970 {lab=VS}
N 1250 -1100 1220 -1100 {lab=ENB}
N 1170 -860 1290 -860 {lab=CD}
N 1290 -860 1410 -860 {lab=CD}
N 1290 -860 1290 -800 {lab=CD}
N 1290 -800 1130 -800 {lab=CD}
N 1130 -830 1130 -800 {lab=CD}
N 1130 -800 1130 -730 {lab=CD}
N 1290 -800 1290 -770 {lab=CD}
N 1450 -830 1450 -780 {lab=CO}
N 1450 -780 1450 -730 {lab=CO}
N 1450 -780 1770 -780 {lab=CO}
N 1770 -780 1910 -780 {lab=CO}
N 1910 -780 2010 -780 {lab=CO}
N 1770 -730 1770 -780 {lab=CO}
N 1910 -780 1910 -750 {lab=CO}
N 1090 -700 1010 -700 {lab=TAP}
N 1010 -700 970 -700 {lab=TAP}
N 1010 -700 1010 -670 {lab=TAP}
N 1490 -700 1570 -700 {lab=VC}
N 1130 -700 1140 -700 {lab=VSS}
N 1140 -700 1140 -660 {lab=VSS}
N 1450 -700 1440 -700 {lab=VSS}
N 1440 -700 1440 -660 {lab=VSS}
N 1130 -670 1130 -620 {lab=CT}
N 1450 -670 1450 -620 {lab=CT}
N 1130 -620 1290 -620 {lab=CT}
N 1290 -620 1410 -620 {lab=CT}
N 1410 -620 1450 -620 {lab=CT}
N 1290 -620 1290 -570 {lab=CT}
N 1410 -620 1410 -590 {lab=CT}
N 1290 -510 1290 -490 {lab=VSS}
N 1290 -490 1290 -460 {lab=VSS}
N 1290 -540 1300 -540 {lab=VSS}
N 1300 -540 1300 -490 {lab=VSS}
N 1300 -490 1290 -490 {lab=VSS}
N 1730 -700 1700 -700 {lab=ALIVEB}
N 1770 -670 1770 -650 {lab=VSS}
N 1770 -650 1770 -630 {lab=VSS}
N 1770 -700 1780 -700 {lab=VSS}
N 1780 -700 1780 -650 {lab=VSS}
N 1780 -650 1770 -650 {lab=VSS}
N 2090 -780 2150 -780 {lab=COB}
N 2150 -780 2290 -780 {lab=COB}
N 2150 -780 2150 -750 {lab=COB}
N 1890 -600 1950 -600 {lab=ALIVE}
N 1950 -600 2010 -600 {lab=ALIVE}
N 1950 -600 1950 -570 {lab=ALIVE}
N 2090 -600 2170 -600 {lab=ALIVEB}
N 2170 -600 2250 -600 {lab=ALIVEB}
N 2250 -600 2250 -740 {lab=ALIVEB}
N 2250 -740 2290 -740 {lab=ALIVEB}
N 2170 -600 2170 -570 {lab=ALIVEB}
N 2290 -700 2270 -700 {lab=ENB}
N 2270 -700 2270 -480 {lab=ENB}
N 2410 -720 2450 -720 {lab=GOOD}
N 2450 -720 2450 -740 {lab=GOOD}
N 2450 -740 2490 -740 {lab=GOOD}
N 2490 -740 2610 -740 {lab=GOOD}
N 2490 -740 2490 -710 {lab=GOOD}
N 700 -90 700 -110 {lab=VC,rcn[18:0]}
N 700 -30 700 -10 {lab=rcn[18:0],VSS}
N 1050 -190 1050 -210 {lab=VS,ran[25:0]}
N 1050 -130 1050 -110 {lab=ran[25:0],TAP}
N 1400 -290 1400 -310 {lab=TAP,rbn[23:0]}
N 1400 -230 1400 -210 {lab=rbn[23:0],DH}
N 1580 -360 1550 -360 {lab=COB}
N 1620 -330 1620 -310 {lab=VSS}
N 1620 -310 1620 -300 {lab=VSS}
N 1620 -360 1630 -360 {lab=VSS}
N 1630 -360 1630 -310 {lab=VSS}
N 1630 -310 1620 -310 {lab=VSS}
N 1620 -390 1620 -420 {lab=DH}
N 1620 -420 1760 -420 {lab=DH}
N 1760 -420 1880 -420 {lab=DH}
N 1880 -390 1880 -420 {lab=DH}
N 1760 -420 1760 -390 {lab=DH}
N 1880 -330 1880 -300 {lab=VSS}
N 100 -400 200 -400 {lab=EN}
N 200 -400 200 -370 {lab=EN}
N 100 -200 140 -200 {lab=VSS}
N 2800 -1180 2880 -1180 {lab=VS}
N 2880 -1180 3120 -1180 {lab=VS}
N 2880 -1180 2880 -1130 {lab=VS}
N 3120 -1180 3120 -1130 {lab=VS}
N 2880 -1100 2860 -1100 {lab=VDD}
N 3120 -1100 3140 -1100 {lab=VDD}
N 2880 -1070 2880 -1040 {lab=DD}
N 2880 -1040 2880 -930 {lab=DD}
N 2920 -1100 2960 -1100 {lab=DD}
N 2960 -1100 3080 -1100 {lab=DD}
N 2960 -1100 2960 -1040 {lab=DD}
N 2880 -1040 2960 -1040 {lab=DD}
N 2780 -900 2840 -900 {lab=ran[22]}
N 2880 -900 2920 -900 {lab=VSS}
N 2880 -870 2880 -850 {lab=QE}
N 3000 -830 3000 -810 {lab=QE,ren[14:0]}
N 3000 -750 3000 -730 {lab=ren[14:0],VSS}
N 3120 -1070 3120 -1000 {lab=SUP}
N 3120 -1000 3220 -1000 {lab=SUP}
N 3220 -1000 3420 -1000 {lab=SUP}
N 3420 -1000 3620 -1000 {lab=SUP}
N 3620 -1000 3700 -1000 {lab=SUP}
N 3700 -1000 3760 -1000 {lab=SUP}
N 3220 -1000 3220 -970 {lab=SUP}
N 3160 -940 3180 -940 {lab=NBS}
N 3220 -910 3220 -890 {lab=VSS}
N 3220 -890 3220 -880 {lab=VSS}
N 3220 -940 3240 -940 {lab=VSS}
N 3240 -940 3240 -890 {lab=VSS}
N 3240 -890 3220 -890 {lab=VSS}
N 3420 -1000 3420 -970 {lab=SUP}
N 3420 -910 3420 -890 {}
N 3420 -830 3420 -800 {lab=VSS}
N 3420 -940 3450 -940 {lab=VSS}
N 3420 -860 3450 -860 {lab=VSS}
N 3450 -940 3450 -860 {lab=VSS}
N 3450 -860 3450 -800 {lab=VSS}
N 3360 -940 3380 -940 {lab=rbn[20]}
N 3360 -860 3380 -860 {lab=rbn[20]}
N 3360 -940 3360 -860 {lab=rbn[20]}
N 3620 -1000 3620 -970 {lab=SUP}
N 3560 -940 3580 -940 {lab=ENB}
N 3620 -910 3620 -890 {lab=VSS}
N 3620 -890 3620 -880 {lab=VSS}
N 3620 -940 3640 -940 {lab=VSS}
N 3640 -940 3640 -890 {lab=VSS}
N 3640 -890 3620 -890 {lab=VSS}
N 3840 -1000 3900 -1000 {lab=SUPB}
N 2620 -620 2620 -590 {lab=CO}
N 2620 -530 2620 -510 {}
N 2620 -450 2620 -430 {}
N 2620 -370 2620 -350 {}
N 2620 -290 2620 -260 {lab=VSS}
N 2620 -560 2650 -560 {lab=VSS}
N 2620 -480 2650 -480 {lab=VSS}
N 2620 -400 2650 -400 {lab=VSS}
N 2620 -320 2650 -320 {lab=VSS}
N 2650 -560 2650 -480 {lab=VSS}
N 2650 -480 2650 -400 {lab=VSS}
N 2650 -400 2650 -320 {lab=VSS}
N 2650 -320 2650 -260 {lab=VSS}
N 2560 -560 2580 -560 {lab=TAP}
N 2560 -480 2580 -480 {lab=TAP}
N 2560 -400 2580 -400 {lab=TAP}
N 2560 -320 2580 -320 {lab=TAP}
N 2560 -560 2560 -480 {lab=TAP}
N 2560 -480 2560 -400 {lab=TAP}
N 2560 -400 2560 -320 {lab=TAP}
C {devices/iopin.sym} 100 -1200 2 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 100 -200 2 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 500 -1000 0 0 {name=p3 lab=GATE}
C {devices/ipin.sym} 1890 -600 0 0 {name=p4 lab=ALIVE}
C {devices/opin.sym} 2610 -740 0 0 {name=p5 lab=GOOD}
C {devices/ipin.sym} 100 -400 0 0 {name=p6 lab=EN}
C {devices/ipin.sym} 100 -680 0 0 {name=p7 lab=ENB}
C {devices/gnd.sym} 140 -200 0 0 {name=l1 lab=VSS global=false}
C {devices/lab_pin.sym} 700 -110 0 0 {name=l2 sig_type=std_logic lab=VC,rcn[18:0]}
C {devices/lab_pin.sym} 700 -10 0 0 {name=l3 sig_type=std_logic lab=rcn[18:0],VSS}
C {devices/lab_pin.sym} 1050 -210 0 0 {name=l4 sig_type=std_logic lab=VS,ran[25:0]}
C {devices/lab_pin.sym} 1050 -110 0 0 {name=l5 sig_type=std_logic lab=ran[25:0],TAP}
C {devices/lab_pin.sym} 1400 -310 0 0 {name=l6 sig_type=std_logic lab=TAP,rbn[23:0]}
C {devices/lab_pin.sym} 1400 -210 0 0 {name=l7 sig_type=std_logic lab=rbn[23:0],DH}
C {devices/lab_pin.sym} 760 -1000 2 0 {name=l8 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 1570 -700 2 0 {name=l9 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 970 -700 0 0 {name=l10 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 1550 -360 0 0 {name=l11 sig_type=std_logic lab=COB}
C {devices/lab_pin.sym} 1220 -1100 0 0 {name=l12 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1700 -700 0 0 {name=l13 sig_type=std_logic lab=ALIVEB}
C {devices/lab_pin.sym} 2270 -480 0 0 {name=l14 sig_type=std_logic lab=ENB}
C {devices/lab_wire.sym} 1700 -420 0 0 {name=l15 sig_type=std_logic lab=DH}
C {devices/lab_wire.sym} 700 -540 0 0 {name=l16 sig_type=std_logic lab=NBS}
C {devices/lab_wire.sym} 1370 -1000 0 0 {name=l17 sig_type=std_logic lab=VS}
C {devices/lab_wire.sym} 1210 -800 0 0 {name=l18 sig_type=std_logic lab=CD}
C {devices/lab_wire.sym} 1210 -620 0 0 {name=l19 sig_type=std_logic lab=CT}
C {devices/lab_wire.sym} 1650 -780 0 0 {name=l20 sig_type=std_logic lab=CO}
C {devices/lab_wire.sym} 2270 -780 0 0 {name=l21 sig_type=std_logic lab=COB}
C {devices/lab_wire.sym} 2230 -600 0 0 {name=l22 sig_type=std_logic lab=ALIVEB}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -1100 0 1 {name=MPB
l=10u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -1100 0 0 {name=MPC
l=10u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -680 0 0 {name=MSO
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/gnd.sym} 260 -610 0 0 {name=l23 lab=VSS global=false}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -540 0 1 {name=MNB
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/gnd.sym} 400 -460 0 0 {name=l24 lab=VSS global=false}
C {sg13g2_pr/sg13_hv_pmos.sym} 1270 -1100 0 0 {name=MSW
l=0.5u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -860 0 1 {name=ML1
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1430 -860 0 0 {name=ML2
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1110 -700 0 0 {name=MC1
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/gnd.sym} 1140 -660 0 0 {name=l27 lab=VSS global=false}
C {sg13g2_pr/sg13_lv_nmos.sym} 1470 -700 0 1 {name=MC2
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/gnd.sym} 1440 -660 0 1 {name=l28 lab=VSS global=false}
C {sg13g2_pr/sg13_lv_nmos.sym} 1270 -540 0 0 {name=MTS
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/gnd.sym} 1290 -460 0 0 {name=l29 lab=VSS global=false}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 -700 0 0 {name=MCO
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/gnd.sym} 1770 -630 0 0 {name=l30 lab=VSS global=false}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2050 -780 0 0 {name=U1
VDD=VDD
VSS=VSS
prefix=sg13g2_
spiceprefix=X
format="@spiceprefix@name @@Y @@A @VDD @VSS @prefix\\\\inv_1"}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2050 -600 0 0 {name=U2
VDD=VDD
VSS=VSS
prefix=sg13g2_
spiceprefix=X
format="@spiceprefix@name @@Y @@A @VDD @VSS @prefix\\\\inv_1"}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 2350 -720 0 0 {name=U3
VDD=VDD
VSS=VSS
prefix=sg13g2_
spiceprefix=X
format="@spiceprefix@name @@Y @@A @@B @@C @@D @VDD @VSS @prefix\\\\nor4_1"}
C {sg13g2_pr/rppd.sym} 700 -60 0 0 {name=RC[19:0]
w=0.5u
l=46u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rhigh.sym} 1050 -160 0 0 {name=RA[26:0]
w=0.5u
l=11.7u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rhigh.sym} 1400 -260 0 0 {name=RB[24:0]
w=0.5u
l=11.7u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -360 0 0 {name=MH
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/gnd.sym} 1620 -300 0 0 {name=l26 lab=VSS global=false}
C {sg13g2_pr/rhigh.sym} 1880 -360 0 0 {name=RH
w=0.5u
l=11.7u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/gnd.sym} 1880 -300 0 0 {name=l25 lab=VSS global=false}
C {sg13g2_pr/cap_cpara.sym} 680 -910 0 0 {name=CW1
model=cparasitic
C=7f
spiceprefix=X}
C {devices/gnd.sym} 680 -880 0 0 {name=l31 lab=VSS global=false}
C {sg13g2_pr/cap_cpara.sym} 1010 -640 0 0 {name=CW2
model=cparasitic
C=5f
spiceprefix=X}
C {devices/gnd.sym} 1010 -610 0 0 {name=l32 lab=VSS global=false}
C {sg13g2_pr/cap_cpara.sym} 1210 -940 0 0 {name=CW3
model=cparasitic
C=7f
spiceprefix=X}
C {devices/gnd.sym} 1210 -910 0 0 {name=l33 lab=VSS global=false}
C {sg13g2_pr/cap_cpara.sym} 1760 -360 0 0 {name=CW4
model=cparasitic
C=3f
spiceprefix=X}
C {devices/gnd.sym} 1760 -330 0 0 {name=l34 lab=VSS global=false}
C {sg13g2_pr/cap_cpara.sym} 1290 -740 0 0 {name=CW5
model=cparasitic
C=3f
spiceprefix=X}
C {devices/gnd.sym} 1290 -710 0 0 {name=l35 lab=VSS global=false}
C {sg13g2_pr/cap_cpara.sym} 1910 -720 0 0 {name=CW6
model=cparasitic
C=3f
spiceprefix=X}
C {devices/gnd.sym} 1910 -690 0 0 {name=l36 lab=VSS global=false}
C {sg13g2_pr/cap_cpara.sym} 1410 -560 0 0 {name=CW7
model=cparasitic
C=2f
spiceprefix=X}
C {devices/gnd.sym} 1410 -530 0 0 {name=l37 lab=VSS global=false}
C {sg13g2_pr/cap_cpara.sym} 560 -480 0 0 {name=CW8
model=cparasitic
C=5f
spiceprefix=X}
C {devices/gnd.sym} 560 -450 0 0 {name=l38 lab=VSS global=false}
C {sg13g2_pr/cap_cpara.sym} 2150 -720 0 0 {name=CW9
model=cparasitic
C=3f
spiceprefix=X}
C {devices/gnd.sym} 2150 -690 0 0 {name=l39 lab=VSS global=false}
C {sg13g2_pr/cap_cpara.sym} 2170 -540 0 0 {name=CW10
model=cparasitic
C=2f
spiceprefix=X}
C {devices/gnd.sym} 2170 -510 0 0 {name=l40 lab=VSS global=false}
C {sg13g2_pr/cap_cpara.sym} 2490 -680 0 0 {name=CW11
model=cparasitic
C=3f
spiceprefix=X}
C {devices/gnd.sym} 2490 -650 0 0 {name=l41 lab=VSS global=false}
C {sg13g2_pr/cap_cpara.sym} 540 -940 0 0 {name=CW12
model=cparasitic
C=5f
spiceprefix=X}
C {devices/gnd.sym} 540 -910 0 0 {name=l42 lab=VSS global=false}
C {sg13g2_pr/cap_cpara.sym} 1950 -540 0 0 {name=CW13
model=cparasitic
C=2f
spiceprefix=X}
C {devices/gnd.sym} 1950 -510 0 0 {name=l43 lab=VSS global=false}
C {sg13g2_pr/cap_cpara.sym} 200 -340 0 0 {name=CW14
model=cparasitic
C=7f
spiceprefix=X}
C {devices/gnd.sym} 200 -310 0 0 {name=l44 lab=VSS global=false}
C {sg13g2_pr/cap_cpara.sym} 160 -620 0 0 {name=CW15
model=cparasitic
C=7f
spiceprefix=X}
C {devices/gnd.sym} 160 -590 0 0 {name=l45 lab=VSS global=false}
C {devices/lab_pin.sym} 2800 -1180 0 0 {name=l46 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 2860 -1100 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3140 -1100 2 0 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 3020 -1100 0 0 {name=l49 sig_type=std_logic lab=DD}
C {devices/lab_pin.sym} 2780 -900 0 0 {name=l50 sig_type=std_logic lab=ran[22]}
C {devices/lab_pin.sym} 2920 -900 2 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2880 -850 2 0 {name=l52 sig_type=std_logic lab=QE}
C {devices/lab_pin.sym} 3000 -830 0 0 {name=l53 sig_type=std_logic lab=QE,ren[14:0]}
C {devices/lab_pin.sym} 3000 -730 0 0 {name=l54 sig_type=std_logic lab=ren[14:0],VSS}
C {devices/lab_wire.sym} 3300 -1000 0 0 {name=l55 sig_type=std_logic lab=SUP}
C {devices/lab_pin.sym} 3160 -940 0 0 {name=l56 sig_type=std_logic lab=NBS}
C {devices/lab_pin.sym} 3360 -940 0 0 {name=l57 sig_type=std_logic lab=rbn[20]}
C {devices/lab_pin.sym} 3560 -940 0 0 {name=l58 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 3900 -1000 2 0 {name=l59 sig_type=std_logic lab=SUPB}
C {devices/lab_pin.sym} 2290 -660 0 0 {name=l60 sig_type=std_logic lab=SUPB}
C {devices/lab_pin.sym} 2620 -620 0 0 {name=l61 sig_type=std_logic lab=CO}
C {devices/lab_pin.sym} 2560 -560 0 0 {name=l62 sig_type=std_logic lab=TAP}
C {devices/gnd.sym} 3220 -880 0 0 {name=l63 lab=VSS global=false}
C {devices/gnd.sym} 3420 -800 0 0 {name=l64 lab=VSS global=false}
C {devices/gnd.sym} 3450 -800 0 0 {name=l65 lab=VSS global=false}
C {devices/gnd.sym} 3620 -880 0 0 {name=l66 lab=VSS global=false}
C {devices/gnd.sym} 2620 -260 0 0 {name=l67 lab=VSS global=false}
C {devices/gnd.sym} 2650 -260 0 0 {name=l68 lab=VSS global=false}
C {devices/gnd.sym} 3700 -940 0 0 {name=l69 lab=VSS global=false}
C {devices/gnd.sym} 2960 -980 0 0 {name=l70 lab=VSS global=false}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -1100 0 1 {name=MDD
l=2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -1100 0 0 {name=MDO
l=2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 2860 -900 0 0 {name=QD
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/rppd.sym} 3000 -780 0 0 {name=RE[15:0]
w=0.5u
l=138u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -940 0 0 {name=MDB
l=20u
w=1.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -940 0 0 {name=MDN1
l=40u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -860 0 0 {name=MDN2
l=40u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -940 0 0 {name=MSU
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3800 -1000 0 0 {name=U4
VDD=VDD
VSS=VSS
prefix=sg13g2_
spiceprefix=X
format="@spiceprefix@name @@Y @@A @VDD @VSS @prefix\\\\inv_1"}
C {sg13g2_pr/cap_cpara.sym} 3700 -970 0 0 {name=CW16
model=cparasitic
C=3f
spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2960 -1010 0 0 {name=CW17
model=cparasitic
C=3f
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -560 0 0 {name=MCP1
l=40u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -480 0 0 {name=MCP2
l=40u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -400 0 0 {name=MCP3
l=40u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -320 0 0 {name=MCP4
l=40u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
