Tail current that follows the LO
================================

Symptom
   The review case asks the quad's tail current to stay within 10 % of its
   typical value, the value at tt with the LO off, at every corner with the
   LO on and off. The gain bench prints it from the operating point with the
   LO off (``tail_lo_off_ma``) and as the mean over its DFT window with the
   LO on (``tail_lo_on_ma``). In the whole CI run of commit 0a36670 the tail
   carried 4.27 mA at tt with the LO off and 4.20 mA with it on, and 3.81
   and 3.73 mA at ss_cold (41 GHz): 12.7 % under its typical value. It was
   11.6 % before the tail loop's follower went from 25 to 100 uA
   (``doc/failures/tail_loop_ringing.rst``).

Cause
   The quad's bases sit at vdd less a little, so at ss_cold the emitters,
   and with them the tail's drain, sit near 0.16 V, where the tail's current
   depends on its drain voltage. The replica loop (attempt 3) took the LO's
   share of that out. What it left is its own PMOS pair. The loop makes the
   replica finger, and 40 times over the tail, carry what ``Mloop_copy``
   sources into ``tail_sense``, and that node sits one follower
   gate-to-source voltage above ``vg_loop``. At ss_cold it sits at 0.93 V,
   so the copy runs with 0.15 V across it while its diode ``Mloop_diode``
   runs at its own 0.51 V. The pair is at the knee of its output curve
   there: a DC sweep of the pair at ss_cold gives 92.7 uA from the copy at
   0.15 V, against the diode's 100 uA. At tt the copy runs at 0.47 V
   against the diode's 0.44 V and gives 100.3 uA; at ff at 0.62 V against
   0.42 V and 102.4 uA. So the copy alone puts the tail at ss_cold 7.5 %
   under tt. The follower at 100 uA raised ``tail_sense`` by about 50 mV at
   ss_cold, took the copy from about 0.2 to 0.15 V, and cost the last
   1.8 %.

