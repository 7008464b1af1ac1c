* ota_loop: each OTA in its integrating-phase network, switches held on; DM loop broken at inp/inn,
* CM loop broken at cmsp/cmsn (L-C breaks: 1 GH for DC, 1 F for the AC injection).
* Caps: unit cap_cmim 8.1u x 8.1u (about 0.1 pF), counts as in the core.
* Bias: the bias cell (ib1, ib2 and vrz), fed 1 uA from the bench.
* Figures: dc_gain_db (lower OTA), pm_dm_deg, pm_cm_deg (worse OTA), and per OTA gain, loop crossover,
* phase margins, input/output CM, Rz*gm2, Rz overdrive, supply current.
* Rz*gm2 and Rz overdrive read device operating points (schematic netlist names).

.param nar = {narrow}
.param vcm = 0.6

vdd vdd 0 {vdd}
vdd1 vdd vdd1 0
vdd2 vdd vdd2 0
vcmi vcmi 0 {vcm}
vcmo vcmo 0 {vcm}

* ---- bias: the bias cell, fed 1 uA from the bench; wide = not narrow, en high
iref vdd iref 1u
vwide wide 0 {vdd*(1-nar)}
ven en 0 {vdd}
xbias vdd 0 iref wide en ib1 ib2 vrz bias

* ---- OTA1, integrating phase: C1 and C3 (7 units each) from the virtual ground, bottom plates to vcmi
* ---- through held-on tg; CA (32 units) to the opposite output; 0.1 pF of wire at each output.
xota1 vdd1 0 in1p in1n o1p o1n cs1p cs1n vcmo ib1 vrz ota
xc1p g1p b1p cap_cmim w=8.1u l=8.1u m=7
xc1n g1n b1n cap_cmim w=8.1u l=8.1u m=7
xt1p b1p vcmi vdd 0 vdd 0 tg
xt1n b1n vcmi vdd 0 vdd 0 tg
xc3p g1p b3p cap_cmim w=8.1u l=8.1u m=7
xc3n g1n b3n cap_cmim w=8.1u l=8.1u m=7
xt3p b3p vcmi vdd 0 vdd 0 tg
xt3n b3n vcmi vdd 0 vdd 0 tg
xcap g1p o1n cap_cmim w=8.1u l=8.1u m=32
xcan g1n o1p cap_cmim w=8.1u l=8.1u m=32
xw1p o1p 0 cparasitic c=100f
xw1n o1n 0 cparasitic c=100f
* DC hold: each virtual ground to vcmi through 1 GH (a hold across CA also admits the latched
* solution with inputs and outputs at vss, which the operating point finds first)
lh1p g1p vcmi 1e9
lh1n g1n vcmi 1e9
* DM break: network node to OTA pin through 1 GH, AC injected through 1 F
lb1p g1p in1p 1e9
lb1n g1n in1n 1e9
cj1p in1p j1p 1
cj1n in1n j1n 1
vj1p j1p 0 dc 0 ac 0.5
vj1n j1n 0 dc 0 ac 0.5 180
* CM break: outputs to the sense pins through 1 GH, AC injected through 1 F
lc1p o1p cs1p 1e9
lc1n o1n cs1n 1e9
ck1p cs1p k1 1
ck1n cs1n k1 1
vk1 k1 0 dc 0 ac 0

* ---- OTA2, integrating phase: C12 and C4 (7 units each) from the virtual ground, bottom plates to vcmi
* ---- through held-on tg; CB (20 units) to the opposite output; the output drives C3 (7 units) through
* ---- a tg at each plate (top plate to vcmi) plus 0.1 pF of wire.
xota2 vdd2 0 in2p in2n o2p o2n cs2p cs2n vcmo ib2 vrz ota
xc12p g2p b12p cap_cmim w=8.1u l=8.1u m=7
xc12n g2n b12n cap_cmim w=8.1u l=8.1u m=7
xt12p b12p vcmi vdd 0 vdd 0 tg
xt12n b12n vcmi vdd 0 vdd 0 tg
xc4p g2p b4p cap_cmim w=8.1u l=8.1u m=7
xc4n g2n b4n cap_cmim w=8.1u l=8.1u m=7
xt4p b4p vcmi vdd 0 vdd 0 tg
xt4n b4n vcmi vdd 0 vdd 0 tg
xcbp g2p o2n cap_cmim w=8.1u l=8.1u m=20
xcbn g2n o2p cap_cmim w=8.1u l=8.1u m=20
xto3p o2p bo3p vdd 0 vdd 0 tg
xto3n o2n bo3n vdd 0 vdd 0 tg
xco3p to3p bo3p cap_cmim w=8.1u l=8.1u m=7
xco3n to3n bo3n cap_cmim w=8.1u l=8.1u m=7
xtt3p to3p vcmi vdd 0 vdd 0 tg
xtt3n to3n vcmi vdd 0 vdd 0 tg
xw2p o2p 0 cparasitic c=100f
xw2n o2n 0 cparasitic c=100f
lh2p g2p vcmi 1e9
lh2n g2n vcmi 1e9
lb2p g2p in2p 1e9
lb2n g2n in2n 1e9
cj2p in2p j2p 1
cj2n in2n j2n 1
vj2p j2p 0 dc 0 ac 0.5
vj2n j2n 0 dc 0 ac 0.5 180
lc2p o2p cs2p 1e9
lc2n o2n cs2n 1e9
ck2p cs2p k2 1
ck2n cs2n k2 1
vk2 k2 0 dc 0 ac 0

