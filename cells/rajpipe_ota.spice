* rajpipe_ota: folded-cascode OTA with PMOS input, double NMOS cascode, slew boost and switched-capacitor CMFB

.subckt rajpipe_ota vdda vssa inp inn outp outn vcm phi1 phi1b phi2 phi2b vbp vbpc vbnc vbn pd

* input pair
XT tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=7 l=1 m=21 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 118 uA; fingers of the XP2 size, because a single 154 um device sits in another model bin and moved the mirror ratio by 2 % across corners
XIP fa inp tail tail sky130_fd_pr__pfet_01v8_lvt w=73 l=0.5 ad=21.17 as=21.17 pd=146.58 ps=146.58 $ 59 uA, 708 uS for a 47 MHz crossover at tt; the L and current density of the bias replica
XIN fb inn tail tail sky130_fd_pr__pfet_01v8_lvt w=73 l=0.5 ad=21.17 as=21.17 pd=146.58 ps=146.58 $ matched to XIP

* NMOS sinks
XNA fa vbn vssa vssa sky130_fd_pr__nfet_01v8 w=16.5 l=1 ad=4.79 as=4.79 pd=33.58 ps=33.58 $ fixed part near 50 uA at the bias NMOS density
XNB fb vbn vssa vssa sky130_fd_pr__nfet_01v8 w=16.5 l=1 ad=4.79 as=4.79 pd=33.58 ps=33.58 $ matched to XNA
XKA fa ctrl vssa vssa sky130_fd_pr__nfet_01v8 w=7.2 l=1 ad=2.09 as=2.09 pd=14.98 ps=14.98 $ about 20 uA trimmed by the CMFB, a quarter of the sink
XKB fb ctrl vssa vssa sky130_fd_pr__nfet_01v8 w=7.2 l=1 ad=2.09 as=2.09 pd=14.98 ps=14.98 $ matched to XKA

* NMOS cascodes
XC1A ga vbnl fa vssa sky130_fd_pr__nfet_01v8 w=13.5 l=0.5 ad=3.92 as=3.92 pd=27.58 ps=27.58 $ 13 uA near weak inversion, 75 mV of saturation voltage at tt; wider costs CM phase margin
XC1B gb vbnl fb vssa sky130_fd_pr__nfet_01v8 w=13.5 l=0.5 ad=3.92 as=3.92 pd=27.58 ps=27.58 $ matched to XC1A
XC2A outn vbnc ga vssa sky130_fd_pr__nfet_01v8 w=13.5 l=0.5 ad=3.92 as=3.92 pd=27.58 ps=27.58 $ second cascode, the input pair's low ro needs two
XC2B outp vbnc gb vssa sky130_fd_pr__nfet_01v8 w=13.5 l=0.5 ad=3.92 as=3.92 pd=27.58 ps=27.58 $ matched to XC2A

* PMOS sources and cascodes
XPA ha vbpl vdda vdda sky130_fd_pr__pfet_01v8 w=42 l=1 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ 13 uA, 2.5 times XPD; low current raises the PMOS-side resistance
XPB hb vbpl vdda vdda sky130_fd_pr__pfet_01v8 w=42 l=1 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ matched to XPA
XQA outn vbpc ha vdda sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 13 uA, three times the vbpc diode width
XQB outp vbpc hb vdda sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matched to XQA

* slew boost
* The folded branch carries far less than half the tail, so while the pair slews the rising output gets
* only its PMOS source, and the folding node on that side climbs towards the tail. Its sensor then pulls
* the booster gate down, and the booster adds its current to that output. XRA holds the gate at vdda
* otherwise, so the booster draws nothing and adds no output conductance while the OTA settles.
XSA boost_a fa vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, the booster starts with fa at 0.65 V at ss_cold and 0.52 V at ff_hot, against 0.17 and 0.30 V when settling
XSB boost_b fb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XSA
XMA boost_a boost_a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror diode, a quarter of the booster's W/L
XMB boost_b boost_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMA
XRA boost_a vdda vssa sky130_fd_pr__res_high_po w=0.35 l=400 $ 400 kOhm, so the sensor must sink about 2 uA before the booster conducts
XRB boost_b vdda vssa sky130_fd_pr__res_high_po w=0.35 l=400 $ matched to XRA
XUA outn boost_a vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 90 uA at ss_cold with fa at 1 V; 4/0.5 um at the same ratio left a worse worst residue sample at ss_cold
XUB outp boost_b vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to XUA

* PMOS source bias
* The sources get their own diode at a lower density than vbp. At the top of the swing at 1.7 V the
* source and cascode share about 0.55 V, so both run at a lower overdrive than vbp would give them.
* XND takes its current from vbp through the lower cascode bias. Fed from vbn, it turned the sources
* on 100 ns before the tail and the NMOS cascodes at wake-up, and the outputs went to the rail.
XND vbpl vbnl sl vssa sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ 5.6 uA, matched to XL2 and sharing its source
XPD vbpl vbpl vdda vdda sky130_fd_pr__pfet_01v8 w=16.8 l=1 ad=4.87 as=4.87 pd=34.18 ps=34.18 $ 5.6 uA, 0.4 times the vbp diode density, 0.1 V saturation voltage at tt

* lower cascode bias
XL1 vbnl vbp vdda vdda sky130_fd_pr__pfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 5 uA from vbp
XL2 vbnl vbnl sl vssa sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ one third of the XC1A density at the same body bias
XRL sl vssa vssa sky130_fd_pr__res_high_po w=0.35 l=19 $ carries XL2 and XND, 0.22 V at the sink drains, rising to 0.28 V at ff and 85 C

* CMFB sense capacitors
XCCP ctrl outp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ one unit
XCCN ctrl outn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ one unit

* CMFB switched capacitors
XCSP sbp sap sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ one unit, refreshed to vcm - vbn in phi1
XCSN sbn san sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ one unit
XWP1 sap phi2 outp vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ss_cold 1.7 V: 0.33 V overdrive at 0.65 V, 0.16 V at 0.8 V where the gate is weakest; 0.5 um has the lower Vth
XWP2 sap phi2b outp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ss_cold 1.7 V: 0.49 V overdrive at 1.15 V, 0.09 V at 0.8 V
XWN1 san phi2 outn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XWP1
XWN2 san phi2b outn vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XWP2
XVP1 sap phi1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ss_cold 1.7 V: 0.05 V overdrive at 0.9 V, the PMOS half carries it
XVP2 sap phi1b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ss_cold 1.7 V: 0.2 V overdrive at 0.9 V
XVN1 san phi1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XVP1
XVN2 san phi1b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XVP2
XBP1 sbp phi2 ctrl vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ss_cold 1.7 V: 0.2 V overdrive at 0.76 V
XBN1 sbn phi2 ctrl vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XBP1
XBP2 sbp phi1 vbn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XBP1
XBN2 sbn phi1 vbn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XBP1

* power-down rest
* The outputs and the control node are parked at vcm with the OTA off. The control node then starts a wake-up
* within about 0.2 V of its working level, instead of 0.9 V away as with a clamp to vssa.
XPDP outp pd vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, about 0.1 V overdrive at ss_cold 1.7 V; only has to settle within the power-down
XPDN outn pd vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XPDP
XPDC ctrl pd vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XPDP, smaller against the control node's leakage

.ends rajpipe_ota
