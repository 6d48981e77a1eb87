.. -----------------------------------------------------------------------------
.. lna_bias.rst  bias generator of the front end
.. -----------------------------------------------------------------------------

==================================
lna_bias: bias generator
==================================

1  Design
=========

lna_bias sets every stage current of the four-stage LNA core in both modes.
A constant-gm reference with an rppd source resistor sets I_ref near 50 µA.
A pmos mirror of 60 units of 10/4 µm on one gate line (pb) copies I_ref to
the loop of the reference, to the reference branch of an nmos mirror and to
the outputs I2 to I5, which source current into the nmos masters of the
core. The nmos mirror of 4/4 µm units sinks I1 from the pmos master of STG1.
Every output is a whole number of units, and the mode pin switches whole
units in and out, so a unit carries the same current in both modes and each
ratio rests on unit matching only. Every size is taken from design/lna.toml,
which the schematic (vouko/blocks/lna_bias.py) and the layout
(vouko/blocks/lna_bias_layout.py) read separately.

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
   * - i2, i3
     - current sources, to the nmos diode masters of STG2 and STG3
   * - i4
     - current source, to the sink master of the STG4 MC sinks
   * - i5
     - current source in radar mode only, to the sink master of the STG4 MR
       sinks
   * - sref
     - return of the reference branch (I_ref); tied to vss in the top cell
   * - vstart
     - supply of the start-up injector; tied to vdd in the top cell

The outputs are listed in the following table. The currents are those of
the extracted netlist at typ with every output held at the voltage of its
master (``signoff sim signoff/lna.toml bias --corner typ --samples 0``).

.. list-table::
   :header-rows: 1
   :widths: 9 25 12 12 17 25

   * - output
     - units
     - ratio, comm
     - ratio, radar
     - current, typ
     - feeds
   * - I_ref
     - 8 pmos
     - 1
     - 1
     - 52.1 µA
     - reference branch
   * - I1
     - 8 nmos against 2, fed by 4 pmos
     - 2
     - 2
     - 104.7 µA
     - pmos master of STG1
   * - I2
     - 6 pmos
     - 0.75
     - 0.75
     - 39.3 µA
     - nmos master of STG2
   * - I3
     - 6 pmos in both modes, 16 more in comm
     - 2.75
     - 0.75
     - 144.0 / 39.2 µA
     - nmos master of STG3
   * - I4
     - 6 pmos
     - 0.75
     - 0.75
     - 39.4 µA
     - sink master of the MC sinks
   * - I5
     - 6 pmos, radar only
     - off
     - 0.75
     - 39.3 µA
     - sink master of the MR sinks

The masters of I4 and I5 are not diodes. Each is an nmos of 3/0.26 µm whose
gate is the pin and whose drain is the source of a replica half of STG4
(2/0.13 µm). The gate of the replica half is vg4, made in the core by a
pmos feed on the i1 master into a diode and an rppd. The pins i4 and i5
therefore sit near 0.51 V at typ, against 0.61 V for i2 and i3 in comm mode.

2  Circuit
==========

2.1  Reference
--------------

M1 (8/1 µm, two fingers) is diode-connected on nb, and M2 has four times its
W/L with RS in its source. The pmos units of the ref group carry the M2
branch, which returns through sref, so I_ref is measured at that pin. RREF
(0.5/2.4 µm) lies between the drain of the ref units (d4) and pb. It places
d4 near the level that the units of I2 and I3 see in comm mode, to keep the
channel-length error of the pmos ratios small. Since the sizing study each
pmos unit carries I_ref/8, half the former unit current, so pb sits closer to
VDD and RREF was shortened from 5.5 µm to keep d4 on that level. At 5.5 µm
the ref units were left 23 mV short of VDSsat + 0.1 V at fast and the largest
ratio error without mismatch rose to 0.80 % at typ (extracted netlist).

2.2  Nmos mirror and drain amplifier
------------------------------------

