.subckt pa_driver rf_in en drv vdd_pa vss
* INPUT COUPLING
* rf_in is AC-coupled so that the driver's rest no longer follows the level at which the
* synthesiser stops. rf_in measures 140 fF at tt in series with this 1 pF, so the stage input is
* about 0.16 pF and x keeps about 0.86 of the carrier's swing.
XCIN rf_in x sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
* 30 kohm from drv sets x to the stage's switching point, 36 ns with the input node. When the
* carrier starts after en, its duty then ramps in over tens of ns rather than stepping the core's
* last stage from a rail to half of vdd_pa, which C_c would pass to the gate.
XRFB drv fb vss sky130_fd_pr__res_high_po w=0.35 l=29.5
* opens the feedback while disabled, so drv held high draws no current through it
XSW fb en x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 150 kohm to vss holds x low while disabled, and trims the duty at the gate close to half
XRD x vss vss sky130_fd_pr__res_high_po w=0.35 l=151.4

* EN-GATED FIRST STAGE
* lvt devices on both sides, because pfet_01v8 and nfet_01v8 barely turn on from 0.95 V at ss_cold
* At 1.0 V one pfet stage needs about 80 ps for a fan-out of one, so a longer taper cannot pass
* 2.45 GHz. Only the carrier pair switches; the en pair is static.
* 1.5 times the first cut with the last stage, so that the extracted cpl and gate wiring
* costs the gate swing less at ss_cold (0.31 to 0.38 V, driver bench on the extraction)
XN1 drv x n1 vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
* twice the carrier nfet so the stack pulls down as fast as one device
XN2 n1 en vss vss sky130_fd_pr__nfet_01v8_lvt w=72 l=0.15 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06
* 72 um, 1.5 times the first cut with the rest of the chain, so drv keeps its edges into the larger last stage
XP1 drv x vdd_pa vdd_pa sky130_fd_pr__pfet_01v8_lvt w=72 l=0.35 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06
* holds drv high while disabled, never switches
XP2 drv en vdd_pa vdd_pa sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pa_driver
