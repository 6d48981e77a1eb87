* stage.sp  stage currents and the STG4 drain voltage of lna in both modes
*
* One operating point a mode. show lists the drain current of every kit MOS
* device into stage_comm.txt and stage_radar.txt, and the post script finds
* the devices of each stage by the nets that they connect (drain, gate and
* source), because an extracted netlist renumbers its devices and splits
* their fingers. The STG4 drains are read by net name.

Vdd   vdd  0    {vdd}
Vsel  sel  0    0
Bmode mode 0    V = v(vdd) * v(sel)

Rsp   inp  0    50
Rsn   inn  0    50
Rlp   outp 0    50
Rln   outn 0    50

Xdut  vdd 0 mode inp inn outp outn lna

.control
set altshow
op
let stg4_drain_p_comm = v(xdut.xcore.d4p)
let stg4_drain_n_comm = v(xdut.xcore.d4n)
print stg4_drain_p_comm stg4_drain_n_comm
show n : ids vds vdss > stage_comm.txt
echo "ended op comm"
alter vsel dc = 1
op
let stg4_drain_p_radar = v(xdut.xcore.d4p)
let stg4_drain_n_radar = v(xdut.xcore.d4n)
print stg4_drain_p_radar stg4_drain_n_radar
show n : ids vds vdss > stage_radar.txt
echo "ended op radar"
.endc
.end
