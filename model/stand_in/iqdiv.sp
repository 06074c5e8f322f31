.subckt iqdiv VDD VSS CKP CKN IP IN QP QN IBIAS
rload IBIAS VSS 5k
aclk [CKP] [ck] tank_threshold
.model tank_threshold adc_bridge(in_low = 1.2 in_high = 1.2 rise_delay = 1e-12 fall_delay = 1e-12)
azero [VSS] [zero] low_level
.model low_level adc_bridge(in_low = 0.5 in_high = 0.5 rise_delay = 1e-12 fall_delay = 1e-12)
ackb ck ckb inverter
.model inverter d_inverter(rise_delay = 1e-12 fall_delay = 1e-12)
ai ib ck zero zero i ib toggle
aq qbn ckb zero zero q qbn toggle
.model toggle d_dff(clk_delay = 10e-12 set_delay = 10e-12 reset_delay = 10e-12 rise_delay = 1e-12 fall_delay = 1e-12 ic = 0)
aout [i ib q qbn] [IP IN QP QN] cml_levels
.model cml_levels dac_bridge(out_low = 0.9 out_high = 1.2 t_rise = 20e-12 t_fall = 20e-12)
.ends iqdiv
