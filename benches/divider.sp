divider bench: feedback divider from a tank-like source through the I/Q chain, released at eight tank phases, and the logic-clock tspc4 on REF
.csparam vddc = {vdd}

* The tank runs 1.2 % under 32 REF cycles, so the three reference cycles between releases hold
* 94.875 tank periods. Each release then meets the tank an eighth of a period earlier than the one
* before, and the eight releases cover one tank period and both halves of the iqdiv cycle.
.param tref = 3.2n
.param ttank = {3*tref/94.875}
.param tr0 = 1.6n
.param tlogic = 0.64n
.param vtank = 0.325
.csparam tref = {tref}
.csparam ttank = {ttank}
.csparam tr0 = {tr0}
.csparam tlogic = {tlogic}

* CMOS DRIVER
.subckt drive in out vdd vss
xp1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u
xn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u
xp2 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u
xn2 out mid vss vss sg13_lv_nmos w=1u l=0.13u
.ends drive

* SUPPLIES
* The second halvers, c2c, tspc4 and logic clock each have a supply of their own for their current.
vdd vdd 0 {vdd}
vhalf vdd_half 0 {vdd}
vc2c vdd_c2c 0 {vdd}
vdiv vdd_div 0 {vdd}
vlog vdd_log 0 {vdd}

* BIAS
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
vtankp tanksrcp 0 sin({vdd} {vtank} {1/ttank})
vtankn tanksrcn 0 sin({vdd} {-vtank} {1/ttank})
xrtankp tanksrcp p 0 rppd w=2u l=0.9u b=0
xrtankn tanksrcn n 0 rppd w=2u l=0.9u b=0

* REFERENCE
vref refsrc 0 pulse(0 {vdd} {tr0-20p} 40p 40p {tref/2-40p} {tref})
xdref refsrc ref vdd 0 drive
cref ref 0 20f $ PFD, screfi and wire

* DIVIDER RESET
* The logic asserts and releases the reset from CLK_LOGIC, so each edge lags its REF rising edge
* by tlogic: the logic-clock tspc4 (0.35 ns at tt, printed below) and the clock-to-output of the
* kit's sg13g2_dfrbp_1 into 23 fF (0.29 ns in its typical Liberty). Release k comes 2 + 3k
* reference cycles after tr0, each after one cycle of reset, and the last runs free to the end.
vrst rstsrc 0 pwl(0 {vdd}
+ {tr0+2*tref+tlogic} {vdd} {tr0+2*tref+tlogic+50p} 0
+ {tr0+4*tref+tlogic} 0 {tr0+4*tref+tlogic+50p} {vdd} {tr0+5*tref+tlogic} {vdd} {tr0+5*tref+tlogic+50p} 0
+ {tr0+7*tref+tlogic} 0 {tr0+7*tref+tlogic+50p} {vdd} {tr0+8*tref+tlogic} {vdd} {tr0+8*tref+tlogic+50p} 0
+ {tr0+10*tref+tlogic} 0 {tr0+10*tref+tlogic+50p} {vdd} {tr0+11*tref+tlogic} {vdd} {tr0+11*tref+tlogic+50p} 0
+ {tr0+13*tref+tlogic} 0 {tr0+13*tref+tlogic+50p} {vdd} {tr0+14*tref+tlogic} {vdd} {tr0+14*tref+tlogic+50p} 0
+ {tr0+16*tref+tlogic} 0 {tr0+16*tref+tlogic+50p} {vdd} {tr0+17*tref+tlogic} {vdd} {tr0+17*tref+tlogic+50p} 0
+ {tr0+19*tref+tlogic} 0 {tr0+19*tref+tlogic+50p} {vdd} {tr0+20*tref+tlogic} {vdd} {tr0+20*tref+tlogic+50p} 0
+ {tr0+22*tref+tlogic} 0 {tr0+22*tref+tlogic+50p} {vdd} {tr0+23*tref+tlogic} {vdd} {tr0+23*tref+tlogic+50p} 0)
vrstb rstbsrc 0 pwl(0 0
+ {tr0+2*tref+tlogic} 0 {tr0+2*tref+tlogic+50p} {vdd}
+ {tr0+4*tref+tlogic} {vdd} {tr0+4*tref+tlogic+50p} 0 {tr0+5*tref+tlogic} 0 {tr0+5*tref+tlogic+50p} {vdd}
+ {tr0+7*tref+tlogic} {vdd} {tr0+7*tref+tlogic+50p} 0 {tr0+8*tref+tlogic} 0 {tr0+8*tref+tlogic+50p} {vdd}
+ {tr0+10*tref+tlogic} {vdd} {tr0+10*tref+tlogic+50p} 0 {tr0+11*tref+tlogic} 0 {tr0+11*tref+tlogic+50p} {vdd}
+ {tr0+13*tref+tlogic} {vdd} {tr0+13*tref+tlogic+50p} 0 {tr0+14*tref+tlogic} 0 {tr0+14*tref+tlogic+50p} {vdd}
+ {tr0+16*tref+tlogic} {vdd} {tr0+16*tref+tlogic+50p} 0 {tr0+17*tref+tlogic} 0 {tr0+17*tref+tlogic+50p} {vdd}
+ {tr0+19*tref+tlogic} {vdd} {tr0+19*tref+tlogic+50p} 0 {tr0+20*tref+tlogic} 0 {tr0+20*tref+tlogic+50p} {vdd}
+ {tr0+22*tref+tlogic} {vdd} {tr0+22*tref+tlogic+50p} 0 {tr0+23*tref+tlogic} 0 {tr0+23*tref+tlogic+50p} {vdd})
xdrst rstsrc div_reset vdd 0 drive
xdrstb rstbsrc div_resetb vdd 0 drive

