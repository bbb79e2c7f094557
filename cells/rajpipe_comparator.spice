* rajpipe_comparator: four-input StrongARM with sign-magnitude capacitive trim and SR latch

.subckt rajpipe_comparator vdda vssa vddd inp inn refp refn strobe trim3 trim2 trim1 trim0 dp dn t

* tail
* The tail is narrow and long so that it limits the current and the common source follows the
* stronger input. With a wide tail the outer comparator stepped up to 84 mV at the codes that
* push their transition outwards.
XMtail tail strobe vssa vssa sky130_fd_pr__nfet_01v8 w=0.9 l=0.3 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ outer steps at ff_hot 27 to 50 mV against 34 to 84 with a 2.5 um tail, 1.38 ns decision at ss_cold

* input and reference pairs
* The inp side (sp) sums inp and refn, the inn side (sn) sums inn and refp, so the decision is
* the sign of (inp - inn) - (refp - refn).
XMinp sp inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small on purpose, 26 mV offset sigma at tt; lvt for overdrive at ss_cold
XMrefn sp refn tail vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMinp
XMinn sn inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMinp
XMrefp sn refp tail vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMinp

* cross-coupled latch
XMlatnp lp ln sp vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ regeneration gm, small to keep node capacitance low
XMlatnn ln lp sn vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches XMlatnp
XMlatpp lp ln vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulls the losing side back to vdda
XMlatpn ln lp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches XMlatpp

* reset
XMrstlp lp strobe vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ resets in well under the low phase
XMrstln ln strobe vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XMrstlp
XMrstsp sp strobe vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XMrstlp
XMrstsn sn strobe vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XMrstlp

* sign rails
* The side that takes the code has its rail at vssa, the other at vdda. Positive codes go to
* the inn side (sn), because extra capacitance there lets the inp side win at a lower input.
XMsgnp railn trim3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, only lifts the rail
XMsgnn railn trim3 vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ carries the plates' channel charge, well below the trim cap impedance
XMbufp railp railn vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, only lifts the rail
XMbufn railp railn vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches XMsgnn

* plate drivers
* A plate goes low, and its capacitor on, only when its bit is set and its rail is low. On the
* other side a set bit leaves the plate near vdda less a threshold, where the capacitor stays off.
XMplatep0p platep0 trim0 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
XMplatep0n platep0 trim0 railp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size for the smallest capacitor
XMplatep1p platep1 trim1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
XMplatep1n platep1 trim1 railp vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ width follows the capacitor weight
XMplatep2p platep2 trim2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
XMplatep2n platep2 trim2 railp vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ width follows the capacitor weight
XMplaten0p platen0 trim0 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
XMplaten0n platen0 trim0 railn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size for the smallest capacitor
XMplaten1p platen1 trim1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
XMplaten1n platen1 trim1 railn vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ width follows the capacitor weight
XMplaten2p platen2 trim2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
XMplaten2n platen2 trim2 railn vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ width follows the capacitor weight

* trim capacitors, inp side
* Long and narrow, because the overlap capacitance that a capacitor adds while it is off grows
* with its width alone. Sized against the drawn cell, whose wiring adds about 7 fF to sp and sn.
* With a 0.84 x 0.5 um unit the drawn cell stepped 9.5 to 12.6 mV at ss_cold, and a 1.5 um
* length took the outer comparator's steps at ff_hot to 48 mV.
XMtrimp0 platep0 sp platep0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trim unit, 0.525 um2 of gate, about 4.4 fF in inversion
XMtrimp1 platep1 sp platep1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=1.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two units by width, one instance for one weight
XMtrimp2 platep2 sp platep2 vssa sky130_fd_pr__nfet_01v8 w=1.68 l=1.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four units by width

* trim capacitors, inn side
XMtrimn0 platen0 sn platen0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trim unit, 0.525 um2 of gate, about 4.4 fF in inversion
XMtrimn1 platen1 sn platen1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=1.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two units by width, one instance for one weight
XMtrimn2 platen2 sn platen2 vssa sky130_fd_pr__nfet_01v8 w=1.68 l=1.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four units by width

* sum-keeping capacitors
* A capacitor that only adds to one side raises the total on both nodes code by code, and the
* step shrank from 50 to 21 mV across the codes. Each bit also holds part of its weight on both
* sides while it is clear and drops it when set. Half the weight keeps the sum constant but made
* the steps grow towards the ends of the range; three eighths keeps them nearly even and takes
* less capacitance off the integration nodes at code 0.
* Their plates are the trim pins themselves: high, and off, when the bit is set.
XMholdp0 trim0 sp trim0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.47 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three eighths of the trim capacitor of this bit
XMholdp1 trim1 sp trim1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.94 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three eighths of the trim capacitor of this bit
XMholdp2 trim2 sp trim2 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.94 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three eighths of the trim capacitor of this bit
XMholdn0 trim0 sn trim0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.47 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three eighths of the trim capacitor of this bit
XMholdn1 trim1 sn trim1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.94 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three eighths of the trim capacitor of this bit
XMholdn2 trim2 sn trim2 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.94 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three eighths of the trim capacitor of this bit

* output buffers
XMbufpp dp lp vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives about 10 fF of DAC-switch logic in 0.1 ns; hvt, off through reset, 48 nA of leakage at ff_hot as standard Vt
XMbufpn dp lp vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ only resets dp, speed not needed
XMbufnp dn ln vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMbufpp
XMbufnn dn ln vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches XMbufpn

* decision hold
* The latch runs on vddd, the supply of the logic that reads t. On vdda its off NMOS leaked
* 32 nA from vdda at ff_hot through power-down.
XMnorqpa norq_mid dn vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the n width
XMnorqpb t tb norq_mid vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the n width
XMnorqna t dn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, holds t for the logic
XMnorqnb t tb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, holds t for the logic
XMnorqbpa norqb_mid dp vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the n width
XMnorqbpb tb t norqb_mid vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the n width
XMnorqbna tb dp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, holds t for the logic
XMnorqbnb tb t vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, holds t for the logic

.ends rajpipe_comparator
