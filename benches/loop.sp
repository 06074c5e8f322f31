loop bench: whole larkpll loop from a preset band and control voltage with a phase error
.include $ROOT/ip/larkpll.sp

.param tref = {1 / 312.5e6}
.param ref_first = 0.5n
.param ref_step = 0
.param t_release = 6n
.param vstart = 0.575
.param pump_on = 1
.param t_pump = 1p
.param b3 = 1 b2 = 0 b1 = 0 b0 = 0
.param tstop = 20n
.param tsave = 0

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE DRIVER
* REF starts high and first falls at ref_first. Every later fall comes ref_step early, which is
* the phase step: the second source adds the moved train. With REF low at the operating point the
* logic clock divider's dynamic nodes float, and the whole deck found no operating point at ss_lv_hot.
* Run 2 sets both sources by alter once its timed runs have found the DIV falls, so their names and
* pulse fields must match quiet_alter and step_alter in pll/loopbench.py.
vrefa refsrc refstep pulse({vdd} 0 {ref_first} 50p 50p {tref / 2 - 50p} 1)
vrefb refstep 0 pulse(0 {-vdd} {ref_first + tref - ref_step} 50p 50p {tref / 2 - 50p} {tref})
xrefp1 refb refsrc vdd vdd sg13_lv_pmos w=4u l=0.13u
xrefn1 refb refsrc 0 0 sg13_lv_nmos w=2u l=0.13u
xrefp2 ref refb vdd vdd sg13_lv_pmos w=8u l=0.13u
xrefn2 ref refb 0 0 sg13_lv_nmos w=4u l=0.13u

* CONTROLS
* Band, enables and the divider reset are what the logic would hold during this run. PUMP_EN
* rises at t_pump, just after the operating point, and the pump is ready within a nanosecond.
ven en 0 {vdd}
vb3 b3 0 {b3 * vdd}
vb2 b2 0 {b2 * vdd}
vb1 b1 0 {b1 * vdd}
vb0 b0 0 {b0 * vdd}
vpreset preset 0 0
vdivrst div_reset 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 50p} 0)
vdivrstb div_resetb 0 pwl(0 0 {t_release} 0 {t_release + 50p} {vdd})
vpumpen pump_en 0 pwl(0 0 {t_pump} 0 {t_pump + 50p} {pump_on * vdd})
vcalen cal_en 0 0
vpol pol 0 0
vprech precharge 0 0
vmon mon 0 0
vclr clr 0 0
vsclr sclr 0 0

* DEVICE UNDER TEST
xdut vdd 0 ref en b3 b2 b1 b0 preset div_reset div_resetb pump_en cal_en pol precharge mon clr sclr
+ out_ip out_in out_qp out_qn clk_logic wide slip_up slip_dn slip2 cmp_hi cmp_lo larkpll

* OUTPUT LOADS
cloadip out_ip 0 100f
cloadin out_in 0 100f
cloadqp out_qp 0 100f
cloadqn out_qn 0 100f

* CCAL floats while PRECHARGE is low, so VC starts at the window's centre.
.ic v(xdut.vctrl)={vstart} v(xdut.xlf.nz)={vstart} v(xdut.p)={vdd + 0.05} v(xdut.n)={vdd - 0.05} v(xdut.vc)={vdd / 2}
.tran 2p {tstop} {tsave}

.end
