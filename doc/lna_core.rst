.. -----------------------------------------------------------------------------
.. lna_core.rst  LNA core of the front end, schematic
.. -----------------------------------------------------------------------------

==================================
lna_core: dual-mode LNA core
==================================

1  Design
=========

lna_core is a four-stage pseudo-differential amplifier for 2.4 GHz. Each
side is drawn alike, and every size is per side. STG1 is a current-reuse
inverter. Its NMOS gate takes the input through 12 pF of cap_cmim (two 6 pF
plates) and biases itself through the feedback resistor Rf from drain to
gate. The PMOS gate takes the same input through 1 pF and its DC from the
PMOS master of I1, so the PMOS sets the stage current and adds its gm to that
of the NMOS. STG2 is an NMOS common-source stage with an rppd load, coupled
from STG1 and biased from the NMOS master of I2 in both modes. STG3 is the
same, biased from the master of I3, whose current lna_bias drops from 22 to
6 units in radar mode, so the stage moves toward class-B.

STG4 is the output stage. On each side two equal NMOS halves, MC and MR,
share the source node s4, the drain d4 and the rppd load. Each half has its
own NMOS current sink from s4 to vss, and the degeneration bar Rdeg joins s4p
and s4n, so no DC current flows in it and the degeneration acts on the
differential signal only. MC is coupled from the STG3 drain and biased from
vg4 through a 2 kΩ bar. MR is coupled from the MC gate through Cs and biased
through a 3 kΩ bar whose far end (node tr) is switched. In radar mode a
transmission gate ties tr to vg4 and a second one ties the MR sink gates
(node sr) to the master of I5, so MR carries the current of MC at the same
density and the stage current doubles. In communication mode an NMOS switch
holds each of tr and sr at vss. A second load bar joins d4 through a PMOS
switch in radar mode, so the drain stays within 50 mV between the modes. The
outputs leave through 4 pF of cap_cmim, so no RF pin carries DC.

The gate bias vg4 comes from a replica of one half. MFEED, a PMOS copy of the
I1 master, feeds the diode MXG, whose source sits on the bar RXG, so vg4 lies
one VGS of a half above the s4 target. The sink masters of I4 (MM4) and I5
(MM5) each sit below a replica half (MX4, MX5) whose gate is vg4, so they are
held at the VDS that the core's sinks see, and the sinks, not the gate
voltage, set the current of the stage.

The masters sit in the core and take the currents of lna_bias. The stage
devices are cut into fingers of at most 5 µm, because their gate resistance
matters at 2.4 GHz. The sinks are cut the same way although they carry DC,
because the kit's model sets the current of a sink against its 3 µm master
by the finger width (14 fingers of 9.3 µm carry about 18 % more at typ than
27 fingers of 4.8 µm). The mode switches and the load switch take the widest
finger of the kit (10 µm) to keep the finger count of the extracted netlist
low. lna is the top cell. It holds lna_core and lna_bias, returns the
reference resistor of lna_bias to vss and feeds its start-up branch from
vdd. The netlist is written from design/lna.toml by vouko/blocks/lna_core.py
and vouko/blocks/lna.py. There is no layout yet. The sizes of the stages,
the bars that set their gain and the unit counts of the bias outputs are
those of trial 109 of the sizing study (doc/lna_sizing.rst).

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
   * - i2, i3
     - drains of the NMOS diode masters of STG2 and STG3, fed by lna_bias
   * - i4, i5
     - gates of the sink masters of the MC and MR sinks, fed by lna_bias;
       i5 carries current in radar mode only

2  Sizes and currents
=====================

The devices and their currents at typ are listed in the following table. The
currents are those of the operating point of the schematic at typ that
tests/test_lna_core.py runs.

