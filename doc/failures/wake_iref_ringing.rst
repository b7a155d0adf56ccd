Wake bench ringing on the iref meter
====================================

Symptom
   The wake bench's post script refused the iref current at ss and ff: it
   alternated from one 0.1 ns step to the next, by 1.4 % at ss and up to
   9 % at ff, so the last 10 ns never settled.

Cause
   The bench reference is a cascode mirror whose output is a high-impedance
   node, and trapezoidal integration rings on such a node from step to step.
   The deck asked for gear with an ``option`` line in its ``.control``
   section, ahead of ``reset``, and the run behaved as if that option had not
   held: the same run with ``.options method=gear`` in the netlist did not
   ring.

Fix
   The wake deck sets ``.options method=gear reltol=1e-4`` in its netlist,
   and the fixture loads the iref pin with 100 fF of route capacitance. The
   same run at ff then settles in 26 ns. Every other deck now sets its
   method and tolerance in its netlist the same way, and the step study
   (``doc/records/step_study.txt``) took their steps with it.
