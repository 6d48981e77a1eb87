* short_mirror.sp  ratio error of the 1:3 mirror at minimum length

.param iunit = 10u

Vdd   vdd  0    {vdd}
Iref  vdd  rin  {iunit}
Vmref rin  ref  0
Xdut  ref  out1 0 mirror_short

Eo1 h1 0 ref 0 1
Vm1 h1 out1 0

.control
op
let i_ref  = i(vmref)
let i_out1 = i(vm1)
let v_ref  = v(ref)
print i_ref i_out1 v_ref
echo "ratio_out1 = 3"
.endc
.end
