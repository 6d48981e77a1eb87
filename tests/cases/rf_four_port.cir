* rf_four_port.cir  resistive four-port for the wrdata reader test
V1 a 0 dc 0 ac 1 portnum 1 z0 50
V2 b 0 dc 0 ac 1 portnum 2 z0 50
V3 c 0 dc 0 ac 1 portnum 3 z0 50
V4 d 0 dc 0 ac 1 portnum 4 z0 50
R1 a c 20
R2 b d 20
R3 a b 200
R4 c d 300
R5 c 0 1k
R6 d 0 1k
.control
sp lin 3 1e9 3e9 0
set wr_singlescale
set wr_vecnames
wrdata rf_four_port.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
