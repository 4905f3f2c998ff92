* jelscope follower pair with replica

.subckt buffer in out vref replica vservo i_pfol vdd vss

* pfet source reference
XMPD1 i_pfol i_pfol vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of 5 uA; long for matching
XMPD2 i_pfol i_pfol vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ second unit: the diode takes the 10 uA from bias

* main pfet follower source, 20 uA
XMPS1 shift i_pfol vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ Vdsat under 0.1 V leaves 0.15 V at 0.75 V input, ss_cold
XMPS2 shift i_pfol vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMPS3 shift i_pfol vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMPS4 shift i_pfol vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit

* main pfet follower, body tied to source
XMPF1 vss in shift shift sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 5 uA a unit: |Vgs| stays under 0.72 V at ss_cold for the source's headroom
XMPF2 vss in shift shift sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ unit
XMPF3 vss in shift shift sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ unit
XMPF4 vss in shift shift sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ unit

* main nfet follower
XMNF1 vdd shift out vss sky130_fd_pr__nfet_01v8_lvt w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ wide enough to sit near threshold, so its Vgs falls with the pfet's and the sink keeps 21 uA at ff_hot
XMNF2 vdd shift out vss sky130_fd_pr__nfet_01v8_lvt w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ unit
XMNF3 vdd shift out vss sky130_fd_pr__nfet_01v8_lvt w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ unit
XMNF4 vdd shift out vss sky130_fd_pr__nfet_01v8_lvt w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ unit

* main sink, set by the servo
XMNS1 out vservo vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ up to 33 uA a unit at ss_cold with Vdsat under 0.15 V
XMNS2 out vservo vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMNS3 out vservo vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMNS4 out vservo vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit

* replica pair at a quarter of the current
XMPSR shiftr i_pfol vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one unit of the main source
XMPFR vss vref shiftr shiftr sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ one unit of the main pfet follower
XMNFR vdd shiftr replica vss sky130_fd_pr__nfet_01v8_lvt w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ one unit of the main nfet follower
XMNSR replica vservo vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one unit of the main sink
.ends buffer
