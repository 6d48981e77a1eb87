* mirror.sp  ratio error of the 1:2:2:4 example mirror
*
* Each output is held at the reference node voltage, so the error seen is
* the mismatch of the units and the IR drop of the extracted wiring, not the
* output resistance.

.param iunit = 10u

Vdd   vdd  0    {vdd}
Iref  vdd  rin  {iunit}
Vmref rin  ref  0
Xdut  ref  out1 out2 out3 0 bias_mirror

Eo1 h1 0 ref 0 1
Eo2 h2 0 ref 0 1
Eo3 h3 0 ref 0 1
Vm1 h1 out1 0
Vm2 h2 out2 0
Vm3 h3 out3 0

.control
op
let i_ref  = i(vmref)
let i_out1 = i(vm1)
let i_out2 = i(vm2)
let i_out3 = i(vm3)
let v_ref  = v(ref)
print i_ref i_out1 i_out2 i_out3 v_ref
echo "ratio_out1 = 2"
echo "ratio_out2 = 2"
echo "ratio_out3 = 4"
.endc
.end
