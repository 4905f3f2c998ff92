* jelscope master track-and-hold

.subckt master_th sample held strobe hold_request vdd vss

* track signal, NOR of strobe and hold_request
XMNA track strobe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic of the boost circuit only; the sampling edge has its own pull-down
XMNB track hold_request vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the strobe leg
XMPA norm strobe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the nfets
XMPB track hold_request norm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the upper device
XMNI hold track vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter gives the hold phase
XMPI hold track vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet

* late track phase, high only once the bottom plate's pull-down is off
XMNL1 late strobe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR of strobe, hold_request and hold
XMNL2 late hold_request vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XMNL3 late hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XMPL1 late_a strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, three times the nfets
XMPL2 late_b hold_request late_a vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same
XMPL3 late hold late_b vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same

* quiet supply of the boost capacitor
XMQR quiet vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a triode resistor onto the quiet node, so a glitch at the release reaches the boost capacitor much reduced; its recovery after each refill was not simulated apart
XMQC1 vss quiet vss vss sky130_fd_pr__nfet_01v8 w=5 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ a quarter of 1 pF, which gives each refill of the boost capacitor, about 25 fC, a 25 mV dip that has recovered long before the release
XMQC2 vss quiet vss vss sky130_fd_pr__nfet_01v8 w=5 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit
XMQC3 vss quiet vss vss sky130_fd_pr__nfet_01v8 w=5 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit
XMQC4 vss quiet vss vss sky130_fd_pr__nfet_01v8 w=5 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit

* gate pull-down, the sampling edge
XMGC gate vdd gate_low vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=8.58 $ gate on vdd, so neither pull-down device sees the boosted gate; two fingers share one drain on the boosted gate, whose junction leaks about 40 pA a square um at ff_hot, and with gate_low at vdd in track its body effect keeps the channel's leak to 5 pA
XMGS gate_low hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ driven by the hold phase, not the strobe, so the tie of the pass pfet's gate to the bottom plate has opened before the gate falls; with the strobe, that tie drained the boost capacitor into the pull-down, the floating bottom plate fell to -0.5 V and pulled the sample node 60 mV down at the sampling instant
XMGK gate_low hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper holds gate_low at vdd in track, where the pull-down device leaks 1.1 nA at ff_hot

* boost circuit
XCB top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF: about 13 times the gate load; both plates move with the input in track, so the plate's metal3 over the substrate is input capacitance, and 12 um moved the `idle` row only from 0.35 to 0.26 mV (ff_hot, schematic)
XMT top gate quiet top sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ refills the capacitor within a few ns of each hold; n-well on the boosted plate, and narrow and long, since its junctions leak off that plate in track
XMB bottom hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bottom plate to vss in hold, with the gate's pull-down, so the top plate falls with the gate
XMSL sample late bottom vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the bottom plate's only tie to the input; the late phase opens it with the strobe, before the sampling edge, so the plate's pull-down never draws on the sample node
XMPG gate control top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ capacitor across gate and input in track; off in hold, so it leaks nothing off the boosted nodes; a 2 um device drained the capacitor into the pull-down as the gate fell at ss_cold and left it empty, and 0.42 um let the gate lag a step of the input (`acquisition` 2.75 ns at ff_hot, schematic)
XMX1 control track bottom vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ties the pfet's gate to the input in track; as the hold starts its drain follows the top plate while its gate is at vss, the worst case of the `stress` row; lvt and 1 um, because at ss_cold and 0.75 V a minimum nfet lost to the pfet below and left the gate unboosted for 100 ns
XMX2 control gate top top sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turns the pfet off as the gate falls; L=0.5 for its leak in track

* dummy gate driver
XMN3 dummy_gate hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMP3 dummy_gate hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet

* sampling switch and dummy
XMSW held gate sample vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 180 ohm at ss_cold with the boost, from a lone-device run; 3 and 4 um gave an aperture spread of 25 and 20 ps at ff_hot on the schematic; each um adds about 22 mV of pedestal at ff_hot
XMDUM held dummy_gate held vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ on in track and off in hold; its channel charge falls with the level as the switch's overlap charge rises, which left the DC pedestal within about 4 mV over the range in scratch runs

* hold capacitor
XCH held vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF: kT/C of 0.29 mV; the hold capacitor is the largest part of the input capacitance in track, and with 60 fF the drawn chain read 155 to 167 fF against 150
.ends master_th