.. list-table::
   :header-rows: 1
   :widths: 20 24 20 18 18

   * - device
     - size (W/L, fingers)
     - master
     - comm (mA)
     - radar (mA)
   * - STG1 NMOS
     - 94.17/0.13 µm, 19
     - none, Rf 512 Ω
     - 3.72
     - 3.72
   * - STG1 PMOS
     - 171.28/0.13 µm, 35
     - i1, 5/0.13 µm
     - 3.72
     - 3.72
   * - STG2
     - 56.58/0.13 µm, 12
     - i2, 3/0.13 µm
     - 0.97
     - 0.97
   * - STG3
     - 48.07/0.13 µm, 10
     - i3, 4/0.13 µm
     - 1.94
     - 0.71
   * - STG4 MC
     - 45.39/0.13 µm, 10
     - sinks
     - 2.15
     - 2.15
   * - STG4 MR
     - 45.39/0.13 µm, 10
     - sinks
     - 0
     - 2.15
   * - MC and MR sinks
     - 130.19/0.26 µm, 27 each
     - i4 and i5, 3/0.26 µm
     - 2.15 (MC)
     - 2.15 each
   * - replica halves MX4, MX5
     - 1.05/0.13 µm
     - i4, i5
     - 0.04
     - 0.04 each
   * - gate replica MFEED, MXG
     - 5/0.13 µm PMOS, 4/0.13 µm, 2
     - copy of the i1 master
     - 0.08
     - 0.08

The sinks carry 2.15 mA, 15 % above 43.4 times I4, because they sit at a VDS
of 0.275 V where their masters sit at 0.231 V (typ). The replica half is
1.05 µm wide, the width of MC over the sink ratio, and at that width it does
not reach the density of the 4.5 µm fingers of MC, so s4 lies 44 mV above
x4. vg4 is 0.974 V, and the STG4 drain sits at 0.976 V in comm mode and
0.972 V in radar mode, a step of 3.8 mV. The supply current of lna is
18.1 mA in comm mode and 19.9 mA in radar mode at typ.

The switches are listed in the following table. Each is sized so that its
on-resistance is below 5 % of the resistance that it switches
(test_load_switch_is_below_5_percent_of_its_bar and
test_mr_bias_switch_is_below_5_percent_of_its_resistors at typ). The load
switch read 4.5 % at slow on the point before the sizing study, which keeps
its width in proportion to the conductance of the second bar.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - switch
     - size
     - role
   * - MT_P, MT_N
     - 64/0.13 µm PMOS, 4/0.13 µm NMOS
     - ties tr, the far end of both MR bias bars, to vg4 in radar mode
   * - MT_G
     - 2/0.13 µm NMOS
     - holds tr at vss in comm mode
   * - MS_P, MS_N
     - 8/0.13 µm PMOS, 4/0.13 µm NMOS
     - ties sr, the MR sink gates, to the i5 master in radar mode
   * - MS_G
     - 2/0.13 µm NMOS
     - holds sr at vss in comm mode
   * - MLS
     - 535/0.13 µm PMOS, 54 fingers, per side
     - joins the second STG4 load bar in radar mode

The passives are listed in the following table. Resistances are those of
the bars at typ, capacitances those of the plates.

.. list-table::
   :header-rows: 1
   :widths: 22 34 44

   * - part
     - size
     - value and role
   * - input capacitor
     - 2 × cmim 63 × 63 µm
     - 11.9 pF, input coupling (13 Ω at 1 GHz)
   * - Rf
     - rppd 2 × 3.68 µm
     - 512 Ω, feedback of STG1
   * - PMOS coupling, bias
     - cmim 26 × 26 µm, rppd 0.5 × 9.3 µm
     - 1.0 pF and 5.0 kΩ
   * - STG2 coupling, bias, load
     - cmim 18 × 18 µm, rppd 0.5 × 3.6 µm, rppd 2 × 4.02 µm
     - 0.49 pF, 2.0 kΩ and 556 Ω
   * - STG3 coupling, bias, load
     - cmim 18 × 18 µm, rppd 0.5 × 3.6 µm, rppd 2 × 2.05 µm
     - 0.49 pF, 2.0 kΩ and 301 Ω
   * - MC coupling, bias
     - cmim 18 × 18 µm, rppd 0.5 × 3.6 µm
     - 0.49 pF and 2.0 kΩ
   * - Cs, MR bias
     - cmim 14 × 14 µm, rppd 0.5 × 5.8 µm
     - 0.30 pF and 3.2 kΩ
   * - Rdeg
     - rppd 4 × 1.02 µm, one across the sides
     - 84 Ω
   * - STG4 load, second bar
     - rppd 4 × 1.34 µm each
     - 105 Ω each
   * - replica source bar RXG
     - rppd 0.5 × 7.7 µm
     - 4.1 kΩ, sets the s4 target
   * - output capacitor
     - cmim 51 × 51 µm
     - 3.9 pF
   * - Cn of STG1, STG2, STG3
     - cmim 3.76, 3.115 and 3.83 µm square, two per stage
     - 21.8, 15.1 and 22.6 fF, each from a drain to the opposite gate
       (Section 4.1)

