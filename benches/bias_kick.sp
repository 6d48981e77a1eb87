* bias_kick.sp  start-up of lna_bias from the zero-current state on a steady supply
*
* The transient starts from an operating point solved with the gate lines held
* at their zero-current rails (pb at VDD, nb at 0 V). Without the start-up
* branch the loop stays there. The ramp benches cannot show that, because the
* gate capacitance of the pmos mirror couples pb below VDD during any ramp and
* starts the loop by itself.

Vdd   vdd  0 {vdd}
Vmode mode 0 0
Vref  sref 0 0
Xdut  vdd 0 mode i1 i2 i3 i4 sref vdd lna_bias

* masters of the core as loads
XP1 i1 i1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=1
XN2 i2 i2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XN3 i3 i3 0 0 sg13_lv_nmos w=3.6u l=0.13u ng=1 m=1
XN4 i4 i4 0 0 sg13_lv_nmos w=20u l=0.13u ng=1 m=1

.ic v(xdut.pb) = {vdd} v(xdut.nb) = 0

.control
op
let i_ref_op = i(vref)
print i_ref_op
tran 10n 20u
meas tran i_ref_held find i(vref) at=0
meas tran i_ref_end find i(vref) at=20u
let held_pct = i_ref_held / op1.i_ref_op * 100
let kick_pct = abs(i_ref_end / op1.i_ref_op - 1) * 100
print held_pct kick_pct
.endc
.end
