f2v bench: charge per packet into an ideal virtual ground at VMID, TRIM 0, 7, 8, 15; collection check at code 8
* Clocks: ideal sources at 6 GHz/8 (CK8 750 MHz, CK4 1.5 GHz, 20 ps edges), one packet every 333 ps.
* SUM and GMO of each copy are held at VMID by sources; charge into SUM is the integral of i(Vs..).
* The copy X8i draws 0.9 mA out of GMO (as the transconductor does): its packet should carry Cf*VREF - 0.9 mA*333 ps.
.param tp=0.16667n
Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}
Vref vref 0 {vdd/2}
Vone one 0 {vdd}
Vck8 ck8 0 pulse(0 {vdd} {tp} 20p 20p {4*tp-20p} {8*tp})
Vck8b ck8b 0 pulse({vdd} 0 {tp} 20p 20p {4*tp-20p} {8*tp})
Vck4 ck4 0 pulse(0 {vdd} {tp} 20p 20p {2*tp-20p} {4*tp})
Vck4b ck4b 0 pulse({vdd} 0 {tp} 20p 20p {2*tp-20p} {4*tp})
Vs0 s0 0 {vdd/2}
Vs7 s7 0 {vdd/2}
Vs8 s8 0 {vdd/2}
Vs15 s15 0 {vdd/2}
Vs8i s8i 0 {vdd/2}
X0 ck8 ck8b ck4 ck4b 0 0 0 0 vref vmid vmid s0 vdd 0 f2v
X7 ck8 ck8b ck4 ck4b 0 one one one vref vmid vmid s7 vdd 0 f2v
X8 ck8 ck8b ck4 ck4b one 0 0 0 vref vmid vmid s8 vdd 0 f2v
X15 ck8 ck8b ck4 ck4b one one one one vref vmid vmid s15 vdd 0 f2v
X8i ck8 ck8b ck4 ck4b one 0 0 0 vref vmid gmo s8i vdd 0 f2v
Igm gmo 0 pwl(0 0 20p 0.9m)
Rgmo gmo vmid 1meg
.option method=trap
.tran 1p 5.4n
.control
run
* 12 packets: three CK8 periods from 1.333 ns
meas tran q0 integ i(Vs0) from=1.3333n to=5.3333n
meas tran q7 integ i(Vs7) from=1.3333n to=5.3333n
meas tran q8 integ i(Vs8) from=1.3333n to=5.3333n
meas tran q15 integ i(Vs15) from=1.3333n to=5.3333n
meas tran q8i integ i(Vs8i) from=1.3333n to=5.3333n
meas tran vref0 avg v(vref) from=0 to=1n
meas tran gmin find v(x8i.ca) at=5.3n
meas tran gmax max v(x8i.ca) from=1.3333n to=5.3333n
meas tran gmlo min v(x8i.ca) from=1.3333n to=5.3333n
let c0 = q0/12*1e15
let c7 = q7/12*1e15
let c8 = q8/12*1e15
let c15 = q15/12*1e15
let ci = q8i/12*1e15
let cexp = c8 - 0.9e-3*0.33333e-9*1e15
let r87 = 100*(c8/c7 - 1)
let r150 = c15/c0
let cf8 = c8/vref0/1000
let colerr = 100*(ci - cexp)/c8
let gsw = (gmax - gmlo)*1000
echo "f2v_q_fc_c0 = $&c0"
echo "f2v_q_fc_c7 = $&c7"
echo "f2v_q_fc_c8 = $&c8"
echo "f2v_q_fc_c15 = $&c15"
echo "f2v_step_c7_c8_pct = $&r87"
echo "f2v_ratio_c15_c0 = $&r150"
echo "f2v_cf_eff_pf_c8 = $&cf8"
echo "f2v_q_net_fc_c8_gm900u = $&ci"
echo "f2v_q_net_expected_fc = $&cexp"
echo "f2v_collection_err_pct_of_packet = $&colerr"
echo "f2v_gmo_swing_mv = $&gsw"
.endc
.end
