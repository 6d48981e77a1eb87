.. -----------------------------------------------------------------------------
.. design_review.rst  findings on the front end plan and their tests
.. -----------------------------------------------------------------------------

=====================================
vouko front end: review of the plan
=====================================

1  Review of the plan
=====================

The plan of the dual-mode front end (architecture) was examined before any
design work started. It was examined from three sides: faults in ordinary
operation, behaviour at limits, errors and mode changes, and the budgets.
Concrete cases were worked with hand calculations and with short ngspice runs
on schematic half circuits with the kit's models. Every finding was checked
against the plan, and the plan was corrected where it failed. No requirement
was eased.

The table of Section 3 is the project's own record of that review (Design
review of the front end plan). The table of Section 4 records a second review
of the plan, which was filed as an issue, and Section 5 the third review,
which followed the move to four stages. The limits named here are those of
architecture, Section 3.

2  Status of the parts
======================

The primitives and the bias generator are built. The primitive cells
(bias_mirror, mirror_pmos_rows, mirror_short and mirror_fingers) are signed off
in signoff/prims.toml on the binding row mirror_systematic, with wire
resistance, and the fault mirror_group_swapped is caught by it.

The bias generator lna_bias is drawn from the primitives and passes drc, lvs
and pex in signoff/lna.toml. Row 6 holds on its extracted netlist with 30
mismatch samples at typ, and the 500-sample run of ``make mc-full`` on the
outputs I1 to I5 reads 1.43 % at mean + 3σ (doc/bias_mc.rst). The design and
its figures are in doc/lna_bias.rst. The layout checker (vouko.check, ``make check-layout``)
reads the GDS and recipe of bias_mirror and lna_bias. The faults
rshift_short, mirror_dummy_deleted and ring_opened are entered in
signoff/lna.toml and caught. mirror_unit_shrunk and i5_unit_narrow are
entered and were caught until the sizing study doubled the pmos counts;
they are listed misses since. start_kick_open and
start_kick_wide guard the start-up benches.

The four-stage schematics of lna_core and lna are built (doc/lna_core.rst)
with the sp, noise and ip1db benches, the RF functions of vouko.measure and
``vouko sim lna``. signoff/lna.toml holds rows 1 to 5 and the own rows
radar_gain_step, k_cm_comm and k_cm_radar on the schematic at typ, slow and
fast while lna has no layout, and all of them are met there. The fault
output_switch_open is caught by row 3 on the schematic, and
mr_gate_only_open is caught at slow by 0.04 dB on the point of the sizing
study. Two studies ran outside CI, the lift
study (doc/lift_study.rst) and the comparison of the stepped ip1db bench
with one run per level (doc/ip1db_stepped.rst).

The sizing study ``vouko opt lna`` ran 150 trials on the schematic at typ
and at the whole slow corner (doc/lna_sizing.rst). design/lna.toml holds its
trial 109, the feasible trial of least current among those that hold row 2
at slow with 0.5 dB of margin after the extraction allowance, so the
current-reuse input stage is kept and no fourth gain stage is needed.

Findings 1 to 5, 7 to 15 and 20 to 24 and cases 1 to 3 of the second review
are covered by these parts, some of them in part, as the table says. The parts that carry
the remaining tests are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - part
     - carried by
   * - gm/ID tables and hand model of the stages (vouko.model)
     - issue "gm/ID tables, stage hand model and the neutralisation study"
   * - neutralisation study on the schematic
     - issue "gm/ID tables, stage hand model and the neutralisation study"
   * - layout of lna_core and lna, extracted sign-off
     - step 4 of architecture, Section 16
   * - crossings study
     - step 5 of architecture, Section 16

3  Findings
===========

The findings are listed in the following table. The fix names the section of
architecture that now carries it, and the last column names the test or run
that will show the fix holds.

