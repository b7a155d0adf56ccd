Substrate tie out of reach of the bias block's NMOS row
=======================================================

Symptom
   With one vss tap below the bias block's NMOS row, the gate ends of the
   row's 20 um fingers lie 20.45 um from a substrate tie, past the 20 um of
   the kit's rule LU.b, at 22 places. The kit's main KLayout deck passes
   them, because it keeps a whole N+Activ shape when any part of it is
   within reach of a tie.

Cause
   The tap sits 0.45 um below Activ that is 20 um tall, so no tap below the
   row alone can reach the row's far edge.

Fix
   A second vss tap runs above the gate bars, strapped to the lower tap on
   Metal1 at the west edge (``layout/dufband_bias.tcl``). ``make tie-check``
   (``layout/check_ties.py``) checks LU.b part by part on every drawn block.

Effect on the benches
   The tap adds 4.4 fF of wiring to the extracted bias block (796.4 to
   800.8 fF) and keeps its 32 devices. With it, the model bench's quad
   transient at ff in the low range stops at 17 fs with 'timestep too
   small' in the tail replica's npn unless every node has a 1 Tohm shunt, as
   ``benches/model/quad_convert.sp`` now has. The shunt moves the
   transient's conversion by under 2e-4 of its value at every corner and
   range, and the netlist without the tap, run without the shunt, gives the
   same 14.060 mS at ff.
