divider bench: second halver, c2c and tspc4 with reset releases, and the logic-clock tspc4 on REF
.csparam vddc = {vdd}

* The 2.5 GHz input runs 0.7 % slow against REF, so each release meets it about 67 ps later
* in its period than the one before, and the six releases cover one input period.
.param tin = 402.8p
.param tref = 3.2n
.param tr0 = 1.6n
.param tlogic = 0.64n
.csparam tin = {tin}
.csparam tref = {tref}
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
vdd vdd 0 {vdd}
vc2c vdd_c2c 0 {vdd}
vdiv vdd_div 0 {vdd}
vlog vdd_log 0 {vdd}

* BIAS
* The CML replica current, 0.3 V over a 3 kohm rppd, is copied into each bias pin through a
* PMOS mirror, so it follows the resistor corner as the bias block's output does.
vrep repsrc 0 0.3
xrrep repsrc rep 0 rppd w=1u l=11.4u b=0
vrepsense rep 0 0
frep repd 0 vrepsense 1
xprepd repd repd vdd vdd sg13_lv_pmos w=5u l=0.5u ng=2
xprh3 icml_h3 repd vdd vdd sg13_lv_pmos w=5u l=0.5u ng=2
xprc2c ibias_src repd vdd_c2c vdd_c2c sg13_lv_pmos w=5u l=0.5u ng=2
vic2c ibias_src ibias_c2c 0

* CML SOURCE
* Stands in for the first halver's output, 0.3 V swing through its 500 ohm loads.
vinp inpsrc 0 pulse({vdd} {vdd-0.3} 0 40p 40p {tin/2-40p} {tin})
vinn innsrc 0 pulse({vdd-0.3} {vdd} 0 40p 40p {tin/2-40p} {tin})
xrinp inpsrc h1p 0 rppd w=1u l=1.67u b=0
xrinn innsrc h1n 0 rppd w=1u l=1.67u b=0
xrdummyp inpsrc h2p 0 rppd w=1u l=1.67u b=0 $ the Q dummy's output
xrdummyn innsrc h2n 0 rppd w=1u l=1.67u b=0

* REFERENCE
vref refsrc 0 pulse(0 {vdd} {tr0-25p} 50p 50p {tref/2-50p} {tref})
xdref refsrc ref vdd 0 drive
cref ref 0 20f $ PFD, screfi and wire

* DIVIDER RESET
* The logic asserts and releases the reset from CLK_LOGIC, so each edge lags its REF rising edge
* by tlogic: the logic-clock tspc4 (0.35 ns at tt, printed below) and the clock-to-output of the
* kit's sg13g2_dfrbp_1 into 23 fF (0.29 ns in its typical Liberty). The first release is followed
* by twelve free-running reference cycles, then six resets of one cycle, three cycles apart.
vrst rstsrc 0 pwl(0 {vdd}
+ {tr0+2*tref+tlogic} {vdd} {tr0+2*tref+tlogic+50p} 0
+ {tr0+14*tref+tlogic} 0 {tr0+14*tref+tlogic+50p} {vdd} {tr0+15*tref+tlogic} {vdd} {tr0+15*tref+tlogic+50p} 0
+ {tr0+17*tref+tlogic} 0 {tr0+17*tref+tlogic+50p} {vdd} {tr0+18*tref+tlogic} {vdd} {tr0+18*tref+tlogic+50p} 0
+ {tr0+20*tref+tlogic} 0 {tr0+20*tref+tlogic+50p} {vdd} {tr0+21*tref+tlogic} {vdd} {tr0+21*tref+tlogic+50p} 0
+ {tr0+23*tref+tlogic} 0 {tr0+23*tref+tlogic+50p} {vdd} {tr0+24*tref+tlogic} {vdd} {tr0+24*tref+tlogic+50p} 0
+ {tr0+26*tref+tlogic} 0 {tr0+26*tref+tlogic+50p} {vdd} {tr0+27*tref+tlogic} {vdd} {tr0+27*tref+tlogic+50p} 0
+ {tr0+29*tref+tlogic} 0 {tr0+29*tref+tlogic+50p} {vdd} {tr0+30*tref+tlogic} {vdd} {tr0+30*tref+tlogic+50p} 0)
vrstb rstbsrc 0 pwl(0 0
+ {tr0+2*tref+tlogic} 0 {tr0+2*tref+tlogic+50p} {vdd}
+ {tr0+14*tref+tlogic} {vdd} {tr0+14*tref+tlogic+50p} 0 {tr0+15*tref+tlogic} 0 {tr0+15*tref+tlogic+50p} {vdd}
+ {tr0+17*tref+tlogic} {vdd} {tr0+17*tref+tlogic+50p} 0 {tr0+18*tref+tlogic} 0 {tr0+18*tref+tlogic+50p} {vdd}
+ {tr0+20*tref+tlogic} {vdd} {tr0+20*tref+tlogic+50p} 0 {tr0+21*tref+tlogic} 0 {tr0+21*tref+tlogic+50p} {vdd}
+ {tr0+23*tref+tlogic} {vdd} {tr0+23*tref+tlogic+50p} 0 {tr0+24*tref+tlogic} 0 {tr0+24*tref+tlogic+50p} {vdd}
+ {tr0+26*tref+tlogic} {vdd} {tr0+26*tref+tlogic+50p} 0 {tr0+27*tref+tlogic} 0 {tr0+27*tref+tlogic+50p} {vdd}
+ {tr0+29*tref+tlogic} {vdd} {tr0+29*tref+tlogic+50p} 0 {tr0+30*tref+tlogic} 0 {tr0+30*tref+tlogic+50p} {vdd})
xdrst rstsrc div_reset vdd 0 drive
xdrstb rstbsrc div_resetb vdd 0 drive

