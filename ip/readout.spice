* Readout channel top level

.include rdo_bias.spice
.include rdo_refdiv.spice
.include rdo_amp.spice
.include rdo_inj.spice
.include rdo_wcomp.spice

.subckt readout VDD VSS IREF VREF INP INN OUTP OUTN CLK RST_N MODE TEST TRIM0 TRIM1 TRIM2 TRIM3 PASS FAIL DONE

* Bias and reference string
xbias VDD VSS IREF seg_on pr_boost pr_ramp vbnc vbna vbnb vbpa vbpb vcasp vcasn iprn iprp vbst pr_ramp_eff ramp_end rdo_bias
xdiv VREF VSS ref_swap vstp vstn vtlp vtln vthp vthn vcm VDD rdo_refdiv

* Charge amplifier and injector
xamp VDD VSS INP INN OUTP OUTN vcm amp_rst seg_on seg_con trim_eff0 trim_eff1 trim_eff2 trim_eff3
+ vbna vbnb vbpa vbpb vcasp vcasn iprn iprp vbst pr_ramp_eff rdo_amp
xinj VDD VSS INP INN vstp vstn inj_p inj_n rdo_inj

* Window comparators, low edge and high edge
xcmplo VDD VSS OUTP OUTN vtlp vtln cmp_clk cmp_en cmp_lo vbnc rdo_wcomp
xcmphi VDD VSS OUTN OUTP vthn vthp cmp_clk cmp_en cmp_hi vbnc rdo_wcomp

* Sample the pins and comparators at half the supply
* One threshold for both levels avoids an unknown state on a slow edge, which
* Icarus would take as a clock edge.
abridgein [CLK RST_N MODE TEST TRIM3 TRIM2 TRIM1 TRIM0 cmp_lo cmp_hi ramp_end]
+ [clk_d rst_n_d mode_d test_d trim3_d trim2_d trim1_d trim0_d cmp_lo_d cmp_hi_d ramp_end_d] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n

* Sequencer in Icarus
* Vectors reach the model most significant bit first.
aseq [clk_d rst_n_d mode_d test_d trim3_d trim2_d trim1_d trim0_d cmp_lo_d cmp_hi_d ramp_end_d]
+ [amp_rst_d seg_on_d seg_con_d trim_eff3_d trim_eff2_d trim_eff1_d trim_eff0_d inj_p_d inj_n_d
+ cmp_clk_d cmp_en_d ref_swap_d pass_d fail_d done_d pr_boost_d pr_ramp_d] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rdo_seq.vvp"]

* Convert the outputs
abridgeout [amp_rst_d seg_on_d seg_con_d trim_eff3_d trim_eff2_d trim_eff1_d trim_eff0_d inj_p_d inj_n_d
+ cmp_clk_d cmp_en_d ref_swap_d pass_d fail_d done_d pr_boost_d pr_ramp_d]
+ [amp_rst_u seg_on_u seg_con_u trim_eff3_u trim_eff2_u trim_eff1_u trim_eff0_u inj_p_u inj_n_u
+ cmp_clk_u cmp_en_u ref_swap_u pass_u fail_u done_u pr_boost_u pr_ramp_u] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* Drive the blocks and pins through kit buffers
xbufamprst amp_rst_u VSS VSS VDD VDD amp_rst sky130_fd_sc_hd__buf_1
xbufsegon seg_on_u VSS VSS VDD VDD seg_on sky130_fd_sc_hd__buf_1
xbufsegcon seg_con_u VSS VSS VDD VDD seg_con sky130_fd_sc_hd__buf_1
xbuftrim3 trim_eff3_u VSS VSS VDD VDD trim_eff3 sky130_fd_sc_hd__buf_1
xbuftrim2 trim_eff2_u VSS VSS VDD VDD trim_eff2 sky130_fd_sc_hd__buf_1
xbuftrim1 trim_eff1_u VSS VSS VDD VDD trim_eff1 sky130_fd_sc_hd__buf_1
xbuftrim0 trim_eff0_u VSS VSS VDD VDD trim_eff0 sky130_fd_sc_hd__buf_1
xbufinjp inj_p_u VSS VSS VDD VDD inj_p sky130_fd_sc_hd__buf_1
xbufinjn inj_n_u VSS VSS VDD VDD inj_n sky130_fd_sc_hd__buf_1
xbufcmpclk cmp_clk_u VSS VSS VDD VDD cmp_clk sky130_fd_sc_hd__buf_1
xbufcmpen cmp_en_u VSS VSS VDD VDD cmp_en sky130_fd_sc_hd__buf_1
xbufswap ref_swap_u VSS VSS VDD VDD ref_swap sky130_fd_sc_hd__buf_1
xbufprb pr_boost_u VSS VSS VDD VDD pr_boost sky130_fd_sc_hd__buf_1
xbufprr pr_ramp_u VSS VSS VDD VDD pr_ramp sky130_fd_sc_hd__buf_1
xbufpass pass_u VSS VSS VDD VDD PASS sky130_fd_sc_hd__buf_1
xbuffail fail_u VSS VSS VDD VDD FAIL sky130_fd_sc_hd__buf_1
xbufdone done_u VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_1

.ends readout
