* jelscope slave track-and-hold

.subckt slave_th in held slave_track vdd vss

* gate drivers
XMN1 track_b slave_track vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMP1 track_b slave_track vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet
XMN2 track track_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMP2 track track_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet

* transmission gate
XMTN held track in vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1 kohm at the window's top, ss_cold, 1.62 V
XMTP held track_b in vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ keeps the gate on where the nfet nears threshold; same width halves the net injection

* hold capacitor
XCS held vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF: leakage of 0.5 nA droops 1.3 mV over 2.56 us
.ends slave_th
