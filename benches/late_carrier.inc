.include $ROOT/benches/whole_circuit.inc

* CARRIER
* Same square wave as the whole bench, held at the deck's rf_idle (0 low, 1 at vdd_pa) until its
* rf_delay, because a synthesiser can stop at either level.
Vrf rf_s 0 pulse({rf_idle*vdd} {vdd - rf_idle*vdd} {rf_delay} 40p 40p 164.08p 408.163p)
Rrf rf_s rf_in 100

* Without a carrier the solver stops with a timestep too small at the first code step after
* en. This source repeats the carrier's edges on a node of its own, so the run keeps the whole
* bench's breakpoints. It drives nothing.
Vtiming timing 0 pulse(0 {vdd} 0 40p 40p 164.08p 408.163p)
Rtiming timing 0 1k

* ENABLE
* en rises 10 ns after the clock edge at 150 ns. The code override stays off.
Ven en_s 0 pwl(0 0 159.5n 0 160.5n {vdd18})
Ren en_s en 1k
Rforce force 0 1k
Cforce force 0 10f

.csparam run_end = {t_end}

.control
set num_threads=1
save vdd18 en done clipped code4 code3 code2 code1 code0 xtop.drain xtop.xcore.gate
* These rows read peaks and no spectrum, so the step limit is 20 ps rather than the whole
* bench's 5 ps. Without the carrier a 5 ps limit only slowed the search: at ff_cold_hi18 every
* peak moved by less than 0.2 mV and each run took half the CPU or less.
tran 6.37755p $&run_end 0 20p
let t_stop = run_end
.include $ROOT/benches/whole_code.inc
.endc
