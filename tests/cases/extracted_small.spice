* small extracted netlist, three wires and a device
.subckt small a b y vdd vss
X0 y a vss vss sg13_lv_nmos w=1u l=0.13u
C0 a vss 1.5f
C1 a b 0.25f
C2 b vss 2e-15
C3 y 0 4.0e-16
C4 b y 1.1e-16
.ends small
