# Jialf datasheet: switched-capacitor low-pass channel filter, IHP SG13G2, 1.2 V

Jialf is a fully differential switched-capacitor low-pass filter for the baseband of a low-power
narrowband radio receiver. You clock it at 1 MHz for a 50 kHz corner (wide range) or at 250 kHz for a
12.5 kHz corner (narrow range); the corner is always one twentieth of the clock. It is a second-order
Butterworth response (Fleischer-Laker biquad, 0 dB in the passband) built from two two-stage Miller OTAs,
each with a triode nulling resistor that tracks 1/gm2 and a differential-difference common-mode loop. It
is delivered as a hard IP block: the OTA core is drawn and extracted, the other blocks are transistor
schematics of the SG13G2 kit (sg13_lv MOS, cap_cmim, the kit's standard cells for the control logic).

Every figure below names the run that made it and whether it comes from the **model**, a **schematic**
simulation or the **extracted** OTA core in the schematic filter.

## Performance

From `bash .ci/run` (`signoff run` of both configurations) on a clean clone of commit 128349c, SIGNOFF PASS for
both, with the next stage connected as the Pins section directs. **Extracted**: the OTA core from its drawn
layout (C only); the other blocks are schematics, simulated with junction areas and estimated wire loads.
**Model**: the Python model, its parameters fitted from block benches at the same corner. Corners: tt, ss_cold
(1.08 V, -20 C), ss_hot (1.08 V, 85 C), ff_hot (1.32 V, 85 C). "Window": the worst of the three points of the vcmi window (The vcmi window, below).

| parameter | condition | wide (1 MHz clock) | narrow (250 kHz clock) | limit | from |
|---|---|---|---|---|---|
| corner frequency fc | | 50 kHz | 12.5 kHz | | fs/20 by design |
| gain at fc/4 (passband) | tt | -0.007 dB | -0.010 dB | -0.3 .. +0.3 dB | extracted |
| gain at fc | four corners | -3.036 .. -3.024 dB | -3.037 .. -3.023 dB | -3.5 .. -2.5 dB | extracted |
| gain at 4 fc (stopband) | four corners | -23.27 .. -23.26 dB | -23.26 .. -23.26 dB | <= -20 dB | extracted |
| supply current | tt | 112.8 uA | 29.3 uA | <= 150 / <= 50 uA (stretch 25) | extracted |
| output common mode | four corners | 602.0 .. 604.0 mV | 602.8 .. 603.5 mV | 570 .. 630 mV | extracted |
| output common mode, 10 mismatch samples | tt | 601.1 .. 610.8 mV | 600.8 .. 609.9 mV | 570 .. 630 mV | extracted |
| output common mode, full-scale output | ss_hot (CI); four corners (doc/records/vocm_fs.txt) | 607.3 mV (603.5 .. 606.4 on 79a7df8) | 602.5 mV (601.5 .. 602.8 on 79a7df8) | 570 .. 630 mV | extracted |
| start-up (supply ramp to both output common modes within 600 +- 30 mV) | four corners | 16.0 .. 20.0 us | 18.0 us | <= 50 us | extracted, without the control logic |
| start-up with the control logic (the kit's cells) in the deck | ss_cold | | 22.0 us | <= 50 us | extracted |
| OTA DC gain, output at 0 | four corners, window | 65.6 .. 73.0 dB | 71.7 .. 77.4 dB | >= 60 dB | extracted |
| OTA DC gain, output at +-0.4 V differential | four corners, window | 61.8 .. 72.2 dB | 69.4 .. 76.7 dB | >= 60 dB (own row) | extracted |
| OTA phase margin, differential, integrating | four corners, window | 72.1 .. 73.4 deg | 82.6 .. 86.9 deg | >= 55 deg | extracted |
| OTA phase margin, differential, holding | four corners, window | 67.3 .. 68.9 deg | 79.5 .. 84.6 deg | >= 55 deg (own row) | extracted |
| OTA phase margin, common mode | four corners, window | 57.3 .. 62.7 deg | 66.1 .. 70.1 deg | >= 45 deg | extracted |
| settling error, full-scale step | four corners | 0.0024 .. 0.037 % | | <= 0.1 % | extracted |
| in-band output noise, differential, 0 .. fc | tt | 100.3 uVrms (kT/C 80.8; OTAs 59.4: white 57.6, 1/f 14.2, summing-node current 1.3) | | <= 120 uVrms | model (an estimate, below) |
| model against transistors, gain at fc | four corners | <= 0.014 dB | <= 0.025 dB | <= 0.3 dB | model and extracted |
| THD at 0.4 Vpp, tone at fc/4 | tt | -97.1 dB (transistors -99.6) | -97.3 dB (transistors -100.3) | <= -60 dB (stretch) | model; transistors: `make thd` (Distortion) |
| end of phase 1 after the clk fall (p1 / p1d at vdd/2), where the next stage may connect | four corners | p1 10.7 .. 16.1 ns, p1d 16.8 .. 25.4 ns (ss_hot) | | p1d <= 40 ns (own row) | schematic clock generator |
| untrimmed output offset, differential | tt, 10 seeds | sigma 1.04 mV | sigma 1.06 mV | | extracted (Untrimmed offset) |

The control logic passes its self-checking Icarus bench and reset test (0 failures, 0 unknown outputs) and the
kit's stock OpenROAD flow (slack 0.61 ns slow, 0.10 ns fast with a 5 % derate, no routing violation).

The filter's gains are fitted to 40 samples of the output, each taken 5 ns before a clk rise (the end of phase
2, where the next stage takes it) after 8 settling periods, with the biquad's natural mode fitted beside the three
tones (doc/notes/filter-bench-tone-fit.md). The rows from records (untrimmed offset, THD on transistors, full
scale at every corner) and the plots name their commits: they were made on the OTA core of 164 extracted
devices, before the finger change that left 134 (doc/notes/ota-layout-finger-count.md: loop figures within
0.5 deg and 0.2 dB), with the next stage switched from the filter's phases (closed on p2, some 25 to 38 ns after
the clk fall); they were not rerun at 128349c.

