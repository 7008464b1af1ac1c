Jialf design review table
=========================

The block design was reviewed before any circuit was drawn, by reviewers who had no part in it (findings
R1-R10); a second reading added cases S1 and S2, and a second round R11-R15 took the design of the drawn
core, the model and the control logic. A third round (M1-M8, D1-D9) read the landed design, and a fourth
(P1-P4) the design of the margins, the drawn array and the later blocks. Each finding was worked into the
design or the circuit; no limit was eased. This table keeps, for each, the failing case, its severity, the fix (or the reason for none)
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
       dda_load_gate_on_cmb (MA's gate on cmb in ota_cm: the DDA's own loop turned positive) is caught by
       pm_cm in CI's faults check (R14).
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
     - C1 = C3 = 7 units of about 0.1 pF (0.70 pF) a side, as designed. The OTA allowance did not hold: the
       model's first noise run gave 154.8 uV (kT/C 80.8, OTAs 132.0; doc/notes noise-ota-sampled). The OTA's
       sampled noise has a first-stage part, about kT/(beta*Cc) times its noise factor, and a second-stage
       part, about kT/CL at the output; the first stage went x3 (pair four 12 um fingers, MT 18 units, MF and
       MC by finger count), CC1/CC2 x4.5 (4.2 pF) and a 1 pF cap across the outputs (differential mode only),
       after the attempts recorded in doc/notes noise-ota-sizing (x3 alone: 131.2 uV).
     - The noise command bench (model, tt, wide; CI): 112.7 uV (kT/C 80.8, OTAs 78.5), OTA core extracted,
       noise branch 39b4fb5 (``signoff sim signoff/jialf.toml noise --corner tt --at narrow=0``). The model folds
       the OTA's .noise white into 0..fs/2, including a low-frequency rise, then; with the method of M5 below,
       100.45 uV in CI on b87b226.
   * - R5
     - A PMOS Rz has no gate drive at ss_cold (channel near 0.5 V): Rz much larger than 1/gm2, Cc cut off.
     - high
     - Rz is an NMOS in triode, seven 5 um x 2 um fingers; vrz = the first-stage level (PMOS replica of a
       second-stage unit at ib/4) plus the Vgs of one such finger as a diode at ib/4 in the bias cell, so
       replica and Rz share finger width and length (doc/notes ota-hold-margin: eight 0.5 um fingers at ib/32
       against a 10 um-finger Rz had left Rz*gm2 at 0.88 .. 2.12, under 1 at ss_cold, and the holding-phase
       margin at 50.8 deg). The wide finger keeps the diode's Vgs low: 90-172 mV across its feed
       (doc/notes bias-replica-headroom). Rz works near or in weak inversion (overdrive 9-16 mV wide, -34 to
       -47 mV narrow), where its conductance scales with the diode current and so with gm2. Rz*gm2 spans
       1.34 (ss_hot wide) to 2.03 (ff_hot narrow) (``signoff sim signoff/jialf.toml ota_op --schematic``, four
       corners, both ranges, commit 0fc7a20).
     - The op deck ota_op prints rz_gm2 and rz_vov_mv (no row reads it, R11); ota_loop holds pm_dm_deg and
       ota_hold pm_dm_hold_deg at all four corners, both ranges, on the extracted core (CI). Planted fault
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
     - startup bench at all four corners, both ranges (CI, jialf_blocks), and the own row
       startup_with_logic (CI): the same bench with the control logic as kit cells (benches/startup_ctrl.sp),
       ss_cold narrow. With the logic at every corner and range (doc/records/ctrl.txt, e7db49c; in CI on
       6923e13 too, which then took 37 min, R13):
       t_start 22.0 us narrow at every corner (22.009 at ss_cold), 16.0 us wide; ph_en rises 1.5 clock
       periods after en in narrow, 2.0 in wide, where en rises on a clk edge (the logic's part of the
       rule), the first p1 one period later, since clkgen's own enable latches wait for one more edge: the
       design's "at most 2" is met by the logic, not by the pair (finding L2).
   * - R7
     - Narrow to wide while running: the synchroniser raises the bias late while rdy stays high.
     - med.
     - rtl/ctrl.sv: bias_wide = wide | its synchronised copy (a rising wide raises the bias at once); rdy
       falls at once on any change of wide and returns 32 clk edges after the synchronised change; the
       datasheet states the order of wide and clk.
     - The Icarus bench (ctrl_bench, CI) checks both orders edge by edge. On transistors (``make
       range-change``, ss_hot, both orders, the logic as kit cells, runs at e7db49c once K1 was mended;
       doc/records/range_change.txt): no sample taken with rdy = 1 between the first pin change and rdy's
       fall; after rdy returns (34 us narrow to wide, 136 us wide to narrow), every sample within 0.056 mV
       of the run that stays in the final range (0.007 % of full scale). The first comparison counted the
       old range's last phase 2, ended by the new clock's first edge (doc/notes range-change-old-phase).
   * - R8
     - CI over its time budget.
     - high
     - Cycles are trimmed (25 settling periods and 40 fitted samples a filter run since the model bench
       joined CI, R13), tolerances are not loosened; the faults aim at short benches (ota_loop, noise).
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
     - The model takes each OTA's gain against output voltage (a DC transfer in its integrating network at
       the same corner) and the switches' charge against level (tg bench); at 0.4 Vpp both stay too small to
       matter, so its thd_db stayed a floor (-120 dB). Then (T1 below) each sampling cap's charge against
       level from benches/model/tg_sample.sp: -97.1 / -97.3 dB, within 3 dB of the transistor record.
     - thd command bench at tt, both ranges (CI, stretch: printed, gates nothing). ``make thd`` records the
       transistor run at 0.4 Vpp, tt, one tone at fc/4 (doc/records/thd_wide.txt, thd_narrow.txt). No
       planted gain-compression fault: fault runs skip stretch rows (R14), so the model fault aims at noise.
   * - S1
     - Narrow range, output at full scale (sides 0.2 V either way from vcmo): the DDA's square-law range
       halves at a quarter of the current and the CM loop keeps only about 10% of its gain; a 5 mV CM
       offset would become 40 mV. No row of the design sees it.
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
     - en low acts without a clock: the control logic (rtl/ctrl.sv) clears its en synchroniser, counter
       and rdy asynchronously on en low, so bias_en and ph_en fall at once; clkgen holds every phase off
       and closes rst while its enable is low; the release stays synchronised.
     - The Icarus benches (CI): ctrl_bench lowers en with clk running, stopped high and stopped low and
       checks bias_en, ph_en and rdy low without an edge; ctrl_reset starts every flop unknown and checks
       that en low gives known outputs. On transistors (benches/blocks/ctrl_stop.sp, tt, wide, at the
       fixture's tolerances since K1 was mended): after en falls, bias_en 0.35 ns, ph_en 0.64-0.73 ns, rdy
       0.94-1.04 ns, rst 1.31-1.41 ns, the phase that was on 17.9-18.0 ns; supply 113.6 uA -> 0.125 uA 17 us
       later, with the clock stopped high and stopped low (doc/records/ctrl.txt).
   * - R11
     - ota_loop read device operating points by name; with ota_core extracted the devices are renumbered
       and every ota_loop run is void.
     - high
     - No row's deck reads a device: ota_loop and its network (benches/ota_net.spi) print only node
       voltages and loop figures; Rz*gm2, Rz's overdrive and the output-CM error moved to the op deck
       ota_op, which no row uses and which runs with ``--schematic``. x1, x2 are labelled in ota_core's
       layout.
     - ``signoff sim signoff/jialf.toml ota_loop --corner tt --at narrow=0`` with ota_core's layout key:
       pm_dm_deg 62.3, no Error line, "Schematic of bias, tg, ota_cm" (ota_core extracted; run on def4b87).
       Every ota_loop row of both configurations in CI (clean clone of 5c1de64): met, no void run.
   * - R12
     - An analog configuration listing undrawn cells can never pass pm_dm ("has no layout yet").
     - high
     - signoff/ota.toml lists ota_core alone with its layout; the ota_loop network .includes the netlists
       of ota_cm, bias and tg as its fixture (signoff/jialf.toml, where they are cells, drops those
       copies and simulates its own).
     - ``signoff run signoff/ota.toml`` in CI: DRC, LVS, extraction, pm_dm at the four corners, both
       ranges, and its two faults (clean clone of 5c1de64): SIGNOFF PASS, pm_dm 62.3 .. 73.2 deg.
   * - R13
     - The extracted core (about 114 devices an OTA against 18) makes each whole-filter run 2-3 times
       slower; CI passes 30 minutes.
     - high
     - Timed first: one ss_hot wide filter run took 11 min 53 s extracted against 6 min 03 s on the
       schematic (128 periods, ``signoff sim``, layout branch at f0cab64). The first whole CI run with the
       extracted core (clean clone of c6e06fc, loaded by two other simulations) took 40 min 12 s and 207.5
       CPU minutes; cycles were then trimmed, never tolerances: filter 25 settling periods (the gains
       moved by at most 0.01 dB on a tt run), startup 45 us, vocm 10 periods narrow (the same value within
       0.1 mV), vocm_fs 20 periods (within 1.1 mV). CI has 8 cores; the two-core figure is dropped.
     - ``bash .ci/run`` on a clean clone of 5c1de64: 20 min 29 s, 153.5 CPU minutes (README, R8 figures below).
       The control logic as kit cells (476 MOS) made one ss_hot filter run 3.1 times as long (1734 s
       against 553 s, wide; doc/records/ctrl.txt); timed again once K1 was mended, 2.4 and 2.3 times (1038
       against 427 s wide, 1051 against 452 s narrow): eight filter runs with it would add about 80 CPU
       minutes to CI, past 30 minutes. So the decks where the logic does nothing after en rises (filter,
       vocm, vocm_fs, offset, the model's fc-tone run) instantiate jialf_blocks, the same blocks with the
       pins wired straight. Start-up with the logic in all eight runs made CI 37 min 8 s and 226 CPU
       minutes (clean clone of 6923e13): the long start-up runs pushed the model's runs past 30 minutes, so
       the startup row runs jialf_blocks and the own row startup_with_logic carries the logic at ss_cold
       narrow (R6). Before that, the model bench (eight runs) pushed CI over 30 minutes by estimate, so
       the filter bench fits its three tones to 40 samples by least squares (68 periods a run, not 108)
       and the fc-tone run to 10 (37, not 47); both agreed with the DFT over whole periods within 0.012 dB
       (doc/notes filter-bench-tone-fit).
       CI on a clean clone of fcf6e88 (all of the third step in): 32 min 45 s, 216 CPU minutes, over the
       aim; then start-up 30 us wide, vocm and vocm_fs 12 periods (each within 1.4 mV of the longer runs of
       that CI run): on a clean clone of 6c480dc, 27 min 32 s, 196 CPU minutes, both SIGNOFF PASS. With the
       logic's own start-up row: on a clean clone of 9605997, 29 min 49 s, 206.6 CPU minutes, both SIGNOFF
       PASS, at the edge of the budget; with that row first among the own rows, on fed4c4f, 24 min 50 s and
       184.7 CPU minutes, the same results table (R8 figures below).
   * - R14
     - cc_bypasses_rz patched ota.sch, which the split removes; in the models configuration a slip in
       ota_core's schematic moves no row (the unchanged layout is simulated). A model fault aimed at the
       stretch row thd is never judged.
     - med.
     - cc_bypasses_rz now labels CC1/CC2's top plates x1/x2 in ota_core.sch and is caught by lvs in
       signoff/ota.toml; pair_drain_via_mirrored, a slip in the layout script (the pair's x1 strap via
       placed on the x2 trunk), is caught by lvs there too; dda_load_gate_on_cmb (MA's gate labelled
       cmb in ota_cm) is the ota_loop circuit fault of signoff/jialf.toml, caught by pm_cm. The model
       fault vrz_feed_legs_on_we (bias: the wide vrz-feed legs' gates on we instead of gpw, so vrz falls,
       Rz's gate drive with it, and Rz*gm2 goes from 1.38 to 7.66: ota_op --schematic, tt wide, on 2123e3f with
       and without the patch) moves the model's noise from 112.7 to 143.5 uV (tt, wide, the noise
       branch merged with main) and is caught by the noise row. The logic faults en_sync_sync_clear and
       wide_sync_no_clear (patches to rtl/ctrl.sv) are caught by ctrl_bench and ctrl_reset.
     - The faults check of both configurations in CI (5c1de64): cc_bypasses_rz and pair_drain_via_mirrored
       caught by lvs, dda_load_gate_on_cmb caught by pm_cm (-26.1 .. -19.4 deg). The model and logic
       faults: the faults check of the final CI run (README).
   * - R15
     - The model's command has no parameters in a clean clone.
     - med.
     - jialf/params/wide.json and narrow.json, generated by the tt model run (``make params``), name their
       generator, configuration, corner and commit; ``--params FILE`` takes another; the command never reads
       build/ and refuses a range, tone or file it can't handle (exit 1).
     - tests/test_model.py (CI, pytest): the command in a copy of the repository with no build/ prints gain,
       settling error and noise; garbled and missing parameter files fail.

Findings of the third step
--------------------------

Found while building the model, the control logic and their runs; each with its case, fix and covering run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - id
     - case
     - fix
     - covering test or run
   * - N1
     - The model put the in-band noise at 154.8 uV (tt, wide) against 120: each OTA's sampled noise
       (first stage about kT/(beta*Cc), second stage about kT/CL) was about twice the design's allowance.
     - The OTA's first stage x3, CC1/CC2 x4.5 (4.2 pF) and 1 pF across the outputs (R4 above; the
       attempts in doc/notes noise-ota-sizing). The narrow stretch current (25 uA) is lost: 29.5 uA.
     - noise row (CI); signoff/ota.toml on the redrawn core (107 x 256 um): DRC, LVS, pm_dm 58.1 .. 88.6
       deg extracted (noise branch, 39b4fb5).
   * - L1
     - rdy compared wide with the synchroniser's second flop only: a pulse of wide that one clk edge caught
       raised rdy again for most of a period before the count restarted (two rises of rdy).
     - A third flop w_q (the range the count was made for); rdy needs wide and the first flop equal to it
       (doc/notes ctrl-rdy-after-wide-pulse).
     - ctrl_bench scenario 11(b) (CI): 2 failures on the first RTL, 0 after the fix.
   * - L2
     - The design's "phases at most 2 cycles after bias": the logic's ph_en comes 1.5 clock periods after en,
       but clkgen's own enable latches add an edge, so the first p1 comes 2.5 periods after en.
     - None: the start-up row holds (22.0 us narrow with the logic, 50 allowed); clkgen's latches make the
       first phase whole (R6). The datasheet gives the 2.5 periods.
     - startup_with_logic (CI, ss_cold narrow) prints en_phen_cycles and en_p1_cycles beside t_start_us;
       every corner and range in doc/records/ctrl.txt.
   * - K1
     - With the control logic as the kit's cells (sg13g2_dfrbpq_1 flip-flops) in a whole-filter deck,
       ngspice stopped with "timestep too small" at a clk edge in most runs at the fixture's tolerances
       (reltol 1e-4), some at 1e-5 too. Traced: a 0.8 ns step inside a clock edge let Newton wander (the
       OSDI PSP model has no voltage limiting); the shorter retry starts from the last iterate, where the
       model overflows to NaN, and every retry fails (doc/notes ctrl-kit-flop-timestep).
     - The bench clock (benches/clock.spi) is ten 0.2 ns segments in series: the same 2 ns ramp with a
       breakpoint every 0.2 ns, so no step inside an edge exceeds 0.2 ns. The filter's gains moved by at
       most 0.0002 dB and its run time not at all (ss_hot, both ranges).
     - The ctrl alone, 150 periods with en and wide changes, four corners, both ranges; startup with the
       logic at all eight corners and ranges (at e7db49c and in CI on 6923e13), and the filter with it at
       ss_hot in both, at reltol 1e-4 (doc/records/ctrl.txt); in CI the own row startup_with_logic.

