# ota: the stage-2 cascode in triode at full-scale output

- Failed: with the output at +-0.4 V differential (the low side at 0.4 V) the cascode MLC of the low side was
  in triode: Vds 93 mV against a Vdsat of 134 mV at tt wide, 56 against 170 at ss_hot wide, 57 against 169 at
  ff_hot wide; the DC gain there fell from 72.4 to 70.3 dB (tt wide) and from 68.3 to 63.2 dB (ss_hot wide).
  Scratch deck: the integrating networks of benches/model/ota_cl.spi, the input offset swept, the slope
  dVout/dVin where the output crosses +0.4 and -0.4 V, then the operating point at +0.4 V; schematic, a96be89.
- Cause: vcn came from MCD, 0.5u x 16u at ib/4, in strong inversion: it put the load drains lp/ln at 0.27-0.35 V
  in wide (0.16-0.22 V narrow), where 0.4 V less MLC's Vdsat leaves 0.23-0.29 V. Its Vov doubles from narrow
  to wide while MLC's Vgs moves by about 80 mV, so one diode can't centre both ranges; the window is
  narrowest at ss_hot wide: ML needs 175 mV, MLC (as it was) 170 mV of the 400.
- Tried (schematic, four corners, both ranges; margin = Vds - Vdsat at full scale): MLC 52u x 1u with MCD
  0.5u x 16u .. 0.5u x 4u: the margins trade one for the other, at best about 15 mV (ML, ss_cold narrow) and 27
  (MLC, ss_hot wide); a short MCD (0.5u x 0.13u .. 0.5u x 1u) moves less between ranges but 25-60 mV between
  ss and ff, and at 0.5u x 0.13u its Vth mismatch alone is about 16 mV sigma; narrow MCD fingers (0.15-0.3u)
  track ss against ff worse still; a diode stack (an ML unit diode under the MCD) falls with temperature
  (ss_cold 337 mV, ff_hot 242 mV in wide); MLC 104u x 2u changes little.
- Fix: MLC1/MLC2 52u x 1u in four 13u fingers (lower Vdsat; the 13u finger's lower Vth lifts lp by 16 mV, which
  a shorter MCD takes back), MCD 0.5u x 4u. At full scale ML keeps at least 20 mV over Vdsat (ff_hot narrow)
  and MLC 32 mV (ss_hot wide); DC gain at +-0.4 V at least 65.4 dB (ss_hot wide), extracted, 0fc7a20 (ss_hot
  wide at zero output 68.3; the rest of the fall is M3 of the high side at 1.08 V). ota_loop's dc_gain_fs row,
  extracted, 48e2ea4: 65.4 dB at the nominal point (ss_hot wide; 63.2 before), 61.9 dB at the window's 'hi'
  point (ss_hot wide, OTA1's inputs at 0.725 V: doc/notes/ota-window-gain.md). The nominal DC gain and
  the output CM are unchanged (ota_loop); the load legs, at a lower Vds, draw about 1 uA less an OTA wide.
