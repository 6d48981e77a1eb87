* pair.sp  offset and cross capacitances of the neutralised example pair
*
* Both gates sit at one bias and both drains at one voltage, so the current
* ratio of the two sides shows the extracted wiring of sources and drains and
* not their output resistance. Each cross capacitance is the current into one
* gate, held at AC ground, over j omega times the AC voltage on the opposite
* drain.

.param vgate = 0.6

Vga  ga  0  dc {vgate}  ac 0
Vgb  gb  0  dc {vgate}  ac 0
Vda  da  0  dc {vdd/2}  ac 1
Vdb  db  0  dc {vdd/2}  ac 0
Xdut da  db ga gb 0 0 rf_pair

.control
op
let i_a = -i(vda)
let i_b = -i(vdb)
print i_a i_b

ac lin 1 1e9 1e9
let cross_ab = imag(i(vgb) / v(da)) / (2 * pi * real(frequency))
print cross_ab

alter vda acmag = 0
alter vdb acmag = 1
ac lin 1 1e9 1e9
let cross_ba = imag(i(vga) / v(db)) / (2 * pi * real(frequency))
print cross_ba
echo "neut_requested = 40e-15"
.endc
.end