Repairs after the review of the first landing
---------------------------------------------

Each repair with its case, its fix and the run that covers it. Figures name their run; "schematic" and
"extracted" say which core was simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - id
     - case
     - fix
     - covering test or run
   * - F1
     - Output common mode 10-18 mV above vcmo at every corner by design (ota_loop op point, 614.4 mV tt
       wide); the 10-seed vocm run reached 624.7 mV.
     - ota_cm: MNB cascoded by MNBC with its gate on vcmo (no loop, so no zero-current state), the DDA
       inputs at the input pair's density, MPB as two 2 um fingers; then MQ1/MQ2 at W = 1 um and the MR
       devices at 0.7 um, which keep MPQ out of its headroom limit at ss_hot wide (doc/notes
       ota-output-cm-offset; ota-dc-gain corrected).
     - ota_loop's ocm1_mv on the extracted core at the four corners, both ranges (CI, report.json):
       598.9 .. 601.2 mV (tt 600.2 wide, 600.4 narrow), clean clone of 5c1de64; vocm_mismatch 591.6 .. 610.2 mV. vocm and vocm_mismatch rows (CI). startup at ss_cold, both ranges (CI).
   * - F2
     - pm_dm had 4.7 degrees of margin before any wiring.
     - Nothing needed mending: extracted, pm_dm is at least 61.9 degrees (layout branch, e944652); the
       drawn Rz is two 10 um fingers, whose higher threshold raised Rz*gm2 (doc/notes ota-pm-extracted).
     - ``signoff run signoff/ota.toml`` (CI): pm_dm extracted 62.3 .. 73.2 deg over the four corners, both ranges (tt 62.3 wide, 65.3 narrow), clean
       clone of 5c1de64.
   * - F3
     - Leaf schematics were device symbols with pin labels and no wires.
     - ota_core and ota_cm are drawn with the signal path wired (pair, loads, second stage, Rz and Cc;
       the DDA pairs, degeneration and diode loads), labels for supplies and bias nets, sizing reasons
       beside the devices. tg is wired by hand; bias and clkgen stay typed out by their generators, which
       now draw wires: clkgen each gate as its transistors with the output and input nodes wired and
       chains joined, one row a section; bias its stacks down each column and each diode's gate to its
       drain, gate rails between legs as labels.
     - ``make netlist``: xschem netlists all five (CI); LVS of ota_core against its layout (CI); the
       netlists of tg, bias and clkgen were compared device for device before and after the wiring (same).
   * - F4
     - Output spikes at phase edges in the first three clock periods (tt wide: +155 mV at 6.30 us).
     - Cause: vrz, the Rz gate, came up about 6 us after en (one PMOS finger at ib/32 charging four
       Rz gates), and the OTAs ran uncompensated meanwhile. The vrz feed and replica diode are 8 fingers
       each (same density, same vrz), so vrz follows the bias (doc/notes bias-vrz-start).
     - A 9-period copy of the filter deck at tt, both ranges (scratch, not committed): OTA1 within
       -57..+159 mV wide (was -555..+353 mV); bias_dc at tt, ss_cold, ff_hot, both ranges (c37630b).
   * - F5
     - The pending row r8-two-cores was no longer asked for.
     - Removed.
     - signoff/pending.
   * - F6
     - make typ failed in the wide range (signoff sim judged narrow-only rows and exited 1) and in the
       narrow range (matplotlib missing); make corners stopped at its first corner.
     - make typ installs requirements.txt; typ, corners and layout go through scripts/sim.py, which fails
       only when a bench gives no figures and marks the rows judged outside their range; the signoff
       behaviour is a 'tool:' row in signoff/pending (sim-range). Targets say up front what runs and
       about how long, and run independent benches side by side.
     - The make typ and make corners runs named in the README, each range, clean clones. The first make
       typ on a clean clone of bf4c010 failed at once, correctly (no figures: the target did not draw
       the GDS the filter configuration needs, and scripts/sim.py then caught only the vocm line); typ
       now depends on the GDS and sim.py reads a summary line without figures as a failure
       (tests/test_sim.py).

