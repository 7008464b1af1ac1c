* The input window of Jialf, in one place: the input common-mode reference vcmi and the input signal's common
* mode vin_cm over which the OTA benches (ota_loop, ota_hold) and the vcmi bench run; vcmo stays at 0.60 V.
* The benches take the nominal point (vcmi = vin_cm = 0.60 V) and the two diagonal corners, vcmi high with
* vin_cm low ('hi') and vcmi low with vin_cm high ('lo'), where OTA1's summing nodes sit farthest from vcmo:
* 2*vcmi - (C1*vin_cm + C3*vcmo)/(C1 + C3), 0.725 V and 0.475 V (the common-mode charge balance of C1 and C3).
* vcmi_hi 0.65 V, not 0.70: at 0.70 V OTA1's input pair leaves saturation (doc/notes/ota-window-gain.md).
.param vcmi_lo = 0.55 vcmi_hi = 0.65
.param vincm_lo = 0.55 vincm_hi = 0.65
.param vcm_nom = 0.60
