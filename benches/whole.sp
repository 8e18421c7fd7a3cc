whole: adamant-wren from enable, calibrated and forced-code windows
.include $ROOT/benches/whole_circuit.inc

* CARRIER
* 0 to vdd_pa square wave with 40 ps edges through 100 ohm, running before en
Vrf rf_s 0 pulse(0 {vdd} 0 40p 40p 164.08p 408.163p)
Rrf rf_s rf_in 100

* ENABLE
* en rises 10 ns after the edge at 150 ns, the longest synchroniser latency. After the
* calibrated window the bench steps the DAC to the neighbour of the calibrated code through
* force, with the FSM still holding done.
Ven en_s 0 pwl(0 0 159.5n 0 160.5n {vdd18})
Ren en_s en 1k
Vforce force_s 0 pwl(0 0 1014.5n 0 1015.5n {vdd18})
Rforce force_s force 1k
Cforce force 0 10f

.control
set num_threads=1
save rf_out vdd_pa vdd18 i(vpa) i(v18) rf_in i(vrf) en force done clipped code4 code3 code2 code1 code0 xtop.drain xtop.xcore.gate
tran 6.37755p 1130n 0 5p

let t_stop = 1130n
.include $ROOT/benches/whole_code.inc
let t_force = -1
meas tran t_force when v(force)=$&half18 rise=1
if code_read gt 0 and t_force gt t_done + 60n
  let t_cal_ns = (t_done - t_en)*1e9
  echo "t_cal_ns = $&t_cal_ns"

* WINDOWS
* 122 carrier cycles from 10 ns after done, and from 60 ns after the forced step
  let i1 = floor((t_done + 10n)/6.37755p)
  let j1 = floor((t_force + 60n)/6.37755p)
  set first = "$&i1"
  set second = "$&j1"
  linearize v(rf_out) v(vdd_pa) i(vpa) v(vdd18) i(v18) v(rf_in) i(vrf)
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
  let vrf_in = v(rf_in)[$&i1,$&i2]
  let irf_in = i(vrf)[$&i1,$&i2]
  setscale tw
  set wr_vecnames
  set wr_singlescale
  wrdata window_cal.dat vout vpa ipa v18 i18 vrf_in irf_in
  let tw = time[$&j1,$&j2]
  let vout = v(rf_out)[$&j1,$&j2]
  let vpa = v(vdd_pa)[$&j1,$&j2]
  let ipa = i(vpa)[$&j1,$&j2]
  let v18 = v(vdd18)[$&j1,$&j2]
  let i18 = i(v18)[$&j1,$&j2]
  let vrf_in = v(rf_in)[$&j1,$&j2]
  let irf_in = i(vrf)[$&j1,$&j2]
  setscale tw
  wrdata window_forced.dat vout vpa ipa v18 i18 vrf_in irf_in
else
  echo "whole: force did not rise after the calibrated window, no windows"
end
.endc
.end
