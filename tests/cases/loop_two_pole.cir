* loop_two_pole.cir  two-pole loop with the cut and injections of bias_loop.sp
*
* G1 into R1 || C1 inverts, G2 into R2 || C2 does not, so the loop through the
* cut is negative feedback with T = gm1 R1 gm2 R2 / ((1 + s R1 C1)(1 + s R2 C2)):
* 60 dB, poles at 1 kHz and 1 MHz. gr carries no load.

G1    n1 0  gr 0  1m
R1    n1 0  1meg
C1    n1 0  159.1549431p
G2    0  gl n1 0  1m
R2    gl 0  1k
C2    gl 0  159.1549431p

Vinj  gr gl dc 0 ac 0
Iinj  0  gl dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
alter vinj acmag = 1
ac dec 40 1 1g
wrdata loop_comm_voltage.txt v(gl) i(vinj)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 1 1g
wrdata loop_comm_current.txt v(gl) i(vinj)
.endc
.end
