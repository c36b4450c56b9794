* phase generator with its switch and wire loads
.csparam vddv = {vdd}

* supply ramp, clock and reset through 100 ohm with 1 ns edges
vdd vdd 0 pwl(0 0 100n {vdd})
vss vss 0 0
vclk clksrc 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
rclk clksrc clk 100
vrst rstsrc 0 pwl(0 0 1.1u 0 1.101u {vdd})
rrst rstsrc rst_n 100

xclk clk rst_n phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b
+ chop1 chop1_b chop2 chop2_b init init_b vdd vss rampf_clockgen

* switch loads of both networks, as placed there, with source and drain at the common mode
vcm cm 0 {vdd/3}
xlp1r1 cm cm phi1 phi1_b vdd vss rampf_refswitch
xlp1r2 cm cm phi1 phi1_b vdd vss rampf_refswitch
xlp1r3 cm cm phi1 phi1_b vdd vss rampf_refswitch
xlp1r4 cm cm phi1 phi1_b vdd vss rampf_refswitch
xlp1r5 cm cm phi1 phi1_b vdd vss rampf_refswitch
xlp1r6 cm cm phi1 phi1_b vdd vss rampf_refswitch
xlp2r1 cm cm phi2 phi2_b vdd vss rampf_refswitch
xlp2r2 cm cm phi2 phi2_b vdd vss rampf_refswitch
xlp2r3 cm cm phi2 phi2_b vdd vss rampf_refswitch
xlp2r4 cm cm phi2 phi2_b vdd vss rampf_refswitch
xlp2r5 cm cm phi2 phi2_b vdd vss rampf_refswitch
xlp2r6 cm cm phi2 phi2_b vdd vss rampf_refswitch
xld1t1 cm cm phi1d phi1d_b vdd vss rampf_tgate
xld1t2 cm cm phi1d phi1d_b vdd vss rampf_tgate
xld1t3 cm cm phi1d phi1d_b vdd vss rampf_tgate
xld1t4 cm cm phi1d phi1d_b vdd vss rampf_tgate
xld1t5 cm cm phi1d phi1d_b vdd vss rampf_tgate
xld1t6 cm cm phi1d phi1d_b vdd vss rampf_tgate
xld1r1 cm cm phi1d phi1d_b vdd vss rampf_refswitch
xld1r2 cm cm phi1d phi1d_b vdd vss rampf_refswitch
xld1r3 cm cm phi1d phi1d_b vdd vss rampf_refswitch
xld1r4 cm cm phi1d phi1d_b vdd vss rampf_refswitch
xld1r5 cm cm phi1d phi1d_b vdd vss rampf_refswitch
xld1r6 cm cm phi1d phi1d_b vdd vss rampf_refswitch
xld2t1 cm cm phi2d phi2d_b vdd vss rampf_tgate
xld2t2 cm cm phi2d phi2d_b vdd vss rampf_tgate
xld2t3 cm cm phi2d phi2d_b vdd vss rampf_tgate
xld2t4 cm cm phi2d phi2d_b vdd vss rampf_tgate
xld2t5 cm cm phi2d phi2d_b vdd vss rampf_tgate
xld2t6 cm cm phi2d phi2d_b vdd vss rampf_tgate
xld2r1 cm cm phi2d phi2d_b vdd vss rampf_refswitch
xld2r2 cm cm phi2d phi2d_b vdd vss rampf_refswitch
xld2r3 cm cm phi2d phi2d_b vdd vss rampf_refswitch
xld2r4 cm cm phi2d phi2d_b vdd vss rampf_refswitch
xld2r5 cm cm phi2d phi2d_b vdd vss rampf_refswitch
xld2r6 cm cm phi2d phi2d_b vdd vss rampf_refswitch

