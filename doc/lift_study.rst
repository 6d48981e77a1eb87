.. -----------------------------------------------------------------------------
.. lift_study.rst  IP1dB lift of the four-stage core and its switch states
.. -----------------------------------------------------------------------------

=====================================
lna: IP1dB lift of the dual-mode core
=====================================

1  Mechanism
============

The lift is the rise of the input 1 dB compression point from communication
to radar mode at 2.4 GHz (ip1db.lift_db, row 3, at least 6 dB). In the
four-stage core it has two parts. STG3 drops to the radar units of I3 (2 of 8
units), so its gain falls (dG3) and every stage behind it sees a smaller
signal. The second half of STG4 doubles the current of the degenerated output
stage at the same density, which raises the compression point of STG4 itself
(dIP4, taken at the STG3 drain). The radar gain is held by the own row
radar_gain_step (comm gain less radar gain, at most 6 dB), so the lift cannot
be bought with gain step alone.

The planted fault output_switch_open holds the switch network of the second
half open, and the fault mr_gate_only_open holds the gate switch alone open.
Both are run here as switch states of the schematic, so the lift in each
state is known before the faults are judged by sign-off.

2  Method
=========

Each run builds the lna hierarchy (lna_bias, lna_core and lna) from
design/lna.toml in its own folder with vouko.sim.lift and runs the ip1db bench
as signed off, with the corner header after its title line. The bench steps
the available power from -40 to -5 dBm, one level each 32 periods, and reads
the last five periods of every level. An operating point of STG4 is printed
before each tran, and the differential drains d1 to d4, the source s4p, the
drain d4p and the supply current are written after each tran.

The switch states are listed in the following table. A held switch has its
gate tied so that it never conducts, and the vss switch of the same line is
held on, so no gate floats.

=============  ===============================================================
state          switch network of the STG4 second half in radar mode
=============  ===============================================================
half           working, as drawn
open           gate switch and sink switch held open (output_switch_open)
gate_open      gate switch alone held open, MR sinks on (mr_gate_only_open)
sink_off       sink switch alone held open, MR gate biased
=============  ===============================================================

The figures are taken as listed in the following table.

==========  ==================================================================
figure      definition
==========  ==================================================================
lift        IP1dB(radar) - IP1dB(comm) of the lna (dB)
step        small-signal gain, comm less radar, from the first three levels
dG3         small-signal gain d2 to d3, comm less radar
dIP4        amplitude at d3 where the d3 to d4 gain has fallen 1 dB, radar less
            comm; not defined where STG4 does not reach 1 dB in one mode
IP1 c, r    IP1dB in comm and radar mode (dBm)
G c, r      small-signal gain of the lna (dB)
order       stages by the input level at which their own gain has fallen
            1 dB, first to compress on the left; a stage that does not reach
            1 dB up to -5 dBm is left out
Idd         quiescent supply current of the lna (mA)
==========  ==================================================================

3  Lift at the design point
===========================

Trial 109 of the sizing study (doc/lna_sizing.rst), which design/lna.toml
holds, with the neutralisation capacitors of STG1 to STG3, gives the figures
in the following table (sink form of STG4, full bench, schematic, run
``python3 -m vouko.sim.lift --corners typ,slow,fast --states
half,open,gate_open,sink_off --forms sink --jobs 3``, made before RREF and
RSHIFT of lna_bias were shortened, which moves the bias outputs by less than
0.5 %).

======  =========  =====  =====  =====  =====  ======  ======  =====  =====  =======  =======  =====  =====
corner  state      lift   step   dG3    dIP4   IP1 c   IP1 r   G c    G r    order c  order r  Idd c  Idd r
======  =========  =====  =====  =====  =====  ======  ======  =====  =====  =======  =======  =====  =====
typ     half       7.3    3.8    4.9    2.7    -31.3   -23.9   20.9   17.1   4>3>2>1  4>2>3>1  18.2   19.9
typ     open       4.6    6.3    4.9    -0.9   -31.3   -26.6   20.9   14.7   4>3>2>1  4>2>3>1  18.2   15.7
typ     gate_open  6.9    4.2    4.9    2.0    -31.3   -24.4   20.9   16.8   4>3>2>1  4>2>3>1  18.2   19.3
typ     sink_off   4.8    5.8    4.9    -0.8   -31.3   -26.5   20.9   15.1   4>3>2>1  4>2>3>1  18.2   15.9
slow    half       6.7    3.1    4.5    2.3    -31.3   -24.6   20.5   17.4   3>4>2>1  2>4>3>1  18.0   20.0
slow    open       4.7    5.8    4.5    -0.9   -31.3   -26.6   20.5   14.8   3>4>2>1  4>2>3>1  18.0   15.6
slow    gate_open  6.0    3.6    4.5    1.1    -31.3   -25.3   20.5   17.0   3>4>2>1  4>2>3>1  18.0   19.0
slow    sink_off   4.7    5.1    4.5    -0.9   -31.3   -26.6   20.5   15.4   3>4>2>1  4>2>3>1  18.0   15.9
fast    half       7.9    4.2    5.2    2.8    -31.1   -23.3   20.4   16.2   4>3>2>1  4>2>3>1  17.7   19.2
fast    open       4.6    6.7    5.2    -0.9   -31.1   -26.5   20.4   13.7   4>3>2>1  4>2>3>1  17.6   15.1
fast    gate_open  7.4    4.5    5.2    2.3    -31.1   -23.7   20.4   15.9   4>3>2>1  4>2>3>1  17.6   18.6
fast    sink_off   4.8    6.3    5.2    -0.7   -31.1   -26.3   20.4   14.1   4>3>2>1  4>2>3>1  17.6   15.3
======  =========  =====  =====  =====  =====  ======  ======  =====  =====  =======  =======  =====  =====