.. list-table::
   :header-rows: 1
   :widths: 4 16 30 7 23 20

   * - No.
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - At the letter's 0.15 mA/µm, STG2 has almost no gain.
     - 1 mA per side needs W of 6.7 µm, where gm/ID is 4.4 (tt) and 3.65
       (ss, 85 °C). The stage gives 4.8 dB into 450 Ω instead of 12 dB, and
       row 1 drops to 13.2 dB on the schematic and 9.7 dB in the worst case.
     - high
     - STG2 is biased near 25 µA/µm, 40 µm per side (11.3 dB simulated).
       Architecture, Section 4.1 and the gain budget of Section 4.4.
     - test_stg2_runs_near_25_ua_per_um (tests/test_lna_core.py) is kept as
       an expected failure, because the sizing study moved STG2 to
       17 µA/µm, 56.6 µm per side, which is further from the dense point
       of this finding. Row 1 on the schematic at every corner, 20.77 dB at
       slow (signoff/lna.toml). The hand STG2 gain reads 1.0 dB low at that
       point (doc/hand_model.rst). The extracted lna is not built yet.
   * - 2
     - The wider STG2 takes up the noise margin.
     - The input noise resistance of STG2 is about 120 Ω. Behind 13 dB of
       STG1 it adds ΔF of 0.48 (1.0 dB), and the worst case reaches 4.8 dB
       against the 5 dB of row 2.
     - medium
     - STG1 runs at 2.5 mA per side with 14 dB of loaded gain. Row 2 at the
       slow corner with 0.5 dB of margin is a constraint of the optimiser.
       Noise budget of architecture, Section 4.4.
     - Row 2 on the schematic of the four-stage core at every corner,
       4.08 dB at slow, with STG1 at 3.7 mA per side (signoff/lna.toml,
       doc/lna_core.rst). The constraint log of vouko opt lna at the slow
       corner (doc/lna_sizing.rst, Section 7).
   * - 3
     - Doubling STG3 does not earn the lift, and stg3_switch_open then cannot
       fail row 3.
     - A common-source half compresses at a gate swing set by its overdrive.
       With MR at the bias of MC the radar lift was 0.2 dB, below the 2.1 dB
       with MR off (schematic trial, tt). At double current the shared load
       also loses headroom (drain from 0.96 V to 0.70 V, STG3 input 1-dB
       point 2.9 dB earlier). STG2 cut to 1/6 of its current gives ΔG2 of
       7 to 7.7 dB, and row 3 passes with the switch held open.
     - high
     - MR is biased near threshold (class-AB) from its own master I4, with
       Cs at least 5 Cgg(MR). STG2 runs at one third of its current in radar
       mode (ΔG2 about 4.5 dB). The optimiser holds the lift at 6.5 dB or
       more at every corner, and the lift with MR off at 5.5 dB or less at
       typ. With MR at 0.35 V the trial lift was 5.3 dB against 2.1 dB with
       MR off. If no point holds both constraints, the fault stays listed as
       a miss. Architecture, Sections 4.1 and 4.4.
     - Superseded by the third review (Section 5). The three-stage lift
       study found that MR near threshold lowers the radar IP1dB at every
       point, so the plan moved to four stages with a degenerated STG4 and
       the fault output_switch_open. Row 3 is met on the four-stage
       schematic at every corner (6.68 to 7.05 dB), and output_switch_open
       fails it at every corner (doc/lift_study.rst).
   * - 4
     - The plan had the compression order of communication mode wrong.
     - STG2 (1 mA, 450 Ω) reaches its own 1-dB point at 0.46 V of output
       (0.41 V slow), before STG3 reaches its input 1-dB point of 0.50 V.
     - medium
     - The lift is budgeted as the input-referred compression of STG2 and
       STG3 together, and vouko sim prints the order in which the stages
       compress. Architecture, Section 4.4.
     - Per-stage compression table of vouko sim lna, and the order of the
       lift study. At typ STG2 and STG3 compress together in comm mode and
       STG3 first in radar mode.
   * - 5
     - Input coupling capacitors of 6 pF fail row 4 at 1 GHz.
     - 6 pF is -j26.5 Ω at 1 GHz (29.5 Ω at cap bcs). Even a perfect 50 Ω
       behind it reaches only -11.8 dB (-11.0 dB at bcs). With the real STG1
       (73 Ω at typ, 81 Ω at slow, about 300 fF in parallel) \|Sdd11\| is
       -9.1 dB (typ), -8.8 dB (slow) and -9.1 dB (fast).
     - high
     - 12 pF per side, made of two 6 pF cap_cmim because MIM.g limits one
       device to 5625 µm². The area budget is 43 400 µm².
     - test_input_capacitor_is_two_plates_of_6_pf_per_side and the MIM.g
       area test (tests/test_lna_core.py). Row 4 on the sp bench from 1 to
       3 GHz at every corner on the schematic, -10.16 dB at slow.
   * - 6
     - Neutralising STG1 for K can spoil S11 at 3 GHz.
     - At the slow corner, STG1 Cn of 40, 80 and 160 fF gives \|S11\| at
       3 GHz of -7.7 dB, -4.8 dB and above 0 dB.
     - medium
     - Cn of STG1 is chosen against S11 at 3 GHz as well as against K.
       Architecture, Section 14.1.
     - Neutralisation study, which plots S11 beside K and gain (not built
       yet). The core carries no Cn so far.
   * - 7
     - The swept-power transient does not fit the CI time budget.
     - 46 levels × 2 modes × 3 corners make 276 transients, 552 with the
       switch fault. At 44 s each on an extracted netlist this is 51 minutes
       of 8 cores against a share of 30 minutes.
     - high
     - One stepped-power transient per mode and corner, each level held five
       periods after settling, bias time constants of 1 ns or less, and the
       stepped run compared once with independent runs outside CI. Every
       ngspice run uses one thread (eight parallel runs without the limit
       took 40 s each, against 0.24 s each with it). Architecture,
       Sections 8.1 and 10.4.
     - One stepped transient per mode and corner (benches/ip1db.sp, levels
       held 32 periods), one ngspice thread per run. The comparison with one
       run per level (doc/ip1db_stepped.rst) found 16 periods too short, by
       0.4 dB of radar IP1dB, and 32 periods within 0.01 dB. The bench took
       4 min 11 s at typ on the schematic within a whole sign-off run. The
       time on an extracted netlist is not known yet.
   * - 8
     - Mirror units run at a higher gm/ID than budgeted, and row 6 fails.
     - An 8 µm² NMOS unit of 4/2 µm at 12.5 µA has gm/ID of 9.5 and σ of
       1.33 %, and a 1:4 ratio reaches 4.5 % at 3σ. The trial of the plan
       itself (2/1 µm at 20 µA, gm/ID 7.6) measured 8.8 %.
     - high
     - Units are sized by W/L for gm/ID near 5. A 2/4 µm unit gives 0.76 %,
       and 1:4 reaches 2.6 %. Architecture, Section 5.
     - Row 6 on the extracted lna_bias (bias bench, 30 samples in
       signoff/lna.toml, 500 samples in doc/bias_mc.rst). The hand σ of
       every ratio against the σ of 200 samples within a factor of 1.3
       (tests/test_bias_sigma.py). The pmos units run at gm/ID 5.5 and the
       nmos units at 7.2 (typ), above 5, because the STG1 master leaves them
       0.44 V at the slow corner; doc/lna_bias.rst, Section 7.
   * - 9
     - The I2 mirror output has no headroom for a ratio that does not depend
       on the mode.
     - At the old density the STG2 master sits at 0.88 V (comm) and 0.62 V
       (radar). A PMOS unit of 4/2 µm (VDSsat 0.29 V) then sees 0.32 V and
       0.58 V, and its current moves by -3.1 % and -0.4 %. This puts +2.8 %
       of systematic error into the mode ratio.
     - medium
     - VDS ≥ VDSsat + 0.1 V at the slow corner in both modes, the drain
       voltage of each I2 unit matched between modes, and the error of each
       ratio printed. Architecture, Section 5.
     - Per-ratio figures of the bias bench (err_*_pct) at every corner. The
       rows headroom (VDS above VDSsat + 0.1 V for every unit in both modes)
       and i3_drain_step (at most 20 mV) of the headroom bench, signoff/lna.toml.
       The switched output is I3 since the core has four stages.
   * - 10
     - mirror_unit_shrunk is caught only when I2 has few units.
     - Narrowing a unit that radar mode switches out moves only the comm
       ratio, by 20/k2c %. With k2c of 12 the shift is 1.7 %, row 6 reads
       about 2.5 % and the fault is missed.
     - medium
     - The patch narrows a k2r unit, which conducts in both modes and moves
       the radar ratio by 20/k2r %. Architecture, Section 10.3.
     - The mirror_unit_shrunk fault (tests/faults/mirror_unit_shrunk.patch),
       which narrows one k3r unit of I3. It was caught by spec:bias_ratio at
       about 10 % with two k3r units; with the six of the sized point it
       reads 3.49 % against 4 % (CI run of 41f4a44) and is a listed miss in
       signoff/pending.
   * - 11
     - The start-up leakage limit was placed at the corner of least leakage.
     - The NMOS off current is 7.5 pA at ff, -40 °C and 1.8 nA at ff, 85 °C.
       A branch that just meets 1 % at the first corner injects 2.4 × I_ref
       at the second. The loop current rises about 1.7 times and constant gm
       is lost.
     - medium
     - The limit is set at ff, 85 °C and 1.26 V. The bias bench prints the
       start-up current at every corner and crossing, and a supply-ramp
       transient shows start-up. Architecture, Section 5.
     - The row start_leak of the bias bench at every gating corner, and a
       run at ff, 85 °C and 1.26 V recorded in doc/lna_bias.rst. The ramp
       benches and the zero-state bench (rows startup_fast, startup_slow,
       startup_kick). Crossings study (not built yet).
   * - 12
     - The switch fault could leave the MR gate floating.
     - If the transmission gate is held open while the VSS switch also
       opens, the MR gate is undefined and the fault run measures an
       accident.
     - medium
     - The fault holds the transmission gate open and the VSS switch closed.
       Architecture, Section 10.3.
     - The fault output_switch_open, which replaces stg3_switch_open in the
       four-stage plan, holds both transmission gates open and both vss
       switches on (tests/faults/output_switch_open.patch and the test
       test_fault_patch_holds_the_switches_of_its_state).
   * - 13
     - Inner probes in the ip1db bench void the switch-fault run.
     - Under a layout fault only nets labelled in the top cell can be
       probed. Per-stage prints of inner nets raise an ngspice error and
       void the run, and a crash does not count as a catch.
     - medium
     - Per-stage compression moves to vouko sim, and the signed-off bench
       probes ports only. Architecture, Section 4.4.
     - benches/ip1db.sp probes the ports only, and the per-stage
       compression is printed by vouko sim lna and the lift study from their
       own copies of the bench. The output_switch_open fault runs the
       signed-off bench on the schematic and is caught by row 3.
   * - 14
     - imbalance_db measured common-mode feedthrough instead of mismatch.
     - With port 1 driven alone and no tail current,
       S31 = (Sdd21 + Scc21)/2 and S41 = (Scc21 − Sdd21)/2. For Scc21
       between 0.5 and 0.9 of Sdd21 a perfectly matched layout reads 9.5 to
       25.6 dB.
     - medium
     - The figure is defined under differential drive, from S31 − S32 and
       S41 − S42. Architecture, Section 8.2.
     - tests/test_rf_measure.py: a symmetric four-port reads 0 dB and 0°,
       also with Scc21 = 0.7 Sdd21, and a known asymmetric one reads its
       designed imbalance. On the schematic the imbalance over 30 mismatch
       samples reaches 0.51 dB and 1.6° at mean + 3σ (stretch rows).
   * - 15
     - The three-stage chain holds rows 1 and 2 at the slow corner with
       little margin. This came up while checking findings 1 and 2.
     - A random search of 800 points over the three stages (schematic, ideal
       bias, no Cn, tt, each point in its own deck) found no point at or
       below 10 mA above 17.1 dB with NF ≤ 4.0 dB and \|Sdd11\| ≤ -11 dB.
       The budget point (18.7 dB, NF 3.7 dB, 10.1 mA) gave 17.3 dB and NF
       4.2 dB at ss, 85 °C and 1.14 V with the currents held. After the
       extraction allowance this is 15.8 dB and 4.5 dB.
     - high
     - The budgets are rewritten from the search, and the optimiser carries
       rows 1 and 2 at the slow corner with margin. If they cannot be held,
       a fourth gain stage with fixed bias is added for row 1 (the
       four-stage chain of the letter, 24.0 dB at 10.9 mA in the same
       search), and a noise-cancelling input for row 2. Each of these goes
       through the same kind of review as the plan before it is built.
       Architecture, Section 4.4.
     - Constraint log of vouko opt lna at the slow corner and the
       input-stage decision (doc/lna_sizing.rst, Sections 5 and 7). Rows 1
       and 2 on the extracted lna (not built yet).