Fourth step: margins, methods and claims
----------------------------------------

The third round's findings on the landed design (a96be89) and the fourth round's on the benches, each with
its failing case, severity, fix and the test or run that covers it. "Extracted": the OTA core from its
layout, the other blocks schematics. T1 is this step's own (the THD method). M7 (the narrow current) waits for the power work and stays in
signoff/pending (idd-narrow-stretch); M8 (the loop benches on a drawn capacitor array) waits for the array.

.. list-table::
   :header-rows: 1
   :widths: 5 30 6 30 29

   * - id
     - failing case
     - sev.
     - fix
     - covering test or run
   * - M1, P1
     - vcmi 0.70 V with vin_cm = vcmo = 0.60 V: OTA1's summing nodes settle at 2*vcmi - (vin_cm + vcmo)/2
       = 0.80 V (791.6 mV at ss_hot wide), where its DC gain is 52.4 dB; the loop benches held every virtual
       ground at vcmi, so that point was never simulated.
     - high
     - The loop benches hold each summing node through 1 GH at its own level (benches/ota_env.spi: OTA1 at
       2*vcmi - (C1*vin_cm + C3*vcmo)/(C1 + C3), OTA2 at vcmo + 2*C4*(vcmi - vcmo)/(C12 + C4)) and run three
       window points: nominal and the two diagonal corners (benches/window.spi). At 0.70 V OTA1's pair
       leaves saturation (47.7 dB at ss_hot wide), so the window is vcmi 0.55-0.65 V with vin_cm 0.55-0.65 V
       (doc/notes/ota-window-gain.md); the datasheet states the relation and this window.
     - ota_loop (dc_gain, dc_gain_fs, pm_dm, pm_cm) and ota_hold (pm_dm_hold): the worst of both OTAs and
       the three points, every corner, both ranges (CI on b87b226, extracted: dc_gain >= 65.6, dc_gain_fs >= 61.9 dB, pm_dm >= 72.1, pm_cm >= 57.8, pm_dm_hold >= 67.3 deg; README). ``make vcmi``
       (doc/records/vcmi.txt): the whole filter at the diagonal corners, 20 periods, the output, x1 and x2
       common modes beside the charge balance's levels; post.vcmi_figures has a known-answer test, both
       orders and refusals of a run at the wrong level or with a column missing (tests/test_post.py).
   * - M2
     - Holding (beta near 1), ss_cold narrow: OTA2 47.7 deg, OTA1 50.7; 38 % overshoot after each phase-2
       kick in CI's filter waveform; Rz*gm2 0.88-2.12.
     - high
     - The bias cell's Rz replica is one 5u x 2u finger at ib/4 and Rz seven such fingers, so both share
       finger width and length: Rz*gm2 1.34-2.03 over the corners (``ota_op --schematic``, 0fc7a20); the
       attempts in doc/notes/ota-hold-margin.md.
     - Own row pm_dm_hold >= 55 deg (benches/ota_hold.sp: both OTAs in their holding networks, double
       injection at the pins, three window points), every corner, both ranges (CI, extracted). The planted
       fault vrz_feed_legs_on_we (R14) moves Rz*gm2 from 1.38 to 7.66.
   * - M3
     - ota_loop broke at the OTA gate: the input capacitance sat on the driven side, beta read 0.69 for
       0.57 and the crossover 20 % high, and the model took it as its settling pole.
     - med.
     - Middlebrook double injection at the OTA's input pins for the DM loop and at its output pins for the
       CM loop (benches/ota_margin.spi, one measurement for ota_loop and ota_hold); the model's settling pole
       is the same loop's crossover (benches/model/ota_ugf.sp, nominal point).
     - ss_cold wide, extracted: OTA1 4.05 MHz / 62.5 deg at the gate break against 3.43 / 63.5 by double
       injection, OTA2 3.41 / 64.0 against 2.78 / 66.4; the same method at the output pins agrees within
       0.002 MHz (doc/notes/ota-loop-break.md). A CM loop through CA and the tail, which the sense-pin break
       left closed, is now inside the break.
   * - M4
     - Output at 0.404 V: the stage-2 cascode MLC in triode (Vds 93 mV, Vdsat 134 at tt; 57/169 at ff_hot);
       the gain fell 2-5 dB; ota_core.sch claimed the swing.
     - med.
     - MLC 52u x 1u in four fingers (lower Vdsat), the vcn diode MCD 0.5u x 4u: at full scale ML keeps 20 mV
       and MLC 32 mV over Vdsat at every corner, both ranges (doc/notes/ota-full-scale-gain.md); the claim in
       ota_core.sch states those margins.
     - Own row dc_gain_fs >= 60 dB: the DC slope at the pins with the outputs held at +0.4 V and at -0.4 V
       differential, the worse sign, OTA and window point, every corner, both ranges (CI, extracted).
   * - M5
     - The noise bench's 1 GH hold gave OTA1 a 1/f^2 density below about 1 kHz (54 of 127 uV before
       folding), and the real 1/f part (corner about 19 kHz) was folded white.
     - med.
     - The 1/f^2 part is not the hold (with 1 TH the densities matched to three digits): it is a white
       current at the summing node integrating on CI, a charge a period in the switched circuit. The noise
       bench fits each OTA density below 200 kHz as W + K/f + G/f^2: W (and all above) sampled and folded
       as before, K as the OTA's slow input voltage through the period equations from 10 Hz to fc, G as
       charge a period; the OTA's input capacitance (about 1 pF) joins the summing node's parasitic
       (doc/notes/noise-model-flicker.md). The holds are 1 TH (corner below 0.1 Hz).
     - noise row (CI, tt wide) prints noise_uvrms with its kT/C part and the OTA part split into white, 1/f
       and summing-node current: 100.45 uVrms (kT/C 80.83; OTAs 59.64: white 57.86, 1/f 14.40, current 1.31)
       at 61b4332, against 112.4 by the old method; the aim of 108 is met. tests/test_model.py: a 1/f input
       against the closed form of the period equations, kT/C and the OTA parts pinned (8kTC fails), the
       W + K/f + G/f^2 fit with a known answer and a garbled table refused.
   * - M6
     - settle drove C12 from a source with 5 kohm in place of OTA1's held output.
     - low
     - benches/settle.sp: OTA2 integrates from the real OTA1 in hold; both start from a held full-scale state
       (doc/notes/settle-initial-state.md) with a 0.1 ns first step (doc/notes/settle-first-step.md), and no
       figure is printed unless both OTAs start within 20 mV of it.
     - settle row, every corner, wide (CI, extracted).
   * - T1
     - THD: the model's THD was its numerical floor (-119 dB), and the transistor record fitted 80 samples
       after 25 periods, before the start transient was below -80 dB.
     - med.
     - The record runs 143 periods at a step of tclk/500 and takes THD after 60 periods, printing the one after 25
       beside it (from 45 periods on the figure moves by under 1 dB); the model takes each sampling cap's
       charge against level from benches/model/tg_sample.sp (the core's switches and clock load), whose cubic
       dominates, besides the OTAs' gain against output (doc/notes/thd-start-transient.md).
     - ``make thd`` both ranges (doc/records/thd_*.txt): transistors -99.6 dB wide, -100.3 dB narrow after 60
       periods (-74.0 / -71.8 after 25; 39349b6); the model -97.1 / -97.3 dB (8150e5f), within 2.5 and 3.0 dB.
       The thd row (model, stretch, CI) prints it; tests/test_post.py and test_model.py cover both windows and
       the cubic's closed-form harmonics.
   * - D1
     - Notes used words outside the project's own terms, and one was marked open though resolved.
     - low
     - Reworded in the project's terms; doc/notes/ota-rz-replica-headroom.md marked resolved; ota_core.sch
       counts "units".
     - ``grep -rniw`` for those words over the sources: none.
   * - D2
     - README figures and plot captions named runs that had not made them.
     - low
     - Every results figure and plot now comes from the final CI run of this step, and its caption names it
       (jialf.figures --run); records name their commits.
     - README, doc/datasheet.md and doc/img/ against that run's folders.
   * - D3
     - R2, R8, R14 and S2 of this table were stale (R14 said vrz rises under the model fault; it falls).
     - low
     - Corrected: R14 from ``ota_op --schematic`` tt wide with and without the patch (vrz falls, Rz*gm2
       1.38 to 7.66); R2 names the fault pm_cm catches; R8 the cycles in use; S2 the asynchronous clear.
     - This table.
   * - D4
     - make crossings and make corners had not been run at the revision, and no reason was given.
     - low
     - Rerun on clean clones at this step's design: make vcmi (d458656), make crossings (614cfe8, after settle's
       start was mended at the crossing ss_bcs: doc/notes/settle-first-step.md), make corners in both ranges
       (filter and vocm on d458656; each range's make stopped at a railed sample's pm_dm_mismatch without DC
       feedback, so the mismatch records were made again on 86059ec (wide) and 614cfe8 (narrow) by the script
       that lists such a miss), make fullscale (79a7df8), make thd (39349b6 and
       8150e5f). The range-change and control-logic records (e7db49c .. 6923e13) were not rerun: they are of the
       OTA before this step's changes (the logic did not change), and their runs take over an hour; CI's
       startup_with_logic row runs the logic with this step's OTA.
     - doc/records/crossings.txt, mismatch_*.txt, vcmi.txt, vocm_fs.txt, thd_*.txt, each naming its commit.
   * - D5
     - Tests that a mutant passed: start-up moving only one of the two common modes; range change with the
       worst sample first; kT/C doubled (8kTC).
     - med.
     - tests/test_post.py: start-up waits for the later common mode, in both orders; tests/test_range_change.py:
       the worst sample not first, in two places; tests/test_model.py: kT/C and the OTA parts pinned to their
       closed forms within a few percent.
     - pytest (CI); each case fails on its mutant.
   * - D6
     - post.thd_figures and post.vcmi_figures had no known-answer or bad-input test; one case of
       test_measure.py could not fail.
     - low
     - Known answers, a short run and a garbled table for the THD job, wrong-level and missing-column runs
       for the vcmi job; the dead case replaced by both ranges in both orders with different gains.
     - pytest (CI).
   * - D7
     - The 'tool:' row sim-range said signoff sim exits 1 when it judges a row out of range; it exits 1
       only when such a row misses.
     - low
     - The row states it exactly, with the row that misses (idd_narrow against a wide run).
     - signoff/pending.
   * - D8
     - Files cited the design documents' sections, and machine paths sat in scripts.
     - low
     - Citations point at the project's own files; ctrl_netlist.py and netlist.sh require PDK_ROOT and HOME
       and name no path; .ci/run keeps only environment defaults.
     - tests/test_sim.py (the scripts refuse a missing PDK_ROOT).
   * - D9
     - README of 195 lines that repeated this table's CI history and never addressed the reader.
     - low
     - README rewritten as a user guide of about 80 lines; the CI history is in R8 below.
     - README.
   * - P2
     - CI at 211 CPU minutes (28 min 54 s) with the window points, the holding row and the full-scale row
       still to add.
     - high
     - The loop sweeps take 20 points a decade from 100 Hz (the margins moved by at most 0.01 deg against 40
       from 0.1 Hz, tt wide); the model's settling pole from a one-point loop deck (5 s against 35 s a run);
       the own row vocm_full_scale in CI at ss_hot only (its worst corner: 606.4 mV wide; 601.5 .. 606.4 mV over every corner, both ranges, 79a7df8), every corner in ``make fullscale``
       (doc/records/vocm_fs.txt). Then: the filter and fc-tone benches fit the biquad's natural mode beside
       the tones, so 8 settling periods give the figures of 25 within 0.0009 dB (50 periods a filter run, not
       68; fc tone 30, not 37; doc/notes/filter-bench-tone-fit.md); the OTA core drawn with wider fingers where
       no ratio rests on them, 134 extracted devices, not 164 (doc/notes/ota-layout-finger-count.md); the noise
       job without the switch bench; signoff/ota.toml beside the filter's configuration in make check.
     - CI timed on a clean clone (R8 below), with its runs x minutes table in the README.
   * - U1
     - Next stage closed at the clk fall, as the pin table said: gain at fc -3.59 dB wide, -3.86 narrow, tt.
     - high
     - Connect 40 ns after the clk fall; the bench fixture does so.
     - phase1_end_after_clk_fall, filter rows (CI); doc/records/filter_clkfall.txt.

