.subckt pa_driver rf_in en drv vdd_pa vss
* EN-GATED FIRST STAGE
* lvt devices on both sides, because pfet_01v8 and nfet_01v8 barely turn on from 0.95 V at ss_cold
* The carrier drives this stage directly: at 1.0 V one pfet stage needs about 80 ps for a fan-out of one,
* so a longer taper cannot pass 2.45 GHz. Only the carrier pair switches; the en pair is static.
XN1 drv rf_in n1 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* twice the carrier nfet so the stack pulls down as fast as one device
XN2 n1 en vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
* 48 um charges the last stage's 160 fF in under 60 ps at ss_cold
XP1 drv rf_in vdd_pa vdd_pa sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
* holds drv high while disabled, never switches
XP2 drv en vdd_pa vdd_pa sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pa_driver
