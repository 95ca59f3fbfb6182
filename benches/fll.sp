fll bench: the FLL closed with the transistor gm, f2v and integ, ideal VCO and dividers, M = 12, TRIM = 8 at tt
* VCO: f = 6 GHz + 3 GHz/V*(VTUNE - 0.4 V) (behavioural); its phase in cycles is the voltage on 1 nF charged by
* a current equal to f in GHz. CK4, CK8 and their complements are smooth squares of that phase (half a cycle
* ahead, so that no clock sits at mid-rail at the operating point).
* Start: uic (all nodes at 0 V; the operating point of the floating collection input does not converge);
* FRST high to 2 ns (VTUNE at the slow end, SUM at VMID), then the FLL acquires; VCTRL steps +10 mV at 10 ns
* (gain: mean frequency 15..18 ns against 7..10 ns), then to +100 mV at 18 ns (step response: 10-90 % rise and
* overshoot of the packet-averaged frequency; the larger step keeps the residual ripple small against it).
* Locked frequency expected: 8*12*Io/(4*Cf*VREF), Cf(code 8) = 0.923 pF.
* TRIM: the code the trim would pick for the corner's R*C (f(VMID) goes as 1/(R*C); 15 codes an octave):
* 8 at tt (R*C = 1), 2 at ss_hot, 15 at ff_cold, 8 at ss_cold and ff_hot.
.param tc = {max(0, min(15, floor(8.5 - 15*ln(rscale*cscale)/ln(2))))}
.param tb3 = {floor(tc/8)} tb2 = {floor(tc/4) - 2*floor(tc/8)} tb1 = {floor(tc/2) - 2*floor(tc/4)} tb0 = {tc - 2*floor(tc/2)}
Vt3 t3 0 {vdd*tb3}
Vt2 t2 0 {vdd*tb2}
Vt1 t1 0 {vdd*tb1}
Vt0 t0 0 {vdd*tb0}
Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}
Vref vref 0 {vdd/2}
Vone one 0 {vdd}
* offset code M = 12 enabled at 0.2 ns, inside the reset, as the logic does after the bias settles
Vm one_m 0 pwl(0 0 0.2n 0 0.22n {vdd})
* defines GMO (the collection input) at the operating point: 80 nA at most, 0.01 % of the gm current
Rgmo gmo vmid 1meg
Ibgm 0 ibgm {20u*vdd/0.7/rscale}
Vctrl vctrl 0 pwl(0 {vdd/2} 10n {vdd/2} 10.01n {vdd/2+0.01} 18n {vdd/2+0.01} 18.01n {vdd/2+0.1})
Vrst frst 0 pwl(0 {vdd} 2n {vdd} 2.02n 0)
Xgm vctrl vmid one_m one_m 0 0 ibgm gmo vdd 0 gm
Xf2v ck8 ck8b ck4 ck4b t3 t2 t1 t0 vref vmid gmo sum vdd 0 f2v
Xint sum vtune frst t3 t2 t1 t0 vmid vdd 0 integ
Cring vtune 0 20f
Bf fg 0 v = 6 + 3*(v(vtune) - 0.4)
Bph 0 ph i = v(fg)*u(time)
Cph ph 0 1n
Rph ph 0 1e12
* frequency averaged over one packet period (1/3 ns = 2/6 GHz): (phase now - phase 1/3 ns ago)*3, in GHz;
* an ideal delay line (matched at both ends) gives the delayed phase. Removes most of the packet-rate ripple.
Bpd pd2 0 v = 2*v(ph)
Rpd1 pd2 pd3 50
Tpd pd3 0 phd 0 z0=50 td=0.33333n
Rpd2 phd 0 50
Bfa fa 0 v = (v(ph) - v(phd))*3*u(time - 0.34n)
Bck4 ck4 0 v = {vdd}/2*(1 + tanh(20*sin(2*pi*(v(ph) + 0.5)/4)))
Bck4b ck4b 0 v = {vdd}/2*(1 - tanh(20*sin(2*pi*(v(ph) + 0.5)/4)))
Bck8 ck8 0 v = {vdd}/2*(1 + tanh(20*sin(2*pi*(v(ph) + 0.5)/8)))
Bck8b ck8b 0 v = {vdd}/2*(1 - tanh(20*sin(2*pi*(v(ph) + 0.5)/8)))
.option method=trap
.tran 1p 27n 0 2p uic
.control
run
rusage time
meas tran f0 avg v(fa) from=7n to=10n
meas tran f1 avg v(fa) from=15n to=18n
meas tran f2 avg v(fa) from=24n to=27n
meas tran vtl avg v(vtune) from=7n to=10n
meas tran vtmax max v(vtune) from=7n to=10n
meas tran vtmin min v(vtune) from=7n to=10n
meas tran famax max v(fa) from=7n to=10n
meas tran famin min v(fa) from=7n to=10n
meas tran fmax max v(fa) from=18n to=27n
let df = f1 - f0
let kosc = df/0.01
let ds = f2 - f1
let f10 = f1 + 0.1*ds
let f90 = f1 + 0.9*ds
set f10 = "$&f10"
set f90 = "$&f90"
let flk = f0 - 0.01
set flk = "$&flk"
meas tran t10 when v(fa)=$f10 rise=1 from=18n
meas tran t90 when v(fa)=$f90 rise=1 from=18n
meas tran tlk when v(fa)=$flk rise=1 from=2n
let rip = (vtmax - vtmin)*1000
let fripm = (famax - famin)*1000
let tr = t90 - t10
let bw = 0.35/tr/1e6
let ovs = 100*(fmax - f2)/ds
let dsm = ds*1000
let k2 = ds/0.09
let trps = tr*1e12
let tlkns = (tlk - 2e-9)*1e9
let tcode = v(t3)[0]*8/v(vdd)[0] + v(t2)[0]*4/v(vdd)[0] + v(t1)[0]*2/v(vdd)[0] + v(t0)[0]/v(vdd)[0]
echo "fll_trim_code = $&tcode"
echo "fll_f_ghz = $&f0"
echo "fll_vtune_lock_v = $&vtl"
echo "fll_vtune_ripple_mvpp = $&rip"
echo "fll_favg_ripple_mhz_pp = $&fripm"
echo "fll_kosc_ghz_per_v = $&kosc"
echo "fll_rise_10_90_ps = $&trps"
echo "fll_bw_mhz = $&bw"
echo "fll_overshoot_pct = $&ovs"
echo "fll_step_mhz = $&dsm"
echo "fll_kosc_large_ghz_per_v = $&k2"
echo "fll_within_10mhz_from_reset_ns = $&tlkns"
.endc
.end
