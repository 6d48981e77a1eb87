* interdigitated_pair.sp  offset of the interdigitated example pair
*
* Both gates sit at one bias and both drains at one voltage, so the current
* ratio of the two sides shows the extracted wiring of sources and drains and
* not their output resistance.

.param vgate = 0.6

Vga  ga  0  {vgate}
Vgb  gb  0  {vgate}
Vda  da  0  {vdd/2}
Vdb  db  0  {vdd/2}
Xdut da  db ga gb 0 0 interdigitated_pair

.control
op
let i_a = -i(vda)
let i_b = -i(vdb)
print i_a i_b
.endc
.end
