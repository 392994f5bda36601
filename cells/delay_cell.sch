v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
delay_cell.sch    current-starved differential delay cell
==============================================================================} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -120 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -80 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=vbn}
C {ipin.sym} -400 0 0 0 {name=p6 lab=vbp}
C {iopin.sym} -400 40 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPSp l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -70 0 0 {name=l3 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 20 -100 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {starving pmos, 2 um2 for matching, small so its channel shares little charge with the ramp} -60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MPWp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l5 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 180 -100 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 -70 0 0 {name=l7 sig_type=std_logic lab=rp}
C {lab_pin.sym} 220 -100 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {switch} 140 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MNWp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l9 sig_type=std_logic lab=rp}
C {lab_pin.sym} 380 -100 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 420 -70 0 0 {name=l11 sig_type=std_logic lab=vnp}
C {lab_pin.sym} 420 -100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {switch} 340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MNSp l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l13 sig_type=std_logic lab=vnp}
C {lab_pin.sym} 580 -100 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 -70 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -100 0 0 {name=l16 sig_type=std_logic lab=vss}
T {starving nmos, 1 um2 for matching, small so its channel shares little charge with the ramp} 540 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MPBp l=0.15u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -100 0 0 {name=l18 sig_type=std_logic lab=rp}
C {lab_pin.sym} 820 -70 0 0 {name=l19 sig_type=std_logic lab=outp}
C {lab_pin.sym} 820 -100 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {buffer, sharp edges so the next threshold hardly matters} 740 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=MNBp l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 980 -100 0 0 {name=l22 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1020 -70 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -100 0 0 {name=l24 sig_type=std_logic lab=vss}
T {buffer, sharp edges so the next threshold hardly matters} 940 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MPSn l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 160 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 190 0 0 {name=l27 sig_type=std_logic lab=vpn}
C {lab_pin.sym} 20 160 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {starving pmos, 2 um2 for matching, small so its channel shares little charge with the ramp} -60 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 160 0 0 {name=MPWn l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 0 {name=l29 sig_type=std_logic lab=vpn}
C {lab_pin.sym} 180 160 0 0 {name=l30 sig_type=std_logic lab=inn}
C {lab_pin.sym} 220 190 0 0 {name=l31 sig_type=std_logic lab=rn}
C {lab_pin.sym} 220 160 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {switch} 140 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=MNWn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l33 sig_type=std_logic lab=rn}
C {lab_pin.sym} 380 160 0 0 {name=l34 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 190 0 0 {name=l35 sig_type=std_logic lab=vnn}
C {lab_pin.sym} 420 160 0 0 {name=l36 sig_type=std_logic lab=vss}
T {switch} 340 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=MNSn l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l37 sig_type=std_logic lab=vnn}
C {lab_pin.sym} 580 160 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 190 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 160 0 0 {name=l40 sig_type=std_logic lab=vss}
T {starving nmos, 1 um2 for matching, small so its channel shares little charge with the ramp} 540 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 160 0 0 {name=MPBn l=0.15u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 160 0 0 {name=l42 sig_type=std_logic lab=rn}
C {lab_pin.sym} 820 190 0 0 {name=l43 sig_type=std_logic lab=outn}
C {lab_pin.sym} 820 160 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {buffer, sharp edges so the next threshold hardly matters} 740 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 160 0 0 {name=MNBn l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 130 0 0 {name=l45 sig_type=std_logic lab=outn}
C {lab_pin.sym} 980 160 0 0 {name=l46 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1020 190 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 160 0 0 {name=l48 sig_type=std_logic lab=vss}
T {buffer, sharp edges so the next threshold hardly matters} 940 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 420 0 0 {name=MPLp l=0.15u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 420 0 0 {name=l50 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 450 0 0 {name=l51 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 420 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {latch, a third of the buffer, so rising and falling edges wait for both sides} -60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 420 0 0 {name=MNLp l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 390 0 0 {name=l53 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 420 0 0 {name=l54 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 450 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 420 0 0 {name=l56 sig_type=std_logic lab=vss}
T {latch, a third of the buffer, so rising and falling edges wait for both sides} 140 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 420 0 0 {name=MPLn l=0.15u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 390 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 420 0 0 {name=l58 sig_type=std_logic lab=outp}
C {lab_pin.sym} 420 450 0 0 {name=l59 sig_type=std_logic lab=outn}
C {lab_pin.sym} 420 420 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {latch, a third of the buffer, so rising and falling edges wait for both sides} 340 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 420 0 0 {name=MNLn l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 390 0 0 {name=l61 sig_type=std_logic lab=outn}
C {lab_pin.sym} 580 420 0 0 {name=l62 sig_type=std_logic lab=outp}
C {lab_pin.sym} 620 450 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 420 0 0 {name=l64 sig_type=std_logic lab=vss}
T {latch, a third of the buffer, so rising and falling edges wait for both sides} 540 470 0 0 0.2 0.2 {}
