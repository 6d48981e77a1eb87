.. -----------------------------------------------------------------------------
.. lift_study.rst  IP1dB lift of the core, MR working and held open
.. -----------------------------------------------------------------------------

=====================================
lna: IP1dB lift of the dual-mode core
=====================================

1  Mechanism
============

The lift is the rise of the input 1 dB compression point from communication to
radar mode at 2.4 GHz (ip1db.lift_db, limit 6 dB). It has two parts. The fall
of the STG2 gain in radar mode (dG2) raises the input-referred compression
point of every stage behind STG2 by the same amount. The class-AB MR half is
meant to raise the compression point of STG3 itself (dIP3, taken at the STG2
drain d2). The lift is close to dG2 + dIP3 only while STG3 is the stage that
compresses first, in both modes.

The design targets are a lift of at least 6.5 dB at every corner with MR
working, and at most 5.5 dB at typ with the MR switch held open. The second
target is what lets the planted fault stg3_switch_open fail the 6 dB row, and
it can only be met if MR adds at least 1 dB of lift.

2  Method
=========

Each variant is built in memory from design/lna.toml by vouko.sim.lift and
written as the lna hierarchy (lna_bias, lna_core and lna) into its own run
folder. The ip1db bench is run as signed off, with the corner header placed
after its title line and one wrdata of the differential nodes vin, d1, d2, d3
and gr added after each tran. Every level lasts 32 periods and the last five
are read, as in the signed-off bench. The quiescent supply current is the mean
of i(vdd) over the last five periods of the first level.

With the MR switch held open, the gates of MTN and MTP are tied to vss and vdd
and the gate of MG to vdd. The MR gate is then held at vss by MG in both modes
and is never left floating.

The figures are taken as listed in the following table.

=============  ===============================================================
figure         definition
=============  ===============================================================
lift           IP1dB(radar) - IP1dB(comm) of the lna, MR working
open           the same with the MR switch held open (typ only)
dG2            small-signal gain d1 to d2, comm less radar
dIP3           amplitude at d2 where the d2 to d3 gain has fallen 1 dB,
               radar less comm
order          stages by the input level at which their own gain has fallen
               1 dB, first to compress on the left (1, 2, 3 for STG1 to STG3)
G              small-signal gain of the lna from the first three levels
Idd            quiescent supply current of the lna
=============  ===============================================================

Lifts and gains are given in dB, IP1dB in dBm and currents in mA. A stage
that does not reach 1 dB of compression up to -5 dBm is left out of
the order, and dIP3 is then not defined. The runs were made at typ (tt, 1.2 V,
27 C) and slow (ss, 1.14 V, 85 C, res and cap wcs) on the schematic, one
ngspice thread per run and at most four runs at once.

3  Current design point
=======================

The design point of design/lna.toml gives the figures in the following table
(full bench, -40 to -5 dBm).

======  ====  =====  ====  =====  =======  =======  =====  ===========  ===========
corner  MR    lift   dG2   dIP3   IP1 c    IP1 r    G c    order c      order r
======  ====  =====  ====  =====  =======  =======  =====  ===========  ===========
typ     on    2.5    3.7   -3.2   -20.7    -18.2    17.5   2, 3, 1      3, 2, 1
typ     open  4.4    \-    \-     -20.7    -16.3    17.5   \-           \-
slow    on    2.3    3.4   -2.9   -21.8    -19.5    16.5   2, 3, 1      3, 2, 1
======  ====  =====  ====  =====  =======  =======  =====  ===========  ===========

The supply current is 11.5 mA in comm mode and 10.7 mA in radar mode at typ.
Taken stage by stage, STG2 compresses first in comm mode, just ahead of STG3,
and STG3 first in radar mode, so the order that the plan asks for holds in
radar mode only.

Two effects keep the lift low. dG2 is 3.7 dB instead of about 4.5 dB because
the STG2 drain sits 0.3 V higher in radar mode and raises the drain current
through DIBL. dIP3 is negative. STG3 compresses earlier in radar mode than in
comm mode, and MR working takes a further 1.9 dB off the radar IP1dB. MR
therefore lowers the lift by 1.9 dB at typ instead of raising it.

4  Variants
===========

The variants change one or two knobs at a time. Their changes to
design/lna.toml are listed in the following table.

