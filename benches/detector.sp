Power detector and comparator: trip point with harmonics, settling, kickback and power

.include $ROOT/spice/peak_detector.spice
.include $ROOT/spice/strongarm.spice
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
let phase = 0
let slope_mv_per_db = 0
let settle_worst_db = 0
let overload_recovery_db = 0
let step_size = 0

* TRIP POINT
* Case 0 is a pure sine. Cases 1 to 4 add a -22 dBc second harmonic and cases 5 to 8 a -22 dBc
* third harmonic, each at 0, 90, 180 and 270 degrees. The crest of the harmonic lies on the crest
* of the fundamental at 270 degrees for the second and at 180 degrees for the third.
let case = 0
foreach name trip_error_db trip_error_h2_0_db trip_error_h2_90_db trip_error_h2_180_db trip_error_h2_270_db trip_error_h3_0_db trip_error_h3_90_db trip_error_h3_180_db trip_error_h3_270_db
  alterparam h2_dbc = -300
  alterparam h3_dbc = -300
  let phase = 90 * ((case - 1) % 4)
  if case > 0 and case < 5
    alterparam h2_dbc = -22
    alterparam h2_phase = $&phase
  end
  if case > 4
    alterparam h3_dbc = -22
    alterparam h3_phase = $&phase
  end
  let lower = -1
  let upper = 1
  let failed = 0
  let count = 0
  while count < 9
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
    echo "trip search failed for $name: a decision could not be read"
  else
    if abs(error_db) > 0.99
      echo "trip search failed for $name: the trip lies outside +-1 dB"
    else
      if case = 0
        let trip = target * 10^(error_db / 20)
        echo "trip_amp_v = $&trip"
      end
      echo "$name = $&error_db"
    end
  end
  let case = case + 1
end
alterparam h2_dbc = -300
alterparam h3_dbc = -300

* SETTLING
* The amplitude steps at 200 ns, a clock rising edge, by the sizes that the search takes, and ends
* at the trip amplitude. det - rep at the decision 50 ns later is compared with its value four
* clock periods on, at the same clock phase, and converted into decibels with the slope that the
* 1 dB steps give. The 6 dB step down is the overload case.
let case = 0
foreach name settle_up_1db_db settle_down_1db_db settle_up_0p5db_db settle_down_0p5db_db settle_up_2db_db settle_down_2db_db settle_up_4db_db settle_down_4db_db settle_up_6db_db settle_down_6db_db
  let step_size = 1
  if case > 1
    let step_size = 0.5
  end
  if case > 3
    let step_size = 2
  end
  if case > 5
    let step_size = 4
  end
  if case > 7
    let step_size = 6
  end
  if case % 2 = 1
    let step_size = -step_size
  end
  let start_amplitude = trip * 10^(-step_size / 20)
  alterparam amp = $&start_amplitude
  alterparam step_db = $&step_size
  destroy all
  reset
  tran 10p 650n 0 10p
  let difference = v(det) - v(rep)
  let start = 200n - period
  meas tran before avg difference from=$&start to=200n
  let start = 250n - period
  meas tran settling avg difference from=$&start to=250n
  let start = 650n - period
  meas tran settled avg difference from=$&start to=650n
  if case = 0
    let slope_mv_per_db = 1000 * (settled - before) / step_size
  end
  if case = 1
    let slope_mv_per_db = (slope_mv_per_db + 1000 * (settled - before) / step_size) / 2
  end
  let error_db = 1000 * (settling - settled) / abs(slope_mv_per_db)
  if case < 8 and abs(error_db) > settle_worst_db
    let settle_worst_db = abs(error_db)
  end
  if case = 9
    let overload_recovery_db = error_db
  end
  echo "$name = $&error_db"
  let case = case + 1
end
alterparam step_db = 0
echo "slope_mv_per_db = $&slope_mv_per_db"
echo "settle_worst_db = $&settle_worst_db"
echo "overload_recovery_db = $&overload_recovery_db"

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
meas tran drain_top max v(xdetector.drain_det) from=550n to=600n
meas tran drain_before avg v(xdetector.drain_det) from=$&start to=$&stop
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
let loss = i(Vsense) * sin(omega * time)
meas tran voltage_sin avg in_phase from=500n to=700n
meas tran current_cos avg quadrature from=500n to=700n
meas tran current_sin avg loss from=500n to=700n
let kick_up_mv = 1000 * (kick_top - before)
let kick_down_mv = 1000 * (kick_bottom - before)
let kick_drain_mv = 1000 * (drain_top - drain_before)
let kick_at_reset_mv = 1000 * (difference_reset - difference_before)
let kick_at_next_mv = 1000 * (difference_next - difference_before)
let supply = v(vdd18_det)[0]
let power_det_uw = -1e6 * current_det * supply
let power_cmp_uw = -1e6 * current_cmp * supply
let vref_current_ua = -1e6 * current_ref
let cin_eff_ff = 1e15 * current_cos / (omega * voltage_sin)
let rin_eff_kohm = 1e-3 * voltage_sin / current_sin
echo "kick_up_mv = $&kick_up_mv"
echo "kick_down_mv = $&kick_down_mv"
echo "kick_drain_mv = $&kick_drain_mv"
echo "kick_at_reset_mv = $&kick_at_reset_mv"
echo "kick_at_next_mv = $&kick_at_next_mv"
echo "power_det_uw = $&power_det_uw"
echo "power_cmp_uw = $&power_cmp_uw"
echo "vref_current_ua = $&vref_current_ua"
echo "cin_eff_ff = $&cin_eff_ff"
echo "rin_eff_kohm = $&rin_eff_kohm"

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
