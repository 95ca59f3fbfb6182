bias bench: levels, reference currents, VREF under a load step and under packets, start-up, power
* The leaf bias (architecture, Blocks and ports: bias; design review L2).
* X1: EN ramps from 10 to 60 ns (from the operating point with EN low, every current off; a 1 ns edge stops
*     the run with "timestep too small" at node ENB, cause not found), FAST high until 400 ns;
*     IBIAS into a diode NMOS (the pump's receiver), IBGM into the transconductor's degenerated diode (8 fins lvt,
*     7.333k*rscale); ammeters in series. VREF: no load until 1.0 us, then a 0 -> 1 mA step (50 ps edge);
*     from 1.5 us 1 mA DC is replaced by packets of the same mean at 3 GHz (trapezoids 20/80/20 ps, 333 fC each).
* X2: EN high from the start; IBIAS and IBGM into sources swept 0.2..0.45 V after the transient (compliance).
* Figures (targets scale with the corner): IBIAS against 10.31 uA*(VDD/0.7)/rscale, IBGM against 22.5 uA*(VDD/0.7)/rscale,
* levels against their ratio of VDD, printed in mV and as the same level at 0.70 V (x 0.7/VDD).
*   bias_vref_step_err5_pct   (VREF(t_step + 5 ns) - final)/final, final = mean over 1.40..1.50 us: budget |.| <= 0.5 %
*   bias_vref_step_min_pct    deepest droop after the step, against the final value
*   bias_vref_load_mv         final value at 1 mA less the value at no load (load regulation)
*   bias_vref_pkt_ripple_mv   peak to peak under the packets, 1.57..1.60 us; bias_vref_pkt_shift_mv their mean less the 1 mA DC value
*   bias_startup_vref_ns      from EN to VREF's last exit from 0.5 % of its no-load value (FAST high until 400 ns);
*   bias_startup_ibgm_ns      the same for IBGM (0.5 %)
*   bias_power_uw             X1's supply at no load (0.90..0.99 us); bias_off_nw with EN low
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Ven en 0 pwl(0 0 10n 0 60n {vdd})
Vfast fast 0 pwl(0 {vdd} 400n {vdd} 400.05n 0)
Von on 0 {vdd}
Voff off 0 0
Vprs prs 0 {rscale}
X1 en fast ib1 ig1 vref1 vmid1 vh1 vl1 vhh1 vll1 vdd1 0 bias
X2 on off ib2 ig2 vref2 vmid2 vh2 vl2 vhh2 vll2 vdd2 0 bias
* receivers of X1
Vmb1 ib1 ib1d 0
Nd1 ib1d ib1d 0 0 nmos_rvt nfin=4
Vmg1 ig1 ig1d 0
Nd2 ig1d ig1d ig1s 0 nmos_lvt nfin=8
Rd2 ig1s 0 {7.333k*rscale}
* X2 into sources, and its VREF at the 1 mA mean load
Vb2 ib2 0 {0.3/0.7*vdd}
Vg2 ig2 0 {0.45/0.7*vdd}
Il2 vref2 0 1m
* VREF loads of X1: the step (until 1.5 us), then the packets
Il1 vref1 0 pwl(0 0 1u 0 1.00005u 1m 1.5u 1m 1.50005u 0)
Ipk vref1 0 pulse(0 3.333m 1.5u 20p 20p 80p 333.333p 300)
.option method=trap
.tran 0.1n 1.6u
.control
set num_threads=1
tran 0.1n 1.6u 0 0.1n
let vdd = mean(v(vdd1))
let rsc = mean(v(prs))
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
meas tran m_tsr when e_vref=0.005 to=0.99u cross=last
meas tran m_tsg when e_ig=0.005 to=0.99u cross=last
let ibnom = 10.3125e-6*vdd/0.7/rsc
let ignom = 22.5e-6*vdd/0.7/rsc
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
echo "bias_power_uw = $&pw"
echo "bias_off_nw = $&poff"
rusage time
* compliance of the reference currents (X2, EN high), 0.2..0.45 V at the pin
op
let b0 = -i(Vb2)
let g0 = -i(Vg2)
set b0 = "$&b0"
set g0 = "$&g0"
dc Vb2 0.2 0.45 0.25
let ibx = -i(Vb2)
let ib_compl = 100*(ibx[1] - ibx[0])/$b0
echo "bias_ibias_compl_pct = $&ib_compl"
dc Vg2 0.2 0.45 0.25
let igx = -i(Vg2)
let ig_compl = 100*(igx[1] - igx[0])/$g0
echo "bias_ibgm_compl_pct = $&ig_compl"
rusage time
.endc
.end
