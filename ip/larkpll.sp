.subckt larkpll VDD VSS REF EN B3 B2 B1 B0 PRESET DIV_RESET DIV_RESETB PUMP_EN CAL_EN POL PRECHARGE MON CLR SCLR
+ OUT_IP OUT_IN OUT_QP OUT_QN CLK_LOGIC WIDE SLIP_UP SLIP_DN SLIP2 CMP_HI CMP_LO

* BIAS
xbias VDD VSS EN itail vbase icml_iq icml_bi icml_bq icml_oi icml_oq icml_h1 icml_h2 icml_h3 icml_c2c
+ icp ifol_cp ifol_cal ifol_pre iwin bias

* OSCILLATOR
xcoil p n VDD VSS coil
xvco VDD VSS vctrl B3 B2 B1 B0 p n itail vbase vco

* I/Q DIVIDER AND OUTPUTS
xiq VDD VSS p n ip in qp qn icml_iq iqdiv
xbufi VDD VSS ip in bip bin icml_bi buf1
xbufq VDD VSS qp qn bqp bqn icml_bq buf1
xobufi VDD VSS bip bin OUT_IP OUT_IN icml_oi obuf
xobufq VDD VSS bqp bqn OUT_QP OUT_QN icml_oq obuf

* FEEDBACK DIVIDER
* The Q halver runs as a dummy so both quadrature nodes carry the same switching load, and a
* second dummy loads it as xhalf2 loads the I halver. ICML_H3 carries twice the halver current,
* and the reference diodes of xhalf2 and the second dummy share it in parallel, so both run at
* full current.
xhalfi VDD VSS bip bin DIV_RESET h1p h1n icml_h1 half
xhalfq VDD VSS bqp bqn DIV_RESET h2p h2n icml_h2 half
xhalfq2 VDD VSS h2p h2n DIV_RESET h4p h4n icml_h3 half
xhalf2 VDD VSS h1p h1n DIV_RESET h3p h3n icml_h3 half
xc2c VDD VSS h3p h3n divck icml_c2c c2c
xdiv VDD VSS divck DIV_RESETB div tspc4
* The logic clock runs whenever REF does, because the logic raises EN on a CLK_LOGIC edge and the
* register port needs the clock while the synthesizer is disabled.
xlogclk VDD VSS REF VDD CLK_LOGIC tspc4

* PHASE DETECTOR, PUMP AND FILTER
xpfd VDD VSS REF div DIV_RESET CLR SCLR up upb dn dnb WIDE SLIP_UP SLIP_DN SLIP2 pfd
xcp VDD VSS up upb dn dnb PUMP_EN icp vctrl dumpcp cp
xfolcp VDD VSS vctrl dumpcp ifol_cp follower
xlf VDD VSS vctrl vpreset PRESET loop_filter
xfolpre VDD VSS vpt vpreset ifol_pre follower

* CALIBRATION DETECTOR
xscref VDD VSS REF vref ical screfi
xcalp VDD VSS up upb dn dnb CAL_EN POL MON ical vc dumpcal calpump
xfolcal VDD VSS vc dumpcal ifol_cal calfollower
xccal VDD VSS vc vpre PRECHARGE ccal
xwin VDD VSS vc MON vref vpre vpt CMP_HI CMP_LO iwin wincmp

.ends larkpll
