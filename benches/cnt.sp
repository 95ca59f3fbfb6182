cnt bench: divide ratio for M = 10..15, FB's delay from CK, and the highest clock frequency for M = 15
* CK: an ideal pulse of 15 ps edges through one inverter of 3 fins, the drive of D2's Q.
* FB drives 2 fins of PFD gate. M3..M0 are DC levels from the parameter m. The supplies ramp from 0 in
* 20 ps, so the counter starts from its own power-up state; CK starts at 30 ps.
.param fghz=4.5 tr=15p m=15
.param fck={fghz*1e9}
Vdd vdd 0 PWL(0 0 20p {vdd})
Vdut vdut 0 PWL(0 0 20p {vdd})
Vin cki 0 PULSE(0 {vdd} 30p {tr} {tr} {0.5/fck-tr} {1/fck})
Ninp ck cki vdd vdd pmos_rvt nfin=3
Ninn ck cki 0 0 nmos_rvt nfin=3
Cck ck 0 {cwire}
Vm3 m3 0 {vdd*floor(m/8)}
Vm2 m2 0 {vdd*(floor(m/4)-2*floor(m/8))}
Vm1 m1 0 {vdd*(floor(m/2)-2*floor(m/4))}
Vm0 m0 0 {vdd*(m-2*floor(m/2))}
X1 ck m3 m2 m1 m0 fb vdut 0 cnt
Nl1 lfb fb vdd vdd pmos_rvt nfin=2
Nl2 lfb fb 0 0 nmos_rvt nfin=2
Clfb lfb 0 {cwire}
.option method=trap
.tran 1p 1n
.control
* Ratios at 4.5 GHz (the top of the range), 1 ps steps at most: after 18 CK cycles (the power-up
* state reaches the count cycle within 17), two FB periods are measured in CK periods.
* cnt_ratio_mM is their mean; cnt_spread_mM is the longer less the shorter, in CK periods.
foreach mv 10 11 12 13 14 15
  alterparam m = $mv
  alterparam fghz = 4.5
  reset
  let tstop = (19 + 3*$mv)/4.5e9
  tran 1p $&tstop 0 1p
  let tp = 1/4.5e9
  let vh = vecmax(v(vdd))/2
  let t0 = 18*tp
  let ta = -1
  let tb = -1
  meas tran ta trig v(fb) val=$&vh td=$&t0 rise=1 targ v(fb) val=$&vh td=$&t0 rise=2
  meas tran tb trig v(fb) val=$&vh td=$&t0 rise=2 targ v(fb) val=$&vh td=$&t0 rise=3
  let r = (ta + tb)/(2*tp)
  let sp = abs(ta - tb)/tp
  echo "cnt_ratio_m$mv = $&r"
  echo "cnt_spread_m$mv = $&sp"
  if $mv = 15
* FB's rising edge after CK's rising edge (both at VDD/2), the feedback timing edge's delay
    let tfbr = -1
    meas tran tfbr when v(fb)=$&vh td=$&t0 rise=1
    let tl = tfbr - tp
    let tckr = -1
    meas tran tckr when v(ck)=$&vh td=$&tl rise=1
    let tfbps = (tfbr - tckr)*1e12
    echo "cnt_tfb_ps = $&tfbps"
  end
end
* fmax: 7 frequencies, 4.5 to 7.5 GHz in 0.5 GHz steps, M = 15; a frequency passes when, after 18
* CK cycles (of 64), two FB periods each span 15 CK periods within 1 %. cnt_fmax_ghz is the top of
* the unbroken run of passes from 4.5 GHz (0 if 4.5 GHz fails).
alterparam m = 15
set fmaxs = 0
set broken = 0
foreach fv 4.5 5.0 5.5 6.0 6.5 7.0 7.5
  alterparam fghz = $fv
  reset
  let tstop = 64e-9/$fv
  tran 1p $&tstop 0 1p
  let tp = 1e-9/$fv
  let vh = vecmax(v(vdd))/2
  let t0 = 18*tp
  let ta = -1
  let tb = -1
  meas tran ta trig v(fb) val=$&vh td=$&t0 rise=1 targ v(fb) val=$&vh td=$&t0 rise=2
  meas tran tb trig v(fb) val=$&vh td=$&t0 rise=2 targ v(fb) val=$&vh td=$&t0 rise=3
  let ok = 0
  if abs(ta/tp - 15) < 0.15
    if abs(tb/tp - 15) < 0.15
      let ok = 1
    end
  end
  echo "cnt_at_ghz $fv ok $&ok"
  if ok < 1
    set broken = 1
  end
  if $broken = 0
    set fmaxs = $fv
  end
end
echo "cnt_fmax_ghz = $fmaxs"
.endc
.end
