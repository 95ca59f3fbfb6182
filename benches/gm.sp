gm bench: transconductor output current into an ideal source at VMID, VCTRL 0.25..0.45 V, M = 10, 12, 15
* Three copies of the cell, one for each offset code; each output is held at VMID by its own source.
* The current drawn out of the output is -i(Vs..). Io per unit from M = 15 minus M = 10; gm at VMID from +-10 mV.
Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}
Vctrl vctrl 0 dc {vdd/2} ac 1
Vone one 0 {vdd}
Ib10 0 ib10 {20u*vdd/0.7/rscale}
Ib12 0 ib12 {20u*vdd/0.7/rscale}
Ib15 0 ib15 {20u*vdd/0.7/rscale}
Vs10 s10 0 {vdd/2}
Vs12 s12 0 {vdd/2}
Vs15 s15 0 {vdd/2}
Vs0 s0 0 {vdd/2}
Ib0 0 ib0 {20u*vdd/0.7/rscale}
* M = 10 (1010), 12 (1100), 15 (1111)
X10 vctrl vmid one 0 one 0 ib10 s10 vdd 0 gm
X12 vctrl vmid one one 0 0 ib12 s12 vdd 0 gm
X15 vctrl vmid one one one one ib15 s15 vdd 0 gm
H12 nout 0 Vs12 1
* M = 0 (not a code in use): the pair alone, for its noise
X0 vctrl vmid 0 0 0 0 ib0 s0 vdd 0 gm
H0 nout0 0 Vs0 1
.control
op
let vm = v(vmid)
let vlo = vm - 0.01
let vhi = vm + 0.01
let vm10 = vm - 0.1
let vp10 = vm + 0.1
set vm = "$&vm"
set vlo = "$&vlo"
set vhi = "$&vhi"
set vm10 = "$&vm10"
set vp10 = "$&vp10"
* input-referred noise at 1 MHz and 100 MHz: M = 12 (offset units and pair), then the pair alone (M = 0)
noise v(nout) Vctrl dec 10 1e5 1e9
setplot noise1
let n1m = inoise_spectrum[10]*1e9
let n100m = inoise_spectrum[30]*1e9
let fchk = frequency[10]
echo "gm_noise_check_freq_hz = $&fchk"
echo "gm_in_noise_1mhz_nv = $&n1m"
echo "gm_in_noise_100mhz_nv = $&n100m"
noise v(nout0) Vctrl dec 10 1e5 1e9
setplot noise3
let p1m = inoise_spectrum[10]*1e9
let p100m = inoise_spectrum[30]*1e9
echo "gm_pair_in_noise_1mhz_nv = $&p1m"
echo "gm_pair_in_noise_100mhz_nv = $&p100m"
dc Vctrl 0.2 0.5 0.005
let i10 = -i(Vs10)
let i12 = -i(Vs12)
let i15 = -i(Vs15)
meas dc a10 find i10 at=$vm
meas dc a12 find i12 at=$vm
meas dc a15 find i15 at=$vm
meas dc l12 find i12 at=$vlo
meas dc h12 find i12 at=$vhi
meas dc e1 find i12 at=$vm10
meas dc e2 find i12 at=$vp10
meas dc c25 find i12 at=0.25
meas dc c45 find i12 at=0.45
let io = (a15 - a10)/5
let gm = (h12 - l12)/0.02
let gmlo = (a12 - e1)/0.1
let gmhi = (e2 - a12)/0.1
let io_ua = io*1e6
let gm_ms = gm*1e3
let kosc = 2*0.25*gm/io
let lin = 100*(gmhi/gmlo - 1)
let off12 = 100*(a12/(12*io) - 1)
let i25 = c25*1e6
let i45 = c45*1e6
let gmid = io/(0.15)
echo "gm_io_ua = $&io_ua"
echo "gm_ms = $&gm_ms"
echo "gm_kosc_ghz_per_v = $&kosc"
echo "gm_i12_vctrl025_ua = $&i25"
echo "gm_i12_vctrl045_ua = $&i45"
echo "gm_lin_hi_over_lo_pct = $&lin"
echo "gm_m12_over_12io_pct = $&off12"
* output-voltage sensitivity: M = 12, VCTRL = VMID, output VMID -0.1..+0.1 V (sweep 0.2..0.5 V)
dc Vs12 0.2 0.5 0.005
let j12 = -i(Vs12)
meas dc o1 find j12 at=$vm10
meas dc o2 find j12 at=$vp10
meas dc o0 find j12 at=$vm
let gout = (o2 - o1)/0.2
let gout_us = gout*1e6
let gout_pct = 100*(o2 - o1)/o0
let olow = 100*(o1/o0 - 1)
echo "gm_gout_us = $&gout_us"
echo "gm_out_change_pct_over_0v2 = $&gout_pct"
echo "gm_out_low_edge_pct = $&olow"
.endc
.end
