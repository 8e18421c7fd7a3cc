whole: adamant-wren from enable, calibrated and forced-code windows
.include $ROOT/spice/pa_top.spice
.csparam half18 = {vdd18/2}

* SUPPLIES
Vpa vdd_pa 0 {vdd}
V18 vdd18 0 {vdd18}

* CARRIER
* 0 to vdd_pa square wave with 40 ps edges through 100 ohm, running before en
Vrf rf_s 0 pulse(0 {vdd} 0 40p 40p 164.08p 408.163p)
Rrf rf_s rf_in 100

* REFERENCE
Vref vref_s 0 1.2
Rref vref_s vref 1k

* CLOCK AND ENABLE
* Rising clk edges at 50 ns plus every 100 ns. en rises 10 ns after the edges at
* 150 and 1150 ns, the longest synchroniser latency, and falls at 1050 ns.
Vclk clk_s 0 pulse(0 {vdd18} 49.5n 1n 1n 49n 100n)
Rclk clk_s clk 100
Ven en_s 0 pwl(0 0 159.5n 0 160.5n {vdd18} 1049.5n {vdd18} 1050.5n 0 1159.5n 0 1160.5n {vdd18})
Ren en_s en 1k
* the second wake-up loads the neighbour of the calibrated code through code_load
Vforce force_s 0 pwl(0 0 1099.5n 0 1100.5n {vdd18})
Rforce force_s force 1k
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
save rf_out vdd_pa vdd18 i(vpa) i(v18) en done clipped code4 code3 code2 code1 code0 xtop.drain xtop.xcore.gate
tran 6.37755p 1580n 0 5p

* TIMING AND CODE
let t_en = -1
let t_done = -1
let t_done2 = -1
meas tran t_en when v(en)=$&half18 rise=1
meas tran t_done when v(done)=$&half18 rise=1
meas tran t_done2 when v(done)=$&half18 rise=2
if t_en gt 0 and t_done gt t_en and t_done2 gt t_done
  let t_cal_ns = (t_done - t_en)*1e9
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
  echo "t_cal_ns = $&t_cal_ns"

* PEAK STRESS FROM EN, SEARCH AND FORCED RUN INCLUDED
  let vdg = v(xtop.drain) - v(xtop.xcore.gate)
  meas tran vds_peak_v max v(xtop.drain) from=$&t_en to=1580n
  meas tran vgd_peak_v max vdg from=$&t_en to=1580n

* WINDOWS
* 122 carrier cycles from 10 ns after done. The forced window starts 60 ns
* after the second done, since the gate bias steps there from code 0.
  let i1 = floor((t_done + 10n)/6.37755p)
  let j1 = floor((t_done2 + 60n)/6.37755p)
  set first = "$&i1"
  set second = "$&j1"
  linearize v(rf_out) v(vdd_pa) i(vpa) v(vdd18) i(v18)
  let samples = 122*64
  let i1 = $first
  let i2 = i1 + samples - 1
  let j1 = $second
  let j2 = j1 + samples - 1
  let tw = time[$&i1,$&i2]
  let vout = v(rf_out)[$&i1,$&i2]
  let vpa = v(vdd_pa)[$&i1,$&i2]
  let ipa = i(vpa)[$&i1,$&i2]
  let v18 = v(vdd18)[$&i1,$&i2]
  let i18 = i(v18)[$&i1,$&i2]
  setscale tw
  set wr_vecnames
  set wr_singlescale
  wrdata window_cal.dat vout vpa ipa v18 i18
  let tw = time[$&j1,$&j2]
  let vout = v(rf_out)[$&j1,$&j2]
  let vpa = v(vdd_pa)[$&j1,$&j2]
  let ipa = i(vpa)[$&j1,$&j2]
  let v18 = v(vdd18)[$&j1,$&j2]
  let i18 = i(v18)[$&j1,$&j2]
  setscale tw
  wrdata window_forced.dat vout vpa ipa v18 i18
else
  echo "whole: en or done did not rise as expected, no figures"
end
.endc
.end
