* DELAYS
* Every gate and flop has its delay set here, because XSPICE falls back to 1 ns. The deck that
* includes this file sets t_logic, the REF to CLK_LOGIC delay, t_pulse, the phase detector's reset
* pulse, and t_wide_delay, its UP to WIDE delay, all measured at the corner.
.param t_glue = 1p
.param t_clk_q = 30p
.param t_reset = {t_pulse - t_clk_q - t_glue}
.param t_wide = {t_wide_delay - t_clk_q - 2 * t_glue}

* MODELS
.model pfd_one d_pullup(load=0)
.model pfd_inv d_inverter(rise_delay={t_glue} fall_delay={t_glue} input_load=0)
.model pfd_and d_and(rise_delay={t_glue} fall_delay={t_glue} input_load=0)
.model pfd_or d_or(rise_delay={t_glue} fall_delay={t_glue} input_load=0)
.model pfd_rst_and d_and(rise_delay={t_reset} fall_delay={t_glue} input_load=0)
.model pfd_wide_buf d_buffer(rise_delay={t_wide} fall_delay={t_wide} input_load=0)
.model pfd_ff d_dff(clk_delay={t_clk_q} set_delay={t_glue} reset_delay={t_glue} ic=0
+ rise_delay={t_glue} fall_delay={t_glue} data_load=0 clk_load=0 set_load=0 reset_load=0)
.model logic_ff d_dff(clk_delay={t_glue} set_delay={t_glue} reset_delay={t_glue} ic=0
+ rise_delay={t_glue} fall_delay={t_glue} data_load=0 clk_load=0 set_load=0 reset_load=0)
.model logic_out_ff d_dff(clk_delay={t_logic - 4 * t_glue} set_delay={t_glue} reset_delay={t_glue} ic=0
+ rise_delay={t_glue} fall_delay={t_glue} data_load=0 clk_load=0 set_load=0 reset_load=0)

* PHASE DETECTOR
* Digital nets never take the name of a port in any case, because ngspice would join them.
.subckt pfd_model dref ddiv drst dclr dsclr dup ddn dwide dslup dsldn dslip2
aone high pfd_one

* FALLING-EDGE FLOPS
arefn dref refb pfd_inv
adivn ddiv divb pfd_inv
aupff high refb null clear dup upb pfd_ff
adnff high divb null clear ddn dnb pfd_ff

* RESET PATH
aboth [dup ddn] both pfd_rst_and
aclear [both drst] clear pfd_or

* WIDE
* Set when UP or DN is still high 300 ps after its own rising edge, held until CLR.
aupdel dup uplate pfd_wide_buf
adndel ddn dnlate pfd_wide_buf
aupwide [dup uplate] upwide pfd_and
adnwide [ddn dnlate] dnwide pfd_and
awset [upwide dnwide] wideset pfd_or
awff high wideset null dclr dwide wideb pfd_ff

* SLIP FLAGS
* An edge that meets its own output high, or the reset still active, is a slip. The flags are
* sticky through their own data input and clear on SCLR or the divider reset.
aslclr [dsclr drst] slipclear pfd_or
arefbusy [dup clear] refbusy pfd_or
adivbusy [ddn clear] divbusy pfd_or
aupnext [refbusy dslup] upnext pfd_or
adnnext [divbusy dsldn] dnnext pfd_or
asluff upnext refb null slipclear dslup slupb pfd_ff
asldff dnnext divb null slipclear dsldn sldnb pfd_ff

* SECOND SLIP
aany [dslup dsldn] anyslip pfd_or
aref2 [refbusy anyslip] refagain pfd_and
adiv2 [divbusy anyslip] divagain pfd_and
aref2n [refagain refsecond] refsecnext pfd_or
adiv2n [divagain divsecond] divsecnext pfd_or
aref2ff refsecnext refb null slipclear refsecond refsecb pfd_ff
adiv2ff divsecnext divb null slipclear divsecond divsecb pfd_ff
asl2 [refsecond divsecond] dslip2 pfd_or
.ends pfd_model

* LOGIC CLOCK
* REF divided by 4, rising with a REF rising edge t_logic later, held low while EN is low.
.subckt logic_clock_model dref den dclk
aenb den enb pfd_inv
afirst firstq dref null enb first firstq logic_ff
aclk dclkb firstq null enb dclk dclkb logic_out_ff
.ends logic_clock_model
