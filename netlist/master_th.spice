* jelscope master track-and-hold

.subckt master_th sample held strobe hold_request vdd vss

* hold gate: NOR of strobe and hold_request
XMNA gate strobe vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast pull-down sets the sampling edge into the 20 fF switch gate
XMNB gate hold_request vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the strobe leg
XMPA norm strobe vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair reopens the switch within 0.2 ns
XMPB gate hold_request norm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the upper device

* dummy supply held from the strobe
* The dummy's gate would follow vdd through the hold and carry a supply step onto
* the hold node through its channel, about 2.7 mV per 50 mV at ff_hot. Its driver
* therefore runs from a small reservoir that tracks vdd while the switch is on and
* is cut off on the same edge that opens the switch, so the dummy takes back the
* charge of the supply level that the switch was sampled at.
XMN4 reservoir_gate gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter of the switch gate
XMP4 reservoir_gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet, drives the switch gate
XMRS dummy_supply reservoir_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.31 kohm at ff_hot and 0.45 kohm at ss_cold, so the reservoir follows a 1 ns supply edge; L=0.35 leaks 0.1 nA at ff_hot with its gate at vdd and 50 mV across it
XMCR vss dummy_supply vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.2 pF gate, about thirty times the dummy's gate, so the reservoir sags about 3 % on each strobe by hand estimate

* dummy gate driver
XMN3 dummy_gate gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter after the NOR turns the dummy on just after the switch opens
XMP3 dummy_gate gate dummy_supply vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet, fed from the reservoir

* sampling switch and half-size dummy
XMSW held gate sample vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.2 kohm at 0.75 V, ss_cold, 1.62 V: other half of the bandwidth budget
XMDUM held dummy_gate held vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ half width takes back the half of the channel charge that goes to the hold node

* hold capacitor
XCH held vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ 60 fF: kT/C of 0.26 mV, and with the switches under 150 fF at the input
.ends master_th
