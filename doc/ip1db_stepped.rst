.. -----------------------------------------------------------------------------
.. ip1db_stepped.rst  settling of the stepped ip1db bench
.. -----------------------------------------------------------------------------

========================================
lna: settling of the stepped ip1db bench
========================================

1  Design
=========

The 36-level compression bench benches/ip1db_full.sp (named benches/ip1db.sp
and signed off when this comparison was run) drives lna from a 100 ohm
differential source whose available power steps from -40 to -5 dBm in 1 dB
steps, in one transient per mode. Every level is held for 32 periods of
2.4 GHz, and the output power is read over the last 5 periods of the level.
The bias networks of STG2 and STG3 have time constants near 1 ns, and a stage
driven into compression moves its own bias, so a level can be read before the
stage has settled to it.

The stepped run was therefore compared with 36 independent runs, one per
level. Each independent run starts from the quiescent point at a single level,
holds it for 48 periods and is read over the last 5. The stepped bench was also
run with a hold of 16 periods, the hold that it had first, as a second view of
settling. Apart from the
schedule line (.param freq, start, step, levels, hold), every run uses the bench
text as signed off, and both modes are simulated in every run. The program
refuses a bench whose schedule line is missing, repeated or not in that form.

2  Conditions
=============

The runs were made under the conditions in the following table. Output power
is read with vouko.measure.lna.compression_curve and IP1dB is found with
vouko.measure.compression.ip1db, as in sign-off.

===========  ===============================================================
command      python3 -m vouko.sim.ip1db_check --corner typ --jobs 4
netlist      schematic of lna, lna_core and lna_bias (vouko.blocks.lna)
corner       typ (tt, 1.2 V, 27 C, res and cap typ)
stepped      benches/ip1db.sp as signed off, hold 32 periods
second view  the same bench with hold 16 periods
independent  36 runs, levels 1, hold 48 periods, start -40 to -5 dBm
folders      build/ip1db_check/typ, one per run
run time     232 s for all 38 runs, four ngspice runs at a time
===========  ===============================================================

3  Results
==========

The output power of every level from -30 dBm up is given in the following
table. The stepped column is the signed-off bench (hold 32). The difference is
the stepped reading less the independent one, at a hold of 32 and of 16
periods. Below -30 dBm the difference is 0.001 dB or less at a hold of 32
periods and 0.011 dB or less at 16.

======  ========  ========  ======  ======  ========  ========  ======  ======
Pin     comm      comm      diff    diff    radar     radar     diff    diff
        stepped   indep.    h32     h16     stepped   indep.    h32     h16
dBm     dBm       dBm       dB      dB      dBm       dBm       dB      dB
======  ========  ========  ======  ======  ========  ========  ======  ======
-30      -12.621   -12.620  -0.001  -0.011   -15.568   -15.568   0.000  -0.009
-29      -11.650   -11.649  -0.001  -0.014   -14.585   -14.584   0.000  -0.011
-28      -10.686   -10.685  -0.001  -0.016   -13.605   -13.605   0.000  -0.014
-27       -9.731    -9.729  -0.001  -0.020   -12.631   -12.631   0.000  -0.018
-26       -8.787    -8.786  -0.001  -0.024   -11.664   -11.663  -0.001  -0.022
-25       -7.858    -7.857  -0.002  -0.029   -10.706   -10.705  -0.001  -0.027
-24       -6.950    -6.948  -0.002  -0.034    -9.758    -9.757  -0.001  -0.034
-23       -6.068    -6.066  -0.002  -0.040    -8.826    -8.825  -0.001  -0.041
-22       -5.222    -5.220  -0.002  -0.044    -7.912    -7.911  -0.001  -0.050
-21       -4.426    -4.424  -0.002  -0.046    -7.023    -7.022  -0.002  -0.061
-20       -3.703    -3.701  -0.002  -0.043    -6.164    -6.162  -0.002  -0.072
-19       -3.087    -3.086  -0.001  -0.034    -5.336    -5.335  -0.002  -0.083
-18       -2.601    -2.601   0.000  -0.023    -4.545    -4.544  -0.002  -0.090
-17       -2.239    -2.239   0.000  -0.013    -3.804    -3.803  -0.001  -0.088
-16       -1.974    -1.974   0.000  -0.007    -3.149    -3.149   0.000  -0.073
-15       -1.780    -1.780   0.000  -0.004    -2.628    -2.628  +0.001  -0.045
-14       -1.636    -1.636   0.000  -0.003    -2.261    -2.262  +0.001  -0.020
-13       -1.526    -1.526   0.000  -0.001    -2.011    -2.012  +0.001  -0.005
-12       -1.439    -1.439   0.000  -0.001    -1.827    -1.827   0.000   0.000
-11       -1.368    -1.368   0.000  -0.001    -1.679    -1.679   0.000  +0.002
-10       -1.309    -1.308   0.000   0.000    -1.556    -1.555   0.000  +0.002
-9        -1.259    -1.258   0.000   0.000    -1.452    -1.451  -0.001  +0.002
-8        -1.216    -1.216   0.000  -0.001    -1.362    -1.361  -0.001  +0.001
-7        -1.180    -1.180   0.000  -0.001    -1.285    -1.284  -0.001   0.000
-6        -1.149    -1.148  -0.001  -0.001    -1.219    -1.217  -0.001   0.000
-5        -1.121    -1.121  -0.001  -0.001    -1.160    -1.158  -0.002  -0.001
======  ========  ========  ======  ======  ========  ========  ======  ======

