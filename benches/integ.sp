integ bench: the OTA-C integrator at trim code 8, SUM loaded by the delivering slice's Cf
* Cf(8) on SUM as an ideal capacitor (its 150 ohm switch pair left out, the harder case for the
* loop), 20 fF on VTUNE (the ring's and the window comparator's inputs)
.param rsc = {rscale}
.param csc = {cscale}
.param cw = {cwire}
.param cf8 = {0.9p/sqrt(2)*pow(2, 8/15)*csc}
.param ci8 = {0.8*cf8}
.param qpk = {cf8*0.2/0.7*vdd}
Vdd1 vdd1 0 {vdd}
Vdd vdd 0 {vdd}
Vmid vmid 0 {0.35/0.7*vdd}
Vone one 0 {vdd}
* Cint(8) in pF as a level, to be read in the control section
Vci ci 0 {ci8*1e12}
* the DC conductance across Cint in uS: 1 Mohm plus the leaf's eight 10 Mohm bleeds across the switched-on increments
Vgf gf 0 {1 + 8/(10*rsc)}

* X1, operating point and loop gain: 1 Mohm from VTUNE to SUM closes the loop at DC (100 Mohm let
* the input's gate leakage set VTUNE up to 0.6 V at the cold corners); T = H/(H0 - H) against the
* ideal H0 = -1/(j w Cint + G)
X1 sum1 vt1 0 0 0 0 0 0 0 0 one one one one one one one one vmid vdd1 0 integ
R1 vt1 sum1 1meg
Cs1 sum1 0 {cf8}
Cl1 vt1 0 20f
Ii1 0 sum1 dc 0 ac 1

* X2, charge steps into SUM in 20 ps: 5 % of Cf*Vpk at 1 ns, a whole packet at 3 ns; VTUNE's
* error 333 ps later (the packet period at 6 GHz)
X2 sum2 vt2 0 0 0 0 0 0 0 0 one one one one one one one one vmid vdd 0 integ
R2 vt2 sum2 1meg
Cs2 sum2 0 {cf8}
Cl2 vt2 0 20f
Ii2 0 sum2 pwl(0 0 1n 0 1.001n {0.05*qpk/20p} 1.02n {0.05*qpk/20p} 1.021n 0 3n 0 3.001n {qpk/20p} 3.02n {qpk/20p} 3.021n 0)

* X3, FRST high
X3 sum3 vt3 one 0 0 0 0 0 0 0 one one one one one one one one vmid vdd 0 integ
Cs3 sum3 0 {cf8}
Cl3 vt3 0 20f
.option method=trap
.control
op
let pw = -i(vdd1)*v(vdd)*1e3
let vos = (v(sum1) - v(vmid))*1e3
let vtop = v(vt1)
let vrst = v(vt3)*1e3
let srst = (v(sum3) - v(vmid))*1e3
let civ = v(ci)*1e-12
set civs = "$&civ"
let gfv = v(gf)*1e-6
set gfs = "$&gfv"
echo "integ_power_mw = $&pw"
echo "integ_offset_mv = $&vos"
echo "integ_op_vtune_v = $&vtop"
echo "integ_reset_vtune_mv = $&vrst"
echo "integ_reset_sum_mv = $&srst"
if pw < 0.01
  echo "ERROR: no supply current"
  quit 1
end
ac dec 40 1e3 1e11
let h = v(vt1)
let h0 = -1/(j(2*pi*frequency*$civs) + $gfs)
let lg = h/(h0 - h)
let lgdb = db(lg)
let lgph = 180/pi*cph(lg)
meas ac t0 find lgdb at=1e4
meas ac ugf when lgdb=0
meas ac phu find lgph at=ugf
let pm = 180 + phu
let ugfg = ugf/1e9
echo "integ_loop_gain_10khz_db = $&t0"
echo "integ_beta_gbw_ghz = $&ugfg"
echo "integ_phase_margin_deg = $&pm"
tran 0.5p 6n 0 0.5p
rusage time
meas tran v1a find v(vt2) at=0.99n
meas tran v1b find v(vt2) at=1.353n
meas tran v1c find v(vt2) at=2.9n
meas tran v2b find v(vt2) at=3.353n
meas tran v2c find v(vt2) at=5.9n
let st1 = v1c - v1a
let st2 = v2c - v1c
let e1 = 100*(v1b - v1c)/st1
let e2 = 100*(v2b - v2c)/st2
let st1m = st1*1e3
let st2m = st2*1e3
echo "integ_small_step_mv = $&st1m"
echo "integ_small_step_err_333ps_pct = $&e1"
echo "integ_packet_step_mv = $&st2m"
echo "integ_packet_step_err_333ps_pct = $&e2"
if abs(st1m) < 1
  echo "ERROR: no VTUNE step"
  quit 1
end
.endc
.end
