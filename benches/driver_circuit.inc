* AMPLIFIER
* The driver and the core's last stage run from Vdrv, so its current is the driver's alone.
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
