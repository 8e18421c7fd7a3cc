* driver chain power from its own rail, the gate swing it gives M1 and the first stage's input bias
.param code=16
.include $ROOT/benches/fixed_code.inc

* CARRIER
Vrf rf_s 0 pulse(0 {vdd} 0 40p 40p 164.08p 408.163p)
Rrf rf_s rf_in 100

.include $ROOT/benches/driver_circuit.inc

.control
set num_threads=1
save v(xcore.gate) i(vdrv) i(vpa) vdd_drv vdd_pa xdrv.x xdrv.fbd xdrv.fbx
* the carrier input settles with its bias loop in about 150 ns
tran 6.37755p 200n 0 5p
let power_drv = -v(vdd_drv) * i(vdrv)
let power_drain = -v(vdd_pa) * i(vpa)
meas tran p_drv avg power_drv from=180n to=199.796n
meas tran p_drain avg power_drain from=180n to=199.796n
meas tran gate_max max v(xcore.gate) from=180n to=199.796n
meas tran gate_min min v(xcore.gate) from=180n to=199.796n
* 48 whole carrier periods, so the swing does not bias the mean
meas tran x_mean avg v(xdrv.x) from=180n to=199.592n
meas tran fbd_max max v(xdrv.fbd) from=180n to=199.796n
meas tran fbd_min min v(xdrv.fbd) from=180n to=199.796n
meas tran fbx_max max v(xdrv.fbx) from=180n to=199.796n
meas tran fbx_min min v(xdrv.fbx) from=180n to=199.796n
let p_driver_mw = p_drv * 1e3
let p_drain_mw = p_drain * 1e3
let vga_v = (gate_max - gate_min) / 2
echo "p_driver_mw = $&p_driver_mw"
echo "p_drain_mw = $&p_drain_mw"
echo "vga_v = $&vga_v"
echo "x_mean_v = $&x_mean"
let switch_drv_swing = fbd_max - fbd_min
let switch_x_swing = fbx_max - fbx_min
echo "switch_drv_swing_v = $&switch_drv_swing"
echo "switch_x_swing_v = $&switch_x_swing"
.endc
.end
