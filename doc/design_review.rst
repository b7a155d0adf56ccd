Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification and the plan. Each row below is a fault that they showed with a
failing case, the fix now in the design, and the test or run that covers it.
R1 to R8 come from the first review, C1 to C4 from a second review of the plan
and the specification. A run named here is one bench of ``signoff/dufband.toml``
unless the row says otherwise.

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
       at every frequency. The crossing runs at 24.25 and 43.5 GHz are not
       built yet and stand in ``signoff/pending``.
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
     - The quad's bases are fed from switched vdd through a PMOS switch in
       dufband_bias, and the tail's reference unit runs with about 0.2 V on its
       drain, like the tail. The quad uses Nx=2 devices for 30 mV less Vbe.
       At ss_cold the tail still carries 3.16 mA with the LO off against
       3.62 mA with it on, for 4 mA intended, so the case stays open
       (``doc/failures/tail_follows_lo.rst``).
     - Bench ``gain`` prints the tail current with the LO off and on at every
       corner; the case stands in ``signoff/pending``.
   * - C2
     - Code 0 with the plan's peak ratio leaves the upper peak short of
       43.5 GHz, worse at high MIM values and after extraction.
     - high
     - Code 0 is set by the top of the range: fixed capacitance was lowered
       until code 0's upper lobe stays within 3 dB of its peak up to 46 GHz at
       tt on the schematic, and the array units were raised to keep code 15
       below 24 GHz. Extracted wiring will lower it, which the drawn core must
       check.
     - Bench ``gain`` at 41 and 43.5 GHz prints the peaks of the chosen code;
       rows gain_41 and gain_43p5.
   * - C3
     - Rows that need the extracted core are judged in a schematic
       configuration, so a wiring loss or a DRC or LVS error would not stop a
       release.
     - high
     - The drawn core gets its own configuration of kind analog that runs the
       gain, mismatch, wake and gain_43p5 rows on the extracted netlist with
       the coils put back.
     - Not built yet: the drawn core and its configuration stand in
       ``signoff/pending``.
   * - C4
     - A band of 1.1 GHz centred on 7.6 GHz passes a full-width bandwidth
       figure while 8.4 GHz is 5 dB down.
     - medium
     - The bandwidth is twice the smaller distance from 8 GHz to the two 1 dB
       edges, and zero when 8 GHz lies outside the band.
     - ``tests/test_meas_bandwidth.py`` (an off-centre band on each side);
       bench ``ifbw``.
