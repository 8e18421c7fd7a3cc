.subckt pa_top rf_in rf_out en clk vref code4 code3 code2 code1 code0 cmp vdd_pa vdd18 vss
* LOGIC BUFFERS
* en_drv feeds the driver's enable inverter on vdd_pa and the gate of its feedback switch
Xben_drv en vss vss vdd18 vdd18 en_drv sky130_fd_sc_hd__buf_8
Xben en vss vss vdd18 vdd18 en_an sky130_fd_sc_hd__buf_2
Xbc4 code4 vss vss vdd18 vdd18 c4 sky130_fd_sc_hd__buf_2
Xbc3 code3 vss vss vdd18 vdd18 c3 sky130_fd_sc_hd__buf_2
Xbc2 code2 vss vss vdd18 vdd18 c2 sky130_fd_sc_hd__buf_2
Xbc1 code1 vss vss vdd18 vdd18 c1 sky130_fd_sc_hd__buf_2
Xbc0 code0 vss vss vdd18 vdd18 c0 sky130_fd_sc_hd__buf_2
* comparator decides at the falling edge of clk
Xclkb clk vss vss vdd18 vdd18 clk_cmp sky130_fd_sc_hd__inv_2
Xbcmp cmp_an vss vss vdd18 vdd18 cmp sky130_fd_sc_hd__buf_2

* BLOCKS
Xdrv rf_in en_drv drv vdd_pa vss pa_driver
Xcore drv ibias drain rf_out vdd_pa vss pa_core
Xind vdd_pa drain inductor_q10
Xdac c4 c3 c2 c1 c0 en_an vref ibias vdd18 vss bias_dac
Xdet rf_out vref en_an det rep vdd18 vss peak_detector
Xcmp det rep clk_cmp cmp_an vdd18 vss strongarm

* WIRE LOADS
* estimates for a compact floorplan, about 0.2 fF per um of minimum metal
Cw_drv drv vss 15f
Cw_ibias ibias vss 10f
Cw_rf rf_out vss 25f
Cw_det det vss 5f
Cw_rep rep vss 5f
Cw_en_drv en_drv vss 20f
Cw_en en_an vss 20f
Cw_c4 c4 vss 10f
Cw_c3 c3 vss 10f
Cw_c2 c2 vss 10f
Cw_c1 c1 vss 10f
Cw_c0 c0 vss 10f
Cw_clk clk_cmp vss 10f
Cw_cmp cmp_an vss 10f
.ends pa_top
