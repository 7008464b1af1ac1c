* tg_ron: on-resistance over 0.35-0.85 V, off leakage, charge injection of one tg
* Prints ron_max_kohm (max over 0.35-0.85 V), leak_pa (off, 0.35 V on one side and 0.85 V on the
* other; largest current out of either terminal, both orientations: what droops a held node),
* qinj_fc (magnitude of the charge put on 1 pF at b when the tg opens with 2 ns gate edges, a at 0.6 V).
.param vsup={vdd} nar={narrow}
vdd vdd 0 {vsup}

* --- Ron: a swept by vs, b 1 mV below it through a series source (current read in vx)
vs s 0 0.6
vx s bo 1m
xon s bo vdd 0 vdd 0 tg

* --- leakage, off (c = vss, cb = vdd): 0.35 V on a, 0.85 V on b, and the reverse
vlo lo 0 0.35
vhi hi 0 0.85
vla1 lo la1 0
vlb1 hi lb1 0
xoff1 la1 lb1 0 vdd vdd 0 tg
vla2 hi la2 0
vlb2 lo lb2 0
xoff2 la2 lb2 0 vdd vdd 0 tg

* --- charge injection: a at 0.6 V (source), b on 1 pF; gates open at 100 ns with 2 ns edges
vin qa 0 0.6
vc qc 0 pwl(0 {vsup} 100n {vsup} 102n 0)
vcb qcb 0 pwl(0 0 100n 0 102n {vsup})
xq qa qb qc qcb vdd 0 tg
cq qb 0 1p

.option method=gear reltol=1e-4
.control
dc vs 0.35 0.85 0.005
let r = 1m/abs(i(vx))
let ron_max_kohm = vecmax(r)/1k
echo "ron_max_kohm = $&ron_max_kohm"
op
let l1 = abs(i(vla1))
let l2 = abs(i(vlb1))
let l3 = abs(i(vla2))
let l4 = abs(i(vlb2))
let lm = l1
if l2 > lm
  let lm = l2
end
if l3 > lm
  let lm = l3
end
if l4 > lm
  let lm = l4
end
let leak_pa = lm*1e12
echo "leak_pa = $&leak_pa"
tran 0.05n 300n
meas tran vbefore find v(qb) at=95n
meas tran vafter find v(qb) at=290n
let qinj_fc = abs(vafter - vbefore)*1p*1e15
let qinj_sgn = (vafter - vbefore)*1p*1e15
echo "qinj_fc = $&qinj_fc"
echo "qinj_signed_fc = $&qinj_sgn"
.endc
.end