.control
set noaskquit
op
* operating point figures, per OTA
let icm1 = 1000*(v(in1p)+v(in1n))/2
let icm2 = 1000*(v(in2p)+v(in2n))/2
let ocm1 = 1000*(v(o1p)+v(o1n))/2
let ocm2 = 1000*(v(o2p)+v(o2n))/2
let idd1 = 1e6*i(vdd1)
let idd2 = 1e6*i(vdd2)
let gm2a = @n.xota1.xm3.nsg13_lv_pmos[gm]
let rza = 1/@n.xota1.xmrz1.nsg13_lv_nmos[gds]
let rzgm1 = rza*gm2a
let rzvov1 = 1000*(v(vrz)-v(xota1.x1)-@n.xota1.xmrz1.nsg13_lv_nmos[vth])
let gm2b = @n.xota2.xm3.nsg13_lv_pmos[gm]
let rzb = 1/@n.xota2.xmrz1.nsg13_lv_nmos[gds]
let rzgm2 = rzb*gm2b
let rzvov2 = 1000*(v(vrz)-v(xota2.x1)-@n.xota2.xmrz1.nsg13_lv_nmos[vth])
let vx1 = 1000*v(xota1.x1)
let vxr = 1000*v(xbias.vx)
echo "icm1_mv = $&icm1"
echo "icm2_mv = $&icm2"
echo "ocm1_mv = $&ocm1"
echo "ocm2_mv = $&ocm2"
echo "idd1_ua = $&idd1"
echo "idd2_ua = $&idd2"
echo "rz_gm2 = $&rzgm1"
echo "rz2_gm2 = $&rzgm2"
echo "rz_vov_mv = $&rzvov1"
echo "rz2_vov_mv = $&rzvov2"
echo "vx1_mv = $&vx1"
echo "vx_replica_mv = $&vxr"

* ---- DM: inject at inp/inn of both OTAs (independent networks), CM sources off (plot ac1)
ac dec 40 0.1 1g
let adm1 = (v(o1p)-v(o1n))/(v(in1p)-v(in1n))
let adm2 = (v(o2p)-v(o2n))/(v(in2p)-v(in2n))
* return ratio: network node over injected pin voltage; negative feedback reads 180 deg at low frequency
let hdm1 = (v(g1p)-v(g1n))/(v(in1p)-v(in1n))
let hdm2 = (v(g2p)-v(g2n))/(v(in2p)-v(in2n))
* ---- CM: inject at cmsp/cmsn of both OTAs, DM sources off (plot ac2)
alter @vj1p[acmag] = 0
alter @vj1n[acmag] = 0
alter @vj2p[acmag] = 0
alter @vj2n[acmag] = 0
alter @vk1[acmag] = 1
alter @vk2[acmag] = 1
ac dec 40 0.1 1g
let hcm1 = (v(o1p)+v(o1n))/(v(cs1p)+v(cs1n))
let hcm2 = (v(o2p)+v(o2n))/(v(cs2p)+v(cs2n))
let hdm1 = ac1.hdm1
let hdm2 = ac1.hdm2
let g1db = db(ac1.adm1[0])
let g2db = db(ac1.adm2[0])
echo "dc_gain1_db = $&g1db"
echo "dc_gain2_db = $&g2db"
let gmin = g1db
if g2db < g1db
  let gmin = g2db
end
echo "dc_gain_db = $&gmin"
let fr = real(frequency)
let np = length(fr)
* reference index: first point at or above 100 Hz (above the 1 GH hold resonance, below every pole)
let kref = 0
let k = 0
while k < np
  if fr[k] < 100
    let kref = k + 1
  end
  let k = k + 1
end
let pmdm = 999
let pmcm = 999
let pass = 1
while pass < 5
  if pass = 1
    let hh = hdm1
  end
  if pass = 2
    let hh = hdm2
  end
  if pass = 3
    let hh = hcm1
  end
  if pass = 4
    let hh = hcm2
  end
  let mg = db(hh)
  let ph = 180*cph(hh)/pi
  let ph = ph - 360*floor((ph[kref] - 180)/360 + 0.5)
  let fc = 0
  let pc = 0
  let found = 0
  let k = kref + 1
  while k < np
    if found = 0
      if mg[k-1] >= 0
        if mg[k] < 0
          let t = mg[k-1]/(mg[k-1]-mg[k])
          let fc = 1e-6*exp(ln(fr[k-1]) + t*(ln(fr[k])-ln(fr[k-1])))
          let pc = ph[k-1] + t*(ph[k]-ph[k-1])
          let found = 1
        end
      end
    end
    let k = k + 1
  end
  if found = 1
    if pass = 1
      echo "ugf_dm1_mhz = $&fc"
      echo "pm_dm1_deg = $&pc"
      let pmdm = pc
    end
    if pass = 2
      echo "ugf_dm2_mhz = $&fc"
      echo "pm_dm2_deg = $&pc"
      if pc < pmdm
        let pmdm = pc
      end
    end
    if pass = 3
      echo "ugf_cm1_mhz = $&fc"
      echo "pm_cm1_deg = $&pc"
      let pmcm = pc
    end
    if pass = 4
      echo "ugf_cm2_mhz = $&fc"
      echo "pm_cm2_deg = $&pc"
      if pc < pmcm
        let pmcm = pc
      end
    end
  else
    if pass < 3
      let pmdm = -999
    else
      let pmcm = -999
    end
  end
  let pass = pass + 1
end
if pmdm > -999
  echo "pm_dm_deg = $&pmdm"
end
if pmcm > -999
  echo "pm_cm_deg = $&pmcm"
end
.endc
.end
