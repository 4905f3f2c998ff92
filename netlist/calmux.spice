* jelscope calibration mux

.subckt calmux in vcal cal out vdd vss

* select drivers
XMN1 cal_b cal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, static select
XMP1 cal_b cal vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for a centred threshold
XMN2 cal_on cal_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMP2 cal_on cal_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet

* input switches
XMIN out cal_b in vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.2 kohm at 0.75 V, ss_cold, 1.62 V: half of the track-bandwidth budget with little input capacitance
XMCAL out cal_on vcal vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same as the input switch, so both paths inject alike

* vcal decoupling
XCDEC1 vcal vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ one of four units that make the 2 pF holding vcal against the master's kickback through the 1 kohm source, as the generator draws at most 30 um a side
XCDEC2 vcal vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ second quarter
XCDEC3 vcal vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ third quarter
XCDEC4 vcal vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ fourth quarter
.ends calmux
