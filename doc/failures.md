# Design failures

Each entry is a failure met while the channel was designed, with its cause and
the fix that is now in the design.

## Servo replica 21 mV low at ff_hot
The replica output settled at 0.429 V against the 0.45 V reference at ff_hot.
The servo's pfet input pair, with its bodies on the tail, sat at only 0.65 V
at ff_hot, while its output had to reach 0.55 V for the sink, so the output
device left saturation. The input pair's bodies now sit on vdd, which raises
the tail by the body effect, and the sinks are nfet_01v8_lvt, so their gates
sit lower.

## Servo amplifier gain of about 70
After that fix the replica still sat 4 to 8 mV low. The mirror load
(nfet_01v8_lvt, 1 by 4 um) ran in strong inversion with its diode at 0.74 V, and
the output node at 0.4 to 0.6 V pushed the output device towards triode. The
load is now 4 by 2 um, near weak inversion, and the replica sits within
1.4 mV of vref at every corner (schematic, `buffer_tb`).

## Input capacitance of 151 fF at ss_cold
With 10 um mux and master switches the worst input capacitance was 151 fF, over
the specification's 150 fF, while the track bandwidth was 1.3 GHz at ss_cold,
six times the limit (schematic, `input_cap` and `track_bw` with an ideal stand-in
for the bias block). Both switches are now 5 um wide, which gives 116 fF at
ss_cold and 629 MHz at the worst ss_cold mismatch sample (`signoff run`).

## nfet follower starved at ff_hot
The pfet follower's |Vgs| falls by 0.45 V from ss_cold to ff_hot and the nfet
follower's by only 0.24 V at a fixed current, so with a follower in moderate
inversion the servo had to cut the sink to a few uA at ff_hot to keep the shift
at zero. An operating-point sweep of both sizes at the three corners, with ideal
bias currents and a 0.45 V reference, picked a pfet follower of 5 um by 0.35 um
at 20 uA, small enough for its source to keep 0.15 V of headroom at 0.75 V and
ss_cold, and an nfet follower of 84 um by 0.15 um, which runs near threshold.
With the bias block in place the sink is 21 uA at ff_hot, 30 uA at tt and
132 uA at ss_cold (schematic, `buffer_tb`).

## Code read while its bits change
The first smoke test read the code at the rising edge of done and printed 17.5,
because the code register and done change on the same clock edge. The measure
now reads the code in the middle of the done pulse.

## Bias sinks and vref moved with vdd
Plain 4 um long mirrors in the bias block changed their output by 8 % from
0.6 V to vdd, and vref moved by 33 mV/V, through drain-induced barrier
lowering. nfet_01v8_lvt cascodes with their gates on the diode node bring both
to 0.5 % and 8 mV/V.

## Ramp output resistance of 9 to 15 Mohm
The lvt units of the ramp mirror had only 0.2 V across them, where their
output resistance is poor. The cascode gates now sit 57 kohm (res_high_po)
below the unit gates, and the cascodes are wide with L = 2 um, which gives
128 to 215 Mohm.

## Ramp slope ratio of 4.28 at ff_hot
Idle lvt legs leaked about 6 nA each with their gates at vdd. A plain-vt
enable switch between each unit and its cascode stops them, with L = 0.35 um
because a plain pfet at 0.15 um leaks about 186 nA/um at ff_hot. The idle
cascode sources are pulled to vss, because they otherwise bled a few nA into
the ramp for microseconds. The ratio is now 3.991 to 3.994.

## Ramp start 1.5 to 2.7 mV below 0 V
The reset switch's channel charge went into the ramp capacitor when it opened.
The switch cannot shrink, because the level held during reset must stay under
1 mV. A half-size dummy, switched one inverter later, takes the charge back.

## Comparator delay spread of 9 ns over the level
Before the crossing, the first-stage output swung towards the tail, which
follows the level, so the delay depended on where the crossing was. Small
diode clamps on both mirror nodes make the delay independent of the level
(0.02 ns spread at tt in 6-bit mode).

## Comparator offset of 31 mV at a 0.15 V level, ff_hot
The input pair left saturation over a 0.55 V nfet mirror. A wider mirror (20 by
0.5 um) sits at 0.42 V.

## Comparator 8-bit delay falling by 2 to 3 ns across the level range
The lvt tail current changed by 10 % with the level, which unbalanced the
second stage. The tail, its diode and the second-stage load are plain vt.

