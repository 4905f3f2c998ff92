* jelscope follower servo amplifier

.subckt servo replica vref vservo i_servo vdd vss

* tail reference
XMTD i_servo i_servo vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ diode for the 5 uA from bias
XMTT tail i_servo vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA tail, same unit as the diode

* input pair, bodies on vdd
XMI1 mirror replica tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 2.5 uA; long for a few mV of offset
XMI2 vservo vref tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the other input

* mirror load
XMLD mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ near weak inversion, so the diode sits low and the output keeps its gain down to 0.35 V
XMLO vservo mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the diode

* compensation
XCC vservo vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.6 pF dominant pole puts the loop near 1 MHz with 90 degrees of margin

* supply feedforward
* A supply step moves both nfet followers' drains, which shifts the slave by about 3 mV
* per 50 mV at ff_hot before the 1 MHz loop can answer. This capacitor raises the sinks'
* gates with the supply by just enough to hold the followers' outputs. A cascode on the
* drains would do the same but carries the slave's charging current, which broke the
* acquisition row at ff_hot. Both capacitors are MIM, so their ratio holds over corners.
XCFF vservo vdd sky130_fd_pr__cap_mim_m3_1 w=13.4 l=13.4 $ 0.36 pF against the 2.6 pF compensation, the share that the followers need
.ends servo
