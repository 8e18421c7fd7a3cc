* pa_core alone with its driver at two bias codes: gate swing, output power and supply power
.include $ROOT/spice/inductor_q10.spice
.include $ROOT/spice/pa_driver.spice

* SUPPLIES AND ENABLE
Vpa vdd_pa 0 {vdd}
Ven en_s 0 {vdd18}
Ren en_s en 1k

* CARRIER
* 0 to vdd_pa square wave with 40 ps edges through 100 ohm, into the driver's first stage
Vrf rf_s 0 pulse(0 {vdd} 0 40p 40p 164.08p 408.163p)
Rrf rf_s rf_in 100
Xdrv rf_in en drv vdd_pa 0 pa_driver

* BIAS
* the DAC's code as units of 2 uA, with the DAC's output resistance and capacitance
.param code=16
Ibias 0 ibias {code*2u}
Rdac ibias 0 10meg
Cdac ibias 0 20f

* CORE, INDUCTOR AND LOAD
Xcore drv ibias drain rf_out vdd_pa 0 pa_core
Xind vdd_pa drain inductor_q10
Rload rf_out 0 50
* detector input and wiring on rf_out
Cdet rf_out 0 0.12p

.control
set num_threads=1
* code 16 starts the search and code 30 is the top of the calibration window
compose codes values 16 30
let k = 0
while k < length(codes)
  let code_now = codes[k]
  alterparam code = $&code_now
  reset
  tran 6.37755p 160n 0 5p
  * 24 carrier cycles once the driver's input coupling (36 ns) and the gate bias (8 ns) have settled
  meas tran gate_max max v(xcore.gate) from=150.204n to=160n
  meas tran gate_min min v(xcore.gate) from=150.204n to=160n
  meas tran vout_rms rms v(rf_out) from=150.204n to=160n
  meas tran ipa avg i(vpa) from=150.204n to=160n
  meas tran vpa_avg avg v(vdd_pa) from=150.204n to=160n
  let gate_amplitude_v = (gate_max - gate_min) / 2
  let pout_w = vout_rms * vout_rms / 50
  let pout_total_dbm = 10 * log10(pout_w / 1e-3)
  let supply_mw = -ipa * vpa_avg * 1e3
  let efficiency_total_pct = 100 * pout_w * 1e3 / supply_mw
  echo "gate_amplitude_v_c$&code_now = $&gate_amplitude_v"
  echo "pout_total_dbm_c$&code_now = $&pout_total_dbm"
  echo "supply_mw_c$&code_now = $&supply_mw"
  echo "efficiency_total_pct_c$&code_now = $&efficiency_total_pct"
  let k = k + 1
end
.endc
.end