* switch gates inside each of the three op-amps (cmfb, chopper and init switches), merged per line
xa1p1n cm phi1 cm vss sg13_lv_nmos w=4u l=0.13u ng=8
xa1p1p cm phi1_b cm vdd sg13_lv_pmos w=4u l=0.13u ng=8
xa1p2n cm phi2 cm vss sg13_lv_nmos w=4u l=0.13u ng=8
xa1p2p cm phi2_b cm vdd sg13_lv_pmos w=4u l=0.13u ng=8
xa1c1 cm chop1 cm vss sg13_lv_nmos w=16u l=0.13u ng=6
xa1c2 cm chop2 cm vss sg13_lv_nmos w=16u l=0.13u ng=6
xa1in cm init cm vss sg13_lv_nmos w=14u l=0.13u ng=8
xa1ip cm init_b cm vdd sg13_lv_pmos w=1u l=0.13u ng=2
xa2p1n cm phi1 cm vss sg13_lv_nmos w=4u l=0.13u ng=8
xa2p1p cm phi1_b cm vdd sg13_lv_pmos w=4u l=0.13u ng=8
xa2p2n cm phi2 cm vss sg13_lv_nmos w=4u l=0.13u ng=8
xa2p2p cm phi2_b cm vdd sg13_lv_pmos w=4u l=0.13u ng=8
xa2c1 cm chop1 cm vss sg13_lv_nmos w=16u l=0.13u ng=6
xa2c2 cm chop2 cm vss sg13_lv_nmos w=16u l=0.13u ng=6
xa2in cm init cm vss sg13_lv_nmos w=14u l=0.13u ng=8
xa2ip cm init_b cm vdd sg13_lv_pmos w=1u l=0.13u ng=2
xa3p1n cm phi1 cm vss sg13_lv_nmos w=4u l=0.13u ng=8
xa3p1p cm phi1_b cm vdd sg13_lv_pmos w=4u l=0.13u ng=8
xa3p2n cm phi2 cm vss sg13_lv_nmos w=4u l=0.13u ng=8
xa3p2p cm phi2_b cm vdd sg13_lv_pmos w=4u l=0.13u ng=8
xa3c1 cm chop1 cm vss sg13_lv_nmos w=16u l=0.13u ng=6
xa3c2 cm chop2 cm vss sg13_lv_nmos w=16u l=0.13u ng=6
xa3in cm init cm vss sg13_lv_nmos w=14u l=0.13u ng=8
xa3ip cm init_b cm vdd sg13_lv_pmos w=1u l=0.13u ng=2

* wire estimates as in rampf_filter, plus 40 fF on each init line
cwphi1 phi1 vss 60f
cwphi1b phi1_b vss 60f
cwphi1d phi1d vss 60f
cwphi1db phi1d_b vss 60f
cwphi2 phi2 vss 60f
cwphi2b phi2_b vss 60f
cwphi2d phi2d vss 60f
cwphi2db phi2d_b vss 60f
cwchop1 chop1 vss 40f
cwchop1b chop1_b vss 40f
cwchop2 chop2 vss 40f
cwchop2b chop2_b vss 40f
cwinit init vss 40f
cwinitb init_b vss 40f

.control
save v(phi1) v(phi1_b) v(phi1d) v(phi1d_b) v(phi2) v(phi2_b) v(phi2d) v(phi2d_b)
+ v(chop1) v(chop1_b) v(chop2) v(chop2_b) v(init) v(init_b) i(vdd) v(clk) v(rst_n)
tran 0.25n 4.8u
write clockgen.raw v(clk) v(rst_n) v(phi1) v(phi2) v(chop1) v(chop2) v(init)

define max2(a, b) (a gt b) * a + (a le b) * b
define min2(a, b) (a lt b) * a + (a ge b) * b
let vh = vddv / 2
let missing = 0

* reset state, held from 0.3 us until release
meas tran rphi1 min v(phi1) from=0.3u to=1.1u
meas tran rphi1d min v(phi1d) from=0.3u to=1.1u
meas tran rphi2 max v(phi2) from=0.3u to=1.1u
meas tran rphi2d max v(phi2d) from=0.3u to=1.1u
meas tran rchop1 min v(chop1) from=0.3u to=1.1u
meas tran rchop2 max v(chop2) from=0.3u to=1.1u
meas tran rinit min v(init) from=0.3u to=1.1u
let reset_ok = (rphi1 gt (0.9 * vddv)) * (rphi1d gt (0.9 * vddv)) * (rphi2 lt (0.1 * vddv))
let reset_ok = reset_ok * (rphi2d lt (0.1 * vddv)) * (rchop1 gt (0.9 * vddv)) * (rchop2 lt (0.1 * vddv))
let reset_ok = reset_ok * (rinit gt (0.9 * vddv))

