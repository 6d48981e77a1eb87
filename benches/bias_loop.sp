* bias_loop.sp  loop gain of the drain amplifier of lna_bias, by Tian's method
*
* The loop of MAT, MAA, MAB, MLA and MLB holds y, the drain of the nmos sink
* units, at the voltage of i1. It lies inside the block and cannot be cut
* there, so it is rebuilt here from kit devices at the sizes of design/lna.toml
* and biased from the I_ref of the instance, which runs with its outputs held
* as in bias.sp. The gate line of the copy is cut between the amplifier output
* (gl, drains of MAB and MLB) and the gates of the nmos units with the top
* plate of CC (gr). Both paths of the loop pass through that cut: the negative
* one through the sink units and y into MAA, and the positive one through the
* i1 units and the master of STG1 into MAB. A cut at y would leave the
* positive path closed inside the measurement. The local feedback of CC
* around the sink units stays closed on purpose.
*
* The i1 node carries what the core hangs on it: the master of STG1, the feed
* of the STG4 gate line, and through the two RB1 the gates of the STG1 pmos
* with CP. The far plate of CP is taken as AC ground, the heaviest load that it
* can put there, and the STG1 pmos drain sits on a fixed vdd / 2. The copy
* holds no wiring of the layout. The mode enters only through I_ref, because
* every switched output is a pmos output on pb, outside this loop.
*
* Two ac runs per mode: a series voltage at the cut (Vinj, plus side on gr),
* then a shunt current into gl (Iinj). The post script (vouko.bench loop)
* forms the loop gain from v(gl) and i(vinj) of both runs and reads the phase
* margin at the 0 dB crossing.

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
.param k_ref = 8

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

* copy of the loop: gate line pb from a ref unit at the unit current
Bpb   pb 0  I = i(vref) / k_ref
XUpb  pb pb vdd vdd sg13_lv_pmos w=10u l=4u ng=1 m=1
XUps  y pb vdd vdd sg13_lv_pmos w=10u l=4u ng=1 m=4
XUns  y gr 0 0 sg13_lv_nmos w=4u l=4u ng=1 m=2
XUn1  c1 gr 0 0 sg13_lv_nmos w=4u l=4u ng=1 m=8
XCC   gr y cap_cmim w=20u l=20u m=1
XMAT  t pb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
XMAA  a y t vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XMAB  gl c1 t vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XMLA  a a 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
XMLB  gl a 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* the core on i1 of the copy
XCm1  c1 c1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=1
XCfd  cg c1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=1
XCxg  cg cg cx 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XCrp  cx 0 0 rppd w=0.5u l=7.7u b=0 m=1
XCb1  c1 gp 0 rppd w=0.5u l=9.3u b=0 m=2
XCs1  d1 gp vdd vdd sg13_lv_pmos w=171.28u l=0.13u ng=35 m=2
XCcp  gp 0 cap_cmim w=26u l=26u m=2
Vd1   d1 0 {vdd / 2}

* cut
Vinj  gr gl dc 0 ac 0
Iinj  0  gl dc 0 ac 0

* The copy's operating point failed to converge at fast without a start
* near the level of i1, which every corner holds within 0.12 V of it.
.nodeset v(y) = 0.55  v(c1) = 0.55

.control
set wr_singlescale
set wr_vecnames
op
let v_y_comm  = v(y)
let v_c1_comm = v(c1)
print v_y_comm v_c1_comm
alter vinj acmag = 1
ac dec 20 1 1g
wrdata loop_comm_voltage.txt v(gl) i(vinj)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1 1g
wrdata loop_comm_current.txt v(gl) i(vinj)
alter iinj acmag = 0
alter vsel dc = 1
op
let v_y_radar  = v(y)
let v_c1_radar = v(c1)
print v_y_radar v_c1_radar
alter vinj acmag = 1
ac dec 20 1 1g
wrdata loop_radar_voltage.txt v(gl) i(vinj)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1 1g
wrdata loop_radar_current.txt v(gl) i(vinj)
.endc
.end
