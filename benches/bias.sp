bias bench: levels, reference currents, VREF under a load step and under packets, start-up, power
.param rsc = {rscale}
.param csc = {cscale}
.param cw = {cwire}
* one copy: EN ramps over 50 ns, FAST held to 400 ns
Vdd1 vdd1 0 {vdd}
Ven en 0 pwl(0 0 10n 0 60n {vdd})
Vfast fast 0 pwl(0 {vdd} 400n {vdd} 400.05n 0)
* corner inputs, read back below
Vprs prs 0 {rsc}
Vpcs pcs 0 {csc}
Vpcw pcw 0 {cw}
X1 en fast ib1 ig1 vref1 vmid1 vh1 vl1 vhh1 vll1 vdd1 0 bias
* receivers' levels to 1.6 us, then both pins at 0.2 V and at 0.45 V
* compliance taken here in the transient: a second copy held on for a .dc failed the operating point at ss_cold
Vmb1 ib1 0 pwl(0 {0.37/0.7*vdd} 1.6u {0.37/0.7*vdd} 1.62u 0.2 1.7u 0.2 1.72u 0.45)
Vmg1 ig1 0 pwl(0 {0.47/0.7*vdd} 1.6u {0.47/0.7*vdd} 1.62u 0.2 1.7u 0.2 1.72u 0.45)
* VREF: 0 -> 1 mA step at 1.0 us, packets of the same mean at 3 GHz from 1.5 us, 1 mA DC from 1.6 us
Il1 vref1 0 pwl(0 0 1u 0 1.00005u 1m 1.5u 1m 1.50005u 0 1.6u 0 1.60005u 1m)
Ipk vref1 0 pulse(0 3.333m 1.5u 20p 20p 80p 333.333p 300)
.option method=trap
.tran 0.1n 1.8u
.control
set num_threads=1
tran 0.1n 1.8u 0 0.1n
let npts = length(time)
echo "bias_tran_points = $&npts"
let vdd = mean(v(vdd1))
let rs = mean(v(prs))
let cs = mean(v(pcs))
let cwf = mean(v(pcw))*1e15
* operating levels at no load, 0.90..0.99 us
meas tran m_vref avg v(vref1) from=0.9u to=0.99u
meas tran m_vmid avg v(vmid1) from=0.9u to=0.99u
meas tran m_vhh avg v(vhh1) from=0.9u to=0.99u
meas tran m_vh avg v(vh1) from=0.9u to=0.99u
meas tran m_vl avg v(vl1) from=0.9u to=0.99u
meas tran m_vll avg v(vll1) from=0.9u to=0.99u
meas tran m_ib avg i(vmb1) from=0.9u to=0.99u
meas tran m_ig avg i(vmg1) from=0.9u to=0.99u
meas tran m_vib avg v(ib1) from=0.9u to=0.99u
meas tran m_vig avg v(ig1) from=0.9u to=0.99u
meas tran m_idd avg i(vdd1) from=0.9u to=0.99u
meas tran m_idd0 avg i(vdd1) from=2n to=9n
* the 0 -> 1 mA step at 1.0 us
meas tran m_vf avg v(vref1) from=1.4u to=1.5u
meas tran m_v5 find v(vref1) at=1.00505u
meas tran m_vmin min v(vref1) from=1u to=1.1u
meas tran m_ig1m avg i(vmg1) from=1.4u to=1.5u
* packets: ripple and mean shift over 1.57..1.60 us
meas tran m_rpp pp v(vref1) from=1.57u to=1.6u
meas tran m_rav avg v(vref1) from=1.5u to=1.6u
meas tran m_rav2 avg v(vref1) from=1.57u to=1.6u
* start-up from EN (10 ns)
let e_vref = abs(v(vref1) - m_vref)/m_vref
let e_ig = abs(i(vmg1) - m_ig)/m_ig
* searched to 395 ns, ahead of FAST's release (it kicks IBGM by about 1 % for a few ps)
meas tran m_tsr when e_vref=0.005 to=0.395u cross=last
meas tran m_tsg when e_ig=0.005 to=0.395u cross=last
let e_ib = abs(i(vmb1) - m_ib)/m_ib
meas tran m_tsb when e_ib=0.005 to=0.395u cross=last
meas tran m_eb395 find e_ib at=0.395u
meas tran m_er395 find e_vref at=0.395u
meas tran m_eg395 find e_ig at=0.395u
let ibnom = 10.3125e-6*vdd/0.7/rs
let ignom = 22.5e-6*vdd/0.7/rs
let ibias_ua = m_ib*1e6
let ibias_err = 100*(m_ib/ibnom - 1)
let ibgm_ua = m_ig*1e6
let ibgm_err = 100*(m_ig/ignom - 1)
let ibgm_1m_pct = 100*(m_ig1m/m_ig - 1)
let vref_mv = m_vref*1000
let vref_err = 100*(m_vref/(0.55/0.7*vdd) - 1)
let vmid_mv = m_vmid*1000
let vmid_err = 100*(m_vmid/(0.35/0.7*vdd) - 1)
let vpk_err = 100*((m_vref - m_vmid)/(0.2/0.7*vdd) - 1)
let vhh07 = m_vhh/vdd*700
let vh07 = m_vh/vdd*700
let vl07 = m_vl/vdd*700
let vll07 = m_vll/vdd*700
let vib_mv = m_vib*1000
let vig_mv = m_vig*1000
let err5 = 100*(m_v5 - m_vf)/m_vf
let dmin = 100*(m_vmin - m_vf)/m_vf
let vload = (m_vf - m_vref)*1000
let rpp = m_rpp*1000
let rshift = (m_rav2 - m_vf)*1000
let ts_vref = (m_tsr - 10e-9)*1e9
let ts_ig = (m_tsg - 10e-9)*1e9
let ts_ib = (m_tsb - 10e-9)*1e9
let eb395 = 100*m_eb395
let er395 = 100*m_er395
let eg395 = 100*m_eg395
let pw = -m_idd*vdd*1e6
let poff = -m_idd0*vdd*1e9
echo "bias_vref_mv = $&vref_mv"
echo "bias_vref_err_pct = $&vref_err"
echo "bias_vmid_mv = $&vmid_mv"
echo "bias_vmid_err_pct = $&vmid_err"
echo "bias_vpk_err_pct = $&vpk_err"
echo "bias_vhh_at_0v7_mv = $&vhh07"
echo "bias_vh_at_0v7_mv = $&vh07"
echo "bias_vl_at_0v7_mv = $&vl07"
echo "bias_vll_at_0v7_mv = $&vll07"
echo "bias_ibias_ua = $&ibias_ua"
echo "bias_ibias_err_pct = $&ibias_err"
echo "bias_vibias_mv = $&vib_mv"
echo "bias_ibgm_ua = $&ibgm_ua"
echo "bias_ibgm_err_pct = $&ibgm_err"
echo "bias_vibgm_mv = $&vig_mv"
echo "bias_ibgm_at_1ma_pct = $&ibgm_1m_pct"
echo "bias_vref_step_err5_pct = $&err5"
echo "bias_vref_step_min_pct = $&dmin"
echo "bias_vref_load_mv = $&vload"
echo "bias_vref_pkt_ripple_mv = $&rpp"
echo "bias_vref_pkt_shift_mv = $&rshift"
echo "bias_startup_vref_ns = $&ts_vref"
echo "bias_startup_ibgm_ns = $&ts_ig"
echo "bias_startup_ibias_ns = $&ts_ib"
echo "bias_ibias_err_at_395ns_pct = $&eb395"
echo "bias_vref_err_at_395ns_pct = $&er395"
echo "bias_ibgm_err_at_395ns_pct = $&eg395"
echo "bias_power_uw = $&pw"
* VMF's step at FAST's fall over 3 ns each side, as VMF still settles at 400 ns
meas tran vmf_on avg v(x1.vmf) from=397n to=399.9n
meas tran vmf_off avg v(x1.vmf) from=400.2n to=403n
let vmf_step = (vmf_off - vmf_on)*1e6
echo "bias_vmf_fast_fall_step_uv = $&vmf_step"
echo "bias_off_nw = $&poff"
* compliance: pins at 0.2 V and at 0.45 V against the receiver's level
meas tran m_ib20 avg i(vmb1) from=1.68u to=1.7u
meas tran m_ib45 avg i(vmb1) from=1.78u to=1.8u
meas tran m_ig20 avg i(vmg1) from=1.68u to=1.7u
meas tran m_ig45 avg i(vmg1) from=1.78u to=1.8u
let ib_compl = 100*(m_ib45 - m_ib20)/m_ib
let ig_compl = 100*(m_ig45 - m_ig20)/m_ig
echo "bias_ibias_compl_pct = $&ib_compl"
echo "bias_ibgm_compl_pct = $&ig_compl"
let ib20 = 100*(m_ib20/m_ib - 1)
let ib45 = 100*(m_ib45/m_ib - 1)
echo "bias_ibias_at_0v20_pct = $&ib20"
echo "bias_ibias_at_0v45_pct = $&ib45"
echo "bias_rscale_input = $&rs"
echo "bias_cscale_input = $&cs"
echo "bias_cwire_input_ff = $&cwf"
rusage time
.endc
.end
