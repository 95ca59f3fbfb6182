pfd: reset pulse, dead zone through the pump's charge, large leads, a missing edge, cost
* cycles of REF (2 ns + k.4 ns) and FB's lag d behind it (negative: FB leads)
*   0, 1: d = 0
*   2..14: d = -50, -20, -10, -6, -3, -1, 0, +1, +3, +6, +10, +20, +50 ps
*   15..23: d = 0, +0.6, +1.5, +3, 0, -0.6, -1.5, -3, 0 ns (FB 0.5 ns wide from here)
*   24: no FB edge, so UP stays high through REF's next edge; 25, 26: d = 0
* pump at M = 12, VCTRL held at 0.35 V (scaled with the supply), net charge from i(Vq)
* Start from the operating point with REF and FB high, the detector's idle state. With both inputs
* low the operating point lands on a metastable point of the reset loop: never start there.
* trap, at most 5 ps: at 2.5 ps every width and lead error moves by 0.02 ps or less, charge by 0.13 ps (tt)
* 44 transistors (20 a side, 4 in the reset)
.param tr=15p
* corner parameters named alone, so that a run between corners can set them
.param rsc={rscale}
.param csc = {cscale}
.param cw = {cwire}
.param ib={10.25u*(vdd/0.7)/rsc}
Vdd vdd 0 {vdd}
Vref ref 0 pulse({vdd} 0 0 {tr} {tr} {2n-tr} 4n)
Vfb fb 0 pwl(0 {vdd} {tr} 0
+ 2n 0 {2n+tr} {vdd} 4n {vdd} {4n+tr} 0
+ 6n 0 {6n+tr} {vdd} 8n {vdd} {8n+tr} 0
+ 9.95n 0 {9.95n+tr} {vdd} 11.95n {vdd} {11.95n+tr} 0
+ 13.98n 0 {13.98n+tr} {vdd} 15.98n {vdd} {15.98n+tr} 0
+ 17.99n 0 {17.99n+tr} {vdd} 19.99n {vdd} {19.99n+tr} 0
+ 21.994n 0 {21.994n+tr} {vdd} 23.994n {vdd} {23.994n+tr} 0
+ 25.997n 0 {25.997n+tr} {vdd} 27.997n {vdd} {27.997n+tr} 0
+ 29.999n 0 {29.999n+tr} {vdd} 31.999n {vdd} {31.999n+tr} 0
+ 34n 0 {34n+tr} {vdd} 36n {vdd} {36n+tr} 0
+ 38.001n 0 {38.001n+tr} {vdd} 40.001n {vdd} {40.001n+tr} 0
+ 42.003n 0 {42.003n+tr} {vdd} 44.003n {vdd} {44.003n+tr} 0
+ 46.006n 0 {46.006n+tr} {vdd} 48.006n {vdd} {48.006n+tr} 0
+ 50.01n 0 {50.01n+tr} {vdd} 52.01n {vdd} {52.01n+tr} 0
+ 54.02n 0 {54.02n+tr} {vdd} 56.02n {vdd} {56.02n+tr} 0
+ 58.05n 0 {58.05n+tr} {vdd} 60.05n {vdd} {60.05n+tr} 0
+ 62n 0 {62n+tr} {vdd} 62.5n {vdd} {62.5n+tr} 0
+ 66.6n 0 {66.6n+tr} {vdd} 67.1n {vdd} {67.1n+tr} 0
+ 71.5n 0 {71.5n+tr} {vdd} 72n {vdd} {72n+tr} 0
+ 77n 0 {77n+tr} {vdd} 77.5n {vdd} {77.5n+tr} 0
+ 78n 0 {78n+tr} {vdd} 78.5n {vdd} {78.5n+tr} 0
+ 81.4n 0 {81.4n+tr} {vdd} 81.9n {vdd} {81.9n+tr} 0
+ 84.5n 0 {84.5n+tr} {vdd} 85n {vdd} {85n+tr} 0
+ 87n 0 {87n+tr} {vdd} 87.5n {vdd} {87.5n+tr} 0
+ 94n 0 {94n+tr} {vdd} 94.5n {vdd} {94.5n+tr} 0
+ 102n 0 {102n+tr} {vdd} 102.5n {vdd} {102.5n+tr} 0
+ 106n 0 {106n+tr} {vdd} 106.5n {vdd} {106.5n+tr} 0)
X1 ref fb 0 up upb dn dnb vdd 0 pfd