* LOGIC CLOCK ENABLE
venl enlsrc 0 pwl(0 0 {tr0+tref} 0 {tr0+tref+50p} {vdd})
xdenl enlsrc enl vdd 0 drive

* I/Q DIVIDER AND OUTPUTS
* Every instance from iqdiv to DIV has its line and nets from ip/larkpll.sp.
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
xhalfq2 vdd_half 0 h2p h2n div_reset h4p h4n icml_h3 half
xhalf2 vdd_half 0 h1p h1n div_reset h3p h3n icml_h3 half
xc2c vdd_c2c 0 h3p h3n divck icml_c2c c2c
xdiv vdd_div 0 divck div_resetb div tspc4
cpfd div 0 10f $ PFD DIV input and wire

* LOGIC CLOCK
xlogclk vdd_log 0 ref enl clk_logic tspc4
clog clk_logic 0 20f $ clock tree of the logic

* Steps of 8 ps, about 12 a tank cycle. Against 2 ps steps no DIV fall after a release moved by
* more than 13 ps at any corner, and the two late releases at ss_lv_hot stay late.
.tran 8p {tr0+29*tref} 0 8p

.control
run
let vmid = vddc/2
let vin = v(h1p) - v(h1n)
let tdiv = 32*ttank
let t_free = tr0 + 23*tref + tlogic

* RELEASES
* Release k is timed at the tspc4 pin, and its start phase is the first DIV fall against the REF
* fall that follows the launching REF rise, since the PFD acts on falling edges. From the second
* fall on, DIV runs on the grid of the 5 GHz clock. Each halver may wait one clock edge more after
* release, depending on the tank phase, so the second falls spread over four tank cycles, while a
* c2c edge lost or added moves one by eight. A release therefore misses or adds a DIV fall if DIV
* does not fall twice before the reset returns, if its second fall lags the earliest one by more
* than six tank cycles, or if its first period is four or more tank cycles away from 32.
let releases = 8
let first_edge = vector(releases)
let second_edge = vector(releases)
let start_phase = vector(releases)
let first_period = vector(releases)
let release_fails = 0*vector(releases)
let j = 0
while j < releases
  let t_from = tr0 + (2 + 3*j)*tref - 0.4n
  meas tran t_launch when v(ref)=vmid rise=1 td=$&t_from
  meas tran t_reffall when v(ref)=vmid fall=1 td=$&t_launch
  meas tran t_rel when v(div_resetb)=vmid rise=1 td=$&t_launch
  let t_fall1 = 0
  let t_fall2 = 0
  meas tran t_fall1 when v(div)=vmid fall=1 td=$&t_rel
  meas tran t_fall2 when v(div)=vmid fall=2 td=$&t_rel
  let first_edge[j] = t_fall1 - t_rel
  let second_edge[j] = t_fall2 - t_rel
  let start_phase[j] = t_fall1 - t_reffall
  let first_period[j] = (t_fall2 - t_fall1)/ttank
  if t_fall1 <= t_rel | t_fall2 <= t_fall1 | t_fall2 > t_rel + 2*tref | abs(first_period[j] - 32) >= 4
    let release_fails[j] = 1
  end
  let j = j + 1
