v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
clkbuf.sch    CMOS clock to complementary pair
============================================================} -400 -620 0 0 0.4 0.4 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=clkin}
C {opin.sym} -400 -360 0 0 {name=p2 lab=clkp}
C {opin.sym} -400 -320 0 0 {name=p3 lab=clkn}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
T {input inverter
----------------------------------------} 0 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -280 0 0 {name=Min_p l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -310 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 -280 0 0 {name=l2 sig_type=std_logic lab=clkin}
C {lab_pin.sym} 100 -250 0 1 {name=l3 sig_type=std_logic lab=clkin_b}
C {lab_pin.sym} 100 -280 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {PMOS 2.2 times NMOS, trip near vdd/2} 140 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -280 0 0 {name=Min_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -310 0 1 {name=l5 sig_type=std_logic lab=clkin_b}
C {lab_pin.sym} 520 -280 0 0 {name=l6 sig_type=std_logic lab=clkin}
C {lab_pin.sym} 560 -250 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 -280 0 1 {name=l8 sig_type=std_logic lab=vss}
T {small gate load on the 50 ohm source} 600 -240 0 0 0.2 0.2 {}
C {capa.sym} 1000 -280 0 0 {name=Cwire1 m=1 value=3f}
C {lab_pin.sym} 1000 -310 0 0 {name=l9 sig_type=std_logic lab=clkin_b}
C {lab_pin.sym} 1000 -250 0 0 {name=l10 sig_type=std_logic lab=vss}
T {wire estimate} 1060 -240 0 0 0.2 0.2 {}
T {phase splitter
----------------------------------------} 0 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 100 0 0 {name=Msplit_p l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 70 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 100 0 0 {name=l12 sig_type=std_logic lab=clkin_b}
C {lab_pin.sym} 100 130 0 1 {name=l13 sig_type=std_logic lab=tap_p}
C {lab_pin.sym} 100 100 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {inverting branch, gives tap_p} 140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 100 0 0 {name=Msplit_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 70 0 1 {name=l15 sig_type=std_logic lab=tap_p}
C {lab_pin.sym} 520 100 0 0 {name=l16 sig_type=std_logic lab=clkin_b}
C {lab_pin.sym} 560 130 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 100 0 1 {name=l18 sig_type=std_logic lab=vss}
T {inverting branch, gives tap_p} 600 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=Mpass_p l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l19 sig_type=std_logic lab=tap_n}
C {lab_pin.sym} 980 100 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 130 0 1 {name=l21 sig_type=std_logic lab=clkin_b}
C {lab_pin.sym} 1020 100 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {pass gate sized to match the inverter delay} 1060 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 100 0 0 {name=Mpass_n l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 70 0 1 {name=l23 sig_type=std_logic lab=tap_n}
C {lab_pin.sym} 1440 100 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 130 0 1 {name=l25 sig_type=std_logic lab=clkin_b}
C {lab_pin.sym} 1480 100 0 1 {name=l26 sig_type=std_logic lab=vss}
T {pass gate sized to match the inverter delay} 1520 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 300 0 0 {name=Mcross_pp l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 270 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 300 0 0 {name=l28 sig_type=std_logic lab=tap_p}
C {lab_pin.sym} 100 330 0 1 {name=l29 sig_type=std_logic lab=tap_n}
C {lab_pin.sym} 100 300 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {half-strength cross couple, aligns the two edges} 140 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 300 0 0 {name=Mcross_pn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 270 0 1 {name=l31 sig_type=std_logic lab=tap_n}
C {lab_pin.sym} 520 300 0 0 {name=l32 sig_type=std_logic lab=tap_p}
C {lab_pin.sym} 560 330 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 300 0 1 {name=l34 sig_type=std_logic lab=vss}
T {half-strength cross couple, aligns the two edges} 600 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=Mcross_np l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 300 0 0 {name=l36 sig_type=std_logic lab=tap_n}
C {lab_pin.sym} 1020 330 0 1 {name=l37 sig_type=std_logic lab=tap_p}
C {lab_pin.sym} 1020 300 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {half-strength cross couple, aligns the two edges} 1060 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 300 0 0 {name=Mcross_nn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 270 0 1 {name=l39 sig_type=std_logic lab=tap_p}
C {lab_pin.sym} 1440 300 0 0 {name=l40 sig_type=std_logic lab=tap_n}
C {lab_pin.sym} 1480 330 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 300 0 1 {name=l42 sig_type=std_logic lab=vss}
T {half-strength cross couple, aligns the two edges} 1520 340 0 0 0.2 0.2 {}
C {capa.sym} 80 500 0 0 {name=Cwire2a m=1 value=2f}
C {lab_pin.sym} 80 470 0 0 {name=l43 sig_type=std_logic lab=tap_p}
C {lab_pin.sym} 80 530 0 0 {name=l44 sig_type=std_logic lab=vss}
T {wire estimate} 140 540 0 0 0.2 0.2 {}
C {capa.sym} 540 500 0 0 {name=Cwire2b m=1 value=2f}
C {lab_pin.sym} 540 470 0 0 {name=l45 sig_type=std_logic lab=tap_n}
C {lab_pin.sym} 540 530 0 0 {name=l46 sig_type=std_logic lab=vss}
T {wire estimate} 600 540 0 0 0.2 0.2 {}
T {output drivers
----------------------------------------} 0 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 880 0 0 {name=Mout_pp l=0.13u w=3.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 850 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 880 0 0 {name=l48 sig_type=std_logic lab=tap_n}
C {lab_pin.sym} 100 910 0 1 {name=l49 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 100 880 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {driver for the phase delay input} 140 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 880 0 0 {name=Mout_pn l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 850 0 1 {name=l51 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 520 880 0 0 {name=l52 sig_type=std_logic lab=tap_n}
C {lab_pin.sym} 560 910 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 880 0 1 {name=l54 sig_type=std_logic lab=vss}
T {driver for the phase delay input} 600 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 880 0 0 {name=Mout_np l=0.13u w=3.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 850 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 880 0 0 {name=l56 sig_type=std_logic lab=tap_p}
C {lab_pin.sym} 1020 910 0 1 {name=l57 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 1020 880 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {driver for the phase delay input} 1060 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 880 0 0 {name=Mout_nn l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 850 0 1 {name=l59 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 1440 880 0 0 {name=l60 sig_type=std_logic lab=tap_p}
C {lab_pin.sym} 1480 910 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 880 0 1 {name=l62 sig_type=std_logic lab=vss}
T {driver for the phase delay input} 1520 920 0 0 0.2 0.2 {}
C {capa.sym} 80 1080 0 0 {name=Cwire3a m=1 value=5f}
C {lab_pin.sym} 80 1050 0 0 {name=l63 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 80 1110 0 0 {name=l64 sig_type=std_logic lab=vss}
T {wire estimate to the phase delay} 140 1120 0 0 0.2 0.2 {}
C {capa.sym} 540 1080 0 0 {name=Cwire3b m=1 value=5f}
C {lab_pin.sym} 540 1050 0 0 {name=l65 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 540 1110 0 0 {name=l66 sig_type=std_logic lab=vss}
T {wire estimate to the phase delay} 600 1120 0 0 0.2 0.2 {}
