buf bench: 7.5 GHz input from an ideal source with 15 ps edges, 20 fF load
* wire load named alone, so that a run at another load can set it
.param cw = {cwire}
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 0 15p 15p 51.67p 133.33p)
X1 in out vdd 0 buf
Cl out 0 20f
.option method=trap
.tran 0.25p 2.2n 0 0.25p
.control
run
let v20 = 0.2*v(vdd)[0]
let v80 = 0.8*v(vdd)[0]
* edges after start-up: the 10th cycle on
meas tran tr trig v(out) val=$&v20 rise=10 targ v(out) val=$&v80 rise=10
meas tran tf trig v(out) val=$&v80 fall=10 targ v(out) val=$&v20 fall=10
* supply power over 10 whole cycles, 0.8 to 2.133 ns
meas tran iavg avg i(vdd) from=0.8n to=2.1333n
meas tran vmax max v(out) from=0.8n to=2.1333n
meas tran vmin min v(out) from=0.8n to=2.1333n
let trps = tr*1e12
let tfps = tf*1e12
let pmw = -iavg*v(vdd)[0]*1e3
echo "buf_rise_ps = $&trps"
echo "buf_fall_ps = $&tfps"
echo "buf_power_mw = $&pmw"
echo "buf_out_high_v = $&vmax"
echo "buf_out_low_v = $&vmin"
.endc
.end
