* Coil models
*
* Lumped R, L and K models of the three transformers, which are never drawn.
* Each winding is two halves about its centre tap. The halves of a winding are
* coupled to each other with coil_kh, as the turns of one centre-tapped spiral
* are, so a winding's common mode sees less inductance than its differential
* signal. Each half of one winding couples to both halves of the other, with
* equal and opposite coefficients, so the coupling between windings carries
* the differential signal and cancels for common mode, as in an interleaved
* transformer. Each half's self-inductance is divided by one plus coil_kh and
* each cross coefficient scaled by one plus coil_kh over two, which keeps the
* differential inductance, k and Q of the earlier uncoupled halves exactly.
* Each half has a series resistor that gives the stated Q at the coil's centre
* frequency. The benches read each half's current across that resistor.
*
* Reference plane: a model's terminals are the coil's own ports. The core's
* wiring from there to each block, with its estimated series inductance and
* capacitance, is in spice/dufband_core.spice.

.param coil_pi = 3.14159265

* couple the halves of each winding
* 0.5 is typical of a symmetric octagonal centre-tapped winding.
.param coil_kh=0.5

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
lpri_p pri_p pri_p_r {gm_lpri/(1+coil_kh)}
rpri_p pri_p_r pri_ct {gm_rpri}
lpri_n pri_n pri_n_r {gm_lpri/(1+coil_kh)}
rpri_n pri_n_r pri_ct {gm_rpri}
lsec_p sec_ct sec_p_r {gm_lsec/(1+coil_kh)}
rsec_p sec_p_r sec_p {gm_rsec}
lsec_n sec_ct sec_n_r {gm_lsec/(1+coil_kh)}
rsec_n sec_n_r sec_n {gm_rsec}
kgm_pri lpri_p lpri_n {-coil_kh}
kgm_sec lsec_p lsec_n {-coil_kh}
kgm_pp lpri_p lsec_p {gm_k*(1+coil_kh)/2}
kgm_nn lpri_n lsec_n {gm_k*(1+coil_kh)/2}
kgm_pn lpri_p lsec_n {-gm_k*(1+coil_kh)/2}
kgm_np lpri_n lsec_p {-gm_k*(1+coil_kh)/2}
.ends xfmr_gm

* RF coupled resonator, step-down by six, k 0.38, Q 15 at 33 GHz
* The quad loads the secondary with about 45 ohm a side, so a symmetric pair
* would show one peak. At a sixth of the primary's inductance and six times its
* capacitance the secondary keeps its Q near 1/k, and the upper mode survives as
* a second peak or a broad upper lobe.
.subckt xfmr_rf pri_p pri_n pri_ct sec_p sec_n sec_ct
lpri_p pri_p pri_p_r {rf_lpri/(1+coil_kh)}
rpri_p pri_p_r pri_ct {rf_rpri}
lpri_n pri_n pri_n_r {rf_lpri/(1+coil_kh)}
rpri_n pri_n_r pri_ct {rf_rpri}
lsec_p sec_p sec_p_r {rf_lpri/rf_ratio/(1+coil_kh)}
rsec_p sec_p_r sec_ct {rf_rsec}
lsec_n sec_n sec_n_r {rf_lpri/rf_ratio/(1+coil_kh)}
rsec_n sec_n_r sec_ct {rf_rsec}
krf_pri lpri_p lpri_n {-coil_kh}
krf_sec lsec_p lsec_n {-coil_kh}
krf_pp lpri_p lsec_p {rf_k*(1+coil_kh)/2}
krf_nn lpri_n lsec_n {rf_k*(1+coil_kh)/2}
krf_pn lpri_p lsec_n {-rf_k*(1+coil_kh)/2}
krf_np lpri_n lsec_p {-rf_k*(1+coil_kh)/2}
.ends xfmr_rf

* IF coupled resonator, k 0.13, Q 11 at 8 GHz, winding capacitance 25 fF
* The winding capacitance joins opposite-dotted ends, so it loads the lower
* peak alone and brings the two peaks to one height.
.subckt xfmr_if pri_p pri_n pri_ct sec_p sec_n sec_ct
lpri_p pri_p pri_p_r {if_l/(1+coil_kh)}
rpri_p pri_p_r pri_ct {if_r}
lpri_n pri_n pri_n_r {if_l/(1+coil_kh)}
rpri_n pri_n_r pri_ct {if_r}
lsec_p sec_p sec_p_r {if_l/(1+coil_kh)}
rsec_p sec_p_r sec_ct {if_r}
lsec_n sec_n sec_n_r {if_l/(1+coil_kh)}
rsec_n sec_n_r sec_ct {if_r}
kif_pri lpri_p lpri_n {-coil_kh}
kif_sec lsec_p lsec_n {-coil_kh}
kif_pp lpri_p lsec_p {if_k*(1+coil_kh)/2}
kif_nn lpri_n lsec_n {if_k*(1+coil_kh)/2}
kif_pn lpri_p lsec_n {-if_k*(1+coil_kh)/2}
kif_np lpri_n lsec_p {-if_k*(1+coil_kh)/2}
cwind_p pri_p sec_n {if_cwind}
cwind_n pri_n sec_p {if_cwind}
.ends xfmr_if