## Wide comparator pair coupled into the slave
An input pair of 20 to 56 um put 2 to 3.6 mV onto the 1 pF slave at ff_hot
during a conversion, because the tail follows the ramp before the crossing and
couples through the level device's gate. The pair is 10 by 0.35 um, in
moderate inversion, and the slave changes by 1.1 mV over an 8-bit conversion
at ff_hot.

## Strobe held through reset started a conversion
The strobe synchroniser reset to 0, which looked like a strobe seen low, so a
strobe held high through reset armed the sequencer. Both synchroniser stages
now reset high.

## d_cosim outputs 1 ns late
d_cosim's own output delay defaults to 1 ns, and dac_bridge has no delay
parameter, so hold_request and the other outputs came 0.95 ns later than
intended. The model line sets `delay=50p`.

## Sequencer image refused by ngspice
An image compiled by the older Icarus in the system path is refused by the
libvvp that ivlng loads ("VVP input file 12.0 can not be run with run time
version 13.0"). The Makefile compiles with the iverilog installed beside
ngspice.

## Slave settling of 94 ns at ff, 1.62 V and 125 C
The crossing runs found the slave still 1 mV off its final level 94 ns after
a 0.75 to 0.2 V step at ff, 1.62 V and 125 C, and 76 ns at ff, 1.98 V and
125 C with res and cap high, while the sequencer opened it 50 ns after the
strobe. At the low supply the nfet followers see 0.36 V less across them, and
their short channels need a higher Vgs for the same current, so the servo
holds the sink at 7.5 uA, and the slave slews down at 7.5 V/us. Longer
followers lose more current to threshold than they gain from the smaller
drain effect (0.4 to 0.9 uA at ff_hot with L = 0.25 or 0.5 um), and followers
twice as wide settle in 47 ns at the cost of 480 uA of sink at ss, 1.62 V and
-40 C with res and cap low. The sequencer now opens the slave 11 clocks after
hold_request, 120 ns after the strobe at the earliest, which leaves 27 ns of
margin at that crossing on the schematic and 19 ns on the extracted chain
(`slave_settling_hot` in `signoff/jelscope_crossings.toml`). A 6-bit
conversion takes 80 clocks and an 8-bit one 272.

## vcal decoupling too large for the generator
The 2 pF decoupling capacitor of the calibration mux was one 32 by 32 um MIM,
and the kit's generator draws at most 30 um a side. It is now four 16 by 16 um
units in a 2 by 2 array, repeated in the schematic so that LVS compares like
with like.

## Metal1 and MIM rule errors in the first layouts
Each generated MOS keeps both gate contacts, and the unused one was under the
metal1 minimum area (met1.6), so the script pads it. The via stack to a
capacitor's top plate sat 1.34 um from unrelated metal3 (capm.11) and under
the metal3 minimum area; the capacitors moved away and the stack has a
0.5 um metal3 pad.

## Decap loop variable overwrote a coordinate
A loop variable in the decoupling placement reused `y`, which left `in` and
`out` of the mux unlabelled and `vcal` unconnected, and LVS failed. The loop
variables have their own names.

## Slave droop of 2.31 mV from in beside held
Extracted, the slave's own droop bench read 2.31 mV at ff_hot against 1.07 mV
on the schematic. `in` and `held` ran side by side on metal2 for about 10 um
(2.84 fF), so the follower's swing during the hold coupled onto the 1 pF
slave. `held` now runs down at x = 8 um, the coupling is 2.11 fF, most of it
the transmission gate's own source and drain metal, and the droop is 1.87 mV
(`signoff run signoff/slave_th.toml`).

## Master pedestal that followed the time step
The first model bench read a master pedestal 2 mV apart from the one in the
whole-channel conversions at ss_cold. The charge injection of the master
switch turns off in about 0.1 ns, and at ngspice's default relative
tolerance of 1e-3 the step through that edge was left to the truncation-error
control. One 0.3 V sample through vcal then held +0.67 mV with a 0.5 ns
largest step, +0.02 mV with 0.05 ns, and -1.69 and -1.72 mV with 5 and 2 ps.
At a relative tolerance of 1e-4 and the benches' own steps it held -1.60 mV,
within 0.12 mV of the 2 ps run, for about the same run time. Every
configuration now sets `reltol=1e-4` in its [spice] options.

## First model missed the 8-bit agreement at tt
The first model read 1.12 LSB against the transistors' calibrated 8-bit codes
at tt, over the 1 LSB limit. Its flip times were up to 0.3 count early or
late. Three terms were wrong. The comparator's block run held its level on a
stiff source and fitted the ramp away from its crossings, which gave a delay
slope of 2.7 ns/V that the chain does not have (its delay is 18.65 ns from
0.2 to 0.75 V). The master pedestal is curved over the input range, and a
straight fit left 0.5 mV at the ends and the middle. The calibration path
differed from `in` in slope as well as in offset. The block run now holds
the level on the slave, the ramp is fitted through its crossings of the held
level, the rise of the held level as the ramp nears it is a term of its own,
and the master pedestal and the calibration path have a curvature and a
slope. The model's flip times are within 0.13 count of the transistors' at
tt, and the agreement rows read 0 to 0.75 LSB at the three corners.

## Reference vref off its budget at the crossing corners
vref was 5 uA from `ibias` into a 90 kohm res_high_po. The resistor's corner
and its temperature drift add where the passives are set against the
transistors, and `make crossings` read 0.359 V at ss, 1.62 V, -40 C with
resistors low and 0.566 V at ff, 1.98 V, 125 C with resistors high, outside
the 0.36 to 0.54 V that the window's budget allows. vref is now a quarter of
vdd from four equal res_high_po units, which keeps only the supply's spread:
0.405 and 0.495 V at those crossings (`bias_tb`). The pfet mirror and the
nfet sink that fed the old resistor are gone, 5 uA less at 1.8 V.

## Comparator coupling over its share of the droop budget
At 125 C the comparator put 1.13 mV (ss, 1.62 V) and 1.22 mV (ff, 1.62 V)
onto the 1 pF slave over a 6-bit ramp, against its 1 mV share of the droop
budget. The charge comes through the level device's gate as the tail
follows the ramp and the device turns on, and 40 % of it after the flip.
Three attempts at ff, 1.62 V, 125 C (`comparator_tb`): a 7 um pair in place
of 10 um read 1.07 mV, and a 4 um pair 1.03 mV, because in moderate
inversion the channel charge follows the current, not the width. A 10 uA
tail in place of 20 uA, with the second stage's load halved to match, read
0.70 mV with the 7 um pair (0.82 mV with the 10 um one). The comparator's
delay at ff_hot grew from 13.5 to 18.3 ns in 6-bit mode and from 20.5 to
27.5 ns in 8-bit mode (`model` bench), which calibration removes, and the
rise of the held level as the ramp nears it fell from 0.45 to 0.29 mV.

## Noise bench named the old reference resistor
The first run after the reference became a divider printed no sampled noise:
the `noise` bench read the noise of the bias block's resistor by its device
name, and that resistor was gone, so ngspice stopped with "2 noise parts
missing" at every corner and `signoff run` printed the stretch row as not
measured. The bench now adds the four divider units, which put 5 to 9 uV
rms onto the slave.

## Hold-mode feedthrough of the drawn master
The master switch drawn by the kit's generator held 0.87 fF between `sample`
and `held`, almost all of it the metal1 strips over its source and drain
contacts. A step of 0.55 V on `in` while the master held moved the slave by
4.9 mV at ff_hot. A series pair with its middle node grounded in hold was
the first plan, but the held-side switch then sits at Vgs = 0 and leaks
12.8 nA at ff_hot (against 8 pA at Vgs = -0.2 V, lone-device run at
ff, 125 C), which would droop the hold node by about 20 mV before the slave
opens, and a pair of twice the width to keep Ron would take the input
capacitance past 150 fF. The switch is now drawn with li1-only strips,
contacts over the middle half of its width and both ends of each strip fed,
with a vss strap over the gate between them: 0.18 fF, and 0.96 mV at the
slave at ff_hot (`feedthrough` in `make test`). The strips add about 110 ohm to the
1.2 kohm switch by hand estimate, which the capacitance-only extraction does
not see.

## Slave coupled to a probed node that keeps switching
With the master tracking again during the count, a node that keeps
switching swings the follower output, and the 2.1 fF across the slave's
transmission gate carries about 1.1 mV onto the slave for every 0.55 V
(estimate from the extracted coupling). The sequencer now keeps
`hold_request` high until `done`, so the follower output stays still while
the slave holds.

## pfet follower cut off at the strobe after an edge
The follower's 20 uA slewed `shift` at 0.17 V/ns into about 118 fF, most of
it the 84 um nfet follower's gate, whose output cannot follow while it
drives the 1 pF slave. A strobe shortly after an edge found the follower
off or still settling, and its gate charge moved the hold node as it
settled: +17 mV at 1 ns and -0.7 to -1.1 mV out to 50 ns at ff_hot
(`acquisition`, first run). Attempts, each run at ff_hot and ss_cold in
scratch decks of the `acquisition` edges at 0.5 to 50 ns, with the old
buffer's extracted netlist and its devices changed:
- Twice and three times the follower current, units and sources together:
  3.5 and 1.8 mV at 1.5 ns after a rising edge, and still 2.3 and 2.5 mV
  after a falling one at ff_hot. The nfet follower's gate and the sources'
  gate node `i_pfol`, which settles in about 10 ns after every edge, still
  held `shift` back.
- A 1.8 pF bypass on `i_pfol` with twice the current: 2.2 mV at 1.5 ns,
  ringing to -1.3 mV at 3 ns.
- A 2 kohm or 4 kohm resistor ahead of the slave, so that the follower
  output could follow `shift`: no better at ff_hot.
- Three nfet follower units in place of four, with twice the current and
  the bypass: 1.33 mV at 1.5 ns at ss_cold.
The mend that works is twice the pfet current (8 units), half the nfet
follower (2 units of 21 um with 2 sinks) and 2 pF of lvt gate from `i_pfol`
to vdd. The sink current halves with the follower, so the slave falls more
slowly at the fast corners, and the sequencer waits 13 clocks before it
opens the slave, not 11.

## Servo tail after a full-range step
The settling measure fitted a free slope over the second half of the hold,
which hid a tail of about 1.3 mV at 50 ns: the main sinks' gate-drain
capacitance kicks `vservo` with each step of the follower, and the 1 MHz
loop takes about 150 ns to restore it. The measure now takes the drift from
the master's hold node, and the honest margin at ff_hot was 28.3 ns, not
73.7 ns. Halving the sinks halves the kick. A compensation capacitor of a
ninth of the size removed the tail in scratch runs, but the faster loop
gave more error 3 to 10 ns after an edge, so the capacitor is unchanged.

## Held level that followed the supply
A 50 mV vdd step between the strobe and the slave's opening moved the slave by
4.8 to 5.0 mV at ff_hot. Single runs with each block on its own supply split
it into about 2.1 mV from the dummy switch, whose gate sat on vdd through the
hold, about 2 mV from the buffer and about 1 mV from the reference, which
reached the replica through a 66 ns filter (schematic, scratch decks). The
dummy's driver now runs from a reservoir that tracks vdd while the switch is
on and is cut off with it, vref reaches the buffer through a 1 us filter, and
the buffer's share is answered as far as the next entries tell.

## Reservoir too slow and too leaky
The first reservoir switch, a pfet of 1 by 0.35 um onto 0.25 pF, took about
2 ns to follow vdd, so a step centred on the strobe reached the reservoir as
6 mV while the switch's gate saw 30 mV, and the held level moved by 2 mV. A
10 um switch of L = 0.15 followed the edge but leaked enough at ff_hot to
raise the reservoir by 3 mV within 140 ns. The switch is now 20 by 0.35 um,
onto 0.2 pF of gate.

## Cascodes on the follower drains broke the acquisition row
The plan put an nfet cascode on the main and replica follower drains, its
gate on a filtered copy of vdd. An lvt cascode with its body on vss cannot
pass the current there: with its source at 1 V its body effect leaves 0.5 uA
at a 1.62 V gate at ss_cold. Three other cascodes were tried on the schematic
chain at ff_hot.
- nfet_03v3_nvt, 10 by 0.5 um: its source moved 8 to 9 mV for a 50 mV step of
  its drain at ff_hot, too little isolation.
- nfet_05v0_nvt, 40 by 2 um on vdd filtered by 1 Mohm and 1 pF: the supply
  step fell to 1.4 mV or less except at 0.75 V and ss_cold, but the
  acquisition time at ff_hot rose from 1.75 to 5 ns.
- nfet_01v8_lvt, 21 by 0.15 um a unit with its body on its source, which an
  isolated p-well would give: 1.5 mV or less except at 0.75 V and ss_cold,
  and an acquisition time of 10 ns at ff_hot. A 10 uA bleed on the drain
  node made it 20 ns.

The cascode carries the slave's charging current. At ff_hot the follower
runs at about 7 uA, so the drain node moves with every change of that current
and recovers over several ns, and its swing reaches `shift` through the
follower's gate-drain capacitance and the held node through the pfet
follower's gate. A follower of L = 0.3 um instead of a cascode halved the
supply step but left the slave 3 mV off at 50 ns after an edge at ff_hot.
The drains stay on vdd, and a 0.36 pF MIM capacitor from vdd to `vservo`
raises the sinks' gates with a supply step by the share that the followers'
drains need.

## Source gate that lagged a supply step
With the drains answered, a step 10 ns before the slave's opening still moved
the slave by 2.3 mV at ss_cold. The 50 fF that `i_pfol` sees to vss through
the bias sink left the sources' gates 1.1 to 1.4 mV behind the step, and the
diode took about 100 ns to catch up, so the follower current ran 2 % high.
Two mends were tried.
- A 20 kohm resistor between the diode and the sources' gates halved the
  error, but slowed the gates' recovery from each edge on `shift`, and the
  acquisition time at ff_hot rose from 1.75 to 2.75 ns on the schematic.
- A bypass of 6 pF in place of 2 pF, with the sources 20 um wide in two
  fingers, which also keeps them further from triode at 0.75 V and ss_cold,
  brought the row to 1.60, 1.88 and 1.97 mV at ff_hot, ss_cold and tt on the
  schematic, with acquisition times of 1.25 ns at ff_hot and 1.5 ns at
  ss_cold. Drawn and extracted, the buffer grew to 38.6 by 49.8 um, `shift`
  carried 27.1 fF of wiring instead of 24.4 fF, and the acquisition time
  became 1.75, 2.0 and 1.75 ns at tt, ss_cold and ff_hot, with 5 to 7 mV of
  error 1 ns after the edge. The buffer was put back as it was.

The row stays unmet at ss_cold: 3.77 mV with a 50 mV dip 10 ns before the
slave opens at a 0.75 V input, where the dip takes vdd to 1.57 V and leaves
the pfet follower's current source 0.15 V across it (extracted chain,
`signoff sim` of `supply_step`). It is met at tt and ff_hot, with 1.68 and
1.67 mV.

