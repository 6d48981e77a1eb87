.. -----------------------------------------------------------------------------
.. lna_core.rst  LNA core of the front end, schematic
.. -----------------------------------------------------------------------------

==================================
lna_core: dual-mode LNA core
==================================

1  Design
=========

lna_core is a three-stage pseudo-differential amplifier for 2.4 GHz. Each
side is drawn alike, and every size is per side. STG1 is a current-reuse
inverter. Its NMOS gate takes the input through 12 pF of cap_cmim (two 6 pF
plates), and the NMOS biases itself through the feedback resistor Rf from
drain to gate. The PMOS gate takes the same input through 1 pF and its DC
from the PMOS master of I1, so the PMOS sets the stage current and adds its
gm to that of the NMOS. STG2 is an NMOS common-source stage with an rppd
load, coupled from STG1 and biased from the NMOS master of I2. STG3 has two
halves on one rppd load. MC is coupled from the STG2 drain and biased from
the master of I3 in both modes. MR has its own gate node, coupled from the
STG2 drain through Cs. In radar mode a transmission gate connects the MR
gate through a resistor to the master of I4, which holds MR near threshold.
In communication mode the transmission gate is open and an NMOS switch ties
the MR gate to vss. The outputs leave through 4 pF of cap_cmim, so no RF pin
carries DC.

The masters sit in the core and take the currents of lna_bias. A stage
device is drawn with the finger width of its master, so each stage current
follows the finger count ratio. lna is the top cell. It holds lna_core and
lna_bias, returns the reference resistor of lna_bias to vss and feeds its
start-up branch from vdd. The netlist is written from design/lna.toml by
vouko/blocks/lna_core.py and vouko/blocks/lna.py. There is no layout yet.

The ports of lna_core are listed in the following table. lna has the first
seven.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - port
     - function
   * - vdd, vss
     - supply and ground
   * - mode
     - low for communication mode, high for radar mode; gate load only
   * - inp, inn
     - differential input, AC-coupled
   * - outp, outn
     - differential output, AC-coupled
   * - i1
     - drain of the PMOS master of STG1, sunk by lna_bias
   * - i2, i3, i4
     - drains of the NMOS masters of STG2, MC and MR, fed by lna_bias

2  Sizes and currents
=====================

The devices and their currents at typ are listed in the following table.
The currents are those of the operating point of the schematic at typ that
tests/test_lna_core.py runs (probes i_stg1, i_stg2, i_mc and i_mr).

.. list-table::
   :header-rows: 1
   :widths: 16 26 18 20 20

   * - device
     - size (W/L, fingers)
     - master
     - comm (mA)
     - radar (mA)
   * - STG1 NMOS
     - 72/0.13 µm, 8
     - none, Rf 600 Ω
     - 3.00
     - 3.00
   * - STG1 PMOS
     - 145/0.13 µm, 29
     - i1, 5/0.13 µm
     - 3.00
     - 3.00
   * - STG2
     - 36/0.13 µm, 12
     - i2, 3/0.13 µm
     - 0.99
     - 0.43
   * - STG3 MC
     - 61.2/0.13 µm, 17
     - i3, 3.6/0.13 µm
     - 1.54
     - 1.52
   * - STG3 MR
     - 60/0.13 µm, 8
     - i4, 20/0.13 µm
     - 0
     - 0.16

The passives are listed in the following table. Resistances are those of
the bars at typ, capacitances those of the plates.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - part
     - size
     - value and role
   * - input capacitor
     - 2 × cmim 63 × 63 µm
     - 12 pF, input coupling (13 Ω at 1 GHz)
   * - Rf
     - rppd 2 × 4.3 µm
     - 600 Ω, feedback of STG1
   * - PMOS coupling, bias
     - cmim 26 × 26 µm, rppd 0.5 × 9.3 µm
     - 1 pF and 5 kΩ
   * - STG2 coupling, bias, load
     - cmim 18 × 18 µm, rppd 0.5 × 3.6 µm, rppd 2 × 4 µm
     - 0.5 pF, 2 kΩ and 550 Ω
   * - MC coupling, bias
     - cmim 18 × 18 µm, rppd 0.5 × 3.6 µm
     - 0.5 pF and 2 kΩ
   * - Cs, MR bias
     - cmim 6.3 × 6.3 µm, rppd 0.5 × 9.3 µm
     - 60 fF and 5 kΩ
   * - STG3 load
     - rppd 4 × 3.6 µm
     - 250 Ω
   * - output capacitor
     - cmim 51 × 51 µm
     - 3.9 pF

3  Fixes of the review
======================

The core carries the fixes of the review of the plan (doc/design_review.rst).
Each is listed with the value of the schematic in the following table and
the test that holds it (tests/test_lna_core.py unless named).

