* ip1db.sp  input 1-dB compression of lna in both modes, a coarse and a fine staircase each
*
* The coarse staircase steps the available power of the 100 ohm differential
* source from -40 dBm in 4 dB steps of 12 periods, and the control block finds
* its 1 dB point from a DFT of the last five periods of every level. It reads
* that point 0.3 to 1.5 dB low, because its levels have not settled. The fine
* staircase then holds -40, -39 and -38 dBm for 16 periods each, the
* small-signal levels, and five 1 dB levels from one below that point for 32
* periods each. The post script reads the fine levels as it reads the 36 levels
* of benches/ip1db_full.sp, and the two benches agree within 0.1 dB
* (doc/ip1db_two_pass.rst). The coarse staircase runs with a step ceiling of
* 30 ps and the fine one with 15 ps, 28 points a period of the carrier and 9
* of its third harmonic. Every step falls on a zero crossing of the carrier.
* Only ports are probed, so the bench runs on any netlist that labels the top
* cell's pins.

.param freq = 2.4G  low = -40  coarse_step = 4  coarse_levels = 10  coarse_hold = 12
.param small_levels = 3  small_hold = 16  fine_levels = 5  hold = 32  below = 1
.param load = 100  coarse_maxstep = 30p  maxstep = 15p
.csparam ip1db_freq_hz = {freq}  ip1db_low_dbm = {low}  ip1db_small_levels = {small_levels}
.csparam ip1db_small_hold = {small_hold}  ip1db_fine_levels = {fine_levels}  ip1db_hold = {hold}
.csparam coarse_step = {coarse_step}  coarse_levels = {coarse_levels}  coarse_hold_s = {coarse_hold / freq}
.csparam small_hold_s = {small_hold / freq}  fine_hold_s = {hold / freq}  below = {below}  load = {load}
.csparam coarse_maxstep = {coarse_maxstep}  maxstep = {maxstep}  tcoarse = {coarse_levels * coarse_hold / freq}
.csparam tfine = {(small_levels * small_hold + fine_levels * hold) / freq}

Vdd   vdd  0    {vdd}
Vsel  sel  0    0
Bmode mode 0    V = v(vdd) * v(sel)

* staircase: pcount small-signal levels from plow in 1 dB steps held psmall
* seconds each, then levels from pfirst in pstep steps held phold seconds
* each, the last of them (plast) held to the end
Vlow   plow   0  {low}
Vcount pcount 0  0
Vsmall psmall 0  {small_hold / freq}
Vfirst pfirst 0  {low}
Vstep  pstep  0  {coarse_step}
Vhold  phold  0  {coarse_hold / freq}
Vlast  plast  0  {coarse_levels - 1}
Bs    emf  0    V = sqrt(0.8 * pow(10, ((time < v(pcount) * v(psmall))
+               ? v(plow) + floor(time / v(psmall))
+               : v(pfirst) + v(pstep) * min(floor((time - v(pcount) * v(psmall)) / v(phold)), v(plast))) / 10))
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
print ip1db_freq_hz ip1db_low_dbm ip1db_small_levels ip1db_small_hold ip1db_fine_levels ip1db_hold
let ip1db_passes = 2
print ip1db_passes

* comm first, and radar once vsel is set at the end of the comm pass
foreach mode comm radar
  * coarse staircase
  alter vcount dc = 0
  alter vfirst dc = $&ip1db_low_dbm
  alter vstep dc = $&coarse_step
  alter vhold dc = $&coarse_hold_s
  alter vlast dc = $&coarse_levels - 1
  tran 2p $&tcoarse 0 $&coarse_maxstep
  echo "ended tran coarse $mode"

  * fundamental of every coarse level over its last five periods
  let vo = v(outp) - v(outn)
  linearize vo
  let dt = time[1] - time[0]
  let gain = vector($&coarse_levels)
  let k = 0
  while k < coarse_levels
    let pin = ip1db_low_dbm + coarse_step * k
    let i2 = floor((k + 1) * coarse_hold_s / dt + 0.5) - 1
    let i1 = floor(((k + 1) * coarse_hold_s - 5 / ip1db_freq_hz) / dt + 0.5)
    let seg = vo[$&i1,$&i2]
    let phase = 2 * pi * ip1db_freq_hz * time[$&i1,$&i2]
    let re = mean(seg * cos(phase))
    let im = mean(seg * sin(phase))
    let gain[k] = 10 * log10(2 * (re * re + im * im) / load / 1e-3) - pin
    let k = k + 1
  end

  * 1 dB point of the coarse staircase, the top level where none is reached
  let target = gain[0] - 1
  let estimate = ip1db_low_dbm + coarse_step * (coarse_levels - 1)
  let k = 1
  while k < coarse_levels
    if gain[k] <= target
      let estimate = ip1db_low_dbm + coarse_step * (k - 1 + (gain[k - 1] - target) / (gain[k - 1] - gain[k]))
      break
    end
    let k = k + 1
  end
  let first = floor(estimate) - below
  if first < ip1db_low_dbm + ip1db_small_levels
    let first = ip1db_low_dbm + ip1db_small_levels
  end
  let ip1db_coarse_{$mode}_dbm = estimate
  let ip1db_fine_first_{$mode}_dbm = first
  print ip1db_coarse_{$mode}_dbm ip1db_fine_first_{$mode}_dbm
  set fine_first = "$&first"

  * fine staircase
  alter vcount dc = $&ip1db_small_levels
  alter vfirst dc = $fine_first
  alter vstep dc = 1
  alter vhold dc = $&fine_hold_s
  alter vlast dc = $&ip1db_fine_levels - 1
  tran 2p $&tfine 0 $&maxstep
  echo "ended tran fine $mode"
  let vout = v(outp) - v(outn)
  wrdata ip1db_{$mode}.txt vout
  alter vsel dc = 1
end
.endc
.end
