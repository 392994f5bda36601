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
C {sg13g2_pr/rppd.sym} 500 -160 0 0 {name=RD1
w=0.5u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=3994}
C {lab_pin.sym} 500 -190 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -130 0 0 {name=l6 sig_type=std_logic lab=dt1}
T {divider unit, 4 kohm; 3 above and 7 below
vcm put it at 0.7 vdd} 440 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 -160 0 0 {name=RD2
w=0.5u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=3994}
C {lab_pin.sym} 750 -190 0 0 {name=l7 sig_type=std_logic lab=dt1}
C {lab_pin.sym} 750 -130 0 0 {name=l8 sig_type=std_logic lab=dt2}
T {divider unit, 4 kohm} 690 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 40 0 0 {name=RD3
w=0.5u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=3994}
C {lab_pin.sym} 0 10 0 0 {name=l9 sig_type=std_logic lab=dt2}
C {lab_pin.sym} 0 70 0 0 {name=l10 sig_type=std_logic lab=vcm}
T {divider unit, 4 kohm} -60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 40 0 0 {name=RD4
w=0.5u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=3994}
C {lab_pin.sym} 250 10 0 0 {name=l11 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 250 70 0 0 {name=l12 sig_type=std_logic lab=db1}
T {divider unit, 4 kohm} 190 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 40 0 0 {name=RD5
w=0.5u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=3994}
C {lab_pin.sym} 500 10 0 0 {name=l13 sig_type=std_logic lab=db1}
C {lab_pin.sym} 500 70 0 0 {name=l14 sig_type=std_logic lab=db2}
T {divider unit, 4 kohm} 440 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 40 0 0 {name=RD6
w=0.5u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=3994}
C {lab_pin.sym} 750 10 0 0 {name=l15 sig_type=std_logic lab=db2}
C {lab_pin.sym} 750 70 0 0 {name=l16 sig_type=std_logic lab=db3}
T {divider unit, 4 kohm} 690 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=RD7
w=0.5u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=3994}
C {lab_pin.sym} 0 210 0 0 {name=l17 sig_type=std_logic lab=db3}
C {lab_pin.sym} 0 270 0 0 {name=l18 sig_type=std_logic lab=db4}
T {divider unit, 4 kohm} -60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 240 0 0 {name=RD8
w=0.5u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=3994}
C {lab_pin.sym} 250 210 0 0 {name=l19 sig_type=std_logic lab=db4}
C {lab_pin.sym} 250 270 0 0 {name=l20 sig_type=std_logic lab=db5}
T {divider unit, 4 kohm} 190 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 240 0 0 {name=RD9
w=0.5u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=3994}
C {lab_pin.sym} 500 210 0 0 {name=l21 sig_type=std_logic lab=db5}
C {lab_pin.sym} 500 270 0 0 {name=l22 sig_type=std_logic lab=db6}
T {divider unit, 4 kohm} 440 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 240 0 0 {name=RD10
w=0.5u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=3994}
C {lab_pin.sym} 750 210 0 0 {name=l23 sig_type=std_logic lab=db6}
C {lab_pin.sym} 750 270 0 0 {name=l24 sig_type=std_logic lab=vss}
T {divider unit, 4 kohm} 690 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 440 0 0 {name=CCM model=cap_cmim w=36.51u l=36.51u m=1 spiceprefix=X}
C {lab_pin.sym} 0 410 0 0 {name=l25 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 0 470 0 0 {name=l26 sig_type=std_logic lab=vss}
T {2 pF on the centre tap, 8.4 kohm source} -60 490 0 0 0.2 0.2 {}
