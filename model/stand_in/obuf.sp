.subckt obuf VDD VSS INP INN OUTP OUTN IBIAS
rload IBIAS VSS 5k
ain [INP] [d] cml_threshold
.model cml_threshold adc_bridge(in_low = 1.05 in_high = 1.05 rise_delay = 1e-12 fall_delay = 1e-12)
ainv d db inverter
.model inverter d_inverter(rise_delay = 5e-12 fall_delay = 5e-12)
aout [d db] [OUTP OUTN] cml_levels
.model cml_levels dac_bridge(out_low = 0.8 out_high = 1.2 t_rise = 20e-12 t_fall = 20e-12)
.ends obuf
