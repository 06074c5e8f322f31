.subckt c2c VDD VSS INP INN OUT IBIAS
rload IBIAS VSS 5k
ain [INP] [d] cml_threshold
.model cml_threshold adc_bridge(in_low = 1.05 in_high = 1.05 rise_delay = 1e-12 fall_delay = 1e-12)
aout [d] [OUT] cmos_levels
.model cmos_levels dac_bridge(out_low = 0 out_high = 1.2 t_rise = 30e-12 t_fall = 30e-12)
.ends c2c
