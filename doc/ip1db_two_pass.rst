.. -----------------------------------------------------------------------------
.. ip1db_two_pass.rst  two-pass ip1db bench against the staircase
.. -----------------------------------------------------------------------------

.. Written by python3 -m vouko.sim.ip1db_passes; rerun it to refresh this page.

========================================================
lna: two-pass ip1db bench against the 36-level staircase
========================================================

1  Design
=========

The signed-off bench benches/ip1db.sp runs two staircases a mode. A coarse
staircase of 4 dB steps, 12 periods a level, brackets the 1 dB point in the
control block. A fine staircase then holds -40, -39 and -38 dBm for 16
periods each and five 1 dB levels from one below that estimate for 32
periods each, and IP1dB is read from it as the 36-level staircase of
benches/ip1db_full.sp reads its levels. Both benches were run on the same
netlists, and the two-pass figures must lie within 0.1 dB of the
staircase in IP1dB and lift in both modes.

2  Conditions
=============

The runs were made under the conditions in the following table.

===========  ==============================================================
command      python3 -m vouko.sim.ip1db_passes --corners typ,slow,fast --jobs 8 --probe build/lna/lna_fingers.spice --report doc/ip1db_two_pass.rst
tree         9495d9d-dirty, the changes of the commit that added this page
netlist      schematic of lna (vouko.blocks.lna), and any probe given
runs         8, 8 at a time, one ngspice thread each
folders      build/ip1db_passes, one per run
===========  ==============================================================

3  Results
==========

The figures of both benches are compared in the following table.

==========  =====  ===================  =========  =========  ======
netlist     corner figure               staircase  two-pass   diff
==========  =====  ===================  =========  =========  ======
probe       typ    IP1dB comm (dBm)       -27.875    -27.850  +0.025
probe       typ    IP1dB radar (dBm)      -20.680    -20.639  +0.041
probe       typ    lift (dB)                7.195      7.211  +0.016
schematic   typ    IP1dB comm (dBm)       -31.234    -31.216  +0.017
schematic   typ    IP1dB radar (dBm)      -23.916    -23.879  +0.036
schematic   typ    lift (dB)                7.318      7.337  +0.019
schematic   slow   IP1dB comm (dBm)       -31.247    -31.232  +0.015
schematic   slow   IP1dB radar (dBm)      -24.622    -24.585  +0.037
schematic   slow   lift (dB)                6.625      6.647  +0.022
schematic   fast   IP1dB comm (dBm)       -31.113    -31.095  +0.018
schematic   fast   IP1dB radar (dBm)      -23.232    -23.188  +0.044
schematic   fast   lift (dB)                7.881      7.907  +0.025
==========  =====  ===================  =========  =========  ======

The largest difference is 0.044 dB, so the 0.1 dB bound is met.

The probe is the netlist of make probe, in which every finger is a device
of its own. Its figures lie below those of the schematic, because the
kit's model cards divide the outer fringe capacitance by ng, so a
single-finger device carries the whole of it (README Section 1). Only
its run times, and the agreement of the two benches on it, are taken
from it.

The wall time of each run, with the runs sharing the machine as the
conditions give, is listed in the following table.

==========  =====  =========  =========  =====
netlist     corner staircase  two-pass   ratio
==========  =====  =========  =========  =====
probe       typ        672 s      113 s   5.96
schematic   typ        171 s       34 s   5.00
schematic   slow       166 s       31 s   5.37
schematic   fast       173 s       34 s   5.06
==========  =====  =========  =========  =====
