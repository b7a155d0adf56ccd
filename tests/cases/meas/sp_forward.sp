* One-way transconductances for the S-parameter index order
* Every port sees 50 ohm; G1 drives port 3 from port 1, G2 port 4 from port 2.
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
V3 p3 0 dc 0 ac 1 portnum 3 z0 50
V4 p4 0 dc 0 ac 1 portnum 4 z0 50
R1 p1 0 50
R2 p2 0 50
R3 p3 0 50
R4 p4 0 50
G1 0 p3 p1 0 0.01
G2 0 p4 p2 0 0.02
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 3 1e9 3e9
wrdata sp_forward.txt all
.endc
.end
