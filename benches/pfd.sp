pfd: reset pulse, UP and DN widths and sign, complements' skew
* Three detectors on one REF (250 MHz): FB at 0 ps, FB lagging 50 ps (UP wider), FB leading 50 ps (DN wider).
* Outputs loaded by 0.5 fF each, about the pump's steering-switch gates plus wire.
* The supply ramps up in 300 ps from 0 V on every node (uic): at ss_cold the operating point of three
* detectors with both inputs low does not converge; the start-up state is gone by the measured edge at 9 ns.
Vdd vdd 0 pwl(0 0 0.3n {vdd})
.param tr=15p per=4n
Vref ref 0 pulse(0 {vdd} 1n {tr} {tr} {per/2-tr} {per})
Vfb0 fb0 0 pulse(0 {vdd} 1n {tr} {tr} {per/2-tr} {per})
Vfbl fbl 0 pulse(0 {vdd} 1.05n {tr} {tr} {per/2-tr} {per})
Vfbe fbe 0 pulse(0 {vdd} 0.95n {tr} {tr} {per/2-tr} {per})
X0 ref fb0 up0 upb0 dn0 dnb0 vdd 0 pfd
Xl ref fbl upl upbl dnl dnbl vdd 0 pfd
Xe ref fbe upe upbe dne dnbe vdd 0 pfd
Cu0 up0 0 0.5f
Cub0 upb0 0 0.5f
Cd0 dn0 0 0.5f
Cdb0 dnb0 0 0.5f
Cul upl 0 0.5f
Cubl upbl 0 0.5f
Cdl dnl 0 0.5f
Cdbl dnbl 0 0.5f
Cue upe 0 0.5f
Cube upbe 0 0.5f
Cde dne 0 0.5f
Cdbe dnbe 0 0.5f
.option method=trap
.control
tran 0.5p 10n 0 1p uic
meas tran vddv find v(vdd) at=8.5n
let h = vddv/2
let ov0 = (v(up0) + v(dn0) - abs(v(up0) - v(dn0)))/2
* the REF edge at 9 ns (start-up over; every measure starts at 8.5 ns)
meas tran rst0 trig ov0 val=$&h td=8.5n rise=1 targ ov0 val=$&h td=8.5n fall=1
meas tran up0w trig v(up0) val=$&h td=8.5n rise=1 targ v(up0) val=$&h td=8.5n fall=1
meas tran dn0w trig v(dn0) val=$&h td=8.5n rise=1 targ v(dn0) val=$&h td=8.5n fall=1
meas tran uplw trig v(upl) val=$&h td=8.5n rise=1 targ v(upl) val=$&h td=8.5n fall=1
meas tran dnlw trig v(dnl) val=$&h td=8.5n rise=1 targ v(dnl) val=$&h td=8.5n fall=1
meas tran upew trig v(upe) val=$&h td=8.5n rise=1 targ v(upe) val=$&h td=8.5n fall=1
meas tran dnew trig v(dne) val=$&h td=8.5n rise=1 targ v(dne) val=$&h td=8.5n fall=1
* complements: UPB falls as UP rises; skew of the crossings, both edges
meas tran upr trig v(up0) val=$&h td=8.5n rise=1 targ v(upb0) val=$&h td=8.5n fall=1
meas tran upf trig v(up0) val=$&h td=8.5n fall=1 targ v(upb0) val=$&h td=8.5n rise=1
meas tran dnr trig v(dn0) val=$&h td=8.5n rise=1 targ v(dnb0) val=$&h td=8.5n fall=1
meas tran dnf trig v(dn0) val=$&h td=8.5n fall=1 targ v(dnb0) val=$&h td=8.5n rise=1
* delay from REF's edge to UP's rise
meas tran tdup trig v(ref) val=$&h td=8.5n rise=1 targ v(up0) val=$&h td=8.5n rise=1
let s = 1e12
let r1 = rst0*s
let r2 = up0w*s
let r3 = dn0w*s
let r4 = uplw*s
let r5 = dnlw*s
let r6 = upew*s
let r7 = dnew*s
let r8 = upr*s
let r9 = upf*s
let r10 = dnr*s
let r11 = dnf*s
let r12 = tdup*s
echo "pfd_reset_ps = $&r1"
echo "pfd_up_ps_off0 = $&r2"
echo "pfd_dn_ps_off0 = $&r3"
echo "pfd_up_ps_lag50 = $&r4"
echo "pfd_dn_ps_lag50 = $&r5"
echo "pfd_up_ps_lead50 = $&r6"
echo "pfd_dn_ps_lead50 = $&r7"
echo "pfd_upb_skew_rise_ps = $&r8"
echo "pfd_upb_skew_fall_ps = $&r9"
echo "pfd_dnb_skew_rise_ps = $&r10"
echo "pfd_dnb_skew_fall_ps = $&r11"
echo "pfd_ref_to_up_ps = $&r12"
.endc
.end
