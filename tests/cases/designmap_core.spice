.subckt pa_core drv ibias drain rf_out vdd_pa vss
XN1 cpl drv vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=1 as=1 pd=1 ps=1
XCC gate cpl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* output device, width on a continuation line
XM1 drain gate vss vss sky130_fd_pr__nfet_01v8 l=0.15 nf=8
+ w=40 ad=5.8 as=7.25 pd=42.32 ps=52.9
XCS1 rf_out drain sky130_fd_pr__cap_mim_m3_1 w=19.85 l=24.85
XCS2 drain rf_out sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCP rf_out vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=19.85
XMF foot foot vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=48 ad=1 as=1 pd=1 ps=1
XCF foot vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends pa_core
