.. -----------------------------------------------------------------------------
.. hand_model.rst  gm/ID hand model of the four-stage LNA against the schematic
.. -----------------------------------------------------------------------------

==================================
lna: hand model of the stage chain
==================================

1  Design
=========

The hand model (vouko.model.lna) predicts every stage of lna_core in both
modes from the gm/ID tables of the kit's devices and the sizes of
design/lna.toml. It builds the operating point first, then one side of the
differential chain as a small-signal network, and reads gain, match, noise
and the compression limits from it.

The operating point is found as follows.

- I_ref is the point of the constant-gm loop where VGS(M1) - VGS(M2) equals
  I_ref R_S (1 + gmb/gm), with R_S from the kit's rppd model at the corner.
- Every output of lna_bias is its design ratio times I_ref, and every stage
  device copies the VGS of its master. The current is moved along gds/ID
  from the master's VDS to the stage's drain voltage, and below VDSsat the
  device leaves saturation with the square-law triode curve.
- STG1 carries the current of its PMOS, and its NMOS self-biases through Rf.
  The STG4 sinks copy I4 and I5, and vg4 follows from the feed, which is
  solved at its own VSD, through MXG with body effect and RXG.

The half circuit carries every device as gm, gmb, gds, Cgs, Cgd and the
drain junction, every resistor and capacitor at its corner value, the
cross-coupled Cn as a capacitor to the negated gate, Rdeg/2 from s4 to
ground, the MR half on Cs (overlaps and junction only when it is off), the
second load bar with its switch, and the 50 ohm ports. The noise figure adds
the thermal noise of every resistor and the channel noise 4kTγgm of every
device at the output, against the source at 290 K. Each stage's share is
its term F - 1 of the chain, the Friis sum in voltage form.

Compression is taken from the first limit that the source reaches. A limit
is the signal level at which a stage clips, and the 1 dB point lies a fixed
factor above it, 1.26 for a hard clip and 1.50 for a one-sided clip (both
computed from the fundamental of a clipped sine). The limits are listed in
the following table.

=====  ==============  ============  ========================================
stage  limit           clip          level
=====  ==============  ============  ========================================
STG1   drain swing     one-sided     drain room to either rail over VDSsat
STG2   drain swing     one-sided     V(d) - VDSsat, drain and gate swing added
STG3   drain swing     one-sided     as STG2
STG4   current         hard          sink current of one side, MC and MR
STG4   drain swing     one-sided     V(d4) - V(s4) - VDSsat
STG4   sink swing      one-sided     V(s4) - VDSsat of the sink
=====  ==============  ============  ========================================

The current of a common-source stage is no limit of the model, because a
pseudo-differential stage past cut-off of one side expands rather than
compresses in square law. The σ of every bias ratio comes from the kit's
Pelgrom terms (vouko.model.bias) at the gm/ID of the mirror units, read at
L 2 µm with twice the current density, because the units are 4 µm long.

2  gm/ID tables
===============

The tables in vouko/model/tables/ are written by ``make gmid``
(vouko/model/gmid_sweep.py). Each holds one device at one corner, with the
columns |VGS|, gm/ID, ID/W, fT, gds/ID, gmb/gm, Cgg/W, Cgd/W, Cdb/W, VDSsat
and γ at L of 0.13, 0.26, 0.5, 1 and 2 µm. The sweeps run under the
conditions in the following table.

======  ======  ===========  =========================================
corner  temp    \|VDS\|      device
======  ======  ===========  =========================================
tt      27 °C   0.60 V       W 10 µm in 2 fingers, source and bulk tied
ss      85 °C   0.57 V       as tt
ff      -40 °C  0.63 V       as tt
======  ======  ===========  =========================================

Cgg and Cgd include the overlaps, fT is gm/(2π Cgg) and agrees with PSP's
fug within 1e-4 at every point, and γ is PSP's white drain noise over
4kTgm. A direct ac run at one bias (NMOS, L 0.13 µm, tt, gm/ID 10.3 1/V)
gives f |h21| of 24.74 GHz on the 20 dB/decade slope against 24.73 GHz from
the table (tests/test_gmid.py). The literal crossing of |h21| = 1 lies
11.9 % higher, at 27.67 GHz, because the gate-drain feedthrough adds to the
drain current near fT. At the weak end of L 0.13 µm gm/ID rises over the
first few points, so a lookup uses only the part where it falls with VGS.
The PMOS γ reaches 1.4 to 2.6 below gm/ID 8, from the kit's noise
parameters.