With the second half working the lift is 7.3 dB at typ, 6.7 dB at slow and
7.9 dB at fast, and the gain step is 3.1 to 4.2 dB. The sizing moved the
order of compression: STG4 now compresses first in both modes at typ and
fast, with its own 1 dB point 2.3 to 2.8 dB later in radar mode than in comm
mode (dIP4), so the second half carries a measurable part of the lift. With
the whole switch network held open the lift falls to 4.6 to 4.7 dB, so
output_switch_open fails row 3 at every corner, by at least 1.3 dB.

With the gate switch alone held open, the MR sinks draw their current through
MC. The lift is 6.9 dB at typ, 7.4 dB at fast and 5.99 dB at slow (IP1dB
-31.29 and -25.30 dBm). After RREF and RSHIFT were shortened, ``python3 -m
vouko.sim.lift --corners slow --states gate_open,half --jobs 2 --root
build/lift_final`` gave 5.96 dB with the gate switch held open and 6.63 dB
with the second half working at slow. mr_gate_only_open is therefore caught
at slow, by 0.04 dB, a margin that any change of the point can take away.
With the sink switch alone held open the lift is 4.7 to 4.8 dB.

STG2 compresses 4.3 dB (slow), 4.8 dB (typ) and 5.6 dB (fast) after the lna
in radar mode with the second half working, against the 3 dB that the plan
asks. The STG3 load bar is 301 ohm at typ, half the former 579 ohm, so STG3
no longer sits at a low drain voltage in comm mode.

4  STG4 stack at the slow corner
================================

The stack of STG4 is given in the following table for the design point at
slow. s4 and the drain d4 are given at the operating point and as their
lowest value over the level nearest the radar IP1dB. Every sink (MC and MR,
both sides) sits between s4 and vss, so its VDS is s4.

=========  =====  =====  ======  ======  ======  ======  =======
state      mode   level  s4 op   s4 min  d4 op   d4 min  d4 - s4
=========  =====  =====  ======  ======  ======  ======  =======
half       comm   -25    0.241   0.180   0.887   0.794   0.381
half       radar  -25    0.241   0.133   0.882   0.805   0.452
open       comm   -27    0.241   0.185   0.887   0.803   0.414
open       radar  -27    0.247   0.184   1.010   0.960   0.631
gate_open  radar  -25    0.160   0.082   0.911   0.842   0.583
sink_off   radar  -27    0.317   0.246   1.003   0.948   0.541
=========  =====  =====  ======  ======  ======  ======  =======

Voltages are in volts and levels in dBm. The plan budgets s4 at VDSsat of a
sink plus the swing plus 0.1 V, which is about 0.54 V at slow, and the drain
0.5 V above s4. The design point misses both, as the point before the sizing
did. s4 sits at 0.24 V and swings down to 0.13 V at the radar 1 dB level, so
the sinks leave saturation on the negative peaks, and the drain stays 0.38 to
0.45 V above s4. MC needs about 0.69 V of VGS at slow, so an s4 of 0.54 V
would put its gate above the 1.14 V supply.

5  Sink form against a shared source resistor
=============================================

This comparison and the neighbours of Section 6 were run on the design
point before the neutralisation capacitors were placed, so their absolute
figures are about 1 dB below those of Section 3. The choices that they
support compare forms and variants run alike.

The alternative of the plan returns each s4 to vss through one rppd bar
shared by MC and MR, in place of the sinks. Its gate bias comes from a diode
replica on I4 with a second half that the MR bias switch turns on in radar
mode, where I5 feeds it too, so the replica's source and the core current
rise together. The bars are scaled from the replica resistor by the width
ratio of replica to MC, s4 sits at 0.25 V in comm mode by design, and the
degeneration across the sides is set so that each side sees the same
differential degeneration as in the sink form. vouko.sim.lift draws this
form from the committed core (function resistor_form), so both forms share
every other device. The results are given in the following table.

