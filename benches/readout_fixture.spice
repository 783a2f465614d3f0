* Readout channel fixture
* The deck defines vdd, the supply source on node vdd, the sensor sources on
* nodes sp and sn, and the pin sources clk_src, rstn_src, mode_src, test_src
* and trim0_src to trim3_src.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../ip/readout.spice

* References
iref vdd iref 1u
vref vref_src 0 1.2
rref vref_src vref 100

* Sensor model
csp sp inp 1p
csn sn inn 1p
cpp inp 0 0.5p
cpn inn 0 0.5p

* Output loads
clp outp 0 2p
cln outn 0 2p

* Logic pin drivers
rclk clk_src clk_in 1k
xbclk clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_1
rrst rstn_src rstn_in 1k
xbrst rstn_in 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1
rmode mode_src mode_in 1k
xbmode mode_in 0 0 vdd vdd mode sky130_fd_sc_hd__buf_1
rtest test_src test_in 1k
xbtest test_in 0 0 vdd vdd test sky130_fd_sc_hd__buf_1
rtrim0 trim0_src trim0_in 1k
xbtrim0 trim0_in 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
rtrim1 trim1_src trim1_in 1k
xbtrim1 trim1_in 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
rtrim2 trim2_src trim2_in 1k
xbtrim2 trim2_in 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
rtrim3 trim3_src trim3_in 1k
xbtrim3 trim3_in 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1

* Flag loads
cpass pass 0 20f
cfail fail 0 20f
cdone done 0 20f

* Channel
xdut vdd 0 iref vref inp inn outp outn clk rst_n mode test trim0 trim1 trim2 trim3 pass fail done readout
