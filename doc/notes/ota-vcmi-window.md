# ota: the vcmi window 0.55-0.70 V took OTA1's input pair out of saturation

- Failed: OTA1's summing nodes settle at 2*vcmi - (vin_cm + vcmo)/2 (C1 = C3), OTA2's at vcmi (C12 = C4). With
  vcmi 0.55-0.70 V and vin_cm 0.55-0.65 V (vcmo 0.60 V) OTA1's input common mode spans 0.475-0.825 V; at 0.80 V
  the DC gain fell to 52.4 dB (ss_hot wide). Scratch deck: ota_loop's network with OTA1's inputs held at that
  level and the bottom plates at vcmi; schematic, a96be89.
- Cause: the pair's drains sit at x1 = vdd - Vsg(M3), 0.61 V at ss_hot wide (1.08 V); at an input of 0.80 V M1
  has 101 mV against a Vdsat of 153 mV. The input range, x1 - Vdsat(M1) - Vdsat(MT), is about 0.29 V at ss_hot wide
  and can't hold the 0.35 V span; x1 can't rise without a lower Vsg(M3), whose replica also sets vrz.
- Fix: the window narrowed to vcmi 0.55-0.66 V. Extracted core, 0fc7a20, every corner, both ranges (worst):
  vcmi 0.66 V with vin_cm 0.55 V (OTA1's input 0.745 V): dc_gain 63.4 dB (ss_hot wide), pm_dm 71.5, pm_cm 59.0,
  holding pm 67.1 deg, output CM 608.6-618.3 mV; vcmi 0.55 V with vin_cm 0.65 V (0.475 V): 68.9 dB, 71.5,
  58.8, 67.3 deg, 586.9-599.0 mV. At vcmi 0.67 V the gain is 59.9 dB (ss_hot wide). Below 0.55 V the four
  figures hold down to 0.44 V, but the output CM follows the tail (577.5 mV at 0.52 V, ss_hot wide) and falls
  away at 0.48 V.
