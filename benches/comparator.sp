StrongARM comparator: offset, decision time, power and kickback

.include $ROOT/spice/strongarm.spice

.param vcm=1.25
.param dv=0
.param swing=0

* SUPPLIES
Vdd18 vdd18 0 {vdd18}
Vlogic vlogic 0 {vdd18}

* INPUTS
* Each input sees the detector's load and output resistors (36 kohm) and a short wire. With swing
* at 1 the differential input changes sign at 100 ns, so that a rising and a falling output are
* both timed.
Vinp inp_src 0 pulse({vcm+dv/2} {vcm+dv/2-swing*dv} 100n 1n 1n 99n 200n)
Vinn inn_src 0 pulse({vcm-dv/2} {vcm-dv/2+swing*dv} 100n 1n 1n 99n 200n)
Rinp inp_src inp 36k
Rinn inn_src inn 36k
Cinp inp 0 5f
Cinn inn 0 5f

* CLOCK
* The system clock falls at 50 ns and every 100 ns after, and the comparator decides there.
Vclk clk_src 0 pulse({vdd18} 0 50n 1n 1n 49n 100n)
Rclk clk_src clk_in 100
Xclk_inv clk_in 0 0 vlogic vlogic clk sky130_fd_sc_hd__inv_1
Cclk_wire clk 0 5f

* COMPARATOR
Xdut inp inn clk cmp vdd18 0 strongarm
Xload cmp 0 0 vlogic vlogic cmp_buf sky130_fd_sc_hd__buf_1
Ccmp_wire cmp 0 10f

.ic v(cmp)=0

.control
set num_threads=1
let lower = 0
let upper = 0
let middle = 0
let count = 0
let failed = 0

* OFFSET
* Ten halvings of +-15 mV, at the lowest input level (ff_cold) and at the highest (ff_hot). The
* output is high when inp lies below inn, so a high decision puts the trip above dv.
foreach level 1 2
  if $level = 1
    alterparam vcm = 0.85
  else
    alterparam vcm = 1.5
  end
  let lower = -15m
  let upper = 15m
  let failed = 0
  let count = 0
  while count < 10
    let middle = (lower + upper) / 2
    alterparam dv = $&middle
    destroy all
    reset
    tran 20p 200n
    let decision = -1
    let last = length(time) - 1
    if time[last] > 199e-9
      let decision = v(cmp)[last]
    end
    if decision < -0.5
      let failed = 1
    end
    if decision > v(vdd18)[0] / 2
      let lower = middle
    else
      let upper = middle
    end
    let count = count + 1
  end
  let offset_mv = 1000 * (lower + upper) / 2
  if failed > 0
    echo "offset search failed: a decision could not be read"
  else
    if abs(offset_mv) > 14.9
      echo "offset search failed: the offset lies outside +-15 mV"
    else
      if $level = 1
        echo "offset_low_mv = $&offset_mv"
      else
        echo "offset_high_mv = $&offset_mv"
      end
    end
  end
end

* DECISION TIME AND POWER
alterparam vcm = 0.85
alterparam dv = -1m
alterparam swing = 1
destroy all
reset
tran 20p 300n
let half = v(vdd18)[0] / 2
meas tran t_rise trig v(clk) val=$&half rise=1 targ v(cmp) val=$&half rise=1
meas tran t_fall trig v(clk) val=$&half rise=2 targ v(cmp) val=$&half fall=1
meas tran current avg i(Vdd18) from=50n to=250n
let decision_ns = 1e9 * max(t_rise, t_fall)
let power_uw = -1e6 * current * v(vdd18)[0]
echo "decision_ns = $&decision_ns"
echo "power_uw = $&power_uw"

* KICKBACK
* Measured on the positive input against its value before the decision at 150 ns.
alterparam swing = 0
destroy all
reset
tran 20p 300n
meas tran before find v(inp) at=149n
meas tran kick_top max v(inp) from=150n to=200n
meas tran kick_bottom min v(inp) from=150n to=250n
meas tran at_trial find v(inp) at=199n
let kick_up_mv = 1000 * (kick_top - before)
let kick_down_mv = 1000 * (kick_bottom - before)
let kick_at_trial_mv = 1000 * (at_trial - before)
echo "kick_up_mv = $&kick_up_mv"
echo "kick_down_mv = $&kick_down_mv"
echo "kick_at_trial_mv = $&kick_at_trial_mv"
.endc

.end
