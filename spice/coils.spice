* Coil models
*
* Lumped R, L and K models of the three transformers, which are never drawn.
* Each winding is two halves about its centre tap, so the half circuit sees
* one half. The halves of one winding are not coupled to each other, which is
* exact for the differential signal and only approximate for common mode.
* Each half has a series resistor that gives the stated Q at the coil's centre
* frequency. The benches read each half's current across that resistor.

.param coil_pi = 3.14159265

* set the coil values once, for the models and the benches
.param gm_lpri=0.45n gm_lsec=0.15n gm_k=0.6 gm_q=15 gm_fq=33e9
.param rf_lpri=0.2n rf_ratio=6 rf_k=0.38 rf_q=15 rf_fq=33e9
.param if_l=0.6n if_k=0.13 if_q=11 if_fq=8e9 if_cwind=25f
.param gm_rpri={2*coil_pi*gm_fq*gm_lpri/gm_q} gm_rsec={2*coil_pi*gm_fq*gm_lsec/gm_q}
.param rf_rpri={2*coil_pi*rf_fq*rf_lpri/rf_q} rf_rsec={2*coil_pi*rf_fq*rf_lpri/rf_ratio/rf_q}
.param if_r={2*coil_pi*if_fq*if_l/if_q}

* Gm boost transformer, emitter winding to base winding, Q 15 at 33 GHz
* The base winding is wound the other way, so the base moves against the
* emitter and the stage's gm rises by one plus n k.
.subckt xfmr_gm pri_p pri_n pri_ct sec_p sec_n sec_ct
lpri_p pri_p pri_p_r {gm_lpri}
rpri_p pri_p_r pri_ct {gm_rpri}
lpri_n pri_n pri_n_r {gm_lpri}
rpri_n pri_n_r pri_ct {gm_rpri}
lsec_p sec_ct sec_p_r {gm_lsec}
rsec_p sec_p_r sec_p {gm_rsec}
lsec_n sec_ct sec_n_r {gm_lsec}
rsec_n sec_n_r sec_n {gm_rsec}
kgm_p lpri_p lsec_p {gm_k}
kgm_n lpri_n lsec_n {gm_k}
.ends xfmr_gm

* RF coupled resonator, step-down by six, k 0.38, Q 15 at 33 GHz
* The quad loads the secondary with about 45 ohm a side, so a symmetric pair
* would show one peak. At a sixth of the primary's inductance and six times its
* capacitance the secondary keeps its Q near 1/k, and the upper mode survives as
* a second peak or a broad upper lobe.
.subckt xfmr_rf pri_p pri_n pri_ct sec_p sec_n sec_ct
lpri_p pri_p pri_p_r {rf_lpri}
rpri_p pri_p_r pri_ct {rf_rpri}
lpri_n pri_n pri_n_r {rf_lpri}
rpri_n pri_n_r pri_ct {rf_rpri}
lsec_p sec_p sec_p_r {rf_lpri/rf_ratio}
rsec_p sec_p_r sec_ct {rf_rsec}
lsec_n sec_n sec_n_r {rf_lpri/rf_ratio}
rsec_n sec_n_r sec_ct {rf_rsec}
krf_p lpri_p lsec_p {rf_k}
krf_n lpri_n lsec_n {rf_k}
.ends xfmr_rf

* IF coupled resonator, k 0.13, Q 11 at 8 GHz, winding capacitance 25 fF
* The winding capacitance joins opposite-dotted ends, so it loads the lower
* peak alone and brings the two peaks to one height.
.subckt xfmr_if pri_p pri_n pri_ct sec_p sec_n sec_ct
lpri_p pri_p pri_p_r {if_l}
rpri_p pri_p_r pri_ct {if_r}
lpri_n pri_n pri_n_r {if_l}
rpri_n pri_n_r pri_ct {if_r}
lsec_p sec_p sec_p_r {if_l}
rsec_p sec_p_r sec_ct {if_r}
lsec_n sec_n sec_n_r {if_l}
rsec_n sec_n_r sec_ct {if_r}
kif_p lpri_p lsec_p {if_k}
kif_n lpri_n lsec_n {if_k}
cwind_p pri_p sec_n {if_cwind}
cwind_n pri_n sec_p {if_cwind}
.ends xfmr_if