R8 figures
----------

Recorded from ``bash .ci/run`` on a clean clone of 128349c (8 cores, empty HOME), the run whose figures the
README and datasheet give: exit 0, both SIGNOFF PASS (25 of 25 items, 4 of 4 faults), 152 pytest cases,
38 min 58 s wall clock and 264.7 CPU minutes in jialf's spec check (34.1 min; faults 4.4 min), over the
30-minute budget (signoff/pending: ci-minutes). The own row phase1_end_after_clk_fall (U1) runs clkgen_timing
at each corner: 10.6 CPU minutes with the lag row's run.

Before, on a clean clone of d0a4397 with the OTA core of 134 devices extracted: exit 0, both SIGNOFF PASS, 152 pytest
cases, 57 min 55 s wall clock and 387.8 CPU minutes in jialf's spec check (49.5 min; faults 7.5 min;
signoff/ota.toml beside it, 4.6 min of pm_dm side by side with the filter runs). Over the 30-minute budget
(signoff/pending: ci-minutes). The machine ran slowly for this run: the benches that no change touched or
made cheaper (settle, clkgen_timing, noise, flow, ctrl) took 11.4 CPU minutes against 7.7 at b87b226, and eight
filter runs of the b87b226 design (68 periods, 164-device core), run side by side here for the fit's check,
took 26 to 30 minutes each against 12.3 on average at b87b226; in this CI a filter run (52 periods, 134
devices) took 15.8 to 17.8. signoff/ota.toml's pm_dm alone: 115 s here, 98 s at b87b226 with the larger core.
The CI that landed the b87b226 design, on the same kind of machine, passed in 31.4 min (1882 s) against the
40 min 17 s timed for it before.