The compression figures of each reading are compared in the following table.
The largest difference up to compression is taken over every level up to the
first one past IP1dB, and the largest beyond it over the remaining levels.

========================================  =========  =========  ===========
figure                                    hold 32    hold 16    independent
========================================  =========  =========  ===========
IP1dB comm (dBm)                            -20.662    -20.809      -20.656
IP1dB radar (dBm)                           -18.152    -18.545      -18.145
OP1dB comm (dBm)                             -4.181     -4.331       -4.175
OP1dB radar (dBm)                            -4.666     -5.060       -4.658
lift (dB)                                     2.509      2.264        2.511
largest diff comm, to compression (dB)        0.002      0.046
largest diff comm, beyond (dB)                0.001      0.034
largest diff radar, to compression (dB)       0.002      0.090
largest diff radar, beyond (dB)               0.002      0.088
========================================  =========  =========  ===========

The hold 32 figures are those that the sign-off post script gives for the same
run (lift 2.509 dB against 2.50948 dB in signoff run signoff/lna.toml at typ).

4  Settling of the independent runs
===================================

Each independent run was also read over periods 38 to 43 and compared with its
reading over periods 43 to 48. The largest change is 0.0035 dB in comm mode
(-21 dBm) and 0.0090 dB in radar mode (-17 dBm), so the independent runs are
taken as settled.

5  Conclusion
=============

At the signed-off hold of 32 periods the stepped run agrees with the
independent runs within 0.01 dB on IP1dB, OP1dB and lift in both modes, and
within 0.002 dB on the output power at every level.

At the first hold of 16 periods it did not agree within 0.1 dB of IP1dB. Every
level near compression reads low, because the large-signal bias shift of STG2
and STG3 lags the steps. IP1dB reads 0.15 dB low in comm mode and 0.40 dB
low in radar mode, and the lift 0.25 dB low. The error on the output power is
below 0.1 dB at every level, but near compression the gain falls by only 0.2
to 0.3 dB per dB of input, so the crossing moves about four times as far as
the power error. The largest errors (radar at -18 dBm, comm at -21 dBm) fall by
a factor of 23 to 56 when the hold is doubled, which corresponds to a single
settling time constant of 1.7 to 2.1 ns. The bench was therefore changed to 32
periods, which doubles its run time. Neither reading of the lift meets the
6 dB minimum of the ip1db_lift row at this corner.

6  Limitations
==============

Only the typical corner was run, on the schematic netlist, at 2.4 GHz. The slow
and fast corners and the extracted netlist were not run, and the settling time
constants can differ there. The independent runs were held for 48 periods
only, and the bench's time step (10 ps maximum) was not varied.
