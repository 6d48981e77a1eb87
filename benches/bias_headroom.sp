* bias_headroom.sp  drain headroom of the lna_bias mirror units, from the pins only
*
* Only pins of lna_bias are probed, because a layout fault can remove an inner
* net, and a probe of a missing net voids the run instead of failing the row.
* The outputs are held at their master voltages as in bias.sp.
*
* The drain of a unit behind a gate or a resistor (i3, i3_comm, i5) and of the
* ref units (d4) is not a pin. Its voltage is inferred from the current per
* unit of its group against that of the i2 units, whose drain is the pin i2,
* and from the output conductance of one unit. That conductance is measured at
* the pin: a second operating point lowers i2 by pin_step, and the rise of
* I2 over 6 units and pin_step is the slope. Without mismatch every pmos unit
* sits on one gate line, so a unit that carries more current than an i2 unit
* has more drain voltage by the difference over the slope. The post script
* (vouko.bench headroom) does the arithmetic. The drain step of the i3 units is the change of their
* inferred drain voltage between modes. In comm mode it is the mean of the i3
* and i3_comm units, which sit at one level because their gates give each
* unit the same on-resistance.
*
* The sink units drain into y, which the drain amplifier holds at the pin i1.
* The loop units drain into nb, the diode of M1, taken here from a replica of
* M1 fed with the loop current. VDSsat of each unit type comes from a replica
* unit at the unit current: I_ref over the ref units for pmos, I1 over the i1
* units for nmos.

* Every node carries 1 Tohm to ground (rshunt). The extraction ties the
* floating poly heads of the rppd bars to ground by 1e15 ohm only, and with
* that alone the operating point failed on some extractions of the same
* layout; the shunt draws under 2 pA a node.
.option rshunt=1e12

* The reference also holds a state without current. The operating point
* starts at its working state, pb about 0.7 V below vdd and nb near 0.43 V;
* from a cold start one mismatch sample settled through the transient
* fallback with the start-up kick still on.
.nodeset v(xdut.pb) = {vdd - 0.7}  v(xdut.nb) = 0.43

.param r1 = 2  r2 = 0.75  r3c = 2.75 r3r = 0.75  r4 = 0.75  r5 = 0.75
.param k_ref = 8  k_loop = 8  k_i1 = 8  pin_step = 0.05
.csparam pin_step = {pin_step}

Vdd   vdd    0      {vdd}
Vsel  sel    0      0
Bmode mode   0      V = v(vdd) * v(sel)
Vref  sref   0      0
Xdut  vdd 0 mode i1 i2 i3 i4 i5 sref vdd lna_bias

* diode masters
Bm1   h1 0  I = i(vref) * r1
XPm1  h1 h1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=1
Bm2   0  h2 I = i(vref) * r2
XNm2  h2 h2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
Bm3   0  h3 I = i(vref) * (r3c + (r3r - r3c) * v(sel))
XNm3  h3 h3 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1

* STG4 gate line of the core
XPfd  vg4 h1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=1
XNxg  vg4 vg4 xg 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XRrep xg 0 0 rppd w=0.5u l=7.7u b=0 m=1

* sink masters under their replica halves
Bm4   0  h4 I = i(vref) * r4
XNx4  h4 vg4 x4 0 sg13_lv_nmos w=1.05u l=0.13u ng=1 m=1
XNm4  x4 h4 0 0 sg13_lv_nmos w=3u l=0.26u ng=1 m=1
Bm5   0  h5 I = i(vref) * r5 * v(sel)
XNx5  h5 vg4 x5 0 sg13_lv_nmos w=1.05u l=0.13u ng=1 m=1
XNm5  x5 h5 0 0 sg13_lv_nmos w=3u l=0.26u ng=1 m=1

* outputs held at the master voltages, i2 moved by V2 for the slope
E1    e1 0 h1 0 1
E2    e2 0 h2 0 1
E3    e3 0 h3 0 1
E4    e4 0 h4 0 1
E5    e5 0 h5 0 1
V1    e1 i1 0
V2    i2 e2 0
V3    i3 e3 0
V4    i4 e4 0
V5    i5 e5 0

* replica units for VDSsat, and M1 for the level of nb
Bup   up 0  I = i(vref) / k_ref
XPu   up up vdd vdd sg13_lv_pmos w=10u l=4u ng=1 m=1
Bun   0  un I = i(v1) / k_i1
XNu   un un 0 0 sg13_lv_nmos w=4u l=4u ng=1 m=1
Bnb   0  nb I = i(vref) * k_loop / k_ref
XNm1  nb nb 0 0 sg13_lv_nmos w=8u l=1u ng=2 m=1

* A mismatch sample at typ (seed 1016035223 of make mc-full) found no radar
* operating point from a cold start with i5 just switched on; a guess of
* 0.5 V on the I4 and I5 masters was the mend then. The I5 master carries no
* current in comm mode and sits near 0 V there, and with that guess sample 19
* of one extraction under the fault i5_unit_narrow fell to the transient
* fallback, which returned an unsettled point. With the guess on I4 alone no
* operating point of 900 samples of the bias bench on three extractions needed
* the fallback, and this bench gave the same figures within 1e-8 at every
* corner (doc/lna_bias.rst, Section 3). The former guesses on vg4, x4 and x5 were
* ignored: ngspice 45 warned that those nodes do not exist.
.nodeset v(h4) = 0.5

.control
set numdgt=12
let pin_step_v = pin_step
print pin_step_v

* comm mode
op
let vdd_comm     = v(vdd)
let vdsat_p_comm = @n.xpu.nsg13_lv_pmos[vdss]
let vdsat_n_comm = @n.xnu.nsg13_lv_nmos[vdss]
let v_nb_comm    = v(nb)
let v_i1_comm    = v(i1)
let v_i2_comm    = v(i2)
let v_i4_comm    = v(i4)
let i_ref_comm   = i(vref)
let i_i1_comm    = i(v1)
let i_i2_comm    = i(v2)
let i_i3_comm    = i(v3)
let i_i4_comm    = i(v4)
print vdd_comm vdsat_p_comm vdsat_n_comm v_nb_comm v_i1_comm v_i2_comm v_i4_comm
print i_ref_comm i_i1_comm i_i2_comm i_i3_comm i_i4_comm
alter v2 dc = -pin_step
op
let i_i2_step_comm = i(v2)
print i_i2_step_comm
alter v2 dc = 0

* radar mode
alter vsel dc = 1
op
let vdd_radar     = v(vdd)
let vdsat_p_radar = @n.xpu.nsg13_lv_pmos[vdss]
let vdsat_n_radar = @n.xnu.nsg13_lv_nmos[vdss]
let v_nb_radar    = v(nb)
let v_i1_radar    = v(i1)
let v_i2_radar    = v(i2)
let v_i4_radar    = v(i4)
let i_ref_radar   = i(vref)
let i_i1_radar    = i(v1)
let i_i2_radar    = i(v2)
let i_i3_radar    = i(v3)
let i_i4_radar    = i(v4)
let i_i5_radar    = i(v5)
print vdd_radar vdsat_p_radar vdsat_n_radar v_nb_radar v_i1_radar v_i2_radar v_i4_radar
print i_ref_radar i_i1_radar i_i2_radar i_i3_radar i_i4_radar i_i5_radar
alter v2 dc = -pin_step
op
let i_i2_step_radar = i(v2)
print i_i2_step_radar
.endc
.end
