cp: UP and DN currents against VCTRL at M = 10, 12, 15, dummy tracking, transient on the filter
.param rsc = {rscale}
.param csc = {cscale}
.param cw = {cwire}
.param ib={10.25u*(vdd/0.7)/rsc}
.param tpw=30p tr=10p per=4n
Vdd vdd 0 {vdd}
Vm3 m3 0 {vdd}
Vm2 m2 0 {vdd}
Vm1 m1 0 0
Vm0 m0 0 0
Vc vc 0 {0.35*vdd/0.7}
Vhi hi 0 {vdd}

* idle: its dummy loop sets VBP and DUM
Ii vdd ibi {ib}
Xi 0 hi 0 hi m3 m2 m1 m0 ibi vc vdd 0 cp

* UP on, VBP and DUM held at the idle copy's, as over a pulse
Iu vdd ibu {ib}
Vmu vcu vc 0
Xu hi 0 0 hi m3 m2 m1 m0 ibu vcu vdd 0 cp
Eub xu.vbp 0 xi.vbp 0 1
Eud xu.dum 0 xi.dum 0 1

* DN on, VBP and DUM held
Id vdd ibd {ib}
Vmd vcd vc 0
Xd 0 hi hi 0 m3 m2 m1 m0 ibd vcd vdd 0 cp
Edb xd.vbp 0 xi.vbp 0 1
Edd xd.dum 0 xi.dum 0 1

* 30 ps pulses into the filter every 4 ns; UP alone for 130 ps at 37 ns
It vdd ibt {ib}
Vupa upa 0 pulse(0 {vdd} 1n {tr} {tr} {tpw} {per})
Vupx upx 0 pulse(0 {vdd} 37n {tr} {tr} 130p 1)
Vdna dna 0 pulse(0 {vdd} 1n {tr} {tr} {tpw} {per})
Vdsup dsup 0 pulse(0 1 36.8n 1p 1p 400p 1)
Bup up 0 v = max(v(upa), v(upx))
Bupb upb 0 v = {vdd} - v(up)
Bdn dn 0 v = v(dna)*(1 - v(dsup))
Bdnb dnb 0 v = {vdd} - v(dn)
Vmt vtp vt 0
Xt up upb dn dnb m3 m2 m1 m0 ibt vtp vdd 0 cp
Rhold vt vc 1meg
Rf vt vz {6k*rsc}
C1f vz 0 {103p*csc}
C2f vt 0 {2.2p*csc}
.option method=trap
.control
set tmax = 10p
op
let vv = v(vdd)
set vdv = "$&vv"
let iuv = @ii[dc]/10
set iu = "$&iuv"
let lo = 0.35*vv/0.7 - 0.1
let hi = 0.35*vv/0.7 + 0.1001
set vlo = "$&lo"
set vhi = "$&hi"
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
  let opd = (v(xi.dum) - v(vc))*1000
  let opi = i(vmu)*1e6
  echo "cp_op_idle_dummy_mv_m$mcode = $&opd"
  echo "cp_op_iup_ua_m$mcode = $&opi"
  dc vc $vlo $vhi 0.01
  let iup = i(vmu)
  let idn = -i(vmd)
  let eup = vecmax(abs(iup/($mcode*$iu) - 1))*100
  let edn = vecmax(abs(idn/($mcode*$iu) - 1))*100
  let mis = vecmax(abs(2*(iup - idn)/(iup + idn)))*100
  let di = vecmax(abs(v(xi.dum) - v(vc)))*1000
  let dt = vecmax(abs(v(xt.dum) - v(vtp)))*1000
  let emu = (iup[10]/($mcode*$iu) - 1)*100
  let emd = (idn[10]/($mcode*$iu) - 1)*100
  echo "cp_up_err_pct_m$mcode = $&eup"
  echo "cp_dn_err_pct_m$mcode = $&edn"
  echo "cp_up_err_pct_vmid_m$mcode = $&emu"
  echo "cp_dn_err_pct_vmid_m$mcode = $&emd"
  echo "cp_updn_mismatch_pct_m$mcode = $&mis"
  echo "cp_dummy_idle_mv_m$mcode = $&di"
  echo "cp_dummy_filter_pump_mv_m$mcode = $&dt"
  destroy all
* the sink's headroom at VCTRL = 0.25 V
  alter vc dc = 0.25
  op
  let hu = (i(vmu)/($mcode*$iu) - 1)*100
  let hd = (-i(vmd)/($mcode*$iu) - 1)*100
  echo "cp_headroom_up_err_pct_m$mcode = $&hu"
  echo "cp_headroom_dn_err_pct_m$mcode = $&hd"
  alter vc dc = 0.35*$vdv/0.7
  destroy all
end

* transient at M = 12 from the operating point
alter vm3 dc = $vdv
alter vm2 dc = $vdv
alter vm1 dc = 0
alter vm0 dc = 0
alter vc dc = 0.35*$vdv/0.7
tran 1p 40n 0 $tmax
let h = $vdv/2
let icp = 12*$iu
let i90 = 0.9*icp
let i10 = 0.1*icp
meas tran ton trig v(up) val=$&h td=36.5n rise=1 targ i(vmt) val=$&i90 td=36.5n rise=1
meas tran toff trig v(up) val=$&h td=36.5n fall=1 targ i(vmt) val=$&i10 td=37.12n fall=1
meas tran q2 integ i(vmt) from=36.5n to=40n
meas tran q8 integ i(vmt) from=32.5n to=36.5n
meas tran vtmax max v(vt) from=28.5n to=36.5n
meas tran vtmin min v(vt) from=28.5n to=36.5n
meas tran vt8 find v(vt) at=28.5n
meas tran vt10 find v(vt) at=36.5n
let ddum = abs(v(xt.dum) - v(vt))
meas tran dmax max ddum from=8n to=36.5n
let qfc = q8*1e15
let qrel = q8/(12*$iu*30e-12)*100
let rip = (vtmax - vtmin)*1e6
let drift = (vt10 - vt8)*1e6
let dmv = dmax*1000
let np = length(time)
let tonp = ton*1e12
let toffp = toff*1e12
let q2ps = q2/icp*1e12
echo "cp_tran_turn_on_ps = $&tonp"
echo "cp_tran_turn_off_ps = $&toffp"
echo "cp_tran_up_only_width_ps = $&q2ps"
echo "cp_tran_net_charge_fc = $&qfc"
echo "cp_tran_net_charge_pct_of_pulse = $&qrel"
echo "cp_tran_vctrl_ripple_uv = $&rip"
echo "cp_tran_vctrl_drift_uv = $&drift"
echo "cp_tran_dummy_max_mv = $&dmv"
echo "cp_tran_points = $&np"
rusage totcputime
.endc
.end
