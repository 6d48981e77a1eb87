* rf_pair in the form of an extracted cell, written for the wiring tests:
* the pieces of a net are named NET__SUFFIX, the devices are X lines and the
* wiring capacitors C lines. Drain A to gate B sums to 4.3247 fF and drain B
* to gate A to 4.4432 fF; every other capacitor joins another pair of nets.
.subckt rf_pair da db ga gb s vss
X7 da__p5 gb__p0 cap_cmim l=5.11u w=5.11u
X19 db__p4 ga__p0 cap_cmim l=5.11u w=5.11u
Cw0 da__p4 db__p4 1.10497e-15
Cw1 da__p4 gb__p0 1.08118e-15
Cw2 da__p5 gb__p0 2.16236e-15
Cw3 gb__p1 da__p0 1.08116f
Cw4 da__p5 ga__p0 5.05763e-16
Cw5 db__p4 ga__p0 3.2e-15
Cw6 ga__p1 db__p0
+ 1.2432e-15
Cw7 db__p1 gb__p0 0.3f
Cw8 da__p0 vss 4.09865e-16
Cw9 dax__p0 gb__p0 1e-15
Cw10 da__p2 da__p3 2e-15
.ends rf_pair