======  ========  =====  =====  =====  ======  ======  =====  =====  =====  =====
corner  form      state  lift   step   IP1 c   IP1 r   G c    G r    Idd c  Idd r
======  ========  =====  =====  =====  ======  ======  =====  =====  =====  =====
typ     sink      half   6.7    3.2    -29.6   -22.9   16.9   13.7   14.8   16.7
typ     resistor  half   5.7    4.3    -29.3   -23.6   16.3   12.1   14.3   14.1
typ     resistor  open   4.0    4.9    -29.3   -25.3   16.3   11.4   14.3   12.6
slow    sink      half   7.1    2.5    -30.2   -23.1   16.2   13.7   14.5   16.5
slow    resistor  half   5.8    3.7    -30.1   -24.3   15.1   11.4   13.5   13.0
slow    resistor  open   4.6    4.4    -30.1   -25.5   15.1   10.7   13.5   12.0
fast    sink      half   6.8    3.8    -29.1   -22.3   16.9   13.1   14.5   16.2
fast    resistor  half   6.2    4.5    -28.6   -22.4   16.5   12.0   14.2   14.8
fast    resistor  open   3.5    5.4    -28.6   -25.1   16.5   11.1   14.2   12.5
======  ========  =====  =====  =====  ======  ======  =====  =====  =====  =====

The sink form lifts 1.3 dB more at slow (7.1 against 5.8 dB) with 1.2 dB
less gain step, and it keeps 1.1 dB more comm gain at slow. The shared
resistor does not double the current. With the replica's second half on, s4
rises from 0.27 to 0.37 V at slow, and the supply current of radar mode stays
below that of comm mode at typ and slow (0.6 mA above it at fast). The
replica node vg4 rises to 1.00 V in radar mode at slow, which leaves the
pmos units of I4 and I5 in lna_bias 0.14 V, below their VDSsat of 0.34 V, so
they cannot deliver the doubled replica current. The sink form is therefore kept. It is the
form of design/lna.toml and of the signed-off schematic.

6  Neighbours of the design point
=================================

The design point was chosen at slow from the runs of the following table.
Each variant changes one part of design/lna.toml, as the second column says,
and was run with the second half working.

==================  ==========================================  =====  =====  ======  ======  =====  =======  ==========
variant             change                                      lift   step   IP1 c   IP1 r   G c    order r  STG2 after
==================  ==========================================  =====  =====  ======  ======  =====  =======  ==========
base                the design point                            7.1    2.5    -30.2   -23.1   16.2   3>2>1    5.1
stg3_third          I3 of 2 against 6 units (radar one third)   5.3    2.2    -28.5   -23.2   15.9   3>2>1    5.1
loads_before        load2 2 x 4.0 um, load3 2 x 3.5 um          6.5    2.8    -29.5   -23.0   16.5   3>2>1    3.2
degeneration_half   Rdeg 4 x 1.1 um (half)                      6.4    2.2    -30.9   -24.5   18.2   3>2>1>4  6.4
load4_130           load4 and load4_radar 4 x 2.0 um            7.1    2.1    -30.2   -23.1   16.6   3>2>1    5.1
==================  ==========================================  =====  =====  ======  ======  =====  =======  ==========

STG3 at one third of its comm units lifts 5.3 dB at slow and misses row 3,
so I3 switches 2 of 8 units. Its 0.13 µm device carries 0.37 of its comm
current in radar mode at typ all the same, because its drain rises by 0.47 V
there. The loads of STG2 and STG3 were moved from 2 x 4.0 and 2 x 3.5 µm,
which lifts 0.6 dB more and lets STG2 compress 5.1 dB rather than 3.2 dB
after the lna in radar mode. Half the degeneration gives 2.0 dB more gain,
and STG4 then reaches its own 1 dB point in radar mode as the plan's
mechanism has it, but the lift is 0.7 dB lower. A larger STG4 load buys
0.4 dB of gain at the same lift and takes the drain lower, which the stack
of Section 4 cannot spare. These choices are left to the sizing study.

7  Runs
=======

The figures of Sections 3 and 4 were made by the following command on the
design point with Cn, which writes its run folders under build/lift. The 12
runs took 20 min with four runs at a time, each ngspice run on one thread.

.. code-block:: sh

   python3 -m vouko.sim.lift --corners typ,slow,fast \
       --states half,open,gate_open,sink_off --forms sink --jobs 4

The figures of Section 5 were made before Cn by the same command with
``--forms sink,resistor --jobs 7`` (18 runs in 22 min), and the variants of
Section 6 by the following command, four runs at a time in 7 min.

.. code-block:: sh

   python3 -m vouko.sim.lift --corners slow --states half \
       --variants stg3_third,loads_before,degeneration_half,load4_130

The tables were read back from the run folders with ``--reuse``, which also
prints the input level at which each stage's own gain falls by 1 dB. The
resistor form has no separate sink switch, so its gate_open and sink_off
states are not defined and were not run. The extracted netlist, the
crossings and Monte Carlo were not run.