4  Second review
================

A second review of the plan was filed as an issue. Each of its four cases
applies to the plan as written, and the project takes the rule given for it.
The cases are listed in the following table. The parts that carry cases 1
and 2 are built, and those of cases 3 and 4 are not.

.. list-table::
   :header-rows: 1
   :widths: 4 14 38 26 18

   * - No.
     - applies to
     - case
     - rule
     - carried by
   * - 1
     - layout checker (architecture, Section 13)
     - The checker passes a mirror that is not common-centroid. Matched
       devices are grouped by gate net, and in a mirror every gate is on one
       net. A 1:2:2:4 mirror of nine units in one row, placed A BB CC DDDD,
       forms one group of nine whose centroid lies on the array centre,
       while the centroid of A lies 4 pitches and that of D 2.5 pitches from
       it. A gradient then shifts every ratio, and neither the mismatch
       samples nor the extracted netlist contain a gradient.
     - Mirror units are grouped by the output they belong to (drain net, or
       the block recipe), and the centroid of each group is checked. The row
       A BB CC DDDD is a test case that must fail.
     - Layout checker (vouko.check, make check-layout). It finds the units
       in the GDS, groups them by drain net from the recipe, and the row
       A BB CC DDDD is one of its failing cases (tests/test_check.py).
   * - 2
     - start-up of the bias generator (architecture, Sections 5 and 14.2)
     - The start-up test can pass with a start-up branch that does not work.
       A weak branch at ss, -40 °C and 1.14 V, which is inside the operating
       range, is never exercised, because the start-up transient runs at the
       gating corners only and none of them pairs ss with cold. The .op of
       the bias bench can converge on the conducting solution. A 1 µs ramp
       also starts the loop by itself through node capacitance, since 100 fF
       draws 0.12 µA during a 1 µs ramp and 0.12 nA during a 1 ms ramp.
     - The start-up transient starts from the zero-current state at every
       gating corner and every crossing, with a slow VDD ramp of 10 ms as
       well as the 1 µs ramp.
     - Start-up benches of lna_bias (benches/bias_startup.sp with both
       ramps, benches/bias_kick.sp from the zero-current state) at every
       gating corner, and the fault start_kick_open. The ramps start the
       loop without the start-up branch, as the case expects, so the
       zero-state bench is the one that guards the branch. ss at -40 °C and
       1.14 V was run once (doc/lna_bias.rst). The other crossings wait for
       the crossings study.
   * - 3
     - order of work (architecture, Sections 4.4 and 16)
     - The number of stages is decided only after the core is laid out and
       signed off. The fourth stage is needed if the optimiser cannot hold
       row 1 with 1 dB of margin at the slow corner after the extraction
       allowance. The budget leaves 0.8 dB, and its slow figure kept
       resistors and capacitors at typical, while the slow corner sets both
       to wcs. The optimiser runs in step 4, after step 3 has laid out
       lna_core and lna.
     - The sizing study with the full slow corner moves to the end of
       step 2. The number of stages and the form of the input stage are
       decided there, before the core is laid out.
     - vouko opt lna with the whole slow corner (doc/lna_sizing.rst). The
       four-stage core and the current-reuse input stage are kept.
   * - 4
     - crossings and row 3 (architecture, Section 14.2)
     - The IP1dB lift is never simulated at the crossings, because each
       block runs only its shortest bench there, and for lna that is never
       ip1db. At ss with res bcs, a low reference resistor raises the
       constant-gm currents. STG2 then runs at a higher current density,
       where gm depends less on current, so cutting its current to a third
       lowers its gain by less. The lift, which has 0.5 dB of margin on
       row 3, can fall below 6 dB while every gating corner passes.
     - Every bench of each block is run at every crossing, ip1db included,
       once and outside CI.
     - Crossings study, not built yet.

