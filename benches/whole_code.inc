* CODE AT THE FIRST DONE
* Control lines for the decks around whole_circuit.inc, which set t_stop after their tran.
let t_en = -1
let t_done = -1
let code_read = 0
meas tran t_en when v(en)=$&half18 rise=1
meas tran t_done when v(done)=$&half18 rise=1
if t_en gt 0 and t_done gt t_en and t_done lt t_stop - 10n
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

* PEAK STRESS FROM EN TO THE END OF THE RUN
  let vdg = v(xtop.drain) - v(xtop.xcore.gate)
  meas tran vds_peak_v max v(xtop.drain) from=$&t_en to=$&t_stop
  meas tran vgd_peak_v max vdg from=$&t_en to=$&t_stop
  let code_read = 1
else
  echo "en or done did not rise as expected, no figures"
end
