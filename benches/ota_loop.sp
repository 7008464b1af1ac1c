* ota_loop: each OTA in its integrating-phase network, switches held on; DM loop broken at inp/inn,
* CM loop broken at cmsp/cmsn (L-C breaks: 1 GH for DC, 1 F for the AC injection).
* Caps: unit cap_cmim 8.1u x 8.1u (about 0.1 pF), counts as in the core.
* Bias: the bias cell (ib1, ib2 and vrz), fed 1 uA from the bench.
* Figures: dc_gain_db (lower OTA), pm_dm_deg, pm_cm_deg (worse OTA), and per OTA gain, loop crossover,
* phase margins, input/output CM, supply current. No line reads a device by name: the core may be an
* extraction, whose devices are renumbered; Rz*gm2 and Rz's overdrive are ota_op's (run with --schematic).

.include $ROOT/benches/ota_net.spi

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
echo "icm1_mv = $&icm1"
echo "icm2_mv = $&icm2"
echo "ocm1_mv = $&ocm1"
echo "ocm2_mv = $&ocm2"
echo "idd1_ua = $&idd1"
echo "idd2_ua = $&idd2"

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
* the loop gains for the datasheet's Bode plot (python3 -m jialf.figures): magnitude in dB, unwrapped phase
let bode_f = real(frequency)
let dm1_db = db(hdm1)
let dm1_deg = 180*cph(hdm1)/pi
let dm2_db = db(hdm2)
let dm2_deg = 180*cph(hdm2)/pi
let cm1_db = db(hcm1)
let cm1_deg = 180*cph(hcm1)/pi
let cm2_db = db(hcm2)
let cm2_deg = 180*cph(hcm2)/pi
set wr_singlescale
set wr_vecnames
wrdata ota_loop_bode.dat dm1_db dm1_deg dm2_db dm2_deg cm1_db cm1_deg cm2_db cm2_deg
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
