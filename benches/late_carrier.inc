.include $ROOT/spice/pa_top.spice
.csparam half18 = {vdd18/2}

* SUPPLIES
Vpa vdd_pa 0 {vdd}
V18 vdd18 0 {vdd18}

* CARRIER
* Same square wave as the whole bench, held low until the deck's rf_delay. en rises at 160 ns.
Vrf rf_s 0 pulse(0 {vdd} {rf_delay} 40p 40p 164.08p 408.163p)
Rrf rf_s rf_in 100

* Without a carrier the solver stops with a timestep too small at the first code step after
* en. This source repeats the carrier's edges on a node of its own, so the run keeps the whole
* bench's breakpoints. It drives nothing.
Vtiming timing 0 pulse(0 {vdd} 0 40p 40p 164.08p 408.163p)
Rtiming timing 0 1k

* REFERENCE
Vref vref_s 0 1.2
Rref vref_s vref 1k

* CLOCK AND ENABLE
Vclk clk_s 0 pulse(0 {vdd18} 49.5n 1n 1n 49n 100n)
Rclk clk_s clk 100
Ven en_s 0 pwl(0 0 159.5n 0 160.5n {vdd18})
Ren en_s en 1k
Rforce force 0 1k
Cforce force 0 10f

* AMPLIFIER
Xtop rf_in rf_out en clk vref code4 code3 code2 code1 code0 cmp vdd_pa vdd18 0 pa_top
Rload rf_out 0 50

* LOGIC
.model to_digital adc_bridge (in_low={0.3*vdd18} in_high={0.7*vdd18}
+ rise_delay=100p fall_delay=100p)
.model to_analog dac_bridge (out_low=0 out_high={vdd18} out_undef={vdd18/2}
+ t_rise=100p t_fall=100p)
.model logic d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/whole_logic"] delay=100p)
ain [clk en cmp force] [clk_d en_d cmp_d force_d] to_digital
alogic [clk_d en_d cmp_d force_d] [code4_d code3_d code2_d code1_d code0_d done_d clipped_d] logic
aout [code4_d code3_d code2_d code1_d code0_d done_d clipped_d]
+ [code4 code3 code2 code1 code0 done clipped] to_analog
Cdone done 0 20f
Cclipped clipped 0 20f


.control
set num_threads=1
save vdd18 en done clipped code4 code3 code2 code1 code0 xtop.drain xtop.xcore.gate
tran 6.37755p 1200n 0 5p

* CODE AT DONE
let t_en = -1
let t_done = -1
meas tran t_en when v(en)=$&half18 rise=1
meas tran t_done when v(done)=$&half18 rise=1
if t_en gt 0 and t_done gt t_en and t_done lt 1090n
  let t_read = t_done + 5n
  meas tran b4 find v(code4) at=$&t_read
  meas tran b3 find v(code3) at=$&t_read
  meas tran b2 find v(code2) at=$&t_read
  meas tran b1 find v(code1) at=$&t_read
  meas tran b0 find v(code0) at=$&t_read
  meas tran clip find v(clipped) at=$&t_read
  let code = 16*(b4 gt half18) + 8*(b3 gt half18) + 4*(b2 gt half18) + 2*(b1 gt half18) + (b0 gt half18)
  let clipped_flag = clip gt half18
  echo "code = $&code"
  echo "clipped = $&clipped_flag"

* PEAK STRESS FROM EN
  let vdg = v(xtop.drain) - v(xtop.xcore.gate)
  meas tran vds_peak_v max v(xtop.drain) from=$&t_en to=1200n
  meas tran vgd_peak_v max vdg from=$&t_en to=1200n
else
  echo "late carrier bench: en or done did not rise as expected, no figures"
end
.endc
