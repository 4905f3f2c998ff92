* Comparator

.subckt comparator ramp level out i_ref vdd vss

* Bias diode
XMB1 i_ref i_ref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 uA unit, Vdsat under 0.08 V at ss_cold
XMB2 i_ref i_ref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 uA unit, Vdsat under 0.08 V at ss_cold

* Tail
* 10 uA, because the charge that the level device draws from the slave as it turns on
* follows its current: at ff, 1.62 V and 125 C the same pair on a 20 uA tail put 1.07 mV
* on the 1 pF slave over a 6-bit ramp, and on this one 0.70 mV. Plain vt keeps the tail
* current within 1.5 % from 0.15 V to 1.2 V across it. An lvt tail moves 10 %, which
* unbalances the second stage and makes the delay follow the level.
XMT1 tail i_ref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4 units give 10 uA
XMT2 tail i_ref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4 units give 10 uA
XMT3 tail i_ref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4 units give 10 uA
XMT4 tail i_ref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4 units give 10 uA

* Input pair
* The charge that the level side draws as it turns on lands on the 1 pF hold node. Minimum
* length keeps it small; W=7 takes 15 % off W=10 at 10 uA, while narrower devices gain
* little, because in moderate inversion the channel charge follows the current, not W.
XMPR first ramp tail vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ reaches 0.85 V at ss_cold with 0.13 V left on the tail
XMPL mirror level tail vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ matches the ramp side

* Mirror load with clamps
* The diode sits on the level side, so the drain under the held node barely moves. The two
* small diodes hold first within about 0.2 V of balance before the crossing, so the delay
* no longer depends on how far the tail has risen, that is on the level.
XMLD mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide for 0.41 V at ff_hot and 10 uA, so the pair stays saturated at a 0.2 V level
XMLO first mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches the diode
XMKL mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a tenth of the diode keeps a first-stage gain near 10
XMKR first first vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the clamp on mirror

* Second stage
XMCS1 second first vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two halves of the diode width sink 5 uA near balance
XMCS2 second first vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two halves of the diode width sink 5 uA near balance
XML1 second i_ref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2 units give 5 uA, what the diode carries at balance
XML2 second i_ref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2 units give 5 uA, what the diode carries at balance

* Output inverters
XMO1N out_n second vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the second stage
XMO1P out_n second vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.35, because L=0.15 leaks 0.2 uA/um at ff_hot
XMO2N out out_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 10 fF of wire in 0.1 ns
XMO2P out out_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 10 fF of wire in 0.1 ns

.ends comparator
