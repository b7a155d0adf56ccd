Bias currents spread by HBT mismatch
====================================

Symptom
   Eight mismatch samples at tt gave quad tail currents from 3.47 to
   4.75 mA with the LO off, and the gain at 26 GHz followed the tail.

Cause
   The kit draws each npn13G2 instance's area with a 10 % sigma, whatever
   its Nx, so every current set by the ratio of two HBT instances spreads by
   about 14 %. The tail's reference ran through such a ratio (the reference
   diode and its copy), and so did the Gm bias (its replica against the
   pair) and the IF buffer's (an HBT copy of the reference).

Sigma budget
   Taken from the kit's mismatch cards: sg13_lv NMOS delvto 3.9 mV and PMOS
   2.2 mV over the square root of the area in um2, and 10 % area for each
   npn13G2. A current's spread is its devices' threshold spread times gm/Id,
   about 20/V near weak inversion.

   .. list-table::
      :header-rows: 1

      * - Current
        - Devices that set it
        - Sigma
      * - quad tail
        - Mreplica 20/0.5 um (2.5 %), Mreference and Mcopy_loop 20/2 um
          (0.9 % each), the loop's PMOS pair 320/1 um (0.2 % each), the tail
          itself (0.4 %), the replica pair's Vbe (under 0.5 %)
        - 2.9 %
      * - Gm pair, each device
        - its own area (10 %, which only splitting the device would
          average), four replica units (5 %), the PMOS mirror (0.5 %)
        - 11.2 %, 8.7 % for the pair's sum
      * - IF buffer reference
        - Mreference and Mcopy_buffer (0.9 % each), the buffer's own PMOS
          mirror (0.5 %)
        - 1.4 %

Fix
   The tail's reference no longer passes through any HBT ratio. iref enters
   an NMOS diode, and NMOS copies feed the Gm mirror, the IF buffer and the
   tail loop. The Gm replica is four separately drawn Nx=1 units. The
   24-sample record of ``make mismatch`` is in
   ``doc/records/mismatch_tt_26.txt``.
