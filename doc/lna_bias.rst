.. -----------------------------------------------------------------------------
.. lna_bias.rst  bias generator of the front end
.. -----------------------------------------------------------------------------

==================================
lna_bias: bias generator
==================================

1  Design
=========

lna_bias sets every stage current of the LNA core in both modes. A
constant-gm reference with an rppd source resistor sets I_ref near 50 µA. A
pmos mirror of 10/4 µm units on one gate line (pb) copies I_ref to the loop
of the reference, to the reference branch of an nmos mirror and to the
outputs I2, I3 and I4, which source current into the nmos masters of STG2
and STG3. The nmos mirror of 4/4 µm units sinks I1 from the pmos master of
STG1. Every output is a whole number of units, and the mode pin switches
whole units in and out, so a unit carries the same current in both modes and
each ratio rests on unit matching only. Every size is taken from
design/lna.toml, which the schematic (vouko/blocks/lna_bias.py) and the
layout (vouko/blocks/lna_bias_layout.py) read separately.

The ports are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - port
     - function
   * - vdd, vss
     - supply and ground
   * - mode
     - low for communication mode, high for radar mode; gate load only
   * - i1
     - current sink, to the pmos master of STG1
   * - i2, i3, i4
     - current sources, to the nmos masters of STG2, MC and MR
   * - sref
     - return of the reference branch (I_ref); tied to vss in the top cell
   * - vstart
     - supply of the start-up injector; tied to vdd in the top cell

The outputs are listed in the following table. The currents are those of
the extracted netlist at typ with every output at its master voltage
(signoff run signoff/lna.toml, bias bench).

.. list-table::
   :header-rows: 1
   :widths: 10 22 16 16 16 20

   * - output
     - units
     - ratio, comm
     - ratio, radar
     - current, typ
     - feeds
   * - I_ref
     - 4 pmos
     - 1
     - 1
     - 49.7 µA
     - reference branch
   * - I1
     - 8 nmos against 2, fed by 2 pmos
     - 2
     - 2
     - 99.6 µA
     - pmos master of STG1
   * - I2
     - 2 pmos in both modes, 4 more in comm
     - 1.5
     - 0.5
     - 74.7 / 24.9 µA
     - nmos master of STG2
   * - I3
     - 6 pmos
     - 1.5
     - 1.5
     - 74.8 µA
     - nmos master of MC
   * - I4
     - 4 pmos, radar only
     - off
     - 1
     - 49.9 µA
     - nmos master of MR

2  Circuit
==========

2.1  Reference
--------------

M1 (8/1 µm, two fingers) is diode-connected on nb, and M2 has four times its
W/L with RS in its source. The pmos units of the ref group carry the M2
branch, which returns through sref, so I_ref is measured at that pin. RREF
lies between the drain of the ref units (d4) and pb. It sets their drain
0.55 V below VDD at typ, near the 0.57 to 0.61 V that the units of I2 and I3
see, to keep the channel-length error of the pmos ratios small.

2.2  Nmos mirror and drain amplifier
------------------------------------

The voltage at i1 is set by the STG1 master, which hangs from VDD. It moves
from 0.44 V at the slow corner to 0.66 V at the fast corner, while a 4/4 µm
nmos unit changes its current by about 1.8 % per 100 mV of VDS. The reference
units of the nmos mirror therefore do not run as a diode. A five-transistor
amplifier (MAT, MAA, MAB, MLA, MLB) drives their common gate g so that their
drain (y) sits at the voltage of i1, and both groups of units run at one VGS
and one VDS. CC (20 × 20 µm cap_cmim) from g to y sets the dominant pole of
that loop. With the pmos master of STG1 and a 150 µm gate load on i1, a 50 mV
step of VDD settles within about 300 ns with one overshoot at typ, slow and
fast (schematic, transient outside CI). No loop-gain bench is kept.

2.3  Mode switching
-------------------

Two inverters give mb (high in communication mode) and md. The units of I2
that conduct in both modes (node x2a) reach i2 through MG2N and MG2P in
communication mode and through RSHIFT alone in radar mode. In radar mode the
STG2 master carries a third of its current and sits about 0.09 V lower, and
the drop across RSHIFT makes up for it, so the drain of these units stays
within 2.4 mV between modes at every corner. Under the constant-gm
reference, the master's overdrive and the drop across RSHIFT both scale as
1/(μ·R) in square law, so the match holds over the corners.

The units that conduct only in communication mode (x2s) reach i2 through
MG2CN and MG2CP, and the units of I4 reach i4 through MG4N, MG4P and RI4 in
radar mode. An open output gate lets its units' drain rise to VDD, where they
carry no current. Every unit gate sits on pb or g, and every switch gate on
mb or md, so no gate floats in either mode.

2.4  Start-up
-------------

MSP (0.3/10 µm, gate at vss) pulls the node su up, and MSS pulls it down
once nb rises. While su is high, MSK injects current from vstart into nb.
In operation su sits near 0 V and the gate of MSK lies about 0.4 V below its
source, so its off current is a few pA even at ff and 85 °C. The injected
current returns through vstart alone, which makes it measurable on the
extracted netlist.

3  Sign-off figures
===================

lna_bias is signed off in signoff/lna.toml on its netlist extracted with
wire resistance (parasitics "rc"). drc, lvs and pex pass, and LVS matches 61
devices and 9 ports. The cell measures 111.4 × 64.9 µm (7230 µm²).