5  Third review: the output-stage mechanism
===========================================

The lift study of the three-stage core showed that MR near threshold lowered
the radar IP1dB at every point, and a probe on the schematic found that only
a degenerated output pair with one current sink per half lets the second half
raise the lift. The plan moved to four stages, and the change was reviewed
once more (Design review of the front end plan, third review). Its findings
apply to the plan as written, and the project takes the fix given for each.
The findings are listed in the following table with the test or run that
covers them in the four-stage schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 20 30 46

   * - No.
     - finding
     - fix in the design
     - covered by
   * - 20
     - Cs costs communication gain when the MR gate is switched straight to
       vss, 1.9 dB at 75 fF on the probe.
     - The switch acts on the far end of the MR bias resistors (node tr),
       so Cs sees the resistor and the MR gate in series in comm mode.
     - test_switch_network_follows_the_mode and
       test_stg4_halves_share_source_drain_and_load (tests/test_lna_core.py);
       row 1 on the schematic at slow, 16.33 dB in the sign-off run
       of doc/lna_core.rst.
   * - 21
     - STG4 has no room for its sinks at the slow corner.
     - The stack at slow is tabled in the lift study, and the sink form was
       compared with a shared source resistor with kit devices at slow.
     - doc/lift_study.rst, Sections 4 and 5. The budget of s4 (about 0.54 V
       at slow) is not met. s4 sits at 0.28 V and the sinks leave saturation
       on the radar peaks, and the sink form still lifts 7.1 dB at slow
       against 5.8 dB for the shared resistor, so it is kept.
   * - 22
     - The gate replica of STG4 is undefined.
     - A replica half (MX4, MX5) holds each sink master (MM4, MM5) at the
       source level that the gate replica (MFEED, MXG, RXG) sets, so the
       sinks set the current and s4 follows from the gate bias.
     - test_replica_places_s4_on_its_master and
       test_sinks_set_the_current_of_mc (tests/test_lna_core.py); s4 at the
       operating point at every corner in doc/lift_study.rst.
   * - 23
     - A constraint made to catch the fault would weaken the design.
     - The lift with the second half off is printed and not constrained.
       radar_gain_step (at most 6 dB) is an own row of signoff/lna.toml.
     - radar_gain_step at every corner on the schematic; the fault
       output_switch_open, caught by row 3 at every corner (4.6 to 4.7 dB on
       trial 109); the lift study prints the lift in four switch states, and
       vouko opt lna prints the lift with the second half off for every
       trial without constraining it (doc/lna_sizing.rst, Section 4).
   * - 24
     - Row 6 does not see the doubled current of STG4.
     - lna_bias has a radar-only output I5 of whole units that feeds the MR
       sink master through the switch network of the core.
     - Row 6 with the radar ratio of I5 and the fault i5_unit_narrow
       (doc/lna_bias.rst).

