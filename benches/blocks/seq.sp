ledcds wake-up sequencer on transistors: enable to bias_en, ready, clamp release and power-down
* Sequencer in Icarus (d_cosim) with kit standard cells on its pins, 50 MHz clock, hold = 8 (the default).
* Figures (ns, from the 50 % of en_in to the 50 % of the output):
*   bias_en_ns    en_in rising  -> bias_en rising   (<= 3 clock periods, 60 ns)
*   clamp_off_ns  en_in rising  -> clamp falling    (bias_en + hold = 8 periods, 160 ns)
*   ready_ns      en_in rising  -> ready rising     (the clamp's release + 2 periods, 40 ns)
*   pd_clamp_ns   en_in falling -> clamp rising     (asynchronous: no clock in the path)
*   short_bias_v  greatest bias_en during a 30 ns en pulse (1.5 periods: must not wake)
* The models, temperature and {vdd} come from the corner's header.

.include $ROOT/benches/seq_drive.inc

vvdd vdd 0 {vdd}

* 50 MHz clock, 100 ps edges, 50 ohm source: 50 % crossings at 1 ns + k * 20 ns.
vclk clk_src 0 pulse(0 {vdd} 0.95n 100p 100p 9.9n 20n)
rclk clk_src clk_in 50

* en from the duty-cycle controller, 200 ps edges, 1 kohm source (a small gate's on-resistance):
* rises 1 ns after the clock edge at 21 ns, falls at 400 ns (in ON), then a short pulse at 502 ns.
ven en_src 0 pwl(0 0 21.9n 0 22.1n {vdd} 399.9n {vdd} 400.1n 0
+ 501.9n 0 502.1n {vdd} 531.9n {vdd} 532.1n 0)
ren en_src en_in 1k
cen en_in 0 5f

xseq en_in clk_in bias_en clamp ready vdd 0 seq_drive hold=8

cbias bias_en 0 50f
cclamp clamp 0 50f
cready ready 0 10f

.control
tran 5p 700n 0 0.2n
let vh = 0.5*v(vdd)[0]
meas tran bias_en_s trig v(en_in) val=$&vh rise=1 targ v(bias_en) val=$&vh rise=1
meas tran ready_s trig v(en_in) val=$&vh rise=1 targ v(ready) val=$&vh rise=1
meas tran clamp_off_s trig v(en_in) val=$&vh rise=1 targ v(clamp) val=$&vh fall=1
meas tran pd_clamp_s trig v(en_in) val=$&vh fall=1 targ v(clamp) val=$&vh rise=1 td=390n
meas tran short_bias_max max v(bias_en) from=500n to=600n
let bias_en_ns = bias_en_s*1e9
let ready_ns = ready_s*1e9
let clamp_off_ns = clamp_off_s*1e9
let pd_clamp_ns = pd_clamp_s*1e9
echo "bias_en_ns = $&bias_en_ns"
echo "ready_ns = $&ready_ns"
echo "clamp_off_ns = $&clamp_off_ns"
echo "pd_clamp_ns = $&pd_clamp_ns"
echo "short_bias_v = $&short_bias_max"
rusage totalcputime
.endc
.end
