div2 bench: highest toggle frequency (counted list 6..30 GHz), lowest (2..0.25 GHz), current at 7.5 GHz
* Input: an ideal pulse of 15 ps rise and fall through one inverter of 4 fins, the edge a ring stage
* gives. The divider under test (X1, its own supply Vdut) drives a second div2 on Q (the next stage of
* the chain) and 2 fins of phase-logic gate on Q and on QB.
* The supplies ramp from 0 in 20 ps (the operating point of the bistable nodes is then trivial), and
* the input starts at 30 ps.
.param fghz=7.5 tr=15p
.param fin={fghz*1e9}
Vdd vdd 0 PWL(0 0 20p {vdd})
Vdut vdut 0 PWL(0 0 20p {vdd})
Vin cki 0 PULSE(0 {vdd} 30p {tr} {tr} {0.5/fin-tr} {1/fin})
Ninp ck cki vdd vdd pmos_rvt nfin=4
Ninn ck cki 0 0 nmos_rvt nfin=4
Cck ck 0 {cwire}
X1 ck q qb vdut 0 div2
X2 q q2 q2b vdd 0 div2
Nlq1 lq q vdd vdd pmos_rvt nfin=2
Nlq2 lq q 0 0 nmos_rvt nfin=2
Nlb1 lb qb vdd vdd pmos_rvt nfin=2
Nlb2 lb qb 0 0 nmos_rvt nfin=2
Clq lq 0 {cwire}
Clb lb 0 {cwire}
.option method=trap
.tran 0.5p 4n
.control
* supply current of the divider under test at 7.5 GHz, average over 16 input cycles after 2 ns
alterparam fghz = 7.5
reset
tran 0.5p 4.2n 0 1p
let iavg = 1
let t1 = 2e-9 + 16/7.5e9
meas tran iavg avg i(vdut) from=2e-9 to=$&t1
let i75 = -iavg*1e6
echo "div2_i_7g5_ua = $&i75"
* at 7.5 GHz: CK rising to Q rising (the edge the next stage and the converter see), and QB's skew
* (QB falling less Q rising; QB is one inverter after Q), both at VDD/2
let vh = vecmax(v(vdd))/2
let tqr = -1
let tckr = -1
let tqbf = -1
meas tran tqr when v(q)=$&vh td=2e-9 rise=1
let tl = tqr - 1/7.5e9
meas tran tckr when v(ck)=$&vh td=$&tl rise=1
meas tran tqbf when v(qb)=$&vh td=$&tqr fall=1
let tckq = (tqr - tckr)*1e12
let skew = (tqbf - tqr)*1e12
echo "div2_tckq_ps = $&tckq"
echo "div2_skew_ps = $&skew"
* fmax: 49 frequencies, 6.0 to 30.0 GHz in 0.5 GHz steps, 1 ps steps at most (ASAP7 needs them). A
* frequency passes when, after 12 input cycles (of 32), Q's 8 periods span 16 input periods within 2 %
* and Q swings within 10 % of both rails.
* div2_fmax_ghz is the top of the unbroken run of passes from 6 GHz (0 if 6 GHz fails).
set fmaxs = 0
set broken = 0
foreach fv 6.0 6.5 7.0 7.5 8.0 8.5 9.0 9.5 10.0 10.5 11.0 11.5 12.0 12.5 13.0 13.5 14.0 14.5 15.0 15.5 16.0 16.5 17.0 17.5 18.0 18.5 19.0 19.5 20.0 20.5 21.0 21.5 22.0 22.5 23.0 23.5 24.0 24.5 25.0 25.5 26.0 26.5 27.0 27.5 28.0 28.5 29.0 29.5 30.0
  alterparam fghz = $fv
  reset
  let tstop = 32e-9/$fv
  let tstep = 0.02e-9/$fv
  tran $&tstep $&tstop 0 1p
  let tp = 1e-9/$fv
  let vh = vecmax(v(vdd))/2
  let t0 = 12*tp
  let tend = 32*tp
  let tq = -1
  meas tran tq trig v(q) val=$&vh td=$&t0 rise=1 targ v(q) val=$&vh td=$&t0 rise=9
  let qmax = -1
  let qmin = 1
  meas tran qmax max v(q) from=$&t0 to=$&tend
  meas tran qmin min v(q) from=$&t0 to=$&tend
  let ok = 0
  if tq > 0
    if abs(tq/(16*tp) - 1) < 0.02
      if qmax > 1.8*vh
        if qmin < 0.2*vh
          let ok = 1
        end
      end
    end
  end
  echo "div2_at_ghz $fv ok $&ok"
  if ok < 1
    set broken = 1
  end
  if $broken = 0
    set fmaxs = $fv
  end
end
echo "div2_fmax_ghz = $fmaxs"
* fmin: 5 frequencies going down, 2.0 to 0.25 GHz, with the same test after 4 input cycles (of 22);
* div2_fmin_ghz is the bottom of the unbroken run of passes from 2 GHz (TSPC's dynamic nodes leak at
* 125 C; the ring starts near 1 GHz, so D8 sees 0.25 GHz). 99 if 2 GHz fails.
set fmins = 99
set broken = 0
foreach fv 2.0 1.0 0.5 0.35 0.25
  alterparam fghz = $fv
  reset
  let tstop = 22e-9/$fv
  tran 1p $&tstop 0 1p
  let tp = 1e-9/$fv
  let vh = vecmax(v(vdd))/2
  let t0 = 4*tp
  let tend = 22*tp
  let tq = -1
  meas tran tq trig v(q) val=$&vh td=$&t0 rise=1 targ v(q) val=$&vh td=$&t0 rise=9
  let qmax = -1
  let qmin = 1
  meas tran qmax max v(q) from=$&t0 to=$&tend
  meas tran qmin min v(q) from=$&t0 to=$&tend
  let ok = 0
  if tq > 0
    if abs(tq/(16*tp) - 1) < 0.02
      if qmax > 1.8*vh
        if qmin < 0.2*vh
          let ok = 1
        end
      end
    end
  end
  echo "div2_at_ghz $fv ok $&ok"
  if ok < 1
    set broken = 1
  end
  if $broken = 0
    set fmins = $fv
  end
end
echo "div2_fmin_ghz = $fmins"
.endc
.end
