* bias_kick.sp  start-up of lna_bias from the zero-current state on a steady supply
*
* The transient starts from an operating point solved with the gate lines held
* at their zero-current rails (pb at VDD, nb at 0 V). Without the start-up
* branch the loop stays there. The ramp benches cannot show that, because the
* gate capacitance of the pmos mirror couples pb below VDD during any ramp and
* starts the loop by itself. The loads are the masters of the core.
*
* The kick must stop injecting more than I_ref by the time nb reaches its
* operating level, because M1 then carries the kick on top of the loop current
* and the reference branch passes its operating point. overshoot_pct is the
* peak of I_ref above its operating point, zero when it stays below.
* kick_peak_pct is the injection at release, into nb at 0 V.

Vdd   vdd    0      {vdd}
Vmode mode   0      0
Vref  sref   0      0
Vkick vdd    vstart 0
Xdut  vdd 0 mode i1 i2 i3 i4 i5 sref vstart lna_bias

* masters of the core as loads
XPm1  i1 i1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=1
XNm2  i2 i2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XNm3  i3 i3 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XPfd  vg4 i1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=1
XNxg  vg4 vg4 xg 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XRrep xg 0 0 rppd w=0.5u l=7.7u b=0 m=1
XNx4  i4 vg4 x4 0 sg13_lv_nmos w=1.05u l=0.13u ng=1 m=1
XNm4  x4 i4 0 0 sg13_lv_nmos w=3u l=0.26u ng=1 m=1
XNx5  i5 vg4 x5 0 sg13_lv_nmos w=1.05u l=0.13u ng=1 m=1
XNm5  x5 i5 0 0 sg13_lv_nmos w=3u l=0.26u ng=1 m=1

.ic v(xdut.pb) = {vdd} v(xdut.nb) = 0

.control
op
let i_ref_op = i(vref)
print i_ref_op
tran 10n 20u
meas tran i_ref_held find i(vref) at=0
meas tran i_ref_end find i(vref) at=20u
meas tran i_ref_peak max i(vref)
meas tran i_kick_peak max i(vkick)
let held_pct = i_ref_held / op1.i_ref_op * 100
let kick_pct = abs(i_ref_end / op1.i_ref_op - 1) * 100
let above = i_ref_peak / op1.i_ref_op - 1
let overshoot_pct = (above + abs(above)) * 50
let kick_peak_pct = i_kick_peak / op1.i_ref_op * 100
print held_pct kick_pct overshoot_pct kick_peak_pct
.endc
.end
