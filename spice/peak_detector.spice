.subckt peak_detector rf_out vref en det rep vdd18 vss

* ENABLE INVERTER
Xen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static logic
Xen_p enb en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS for a balanced edge

* REFERENCE DIVIDER
* The two lengths are set from the testbench trip point, 0 dBm plus half a code step.
Xr_top vref tap vss sky130_fd_pr__res_high_po w=1.41 l=62.48 $ 15 kohm, 0.2% mismatch
Xr_bot tap divider_bottom vss sky130_fd_pr__res_high_po w=1.41 l=197.72 $ 46 kohm, 20 uA from vref so that the tap settles in 40 ns at start-up
Xdiv_sw divider_bottom en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 60 ohm, 0.1% of the divider
Xc_tap tap vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ 0.5 pF, 8 mV of carrier on the tap

* RF COUPLING
Xc_in rf_out gate sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pF, about 40 times the follower gate load
Xr_g tap gate vss sky130_fd_pr__res_high_po w=0.69 l=9.5 $ 5 kohm, 8 ns with C_in

* BLEED REFERENCE
* The switch is a low-threshold PMOS on the vref side. An NMOS switch above the diode would need
* its gate 0.85 V above the diode at ss_cold, which en cannot give.
Xbias_sw bias_top enb vref vref sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold, on with 1.2 V at ss_cold
Xr_bias bias_top sink_gate vss sky130_fd_pr__res_high_po w=0.35 l=83 $ 84 kohm, about 5 uA from vref
Xbias_d sink_gate sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one sink unit, mirrors 1:2
Xbias_off sink_gate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clamps the sinks off with en low

* DETECTOR FOLLOWER
* Five units against the replica's one. The crest deficit also falls as UT rises through its
* logarithm, so the best temperature match lies near five rather than eight.
Xdet1 vdd18 gate hold_det vss sky130_fd_pr__nfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit, 2.8 mV threshold sigma, near weak inversion at 10 uA
Xdet2 vdd18 gate hold_det vss sky130_fd_pr__nfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xdet3 vdd18 gate hold_det vss sky130_fd_pr__nfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xdet4 vdd18 gate hold_det vss sky130_fd_pr__nfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xdet5 vdd18 gate hold_det vss sky130_fd_pr__nfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xsink_det1 hold_det sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units, 1% current match
Xsink_det2 hold_det sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xc_det hold_det vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, 10 mV droop between crests at the 10 uA bleed
Xr_filter_det hold_det det vss sky130_fd_pr__res_high_po w=0.35 l=11 $ 12 kohm, 4 ns with the filter capacitor
Xc_filter_det det vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF, takes the gate-source feedthrough down 40 times

* REPLICA FOLLOWER
Xrep1 vdd18 vref hold_rep vss sky130_fd_pr__nfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one unit, five times the density
Xsink_rep1 hold_rep sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsink_rep2 hold_rep sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xc_rep hold_rep vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ equal to the detector for equal kickback
Xr_filter_rep hold_rep rep vss sky130_fd_pr__res_high_po w=0.35 l=11
Xc_filter_rep rep vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

.ends peak_detector