## Boost capacitor left empty by the reservoir
The first bootstrapped master charged its boost capacitor from the dummy's
reservoir, which follows vdd only while the switch tracks. The reservoir was
therefore empty through the precharge in hold, and the switch gate sat at a
fixed level of about 1.6 V at ff_hot, so the switch tracked 0.5 V and above
badly at ss_cold (scratch runs of the master with the follower load). The
capacitor now charges from its own quiet node, vdd through a long pfet onto
1 pF of nfet gate, which is up in both phases. The reservoir is gone, because
the dummy now turns off at the hold and its gate sits at vss through it.

## Half-size dummy on a bootstrapped switch
With the switch's gate bootstrapped, its channel charge no longer follows the
level, but the half-size dummy, turned on at the hold from a fixed level, still
took a charge that did. The held pedestal then fell by 16 to 20 mV from 0.2 to
0.75 V (DC scans at tt, ss_cold and ff_hot of the master with the follower load,
3 um switch). Without a dummy the fall was 4 to 8 mV, from the switch's gate
overlap as its gate falls past the level. A 0.5 um dummy that is on in track and
off in hold dumps a charge that falls with the level, and left 0.6 to 4 mV. It is
kept. The pedestal itself is now large and nearly constant, about -60 to -110 mV
over the corners with the 5 um switch, and the calibration takes it out.

