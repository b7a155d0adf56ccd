IF trim out of range at the corners
===================================

Symptom
   With the IF bank on the secondary alone, the trim chose code 1 at tt,
   code 15 at ff and code 0 at ss, where the band still sat below 8 GHz, and
   if_bw fell to 0.57 GHz at ss and ss_cold.

Cause
   The MIM corners move both IF tanks by about 5 %, and a bank on one winding
   retunes only one of them. The two tanks then drift apart, which tilts the
   response, and the bank's range of about 12 % of the tank capacitance could
   not cover the spread.

Fix
   dufband_ifarray has a bank on each winding, switched by the same code, with
   a 13.4 fF unit a side (about 30 % of the tank capacitance over the codes).
   The fixed caps were lowered so that tt lands near mid-code.