3  Hand against the schematic at typ
=====================================

The figures of the design point that design/lna.toml held before the sizing
study (with Cn) at typ are given in the following table, hand model beside
the schematic. They are
from the run ``vouko model lna --jobs 4`` of 21 December 2026 (7 min 8 s
for three corners; sp, noise and ip1db benches and the stage deck).

=============================  ======  =====  =======  =====  =======
figure                         unit    comm            radar
-----------------------------  ------  ---------------  ---------------
\                              \       hand   sch.     hand   sch.
=============================  ======  =====  =======  =====  =======
STG1 current, one side         mA      2.96   3.00     2.96   3.00
STG2 current                   mA      1.03   1.03     1.03   1.03
STG3 current                   mA      1.30   1.29     0.496  0.484
STG4 MC current                mA      1.73   1.77     1.73   1.77
V(d3)                          V       0.450  0.455    0.913  0.921
V(s4)                          V       0.331  0.302    0.331  0.302
STG1 gain                      dB      15.5   16.0     15.5   16.0
STG2 gain                      dB      8.41   8.73     8.59   8.92
STG3 gain                      dB      10.6   10.5     5.43   5.57
STG4 gain                      dB      -12.4  -12.9    -13.1  -12.6
gain \|Sdd21\|                 dB      18.1   19.1     12.6   14.8
\|Sdd11\| at 2.4 GHz           dB      -11.4  -12.1    -11.4  -12.1
STG1 input resistance          ohm     66.2   67.9     66.2   67.9
noise figure                   dB      3.75   3.68     3.98   3.84
IP1dB                          dBm     -30.4  -31.8    -21.6  -24.2
first to compress                      STG3   STG3     STG4   STG3
supply current                 mA      14.6   14.7     16.4   16.6
=============================  ======  =====  =======  =====  =======

The cross-checks of the model are given in the following table, each at
typ, with the limit that it must hold. Each also runs as a test
(tests/test_model_lna.py and tests/test_gmid.py).

==========================================  =======  ========  ===========
check                                       limit    found     verdict
==========================================  =======  ========  ===========
STG2 gain, comm / radar                     1 dB     0.32/0.33 met
STG3 gain, comm / radar                     1 dB     0.1/0.14  met
STG4 gain with Rdeg, comm / radar           1 dB     0.5/0.5   met
STG1 input resistance                       15 %     2.5 %     met
chain gain, comm                            1.5 dB   0.9 dB    met
noise figure, comm                          0.5 dB   0.07 dB   met
fT of the table against a direct ac run     10 %     0.04 %    met
rppd bars against an op run, three corners  1.5 %    1.2 %     met
==========================================  =======  ========  ===========

The hand model puts the own 1 dB point of each stage, referred to the input,
at -30.4 dBm for STG3 and -29.6 dBm for STG4 in comm mode, and -17.7 and
-21.6 dBm in radar mode. The lift study on the same design point
(doc/lift_study.rst, Section 3) finds -30.3 and -23.8 dBm in comm mode, and
-21.8 dBm for STG3 in radar mode, where STG4 holds within 1 dB over the whole
sweep. The model finds the comm-mode limit of STG3 within 0.1 dB.

The model sees the radar gain 2.2 dB low, so it puts the radar gain step
at 5.5 dB against 4.3 dB. Of that, 1 dB comes from STG4, whose gain the
model lets fall by 0.7 dB in radar mode while the schematic raises it by
0.3 dB, and 0.5 dB from STG1. The lift with the second half working is
8.8 dB in the model and 7.6 dB on the schematic, and with the second half
off 5.6 dB in the model. In radar mode the schematic's STG3 reaches its own 1 dB
point first, which the model does not describe, because it takes no
current limit in the common-source stages.

4  Slow and fast corners
========================

The main figures at slow and fast are given in the following table (same
run).

