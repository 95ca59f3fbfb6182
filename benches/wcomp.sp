wcomp bench: trip points, offsets, hysteresis and current of the four comparators
* Thresholds from ideal sources at their ladder levels (ratiometric to VDD, as the bias leaf makes them).
* VTUNE ramps 0.2 to 0.6 V and back at 0.2 mV/ns, slow against the comparators'
* delay: each trip point is VTUNE where its output crosses VDD/2, up and down; the offset is the mean
* trip point less its ladder level; hysteresis is up less down (the comparators have none by design, so it
* is the outputs' lag behind the ramp, printed also as a lag in ns: half of it over 0.2 mV/ns).
* Delay is not measured here: VTUNE steps of 20 mV past a threshold, with edges of 0.1 to 6 ns, stop the
* transient ("timestep too small" at a mirror node), on this comparator and on the first cut's alike.
* Current: the mean supply current over the ramps. Loads: 0.5 fF on each output (a logic input).
* The deck exits with an error if any measure fails (each is preset to -1 and checked).
* wire load named alone, so that a run at another load can set it
.param cw = {cwire}
Vdd vdd 0 {vdd}
Vh vh 0 {0.50*vdd/0.7}
Vl vl 0 {0.30*vdd/0.7}
Vhh vhh 0 {0.55*vdd/0.7}
Vll vll 0 {0.25*vdd/0.7}
Vt vtune 0 pwl(0 0.2 0.1u 0.2 2.1u 0.6 2.2u 0.6 4.2u 0.2)
X1 vtune vh vl vhh vll whi wlo wout vdd 0 wcomp
Cl1 whi 0 0.5f
Cl2 wlo 0 0.5f
Cl3 wout 0 0.5f
.option method=trap
.tran 0.1n 4.2u 0 0.2n
.control
run
let vm = v(vdd)[0]/2
let vnom = v(vdd)[0]/0.7
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
let t5 = -1
let t6 = -1
let t7 = -1
let t8 = -1
let iavg = 1
* WHI rises past VH and falls back; WLO falls past VL and rises back;
* WOUT falls past VLL, rises past VHH, falls back past VHH, rises back past VLL
meas tran t1 when v(whi)=$&vm rise=1
meas tran t2 when v(whi)=$&vm fall=1
meas tran t3 when v(wlo)=$&vm fall=1
meas tran t4 when v(wlo)=$&vm rise=1
meas tran t5 when v(wout)=$&vm fall=1
meas tran t6 when v(wout)=$&vm rise=1
meas tran t7 when v(wout)=$&vm fall=2
meas tran t8 when v(wout)=$&vm rise=2
meas tran iavg avg i(vdd) from=0.1u to=4.2u
let nbad = 0
if (t1 < 0) | (t2 < 0) | (t3 < 0) | (t4 < 0) | (t5 < 0) | (t6 < 0) | (t7 < 0) | (t8 < 0)
  let nbad = nbad + 1
end
if iavg > 0
  let nbad = nbad + 1
end
if nbad > 0
  echo "ERROR: a measure failed"
  quit 1
end
meas tran vh_up find v(vtune) at=$&t1
meas tran vh_dn find v(vtune) at=$&t2
meas tran vl_up find v(vtune) at=$&t3
meas tran vl_dn find v(vtune) at=$&t4
meas tran vll_up find v(vtune) at=$&t5
meas tran vhh_up find v(vtune) at=$&t6
meas tran vhh_dn find v(vtune) at=$&t7
meas tran vll_dn find v(vtune) at=$&t8
let vhm = 500*(vh_up + vh_dn)
let vlm = 500*(vl_up + vl_dn)
let vhhm = 500*(vhh_up + vhh_dn)
let vllm = 500*(vll_up + vll_dn)
let evh = vhm - 500*vnom
let evl = vlm - 300*vnom
let evhh = vhhm - 550*vnom
let evll = vllm - 250*vnom
let hyh = 1000*(vh_up - vh_dn)
let hyl = 1000*(vl_up - vl_dn)
let hyhh = 1000*(vhh_up - vhh_dn)
let hyll = 1000*(vll_up - vll_dn)
* lag of each output behind a 0.2 mV/ns ramp: half its apparent hysteresis over the ramp rate (ns)
let lgh = hyh/2/0.2
let lgl = hyl/2/0.2
let lghh = hyhh/2/0.2
let lgll = hyll/2/0.2
let iua = -iavg*1e6
echo "wcomp_vh_mv = $&vhm"
echo "wcomp_vl_mv = $&vlm"
echo "wcomp_vhh_mv = $&vhhm"
echo "wcomp_vll_mv = $&vllm"
echo "wcomp_vh_err_mv = $&evh"
echo "wcomp_vl_err_mv = $&evl"
echo "wcomp_vhh_err_mv = $&evhh"
echo "wcomp_vll_err_mv = $&evll"
echo "wcomp_vh_hyst_mv = $&hyh"
echo "wcomp_vl_hyst_mv = $&hyl"
echo "wcomp_vhh_hyst_mv = $&hyhh"
echo "wcomp_vll_hyst_mv = $&hyll"
echo "wcomp_whi_ramp_lag_ns = $&lgh"
echo "wcomp_wlo_ramp_lag_ns = $&lgl"
echo "wcomp_wout_hh_ramp_lag_ns = $&lghh"
echo "wcomp_wout_ll_ramp_lag_ns = $&lgll"
echo "wcomp_current_ua = $&iua"
rusage time tranpoints
.endc
.end
