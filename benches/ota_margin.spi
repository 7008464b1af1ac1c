* ota_margin: the loop measurement of ota_loop.sp and ota_hold.sp (ngspice control language, one copy for both).
* Include it after the networks and after a .control block of the deck that sets
*   lg_otas   the OTAs' numbers k in the network (nodes g{k}p/n, in{k}p/n, q{k}p/n, o{k}p/n; sources vz{k}p/n,
*             iz{k}p/n, vy{k}p/n, iy{k}p/n; the hold sources eh{k}p/n and their target vtgt; the ammeter vdd{k})
*   lg_name   the stem of the DM figures: ugf_STEM{n}_mhz and pm_STEM{n}_deg for the n-th OTA of lg_otas, and
*             pm_STEM_deg, the worst over the OTAs and the window points
*   lg_bode   the file for the nominal point's loop gains (magnitude in dB, phase in degrees)
*   lg_points the window points to run, a list of 0, 1, -1 (below)
*   lg_cm     (if set) the CM loop too: ugf_cm{n}_mhz, pm_cm{n}_deg, and pm_cm_deg the worst
*   lg_dc     (if set) the DC gains too: dc_gain{n}_db (at the pins, 0.1 Hz, output at 0) and dc_gain_fs{n}_db
*             (the DC slope with the output held at +0.4 V and at -0.4 V differential, the worse sign);
*             dc_gain_db and dc_gain_fs_db the worst
* Window points (pt of benches/ota_env.spi, in the order of lg_points; the file lg_bode needs 0 among them): 0 nominal (figures without a suffix), 1 vcmi high with vin_cm low
* (suffix _hi), -1 vcmi low with vin_cm high (_lo). At each, the operating point (icm{n}_mv and ocm{n}_mv, the
* OTA's input and output common modes; idd{n}_ua its supply current), then each loop by double injection
* (Middlebrook) at a break between a driving side D and a driven side R: one AC run with the series sources
* (0.5 V a side), Tv = -v(D)/v(R); one with the shunt currents (0.5 A a side) into R, Ti = -is/(is + 1), is
* the current through the series sources from D to R; T = (Tv*Ti - 1)/(Tv + Ti + 2), kept as -T, so that
* negative feedback reads 180 deg at low frequency (the bode file's convention too).
*   DM: series vz from the summing node g (D) to the input pin in (R), iz into the pin; the two sides in
*   opposite phase. CM: series vy from the output pin q (D) to the network's output node o (R), iy into o; the
*   two sides in phase. All OTAs of the network at once (their networks are independent).
* The loop sweeps run from 100 Hz (above the holds' LC resonance, a few Hz; below every pole of the loops) to 1 GHz
* at 20 points a decade (40 moved no margin by 0.01 deg: ota_loop, tt wide, extracted). Crossover: the first fall
* through 0 dB, interpolated in log frequency; margin: the phase there, with the phase at 100 Hz taken to 180 +- 180 deg. No crossover: no
* figure, so the row fails.
* DC gain at full scale: the hold sources eh{k}p/n become unity DC feedback (gain 0.5 a side) to the target vtgt
* = +0.4 V, then -0.4 V, all OTAs at once; each output sits within 0.4 V/(1 + A0) of it (within 12.5 mV, or no
* figure), and the slope d(output)/d(input at the pins) there is the DM voltage run's ratio at 0.1 Hz, with every
* DC loop closed (a DC sweep's difference of microvolts at the pins moved by 0.13 dB with the solver's path).
.control
set noaskquit
set w_pmdm = 999
set w_pmcm = 999
set w_dc = 999
set w_fs = 999
set kinds = ( 1 )
if $?lg_cm
  set kinds = ( 1 2 )
end
foreach wp $lg_points
  if $wp = 0
    set sfx = ""
  end
  if $wp > 0
    set sfx = _hi
  end
  if $wp < 0
    set sfx = _lo
  end
  alterparam pt = $wp
  reset
  op
  set nn = 0
  foreach k $lg_otas
    let nq = $nn + 1
    set nn = "$&nq"
    let icm = 1000*(v(in{$k}p) + v(in{$k}n))/2
    let ocm = 1000*(v(o{$k}p) + v(o{$k}n))/2
    let idd = 1e6*i(vdd{$k})
    echo "icm{$nn}{$sfx}_mv = $&icm"
    echo "ocm{$nn}{$sfx}_mv = $&ocm"
    echo "idd{$nn}{$sfx}_ua = $&idd"
  end
  * ---- four AC runs: DM voltage, DM current, CM voltage, CM current (each loop gain in the plot of its second run)
  foreach kind $kinds
    foreach k $lg_otas
      if $kind = 1
        alter @vz{$k}p[acmag] = 0.5
        alter @vz{$k}n[acmag] = 0.5
      else
        alter @vy{$k}p[acmag] = 0.5
        alter @vy{$k}n[acmag] = 0.5
      end
    end
    ac dec 20 100 1g
    set plot_v = $curplot
    foreach k $lg_otas
      if $kind = 1
        let tv{$k} = -(v(g{$k}p) - v(g{$k}n))/(v(in{$k}p) - v(in{$k}n))
        alter @vz{$k}p[acmag] = 0
        alter @vz{$k}n[acmag] = 0
        alter @iz{$k}p[acmag] = 0.5
        alter @iz{$k}n[acmag] = 0.5
      else
        let tv{$k} = -(v(q{$k}p) + v(q{$k}n))/(v(o{$k}p) + v(o{$k}n))
        alter @vy{$k}p[acmag] = 0
        alter @vy{$k}n[acmag] = 0
        alter @iy{$k}p[acmag] = 0.5
        alter @iy{$k}n[acmag] = 0.5
      end
    end
    ac dec 20 100 1g
    foreach k $lg_otas
      if $kind = 1
        let is = i(vz{$k}p) - i(vz{$k}n)
        alter @iz{$k}p[acmag] = 0
        alter @iz{$k}n[acmag] = 0
      else
        let is = i(vy{$k}p) + i(vy{$k}n)
        alter @iy{$k}p[acmag] = 0
        alter @iy{$k}n[acmag] = 0
      end
      let ti = -is/(is + 1)
      let tv = {$plot_v}.tv{$k}
      let lg{$k} = -(tv*ti - 1)/(tv + ti + 2)
    end
    if $kind = 1
      set plot_dm = $curplot
    else
      set plot_cm = $curplot
    end
  end
  * ---- crossovers and margins, each loop gain in its own plot (the frequency points are the same)
  foreach kind $kinds
    if $kind = 1
      setplot $plot_dm
      set stem = $lg_name
    else
      setplot $plot_cm
      set stem = cm
    end
    let fr = real(frequency)
    let np = length(fr)
    let kref = 0
    let j = 0
    while j < np
      if fr[j] < 100
        let kref = j + 1
      end
      let j = j + 1
    end
    set nn = 0
    foreach k $lg_otas
      let nq = $nn + 1
      set nn = "$&nq"
      let hh = lg{$k}
      let mg = db(hh)
      let ph = 180*cph(hh)/pi
      let ph = ph - 360*floor((ph[kref] - 180)/360 + 0.5)
      let {$stem}{$nn}_db = mg
      let {$stem}{$nn}_deg = ph
      let found = 0
      let j = kref + 1
      while j < np
        if found = 0
          if mg[j-1] >= 0
            if mg[j] < 0
              let t = mg[j-1]/(mg[j-1] - mg[j])
              let fc = 1e-6*exp(ln(fr[j-1]) + t*(ln(fr[j]) - ln(fr[j-1])))
              let pc = ph[j-1] + t*(ph[j] - ph[j-1])
              let found = 1
            end
          end
        end
        let j = j + 1
      end
      if found = 1
        echo "ugf_{$stem}{$nn}{$sfx}_mhz = $&fc"
        echo "pm_{$stem}{$nn}{$sfx}_deg = $&pc"
        if $kind = 1
          if pc < $w_pmdm
            set w_pmdm = "$&pc"
          end
        else
          if pc < $w_pmcm
            set w_pmcm = "$&pc"
          end
        end
      else
        echo "ota_margin: no crossover of {$stem}{$nn}{$sfx} above 100 Hz"
        if $kind = 1
          set lost_dm
        else
          set lost_cm
        end
      end
    end
  end
  * ---- the nominal point's loop gains, for the datasheet's Bode plot (one table: the CM vectors by plot name)
  if $wp = 0
    setplot $plot_dm
    set cols = ( )
    foreach kind $kinds
      set nn = 0
      foreach k $lg_otas
        let nq = $nn + 1
        set nn = "$&nq"
        if $kind = 1
          set cols = ( $cols {$lg_name}{$nn}_db {$lg_name}{$nn}_deg )
        else
          let cm{$nn}_db = {$plot_cm}.cm{$nn}_db
          let cm{$nn}_deg = {$plot_cm}.cm{$nn}_deg
          set cols = ( $cols cm{$nn}_db cm{$nn}_deg )
        end
      end
    end
    set wr_singlescale
    set wr_vecnames
    wrdata $lg_bode $cols
  end
  * ---- DC gains: at 0.1 Hz with the DM series sources (a run of one point), then the slope at +-0.4 V output
  if $?lg_dc
    foreach k $lg_otas
      alter @vz{$k}p[acmag] = 0.5
      alter @vz{$k}n[acmag] = 0.5
    end
    ac lin 1 0.1 0.1
    set plot_a = $curplot
    set nn = 0
    foreach k $lg_otas
      let nq = $nn + 1
      set nn = "$&nq"
      let a{$k} = (v(o{$k}p) - v(o{$k}n))/(v(in{$k}p) - v(in{$k}n))
      let g = db(a{$k})
      echo "dc_gain{$nn}{$sfx}_db = $&g"
      if g < $w_dc
        set w_dc = "$&g"
      end
    end
    foreach k $lg_otas
      let g0{$k} = @eh{$k}p[gain]
      alter @eh{$k}p[gain] = 0.5
      alter @eh{$k}n[gain] = 0.5
    end
    foreach side 1 -1
      let vt = $side*0.4
      alter vtgt dc = $&vt
      op
      foreach k $lg_otas
        let vdc{$k} = v(o{$k}p) - v(o{$k}n)
      end
      set plot_op = $curplot
      ac lin 1 0.1 0.1
      if $side > 0
        set plot_pos = $curplot
      else
        set plot_neg = $curplot
      end
      set nn = 0
      foreach k $lg_otas
        let nq = $nn + 1
        set nn = "$&nq"
        let gfs{$k} = db((v(o{$k}p) - v(o{$k}n))/(v(in{$k}p) - v(in{$k}n)))
        let vdc = {$plot_op}.vdc{$k}
        if abs(vdc - $side*0.4) > 0.0125
          echo "ota_margin: the output of OTA {$nn}{$sfx} did not reach $side*0.4 V"
          set lost_fs
        end
      end
    end
    alter vtgt dc = 0
    set nn = 0
    foreach k $lg_otas
      let nq = $nn + 1
      set nn = "$&nq"
      let g0 = {$plot_a}.g0{$k}
      alter @eh{$k}p[gain] = $&g0
      alter @eh{$k}n[gain] = $&g0
      alter @vz{$k}p[acmag] = 0
      alter @vz{$k}n[acmag] = 0
      let gw = {$plot_pos}.gfs{$k}
      let gn = {$plot_neg}.gfs{$k}
      if gn < gw
        let gw = gn
      end
      echo "dc_gain_fs{$nn}{$sfx}_db = $&gw"
      if gw < $w_fs
        set w_fs = "$&gw"
      end
    end
  end
end
* ---- the worst over the window points and the OTAs
if $?lost_dm
  echo "ota_margin: pm_{$lg_name}_deg not given (a DM loop with no crossover)"
else
  echo "pm_{$lg_name}_deg = $w_pmdm"
end
if $?lg_cm
  if $?lost_cm
    echo "ota_margin: pm_cm_deg not given (a CM loop with no crossover)"
  else
    echo "pm_cm_deg = $w_pmcm"
  end
end
if $?lg_dc
  echo "dc_gain_db = $w_dc"
  if $?lost_fs
    echo "ota_margin: dc_gain_fs_db not given (an output did not reach 0.4 V)"
  else
    echo "dc_gain_fs_db = $w_fs"
  end
end
.endc