3  Checks of the schematic
==========================

The checks that hold the structure of the plan are listed in the following
table with the value of the schematic (tests/test_lna_core.py unless named).

.. list-table::
   :header-rows: 1
   :widths: 32 32 36

   * - check
     - schematic
     - test
   * - STG2 near 25 µA/µm, same bias in both modes
     - 28.5 µA/µm at typ
     - test_stg2_runs_near_25_ua_per_um, test_stg2_keeps_its_bias
   * - STG3 toward class-B in radar mode
     - 0.37 of its comm current at typ
     - test_stg3_drops_toward_class_b, 0.3 to 0.5
   * - MR off in comm mode, both gates at vss
     - 0 mA, tr and sr at 0 V
     - test_mr_is_off_in_comm_mode
   * - MR at the density of MC in radar mode
     - equal currents, MR gate on the MC gate bias
     - test_mr_carries_the_current_of_mc_in_radar_mode
   * - STG4 drain within 50 mV between modes
     - 3.5 mV at typ
     - test_stg4_drain_holds_between_modes
   * - s4 on the source of the replica half
     - 0.302 against 0.275 V
     - test_replica_places_s4_on_its_master, within 50 mV
   * - sinks set the current of MC
     - 1.77 mA against 1.60 mA
     - test_sinks_set_the_current_of_mc, within 15 %
   * - bias time constants about 1 ns
     - from the bar and plate sizes
     - test_bias_time_constants_are_about_1_ns, STG2, STG3, MC and MR

4  Figures on the schematic
===========================

The rows of the specification on the schematic are given in the following
table, from ``vouko sim lna --schematic --corners typ,slow,fast`` on trial
109 of the sizing study as design/lna.toml holds it (29 min 29 s with three
runs at a time, on a machine shared with other runs). Sign-off holds the
rows of lna on the schematic while lna has no layout, and its CI run prints
the same figures. Every binding row and both own rows are met at every
corner.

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
     - 21.17
     - 20.77
     - 20.65
   * - NF, comm (dB)
     - ≤ 5
     - 3.48
     - 4.08
     - 2.90
   * - IP1dB lift (dB)
     - ≥ 6
     - 7.32
     - 6.66
     - 7.87
   * - \|Sdd11\| 1 to 3 GHz, comm and radar (dB)
     - ≤ -10
     - -12.45
     - -11.21
     - -13.13
   * - smallest K, comm / radar
     - ≥ 1
     - 2.9e4 / 2.1e4
     - 1.5e4 / 1.5e4
     - 6.4e4 / 6.7e4
   * - radar gain step (dB), own row
     - ≤ 6
     - 3.98
     - 3.30
     - 4.42
   * - smallest K of Scc, comm / radar, own row
     - ≥ 1
     - 1195 / 1037
     - 1104 / 918
     - 1366 / 1235
   * - supply current comm / radar (mA)
     - ≤ 10 (stretch)
     - 18.1 / 19.9
     - 18.0 / 20.0
     - 17.7 / 19.1
   * - power balance (%)
     - ≤ 10 (stretch)
     - 9.8
     - 11.0
     - 8.4
   * - smallest μ, comm / radar
     - ≥ 1 (stretch)
     - 1.06 / 1.03
     - 1.07 / 1.04
     - 1.04 / 1.02
   * - FOM1, comm (dB)
     - ≥ 7.5 (stretch)
     - -0.32
     - -2.76
     - 1.64

