* Clock restart at the ramp end
* The deck defines tper, trun and the digital node clk_run, which gates the
* second clock, and takes that clock from node clk_restart. RAMP_END is read
* inside the channel from 1 ms on, because it is high before the ramp capacitor
* has charged. ramp_seen rises at the ramp end and run_end trun later.
varm arm_src 0 pwl(0 0 1m 0 1.001m {vdd})
aramp [xdut.ramp_end arm_src] [ramp_d arm_d] clock_in
.model clock_in adc_bridge in_low={vdd/2} in_high={vdd/2}
aseen arm_d ramp_d null null ramp_seen null seen_latch
.model seen_latch d_dff ic=0

* Oscillator, idles at 1 Hz while clk_run is low, so it adds no breakpoints
arun [clk_run ramp_seen run_end_d] [run_ctl seen run_end] clock_out
aosc run_ctl clk_dig clock_osc
.model clock_osc d_osc cntl_array=[0 {vdd}] freq_array=[1 {1/tper}] duty_cycle=0.5 init_phase=0
aclk [clk_dig] [clk_restart] clock_out
.model clock_out dac_bridge out_low=0 out_high={vdd} t_rise=5n t_fall=5n

* Run timer
aend ramp_seen run_end_d end_delay
.model end_delay d_buffer rise_delay={trun} fall_delay=1n
