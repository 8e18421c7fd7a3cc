.subckt peak_detector rf_out vref en det rep vdd18 vss

* ENABLE INVERTER
Xen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static logic
Xen_p enb en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS for a balanced edge

* REFERENCE DIVIDER
Xr_top vref tap vss sky130_fd_pr__res_high_po w=0.69 l=62 $ 30 kohm, sets the gate offset, 0.3% mismatch
Xr_bot tap divbot vss sky130_fd_pr__res_high_po w=0.69 l=193 $ 92 kohm, 10 uA from vref in all
Xdiv_sw divbot en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 120 ohm, under 0.2% of the divider
Xc_tap tap vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF holds the tap against the RF current through R_g

* RF COUPLING
Xc_in rf_out gate sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pF, over 20 times the follower gate load
Xr_g tap gate vss sky130_fd_pr__res_high_po w=0.69 l=21 $ 10 kohm, 15 ns with C_in

* BLEED REFERENCE
Xr_bias vref biasr vss sky130_fd_pr__res_high_po w=0.35 l=135 $ 125 kohm, about 4 uA from vref
Xbias_sw biasr en nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off with en low
Xbias_d1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two sink units in parallel for a 2:1 mirror
Xbias_d2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbias_off nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clamps the sinks off with en low

* DETECTOR FOLLOWER
Xdet1 vdd18 gate hold_det vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 2.8 mV threshold sigma
Xdet2 vdd18 gate hold_det vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdet3 vdd18 gate hold_det vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdet4 vdd18 gate hold_det vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdet5 vdd18 gate hold_det vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsink_det hold_det nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for 1.5% current match
Xc_det hold_det vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, 2 mV carrier ripple at 2 uA
Xr_fdet hold_det det vss sky130_fd_pr__res_high_po w=0.35 l=11 $ 10 kohm, 3 ns with C_f
Xc_fdet det vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF, takes the gate-source feedthrough down 40 times

* REPLICA FOLLOWER
Xrep1 vdd18 vref hold_rep vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, five times the density
Xsink_rep hold_rep nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xc_rep hold_rep vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ equal to the detector for equal kickback
Xr_frep hold_rep rep vss sky130_fd_pr__res_high_po w=0.35 l=11
Xc_frep rep vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

.ends peak_detector