==========================  ================================================================
variant                     change
==========================  ================================================================
cs_x4                       couple_mr 12.6 x 12.6 um (four times the area)
mr_low                      bias.master.i4 w 60 um (MR gate about 60 mV lower)
mr_low_cs_x4                mr_low and cs_x4
mr_high                     bias.master.i4 w 8 um
mr_30                       stg3_mr w 30 um, ng 4
mr_30_low                   mr_30 and mr_low
mr_30_cs_x4                 mr_30 and cs_x4
mr_15_high                  stg3_mr w 15 um, ng 2, bias.master.i4 w 10 um
load2_low                   load2 w 3.0 um (two thirds of the resistance)
stg2_long                   stg2 w 72 um, l 0.26 um, ng 24, bias.master.i2 w 6 um, l 0.26 um
mc_wide                     stg3_mc w 93.6 um, ng 26, bias.master.i3 w 5.4 um (same current)
load3_low                   load3 w 6.0 um (two thirds of the resistance)
load3_low_mr_30_low         load3_low, mr_30 and mr_low
load3_third                 load3 w 12.0 um (one third of the resistance)
load3_third_mc_83           load3_third and stg3_mc w 82.8 um, ng 23
i2_1_5                      bias.pmos i2 = 1, i2_comm = 5 (radar STG2 current 1/6)
i2_1_5_mr_30_low            i2_1_5, mr_30 and mr_low
load3_third_i2_1_5          load3_third and i2_1_5
load3_third_mc_83_i2_1_5    load3_third, mc_83 and i2_1_5
==========================  ================================================================

The variants were run at typ with the sweep shortened to -30 to -5 dBm. The
results are given in the following table. The shortened sweep takes the
small-signal gain from levels nearer compression and places IP1dB in comm mode
up to 0.5 dB higher than the full bench, so its lifts read up to 0.4 dB low
and are for comparison between variants only. The column MR is the change of
IP1dB in radar mode when MR is switched from held open to working.

==========================  =====  =====  =====  =====  =====  =====  =======  =======  =====  =====
variant                     lift   open   MR     dG2    dIP3   G c    order c  order r  Idd c  Idd r
==========================  =====  =====  =====  =====  =====  =====  =======  =======  =====  =====
base                          2.3    4.0   -1.7    3.6   -2.9   17.3  2, 3, 1  3, 2, 1   11.8   10.8
cs_x4                         1.1    5.8   -4.7    0.6     \-   13.6  2, 1     3, 2, 1   11.6   10.8
mr_low                        2.9    4.0   -1.1    3.6   -2.3   17.3  2, 3, 1  3, 2, 1   11.8   10.6
mr_low_cs_x4                  2.0    5.8   -3.8    0.4     \-   13.6  2, 1     3, 2, 1   11.6   10.6
mr_high                       2.2    4.0   -1.8    3.7   -3.2   17.3  2, 3, 1  3, 2, 1   11.8   11.3
mr_30                         2.4    4.1   -1.7    3.4   -2.6   17.4  2, 3, 1  3, 2, 1   11.8   10.7
mr_30_low                     2.7    4.1   -1.4    3.4   -2.1   17.4  2, 3, 1  3, 2, 1   11.8   10.6
mr_30_cs_x4                   0.9    5.9   -5.0   -0.1     \-   13.5  2, 1     3, 2, 1   11.6   10.7
mr_15_high                    2.2    4.1   -1.9    3.3   -2.5   17.4  2, 3, 1  3, 2, 1   11.8   10.7
load2_low                     2.6    4.3   -1.7    4.1   -3.4   16.4  3, 2, 1  3, 1, 2   11.9   10.8
stg2_long                     1.1    2.9   -1.8    3.2   -2.6   15.6  2, 3, 1  3, 2, 1   11.6   10.7
mc_wide                       2.8    4.7   -1.9    3.7   -2.9   17.1  2, 3, 1  3, 2, 1   11.7   10.7
load3_low                     2.9    4.7   -1.8    3.6     \-   17.0  2, 1     3, 2, 1   12.0   11.0
load3_low_mr_30_low           3.5    4.8   -1.3    3.4     \-   17.0  2, 1     3, 2, 1   12.0   10.7
load3_third                   3.9    5.0   -1.1    3.6     \-   15.7  2, 1     2, 1      12.2   11.3
load3_third_mc_83             4.1    5.3   -1.2    3.7     \-   17.1  2, 1     2, 1      13.3   12.3
i2_1_5                        5.8    7.7   -1.9    6.3   -4.6   17.3  2, 3, 1  3, 1, 2   11.8   10.4
i2_1_5_mr_30_low              6.2    7.7   -1.5    6.0   -3.9   17.4  2, 3, 1  3, 1, 2   11.8   10.1
load3_third_i2_1_5            7.4    8.4   -1.0    6.2     \-   15.7  2, 1     1, 2      12.2   10.8
load3_third_mc_83_i2_1_5      7.7    8.7   -1.0    6.4     \-   17.1  2, 1     1, 2      13.3   11.9
==========================  =====  =====  =====  =====  =====  =====  =======  =======  =====  =====

