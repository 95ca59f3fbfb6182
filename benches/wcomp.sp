wcomp bench: VTUNE ramps 0.2 to 0.6 V and back, thresholds from ideal sources at nominal (ratiometric to VDD)
Vdd vdd 0 {vdd}
Vh vh 0 {0.50*vdd/0.7}
Vl vl 0 {0.30*vdd/0.7}
Vhh vhh 0 {0.55*vdd/0.7}
Vll vll 0 {0.25*vdd/0.7}
* 0.4 V in 2 us each way: 0.2 mV/ns, slow against the comparators' delay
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
* WHI rises on the way up and falls on the way down: the threshold is VTUNE at each crossing
meas tran t1 when v(whi)=$&vm rise=1
meas tran t2 when v(whi)=$&vm fall=1
meas tran t3 when v(wlo)=$&vm fall=1
meas tran t4 when v(wlo)=$&vm rise=1
meas tran t5 when v(wout)=$&vm fall=1
meas tran t6 when v(wout)=$&vm rise=1
meas tran t7 when v(wout)=$&vm fall=2
meas tran t8 when v(wout)=$&vm rise=2
meas tran vh_up find v(vtune) at=$&t1
meas tran vh_dn find v(vtune) at=$&t2
meas tran vl_up find v(vtune) at=$&t3
meas tran vl_dn find v(vtune) at=$&t4
meas tran vll_up find v(vtune) at=$&t5
meas tran vhh_up find v(vtune) at=$&t6
meas tran vhh_dn find v(vtune) at=$&t7
meas tran vll_dn find v(vtune) at=$&t8
meas tran iavg avg i(vdd) from=0.1u to=4.2u
let vhm = 500*(vh_up + vh_dn)
let vlm = 500*(vl_up + vl_dn)
let vhhm = 500*(vhh_up + vhh_dn)
let vllm = 500*(vll_up + vll_dn)
let hys = 1000*(vh_up - vh_dn)
let vnom = v(vdd)[0]/0.7
let evh = vhm - 500*vnom
let evl = vlm - 300*vnom
let evhh = vhhm - 550*vnom
let evll = vllm - 250*vnom
let iua = -iavg*1e6
echo "wcomp_vh_mv = $&vhm"
echo "wcomp_vl_mv = $&vlm"
echo "wcomp_vhh_mv = $&vhhm"
echo "wcomp_vll_mv = $&vllm"
echo "wcomp_vh_err_mv = $&evh"
echo "wcomp_vl_err_mv = $&evl"
echo "wcomp_vhh_err_mv = $&evhh"
echo "wcomp_vll_err_mv = $&evll"
echo "wcomp_vh_hyst_mv = $&hys"
echo "wcomp_current_ua = $&iua"
.endc
.end
