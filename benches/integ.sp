integ bench: OTA-C integrator, TRIM = 8 (Cint 0.513 pF), SUM loaded by 4.9 pF (collection capacitor and a slice)
* X1, AC: 100 Mohm from VTUNE to SUM closes the loop at DC only (its pole with Cint is 3 kHz; A is read directly);
*   A(f) = VTUNE/SUM with a current into SUM.
*   Loop gain with the SUM load: A*beta, beta = Cint/(Cint + Csum); its unity-gain frequency and phase margin.
* X2, transient: FRST high to 2 ns (reset level), then 25 uA out of SUM (VTUNE ramps up to its top),
*   then 25 uA into SUM (down to its bottom): swing and the ramp rate (effective Cint).
Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}
Vone one 0 {vdd}
X1 sum1 vt1 0 one 0 0 0 vmid vdd 0 integ
R1 vt1 sum1 100meg
Cs1 sum1 0 {4.9p*cscale}
Cl1 vt1 0 20f
Ii1 0 sum1 dc 0 ac 1
X2 sum2 vt2 rst one 0 0 0 vmid vdd 0 integ
Cs2 sum2 0 {4.9p*cscale}
Cl2 vt2 0 20f
Vrst rst 0 pwl(0 {vdd} 2n {vdd} 2.02n 0)
Ii2 sum2 0 pwl(0 0 2.5n 0 2.52n 25u 42.5n 25u 42.52n -25u 90n -25u)
.option method=trap
.control
op
let vtop = v(vt1)
let vsop = v(sum1) - v(vmid)
let vsmv = vsop*1000
echo "integ_op_vtune_v = $&vtop"
echo "integ_offset_mv = $&vsmv"
ac dec 20 1e3 1e11
let a = v(vt1)/v(sum1)
let adb = db(a)
let ph = cph(a)*180/pi
let beta = 0.5127/(0.5127 + 4.9*1)
let lg = adb + db(beta)
meas ac a0 find adb at=1e3
meas ac ph0 find ph at=1e3
meas ac fu when lg=0
meas ac phu find ph when lg=0
let pm = 180 - (ph0 - phu)
let fug = fu/1e9
echo "integ_dc_gain_db = $&a0"
echo "integ_loop_ugf_ghz = $&fug"
echo "integ_loop_pm_deg = $&pm"
tran 5p 90n 0 20p
meas tran vrst find v(vt2) at=1.9n
meas tran vmax max v(vt2) from=2.5n to=42.5n
meas tran vmin min v(vt2) from=42.5n to=90n
meas tran t1 when v(vt2)=0.3 rise=1
meas tran t2 when v(vt2)=0.5 rise=1
let cint = 25e-6*(t2 - t1)/0.2*1e12
echo "integ_reset_vtune_v = $&vrst"
echo "integ_vtune_max_v = $&vmax"
echo "integ_vtune_min_v = $&vmin"
echo "integ_cint_eff_pf = $&cint"
.endc
.end