## Aperture spread of 25 ps at ff_hot
A ramp from 0 V at 0.5 V/ns, timed to pass 0.2 V at the strobe, starts only
0.4 ns before it, and the follower pair's gate current while it starts to
follow moves the held level. With a 3 um master switch and a 4 um mux switch the
spread of the five sampling instants was 25 ps at ff_hot (schematic chain,
`aperture` deck), with 0.2 V about 20 ps early. A 6 um or an 8 um mux switch gave
25 and 19 ps with a 4 um master switch at 19.9 ps. A 5 um master switch with the
6 um mux switch gave 15 ps, at the cost of about 22 mV more pedestal at ff_hot,
and is kept.

## Boost leak over a long idle track
The boosted gate sagged 14 mV over 50 us of idle track at ff_hot, and the first
conversion after it read 0.96 mV off one in steady capture (`idle`, schematic).
Most of the leak was junctions on the boosted nodes: the pull-down cascode's
drain leaked about 45 pA and the charging pfet about 20 pA (lone-device runs at
ff, 125 C). The cascode is now two fingers that share one drain, and the
charging pfet 0.5 um wide, which gave 0.44 mV.

## Overstress at the boost circuit's phase changes
The `stress` row finds 2.49 V across two terminals of one device at ff_hot,
0.51 V above vdd (schematic chain, two conversions at 0.75 V). At each change of
phase the nfet that ties the pass pfet's gate to the bottom plate and the pfet
that ties it to the top plate are on together for about 100 ps. They short the
boost capacitor through its floating bottom plate, which swings to -0.48 V as
tracking starts and to about 2.2 V as the hold starts, and each device on that
plate sees it. A second arrangement drove the pass pfet's gate from an inverter
between the quiet node and the bottom plate, so that the two devices never
conduct together. It was worse, 2.57 V, because the pass pfet then stays on
while the sampling edge pulls the gate down, and the pull-down drains the
capacitor through it. The third kept the first arrangement and added an nfet
that holds the bottom plate on the input from a late track phase (a NOR of
the strobe, `hold_request` and the hold phase, so that it never conducts
with the plate's pull-down), and 10 fF of gate on each mux pull-down's
middle node, which the pull-down's own gate edge had kicked 0.45 V above
vdd. The worst fell to 2.30 V, 0.32 V above vdd, now at the first release
after the precharge, when the sample node is itself floating, and on the
middle node of the late phase's pfet stack. The row is not met.

## Input capacitance of 170 fF with the drawn boost circuits
The chain reads 113 fF at ss_cold on the schematic, but 170 fF with the
drawn master and mux extracted (`input_cap`). While the switches track, every
net of a boost circuit moves with the input, so its capacitance to any fixed
net is input capacitance: about 18 fF in the master and 22 fF in the mux, of
which the boost capacitors' metal3 bottom plates over the substrate are the
largest part, then the n-wells on the top plates. Drawing the pfets on the top
plates without rings, each in a small well, took the wells from about 22 to
8 square um a switch and the row to 167 fF. The row is not met.

## Bootstrapped chain that breaks the path, calibration and model rows
A whole `signoff run signoff/jelscope.toml` at commit 4edd439, with the
master and mux drawn and extracted, fails rows that the previous channel met.
The path check reads 4.19, 13.87 and 4.96 mV at tt, ss_cold and ff_hot against
4.29 mV, with pedestals of -66 mV through `in` and -52 mV through `vcal` at
ss_cold. The calibrated 6-bit error follows it (1.38, 2.50 and 0.63 LSB), and
so do both model agreement rows (1.24 to 1.55 LSB in 6-bit mode, 4.51 LSB in
8-bit mode at tt). The first conversion after power-up is 8 LSB off at ss_cold
(`wake_up_code`), `supply_step` reads 2.40 to 2.68 mV at every corner, the
input capacitance 155 fF at tt and 167 fF at ss_cold, and the aperture spread
28.8 ps at ff_hot. On the schematic at ss_cold the path difference is 27.7 mV.
A faster quiet node (its resistor 2 by 0.5 um) made it 45.9 mV, so the quiet
node's recovery is not the cause. The large channel charge of the bootstrapped
switch, about -70 to -110 mV of pedestal, is split between `held` and a sample
node whose impedance differs between the two paths, and the bottom plate's
pull-down acts while the switch may still conduct at ss_cold. These are the
leads for the next attempt: a smaller pedestal (a dummy whose charge is
referenced to the input), and the bottom plate released only once the gate is
down.

## Boost capacitor drained through the sampling edge
The cause of the path row's miss above was in the master's boost circuit.
The strobe pulled the switch gate down at once, but the nfet that ties the
pass pfet's gate to the bottom plate opened only with the `track` phase, one
gate later. The pass pfet stayed on and drained the boost capacitor into the
pull-down, the floating pair of plates fell, and the bottom plate pulled the
sample node 62 mV down through its tie while the switch still conducted
(`path` deck at ss_cold, schematic, nodes read every 10 ps). At ss_cold the
bottom plate reached -0.57 V, which turned the tie nfet on with its gate at
vss, so the pass pfet stayed on through the hold. The capacitor then settled
at 0.55 V with the quiet node at 1.15 V, and the next conversion tracked with
a 1.04 V gate, 20 mV short of its input. That was the 27.7 mV path difference.

A 0.42 um pass pfet ended the stuck state, but the pedestal and the 2 to
4.5 mV path difference stayed. A 2 um by 2 um kick capacitor from an inverted
late phase onto the pass pfet's gate kept the bottom plate above -0.07 V, yet
added 13 to 15 fF of input capacitance (`input_cap`, schematic). The fix
kept is a different order of phases. The hold phase, not the strobe, pulls
the gate down, so the tie has opened before the gate falls. The bottom plate
is pulled to vss by the same phase and is tied to the input only through the
late phase, which opens with the strobe, so its pull-down never draws on the
sample node. The pedestal fell to -60, -84 and -114 mV at ss_cold, tt and
ff_hot (`path` deck, schematic), nearly straight over the range. Two side effects were found and
mended. With the tie on `late`, and as a minimum nfet on `track`, the tie
lost to the pfet that holds the pass pfet off, and at ss_cold and 0.75 V the
gate stayed unboosted for 100 ns. It is now a 1 um lvt device on `track`.
The 0.42 um pass pfet let the gate lag a step of the input (`acquisition`
2.75 ns at ff_hot), and a 2 um one drained the capacitor again at ss_cold, so
it is 1 um.

These were also attempts at the `stress` row, read on the schematic at
ff_hot. The arrangements with the kick capacitor gave 0.28 to 0.31 V above
vdd, and those that tied the pass pfet's gate to the bottom plate only on
the late phase 0.57 to 0.61 V, because at the start of track the top plate
rose to vin + vdd while the gate was still at vss. The arrangement kept gives
0.25, 0.35 and 0.45 V at ff_hot, tt and ss_cold on the schematic, its worst
device the tie nfet as the hold starts, and the row is still not met.

## Path difference from the probed source's 50 ohm
With the boost circuit mended, `path` still read 2.1, 3.6 and 4.5 mV at
ss_cold, tt and ff_hot on the schematic, constant over the range. Half of the
master's channel charge leaves through the sample node, and its split
follows the source impedance: 50 ohm on `in` and the 2 pF decoupling on
`vcal`. The same 2 pF on `in` gave 0.3 to 0.6 mV, and 50 ohm in series with
the decoupling about 0.2 mV. The vcal switch is now 4.5 um, against 6 um for
`in`, so that its extra on-resistance stands in for the 50 ohm, which gave
0.1 to 1.2 mV over the range and corners with no new device.

## Slave settling after a fall at ff_hot
Run under 30 mismatch samples for the first time, `slave_settling` missed in
2 of 90 samples at ff_hot, by 36.6 ns at sample 22 (`signoff run` at commit
c4a008f). After the fall to 0.2 V the slave came down at about 6.5 mV/ns and
took 177 ns to come within 1 mV, against 140 ns to its opening. The servo
sets the follower sink so that the nfet follower's Vgs equals the pfet
follower's |Vgs|, and at ff_hot and 125 C that leaves the nfet near threshold
and the sink at a few uA. Scratch runs of sample 22's extracted deck gave
three ways out. A 1.5 or 2 times wider sink brought the fall to 72 or 61 ns
but moved the slave's level by -42 and -57 mV, since the replica no longer
matched. A bias of 15 uA in place of 10 uA into the follower pair brought it
to 41 ns with the slave's level moved by -15 mV, as the bias block is a schematic
and no block is redrawn. In a whole run that bias left the pfet follower's
source too little headroom at ss_cold, where `acquisition` read 5 ns after a
rising edge and `supply_step` 5.5 mV. 12.5 uA is kept, which gave a margin of
76.9 ns for sample 22 and 0.75, 0.75 and 1 ns of acquisition at tt, ss_cold
and ff_hot in scratch runs of the extracted decks.
