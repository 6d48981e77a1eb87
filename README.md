# vouko

vouko is a Python library of layout primitives for the IHP SG13G2 process, drawn with klayout.db and the kit's SG13_dev PCells, and the dual-mode receiver front end built from it. The front end is an inductorless 2.4 GHz differential LNA with a communication and a radar mode, and its bias generator.

## 1 Commands

The main job sets up a virtual environment and builds every layout and netlist from source into build/.

```
make all
```

The job installs the package and its command `vouko` into the virtual environment .venv. The following line puts the command on the PATH of the current shell, and is needed in every new shell before the commands of the later sections.

```
. .venv/bin/activate
```

A command can be given from any folder of the checkout. It reads the project's files (design/, benches/, signoff/) from the top folder and writes its runs under the top folder's build/, and a relative path on its command line is taken from the working folder. An output folder that does not exist is created only under the top folder's build/.

The test command runs the unit tests, the layout checker and both sign-off configurations, signoff/prims.toml and signoff/lna.toml.

```
make test
```

On 8 cores it takes about 9 minutes and about 34 core-minutes. .ci/run prints the wall time and the core-minutes (user and system time) of every step, and those of a clean clone with an empty HOME in the CI run of commit 7d7fe4f are given in the following table.

| step | wall time | core-minutes |
|---|---|---|
| setup | 24 s | 0.38 |
| build (make all) | 3 s | 0.05 |
| pytest | 160 s | 4.49 |
| signoff/prims.toml | 11 s | 0.81 |
| signoff/lna.toml (223 s for the rows, 119 s for the faults) | 342 s | 28.13 |
| whole run | 544 s | 33.9 |

The budget of CI is 100 core-minutes, because a project machine may have 2 cores and CI must end within 60 minutes. The lna rows are judged on the schematic of the core until its layout exists, and the probe below gives the cost of the extracted core.

The other targets are listed in the following table.

| target | does |
|---|---|
| prims | the primitive example cells into build/prims/: four mirrors and two differential pairs |
| lna | the blocks of the front end into build/lna/: lna_bias (layout and schematic), lna_core and lna (schematics) |
| probe | the finger-split probe netlist of lna_core, build/lna/lna_core_fingers.spice, and lna around it, build/lna/lna_fingers.spice |
| check-layout | the layout checker on bias_mirror, rf_pair and lna_bias |
| mc-full | 500 mismatch samples of the bias bench on the extracted lna_bias, and the report doc/bias_mc.rst |
| gmid | the gm/ID tables of sg13_lv_nmos and sg13_lv_pmos in vouko/model/tables/, from ngspice sweeps with the kit's models |
| opt | the sizing study of the LNA, 150 trials with seed 11 (Section 9) |
| opt-seeding | the studies of the seeding comparison, seeds 23 and 37 with the hand-model point and 11, 23 and 37 without |
| opt-report | the sizing report doc/lna_sizing.rst and build/opt/pareto.png from the stored studies |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is listed in signoff/pending, which holds every row, cell and fault of the specification not met or not built yet.

The probe target runs the lna target and then writes build/lna/lna_core_fingers.spice, the probe netlist of the core extraction. In it every sg13_lv_nmos and sg13_lv_pmos device with ng fingers is split into ng single-finger devices (a device XM1 with ng=4 becomes XM1_f0 to XM1_f3), and each finger is given its share of the source and drain areas and perimeters that the kit's wrapper computes for the whole device. A single-finger device keeps its name and is given its terms in the same way. The target also writes build/lna/lna_fingers.spice, which holds lna_bias, the split lna_core and lna. Note that the kit's model cards divide the outer fringe capacitance (cfrw) by ng, so the split core carries more gate fringe capacitance than the schematic, and its comm gain at typ is about 4 dB lower. Its figures are therefore not those of the design, and its run times stand for those of the extracted core before any wiring resistance.

