* Comparator

.subckt comparator ramp level out i_ref vdd vss

* Bias diode
XMB1 i_ref i_ref vdd vdd sky130_fd_pr__pfet_01v8 w=20.0 l=2.0 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 uA unit, wide for a weak-inversion tail
XMB2 i_ref i_ref vdd vdd sky130_fd_pr__pfet_01v8 w=20.0 l=2.0 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 uA unit, wide for a weak-inversion tail

* Tail
XMT1 tail i_ref vdd vdd sky130_fd_pr__pfet_01v8 w=20.0 l=2.0 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 8 units give 20 uA with Vdsat under 0.08 V
XMT2 tail i_ref vdd vdd sky130_fd_pr__pfet_01v8 w=20.0 l=2.0 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 8 units give 20 uA with Vdsat under 0.08 V
XMT3 tail i_ref vdd vdd sky130_fd_pr__pfet_01v8 w=20.0 l=2.0 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 8 units give 20 uA with Vdsat under 0.08 V
XMT4 tail i_ref vdd vdd sky130_fd_pr__pfet_01v8 w=20.0 l=2.0 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 8 units give 20 uA with Vdsat under 0.08 V
XMT5 tail i_ref vdd vdd sky130_fd_pr__pfet_01v8 w=20.0 l=2.0 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 8 units give 20 uA with Vdsat under 0.08 V
XMT6 tail i_ref vdd vdd sky130_fd_pr__pfet_01v8 w=20.0 l=2.0 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 8 units give 20 uA with Vdsat under 0.08 V
XMT7 tail i_ref vdd vdd sky130_fd_pr__pfet_01v8 w=20.0 l=2.0 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 8 units give 20 uA with Vdsat under 0.08 V
XMT8 tail i_ref vdd vdd sky130_fd_pr__pfet_01v8 w=20.0 l=2.0 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 8 units give 20 uA with Vdsat under 0.08 V

* Input pair
XMIR1 first ramp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10.0 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide, weak inversion at ss_cold
XMIL1 mirror level tail vdd sky130_fd_pr__pfet_01v8_lvt w=10.0 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide, weak inversion at ss_cold

* Mirror load
XMLD mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ diode on the level side keeps the held node's drain quiet
XMLO first mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches the diode
XMKL mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clamp, matches the one on first
XMKR first first vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clamp keeps first within 0.2 V of balance whatever the level

* Second stage
XMCS1 second first vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ balances with the load near the diode voltage
XMCS2 second first vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ balances with the load near the diode voltage
XML1 second i_ref vdd vdd sky130_fd_pr__pfet_01v8 w=20.0 l=2.0 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4 units give 10 uA
XML2 second i_ref vdd vdd sky130_fd_pr__pfet_01v8 w=20.0 l=2.0 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4 units give 10 uA
XML3 second i_ref vdd vdd sky130_fd_pr__pfet_01v8 w=20.0 l=2.0 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4 units give 10 uA
XML4 second i_ref vdd vdd sky130_fd_pr__pfet_01v8 w=20.0 l=2.0 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4 units give 10 uA

* Output inverters
XMO1N out_n second vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, the second stage drives it
XMO1P out_n second vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.35 keeps the leakage low at ff_hot
XMO2N out out_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 10 fF of wire
XMO2P out out_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 10 fF of wire

.ends comparator
