* dufband_gm stability into its resonator
*
* Mixed-mode Rollett K of the drawn Gm stage, from the differential input
* (rf_p, rf_n) to the differential output at the RF primary's terminals,
* 1 to 60 GHz. The stage carries xfmr_gm on its emitters and bases, as in the
* mixer, through the core's own routes, and its collectors feed the primary
* of xfmr_rf with the drawn RF array at code 0. The quad on the secondary is its lumped load, 45 ohm a side.
* The post script benches/rollett_post.py judges both input tunings.
*
* bias
*   vb_gm    1.04 mA into four diode-connected npn13G2 Nx=1, through the
*            bias cell's filter, at the centre tap of xfmr_gm's secondary
*
* ports, 50 ohm each
*   1, 2     rf_p, rf_n
*   3, 4     rf_pri_p, rf_pri_n through DC blocks

.include spice/coils.spice
.include spice/dufband_core.spice
.param band=1
.param rail={vdd}
.param gm_bias=1.0375m
.param quad_load=45

* supply and code levels
vsupply vdd 0 {rail}
vband band_drive 0 {band*rail}
rband band_drive band_low 1k
vcode code_low 0 0
rcode0 code_low rf_sw0 1k
rcode1 code_low rf_sw1 1k
rcode2 code_low rf_sw2 1k
rcode3 code_low rf_sw3 1k

* replicate the bias cell's vb_gm
* The ideal source stands for the cell's PMOS mirror, 415/40 of 100 uA.
ibias vdd gm_replica {gm_bias}
xreplica1 gm_replica gm_replica 0 0 npn13G2 Nx=1
xreplica2 gm_replica gm_replica 0 0 npn13G2 Nx=1
xreplica3 gm_replica gm_replica 0 0 npn13G2 Nx=1
xreplica4 gm_replica gm_replica 0 0 npn13G2 Nx=1
xfilter_r gm_replica vb_gm 0 rppd w=1e-6 l=1.65e-6 m=1 b=0
xfilter_c vb_gm 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1

* place the Gm stage and its transformer
xgm rf_p rf_n gm_emit_p_block gm_emit_n_block gm_base_p_block gm_base_n_block
+ gm_coll_p gm_coll_n band_low 0 dufband_gm
xgmcoil gm_emit_p gm_emit_n 0 gm_base_p gm_base_n vb_gm xfmr_gm

* place the core's own routes
xgmroutes gm_emit_p_block gm_emit_n_block gm_base_p_block gm_base_n_block gm_coll_p gm_coll_n
+ gm_emit_p gm_emit_n gm_base_p gm_base_n rf_pri_p rf_pri_n 0 dufband_gm_routes

* load the collectors with the RF resonator
xrfcoil rf_pri_p rf_pri_n vdd rf_sec_p rf_sec_n rf_tail xfmr_rf
xrfarray rf_pri_p rf_pri_n rf_sec_p rf_sec_n rf_sw0 rf_sw1 rf_sw2 rf_sw3 0 dufband_rfarray
rquad_p rf_sec_p 0 {quad_load}
rquad_n rf_sec_n 0 {quad_load}

* measure four 50 ohm ports
cblock_p rf_pri_p port3 1u
cblock_n rf_pri_n port4 1u
vport1 rf_p 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_n 0 dc 0 ac 1 portnum 2 z0 50
vport3 port3 0 dc 0 ac 1 portnum 3 z0 50
vport4 port4 0 dc 0 ac 1 portnum 4 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* report the bias
op
let supply_ma = -1000 * i(vsupply)
echo "gm_rollett: vb_gm $&v(vb_gm) V, collector $&v(gm_coll_p) V, supply $&supply_ma mA with the replica"

* sweep with the low-band tuning on, then off
echo "gm_rollett: S-parameters 1 to 60 GHz, low band"
alterparam band=1
reset
sp lin 119 1e9 60e9
wrdata sp_band1.txt all
destroy all
echo "gm_rollett: S-parameters 1 to 60 GHz, high band"
alterparam band=0
reset
sp lin 119 1e9 60e9
wrdata sp_band0.txt all
.endc
.end