## Pins

| pin | direction | level | what you connect |
|---|---|---|---|
| vdd, vss | supply | 1.08 .. 1.32 V | one supply; nothing else powers the block |
| inp, inn | input | 0.60 V common mode (0.55 .. 0.65 V: The vcmi window), 0.8 Vpp differential full scale | the previous stage, through its own source impedance (5 kohm a side was simulated) |
| outp, outn | output | vcmo common mode, 0.8 Vpp differential full scale | the next stage; **valid at the end of clock phase 2 (clk low)**. Connect the next stage no earlier than 40 ns after the clk fall, when the filter's phase 1 has ended at every corner, and sample by the clk rise. A stage that connects at the clk fall fails: its charge kick lands while phase 1 still samples the output, and the gain at fc falls below -3.5 dB. |
| clk | input | 0 / vdd square wave, 50 % duty | 1 MHz in the wide range, 250 kHz in the narrow range; 2 ns edges through 200 ohm were simulated |
| en | input | logic (0 / vdd) | 0: bias off, phases off, integrators reset, with or without clk; 1: run |
| wide | input | logic (0 / vdd) | 1: wide range (bias x4), 0: narrow range |
| iref | input | 1 uA into the pin | a reference current; the block scales it by 1 (narrow) or 4 (wide) |
| vcmi | input | 0.60 V (window below) | the input common-mode reference: the sampling caps' switched plates sit here; the OTA inputs sit at the levels that "The vcmi window" gives |
| vcmo | input | 0.60 V | the output common-mode reference of both OTAs |
| rdy | output | logic (0 / vdd) | 1 when the output is valid: 32 clock cycles after the phases start, or after a range change |

