* dufband mixer macro
*
* The drawn core with the three coil models put back. This is the block a
* receiver instantiates.

.subckt dufband_mixer vdd vss rf_p rf_n lo_p lo_n if_out iref en range
+ rf_code0 rf_code1 rf_code2 rf_code3 if_code0 if_code1 if_code2 if_code3

xcore vdd vss rf_p rf_n lo_p lo_n if_out iref en range
+ rf_code0 rf_code1 rf_code2 rf_code3 if_code0 if_code1 if_code2 if_code3
+ gm_emit_p gm_emit_n gm_base_p gm_base_n vb_gm
+ rf_pri_p rf_pri_n rf_sec_p rf_sec_n rf_tail
+ if_pri_p if_pri_n if_sec_p if_sec_n vcs
+ dufband_core

* emitters return to vss, bases take vb_gm at the centre tap
xgmcoil gm_emit_p gm_emit_n vss gm_base_p gm_base_n vb_gm xfmr_gm

* Gm collectors from vdd, quad tail at the secondary's centre tap
xrfcoil rf_pri_p rf_pri_n vdd rf_sec_p rf_sec_n rf_tail xfmr_rf

* quad collectors from vdd, buffer bias at the secondary's centre tap
xifcoil if_pri_p if_pri_n vdd if_sec_p if_sec_n vcs xfmr_if

.ends dufband_mixer
