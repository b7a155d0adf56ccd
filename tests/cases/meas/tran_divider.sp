* Transient divider for the wrdata reader
V1 a 0 sin(0 1 1e9)
R1 a b 1k
R2 b 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 3n
wrdata tran_divider.txt v(a) v(b) i(v1)
.endc
.end
