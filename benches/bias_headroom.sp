* bias_headroom.sp  drain headroom of the lna_bias mirror units in both modes
*
* Inner nets are probed, so this deck stays out of the fault runs. The
* saturation voltage of each unit type comes from a replica unit on the
* mirror gate voltage of the instance.


Vdd   vdd    0      {vdd}
Vsel  sel    0      0
Bmode mode   0      V = v(vdd) * v(sel)
Vref  sref   0      0
Xdut  vdd 0 mode i1 i2 i3 i4 sref vdd lna_bias

* masters of the core as loads
XP1 i1 i1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=1
XN2 i2 i2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XN3 i3 i3 0 0 sg13_lv_nmos w=3.6u l=0.13u ng=1 m=1
XN4 i4 i4 0 0 sg13_lv_nmos w=20u l=0.13u ng=1 m=1

* replica units for the saturation voltage
Ep    pg 0 xdut.pb 0 1
Ed    pd 0 xdut.x2a 0 1
XPrep pd pg vdd vdd sg13_lv_pmos w=10u l=4u ng=1 m=1
En    ng 0 xdut.g 0 1
Ei    nd 0 i1 0 1
XNrep nd ng 0 0 sg13_lv_nmos w=4u l=4u ng=1 m=1

.control
op
let vdsat_p = @n.xprep.nsg13_lv_pmos[vdss]
let vdsat_n = @n.xnrep.nsg13_lv_nmos[vdss]
let room_ref_comm     = v(vdd) - v(xdut.d4)  - vdsat_p - 0.1
let room_loop_comm    = v(vdd) - v(xdut.nb)  - vdsat_p - 0.1
let room_sink_comm    = v(vdd) - v(xdut.y)   - vdsat_p - 0.1
let room_i2_comm      = v(vdd) - v(xdut.x2a) - vdsat_p - 0.1
let room_i2c_comm     = v(vdd) - v(xdut.x2s) - vdsat_p - 0.1
let room_i3_comm      = v(vdd) - v(i3)       - vdsat_p - 0.1
let room_i1_comm      = v(i1)                - vdsat_n - 0.1
let room_nsink_comm   = v(xdut.y)            - vdsat_n - 0.1
let x2a_comm          = v(xdut.x2a)
print vdsat_p vdsat_n room_ref_comm room_loop_comm room_sink_comm room_i2_comm room_i2c_comm room_i3_comm room_i1_comm room_nsink_comm
alter vsel dc = 1
op
let vdsat_p = @n.xprep.nsg13_lv_pmos[vdss]
let vdsat_n = @n.xnrep.nsg13_lv_nmos[vdss]
let room_i2_radar     = v(vdd) - v(xdut.x2a) - vdsat_p - 0.1
let room_i3_radar     = v(vdd) - v(i3)       - vdsat_p - 0.1
let room_i4_radar     = v(vdd) - v(xdut.x4)  - vdsat_p - 0.1
let room_i1_radar     = v(i1)                - vdsat_n - 0.1
let i2_drain_step_mv  = abs(v(xdut.x2a) - op1.x2a_comm) * 1000
print room_i2_radar room_i3_radar room_i4_radar room_i1_radar i2_drain_step_mv
let rooms = vector(12)
let rooms[0]  = op1.room_ref_comm
let rooms[1]  = op1.room_loop_comm
let rooms[2]  = op1.room_sink_comm
let rooms[3]  = op1.room_i2_comm
let rooms[4]  = op1.room_i2c_comm
let rooms[5]  = op1.room_i3_comm
let rooms[6]  = op1.room_i1_comm
let rooms[7]  = op1.room_nsink_comm
let rooms[8]  = room_i2_radar
let rooms[9]  = room_i3_radar
let rooms[10] = room_i4_radar
let rooms[11] = room_i1_radar
let headroom_mv = vecmin(rooms) * 1000
print headroom_mv
.endc
.end
