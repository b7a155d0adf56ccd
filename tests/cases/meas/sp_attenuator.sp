* Differential 6.02 dB attenuator, two matched 50 ohm pi legs
* Each leg has S21 = 0.5 exactly: shunt 150 ohm, series 37.5 ohm.
V1 inp 0 dc 0 ac 1 portnum 1 z0 50
V2 inn 0 dc 0 ac 1 portnum 2 z0 50
V3 outp 0 dc 0 ac 1 portnum 3 z0 50
V4 outn 0 dc 0 ac 1 portnum 4 z0 50
RSP1 inp 0 150
RTP inp outp 37.5
RSP2 outp 0 150
RSN1 inn 0 150
RTN inn outn 37.5
RSN2 outn 0 150
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 4 1e9 60e9
wrdata sp_attenuator.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