MR lowers the radar IP1dB in every variant, by 1.0 to 5.0 dB. STG3 is limited
by the headroom at its drain d3 and not by the overdrive of MC, so the
expanding current of MR does not offset a compression of MC. The rectified
current of MR flows in load3 and pulls d3 down, which brings MC into triode
earlier. A lower load3 halves the loss (load3_low, load3_third) but does not
turn it into a gain. In radar mode the MR gate sees 37 % of the d2 swing at typ
and 41 % at slow (base runs of Section 6, read from their run folders with
vouko.sim.lift.figures; later runs print it as the column share), so couple_mr
is about 0.6 times the gate capacitance that MR presents in the circuit, with
its Miller part and its bias resistor, and not the five times that the plan
asks for. Against the Cgg of the operating point alone (9.8 fF) it is six
times. A larger Cs lets MR see more of the swing, and
the loss grows with it (cs_x4). Note that a larger Cs also hangs on d2 in comm
mode, where MG grounds the MR gate, and costs 3.7 dB of comm gain.

dG2 is moved only by the counts of the bias generator. With i2 : i2_comm at
1 : 5 it reaches 6.0 to 6.4 dB, while the core knobs (load2, a longer STG2,
MC and load3) leave it between -0.1 and 4.1 dB.

5  Best point
=============

No point of the list holds both targets, and none can while MR lowers the
radar IP1dB, because the lift with MR held open is then always above the lift
with MR working. The best point for the lift with MR working is
load3_third_mc_83_i2_1_5. It needs the following changes to design/lna.toml,
the first of which changes the signed-off bias generator.

=================================  =====================================
entry                              value
=================================  =====================================
[bias.pmos] i2                     1
[bias.pmos] i2_comm                5
[core.device] stg3_mc              w = 82.8, l = 0.13, ng = 23
[core.resistor] load3              w = 12.0, l = 3.6
=================================  =====================================

The full bench gives the figures in the following table for this point.

======  ====  =====  ====  =====  =======  =======  =====  ===========  ===========  =====
corner  MR    lift   dG2   dIP3   IP1 c    IP1 r    G c    order c      order r      Idd c
======  ====  =====  ====  =====  =======  =======  =====  ===========  ===========  =====
typ     on    8.0    6.5   \-     -18.4    -10.4    17.2   2, 1         3, 1, 2      12.9
typ     open  8.9    \-    \-     -18.4    -9.5     17.2   \-           \-           12.9
slow    on    7.4    6.1   \-     -20.0    -12.7    16.5   2, 1         3, 1, 2      12.6
======  ====  =====  ====  =====  =======  =======  =====  ===========  ===========  =====

This point holds a lift of 8.0 dB at typ and 7.4 dB at slow with MR working,
so it meets the 6 dB row and the 6.5 dB target at both corners. The comm gain
is 17.2 dB at typ and the supply current is 12.9 mA in comm mode. The lift
with MR held open is 8.9 dB, far above the 5.5 dB target, so the fault
stg3_switch_open is not caught at this point and stays listed as a miss. Its
radar STG2 current of one sixth also departs from the one third of the review
fix, and its counts 1 and 5 cannot both stand in the common-centroid pmos
array of lna_bias, which allows one group of odd count only in an array of
odd size. The design point is therefore left as it is, and the choice goes to
the sizing study. STG3 no longer reaches 1 dB of compression in comm
mode, which is why dIP3 is not defined here.

6  Runs
=======

The figures of Sections 3 and 5 were made with the full bench (32 periods a
level) by the following command, which writes its run folders under
build/lift. It took 7 min 30 s with four runs at a time.

.. code-block:: sh

   python3 -m vouko.sim.lift --corners typ,slow --variants base,load3_third_mc_83_i2_1_5

The table of Section 4 comes from runs with the shortened sweep, made by the
following command with the bench as it stands. It took 34 min with four runs
at a time.

.. code-block:: sh

   python3 -m vouko.sim.lift --corners typ --start -30

The variants were not run at slow, apart from the two points of Sections 3
and 5. The ac analysis, the extracted netlist, the fast corner and Monte Carlo
were not run.
