.subckt pa_driver rf_in en drv vdd_pa vss
* INPUT COUPLING
* rf_in is AC-coupled so that the driver's rest no longer follows the level at which the
* synthesiser stops. rf_in measures 140 fF at tt in series with this 1 pF, so the stage input is
* about 0.16 pF and x keeps about 0.86 of the carrier's swing.
XCIN rf_in x sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* SELF-BIAS FEEDBACK
* 31 kohm from drv in two halves sets x to the stage's switching point. The switch between the
* halves opens the feedback while disabled, so drv held high draws no current through it.
XRFB1 drv fbd vss sky130_fd_pr__res_high_po w=0.35 l=14.75
XRFB2 fbx x vss sky130_fd_pr__res_high_po w=0.35 l=14.75
* Each switch terminal has its own RF ground, so the switch sees 1 to 3 % of x's swing and only
* its DC drop reaches x. 0.2 pF each keeps the loop's phase margin above 50 deg at tt with no
* carrier, where 1.25 pF each left 42 deg.
XCFD fbd vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCFX fbx vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* The switch takes en at the vdd18 level, because a vdd_pa-level gate barely turns on a switch
* whose terminals sit at mid-rail at ss_cold. Between the RF grounds its resistance moves x's
* mean by under 1 mV over vdd18.
XSW fbd en fbx vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 480 kohm to vss holds x low while disabled and trims x's mean, as three units
XRD1 x rd1 vss sky130_fd_pr__res_high_po w=0.35 l=160
XRD2 rd1 rd2 vss sky130_fd_pr__res_high_po w=0.35 l=160
XRD3 rd2 vss vss sky130_fd_pr__res_high_po w=0.35 l=160

* ENABLE AT THE VDD_PA LEVEL
* en arrives at the vdd18 level, which would set the stack's strength
XNE1 enb en vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPE1 enb en vdd_pa vdd_pa sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNE2 en_pa enb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPE2 en_pa enb vdd_pa vdd_pa sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* EN-GATED FIRST STAGE
* lvt devices on both sides, because pfet_01v8 and nfet_01v8 barely turn on from 0.95 V at ss_cold
* At 1.0 V one pfet stage needs about 80 ps for a fan-out of one, so a longer taper cannot pass
* 2.45 GHz. Only the carrier pair switches; the en pair is static.
* 1.5 times the first cut with the last stage, so that the extracted cpl and gate wiring
* costs the gate swing less at ss_cold (0.31 to 0.38 V, driver bench on the extraction)
XN1 drv x n1 vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
* five times the carrier nfet, since its gate now sees 0.95 V at ss_cold. 216 um gains 3 mV
* of gate swing there and costs driver power at ff_hot.
XN2 n1 en_pa vss vss sky130_fd_pr__nfet_01v8_lvt w=180 l=0.15 nf=30 ad=26.1 as=27.84 pd=188.7 ps=201.28
* 72 um, 1.5 times the first cut with the rest of the chain, so drv keeps its edges into the larger last stage
XP1 drv x vdd_pa vdd_pa sky130_fd_pr__pfet_01v8_lvt w=72 l=0.35 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06
* holds drv high while disabled, never switches
XP2 drv en_pa vdd_pa vdd_pa sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pa_driver
