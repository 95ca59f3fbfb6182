f2v bench: the converter alone, ideal clocks at 6 GHz/8, an ideal virtual ground on SUM, a DC current out of GMO
* Windows (architecture, The oscillator block): the four states of (CK8, CK4), tw = 2/6 GHz = 333.3 ps each, in the
* divider's order A = 00, B = 11, C = 10, D = 01 (CK8 toggles at CK4's rising edge). Ideal 20 ps edges, complements
* switching at the same instant. Slice 1 delivers in B, 2 in C, 3 in D, 4 in A.
* VREF = 0.55/0.7*VDD, VMID = 0.35/0.7*VDD (contract levels); the packet reference Vpk = VREF - VMID.
* Copies (each with its own VREF and SUM sources, so that their currents are measured apart):
*   X0, X8, X15: codes 0, 8, 15, nothing drawn from GMO (1 Gohm to VMID defines it at DC): charge per packet = Cf*Vpk.
*   X8m: code 8, GMO loaded by the current that matches the nominal packet, Cf(8)*Vpk/tw (the locked state):
*        the net charge into SUM a packet (ideally zero) and its spread between the four slices.
*   X8h: as X8m with 10 % less current: the extra net charge over 10 % of the collected charge is the share of an
*        imbalance that one delivery moves (the FLL's gain factor; the rest is lost at the next precharge).
*   X8s: as X8m, with CK8 and CK8B 15 ps late on CK4 (the D8 stage's clock-to-output delay; the review of the first
*        landing saw 15 ps): the (CK8, CK4) states change two bits at once at CK4's rising edge, so a late CK8 shows
*        the state before for 15 ps; this copy measures what that costs.
* The GMO loads are a current that holds its value down to about 0.15 V (a transistor source's compliance): I*(1-exp(-v/30 mV)).
* Start: op (the clocks in state A), then the transient; 1.33 ns of settling, then 3 CK8 periods (12 packets) measured.
* corner parameters named alone, so that a run between corners can set them
.param csc = {cscale}
.param rsc = {rscale}
.param cw = {cwire}
.param tw = 333.333p
.param cmin = {0.9p/sqrt(2)}
.param vpk = {0.2/0.7*vdd}
.param imatch = {cmin*pow(2, 8/15)*csc*vpk/tw}
Vdd vdd 0 {vdd}
Vmid vmid 0 {0.35/0.7*vdd}
Vone one 0 {vdd}
Vck4 ck4 0 pulse(0 {vdd} {tw} 20p 20p {tw-20p} {2*tw})
Vck4b ck4b 0 pulse({vdd} 0 {tw} 20p 20p {tw-20p} {2*tw})
Vck8 ck8 0 pulse(0 {vdd} {tw} 20p 20p {2*tw-20p} {4*tw})
Vck8b ck8b 0 pulse({vdd} 0 {tw} 20p 20p {2*tw-20p} {4*tw})
Vck8s ck8s 0 pulse(0 {vdd} {tw+15p} 20p 20p {2*tw-20p} {4*tw})
Vck8bs ck8bs 0 pulse({vdd} 0 {tw+15p} 20p 20p {2*tw-20p} {4*tw})
* thermometer codes: T15 .. T1
Vr0 vr0 0 {0.55/0.7*vdd}
Vs0 s0 0 {0.35/0.7*vdd}
R0 g0 vmid 1g
X0 ck8 ck8b ck4 ck4b 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vr0 vmid g0 s0 vdd 0 f2v
Vr8 vr8 0 {0.55/0.7*vdd}
Vs8 s8 0 {0.35/0.7*vdd}
R8 g8 vmid 1g
X8 ck8 ck8b ck4 ck4b 0 0 0 0 0 0 0 one one one one one one one one 0 vr8 vmid g8 s8 vdd 0 f2v
Vr15 vr15 0 {0.55/0.7*vdd}
Vs15 s15 0 {0.35/0.7*vdd}
R15 g15 vmid 1g
X15 ck8 ck8b ck4 ck4b one one one one one one one one one one one one one one one 0 vr15 vmid g15 s15 vdd 0 f2v
Vr8m vr8m 0 {0.55/0.7*vdd}
Vs8m s8m 0 {0.35/0.7*vdd}
R8m g8m vmid 1g
B8m g8m 0 i = {imatch}*(1 - exp(-max(v(g8m),0)/0.03))
X8m ck8 ck8b ck4 ck4b 0 0 0 0 0 0 0 one one one one one one one one 0 vr8m vmid g8m s8m vdd 0 f2v
Vr8h vr8h 0 {0.55/0.7*vdd}
Vs8h s8h 0 {0.35/0.7*vdd}
R8h g8h vmid 1g
B8h g8h 0 i = {0.9*imatch}*(1 - exp(-max(v(g8h),0)/0.03))
X8h ck8 ck8b ck4 ck4b 0 0 0 0 0 0 0 one one one one one one one one 0 vr8h vmid g8h s8h vdd 0 f2v
Vim im 0 {imatch*1e3}
Vr8s vr8s 0 {0.55/0.7*vdd}
Vs8s s8s 0 {0.35/0.7*vdd}
R8s g8s vmid 1g
B8s g8s 0 i = {imatch}*(1 - exp(-max(v(g8s),0)/0.03))
X8s ck8s ck8bs ck4 ck4b 0 0 0 0 0 0 0 one one one one one one one one 0 vr8s vmid g8s s8s vdd 0 f2v
* X8r: FRST high with the clocks held in A (slice 1 on GMO), GMO loaded by the largest M*Io (M = 15, VCTRL at
* the window's top, ff_cold: 0.93 mA)
Vr8r vr8r 0 {0.55/0.7*vdd}
Vs8r s8r 0 {0.35/0.7*vdd}
R8r g8r vmid 1g
B8r g8r 0 i = 0.93m*(1 - exp(-max(v(g8r),0)/0.03))
X8r 0 one 0 one 0 0 0 0 0 0 0 one one one one one one one one one vr8r vmid g8r s8r vdd 0 f2v
.option method=trap
.tran 1p 5.3333n 0 1p
.control
op
let pl = v(x8.p1)
echo "f2v_op_plate1_code8_v = $&pl"
let hg = 1000*(v(vr8r) - v(g8r))
let hp = 1000*(v(vr8r) - v(x8r.p1))
echo "f2v_hold_gmo_below_vref_mv = $&hg"
echo "f2v_hold_plate1_below_vref_mv = $&hp"
run
rusage time
let nerr = 0
* 12 packets from 1.3333 ns (start of state A) to 5.3333 ns
meas tran q0 integ i(Vs0) from=1.33333n to=5.33333n
meas tran q8 integ i(Vs8) from=1.33333n to=5.33333n
meas tran q15 integ i(Vs15) from=1.33333n to=5.33333n
meas tran q8m integ i(Vs8m) from=1.33333n to=5.33333n
meas tran q8s integ i(Vs8s) from=1.33333n to=5.33333n
meas tran q8h integ i(Vs8h) from=1.33333n to=5.33333n
meas tran ir8 avg i(Vr8) from=1.33333n to=5.33333n
meas tran ir8m avg i(Vr8m) from=1.33333n to=5.33333n
* one packet a slice in the last CK8 period (4 ns + A, B, C, D): slice 4 in A, 1 in B, 2 in C, 3 in D
meas tran m4 integ i(Vs8m) from=4.0n to=4.33333n
meas tran m1 integ i(Vs8m) from=4.33333n to=4.66667n
meas tran m2 integ i(Vs8m) from=4.66667n to=5.0n
meas tran m3 integ i(Vs8m) from=5.0n to=5.33333n
meas tran s4 integ i(Vs8s) from=4.0n to=4.33333n
meas tran s1 integ i(Vs8s) from=4.33333n to=4.66667n
meas tran s2 integ i(Vs8s) from=4.66667n to=5.0n
meas tran s3 integ i(Vs8s) from=5.0n to=5.33333n
meas tran gmax max v(g8m) from=1.33333n to=5.33333n
meas tran gmin min v(g8m) from=1.33333n to=5.33333n
meas tran pmax max v(x8m.p1) from=1.33333n to=5.33333n
meas tran pmin min v(x8m.p1) from=4.0n to=4.66667n
let vpkv = 0.2/0.7*v(vdd)[0]
let c0 = q0/12*1e15
let c8 = q8/12*1e15
let c15 = q15/12*1e15
let cf0 = c0/vpkv
let cf8 = c8/vpkv
let cf15 = c15/vpkv
let r150 = c15/c0
let net = q8m/12*1e15
let netpct = 100*net/c8
let qcol = v(im)[0]*1e-3*333.333e-12*1e15
let eff = 100*(q8h/12*1e15 - net)/(0.1*qcol)
let nets = q8s/12*1e15
let netspct = 100*nets/c8
let mx = max(max(m1, m2), max(m3, m4))
let mn = min(min(m1, m2), min(m3, m4))
let spread = (mx - mn)*1e15
let spreadpct = 100*spread/c8
let sx = max(max(s1, s2), max(s3, s4))
let sn = min(min(s1, s2), min(s3, s4))
let sspread = (sx - sn)*1e15
let irm = -ir8*1e6
let irmm = -ir8m*1e6
let gmo_hi = gmax*1000
let gmo_lo = gmin*1000
let p1lo = pmin*1000
echo "f2v_q_code0_fc = $&c0"
echo "f2v_q_code8_fc = $&c8"
echo "f2v_q_code15_fc = $&c15"
echo "f2v_cf_code0_pf_eff = $&cf0"
echo "f2v_cf_code8_pf_eff = $&cf8"
echo "f2v_cf_code15_pf_eff = $&cf15"
echo "f2v_range_15_over_0 = $&r150"
echo "f2v_net_matched_fc = $&net"
echo "f2v_net_matched_pct = $&netpct"
echo "f2v_slice_spread_fc = $&spread"
echo "f2v_slice_spread_pct = $&spreadpct"
echo "f2v_delivery_share_pct = $&eff"
echo "f2v_net_skew15_fc = $&nets"
echo "f2v_net_skew15_pct = $&netspct"
echo "f2v_slice_spread_skew15_fc = $&sspread"
echo "f2v_vref_mean_ua_code8 = $&irm"
echo "f2v_vref_mean_ua_code8_matched = $&irmm"
echo "f2v_gmo_max_mv = $&gmo_hi"
echo "f2v_gmo_min_mv = $&gmo_lo"
echo "f2v_plate_end_of_collect_mv = $&p1lo"
.endc
.end
