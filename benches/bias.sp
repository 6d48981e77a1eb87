* bias.sp  output currents of lna_bias in both modes, outputs at their master voltages
*
* Each output is held by an ideal source at the voltage of a replica of its
* master in the core, fed with the design ratio times the measured I_ref. The
* replicas of i4 and i5 are the STG4 sink masters under their replica halves,
* with the gate line vg4 made as in the core from a feed on the i1 master. The
* i5 replica carries no current in comm mode, so the pin then sits near 0 V,
* the worst case for the off current. idd is the supply current of the block
* alone, without the start-up branch. The two modes are two operating points
* of the same instance, so the mode ratios compare one sample with itself.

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

Vdd   vdd    0      {vdd}
Vsel  sel    0      0
Bmode mode   0      V = v(vdd) * v(sel)
Vref  sref   0      0
Vkick vdd    vstart 0
Vsup  vdd    vblock 0
Xdut  vblock 0 mode i1 i2 i3 i4 i5 sref vstart lna_bias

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

* outputs held at the master voltages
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

* A mismatch sample at typ (seed 1016035223 of make mc-full) found no radar
* operating point from a cold start with i5 just switched on; a guess of
* 0.5 V on the I4 and I5 masters was the mend then. The I5 master carries no
* current in comm mode and sits near 0 V there, and with that guess sample 19
* of one extraction under the fault i5_unit_narrow fell to the transient
* fallback, which returned an unsettled point. With the guess on I4 alone no
* operating point of 900 samples on three extractions needed the fallback
* (doc/lna_bias.rst, Section 3). The former guesses on vg4, x4 and x5 were
* ignored: ngspice 45 warned that those nodes do not exist.
.nodeset v(h4) = 0.5

.control
op
let i_ref_comm   = i(vref)
let i_i1_comm    = i(v1)
let i_i2_comm    = i(v2)
let i_i3_comm    = i(v3)
let i_i4_comm    = i(v4)
let i_i5_comm    = i(v5)
let i_start_comm = i(vkick)
let idd_comm_ua  = i(vsup) * 1e6
print i_ref_comm i_i1_comm i_i2_comm i_i3_comm i_i4_comm i_i5_comm i_start_comm idd_comm_ua
alter vsel dc = 1
op
let i_ref_radar   = i(vref)
let i_i1_radar    = i(v1)
let i_i2_radar    = i(v2)
let i_i3_radar    = i(v3)
let i_i4_radar    = i(v4)
let i_i5_radar    = i(v5)
let i_start_radar = i(vkick)
let idd_radar_ua  = i(vsup) * 1e6
print i_ref_radar i_i1_radar i_i2_radar i_i3_radar i_i4_radar i_i5_radar i_start_radar idd_radar_ua
.endc
.end
