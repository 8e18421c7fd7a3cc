.subckt peak_detector rf_out vref en det rep vdd18 vss

* ENABLE INVERTER
Xen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static logic
Xen_p enb en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS for a balanced edge

* REFERENCE STRING
* plus and minus sit delta = 0.214 V either side of mid. A sine of amplitude delta times sqrt(2) at
* the detector gate draws the same mean current as the pair, so the trip is a resistor ratio of
* vref. The two delta resistors are set from the testbench trip point, 0 dBm plus half a code step.
Xr_top vref plus vss sky130_fd_pr__res_high_po w=1.41 l=13.54 $ 3.4 kohm, puts plus just under vref
Xr_up plus mid vss sky130_fd_pr__res_high_po w=2.85 l=78.59 $ 9.1 kohm, 0.14% mismatch keeps the pair symmetric to 0.3 mV
Xr_down mid minus vss sky130_fd_pr__res_high_po w=2.85 l=78.59
Xr_bot minus string_bottom vss sky130_fd_pr__res_high_po w=2.85 l=246.86 $ 28 kohm, mid at 0.88 V, 0.3 V overdrive in the squarers
Xstring_sw string_bottom en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 150 ohm, 0.3% of the string
Xc_plus plus vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, holds the pair gates against kickback
Xc_mid mid vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2 $ 0.25 pF, small so that the gate bias settles in 25 ns
Xc_minus minus vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* RF COUPLING
* The string draws 24 uA from vref so that its 9 kohm at mid, with R_g and C_in, settles the gate
* bias within 250 ns of en rising from its rest level at vref.
Xc_in1 rf_out gate sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4 $ two of 0.75 pF, 15 times the gate load
Xc_in2 rf_out gate sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
Xr_g mid gate vss sky130_fd_pr__res_high_po w=0.69 l=7.37 $ 4 kohm

* LOAD SWITCH
Xload_sw load_top enb vdd18 vdd18 sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ high threshold for low leakage with en low, shared, so its drop is common to both loads

* CASCODE BIAS
Xr_cas_top load_top cas vss sky130_fd_pr__res_high_po w=0.35 l=74.3 $ 75 kohm
Xr_cas_bot cas vss vss sky130_fd_pr__res_high_po w=0.35 l=425.54 $ 425 kohm, cas at 0.85 of the rail, 3.6 uA
Xc_cas cas vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF

* DETECTOR BRANCH
* The squarers stay in strong inversion over the whole carrier swing, so their mean current
* follows the mean square of the gate voltage and a harmonic only adds its own power.
Xsq_det1 x_det gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 um2 for 1.2 mV threshold sigma, long for a clean square law
Xsq_det2 x_det gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xc_x_det x_det vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, sinks the 0.2 mA of carrier fed through the gate charge
Xcas_det drain_det cas x_det vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion, x_det near 0.85 V at 1.8 V and 0.7 V at 1.62 V
Xr_load_det load_top drain_det vss sky130_fd_pr__res_high_po w=1.41 l=131.46 $ 30.6 kohm, 0.5 V drop at tt and 0.75 V at ff_cold
Xr_filter_det drain_det det vss sky130_fd_pr__res_high_po w=0.69 l=41.29 $ 20 kohm
Xc_filter_det det vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, with the comparator gate the carrier falls 30 times

* REFERENCE BRANCH
Xsq_plus x_rep plus vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit at each end of delta
Xsq_minus x_rep minus vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xc_x_rep x_rep vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ equal to the detector branch for equal settling
Xcas_rep drain_rep cas x_rep vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xr_load_rep load_top drain_rep vss sky130_fd_pr__res_high_po w=1.41 l=131.46
Xr_filter_rep drain_rep rep vss sky130_fd_pr__res_high_po w=0.69 l=41.29
Xc_filter_rep rep vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends peak_detector
