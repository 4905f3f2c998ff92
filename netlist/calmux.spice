* jelscope calibration mux

.subckt calmux in vcal cal hold_request out vdd vss

* select and phase logic
XMN1 cal_b cal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, static select
XMP1 cal_b cal vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for a centred threshold
XMNA1 in_track cal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR of cal and hold_request: in tracks
XMNA2 in_track hold_request vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same
XMPA1 in_norm cal vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the nfets
XMPA2 in_track hold_request in_norm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
XMNA3 in_hold in_track vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMPA3 in_hold in_track vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet
XMNB1 cal_track cal_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR of cal_b and hold_request: vcal tracks
XMNB2 cal_track hold_request vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same
XMPB1 cal_norm cal_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the nfets
XMPB2 cal_track hold_request cal_norm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
XMNB3 cal_hold cal_track vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMPB3 cal_hold cal_track vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet

* in switch, bootstrapped
XMinGC in_gate vdd in_gate_low vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate on vdd, so neither pull-down device sees the boosted gate; its body effect with its source at vdd in track keeps its leak to about 13 pA at ff_hot, scaled from a lone 4 um device
XMinGN in_gate_low in_hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the switch once the master holds; not a sampling edge
XMinGC2 vss in_gate_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 fF of gate on the cascode's source, which the pull-down's own gate edge would otherwise kick about 0.45 V above vdd through its overlap
XMinGK in_gate_low in_hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the cascode's source at vdd in track; weak, as the cascode's leak is all it carries
XCinB in_top in_bottom sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF: about 9 times the gate load; its metal3 plate moves with the input in track, so it is kept small, as the mux's on-resistance only sets the bandwidth
XMinT in_top in_gate vdd in_top sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges the capacitor from vdd in hold, since the mux's drive does not reach the held level; n-well on the boosted plate, L=0.5 for its leak in track
XMinB in_bottom in_hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bottom plate to vss in hold
XMinL1 in_late cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ late track phase, NOR of the select, hold_request and the hold phase
XMinL2 in_late hold_request vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XMinL3 in_late in_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XMinL4 in_late_a cal vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, three times the nfets
XMinL5 in_late_b hold_request in_late_a vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same
XMinL6 in_late in_hold in_late_b vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same
XMinSL in in_late in_bottom vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the bottom plate on the source as tracking starts, before the gate is up
XMinS in in_gate in_bottom vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bottom plate onto the source in track
XMinG in_gate in_control in_top in_top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ capacitor across gate and source in track; on in track and off in hold, so it adds no leak to the boosted nodes
XMinX1 in_control in_track in_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ties that pfet's gate to the source in track, so it sees the boost voltage at most
XMinX2 in_control in_gate in_top in_top sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turns that pfet off as the gate falls; L=0.5 for its leak in track
XMinSW out in_gate in vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 150 ohm at ss_cold with the boost; its charge goes to the sample node while the master holds, so only the input capacitance limits its width

* vcal switch, bootstrapped
XMcalGC cal_gate vdd cal_gate_low vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate on vdd, so neither pull-down device sees the boosted gate; its body effect with its source at vdd in track keeps its leak to about 13 pA at ff_hot, scaled from a lone 4 um device
XMcalGN cal_gate_low cal_hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the switch once the master holds; not a sampling edge
XMcalGC2 vss cal_gate_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 fF of gate on the cascode's source, which the pull-down's own gate edge would otherwise kick about 0.45 V above vdd through its overlap
XMcalGK cal_gate_low cal_hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the cascode's source at vdd in track; weak, as the cascode's leak is all it carries
XCcalB cal_top cal_bottom sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ as the in switch's
XMcalT cal_top cal_gate vdd cal_top sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges the capacitor from vdd in hold, since the mux's drive does not reach the held level; n-well on the boosted plate, L=0.5 for its leak in track
XMcalB cal_bottom cal_hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bottom plate to vss in hold
XMcalL1 cal_late cal_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ late track phase, NOR of the select, hold_request and the hold phase
XMcalL2 cal_late hold_request vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XMcalL3 cal_late cal_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XMcalL4 cal_late_a cal_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, three times the nfets
XMcalL5 cal_late_b hold_request cal_late_a vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same
XMcalL6 cal_late cal_hold cal_late_b vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same
XMcalSL vcal cal_late cal_bottom vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the bottom plate on the source as tracking starts, before the gate is up
XMcalS vcal cal_gate cal_bottom vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bottom plate onto the source in track
XMcalG cal_gate cal_control cal_top cal_top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ capacitor across gate and source in track; on in track and off in hold, so it adds no leak to the boosted nodes
XMcalX1 cal_control cal_track cal_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ties that pfet's gate to the source in track, so it sees the boost voltage at most
XMcalX2 cal_control cal_gate cal_top cal_top sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turns that pfet off as the gate falls; L=0.5 for its leak in track
XMcalSW out cal_gate vcal vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ narrower than the in switch, so that its extra on-resistance stands in for the probed source's 50 ohm, which vcal's decoupling lacks; the master's channel charge then splits alike through both paths (0.1 to 1.2 mV apart on the schematic over the range and corners, against 2 to 4.5 mV with 6 um)

* vcal decoupling
XCDEC1 vcal vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ one of four units that make the 2 pF holding vcal against the master's kickback through the 1 kohm source, as the generator draws at most 30 um a side
XCDEC2 vcal vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ second quarter
XCDEC3 vcal vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ third quarter
XCDEC4 vcal vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ fourth quarter
.ends calmux
