iq bench: I/Q divider, output buffers and feedback divider as at the top level, from a tank-like 10 GHz source

.param fosc = 10g
.param vtank = 0.325
.param t_release = 0.4n

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ven ensrc 0 {vdd}
xren ensrc en 0 rppd w=1u l=3.62u b=0
xbias vdd 0 en itail vbase icml_iq icml_bi icml_bq icml_oi icml_oq icml_h1 icml_h2 icml_h3 icml_c2c
+ icp ifol_cp ifol_cal ifol_pre iwin bias

* OTHER BIAS CONSUMERS
* Each output that this bench does not use sinks into the diode that its own block would offer.
xlitail itail itail 0 0 sg13_lv_nmos w=4u l=0.5u
xlicp icp icp 0 0 sg13_lv_nmos w=2u l=0.5u
xlifcp ifol_cp ifol_cp 0 0 sg13_lv_nmos w=1u l=0.5u
xlifcal ifol_cal ifol_cal 0 0 sg13_lv_nmos w=1u l=0.5u
xlifpre ifol_pre ifol_pre 0 0 sg13_lv_nmos w=1u l=0.5u
xliwin iwin iwin 0 0 sg13_lv_nmos w=1u l=0.5u
xrvbase vbase vbaseload 0 rppd w=1u l=38.6u b=0
cvbase vbaseload 0 200f

* TANK-LIKE SOURCE
* Each side is driven through 150 ohm, about half the tank's parallel resistance.
vtankp tanksrcp 0 sin({vdd} {vtank} {fosc})
vtankn tanksrcn 0 sin({vdd} {-vtank} {fosc})
xrtankp tanksrcp p 0 rppd w=2u l=0.9u b=0
xrtankn tanksrcn n 0 rppd w=2u l=0.9u b=0

* DIVIDER RESET
vrstsrc rstsrc 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 30p} 0)
xrstp1 div_resetb rstsrc vdd vdd sg13_lv_pmos w=2u l=0.13u
xrstn1 div_resetb rstsrc 0 0 sg13_lv_nmos w=1u l=0.13u
xrstp2 div_reset div_resetb vdd vdd sg13_lv_pmos w=4u l=0.13u
xrstn2 div_reset div_resetb 0 0 sg13_lv_nmos w=2u l=0.13u

* I/Q DIVIDER AND OUTPUTS
* Every instance from iqdiv to DIV is a copy of its line in ip/larkpll.sp, with the same nets,
* so that any difference between the I and Q loads shows here.
xiq vdd 0 p n ip in qp qn icml_iq iqdiv
xbufi vdd 0 ip in bip bin icml_bi buf1
xbufq vdd 0 qp qn bqp bqn icml_bq buf1
xobufi vdd 0 bip bin out_ip out_in icml_oi obuf
xobufq vdd 0 bqp bqn out_qp out_qn icml_oq obuf
cloadip out_ip 0 100f
cloadin out_in 0 100f
cloadqp out_qp 0 100f
cloadqn out_qn 0 100f

* FEEDBACK DIVIDER
xhalfi vdd 0 bip bin div_reset h1p h1n icml_h1 half
xhalfq vdd 0 bqp bqn div_reset h2p h2n icml_h2 half
xhalfq2 vdd 0 h2p h2n div_reset h4p h4n icml_h3 half
xhalf2 vdd 0 h1p h1n div_reset h3p h3n icml_h3 half
xc2c vdd 0 h3p h3n divck icml_c2c c2c
xdiv vdd 0 divck div_resetb div tspc4
cpfd div 0 10f $ PFD DIV input and wire

* KICK
* A 1 fC charge moves the I/Q divider off its balance point, as noise would.
ikick ip 0 pulse(0 50u 10p 10p 10p 10p 1)

.control
* The lag of most seeds still drifts by up to 0.45 degrees over the eight cycles, so a later or shorter
* window moves every figure. Keep tmeas and the cycle count. The last edge read falls before 3.8 ns.
tran 0.5p 3.9n 0 2p
let tmeas = 2e-9
let tstop = 3.9e-9

* I/Q AND DUTY
* Each I cycle after tmeas gives the lag of the next Q rising edge behind its rising edge, and the
* duty of I and of Q over that cycle.
let di = v(out_ip) - v(out_in)
let dq = v(out_qp) - v(out_qn)
let cycles = 8
let lag = vector(cycles)
let duty = vector(2 * cycles)
let k = 0
while k < cycles
  let edge = k + 1
  let next = k + 2
  meas tran ti_rise when di=0 rise=$&edge td=$&tmeas
  meas tran ti_next when di=0 rise=$&next td=$&tmeas
  meas tran ti_fall when di=0 fall=1 td=$&ti_rise
  meas tran tq_rise when dq=0 rise=1 td=$&ti_rise
  meas tran tq_fall when dq=0 fall=1 td=$&tq_rise
  meas tran tq_next when dq=0 rise=1 td=$&tq_fall
  let period = ti_next - ti_rise
  let lag[k] = 360 * (tq_rise - ti_rise) / period - 90
  let duty[2 * k] = 100 * (ti_fall - ti_rise) / period
  let duty[2 * k + 1] = 100 * (tq_fall - tq_rise) / (tq_next - tq_rise)
  let k = k + 1
end
let iq_error = vecmax(abs(lag))
let iq_sys = mean(lag)
let duty_min = vecmin(duty)
let duty_max = vecmax(duty)

* OUTPUT SWING
meas tran out_max max di from=$&tmeas to=$&tstop
meas tran out_min min di from=$&tmeas to=$&tstop
let swing = 1000 * (out_max - out_min) / 2

* DIVIDE BY FOUR
let dh = v(h3p) - v(h3n)
meas tran th_first when dh=0 rise=1 td=$&tmeas
meas tran th_second when dh=0 rise=2 td=$&tmeas
meas tran ti_first when di=0 rise=1 td=$&th_first
meas tran ti_last when di=0 rise=5 td=$&th_first
let div4_ghz = 1e-9 / (th_second - th_first)
let div4_ratio = (th_second - th_first) / ((ti_last - ti_first) / 4)

* Q DUMMIES
* Both dummies must run for their switching loads to match, so the second one's division is checked.
let dd = v(h4p) - v(h4n)
meas tran td_first when dd=0 rise=1 td=$&tmeas
meas tran td_second when dd=0 rise=2 td=$&tmeas
let dummy_div4_ratio = (td_second - td_first) / ((ti_last - ti_first) / 4)

echo "iq_error_deg = $&iq_error"
echo "iq_sys_deg = $&iq_sys"
echo "duty_min_pct = $&duty_min"
echo "duty_max_pct = $&duty_max"
echo "swing_mv = $&swing"
echo "div4_ghz = $&div4_ghz"
echo "div4_ratio = $&div4_ratio"
echo "dummy_div4_ratio = $&dummy_div4_ratio"
.endc

.end
