* bias_startup.sp  start-up of lna_bias from zero current, 1 us and 10 ms supply ramps
*
* Three instances, each with the masters of the core as loads: one on a steady
* supply for the operating point, and two whose supplies ramp from 0 V with
* every node at 0 V (uic), so no instance starts from its operating point.

.param ramp_fast = 1u  ramp_slow = 10m

Vdc   vdc   0  {vdd}
Vfast vfast 0  pwl(0 0 {ramp_fast} {vdd})
Vslow vslow 0  pwl(0 0 {ramp_slow} {vdd})
Vmode mode  0  0

.subckt loaded supply mode sref
Xdut  supply 0 mode i1 i2 i3 i4 i5 sref supply lna_bias
XPm1  i1 i1 supply supply sg13_lv_pmos w=5u l=0.13u ng=1 m=1
XNm2  i2 i2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XNm3  i3 i3 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XPfd  vg4 i1 supply supply sg13_lv_pmos w=5u l=0.13u ng=1 m=1
XNxg  vg4 vg4 xg 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XRrep xg 0 0 rppd w=0.5u l=7.7u b=0 m=1
XNx4  i4 vg4 x4 0 sg13_lv_nmos w=1.05u l=0.13u ng=1 m=1
XNm4  x4 i4 0 0 sg13_lv_nmos w=3u l=0.26u ng=1 m=1
XNx5  i5 vg4 x5 0 sg13_lv_nmos w=1.05u l=0.13u ng=1 m=1
XNm5  x5 i5 0 0 sg13_lv_nmos w=3u l=0.26u ng=1 m=1
.ends loaded

Xdc   vdc   mode rdc   loaded
Xfast vfast mode rfast loaded
Xslow vslow mode rslow loaded
Vrdc   rdc   0 0
Vrfast rfast 0 0
Vrslow rslow 0 0

.control
op
let i_ref_op = i(vrdc)
print i_ref_op
tran 1u 12m uic
meas tran i_ref_fast find i(vrfast) at=12m
meas tran i_ref_slow find i(vrslow) at=12m
meas tran i_peak_fast max i(vrfast)
meas tran i_peak_slow max i(vrslow)
let startup_fast_pct = abs(i_ref_fast / op1.i_ref_op - 1) * 100
let startup_slow_pct = abs(i_ref_slow / op1.i_ref_op - 1) * 100
let peak_fast_pct = (i_peak_fast / op1.i_ref_op - 1) * 100
let peak_slow_pct = (i_peak_slow / op1.i_ref_op - 1) * 100
print startup_fast_pct startup_slow_pct peak_fast_pct peak_slow_pct
.endc
.end