==================================  =====  =====  =====  =====
figure                              slow          fast
----------------------------------  ------------  ------------
\                                   hand   sch.   hand   sch.
==================================  =====  =====  =====  =====
I_ref (µA)                          61.3   -      45.5   -
STG3 current, comm (mA)             1.32   1.23   1.22   1.31
V(d3), comm (V)                     0.294  0.359  0.624  0.576
gain \|Sdd21\|, comm (dB)           18.7   18.4   16.6   18.9
noise figure, comm (dB)             4.26   4.36   3.27   3.04
STG1 input resistance (ohm)         72.0   76.9   61.9   61.0
IP1dB, comm (dBm)                   -40.0  -32.6  -29.5  -31.0
IP1dB, radar (dBm)                  -27.3  -24.7  -21.3  -23.2
lift, second half on (dB)           12.8   7.93   8.17   7.75
lift, second half off (dB)          13.7   -      4.84   -
radar gain step (dB)                5.34   3.66   5.74   4.81
supply current, comm (mA)           15.6   14.4   13.2   14.5
==================================  =====  =====  =====  =====

At slow the hand model places the STG3 drain 65 mV low, because it puts the
stage current 7 % high, and with about 0.2 V of room over VDSsat the drain
limit of STG3 is very sensitive to it. The comm IP1dB then reads 7.4 dB low
and the lift 4.9 dB high, so the hand lift at slow cannot stand for the
schematic. The same sensitivity is the weakness of the design point: the
STG3 drain has little room at slow on the schematic too (doc/lift_study.rst).
At fast the hand currents are 9 to 12 % low, and the gain reads 2.3 dB low.

5  Design point and bounds
==========================

``vouko model lna --point FILE --bounds FILE`` sizes the core with the hand
model at the first corner and writes the point in the format of design/lna.toml and the
optimiser range around it. The targets and the rules are listed in the
following table (vouko.model.point.Targets). The bias generator and its
masters are kept, so every stage current is set by the stage width.

==============  ========================  ===========================================
stage           target                    rule
==============  ========================  ===========================================
STG1            3.0 mA, NMOS gm/ID 8      PMOS copies the i1 master; Rf the largest
                                          bar whose worst \|Sdd11\| at 1, 2.4 and
                                          3 GHz is at most -12 dB
STG2            1.0 mA, drain at 0.65 V   width from the i2 master, load from the drop
STG3            1.2 mA, drain at 0.55 V   width from the i3 master, load from the drop
STG4            1.7 mA a half, gm/ID 9.5  sinks copy i4, gm Rdeg/2 of 1, load 115 ohm
==============  ========================  ===========================================

The point of the run of Section 3 differs from design/lna.toml in the
following table. STG3 is narrower and its load shorter, so that its drain
sits 0.1 V higher, which is where the slow corner needs room.

================  =====================  =====================
size              design/lna.toml        hand point
================  =====================  =====================
STG1 NMOS / PMOS  72 / 145 µm            69.26 / 138.71 µm
STG2              36 µm                  36.99 µm
STG3              52 µm                  44.39 µm
STG4 MC, MR       64 µm                  62.66 µm
sinks             96 µm                  94.32 µm
Rf                2 x 4.3 µm             2 x 3.66 µm
load2 / load3     2 x 3.3 / 2 x 4.2 µm   2 x 3.97 / 2 x 3.91 µm
Rdeg              4 x 2.2 µm             4 x 1.64 µm
================  =====================  =====================

The bounds span a factor of two either way around the point for every
width and bar length that the optimiser may move, and for the unit counts
of I2, I3 and I4. MR and its sinks follow MC, and the second load bar
follows the first, so the two halves of STG4 stay equal.

6  Limits of the model
======================

The model is a first-order description and not a replacement of the
schematic. Its compression limits are hard edges, so they are pessimistic
where a node has little room, as STG3 has at slow. It does not describe
the class-B expansion or the own compression of STG3 in radar mode. I_ref
reads 9 % high at typ and 19 % high at slow, although the stage currents
stay within 7 % at typ and slow because the mirrors' drain voltages are
carried. Only the typical corner is held to the cross-checks. The hand
figures of the bias ratio σ were not compared here with Monte Carlo; that
comparison of the bias generator is in doc/bias_mc.rst.

At trial 109 of the sizing study, which design/lna.toml now holds, the hand
gain of STG2 reads 1.02 dB below the schematic in comm mode (9.21 against
10.23 dB) and 0.99 dB below in radar mode (9.34 against 10.33 dB), STG3
0.4 dB below, and the comm chain gain 2.6 dB below (18.47 against
21.10 dB), while the input resistance stays within 3.5 % (stage deck at typ,
run by tests/test_model_lna.py). STG2 runs there at 17 µA/µm, where the model
had not been checked before. The comm-mode STG2 case and the chain gain case
of that test are kept as expected failures until the model is mended, and
the radar-mode STG2 case passes by 0.01 dB.
