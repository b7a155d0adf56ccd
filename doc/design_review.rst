Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification and the plan. Each row below is a fault that they showed with a
failing case, the fix now in the design, and the test or run that covers it.
R1 to R8 come from the first review, C1 to C4 from a second review of the plan
and the specification, D1 to D5 from a review of the first landing, L1 to L5
from a review of the plan for drawing the core, M1 to M3, M7, N3 and N4
from a review of the model landing and of the plan that followed it, and S1,
S2, S4, S5, T1 and T5 from a review of the verification-cost landing and of
the plan for the tail loop and the IF buffer. G1 was found in a crossing
run, I1 in a review of the datasheet and K1 in a part-by-part check of the
kit's latch-up rules. A run named here is one bench of
``signoff/dufband.toml`` unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The HBT quad loads the RF resonator's secondary with 26 to 55 ohm a
       side. A symmetric secondary then has a loaded Q under 1/k and shows one
       peak, so 26 and 41 GHz are both missed.
     - high
     - xfmr_rf steps down by six: the secondary has a sixth of the primary's
       inductance and about six times its capacitance. The trim picks the code
       with the largest current into the quad at the test frequency.
     - Bench ``gain`` prints the chosen code and the peaks of its sweep; rows
       convert, gain_26 and gain_41.
   * - R2
     - Without a tail, the LO rectifies at the quad's bases, the quad draws
       7 to 11 mA and its input resistance moves with the LO.
     - high
     - An sg13_lv tail sink at the secondary's centre tap, mirrored from the
       bias, carrying 4 mA at tt (raised from the planned 2 mA to hold the
       gain at ss). The LO reaches the bases through a capacitive divider at
       about 0.19 V a side.
     - Bench ``gain`` prints the tail current with the LO off and on; row power.
   * - R3
     - Both gate sets of the IF buffer at the coil's centre-tap level put the
       common-source device in triode and cost 3.9 dB of gain.
     - high
     - The follower gate is AC-coupled through cap_cmim and biased through
       rppd at vdd, which at ss_cold is the only level that leaves the
       common-source device its margin; the common-source gate takes a
       replica's level at the centre tap through 2.2 kohm.
     - Block bench ``benches/blocks/ifbuf_block.sp`` prints every stack
       device's saturation margin at five corners; rows convert and if_bw.
   * - R4
     - A base starting at vss settles to 2 % of its current in 7.5 time
       constants, and rhigh grows at the slow cold corner, so wake-up reaches
       185 to 310 ns.
     - high
     - Every timing RC uses rppd, each pole at most 12 ns at tt and 8 ns where
       two are in series.
     - Bench ``wake`` names the slowest current; row wake at every corner.
   * - R5
     - An array on the primary alone moves the two peaks by 1.08 to 1.14
       times, where the ranges need 1.2.
     - high
     - dufband_rfarray has a bank on each winding, scaled by the inductance
       ratio and switched by the same code.
     - Rows convert_tt and gain_41; the trim print of bench ``gain``.
   * - R6
     - The MIM corners move every peak by 5 %, so with a capacitance ratio of
       1.48 the range ends are missed at ss and ff.
     - medium
     - A capacitance ratio above 1.7 on each winding, with code 0 above the
       top of the range and code 15 below its bottom at tt.
     - Rows gain_41 and gain_43p5 at their corners; ``make gain-sweep`` at tt
       (``doc/records/gain_sweep_tt.txt``), where the high range runs on code 0
       at every frequency; ``make crossings`` at 24.25 and 43.5 GHz at the
       three crossings beyond the locked corners
       (``doc/records/crossings.txt``).
   * - R7
     - A quad at rest cancels any AC drive from the RF or LO port at its IF, so
       an IF code chosen from such a sweep is numerical residue.
     - high
     - The IF trim injects an AC-only differential current into xfmr_if's
       primary through two 100 kohm bench resistors, which are opened before
       the transient.
     - ``benches/trim.spice``, run first by every whole-macro bench, which
       prints the IF code and its peaks.
   * - R8
     - RF tones spread around 26 GHz with a fixed LO count the RF coil's slope
       as IF roll-off.
     - medium
     - RF is held at 26 GHz; the IF shape comes from the IF injection after
       the 26 GHz trim.
     - Bench ``ifbw``; row if_bw. ``make ifbw-lo`` repeats it with
       LO-stepped transients at tt and records both figures in
       ``doc/records/ifbw_lo_stepped.txt``.
   * - C1
     - At ss_cold the quad's bases would need to sit above the supply, and the
       tail would fall into triode, so the quad's current would follow the LO.
     - high
     - The quad's bases are fed from switched vdd, the quad uses Nx=2 devices,
       and the tail's gate comes from a replica loop: one tail finger runs at
       the quad's own emitter voltage, set by a replica pair on the quad's
       bases, and the bias forces 100 uA through it. The LO moves the tail
       by 0 to 2 %. A cascode now holds the loop diode's drain at its copy's,
       which at ss_cold ran at its knee, so the tail stays within 4.2 % of
       its typical value there with the LO on, and within 6.2 % at every
       corner (``doc/failures/tail_follows_lo.rst``, attempt 5).
     - Bench ``gain`` prints the tail current with the LO off and on at every
       corner.
   * - C2
     - Code 0 with the plan's peak ratio leaves the upper peak short of
       43.5 GHz, worse at high MIM values and after extraction.
     - high
     - Code 0 is set by the top of the range. After drawing, the RF array's
       fixed capacitors on the primary were removed and the secondary's cut
       to 15 fF, so that code 0 with its drawn wiring sits at 40.6 and
       240 fF, against 40.7 and 259 fF on the schematic before drawing.
     - Rows gain_41 and gain_43p5 on the extracted core; the bank rows of
       ``signoff/dufband_core.toml``.
   * - C3
     - Rows that need the extracted core are judged in a schematic
       configuration, so a wiring loss or a DRC or LVS error would not stop a
       release.
     - high
     - ``signoff/dufband_core.toml`` (kind analog) checks DRC, LVS and
       extraction of the five drawn blocks and holds a row on each, and
       ``signoff/dufband.toml`` simulates their extracted netlists with the
       coils put back for every whole-macro row.
     - Both configurations in ``make test``.
   * - C4
     - A band of 1.1 GHz centred on 7.6 GHz passes a full-width bandwidth
       figure while 8.4 GHz is 5 dB down.
     - medium
     - The bandwidth is twice the smaller distance from 8 GHz to the two 1 dB
       edges, and zero when 8 GHz lies outside the band.
     - ``tests/test_meas_bandwidth.py`` (an off-centre band on each side);
       bench ``ifbw``.
   * - D1
     - The bench's reference mirror delivered 88 to 90 uA instead of 100 uA,
       because its diode and output sat at different drain voltages.
     - medium
     - ``benches/reference.spice`` is a wide-swing cascode mirror: 100.0 to
       100.3 uA for pin voltages from 0 to 0.70 V at tt, ss and ff, -40 to
       85 C (``doc/failures/bench_reference_short.rst``).
     - ``iref_ua`` printed by benches ``gain`` and ``wake``.
   * - D2
     - Every bias current set by a ratio of two npn13G2 instances spreads by
       about 14 % under mismatch, and the quad tail, the Gm bias and the
       buffer's reference each ran through one.
     - high
     - The tail's reference comes from iref through MOS alone, and the Gm
       replica is four separately drawn units. The sigma budget is in
       ``doc/failures/bias_mismatch_spread.rst``.
     - The tail current printed with each mismatch sample; ``make mismatch``
       (``doc/records/mismatch_tt_26.txt``, 24 samples at tt on the loop's
       cascode: sigma 1.6 %).
   * - D3
     - The coil models left common mode undefined, so the quad's 2LO common
       mode could swing its collectors into saturation.
     - high
     - Each winding's halves are coupled and the coupling between windings
       cancels for common mode, with the differential L, k and Q kept. The
       quad's IF capacitance is drawn as two capacitors to vss, a path for
       the 2LO common mode (``doc/failures/coil_common_mode.rst``).
     - ``lo_if_dbm``, ``lo2_if_dbm`` and ``quad_vcb_min_v`` printed by bench
       ``gain``; row quad_vcb_min of ``signoff/dufband_core.toml``.
   * - D4
     - The high range runs on code 0's upper skirt, which the drawn wiring
       pulls down.
     - medium
     - The RF array's fixed capacitance was lowered by what the wiring adds,
       and its switches were redrawn with wider fingers to keep the ratio and
       Q (``doc/failures/rf_single_peak.rst``).
     - Rows gain_41 and gain_43p5 on the extracted core.
   * - D5
     - Every log prints "The temperature limiting function received NaN".
     - low
     - The npn13G2's self-heating at exactly zero bias on the first Newton
       iteration prints it; no figure depends on it
       (``doc/failures/temperature_nan.rst``).
     - The note's single-device decks.
   * - L1
     - Redrawing the tail's MOS unit leaves the HBT ratio that sets the
       spread.
     - high
     - The sigma budget came first; the fix removes the HBT ratio from the
       tail and averages the Gm replica. D2 and C1 are recorded as separate
       attempts.
     - ``doc/records/mismatch_tt_26.txt``.
   * - L2
     - Magic extracts no inductance, cap_cmim carries none, and the blocks are
       joined by hand-written SPICE, so the extracted high range would be
       optimistic.
     - high
     - ``spice/dufband_core.spice`` gives every RF route its series
       inductance and capacitance from the floorplan, and each RF bank its
       plate and feed inductance from the kit's cap_rfcmim model. The coil
       models state their reference plane.
     - Rows gain_41 and gain_43p5 on the extracted core.
   * - L3
     - Block rows that cannot hold at four corners: peaks of codes 0 and 15,
       the open tail case, a quad bench with open coil ports.
     - medium
     - The block rows are the bank's capacitance ratio and Q, the Gm stage's
       Rollett K, the quad's least collector-to-base voltage in both coils and
       the bias settling.
     - The rows of ``signoff/dufband_core.toml``.
   * - L4
     - The extracted netlist has one device a finger, which could make CI's
       gain runs too slow.
     - medium
     - DC devices and the RF switches are drawn with fewer, wider fingers,
       and one extracted gain run at ss_cold was timed before the rows
       switched.
     - The CI time in the README.
   * - L5
     - A crossing corner in the main configuration puts every locked row
       there, and crossings on the schematic no longer describe the design.
     - medium
     - The crossings run from ``benches/crossings.toml``, which includes the
       main configuration, on the extracted design.
     - ``make crossings`` (``doc/records/crossings.txt``).
   * - M1
     - CI took 41 to 44 minutes on 8 cores and about 27,700 CPU-seconds; a
       gain run on the extracted core cost 7 to 8 minutes of a core. On a
       2-core machine the 120-minute cap cannot hold.
     - high
     - Each transient's step scales with its RF period and its window ends
       2 ns after a 3 ns settling time, the trim searches the codes instead of
       sweeping them, the bias block's switches and its Mquad_on are drawn in
       fewer, wider fingers, and the model bench runs only what the model
       reads. No row, corner, sample or fault is dropped.
     - The whole ``.ci/run`` timed under ``/usr/bin/time`` on 8 cores, in the
       README's section Verification cost, with
       ``doc/records/verification_cost.txt``. No run under ``taskset -c 0,1``
       has been made here. The design review, section Review of the
       verification-cost landing, gives one of commit c8a34ae: 8,710
       CPU-seconds and 75.4 minutes. The budget stays in ``signoff/pending``
       as verification_cost.
   * - M2
     - ``make sim`` started eight ngspice runs (the typical run and seven
       mismatch samples), each 7 to 8 minutes of a core.
     - medium
     - ``make sim`` installs the Python packages, runs the typical conversion
       at 28 GHz alone in one process and prints a short summary.
     - ``make sim`` on a clean clone, timed in the README.
   * - M3
     - The gain, oip3, pd and LO-stepped IF decks set ``option method=gear``
       in ``.control`` before ``reset``, which drops it.
     - medium
     - Every deck sets its method and tolerance with ``.options`` in its
       netlist.
     - ``doc/records/step_study.txt`` (``make step-study``).
   * - M7
     - The model bench stopped each block run after 10 minutes of wall time;
       with other simulations on the machine the noise runs passed it and
       model_agree and nf_28 gave no value. The clean-clone run of the landed
       commit failed so at every corner, on a machine loaded by other runs.
     - high
     - No bench or script has a wall-clock limit; signoff's ``minutes`` is
       the one time-out, at least three times the longest run measured on
       two cores.
     - The clean-clone ``.ci/run`` on 8 cores, in which the model bench gives
       nf_28 and model_agree at every corner. No run under
       ``taskset -c 0,1`` has been made here; the one in the design review,
       section Review of the verification-cost landing, exited 0 with the same
       verdicts. The two-core budget stays in ``signoff/pending`` as
       verification_cost.
   * - N3
     - The tail's replica loop rang for about 17 ns after the LO started, so
       a window 3 to 7 ns after an operating point with the LO off was
       settled only by chance, and a shorter run could not be checked.
     - medium
     - The loop's follower runs at 100 uA instead of 25 uA
       (``doc/failures/tail_loop_ringing.rst``). The study's reference starts
       its window 12 ns after the LO, and the gain bench's 2 ns window after
       3 ns reads the tail within 0.15 % of it.
     - ``doc/records/step_study.txt`` at ss_cold.
   * - N4
     - Gear integration lowers every tank by about (2 pi f h)^2 / 3 in the
       transient but not in the AC trim, and the high range rides code 0's
       skirt.
     - medium
     - The gain bench integrates with the trapezoidal rule at 2 pi f h = 0.13:
       gear at that step read the tail 4 % and the gain 0.25 dB low at 43.5
       GHz and ss. The intercept integrates with the trapezoidal rule too
       (row S2): gear at 0.13, read settled, put its sides 1.5 dB high and
       0.9 dB low.
     - ``doc/records/step_study.txt`` at ss and 43.5 GHz.
   * - S1
     - The tail's replica loop is a feedback amplifier, and no run showed its
       stability. When the LO starts, the tail steps 15 % (ff) and 19 %
       (ss_cold) high and undershoots by about 1 % at 4 to 6 ns. The
       follower at 100 uA also cost 1.8 % of tail current at ss_cold, and
       the open tail case moved from 11.6 % to 12.7 %.
     - medium
     - Bench ``tail_loop`` gives the loop's phase margin from Tian's loop
       gain with the LO off, and row tail_loop_margin holds it to 45 degrees
       at every corner. The loop's PMOS copy ran at its knee at ss_cold, so
       ``Mloop_cascode`` now holds the diode's drain at the copy's, and a
       switch in the follower's drain pays for the cascode's gate leakage in
       power-down. The tail at ss_cold with the LO on is within 4.2 % of
       tt, and power-down falls to 1.2 uA.
     - Row tail_loop_margin; ``doc/records/tail_step.txt``
       (``make tail-step``) at ff and ss_cold;
       ``doc/failures/tail_follows_lo.rst``; the tail figures of bench gain.
   * - S2
     - The intercept was read 3 ns after the LO started, and the 10 ns
       window's product bins held the loops' residual settling: the lower
       side read 7 dB high.
     - medium
     - The oip3 bench reads its window 25 ns after the LO starts, with the
       trapezoidal rule at 2 pi f h = 0.13, and prints both sides. A window
       from 20 ns still read each side 0.3 dB off one from 35 ns.
     - Row oip3; ``doc/records/step_study.txt`` (the intercept's variants)
       and ``doc/records/oip3_levels.txt`` (``make oip3-levels``): both
       sides at three tone levels, the products' slopes and the floor with
       the tones off.
   * - S4
     - Records and notes described runs that were not made or an earlier
       design: the tail's mismatch sigma, the tail note's 11.6 %, rows M1
       and M7 naming a two-core run, the lower OIP3 side, and the crossings
       that the datasheet quotes.
     - medium
     - ``make mismatch`` and ``make crossings`` ran again on the design with
       the loop's cascode, and their records name the commit. The tail note
       gives the current figures, rows M1 and M7 say that no two-core run
       was made here, and the intercept's record gives both sides.
     - ``doc/records/mismatch_tt_26.txt``, ``doc/records/crossings.txt``,
       ``doc/records/oip3_levels.txt`` and this table.
   * - S5
     - The trim's search halves the codes on the assumption of one best RF
       code.
     - low
     - None needed. The search chose the same code as a sweep of all
       sixteen at 24.25, 29.5, 37 and 43.5 GHz at every corner.
     - ``doc/records/code_search.txt`` (``make code-search``).
   * - T1
     - A break at ``vg_tail`` measures no loop, and a post script that read
       the phase at the closest approach would print a margin and pass.
     - high
     - The loop is broken at a pin of the quad. A break at ``vg_loop`` leaves
       a second path closed: the tail's current moves the quad's base
       current, the shared bases move the replica pair, and the pair moves
       ``tail_sense``. That path feeds back positively with a gain of about
       1.1 at ss, so there the loop gain at ``vg_loop`` sits at -180 degrees
       at low frequency and its open loop has a right-half-plane pole. The
       row's break is therefore at ``tail_sense``, where both paths open, and
       ``vg_loop`` is the cross-check: within 0.6 degrees at tt, ss_cold and
       ff, refused at ss. The post script fails on a loop gain that never
       crosses 0 dB, a low-frequency gain under 20 dB or positive feedback
       at low frequency.
     - ``tests/test_meas_loop.py`` (a two-pole loop of known margin, one that
       never crosses, a swapped sign);
       ``doc/records/tail_loop_crosscheck.txt``
       (``make tail-loop-crosscheck``).
   * - T5
     - A lower follower current would restore the tail's 1.8 % but slow the
       loop to about 40 ns of settling.
     - medium
     - The follower keeps its 100 uA, and the tail is restored at the copy's
       drain. With the cascode the tail stays within 0.1 % of its final
       value from 7 ns at ff and 9 ns at ss_cold, and the gain bench's window
       reads the gain within 0.02 dB of the settled gain at both.
     - ``doc/records/tail_step.txt`` (``make tail-step``).
   * - G1
     - With the core's Gm routes, K fell to 0.864 at ff, slow passives,
       1.32 V, -40 C.
     - medium
     - C5 and C6 cancel Cbc's current into the inductive base.
     - Bench ``rollett``, routes included; ``make crossings``.
   * - I1
     - The spur table's LO at if_out is from the matched circuit, yet the
       datasheet did not say so; device mismatch raises it.
     - low
     - The datasheet says the table is for the matched circuit.
     - Documents only; no run.
   * - K1
     - With a vss tap below the bias block's NMOS row alone, the gate ends of
       its 20 um fingers lie 20.45 um from a tie, past the 20 um of the kit's
       rule LU.b, at 22 places. The kit's main deck passes them, because it
       judges a whole Activ shape by its nearest part.
     - high
     - A second vss tap runs above the NMOS row's gate bars, strapped to the
       lower tap on Metal1 at the west edge
       (``doc/failures/bias_substrate_tie_reach.rst``).
     - ``make tie-check`` (``layout/check_ties.py``, LU.b part by part on
       every drawn block), in ``make test``;
       ``tests/test_check_ties.py``; DRC and LVS in
       ``signoff/dufband_core.toml``.
