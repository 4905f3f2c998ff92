* Ramp generator

.subckt ramp i_ref ramp_reset mode8 ramp vdd vss

* Reference, four cascoded units
* The cascode gates sit on i_ref, 57 kohm below the unit gates, which leaves about 0.26 V
* across the units at every corner. Below 0.2 V the lvt units lose their output resistance.
XMR1 rs1 ref_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.875 uA unit, L=4 for matching
XMR2 rs2 ref_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.875 uA unit, L=4 for matching
XMR3 rs3 ref_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.875 uA unit, L=4 for matching
XMR4 rs4 ref_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.875 uA unit, L=4 for matching
XMRS1 rc1 vss rs1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ always on, copies the leg enable drop
XMRS2 rc2 vss rs2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ always on, copies the leg enable drop
XMRS3 rc3 vss rs3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ always on, copies the leg enable drop
XMRS4 rc4 vss rs4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ always on, copies the leg enable drop
XMRC1 ref_gate i_ref rc1 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide for i_ref above 0.6 V at ss_cold, L=2 for gain
XMRC2 ref_gate i_ref rc2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide for i_ref above 0.6 V at ss_cold, L=2 for gain
XMRC3 ref_gate i_ref rc3 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide for i_ref above 0.6 V at ss_cold, L=2 for gain
XMRC4 ref_gate i_ref rc4 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide for i_ref above 0.6 V at ss_cold, L=2 for gain
XRC ref_gate i_ref vss sky130_fd_pr__res_high_po w=0.35 l=55.7 $ 57 kohm drops 0.2 V at 3.5 uA

* Leg 1, always on
XML1 ls1 ref_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of a reference unit
XMLS1 lc1 vss ls1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ always on, copies the leg enable drop
XMLC1 ramp i_ref lc1 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ copy of a reference cascode

* Legs 2 to 4, on in 6-bit mode
* The enable switch sits between unit and cascode and is plain vt, because an lvt unit with
* its gate at vdd still leaks about 1 % of its current at ff_hot. The cascode source of an
* idle leg is pulled to vss, or it bleeds a few nA into the ramp for microseconds.
XML2 ls2 ref_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of a reference unit
XML3 ls3 ref_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of a reference unit
XML4 ls4 ref_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of a reference unit
XMLS2 lc2 mode8_buf ls2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drops under 5 mV when on, L=0.35 for low leakage when off
XMLS3 lc3 mode8_buf ls3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drops under 5 mV when on, L=0.35 for low leakage when off
XMLS4 lc4 mode8_buf ls4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drops under 5 mV when on, L=0.35 for low leakage when off
XMLC2 ramp i_ref lc2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ copy of a reference cascode
XMLC3 ramp i_ref lc3 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ copy of a reference cascode
XMLC4 ramp i_ref lc4 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ copy of a reference cascode
XMLD2 lc2 mode8_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only drains the cascode source
XMLD3 lc3 mode8_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only drains the cascode source
XMLD4 lc4 mode8_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only drains the cascode source

* Mode drivers
XMI1N mode8_n mode8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMI1P mode8_n mode8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L=0.35, because L=0.15 leaks 0.2 uA/um at ff_hot
XMI2N mode8_buf mode8_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMI2P mode8_buf mode8_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L=0.35 for low leakage

* Reset drivers
XMI3N reset_n ramp_reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMI3P reset_n ramp_reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L=0.35 for low leakage
XMI4N reset_gate reset_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the switch gate within 0.2 ns
XMI4P reset_gate reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the switch gate within 0.2 ns
XMI5N dummy_gate reset_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, one stage late on purpose
XMI5P dummy_gate reset_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L=0.35 for low leakage

* Ramp capacitor and reset switch
* The dummy turns on just after the switch turns off, so it takes back the channel charge
* that the switch leaves on the ramp.
XCR ramp vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 1.92 pF plus 0.09 pF of junctions and load sets 1.75 V/us from 3.5 uA
XMS ramp reset_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 200 ohm at ss_cold, so 3.5 uA holds the ramp below 1 mV
XMSD ramp dummy_gate ramp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the switch, both ends on the ramp

.ends ramp
