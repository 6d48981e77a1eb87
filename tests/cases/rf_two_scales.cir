* rf_two_scales.cir  two vectors written without wr_singlescale
V1 a 0 dc 0 ac 1
R1 a b 1k
R2 b 0 1k
.control
ac lin 3 1e9 3e9
set wr_vecnames
wrdata rf_two_scales.txt v(b) v(a,b)
.endc
.end
