* bias_dc: bias bank DC figures, en=0 leakage and start-up, range from {narrow} (wide = 1 - narrow)
* Section 1 (x1, op, en = vdd): ib1 into an NMOS diode like the OTA's ib pin (W=2u L=2u), ib2 into a
*   source at 0.45 V (then 0.3 V and 0.6 V: the OTA pin range), vrz into a gate load. Prints ib1_ua, ib2_ua,
*   ib2_lo_ua (0.3 V), ib2_hi_ua (0.6 V), ib_err_pct (worst of those against nominal), ib_sat_pct (worst of
*   ib2 at 0.2 V and at vdd - 0.35 V against nominal: the saturation range), vib1_mv (diode load
*   level), viref_mv (iref pin), vx_mv, vrz_mv, vgs_rz_mv, vth_rz_mv, vov_rz_mv (vrz - vx - vth of the
*   Rz replica diode, op readout), vfeed_mv (vdd - vrz: headroom of the PMOS feed), irz_rel and irep_rel
*   (Rz replica diode current / (ib/4), replica PMOS current / (ib/4)), idd_total_ua (the
*   block's vdd pin) and idd_bias_ua (the same minus the current delivered at ib1 and ib2).
* Section 2 (x1, op, en = 0): ib_off_na (|ib1| + |ib2|), idd_off_na (the block's vdd pin), vrz_off_mv.
* Section 3 (x2, tran): vdd ramps 0 -> vdd in 10 us with iref and wide following, en rises at 12 us
*   (10 ns edge through 1 kohm); t_bias_us = time after the en edge until ib1 stays within 5% of its final.
.param vsup = {vdd} nar = {narrow}
.param wd = {1 - nar} ibnom = {1u + 3u*(1 - nar)}
.option method=gear reltol=1e-4

* ---------------- section 1 and 2: static instance ----------------
vdd vdd 0 {vsup}
vmdd vdd vddb 0
iiref vdd iref1 1u
ven en1s 0 {vsup}
ren en1s en1 1k
vwide wide1s 0 {vsup*wd}
rwide wide1s wide1 1k
x1 vddb 0 iref1 wide1 en1 ib1 ib2 vrz1 bias
* ib1: NMOS diode load like the OTA's ib pin (through an ammeter)
vm1 ib1 ib1d 0
xl1 ib1d ib1d 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
* ib2: voltage source (its current is ib2)
vm2 ib2 0 0.45
* vrz: gate load, two OTAs x two Rz devices (MRZ1/MRZ2 of ota_core: W=35u L=2u, seven fingers each), channel
* held at a vx-like level
vch ch 0 {vsup - 0.5}
xg1 ch vrz1 ch 0 sg13_lv_nmos w=35u l=2u ng=7 m=1
xg2 ch vrz1 ch 0 sg13_lv_nmos w=35u l=2u ng=7 m=1
xg3 ch vrz1 ch 0 sg13_lv_nmos w=35u l=2u ng=7 m=1
xg4 ch vrz1 ch 0 sg13_lv_nmos w=35u l=2u ng=7 m=1

* ---------------- section 3: start-up instance ----------------
vdd2 vdd2 0 pwl(0 0 10u {vsup})
iiref2 vdd2 iref2 pwl(0 0 10u 1u)
ven2 en2s 0 pwl(0 0 12u 0 12.01u {vsup})
ren2 en2s en2 1k
ewide wide2s 0 vdd2 0 {wd}
rwide2 wide2s wide2 1k
x2 vdd2 0 iref2 wide2 en2 ib1t ib2t vrz2 bias
vm3 ib1t ib1td 0
xl3 ib1td ib1td 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
vm4 ib2t ib2td 0
xl4 ib2td ib2td 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
* the four Rz gates of the start-up instance as one device of their total width
xg5 0 vrz2 0 0 sg13_lv_nmos w=140u l=2u ng=28 m=1

.control
* ---- section 1: en = vdd (each op opens a new plot: echo there, carry numbers as variables) ----
op
let ibn = 1e-6 + 3e-6*v(wide1s)/v(vdd)
let i1 = i(vm1)
let i2 = i(vm2)
let ib1_ua = i1*1e6
let ib2_ua = i2*1e6
let vib1_mv = v(ib1)*1000
let viref_mv = v(iref1)*1000
let vx_mv = v(x1.vx)*1000
let vrz_mv = v(vrz1)*1000
let vgs_rz_mv = (v(vrz1) - v(x1.vx))*1000
let vth_rz_mv = @n.x1.xmnrz.nsg13_lv_nmos[vth]*1000
let vov_rz_mv = vgs_rz_mv - vth_rz_mv
let vfeed_mv = (v(vdd) - v(vrz1))*1000
let irz_rel = @n.x1.xmnrz.nsg13_lv_nmos[ids]/(ibn/4)
let irep_rel = @n.x1.xmprep.nsg13_lv_pmos[ids]/(ibn/4)
let idd_total_ua = i(vmdd)*1e6
let idd_bias_ua = idd_total_ua - ib1_ua - ib2_ua
let e1 = abs(i1/ibn - 1)
let e2 = abs(i2/ibn - 1)
let emax = e1
if e2 > emax
  let emax = e2
end
set ibn_v = $&ibn
set emax_v = $&emax
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "vib1_mv = $&vib1_mv"
echo "viref_mv = $&viref_mv"
echo "vx_mv = $&vx_mv"
echo "vrz_mv = $&vrz_mv"
echo "vgs_rz_mv = $&vgs_rz_mv"
echo "vth_rz_mv = $&vth_rz_mv"
echo "vov_rz_mv = $&vov_rz_mv"
echo "vfeed_mv = $&vfeed_mv"
echo "irz_rel = $&irz_rel"
echo "irep_rel = $&irep_rel"
echo "idd_total_ua = $&idd_total_ua"
echo "idd_bias_ua = $&idd_bias_ua"
alter vm2 dc = 0.3
op
let ib2_lo_ua = i(vm2)*1e6
let e3 = abs(i(vm2)/$ibn_v - 1)
let emax = $emax_v
if e3 > emax
  let emax = e3
end
set emax_v = $&emax
echo "ib2_lo_ua = $&ib2_lo_ua"
alter vm2 dc = 0.6
op
let ib2_hi_ua = i(vm2)*1e6
let e4 = abs(i(vm2)/$ibn_v - 1)
let emax = $emax_v
if e4 > emax
  let emax = e4
end
let ib_err_pct = emax*100
echo "ib2_hi_ua = $&ib2_hi_ua"
echo "ib_err_pct = $&ib_err_pct"
* saturation edges: ib2 at 0.2 V and at vdd - 0.35 V, worst deviation from nominal
alter vm2 dc = 0.2
op
let e5 = abs(i(vm2)/$ibn_v - 1)
set e5_v = $&e5
let vtop = v(vdd) - 0.35
set vtop_v = $&vtop
alter vm2 dc = $vtop_v
op
let e6 = abs(i(vm2)/$ibn_v - 1)
let es = $e5_v
if e6 > es
  let es = e6
end
let ib_sat_pct = es*100
echo "ib_sat_pct = $&ib_sat_pct"
* ---- section 2: en = 0 ----
alter vm2 dc = 0.45
alter ven dc = 0
op
let ib_off_na = (abs(i(vm1)) + abs(i(vm2)))*1e9
let idd_off_na = abs(i(vmdd))*1e9
let vrz_off_mv = v(vrz1)*1000
echo "ib_off_na = $&ib_off_na"
echo "idd_off_na = $&idd_off_na"
echo "vrz_off_mv = $&vrz_off_mv"
* ---- section 3: start-up ----
save i(vm3) v(vrz2) v(en2)
tran 20n 60u 0 100n
let it = i(vm3)
let ifin = it[length(it) - 1]
let n = length(it)
let k = n - 1
let tset = 0
while k > 0
  if abs(it[k]/ifin - 1) > 0.05
    let tset = time[k]
    break
  end
  let k = k - 1
end
let t_bias_us = (tset - 12u)*1e6
let ib1_fin_ua = ifin*1e6
echo "t_bias_us = $&t_bias_us"
echo "ib1_fin_ua = $&ib1_fin_ua"
.endc
.end
