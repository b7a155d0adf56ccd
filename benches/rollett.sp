dufband-mixer Gm stage stability
*
* Mixed-mode Rollett K of the Gm stage with xfmr_gm and the core's own routes,
* from rf_p, rf_n to the RF primary's terminals, 1 to 60 GHz, in both input
* tunings. The post script benches/rollett_post.py judges both.

.include spice/coils.spice
.include spice/dufband_core.spice
.param band=1

* supply and reference as in the whole-macro benches
vsupply vdd 0 {vdd}
.include benches/reference.spice
viref iref_bench iref 0
ven en_drive 0 {vdd}
ren en_drive bias_en 1k
venb enb_drive 0 0
renb enb_drive bias_en_n 1k
vband band_drive 0 {band*vdd}
rband band_drive band_low 1k

* bias the Gm stage from its own bias cell
xbias vdd 0 iref bias_en bias_en_n vb_gm vb_quad vg_tail vg_loop tail_sense ibuf dufband_bias
xgm rf_p rf_n gm_emit_p_block gm_emit_n_block gm_base_p_block gm_base_n_block
+ gm_coll_p gm_coll_n band_low 0 dufband_gm
xgmcoil gm_emit_p gm_emit_n 0 gm_base_p gm_base_n vb_gm xfmr_gm

* place the core's own routes
* The output ports sit at the RF coil's primary terminals, past the
* collector routes, as the core presents the stage to its resonator.
xgmroutes gm_emit_p_block gm_emit_n_block gm_base_p_block gm_base_n_block gm_coll_p gm_coll_n
+ gm_emit_p gm_emit_n gm_base_p gm_base_n rf_pri_p rf_pri_n 0 dufband_gm_routes

* load the bias outputs that the Gm stage does not use
rquad vb_quad 0 80k
rsense tail_sense 0 8k
vibuf ibuf_load 0 0.6
ribuf ibuf_load ibuf 1k

* feed the collectors through bench bias tees
ltee_p vdd rf_pri_p 1u
ltee_n vdd rf_pri_n 1u
cblock_p rf_pri_p port3 1u
cblock_n rf_pri_n port4 1u

* measure four 50 ohm ports
vport1 rf_p 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_n 0 dc 0 ac 1 portnum 2 z0 50
vport3 port3 0 dc 0 ac 1 portnum 3 z0 50
vport4 port4 0 dc 0 ac 1 portnum 4 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep with the low-band tuning on, then off
alterparam band=1
reset
sp lin 119 1e9 60e9
wrdata sp_band1.txt all
destroy all
alterparam band=0
reset
sp lin 119 1e9 60e9
wrdata sp_band0.txt all
.endc
.end
