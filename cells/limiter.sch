v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
limiter.sch   CML limiter with CMOS output
============================================================} -400 -620 0 0 0.4 0.4 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -320 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -280 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=vbn}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
T {gain stage 1
----------------------------------------} 0 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -280 0 0 {name=Mtail1 l=0.5u w=4u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -310 0 1 {name=l1 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 60 -280 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 100 -250 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 -280 0 1 {name=l4 sig_type=std_logic lab=vss}
T {tail: 20 bias units, 400 uA} 140 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -280 0 0 {name=Mpair1a l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -310 0 1 {name=l5 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 520 -280 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 560 -250 0 1 {name=l7 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 560 -280 0 1 {name=l8 sig_type=std_logic lab=vss}
T {pair: gm/Id near 9 at 200 uA} 600 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -280 0 0 {name=Mpair1b l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -310 0 1 {name=l9 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 980 -280 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1020 -250 0 1 {name=l11 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 1020 -280 0 1 {name=l12 sig_type=std_logic lab=vss}
T {pair: gm/Id near 9 at 200 uA} 1060 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 -280 0 0 {name=Rload1a w=1u l=4.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 -310 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 -250 0 0 {name=l14 sig_type=std_logic lab=s1n}
T {load: 1.2 kohm, 0.48 V swing a side} 1520 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 80 -80 0 0 {name=Rload1b w=1u l=4.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 -110 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -50 0 0 {name=l16 sig_type=std_logic lab=s1p}
T {load: 1.2 kohm, 0.48 V swing a side} 140 -40 0 0 0.2 0.2 {}
C {capa.sym} 540 -80 0 0 {name=Cwire1a m=1 value=4f}
C {lab_pin.sym} 540 -110 0 0 {name=l17 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 540 -50 0 0 {name=l18 sig_type=std_logic lab=vss}
T {wire estimate} 600 -40 0 0 0.2 0.2 {}
C {capa.sym} 1000 -80 0 0 {name=Cwire1b m=1 value=4f}
C {lab_pin.sym} 1000 -110 0 0 {name=l19 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 1000 -50 0 0 {name=l20 sig_type=std_logic lab=vss}
T {wire estimate} 1060 -40 0 0 0.2 0.2 {}
T {gain stage 2
----------------------------------------} 0 180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 300 0 0 {name=Mtail2 l=0.5u w=4u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 270 0 1 {name=l21 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 60 300 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 100 330 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 300 0 1 {name=l24 sig_type=std_logic lab=vss}
T {tail: 20 bias units, 400 uA} 140 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 300 0 0 {name=Mpair2a l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 270 0 1 {name=l25 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 520 300 0 0 {name=l26 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 560 330 0 1 {name=l27 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 560 300 0 1 {name=l28 sig_type=std_logic lab=vss}
T {pair: gm/Id near 9 at 200 uA} 600 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=Mpair2b l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l29 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 980 300 0 0 {name=l30 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 1020 330 0 1 {name=l31 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1020 300 0 1 {name=l32 sig_type=std_logic lab=vss}
T {pair: gm/Id near 9 at 200 uA} 1060 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 300 0 0 {name=Rload2a w=1u l=4.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 270 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 330 0 0 {name=l34 sig_type=std_logic lab=s2n}
T {load: 1.2 kohm, 0.48 V swing a side} 1520 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 80 500 0 0 {name=Rload2b w=1u l=4.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 470 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 530 0 0 {name=l36 sig_type=std_logic lab=s2p}
T {load: 1.2 kohm, 0.48 V swing a side} 140 540 0 0 0.2 0.2 {}
C {capa.sym} 540 500 0 0 {name=Cwire2a m=1 value=4f}
C {lab_pin.sym} 540 470 0 0 {name=l37 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 540 530 0 0 {name=l38 sig_type=std_logic lab=vss}
T {wire estimate} 600 540 0 0 0.2 0.2 {}
C {capa.sym} 1000 500 0 0 {name=Cwire2b m=1 value=4f}
C {lab_pin.sym} 1000 470 0 0 {name=l39 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 1000 530 0 0 {name=l40 sig_type=std_logic lab=vss}
T {wire estimate} 1060 540 0 0 0.2 0.2 {}
T {gain stage 3
----------------------------------------} 0 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 880 0 0 {name=Mtail3 l=0.5u w=4u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 850 0 1 {name=l41 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 60 880 0 0 {name=l42 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 100 910 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 880 0 1 {name=l44 sig_type=std_logic lab=vss}
T {tail: 20 bias units, 400 uA} 140 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 880 0 0 {name=Mpair3a l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 850 0 1 {name=l45 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 520 880 0 0 {name=l46 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 560 910 0 1 {name=l47 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 560 880 0 1 {name=l48 sig_type=std_logic lab=vss}
T {pair: gm/Id near 9 at 200 uA} 600 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 880 0 0 {name=Mpair3b l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 850 0 1 {name=l49 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 980 880 0 0 {name=l50 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 1020 910 0 1 {name=l51 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 1020 880 0 1 {name=l52 sig_type=std_logic lab=vss}
T {pair: gm/Id near 9 at 200 uA} 1060 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 880 0 0 {name=Rload3a w=1u l=4.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 850 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 910 0 0 {name=l54 sig_type=std_logic lab=s3n}
T {load: 1.2 kohm, 0.48 V swing a side} 1520 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 80 1080 0 0 {name=Rload3b w=1u l=4.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 1050 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1110 0 0 {name=l56 sig_type=std_logic lab=s3p}
T {load: 1.2 kohm, 0.48 V swing a side} 140 1120 0 0 0.2 0.2 {}
C {capa.sym} 540 1080 0 0 {name=Cwire3a m=1 value=4f}
C {lab_pin.sym} 540 1050 0 0 {name=l57 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 540 1110 0 0 {name=l58 sig_type=std_logic lab=vss}
T {wire estimate} 600 1120 0 0 0.2 0.2 {}
C {capa.sym} 1000 1080 0 0 {name=Cwire3b m=1 value=4f}
C {lab_pin.sym} 1000 1050 0 0 {name=l59 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 1000 1110 0 0 {name=l60 sig_type=std_logic lab=vss}
T {wire estimate} 1060 1120 0 0 0.2 0.2 {}
T {converter to rail-to-rail
----------------------------------------} 0 1340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1460 0 0 {name=Mtail4 l=0.5u w=4u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 1430 0 1 {name=l61 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 60 1460 0 0 {name=l62 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 100 1490 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 1460 0 1 {name=l64 sig_type=std_logic lab=vss}
T {tail: 10 bias units, 200 uA} 140 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 1460 0 0 {name=Mpair4a l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 1430 0 1 {name=l65 sig_type=std_logic lab=diode_p}
C {lab_pin.sym} 520 1460 0 0 {name=l66 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 560 1490 0 1 {name=l67 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 560 1460 0 1 {name=l68 sig_type=std_logic lab=vss}
T {pair: fully steered by the stage 3 swing} 600 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1460 0 0 {name=Mpair4b l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1430 0 1 {name=l69 sig_type=std_logic lab=diode_n}
C {lab_pin.sym} 980 1460 0 0 {name=l70 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 1020 1490 0 1 {name=l71 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 1020 1460 0 1 {name=l72 sig_type=std_logic lab=vss}
T {pair: fully steered by the stage 3 swing} 1060 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1460 0 0 {name=Mdiode_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1430 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 1460 0 0 {name=l74 sig_type=std_logic lab=diode_p}
C {lab_pin.sym} 1480 1490 0 1 {name=l75 sig_type=std_logic lab=diode_p}
C {lab_pin.sym} 1480 1460 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {mirror input, 1:1 with its copies} 1520 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 1660 0 0 {name=Mdiode_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 1630 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 1660 0 0 {name=l78 sig_type=std_logic lab=diode_n}
C {lab_pin.sym} 100 1690 0 1 {name=l79 sig_type=std_logic lab=diode_n}
C {lab_pin.sym} 100 1660 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {mirror input, 1:1 with its copies} 140 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 1660 0 0 {name=Msource_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 1630 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 1660 0 0 {name=l82 sig_type=std_logic lab=diode_p}
C {lab_pin.sym} 560 1690 0 1 {name=l83 sig_type=std_logic lab=rail_p}
C {lab_pin.sym} 560 1660 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {pulls rail_p up with the p-side current} 600 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1660 0 0 {name=Msource_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1630 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1660 0 0 {name=l86 sig_type=std_logic lab=diode_n}
C {lab_pin.sym} 1020 1690 0 1 {name=l87 sig_type=std_logic lab=rail_n}
C {lab_pin.sym} 1020 1660 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {pulls rail_n up with the n-side current} 1060 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1660 0 0 {name=Mfeed_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1630 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 1660 0 0 {name=l90 sig_type=std_logic lab=diode_p}
C {lab_pin.sym} 1480 1690 0 1 {name=l91 sig_type=std_logic lab=sink_p}
C {lab_pin.sym} 1480 1660 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {copies the p-side current to sink_p} 1520 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 1860 0 0 {name=Mfeed_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 1830 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 1860 0 0 {name=l94 sig_type=std_logic lab=diode_n}
C {lab_pin.sym} 100 1890 0 1 {name=l95 sig_type=std_logic lab=sink_n}
C {lab_pin.sym} 100 1860 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {copies the n-side current to sink_n} 140 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 1860 0 0 {name=Msink_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 1830 0 1 {name=l97 sig_type=std_logic lab=sink_p}
C {lab_pin.sym} 520 1860 0 0 {name=l98 sig_type=std_logic lab=sink_p}
C {lab_pin.sym} 560 1890 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 1860 0 1 {name=l100 sig_type=std_logic lab=vss}
T {NMOS mirror input} 600 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1860 0 0 {name=Msink_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1830 0 1 {name=l101 sig_type=std_logic lab=sink_n}
C {lab_pin.sym} 980 1860 0 0 {name=l102 sig_type=std_logic lab=sink_n}
C {lab_pin.sym} 1020 1890 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1860 0 1 {name=l104 sig_type=std_logic lab=vss}
T {NMOS mirror input} 1060 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1860 0 0 {name=Mpull_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1830 0 1 {name=l105 sig_type=std_logic lab=rail_n}
C {lab_pin.sym} 1440 1860 0 0 {name=l106 sig_type=std_logic lab=sink_p}
C {lab_pin.sym} 1480 1890 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 1860 0 1 {name=l108 sig_type=std_logic lab=vss}
T {pulls rail_n down with the p-side current} 1520 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 2060 0 0 {name=Mpull_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 2030 0 1 {name=l109 sig_type=std_logic lab=rail_p}
C {lab_pin.sym} 60 2060 0 0 {name=l110 sig_type=std_logic lab=sink_n}
C {lab_pin.sym} 100 2090 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 2060 0 1 {name=l112 sig_type=std_logic lab=vss}
T {pulls rail_p down with the n-side current} 140 2100 0 0 0.2 0.2 {}
C {capa.sym} 540 2060 0 0 {name=Cwire4a m=1 value=3f}
C {lab_pin.sym} 540 2030 0 0 {name=l113 sig_type=std_logic lab=rail_p}
C {lab_pin.sym} 540 2090 0 0 {name=l114 sig_type=std_logic lab=vss}
T {wire estimate} 600 2100 0 0 0.2 0.2 {}
C {capa.sym} 1000 2060 0 0 {name=Cwire4b m=1 value=3f}
C {lab_pin.sym} 1000 2030 0 0 {name=l115 sig_type=std_logic lab=rail_n}
C {lab_pin.sym} 1000 2090 0 0 {name=l116 sig_type=std_logic lab=vss}
T {wire estimate} 1060 2100 0 0 0.2 0.2 {}
T {output drivers
----------------------------------------} 0 2320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 2440 0 0 {name=Mfirst_pp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 2410 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 2440 0 0 {name=l118 sig_type=std_logic lab=rail_p}
C {lab_pin.sym} 100 2470 0 1 {name=l119 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 100 2440 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {first inverter, light load on rail_p} 140 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 2440 0 0 {name=Mfirst_pn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 2410 0 1 {name=l121 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 520 2440 0 0 {name=l122 sig_type=std_logic lab=rail_p}
C {lab_pin.sym} 560 2470 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 2440 0 1 {name=l124 sig_type=std_logic lab=vss}
T {first inverter, light load on rail_p} 600 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2440 0 0 {name=Mfirst_np l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2410 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 2440 0 0 {name=l126 sig_type=std_logic lab=rail_n}
C {lab_pin.sym} 1020 2470 0 1 {name=l127 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 1020 2440 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {first inverter, light load on rail_n} 1060 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 2440 0 0 {name=Mfirst_nn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2410 0 1 {name=l129 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 1440 2440 0 0 {name=l130 sig_type=std_logic lab=rail_n}
C {lab_pin.sym} 1480 2470 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 2440 0 1 {name=l132 sig_type=std_logic lab=vss}
T {first inverter, light load on rail_n} 1520 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 2640 0 0 {name=Mcross_pp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 2610 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 2640 0 0 {name=l134 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 100 2670 0 1 {name=l135 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 100 2640 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {half-strength cross couple, aligns the two edges} 140 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 2640 0 0 {name=Mcross_pn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 2610 0 1 {name=l137 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 520 2640 0 0 {name=l138 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 560 2670 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 2640 0 1 {name=l140 sig_type=std_logic lab=vss}
T {half-strength cross couple, aligns the two edges} 600 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2640 0 0 {name=Mcross_np l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2610 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 2640 0 0 {name=l142 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 1020 2670 0 1 {name=l143 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 1020 2640 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {half-strength cross couple, aligns the two edges} 1060 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 2640 0 0 {name=Mcross_nn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2610 0 1 {name=l145 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 1440 2640 0 0 {name=l146 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 1480 2670 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 2640 0 1 {name=l148 sig_type=std_logic lab=vss}
T {half-strength cross couple, aligns the two edges} 1520 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 2840 0 0 {name=Mout_pp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 2810 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 2840 0 0 {name=l150 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 100 2870 0 1 {name=l151 sig_type=std_logic lab=outp}
C {lab_pin.sym} 100 2840 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {driver for the first data cell} 140 2880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 2840 0 0 {name=Mout_pn l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 2810 0 1 {name=l153 sig_type=std_logic lab=outp}
C {lab_pin.sym} 520 2840 0 0 {name=l154 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 560 2870 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 2840 0 1 {name=l156 sig_type=std_logic lab=vss}
T {NMOS widened so rise and fall match} 600 2880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2840 0 0 {name=Mout_np l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2810 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 2840 0 0 {name=l158 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 1020 2870 0 1 {name=l159 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1020 2840 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {driver for the first data cell} 1060 2880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 2840 0 0 {name=Mout_nn l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2810 0 1 {name=l161 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1440 2840 0 0 {name=l162 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 1480 2870 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 2840 0 1 {name=l164 sig_type=std_logic lab=vss}
T {NMOS widened so rise and fall match} 1520 2880 0 0 0.2 0.2 {}
C {capa.sym} 80 3040 0 0 {name=Cwire5a m=1 value=2f}
C {lab_pin.sym} 80 3010 0 0 {name=l165 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 80 3070 0 0 {name=l166 sig_type=std_logic lab=vss}
T {wire estimate} 140 3080 0 0 0.2 0.2 {}
C {capa.sym} 540 3040 0 0 {name=Cwire5b m=1 value=2f}
C {lab_pin.sym} 540 3010 0 0 {name=l167 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 540 3070 0 0 {name=l168 sig_type=std_logic lab=vss}
T {wire estimate} 600 3080 0 0 0.2 0.2 {}
C {capa.sym} 1000 3040 0 0 {name=Cwire6a m=1 value=5f}
C {lab_pin.sym} 1000 3010 0 0 {name=l169 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1000 3070 0 0 {name=l170 sig_type=std_logic lab=vss}
T {wire estimate to the data cell} 1060 3080 0 0 0.2 0.2 {}
C {capa.sym} 1460 3040 0 0 {name=Cwire6b m=1 value=5f}
C {lab_pin.sym} 1460 3010 0 0 {name=l171 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1460 3070 0 0 {name=l172 sig_type=std_logic lab=vss}
T {wire estimate to the data cell} 1520 3080 0 0 0.2 0.2 {}
T {Offset loop} 0 1500 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1700 0 0 {name=Rfiltp w=0.5u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1670 0 0 {name=l173 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 0 1730 0 0 {name=l174 sig_type=std_logic lab=fp}
T {filter, 100 kohm: with Cfilt a 1.6 us loop, far below the 9.8 MHz PRBS7 repeat} 50 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 1700 0 0 {name=Rfiltn w=0.5u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1670 0 0 {name=l175 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 400 1730 0 0 {name=l176 sig_type=std_logic lab=fn}
T {filter, 100 kohm} 450 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 1700 0 0 {name=Cfilt model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1670 0 0 {name=l177 sig_type=std_logic lab=fp}
C {lab_pin.sym} 800 1730 0 0 {name=l178 sig_type=std_logic lab=fn}
T {filter, 8 pF across the pair} 850 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1700 0 0 {name=Mauxa l=1u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1670 0 0 {name=l179 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 1180 1700 0 0 {name=l180 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1220 1730 0 0 {name=l181 sig_type=std_logic lab=taux}
C {lab_pin.sym} 1220 1700 0 0 {name=l182 sig_type=std_logic lab=vss}
T {correction: a high mean on s3p pulls s1p down} 1250 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1700 0 0 {name=Mauxb l=1u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1670 0 0 {name=l183 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 1580 1700 0 0 {name=l184 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1620 1730 0 0 {name=l185 sig_type=std_logic lab=taux}
C {lab_pin.sym} 1620 1700 0 0 {name=l186 sig_type=std_logic lab=vss}
T {correction, long channel so that its own offset stays small} 1650 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1700 0 0 {name=Mtailaux l=0.5u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1670 0 0 {name=l187 sig_type=std_logic lab=taux}
C {lab_pin.sym} 1980 1700 0 0 {name=l188 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2020 1730 0 0 {name=l189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1700 0 0 {name=l190 sig_type=std_logic lab=vss}
T {correction tail: 8 bias units, 160 uA, a range of 190 mV at s1} 2050 1690 0 0 0.15 0.15 {}
