* sp.sp  four-port S-parameters of lna in both modes
*
* Ports 1 and 2 are the inputs p and n, ports 3 and 4 the outputs p and n, each
* 50 ohm. The block carries its own coupling capacitors, so the ports sit at 0 V.
* Each mode writes a band sweep (1 to 3 GHz, 2.4 GHz on the grid) and a wide
* sweep (0.1 to 10 GHz, 40 points a decade); the post script does the rest.

Vdd   vdd  0    {vdd}
Vsel  sel  0    0
Bmode mode 0    V = v(vdd) * v(sel)
V1    inp  0    dc 0 ac 1 portnum 1 z0 50
V2    inn  0    dc 0 ac 1 portnum 2 z0 50
V3    outp 0    dc 0 ac 1 portnum 3 z0 50
V4    outn 0    dc 0 ac 1 portnum 4 z0 50
Xdut  vdd 0 mode inp inn outp outn lna

.control
set wr_singlescale
set wr_vecnames
op
echo "ended op comm"
let idd_sp_comm_ma = -i(vdd) * 1e3
print idd_sp_comm_ma
sp lin 51 1G 3G 0
echo "ended sp band comm"
wrdata sp_comm_band.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
sp dec 40 0.1G 10G 0
echo "ended sp wide comm"
wrdata sp_comm_wide.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
alter vsel dc = 1
op
echo "ended op radar"
let idd_sp_radar_ma = -i(vdd) * 1e3
print idd_sp_radar_ma
sp lin 51 1G 3G 0
echo "ended sp band radar"
wrdata sp_radar_band.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
sp dec 40 0.1G 10G 0
echo "ended sp wide radar"
wrdata sp_radar_wide.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
