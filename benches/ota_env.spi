* What the OTA networks (benches/ota_net.spi, integrating; benches/ota_hold_net.spi, holding) stand in, shared by
* ota_loop, ota_hold and ota_op: the supply, the references at one point of the input window, each summing
* node's DC level, and the netlists. {narrow} and {vdd} come from signoff. The netlists of the blocks that are
* not drawn (ota_cm, bias, tg) are this fixture: in the filter's configuration, where they are cells, signoff
* drops these copies and simulates its own. spice/core.sp gives the unit counts (n1 n3 na n12 nb n4).
* A deck includes this file, then ota_net.spi and/or ota_hold_net.spi (OTAs 1, 2 integrating; 3, 4 holding). As
* written every loop-break source is zero (DC 0, AC magnitude 0) and hold_k = 0, so .noise sees the networks
* closed as in the filter (outputs o{k}p/o{k}n; any source, vcmi say, as the input). A DC transfer: hold_k = 1
* (or the eh{k}p/n gains altered to 0.5) and a sweep of vtgt over +-0.45 V: each output follows vtgt within
* vtgt/(1 + A0), and the input is in{k}p - in{k}n (g{k}p - g{k}n at DC). Other window points: alterparam pt.
.include $ROOT/spice/ota.sp
.include $ROOT/spice/core.sp
.include $ROOT/build/netlist/ota_cm.spice
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/tg.spice
.include $ROOT/benches/window.spi
.param nar = {narrow}

* Window point: pt = 0 nominal, 1 vcmi high with vin_cm low, -1 vcmi low with vin_cm high (alterparam pt, reset)
.param pt = 0
.param vcmi_v = {pt > 0 ? vcmi_hi : pt < 0 ? vcmi_lo : vcm_nom}
.param vincm_v = {pt > 0 ? vincm_lo : pt < 0 ? vincm_hi : vcm_nom}
.param vcmo_v = {vcm_nom}
* The summing nodes' DC levels, from the common-mode charge balance of the core (spice/core.sp, output CM at vcmo):
* OTA1, C1 (input) and C3 (feedback) dumped from vcmi:        2*vcmi - (n1*vin_cm + n3*vcmo)/(n1 + n3)
* OTA2, C12 (from OTA1's output) and C4 (sampled from vcmi):  vcmo + 2*n4*(vcmi - vcmo)/(n12 + n4), vcmi if n12 = n4
.param vsum1 = {2*vcmi_v - (n1*vincm_v + n3*vcmo_v)/(n1 + n3)}
.param vsum2 = {vcmo_v + 2*n4*(vcmi_v - vcmo_v)/(n12 + n4)}
* DC feedback at the holds (the networks' eh sources): 0 holds the summing nodes at their levels (the OTA
* open-loop at DC); 1 adds minus the output's differential swing, as the filter's loop does for an offset.
* The feedback's target for every OTA's differential output is vtgt (0 here; a DC transfer sweeps it).
.param hold_k = 0

vdd vdd 0 {vdd}
vcmi vcmi 0 dc {vcmi_v} ac 0
vcmo vcmo 0 {vcmo_v}
* the input signal's common mode (the bottom plates of C1 while they sample) and the summing nodes' levels
vincm vincm 0 {vincm_v}
vsum1 sum1 0 {vsum1}
vsum2 sum2 0 {vsum2}
vtgt tgt 0 dc 0
* the bias cell's pins: wide = not narrow, en high
vwide wide 0 {vdd*(1-nar)}
ven en 0 {vdd}
