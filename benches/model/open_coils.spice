* dufband mixer with its RF and IF coils opened
*
* The macro of spice/dufband_mixer.spice with xfmr_rf and xfmr_if taken out,
* so that a deck can measure each block's admittance at the coil terminals.
* Each terminal keeps its DC path to the centre tap through a 1 H choke, which
* is open at every frequency that the model uses. xfmr_gm stays, because the
* Gm stage's input transformer belongs to the stage.

.subckt dufband_mixer vdd vss rf_p rf_n lo_p lo_n if_out iref en range
+ rf_code0 rf_code1 rf_code2 rf_code3 if_code0 if_code1 if_code2 if_code3

xcore vdd vss rf_p rf_n lo_p lo_n if_out iref en range
+ rf_code0 rf_code1 rf_code2 rf_code3 if_code0 if_code1 if_code2 if_code3
+ gm_emit_p gm_emit_n gm_base_p gm_base_n vb_gm
+ rf_pri_p rf_pri_n rf_sec_p rf_sec_n rf_tail
+ if_pri_p if_pri_n if_sec_p if_sec_n vcs
+ dufband_core

* keep the Gm stage's input transformer
xgmcoil gm_emit_p gm_emit_n vss gm_base_p gm_base_n vb_gm xfmr_gm

* hold the RF coil terminals at their centre taps
lchoke_rf_pri_p rf_pri_p vdd 1
lchoke_rf_pri_n rf_pri_n vdd 1
lchoke_rf_sec_p rf_sec_p rf_tail 1
lchoke_rf_sec_n rf_sec_n rf_tail 1

* hold the IF coil terminals at their centre taps
lchoke_if_pri_p if_pri_p vdd 1
lchoke_if_pri_n if_pri_n vdd 1
lchoke_if_sec_p if_sec_p vcs 1
lchoke_if_sec_n if_sec_n vcs 1

.ends dufband_mixer
