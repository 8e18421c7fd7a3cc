* bias DAC transfer into the core's gate network, code step at the gate
.param code=0
.include $ROOT/benches/fixed_code.inc

* DEVICE UNDER TEST
Xdac c4 c3 c2 c1 c0 en vref ibias vdd18 0 bias_dac
Xcore drv ibias drain rf_out vdd_pa 0 pa_core
Vdrv drv 0 0
L1 vdd_pa drain 3.1n
Rload rf_out 0 50

.control
set num_threads=1
let gates = vector(32)
let currents = vector(32)
let k = 0
while k < 32
  alterparam code = $&k
  reset
  op
  let gates[k] = v(xcore.gate)
  let currents[k] = -i(v18)
  let k = k + 1
end
let steps = gates[1,31] - gates[0,30]
print gates currents > gates.txt
let step_mean = 1000*(gates[31] - gates[0]) / 31
let vgb0 = gates[0]
let vgb16 = gates[16]
let vgb31 = gates[31]
echo "vgb_code0_v = $&vgb0"
echo "vgb_code16_v = $&vgb16"
echo "vgb_code31_v = $&vgb31"
echo "step_mean_mv = $&step_mean"
* codes 8 to 30 hold every landing; the first code only turns the foot on
let step_span_mv = 1000*(gates[30] - gates[8]) / 22
echo "step_span_mv = $&step_span_mv"
let step_min = 1000*vecmin(steps)
let step_max = 1000*vecmax(steps)
echo "step_min_mv = $&step_min"
echo "step_max_mv = $&step_max"
let p18 = currents[31]*{vdd18}*1e3
echo "dac_power_mw = $&p18"

* STRAIGHT-LINE FIT, CODES 8 TO 30
let count = 23
let sum_code = 0
let sum_gate = 0
let sum_code2 = 0
let sum_product = 0
let k = 8
while k < 31
  let sum_code = sum_code + k
  let sum_gate = sum_gate + gates[k]
  let sum_code2 = sum_code2 + k*k
  let sum_product = sum_product + k*gates[k]
  let k = k + 1
end
let slope = (count*sum_product - sum_code*sum_gate) / (count*sum_code2 - sum_code*sum_code)
let fit_step_mv = 1000*slope
let fit_offset_v = (sum_gate - slope*sum_code) / count
let vgb12 = gates[12]
echo "fit_step_mv = $&fit_step_mv"
echo "fit_offset_v = $&fit_offset_v"
echo "vgb_code12_v = $&vgb12"
.endc
.end
