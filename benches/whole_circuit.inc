.include $ROOT/spice/pa_top.spice
.csparam half18 = {vdd18/2}

* SUPPLIES
Vpa vdd_pa 0 {vdd}
V18 vdd18 0 {vdd18}

* REFERENCE
Vref vref_s 0 1.2
Rref vref_s vref 1k

* CLOCK
* Rising clk edges at 50 ns plus every 100 ns
Vclk clk_s 0 pulse(0 {vdd18} 49.5n 1n 1n 49n 100n)
Rclk clk_s clk 100

* AMPLIFIER
Xtop rf_in rf_out en clk vref code4 code3 code2 code1 code0 cmp vdd_pa vdd18 0 pa_top
Rload rf_out 0 50

* LOGIC
* With 100 ps on every delay ngspice stopped with a timestep too small at the second done
* (1450.4 ns, tt and ff_hot). 130 ps on the falling input and on the logic's outputs moves
* those events, and the run completes.
.model to_digital adc_bridge (in_low={0.3*vdd18} in_high={0.7*vdd18}
+ rise_delay=100p fall_delay=130p)
.model to_analog dac_bridge (out_low=0 out_high={vdd18} out_undef={vdd18/2}
+ t_rise=100p t_fall=100p)
.model logic d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/whole_logic"] delay=130p)
ain [clk en cmp force] [clk_d en_d cmp_d force_d] to_digital
alogic [clk_d en_d cmp_d force_d] [code4_d code3_d code2_d code1_d code0_d done_d clipped_d] logic
aout [code4_d code3_d code2_d code1_d code0_d done_d clipped_d]
+ [code4 code3 code2 code1 code0 done clipped] to_analog
Cdone done 0 20f
Cclipped clipped 0 20f