The mode switches and the STG4 load switch use the kit's widest finger, 10 µm (54 fingers a side for the load switch, against 107 before), so the probe of lna holds 524 lv MOS devices against 640. The sinks keep 5 µm fingers, because the kit's model ties their current to the finger width: in 14 fingers a sink carried about 18 % more than in 27 at typ and the power balance row was missed. The time of one run of each lna bench at typ, on the schematic and on the probe, one core each on an idle machine, is given in the following table (runs on the tree of commit f777eb8).

| bench | schematic | probe | ratio |
|---|---|---|---|
| sp | 9.1 s | 7.3 to 9.5 s | 1.0 |
| noise | 12.2 s | 17.0 s | 1.4 |
| ip1db, two-pass (signed off) | 34 s | 113 s | 3.3 |
| ip1db_full, 36 levels | 171 s | 672 s | 3.9 |

A CI run holds 33 sp runs, 3 noise runs and 9 ip1db runs on lna (three for the rows, and three each for the faults output_switch_open and mr_gate_only_open). On the schematic they take about 10.6 core-minutes, and with the probe's times about 23.0, so the extracted core adds about 12.4 core-minutes to a CI run before wiring resistance, about 46 core-minutes in all against the CI run of 7d7fe4f (the 33 runs of the stage bench take about 3 s each on either netlist). With the 36-level bench the same runs would take 31.3 core-minutes on the schematic and 107 on the probe.

## 2 Required tools

The tools in the following table must be on the PATH, with the kit under `$PDK_ROOT/ihp-sg13g2`.

| tool | used for |
|---|---|
| signoff | DRC, LVS, extraction and the specification benches; the project's sign-off |
| ngspice | benches and the project's own simulations |
| magic, netgen, klayout | called by signoff |
| python3 (3.11 or later) | the package, from PyPI: klayout, matplotlib, numpy, optuna, spicelib, and pytest and scikit-rf for the tests |

Every package that the project names is served by PyPI under its own name.

## 3 Primitives

The mirror primitive draws a current mirror of unit devices. The first entry of the ratio is the diode-connected reference, and each further entry is an output. Called from Python with `gate=` and `drains=`, it draws an array with no diode-connected group, whose gate is a port of its own (the arrays of lna_bias are drawn this way).

```
vouko prim mirror --ratio 1:2:2:4 --unit W=2u,L=1u --pattern centroid --dummies 1 --ring -o build/bias_mirror.gds
```

The command writes the GDS and, beside it, the netlist (build/bias_mirror.spice, written from the device list), the recipe that the layout checker reads (build/bias_mirror.recipe.json) and the pin table (build/bias_mirror.pins.csv, boxes in micrometres). With `--png FILE` it also writes a picture of the layout. It prints the cell size, the placement of every row and the pin list. The options are listed in the following table.

