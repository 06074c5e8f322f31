.subckt vco VDD VSS VCTRL B3 B2 B1 B0 P N ITAIL VBASE
rtail ITAIL VSS 5k
aosc VCTRL clk oscillator
.model oscillator d_osc(cntl_array = [CONTROL_VOLTS] freq_array = [FREQUENCIES] duty_cycle = 0.5 init_phase = 0
+ rise_delay = 1e-12 fall_delay = 1e-12)
ainv clk clkb inverter
.model inverter d_inverter(rise_delay = 1e-12 fall_delay = 1e-12)
atank [clk clkb] [P N] tank_levels
.model tank_levels dac_bridge(out_low = 0.87 out_high = 1.53 t_rise = 20e-12 t_fall = 20e-12)
.ends vco
