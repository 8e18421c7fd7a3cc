.subckt pa_core drv ibias drain rf_out vdd_pa vss
* LAST DRIVER STAGE
* lvt for drive from 0.95 V at ss_cold, pfet 2.5 times the nfet for equal edges
XN1 cpl drv vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XP1 cpl drv vdd_pa vdd_pa sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* COUPLING
* 0.6 pF against about 0.1 pF of gate passes most of the 1 V step, near the map's 0.5 V amplitude
XCC gate cpl sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17

* OUTPUT DEVICE
* 7 fingers of 5 um for the design map's W/L at tt, minimum L for ft
XM1 drain gate vss vss sky130_fd_pr__nfet_01v8 w=35 l=0.15 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32

* PI NETWORK CAPACITORS
* design map network for 3.75 nH and RO' near 190 ohm, drain capacitance absorbed
XCS rf_out drain sky130_fd_pr__cap_mim_m3_1 w=32.33 l=32.33
* 1.82 pF less about 0.12 pF of detector input and output wiring
XCP rf_out vss sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9

* GATE BIAS
* R_F isolates the DAC's output capacitance from the RF gate; 3 kohm leaves the DAC 0.2 V at code 31, ss_cold
XRF ibias gate vss sky130_fd_pr__res_high_po w=1.0 l=8.06
* 10 kohm with the 2 uA unit gives a 21 mV step at tt, so 15 codes span the 335 mV of bias
* that 0 dBm needs from ff_cold to ss_cold; R_B times the 0.7 pF gate node is 7 ns
XRB gate foot vss sky130_fd_pr__res_high_po w=1.0 l=29.6
* foot matches M1's finger geometry so the bias follows its threshold
XMF foot foot vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* keeps RF off the foot so it cannot rectify
XCF foot vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends pa_core
