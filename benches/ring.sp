ring bench: f of every band over VTUNE, Kring, coverage of 5.0-7.5 GHz, inner-window overlap, power
* The ring (X1) drives its load on OSC as in the oscillator block: D2's TSPC clock input modelled as a
* 4-fin gate (N1, N2; as the first cut's deck) and the buffer (X3) with its 20 fF, both on Vddl so that Vdd
* carries the ring's own current. Each point is its own short transient from the operating point with the
* stage nodes set by .ic (the starving devices start at their bias). trap, 1 ps steps (at 2 ps the trap
* steps stall at ff_cold); f is the mean over three periods after the second rising edge of OSC (VDD/2).
* VTUNE is ratiometric to VDD like the window: 0, VLL, VL, VMID, 0.40, VH, VHH, VDD (names in mV at 0.70 V).
* Printed: f_bB_vMMM (GHz), Kring at VMID from VL and 0.40 V (GHz/V), the inner windows' cover of
* 5.0-7.5 GHz, the least overlap of adjacent inner windows (% of the narrower), the fine gain's spread over
* bands and the outer window, and the ring's power at 7.5 GHz (interpolated in the lowest band whose inner
* window holds 7.5 GHz). The deck exits with an error if any measure fails. Cost: each point's
* transient time points (rusage tranpoints) and the CPU time (rusage time) go to the log.
* corner parameters named alone, so that a run between corners can set them
.param rsc = {rscale}
.param csc = {cscale}
.param cw = {cwire}
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vtune vtune 0 dc 0.35
Vb2 b2 0 dc 0
Vb1 b1 0 dc 0
Vb0 b0 0 dc 0
X1 vtune b2 b1 b0 osc vdd 0 ring
N1 ckn osc 0 0 nmos_lvt nfin=4
N2 ckn osc vddl vddl pmos_lvt nfin=4
X3 osc bout vddl 0 buf
Cb bout 0 20f
.ic v(x1.r1)=0 v(x1.r2)={vdd} v(x1.r3)=0
.option method=trap
.control
let vd = @vdd[dc]
let vr = vd/0.7
let vh2 = vd/2
let fa = vector(64)
let pa = vector(64)
let nfail = 0
let k = 0
foreach nb 0 1 2 3 4 5 6 7
  let b2v = vd*floor($nb/4)
  let b1v = vd*(floor($nb/2) - 2*floor($nb/4))
  let b0v = vd*($nb - 2*floor($nb/2))
  alter vb2 dc = $&b2v
  alter vb1 dc = $&b1v
  alter vb0 dc = $&b0v
  foreach mv 000 250 300 350 400 500 550 700
    let vt = vr*$mv/1000
    alter vtune dc = $&vt
    if $mv < 250
      tran 1p 4n 0 1p
    else
      if $mv < 350
        tran 1p 3n 0 1p
      else
        tran 1p 1.6n 0 1p
      end
    end
    rusage tranpoints
    meas tran ta when v(osc)=$&vh2 rise=2
    meas tran tb when v(osc)=$&vh2 rise=5
    if (ta > 0) & (tb > ta)
      meas tran iav avg i(vdd) from=$&ta to=$&tb
      let const.fa[const.k] = 3/(tb-ta)/1e9
      let const.pa[const.k] = -iav*const.vd*1e3
    else
      let const.fa[const.k] = 0
      let const.pa[const.k] = 0
      let const.nfail = const.nfail + 1
    end
    setplot const
    let fg = fa[k]
    echo "f_b{$nb}_v$mv = $&fg"
    let k = k + 1
    destroy all
  end
end
* per band: index b*8 + (0:0, 1:VLL, 2:VL, 3:VMID, 4:0.40, 5:VH, 6:VHH, 7:VDD)
let flo = 100
let fhi = 0
let ovmin = 1000
let kmin = 1000
let kmax = 0
let dv = vector(5)
let dv[0] = 0.05*vr
let dv[1] = 0.05*vr
let dv[2] = 0.05*vr
let dv[3] = 0.10*vr
let dv[4] = 0.05*vr
let pw75 = -1
let b = 0
while b < 8
  let i0 = 8*b
  let kr = (fa[i0+4] - fa[i0+2])/(0.1*vr)
  echo "kring_b{$&b}_vmid = $&kr"
  if fa[i0+2] < flo
    let flo = fa[i0+2]
  end
  if fa[i0+5] > fhi
    let fhi = fa[i0+5]
  end
  let j = 0
  while j < 5
    let s = (fa[i0+j+2] - fa[i0+j+1])/dv[j]
    if s < kmin
      let kmin = s
    end
    if s > kmax
      let kmax = s
    end
    let j = j + 1
  end
  if b < 7
    let sp1 = fa[i0+5] - fa[i0+2]
    let sp2 = fa[i0+13] - fa[i0+10]
    let spn = sp1
    if sp2 < sp1
      let spn = sp2
    end
    let ov = 100*(fa[i0+5] - fa[i0+10])/spn
    echo "overlap_b{$&b}_inner_pct = $&ov"
    if ov < ovmin
      let ovmin = ov
    end
  end
  if pw75 < 0
    if (fa[i0+2] <= 7.5) & (fa[i0+5] >= 7.5)
      let j = 2
      while j < 5
        if (fa[i0+j] <= 7.5) & (fa[i0+j+1] >= 7.5)
          let w = (7.5 - fa[i0+j])/(fa[i0+j+1] - fa[i0+j])
          let pw75 = pa[i0+j] + w*(pa[i0+j+1] - pa[i0+j])
        end
        let j = j + 1
      end
    end
  end
  let b = b + 1
end
let ksp = kmax/kmin
echo "ring_f_low_inner_ghz = $&flo"
echo "ring_f_high_inner_ghz = $&fhi"
echo "ring_overlap_min_inner_pct = $&ovmin"
echo "ring_kring_min_ghz_per_v = $&kmin"
echo "ring_kring_max_ghz_per_v = $&kmax"
echo "ring_kring_spread = $&ksp"
echo "ring_p_7g5_mw = $&pw75"
echo "ring_measure_failures = $&nfail"
rusage time
if (nfail > 0) | (pw75 < 0) | (kmin <= 0)
  echo "ERROR: a measure failed"
  quit 1
end
.endc
.end
