* tg_charge: the charge that one tg puts on 1 pF when it opens (gate edges of 2 ns through 200 ohm, as
* the clock generator drives it), with its other side held by a source at five levels across the signal
* range, 0.35 to 0.85 V. Prints q1_fc .. q5_fc (signed, fC) and the levels v1 .. v5; the model takes a
* charge step per switch from them, split by signal level. Also ron_kohm, the on-resistance at 0.6 V (both
* sides, 1 mV across), which sets the bandwidth through which each cap samples an OTA's noise.
.param vsup = {vdd}
vdd vdd 0 {vsup}
vc cs 0 pwl(0 {vsup} 100n {vsup} 102n 0)
vcb cbs 0 pwl(0 0 100n 0 102n {vsup})
rc cs c 200
rcb cbs cb 200
va1 a1 0 0.35
va2 a2 0 0.475
va3 a3 0 0.6
va4 a4 0 0.725
va5 a5 0 0.85
x1 a1 b1 c cb vdd 0 tg
x2 a2 b2 c cb vdd 0 tg
x3 a3 b3 c cb vdd 0 tg
x4 a4 b4 c cb vdd 0 tg
x5 a5 b5 c cb vdd 0 tg
vr r 0 0.6
vrx r rb 1m
xr r rb vdd 0 vdd 0 tg
c1 b1 0 1p
c2 b2 0 1p
c3 b3 0 1p
c4 b4 0 1p
c5 b5 0 1p
.option method=gear reltol=1e-4
.control
set noaskquit
op
let ron_kohm = 1m/abs(i(vrx))/1k
echo "ron_kohm = $&ron_kohm"
tran 0.05n 300n
meas tran vb1a find v(b1) at=95n
meas tran vb1b find v(b1) at=290n
let q1 = (vb1b - vb1a)*1e3
echo "q1_fc = $&q1"
meas tran vb2a find v(b2) at=95n
meas tran vb2b find v(b2) at=290n
let q2 = (vb2b - vb2a)*1e3
echo "q2_fc = $&q2"
meas tran vb3a find v(b3) at=95n
meas tran vb3b find v(b3) at=290n
let q3 = (vb3b - vb3a)*1e3
echo "q3_fc = $&q3"
meas tran vb4a find v(b4) at=95n
meas tran vb4b find v(b4) at=290n
let q4 = (vb4b - vb4a)*1e3
echo "q4_fc = $&q4"
meas tran vb5a find v(b5) at=95n
meas tran vb5b find v(b5) at=290n
let q5 = (vb5b - vb5a)*1e3
echo "q5_fc = $&q5"
echo "v1 = 0.35"
echo "v2 = 0.475"
echo "v3 = 0.6"
echo "v4 = 0.725"
echo "v5 = 0.85"
.endc
.end