* pump at M = 12
Vm3 m3 0 {vdd}
Vm2 m2 0 {vdd}
Vm1 m1 0 0
Vm0 m0 0 0
Ib vdd ibias {ib}
Vhold vh 0 {0.35*vdd/0.7}
Vq vctrl vh 0
Xcp up upb dn dnb m3 m2 m1 m0 ibias vctrl vdd 0 cp
.option method=trap
* ngspice's default chgtol (10 fC) is above every charge in the detector, so the truncation error
* never limits the step there: 1e-18 lets it shorten the step at the edges, under tmax.
.option chgtol=1e-18
.control
set tmax = 5p
op
tran 1p 108n 0 $tmax
meas tran vddv find v(vdd) at=1n
let h = vddv/2
let lo = 0.1*vddv
let hi = 0.9*vddv
let s = 1e12
let icp = 1.2*@ib[dc]

* cycle 1 (d = 0): reset pulse, REF to UP, complements
let both = (v(up) + v(dn) - abs(v(up) - v(dn)))/2
meas tran rst trig both val=$&h td=5.5n rise=1 targ both val=$&h td=5.5n fall=1
meas tran tdup trig v(ref) val=$&h td=5.5n rise=1 targ v(up) val=$&h td=5.5n rise=1
meas tran upr trig v(up) val=$&h td=5.5n rise=1 targ v(upb) val=$&h td=5.5n fall=1
meas tran upf trig v(up) val=$&h td=5.5n fall=1 targ v(upb) val=$&h td=5.5n rise=1
meas tran dnr trig v(dn) val=$&h td=5.5n rise=1 targ v(dnb) val=$&h td=5.5n fall=1
meas tran dnf trig v(dn) val=$&h td=5.5n fall=1 targ v(dnb) val=$&h td=5.5n rise=1
let r1 = rst*s
let r2 = tdup*s
let r3 = upr*s
let r4 = upf*s
let r5 = dnr*s
let r6 = dnf*s
echo "pfd_reset_ps = $&r1"
echo "pfd_ref_to_up_ps = $&r2"
echo "pfd_upb_skew_rise_ps = $&r3"
echo "pfd_upb_skew_fall_ps = $&r4"
echo "pfd_dnb_skew_rise_ps = $&r5"
echo "pfd_dnb_skew_fall_ps = $&r6"

* fastest 10-90 % edge: each side's nodes where its output is 50 ps wide (cycles 14 and 2)
let emin = 1
foreach n x1.u_m x1.u_mb x1.u_n up upb x1.rst
  meas tran er trig v($n) val=$&lo td=57.5n rise=1 targ v($n) val=$&hi td=57.5n rise=1
  meas tran ef trig v($n) val=$&hi td=57.5n fall=1 targ v($n) val=$&lo td=57.5n fall=1
  if er < emin
    let emin = er
  end
  if ef < emin
    let emin = ef
  end
  unlet er ef
end
foreach n x1.d_m x1.d_mb x1.d_n dn dnb
  meas tran er trig v($n) val=$&lo td=9.5n rise=1 targ v($n) val=$&hi td=9.5n rise=1
  meas tran ef trig v($n) val=$&hi td=9.5n fall=1 targ v($n) val=$&lo td=9.5n fall=1
  if er < emin
    let emin = er
  end
  if ef < emin
    let emin = ef
  end
  unlet er ef
end
let e1 = emin*s
echo "pfd_edge_min_ps = $&e1"

* cycles 2..14: widths and the net charge at each offset
let dk = vector(15)
let dk[2] = -50
let dk[3] = -20
let dk[4] = -10
let dk[5] = -6
let dk[6] = -3
let dk[7] = -1
let dk[8] = 0
let dk[9] = 1
let dk[10] = 3
let dk[11] = 6
let dk[12] = 10
let dk[13] = 20
let dk[14] = 50
let qk = vector(15)
* a failed measure leaves no wu, wd or qc, and the next line that uses it stops the run
foreach k 2 3 4 5 6 7 8 9 10 11 12 13 14
  let t0 = (4*$k + 1.5)*1e-9
  let t1 = t0 + 4e-9
  meas tran wu trig v(up) val=$&h td=$&t0 rise=1 targ v(up) val=$&h td=$&t0 fall=1
  meas tran wd trig v(dn) val=$&h td=$&t0 rise=1 targ v(dn) val=$&h td=$&t0 fall=1
  meas tran qc integ i(vq) from=$&t0 to=$&t1
  let wdiff = (wu - wd)*s
  let qps = qc/icp*s
  let qk[$k] = qps
  let dd = dk[$k]
  let ddi = abs(dd)
  set dname = "off0"
  if dd > 0
    set dname = "lag$&ddi"
  end
  if dd < 0
    set dname = "lead$&ddi"
  end
  echo "pfd_width_diff_ps_$dname = $&wdiff"
  echo "pfd_charge_ps_$dname = $&qps"
  unlet wu wd qc
