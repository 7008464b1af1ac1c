# ota: ota_loop operating point found the latched state

- Failed: the first ota_loop deck held DC with 1 GH across each integrating cap (unity DC feedback).
  The operating point converged (after gmin stepping, .nodeset ignored) to the R6 latch: OTA inputs and
  outputs at 0 V, input pair off, x1/x2 at vdd; dc_gain_db read -128 dB (tt, wide, schematic).
- Cause: with unity DC feedback the loop has a second, stable solution at vss; the solver reaches it first.
- Fix: each virtual ground is held to vcmi through 1 GH instead (the inputs can't leave vcmi, the output
  CM is the OTA's own, set by its CM loop through the 1 GH at cmsp/cmsn). The DC gain is read at 0.1 Hz,
  below the hold's LC resonance; the phase reference is taken at 100 Hz. The symmetric deck keeps the
  output DM at zero; this bench is not run with mismatch samples.
