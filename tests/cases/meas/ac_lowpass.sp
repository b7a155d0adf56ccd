* AC low-pass for the wrdata reader
V1 a 0 dc 0 ac 1
R1 a b 1k
C1 b 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 2 1e6 1e9
wrdata ac_lowpass.txt all
.endc
.end
