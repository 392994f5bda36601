v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================================
dll_cp.sch      DLL charge pump, loop filter and reset path
========================================================================} -600 -400 0 0 0.3 0.3 {}
C {ipin.sym} -600 -250 0 0 {name=p1 lab=up}
C {ipin.sym} -600 -210 0 0 {name=p2 lab=dn}
C {iopin.sym} -600 -170 0 0 {name=p3 lab=vctl}
C {ipin.sym} -600 -130 0 0 {name=p4 lab=rst}
C {iopin.sym} -600 -90 0 0 {name=p5 lab=ibias}
C {iopin.sym} -600 -50 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -10 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNB l=6u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {reference diode: 20 uA from ibias, long L for matching} -50 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MNPB l=6u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l5 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 260 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {feeds the pmos diode, 20 uA} 190 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MPB l=4u w=12u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 500 30 0 0 {name=l11 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 500 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {pmos diode for the up source} 430 60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=CN model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l13 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 720 30 0 0 {name=l14 sig_type=std_logic lab=vss}
T {0.6 pF holds the sink gates against switching kicks} 670 60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=CP model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 30 0 0 {name=l16 sig_type=std_logic lab=pbias}
T {0.6 pF holds the source gates against switching kicks} 910 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPUP l=4u w=12u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=up_src}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {up source: 1:1 copy, 20 uA, never switched off} 1150 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MPUS l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l21 sig_type=std_logic lab=up_src}
C {lab_pin.sym} 1420 0 0 0 {name=l22 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 1460 30 0 0 {name=l23 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1460 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {up: steered into vctl} 1390 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MPUD l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l25 sig_type=std_logic lab=up_src}
C {lab_pin.sym} 1660 0 0 0 {name=l26 sig_type=std_logic lab=up_d}
C {lab_pin.sym} 1700 30 0 0 {name=l27 sig_type=std_logic lab=vdum}
C {lab_pin.sym} 1700 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {idle: steered into vdum, off only after MPUS is on} 1630 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=MPUPB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 280 0 0 {name=l30 sig_type=std_logic lab=up}
C {lab_pin.sym} 20 310 0 0 {name=l31 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 20 280 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {up inverted for MPUS; 1.5u / 1u opens MPUS for as long as dn holds MNDS} -50 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 280 0 0 {name=MNUPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 250 0 0 {name=l33 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 220 280 0 0 {name=l34 sig_type=std_logic lab=up}
C {lab_pin.sym} 260 310 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 280 0 0 {name=l36 sig_type=std_logic lab=vss}
T {n half of the inverter} 190 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 280 0 0 {name=MNDN l=6u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 250 0 0 {name=l37 sig_type=std_logic lab=dn_src}
C {lab_pin.sym} 460 280 0 0 {name=l38 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 500 310 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 280 0 0 {name=l40 sig_type=std_logic lab=vss}
T {dn sink: 1:1 copy, 20 uA, never switched off} 430 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 280 0 0 {name=MNDS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 250 0 0 {name=l41 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 700 280 0 0 {name=l42 sig_type=std_logic lab=dn}
C {lab_pin.sym} 740 310 0 0 {name=l43 sig_type=std_logic lab=dn_src}
C {lab_pin.sym} 740 280 0 0 {name=l44 sig_type=std_logic lab=vss}
T {dn: steered from vctl} 670 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 280 0 0 {name=MNDD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 250 0 0 {name=l45 sig_type=std_logic lab=vdum}
C {lab_pin.sym} 940 280 0 0 {name=l46 sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 980 310 0 0 {name=l47 sig_type=std_logic lab=dn_src}
C {lab_pin.sym} 980 280 0 0 {name=l48 sig_type=std_logic lab=vss}
T {idle: steered from vdum} 910 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 280 0 0 {name=MPDNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 250 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 280 0 0 {name=l50 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1220 310 0 0 {name=l51 sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 1220 280 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {dn inverted for the idle switch} 1150 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 280 0 0 {name=MNDNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 250 0 0 {name=l53 sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 1420 280 0 0 {name=l54 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1460 310 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 280 0 0 {name=l56 sig_type=std_logic lab=vss}
T {n half of the inverter} 1390 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 280 0 0 {name=MNTA l=6u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 250 0 0 {name=l57 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 1660 280 0 0 {name=l58 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1700 310 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 280 0 0 {name=l60 sig_type=std_logic lab=vss}
T {follower n pair tail, 10 uA} 1630 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MNA1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l61 sig_type=std_logic lab=load_n}
C {lab_pin.sym} -20 560 0 0 {name=l62 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 20 590 0 0 {name=l63 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 20 560 0 0 {name=l64 sig_type=std_logic lab=vss}
T {n pair: works with vctl above about 0.45 V} -50 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 560 0 0 {name=MNA2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 530 0 0 {name=l65 sig_type=std_logic lab=vdum}
C {lab_pin.sym} 220 560 0 0 {name=l66 sig_type=std_logic lab=vdum}
C {lab_pin.sym} 260 590 0 0 {name=l67 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 260 560 0 0 {name=l68 sig_type=std_logic lab=vss}
T {n pair, output side tied as follower} 190 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 560 0 0 {name=MPA1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 530 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 560 0 0 {name=l70 sig_type=std_logic lab=load_n}
C {lab_pin.sym} 500 590 0 0 {name=l71 sig_type=std_logic lab=load_n}
C {lab_pin.sym} 500 560 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {n pair mirror load} 430 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 560 0 0 {name=MPA2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 530 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 560 0 0 {name=l74 sig_type=std_logic lab=load_n}
C {lab_pin.sym} 740 590 0 0 {name=l75 sig_type=std_logic lab=vdum}
C {lab_pin.sym} 740 560 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {n pair mirror output} 670 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 560 0 0 {name=MPTB l=4u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 530 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 560 0 0 {name=l78 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 980 590 0 0 {name=l79 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 980 560 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {follower p pair tail, 10 uA} 910 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 560 0 0 {name=MPB1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 0 {name=l81 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 1180 560 0 0 {name=l82 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1220 590 0 0 {name=l83 sig_type=std_logic lab=load_p}
C {lab_pin.sym} 1220 560 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {p pair: works with vctl below about 0.6 V} 1150 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 560 0 0 {name=MPB2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 530 0 0 {name=l85 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 1420 560 0 0 {name=l86 sig_type=std_logic lab=vdum}
C {lab_pin.sym} 1460 590 0 0 {name=l87 sig_type=std_logic lab=vdum}
C {lab_pin.sym} 1460 560 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {p pair, output side tied as follower} 1390 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 560 0 0 {name=MNL1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 530 0 0 {name=l89 sig_type=std_logic lab=load_p}
C {lab_pin.sym} 1660 560 0 0 {name=l90 sig_type=std_logic lab=load_p}
C {lab_pin.sym} 1700 590 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 560 0 0 {name=l92 sig_type=std_logic lab=vss}
T {p pair mirror load} 1630 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MNL2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l93 sig_type=std_logic lab=vdum}
C {lab_pin.sym} -20 840 0 0 {name=l94 sig_type=std_logic lab=load_p}
C {lab_pin.sym} 20 870 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 840 0 0 {name=l96 sig_type=std_logic lab=vss}
T {p pair mirror output} -50 900 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 240 840 0 0 {name=CD model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 240 810 0 0 {name=l97 sig_type=std_logic lab=vdum}
C {lab_pin.sym} 240 870 0 0 {name=l98 sig_type=std_logic lab=vss}
T {0.6 pF on vdum carries the idle current through a pump pulse} 190 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 840 0 0 {name=MNRS l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 810 0 0 {name=l99 sig_type=std_logic lab=rst_src}
C {lab_pin.sym} 460 840 0 0 {name=l100 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 500 870 0 0 {name=l101 sig_type=std_logic lab=rst_mid}
C {lab_pin.sym} 500 840 0 0 {name=l102 sig_type=std_logic lab=vss}
T {reset sink with MNRS2: 0.11 uA, 1.3 mV a period on the filter, under 50 ps of chain delay a period} 430 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 840 0 0 {name=MNRW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 810 0 0 {name=l103 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 700 840 0 0 {name=l104 sig_type=std_logic lab=rst}
C {lab_pin.sym} 740 870 0 0 {name=l105 sig_type=std_logic lab=rst_src}
C {lab_pin.sym} 740 840 0 0 {name=l106 sig_type=std_logic lab=vss}
T {reset switch, needs no clock} 670 900 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 960 840 0 0 {name=CF model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} 960 810 0 0 {name=l107 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 960 870 0 0 {name=l108 sig_type=std_logic lab=vss}
T {loop filter: 11 x 11 um cmim, 0.18 pF, 0.27 pF with vctl's gates: about 0.3 of the error corrected a period at ss} 910 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 840 0 0 {name=MPUPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 810 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 840 0 0 {name=l110 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 1220 870 0 0 {name=l111 sig_type=std_logic lab=up_d}
C {lab_pin.sym} 1220 840 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {second inverter: MPUS switches first on both edges, as MNDS does on the dn side} 1150 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 840 0 0 {name=MNUPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 810 0 0 {name=l113 sig_type=std_logic lab=up_d}
C {lab_pin.sym} 1420 840 0 0 {name=l114 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 1460 870 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 840 0 0 {name=l116 sig_type=std_logic lab=vss}
T {n half of the inverter} 1390 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 840 0 0 {name=MNRS2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 810 0 0 {name=l117 sig_type=std_logic lab=rst_mid}
C {lab_pin.sym} 1660 840 0 0 {name=l118 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1700 870 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 840 0 0 {name=l120 sig_type=std_logic lab=vss}
T {lower half of the reset sink stack, 0.15 / 20 um in all} 1630 900 0 0 0.15 0.15 {}
