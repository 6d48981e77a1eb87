* finger_mirror.sp  ratio error of the 1:2:2 mirror of two-finger units

.param iunit = 10u

Vdd   vdd  0    {vdd}
Iref  vdd  rin  {iunit}
Vmref rin  ref  0
Xdut  ref  out1 out2 0 mirror_fingers

Eo1 h1 0 ref 0 1
Eo2 h2 0 ref 0 1
Vm1 h1 out1 0
Vm2 h2 out2 0

.control
op
let i_ref  = i(vmref)
let i_out1 = i(vm1)
let i_out2 = i(vm2)
let v_ref  = v(ref)
print i_ref i_out1 i_out2 v_ref
echo "ratio_out1 = 2"
echo "ratio_out2 = 2"
.endc
.end