The lesser points of the review are handled as listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - point
     - covered by
   * - A failure of the gate switch alone leaves the MR sinks drawing their
       current through MC, and the lift stays high.
     - The fault mr_gate_only_open lifts 6.9 dB at typ, 5.96 dB at slow and
       7.4 dB at fast on the schematic of trial 109 of the sizing study, so
       row 3 catches it at slow by 0.04 dB (doc/lift_study.rst). On the
       points before the study it was a listed miss.
   * - STG2 must compress at least 3 dB after the chain in radar mode.
     - The lift study prints the onset of every stage. STG2 compresses 5.1
       to 6.3 dB after the lna in radar mode.
   * - The slow-corner gain step of four stages is 1.2 dB.
     - The comm gain falls by 0.7 dB from typ to slow in the lift study
       (16.9 to 16.2 dB).
   * - The STG4 gate shows a negative common-mode resistance above a few GHz.
     - k_cm_comm and k_cm_radar, own rows of signoff/lna.toml.
   * - The replica's current belongs in the current budget.
     - The supply currents of the lift study and the noise bench include the
       replica and both sink masters.

6  Fourth review: the sized point before layout
=============================================

The sized point of the study (trial 109) was reviewed on the schematic before
the core is laid out (Design review of the front end plan, fourth review).
Four of its findings bear on the stage currents and the output stage, and
they are listed in the following table with the test or run that covers them.

