cp: static UP and DN currents against VCTRL at M = 10, 12, 15; dummy distance; transient at lock on the filter
* Four pumps share the code sources VM3..VM0 (altered between sweeps) and each has its own
* IBIAS = 10.25 uA.(vdd/0.7)/rscale, as the bias makes it (Iu = IBIAS/10):
*   Xu: UP on, DN off (I_up out of the pump into VCTRL); its DUM gives the DN current.
*   Xd: DN on, UP off (I_dn out of VCTRL into the pump); its DUM takes the UP current.
*   Xt: UP/DN pulses of the PFD's reset width, into the loop filter (R = 6k, C1 = 103p, C2 = 2.2p,
*       times rscale/cscale); at time 0 both are off, so in the operating points and sweeps Xt is
*       the idle pump. Its VCTRL is held at the sweep source through 1 MEG (time constant 100 us,
*       under 0.1 mV of drift over the 40 ns transient).
* Operating points at M = 12, 10, 15, no rshunt; then VCTRL 0.25..0.45 V in 10 mV steps (DC) at each
* M. Figures: the largest |I/(M.Iu) - 1| over the window for UP and DN, the largest UP/DN mismatch
* |Iup - Idn|/mean, the largest |DUM - VCTRL| of the three pumps (all in the window).
* Transient at M = 12, VCTRL 0.35 V, from the operating point: ten reference cycles (4 ns) with UP and
* DN both high for tpw = 30 ps (the PFD's reset pulse at tt) at each; net charge into VCTRL over
* cycle 9, VCTRL ripple (max - min) over cycles 9 and 10, DUM's largest distance from VCTRL.
* Step: trap, at most tmax (20 ps, 200 a cycle); breakpoints at the pulse edges.
.param ib={10.25u*(vdd/0.7)/rscale}
.param tpw=30p tr=10p per=4n
Vdd vdd 0 {vdd}
Vm3 m3 0 {vdd}
Vm2 m2 0 {vdd}
Vm1 m1 0 0
Vm0 m0 0 0
Vc vc 0 0.35
Vhi hi 0 {vdd}
* Xu: UP on
Iu vdd ibu {ib}
Vmu vcu vc 0
Xu hi 0 0 hi m3 m2 m1 m0 ibu vcu vdd 0 cp
* Xd: DN on
Id vdd ibd {ib}
Vmd vcd vc 0
Xd 0 hi hi 0 m3 m2 m1 m0 ibd vcd vdd 0 cp
* Xt: pulses into the filter
It vdd ibt {ib}
Vup up 0 pulse(0 {vdd} 1n {tr} {tr} {tpw} {per})
Vupb upb 0 pulse({vdd} 0 1n {tr} {tr} {tpw} {per})
Vdn dn 0 pulse(0 {vdd} 1n {tr} {tr} {tpw} {per})
Vdnb dnb 0 pulse({vdd} 0 1n {tr} {tr} {tpw} {per})
Vmt vtp vt 0
Xt up upb dn dnb m3 m2 m1 m0 ibt vtp vdd 0 cp
Rhold vt vc 1meg
Rf vt vz {6k*rscale}
C1f vz 0 {103p*cscale}
C2f vt 0 {2.2p*cscale}
.option method=trap
.control
* largest transient step (20 ps, 200 a reference cycle; the half-step check runs 10 ps)
set tmax = 20p
* supply and unit current of this corner, kept as variables across the sweeps
op
let vv = v(vdd)
set vdv = "$&vv"
let iuv = @iu[dc]/10
set iu = "$&iuv"
destroy all
foreach mcode 12 10 15
  alter vm3 dc = $vdv
  alter vm2 dc = 0
  alter vm1 dc = 0
  alter vm0 dc = 0
  if $mcode = 12
    alter vm2 dc = $vdv
  end
  if $mcode = 10
    alter vm1 dc = $vdv
  end
  if $mcode = 15
    alter vm2 dc = $vdv
    alter vm1 dc = $vdv
    alter vm0 dc = $vdv
  end
* operating point without rshunt: an error here voids the run
  op
  let opd = (v(xt.dum) - v(vtp))*1000
  let opi = i(vmu)*1e6
  echo "cp_op_idle_dummy_mv_m$mcode = $&opd"
  echo "cp_op_iup_ua_m$mcode = $&opi"
  dc vc 0.25 0.45 0.01
  let iup = i(vmu)
  let idn = -i(vmd)
  let eup = vecmax(abs(iup/($mcode*$iu) - 1))*100
  let edn = vecmax(abs(idn/($mcode*$iu) - 1))*100
  let mis = vecmax(abs(2*(iup - idn)/(iup + idn)))*100
  let du = vecmax(abs(v(xu.dum) - v(vc)))*1000
  let dd = vecmax(abs(v(xd.dum) - v(vc)))*1000
  let dt = vecmax(abs(v(xt.dum) - v(vtp)))*1000
  let e35u = (iup[10]/($mcode*$iu) - 1)*100
  let e35d = (idn[10]/($mcode*$iu) - 1)*100
  echo "cp_up_err_pct_m$mcode = $&eup"
  echo "cp_dn_err_pct_m$mcode = $&edn"
  echo "cp_up_err_pct_v350_m$mcode = $&e35u"
  echo "cp_dn_err_pct_v350_m$mcode = $&e35d"
  echo "cp_updn_mismatch_pct_m$mcode = $&mis"
  echo "cp_dummy_up_on_mv_m$mcode = $&du"
  echo "cp_dummy_dn_on_mv_m$mcode = $&dd"
  echo "cp_dummy_idle_mv_m$mcode = $&dt"
  destroy all
end
* transient at M = 12 from the operating point
alter vm3 dc = $vdv
alter vm2 dc = $vdv
alter vm1 dc = 0
alter vm0 dc = 0
tran 1p 40n 0 $tmax
meas tran q8 integ i(vmt) from=32.5n to=36.5n
meas tran q9 integ i(vmt) from=36.5n to=40n
meas tran vtmax max v(vt) from=32.5n to=40n
meas tran vtmin min v(vt) from=32.5n to=40n
meas tran vt8 find v(vt) at=32.5n
meas tran vt10 find v(vt) at=40n
let ddum = abs(v(xt.dum) - v(vt))
meas tran dmax max ddum from=8n to=40n
let qfc = q8*1e15
let qrel = q8/(12*$iu*30e-12)*100
let rip = (vtmax - vtmin)*1e6
let drift = (vt10 - vt8)*1e6
let dmv = dmax*1000
let np = length(time)
echo "cp_tran_net_charge_fc = $&qfc"
echo "cp_tran_net_charge_pct_of_pulse = $&qrel"
echo "cp_tran_vctrl_ripple_uv = $&rip"
echo "cp_tran_vctrl_drift_uv = $&drift"
echo "cp_tran_dummy_max_mv = $&dmv"
echo "cp_tran_points = $&np"
rusage totcputime
.endc
.end
