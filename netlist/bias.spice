* Bias block

.subckt bias ibias vref i_ramp i_comp i_pfol i_servo vdd vss

* Every group of units has an lvt cascode with its gate on ibias. The lower threshold leaves
* about 0.15 V across the units, so the diode and the sinks match, and each sink stays flat
* from 0.35 V to vdd.

* Reference diode
XMD1 md_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 units take ibias, L=4 for matching
XMD2 md_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 units take ibias, L=4 for matching
XMD3 md_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 units take ibias, L=4 for matching
XMD4 md_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 units take ibias, L=4 for matching
XMD5 md_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 units take ibias, L=4 for matching
XMD6 md_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 units take ibias, L=4 for matching
XMD7 md_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 units take ibias, L=4 for matching
XMD8 md_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 units take ibias, L=4 for matching
XMD9 md_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 units take ibias, L=4 for matching
XMD10 md_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 units take ibias, L=4 for matching
XMD11 md_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 units take ibias, L=4 for matching
XMD12 md_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 units take ibias, L=4 for matching
XMD13 md_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 units take ibias, L=4 for matching
XMD14 md_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 units take ibias, L=4 for matching
XMD15 md_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 units take ibias, L=4 for matching
XMD16 md_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 units take ibias, L=4 for matching
XMD17 md_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 units take ibias, L=4 for matching
XMD18 md_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 units take ibias, L=4 for matching
XMD19 md_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 units take ibias, L=4 for matching
XMD20 md_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 units take ibias, L=4 for matching
XMDC ibias ibias md_m vss sky130_fd_pr__nfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 4 um a unit sets 0.15 V across the units

* Ramp sink
XMRA1 mra_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 7 units give 3.5 uA
XMRA2 mra_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 7 units give 3.5 uA
XMRA3 mra_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 7 units give 3.5 uA
XMRA4 mra_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 7 units give 3.5 uA
XMRA5 mra_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 7 units give 3.5 uA
XMRA6 mra_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 7 units give 3.5 uA
XMRA7 mra_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 7 units give 3.5 uA
XMRAC i_ramp ibias mra_m vss sky130_fd_pr__nfet_01v8_lvt w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 4 um a unit, as on the diode

* Comparator sink
XMCO1 mco_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 units give 5 uA
XMCO2 mco_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 units give 5 uA
XMCO3 mco_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 units give 5 uA
XMCO4 mco_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 units give 5 uA
XMCO5 mco_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 units give 5 uA
XMCO6 mco_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 units give 5 uA
XMCO7 mco_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 units give 5 uA
XMCO8 mco_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 units give 5 uA
XMCO9 mco_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 units give 5 uA
XMCO10 mco_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 units give 5 uA
XMCOC i_comp ibias mco_m vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 4 um a unit, as on the diode

* Follower sink
XMPF1 mpf_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 units give 12.5 uA; at 10 uA the follower sink that the servo sets slewed the slave at 6.5 mV/ns at ff_hot, and one mismatch sample settled 37 ns after the slave opened
XMPF2 mpf_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 units give 12.5 uA
XMPF3 mpf_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 units give 12.5 uA
XMPF4 mpf_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 units give 12.5 uA
XMPF5 mpf_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 units give 12.5 uA
XMPF6 mpf_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 units give 12.5 uA
XMPF7 mpf_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 units give 12.5 uA
XMPF8 mpf_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 units give 12.5 uA
XMPF9 mpf_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 units give 12.5 uA
XMPF10 mpf_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 units give 12.5 uA
XMPF11 mpf_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 units give 12.5 uA
XMPF12 mpf_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 units give 12.5 uA
XMPF13 mpf_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 units give 12.5 uA
XMPF14 mpf_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 units give 12.5 uA
XMPF15 mpf_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 units give 12.5 uA
XMPF16 mpf_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 units give 12.5 uA
XMPF17 mpf_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 units give 12.5 uA
XMPF18 mpf_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 units give 12.5 uA
XMPF19 mpf_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 units give 12.5 uA
XMPF20 mpf_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 units give 12.5 uA
XMPF21 mpf_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 units give 12.5 uA
XMPF22 mpf_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 units give 12.5 uA
XMPF23 mpf_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 units give 12.5 uA
XMPF24 mpf_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 units give 12.5 uA
XMPF25 mpf_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 units give 12.5 uA
XMPFC i_pfol ibias mpf_m vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ 4 um a unit, as on the diode

* Servo sink
XMSE1 mse_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 units give 5 uA
XMSE2 mse_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 units give 5 uA
XMSE3 mse_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 units give 5 uA
XMSE4 mse_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 units give 5 uA
XMSE5 mse_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 units give 5 uA
XMSE6 mse_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 units give 5 uA
XMSE7 mse_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 units give 5 uA
XMSE8 mse_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 units give 5 uA
XMSE9 mse_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 units give 5 uA
XMSE10 mse_m ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 units give 5 uA
XMSEC i_servo ibias mse_m vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 4 um a unit, as on the diode

* Reference divider and filter
* vref is a quarter of vdd. A current from ibias into one resistor moved vref from 0.36 to
* 0.57 V where the resistor's corner and its temperature drift add, while a ratio of four
* equal units keeps only the supply's +-10 %, 0.405 to 0.495 V, which the follower's gain of
* 0.8 shrinks to +-9 mV of window.
* The divider reaches vref through a 1 us filter, because a supply step during the hold
* would otherwise move the replica's input by a quarter of the step within 100 ns, faster
* than the servo can follow, and shift the slave by about 1 mV per 50 mV at ff_hot.
XRRT1 vdd rt_1 vss sky130_fd_pr__res_high_po w=0.35 l=88.4 $ upper leg, unit 1 of 3; 90 kohm units draw 5 uA at 1.8 V
XRRT2 rt_1 rt_2 vss sky130_fd_pr__res_high_po w=0.35 l=88.4 $ upper leg, unit 2 of 3, equal to the lower unit
XRRT3 rt_2 divider vss sky130_fd_pr__res_high_po w=0.35 l=88.4 $ upper leg, unit 3 of 3, equal to the lower unit
XRRB divider vss vss sky130_fd_pr__res_high_po w=0.35 l=88.4 $ lower leg, one unit, so the tap sits at vdd / 4
XRVF divider vref vss sky130_fd_pr__res_high_po w=0.35 l=980 $ 1 Mohm carries only gate current, so vref keeps the tap's level
XCREF vref vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF with the 1 Mohm sets the 1 us filter, which reaches 0.1 mV of its level about 8 us after power-up

.ends bias
