.subckt bias_dac code4 code3 code2 code1 code0 en vref ibias vdd18 vss
* REFERENCE
* unit current (vref - VGS)/R_ref, so the code step does not follow vdd18
XMREF pg vref sref vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16 ad=11.6 as=12.325 pd=60.32 ps=64.09
* sixteen units of about 1.7 uA (27 uA in all at tt), so that the mirror gate slews to its bias
* within about 200 ns of en; res_high_po at R_B's width so the step ratio cancels the resistor corner
XRREF sref ren vss sky130_fd_pr__res_high_po w=1.41 l=77.6
XMEN ren en vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=2.32 as=2.32 pd=17.16 ps=17.16
* pulls the mirror gate to the rail while disabled
XPOFF pg en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MIRROR DIODE
* lvt leaves the reference follower drain headroom at 1.62 V and ss_cold. W/L 2 lowers VSG and
* the knee, so the units at code 31 stay out of triode at 1.62 V, and 4 um length halves their
* channel-length modulation, since their drains sit at ibias while the diode's follows vdd18.
* The 32 um2 area also keeps the gate bias mismatch rows in hand.
XPD1 pg pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPD2 pg pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPD3 pg pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPD4 pg pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPD5 pg pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPD6 pg pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPD7 pg pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPD8 pg pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPD9 pg pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPD10 pg pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPD11 pg pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPD12 pg pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPD13 pg pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPD14 pg pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPD15 pg pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPD16 pg pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* BIT 0, 1 unit(s)
* lvt steering pair, wide as its bit's current, so it drops tens of mV rather than the unit's headroom
XPU0_1 src0 pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSO0 ibias codeb0 src0 vdd18 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD0 vss code0 src0 vdd18 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN0 codeb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDP0 codeb0 code0 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* BIT 1, 2 unit(s)
XPU1_1 src1 pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPU1_2 src1 pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSO1 ibias codeb1 src1 vdd18 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD1 vss code1 src1 vdd18 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN1 codeb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDP1 codeb1 code1 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* BIT 2, 4 unit(s)
XPU2_1 src2 pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPU2_2 src2 pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPU2_3 src2 pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPU2_4 src2 pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSO2 ibias codeb2 src2 vdd18 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSD2 vss code2 src2 vdd18 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN2 codeb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDP2 codeb2 code2 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* BIT 3, 8 unit(s)
XPU3_1 src3 pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPU3_2 src3 pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPU3_3 src3 pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPU3_4 src3 pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPU3_5 src3 pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPU3_6 src3 pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPU3_7 src3 pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPU3_8 src3 pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSO3 ibias codeb3 src3 vdd18 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSD3 vss code3 src3 vdd18 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDN3 codeb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDP3 codeb3 code3 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* BIT 4, 16 unit(s)
XPU4_1 src4 pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPU4_2 src4 pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPU4_3 src4 pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPU4_4 src4 pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPU4_5 src4 pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPU4_6 src4 pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPU4_7 src4 pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPU4_8 src4 pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPU4_9 src4 pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPU4_10 src4 pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPU4_11 src4 pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPU4_12 src4 pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPU4_13 src4 pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPU4_14 src4 pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPU4_15 src4 pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPU4_16 src4 pg vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSO4 ibias codeb4 src4 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSD4 vss code4 src4 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDN4 codeb4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDP4 codeb4 code4 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends bias_dac