* LOGIC CLOCK ENABLE
venl enlsrc 0 pwl(0 0 {tr0+tref} 0 {tr0+tref+50p} {vdd})
xdenl enlsrc enl vdd 0 drive

* DIVIDER
* The second Q dummy shares ICML_H3 with xhalf2, as at the top level.
xhalf2 vdd 0 h1p h1n div_reset h3p h3n icml_h3 half
xhalfq2 vdd 0 h2p h2n div_reset h4p h4n icml_h3 half
xc2c vdd_c2c 0 h3p h3n divck ibias_c2c c2c
xdiv vdd_div 0 divck div_resetb div tspc4
cpfd div 0 10f $ PFD DIV input

* LOGIC CLOCK
xlogclk vdd_log 0 ref enl clk_logic tspc4
clog clk_logic 0 20f $ clock tree of the logic

.tran 10p {tr0+33*tref}

.control
run
let vmid = vddc/2
let vin = v(h3p) - v(h3n)
let tdiv = 8*tin

* COUNT AND DELAY
* The periods between falls 2 and 12 lie in the free-running stretch after the first release.
* The first period after each release is checked with the releases below.
let count_errors = 0
let delay_sum = 0
let k = 3
while k <= 12
  meas tran t_now when v(div)=vmid fall=$&k
  let kp = k - 1
  meas tran t_prev when v(div)=vmid fall=$&kp
  if abs(t_now - t_prev - tdiv) > tin
    let count_errors = count_errors + 1
  end
  let t_from = t_now - 0.8n
  meas tran t_ck when v(divck)=vmid rise=1 td=$&t_from
  let t_from = t_ck - 0.8n
  meas tran t_in when vin=0 rise=1 td=$&t_from
  let delay_sum = delay_sum + t_now - t_in
  let k = k + 1
end
let delay_ps = 1e12*delay_sum/10

* C2C DUTY
let t_from = tr0 + 4*tref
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

* RESET RELEASE
* The first edge is timed from the release at the tspc4 pin. The start phase is the first DIV
* fall against the REF fall that follows the launching REF rise, since the PFD acts on falling
* edges. A release fails if its start phase exceeds a quarter of a reference period, if its
* first period is not four c2c periods, or if its first edge lags the earliest by more than
* 1.5 input periods, which only a lost or extra c2c edge can do. Without such a slip the first
* edges spread over one input period at most.
let first_edge = vector(7)
let start_phase = vector(7)
let first_period = vector(7)
let releases = vector(7)
let releases[0] = 2
let releases[1] = 15
let releases[2] = 18
let releases[3] = 21
let releases[4] = 24
let releases[5] = 27
let releases[6] = 30
let j = 0
while j < 7
  let t_from = tr0 + releases[j]*tref - 0.4n
  meas tran t_launch when v(ref)=vmid rise=1 td=$&t_from
  meas tran t_reffall when v(ref)=vmid fall=1 td=$&t_launch
  meas tran t_rel when v(div_resetb)=vmid rise=1 td=$&t_launch
  meas tran t_divfall when v(div)=vmid fall=1 td=$&t_rel
  meas tran t_divnext when v(div)=vmid fall=2 td=$&t_rel
  let first_edge[j] = t_divfall - t_rel
  let start_phase[j] = t_divfall - t_reffall
  let first_period[j] = t_divnext - t_divfall
  let j = j + 1
end
let reset_first_edge_ps = 1e12*mean(first_edge)
let reset_spread_ps = 1e12*(vecmax(first_edge) - vecmin(first_edge))
let reset_start_phase_ps = 1e12*vecmax(abs(start_phase))
let reset_errors = 0
let j = 0
while j < 7
  if abs(start_phase[j]) > tref/4 | abs(first_period[j] - tdiv) > tin | first_edge[j] - vecmin(first_edge) > 1.5*tin
    let reset_errors = reset_errors + 1
  end
  let j = j + 1
end

* SUPPLY CURRENT
let t_from = tr0 + 4*tref
let t_to = tr0 + 12*tref
meas tran i_c2c avg i(vc2c) from=$&t_from to=$&t_to
meas tran i_div avg i(vdiv) from=$&t_from to=$&t_to
meas tran i_log avg i(vlog) from=$&t_from to=$&t_to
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

echo "count_errors = $&count_errors"
echo "duty_pct = $&duty_pct"
echo "delay_ps = $&delay_ps"
echo "reset_first_edge_ps = $&reset_first_edge_ps"
echo "reset_spread_ps = $&reset_spread_ps"
echo "reset_start_phase_ps = $&reset_start_phase_ps"
echo "reset_errors = $&reset_errors"
echo "idd_ua = $&idd_ua"
echo "idd_c2c_ua = $&idd_c2c_ua"
echo "idd_tspc4_ua = $&idd_tspc4_ua"
echo "idd_logic_ua = $&idd_logic_ua"
echo "logic_clock_errors = $&logic_clock_errors"
echo "logic_clock_delay_ps = $&logic_clock_delay_ps"
.endc

.end