The voltage at i1 is set by the STG1 master, which hangs from VDD. It moves
from 0.44 V at the slow corner to 0.66 V at the fast corner, while a 4/4 µm
nmos unit changes its current by about 1.8 % per 100 mV of VDS. The reference
units of the nmos mirror therefore do not run as a diode. A five-transistor
amplifier (MAT, MAA, MAB, MLA, MLB) drives their common gate g so that their
drain (y) sits at the voltage of i1, and both groups of units run at one VGS
and one VDS. CC (20 × 20 µm cap_cmim) from g to y sets the dominant pole of
that loop.

The loop has two paths, both through g. The sink units and y feed MAA and
close the loop with negative feedback. The i1 units and the STG1 master
feed MAB and close an inner path with positive feedback, which the first
path outweighs by the ratio of the impedance at y to that of the master.
With the tail MAT at 4/1 µm the loop had a phase margin of 32° at typ on the
schematic, and a tail of 1/2 µm, which carries about 2.5 µA, lowered the
crossing from 12 MHz to 5 MHz. That comparison was made on the earlier
design point, with I3 of 2 and 4 units, and was not repeated. On the
extracted netlist of the present design the loop crosses at 5.1 MHz at typ,
4.1 MHz at slow and 6.6 MHz at fast, with a margin of 60° or more at every
corner.

The margin is measured by benches/bias_loop.sp with Tian's method. The loop
lies inside the block and cannot be cut there, so the bench rebuilds it
from kit devices at the sizes of design/lna.toml, biased from the I_ref of
the instance, with the master of STG1, the STG4 feed and both STG1 pmos gates
through RB1 on i1. It is cut between the amplifier output and the gate line,
where both paths pass. The mode enters only through I_ref, because every
switched output is a pmos output on pb, outside this loop, and both modes
read the same margin within 0.01°.

The operating point of the copy did not converge at the fast corner from a
cold start, so the bench holds a .nodeset of 0.55 V on y and c1, near the
level of i1. At fast, and in some runs at typ, ngspice still reaches the
operating point only through its transient fallback, which signoff prints
as a note. The phase margins agree between runs.

The copy holds no wiring of the layout. A run outside CI that added the
extracted wiring capacitance of g, y, a, t and i1 to the copy as fixed
capacitors gave 54.6° at typ, 56.6° at slow and 51.7° at fast. That run was
made on the earlier design point, with I3 of 2 and 4 units, and was not
repeated.

2.3  Mode switching
-------------------

Two inverters give mb (high in communication mode) and md. The units of I3
that conduct in both modes (node x3a) reach i3 through MG3N and MG3P in
communication mode and through RSHIFT (0.5/5.8 µm) alone in radar mode. In
radar mode the STG3 master (4/0.13 µm) carries 6/22 of its current and
sits lower (0.498 V against 0.610 V in comm mode at typ on the schematic of
the point before the sizing study, with a quarter), and the drop across
RSHIFT makes up for it. Under the
constant-gm reference, the master's overdrive and the drop across RSHIFT
both scale as 1/(μ·R) in square law, so the match holds over the corners.
The sixteen units that conduct only in communication mode (x3s) reach i3
through MG3CN and MG3CP. Both gate pairs give every unit the same
on-resistance (24/48 µm for six units, 64/128 µm for sixteen), so x3a and
x3s sit at one level in communication mode.

The units of I5 reach i5 through MG5N, MG5P and RI5 in radar mode. The pin
sits at the level of i4, about 0.1 V below d4, and RI5 (0.5/1 µm) with the
gate pair lifts x5 toward d4. A longer RI5 lowers the fast-corner error of
I5 but takes the headroom of its units at the slow corner. A 4 µm bar left
them 42 mV short of VDSsat + 0.1 V on the schematic of the earlier design
point (I3 of 2 and 4 units), which was not repeated. An open output gate
lets its units' drain rise to VDD, where they carry no current. Every unit
gate sits on pb or g, and every switch gate on mb or md, so no gate floats
in either mode.

2.4  Start-up
-------------

