* ip1db.sp  input 1-dB compression of lna in both modes, one stepped transient each
*
* The available power of the 100 ohm differential source steps from -40 to
* -5 dBm in 1 dB steps. Each level lasts 32 periods, and the post script reads
* the last five of them. The bias networks settle with about 2 ns, so a hold of
* 16 periods read up to 0.4 dB low near compression (doc/ip1db_stepped.rst).
* Every step falls on a zero crossing of the carrier. Only ports are probed, so
* the bench runs on any netlist that labels the top cell's pins.

.param freq = 2.4G  start = -40  step = 1  levels = 36  hold = 32
.param thold = {hold / freq}  tstop = {levels * hold / freq}
.csparam ip1db_freq_hz = {freq}  ip1db_start_dbm = {start}  ip1db_step_db = {step}
.csparam ip1db_levels = {levels}  ip1db_hold = {hold}  tstop = {tstop}

Vdd   vdd  0    {vdd}
Vsel  sel  0    0
Bmode mode 0    V = v(vdd) * v(sel)

* stepped source, available power start + step * k dBm into 100 ohm
Bs    emf  0    V = sqrt(0.8 * pow(10, ({start} + {step} * min(floor(time / {thold}), {levels} - 1)) / 10))
+               * sin(2 * pi * {freq} * time)
Rs    emf  pri  100
Ep    inp  0    pri 0  0.5
En    inn  0    pri 0 -0.5
Fp    pri  0    Ep  -0.5
Fn    pri  0    En   0.5

Rlp   outp 0    50
Rln   outn 0    50

Xdut  vdd 0 mode inp inn outp outn lna

.control
set wr_singlescale
set wr_vecnames
print ip1db_freq_hz ip1db_start_dbm ip1db_step_db ip1db_levels ip1db_hold
tran 2p $&tstop 0 10p
echo "ended tran comm"
let vout = v(outp) - v(outn)
wrdata ip1db_comm.txt vout
alter vsel dc = 1
tran 2p $&tstop 0 10p
echo "ended tran radar"
let vout = v(outp) - v(outn)
wrdata ip1db_radar.txt vout
.endc
.end
