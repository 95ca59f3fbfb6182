lf: loop filter impedance at VCTRL and preset of VCTRL to VMID
* AC with 1 A into VCTRL and PRESET low; preset from 0 V on every capacitor, PRESET high at 10 ns
.param rsc = {rscale}
.param csc = {cscale}
.param cw = {cwire}
* the zero that R and C1 at this spread should give
.csparam fz_rc = {1/(6.283185307*6k*rsc*103p*csc)}
Vdd vdd 0 {vdd}
Emid vmid 0 vdd 0 0.5
Vpre pre 0 dc 0 pulse(0 {vdd} 10n 10p 10p 1 2)
Iac 0 vctrl dc 0 ac 1
X1 vctrl vmid pre 0 lf
.ic v(vctrl)=0 v(x1.vz)=0
.option method=trap
.control
ac dec 50 1k 1g
let zmag = abs(v(vctrl))
let zph = 180/pi*ph(v(vctrl))
* the zero: Z = (1+s.R.C1)/(s.(C1+C2).(1+s.R.C1.C2/(C1+C2))); at fz its phase is -90+45-atan(C2/(C1+C2)) = -46.198 deg
meas ac fz find frequency when zph=-46.198 cross=1
meas ac z_1m find zmag at=1e6
meas ac z_100k find zmag at=1e5
let fzk = fz/1e3
let fzrc = 1e-3*fz_rc
let fzerr = 100*(fzk/fzrc - 1)
echo "lf_fz_khz = $&fzk"
echo "lf_fz_rc_input_khz = $&fzrc"
echo "lf_fz_err_pct = $&fzerr"
echo "lf_z100k_ohm = $&z_100k"
tran 1n 5u uic
let err = abs(v(vctrl) - v(vmid))/v(vmid)
meas tran tset when err=0.01 fall=last
let ts_ns = tset*1e9 - 10
echo "lf_preset_settle_ns = $&ts_ns"
.endc
.end
