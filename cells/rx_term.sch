v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
rx_term.sch       100 ohm termination and input common mode
==============================================================================} -400 -340 0 0 0.3 0.3 {}
C {ipin.sym} -400 -240 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -200 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -160 0 0 {name=p3 lab=vcm}
C {iopin.sym} -400 -120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -160 0 0 {name=RTP
w=4u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=49.95}
C {lab_pin.sym} 0 -190 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 -130 0 0 {name=l2 sig_type=std_logic lab=vcm}
T {50 ohm leg; the short body lets the head
resistance offset the sheet corner (47.5 to 52.3 ohm)} -60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 -160 0 0 {name=RTN
w=4u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=49.95}
C {lab_pin.sym} 250 -190 0 0 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 250 -130 0 0 {name=l4 sig_type=std_logic lab=vcm}
T {50 ohm leg, same as RTP} 190 -110 0 0 0.2 0.2 {}
vcm put it at 0.7 vdd} 440 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 40 0 0 {name=RD4
w=0.5u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=4
value=3994}
C {lab_pin.sym} 250 10 0 0 {name=l11 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 250 70 0 0 {name=l12 sig_type=std_logic lab=db1}
T {centre tap load, 7 units of four 4 kohm in parallel (114 uA): keeps the pass device out of deep subthreshold, where the amplifier loses its gain} 190 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 40 0 0 {name=RD5
w=0.5u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=4
value=3994}
C {lab_pin.sym} 500 10 0 0 {name=l13 sig_type=std_logic lab=db1}
C {lab_pin.sym} 500 70 0 0 {name=l14 sig_type=std_logic lab=db2}
T {load unit} 440 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 40 0 0 {name=RD6
w=0.5u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=4
value=3994}
C {lab_pin.sym} 750 10 0 0 {name=l15 sig_type=std_logic lab=db2}
C {lab_pin.sym} 750 70 0 0 {name=l16 sig_type=std_logic lab=db3}
T {load unit} 690 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=RD7
w=0.5u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=4
value=3994}
C {lab_pin.sym} 0 210 0 0 {name=l17 sig_type=std_logic lab=db3}
C {lab_pin.sym} 0 270 0 0 {name=l18 sig_type=std_logic lab=db4}
T {load unit} -60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 240 0 0 {name=RD8
w=0.5u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=4
value=3994}
C {lab_pin.sym} 250 210 0 0 {name=l19 sig_type=std_logic lab=db4}
C {lab_pin.sym} 250 270 0 0 {name=l20 sig_type=std_logic lab=db5}
T {load unit} 190 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 240 0 0 {name=RD9
w=0.5u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=4
value=3994}
C {lab_pin.sym} 500 210 0 0 {name=l21 sig_type=std_logic lab=db5}
C {lab_pin.sym} 500 270 0 0 {name=l22 sig_type=std_logic lab=db6}
T {load unit} 440 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 240 0 0 {name=RD10
w=0.5u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=4
value=3994}
C {lab_pin.sym} 750 210 0 0 {name=l23 sig_type=std_logic lab=db6}
C {lab_pin.sym} 750 270 0 0 {name=l24 sig_type=std_logic lab=vss}
T {load unit} 690 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 440 0 0 {name=CCM model=cap_cmim w=36.51u l=36.51u m=1 spiceprefix=X}
C {lab_pin.sym} 0 410 0 0 {name=l25 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 0 470 0 0 {name=l26 sig_type=std_logic lab=vss}
T {2 pF on the centre tap} -60 490 0 0 0.2 0.2 {}
T {Start-up regulator} 0 640 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RR1
w=0.5u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=3994}
C {lab_pin.sym} 0 770 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 830 0 0 {name=l28 sig_type=std_logic lab=rt1}
T {reference unit, 4 kohm; 3 above and 7 below vref put it at 0.7 vdd} 50 790 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 250 800 0 0 {name=RR2
w=0.5u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=3994}
C {lab_pin.sym} 250 770 0 0 {name=l29 sig_type=std_logic lab=rt1}
C {lab_pin.sym} 250 830 0 0 {name=l30 sig_type=std_logic lab=rt2}
T {reference unit} 300 790 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 500 800 0 0 {name=RR3
w=0.5u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=3994}
C {lab_pin.sym} 500 770 0 0 {name=l31 sig_type=std_logic lab=rt2}
C {lab_pin.sym} 500 830 0 0 {name=l32 sig_type=std_logic lab=vref}
T {reference unit} 550 790 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 750 800 0 0 {name=RR4
w=0.5u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=3994}
C {lab_pin.sym} 750 770 0 0 {name=l33 sig_type=std_logic lab=vref}
C {lab_pin.sym} 750 830 0 0 {name=l34 sig_type=std_logic lab=rb1}
T {reference unit} 800 790 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 800 0 0 {name=RR5
w=0.5u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=3994}
C {lab_pin.sym} 1000 770 0 0 {name=l35 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 1000 830 0 0 {name=l36 sig_type=std_logic lab=rb2}
T {reference unit} 1050 790 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1250 800 0 0 {name=RR6
w=0.5u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=3994}
C {lab_pin.sym} 1250 770 0 0 {name=l37 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 1250 830 0 0 {name=l38 sig_type=std_logic lab=rb3}
T {reference unit} 1300 790 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 800 0 0 {name=RR7
w=0.5u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=3994}
C {lab_pin.sym} 1500 770 0 0 {name=l39 sig_type=std_logic lab=rb3}
C {lab_pin.sym} 1500 830 0 0 {name=l40 sig_type=std_logic lab=rb4}
T {reference unit} 1550 790 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1750 800 0 0 {name=RR8
w=0.5u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=3994}
C {lab_pin.sym} 1750 770 0 0 {name=l41 sig_type=std_logic lab=rb4}
C {lab_pin.sym} 1750 830 0 0 {name=l42 sig_type=std_logic lab=rb5}
T {reference unit} 1800 790 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 800 0 0 {name=RR9
w=0.5u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=3994}
C {lab_pin.sym} 2000 770 0 0 {name=l43 sig_type=std_logic lab=rb5}
C {lab_pin.sym} 2000 830 0 0 {name=l44 sig_type=std_logic lab=rb6}
T {reference unit} 2050 790 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2250 800 0 0 {name=RR10
w=0.5u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=3994}
C {lab_pin.sym} 2250 770 0 0 {name=l45 sig_type=std_logic lab=rb6}
C {lab_pin.sym} 2250 830 0 0 {name=l46 sig_type=std_logic lab=vss}
T {reference unit} 2300 790 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2600 800 0 0 {name=CREF model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 770 0 0 {name=l47 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2600 830 0 0 {name=l48 sig_type=std_logic lab=vss}
T {reference filter, 1 pF} 2650 790 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=RB
w=0.5u
l=60u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=31400}
C {lab_pin.sym} 0 1070 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1130 0 0 {name=l50 sig_type=std_logic lab=nbias}
T {amplifier bias, about 20 uA} 50 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=MB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l51 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 280 1100 0 0 {name=l52 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 1130 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1100 0 0 {name=l54 sig_type=std_logic lab=vss}
T {bias diode} 350 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=MT l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l55 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 1100 0 0 {name=l56 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 1130 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1100 0 0 {name=l58 sig_type=std_logic lab=vss}
T {tail, 20 uA} 650 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=MA l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1070 0 0 {name=l59 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 880 1100 0 0 {name=l60 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 920 1130 0 0 {name=l61 sig_type=std_logic lab=tail}
C {lab_pin.sym} 920 1100 0 0 {name=l62 sig_type=std_logic lab=vss}
T {sense input, mirror side; long and narrow so the tail sits low and the output keeps its gain down to the pass gate level of 15 mA} 950 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=MR l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l63 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1180 1100 0 0 {name=l64 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1220 1130 0 0 {name=l65 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 1100 0 0 {name=l66 sig_type=std_logic lab=vss}
T {reference input: a low vcm pulls the pass gate down} 1250 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1400 0 0 {name=ML1 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1400 0 0 {name=l68 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 920 1430 0 0 {name=l69 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 920 1400 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {mirror diode} 950 1390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=ML2 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1400 0 0 {name=l72 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1220 1430 0 0 {name=l73 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1220 1400 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {mirror output, drives the pass gate} 1250 1390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1400 0 0 {name=MP l=0.2u w=1440u ng=144 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1400 0 0 {name=l76 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1620 1430 0 0 {name=l77 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1620 1400 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {pass device: up to 19 mA into the board coupling at power-up, then the centre-tap load} 1650 1390 0 0 0.15 0.15 {}
C {devices/capa.sym} 1900 1400 0 0 {name=CWG value=5f m=1}
C {lab_pin.sym} 1900 1370 0 0 {name=l79 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1900 1430 0 0 {name=l80 sig_type=std_logic lab=vss}
T {wire estimate: pass gate route} 1950 1390 0 0 0.15 0.15 {}
