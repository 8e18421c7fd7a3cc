* output stage at a fixed code: power, harmonics, crest, efficiency and stress
.param code=16
.include $ROOT/benches/fixed_code.inc

.include $ROOT/benches/pa_circuit.inc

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
