fsm_cosim: SAR FSM in Icarus through d_cosim, with a stand-in comparator

.csparam half18 = {vdd18/2}

* SUPPLY
Vdd18 vdd18 0 {vdd18}

* CLOCK AND ENABLE
* Rising clk edges at 50 ns plus every 100 ns, en rising 10 ns after the
* edges at 150, 1250 and 1850 ns, which is the longest synchroniser latency.
Vclk clk_source 0 pulse(0 {vdd18} 49.5n 1n 1n 49n 100n)
Rclk clk_source clk 100
Cclk clk 0 10f
Ven en_source 0 pwl(0 0 159.5n 0 160.5n {vdd18} 1099.5n {vdd18} 1100.5n 0
+ 1259.5n 0 1260.5n {vdd18} 1699.5n {vdd18} 1700.5n 0
+ 1859.5n 0 1860.5n {vdd18})
Ren en_source en 1k
Cen en 0 10f

* CODE OVERRIDE
* code_in stays at 19 throughout, and only the second wake-up loads it.
Vload load_source 0 pwl(0 0 1149.5n 0 1150.5n {vdd18} 1749.5n {vdd18} 1750.5n 0)
Rload load_source code_load 1k
Cload code_load 0 10f
Vin4 in4_source 0 {vdd18}
Rin4 in4_source code_in4 1k
Cin4 code_in4 0 10f
Vin3 in3_source 0 0
Rin3 in3_source code_in3 1k
Cin3 code_in3 0 10f
Vin2 in2_source 0 0
Rin2 in2_source code_in2 1k
Cin2 code_in2 0 10f
Vin1 in1_source 0 {vdd18}
Rin1 in1_source code_in1 1k
Cin1 code_in1 0 10f
Vin0 in0_source 0 {vdd18}
Rin0 in0_source code_in0 1k
Cin0 code_in0 0 10f

* FSM
.model to_digital adc_bridge (in_low={0.3*vdd18} in_high={0.7*vdd18}
+ rise_delay=100p fall_delay=100p)
.model to_analog dac_bridge (out_low=0 out_high={vdd18} out_undef={vdd18/2}
+ t_rise=100p t_fall=100p)
.model fsm d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_fsm_cosim"] delay=100p)

ain [clk en cmp code_in4 code_in3 code_in2 code_in1 code_in0 code_load]
+ [clk_d en_d cmp_d in4_d in3_d in2_d in1_d in0_d load_d] to_digital
adut [clk_d en_d cmp_d in4_d in3_d in2_d in1_d in0_d load_d]
+ [code4_d code3_d code2_d code1_d code0_d done_d clipped_d] fsm
aout [code4_d code3_d code2_d code1_d code0_d done_d clipped_d]
+ [code4_fsm code3_fsm code2_fsm code1_fsm code0_fsm done_fsm clipped_fsm] to_analog

* OUTPUT BUFFERS
Xbuf4 code4_fsm 0 0 vdd18 vdd18 code4 sky130_fd_sc_hd__buf_2
Xbuf3 code3_fsm 0 0 vdd18 vdd18 code3 sky130_fd_sc_hd__buf_2
Xbuf2 code2_fsm 0 0 vdd18 vdd18 code2 sky130_fd_sc_hd__buf_2
Xbuf1 code1_fsm 0 0 vdd18 vdd18 code1 sky130_fd_sc_hd__buf_2
Xbuf0 code0_fsm 0 0 vdd18 vdd18 code0 sky130_fd_sc_hd__buf_2
Xbufd done_fsm 0 0 vdd18 vdd18 done sky130_fd_sc_hd__buf_2
Xbufc clipped_fsm 0 0 vdd18 vdd18 clipped sky130_fd_sc_hd__buf_2
Ccode4 code4 0 20f
Ccode3 code3 0 20f
Ccode2 code2 0 20f
Ccode1 code1 0 20f
Ccode0 code0 0 20f
Cdone done 0 20f
Cclipped clipped 0 20f

* STAND-IN COMPARATOR
* The target is a bench voltage in code units. Above 31 it is out of reach,
* which must end at code 16 with clipped high.
Vtarget target 0 pwl(0 22 1749n 22 1750n 40)
Bcode code_value 0 V=16*u(v(code4)-{vdd18/2}) + 8*u(v(code3)-{vdd18/2})
+ + 4*u(v(code2)-{vdd18/2}) + 2*u(v(code1)-{vdd18/2}) + u(v(code0)-{vdd18/2})
Bdecision decision 0 V={vdd18}*u(v(code_value)-v(target)-0.5)
.model decision_flop d_dff (clk_delay=100p set_delay=100p reset_delay=100p
+ rise_delay=100p fall_delay=100p ic=0)
.model clock_invert d_inverter (rise_delay=50p fall_delay=50p)
adecide [decision] [decision_d] to_digital
aclkb clk_d clk_b_d clock_invert
aflop decision_d clk_b_d NULL NULL cmp_held_d NULL decision_flop
acmp [cmp_held_d] [cmp_source] to_analog
Rcmp cmp_source cmp 1k
Ccmp cmp 0 10f

.control
set num_threads=1
save en done clipped code_value
tran 50p 2750n

* SEARCH TO TARGET 22
* Figures are printed only after done has risen, so that a run without the
* FSM cannot report a code.
let en_search = -1
let done_search = -1
meas tran en_search when v(en)=$&half18 rise=1
meas tran done_search when v(done)=$&half18 rise=1
meas tran code_search find v(code_value) at=1050n
meas tran clipped_search find v(clipped) at=1050n
if en_search gt 0 and done_search gt en_search
  let done_ns = (done_search - en_search)*1e9
  let clipped_flag = clipped_search gt half18
  echo "code = $&code_search"
  echo "done_ns = $&done_ns"
  echo "clipped = $&clipped_flag"
else
  echo "fsm_cosim: done did not rise after the first wake-up"
end

* OVERRIDE WITH CODE_IN 19
let en_override = -1
let done_override = -1
meas tran en_override when v(en)=$&half18 rise=2
meas tran done_override when v(done)=$&half18 rise=2
meas tran code_override find v(code_value) at=1650n
if en_override gt 0 and done_override gt en_override
  let override_done_ns = (done_override - en_override)*1e9
  echo "override_code = $&code_override"
  echo "override_done_ns = $&override_done_ns"
else
  echo "fsm_cosim: done did not rise after the override wake-up"
end

* TARGET OUT OF REACH
let en_fallback = -1
let done_fallback = -1
meas tran en_fallback when v(en)=$&half18 rise=3
meas tran done_fallback when v(done)=$&half18 rise=3
meas tran code_fallback find v(code_value) at=2700n
meas tran clipped_fallback find v(clipped) at=2700n
if en_fallback gt 0 and done_fallback gt en_fallback
  let fallback_flag = clipped_fallback gt half18
  echo "fallback_code = $&code_fallback"
  echo "fallback_clipped = $&fallback_flag"
else
  echo "fsm_cosim: done did not rise after the third wake-up"
end
.endc
.end
