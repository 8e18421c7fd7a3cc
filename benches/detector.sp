Peak detector and comparator: trip point, second harmonic, settling, kickback and power

.include $ROOT/spice/peak_detector.spice
.include $ROOT/spice/strongarm.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/detector_stimulus.inc

.control
set num_threads=1
let target = @vfund[sin][1]
let period = 1 / 2.45e9
let lower = 0
let upper = 0
let middle = 0
let count = 0
let failed = 0
let trip = target
let decision = 0

* TRIP POINT
* Case 0 is a pure sine and cases 1 to 4 add a -22 dBc second harmonic at 0, 90, 180 and 270
* degrees, where 270 puts its crest on the crest of the fundamental.
foreach case 0 1 2 3 4
  if $case = 0
    alterparam h2_dbc = -300
  else
    alterparam h2_dbc = -22
    let phase = 90 * ($case - 1)
    alterparam h2_phase = $&phase
  end
  let lower = -1.5
  let upper = 1.5
  let failed = 0
  let count = 0
  while count < 10
    let middle = (lower + upper) / 2
    let amplitude = target * 10^(middle / 20)
    alterparam amp = $&amplitude
    destroy all
    reset
    tran 10p 200n 0 10p
    let decision = -1
    let last = length(time) - 1
    if time[last] > 199e-9
      let decision = v(cmp)[last]
    end
    if decision < -0.5
      let failed = 1
    end
    if decision > v(vdd18_det)[0] / 2
      let upper = middle
    else
      let lower = middle
    end
    let count = count + 1
  end
  let error_db = (lower + upper) / 2
  if failed > 0
    echo "trip search failed in case $case: a decision could not be read"
  else
    if abs(error_db) > 1.49
      echo "trip search failed in case $case: the trip lies outside +-1.5 dB"
    else
      if $case = 0
        let trip = target * 10^(error_db / 20)
        echo "trip_amp_v = $&trip"
        echo "trip_error_db = $&error_db"
      end
      if $case = 1
        echo "trip_error_h2_0_db = $&error_db"
      end
      if $case = 2
        echo "trip_error_h2_90_db = $&error_db"
      end
      if $case = 3
        echo "trip_error_h2_180_db = $&error_db"
      end
      if $case = 4
        echo "trip_error_h2_270_db = $&error_db"
      end
    end
  end
end
alterparam h2_dbc = -300

* SETTLING
* The amplitude steps at 200 ns, a clock rising edge, and ends at the trip amplitude. The detector
* output 45 ns later is compared with its value four clock periods on, at the same clock phase.
foreach size 2 6
  foreach direction 1 -1
    let step_size = $size * $direction
    let start_amplitude = trip * 10^(-step_size / 20)
    alterparam amp = $&start_amplitude
    alterparam step_db = $&step_size
    reset
    tran 10p 650n 0 10p
    let start = 245n
    let stop = start + period
    meas tran settling avg v(det) from=$&start to=$&stop
    let start = 645n
    let stop = start + period
    meas tran settled avg v(det) from=$&start to=$&stop
    let error_mv = 1000 * (settling - settled)
    if $size = 2
      if $direction = 1
        echo "settle_up_2db_mv = $&error_mv"
      else
        echo "settle_down_2db_mv = $&error_mv"
      end
    else
      if $direction = 1
        echo "settle_up_6db_mv = $&error_mv"
      else
        echo "settle_down_6db_mv = $&error_mv"
      end
    end
  end
end
alterparam step_db = 0

* KICKBACK, POWER AND INPUT CAPACITANCE
alterparam amp = $&trip
reset
tran 10p 700n 0 10p
let difference = v(det) - v(rep)
let start = 545n
let stop = start + period
meas tran before avg v(det) from=$&start to=$&stop
meas tran difference_before avg difference from=$&start to=$&stop
meas tran kick_top max v(det) from=550n to=600n
meas tran kick_bottom min v(det) from=550n to=600n
meas tran hold_top max v(xdetector.hold_det) from=550n to=600n
meas tran hold_before avg v(xdetector.hold_det) from=$&start to=$&stop
let start = 595n
let stop = start + period
meas tran difference_reset avg difference from=$&start to=$&stop
let start = 645n
let stop = start + period
meas tran difference_next avg difference from=$&start to=$&stop
meas tran current_det avg i(Vdet) from=500n to=700n
meas tran current_cmp avg i(Vcmp) from=500n to=700n
meas tran current_ref avg i(Vref) from=500n to=700n
let omega = 2 * pi * 2.45e9
let in_phase = v(rf_out) * sin(omega * time)
let quadrature = i(Vsense) * cos(omega * time)
meas tran voltage_sin avg in_phase from=500n to=700n
meas tran current_cos avg quadrature from=500n to=700n
let kick_up_mv = 1000 * (kick_top - before)
let kick_down_mv = 1000 * (kick_bottom - before)
let kick_hold_mv = 1000 * (hold_top - hold_before)
let kick_at_reset_mv = 1000 * (difference_reset - difference_before)
let kick_at_next_mv = 1000 * (difference_next - difference_before)
let supply = v(vdd18_det)[0]
let power_det_uw = -1e6 * current_det * supply
let power_cmp_uw = -1e6 * current_cmp * supply
let vref_current_ua = -1e6 * current_ref
let cin_eff_ff = 1e15 * current_cos / (omega * voltage_sin)
echo "kick_up_mv = $&kick_up_mv"
echo "kick_down_mv = $&kick_down_mv"
echo "kick_hold_mv = $&kick_hold_mv"
echo "kick_at_reset_mv = $&kick_at_reset_mv"
echo "kick_at_next_mv = $&kick_at_next_mv"
echo "power_det_uw = $&power_det_uw"
echo "power_cmp_uw = $&power_cmp_uw"
echo "vref_current_ua = $&vref_current_ua"
echo "cin_eff_ff = $&cin_eff_ff"

* POWER-DOWN AND START-UP
* en is low until 300 ns. The difference 245 ns after en rises is compared with its settled value.
alterparam en_off = 1
reset
tran 10p 1000n 0 10p
let difference = v(det) - v(rep)
meas tran off_det avg i(Vdet) from=100n to=290n
meas tran off_ref avg i(Vref) from=100n to=290n
let start = 545n
let stop = start + period
meas tran difference_start avg difference from=$&start to=$&stop
let start = 945n
let stop = start + period
meas tran difference_late avg difference from=$&start to=$&stop
let off_current_na = -1e9 * (off_det + off_ref)
let startup_error_mv = 1000 * (difference_start - difference_late)
echo "off_current_na = $&off_current_na"
echo "startup_error_mv = $&startup_error_mv"
.endc

.end
