dufband-mixer datasheet
=======================

dufband-mixer is a dual-band down-conversion mixer macro on IHP SG13G2. It
takes RF from 24.25 to 29.5 GHz (low range) or 37 to 43.5 GHz (high range)
at a 100 ohm differential port and gives an 8 GHz IF into 50 ohm, with the
LO 8 GHz below RF. One capacitor-tuned current-to-current coupled resonator
(k = 0.38) between the Gm stage and the switching quad serves both ranges.

Every figure below names where it comes from: the **extracted** core (the
five drawn blocks from their layouts, with the coil models and the core's
route estimates put back, and the IF buffer and the logic as schematics),
the **model** (``model/dufband_mixer.sv`` with parameters from block runs of
the extracted core at the corner) or a **record** made by a make target.


Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - Supply and ground
   * - rf_p, rf_n
     - input
     - 100 ohm differential, AC-coupled on chip
     - RF
   * - lo_p, lo_n
     - input
     - 0 dBm available differential power, 50 ohm a side, AC-coupled on chip
     - LO sine at RF minus 8 GHz
   * - if_out
     - output
     - into 50 ohm, AC-coupled on chip
     - 8 GHz IF, single-ended
   * - iref
     - input
     - 100 uA sunk at 0.40 to 0.53 V; give the source 0.7 V of compliance
     - Bias reference
   * - en
     - input
     - 1.2 V CMOS
     - High: on. Low: every bias and switch off, iref path open
   * - range
     - input
     - 1.2 V CMOS
     - Low: 24.25 to 29.5 GHz. High: 37 to 43.5 GHz
   * - rf_code[3:0]
     - input
     - 1.2 V CMOS
     - RF array code; a larger code lowers both resonator peaks
   * - if_code[3:0]
     - input
     - 1.2 V CMOS
     - IF array code; a larger code lowers the IF response


Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.2 V plus or minus 10 %
   * - Temperature
     - -40 to 85 C
   * - LO
     - 0 dBm available, differential sine, RF minus 8 GHz
   * - Reference
     - 100 uA into iref
   * - Digital drive
     - 1.2 V CMOS; the benches drive each pin through 1 kohm with 50 ps edges
   * - Wake-up
     - Every bias current within 2 % of its final value at most 150 ns after
       en rises


Trimming
--------

Trim the macro once for each RF frequency and corner, with the LO and RF
off:

1. Set ``range`` for the band.
2. Step ``rf_code`` through all 16 codes and keep the one that gives the
   largest IF output, which is the largest current into the quad, at your
   RF frequency.
3. Step ``if_code`` through all 16 codes and keep the one whose 1 dB IF band
   has its middle nearest 8 GHz.

``benches/trim.spice`` does this on the transistors, and ``model/model_tb.sv``
does it on the model (``+trim=1``). At tt, codes 14 to 3 serve the low range
from 24.25 to 29.5 GHz, and the high range runs on code 0, whose upper peak
is at 42 GHz. Every row below is taken after the trim.


Results
-------

.. include:: datasheet_rows.rst

The model's rows: nf_28 is the SSB noise figure at 28 GHz from the model, an
**estimate** from ``.noise`` runs, because ngspice has no periodic noise
analysis: the quad's noise is the average of 16 frozen LO phases. It is
18.2 dB at ss (85 C, 1.08 V), over the 16 dB limit, and met at the other
three corners; ``doc/failures/quad_noise_at_if.rst`` gives the cause and
three attempts. model_agree is the magnitude of the model's gain
minus the transistors' at 28 GHz, at the codes of the transistors' trim.

The logic's rows (ctrl_bench, ctrl_reset, ctrl_slack_slow, ctrl_slack_fast,
ctrl_routed) come from the Verilator bench around the model, the Icarus reset
test and the kit's stock OpenROAD flow at the slow and fast Liberty corners
with a 5 % derate.

The drawn blocks' rows (gm_core_stability to bias_wake_time) come from
``signoff/dufband_core.toml`` on each block's extracted netlist.


Curves
------

.. figure:: plots/gain_codes.png

   Conversion gain against RF for every RF code in both ranges, model, tt
   (``make model-sweep``). The IF code is the model's trim.