The filter's rows are simulated with the next stage connected so (Operating conditions, load). A stage closed at
the clk fall instead (`make stage-clkfall`, doc/records/filter_clkfall.txt at 55afb31, tt, OTA core extracted)
gives -3.594 dB at fc wide and -3.856 dB narrow, and +0.454 / +0.467 dB at fc/4.

## Operating conditions

| condition | range |
|---|---|
| supply vdd | 1.08 .. 1.32 V |
| temperature | -20 .. 85 C |
| clock | 1 MHz (wide) or 250 kHz (narrow), 50 % duty, rail to rail |
| iref | 1 uA |
| vcmo | 0.60 V |
| vcmi | 0.60 V nominal; 0.55 .. 0.65 V with the output common-mode shift stated below |
| input common mode | 0.60 V nominal; 0.55 .. 0.65 V (The vcmi window) |
| signal | up to 0.8 Vpp differential at the input and the output (each side 0.4 .. 0.8 V) |
| load | 0.5 pF a side through a transmission gate switched from clk, closed from 40 ns after the clk fall to the clk rise, reset to vcmo while clk is high, plus 0.1 pF of wire |

Corners simulated: tt (1.2 V, 27 C); ss at 1.08 V, -20 C and 85 C; ff at 1.32 V, 85 C (passives at their
worst case with ss, best case with ff). No trim: offsets are untrimmed.

## Enabling it and changing range

1. Bring up vdd, iref, vcmi and vcmo with en low. While en is low the bias is off, the clock phases are
   off and the integrating capacitors are shorted, with or without a clock.
2. Run clk at the range's rate and set wide for that range.
3. Raise en. The bias starts at once; the control logic enables the clock generator at the second rising
   clk edge after en (a two-flop synchroniser), and the clock generator starts with a whole phase at the next
   clk fall: the first phase comes 2.5 to 3 clock periods after en (doc/records/ctrl.txt). rdy rises 32 clock
   periods after the clock generator's enable. The output is valid while rdy is high; the filter's own
   settling after start-up is within the start-up figures above (at most 22 us with the logic, before rdy in
   both ranges).
   en must be low while the supply rises: the logic has no power-on reset of its own.
4. Lower en to stop: bias, phases and rdy go off at once, whether the clock runs, stops high or stops
   low.

Range change while running (the order matters, since the bias must never be lower than the clock needs):

- narrow to wide: raise wide first (the bias rises at once, rdy falls at once), then switch clk to 1 MHz;
  rdy returns 32 cycles after the synchronised change.
- wide to narrow: switch clk to 250 kHz first, then lower wide within the first 250 kHz period; rdy falls
  at once, the bias falls two cycles later, and rdy returns 32 cycles after the synchronised change. (rdy
  cannot see the clock: samples taken between the clock change and the fall of wide would be the filter's
  response to the new sampling rate, with rdy still high.)

Both orders were simulated on transistors with the logic as the kit's cells (`make range-change`, ss_hot,
doc/records/range_change.txt, extracted OTA core): no sample with rdy high after the first pin change before
rdy fell; after rdy returned (34 us narrow to wide, 136 us wide to narrow) every sample was within 0.056 mV
of a run that stayed in the final range (0.007 % of full scale).

Discard output samples while rdy is low. rdy does not watch the clock: a stopped clock leaves rdy high (stop
with en low). A glitch on wide that no clock edge catches drops rdy only while it lasts; one that the
synchroniser takes restarts the 32-period count.

## The vcmi window

The rows of this datasheet hold at vcmi = 0.60 V with the input signal's common mode (vin_cm) at 0.60 V, and
the OTA rows (dc_gain, dc_gain_fs, pm_dm, pm_cm, pm_dm_hold) also at the two diagonal corners of the window
below, at every corner, in both ranges. vcmi may sit between 0.55 and 0.65 V, with vin_cm between 0.55 and
0.65 V, if your input stage needs it. The OTA inputs do not sit at vcmi: the common-mode charge of the
sampling caps puts the first integrator's summing nodes at

    v_x1 = 2*vcmi - (C1*vin_cm + C3*vcmo)/(C1 + C3)  = 2*vcmi - (vin_cm + vcmo)/2   (C1 = C3)

