* jelscope follower pair with replica

.subckt buffer in out vref replica vservo i_pfol vdd vss

* pfet source reference
XMPD1 i_pfol i_pfol vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of 6.25 uA; long for matching
XMPD2 i_pfol i_pfol vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ second unit: the diode takes the 12.5 uA from bias

* main pfet follower source, 50 uA
XMPS1 shift i_pfol vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 uA: shift settles within 1.5 ns of a 1 ns edge; long and wide, so its Vdsat leaves the follower headroom at 0.75 V input, ss_cold
XMPS2 shift i_pfol vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMPS3 shift i_pfol vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMPS4 shift i_pfol vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMPS5 shift i_pfol vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMPS6 shift i_pfol vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMPS7 shift i_pfol vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMPS8 shift i_pfol vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit

* main pfet follower, body tied to source
XMPF1 vss in shift shift sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 6.25 uA a unit; wide for a small |Vgs|, which leaves the source headroom at ss_cold
XMPF2 vss in shift shift sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ unit
XMPF3 vss in shift shift sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ unit
XMPF4 vss in shift shift sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ unit
XMPF5 vss in shift shift sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ unit
XMPF6 vss in shift shift sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ unit
XMPF7 vss in shift shift sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ unit
XMPF8 vss in shift shift sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ unit

* main nfet follower
XMNF1 vdd shift out vss sky130_fd_pr__nfet_01v8_lvt w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ two units near threshold: narrow enough that its gate charge lets shift settle within 1.5 ns of an edge, wide enough that the sink slews the slave
XMNF2 vdd shift out vss sky130_fd_pr__nfet_01v8_lvt w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ unit

* main sink, set by the servo
XMNS1 out vservo vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one sink a follower unit; up to 50 uA a unit at ss_cold with Vdsat under 0.15 V
XMNS2 out vservo vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit

* source gate bypass
* Each edge on shift kicks i_pfol through the sources' gate-drain overlap, and the
* diode alone takes about 10 ns to restore it, so the follower current is off when
* the strobe comes. The gate capacitance to vdd shrinks the kick.
XMCB1 vdd i_pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one of six gate units, 2 pF in all; the diode holds the gate 0.95 to 1.22 V below vdd, so the channel is inverted at every corner
XMCB2 vdd i_pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMCB3 vdd i_pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMCB4 vdd i_pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMCB5 vdd i_pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMCB6 vdd i_pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit

* replica pair, a quarter of the pfet current, half of the nfet current
XMPSR1 shiftr i_pfol vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two units of the main source
XMPSR2 shiftr i_pfol vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMPFR1 vss vref shiftr shiftr sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ two units of the main pfet follower
XMPFR2 vss vref shiftr shiftr sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ unit
XMNFR vdd shiftr replica vss sky130_fd_pr__nfet_01v8_lvt w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ one unit of the main nfet follower
XMNSR replica vservo vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one unit of the main sink
.ends buffer