* init falls at the first falling clock edge after release (1.2505 us)
let tinit = -1
meas tran tinit when v(init)=$&vh fall=1 td=1.1u
let missing = missing + (tinit lt 0)
let init_delay = (tinit - 1.2505u) * 1e9

* every sample period after release, starting 20 ns before the falling clock edge
let k = 0
let e1min = 1
let e2min = 1
let n12min = 1
let n21min = 1
let d12max = 0
let d21max = 0
let ovscmin = 1
let ovscmax = -1
let ovcsmin = 1
let ovcsmax = -1
let ovbmin = 1
let aftermin = 1
let beforemin = 1
let nsc = 0
let ncs = 0
while k lt 7
  let t0 = 1.2305u + k * 0.5u
  let t1 = t0 + 0.25u

  * phi1 half to phi2 half
  let p1f = -1
  let p1br = -1
  let p1df = -1
  let p1dbr = -1
  let p2r = -1
  let p2bf = -1
  meas tran p1f when v(phi1)=$&vh fall=1 td=$&t0
  meas tran p1br when v(phi1_b)=$&vh rise=1 td=$&t0
  meas tran p1df when v(phi1d)=$&vh fall=1 td=$&t0
  meas tran p1dbr when v(phi1d_b)=$&vh rise=1 td=$&t0
  meas tran p2r when v(phi2)=$&vh rise=1 td=$&t0
  meas tran p2bf when v(phi2_b)=$&vh fall=1 td=$&t0

  * phi2 half to phi1 half, with the chopper toggle between
  let p2f = -1
  let p2br = -1
  let p2df = -1
  let p2dbr = -1
  let p1r = -1
  let p1bf = -1
  let c1 = -1
  let c1b = -1
  let c2 = -1
  let c2b = -1
  meas tran p2f when v(phi2)=$&vh fall=1 td=$&t1
  meas tran p2br when v(phi2_b)=$&vh rise=1 td=$&t1
  meas tran p2df when v(phi2d)=$&vh fall=1 td=$&t1
  meas tran p2dbr when v(phi2d_b)=$&vh rise=1 td=$&t1
  meas tran p1r when v(phi1)=$&vh rise=1 td=$&t1
  meas tran p1bf when v(phi1_b)=$&vh fall=1 td=$&t1
  meas tran c1 when v(chop1)=$&vh cross=1 td=$&t1
  meas tran c1b when v(chop1_b)=$&vh cross=1 td=$&t1
  meas tran c2 when v(chop2)=$&vh cross=1 td=$&t1
  meas tran c2b when v(chop2_b)=$&vh cross=1 td=$&t1
  let straight = -1
  meas tran straight find v(chop1) at=$&t1

  let missing = missing + (p1f lt 0) + (p1br lt 0) + (p1df lt 0) + (p1dbr lt 0) + (p2r lt 0) + (p2bf lt 0)
  let missing = missing + (p2f lt 0) + (p2br lt 0) + (p2df lt 0) + (p2dbr lt 0) + (p1r lt 0) + (p1bf lt 0)
  * a line that is low can read a few nanovolts below zero, so only the -1 left by a failed find counts
  let missing = missing + (c1 lt 0) + (c1b lt 0) + (c2 lt 0) + (c2b lt 0) + (straight lt -0.5)

  * intervals, each taken between the later line of one pair and the earlier of the next
  let e1 = min2(p1df, p1dbr) - max2(p1f, p1br)
  let e2 = min2(p2df, p2dbr) - max2(p2f, p2br)
  let n12 = min2(p2r, p2bf) - max2(p1df, p1dbr)
  let n21 = min2(p1r, p1bf) - max2(p2df, p2dbr)
  let d12 = max2(p2r, p2bf) - min2(p1f, p1br)
  let d21 = max2(p1r, p1bf) - min2(p2f, p2br)
  let chopfirst = min2(min2(c1, c1b), min2(c2, c2b))
  let choplast = max2(max2(c1, c1b), max2(c2, c2b))
  let after = chopfirst - max2(p2df, p2dbr)
  let before = min2(p1r, p1bf) - choplast
  let e1min = min2(e1min, e1)
  let e2min = min2(e2min, e2)
  let n12min = min2(n12min, n12)
  let n21min = min2(n21min, n21)
  let d12max = max2(d12max, d12)
  let d21max = max2(d21max, d21)
  let aftermin = min2(aftermin, after)
  let beforemin = min2(beforemin, before)

  * overlap is the breaking line's crossing less the making line's, on both polarities
  if straight gt vh
    let ov = c1 - c2
    let ovb = c1b - c2b
    let ovscmin = min2(ovscmin, ov)
    let ovscmax = max2(ovscmax, ov)
    let nsc = nsc + 1
  else
    let ov = c2 - c1
    let ovb = c2b - c1b
    let ovcsmin = min2(ovcsmin, ov)
    let ovcsmax = max2(ovcsmax, ov)
    let ncs = ncs + 1
  end
  let ovbmin = min2(ovbmin, ovb)
  let k = k + 1