MSP (0.3/10 µm, gate at vss) pulls the node su up, and MSS pulls it down
once nb rises. While su is high, MSK (1/2 µm) injects current from vstart
into nb. In operation su sits near 0 V and the gate of MSK lies about 0.4 V
below its source, so its off current is a few pA even at ff and 85 °C. The
injected current returns through vstart alone, which makes it measurable on
the extracted netlist.

The kick must stop injecting more than I_ref by the time nb reaches its
operating level. M1 otherwise carries the kick on top of the loop current,
and the reference branch passes its operating point, so the branch sets the
reference for a while instead of starting it. The row startup_overshoot
therefore bounds the peak of I_ref after release to 5 % above its operating
point, the band in which the start-up rows take I_ref as reached. MSK of
1/1 µm overshot by 17 % at the fast corner on the schematic, and the outputs
did not overshoot with either size (below 0.1 %). These figures were taken
on the earlier design point, with I3 of 2 and 4 units, and were not
repeated. MSK is now 1/2 µm.

3  Sign-off figures
===================

lna_bias is signed off in signoff/lna.toml on its netlist extracted with
wire resistance (parasitics "rc"). In the CI run of commit 504eebf, drc and
lvs pass and LVS matches 67 devices and 10 ports. The figures below are
taken on the netlist of ``signoff extract signoff/lna.toml lna_bias``.

The figures of the extracted netlist without mismatch are given in the
following table. They come from ``signoff sim signoff/lna.toml bias headroom
loop --samples 0``, run once for each of ``--corner typ``, ``--corner slow``
and ``--corner fast`` on the design point of the sizing study. The start-up
rows (kick and startup benches) were read on the point before it and were not
read again here; sign-off runs them at every corner. The headroom and the drain step are
inferred at the pins, as Section 4 describes.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - typ
     - slow
     - fast
     - limit
   * - I_ref (µA)
     - 51.9
     - 54.6
     - 47.6
     -
   * - supply current of the block, communication mode (µA)
     - 354
     - 370
     - 326
     -
   * - supply current of the block, radar mode (µA)
     - 289
     - 303
     - 266
     -
   * - largest ratio error without mismatch (%)
     - 0.49
     - 0.42
     - 0.95
     - 0.5, stretch
   * - largest error of a mode ratio (%)
     - 0.019
     - 0.025
     - 0.025
     -
   * - least unit headroom above VDSsat + 0.1 V (mV)
     - 178
     - 27
     - 113
     - ≥ 0
   * - drain step of the I3 units between modes (mV)
     - 2.0
     - 3.3
     - 5.2
     - ≤ 20
   * - phase margin of the drain amplifier loop (°)
     - 69.5
     - 70.6
     - 68.0
     - ≥ 45
   * - start-up branch current (% of I_ref)
     - 6.1e-6
     - 4.8e-6
     - 8.8e-6
     - ≤ 1
   * - I5 in communication mode (% of I_ref)
     - 0.0017
     - 0.0023
     - 0.0005
     - ≤ 1
   * - I_ref after 1 µs and 10 ms ramps (% from operating point)
     - 3.3e-5
     - 3.1e-6
     - 4.2e-5
     - ≤ 5
   * - I_ref 20 µs after release from zero current (% from operating point)
     - 0.036
     - 0.007
     - 0.015
     - ≤ 5
   * - peak of I_ref above its operating point after release (%)
     - 0.041
     - 0.007
     - 2.1
     - ≤ 5

The supply current differs between the modes by 1.25 I_ref, because I3
drops by sixteen units of I_ref/8 in radar mode while I5 adds six. RSHIFT was
shortened from 9.5 µm with the new counts, because at 9.5 µm the drain step of
the I3 units was 106 mV at typ.