end
let j = 0
while j < releases
  if second_edge[j] - vecmin(second_edge) > 6*ttank
    let release_fails[j] = 1
  end
  let j = j + 1
end
let release_errors = releases*mean(release_fails)
let first_period_min_cycles = vecmin(first_period)
let first_period_max_cycles = vecmax(first_period)
let release_first_edge_ps = 1e12*mean(first_edge)
let release_lag_cycles = (vecmax(second_edge) - vecmin(second_edge))/ttank
let release_start_phase_ps = 1e12*vecmax(abs(start_phase))

* COUNT AND DELAY
* The periods between falls 2 and 5 after the last release, which runs free to the end.
let count_errors = 0
let delay_sum = 0
let k = 3
while k <= 5
  meas tran t_now when v(div)=vmid fall=$&k td=$&t_free
  let kp = k - 1
  meas tran t_prev when v(div)=vmid fall=$&kp td=$&t_free
  if abs(t_now - t_prev - tdiv) > 0.5*ttank
    let count_errors = count_errors + 1
  end
  let t_from = t_now - 0.8n
  meas tran t_ck when v(divck)=vmid rise=1 td=$&t_from
  let t_from = t_ck - 0.8n
  meas tran t_in when vin=0 rise=1 td=$&t_from
  let delay_sum = delay_sum + t_now - t_in
  let k = k + 1
end
let delay_ps = 1e12*delay_sum/3

* C2C DUTY
let t_from = t_free + tref
let high_sum = 0
let k = 1
while k <= 10
  meas tran t_rise when v(divck)=vmid rise=$&k td=$&t_from
  meas tran t_fall when v(divck)=vmid fall=1 td=$&t_rise
  let high_sum = high_sum + t_fall - t_rise
  let k = k + 1
end
meas tran t_first when v(divck)=vmid rise=1 td=$&t_from
meas tran t_last when v(divck)=vmid rise=11 td=$&t_from
let duty_pct = 100*high_sum/(t_last - t_first)

* SUPPLY CURRENT
let t_from = t_free + tref
let t_to = t_free + 5*tref
meas tran i_half avg i(vhalf) from=$&t_from to=$&t_to
meas tran i_c2c avg i(vc2c) from=$&t_from to=$&t_to
meas tran i_div avg i(vdiv) from=$&t_from to=$&t_to
* The logic clock runs on REF alone, so its seven-cycle window starts one logic period earlier.
let t_from = t_free - 3*tref
let t_to = t_free + 4*tref
meas tran i_log avg i(vlog) from=$&t_from to=$&t_to
let idd_half2_ua = 1e6*abs(i_half)
let idd_c2c_ua = 1e6*abs(i_c2c)
let idd_tspc4_ua = 1e6*abs(i_div)
let idd_ua = idd_c2c_ua + idd_tspc4_ua
let idd_logic_ua = 1e6*abs(i_log)

* LOGIC CLOCK
let logic_clock_errors = 0
let k = 2
while k <= 7
  meas tran t_now when v(clk_logic)=vmid rise=$&k
  let kp = k - 1
  meas tran t_prev when v(clk_logic)=vmid rise=$&kp
  if abs(t_now - t_prev - 4*tref) > tref/2
    let logic_clock_errors = logic_clock_errors + 1
  end
  let k = k + 1
end
let t_from = t_now - tref
meas tran t_refrise when v(ref)=vmid rise=1 td=$&t_from
let logic_clock_delay_ps = 1e12*(t_now - t_refrise)

echo "release_errors = $&release_errors"
echo "first_period_min_cycles = $&first_period_min_cycles"
echo "first_period_max_cycles = $&first_period_max_cycles"
echo "release_first_edge_ps = $&release_first_edge_ps"
echo "release_lag_cycles = $&release_lag_cycles"
echo "release_start_phase_ps = $&release_start_phase_ps"
echo "count_errors = $&count_errors"
echo "duty_pct = $&duty_pct"
echo "delay_ps = $&delay_ps"
echo "idd_half2_ua = $&idd_half2_ua"
echo "idd_ua = $&idd_ua"
echo "idd_c2c_ua = $&idd_c2c_ua"
echo "idd_tspc4_ua = $&idd_tspc4_ua"
echo "idd_logic_ua = $&idd_logic_ua"
echo "logic_clock_errors = $&logic_clock_errors"
echo "logic_clock_delay_ps = $&logic_clock_delay_ps"
.endc

.end