The sizing study reads the lift on a shorter ip1db bench (2 dB steps from
-44 dBm, step ceiling 20 ps). On trial 109 as written to design/lna.toml, it
gave a lift of 7.67 dB at typ and 6.94 dB at slow, against 7.32 and 6.66 dB
on the full bench, because its 2 dB steps read the comm IP1dB 0.36 dB low
(-31.62 against -31.26 dBm at typ). With the switch network held open it
gave 4.85 dB at slow against 4.65 dB (lift study). The 0.5 dB that the study
holds above row 3 covers that difference at this point. The gain, NF and
supply current of the study's sp and noise benches equal those of the full
run to the last digit printed, because both run the same benches.

The gain and phase imbalance over 30 mismatch samples at typ reached 0.23 dB
and 0.77° at mean + 3σ in the sign-off run of the point before the sizing
study, against stretch targets of 0.5 dB and 5°. They were not read again
for trial 109 outside CI.

4.1  Neutralisation
-------------------

The cross-coupled Cn of each stage was chosen from the sweep of
doc/neutralisation.rst (typ, schematic, Cn/Cgd from 0 to 2 for each stage
alone and for all together). The choice is listed in the following table,
with Cgd of one side in comm mode.

.. list-table::
   :header-rows: 1
   :widths: 12 16 16 14 42

   * - stage
     - Cgd (fF)
     - Cn (fF)
     - Cn/Cgd
     - reason
   * - STG1
     - 87.2
     - 21.8
     - 0.25
     - more Cn raises the gain but costs the 3 GHz match, -10.4 dB at 0.5
       and -7.3 dB at 1 at typ, and K and μ fall below 1 from 1.25
   * - STG2
     - 15.1
     - 15.1
     - 1
     - cancels the reverse path; +0.2 dB of gain, K largest
   * - STG3
     - 22.6
     - 22.6
     - 1
     - +1.4 dB in comm mode, mostly by removing the Miller load of STG2;
       above 1 K falls and its frequency moves towards the band
   * - STG4
     - 26.5
     - none
     - 0
     - Cn only lowers the gain (-0.5 dB at 1), as its degeneration already
       lowers the reverse gain

With this choice the smallest K of the whole amplifier is 3.0e7 at typ
(above 5e4 at every corner), the common-mode K at least 916 and the gain
step at most 4.81 dB. The match at slow stays at -10.32 dB, the value
without Cn, so its thin margin is not caused by the neutralisation. The
sweep is to be repeated on the extracted netlist, where wiring adds to Cgd
and Cn alike.

5  Compression and the lift
===========================

The lift study (doc/lift_study.rst) runs the ip1db bench with inner probes
in four states of the switch network. With the second half working, STG4 is
the first stage to compress in both modes at typ and fast, and its own 1 dB
point lies 2.3 to 2.8 dB later in radar mode. STG2 compresses 4.3 to 5.6 dB
after the lna in radar mode. With the switch network held open (the fault
output_switch_open) the lift falls to 4.6 to 4.7 dB, so row 3 catches it at
every corner. With the gate switch alone held open (mr_gate_only_open) the
lift is 6.9 dB at typ, 7.4 dB at fast and 5.96 dB at slow, so row 3 catches
that fault at slow by 0.04 dB only (slow figure from a run of the final
bias generator, see doc/lift_study.rst).

6  Limits of this description
=============================

Every figure is of the schematic. The core has no layout and no extracted
netlist, and the crossings of the operating range were not run. The STG4
stack misses its budget at slow (s4 at 0.24 V against about 0.54 V). The
supply currents miss the 10 mA stretch rows by about double, because the
sizing study keeps row 2 at slow with 0.5 dB of margin after the extraction
allowance, which the trials near 13 mA do not (doc/lna_sizing.rst).