Row 6 (bias_ratio) reads 1.33 % at mean + 3σ of 30 mismatch samples at typ
on the extracted netlist in the CI run of commit 504eebf, against 4 %.
``make mc-full`` takes 500 samples of the same netlist at typ and reads
1.43 % (doc/bias_mc.rst). I1 sets the spread, with a σ of about 0.6 %,
because its ratio passes through two reference units of each mirror.
tests/test_bias_sigma.py compares the hand σ of every ratio from the kit's
Pelgrom terms with the σ of 200 schematic samples and allows a factor of
1.3, and it passed in that CI run. On the earlier design point, with I3 of 2
and 4 units, the two agreed within a factor of 1.11, a figure that was not
read again.

One mismatch sample of ``make mc-full`` (seed 1016035223, typ) found no
radar operating point from a cold start. The bias bench and the headroom
bench then took a .nodeset on the replica nodes of the I4 and I5 masters
(h4, h5, vg4, x4 and x5). ngspice 45 ignored the guesses on vg4, x4 and x5,
warning that those nodes do not exist. In the CI run of 216565b, sample 19
under the fault i5_unit_narrow found no comm operating point by gmin or
source stepping: the I5 master carries no current in comm mode and sits near
0 V, against the guess of 0.5 V. The transient fallback returned an
unsettled point, with I5 at -1.05 µA in comm mode and I3 14.6 % high, so
spec:bias_ratio read 9.67 % and caught the fault, which the CI run of
41f4a44 had missed at 3.21 %. The mismatch draws follow the order of the
devices in the netlist, which changes between extractions, so a sample
number of one extraction is not the same draw in another.

Both benches now hold the guess on h4 alone. The bias bench was run at typ
for seeds 1 to 300 on three extractions (those of the clean and the
i5_unit_narrow runs of the CI run of 216565b, and the clean one of the CI
run of 41f4a44), with the former guesses, with h4 alone and with none, each
with the decks that signoff wrote. With h4 alone none of the 1800 operating
points needed the transient fallback, and the comm currents of I3 and I5,
the start-up current and the radar current of I5 agreed within 0.1 % with
those of the former guesses wherever these converged without it. The former
guesses and no guess at all both sent sample 19 of the fault extraction to
the fallback. The headroom bench gave the same figures within 1e-8 with
h4 alone at typ, slow and fast, on the decks of both CI runs.

The extraction of lna_bias is not the same netlist on every run: the names
of the wiring pieces and the split of the wiring resistance differ, while
the devices match. The extraction also leaves the poly heads of the four
rppd bars as floating nets, tied to ground by 1e15 ohm only. On two of 16
extractions of the same layout the loop bench found no operating point at
slow (gmin and source stepping and the transient fallback all failed), and
a CI run failed on that. The bias, headroom and loop benches therefore set
``.option rshunt=1e12``, 1 Tohm from every node to ground. With it the loop
bench found its operating point on all 16 extractions at every corner, most
of its operating points still through source stepping, the headroom bench
on all 16 at every corner, and the bias bench in all 30 mismatch samples on
four of the extractions by gmin stepping alone (largest ratio error of a
sample 1.40 %). The shunt moves the ratio
error at typ from 0.38385 to 0.38393 % (one extraction), the start-up
current from 1.5e-6 to 6.3e-6 % and the headroom at slow from 38.853 to
38.847 mV. These runs were made outside CI with the decks that signoff wrote
and 16 extractions from ``signoff extract signoff/lna.toml lna_bias``.

A later CI extraction still failed row 6 with the shunt: mismatch sample 27
found no operating point by gmin or source stepping, and ngspice's transient
fallback ended with the start-up kick on and a ratio error of 1605 %. The
three benches therefore also start the operating point at the working state
of the reference (.nodeset of pb at vdd - 0.7 V and nb at 0.43 V). With it,
on that extraction, all 30 samples and the three corners of the bias bench
reached their operating point without source stepping or the fallback
(largest sample error 1.40 %), and the loop bench found its operating point
at every corner and, at slow, on the four extractions where it had failed
before (still through source stepping and the fallback in some of its
operating points).

