* 0 dBm into 50 ohm plus half of the strongest corner's code step (0.37 dB at ff_cold_hi18)
.param target_amp = {0.3162 * pow(10, 0.185 / 20)}

.param amp = {target_amp}
.param h2_dbc = -300
.param h2_phase = 0
.param h3_dbc = -300
.param h3_phase = 0
.param step_db = 0
.param t_step = 200n
.param en_off = 0
.param radian = {3.14159265 / 180}

* SUPPLIES
Vdet vdd18_det 0 {vdd18}
Vcmp vdd18_cmp 0 {vdd18}
Vlogic vlogic 0 {vdd18}

* REFERENCE
Vref vref_src 0 1.2
Rref vref_src vref 1k
Cvref_wire vref 0 20f

* RF SOURCE
* The 25 ohm source is the 50 ohm load in parallel with the output network. A step in amplitude
* is a second set of sines that starts at t_step, which must be a whole number of carrier periods
* (200 ns is 490). Each harmonic carries the offset that makes it start from zero, so that the
* operating point sees no step, and the coupling capacitor blocks the offset.
Vfund rf_a 0 sin(0 {amp} 2.45g)
Vfund_step rf_b rf_a sin(0 {amp * (pow(10, step_db / 20) - 1)} 2.45g {t_step})
Vh2 rf_c rf_b sin({-amp * pow(10, h2_dbc / 20) * sin(h2_phase * radian)}
+ {amp * pow(10, h2_dbc / 20)} 4.9g 0 0 {h2_phase})
Vh2_step rf_d rf_c sin({-amp * pow(10, h2_dbc / 20) * (pow(10, step_db / 20) - 1) * sin(h2_phase * radian)}
+ {amp * pow(10, h2_dbc / 20) * (pow(10, step_db / 20) - 1)} 4.9g {t_step} 0 {h2_phase})
Vh3 rf_e rf_d sin({-amp * pow(10, h3_dbc / 20) * sin(h3_phase * radian)}
+ {amp * pow(10, h3_dbc / 20)} 7.35g 0 0 {h3_phase})
Vh3_step rf_src rf_e sin({-amp * pow(10, h3_dbc / 20) * (pow(10, step_db / 20) - 1) * sin(h3_phase * radian)}
+ {amp * pow(10, h3_dbc / 20) * (pow(10, step_db / 20) - 1)} 7.35g {t_step} 0 {h3_phase})
Rrf rf_src rf_out 25
Crf_wire rf_out 0 20f
Vsense rf_out rf_pin 0

* ENABLE
Ven en_src 0 pwl(0 {vdd18 * (1 - en_off)} 300n {vdd18 * (1 - en_off)} 301n {vdd18})
Ren en_src en_in 1k
Xen_buf en_in 0 0 vlogic vlogic en sky130_fd_sc_hd__buf_1
Cen_wire en 0 5f

* CLOCK
* The system clock falls at 50 ns and every 100 ns after, and the comparator decides there.
Vclk clk_src 0 pulse({vdd18} 0 50n 1n 1n 49n 100n)
Rclk clk_src clk_in 100
Xclk_inv clk_in 0 0 vlogic vlogic clk sky130_fd_sc_hd__inv_1
Cclk_wire clk 0 5f

* DETECTOR AND COMPARATOR
Xdetector rf_pin vref en det rep vdd18_det 0 peak_detector
Cdet_wire det 0 5f
Crep_wire rep 0 5f
Xcomparator det rep clk cmp vdd18_cmp 0 strongarm
Xcmp_buf cmp 0 0 vlogic vlogic cmp_out sky130_fd_sc_hd__buf_1
Ccmp_wire cmp 0 10f

.ic v(cmp)=0
