pfd: reset pulse, dead zone and polarity over a train of phase offsets; complements' timing
* One detector. REF: 250 MHz, rising edges at 1 ns + k.4 ns. FB: the same, its k-th rising edge offset by
* d(k) (positive: FB lags, so UP must be the wider): cycles 1..10 carry d = 0, 0, +5, -5, +10, -10, +20,
* -20, +50, -50 ps. Edges 15 ps. Each output is loaded by 0.5 fF, about the pump's slvt steering-switch
* gates and their wire. The run starts from the operating point with REF and FB low.
* Figures: the reset pulse (UP and DN both high) and the complements' skew in cycle 2; for each offset
* the widths of UP and DN and their difference over the offset (1 where there is no dead zone; the sign
* gives the polarity). Step: trap, at most tmax (1 ps; the half-step check runs 0.5 ps).
.param tr=15p
Vdd vdd 0 {vdd}
Vref ref 0 pulse(0 {vdd} 1n {tr} {tr} {2n-tr} 4n)
Vfb fb 0 pwl(0 0
+ 1n 0 {1n+tr} {vdd} 3n {vdd} {3n+tr} 0
+ 5n 0 {5n+tr} {vdd} 7n {vdd} {7n+tr} 0
+ 9.005n 0 {9.005n+tr} {vdd} 11.005n {vdd} {11.005n+tr} 0
+ 12.995n 0 {12.995n+tr} {vdd} 14.995n {vdd} {14.995n+tr} 0
+ 17.01n 0 {17.01n+tr} {vdd} 19.01n {vdd} {19.01n+tr} 0
+ 20.99n 0 {20.99n+tr} {vdd} 22.99n {vdd} {22.99n+tr} 0
+ 25.02n 0 {25.02n+tr} {vdd} 27.02n {vdd} {27.02n+tr} 0
+ 28.98n 0 {28.98n+tr} {vdd} 30.98n {vdd} {30.98n+tr} 0
+ 33.05n 0 {33.05n+tr} {vdd} 35.05n {vdd} {35.05n+tr} 0
+ 36.95n 0 {36.95n+tr} {vdd} 38.95n {vdd} {38.95n+tr} 0)
X1 ref fb up upb dn dnb vdd 0 pfd
Cu up 0 0.5f
Cub upb 0 0.5f
Cd dn 0 0.5f
Cdb dnb 0 0.5f
.option method=trap
.control
set tmax = 1p
op
tran 1p 40n 0 $tmax
meas tran vddv find v(vdd) at=0.5n
let h = vddv/2
let both = (v(up) + v(dn) - abs(v(up) - v(dn)))/2
* cycle 2 (d = 0): reset pulse, REF to UP, complements
meas tran rst trig both val=$&h td=4.5n rise=1 targ both val=$&h td=4.5n fall=1
meas tran tdup trig v(ref) val=$&h td=4.5n rise=1 targ v(up) val=$&h td=4.5n rise=1
meas tran upr trig v(up) val=$&h td=4.5n rise=1 targ v(upb) val=$&h td=4.5n fall=1
meas tran upf trig v(up) val=$&h td=4.5n fall=1 targ v(upb) val=$&h td=4.5n rise=1
meas tran dnr trig v(dn) val=$&h td=4.5n rise=1 targ v(dnb) val=$&h td=4.5n fall=1
meas tran dnf trig v(dn) val=$&h td=4.5n fall=1 targ v(dnb) val=$&h td=4.5n rise=1
let s = 1e12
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
* cycles 2..10: widths and gain at each offset (td half a cycle before each REF edge)
let dk = vector(11)
let dk[2] = 0
let dk[3] = 5
let dk[4] = -5
let dk[5] = 10
let dk[6] = -10
let dk[7] = 20
let dk[8] = -20
let dk[9] = 50
let dk[10] = -50
* a failed measure leaves no wu or wd, and the next line that uses it stops the run
foreach k 2 3 4 5 6 7 8 9 10
  let tdk = (4*$k - 3.5)*1e-9
  meas tran wu trig v(up) val=$&h td=$&tdk rise=1 targ v(up) val=$&h td=$&tdk fall=1
  meas tran wd trig v(dn) val=$&h td=$&tdk rise=1 targ v(dn) val=$&h td=$&tdk fall=1
  let wup = wu*s
  let wdn = wd*s
  let dd = dk[$k]
  let ddi = abs(dd)
  set dname = "$&ddi"
  if dd > 0
    set dname = "lag$&ddi"
  end
  if dd < 0
    set dname = "lead$&ddi"
  end
  if dd = 0
    set dname = "off0"
  end
  echo "pfd_up_ps_$dname = $&wup"
  echo "pfd_dn_ps_$dname = $&wdn"
  if dd <> 0
    let g = (wup - wdn)/dd
    echo "pfd_gain_$dname = $&g"
  end
  unlet wu wd
end
let np = length(time)
echo "pfd_tran_points = $&np"
.endc
.end
