div2 bench: the chain D2 -> D4 -> D8 loaded as in the oscillator block: delays, edge rates and power at 7.5 GHz, the highest toggle frequency, a slow start, reset
* three div2 on their own supplies, D2 clocked through a 4-fin inverter (a ring stage's drive)
* loads: Q2 the counter's clock (18 fins), CK4, CK4B, CK8, CK8B 40 fins of switch gate each
* every run starts from its operating point with RST high and the clock low, RST falling at 10..25 ps
* the reset run holds RST high with the clock running, as the ring runs through FRST
* trap, at most 1 ps and 1/50 of the input period. Half-step check at tt (0.5 ps and 1/100): delays
* 15.057/21.179/21.815 ps against 15.029/21.165/21.830, CK8 edges within 0.04 ps, power within
* 0.1 %, D and the supply current in reset within 0.1 %, fmax and slow start alike, 61647 points
* against 117874, 62 s of CPU against 106
.param fghz=7.5 tr=15p td=50p ckhi=0 rsthold=0
.param fin={fghz*1e9}
Vdd vdd 0 {vdd}
Vd2 vd2 0 {vdd}
Vd4 vd4 0 {vdd}
Vd8 vd8 0 {vdd}
Vin cki 0 PULSE({vdd*(1-ckhi)} {vdd*ckhi} {td-tr/2} {tr} {tr} {0.5/fin-tr} {1/fin})
Vrst rst 0 PWL(0 {vdd} 10p {vdd} 25p {vdd*rsthold})
Ninp ck cki vdd vdd pmos_lvt nfin=4
Ninn ck cki 0 0 nmos_lvt nfin=4
Cck ck 0 {cwire}
Xd2 ck rst q2 q2b vd2 0 div2
Xd4 q2 rst ck4 ck4b vd4 0 div2
Xd8 ck4 rst ck8 ck8b vd8 0 div2
* the counter's clock load on Q2, and 40 fins of switch gate on each of CK4, CK4B, CK8, CK8B
Nlc1 lc q2 vdd vdd pmos_lvt nfin=9
Nlc2 lc q2 0 0 nmos_lvt nfin=9
Nla1 la ck4 vdd vdd pmos_lvt nfin=20
Nla2 la ck4 0 0 nmos_lvt nfin=20
Nlb1 lb ck4b vdd vdd pmos_lvt nfin=20
Nlb2 lb ck4b 0 0 nmos_lvt nfin=20
Nlc3 lcc ck8 vdd vdd pmos_lvt nfin=20
Nlc4 lcc ck8 0 0 nmos_lvt nfin=20
Nld1 ld ck8b vdd vdd pmos_lvt nfin=20
Nld2 ld ck8b 0 0 nmos_lvt nfin=20
Clc lc 0 {cwire}
Cla la 0 {cwire}
Clb lb 0 {cwire}
Clcc lcc 0 {cwire}
Cld ld 0 {cwire}
.option method=trap
.tran 1p 4n
.control
set num_threads=1
let nsrch = 0
* operating point with the clock held high
alterparam ckhi = 1
reset
op
setplot const
alterparam ckhi = 0
* 7.5 GHz in: 36 input periods; figures from period 12 on
alterparam fghz = 7.5
reset
let tp = 1/7.5e9
let tstop = 50e-12 + 36*tp
tran 1e-12 $&tstop 0 1e-12
let npts = length(time)
let vh = vecmax(v(vdd))/2
let t0 = 50e-12 + 12*tp
* D8's Q rising after t0, then the chain's edges before it
let t8 = -1
meas tran t8 when v(ck8)=$&vh rise=1 td=$&t0
let ta = t8 - 0.95*tp*2
let t4 = -1
meas tran t4 when v(ck4)=$&vh rise=1 td=$&ta
let tb = t4 - 0.95*tp
let t2 = -1
meas tran t2 when v(q2)=$&vh rise=1 td=$&tb
let tc = t2 - 0.95*tp
let t1 = -1
meas tran t1 when v(ck)=$&vh rise=1 td=$&tc
let t8b = -1
meas tran t8b when v(ck8b)=$&vh fall=1 td=$&t8
if t1 < 0
  echo "div2: an edge of the chain is missing at 7.5 GHz"
  quit 1
end
let d2 = (t2 - t1)*1e12
let d4 = (t4 - t2)*1e12
let d8 = (t8 - t4)*1e12
let sk = (t8b - t8)*1e12
echo "div2_d2_tck_ps = $&d2"
echo "div2_d4_tck_ps = $&d4"
echo "div2_d8_tck_ps = $&d8"
echo "div2_d8_skew_ps = $&sk"
* 20-80 % edges of CK8 and CK8B after t0
let v2 = 0.4*vh
let v8 = 1.6*vh
let r1 = -1
let r2 = -1
let f1 = -1
let f2 = -1
let b1 = -1
let b2 = -1
let g1 = -1
let g2 = -1
meas tran r1 when v(ck8)=$&v2 rise=1 td=$&t0
meas tran r2 when v(ck8)=$&v8 rise=1 td=$&t0
meas tran f1 when v(ck8)=$&v8 fall=1 td=$&t0
meas tran f2 when v(ck8)=$&v2 fall=1 td=$&t0
meas tran b1 when v(ck8b)=$&v2 rise=1 td=$&t0
meas tran b2 when v(ck8b)=$&v8 rise=1 td=$&t0
meas tran g1 when v(ck8b)=$&v8 fall=1 td=$&t0
meas tran g2 when v(ck8b)=$&v2 fall=1 td=$&t0
let tr8 = (r2 - r1)*1e12
let tf8 = (f2 - f1)*1e12
let tr8b = (b2 - b1)*1e12
let tf8b = (g2 - g1)*1e12
echo "div2_ck8_tr_ps = $&tr8"
echo "div2_ck8_tf_ps = $&tf8"
echo "div2_ck8b_tr_ps = $&tr8b"
echo "div2_ck8b_tf_ps = $&tf8b"
* power over 16 input periods from t0
let t16 = t0 + 16*tp
let i2 = 0
let i4 = 0
let i8 = 0
meas tran i2 avg i(vd2) from=$&t0 to=$&t16
meas tran i4 avg i(vd4) from=$&t0 to=$&t16
meas tran i8 avg i(vd8) from=$&t0 to=$&t16
let vv = vecmax(v(vdd))
let p2 = -i2*vv*1e6
let p4 = -i4*vv*1e6
let p8 = -i8*vv*1e6
echo "div2_p_d2_uw = $&p2"
echo "div2_p_d4_uw = $&p4"
echo "div2_p_d8_uw = $&p8"
echo "div2_points_7g5 = $&npts"
* highest toggle frequency: 32 input periods; a frequency passes when, from period 12 on, Q2's 8 periods
* span 16 input periods, CK8's first whole period spans 8, both within 2 %, and Q2 swings within 10 % of both rails
set fmaxs = 0
foreach fv 10 12 14 16 17 18 20 22 24 26 28 30
  alterparam fghz = $fv
  reset
  let tp = 1e-9/$fv
  let tstop = 50e-12 + 32*tp
  let tmax = tp/50
  if tmax > 1e-12
    let tmax = 1e-12
  end
  tran $&tmax $&tstop 0 $&tmax
  let nsrch = nsrch + length(time)
  let vh = vecmax(v(vdd))/2
  let t0 = 50e-12 + 12*tp
  let tend = 50e-12 + 32*tp
  let tq = -1
  let tq8 = -1
  let qmax = -1
  let qmin = 1
  meas tran tq trig v(q2) val=$&vh td=$&t0 rise=1 targ v(q2) val=$&vh td=$&t0 rise=9
  meas tran tq8 trig v(ck8) val=$&vh td=$&t0 rise=1 targ v(ck8) val=$&vh td=$&t0 rise=2
  meas tran qmax max v(q2) from=$&t0 to=$&tend
  meas tran qmin min v(q2) from=$&t0 to=$&tend
  let ok = 0
  if tq > 0
    if tq8 > 0
      if abs(tq/(16*tp) - 1) < 0.02
        if abs(tq8/(8*tp) - 1) < 0.02
          if qmax > 1.8*vh
            if qmin < 0.2*vh
              let ok = 1
            end
          end
        end
      end
    end
  end
  echo "div2_at_ghz $fv ok $&ok"
  if ok < 1
    break
  end
  set fmaxs = $fv
end
echo "div2_fmax_ghz = $fmaxs"
echo "div2_search_points = $&nsrch"
* slow start: 1 GHz in, 26 input periods; passes when CK8's first whole period after input period 8 is 8
* input periods within 2 % and CK8 swings within 10 % of both rails
alterparam fghz = 1
reset
let tp = 1e-9
let tstop = 50e-12 + 26*tp
tran 1e-12 $&tstop 0 1e-12
let nslow = length(time)
let vh = vecmax(v(vdd))/2
let t0 = 50e-12 + 8*tp
let tend = 50e-12 + 26*tp
let ts8 = -1
let smax = -1
let smin = 1
meas tran ts8 trig v(ck8) val=$&vh td=$&t0 rise=1 targ v(ck8) val=$&vh td=$&t0 rise=2
meas tran smax max v(ck8) from=$&t0 to=$&tend
meas tran smin min v(ck8) from=$&t0 to=$&tend
let okslow = 0
if ts8 > 0
  if abs(ts8/(8*tp) - 1) < 0.02
    if smax > 1.8*vh
      if smin < 0.2*vh
        let okslow = 1
      end
    end
  end
end
echo "div2_slow_ok = $&okslow"
echo "div2_slow_points = $&nslow"
* reset held with 7.5 GHz in: D2's D must stay high and Q2 low; over the 7 input periods after the
* first: D's lowest and mean level, Q2's highest, D2's mean supply current
alterparam fghz = 7.5
alterparam rsthold = 1
reset
let tp = 1/7.5e9
let tstop = 50e-12 + 8*tp
tran 1e-12 $&tstop 0 1e-12
let nrst = length(time)
let t0 = 50e-12 + tp
let dmin = -1
let davg = -1
let qrmax = -1
let irst = 1
meas tran dmin min v(xd2.d) from=$&t0 to=$&tstop
meas tran davg avg v(xd2.d) from=$&t0 to=$&tstop
meas tran qrmax max v(q2) from=$&t0 to=$&tstop
meas tran irst avg i(vd2) from=$&t0 to=$&tstop
if dmin < 0
  echo "div2: the reset run's measures failed"
  quit 1
end
if davg < 0
  echo "div2: the reset run's measures failed"
  quit 1
end
if irst > 0
  echo "div2: the reset run's measures failed"
  quit 1
end
let irstua = -irst*1e6
echo "div2_rst_d_min_v = $&dmin"
echo "div2_rst_d_avg_v = $&davg"
echo "div2_rst_q2_max_v = $&qrmax"
echo "div2_rst_i_d2_ua = $&irstua"
echo "div2_rst_points = $&nrst"
rusage
.endc
