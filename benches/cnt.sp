cnt bench: counts at M = 10, 12, 15 with two changes of M mid-count, at 2.5, 3.75 and 4.5 GHz; clock-to-FB delay; power; highest clock
* Devices: the counter (96 transistors) on its own supply Vdut; its clock through an inverter of 4/3 fins
* (the drive of div2's Q) from an ideal pulse of 15 ps edges; FB into 2 fins of PFD gate and a wire.
* Start: every run starts from its operating point with RST high and the clock low, which holds every
* flip-flop output high (A0 A1 A2 FB MO1 MO2 = 1), a state off the count cycle; RST falls at 10..25 ps,
* ahead of the first rising clock edge. Before the runs, one operating point with the clock held high
* and RST high. No node shunt. The cell
* equations give, from that state and M = 10, FB on CK edges 2, 8, 18, 28, 38 (edge 0 at td): the count
* cycle from edge 8 on. M goes 10 -> 12 between edges 33 and 34 (six edges after FB's edge 28, mid-count)
* and 12 -> 15 between edges 67 and 68 (six after FB's edge 62); the counts then end on edges 38 (10,
* the old M), 50, 62, 74 (12; 74 is the count in which M changed), 89, 104 (15).
* Figures (in CK periods, measured between FB's rising edges at VDD/2):
*   cnt_fF_m10a, _m10b: two whole counts at M = 10; cnt_fF_chg1: the count in which M went 10 -> 12
*   (must read 10); cnt_fF_m12a, _m12b: 12; cnt_fF_chg2: the count in which M went 12 -> 15 (must read 12);
*   cnt_fF_m15a, _m15b: 15.  cnt_fF_tfb_ps: CK rising to FB rising, both at VDD/2, on the 5th FB edge.
*   cnt_fF_p_uw: the counter's supply power over the two counts at M = 12.
* Edges are counted from 1.5 CK periods after td (FB starts high and falls first). Steps: trap, at
* most 1 ps (222 a period at 4.5 GHz, more than the 50 a frequency needs): at 2 ps a run at 2.5 GHz
* stops on "timestep too small" (at 3 ps at 4.5 GHz too). Half-step check at tt (the 4.5 GHz count run
* and the search at 20, 24, 28 GHz, by hand on signoff's tt deck): 1 ps against 0.5 ps gave the same
* counts, tfb 10.638 against 10.628 ps, power 5.6005 against 5.6072 uW, fmax 24 against 24 GHz, in
* 32134 against 61380 points and 48 against 96 s of CPU.
.param fghz=4.5 tr=15p td=50p
.param fck={fghz*1e9} tp={1/(fghz*1e9)}
.param tc1={td+33.5/(fghz*1e9)} tc2={td+67.5/(fghz*1e9)} tm=50p
.param mfix=0 ckhi=0
Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}
Vin cki 0 PULSE({vdd*(1-ckhi)} {vdd*ckhi} {td-tr/2} {tr} {tr} {0.5/fck-tr} {1/fck})
Vrst rst 0 PWL(0 {vdd} 10p {vdd} 25p 0)
Ninp ck cki vdd vdd pmos_lvt nfin=4
Ninn ck cki 0 0 nmos_lvt nfin=3
Cck ck 0 {cwire}
* M: 10 (1010) until tc1, 12 (1100) until tc2, then 15 (1111); mfix = 1 holds M at 15 throughout
Vm3 m3 0 {vdd}
Vm2 m2 0 PWL(0 {vdd*mfix} {tc1} {vdd*mfix} {tc1+tm} {vdd})
Vm1 m1 0 PWL(0 {vdd} {tc1} {vdd} {tc1+tm} {vdd*mfix} {tc2} {vdd*mfix} {tc2+tm} {vdd})
Vm0 m0 0 PWL(0 {vdd*mfix} {tc2} {vdd*mfix} {tc2+tm} {vdd})
X1 ck m3 m2 m1 m0 rst fb vdut 0 cnt
Nl1 lfb fb vdd vdd pmos_lvt nfin=1
Nl2 lfb fb 0 0 nmos_lvt nfin=1
Clfb lfb 0 {cwire}
.option method=trap
.tran 5p 24n
.control
set num_threads=1
let ncnt = 0
let nsrch = 0
* operating point with the clock held high
alterparam ckhi = 1
reset
op
setplot const
alterparam ckhi = 0
foreach fv 2.5 3.75 4.5
  alterparam fghz = $fv
  alterparam mfix = 0
  reset
  let tp = 1e-9/$fv
  let tstop = 50e-12 + 106*tp
  let tmax = 1e-12
  tran $&tmax $&tstop 0 $&tmax
  let ncnt = ncnt + length(time)
  let vh = vecmax(v(vdd))/2
  let tskip = 50e-12 + 1.5*tp
  let tf2 = -1
  let tf3 = -1
  let tf4 = -1
  let tf5 = -1
  let tf6 = -1
  let tf7 = -1
  let tf8 = -1
  let tf9 = -1
  let tf10 = -1
  meas tran tf2 when v(fb)=$&vh rise=2 td=$&tskip
  meas tran tf3 when v(fb)=$&vh rise=3 td=$&tskip
  meas tran tf4 when v(fb)=$&vh rise=4 td=$&tskip
  meas tran tf5 when v(fb)=$&vh rise=5 td=$&tskip
  meas tran tf6 when v(fb)=$&vh rise=6 td=$&tskip
  meas tran tf7 when v(fb)=$&vh rise=7 td=$&tskip
  meas tran tf8 when v(fb)=$&vh rise=8 td=$&tskip
  meas tran tf9 when v(fb)=$&vh rise=9 td=$&tskip
  meas tran tf10 when v(fb)=$&vh rise=10 td=$&tskip
  if tf10 < 0
    echo "cnt: an FB edge is missing at $fv GHz"
    quit 1
  end
  let ma = (tf3 - tf2)/tp
  let mb = (tf4 - tf3)/tp
  let c1 = (tf5 - tf4)/tp
  let na = (tf6 - tf5)/tp
  let nb = (tf7 - tf6)/tp
  let c2 = (tf8 - tf7)/tp
  let ka = (tf9 - tf8)/tp
  let kb = (tf10 - tf9)/tp
* CK's rising edge before FB's 5th rising edge
  let tcl = tf5 - 0.9*tp
  let tckr = -1
  meas tran tckr when v(ck)=$&vh rise=1 td=$&tcl
  if tckr < 0
    quit 1
  end
  let tfb = (tf5 - tckr)*1e12
* power over the two counts at M = 12 (FB's 5th to 7th edge)
  let iav = 0
  meas tran iav avg i(vdut) from=$&tf5 to=$&tf7
  let puw = -iav*vecmax(v(vdd))*1e6
  set tag = "{$fv}"
  if $fv = 2.5
    set tag = "f2g5"
  end
  if $fv = 3.75
    set tag = "f3g75"
  end
  if $fv = 4.5
    set tag = "f4g5"
  end
  echo "cnt_{$tag}_m10a = $&ma"
  echo "cnt_{$tag}_m10b = $&mb"
  echo "cnt_{$tag}_chg1 = $&c1"
  echo "cnt_{$tag}_m12a = $&na"
  echo "cnt_{$tag}_m12b = $&nb"
  echo "cnt_{$tag}_chg2 = $&c2"
  echo "cnt_{$tag}_m15a = $&ka"
  echo "cnt_{$tag}_m15b = $&kb"
  echo "cnt_{$tag}_tfb_ps = $&tfb"
  echo "cnt_{$tag}_p_uw = $&puw"
end
echo "cnt_count_points = $&ncnt"
* Highest clock: M = 15 held, from the same start (FB on edges 3, 10, 25, 40); a frequency passes when
* the counts from FB's 2nd to 3rd and 3rd to 4th edges are each 15 CK periods within 0.1. The list
* (6, 8, 10, 12, 14, 16, 18, 20, 24, 28 GHz) goes up and stops at the first failure; cnt_fmax_ghz is
* the last pass (4.5 if 6 GHz fails, since the counts above passed at 4.5 GHz).
alterparam mfix = 1
set fmaxs = 4.5
foreach fv 6 8 10 12 14 16 18 20 24 28
  alterparam fghz = $fv
  reset
  let tp = 1e-9/$fv
  let tstop = 50e-12 + 43*tp
  let tmax = 1e-12
  tran $&tmax $&tstop 0 $&tmax
  let nsrch = nsrch + length(time)
  let vh = vecmax(v(vdd))/2
  let tskip = 50e-12 + 1.5*tp
  let sf2 = -1
  let sf3 = -1
  let sf4 = -1
  meas tran sf2 when v(fb)=$&vh rise=2 td=$&tskip
  meas tran sf3 when v(fb)=$&vh rise=3 td=$&tskip
  meas tran sf4 when v(fb)=$&vh rise=4 td=$&tskip
  let ok = 0
  if sf4 > 0
    if abs((sf3 - sf2)/tp - 15) < 0.1
      if abs((sf4 - sf3)/tp - 15) < 0.1
        let ok = 1
      end
    end
  end
  echo "cnt_at_ghz $fv ok $&ok"
  if ok < 1
    break
  end
  set fmaxs = $fv
end
echo "cnt_fmax_ghz = $fmaxs"
echo "cnt_search_points = $&nsrch"
rusage
.endc
