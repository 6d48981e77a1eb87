* Two multi-finger devices and a single finger, written for the finger
* splitter tests: XMA has four fingers (even), XMB three (odd, width from a
* .param and its fingers on a continuation line), XMC one.
.subckt two_devices d1 d2 g s vdd vss
.param wunit = 1.5u
XMA d1 g s vss sg13_lv_nmos w=6u l=0.13u ng=4 m=1
XMB d2 g vdd vdd sg13_lv_pmos w={3 * wunit} l=0.13u
+ ng=3 m=2
XMC d1 g s vss sg13_lv_nmos w=1u l=0.26u ng=1 m=1
XR1 d1 vdd vss rppd w=0.5u l=2u b=0 m=1
XC1 d1 d2 cap_cmim w=10u l=10u m=1
Bsense sense 0 V = v(d1) - v(d2)
.ends two_devices
