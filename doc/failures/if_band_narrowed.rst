IF band narrowed by the drawn array
===================================

Symptom
   With the core drawn, bench ``ifbw`` gave 0.806 GHz at ss and ss_cold,
   against 0.8 GHz, where the schematic had given more than 1.25 GHz. The IF
   response showed one peak near 7.9 GHz instead of two.

Cause
   The drawn IF array's wiring raised its code-0 capacitance, so the IF
   centred on a higher code, with more of the array's switch loss in the
   tank. Together with the 2.2 kohm damping on each winding, the tank's Q
   fell under 1/k and the two coupled peaks merged. The earlier coil model
   gave the same width, so the common-mode coupling added to the coils does
   not cause it.

Fix
   The fixed IF capacitance was lowered for the drawn wiring (Cfix 145 to
   105 fF, and the quad's two IF capacitors 530 to 450 fF each), which
   centres the IF on code 8 at tt. The damping on each winding went from
   2.2 to 1.75 kohm, which widens the band to 0.89 GHz at ss and ss_cold,
   0.98 GHz at tt and 1.07 GHz at ff on the extracted core, and costs
   0.8 dB of gain at 41 GHz at ss (-1.87 dB).