The faults of the bias generator are listed in the following table with
the figures of the CI run of commit 504eebf. For each fault, ``signoff run
signoff/lna.toml`` patches a copy of the project, rebuilds it and runs the
row or the command that is to catch it. The sign-off of signoff/lna.toml took
27 min 24 s in that run, of which 547 s went to the spec rows and 1095 s to
the faults.

.. list-table::
   :header-rows: 1
   :widths: 22 45 33

   * - fault
     - patch
     - caught by
   * - mirror_unit_shrunk
     - one unit of I3 that conducts in both modes (node x3a) 20 % narrower,
       schematic and layout
     - spec:bias_ratio at 10.12 % with 2 units; not caught with the 6 units
       of the sized point, where it reads 3.49 % against 4 % (CI run of
       41f4a44), a listed miss
   * - i5_unit_narrow
     - one unit of I5 20 % narrower, schematic and layout
     - spec:bias_ratio at 5.02 % with 4 units; not caught with the 6 units
       of the sized point, where it reads 3.21 % against 4 % (CI run of
       41f4a44), a listed miss
   * - rshift_short
     - RSHIFT shorted, x3a joined to i3 in schematic and layout
     - spec:i3_drain_step at 120.7 mV (slow), 96.9 mV or more at every
       corner
   * - start_kick_open
     - the gate of MSK tied to vss, schematic and layout
     - spec:startup_kick at 99.996 % (fast) and 99.97 % (typ), two corners
       of three
   * - start_kick_wide
     - MSK ten times wider in the design point
     - spec:startup_overshoot at 241 % (fast), 96.7 % or more at every
       corner
   * - mirror_dummy_deleted
     - the first row of every array loses its left dummy
     - make check-layout, "has no end dummy"
   * - ring_opened
     - the right side of every ring stops halfway up
     - make check-layout, "guard ring is not closed"

4  Headroom and drain step
==========================

benches/bias_headroom.sp probes pins only. A layout fault can remove an inner
net, and a probe of a missing net voids the run instead of failing the row.
The drains of the units behind a gate or a resistor (i3, i3_comm, i5) and of
the ref units are not pins, so their voltage is inferred from the current
per unit of their group against that of the i2 units, whose drain is the
pin i2. The output conductance of one unit comes from a second operating
point with i2 lowered by 50 mV. Without mismatch every pmos unit sits on one
gate line, so a unit that carries more current than an i2 unit has more
drain voltage by the current difference over that conductance. The sink
units drain into y, which the drain amplifier holds at i1, and the loop
units into nb, which a replica of M1 at the loop current gives. VDSsat of
each unit type comes from a replica unit at the unit current.

The inference is linear and reads low where a group sits far from the i2
units, because the conductance rises toward saturation. In communication
mode it gives the mean of the x3a and x3s units, which the equal gate
on-resistance keeps at one level. The drain step is the change of the
inferred drain of the I3 units between modes, so it equals the systematic
error of the I3 mode ratio over the unit conductance. A unit of the wrong
width reads as a drain shift of the same current, so faults of unit size
also move these figures.

The inference was compared with the inner nodes of the schematic only on
the earlier design point, with I3 of 2 and 4 units, and the comparison was
not repeated. There it read the ref units 47 mV low at the fast corner and
the I3 units 5 to 9 mV low at the slow corner, the x3a and x3s units sat
within 4 mV of each other in communication mode, and the drain step read
1.6 mV at typ against 0.7 mV at the inner node.

5  Start-up
===========

The start-up is run in two benches. benches/bias_startup.sp ramps VDD from
0 V in 1 µs and in 10 ms with every node at 0 V. Both ramps reach I_ref at
every gating corner. On the earlier design point, with I3 of 2 and 4 units,
they did so with MSK cut off as well, because the gate capacitance of the
pmos mirror holds pb below VDD during any ramp, and the mirror then starts
the loop by itself. benches/bias_kick.sp therefore starts from an operating
point solved with pb held at VDD and nb at 0 V, and releases them at t = 0.
With MSK working, I_ref is within 0.1 % of its operating point 20 µs later.
With its gate on vss (start_kick_open), the loop stays below 0.04 % of I_ref
at the typ and fast corners. At the slow corner it leaves the zero-current
state within 20 µs even without the branch, so that fault is caught at two
corners of three. The same bench gives the overshoot of Section 2.4.