.. figure:: plots/if_response.png

   IF response at if_out around 8 GHz, extracted core, tt, bench ifbw with
   RF trimmed for 26 GHz (``make datasheet-runs``). The 1 dB band is 7.46 to
   8.49 GHz.

.. figure:: plots/s11.png

   S11 over both ranges, extracted core, tt, bench s11 with the LO at rest
   (``make datasheet-runs``). The worst is -17.4 dB in the low range and
   -21.7 dB in the high range.

.. figure:: plots/nf_rf.png

   SSB noise figure against RF at the code of most gain, model, tt, an
   estimate from ``.noise`` (``make model-sweep``).

.. figure:: plots/wake.png

   Wake-up of every bias current after en rises, extracted core, tt, bench
   wake (``make datasheet-runs``). The slowest, the Gm stage's collectors,
   is within 2 % after 29.9 ns. The iref branch has the lower panel: as its
   path opens, it peaks at about ten times its final value, and it is within
   2 % after 9.8 ns.

.. figure:: layout/floorplan.png

   Floorplan of the drawn core around the coil terminals (``make layout``,
   ``doc/layout/plot_layout.py``).


Spurious outputs and image
--------------------------

From ``make image`` at tt on the extracted core, recorded in
``doc/records/image_tt.txt``. The image is a tone at RF minus 16 GHz, with
the same LO and codes as the tone at RF. The figures are for the matched
circuit, without device mismatch. Mismatch breaks the balance that cancels
the LO at if_out and raises it above the table, so do not size your IF
filtering from that column.

.. list-table::
   :header-rows: 1

   * - RF
     - Gain
     - Image rejection
     - LO at if_out
     - 2LO at if_out
   * - 26 GHz
     - -0.34 dB
     - 26.9 dB
     - -88.5 dBm
     - -50.6 dBm
   * - 41 GHz
     - +0.51 dB
     - 8.1 dB
     - -97.5 dBm
     - -54.6 dBm

In the high range the image (25 GHz at 41 GHz) lies 7.5 GHz below code 0's
lower peak at 32.5 GHz, so it is rejected by only 8 dB. If your receiver can
put energy at the image frequency, filter it ahead of the macro.


Model accuracy
--------------

``doc/records/model_sweep_tt.txt`` sets the model against the transistors'
gain sweep at tt, each at the transistors' codes. The model reads 0.03 to
0.45 dB low across the low range and 0.6 to 1.6 dB low across the high
range, the most at 37 GHz. The quad's conversion comes from one transient of
the quad block in each range; between those points the frozen LO phases give
its slope, which ``doc/failures/model_frozen_quad.rst`` describes. The model
has no compression, intermodulation or LO leakage.


What was not run
----------------

- No periodic noise analysis: the noise figure is an estimate from ``.noise``
  at frozen LO phases, in the model only.
- OIP3 is taken at tt and 28 GHz only, as the stretch row asks, from two
  tones at -30 dBm read 25 ns after the LO starts, when the bias loops have
  settled. ``doc/records/oip3_levels.txt`` (``make oip3-levels``) gives both
  sides at -36, -30 and -24 dBm a tone, with the products' slopes and the
  floor with the tones off. No compression point was run.
- The case of 3 dB more LO than the 0 dBm of the specification was not run.
- The crossings beyond the locked corners (ff at 85 C and 1.08 V, slow
  transistors against fast passives and the reverse, and ff at -40 C and
  1.32 V against slow passives) run outside CI in ``make crossings``;
  ``doc/records/crossings.txt`` holds their last run, which names its
  commit.
- The curves above, the image and spurs, and the model's sweep come from
  runs made before the tail loop's cascode and the follower's power-down
  switch were added to the bias block, which moved the quad's tail by up to
  +1.5 % at tt and +11.6 % at ss_cold, and before the Gm stage's
  neutralising capacitors, which moved the gain at ss from -3.11 to
  -2.92 dB at 26 GHz and from -4.01 to -4.99 dB at 43.5 GHz (the
  clean-clone runs of commits 98402d6 and 9649646). They were not run
  again.
