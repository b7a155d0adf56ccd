Gm stage Rollett K below one with the core's routes
===================================================

Symptom
   With the core's own routes from ``spice/dufband_core.spice`` in bench
   ``rollett`` (4 pH and 2 fF on each emitter and base, 6 pH and 3 fF on
   each collector), the Gm stage gave K 0.864 in the low range and 0.877 in
   the high range at 60 GHz, mu 0.994, at ff MOS with hbt bcs, res and cap
   wcs, 1.32 V and -40 C (``fast_cold_slow_passive`` in
   ``benches/crossings.toml``; run of commit 9eedfbf). The locked corners
   still met the row, from 1.219 at ff to 2.172 at ss, against the 1.406 to
   2.429 that the bench without routes had given.

Cause
   The Gm pair's Cbc feeds the collector swing into a base that is not
   grounded: it sits on xfmr_gm's base winding and its route, which are
   inductive. A common-base stage with an inductive base presents a
   negative resistance at its collector that grows with frequency. The
   emitter and base routes add to that inductance inside the gm-boost loop,
   and the slow rppd raises the collector resistor R3, the stage's only
   output loss, at that crossing. With the base held at ground by 10 pF in
   a scratch run, K stayed above 2 to 100 GHz at the same crossing. The
   project's bench had joined xfmr_gm straight to the block and measured
   at the bare collectors, and its crossing run took the fast-transistor,
   slow-passive case at 1.2 V and 27 C only.

Fix
   C5 and C6, 4.2 fF cap_cmim (1.3 by 2 um), join each collector to the
   other side's base, so the antiphase swing cancels the current that Cbc
   feeds into the base. On the extracted Gm stage with the routes, K is at
   least 2.06 from 1 to 60 GHz at the four locked corners and at the four
   crossings of ``benches/crossings.toml``, and at that crossing it stays
   above 1 to 95 GHz. The gain at 26 GHz at ss rose from -3.114 to
   -2.922 dB. The capacitors add to the RF primary's capacitance, so the
   trim's RF code fell by one at three of sixteen points
   (``doc/records/code_search.txt``); at ss and 29.5 GHz it takes code 0,
   whose peak sits at 30.5 GHz, and the gain there is -0.64 dB. DRC and LVS
   are clean.

Other cures tried
   In scratch runs at the crossing, ideal elements, not drawn: R3 cut from
   2.2 to 1.65 kohm gave K 1.37 at 60 GHz but fell below 1 at 65 GHz and
   cost 0.27 dB of gain at ss and 26 GHz, which would raise the noise
   figure by about as much; base resistors of 5 to 20 ohm gave 0.92 to
   0.98; a 200 ohm, 10 fF snubber across the collectors gave 7.4 but cost
   up to 1.2 dB of the bench's S21 at 41 GHz. Without R3 the neutralised
   stage falls below K 1 near 15 GHz, so R3 stays.
