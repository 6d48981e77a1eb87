* bias.sp  output currents of lna_bias in both modes, outputs at their master voltages
*
* Each output is held by an ideal source at the voltage of a replica of its
* master in the core, fed with the design ratio times the measured I_ref. The
* two modes are two operating points of the same instance, so the mode ratios
* compare one mismatch sample with itself.

.param r1 = 2  r2c = 1.5  r2r = 0.5  r3 = 1.5  r4 = 1

Vdd   vdd    0      {vdd}
Vsel  sel    0      0
Bmode mode   0      V = v(vdd) * v(sel)
Vref  sref   0      0
Vkick vdd    vstart 0
Xdut  vdd 0 mode i1 i2 i3 i4 sref vstart lna_bias

* replica masters
Bm1  h1 0  I = i(vref) * r1
XPm1 h1 h1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=1
Bm2  0  h2 I = i(vref) * (r2c + (r2r - r2c) * v(sel))
XNm2 h2 h2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
Bm3  0  h3 I = i(vref) * r3
XNm3 h3 h3 0 0 sg13_lv_nmos w=3.6u l=0.13u ng=1 m=1
Bm4  0  h4 I = i(vref) * r4 * v(sel)
XNm4 h4 h4 0 0 sg13_lv_nmos w=20u l=0.13u ng=1 m=1

* outputs held at the master voltages
E1 e1 0 h1 0 1
E2 e2 0 h2 0 1
E3 e3 0 h3 0 1
E4 e4 0 h4 0 1
V1 e1 i1 0
V2 i2 e2 0
V3 i3 e3 0
V4 i4 e4 0

.control
op
let i_ref_comm   = i(vref)
let i_i1_comm    = i(v1)
let i_i2_comm    = i(v2)
let i_i3_comm    = i(v3)
let i_i4_comm    = i(v4)
let i_start_comm = i(vkick)
let idd_comm_ua  = -i(vdd) * 1e6
print i_ref_comm i_i1_comm i_i2_comm i_i3_comm i_i4_comm i_start_comm idd_comm_ua
alter vsel dc = 1
op
let i_ref_radar   = i(vref)
let i_i1_radar    = i(v1)
let i_i2_radar    = i(v2)
let i_i3_radar    = i(v3)
let i_i4_radar    = i(v4)
let i_start_radar = i(vkick)
let idd_radar_ua  = -i(vdd) * 1e6
print i_ref_radar i_i1_radar i_i2_radar i_i3_radar i_i4_radar i_start_radar idd_radar_ua
.endc
.end
