rf_in: input admittance and drive power of rf_in with the driver switching
.param code=16
.include $ROOT/benches/fixed_code.inc

* CARRIER
* 0 to vdd_pa square wave with 40 ps edges through 100 ohm, as in the whole bench
Vrf rf_s 0 pulse(0 {vdd} 0 40p 40p 164.08p 408.163p)
Rrf rf_s rf_in 100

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
.csparam edge_low={0.1*vdd}
.csparam edge_high={0.9*vdd}

.control
set num_threads=1
save rf_s rf_in drv xcore.cpl xcore.gate i(vrf) i(vdrv) vdd_drv
tran 6.37755p 100n 0 5p

* FUNDAMENTAL OF RF_IN
* 40 carrier cycles from 80 ns, once the gate bias and the driver have settled. The pin current
* is the carrier source's, whose sign ngspice gives into its positive terminal.
let t1 = 80n
let t2 = 80n + 40/2.45e9
let omega = 2*pi*2.45e9
let phase = omega*time
let irf = -i(vrf)
let vcos = v(rf_in)*cos(phase)
let vsin = v(rf_in)*sin(phase)
let icos = irf*cos(phase)
let isin = irf*sin(phase)
let prf = v(rf_in)*irf
meas tran vc integ vcos from=$&t1 to=$&t2
meas tran vs integ vsin from=$&t1 to=$&t2
meas tran ic integ icos from=$&t1 to=$&t2
meas tran is integ isin from=$&t1 to=$&t2
meas tran energy_rf integ prf from=$&t1 to=$&t2
let v_mag2 = vc*vc + vs*vs
let rf_in_cap_ff = (ic*vs - is*vc)/v_mag2/omega*1e15
let rf_in_conductance_ms = (ic*vc + is*vs)/v_mag2*1e3
let rf_in_drive_mw = energy_rf/(t2 - t1)*1e3
echo "rf_in_cap_ff = $&rf_in_cap_ff"
echo "rf_in_conductance_ms = $&rf_in_conductance_ms"
echo "rf_in_drive_mw = $&rf_in_drive_mw"

* the source's own power adds what its 100 ohm dissipates
let psource = v(rf_s)*irf
meas tran energy_source integ psource from=$&t1 to=$&t2
let carrier_source_mw = energy_source/(t2 - t1)*1e3
echo "carrier_source_mw = $&carrier_source_mw"

* DRIVER POWER AND GATE SWING
let pdrv = -v(vdd_drv)*i(vdrv)
meas tran energy_drv integ pdrv from=$&t1 to=$&t2
meas tran gate_max max v(xcore.gate) from=$&t1 to=$&t2
meas tran gate_min min v(xcore.gate) from=$&t1 to=$&t2
let p_driver_mw = energy_drv/(t2 - t1)*1e3
let vga_v = (gate_max - gate_min)/2
echo "p_driver_mw = $&p_driver_mw"
echo "vga_v = $&vga_v"

* EDGES, 10 TO 90 %
meas tran drv_rise_start when v(drv)=$&edge_low rise=1 td=$&t1
meas tran drv_rise_end when v(drv)=$&edge_high rise=1 td=$&drv_rise_start
meas tran drv_fall_start when v(drv)=$&edge_high fall=1 td=$&t1
meas tran drv_fall_end when v(drv)=$&edge_low fall=1 td=$&drv_fall_start
meas tran cpl_rise_start when v(xcore.cpl)=$&edge_low rise=1 td=$&t1
meas tran cpl_rise_end when v(xcore.cpl)=$&edge_high rise=1 td=$&cpl_rise_start
meas tran cpl_fall_start when v(xcore.cpl)=$&edge_high fall=1 td=$&t1
meas tran cpl_fall_end when v(xcore.cpl)=$&edge_low fall=1 td=$&cpl_fall_start
let drv_rise = drv_rise_end - drv_rise_start
let drv_fall = drv_fall_end - drv_fall_start
let cpl_rise = cpl_rise_end - cpl_rise_start
let cpl_fall = cpl_fall_end - cpl_fall_start
let drv_rise_ps = drv_rise*1e12
let drv_fall_ps = drv_fall*1e12
let cpl_rise_ps = cpl_rise*1e12
let cpl_fall_ps = cpl_fall*1e12
echo "drv_rise_ps = $&drv_rise_ps"
echo "drv_fall_ps = $&drv_fall_ps"
echo "cpl_rise_ps = $&cpl_rise_ps"
echo "cpl_fall_ps = $&cpl_fall_ps"
.endc
.end