On the extracted netlist with MSK of 1/2 µm, neither ramp overshoots by
more than 0.012 % at any gating corner. On the schematic of the earlier
design point, neither ramp overshot by more than 0.02 % with MSK of 1/1 µm
or of 10/1 µm, and that comparison was not repeated. Only the release from
zero current therefore bounds the size of MSK.

Two cases outside the gating corners were run once with ``signoff sim`` on
the extracted netlist of the earlier design point, with I3 of 2 and 4
units, and were not repeated. They are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - case
     - command
     - result
   * - start-up branch off current at ff, 85 °C, 1.26 V (finding 11)
     - signoff sim signoff/lna.toml bias --corner fast --at temp=85
       --samples 0
     - 5.8 pA against I_ref of 73.2 µA, 7.9e-6 % (limit 1 %); I5 in comm
       mode 0.099 %
   * - start-up at ss, -40 °C, 1.14 V (second review, case 2)
     - signoff sim signoff/lna.toml startup kick --corner slow --at
       temp=-40
     - I_ref 32.0 µA; both ramps within 0.0004 %, the release from zero
       current within 0.027 % and its overshoot 0.028 % (limits 5 %)

The other crossings of architecture, Section 14.2, are left to the crossings
study.

6  Layout
=========

The pmos array (32 units in two rows of 16, each row with a dummy at both
ends) is placed in the upper row with the amplifier, start-up pmos and CC.
The nmos array (two rows of five units and two dummies), the reference and
amplifier nmos, the resistors and the mode switches are placed in the lower
row. One routing channel runs between them, with Metal2 trunks and Metal3
branches from the project's channel router (vouko/route.py). Each array and
each group of single devices lies in its own closed ptap or ntap ring.
``make check-layout`` confirms common centroid by output, a dummy at both
ends of every row and closed rings on the three arrays (with bias_mirror)
and eight rings. The cell measures 128.7 × 66.0 µm (8494.9 µm²).

7  Limits and open points
=========================

The nmos units ran at gm/ID of 6.9 at typ and 5.6 at the slow corner on the
schematic of the earlier design point (I3 of 2 and 4 units), not near 5 as
finding 8 asks. Those figures were not read again. The STG1 master leaves
0.44 V at i1 at the slow corner, and a 2/4 µm unit at gm/ID 5 needs 0.49 V
for VDSsat + 0.1 V. The 4/4 µm unit keeps 41 mV of headroom there
(extracted) and a σ of about 0.7 %. The I3 units in communication mode set
the least headroom at the slow corner, at 39 mV.

The pmos units see VDD minus the master voltage, while the ref units see a
voltage that does not follow VDD. Their ratio errors without mismatch
therefore move from -0.42 % at the slow corner to +0.78 % at the fast
corner, and the stretch row bias_systematic (0.38 % at typ, 0.42 % at slow,
0.78 % at fast) is missed at the fast corner against 0.5 %. I4 sets the
fast-corner figure, because its pin sits at the level of the STG4 sink
master, 0.1 V below the other outputs, and it has no resistor of its own.

The loop bench measures a copy of the drain amplifier without the wiring of
the layout (Section 2.2). benches/bias_kick.sp starts from the zero-current
state by an .ic on the inner nets pb and nb of the instance, because no pin
reaches them. A layout fault that removes either net would void that run
instead of failing startup_kick, so the kick bench does not meet the rule of
pin-only probes that the headroom bench follows. The masters in the benches follow the sizes of
design/lna.toml and move with the core sizing, which a test checks.

The cell takes 13180 µm² with 60 pmos units (8494.9 µm² with 32), against 7200 µm² for the bias generator with its
rings in the area budget of architecture, Section 4.4. Antenna rules are
not run by signoff.
