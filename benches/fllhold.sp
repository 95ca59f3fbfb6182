fllhold bench: the fll deck's FLL held at VCTRL = VMID for 200 ns, run twice from two starts of the off trim increments
* Same circuit as the fll deck (gm, f2v, integ, transistor ring, three TSPC div2, clock drivers, ideal VREF,
* VMID and IBGM), the same trim code and band a corner, VCTRL at VMID throughout. No device is added.
* Starts: the off increments' bottom plates (f2v's B<slice>_<bit> and integ's CI<bit> for bits above the code)
* set by .ic at the operating point, two runs with the parameter st altered between them. Start zero: every
* off plate at 0 V. Start top: each f2v plate at the level its slice's top plate holds in reset (VREF for
* slices 1 and 3, VMID for 2 and 4); the integrator's at VMID, since FRST pulls their top plate VTUNE to about
* 0.1 V in reset, where a start at VTUNE would be start zero again. On plates at their switch's level.
* Holding sources that let go at time zero (as the ring's kick) stopped the operating point (on CI) or the
* first picosecond (on f2v's plates) with "trouble with node ibgm"; .ic runs through.
* Frequency: 8 ring periods a D8 rising edge, over whole D8 cycles (whole packets, so the VTUNE ripple
* averages out) in 20..40, 100..120 and 180..200 ns and over 20..200 ns; each window's cycle count is set in
* the first run and kept in the second.
* Step: 2 ps, 1 ps at the ff corners, as the fll deck. The first 40 ns at half the step gave the starts'
* difference within 0.0003 % and f within 0.003 % (runs on commit 9e2c8b2). At ss_hot, 1 ps against 2 ps:
* 0.00585 against 0.00574 % over 20..40 ns, 0.00604 and 0.00590 % over 20..30 and 30..40 ns at both steps,
* f 25 ppm higher, VTUNE 0.22 mV lower. At ff_hot, 0.5 ps against 1 ps: 0.00726 against 0.00748 % over
* 20..40 ns, f 4-6 ppm higher.
* Cost: about 1200 s of CPU at ss_hot (100k points a start) and 2200 s at ff_hot (200k points a start), so no
* row reads it and the sign-off run leaves it out.
* FAST is low, as in the fll deck: the transconductor's gate line (81 kOhm, 2 pF) keeps what the first
* nanoseconds after FRST put on it, and the starts' difference falls with its time constant, about 160 ns
* (ff_hot) to 215 ns (ss_hot). A copy with FAST high throughout fell at ss_hot from 0.0017 % over 20..40 ns
* to 0.0001 % over 80..100 ns.
.param rsc = {rscale}
.param csc = {cscale}
.param tc0 = 7
.param tc = {max(0, min(15, floor(tc0 + 0.5 - 15*ln(rsc*csc)/ln(2))))}
.param tmax = {vdd > 0.72 ? 1p : 2p}
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vmid vmid 0 {0.35/0.7*vdd}
Vref vref 0 {0.55/0.7*vdd}
Vone one 0 {vdd}
Vtc tcv 0 {tc}
Ibgm 0 ibgm {22.5u*vdd/0.7/rsc}
Vctrl vctrl 0 {0.35/0.7*vdd}
Vrst frst 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)
Vt1 t1 0 {tc >= 1 ? vdd : 0}
Vt2 t2 0 {tc >= 2 ? vdd : 0}
Vt3 t3 0 {tc >= 3 ? vdd : 0}
Vt4 t4 0 {tc >= 4 ? vdd : 0}
Vt5 t5 0 {tc >= 5 ? vdd : 0}
Vt6 t6 0 {tc >= 6 ? vdd : 0}
Vt7 t7 0 {tc >= 7 ? vdd : 0}
Vt8 t8 0 {tc >= 8 ? vdd : 0}
Vt9 t9 0 {tc >= 9 ? vdd : 0}
Vt10 t10 0 {tc >= 10 ? vdd : 0}
Vt11 t11 0 {tc >= 11 ? vdd : 0}
Vt12 t12 0 {tc >= 12 ? vdd : 0}
Vt13 t13 0 {tc >= 13 ? vdd : 0}
Vt14 t14 0 {tc >= 14 ? vdd : 0}
Vt15 t15 0 {tc >= 15 ? vdd : 0}
* M = 12: M3 M2 M1 M0 = 1 1 0 0
Xgm vctrl 0 one one 0 0 ibgm gmo vdd 0 gm
Xf2v ck8 ck8b ck4 ck4b t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 frst vref vmid gmo sum vdd 0 f2v
Xint sum vtune frst t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 vmid vdd 0 integ
* band (an input, printed as band_input): 2 at tt; 3 at the ss corners (0.665 V), where band 2 reaches 6 GHz only at
* the top of VTUNE (0.56 V at ss_hot); 0 at the ff corners (0.735 V), where band 2 runs at 7.0 GHz with VTUNE at 0
.param bnd = {vdd < 0.69 ? 3 : (vdd > 0.72 ? 0 : 2)}
Vbd bd 0 {bnd}
Vb0 b0 0 {bnd == 3 ? vdd : 0}
Vb1 b1 0 {bnd >= 2 ? vdd : 0}
Xring vtune 0 b1 b0 osc vdd 0 ring
Xbuf osc out vdd 0 buf
Cout out 0 20f
Xd2 osc frst q2 q2b vdd 0 div2
Xd4 q2 frst c4 c4b vdd 0 div2
Xd8 c4 frst c8 c8b vdd 0 div2
* clock drivers (see above), on their own supply vddc
N1 c8i c8 vddc vddc pmos_lvt nfin=10
N2 c8i c8 0 0 nmos_lvt nfin=8
N3 ck8 c8i vddc vddc pmos_lvt nfin=80
N4 ck8 c8i 0 0 nmos_lvt nfin=64
N5 c8bi c8b vddc vddc pmos_lvt nfin=10
N6 c8bi c8b 0 0 nmos_lvt nfin=8
N7 ck8b c8bi vddc vddc pmos_lvt nfin=80
N8 ck8b c8bi 0 0 nmos_lvt nfin=64
N9 c4i c4d vddc vddc pmos_lvt nfin=10
N10 c4i c4d 0 0 nmos_lvt nfin=8
N11 ck4 c4i vddc vddc pmos_lvt nfin=80
N12 ck4 c4i 0 0 nmos_lvt nfin=64
N13 c4bi c4bd vddc vddc pmos_lvt nfin=10
N14 c4bi c4bd 0 0 nmos_lvt nfin=8
N15 ck4b c4bi vddc vddc pmos_lvt nfin=80
N16 ck4b c4bi 0 0 nmos_lvt nfin=64
* CK4's delay match: two more inverters on CK4 and CK4B stand for D8's clock-to-output delay, so that CK4's
* rising edge reaches the converter with CK8's (see the header)
N17 c4x c4 vddc vddc pmos_lvt nfin=5
N18 c4x c4 0 0 nmos_lvt nfin=4
N19 c4d c4x vddc vddc pmos_lvt nfin=5
N20 c4d c4x 0 0 nmos_lvt nfin=4
N21 c4bx c4b vddc vddc pmos_lvt nfin=5
N22 c4bx c4b 0 0 nmos_lvt nfin=4
N23 c4bd c4bx vddc vddc pmos_lvt nfin=5
N24 c4bd c4bx 0 0 nmos_lvt nfin=4
Cw9 c4x 0 {cwire}
Cw10 c4d 0 {cwire}
Cw11 c4bx 0 {cwire}
Cw12 c4bd 0 {cwire}
Cw1 c8i 0 {cwire}
Cw2 c8bi 0 {cwire}
Cw3 c4i 0 {cwire}
Cw4 c4bi 0 {cwire}
Cw5 ck8 0 {cwire}
Cw6 ck8b 0 {cwire}
Cw7 ck4 0 {cwire}
Cw8 ck4b 0 {cwire}
* first guess for the transconductor's diode: without it the operating point failed at ss_cold
* ("trouble with node ibgm")
.nodeset v(ibgm)=0.45
* the ring's hold, at time zero only
Bhold1 xring.r1 0 I = time > 0 ? 0 : 10*v(xring.r1)
Bhold2 xring.r2 0 I = time > 0 ? 0 : 10*(v(xring.r2) - v(vdd))
* off plates' start: st = 0 for start zero, 1 for start top (altered between the runs); on plates at their switch's level
.param st = 0
.ic v(xf2v.b1_1) = {tc >= 1 ? 0 : st*0.55/0.7*vdd}
.ic v(xf2v.b1_2) = {tc >= 2 ? 0 : st*0.55/0.7*vdd}
.ic v(xf2v.b1_3) = {tc >= 3 ? 0 : st*0.55/0.7*vdd}
.ic v(xf2v.b1_4) = {tc >= 4 ? 0 : st*0.55/0.7*vdd}
.ic v(xf2v.b1_5) = {tc >= 5 ? 0 : st*0.55/0.7*vdd}
.ic v(xf2v.b1_6) = {tc >= 6 ? 0 : st*0.55/0.7*vdd}
.ic v(xf2v.b1_7) = {tc >= 7 ? 0 : st*0.55/0.7*vdd}
.ic v(xf2v.b1_8) = {tc >= 8 ? 0 : st*0.55/0.7*vdd}
.ic v(xf2v.b1_9) = {tc >= 9 ? 0 : st*0.55/0.7*vdd}
.ic v(xf2v.b1_10) = {tc >= 10 ? 0 : st*0.55/0.7*vdd}
.ic v(xf2v.b1_11) = {tc >= 11 ? 0 : st*0.55/0.7*vdd}
.ic v(xf2v.b1_12) = {tc >= 12 ? 0 : st*0.55/0.7*vdd}
.ic v(xf2v.b1_13) = {tc >= 13 ? 0 : st*0.55/0.7*vdd}
.ic v(xf2v.b1_14) = {tc >= 14 ? 0 : st*0.55/0.7*vdd}
.ic v(xf2v.b1_15) = {tc >= 15 ? 0 : st*0.55/0.7*vdd}
.ic v(xf2v.b2_1) = {tc >= 1 ? 0 : st*0.35/0.7*vdd}
.ic v(xf2v.b2_2) = {tc >= 2 ? 0 : st*0.35/0.7*vdd}
.ic v(xf2v.b2_3) = {tc >= 3 ? 0 : st*0.35/0.7*vdd}
.ic v(xf2v.b2_4) = {tc >= 4 ? 0 : st*0.35/0.7*vdd}
.ic v(xf2v.b2_5) = {tc >= 5 ? 0 : st*0.35/0.7*vdd}
.ic v(xf2v.b2_6) = {tc >= 6 ? 0 : st*0.35/0.7*vdd}
.ic v(xf2v.b2_7) = {tc >= 7 ? 0 : st*0.35/0.7*vdd}
.ic v(xf2v.b2_8) = {tc >= 8 ? 0 : st*0.35/0.7*vdd}
.ic v(xf2v.b2_9) = {tc >= 9 ? 0 : st*0.35/0.7*vdd}
.ic v(xf2v.b2_10) = {tc >= 10 ? 0 : st*0.35/0.7*vdd}
.ic v(xf2v.b2_11) = {tc >= 11 ? 0 : st*0.35/0.7*vdd}
.ic v(xf2v.b2_12) = {tc >= 12 ? 0 : st*0.35/0.7*vdd}
.ic v(xf2v.b2_13) = {tc >= 13 ? 0 : st*0.35/0.7*vdd}
.ic v(xf2v.b2_14) = {tc >= 14 ? 0 : st*0.35/0.7*vdd}
.ic v(xf2v.b2_15) = {tc >= 15 ? 0 : st*0.35/0.7*vdd}
.ic v(xf2v.b3_1) = {tc >= 1 ? 0 : st*0.55/0.7*vdd}
.ic v(xf2v.b3_2) = {tc >= 2 ? 0 : st*0.55/0.7*vdd}
.ic v(xf2v.b3_3) = {tc >= 3 ? 0 : st*0.55/0.7*vdd}
.ic v(xf2v.b3_4) = {tc >= 4 ? 0 : st*0.55/0.7*vdd}
.ic v(xf2v.b3_5) = {tc >= 5 ? 0 : st*0.55/0.7*vdd}
.ic v(xf2v.b3_6) = {tc >= 6 ? 0 : st*0.55/0.7*vdd}
.ic v(xf2v.b3_7) = {tc >= 7 ? 0 : st*0.55/0.7*vdd}
.ic v(xf2v.b3_8) = {tc >= 8 ? 0 : st*0.55/0.7*vdd}
.ic v(xf2v.b3_9) = {tc >= 9 ? 0 : st*0.55/0.7*vdd}
.ic v(xf2v.b3_10) = {tc >= 10 ? 0 : st*0.55/0.7*vdd}
.ic v(xf2v.b3_11) = {tc >= 11 ? 0 : st*0.55/0.7*vdd}
.ic v(xf2v.b3_12) = {tc >= 12 ? 0 : st*0.55/0.7*vdd}
.ic v(xf2v.b3_13) = {tc >= 13 ? 0 : st*0.55/0.7*vdd}
.ic v(xf2v.b3_14) = {tc >= 14 ? 0 : st*0.55/0.7*vdd}
.ic v(xf2v.b3_15) = {tc >= 15 ? 0 : st*0.55/0.7*vdd}
.ic v(xf2v.b4_1) = {tc >= 1 ? 0 : st*0.35/0.7*vdd}
.ic v(xf2v.b4_2) = {tc >= 2 ? 0 : st*0.35/0.7*vdd}
.ic v(xf2v.b4_3) = {tc >= 3 ? 0 : st*0.35/0.7*vdd}
.ic v(xf2v.b4_4) = {tc >= 4 ? 0 : st*0.35/0.7*vdd}
.ic v(xf2v.b4_5) = {tc >= 5 ? 0 : st*0.35/0.7*vdd}
.ic v(xf2v.b4_6) = {tc >= 6 ? 0 : st*0.35/0.7*vdd}
.ic v(xf2v.b4_7) = {tc >= 7 ? 0 : st*0.35/0.7*vdd}
.ic v(xf2v.b4_8) = {tc >= 8 ? 0 : st*0.35/0.7*vdd}
.ic v(xf2v.b4_9) = {tc >= 9 ? 0 : st*0.35/0.7*vdd}
.ic v(xf2v.b4_10) = {tc >= 10 ? 0 : st*0.35/0.7*vdd}
.ic v(xf2v.b4_11) = {tc >= 11 ? 0 : st*0.35/0.7*vdd}
.ic v(xf2v.b4_12) = {tc >= 12 ? 0 : st*0.35/0.7*vdd}
.ic v(xf2v.b4_13) = {tc >= 13 ? 0 : st*0.35/0.7*vdd}
.ic v(xf2v.b4_14) = {tc >= 14 ? 0 : st*0.35/0.7*vdd}
.ic v(xf2v.b4_15) = {tc >= 15 ? 0 : st*0.35/0.7*vdd}
.ic v(xint.ci1) = {tc >= 1 ? 0.35/0.7*vdd : st*0.35/0.7*vdd}
.ic v(xint.ci2) = {tc >= 2 ? 0.35/0.7*vdd : st*0.35/0.7*vdd}
.ic v(xint.ci3) = {tc >= 3 ? 0.35/0.7*vdd : st*0.35/0.7*vdd}
.ic v(xint.ci4) = {tc >= 4 ? 0.35/0.7*vdd : st*0.35/0.7*vdd}
.ic v(xint.ci5) = {tc >= 5 ? 0.35/0.7*vdd : st*0.35/0.7*vdd}
.ic v(xint.ci6) = {tc >= 6 ? 0.35/0.7*vdd : st*0.35/0.7*vdd}
.ic v(xint.ci7) = {tc >= 7 ? 0.35/0.7*vdd : st*0.35/0.7*vdd}
.ic v(xint.ci8) = {tc >= 8 ? 0.35/0.7*vdd : st*0.35/0.7*vdd}
.ic v(xint.ci9) = {tc >= 9 ? 0.35/0.7*vdd : st*0.35/0.7*vdd}
.ic v(xint.ci10) = {tc >= 10 ? 0.35/0.7*vdd : st*0.35/0.7*vdd}
.ic v(xint.ci11) = {tc >= 11 ? 0.35/0.7*vdd : st*0.35/0.7*vdd}
.ic v(xint.ci12) = {tc >= 12 ? 0.35/0.7*vdd : st*0.35/0.7*vdd}
.ic v(xint.ci13) = {tc >= 13 ? 0.35/0.7*vdd : st*0.35/0.7*vdd}
.ic v(xint.ci14) = {tc >= 14 ? 0.35/0.7*vdd : st*0.35/0.7*vdd}
.ic v(xint.ci15) = {tc >= 15 ? 0.35/0.7*vdd : st*0.35/0.7*vdd}
.save v(vdd) v(c8) v(vtune) v(sum) v(tcv) v(bd) v(xf2v.p1) v(xf2v.b1_15) v(xint.ci15)
.option method=trap
.tran {tmax} 200.5n 0 {tmax}
.control
set first = 1
foreach start zero top
  run
  rusage time
  let npts = length(time)
  echo "fllhold_points_$start = $&npts"
  if time[npts - 1] < 200.4e-9
    echo "ERROR: the transient stopped before its end"
    quit 1
  end
  let wa = vector(4)
  let wb = vector(4)
  let wa[0] = 20e-9
  let wb[0] = 40e-9
  let wa[1] = 100e-9
  let wb[1] = 120e-9
  let wa[2] = 180e-9
  let wb[2] = 200e-9
  let wa[3] = 20e-9
  let wb[3] = 200e-9
  if $first = 1
    let tcode = v(tcv)[0]
    echo "trim_code_input = $&tcode"
    let bdv = v(bd)[0]
    echo "band_input = $&bdv"
  end
  let vh = v(vdd)[0]/2
* D8 cycles in each window: from the first rising edge after its start, a count set in the first run
  let fw = vector(4)
  let nw = vector(4)
  if $first = 0
    let nw = tran1.nw
  end
  let w = 0
  while w < 4
    let a = wa[w]
    let tx = 0
    meas tran tx when v(c8)=$&vh rise=1 from=$&a
    if tx < a
      echo "ERROR: no D8 edge after the window's start"
      quit 1
    end
    let t1 = tx
    if $first = 1
      let tx = 0
      meas tran tx when v(c8)=$&vh rise=2 from=$&a
      if tx <= t1
        echo "ERROR: no second D8 edge in the window"
        quit 1
      end
      let nw[w] = floor((wb[w] - t1)/(tx - t1)) - 1
    end
    if nw[w] < 1
      echo "ERROR: no whole D8 cycle in the window"
      quit 1
    end
    let kk = nw[w] + 1
    let tx = 0
    meas tran tx when v(c8)=$&vh rise=$&kk from=$&a
    if tx <= t1
      echo "ERROR: the window's last D8 edge not found"
      quit 1
    end
    if tx > wb[w]
      echo "ERROR: the window's last D8 edge past its end"
      quit 1
    end
    let fw[w] = 8*nw[w]/(tx - t1)/1e9
    let w = w + 1
  end
  let f1 = fw[0]
  let f2 = fw[1]
  let f3 = fw[2]
  let f4 = fw[3]
  let drift = (fw[2] - fw[0])/fw[0]*100
  echo "fllhold_f_20_40_ghz_$start = $&f1"
  echo "fllhold_f_100_120_ghz_$start = $&f2"
  echo "fllhold_f_180_200_ghz_$start = $&f3"
  echo "fllhold_f_20_200_ghz_$start = $&f4"
  echo "fllhold_drift_pct_$start = $&drift"
  let vtx = 0
  meas tran vtx avg v(vtune) from=20n to=200n
  if vtx <= 0
    echo "ERROR: VTUNE's mean not measured"
    quit 1
  end
  echo "fllhold_vtune_v_$start = $&vtx"
* the top off plate against its top plate
  let bp = abs(v(xf2v.b1_15) - v(xf2v.p1))
  let ct = abs(v(xint.ci15) - v(vtune))
  let bpx = -1
  let ctx = -1
  meas tran bpx max bp from=20n to=200n
  meas tran ctx max ct from=20n to=200n
  if bpx < 0
    echo "ERROR: plate B1_15 not measured"
    quit 1
  end
  if ctx < 0
    echo "ERROR: plate CI15 not measured"
    quit 1
  end
  let bpx = bpx*1000
  let ctx = ctx*1000
  echo "fllhold_b1_15_off_p1_max_mv_$start = $&bpx"
  echo "fllhold_ci15_off_vtune_max_mv_$start = $&ctx"
  if $first = 1
    alterparam st = 1
    reset
  end
  set first = 0
end
* the two starts against each other, f(zero)/f(top) - 1 in each window
let dw = (tran1.fw - fw)/fw*100
let d1 = dw[0]
let d2 = dw[1]
let d3 = dw[2]
let d4 = dw[3]
let dmax = vecmax(abs(dw))
echo "fllhold_start_diff_20_40_pct = $&d1"
echo "fllhold_start_diff_100_120_pct = $&d2"
echo "fllhold_start_diff_180_200_pct = $&d3"
echo "fllhold_start_diff_20_200_pct = $&d4"
echo "fllhold_start_diff_pct = $&dmax"
.endc
.end