.. list-table::
   :header-rows: 1
   :widths: 30 34 36

   * - fix
     - schematic
     - test
   * - STG2 near 25 µA/µm
     - 27.5 µA/µm at typ
     - test_stg2_runs_near_25_ua_per_um, 20 to 30 µA/µm
   * - 12 pF input capacitor as two 6 pF plates
     - 2 × 5.96 pF
     - test_input_capacitor_is_two_plates_of_6_pf_per_side and the MIM.g area
       test
   * - MR near threshold from I4
     - VGS 0.413 V against a threshold of 0.424 V (radar, typ)
     - test_mr_sits_near_threshold_in_radar_mode, within 0.1 V
   * - Cs at least five times the gate capacitance of MR
     - 60 fF against Cgg of 9.8 fF at the radar operating point
     - test_cs_is_five_times_the_mr_gate_capacitance
   * - STG2 radar current about one third
     - 0.44 of the comm current
     - test_stg2_radar_current_is_about_one_third, a listed miss
   * - bias time constants of about 1 ns for STG2 and STG3
     - 1.1 ns (STG2), 1.2 ns (MC) and 0.75 ns (MR), from the bar and plate
       sizes
     - test_bias_time_constants_are_about_1_ns

The bias outputs drop I2 to one third in radar mode, but the STG2 drain then
sits 0.31 V higher than in communication mode, and the drain-induced barrier
lowering of the 0.13 µm device leaves STG2 at 0.44 of its current. Cs meets
its rule at the operating point, but at large signal the MR gate sees only
37 % of the STG2 drain swing, because the Miller capacitance of MR and its
bias resistor load the gate node (doc/lift_study.rst). The time constants
are estimated with a gate capacitance of 1.5 fF per µm. The stepped
ip1db bench settles with about 2 ns, which doc/ip1db_stepped.rst measures.

4  Figures on the schematic
===========================

The rows of the specification on the schematic are given in the following
table, from ``signoff run signoff/lna.toml`` (the rows of lna are held on the
schematic while lna has no layout). Rows 1, 2, 4 and 5 are met at every
corner. Row 3 is missed at every corner.

.. list-table::
   :header-rows: 1
   :widths: 34 12 14 14 14

   * - figure
     - limit
     - typ
     - slow
     - fast
   * - gain, comm (dB)
     - ≥ 15
     - 17.52
     - 16.59
     - 17.69
   * - NF, comm (dB)
     - ≤ 5
     - 3.63
     - 4.31
     - 2.99
   * - IP1dB lift (dB)
     - ≥ 6
     - 2.51
     - 2.30
     - 2.90
   * - \|Sdd11\| 1 to 3 GHz, comm (dB)
     - ≤ -10
     - -11.08
     - -10.16
     - -11.76
   * - \|Sdd11\| 1 to 3 GHz, radar (dB)
     - ≤ -10
     - -11.09
     - -10.23
     - -11.67
   * - smallest K, comm
     - ≥ 1
     - 101.5
     - 101.7
     - 106.0
   * - smallest K, radar
     - ≥ 1
     - 111.3
     - 109.4
     - 121.4
   * - gain, radar (dB)
     -
     - 14.52
     - 14.00
     - 14.34
   * - NF, radar (dB)
     -
     - 4.18
     - 4.86
     - 3.53
   * - IP1dB comm / radar (dBm)
     -
     - -20.7 / -18.2
     - -21.8 / -19.5
     - -19.1 / -16.2
   * - 3 dB bandwidth, comm (GHz)
     -
     - 2.22
     - 2.02
     - 2.44
   * - supply current comm / radar (mA)
     - ≤ 10 (stretch)
     - 11.5 / 10.6
     - 11.1 / 10.3
     - 11.4 / 10.6
   * - smallest μ, comm / radar
     - ≥ 1 (stretch)
     - 1.10 / 1.09
     - 1.12 / 1.11
     - 1.08 / 1.07
   * - FOM1, comm (dB)
     - ≥ 7.5 (stretch)
     - -0.66
     - -3.99
     - 2.38

The gain and phase imbalance over 30 mismatch samples at typ reach 0.51 dB
and 1.6° at mean + 3σ, against stretch targets of 0.5 dB and 5°. The smallest
μ sits at 0.1 GHz, below the band of the coupling capacitors, and the
smallest K between 5 and 8 GHz, where the roll-off leaves the block nearly
unilateral. No stage carries Cn yet. The
neutralisation study chooses it, and the figures without it already hold
row 5.

5  Compression and the lift
===========================

In communication mode STG2 and STG3 compress together. The gain from the
input to the STG3 drain falls by 1 dB at -20.7 dBm, while the gain to the STG2
drain holds until -18.5 dBm, and the own gain of neither stage has fallen by
1 dB there (``vouko sim lna --corners typ --schematic`` and the lift study).
In radar mode STG3 compresses first, at -18.2 dBm against -12.6 dBm at the
STG2 drain. The lift is 2.3 to 2.9 dB against the 6 dB of row 3, and the lift
study (doc/lift_study.rst) explains why. The gain of STG2 falls by only
3.7 dB in radar mode, and MR, held near threshold, lowers the radar IP1dB
instead of raising it. Its rectified current flows in the shared load and
pulls the drain of MC toward triode. With MR held open the lift is higher
than with MR working, so the planted fault stg3_switch_open cannot fail row
3 at this point. A radar I2 of one sixth of the comm current reaches a lift
of 8.0 dB at typ and 7.4 dB at slow, but only with the fault uncaught, and
it changes the counts of the signed-off bias generator. The sizing study
decides between these, and row 3 stays listed until a point holds it.

6  Limits of this description
=============================

Every figure is of the schematic. The core has no layout, no neutralisation
capacitors and no extracted netlist. The crossings of the operating range
were not run. The masters are in the core as the bias bench holds them, and
their sizes follow the currents of the budget until the sizing study.