(0.475 V at vcmi 0.55 V with vin_cm 0.65 V, 0.725 V at vcmi 0.65 V with vin_cm 0.55 V), and the second
integrator's at

    v_x2 = vcmo + 2*C4*(vcmi - vcmo)/(C12 + C4)  = vcmi   (C12 = C4).

The loop benches hold each summing node at that level, and the window is where the OTA rows hold there: at
vcmi 0.70 V (v_x1 0.825 V) OTA1's input pair leaves saturation and its DC gain falls to 47.7 dB at ss_hot wide
(doc/notes/ota-window-gain.md). The OTA input pair's tail follows v_x1 while its other legs follow vcmo, so
the output common mode moves across the window. Measured on the whole filter at the window's diagonal corners
(`make vcmi` on d458656, doc/records/vcmi.txt, OTA core extracted, the other blocks schematics; the summing
nodes read within 3.9 mV of these relations taken with the OTAs' own output common modes in place of vcmo):

| vcmi, vin_cm | output common mode, farther OTA, four corners, wide | the same, narrow |
|---|---|---|
| 0.65 V, 0.55 V | 615.3 .. 615.7 mV | 614.2 .. 615.6 mV |
| 0.60 V, 0.60 V | 602.0 .. 604.0 mV (Performance table, CI) | 602.8 .. 603.5 mV |
| 0.55 V, 0.65 V | 587.7 .. 590.8 mV | 589.7 .. 591.9 mV |

Under mismatch at 0.60 V (10 seeds, tt, the vocm_mismatch row in the Performance table) each OTA's output
common mode spread at most 4.4 mV below and 7.2 mV above its nominal value (both ranges); added to the figures
above that gives about 622.9 and 583.3 mV, inside the 570 .. 630 mV limit. This is an estimate: no mismatch run was made at the
window's corners.

## Untrimmed offset

With a DC input of 0 the differential output offset, over 10 fixed mismatch seeds at tt (scripts/mismatch.sh,
OTA core extracted), is: mean -0.06 mV, sigma 1.04 mV, from -1.44 to +1.94 mV in the wide range
(doc/records/mismatch_wide.txt, 86059ec); mean -0.12 mV, sigma 1.06 mV, from -1.57 to +1.91 mV in the narrow
range (mismatch_narrow.txt, 614cfe8). There is no trim; the offset is that of the OTAs' input pairs and the
switches, referred to the output by the filter's 0 dB DC gain. Under the same seeds the OTA's differential
phase margin with DC feedback (as in the filter) is at least 63.6 deg wide and 77.4 deg narrow.

## Noise: how the figure is estimated

ngspice has no periodic noise analysis, and its devices make no noise in a transient run, so the noise
figure is an estimate, not a simulation of the clocked circuit. It comes from the Python model (jialf/model.py,
`python3 -m jialf.model`), whose parameters the noise bench fits from block benches at the same corner:

- kT/C: every sampling capacitor takes kT/C twice a period (sampling and transfer) on each side, a
  differential charge of variance 4kTC a period; the model carries it through the filter's charge equations
  to the output.
- OTAs: `.noise` of each OTA's differential output in its integrating and in its holding network
  (benches/model/ota_noise.sp, 10 Hz to 1 GHz, the summing nodes held at DC through 1 TH, whose corner sits
  below 0.1 Hz) is fitted below 200 kHz as W + K/f + G/f^2:
  - the white part W and everything above 200 kHz is sampled through the switch and capacitor that take it
    and folded white into 0 .. fs/2; it enters the equations where it acts (on the samples taken at the end
    of each phase, and on the charge that the input caps leave with);
  - the 1/f part is slow against the clock, so it is not folded: it enters as the OTA's input voltage in both
    phases, and its output density is |H(f)|^2 times its own density, integrated from 10 Hz (the bottom of
    the sweep) to fc;
  - the 1/f^2 part is a white current at each summing node (about 3.5 fA/rtHz) integrating on the integrating
    cap; in the switched circuit it is a charge a period.
- The in-band figure integrates the output spectrum, sampled once a clock period at the end of phase 2, over
  0 .. fc, differential. The noise row prints the total and each part (doc/notes/noise-model-flicker.md).

## Distortion

THD at 0.4 Vpp differential with a tone at fc/4, tt (`make thd`, doc/records/thd_wide.txt and thd_narrow.txt):
on transistors (OTA core extracted, the other blocks schematics; 143 periods, THD from 80 samples after 60
periods, transistor half on 39349b6) -99.6 dB wide and -100.3 dB narrow, all but a trace of it third
harmonic. After only 25 periods the same runs read -74.0 and -71.8 dB: the filter's start transient, not
distortion (doc/notes/thd-start-transient.md). The model (its half of the record on 8150e5f) reads -97.1 and
-97.3 dB: it takes each OTA's gain against output voltage from a DC transfer in its integrating network and
each sampling cap's charge against level from benches/model/tg_sample.sp (the core's switches and clock
generator), whose cubic dominates. At full scale (0.8 Vpp, wide, a run by hand of the same deck) the
transistors read -86.1 dB and the model -85.0 dB.

