gm bench: the transconductor's output current, its gain, linearity, compliance and noise
* The leaf gm draws I(GMO) = M*Io + Iq + gm*(VCTRL - VMID) out of GMO (architecture, Blocks and ports: gm).
* IBGM is an ideal source of 22.5 uA*(VDD/0.7)/rscale (the bias's contract value, Vpk/(2*Rio)); each copy's output
* GMO is held by its own source. Copies: M = 10 (1010), 12 (1100), 15 (1111) and 0 (the transconductor alone).
* Figures (contract levels are ratiometric to VDD; "0.33..0.56 V" are their values at 0.70 V):
*   gm_io_ua           Io from the increment (I15 - I10)/5 at VCTRL = VMID, against 45 uA*(VDD/0.7)/rscale (gm_io_err_pct)
*   gm_iq_ua           the transconductor's quiescent current (M = 0, VCTRL = VMID); gm_iq_over_io = Iq/Io
*   gm_ms              gm at VMID (+-10 mV, M = 12); gm_over_io_per_v = gm/Io; gm_kosc_unit_ghz_per_v = 2*fref*gm/Io
*   gm_kosc_m10/12/15  2*fref*gm*M/I(GMO)(VMID): the block gain after trim at that M, Iq included
*   gm_lin_*           secant gm over VCTRL 0.25..0.35 and 0.35..0.45 V (scaled) against gm at VMID, in %
*   gm_compl_pct       change of I(GMO) at M = 12, VCTRL = VMID, GMO from 0.33 to 0.56 V (scaled), in % of I(VMID)
*   gm_offset_gm_over_id  gm/Id of the offset units (M = 15, its gate line moved +-5 mV by a source; VCTRL at 0 holds the transconductor off)
*   gm_in_noise_1mhz_nv   input-referred noise at 1 MHz, transconductor alone (M = 0); budget 8 nV/rtHz
*   gm_fast_fall_step_ppm  I(GMO) at M = 12 over 22..30 ns against 15..19.5 ns, FAST falling at 20 ns
*   gm_in_noise_m12_1mhz_nv  the same with the 12 offset units on (their noise referred through gm); the IBGM
*                      source is noiseless here (the bias's own noise is the bias bench's)
* corner parameters named alone, so that a run between corners can set them
.param rsc = {rscale}
.param csc = {cscale}
.param cw = {cwire}
Vdd vdd 0 {vdd}
Vmid vmid 0 {0.35/0.7*vdd}
Vctrl vctrl 0 dc {0.35/0.7*vdd} ac 1
Vone one 0 {vdd}
Ib10 0 ib10 {22.5u*vdd/0.7/rsc}
Ib12 0 ib12 {22.5u*vdd/0.7/rsc}
Ib15 0 ib15 {22.5u*vdd/0.7/rsc}
Ib0 0 ib0 {22.5u*vdd/0.7/rsc}
Vs10 s10 0 {0.35/0.7*vdd}
Vs12 s12 0 {0.35/0.7*vdd}
Vs15 s15 0 {0.35/0.7*vdd}
Vs0 s0 0 {0.35/0.7*vdd}
X10 vctrl 0 one 0 one 0 ib10 s10 vdd 0 gm
X12 vctrl 0 one one 0 0 ib12 s12 vdd 0 gm
X15 vctrl 0 one one one one ib15 s15 vdd 0 gm
X0 vctrl 0 0 0 0 0 ib0 s0 vdd 0 gm
* gate line of a fifth copy driven by a source (set from the M = 15 operating point), VCTRL at 0: the units alone
Vgl gl 0 0.45
Vsg sg 0 {0.35/0.7*vdd}
Vz z 0 0
Xg z 0 one one one one gl sg vdd 0 gm
* FAST falling at 20 ns: a copy at M = 12
Ibf 0 ibf {22.5u*vdd/0.7/rsc}
Vsf sf 0 {0.35/0.7*vdd}
Vff ff 0 pwl(0 {vdd} 20n {vdd} 20.02n 0)
Xf vctrl ff one one 0 0 ibf sf vdd 0 gm
* output currents as voltages for .noise
H12 nout 0 Vs12 1
H0 nout0 0 Vs0 1
.control
op
let vdd = v(vdd)
let vm = v(vmid)
let vgl0 = v(ib15)
let glo = vgl0 - 0.005
let ghi = vgl0 + 0.005
let gsw0 = vgl0 - 0.0075
let gsw1 = vgl0 + 0.0075
let vlo = vm - 0.01
let vhi = vm + 0.01
let v25 = 0.25/0.7*vdd
let v45 = 0.45/0.7*vdd
let c33 = 0.33/0.7*vdd
let c56 = 0.56/0.7*vdd
let iq = -i(Vs0)
let a10 = -i(Vs10)
let a12 = -i(Vs12)
let a15 = -i(Vs15)
let io = (a15 - a10)/5
let ionom = 45e-6*vdd/0.7/v(prs)
let io_ua = io*1e6
let io_err = 100*(io/ionom - 1)
let iq_ua = iq*1e6
let iqio = iq/io
let i10u = a10*1e6
let i12u = a12*1e6
let i15u = a15*1e6
echo "gm_io_ua = $&io_ua"
echo "gm_io_err_pct = $&io_err"
echo "gm_iq_ua = $&iq_ua"
echo "gm_iq_over_io = $&iqio"
echo "gm_i_m10_ua = $&i10u"
echo "gm_i_m12_ua = $&i12u"
echo "gm_i_m15_ua = $&i15u"
set vm = "$&vm"
set vlo = "$&vlo"
set vhi = "$&vhi"
set v25 = "$&v25"
set v45 = "$&v45"
set c33 = "$&c33"
set c56 = "$&c56"
set vgl0 = "$&vgl0"
set glo = "$&glo"
set ghi = "$&ghi"
set gsw0 = "$&gsw0"
set gsw1 = "$&gsw1"
set io = "$&io"
set a10 = "$&a10"
set a12 = "$&a12"
set a15 = "$&a15"
alter Vgl dc = $vgl0
* input-referred noise at 1 MHz: the transconductor alone (M = 0), then M = 12
noise v(nout0) Vctrl dec 10 1e5 1e8
setplot noise1
* point 10 of dec 10 from 100 kHz is 1 MHz (printed as gm_noise_freq_hz)
let fchk = frequency[10]
echo "gm_noise_freq_hz = $&fchk"
let n0nv = inoise_spectrum[10]*1e9
echo "gm_in_noise_1mhz_nv = $&n0nv"
noise v(nout) Vctrl dec 10 1e5 1e8
setplot noise3
let n12nv = inoise_spectrum[10]*1e9
let on12pa = onoise_spectrum[10]*1e12
echo "gm_in_noise_m12_1mhz_nv = $&n12nv"
echo "gm_out_noise_m12_1mhz_pa = $&on12pa"
* transfer: VCTRL swept, all copies
dc Vctrl 0.15 0.55 0.0025
let i10 = -i(Vs10)
let i12 = -i(Vs12)
let i15 = -i(Vs15)
meas dc l10 find i10 at=$vlo
meas dc h10 find i10 at=$vhi
meas dc l12 find i12 at=$vlo
meas dc h12 find i12 at=$vhi
meas dc l15 find i15 at=$vlo
meas dc h15 find i15 at=$vhi
meas dc b25 find i12 at=$v25
meas dc b45 find i12 at=$v45
meas dc bm find i12 at=$vm
let gm = (h12 - l12)/0.02
let gm10 = (h10 - l10)/0.02
let gm15 = (h15 - l15)/0.02
let glo_s = (bm - b25)/($vm - $v25)
let ghi_s = (b45 - bm)/($v45 - $vm)
let lin_lo = 100*(glo_s/gm - 1)
let lin_hi = 100*(ghi_s/gm - 1)
let gm_ms = gm*1e3
let gmio = gm/$io
let kunit = 2*0.25*gm/$io
let k10 = 2*0.25*gm10*10/$a10
let k12 = 2*0.25*gm*12/$a12
let k15 = 2*0.25*gm15*15/$a15
echo "gm_ms = $&gm_ms"
echo "gm_over_io_per_v = $&gmio"
echo "gm_kosc_unit_ghz_per_v = $&kunit"
echo "gm_kosc_m10_ghz_per_v = $&k10"
echo "gm_kosc_m12_ghz_per_v = $&k12"
echo "gm_kosc_m15_ghz_per_v = $&k15"
echo "gm_lin_lo_pct = $&lin_lo"
echo "gm_lin_hi_pct = $&lin_hi"
* gain of the offset units: their gate line moved by +-5 mV (VCTRL at 0, so the transconductor is off)
* one step beyond each end: a sweep that ends exactly on ghi can stop short of it by rounding
dc Vgl $gsw0 $gsw1 0.0025
let ig = -i(Vsg)
meas dc g1 find ig at=$glo
meas dc g2 find ig at=$ghi
meas dc g0 find ig at=$vgl0
let ounits = (g2 - g1)/0.01/g0
echo "gm_offset_gm_over_id = $&ounits"
* compliance: M = 12, VCTRL = VMID, GMO swept
dc Vs12 0.15 0.65 0.0025
let k12 = -i(Vs12)
meas dc k33 find k12 at=$c33
meas dc k56 find k12 at=$c56
meas dc km find k12 at=$vm
let compl = 100*(k56 - k33)/km
echo "gm_compl_pct = $&compl"
* I(GMO)'s step at FAST's fall, before against after
tran 0.05n 40n 0 0.05n
let fi = -i(Vsf)
meas tran fon avg fi from=15n to=19.5n
meas tran foff avg fi from=22n to=30n
let fstep = (foff/fon - 1)*1e6
echo "gm_fast_fall_step_ppm = $&fstep"
rusage time
.endc
Vprs prs 0 {rsc}
.end
