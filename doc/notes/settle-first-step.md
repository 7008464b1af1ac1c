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
- Failed again: make crossings on d458656 (schematic core) gave no figure at ss_bcs wide with the 0.1 ns step:
  "timestep too small" at 3.8e-18 s, node xbias.pg. The same deck ran with a 0.01 ns step, and also with
  gmin 1e-14 or rshunt 1e15 at 0.1 ns: the start is fragile, not the circuit.
- Fix: tran's step is 0.01 ns. settle then reads 0.0056 % tt, 0.0037 % ss_cold, 0.0372 % ss_hot, 0.0023 % ff_hot
  (extracted) and 0.00057 % ss_bcs, 0.0113 % ff_wcs, 0.0030 % ff_lv_hot, 0.00049 % ff_hv_cold (schematic),
  wide (signoff sim settle at those corners, the change on a44a908, uncommitted then).
