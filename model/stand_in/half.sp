.subckt half VDD VSS CKP CKN RST OUTP OUTN IBIAS
rload IBIAS VSS 5k
ain [CKP RST] [ck reset] cml_threshold
.model cml_threshold adc_bridge(in_low = 1.05 in_high = 1.05 rise_delay = 1e-12 fall_delay = 1e-12)
adiv qb ck zero reset q qb toggle
.model toggle d_dff(clk_delay = 10e-12 set_delay = 10e-12 reset_delay = 10e-12 rise_delay = 1e-12 fall_delay = 1e-12 ic = 0)
azero [VSS] [zero] low_level
.model low_level adc_bridge(in_low = 0.5 in_high = 0.5 rise_delay = 1e-12 fall_delay = 1e-12)
aout [q qb] [OUTP OUTN] cml_levels
.model cml_levels dac_bridge(out_low = 0.9 out_high = 1.2 t_rise = 20e-12 t_fall = 20e-12)
.ends half