| option | meaning |
|---|---|
| --ratio | unit counts, reference first (1:2:2:4) |
| --unit | W and L of one unit in micrometres, and NG fingers (W=2u,L=1u,NG=2) |
| --pattern | centroid (every output's centroid on the array centre, the default) or interdigitated |
| --dummies | dummies at each end of every row, with every terminal on the rail (default 1) |
| --ring | closed ptap ring (nmos) or ntap ring (pmos) tied to the rail; no ring without it |
| --type | nmos (rail vss, the default) or pmos (rail vdd) |
| --rows | rows of the array (default 1); outputs of different rows are joined on Metal3 |
| --pdk | the kit under `$PDK_ROOT`; ihp-sg13g2 is the only one until the second release |
| --png | also write a picture of the layout; its folder follows the rule of -o |
| -o | the GDS file, whose name without .gds is the cell name; its folder must exist, except for folders under build/, which are created |

The cell name must be a letter or underscore followed by letters, digits and underscores, so that SPICE and GDS both take it as written (every cell of the kit is named this way). A name with a space, a hyphen or a dot is refused with one line and exit code 2 before any file is written, as is every other bad option. A picture that cannot be written is reported on one line with exit code 1, after the GDS, the netlist, the recipe and the pin table have been written.

The ports are ref, out1, out2 and so on, and the rail. Without a ring, a tap strip runs under the rail of every row. A centroid array can hold at most one group of odd unit count, and that only in an array of odd size, so 1:3 must be drawn as 2:6. The kit is chosen by `--pdk` alone, and the environment variable `$PDK` is not read. Every command of section 4 to 7 takes `--pdk` too.

From Python, the same call takes the same units and forms as the command line. Lengths are in micrometres, as numbers or as strings such as "2u" or "150n", and the ratio is a list of unit counts or a string such as "1:2:2:4". The call returns a Cell, which holds the layout, the netlist (`cell.netlist`) and the pin list (`cell.pins`), and `cell.write` writes the four files of the command. `cell.region("Metal2.drawing")` gives the merged shapes of one layer, for a check of one's own. The defaults are those of the command line, so no ring is drawn unless `ring=True` is given.

```python
from vouko import prims

cell = prims.mirror("1:2:2:4", prims.Unit(w=2, l=1), pattern="centroid", dummies=1, ring=True,
                    name="bias_mirror")
cell.write("build/bias_mirror.gds")
```

A wrong unit or form raises `prims.LayoutError` with a message that names the argument, for example `unit w=2e-06 um is outside the kit's nmos range 0.15 to 10 um` for a width given in metres. A `name` that is no valid cell name is refused in the same way.

`prims.guard_ring(cell, net)` wraps a drawn cell in a closed ring tied to `net` and returns a new Cell named after the old one with `_ring` appended. The ring is ptap unless every device of the cell is a PMOS or `tap=` says otherwise, and the Metal1 pins of `net` that reach the cell's edge are run out to it. The new cell lists every pin once, with the ring's own pin standing for `net`. A ptap ring must be tied to vss and an ntap ring to vdd, the rails of the nmos and pmos cells, and a cell takes one ring. A ring on any other net, and a ring around a cell drawn with `ring=True` or wrapped already, raise `prims.LayoutError` before anything is added to the cell's layout. The recipe records the tap and the net of every ring, and the layout checker fails a ring whose net is not the rail of its tap.

```python
bare = prims.mirror([2, 4, 4, 8], prims.Unit("2u", "2u"), kind="pmos", rows=2, name="pmirror")
ringed = prims.guard_ring(bare, "vdd")
ringed.write("build/pmirror_ring.gds")
```

The pair primitive draws an nmos differential pair in one row of shared diffusion, with cross-coupled cap_cmim neutralisation.

```
vouko prim pair --w 8u --l 0.13u --nf 8 --pattern ABBA --neut cmim:40f -o build/rf_pair.gds
```

`--w` is the width of one side, spread over its `--nf` fingers, so the example draws 1 µm fingers and 8 µm a side. Two fingers of one side share each inner drain, so `--nf` must be even. ABBA repeats the finger order ABBA, which puts the drains of side A at the row ends and gives both sides one centroid. Interdigitated repeats AABB, which puts the sources at the row ends. The sources of both sides join the port s, so the cell serves a tail-fed pair as well as a pseudo-differential pair with s on vss. The options are listed in the following table.

| option | meaning |
|---|---|
| --w | width of one side in micrometres, over its fingers (8u) |
| --l | gate length in micrometres (0.13u) |
| --nf | fingers of each side, even (8) |
| --pattern | ABBA (the default) or interdigitated |
| --neut | cmim:40f for two cross capacitors of 40 fF, or none (the default) |
| --dummies | dummy fingers at each end of the row, every terminal on s (default 1) |
| --ring | closed ptap ring tied to vss; without it, a ptap strip under the row |
| --png | also write a picture of the layout, as for the mirror |
| -o | the GDS file, build/rf_pair.gds by default, which names the cell as for the mirror |

The ports are da, db, ga and gb on Metal2, and s and vss on Metal1. Side A is strapped above the row and side B below it, and four Metal2 buses run above the row in the order ga, db, da, gb, so that each cross pair of nets lies side by side once. With `--neut`, CN1 runs from da to gb left of the pair's axis and CN2 from db to ga right of it. The two are mirror images, and each is wired to its buses by Metal3 columns of one length. The plate follows from the requested capacitance through the kit's area and perimeter terms of cap_cmim (5.11 × 5.11 µm for 40 fF), and a value below the smallest plate (2.13 fF) or above the largest is refused.

```python
pair = prims.diff_pair("4u", "0.26u", 4, pattern="interdigitated", neut=None, ring=True,
                       name="pair_short")
pair.write("build/pair_short.gds")
```

signoff/prims.toml signs off rf_pair, the example above, and interdigitated_pair, the shape of the Python example, both extracted with wire resistance. Their rows are listed in the following table, with the largest value over the three corners in the CI run of commit 41f4a44.

| row | cell | figure | limit | value |
|---|---|---|---|---|
| pair_offset | rf_pair | \|I_A / I_B − 1\| with both gates at 0.6 V and both drains at VDD/2, no mismatch | ≤ 0.5 % | 0.0042 % |
| neut_balance | rf_pair | difference of the cross capacitances drain A to gate B and drain B to gate A over their mean, at 1 GHz | ≤ 2 % | 0.32 % |
| neut_value | rf_pair | larger error of either cross capacitance from 40 fF plus its own extracted wiring | ≤ 10 % | 8.9 % |
| interdigitated_offset | interdigitated_pair | as pair_offset | ≤ 0.5 % | 0.035 % |

neut_value reaches 8.9 % at the slow and fast corners because the cap_cmim corners move the plate by about 9 %. The extracted wiring between each drain and the opposite gate is 4.32 fF (da to gb) and 4.44 fF (db to ga). The offset over 30 mismatch samples is printed as the stretch row pair_offset_mismatch, against ±4 % at mean ± 3σ, and is missed (20.7 %), since a 1 µm finger at L 0.13 µm matches far worse than the long mirror units. The planted fault pair_neut_same_side wires CN1 to the gate of its own side and must fail neut_balance.

## 4 Blocks

A block is drawn from design/lna.toml, which holds every size of the front end. The schematic is written from the same file by separate code, so LVS compares two independent descriptions.

```
vouko block lna_bias -o build/lna/lna_bias.gds --png build/lna/lna_bias.png
```

The command writes the GDS, the schematic (lna_bias.spice) and the recipe (lna_bias.recipe.json) side by side, and with `--png FILE` a picture, whose folder follows the rule of `-o` as for the primitives. The recipe records the placement of every matched unit and every guard ring, which the layout checker reads. The design of the bias generator and its figures are in doc/lna_bias.rst.

The LNA core and the top cell have no layout yet. Their schematics are written by `vouko schematic`, and signoff holds rows 1 to 5 on them.

```
vouko schematic lna_core -o build/lna/lna_core.spice
vouko schematic lna -o build/lna/lna.spice
```

lna.spice holds the top cell alone, which instantiates lna_core and lna_bias from their own files. The design of the core and its figures are in doc/lna_core.rst.

## 5 Layout checker

The layout checker reads a GDS and its recipe and checks what extraction cannot see. The unit devices are found in the GDS and grouped by the output that they drive, and the centroid of every group must lie on the array centre within one grid step. Every row must end in a dummy on both sides, and every guard ring must be one closed loop around its devices, tied to the rail of its tap (ptap to vss, ntap to vdd) as its recipe records. A pair shares one diffusion along its row, so there each gate finger over Activ counts as a unit, and the fingers of A and of B must share one centroid. An interdigitated pair has no common centroid and fails that check.

```
vouko check layout build/prims/bias_mirror.gds build/lna/lna_bias.gds
```

It prints one line per finding and ends with `check-layout: PASS` or `check-layout: FAIL`. It exits with 1 on a finding and with 2 on an input that cannot be read.

## 6 Monte Carlo of the bias generator

The bias bench runs over mismatch samples through the project's own runner, one ngspice run and one thread per sample, each in its own folder under build/mc/ with a seed that follows from `--seed` and the sample index.

```
vouko sim bias --mc 500 --seed 1 --report doc/bias_mc.rst
```

It uses the extracted netlist build/extracted/lna_bias.spice (from `signoff extract signoff/lna.toml lna_bias`), or the schematic with `--schematic`. It prints the mean, σ, mean + 3σ and worst sample of every ratio error, and writes build/mc/bias_mc.csv, a histogram build/mc/bias_mc.png and, with `--report`, the report. A sample that fails makes the command fail.

`--mc` must be 2 or more, because a σ needs two samples, and a smaller count is refused with exit code 2 before any run. Before the samples run, the command prints their count and an estimate of core time and wall time at `--jobs` to stderr. The estimate is built from the time of one sample on the schematic at typ (SAMPLE_SECONDS in vouko/sim/bias.py), so it is low for the extracted netlist, as the printed line says.

## 7 Simulation of the LNA

The sp, noise and ip1db benches run over corners and mismatch samples through the project's own runner, one ngspice run and one thread per run, each in its own folder under build/sim/lna/.

```
vouko sim lna --mode comm,radar --corners typ,slow,fast --mc 0 --schematic
```

The options are listed in the following table.

| option | meaning |
|---|---|
| --mode | modes to report, comm and radar; every bench runs both |
| --corners | corners of signoff/lna.limits.toml, every one by default |
| --mc | 0 for the nominal models, N for N mismatch samples a corner, with seeds from --seed |
| --schematic | the schematic in place of build/extracted/lna.spice, which needs the layout of lna |
| --benches | sp, noise, ip1db and stage by default |
| --jobs | ngspice runs at once, the core count by default |

Before the runs start, the command prints the run count and an estimate of core time and wall time at `--jobs` to stderr, with the runs queued as they will run, ip1db first. The estimate is built from the time of one run of each bench on the schematic at typ (RUN_SECONDS in vouko/sim/lna.py), so it is low for the extracted netlist, as the printed line says. The progress line counts the finished runs and the analyses that have ended. Each analysis of the sp, noise and ip1db benches echoes a line starting with `ended` to the log, which the runner reads while ngspice runs, because ngspice 45 prints no progress of its own in batch mode. On a terminal the line is rewritten, and otherwise a line is printed at every tenth of the runs or of the analyses.

The ip1db bench of this command is the 36-level staircase benches/ip1db_full.sp, whose whole compression curve the tables and plots need. Sign-off runs the two-pass bench benches/ip1db.sp, which brackets each mode's 1 dB point with a coarse staircase of 4 dB steps and reads it from a fine staircase of 1 dB levels around that point, at about a fifth of the time. The two agree within 0.1 dB in IP1dB and lift at every corner (doc/ip1db_two_pass.rst). It prints a table per mode and corner with every figure of the specification, its limit and the verdict, FOM2, and the order in which the stages compress (from inner nodes, which the signed-off ip1db bench does not probe). The 3 dB band of the gain, from the wide sweep of the noise bench, is given as its lower and upper 3 dB frequency and the span between them. It writes the plots sparams.png, noise_figure.png, compression.png and stage_compression.png to build/sim/lna/, each with the netlist (schematic or extracted) in its title. Every limit of signoff/lna.limits.toml is drawn dashed on the plot of its figure, over the span of its row, and each frequency plot marks 2.4 GHz. The shaded band of the S-parameter plot is the 1 to 3 GHz span of the |Sdd11| rows, and the radar panel of compression.png marks the communication IP1dB plus the 6 dB of the lift row. A run that fails makes the command fail.

The stage bench benches/stage.sp, signed off in signoff/lna.toml, runs one operating point a mode and lists the drain current of every kit MOS device with ngspice's show. Its post script finds the devices of each stage by the nets that they connect (drain, gate and source), so it reads the schematic and a netlist with renumbered, split fingers alike, and gives stage_ratio, the largest error of the radar over comm current of STG1 to STG4 against the ratio that the bias generator sets, and stg4_drain_step, the change of the STG4 drain voltage between the modes. One run took about 3 s at typ on the schematic and on the probe of `make probe` (timed on the tree of fb53e99). The rows are listed in the following table, with their figures on the schematic in the CI run of fb53e99.

| row | figure | limit | schematic |
|---|---|---|---|
| stage_ratio | largest \|(I_radar / I_comm) / R − 1\| over STG1 to STG4, R 1, 1, 6/22 and 2, mean + 3σ of 30 samples at typ | ≤ 4 % | 44.6 %, missed |
| stg4_drain_step | change of the STG4 drain voltage between the modes, larger side | ≤ 50 mV | 5.1 mV at slow |

stage_ratio is missed because STG3 runs 35.2 % above its unit ratio with no mismatch at typ, and the STG4 part alone reads 11.2 % at mean + 3σ from its two sink masters (CI run of fb53e99). `vouko sim lna` runs the stage bench too and prints, for every corner, these figures and a table of the STG4 bias chain: |VDS|, VDSsat, the margin against the 50 mV that the plan asks beyond VDSsat, and the current against design of the feed, the gate replica, the replica halves, the sink masters and the sinks, in both modes. At slow the feed sits 104 mV short of its VDSsat and carries 38 % less than its twin, the masters sit 12 mV short and the sinks run 14.7 % above design (`vouko sim lna --schematic --corners typ,slow --benches stage` on the tree of 7d7fe4f). The planted fault load_switch_sense drives the STG4 load switch with the wrong sense, which moved the drain by 328 mV at typ on the patched schematic (tree of fb53e99), and must fail stg4_drain_step.

Three studies run outside CI, each with a report under doc/. `python3 -m vouko.sim.ip1db_passes --report doc/ip1db_two_pass.rst` runs the two-pass and the 36-level ip1db benches side by side at typ, slow and fast, and with `--probe NETLIST` also at typ on a further netlist of lna, `python3 -m vouko.sim.ip1db_check` compares the 36-level bench with one run per power level (doc/ip1db_stepped.rst), and `python3 -m vouko.sim.lift` runs the power sweeps of the lift study in four states of the switch network of the STG4 second half, prints the STG4 stack, and compares the sink form of STG4 with a shared source resistor (doc/lift_study.rst).

## 8 Hand model of the LNA

The hand model reads the gm/ID tables of vouko/model/tables/ (`make gmid`, sg13_lv_nmos and sg13_lv_pmos at L of 0.13, 0.26, 0.5, 1 and 2 µm, tt at 27 °C, ss at 85 °C and ff at -40 °C, |VDS| at VDD/2). `vouko.model.gmid.lookup(device, l, corner, gm_id=...)` or `id_w=...` interpolates them, and a point outside a table, an unknown device, corner or kit, or a missing or garbled table raises `GmidError`.

```
vouko model lna --corner typ,slow,fast
```

The command prints, per corner and mode, the hand figures of every stage (currents, drain voltages, stage gains, input resistance, noise figure and the noise share of each stage, IP1dB and the stage that compresses first, supply current) beside the same figures on the schematic, then the lift with the second half of STG4 on and off, the radar gain step and the σ of every bias ratio. `--hand-only` runs no simulation. `--point FILE` writes a design point in the format of design/lna.toml, sized by the hand model at the first corner, and `--bounds FILE` the range of every size for the optimiser around it. The schematic runs go to build/model/lna/; a run that fails makes the command fail. doc/hand_model.rst compares the two columns.

The neutralisation study sweeps Cn/Cgd of each gain stage and of the whole amplifier on the schematic (`python3 -m vouko.sim.neutral --report doc/neutralisation.rst`) and writes its plots to build/neutral/.

## 9 Sizing of the LNA

The sizing study is an Optuna study with a TPE sampler over the sizes of the LNA core and the unit counts of the bias outputs i2, i3 and i4. Every range spans a factor of 2 each way around the hand-model point of Section 8, which is the first trial.

```
vouko opt lna --trials 150 --seed 11
```

Every trial runs the sp, noise and ip1db benches on the schematic at typ and at the whole slow corner, and the ip1db bench in radar mode with the switch network of the STG4 second half held open at slow. The ngspice runs of one trial run in turn in build/opt/lna-seed11/trialNNNN/, and --jobs trials run at once, the core count by default. Before the trials start, the command prints their count and an estimate of core-minutes and wall time, from 3.1 core-minutes a trial in the run of `vouko opt lna --trials 8 --seed 5 --jobs 8`. The ip1db bench of the study steps 2 dB from -44 dBm with a step ceiling of 20 ps, which takes about a third of the time of the full bench.

A trial is feasible when, at both corners, the comm gain reaches 16.5 dB and the comm NF stays at 4.7 dB or less (the limits with 1.5 dB and 0.3 dB held for extraction), the lift reaches 6.5 dB, and the match, K, radar gain step and common-mode K rows are met. The objectives are the larger supply current of the two modes and FOM1, both at typ. The lift with the second half off is printed for every trial and is no constraint.

The options are listed in the following table.

| option | meaning |
|---|---|
| --trials | finished trials that the study must hold, 150 by default |
| --seed | seed of the sampler, 11 by default |
| --jobs | trials at once, the core count by default |
| --no-hand | leave out the hand-model point |
| --fresh | start the stored study over, refused while another worker runs one of its trials |
| --storage | Optuna storage URL of the study, build/opt/lna-seed11.db by default |
| --design | design file of the hand-model point and of --apply, design/lna.toml by default |
| --report | write the report (.rst) and build/opt/pareto.png |
| --apply | write the chosen point into the design file, with the seed and trial number |

The study is stored in build/opt/lna-seed11.db (lna-seed11-nohand.db with --no-hand), as study lna. A run that is stopped resumes with every finished trial kept. Ctrl-C ends the ngspice runs of the command, marks its running trials as interrupted and exits with code 130 and one line. A trial that was running when it stopped is kept as interrupted and does not count, and the sampler draws a new one in its place (the hand-model point is enqueued again if it was that trial). The listing shows the interrupted trials beside the finished ones. An ngspice run that a signal ends, from Ctrl-C or from the system, makes its trial interrupted, never failed.

Several commands can work on one study at once, each with its own --jobs. A worker takes a trial under a lock of the study, so every trial, the hand-model point too, runs once and in a folder of its own, and --trials counts the trials of the whole study, so the workers together stop at that count. On SQLite the lock is an flock of the folder of the database file, which SQLite's own locks leave alone, and the workers must share one machine. Workers on several machines share a study through a database server, whose row locks take the place of the flock, with a URL such as `--storage postgresql://host/vouko` and the server's Python driver installed in .venv by the user (the project installs none). With `--storage` the study is named after its seed (lna-seed11, or lna-seed11-nohand), so one database holds several studies, and each machine runs its trials under its own build/opt/lna-seed11/. Every trial records the machine and process of its worker. A starting worker marks as interrupted the running trials of a stopped process of its own machine, and leaves those of every live process and of every other machine running, so a trial of a worker that stopped on another machine stays running, and counts, until a worker starts on that machine. With more than one job the sampler sees the trials in the order in which they finish, so two runs with the same seed give the same trials only with --jobs 1. A trial whose benches fail is kept as failed with its error and counts towards --trials. The command prints every trial with its gain, NF and lift at both corners and the lift with the second half off, and the chosen point, which is the feasible trial of least current, then of highest FOM1, with trials that hold row 2 at slow with 0.5 dB of margin after the allowance taken first. A trial count below 1, a seed that is no whole number or an unknown study is one line and exit 2.

`--apply` refuses a design file that no longer gives the bounds of the study, so a point is written once, and it doubles every pmos count of lna_bias while one of them is odd, because the pmos array is drawn as a common centroid in two rows. The study of seed 11 ran 150 trials in 108 min on 8 cores (`vouko opt lna --trials 150 --seed 11 --jobs 8`), and design/lna.toml holds its trial 109. On a fresh study, `vouko opt lna --trials 8 --seed 5 --jobs 8` took 3 min 43 s on 8 cores and 1486 s of processor time with the code of commit f175207, and one of its eight trials failed because its gain did not fall by 1 dB up to -6 dBm. The report is doc/lna_sizing.rst.