end

* slopes: least squares over |d| <= 10 ps, secant over 20 and 50 ps
let ds = dk[4,12]
let qs = qk[4,12]
let dm = mean(ds)
let qm = mean(qs)
let slope_small = mean((ds - dm)*(qs - qm))/mean((ds - dm)*(ds - dm))
let slope_large = ((qk[14] - qk[2])/100 + (qk[13] - qk[3])/40)/2
let zero_ps = dm - qm/slope_small
let prod = qk[2,13]*qk[3,14]
let nsign = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  if prod[$k] <= 0
    let nsign = nsign + 1
  end
end
echo "pfd_slope_small = $&slope_small"
echo "pfd_slope_large = $&slope_large"
echo "pfd_charge_zero_ps = $&zero_ps"
echo "pfd_sign_changes = $&nsign"

* large leads and the missing edge: the width difference less the lead, each output's pulses in
* the case's window, and the higher output at the window's end
let nt = length(time)
let tpt = time[1,nt-1]
let upx = v(up) gt h
let dnx = v(dn) gt h
let upe = (upx[1,nt-1] - upx[0,nt-2]) gt 0.5
let dne = (dnx[1,nt-1] - dnx[0,nt-2]) gt 0.5
let cs = vector(7)
let cs[0] = 65.7e-9
let cs[1] = 69.7e-9
let cs[2] = 73.7e-9
let cs[3] = 81.1e-9
let cs[4] = 84.2e-9
let cs[5] = 86.7e-9
let cs[6] = 97.7e-9
let ce = vector(7)
let ce[0] = 67.1e-9
let ce[1] = 72.0e-9
let ce[2] = 77.5e-9
let ce[3] = 82.5e-9
let ce[4] = 86.5e-9
let ce[5] = 90.5e-9
let ce[6] = 102.5e-9
let cd = vector(7)
let cd[0] = 600
let cd[1] = 1500
let cd[2] = 3000
let cd[3] = -600
let cd[4] = -1500
let cd[5] = -3000
let cd[6] = 4000
foreach k 0 1 2 3 4 5 6
  let t0 = cs[$k]
  let t1 = ce[$k]
  let dd = cd[$k]
  let ddi = abs(dd)
  set cname = "lag$&ddi"
  if dd < 0
    set cname = "lead$&ddi"
  end
  if $k = 6
    set cname = "missing_fb"
  end
  meas tran wu trig v(up) val=$&h td=$&t0 rise=1 targ v(up) val=$&h td=$&t0 fall=1
  meas tran wd trig v(dn) val=$&h td=$&t0 rise=1 targ v(dn) val=$&h td=$&t0 fall=1
  meas tran ue find v(up) at=$&t1
  meas tran de find v(dn) at=$&t1
  let werr = (wu - wd)*s - dd
  let win = (tpt gt t0)*(tpt lt t1)
  let nu = mean(upe*win)*length(win)
  let nd = mean(dne*win)*length(win)
  let hi_mv = 1e3*(ue + de + abs(ue - de))/2
  echo "pfd_lead_err_ps_$cname = $&werr"
  echo "pfd_up_pulses_$cname = $&nu"
  echo "pfd_dn_pulses_$cname = $&nd"
  echo "pfd_end_high_mv_$cname = $&hi_mv"
  unlet wu wd ue de
end
let span = (tpt gt 61.5e-9)
let nu = mean(upe*span)*length(span)
let nd = mean(dne*span)*length(span)
echo "pfd_up_pulses_62_108ns = $&nu"
echo "pfd_dn_pulses_62_108ns = $&nd"

* cost
let np = length(time)
echo "pfd_tran_points = $&np"
rusage time
.endc
.end
