v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
ctle_stage.sch    source-degenerated CTLE stage, 3-bit cap bank
==============================================================================} -400 -340 0 0 0.3 0.3 {}
C {ipin.sym} -400 -240 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -200 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -160 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=c0}
C {ipin.sym} -400 -40 0 0 {name=p6 lab=c1}
C {ipin.sym} -400 0 0 0 {name=p7 lab=c2}
C {ipin.sym} -400 40 0 0 {name=p8 lab=vbn}
C {iopin.sym} -400 80 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p10 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -160 0 0 {name=RLP1
w=2.6u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=76.81}
C {lab_pin.sym} 0 -190 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -130 0 0 {name=l2 sig_type=std_logic lab=rp1}
T {load segment; four short segments make 307 ohm,
whose heads offset the sheet corner} -60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 -160 0 0 {name=RLP2
w=2.6u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=76.81}
C {lab_pin.sym} 250 -190 0 0 {name=l3 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 250 -130 0 0 {name=l4 sig_type=std_logic lab=rp2}
T {load segment} 190 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -160 0 0 {name=RLP3
w=2.6u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=76.81}
C {lab_pin.sym} 500 -190 0 0 {name=l5 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 500 -130 0 0 {name=l6 sig_type=std_logic lab=rp3}
T {load segment} 440 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 -160 0 0 {name=RLP4
w=2.6u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=76.81}
C {lab_pin.sym} 750 -190 0 0 {name=l7 sig_type=std_logic lab=rp3}
C {lab_pin.sym} 750 -130 0 0 {name=l8 sig_type=std_logic lab=outn}
T {load segment} 690 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 40 0 0 {name=RLN1
w=2.6u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=76.81}
C {lab_pin.sym} 0 10 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 70 0 0 {name=l10 sig_type=std_logic lab=rn1}
T {load segment; four short segments make 307 ohm,
whose heads offset the sheet corner} -60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 40 0 0 {name=RLN2
w=2.6u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=76.81}
C {lab_pin.sym} 250 10 0 0 {name=l11 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 250 70 0 0 {name=l12 sig_type=std_logic lab=rn2}
T {load segment} 190 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 40 0 0 {name=RLN3
w=2.6u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=76.81}
C {lab_pin.sym} 500 10 0 0 {name=l13 sig_type=std_logic lab=rn2}
C {lab_pin.sym} 500 70 0 0 {name=l14 sig_type=std_logic lab=rn3}
T {load segment} 440 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 40 0 0 {name=RLN4
w=2.6u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=76.81}
C {lab_pin.sym} 750 10 0 0 {name=l15 sig_type=std_logic lab=rn3}
C {lab_pin.sym} 750 70 0 0 {name=l16 sig_type=std_logic lab=outp}
T {load segment} 690 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M1 l=0.13u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l17 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 240 0 0 {name=l18 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 270 0 0 {name=l19 sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 240 0 0 {name=l20 sig_type=std_logic lab=vss}
T {input, 1.1 mA, gm 11 mS at ss;
wide for a low Vgs, so the tail keeps 0.2 V at ss} -60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 240 0 0 {name=M2 l=0.13u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 210 0 0 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 230 240 0 0 {name=l22 sig_type=std_logic lab=inn}
C {lab_pin.sym} 270 270 0 0 {name=l23 sig_type=std_logic lab=sn}
C {lab_pin.sym} 270 240 0 0 {name=l24 sig_type=std_logic lab=vss}
T {input, same as M1} 190 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 240 0 0 {name=MT1 l=0.5u w=4u ng=1 m=60 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 210 0 0 {name=l25 sig_type=std_logic lab=sp}
C {lab_pin.sym} 480 240 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 520 270 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 240 0 0 {name=l28 sig_type=std_logic lab=vss}
T {tail: 60 units of the bias unit,
1.1 mA at 0.26 V} 440 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 240 0 0 {name=MT2 l=0.5u w=4u ng=1 m=60 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 210 0 0 {name=l29 sig_type=std_logic lab=sn}
C {lab_pin.sym} 730 240 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 770 270 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 240 0 0 {name=l32 sig_type=std_logic lab=vss}
T {tail, same as MT1} 690 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=RS
w=1u
l=1.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=486}
C {lab_pin.sym} 0 410 0 0 {name=l33 sig_type=std_logic lab=sp}
C {lab_pin.sym} 0 470 0 0 {name=l34 sig_type=std_logic lab=sn}
T {degeneration, 490 ohm; a boost ceiling that
puts the flat code mid-bank at every corner} -60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 440 0 0 {name=MSA0 l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 410 0 0 {name=l35 sig_type=std_logic lab=sp}
C {lab_pin.sym} 230 440 0 0 {name=l36 sig_type=std_logic lab=c0}
C {lab_pin.sym} 270 470 0 0 {name=l37 sig_type=std_logic lab=a0}
C {lab_pin.sym} 270 440 0 0 {name=l38 sig_type=std_logic lab=vss}
T {bank switch, 1 x 32 um: both switches
together are 14 % of the cap's reactance at 625 MHz} 190 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 440 0 0 {name=CB0 model=cap_cmim w=14.21u l=14.21u m=1 spiceprefix=X}
C {lab_pin.sym} 500 410 0 0 {name=l39 sig_type=std_logic lab=a0}
C {lab_pin.sym} 500 470 0 0 {name=l40 sig_type=std_logic lab=b0}
T {bank cap, 1 x 0.305 pF: the unit that makes code 3
flattest behind host15 at tt, ss and ff} 440 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 440 0 0 {name=MSB0 l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 410 0 0 {name=l41 sig_type=std_logic lab=sn}
C {lab_pin.sym} 730 440 0 0 {name=l42 sig_type=std_logic lab=c0}
C {lab_pin.sym} 770 470 0 0 {name=l43 sig_type=std_logic lab=b0}
C {lab_pin.sym} 770 440 0 0 {name=l44 sig_type=std_logic lab=vss}
T {bank switch, same as MSA0} 690 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MSA1 l=0.13u w=32u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l45 sig_type=std_logic lab=sp}
C {lab_pin.sym} -20 640 0 0 {name=l46 sig_type=std_logic lab=c1}
C {lab_pin.sym} 20 670 0 0 {name=l47 sig_type=std_logic lab=a1}
C {lab_pin.sym} 20 640 0 0 {name=l48 sig_type=std_logic lab=vss}
T {bank switch, 2 x 32 um: both switches
together are 14 % of the cap's reactance at 625 MHz} -60 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 640 0 0 {name=CB1 model=cap_cmim w=14.21u l=14.21u m=2 spiceprefix=X}
C {lab_pin.sym} 250 610 0 0 {name=l49 sig_type=std_logic lab=a1}
C {lab_pin.sym} 250 670 0 0 {name=l50 sig_type=std_logic lab=b1}
T {bank cap, 2 x 0.305 pF} 190 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 640 0 0 {name=MSB1 l=0.13u w=32u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 610 0 0 {name=l51 sig_type=std_logic lab=sn}
C {lab_pin.sym} 480 640 0 0 {name=l52 sig_type=std_logic lab=c1}
C {lab_pin.sym} 520 670 0 0 {name=l53 sig_type=std_logic lab=b1}
C {lab_pin.sym} 520 640 0 0 {name=l54 sig_type=std_logic lab=vss}
T {bank switch, same as MSA1} 440 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 640 0 0 {name=MSA2 l=0.13u w=32u ng=4 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 610 0 0 {name=l55 sig_type=std_logic lab=sp}
C {lab_pin.sym} 730 640 0 0 {name=l56 sig_type=std_logic lab=c2}
C {lab_pin.sym} 770 670 0 0 {name=l57 sig_type=std_logic lab=a2}
C {lab_pin.sym} 770 640 0 0 {name=l58 sig_type=std_logic lab=vss}
T {bank switch, 4 x 32 um: both switches
together are 14 % of the cap's reactance at 625 MHz} 690 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 840 0 0 {name=CB2 model=cap_cmim w=14.21u l=14.21u m=4 spiceprefix=X}
C {lab_pin.sym} 0 810 0 0 {name=l59 sig_type=std_logic lab=a2}
C {lab_pin.sym} 0 870 0 0 {name=l60 sig_type=std_logic lab=b2}
T {bank cap, 4 x 0.305 pF} -60 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 840 0 0 {name=MSB2 l=0.13u w=32u ng=4 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 810 0 0 {name=l61 sig_type=std_logic lab=sn}
C {lab_pin.sym} 230 840 0 0 {name=l62 sig_type=std_logic lab=c2}
C {lab_pin.sym} 270 870 0 0 {name=l63 sig_type=std_logic lab=b2}
C {lab_pin.sym} 270 840 0 0 {name=l64 sig_type=std_logic lab=vss}
T {bank switch, same as MSA2} 190 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 840 0 0 {name=CF model=cap_cmim w=4.42u l=4.42u m=1 spiceprefix=X}
C {lab_pin.sym} 500 810 0 0 {name=l65 sig_type=std_logic lab=sp}
C {lab_pin.sym} 500 870 0 0 {name=l66 sig_type=std_logic lab=sn}
T {fixed 30 fF, kept small so that the unit can be
wide enough to hold code 3 flattest at ss and ff} 440 890 0 0 0.2 0.2 {}
C {capa.sym} 750 840 0 0 {name=CWP m=1 value=10f}
C {lab_pin.sym} 750 810 0 0 {name=l67 sig_type=std_logic lab=outp}
C {lab_pin.sym} 750 870 0 0 {name=l68 sig_type=std_logic lab=vss}
T {wire estimate, output} 690 890 0 0 0.2 0.2 {}
C {capa.sym} 0 1040 0 0 {name=CWN m=1 value=10f}
C {lab_pin.sym} 0 1010 0 0 {name=l69 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 1070 0 0 {name=l70 sig_type=std_logic lab=vss}
T {wire estimate, output} -60 1090 0 0 0.2 0.2 {}
C {capa.sym} 250 1040 0 0 {name=CSP m=1 value=5f}
C {lab_pin.sym} 250 1010 0 0 {name=l71 sig_type=std_logic lab=sp}
C {lab_pin.sym} 250 1070 0 0 {name=l72 sig_type=std_logic lab=vss}
T {wire estimate, source} 190 1090 0 0 0.2 0.2 {}
C {capa.sym} 500 1040 0 0 {name=CSN m=1 value=5f}
C {lab_pin.sym} 500 1010 0 0 {name=l73 sig_type=std_logic lab=sn}
C {lab_pin.sym} 500 1070 0 0 {name=l74 sig_type=std_logic lab=vss}
T {wire estimate, source} 440 1090 0 0 0.2 0.2 {}
