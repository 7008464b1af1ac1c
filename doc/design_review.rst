Jialf design review table
=========================

The plan was reviewed before design by reviewers who had no part in it (findings R1-R10); a second
review of the plan added cases S1 and S2. Each finding was worked into the plan or the circuit; no limit
was eased. This table keeps, for each, the failing case, its severity, the fix (or the reason for none)
and the test or run that covers it, with the state of that coverage in this revision. Figures are
schematic simulations unless a row says otherwise; "CI" means ``signoff run signoff/jialf.toml`` as
``.ci/run`` calls it, whose figures are in ``build/signoff/jialf/report.json`` of that run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 6 30 29

   * - id
     - failing case
     - sev.
     - fix
     - covering test or run, and its state
   * - R1
     - Ratios a = b = 0.28, d = 0.36 hold only for delayed damping; built as a same-phase F cap they give
       -3.5 dB at fc (Q 0.84) and gain_fc fails, while a model with the same caps can't see it.
     - high
     - The core's header states C4's clocking (samples OTA2's output on phase 2 while OTA2 holds, dumps
       crossed on phase 1) and its charge equations; unit counts (C1 = C3 = 7, CA = 32, C12 = C4 = 7,
       CB = 20) were chosen from the closed form of the circuit as drawn: 0.00 dB at fc/4, -3.01 dB at fc,
       -23.3 dB at 4 fc.
     - ``tests/test_biquad.py``: an ideal charge simulation that reads the core netlist's caps and switches
       agrees with the closed form within 0.01 dB, and the same netlist with C4 re-clocked as a same-phase
       cap is caught (CI, pytest). Filter bench gain_fc_db at every corner, both ranges (CI).
   * - R2
     - The common-mode loop never passes the OTA inputs, so a CM injection there has no 0 dB crossing and
       pm_cm can't be measured.
     - high
     - ``ota`` has sense ports cmsp, cmsn (the DDA inputs), wired to outp, outn in the core; ota_loop
       breaks the CM loop there (1 GH for DC, 1 F injection).
     - ota_loop pm_cm_deg with a real crossover at all four corners, both ranges (CI). The planted fault
       moves pm_dm (see the faults check); no fault yet aims at the DDA itself.
   * - R3
     - With the switches held, each OTA input touches only capacitors: no DC path, or with rshunt a dead
       OTA linearised at 0 V.
     - high
     - ota_loop holds each virtual ground at vcmi through 1 GH (a hold across the integrating caps found
       the latched solution, doc/notes ota-loop-latched-op) and prints the operating point; DC gain is
       vout/vin at the OTA pins. The whole-filter decks power up from 0 V with en low, so the reset
       holds the virtual grounds at vcmi until the clock starts.
     - ota_loop prints icm1_mv, icm2_mv (600 mV in every corner run) and dc_gain_db (CI).
   * - R4
     - Noise split adds wrongly: 82 uV of kT/C with an 80 uV OTA allowance is 114.6 uV RSS; at 0.5 pF it
       fails.
     - med.
     - C1 = C3 = 7 units of about 0.1 pF (0.70 pF) a side, as planned.
     - Not built yet: the noise bench and the model (signoff/pending).
   * - R5
     - A PMOS Rz has no gate drive at ss_cold (channel near 0.5 V): Rz much larger than 1/gm2, Cc cut off.
     - high
     - Rz is a long NMOS (L = 4 um) in triode, vrz = the first-stage level (PMOS replica of a
       second-stage unit at ib/4) plus the Vgs of an NMOS diode of the same L. At ib/4 that diode's Vgs
       put vrz at or above vdd (body effect, doc/notes bias-replica-headroom); it runs at ib/32 a finger
       (8 fingers since the start-up fix, doc/notes bias-vrz-start) and the OTA's Rz is 20 um wide, drawn
       as two 10 um fingers. The 0.1 V overdrive of the plan is not reached in narrow (12-46 mV); Rz then
       works in weak inversion, where its conductance still scales with the diode current and so with
       gm2. Rz*gm2 spans 0.88 (ss_cold narrow) to 2.12 (ff_hot narrow) against the 1-1.5 aim
       (``signoff sim signoff/jialf.toml ota_op --schematic``, four corners, both ranges, commit def4b87).
     - The op deck ota_op prints rz_gm2 and rz_vov_mv (no row reads it, R11); ota_loop holds pm_dm_deg at
       all four corners, both ranges, on the extracted core (CI, both configurations). Planted fault
       cc_bypasses_rz (Rz shorted by a label) is caught by lvs in signoff/ota.toml (R14).
   * - R6
     - With clocks stopped (reset, en low) the OTA inputs float near vss: a latch the DDA can't undo.
     - high
     - rst shorts CA and CB and ties each OTA input to vcmi while the phases are off; clkgen holds all
       phases low and rst high while en is low, without a clock, and releases rst at the clk fall that
       starts the first whole phase after en rises (a p2). The whole-filter benches ramp vdd, iref,
       vcmi and vcmo together from 0 V (10 us in the startup bench, 2 us in the others) and raise en after
       the ramp. The first CI run found a zero-current state in the OTA's bias that the ramp reached
       at ss_cold (doc/notes ota-bias-loop-startup); MNBC was removed and the state is gone. MNBC came
       back for the output-CM repair with its gate on vcmo, a reference from outside, so no loop forms
       (doc/notes ota-output-cm-offset); startup at ss_cold still passes (CI).
     - startup bench at all four corners, both ranges (CI). The control logic is not built yet; its rule
       (clocks at most 2 cycles after bias) stands in signoff/pending.
   * - R7
     - Narrow to wide while running: the synchroniser raises the bias late while rdy stays high.
     - med.
     - Belongs to the control logic.
     - Not built yet (signoff/pending).
   * - R8
     - CI over its time budget.
     - high
     - Cycles are trimmed (30 settling and 80 sampled periods since the extracted core, R13), tolerances
       are not loosened; the faults aim at ota_loop.
     - First figures recorded below (seconds per clock period of a filter run, CPU minutes of CI).
   * - R9
     - The bias bank's legs alone exceed its budget.
     - med.
     - Bias budget 10 uA wide; its own overhead 0.54 uA; replica at ib/4 + ib/32.
     - bias_dc block bench: 10.4 uA wide, 2.8 uA narrow at tt since the vrz feed grew to ib/4
       (benches/blocks/bias_dc.sp, run on c37630b); filter idd_ua at tt, both ranges (CI).
   * - R10
     - The model is linear at 0.4 Vpp, so thd_db is a numerical floor.
     - med.
     - Belongs to the model.
     - Not built yet (signoff/pending).
   * - S1
     - Narrow range, output at full scale (sides 0.2 V either way from vcmo): the DDA's square-law range
       halves at a quarter of the current and the CM loop keeps only about 10% of its gain; a 5 mV CM
       offset would become 40 mV. No planned row sees it.
     - med.
     - The DDA pairs have triode source degeneration whose resistance falls as 1/sqrt(ib), so their linear
       range holds in both ranges (doc/notes ota-dda-accuracy): CM-sense gain at 0.2 V off vcmo is 65%
       narrow and 90% wide at tt (54% at ss_cold narrow), OTA block bench.
     - Own row vocm_full_scale: the whole filter with a full-scale DC input (vocm_fs bench), both ranges,
       every corner (CI). First run (``signoff sim`` vocm_fs, tt, narrow, schematic): 604.3 mV with the
       output at 399.7 mV differential.
   * - S2
     - en lowered after clk has stopped: a two-flop synchroniser never sees it, so bias and phases stay
       on and a later restart skips the reset.
     - med.
     - In this revision en drives clkgen and the bias bank directly and asynchronously: en low turns the
       phases and bias off and closes rst without a clock. The control logic, when it lands, must clear
       its en synchroniser, counter and rdy asynchronously on en low and keep the synchronised release.
     - clkgen_timing block bench (benches/blocks, tt, wide, schematic, run once for this revision):
       enoff_ok = 1 with clk stopped high and stopped low; p1d low 17.7 ns after en falls. The
       control-logic rule stands in signoff/pending (row ctrl).

R8 figures
----------

Recorded from ``bash .ci/run`` on a clean clone of commit 2c76d15 (8 cores, empty HOME), the run whose
figures the README's table gives:

* filter bench: 128 clock periods a run; the eight filter runs (four corners, both ranges), eight runs
  side by side with one thread each, took 418-487 s, that is 3.3-3.8 s per clock period, wide and narrow
  alike (the time step is held to 50 ns in both ranges, doc/notes filter-solver-tolerance);
* whole CI: ``make check`` 991 s wall clock, of which signoff's spec check 984 s and the faults check 3 s;
  120.1 CPU minutes (user 119.7, system 0.3) of the processes it waited for, as ``.ci/run`` prints.

Not yet recorded: the same run on two cores (``taskset -c 0,1``), listed in signoff/pending.
