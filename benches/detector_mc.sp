Power detector and comparator trip point, one mismatch sample

.include $ROOT/spice/peak_detector.spice
.include $ROOT/spice/strongarm.spice
.include $ROOT/benches/detector_stimulus.inc

.control
set num_threads=1
let target = @vfund[sin][1]
let lower = -1.5
let upper = 1.5
let middle = 0
let count = 0
let failed = 0

* BISECTION
* Nine halvings of +-1.5 dB leave 0.006 dB. The decision at 150 ns is read at the end of the run.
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
  echo "trip search failed: a decision could not be read"
else
  if abs(error_db) > 1.49
    echo "trip search failed: the trip lies outside +-1.5 dB"
  else
    echo "trip_error_db = $&error_db"
  end
end
.endc

.end
