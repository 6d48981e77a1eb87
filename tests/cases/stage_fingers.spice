* stage_fingers.spice  lna with the STG3 device of side p split in two renamed fingers
.subckt lna_core vdd vss mode d3p d3n
XQ0001 d1p g1p vss vss sg13_lv_nmos w=10u l=0.13u ng=1
XQ0002 d1n g1n vss vss sg13_lv_nmos w=10u l=0.13u ng=1
XQ0003 d1p gpp vdd vdd sg13_lv_pmos w=20u l=0.13u ng=1
XQ0004 d1n gpn vdd vdd sg13_lv_pmos w=20u l=0.13u ng=1
XQ0005 d2p g2p vss vss sg13_lv_nmos w=5u l=0.13u ng=1
XQ0006 d2n g2n vss vss sg13_lv_nmos w=5u l=0.13u ng=1
XQ0007 d3p g3p vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
XQ0008 d3p g3p vss vss
+ sg13_lv_nmos w=2.5u l=0.13u ng=1
XQ0009 d3n g3n vss vss sg13_lv_nmos w=5u l=0.13u ng=1
XQ0010 d4p g4p s4p vss sg13_lv_nmos w=5u l=0.13u ng=1
XQ0011 d4n g4n s4n vss sg13_lv_nmos w=5u l=0.13u ng=1
XQ0012 d4p grp s4p vss sg13_lv_nmos w=5u l=0.13u ng=1
XQ0013 d4n grn s4n vss sg13_lv_nmos w=5u l=0.13u ng=1
XQ0014 s4p i4 vss vss sg13_lv_nmos w=9u l=0.26u ng=1
XR1 d2p vdd vss rppd w=2u l=4u b=0 m=1
.ends lna_core
.subckt lna vdd vss mode inp inn outp outn
Xcore vdd vss mode n3p n3n lna_core
.ends lna
