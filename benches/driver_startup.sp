driver start-up: the first stage's input bias from en, with the carrier running and 400 ns late
.param code=16
.param rf_delay=0

* SUPPLIES AND REFERENCE
Vpa vdd_pa 0 {vdd}
V18 vdd18 0 {vdd18}
Vrefs vref_s 0 1.2
Rref vref_s vref 1k

* ENABLE
Ven en_s 0 pwl(0 0 19.5n 0 20.5n {vdd18})
Ren en_s en 1k

* CODE
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)}
Vc0 c0_s 0 {b0*vdd18}
Vc1 c1_s 0 {b1*vdd18}
Vc2 c2_s 0 {b2*vdd18}
Vc3 c3_s 0 {b3*vdd18}
Vc4 c4_s 0 {b4*vdd18}
Rc0 c0_s c0 100
Rc1 c1_s c1 100
Rc2 c2_s c2 100
Rc3 c3_s c3 100
Rc4 c4_s c4 100

* CARRIER
* held low until rf_delay
Vrf rf_s 0 pulse(0 {vdd} {rf_delay} 40p 40p 164.08p 408.163p)
Rrf rf_s rf_in 100

* AMPLIFIER
Vdrv vdd_drv 0 {vdd}
Xdrv rf_in en drv vdd_drv 0 pa_driver
Xdac c4 c3 c2 c1 c0 en vref ibias vdd18 0 bias_dac
Xcore drv ibias drain rf_out vdd_drv 0 pa_core
Xind vdd_pa drain inductor_q10
Cdrv drv 0 15f
Cib ibias 0 10f
Cout rf_out 0 25f
Rload rf_out 0 50
Cdet rf_out 0 0.1p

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
