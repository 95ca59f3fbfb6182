bias: reference currents, ladder, VREF and VMID buffers, start-up with and without FAST
* Three copies of the bias, each with its own supply (architecture, Blocks and ports: bias):
*  X1: IBIAS/IBGM into diode NMOS (nfin=4, as the receivers); VREF load 1 mA, VMID sources 0.2 mA;
*      EN at 10 ns, FAST high until 210 ns; from 3.0 us the converter's packets: VREF 0.3 pC at 3 GHz on 0.3 mA DC,
*      VMID 67 fC at 3 GHz (0.2 mA average).
*  X2: IBIAS/IBGM into 0.2 V sources; VREF load 1.2 mA, VMID sinks 0.2 mA; FAST held low (the slow start).
*  X3: IBIAS/IBGM into 0.45 V sources; VREF load 0.5 mA then 1.2 mA from 2 us; FAST as X1.
* Figures: *_err_pct against IBIAS = 10.25 uA (VDD/0.7)/rscale, IBGM = 20 uA (VDD/0.7)/rscale, VREF = VMID = VDD/2;
* *_pin_pct the change of the output current from a 0.2 V to a 0.45 V pin; settle times from EN to the last exit from a
* band of 0.5 % about the final value (slow start against X3's value at the same load); ripple peak to peak under the
* packets; power_uw the supply of X1 less the 1.2 mA it delivers to the VREF and VMID loads; off_nw with EN low.
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vdd3 vdd3 0 {vdd}
Ven en 0 pwl(0 0 10n 0 10.02n {vdd})
Vfast fast 0 pwl(0 {vdd} 210n {vdd} 210.02n 0)
Vslow slow 0 0
* corner parameters, read back in .control
Vpvdd pvdd 0 {vdd}
Vprs prs 0 {rscale}

X1 en fast ib1 ig1 vref1 vmid1 vh1 vl1 vhh1 vll1 vdd1 0 bias
X2 en slow ib2 ig2 vref2 vmid2 vh2 vl2 vhh2 vll2 vdd2 0 bias
X3 en fast ib3 ig3 vref3 vmid3 vh3 vl3 vhh3 vll3 vdd3 0 bias

* receivers: diode NMOS as in the pump and the transconductor; ammeters in series
Vmb1 ib1 ib1d 0
Nd1 ib1d ib1d 0 0 nmos_rvt nfin=4
Vmg1 ig1 ig1d 0
Nd2 ig1d ig1d 0 0 nmos_rvt nfin=4
Vib2 ib2 0 0.2
Vig2 ig2 0 0.2
Vib3 ib3 0 0.45
Vig3 ig3 0 0.45

* DC loads, turned on with the output (no pull below VSS before start)
Vlr1 lr1 0 pwl(0 1 3u 1 3.001u 0.3 3.6u 0.3 3.601u 1)
Bl1 vref1 0 I = 1m*v(lr1)*min(1, max(v(vref1),0)/0.1)
Vlm1 lm1 0 pwl(0 1 3u 1 3.001u 0 3.6u 0 3.601u 1)
Bm1 vmid1 0 I = 0.2m*v(lm1)*min(1, max(v(vmid1),0)/0.1)
Bl2 vref2 0 I = 1.2m*min(1, max(v(vref2),0)/0.1)
Bm2 vmid2 0 I = -0.2m*min(1, max(v(vmid2),0)/0.1)
Vlr3 lr3 0 pwl(0 0.5 2u 0.5 2.001u 1.2)
Bl3 vref3 0 I = 1m*v(lr3)*min(1, max(v(vref3),0)/0.1)
* packets 3.0..3.6 us (1800 of them): trapezoids of 20 ps edges and 80 ps top, 333 ps apart (charge = peak x 100 ps)
Ipr vref1 0 pulse(0 3m 3u 20p 20p 80p 333.33p 1800)
Ipm vmid1 0 pulse(0 0.67m 3u 20p 20p 80p 333.33p 1800)

* max step 1 ns: 5 ns aborted with "timestep too small" at ff_cold
.option method=trap
.tran 0.5n 14u

.control
set num_threads=1
tran 0.5n 14u 0 1n
let vdd = mean(v(pvdd))
let rsc = mean(v(prs))
let vh = 0.5*vdd
* DC figures at 2.8..2.95 us (X1, X3) and 13.8..13.95 us (X2)
meas tran m_ib1 avg i(vmb1) from=2.8u to=2.95u
meas tran m_ig1 avg i(vmg1) from=2.8u to=2.95u
meas tran m_ib2 avg i(vib2) from=2.8u to=2.95u
meas tran m_ig2 avg i(vig2) from=2.8u to=2.95u
meas tran m_ib3 avg i(vib3) from=2.8u to=2.95u
meas tran m_ig3 avg i(vig3) from=2.8u to=2.95u
meas tran m_vib1 avg v(ib1) from=2.8u to=2.95u
meas tran m_vig1 avg v(ig1) from=2.8u to=2.95u
meas tran m_vref1 avg v(vref1) from=2.8u to=2.95u
meas tran m_vmid1 avg v(vmid1) from=2.8u to=2.95u
meas tran m_vref3a avg v(vref3) from=1.8u to=1.95u
meas tran m_vref3b avg v(vref3) from=2.8u to=2.95u
meas tran m_vref2 avg v(vref2) from=13.8u to=13.95u
meas tran m_vmid2 avg v(vmid2) from=13.8u to=13.95u
meas tran m_vh1 avg v(vh1) from=2.8u to=2.95u
meas tran m_vl1 avg v(vl1) from=2.8u to=2.95u
meas tran m_vhh1 avg v(vhh1) from=2.8u to=2.95u
meas tran m_vll1 avg v(vll1) from=2.8u to=2.95u
meas tran m_idd1 avg i(vdd1) from=2.8u to=2.95u
meas tran m_idd1off avg i(vdd1) from=2n to=9n
* ripple under packets, 3.4..3.6 us
meas tran m_vrpp pp v(vref1) from=3.4u to=3.6u
meas tran m_vmpp pp v(vmid1) from=3.4u to=3.6u
meas tran m_vrpk avg v(vref1) from=3.4u to=3.6u
meas tran m_vmpk avg v(vmid1) from=3.4u to=3.6u
* start-up: last time VREF leaves a band of 0.5 % of its final value, from EN (10 ns)
let e1 = abs(v(vref1)-m_vref1)/m_vref1
* the slow start against X3's value at the same 1.2 mA load (X2 may still creep at 14 us)
let e2 = abs(v(vref2)-m_vref3b)/m_vref3b
let em1 = abs(v(vmid1)-m_vmid1)/m_vmid1
meas tran m_ts1 when e1=0.005 to=2.9u cross=last
meas tran m_ts2 when e2=0.005 cross=last
meas tran m_tsm1 when em1=0.005 to=2.9u cross=last
* targets at the corner: IBIAS 10.25 uA (VDD/0.7)/rscale, IBGM 20 uA (VDD/0.7)/rscale, VREF = VMID = VDD/2
let rs = 10.25e-6*(vdd/0.7)/rsc
let rg = 20e-6*(vdd/0.7)/rsc
let ibias_ua = m_ib1*1e6
let ibgm_ua = m_ig1*1e6
let ibias_err = (m_ib1/rs-1)*100
let ibgm_err = (m_ig1/rg-1)*100
let ibias_lo_err = (m_ib2/rs-1)*100
let ibias_hi_err = (m_ib3/rs-1)*100
let ibgm_lo_err = (m_ig2/rg-1)*100
let ibgm_hi_err = (m_ig3/rg-1)*100
let ibias_pin = (m_ib3-m_ib2)/m_ib1*100
let ibgm_pin = (m_ig3-m_ig2)/m_ig1*100
let vib_mv = m_vib1*1000
let vig_mv = m_vig1*1000
let vref_mv = m_vref1*1000
let vref_err = (m_vref1/vh-1)*100
let vref_err_05 = (m_vref3a/vh-1)*100
let vref_err_12 = (m_vref3b/vh-1)*100
let vref_load = (m_vref3b-m_vref3a)*1000
let vref_slow_err = (m_vref2/vh-1)*100
let vmid_mv = m_vmid1*1000
let vmid_err_src = (m_vmid1/vh-1)*100
let vmid_err_snk = (m_vmid2/vh-1)*100
* ladder taps scaled to VDD = 0.7 V
let vh_r = m_vh1/vdd*700
let vl_r = m_vl1/vdd*700
let vhh_r = m_vhh1/vdd*700
let vll_r = m_vll1/vdd*700
* power: X1's supply less the 1.2 mA it delivers to the VREF and VMID loads (the converter's power)
let pw = (-m_idd1)*vdd*1e6
let pwb = (-m_idd1 - 1.2e-3)*vdd*1e6
let poff = (-m_idd1off)*vdd*1e9
let tsn1 = (m_ts1-10e-9)*1e9
let tsn2 = (m_ts2-10e-9)*1e9
let tsnm1 = (m_tsm1-10e-9)*1e9
let rpp = m_vrpp*1000
let mpp = m_vmpp*1000
let rpk = (m_vrpk/vh-1)*100
let mpk = (m_vmpk/vh-1)*100
echo "bias_ibias_ua = $&ibias_ua"
echo "bias_ibias_err_pct = $&ibias_err"
echo "bias_ibias_err_0v2_pct = $&ibias_lo_err"
echo "bias_ibias_err_0v45_pct = $&ibias_hi_err"
echo "bias_ibias_pin_pct = $&ibias_pin"
echo "bias_vibias_mv = $&vib_mv"
echo "bias_ibgm_ua = $&ibgm_ua"
echo "bias_ibgm_err_pct = $&ibgm_err"
echo "bias_ibgm_err_0v2_pct = $&ibgm_lo_err"
echo "bias_ibgm_err_0v45_pct = $&ibgm_hi_err"
echo "bias_ibgm_pin_pct = $&ibgm_pin"
echo "bias_vibgm_mv = $&vig_mv"
echo "bias_vref_mv = $&vref_mv"
echo "bias_vref_err_pct = $&vref_err"
echo "bias_vref_err_0m5_pct = $&vref_err_05"
echo "bias_vref_err_1m2_pct = $&vref_err_12"
echo "bias_vref_load_mv = $&vref_load"
echo "bias_vref_slow_err_pct = $&vref_slow_err"
echo "bias_vmid_mv = $&vmid_mv"
echo "bias_vmid_err_src_pct = $&vmid_err_src"
echo "bias_vmid_err_snk_pct = $&vmid_err_snk"
echo "bias_vh_at_0v7_mv = $&vh_r"
echo "bias_vl_at_0v7_mv = $&vl_r"
echo "bias_vhh_at_0v7_mv = $&vhh_r"
echo "bias_vll_at_0v7_mv = $&vll_r"
echo "bias_vref_settle_ns = $&tsn1"
echo "bias_vref_settle_slow_ns = $&tsn2"
echo "bias_vmid_settle_ns = $&tsnm1"
echo "bias_vref_ripple_mv = $&rpp"
echo "bias_vmid_ripple_mv = $&mpp"
echo "bias_vref_err_packets_pct = $&rpk"
echo "bias_vmid_err_packets_pct = $&mpk"
echo "bias_power_total_uw = $&pw"
echo "bias_power_uw = $&pwb"
echo "bias_off_nw = $&poff"
.endc
.end