## Schematic and plots

The OTA core (xschem/ota_core.sch, exported by scripts/sch_png.sh; the signal path wired, the sizing reasons
beside the devices): ![ota_core schematic](img/ota_core_sch.png)

Each plot is drawn by `python3 -m jialf.figures` (jialf/figures.py) and names its run in its title, except
the layout picture (scripts/ota_core_layout.py --png).

- The OTA's loop rows against corner, both ranges (ota_loop and ota_hold, extracted; the worst of both OTAs
  and the three window points): ![loop rows](img/loop_rows.png)
- Frequency response, model lines and transistor points: ![response](img/response.png)
- OTA loop gains in the integrating phase (ota_loop, tt, wide): ![bode](img/ota_loop_bode.png)
- Start-up from a supply ramp (startup, tt, both ranges): ![startup](img/startup.png)
- Output spectrum, 0.4 Vpp at fc/4, narrow, tt, 80 samples after 60 periods (the THD record's transistor
  run): ![spectrum](img/spectrum.png)
- The drawn OTA core (107 x 259 um): ![layout](img/ota_core_layout.png)

Run folders: loop rows, loop gains, start-up and the response's transistor points from the CI run on a clean
clone of b87b226 (the 164-device core); the model lines from jialf/params/*.json (make params on 69ada40); the spectrum from
`make thd RANGE=narrow` (doc/records/thd_narrow.txt, the transistor run on 39349b6).

## What was not run

- The control logic on transistors is in one CI run, start-up at ss_cold narrow: in the filter bench it
  would make each run 2.3-2.4 times as long (ss_hot, doc/records/ctrl.txt), and in every start-up run it made
  CI pass its 30 minutes, so the filter, output common-mode, offset, start-up and model figures are of the
  same blocks with the pins wired straight (the logic does nothing there after en rises). With the logic,
  on the OTA before this step's changes (doc/records/ctrl.txt, not rerun): start-up at every corner and range
  (16.0 us wide, 22.0 us narrow), one ss_hot filter run in both ranges (the same gains within 0.025 dB). The logic is also checked in Icarus (its self-checking bench and reset
  test) and the OpenROAD flow.
- No periodic noise analysis (see above); no layout of the blocks other than the OTA core; no trim.
- The range-change and ctrl_stop decks still switch their next stage from the filter's phases (closed on p2,
  reset on p1); their records were not rerun.
- THD on transistors is the recorded run at tt (`make thd`), not a CI row; CI's THD row is the model's. The
  records were not rerun at every corner.
