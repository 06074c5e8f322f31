.subckt pfd VDD VSS REF DIV RST CLR SCLR UP UPB DN DNB WIDE SLIP_UP SLIP_DN SLIP2
ain [REF DIV RST] [dref ddiv drst] cmos_threshold
.model cmos_threshold adc_bridge(in_low = 0.6 in_high = 0.6 rise_delay = 1e-12 fall_delay = 1e-12)
ainvr dref refb inverter
ainvd ddiv divb inverter
.model inverter d_inverter(rise_delay = 1e-12 fall_delay = 1e-12)
aup one refb zero clear dup dupb latch
adn one divb zero clear ddn ddnb latch
.model latch d_dff(clk_delay = 30e-12 set_delay = 30e-12 reset_delay = 30e-12 rise_delay = 1e-12 fall_delay = 1e-12 ic = 0)
aboth [dup ddn] both_raw and_gate
.model and_gate d_and(rise_delay = 90e-12 fall_delay = 20e-12)
aclr [both_raw drst] clear or_gate
.model or_gate d_or(rise_delay = 1e-12 fall_delay = 1e-12)
azero [VSS] [zero] low_level
.model low_level adc_bridge(in_low = 0.5 in_high = 0.5 rise_delay = 1e-12 fall_delay = 1e-12)
aone zero one inverter
aout [dup dupb ddn ddnb zero zero zero zero] [UP UPB DN DNB WIDE SLIP_UP SLIP_DN SLIP2] cmos_levels
.model cmos_levels dac_bridge(out_low = 0 out_high = 1.2 t_rise = 30e-12 t_fall = 30e-12)
.ends pfd
