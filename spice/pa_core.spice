.subckt pa_core drv ibias drain rf_out vdd_pa vss
* LAST DRIVER STAGE
* lvt for drive from 0.95 V at ss_cold, pfet 2.4 times the nfet for equal edges. Scaled with
* the first stage to 1.5 times 15 and 36 um: the extracted 27 fF at cpl and 14 fF at the gate
* left cpl swinging 0.11 to 0.78 V at ss_cold; a larger last stage alone slows drv instead.
XN1 cpl drv vss vss sky130_fd_pr__nfet_01v8_lvt w=22.5 l=0.15 nf=3 ad=4.35 as=4.35 pd=31.16 ps=31.16
XP1 cpl drv vdd_pa vdd_pa sky130_fd_pr__pfet_01v8_lvt w=54 l=0.35 nf=9 ad=8.7 as=8.7 pd=62.9 ps=62.9

* COUPLING
* 0.8 pF against M1's gate and the gate's wiring; the gate swings 0.52 V at tt with this driver
XCC gate cpl sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* OUTPUT DEVICE
* 8 fingers of 5 um, above the map's 33.7 um so that ss_cold still gains power near code 26;
* minimum L for ft
XM1 drain gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* PI NETWORK CAPACITORS
* design map network for 3.75 nH and RO' near 190 ohm, drain capacitance absorbed; two units
* because the MIM generator stops at 30 um a side
* less the 96 fF that the layout adds from drain to rf_out
XCS1 rf_out drain sky130_fd_pr__cap_mim_m3_1 w=22.33 l=22.33
XCS2 rf_out drain sky130_fd_pr__cap_mim_m3_1 w=22.33 l=22.33
* 1.82 pF less about 0.22 pF of detector input and output wiring, and the 89 fF that the
* layout adds from rf_out to vss
XCP rf_out vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25

* GATE BIAS
* R_F isolates the DAC's output capacitance from the RF gate; 3 kohm leaves the DAC 0.2 V at code 31, ss_cold
XRF ibias gate vss sky130_fd_pr__res_high_po w=1.41 l=11.82
* 10.6 kohm with the 2 uA unit gives a 21 mV step at tt, so 15 codes span the bias that 0 dBm
* needs from ff_cold to ss_cold; R_B times the 0.75 pF gate node is 8 ns. 1.41 um, the
* width of R_F and R_ref, is one that the kit's generator draws.
XRB gate foot vss sky130_fd_pr__res_high_po w=1.41 l=45.67
* M1's 5 um finger, so the bias follows its threshold. 48 fingers put the foot about 60 mV
* lower than 8 would, which lifts ff_cold's landing above code 8 with margin.
XMF foot foot vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5
* keeps RF off the foot so it cannot rectify
XCF foot vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends pa_core
