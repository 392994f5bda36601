v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
rx_pad.sch        bond pad, ESD diodes and pad capacitance
==============================================================================} -400 -340 0 0 0.3 0.3 {}
C {ipin.sym} -400 -240 0 0 {name=p1 lab=pad}
C {opin.sym} -400 -200 0 0 {name=p2 lab=core}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/diodevdd_2kv.sym} 0 -160 0 0 {name=D1 model=diodevdd_2kv m=1 spiceprefix=X}
C {lab_pin.sym} 0 -190 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -130 0 0 {name=l2 sig_type=std_logic lab=pad}
C {lab_pin.sym} -30 -160 0 0 {name=l3 sig_type=std_logic lab=vss}
T {kit 2 kV diode to vdd, 26 fF at 0.85 V} -60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/diodevss_2kv.sym} 250 -160 0 0 {name=D2 model=diodevss_2kv m=1 spiceprefix=X}
C {lab_pin.sym} 250 -190 0 0 {name=l4 sig_type=std_logic lab=pad}
C {lab_pin.sym} 250 -130 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -160 0 0 {name=l6 sig_type=std_logic lab=vdd}
T {kit 2 kV diode to vss, 26 fF at 0.85 V} 190 -110 0 0 0.2 0.2 {}
C {capa.sym} 0 40 0 0 {name=C1 m=1 value=48f}
C {lab_pin.sym} 0 10 0 0 {name=l7 sig_type=std_logic lab=pad}
C {lab_pin.sym} 0 70 0 0 {name=l8 sig_type=std_logic lab=vss}
T {pad metal estimate, 48 fF: 80 um square pad in TopMetal2 on TopMetal1,
TopMetal1 to substrate 5.65 aF/um2 over 6400 um2 (36 fF) and 37.4 aF/um
fringe over 320 um (12 fF), from the kit's extraction rules} -60 90 0 0 0.2 0.2 {}
C {res.sym} 250 40 0 0 {name=R1 m=1 value=0.05}
C {lab_pin.sym} 250 10 0 0 {name=l9 sig_type=std_logic lab=pad}
C {lab_pin.sym} 250 70 0 0 {name=l10 sig_type=std_logic lab=core}
T {pad to core strap estimate, TopMetal2 at 11 mohm/sq,
about 4 squares; the kit has no metal resistor model} 190 90 0 0 0.2 0.2 {}