Attempts
   #. Nx=2 quad devices, for about 30 mV less Vbe: 3.16 mA off and 3.62 mA
      on at ss_cold, on the schematic. Kept, because the gain rose by 2 to
      3 dB at every corner.
   #. Twice the width in the tail and in the bias block's reference unit,
      for a lower saturation voltage at the same current: 3.21 and 3.83 mA
      at ss_cold and 4.27 and 4.79 mA at tt. Worse, and reverted.
   #. A replica loop (kept). One tail finger, ``Mreplica`` in dufband_quad,
      runs at the quad's own emitter voltage: a replica pair of npn13G2 on
      the quad's bases sets its drain, and a 640 ohm rppd drops the Vbe that
      the replica saves at a tenth of the quad's current density. The bias
      block forces 100 uA through it with a PMOS source into the replica
      collectors and drives its gate, and the 40-finger tail's gate, from a
      source follower. The LO then moved the tail by 0 to 2 % instead of
      9 to 15 %, and its mismatch sigma was 2.0 % (``make mismatch``, 24
      samples at tt), but with the LO on at ss_cold it stayed 11.6 % under
      its typical value, 12.7 % once the follower ran at 100 uA.
   #. A cascode that holds the loop diode's drain near the copy's
      (``Mloop_cascode``, 320u/0.2u in 32 fingers of 10 um, gate on
      ``reference``). It sits between ``Mloop_diode``'s drain, now
      ``loop_drain``, and ``loop_gate``, and holds that drain one PMOS
      gate-to-source voltage above ``reference``, where the copy's drain
      sits one follower gate-to-source voltage above ``vg_loop``. At ss_cold
      ``loop_drain`` sits at 0.97 V against ``tail_sense`` at 0.94 V, so the
      pair copies at nearly equal drain voltages; at tt and ff the cascode
      runs in triode and the diode keeps its own gate-to-source voltage. The
      tail and the LO-on step met every aim (table below), but power-down
      rose from 1.743 to 1.781 uA at ff and 85 C: in power-down the cascode
      is on with its gate at 0 V and its channel at vdd, and its gate oxide
      passes 42 nA (a DC run of the device alone at ff and 85 C). Not kept
      alone.
   #. Attempt 4 with a PMOS switch in the follower's drain
      (``Mfollower_on``, 20u/0.35u, gate on ``bias_en_n``), kept. In
      power-down the follower leaked 0.59 uA at ff and 85 C, the largest
      share of the row; stacked on the off switch it leaks a few nA, and
      power-down falls to 1.198 uA. The switch drops under 40 mV at 100 uA,
      and the follower stays saturated.

   Each attempt ran on the extracted core, with zero DRC errors and an LVS
   match of the bias block (``signoff run signoff/dufband_core.toml --only
   drc,lvs``). The tail comes from the gain bench at 28 and 41 GHz, the
   step from 24 ns runs of the gain bench at 28 GHz (``make tail-step``,
   ``doc/records/tail_step.txt``), power-down from bench pd at ff and 85 C,
   and the wake times from bias_wake (``signoff/dufband_core.toml``) and
   wake at ss. Attempt 4 was not run in the wake bench, because its
   power-down had already failed.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Before
        - Attempt 4
        - Attempt 5
      * - tail at tt, LO off, mA
        - 4.274
        - 4.341
        - 4.340
      * - tail at ss_cold, LO off, mA
        - 3.813
        - 4.260
        - 4.257
      * - tail at ss_cold, LO on, 28 and 41 GHz, mA
        - 3.75 at 28 GHz (24 ns run), 3.73 at 41 GHz (CI)
        - 4.182 and 4.165
        - 4.178 and 4.160
      * - worst tail against tt with the LO off
        - -12.7 % (ss_cold, LO on)
        - -4.1 % (ss_cold, LO on)
        - -4.2 % (ss_cold, LO on) and +6.2 % (ff, LO off)
      * - LO-on step at ff: highest and lowest 1 ns window, from 0.1 %
        - +15.0 % (0 to 1 ns), -1.01 % (4 to 5 ns), from 8 ns
        - +14.9 %, -1.01 % (4 to 5 ns), from 7 ns
        - +15.0 %, -1.11 % (4 to 5 ns), from 7 ns
      * - LO-on step at ss_cold: highest and lowest 1 ns window, from 0.1 %
        - +19.3 % (0 to 1 ns), -0.77 % (5 to 6 ns), from 9 ns
        - +18.0 %, -0.60 % (5 to 6 ns), from 9 ns
        - +18.1 %, -0.72 % (5 to 6 ns), from 9 ns
      * - gain in the CI window against the settled gain, ff and ss_cold
        - -0.017 and -0.014 dB
        - -0.017 and -0.014 dB
        - -0.018 and -0.015 dB
      * - power-down at ff and 85 C, uA
        - 1.743
        - 1.781
        - 1.198
      * - bias_wake_time at ss, ns
        - 34.2 (CI)
        - 38.1
        - 38.1 (32.8 to 36.1 at the other corners)
      * - wake at ss, ns
        - 33.7 (CI)
        - not run
        - 37.7

   With attempt 5 the tail carries, with the LO off and then on at 28 and
   41 GHz: 4.340 and 4.268 mA at tt (28 GHz only), 4.193, 4.152 and
   4.142 mA at ss, 4.257, 4.178 and 4.160 mA at ss_cold, and 4.611, 4.529
   and 4.520 mA at ff. Every figure lies within 6.2 % of 4.340 mA. The
   gain at ss rose by 0.03 dB at 28 GHz and 0.08 dB at 41 GHz, and at
   ss_cold by 0.085 dB at 28 GHz. The figures before come from the CI
   run of commit 0a36670 and, for the step, from
   ``doc/records/tail_step.txt`` as committed in 708c7a3, run on commit
   5742e12; both have the same circuit.

   Three other forms were set against these on the schematic bias block
   alone, at the operating point or in the bias_wake and pd decks, and
   were not carried to the layout:

   * The cascode's gate on ``vg_loop``, which tracks the copy's drain more
     closely. It closes a positive loop through the diode: a DC sweep of
     the loop broken at ``vg_loop`` found three equilibria at ss_cold with a
     160 um cascode, one of them a 11.2 mA tail with ``loop_gate`` at
     0.08 V, and with a 320 um cascode the second crossing came within
     42 mV. The gate on ``reference`` is outside the loop.
   * The cascode's gate switched, a pass from ``reference`` that opens in
     power-down and a PMOS that pulls the gate to vdd. It removes the
     42 nA, but its two stacked 1 um passes still leak 0.5 nA, and while
     they discharge the gate after ``bias_en`` rises the diode is cut off
     and ``loop_gate`` falls: the bias took 72 ns to wake at ss.
   * A follower of lower gate-to-source voltage. At ss_cold and 100 uA,
     its body effect costs 37 mV, twice its width would save 21 mV and four
     times 40 mV, which moves the copy by 1 to 2 % of the 7.5 %, with off
     leakage in proportion to the width.

   The loop gain bench of row tail_loop_margin (``benches/tail_loop.sp`` as
   committed in d25b198, broken at ``tail_sense``, LO off) gives with
   attempt 5 a phase margin of 68.6, 69.7, 76.4 and 69.0 degrees at tt, ss,
   ss_cold and ff, with the crossover at 116, 91, 121 and 153 MHz, against
   69.4, 70.7, 75.9 and 70.3 degrees and 119, 93, 122 and 156 MHz before.
   Attempt 4 was not run in it.

Status
   Met on the gain bench at every corner, with the LO on and off, by
   attempt 5, and the case has left ``signoff/pending``. Under mismatch
   (``make mismatch``, 24 samples at tt and 26 GHz, on the cascode) the
   tail's sigma is 1.6 % with the LO off and on
   (``doc/records/mismatch_tt_26.txt``). The remaining spread is the copy at
   ff, which runs at 0.62 V against the diode's 0.42 V while the cascode is
   in triode.

Known margin
   At ss_cold the pair copies at its knee, so the tail there hangs on the
   cascode's gate-to-source voltage. With the LO off (bench ``tail_loop``'s
   operating point, on the schematic bias block) the tail at ss_cold is
   4.26 mA with the cascode's 32 fingers of 10 um, 5.06 mA with 16 fingers
   of 20 um and 11.2 mA with 8 fingers of 40 um, where the diode's drain
   comes too close to vdd. The layout script and the schematic say so
   beside the device. The skewed MOS corners at the same supply and
   temperature keep it: 4.38 mA with fast NMOS and slow PMOS, 4.24 mA with
   slow NMOS and fast PMOS, and 4.24 mA at ss_cold with the fast passives
   and HBTs (the extracted core, from a scratch configuration of those three
   corners that is not committed), against 4.11, 4.02 and 3.80 mA before
   the cascode.
