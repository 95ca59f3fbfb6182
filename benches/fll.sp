fll bench: the FLL closed on transistors (gm, f2v, integ, ring, three TSPC div2), M = 12, ideal VREF and VMID
* What it is (architecture, The oscillator block; design review L1): the transconductor draws
* M*Io + gm*(VCTRL - VMID) out of GMO; the converter's four slices precharge to VREF, collect on GMO and deliver
* the net charge to SUM in one event; the integrator's VTUNE tunes the transistor ring, whose divided clocks
* (D2, D4 = CK4, D8 = CK8) clock the converter. Nothing is behavioural but VREF, VMID, IBGM and VCTRL.
* Levels (contract): VREF = 0.55/0.7*VDD, VMID = 0.35/0.7*VDD, both ideal sources here (the bias is redrawn
* elsewhere); IBGM = 22.5 uA*(VDD/0.7)/rscale, the bias's current, so that each offset unit is Io = 2*IBGM = 45 uA
* at tt.
* Clock drivers: the converter's switch gates are 1680 fins (about 115 fF) a clock line, more than a div2 output
* drives, so each of CK8, CK8B, CK4, CK4B passes two inverters here (8/10 then 64/80 fins, lvt). CK4 and CK4B pass
* two more small ones (4/5 fins) first, standing for D8's clock-to-output delay: the windows are the states of
* (CK8, CK4), which change both bits at CK4's rising edge, and a CK8 that lags CK4 there shows the state before
* for the lag (with plain drivers on every line, 20 ps here: the delivery switch of the slice just precharged
* closes for it and SUM jumps 0.19 V, VTUNE 252 mV pp). 24 transistors in all. The oscillator block has no such
* drivers or delay match yet (reported).
* Ring load on OSC: D2's clock and the output buffer with 20 fF, as in the ring bench.
* Trim: the code is an input, trim_code_input = 7 at tt, moved by 15 codes an octave of the corner's R*C
* (f(VMID) goes as 1/(R*C)); the thermometer T1..Tc is high. Band 2 (B1 high) holds 6 GHz near VTUNE = 0.33 V at tt.
* Sequence: FRST high to 1 ns (VTUNE at the slow end, SUM at VMID); VCTRL = VMID - 25 mV to 18 ns, then a step to
* VMID + 25 mV (the FLL's step response, on the packet-averaged frequency 2/T(Q2), Q2 = D2's output, one edge a
* packet), then VMID from 30 ns. Windows: f at VMID - 25 mV over 14..18 ns, at VMID + 25 mV over 26..30 ns
* (Kosc from the two), at VMID over 36..40 ns (locked f, VTUNE ripple); period spread over the last 16 ring periods
* (37.33..40 ns, two CK8 cycles), where a breakpoint source forces 0.83 ps steps (200 a cycle); elsewhere 2 ps
* (83 a cycle at 6 GHz: at 3.33 ps, 50 a cycle, ngspice stopped with "timestep too small" at the transconductor's
* IBGM node, at 5.8 ns and again at 11.3 ns with 50 fF on it; at 2 ps it runs through at tt and ss; at ff_cold it
* stopped at 0.6 ns, so the ff corners take 1 ps).
* Start: the operating point, with FRST high (the integrator in reset, the three dividers in reset with
* every Q low, so the converter's clocks stand still) and the ring held for the operating point alone
* (R1 low, R2 high, by two sources that carry current only at time zero: the ring's kick). FRST falls
* at 1 ns. Nothing is read before 14 ns. No node shunt.
* corner parameters named alone, so that a run between corners can set them
.param rsc = {rscale}
.param csc = {cscale}
.param tc0 = 7
.param tc = {max(0, min(15, floor(tc0 + 0.5 - 15*ln(rsc*csc)/ln(2))))}
* time step: 2 ps; 1 ps at the ff corners (VDD 0.735 V), where 2 ps stopped at 0.6 ns with "timestep too small" at IBGM
.param tmax = {vdd > 0.72 ? 1p : 2p}
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vmid vmid 0 {0.35/0.7*vdd}
Vref vref 0 {0.55/0.7*vdd}
Vone one 0 {vdd}
Vtc tcv 0 {tc}
Ibgm 0 ibgm {22.5u*vdd/0.7/rsc}
Vctrl vctrl 0 pwl(0 {0.35/0.7*vdd - 0.025} 18n {0.35/0.7*vdd - 0.025} 18.02n {0.35/0.7*vdd + 0.025} 30n {0.35/0.7*vdd + 0.025} 30.02n {0.35/0.7*vdd})
Vrst frst 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)
* breakpoints every 0.833 ps from 37.33 ns (200 steps a ring cycle for the period spread)
Vbp bp 0 pulse(0 1 37.333n 0.8333p 0.8333p 0 1.6667p)
Rbp bp 0 1k
* thermometer code: Ti high for i <= tc
Vt1 t1 0 {tc >= 1 ? vdd : 0}
Vt2 t2 0 {tc >= 2 ? vdd : 0}
Vt3 t3 0 {tc >= 3 ? vdd : 0}
Vt4 t4 0 {tc >= 4 ? vdd : 0}
Vt5 t5 0 {tc >= 5 ? vdd : 0}
Vt6 t6 0 {tc >= 6 ? vdd : 0}
Vt7 t7 0 {tc >= 7 ? vdd : 0}
Vt8 t8 0 {tc >= 8 ? vdd : 0}
Vt9 t9 0 {tc >= 9 ? vdd : 0}
Vt10 t10 0 {tc >= 10 ? vdd : 0}
Vt11 t11 0 {tc >= 11 ? vdd : 0}
Vt12 t12 0 {tc >= 12 ? vdd : 0}
Vt13 t13 0 {tc >= 13 ? vdd : 0}
Vt14 t14 0 {tc >= 14 ? vdd : 0}
Vt15 t15 0 {tc >= 15 ? vdd : 0}
* M = 12: M3 M2 M1 M0 = 1 1 0 0
Xgm vctrl 0 one one 0 0 ibgm gmo vdd 0 gm
Xf2v ck8 ck8b ck4 ck4b t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 frst vref vmid gmo sum vdd 0 f2v
Xint sum vtune frst t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 vmid vdd 0 integ
* band (an input, printed as band_input): 2 at tt; 3 at the ss corners (0.665 V), where band 2 reaches 6 GHz only at
* the top of VTUNE (0.56 V at ss_hot); 0 at the ff corners (0.735 V), where band 2 runs at 7.0 GHz with VTUNE at 0
.param bnd = {vdd < 0.69 ? 3 : (vdd > 0.72 ? 0 : 2)}
Vbd bd 0 {bnd}
Vb0 b0 0 {bnd == 3 ? vdd : 0}
Vb1 b1 0 {bnd >= 2 ? vdd : 0}
Xring vtune 0 b1 b0 osc vdd 0 ring
Xbuf osc out vdd 0 buf
Cout out 0 20f
Xd2 osc frst q2 q2b vdd 0 div2
Xd4 q2 frst c4 c4b vdd 0 div2
Xd8 c4 frst c8 c8b vdd 0 div2
* clock drivers (see above), on their own supply vddc
N1 c8i c8 vddc vddc pmos_lvt nfin=10
N2 c8i c8 0 0 nmos_lvt nfin=8
N3 ck8 c8i vddc vddc pmos_lvt nfin=80
N4 ck8 c8i 0 0 nmos_lvt nfin=64
N5 c8bi c8b vddc vddc pmos_lvt nfin=10
N6 c8bi c8b 0 0 nmos_lvt nfin=8
N7 ck8b c8bi vddc vddc pmos_lvt nfin=80
N8 ck8b c8bi 0 0 nmos_lvt nfin=64
N9 c4i c4d vddc vddc pmos_lvt nfin=10
N10 c4i c4d 0 0 nmos_lvt nfin=8
N11 ck4 c4i vddc vddc pmos_lvt nfin=80
N12 ck4 c4i 0 0 nmos_lvt nfin=64
N13 c4bi c4bd vddc vddc pmos_lvt nfin=10
N14 c4bi c4bd 0 0 nmos_lvt nfin=8
N15 ck4b c4bi vddc vddc pmos_lvt nfin=80
N16 ck4b c4bi 0 0 nmos_lvt nfin=64
* CK4's delay match: two more inverters on CK4 and CK4B stand for D8's clock-to-output delay, so that CK4's
* rising edge reaches the converter with CK8's (see the header)
N17 c4x c4 vddc vddc pmos_lvt nfin=5
N18 c4x c4 0 0 nmos_lvt nfin=4
N19 c4d c4x vddc vddc pmos_lvt nfin=5
N20 c4d c4x 0 0 nmos_lvt nfin=4
N21 c4bx c4b vddc vddc pmos_lvt nfin=5
N22 c4bx c4b 0 0 nmos_lvt nfin=4
N23 c4bd c4bx vddc vddc pmos_lvt nfin=5
N24 c4bd c4bx 0 0 nmos_lvt nfin=4
Cw9 c4x 0 {cwire}
Cw10 c4d 0 {cwire}
Cw11 c4bx 0 {cwire}
Cw12 c4bd 0 {cwire}
Cw1 c8i 0 {cwire}
Cw2 c8bi 0 {cwire}
Cw3 c4i 0 {cwire}
Cw4 c4bi 0 {cwire}
Cw5 ck8 0 {cwire}
Cw6 ck8b 0 {cwire}
Cw7 ck4 0 {cwire}
Cw8 ck4b 0 {cwire}
* first guess for the transconductor's diode: without it the operating point failed at ss_cold
* ("trouble with node ibgm")
.nodeset v(ibgm)=0.45
* the ring's hold, at time zero only
Bhold1 xring.r1 0 I = time > 0 ? 0 : 10*v(xring.r1)
Bhold2 xring.r2 0 I = time > 0 ? 0 : 10*(v(xring.r2) - v(vdd))
.option method=trap
.tran {tmax} 40.6n 0 {tmax}
.control
run
rusage time
let npts = length(time)
echo "fll_points = $&npts"
if time[npts - 1] < 40.5e-9
  echo "ERROR: the transient stopped before its end"
  quit 1
end
let nerr = 0
let vh = v(vdd)[0]/2
let tcode = v(tcv)[0]
echo "trim_code_input = $&tcode"
let bdv = v(bd)[0]
echo "band_input = $&bdv"
* mean frequency in a window: 20 ring periods from the first rising edge after its start
meas tran fa1 when v(osc)=$&vh rise=1 from=14n
meas tran fa2 when v(osc)=$&vh rise=21 from=14n
meas tran fb1 when v(osc)=$&vh rise=1 from=26n
meas tran fb2 when v(osc)=$&vh rise=21 from=26n
meas tran fc1 when v(osc)=$&vh rise=1 from=36n
meas tran fc2 when v(osc)=$&vh rise=21 from=36n
meas tran vtl avg v(vtune) from=36n to=40n
meas tran vtmax max v(vtune) from=36n to=40n
meas tran vtmin min v(vtune) from=36n to=40n
meas tran vtmax2 max v(vtune) from=37.333n to=40n
meas tran vtmin2 min v(vtune) from=37.333n to=40n
meas tran gmomin min v(gmo) from=36n to=40n
meas tran gmomax max v(gmo) from=36n to=40n
meas tran ivref avg i(vref) from=36n to=40n
meas tran idd avg i(vdd) from=36n to=40n
let flo = 20/(fa2 - fa1)/1e9
let fhi = 20/(fb2 - fb1)/1e9
let fmid = 20/(fc2 - fc1)/1e9
let kosc = (fhi - flo)/0.05
let rip = (vtmax - vtmin)*1000
let rip2 = (vtmax2 - vtmin2)*1000
let gmolo = gmomin*1000
let gmohi = gmomax*1000
let ivr = -ivref*1e6
let pwr = -idd*v(vdd)[0]*1e3
echo "fll_f_vmid_ghz = $&fmid"
echo "fll_f_minus25mv_ghz = $&flo"
echo "fll_f_plus25mv_ghz = $&fhi"
echo "fll_kosc_ghz_per_v = $&kosc"
echo "fll_vtune_lock_v = $&vtl"
echo "fll_vtune_ripple_mvpp = $&rip"
echo "fll_vtune_ripple_short_mvpp = $&rip2"
echo "fll_gmo_min_mv = $&gmolo"
echo "fll_gmo_max_mv = $&gmohi"
echo "fll_vref_mean_ua = $&ivr"
echo "fll_power_mw_no_clock_drivers = $&pwr"
* period spread: 16 consecutive ring periods in the fine window
let te = vector(17)
let k = 0
while k < 17
  let kk = k + 1
  meas tran tx when v(osc)=$&vh rise=$&kk from=37.333n
  let te[k] = tx
  let k = k + 1
end
let per = te[1,16] - te[0,15]
let pmax = vecmax(per)*1e12
let pmin = vecmin(per)*1e12
let pspread = pmax - pmin
let pmean = mean(per)*1e12
echo "fll_period_mean_ps = $&pmean"
echo "fll_period_spread_pspp = $&pspread"
* step response: packet-averaged frequency 2/T(Q2) from 16 ns, 60 packets
let nq = 60
let tq = vector(61)
let k = 0
while k < 61
  let kk = k + 1
  meas tran tx when v(q2)=$&vh rise=$&kk from=16n
  let tq[k] = tx
  let k = k + 1
end
let fpk = 2/(tq[1,60] - tq[0,59])/1e9
let tpk = (tq[1,60] + tq[0,59])/2
let df = fhi - flo
let f10 = flo + 0.1*df
let f90 = flo + 0.9*df
let t10 = 0
let t90 = 0
let fpkmax = 0
let k = 0
while k < 60
  if tpk[k] > 18e-9
    if t10 = 0
      if fpk[k] > f10
        let t10 = tpk[k]
      end
    end
    if t90 = 0
      if fpk[k] > f90
        let t90 = tpk[k]
      end
    end
    if fpk[k] > fpkmax
      let fpkmax = fpk[k]
    end
  end
  let k = k + 1
end
let trise = (t90 - t10)*1e12
let ovs = 100*(fpkmax - fhi)/df
let fstep = df*1000
echo "fll_step_mhz = $&fstep"
echo "fll_step_rise_10_90_ps = $&trise"
echo "fll_step_overshoot_pct = $&ovs"
if t90 = 0
  echo "ERROR: the step response never reached 90 %"
  quit 1
end
if abs(df) < 0.01
  echo "ERROR: f does not follow VCTRL (VTUNE at a rail?)"
  quit 1
end
if fmid < 1
  echo "ERROR: no ring frequency"
  quit 1
end
.endc
.end