end

* supply power over three whole chopper periods
meas tran ivdd avg i(vdd) from=1.2505u to=4.2505u
let power_uw = -ivdd * vddv * 1e6

* a missing crossing or toggle prints no figure
if missing eq 0 and nsc gt 0 and ncs gt 0
  let phi1_to_phi1d_ns = e1min * 1e9
  let phi2_to_phi2d_ns = e2min * 1e9
  let phi1d_to_phi2_ns = n12min * 1e9
  let phi2d_to_phi1_ns = n21min * 1e9
  let dead_12_ns = d12max * 1e9
  let dead_21_ns = d21max * 1e9
  let overlap_sc_min_ns = ovscmin * 1e9
  let overlap_sc_max_ns = ovscmax * 1e9
  let overlap_cs_min_ns = ovcsmin * 1e9
  let overlap_cs_max_ns = ovcsmax * 1e9
  let overlap_b_min_ns = ovbmin * 1e9
  let overlap_diff_ns = max2(ovscmax - ovcsmin, ovcsmax - ovscmin) * 1e9
  let chop_after_phi2d_ns = aftermin * 1e9
  let chop_before_phi1_ns = beforemin * 1e9
  let order_ok = (aftermin gt 0) * (beforemin gt 0)
  echo "phi1_to_phi1d_ns = $&phi1_to_phi1d_ns"
  echo "phi2_to_phi2d_ns = $&phi2_to_phi2d_ns"
  echo "phi1d_to_phi2_ns = $&phi1d_to_phi2_ns"
  echo "phi2d_to_phi1_ns = $&phi2d_to_phi1_ns"
  echo "dead_12_ns = $&dead_12_ns"
  echo "dead_21_ns = $&dead_21_ns"
  echo "overlap_sc_min_ns = $&overlap_sc_min_ns"
  echo "overlap_sc_max_ns = $&overlap_sc_max_ns"
  echo "overlap_cs_min_ns = $&overlap_cs_min_ns"
  echo "overlap_cs_max_ns = $&overlap_cs_max_ns"
  echo "overlap_b_min_ns = $&overlap_b_min_ns"
  echo "overlap_diff_ns = $&overlap_diff_ns"
  echo "chop_after_phi2d_ns = $&chop_after_phi2d_ns"
  echo "chop_before_phi1_ns = $&chop_before_phi1_ns"
  echo "order_ok = $&order_ok"
  echo "reset_ok = $&reset_ok"
  echo "init_delay_ns = $&init_delay"
  echo "power_uw = $&power_uw"
end
.endc
.end
