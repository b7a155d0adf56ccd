RF bank ratio and Q lost to the drawn switches
==============================================

Symptom
   The first drawn RF array gave a code 15 to code 0 ratio of 1.75 on each
   winding (2.12 on the schematic) and a bank Q at 41 GHz of 7.1 at ss,
   against the rows' 1.7 and 10.

Cause
   The drawn wiring raised code 0 by 11 fF on the primary and 55 fF on the
   secondary. Most of it was drain-to-source coupling across the open
   switches: the drain and source strips of each finger, 0.41 fF for every
   4 um gap inside the kit's PCell alone, which grows with total switch width
   whatever the straps above do. The switches' on-resistance at ss sets Q.

Attempts
   #. Fixed capacitors lowered and switches widened about 2x: ratios 1.654
      and 1.642 at ff, Q 9.94 at ss.
   #. Drain and source straps taken out at opposite ends of the fingers: the
      secondary's bit 3 coupling fell only from 74.9 to 65.9 fF, ratios 1.677
      and 1.663 at ff, Q 9.92 at ss.
   #. Fewer, wider fingers (10 to 14 um), which shortened the bank and its
      wiring, the switches narrowed again, the primary's fixed capacitors
      removed and the secondary's cut to 15 fF (kept).

Status
   Met on the extracted bank at every corner: ratios 1.715 and 1.726 at ff,
   Q 10.16 at ss. The margins are 1 to 2 %, and the long fingers' poly gate
   resistance is not in the capacitance-only extraction.