Cuts, each with a run that shows the figure does not move: the natural mode fitted beside the tones (eight
68-period filter runs of the b87b226 design, every corner in both ranges: the fit after 8 periods within 0.0009
dB of the fit after 25; the old fit, without the mode, read up to 0.065 dB of start transient as tone); the
fc-tone run the same way (one 45-period run, tt wide: 0.0004 dB); the OTA core's fingers (loop figures within
0.5 deg and 0.2 dB at every corner; vocm at tt wide 603.60 mV against 603.59). Not cut: the vocm bench (its
narrow runs still move by up to 0.13 mV from 8 to 10 periods and its wide ones by 0.8 mV from 11 to 12, this
CI's waveforms). After d0a4397 one commit takes 8 settling periods for 10 (filter 50 periods, fc tone 30);
checked at 9e54e91: filter tt narrow -0.0066 / -3.0132 / -23.259 dB (this CI, 10 periods: -0.0064 / -3.0132 /
-23.259), model tt wide agree 0.0023 dB (transistors -3.0143 dB), and ``make typ`` in both ranges on clean
clones (README).

Earlier: fed4c4f 24 min 50 s and 184.7 CPU minutes; a96be89 28 min 54 s and 211; 9605997 29 min 49 s and
206.6; 6923e13, with the logic in all eight start-up runs, 37 min 8 s and 226 (R13); 5c1de64 (extracted core,
108 periods a filter run, no model or logic) 20 min 29 s and 153.5; fcf6e88 32 min 45 s and 216; 6c480dc
27 min 32 s and 196.2; 6c4ffd2 26 min 37 s and 192.5.
