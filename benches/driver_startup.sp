driver start-up: the first stage's input bias from en, with the carrier running and 400 ns late
.param code=16
.param rf_delay=0

.include $ROOT/benches/rails.inc

* ENABLE
Ven en_s 0 pwl(0 0 19.5n 0 20.5n {vdd18})
Ren en_s en 1k

.include $ROOT/benches/code_bits.inc

* CARRIER
* held low until rf_delay
Vrf rf_s 0 pulse(0 {vdd} {rf_delay} 40p 40p 164.08p 408.163p)
Rrf rf_s rf_in 100

.include $ROOT/benches/driver_circuit.inc

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save xdrv.x en

* CARRIER RUNNING AT EN
tran 6.37755p 220n 0 5p
wrdata startup_at_en v(xdrv.x) v(en)

* CARRIER 400 NS AFTER EN
alterparam rf_delay=420n
reset
tran 6.37755p 620n 0 5p
wrdata startup_late v(xdrv.x) v(en)
.endc
.end
