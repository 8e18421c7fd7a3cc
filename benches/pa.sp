* output stage at a fixed code: power, harmonics, crest, efficiency and stress
.param code=16
.include $ROOT/benches/fixed_code.inc

* CARRIER
* 0 to vdd_pa square wave with 40 ps edges through 100 ohm
Vrf rf_s 0 pulse(0 {vdd} 0 40p 40p 164.08p 408.163p)
Rrf rf_s rf_in 100

* AMPLIFIER
Xdrv rf_in en drv vdd_pa 0 pa_driver
Xdac c4 c3 c2 c1 c0 en vref ibias vdd18 0 bias_dac
Xcore drv ibias drain rf_out vdd_pa 0 pa_core
Xind vdd_pa drain inductor_q10
Cdrv drv 0 5f
Cib ibias 0 5f
Cout rf_out 0 20f
Rload rf_out 0 50
* detector input load until the detector is in this bench
Cdet rf_out 0 0.1p

.control
set num_threads=1
* codes of design review R2, and the span where tt lands
compose codes values 8 12 16 20 24 28 31
let k = 0
while k < length(codes)
  let code_now = codes[k]
  alterparam code = $&code_now
  reset
* the driver's input bias settles in about 150 ns, so the window starts there
  tran 6.37755p 200n 0 5p
  meas tran vds_peak_v max v(drain) from=20n to=200n
  let vdg = v(drain) - v(xcore.gate)
  meas tran vgd_peak_v max vdg from=20n to=200n
  meas tran vgb_v avg v(xcore.gate) from=150n to=199.796n
  echo "vds_peak_v_c$&code_now = $&vds_peak_v"
  echo "vgd_peak_v_c$&code_now = $&vgd_peak_v"
  echo "vgb_v_c$&code_now = $&vgb_v"
  linearize v(rf_out) v(vdd_pa) i(vpa) v(vdd18) i(v18)
  let i1 = floor(150n/6.37755p)
  let i2 = i1 + 122*64 - 1
  let tw = time[$&i1,$&i2]
  let vout = v(rf_out)[$&i1,$&i2]
  let vpa = v(vdd_pa)[$&i1,$&i2]
  let ipa = i(vpa)[$&i1,$&i2]
  let v18 = v(vdd18)[$&i1,$&i2]
  let i18 = i(v18)[$&i1,$&i2]
  setscale tw
  set wr_vecnames
  set wr_singlescale
  wrdata window_code$&code_now vout vpa ipa v18 i18
  let k = k + 1
end
.endc
.end