The figures of the extracted netlist without mismatch are given in the
following table (signoff run signoff/lna.toml, 4 min 38 s in all).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - typ
     - slow
     - fast
     - limit
   * - I_ref (µA)
     - 49.7
     - 51.7
     - 46.0
     -
   * - supply current, either mode (µA)
     - 386
     - 399
     - 359
     -
   * - largest ratio error without mismatch (%)
     - 0.32
     - 0.51
     - 0.74
     - 0.5, stretch
   * - largest error of a mode ratio (%)
     - 0.030
     - 0.059
     - 0.016
     -
   * - least unit headroom above VDSsat + 0.1 V (mV)
     - 150
     - 24
     - 153
     - ≥ 0
   * - drain step of the I2 units between modes (mV)
     - 2.4
     - 0.8
     - 1.2
     - ≤ 20
   * - start-up branch current (% of I_ref)
     - 1.5e-6
     - 6.4e-7
     - 3.6e-6
     - ≤ 1
   * - I4 in communication mode (% of I_ref)
     - 0.0018
     - 0.0025
     - 0.0006
     - ≤ 1
   * - I_ref after 1 µs and 10 ms ramps (% from operating point)
     - 0.002
     - 8e-6
     - 0.002
     - ≤ 5
   * - I_ref 20 µs after release from zero current (% from operating point)
     - 0.019
     - 0.008
     - 0.013
     - ≤ 5

Row 6 (bias_ratio) reads 1.38 % at mean + 3σ of 30 mismatch samples at typ
in the same run, against 4 %. The 500-sample run of ``make mc-full`` reads
1.56 % (doc/bias_mc.rst). The hand σ of every ratio from the kit's Pelgrom
terms agrees with the σ of 200 schematic samples within a factor of 1.1
(tests/test_bias_sigma.py). I1 sets the spread, with a σ of about 0.6 %,
because its ratio passes through two reference units of each mirror.

The faults of the bias generator are caught in the same run, as listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - fault
     - patch
     - caught by
   * - mirror_unit_shrunk
     - one k2r unit of I2 20 % narrower, schematic and layout
     - spec:bias_ratio at 10.2 %
   * - mirror_dummy_deleted
     - the first row of every array loses its left dummy
     - make check-layout, "has no end dummy"
   * - ring_opened
     - the right side of every ring stops halfway up
     - make check-layout, "guard ring is not closed"
   * - start_kick_open
     - the gate of MSK tied to vss, schematic and layout
     - spec:startup_kick at 99.996 % (slow and fast)

4  Start-up
===========

The start-up is run in two benches. benches/bias_startup.sp ramps VDD from
0 V in 1 µs and in 10 ms with every node at 0 V, as the plan asks. Both ramps
reach I_ref at every gating corner, but they also do so with MSK cut off,
because the gate capacitance of the pmos mirror holds pb below VDD during
any ramp, and the mirror then starts the loop by itself. That was seen on
the schematic at typ, at ss, 85 °C, 1.14 V, at ff, -40 °C, 1.26 V and at ss,
-40 °C, 1.14 V (transients outside CI). benches/bias_kick.sp therefore
starts from an operating point solved with pb held at VDD and nb at 0 V, and
releases them at t = 0. With MSK working, I_ref is within 0.02 % of its
operating point 20 µs later. With its gate on vss (the fault
start_kick_open), the loop stays below 0.004 % of I_ref at the slow and fast
corners. At typ it left the zero-current state within 20 µs even without
the branch, so the fault is caught at two corners of three.

Two cases outside the gating corners were run once on the extracted netlist
with ``signoff sim``, as listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - case
     - command
     - result
   * - start-up branch off current at ff, 85 °C, 1.26 V (finding 11)
     - signoff sim signoff/lna.toml bias --corner fast --at temp=85
       --samples 0
     - 5.8 pA against I_ref of 73.3 µA, 7.9e-6 % (limit 1 %)
   * - start-up at ss, -40 °C, 1.14 V (second review, case 2)
     - signoff sim signoff/lna.toml startup kick --corner slow --at temp=-40
     - I_ref 32.1 µA; both ramps within 0.003 % and the release from
       zero current within 0.06 % of the operating point (limit 5 %)

The other crossings of architecture, Section 14.2, are left to the crossings
study.

5  Layout
=========

The pmos array (two rows of 12 units and two dummies) sits in the upper row
with the amplifier, start-up pmos and CC. The nmos array (two rows of five
units and two dummies), the reference and amplifier nmos, the resistors and
the mode switches sit in the lower row. One routing channel runs between
them, with Metal2 trunks and Metal3 branches from the project's channel
router (vouko/route.py). Each array and each group of single devices lies in
its own closed ptap or ntap ring. ``make check-layout`` confirms common
centroid by output, a dummy at both ends of every row and closed rings on
the three arrays (with bias_mirror) and eight rings.

6  Limits and open points
=========================

The nmos units run at gm/ID of 7.2 at typ and 5.9 at the slow corner, not
near 5 as finding 8 asks. The STG1 master leaves 0.44 V at i1 at the slow
corner, and a 2/4 µm unit at gm/ID 5 needs 0.49 V for VDSsat + 0.1 V. The
4/4 µm unit keeps 39 mV of headroom there and a σ of about 0.7 %, and row 6
holds with the margin shown above.

The pmos units see VDD minus the master voltage, while the ref units see a
voltage that does not follow VDD. Their ratio errors without mismatch
therefore move from -0.5 % at the slow corner to +0.7 % at the fast corner,
above the 0.5 % of the stretch row bias_systematic.

The cell takes 7230 µm², against 4000 µm² for the bias generator with its
rings in the area budget of architecture, Section 4.4. The matched arrays
take 3830 µm² of it.

The masters in the benches are the budget sizes of design/lna.toml and will
follow the sizing of the core. Antenna rules are not run by signoff.
