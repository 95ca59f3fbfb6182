cp: static UP and DN currents against VCTRL, Icp for M = 10, 12, 15
* Each pump has its own IBIAS = 10.25 uA.(vdd/0.7)/rscale (as the bias makes it) and its own ammeter to
* one swept VCTRL source. Xu*: UP high, DN low (I_up out of VCTRL); Xd*: UP low, DN high (I_dn into VCTRL).
* The operating point of the pump's 278 devices does not converge in ngspice (gmin and source stepping fail),
* so the 'static' sweep is a slow transient: the supply ramps up in 100 ns, then IBIAS (100 to 200 ns: at ff_cold IBIAS during the supply ramp stalls the step), all settles to 1.5 us,
* then VCTRL ramps 0.2 -> 0.5 V in 3 us (0.1 V/us, quasi-static): 0.25, 0.35, 0.45 V at 2.0, 3.0, 4.0 us.
.param ib={10.25u*(vdd/0.7)/rscale}
Vdd vdd 0 pwl(0 0 100n {vdd})
Vc vc 0 pwl(0 0 100n 0.2 1.5u 0.2 4.5u 0.5)
* M = 12 (1100)
Iu12 vdd ibu12 pwl(0 0 100n 0 200n {ib})
Vmu12 vcu12 vc 0
Xu12 vdd 0 0 vdd vdd vdd 0 0 ibu12 vcu12 vdd 0 cp
Id12 vdd ibd12 pwl(0 0 100n 0 200n {ib})
Vmd12 vcd12 vc 0
Xd12 0 vdd vdd 0 vdd vdd 0 0 ibd12 vcd12 vdd 0 cp
* M = 10 (1010)
Iu10 vdd ibu10 pwl(0 0 100n 0 200n {ib})
Vmu10 vcu10 vc 0
Xu10 vdd 0 0 vdd vdd 0 vdd 0 ibu10 vcu10 vdd 0 cp
Id10 vdd ibd10 pwl(0 0 100n 0 200n {ib})
Vmd10 vcd10 vc 0
Xd10 0 vdd vdd 0 vdd 0 vdd 0 ibd10 vcd10 vdd 0 cp
* M = 15 (1111)
Iu15 vdd ibu15 pwl(0 0 100n 0 200n {ib})
Vmu15 vcu15 vc 0
Xu15 vdd 0 0 vdd vdd vdd vdd vdd ibu15 vcu15 vdd 0 cp
Id15 vdd ibd15 pwl(0 0 100n 0 200n {ib})
Vmd15 vcd15 vc 0
Xd15 0 vdd vdd 0 vdd vdd vdd vdd ibd15 vcd15 vdd 0 cp
.option method=trap
.control
tran 2n 4.5u 0 2n uic
let iup = i(vmu12)*1e6
let idn = -i(vmd12)*1e6
let mm = 200*(iup - idn)/(iup + idn)
let amm = abs(mm)
meas tran iu25 find iup at=2.0u
meas tran iu35 find iup at=3.0u
meas tran iu45 find iup at=4.0u
meas tran id25 find idn at=2.0u
meas tran id35 find idn at=3.0u
meas tran id45 find idn at=4.0u
meas tran mm25 find mm at=2.0u
meas tran mm35 find mm at=3.0u
meas tran mm45 find mm at=4.0u
meas tran mmax max amm from=2.0u to=4.0u
let iup10 = i(vmu10)*1e6
let idn10 = -i(vmd10)*1e6
let iup15 = i(vmu15)*1e6
let idn15 = -i(vmd15)*1e6
meas tran iu10 find iup10 at=3.0u
meas tran id10 find idn10 at=3.0u
meas tran iu15 find iup15 at=3.0u
meas tran id15 find idn15 at=3.0u
echo "cp_iup_ua_v250 = $&iu25"
echo "cp_iup_ua_v350 = $&iu35"
echo "cp_iup_ua_v450 = $&iu45"
echo "cp_idn_ua_v250 = $&id25"
echo "cp_idn_ua_v350 = $&id35"
echo "cp_idn_ua_v450 = $&id45"
echo "cp_mismatch_pct_v250 = $&mm25"
echo "cp_mismatch_pct_v350 = $&mm35"
echo "cp_mismatch_pct_v450 = $&mm45"
echo "cp_mismatch_pct_max = $&mmax"
echo "cp_iup_ua_m10 = $&iu10"
echo "cp_idn_ua_m10 = $&id10"
echo "cp_iup_ua_m15 = $&iu15"
echo "cp_idn_ua_m15 = $&id15"
.endc
.end
