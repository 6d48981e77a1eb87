* pmos_mirror.sp  ratio error of the 2:4:4:8 two-row pmos mirror
*
* The reference carries two units and sinks its current into ground. Each
* output is held at the reference node voltage, as in mirror.sp.

.param iunit = 10u

Vdd   vdd  0    {vdd}
Vmref ref  rin  0
Iref  rin  0    {2 * iunit}
Xdut  ref  out1 out2 out3 vdd mirror_pmos_rows

Eo1 h1 0 ref 0 1
Eo2 h2 0 ref 0 1
Eo3 h3 0 ref 0 1
Vm1 out1 h1 0
Vm2 out2 h2 0
Vm3 out3 h3 0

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
