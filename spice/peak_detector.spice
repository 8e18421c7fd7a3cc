.subckt peak_detector rf_out vref en det rep vdd18 vss

* ENABLE INVERTER
Xen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static logic
Xen_p enb en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS for a balanced edge

* REFERENCE STRING
* plus and minus sit delta = 0.207 V either side of mid at tt, with vref at 1.2 V behind 1 kohm.
* A sine of amplitude delta times sqrt(2) at the detector gate draws the same mean current as the
* pair, so the trip is a resistor ratio of vref. Lengthening both delta resistors by 0.46 um raises
* the trip by 0.05 dB.
Xr_top vref plus vss sky130_fd_pr__res_high_po w=1.41 l=17.4 $ 4.3 kohm, puts plus just under vref
Xr_up plus mid vss sky130_fd_pr__res_high_po w=2.85 l=54.16 $ 6.3 kohm, wide for matching, the pair stays symmetric
Xr_down mid minus vss sky130_fd_pr__res_high_po w=2.85 l=54.16
Xr_bot minus string_bottom vss sky130_fd_pr__res_high_po w=2.85 l=160.4 $ 18 kohm, mid at 0.82 V
Xstring_sw string_bottom en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 190 ohm, 0.5% of the string
Xc_plus plus vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, holds the pair gates against kickback
Xc_mid mid vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2 $ 0.25 pF, RF ground for R_g
Xc_minus minus vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* RF COUPLING
* The string draws 33 uA from vref. The squarer gate charge moves with the carrier amplitude, and
* the 12 kohm through R_g and the string must return the gate to mid within one search step, so
* the string is not made weaker to save vref current.
Xc_in1 rf_out gate sky130_fd_pr__cap_mim_m3_1 w=23.7 l=23.7 $ two of 1.1 pF, 11 times the gate load
Xc_in2 rf_out gate sky130_fd_pr__cap_mim_m3_1 w=23.7 l=23.7
Xr_g mid gate vss sky130_fd_pr__res_high_po w=0.69 l=7.37 $ 4 kohm

* LOAD SWITCH
Xload_sw load_top enb vdd18 vdd18 sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ high threshold for low leakage with en low, shared, so its drop is common to both loads

* CASCODE AND CLAMP BIAS
Xr_clamp_top load_top clamp vss sky130_fd_pr__res_high_po w=0.35 l=34.7 $ 35 kohm, clamp at 0.93 of the rail
Xr_cas_top clamp cas vss sky130_fd_pr__res_high_po w=0.35 l=39.6 $ 40 kohm
Xr_cas_bot cas vss vss sky130_fd_pr__res_high_po w=0.35 l=425.54 $ 425 kohm, cas at 0.85 of the rail, 3.6 uA
Xc_clamp clamp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF
Xc_cas cas vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF

* DETECTOR BRANCH
* The squarers stay in strong inversion over the carrier swing at the trip, so their mean current
* follows the mean square of the gate voltage and a harmonic only adds its own power.
* Above the trip the load drop grows with the power. Beyond about +1.5 dB at ff_cold the clamp
* takes the excess current, so the cascode stays in saturation and the 1 pF at x_det is not
* discharged, which let a 6 dB overload take 100 ns to recover.
Xsq_det1 x_det gate vss vss sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 18 um2, area sets the threshold spread, long for a clean square law
Xsq_det2 x_det gate vss vss sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xc_x_det x_det vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, sinks the carrier current of the squarers
Xcas_det drain_det cas x_det vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion, x_det near 0.86 V at 1.8 V and 0.7 V at 1.62 V
Xr_load_det load_top drain_det vss sky130_fd_pr__res_high_po w=1.41 l=135 $ 31 kohm, 0.43 V drop at tt and 0.57 V at ff_cold
Xclamp_det load_top clamp drain_det vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same type as the cascode, so its turn-on tracks x_det
Xr_filter_det drain_det det vss sky130_fd_pr__res_high_po w=0.69 l=10.32 $ 5 kohm, with the comparator gate the carrier falls 15 times

* REFERENCE BRANCH
Xsq_plus x_rep plus vss vss sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one unit at each end of delta
Xsq_minus x_rep minus vss vss sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xc_x_rep x_rep vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ equal to the detector branch for equal settling
Xcas_rep drain_rep cas x_rep vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xr_load_rep load_top drain_rep vss sky130_fd_pr__res_high_po w=1.41 l=135
Xclamp_rep load_top clamp drain_rep vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the leakage of the detector clamp at the trip
Xr_filter_rep drain_rep rep vss sky130_fd_pr__res_high_po w=0.69 l=10.32

.ends peak_detector
