* CARRIER
* 0 to vdd_pa square wave with 40 ps edges through 100 ohm
Vrf rf_s 0 pulse(0 {vdd} 0 40p 40p 164.08p 408.163p)
Rrf rf_s rf_in 100

* AMPLIFIER
* The driver chain (pa_driver and the core's last stage) takes vdd_pa through a 0 V source, so
* that i(vdrv) reads its own current while i(vpa) still holds all that the rail gives.
Vdrv vdd_drv vdd_pa 0
Xdrv rf_in en drv vdd_drv 0 pa_driver
Xdac c4 c3 c2 c1 c0 en vref ibias vdd18 0 bias_dac
Xcore drv ibias drain rf_out vdd_drv 0 pa_core
Xind vdd_pa drain inductor_q10
Cdrv drv 0 5f
Cib ibias 0 5f
Cout rf_out 0 20f
Rload rf_out 0 50
* detector input load until the detector is in this bench
Cdet rf_out 0 0.1p