.. list-table::
   :header-rows: 1
   :widths: 4 20 30 46

   * - No.
     - finding
     - fix in the design
     - covered by
   * - 26
     - Row 6 never sees the masters and replicas in the core.
     - An own binding row, stage_ratio, holds the radar over comm current of
       STG1 to STG4 against the ratio that the bias generator sets, at mean
       + 3σ of 30 samples at most 4 %, on lna with mismatch in every device.
     - stage_ratio in signoff/lna.toml, with benches/stage.sp and
       vouko/measure/stage.py; tests/test_stage_measure.py runs the
       measurement on a netlist of split, renamed fingers and compares it at
       one mismatch sample with the currents of the named devices. The row
       reads 44.6 % on the schematic in the CI run of fb53e99 and is listed
       as missed. Its STG4 part alone reads 11.2 % (σ 3.7 %) in that run,
       because the MC and MR sinks mirror two masters. One master for both halves is not built yet.
   * - 27
     - The STG4 bias chain runs in or near triode at the slow corner.
     - Every device of the chain keeps VDS 50 mV beyond VDSsat at slow in
       both modes, printed per device.
     - The chain table of vouko sim lna (from benches/stage.sp) prints
       |VDS|, VDSsat, the margin and the current against design of every
       device of the chain at every corner. At slow it reads the feed 104 mV
       short of VDSsat and 38 % below its twin, the masters 12 mV short and
       the sinks 14.7 % above design (vouko sim lna --schematic on the tree
       of 7d7fe4f), as the review found. The stack is not
       changed yet, so the rule is not met (listed under stage_ratio in
       signoff/pending).
   * - 32
     - The STG4 stack rule and the bias-chain rule cannot both hold at slow.
     - The stack is one sum at slow (feed VSD + VGS of MC + s4 ≤ 1.14 V),
       and the density of MC and the form of the feed follow from it.
     - Not built yet. The stack is unchanged from trial 109.
   * - 35
     - One master for MR and MC leaves I5 and its checks testing nothing.
     - With one master, I5, its rows and i5_unit_narrow go, and a fault
       with one MR sink 20 % narrower must fail stage_ratio.
     - Not built yet, with the one master of finding 26. The fault
       load_switch_sense (the STG4 load switch driven with the wrong sense)
       fails stg4_drain_step, 328 mV at typ against at most 50 mV (stage
       bench on the patched schematic, tree of fb53e99).

7  Not checked
==============

Two questions were left open by the review of the plan. The first is the K
margin of the whole amplifier. It was examined afterwards on the budget point
of finding 15, with four 50 Ω ports, mixed-mode conversion, tt and no Cn. The
smallest K of Sdd from 0.1 to 10 GHz was 48.6 and the smallest μ was 1.12, so
without neutralisation the chain is far from row 5. The schematic of lna_core,
also without Cn, gives a smallest K of 101.5 or more and a smallest μ of 1.07
or more at every corner (doc/lna_core.rst). Cn is what can bring K down, and
the neutralisation study, not built yet, is where that risk is measured.

The second is extraction of the full chain. It is left to the first extracted
sign-off, which needs the layout of lna_core and lna and is not built yet.
