Current per um that grows with finger width
===========================================

Symptom
   Redrawn with fewer, wider fingers to cut the extracted MOS count, the
   quad's 800 um tail (20 fingers of 40 um in place of 40 of 20 um) carried
   5.31 mA at tt against 4.30 mA, and the supply power rose from 19.37 to
   20.61 mW. The bias block's loop pair in 32 um units lowered the tail by
   2.5 %, and the follower in 20 um fingers raised the power-down current at
   ff and 85 C from 1.78 to 1.91 uA.

Cause
   In the kit's sg13_lv model the current per um at the same bias depends on
   the finger width: at Vgs = 0.35 V it is 2.75, 3.54, 4.58, 5.76 and
   6.91 uA/um for 5, 10, 20, 40 and 80 um fingers. A ratio of two devices
   with different finger widths is therefore not their width ratio, and the
   tail's 40 to 1 ratio against its 20 um replica finger holds only with 20 um
   fingers. An NMOS's off leakage grows with its finger width the same way.

Fix
   The tail keeps 40 fingers of 20 um, the loop pair its 20 um fingers and the
   follower its 10 um fingers, each with its reason in the layout script.
   Only devices that carry no ratio were widened: the reference switches (3
   fingers of 20 um in place of 12 of 5 um) and Mquad_on (16 fingers of 25 um
   in place of 20 of 20 um). The bias block went from 138 to 117 MOS, and the
   drawn core from 288 to 267, which made a gain run about 1.17 times faster.
   Keeping the tail's ratio with wider fingers would need a replica of the
   same finger width at a larger current, a change to the bias loop that was
   not made.
