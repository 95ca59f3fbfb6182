ring bench: frequency per band over VTUNE, supply current
* The ring (X1) drives its load on OSC: a buf input (X2, with its 20 fF) and a TSPC clock gate of 4 fins
* (N1, N2), both on a separate supply so that Vdd carries the ring's own current.
* Each point is its own short transient from an operating point with R1 and R3 held low and R2 high (.ic):
* the stacked starving devices start at their bias, so the first periods are already the settled ones
* (a start from zero, uic, read up to 8 % slow); the period is the mean of two after the second rising edge of OSC.
* VTUNE: 0, 0.1, 0.2, then 50 mV steps over the outer window 0.25..0.55, 0.6 and VDD (names in mV at 0.70 V).
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vtune vtune 0 dc 0.35
Vb2 b2 0 dc 0
Vb1 b1 0 dc 0
Vb0 b0 0 dc 0
X1 vtune b2 b1 b0 osc vdd 0 ring
X2 osc bout vddl 0 buf
Cb bout 0 20f
N1 ckn osc 0 0 nmos_rvt nfin=2
N2 ckn osc vddl vddl pmos_rvt nfin=2
.ic v(x1.r1)=0 v(x1.r2)={vdd} v(x1.r3)=0
.option method=trap
.control
let vd = @vdd[dc]
let vr = vd/0.7
foreach nb 0 1 2 3 4 5 6 7
  let b2v = vd*floor($nb/4)
  let b1v = vd*(floor($nb/2) - 2*floor($nb/4))
  let b0v = vd*($nb - 2*floor($nb/2))
  alter vb2 dc = $&b2v
  alter vb1 dc = $&b1v
  alter vb0 dc = $&b0v
  foreach mv 000 100 200 250 300 350 400 450 500 550 600 700
* VTUNE ratiometric to VDD, like the window (architecture, Design constants)
    let vt = vr*$mv/1000
    alter vtune dc = $&vt
    if $mv < 250
      tran 1p 3n 0 1p
    else
      tran 1p 1.6n 0 1p
    end
    let vh = vd/2
    meas tran tp trig v(osc) val=$&vh rise=2 targ v(osc) val=$&vh rise=4
    let fg = 2/tp/1e9
    echo "f_b{$nb}_v$mv = $&fg"
    destroy all
  end
end
* supply current of the ring alone at band 4, VTUNE at VDD/2; over 4 periods after start-up
alter vb2 dc = $&vd
alter vb1 dc = 0
alter vb0 dc = 0
let vt = vd/2
alter vtune dc = $&vt
tran 1p 1.6n 0 1p
let vh = vd/2
meas tran ta when v(osc)=$&vh rise=2
meas tran tb when v(osc)=$&vh rise=6
meas tran iavg avg i(vdd) from=$&ta to=$&tb
let iua = -iavg*1e6
let pmw = -iavg*vd*1e3
let fg = 4/(tb-ta)/1e9
echo "ring_i_b4_vmid_ua = $&iua"
echo "ring_p_b4_vmid_mw = $&pmw"
echo "ring_f_b4_vmid = $&fg"
.endc
.end
