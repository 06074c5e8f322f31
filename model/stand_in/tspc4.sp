.subckt tspc4 VDD VSS CK RSTB OUT
ain [CK RSTB] [dck run] cmos_threshold
.model cmos_threshold adc_bridge(in_low = 0.6 in_high = 0.6 rise_delay = 1e-12 fall_delay = 1e-12)
ainv run reset inverter
.model inverter d_inverter(rise_delay = 1e-12 fall_delay = 1e-12)
a1 q1b dck zero reset q1 q1b toggle
a2 q2b q1b zero reset q2 q2b toggle
.model toggle d_dff(clk_delay = 20e-12 set_delay = 20e-12 reset_delay = 20e-12 rise_delay = 1e-12 fall_delay = 1e-12 ic = 0)
azero [VSS] [zero] low_level
.model low_level adc_bridge(in_low = 0.5 in_high = 0.5 rise_delay = 1e-12 fall_delay = 1e-12)
aout [q2] [OUT] cmos_levels
.model cmos_levels dac_bridge(out_low = 0 out_high = 1.2 t_rise = 30e-12 t_fall = 30e-12)
.ends tspc4
