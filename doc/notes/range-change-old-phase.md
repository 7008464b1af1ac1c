# range change: the comparison counted the old range's last sample

- Failed: the first `make range-change` record on transistors (ss_hot, runs at e7db49c) gave wide to narrow one
  sample "taken while rdy = 1" with an error of 166 mV (20.8 % of full scale).
- Cause: the comparison (jialf/range_change.py) took every phase-2 end after the first pin change. The 250 kHz
  clock's first rising edge at 52 us ends the last 1 MHz phase 2 (51.54 .. 52.02 us): that sample is the wide
  filter's valid output, set against the narrow run that stays, whose phase response to the tone differs. No
  settling error: every later sample with rdy = 1 is within 0.06 mV.
- Fix: only phases 2 that began after the first pin change are compared; a pytest case holds the boundary
  (a change inside a phase 2). The record was typed again from the same runs.
