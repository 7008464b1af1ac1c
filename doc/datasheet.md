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

RESULTS_PLACEHOLDER

## Pins

| pin | direction | level | what you connect |
|---|---|---|---|
| vdd, vss | supply | 1.08 .. 1.32 V | one supply; nothing else powers the block |
| inp, inn | input | 0.60 V common mode, 0.8 Vpp differential full scale | the previous stage, through its own source impedance (5 kohm a side was simulated) |
| outp, outn | output | vcmo common mode, 0.8 Vpp differential full scale | the next stage; **valid at the end of clock phase 2** (clk low): sample on the falling edge's half period, as the bench's 0.5 pF sampling stage does |
| clk | input | 0 / vdd square wave, 50 % duty | 1 MHz in the wide range, 250 kHz in the narrow range; 2 ns edges through 200 ohm were simulated |
| en | input | logic (0 / vdd) | 0: bias off, phases off, integrators reset, with or without clk; 1: run |
| wide | input | logic (0 / vdd) | 1: wide range (bias x4), 0: narrow range |
| iref | input | 1 uA into the pin | a reference current; the block scales it by 1 (narrow) or 4 (wide) |
| vcmi | input | 0.60 V (window below) | the input common-mode reference: the OTA inputs and the sampling caps' far plates sit here |
| vcmo | input | 0.60 V | the output common-mode reference of both OTAs |
| rdy | output | logic (0 / vdd) | 1 when the output is valid: 32 clock cycles after the phases start, or after a range change |

## Operating conditions

| condition | range |
|---|---|
| supply vdd | 1.08 .. 1.32 V |
| temperature | -20 .. 85 C |
| clock | 1 MHz (wide) or 250 kHz (narrow), 50 % duty, rail to rail |
| iref | 1 uA |
| vcmo | 0.60 V |
| vcmi | 0.60 V nominal; 0.55 .. 0.70 V with the output common-mode shift stated below |
| signal | up to 0.8 Vpp differential at the input and the output (each side 0.4 .. 0.8 V) |
| load | the simulated next stage: 0.5 pF a side sampled on phase 2 through a transmission gate, plus 0.1 pF of wire |

Corners simulated: tt (1.2 V, 27 C); ss at 1.08 V, -20 C and 85 C; ff at 1.32 V, 85 C (passives at their
worst case with ss, best case with ff). No trim: offsets are untrimmed.

## Enabling it and changing range

1. Bring up vdd, iref, vcmi and vcmo with en low. While en is low the bias is off, the clock phases are
   off and the integrating capacitors are shorted, with or without a clock.
2. Run clk at the range's rate and set wide for that range.
3. Raise en. The bias starts at once; the control logic starts the two clock phases two clock cycles
   later (a two-flop synchroniser), and rdy rises 32 cycles after that. The first output samples after
   rdy are valid.
4. Lower en to stop: bias, phases and rdy go off at once, whether the clock runs, stops high or stops
   low.

Range change while running (the order matters, since the bias must never be lower than the clock needs):

- narrow to wide: raise wide first (the bias rises at once, rdy falls at once), then switch clk to 1 MHz;
  rdy returns 32 cycles after the synchronised change.
- wide to narrow: switch clk to 250 kHz first, then lower wide; rdy falls at once, the bias falls two
  cycles later, and rdy returns 32 cycles after the synchronised change.

Discard output samples while rdy is low.

## The vcmi window

VCMI_PLACEHOLDER

## Untrimmed offset

OFFSET_PLACEHOLDER

## Noise: how the figure is estimated

ngspice has no periodic noise analysis, and its devices make no noise in a transient run, so the noise
figure is an estimate, not a simulation of the clocked circuit. NOISE_PLACEHOLDER

## Plots

PLOTS_PLACEHOLDER

## What was not run

NOTRUN_PLACEHOLDER
