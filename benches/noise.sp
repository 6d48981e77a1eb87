* noise.sp  noise figure, gain and supply current of lna in both modes
*
* A 100 ohm source drives the inputs through an ideal 1:1 balun, and the outputs
* see 50 ohm each side. The source and load resistors are noiseless. The post
* script adds the source's noise at 290 K, so the figure does not move with the
* corner temperature, and the load's noise is not the block's.

Vdd   vdd  0    {vdd}
Vsel  sel  0    0
Bmode mode 0    V = v(vdd) * v(sel)

* source and balun
Vs    emf  0    dc 0 ac 1
Rs    emf  pri  100 noisy=0
Ep    inp  0    pri 0  0.5
En    inn  0    pri 0 -0.5
Fp    pri  0    Ep  -0.5
Fn    pri  0    En   0.5

* loads
Rlp   outp 0    50 noisy=0
Rln   outn 0    50 noisy=0

Xdut  vdd 0 mode inp inn outp outn lna

.control
set wr_singlescale
set wr_vecnames
op
echo "ended op comm"
let vdd_v = v(vdd)
let idd_comm_ma = -i(vdd) * 1e3
print vdd_v idd_comm_ma
ac dec 40 0.01G 20G
echo "ended ac wide comm"
let gain = v(outp) - v(outn)
wrdata noise_wide_comm.txt gain
ac lin 21 1G 3G
echo "ended ac spot comm"
let gain = v(outp) - v(outn)
wrdata noise_gain_comm.txt gain
noise v(outp, outn) vs lin 21 1G 3G
echo "ended noise comm"
setplot previous
wrdata noise_comm.txt onoise_spectrum
alter vsel dc = 1
op
echo "ended op radar"
let idd_radar_ma = -i(vdd) * 1e3
print idd_radar_ma
ac dec 40 0.01G 20G
echo "ended ac wide radar"
let gain = v(outp) - v(outn)
wrdata noise_wide_radar.txt gain
ac lin 21 1G 3G
echo "ended ac spot radar"
let gain = v(outp) - v(outn)
wrdata noise_gain_radar.txt gain
noise v(outp, outn) vs lin 21 1G 3G
echo "ended noise radar"
setplot previous
wrdata noise_radar.txt onoise_spectrum
.endc
.end
