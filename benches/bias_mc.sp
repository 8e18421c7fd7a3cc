* gate bias network under mismatch: output-device current error at a landing code, in code steps
.param code=0
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)}

* SUPPLIES AND INPUTS
Vpa vdd_pa 0 {vdd}
V18 vdd18 0 {vdd18}
Vrefs vref_s 0 1.2
Rref vref_s vref 1k
Ven en_s 0 {vdd18}
Ren en_s en 1k
Vc0 c0_s 0 {b0*vdd18}
Vc1 c1_s 0 {b1*vdd18}
Vc2 c2_s 0 {b2*vdd18}
Vc3 c3_s 0 {b3*vdd18}
Vc4 c4_s 0 {b4*vdd18}
Rc0 c0_s c0 100
Rc1 c1_s c1 100
Rc2 c2_s c2 100
Rc3 c3_s c3 100
Rc4 c4_s c4 100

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
