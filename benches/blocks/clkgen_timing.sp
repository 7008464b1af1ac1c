* clkgen_timing: non-overlap, delayed-phase lag, edges, supply current, reset release, en = 0
* Two copies of clkgen, each loaded as in the core: 10 tg on each phase pair (c on the phase,
* cb on its complement, a and b on 0.6 V), 6 tg on rst/rstb. clk from a 0/vdd source with 2 ns
* edges through 200 ohm; period 1 us (wide) or 4 us (narrow).
*  u: free-running clk; en rises at 2.25 T (middle of a clk-high half); rst_release_ok = 1 if rst
*     was high and falls at the clk edge that starts the first phase (a whole p2): no earlier than the
*     non-overlap (+ 5 ns) before p2 rises, no later than 10 ns after; steady figures over
*     5.25 T .. 8.25 T; idd over the three whole periods 5 T .. 8 T (u's own supply only).
*     clkf_p1f_ns, clkf_p1df_ns: from the clk fall (at u's clk pin) to the fall of p1 and of p1d, the end of
*     phase 1; the datasheet's time after the clk fall before which the next stage must not connect rests on
*     clkf_p1df_ns at the slowest corner.
*  w: clk stops high at 3 T; en falls at 4 T (clk stopped high), rises at 4.5 T (clk still high),
*     clk falls at 5 T and stops low; en falls at 6 T (clk stopped low). enoff_ok = 1 if, 50 ns
*     after each en fall, every phase is below 10 % of vdd, complements above 90 %, rst high,
*     rstb low (and the phase that was on just before was really on).
* Thresholds: timing at vdd/2, edges 10-90 %.
.param vsup={vdd} nar={narrow} per={1u + 3u*narrow}
vdd1 vdd1 0 {vsup}
vdd2 vdd2 0 {vsup}
vddl vddl 0 {vsup}
vcm vcm 0 0.6
vper nper 0 {per}
rper nper 0 1meg
* clock and enable of u; u's clock is the bench clock of benches/clock.spi (2 ns edges with a breakpoint every
* 0.2 ns: with one 2 ns pulse the run stopped at tt 27 C at the clk rise at 4 T, doc/notes/clkgen-bench-clock-edge.md)
.include $ROOT/benches/clock.spi
xck1 ck1s 0 clock td=0 per={per}
rck1 ck1s uclk 200
ven1 en1s 0 pwl(0 0 {2.25*per} 0 {2.25*per+2n} {vsup})
ren1 en1s uen 200
* clock and enable of w
vck2 ck2s 0 pwl(0 0 {2n} {vsup} {0.5*per} {vsup} {0.5*per+2n} 0 {per} 0 {per+2n} {vsup} {1.5*per} {vsup} {1.5*per+2n} 0 {2*per} 0 {2*per+2n} {vsup} {2.5*per} {vsup} {2.5*per+2n} 0 {3*per} 0 {3*per+2n} {vsup} {5*per} {vsup} {5*per+2n} 0)
rck2 ck2s wclk 200
ven2 en2s 0 pwl(0 0 {0.75*per} 0 {0.75*per+2n} {vsup} {4*per} {vsup} {4*per+2n} 0 {4.5*per} 0 {4.5*per+2n} {vsup} {6*per} {vsup} {6*per+2n} 0)
ren2 en2s wen 200

xu vdd1 0 uclk uen up1 up1b up1d up1db up2 up2b up2d up2db urst urstb clkgen
xulp1_0 vcm vcm up1 up1b vddl 0 tg
xulp1_1 vcm vcm up1 up1b vddl 0 tg
xulp1_2 vcm vcm up1 up1b vddl 0 tg
xulp1_3 vcm vcm up1 up1b vddl 0 tg
xulp1_4 vcm vcm up1 up1b vddl 0 tg
xulp1_5 vcm vcm up1 up1b vddl 0 tg
xulp1_6 vcm vcm up1 up1b vddl 0 tg
xulp1_7 vcm vcm up1 up1b vddl 0 tg
xulp1_8 vcm vcm up1 up1b vddl 0 tg
xulp1_9 vcm vcm up1 up1b vddl 0 tg
xulp1d_0 vcm vcm up1d up1db vddl 0 tg
xulp1d_1 vcm vcm up1d up1db vddl 0 tg
xulp1d_2 vcm vcm up1d up1db vddl 0 tg
xulp1d_3 vcm vcm up1d up1db vddl 0 tg
xulp1d_4 vcm vcm up1d up1db vddl 0 tg
xulp1d_5 vcm vcm up1d up1db vddl 0 tg
xulp1d_6 vcm vcm up1d up1db vddl 0 tg
xulp1d_7 vcm vcm up1d up1db vddl 0 tg
xulp1d_8 vcm vcm up1d up1db vddl 0 tg
xulp1d_9 vcm vcm up1d up1db vddl 0 tg
xulp2_0 vcm vcm up2 up2b vddl 0 tg
xulp2_1 vcm vcm up2 up2b vddl 0 tg
xulp2_2 vcm vcm up2 up2b vddl 0 tg
xulp2_3 vcm vcm up2 up2b vddl 0 tg
xulp2_4 vcm vcm up2 up2b vddl 0 tg
xulp2_5 vcm vcm up2 up2b vddl 0 tg
xulp2_6 vcm vcm up2 up2b vddl 0 tg
xulp2_7 vcm vcm up2 up2b vddl 0 tg
xulp2_8 vcm vcm up2 up2b vddl 0 tg
xulp2_9 vcm vcm up2 up2b vddl 0 tg
xulp2d_0 vcm vcm up2d up2db vddl 0 tg
xulp2d_1 vcm vcm up2d up2db vddl 0 tg
xulp2d_2 vcm vcm up2d up2db vddl 0 tg
xulp2d_3 vcm vcm up2d up2db vddl 0 tg
xulp2d_4 vcm vcm up2d up2db vddl 0 tg
xulp2d_5 vcm vcm up2d up2db vddl 0 tg
xulp2d_6 vcm vcm up2d up2db vddl 0 tg
xulp2d_7 vcm vcm up2d up2db vddl 0 tg
xulp2d_8 vcm vcm up2d up2db vddl 0 tg
xulp2d_9 vcm vcm up2d up2db vddl 0 tg
xulrst_0 vcm vcm urst urstb vddl 0 tg
xulrst_1 vcm vcm urst urstb vddl 0 tg
xulrst_2 vcm vcm urst urstb vddl 0 tg
xulrst_3 vcm vcm urst urstb vddl 0 tg
xulrst_4 vcm vcm urst urstb vddl 0 tg
xulrst_5 vcm vcm urst urstb vddl 0 tg
xw vdd2 0 wclk wen wp1 wp1b wp1d wp1db wp2 wp2b wp2d wp2db wrst wrstb clkgen
xwlp1_0 vcm vcm wp1 wp1b vddl 0 tg
xwlp1_1 vcm vcm wp1 wp1b vddl 0 tg
xwlp1_2 vcm vcm wp1 wp1b vddl 0 tg
xwlp1_3 vcm vcm wp1 wp1b vddl 0 tg
xwlp1_4 vcm vcm wp1 wp1b vddl 0 tg
xwlp1_5 vcm vcm wp1 wp1b vddl 0 tg
xwlp1_6 vcm vcm wp1 wp1b vddl 0 tg
xwlp1_7 vcm vcm wp1 wp1b vddl 0 tg
xwlp1_8 vcm vcm wp1 wp1b vddl 0 tg
xwlp1_9 vcm vcm wp1 wp1b vddl 0 tg
xwlp1d_0 vcm vcm wp1d wp1db vddl 0 tg
xwlp1d_1 vcm vcm wp1d wp1db vddl 0 tg
xwlp1d_2 vcm vcm wp1d wp1db vddl 0 tg
xwlp1d_3 vcm vcm wp1d wp1db vddl 0 tg
xwlp1d_4 vcm vcm wp1d wp1db vddl 0 tg
xwlp1d_5 vcm vcm wp1d wp1db vddl 0 tg
xwlp1d_6 vcm vcm wp1d wp1db vddl 0 tg
xwlp1d_7 vcm vcm wp1d wp1db vddl 0 tg
xwlp1d_8 vcm vcm wp1d wp1db vddl 0 tg
xwlp1d_9 vcm vcm wp1d wp1db vddl 0 tg
xwlp2_0 vcm vcm wp2 wp2b vddl 0 tg
xwlp2_1 vcm vcm wp2 wp2b vddl 0 tg
xwlp2_2 vcm vcm wp2 wp2b vddl 0 tg
xwlp2_3 vcm vcm wp2 wp2b vddl 0 tg
xwlp2_4 vcm vcm wp2 wp2b vddl 0 tg
xwlp2_5 vcm vcm wp2 wp2b vddl 0 tg
xwlp2_6 vcm vcm wp2 wp2b vddl 0 tg
xwlp2_7 vcm vcm wp2 wp2b vddl 0 tg
xwlp2_8 vcm vcm wp2 wp2b vddl 0 tg
xwlp2_9 vcm vcm wp2 wp2b vddl 0 tg
xwlp2d_0 vcm vcm wp2d wp2db vddl 0 tg
xwlp2d_1 vcm vcm wp2d wp2db vddl 0 tg
xwlp2d_2 vcm vcm wp2d wp2db vddl 0 tg
xwlp2d_3 vcm vcm wp2d wp2db vddl 0 tg
xwlp2d_4 vcm vcm wp2d wp2db vddl 0 tg
xwlp2d_5 vcm vcm wp2d wp2db vddl 0 tg
xwlp2d_6 vcm vcm wp2d wp2db vddl 0 tg
xwlp2d_7 vcm vcm wp2d wp2db vddl 0 tg
xwlp2d_8 vcm vcm wp2d wp2db vddl 0 tg
xwlp2d_9 vcm vcm wp2d wp2db vddl 0 tg
xwlrst_0 vcm vcm wrst wrstb vddl 0 tg
xwlrst_1 vcm vcm wrst wrstb vddl 0 tg
xwlrst_2 vcm vcm wrst wrstb vddl 0 tg
xwlrst_3 vcm vcm wrst wrstb vddl 0 tg
xwlrst_4 vcm vcm wrst wrstb vddl 0 tg
xwlrst_5 vcm vcm wrst wrstb vddl 0 tg

.option method=gear reltol=1e-4 trtol=1
.tran 1n {8.5*per}
.control
save v(nper) v(vdd1) i(vdd1) v(uclk) v(uen) v(wen) v(up1) v(up1b) v(up1d) v(up1db) v(up2) v(up2b) v(up2d) v(up2db) v(urst) v(urstb) v(wp1) v(wp1b) v(wp1d) v(wp1db) v(wp2) v(wp2b) v(wp2d) v(wp2db) v(wrst) v(wrstb)
run
let per = v(nper)[0]
let vs = v(vdd1)[0]
let vh = vs/2
let v10 = 0.1*vs
let v90 = 0.9*vs
let t5 = 5.25*per
meas tran tp1df when v(up1d)=$&vh fall=1 td=$&t5
meas tran tp2r when v(up2)=$&vh rise=1 td=$&t5
meas tran tp2df when v(up2d)=$&vh fall=1 td=$&t5
meas tran tp1r when v(up1)=$&vh rise=1 td=$&t5
let no1 = (tp2r - tp1df)*1e9
let no2 = (tp1r - tp2df)*1e9
let nonoverlap_ns = no1
if no2 < nonoverlap_ns
  let nonoverlap_ns = no2
end
echo "nonoverlap_p1d_p2_ns = $&no1"
echo "nonoverlap_p2d_p1_ns = $&no2"
echo "nonoverlap_ns = $&nonoverlap_ns"
meas tran lag1r trig v(up1) val=$&vh rise=1 td=$&t5 targ v(up1d) val=$&vh rise=1 td=$&t5
meas tran lag1f trig v(up1) val=$&vh fall=1 td=$&t5 targ v(up1d) val=$&vh fall=1 td=$&t5
meas tran lag2r trig v(up2) val=$&vh rise=1 td=$&t5 targ v(up2d) val=$&vh rise=1 td=$&t5
meas tran lag2f trig v(up2) val=$&vh fall=1 td=$&t5 targ v(up2d) val=$&vh fall=1 td=$&t5
* the end of phase 1 after the clk fall (the next stage connects after it: datasheet, outp/outn)
meas tran tckf when v(uclk)=$&vh fall=1 td=$&t5
meas tran tckf_p1f when v(up1)=$&vh fall=1 td=$&tckf
meas tran tckf_p1df when v(up1d)=$&vh fall=1 td=$&tckf
let clkf_p1f_ns = (tckf_p1f - tckf)*1e9
let clkf_p1df_ns = (tckf_p1df - tckf)*1e9
echo "clkf_p1f_ns = $&clkf_p1f_ns"
echo "clkf_p1df_ns = $&clkf_p1df_ns"
let dlag_ns = lag1r*1e9
if lag1f*1e9 < dlag_ns
  let dlag_ns = lag1f*1e9
end
if lag2r*1e9 < dlag_ns
  let dlag_ns = lag2r*1e9
end
if lag2f*1e9 < dlag_ns
  let dlag_ns = lag2f*1e9
end
let lag1r_ns = lag1r*1e9
echo "lag1r_ns = $&lag1r_ns"
let lag1f_ns = lag1f*1e9
echo "lag1f_ns = $&lag1f_ns"
let lag2r_ns = lag2r*1e9
echo "lag2r_ns = $&lag2r_ns"
let lag2f_ns = lag2f*1e9
echo "lag2f_ns = $&lag2f_ns"
echo "dlag_ns = $&dlag_ns"
let edge_ns = 0
meas tran er_p1 trig v(up1) val=$&v10 rise=1 td=$&t5 targ v(up1) val=$&v90 rise=1 td=$&t5
meas tran ef_p1 trig v(up1) val=$&v90 fall=1 td=$&t5 targ v(up1) val=$&v10 fall=1 td=$&t5
if er_p1*1e9 > edge_ns
  let edge_ns = er_p1*1e9
end
if ef_p1*1e9 > edge_ns
  let edge_ns = ef_p1*1e9
end
meas tran er_p1b trig v(up1b) val=$&v10 rise=1 td=$&t5 targ v(up1b) val=$&v90 rise=1 td=$&t5
meas tran ef_p1b trig v(up1b) val=$&v90 fall=1 td=$&t5 targ v(up1b) val=$&v10 fall=1 td=$&t5
if er_p1b*1e9 > edge_ns
  let edge_ns = er_p1b*1e9
end
if ef_p1b*1e9 > edge_ns
  let edge_ns = ef_p1b*1e9
end
meas tran er_p1d trig v(up1d) val=$&v10 rise=1 td=$&t5 targ v(up1d) val=$&v90 rise=1 td=$&t5
meas tran ef_p1d trig v(up1d) val=$&v90 fall=1 td=$&t5 targ v(up1d) val=$&v10 fall=1 td=$&t5
if er_p1d*1e9 > edge_ns
  let edge_ns = er_p1d*1e9
end
if ef_p1d*1e9 > edge_ns
  let edge_ns = ef_p1d*1e9
end
meas tran er_p1db trig v(up1db) val=$&v10 rise=1 td=$&t5 targ v(up1db) val=$&v90 rise=1 td=$&t5
meas tran ef_p1db trig v(up1db) val=$&v90 fall=1 td=$&t5 targ v(up1db) val=$&v10 fall=1 td=$&t5
if er_p1db*1e9 > edge_ns
  let edge_ns = er_p1db*1e9
end
if ef_p1db*1e9 > edge_ns
  let edge_ns = ef_p1db*1e9
end
meas tran er_p2 trig v(up2) val=$&v10 rise=1 td=$&t5 targ v(up2) val=$&v90 rise=1 td=$&t5
meas tran ef_p2 trig v(up2) val=$&v90 fall=1 td=$&t5 targ v(up2) val=$&v10 fall=1 td=$&t5
if er_p2*1e9 > edge_ns
  let edge_ns = er_p2*1e9
end
if ef_p2*1e9 > edge_ns
  let edge_ns = ef_p2*1e9
end
meas tran er_p2b trig v(up2b) val=$&v10 rise=1 td=$&t5 targ v(up2b) val=$&v90 rise=1 td=$&t5
meas tran ef_p2b trig v(up2b) val=$&v90 fall=1 td=$&t5 targ v(up2b) val=$&v10 fall=1 td=$&t5
if er_p2b*1e9 > edge_ns
  let edge_ns = er_p2b*1e9
end
if ef_p2b*1e9 > edge_ns
  let edge_ns = ef_p2b*1e9
end
meas tran er_p2d trig v(up2d) val=$&v10 rise=1 td=$&t5 targ v(up2d) val=$&v90 rise=1 td=$&t5
meas tran ef_p2d trig v(up2d) val=$&v90 fall=1 td=$&t5 targ v(up2d) val=$&v10 fall=1 td=$&t5
if er_p2d*1e9 > edge_ns
  let edge_ns = er_p2d*1e9
end
if ef_p2d*1e9 > edge_ns
  let edge_ns = ef_p2d*1e9
end
meas tran er_p2db trig v(up2db) val=$&v10 rise=1 td=$&t5 targ v(up2db) val=$&v90 rise=1 td=$&t5
meas tran ef_p2db trig v(up2db) val=$&v90 fall=1 td=$&t5 targ v(up2db) val=$&v10 fall=1 td=$&t5
if er_p2db*1e9 > edge_ns
  let edge_ns = er_p2db*1e9
end
if ef_p2db*1e9 > edge_ns
  let edge_ns = ef_p2db*1e9
end
echo "edge_ns = $&edge_ns"
meas tran sk1a when v(up1b)=$&vh fall=1 td=$&t5
let skew_p1_ns = (sk1a - tp1r)*1e9
echo "skew_p1b_p1_ns = $&skew_p1_ns"
let t50 = 5*per
let t80 = 8*per
meas tran qdd integ i(vdd1) from=$&t50 to=$&t80
let idd_ua = -qdd/(3*per)*1e6
echo "idd_ua = $&idd_ua"
let ten = 2.25*per
meas tran tfp1 when v(up1)=$&vh rise=1
meas tran tfp1f when v(up1)=$&vh fall=1
meas tran tfp2 when v(up2)=$&vh rise=1
meas tran tfp2f when v(up2)=$&vh fall=1
meas tran trstf when v(urst)=$&vh fall=1
* rst is the enable latch's complement: it must fall with the first phase after en rose (a whole p2)
let tb = tfp2 - 20n
meas tran vrst_before find v(urst) at=$&tb
let ta = tfp2 + 50n
meas tran vrst_after find v(urst) at=$&ta
meas tran vrstb_after find v(urstb) at=$&ta
let rdel = (trstf - tfp2)*1e9
echo "rst_fall_after_p2_ns = $&rdel"
let rst_release_ok = 0
if tfp2 > ten
  if tfp2 < tfp1
    if vrst_before > v90
      if rdel < 10
      if rdel > -(nonoverlap_ns + 5)
        if vrst_after < v10
          if vrstb_after > v90
            let rst_release_ok = 1
          end
        end
      end
      end
    end
  end
end
echo "rst_release_ok = $&rst_release_ok"
let first_p1_ns = (tfp1f - tfp1)*1e9
let first_p2_ns = (tfp2f - tfp2)*1e9
let first_p2_start_ns = (tfp2 - ten)*1e9
echo "first_p2_start_after_en_ns = $&first_p2_start_ns"
echo "first_p2_width_ns = $&first_p2_ns"
echo "first_p1_width_ns = $&first_p1_ns"
let enoff_ok = 1
let tq = 4*per - 10n
meas tran won0 find v(wp1) at=$&tq
if won0 < v90
  let enoff_ok = 0
end
let tq = 4*per + 51n
meas tran wlo0p1 find v(wp1) at=$&tq
if wlo0p1 > v10
  let enoff_ok = 0
end
meas tran wlo0p1d find v(wp1d) at=$&tq
if wlo0p1d > v10
  let enoff_ok = 0
end
meas tran wlo0p2 find v(wp2) at=$&tq
if wlo0p2 > v10
  let enoff_ok = 0
end
meas tran wlo0p2d find v(wp2d) at=$&tq
if wlo0p2d > v10
  let enoff_ok = 0
end
meas tran wlo0rstb find v(wrstb) at=$&tq
if wlo0rstb > v10
  let enoff_ok = 0
end
meas tran whi0p1b find v(wp1b) at=$&tq
if whi0p1b < v90
  let enoff_ok = 0
end
meas tran whi0p1db find v(wp1db) at=$&tq
if whi0p1db < v90
  let enoff_ok = 0
end
meas tran whi0p2b find v(wp2b) at=$&tq
if whi0p2b < v90
  let enoff_ok = 0
end
meas tran whi0p2db find v(wp2db) at=$&tq
if whi0p2db < v90
  let enoff_ok = 0
end
meas tran whi0rst find v(wrst) at=$&tq
if whi0rst < v90
  let enoff_ok = 0
end
let tq = 6*per - 10n
meas tran won1 find v(wp2) at=$&tq
if won1 < v90
  let enoff_ok = 0
end
let tq = 6*per + 51n
meas tran wlo1p1 find v(wp1) at=$&tq
if wlo1p1 > v10
  let enoff_ok = 0
end
meas tran wlo1p1d find v(wp1d) at=$&tq
if wlo1p1d > v10
  let enoff_ok = 0
end
meas tran wlo1p2 find v(wp2) at=$&tq
if wlo1p2 > v10
  let enoff_ok = 0
end
meas tran wlo1p2d find v(wp2d) at=$&tq
if wlo1p2d > v10
  let enoff_ok = 0
end
meas tran wlo1rstb find v(wrstb) at=$&tq
if wlo1rstb > v10
  let enoff_ok = 0
end
meas tran whi1p1b find v(wp1b) at=$&tq
if whi1p1b < v90
  let enoff_ok = 0
end
meas tran whi1p1db find v(wp1db) at=$&tq
if whi1p1db < v90
  let enoff_ok = 0
end
meas tran whi1p2b find v(wp2b) at=$&tq
if whi1p2b < v90
  let enoff_ok = 0
end
meas tran whi1p2db find v(wp2db) at=$&tq
if whi1p2db < v90
  let enoff_ok = 0
end
meas tran whi1rst find v(wrst) at=$&tq
if whi1rst < v90
  let enoff_ok = 0
end
echo "enoff_ok = $&enoff_ok"
let tq0 = 4*per
meas tran woff1 when v(wp1d)=$&v10 fall=1 td=$&tq0
let woff1_ns = (woff1 - tq0)*1e9
echo "enoff_clkhigh_p1d_low_ns = $&woff1_ns"
let tq0 = 6*per
meas tran woff2 when v(wp2d)=$&v10 fall=1 td=$&tq0
let woff2_ns = (woff2 - tq0)*1e9
echo "enoff_clklow_p2d_low_ns = $&woff2_ns"
.endc
.end
