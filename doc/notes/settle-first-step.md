# settle: no figure at ff_hot wide on the redrawn core, then at the crossing ss_bcs (first time step)

- Failed: on the OTA core with the Rz replica finger (0fc7a20, extracted) benches/settle.sp stopped at its
  first time step after the operating point at ff_hot wide: "timestep too small" at 1.9e-17 s, trouble with
  node iref (the bias cell's input). The core before it, and this core's schematic, ran.
- Cause: a numerical start, not the circuit: the operating point (dynamic gmin stepping) is the right one, and
  the same deck with a first step five times smaller goes on from it. With more gmin steps instead
  (gminsteps=100) the operating point came out in another state at ss_cold: both OTAs' outputs near 0 instead
  of -0.4 and +0.4 V, a 2.3 mV "step" whose error the bench still printed as a pass (0.052 %).
- Fix: tran's step is 0.1 ns (was 0.5 ns): settle reads 0.0056 % tt, 0.0037 % ss_cold, 0.037 % ss_hot,
  0.0022 % ff_hot (wide, extracted, bcc6210 with this change). And the bench prints
  settle_err_pct only when both OTAs start within 20 mV of their full-scale outputs (start_off_mv): a start in
  another state gives no figure, so signoff fails the row as not measured (checked with gminsteps=100 at
  ss_cold).
- Failed again: make crossings on d458656 (schematic core) gave no figure at ss_bcs wide with the 0.1 ns step
  ("timestep too small" at 3.8e-18 s, node xbias.pg); with 0.01 ns that corner ran, but then the model's
  settle run at tt narrow stopped the same way (node xbias.vx), and gmin, rshunt or itl4 changes each mended
  one case and broke another.
- Cause: the summing nodes were held through 1 GH inductors, which carry no current at the operating point;
  the time step's error check on an inductor's flux (L*i, against an absolute charge tolerance of 1e-14) then
  reads femtoamps of solver noise as a large error, and cut the step to nothing at random corners.
- Fix: switches (ideal, 1 ohm closed, 1e15 ohm open) in the inductors' place, closed for the operating point
  and opened 0.15 ns into the run; the step is 0.1 ns again. On the decks that had failed: 0.00053 % at
  ss_bcs wide and 3.698 % at tt narrow (the model's slope run; the row is wide only) with 0.1 ns and 0.01 ns
  alike (scratch copies of the runs' decks). At the four corners (extracted, signoff sim settle on da96132, the change uncommitted then): 0.0056 %
  tt, 0.0037 % ss_cold, 0.0372 % ss_hot, 0.0025 % ff_hot; at the crossings (schematic): 0.00053 % ss_bcs, 0.0110 %
  ff_wcs, 0.0033 % ff_lv_hot, 0.00035 % ff_hv_cold, wide.
