v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
tap_cell.sch      delay cell with replica latch and flop taps
==============================================================================} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -120 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -80 0 0 {name=p4 lab=outn}
C {opin.sym} -400 -40 0 0 {name=p9 lab=tp}
C {opin.sym} -400 0 0 0 {name=p10 lab=tn}
C {ipin.sym} -400 40 0 0 {name=p5 lab=vbn}
C {ipin.sym} -400 80 0 0 {name=p6 lab=vbp}
C {iopin.sym} -400 120 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPWp l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -70 0 0 {name=l3 sig_type=std_logic lab=rp}
C {lab_pin.sym} 20 -100 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {precharge of the ramp, unstarved: it must end before the other side rises, or falling edges slip cell by cell} -60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MNWp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l5 sig_type=std_logic lab=rp}
C {lab_pin.sym} 180 -100 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 -70 0 0 {name=l7 sig_type=std_logic lab=vp}
C {lab_pin.sym} 220 -100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {switch, wide so the starving device stays in saturation down to the NAND threshold} 140 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MNSp l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l9 sig_type=std_logic lab=vp}
C {lab_pin.sym} 380 -100 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 -70 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {starving nmos, two units of the dll_bias replica, 2 um2 for matching} 340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MPRp l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l14 sig_type=std_logic lab=rp}
C {lab_pin.sym} 620 -70 0 0 {name=l15 sig_type=std_logic lab=outp}
C {lab_pin.sym} 620 -100 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {NAND pull-up from the ramp: the timed edge, its gate is most of the ramp capacitance} 540 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MPOp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -100 0 0 {name=l18 sig_type=std_logic lab=outn}
C {lab_pin.sym} 820 -70 0 0 {name=l19 sig_type=std_logic lab=outp}
C {lab_pin.sym} 820 -100 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {NAND pull-up from the other output} 740 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=MNRp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 980 -100 0 0 {name=l22 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1020 -70 0 0 {name=l23 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1020 -100 0 0 {name=l24 sig_type=std_logic lab=vss}
T {NAND stack, ramp input} 940 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MNOp l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l25 sig_type=std_logic lab=xp}
C {lab_pin.sym} -20 160 0 0 {name=l26 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 190 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=l28 sig_type=std_logic lab=vss}
T {NAND stack, other output: the output falls one gate after the other side rises} -60 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 160 0 0 {name=MPWn l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 160 0 0 {name=l30 sig_type=std_logic lab=inn}
C {lab_pin.sym} 220 190 0 0 {name=l31 sig_type=std_logic lab=rn}
C {lab_pin.sym} 220 160 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {precharge of the ramp, unstarved: it must end before the other side rises, or falling edges slip cell by cell} 140 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=MNWn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l33 sig_type=std_logic lab=rn}
C {lab_pin.sym} 380 160 0 0 {name=l34 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 190 0 0 {name=l35 sig_type=std_logic lab=vn}
C {lab_pin.sym} 420 160 0 0 {name=l36 sig_type=std_logic lab=vss}
T {switch, wide so the starving device stays in saturation down to the NAND threshold} 340 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=MNSn l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l37 sig_type=std_logic lab=vn}
C {lab_pin.sym} 580 160 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 190 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 160 0 0 {name=l40 sig_type=std_logic lab=vss}
T {starving nmos, two units of the dll_bias replica, 2 um2 for matching} 540 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 160 0 0 {name=MPRn l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 160 0 0 {name=l42 sig_type=std_logic lab=rn}
C {lab_pin.sym} 820 190 0 0 {name=l43 sig_type=std_logic lab=outn}
C {lab_pin.sym} 820 160 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {NAND pull-up from the ramp: the timed edge, its gate is most of the ramp capacitance} 740 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 160 0 0 {name=MPOn l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 130 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 160 0 0 {name=l46 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1020 190 0 0 {name=l47 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1020 160 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {NAND pull-up from the other output} 940 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MNRn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l49 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 420 0 0 {name=l50 sig_type=std_logic lab=rn}
C {lab_pin.sym} 20 450 0 0 {name=l51 sig_type=std_logic lab=xn}
C {lab_pin.sym} 20 420 0 0 {name=l52 sig_type=std_logic lab=vss}
T {NAND stack, ramp input} -60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 420 0 0 {name=MNOn l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 390 0 0 {name=l53 sig_type=std_logic lab=xn}
C {lab_pin.sym} 180 420 0 0 {name=l54 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 450 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 420 0 0 {name=l56 sig_type=std_logic lab=vss}
T {NAND stack, other output: the output falls one gate after the other side rises} 140 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 680 0 0 {name=MPLRp l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 680 0 0 {name=l202 sig_type=std_logic lab=rp}
C {lab_pin.sym} 20 710 0 0 {name=l203 sig_type=std_logic lab=lp}
C {lab_pin.sym} 20 680 0 0 {name=l204 sig_type=std_logic lab=vdd}
T {replica pull-up from the ramp, half of MPRp: it drives only the other replica and one inverter, and the ramp carries half the extra gate. The full size slowed the chain to a start point of 1.82 T at tt} -60 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 680 0 0 {name=MPLOp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 650 0 0 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 680 0 0 {name=l206 sig_type=std_logic lab=ln}
C {lab_pin.sym} 220 710 0 0 {name=l207 sig_type=std_logic lab=lp}
C {lab_pin.sym} 220 680 0 0 {name=l208 sig_type=std_logic lab=vdd}
T {replica pull-up from the other replica output, half of MPOp} 140 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 680 0 0 {name=MNLRp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 650 0 0 {name=l209 sig_type=std_logic lab=lp}
C {lab_pin.sym} 380 680 0 0 {name=l210 sig_type=std_logic lab=rp}
C {lab_pin.sym} 420 710 0 0 {name=l211 sig_type=std_logic lab=yp}
C {lab_pin.sym} 420 680 0 0 {name=l212 sig_type=std_logic lab=vss}
T {replica stack, ramp input, half of MNRp} 340 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 680 0 0 {name=MNLOp l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 650 0 0 {name=l213 sig_type=std_logic lab=yp}
C {lab_pin.sym} 580 680 0 0 {name=l214 sig_type=std_logic lab=ln}
C {lab_pin.sym} 620 710 0 0 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 680 0 0 {name=l216 sig_type=std_logic lab=vss}
T {replica stack, other replica output, half of MNO. Never the chain output, whose load would then time the tap} 540 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 940 0 0 {name=MPLRn l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 940 0 0 {name=l218 sig_type=std_logic lab=rn}
C {lab_pin.sym} 20 970 0 0 {name=l219 sig_type=std_logic lab=ln}
C {lab_pin.sym} 20 940 0 0 {name=l220 sig_type=std_logic lab=vdd}
T {replica pull-up from the ramp, half of MPRn: it drives only the other replica and one inverter, and the ramp carries half the extra gate. The full size slowed the chain to a start point of 1.82 T at tt} -60 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 940 0 0 {name=MPLOn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 910 0 0 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 940 0 0 {name=l222 sig_type=std_logic lab=lp}
C {lab_pin.sym} 220 970 0 0 {name=l223 sig_type=std_logic lab=ln}
C {lab_pin.sym} 220 940 0 0 {name=l224 sig_type=std_logic lab=vdd}
T {replica pull-up from the other replica output, half of MPOn} 140 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 940 0 0 {name=MNLRn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 910 0 0 {name=l225 sig_type=std_logic lab=ln}
C {lab_pin.sym} 380 940 0 0 {name=l226 sig_type=std_logic lab=rn}
C {lab_pin.sym} 420 970 0 0 {name=l227 sig_type=std_logic lab=yn}
C {lab_pin.sym} 420 940 0 0 {name=l228 sig_type=std_logic lab=vss}
T {replica stack, ramp input, half of MNRn} 340 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 940 0 0 {name=MNLOn l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 910 0 0 {name=l229 sig_type=std_logic lab=yn}
C {lab_pin.sym} 580 940 0 0 {name=l230 sig_type=std_logic lab=lp}
C {lab_pin.sym} 620 970 0 0 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 940 0 0 {name=l232 sig_type=std_logic lab=vss}
T {replica stack, other replica output, half of MNO. Never the chain output, whose load would then time the tap} 540 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPTp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l234 sig_type=std_logic lab=ln}
C {lab_pin.sym} 20 1230 0 0 {name=l235 sig_type=std_logic lab=tp}
C {lab_pin.sym} 20 1200 0 0 {name=l236 sig_type=std_logic lab=vdd}
T {tap pull-up, sized for one D and one clock input of tspc_flop and the wire} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MNTp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l237 sig_type=std_logic lab=tp}
C {lab_pin.sym} 180 1200 0 0 {name=l238 sig_type=std_logic lab=ln}
C {lab_pin.sym} 220 1230 0 0 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l240 sig_type=std_logic lab=vss}
T {narrow on purpose: the tap falls late by about the replica NAND delay that its rising edge carries, so both polarities reach the flop together} 140 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MPTn l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1200 0 0 {name=l242 sig_type=std_logic lab=lp}
C {lab_pin.sym} 420 1230 0 0 {name=l243 sig_type=std_logic lab=tn}
C {lab_pin.sym} 420 1200 0 0 {name=l244 sig_type=std_logic lab=vdd}
T {tap pull-up, sized for one D and one clock input of tspc_flop and the wire} 340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MNTn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l245 sig_type=std_logic lab=tn}
C {lab_pin.sym} 580 1200 0 0 {name=l246 sig_type=std_logic lab=lp}
C {lab_pin.sym} 620 1230 0 0 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l248 sig_type=std_logic lab=vss}
T {narrow on purpose: the tap falls late by about the replica NAND delay that its rising edge carries, so both polarities reach the flop together} 540 1250 0 0 0.2 0.2 {}
T {tp follows outp and tn follows outn. The replica latch repeats the cell latch on the same ramps, so no flop load reaches the chain outputs. vbp is not used, and the port is kept for the levels above.} -400 1320 0 0 0.2 0.2 {}
