* gate bias network under mismatch: output-device current error at a landing code, in code steps
.param code=0
.include $ROOT/benches/fixed_code.inc

* DEVICE UNDER TEST
* The shunt inductor is a short at DC, so its current is the output device's drain current.
Xdac c4 c3 c2 c1 c0 en vref ibias vdd18 0 bias_dac
Xcore drv ibias drain rf_out vdd_pa 0 pa_core
Vdrv drv 0 0
Vdrain vdd_pa drain_dc 0
L1 drain_dc drain 3.75n
Rload rf_out 0 50

.control
set num_threads=1
let currents = vector(3)
let nominal = vector(3)

* CURRENT AT EACH LANDING AND ITS NEIGHBOURS
* Each code is run with mismatch switched off and then on. The current's shift, over the
* nominal slope per code, is the bias error of this sample in code steps.
foreach centre 10 17 27
  let index = 0
  while index < 3
    let trial = $centre - 1 + index
    alterparam code = $&trial
    alterparam MC_MM_SWITCH = 0
    reset
    op
    let nominal[index] = i(Vdrain)
    alterparam MC_MM_SWITCH = 1
    reset
    op
    let currents[index] = i(Vdrain)
    let index = index + 1
  end
  let slope = (nominal[2] - nominal[0]) / 2
  if slope > 0
    let error_codes = (currents[1] - nominal[1]) / slope
    let nominal_ua = 1e6 * nominal[1]
    echo "bias_error_codes_$centre = $&error_codes"
    echo "nominal_current_ua_$centre = $&nominal_ua"
  else
    echo "bias_mc: drain current does not rise with code at $centre"
  end
end
.endc
.end
