Design review
=============

The plan of the channel was reviewed before any circuit was designed, by
working concrete cases through it by hand. A second reading of the plan
added two more cases (7 and 8), and cases 9 to 14 came from a review of the
first channel's benches and measures. Cases 15 to 17 came from a review of
the signed-off channel against a gate-driver node, which samples on or just
after fast edges while the node keeps moving. Cases 18 and 19 came from the
same review, for a supply that bounces with the node and for power-up.
Cases 20 to 27 came from a review of the signed-off channel's measures and
records, each shown with a made-up or cut-down input. Cases 28 to 30 came
from a review of the plan for bootstrapped switches. Each
case below held for the
plan or the first channel, and the table gives the fix taken in this design
and the run that covers it.
A run named as pending is listed in ``signoff/pending`` until it exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The pfet follower's |Vgs| moves about three times as far as the
       nfet follower's over process and twice as far over temperature, so
       the two level shifts cancel at one corner only. Centred at tt, a
       0.2 V input at ff_hot puts the slave below what the nfet sink needs,
       and a 0.75 V input at ss_cold puts it above every ceiling.
     - high
     - A quarter-size replica pair at the 0.45 V reference sets the sink
       current of both nfet followers through a slow servo amplifier, so the
       shift is zero at mid-range at every corner. The slave window, held
       pedestal included, is 0.26 to 0.69 V at tt, 0.24 to 0.69 V at ss_cold
       and 0.29 to 0.69 V at ff_hot (extracted chain, ``buffer_tb`` at
       commit 686565e, with the reference at a quarter of vdd).
     - ``servo`` (phase margin at every corner), ``function`` and ``cal6``
       at every corner; ``slave_window`` under mismatch; ``make crossings``
       converts 0.2, 0.475 and 0.75 V at five crossing corners
       (doc/crossings.md).
   * - 2
     - At the slowest ramp the top of the range is lost at ss_cold: the
       ramp's 64 counts less the latency end below the top slave level, the
       pfet comparator pair runs out of range, an nfet slave switch nears
       threshold and the pfet follower's source loses its headroom.
     - high
     - Ramp full scale of 1.1 V nominal, a transmission gate for the slave,
       a weak-inversion lvt comparator pair with a low-Vdsat tail, the
       window's top held to 0.70 V by the servo, and a pfet follower
       sized for |Vgs| under 0.72 V at ss_cold.
     - ``function`` and ``cal6`` at ss_cold; ``slave_window``;
       ``make crossings`` (doc/crossings.md).
   * - 3
     - The first calibration formula centred the averaged calibration
       codes and a single test code alike. The average of two codes taken
       half a clock apart sits 0.25 count below the crossing, and a single
       code 0.5 count below it, so every reading was 0.25 LSB high and a
       perfect chain could read 1.0 LSB at 0.2 V.
     - high
     - V = 0.3 V + (c + 0.5 − (c̄0.3 + 0.25)) × 0.4 V / (c̄0.7 − c̄0.3),
       in ``measure/calibration.py``.
     - pytest cases with known fractional crossing times that catch a
       0.25 LSB offset; ``cal6``.
   * - 4
     - With a 30 ns strobe rising just after a clock edge, hold_request from
       a third flip-flop arrives after the strobe has fallen, so the master
       tracks again for a moment and an edge on the probed node in between
       gives a wrong code.
     - medium
     - hold_request is the gated second synchroniser stage, and the
       minimum strobe is 40 ns.
     - ``logic``: worst clock phase with a 40 ns strobe and a step on
       ``in`` after it; 40 ns strobes in ``function``.
   * - 5
     - The master's channel charge leaves through the input side. Through
       50 ohm it bumps the node by about 9 mV, and through the 1 kohm
       calibration source by about 28 mV, so calibration removes a pedestal
       that differs from the one a measurement sees.
     - medium
     - ``vcal`` is decoupled inside the calibration mux by 2 pF of
       cap_mim_m3_1.
     - ``path_check``: the master's held level at 0.5 V through ``vcal``
       and through ``in`` differ by 0.16 to 1.59 mV over the corners
       against 4.29 mV (extracted chain, ``make test``).
   * - 6
     - At a 0.9 V input, 1.62 V and −40 C the mux and master switches have
       almost no gate drive, and the pfet follower's source would have to
       sit above vdd.
     - low
     - None. The 0.9 V bandwidth row is a stretch row and gates nothing.
       A bootstrapped master gate is the way to reach it later.
     - ``track_bw_0v9`` (printed only).
   * - 7
     - At ff_hot the servo cuts the nfet follower's sink current to keep
       the shift at zero. With the follower sized for moderate inversion
       the sink falls to about 6 uA, and a 0.55 V fall of the probed node
       just before the strobe takes over 70 ns to slew onto the 1 pF slave,
       longer than the slave is given. The corner benches used DC levels
       that settle before the strobe.
     - high
     - The nfet follower is wide, so it runs near threshold, where its Vgs
       falls with temperature and process almost as fast as the pfet's.
       The servo then holds the sink at 15 uA at ff_hot, 30 uA at tt and
       195 uA at ss_cold. After ``in`` falls from 0.75 to 0.2 V
       5 ns before the strobe, the slave is within 1 mV of its final level
       63 ns after the strobe at ff_hot, 20 ns at tt and 5 ns at ss_cold
       (extracted chain, ``buffer_tb`` at commit 686565e). The crossing
       runs of an earlier design, whose reference came from a resistor,
       found 94 ns at ff, 1.62 V and 125 C, so the slave opened 120 ns
       after the strobe at the earliest (case 10). Since case 16 the
       follower and its sinks are half as wide, so the sink is half as
       large at each corner, and the slave opens 140 ns after the strobe.
       ``cal6`` holds ``in`` at the far end of the range until 5 ns before
       each test strobe.
     - ``slave_settling`` at every corner; ``cal6`` at every corner.
   * - 8
     - A strobe that stays high past done starts a second conversion of a
       stale, drooped master sample when the sequencer starts on the
       synchronised strobe level, so a slow square-wave strobe gives two
       done pulses per edge.
     - medium
     - A conversion starts only on a rising edge of the synchronised
       strobe. The strobe must be low for two clocks before the next one.
     - ``logic``: a 2 us square-wave strobe in 6-bit mode gives one done
       per rising edge.
   * - 9
     - Row 1 was sampled under mismatch at the typical corner alone, while
       the slow corner has the least gate drive on the switches.
     - medium
     - ``track_bw`` samples 30 fixed seeds at every corner.
     - ``track_bw``: 565 MHz at the worst ss_cold sample (extracted
       chain, ``make test``); ``make mc-master``, 300 samples.
   * - 10
     - Slave settling rested on a bench run by hand, and no row held it
       against the time that the sequencer gives the slave.
     - high
     - The ``settle`` bench steps ``in`` across the whole range 5 ns before
       a strobe that rises 0.2 ns before a clock edge, and runs the
       sequencer in d_cosim beside the sampler for the opening time. The
       slave settles onto the master's slowly drooping level, whose slope
       the measure takes from the master's hold node (case 17).
     - ``slave_settling``: 50.7 ns of margin at ff_hot, where the slave
       settles in 89.6 ns and opens 140.4 ns after the strobe, and
       ``slave_settling_hot`` in ``signoff/jelscope_crossings.toml``:
       16.8 ns at ff, 1.62 V and 125 C (extracted chain, ``make test``).
       The slave used to open 50 ns after the strobe, and the crossing runs
       showed that this was too short.
   * - 11
     - The path check was the difference of two single 6-bit codes, which
       cannot resolve less than a code.
     - medium
     - The ``path`` bench reads the master's held level at 0.5 V through
       ``in`` (50 ohm) and through ``vcal`` (1 kohm) in mV.
     - ``path_check``, at most a quarter of the nominal 6-bit LSB: 0.16
       to 1.59 mV over the corners (extracted chain, ``make test``).
   * - 12
     - The slave window was read off a bring-up bench at nominal devices,
       so no row held the servo offset and the replica-to-main mismatch
       against the range that the ramp and comparator convert.
     - medium
     - The ``window`` bench converts 0.2 and 0.75 V with the sampler, ramp
       and comparator under 30 mismatch samples at every corner, and
       prints the margin to the ramp's start and to the highest level that
       flips within 60 counts of the release.
     - ``slave_window``: 162 mV at the worst ss_cold sample (extracted
       chain, ``make test``).
   * - 13
     - ``input_cap`` and ``droop`` reported a passing figure from a run that
       stopped partway, from the levels or the hold window that were there.
     - medium
     - Each measure now requires every level or window that its bench
       writes and fails otherwise.
     - pytest: a sweep cut off after two levels, and a run cut off in its
       second 8-bit conversion, both fail.
   * - 14
     - The ``cal6`` tests had positive errors only, so a measure that took
       the largest signed error would have passed them, and
       ``droop_at_decision_mv`` printed 0 for a flip inside the settling
       time.
     - low
     - Tests with unequal errors of both signs in both orders. A decision
       droop that cannot be measured is left out with a note.
     - pytest: codes 10 10 34 35 4 22 30 give 7.31 LSB at 0.75 V.
   * - 15
     - The drawn master switch held 0.87 fF between ``sample`` and
       ``held``, the metal1 strips of the generator's device over its
       source and drain contacts. A 0.55 V step on ``in`` 5 ns after the
       strobe moved the slave by 4.9 mV at ff_hot, against 0.02 mV on the
       schematic. Once the master tracked again during the count, a node
       that kept switching also reached the slave through the 2.1 fF across
       its transmission gate.
     - high
     - The switch is drawn with li1-only strips, contacts over the middle
       half of its width, both ends of each strip fed and a vss strap over
       the gate: 0.18 fF. The sequencer holds the master until ``done``.
       A series pair grounded at its middle was rejected, because the
       held-side switch leaks 12.8 nA at Vgs = 0 at ff_hot.
     - ``feedthrough``: 0.93, 0.85 and 0.96 mV at tt, ss_cold and ff_hot,
       against 2 mV (extracted chain, ``make test``). The planted fault
       ``master_switch_strips`` draws the switch as the generator does by
       default and must fail the row.
   * - 16
     - The pfet follower slewed ``shift`` at 0.17 V/ns, 20 uA into about
       118 fF that is mostly the nfet follower's gate, and the sources'
       gate node ``i_pfol`` took about 10 ns to recover from each edge. A
       strobe within a few ns of an edge found the follower off or still
       settling, and its gate charge moved the hold node: the slave ended
       17 mV high with a rising edge 1 ns before the strobe at ff_hot. The
       settle and ``cal6`` steps end 5 ns before the strobe and never saw
       it.
     - high
     - The pfet follower runs at 40 uA in eight units, the nfet follower
       and its sinks are halved to two units, and 2 pF of lvt gate holds
       ``i_pfol`` to vdd. The halved sink slews the slave more slowly at
       the fast corners, so the slave opens 13 clocks after
       ``hold_request``, not 11. ``shift`` still slews at only 0.42 to
       0.44 V/ns during a rising edge at the three corners (scratch run of
       the drawn buffer's extraction), short of the 0.7 V/ns first
       budgeted, but it settles within 1.5 ns of the edge's end.
     - ``acquisition``: 1.0, 1.5 and 1.5 ns at tt, ss_cold and ff_hot,
       against 1.5 ns; the error with the strobe 1 ns after the edge is
       +0.97, +2.02 and +1.88 mV (extracted chain, ``make test``).
       ``supply_current`` rose from 117 to 128 uA at tt.
   * - 17
     - ``measure/settle.py`` fitted a free slope over the second half of
       the hold and never checked that the slave made the step, so a stuck
       slave, a slave slewing through the hold and a 3 mV tail of 150 ns
       all passed. It hid a real tail: the main sinks' gate-drain
       capacitance kicks ``vservo`` with each step of the follower, and the
       1 MHz loop restores it in about 150 ns. The margin at ff_hot was
       28.3 ns, not the 73.7 ns printed.
     - high
     - The drift is taken from the master's hold node, and the measure
       fails unless the fall ends below 0.3 V and the rise above 0.65 V.
       Halving the sinks halves the kick on ``vservo``.
     - pytest: a stuck slave and a slewing slave fail, and a 3 mV, 150 ns
       tail settles at 135.5 ns. ``slave_settling``: 50.7 ns of margin at
       ff_hot, where the fall settles in 89.6 ns and the slave opens
       140.4 ns after the strobe (extracted chain, ``make test``).
   * - 18
     - The hold followed the supply. During the hold the master's dummy was
       on with its gate at vdd, both nfet followers' drains sat on vdd, and
       vref was a quarter of vdd behind a 66 ns filter, so a 50 mV vdd step
       between the strobe and the slave's opening moved the slave by 4.5 to
       5 mV at ff_hot, faster than the 1 MHz servo could answer.
     - medium
     - The dummy's driver runs from a 0.2 pF reservoir that tracks vdd while
       the switch is on and is cut off with it, so the dummy takes back the
       charge of the supply level that the switch was sampled at, also for a
       step on the strobe itself. vref reaches the buffer through a 1 us
       filter. A 0.36 pF MIM capacitor from vdd to ``vservo`` raises the
       sinks' gates with a step by the share that the followers' drains
       need. The drain cascode of the plan was dropped, because it carries
       the slave's charging current and broke the acquisition row at ff_hot
       (doc/failures.md).
     - ``supply_step``: 1.68 and 1.67 mV at tt and ff_hot against 2 mV;
       3.77 mV at ss_cold with a 0.75 V input and a dip 10 ns before the
       slave opens, which stands in ``signoff/pending`` (extracted chain,
       ``make test``).
   * - 19
     - No bench showed the channel waking from power-up. The servo starts
       from an empty compensation capacitor, and a bench that begins at an
       operating point hides how long it takes.
     - medium
     - A transient from every node at 0 V: vdd ramps in 1 us with ``ibias``
       applied, and the datasheet gives the power-up sequence and the time
       of the first valid conversion. The sequencer's pins have their own
       supply ``vddd``.
     - ``wake_up``: the servo within 1 mV of its final level, and the first
       conversion 20 us after the ramp against one at rest
       (``wake_up_code``), at every corner (extracted chain, ``make test``).
   * - 20
     - ``inl_lsb`` used only the code edges that a sweep crossed, so an
       ideal converter that saturates at 255 from 0.6575 V printed an 8-bit
       INL of 0.060 LSB.
     - medium
     - The INL covers the whole range of 0.2 to 0.75 V. Where the codes
       stick at 0 or 255 inside it, the distance by which the range runs
       past the end code's bin on the end-point line counts as INL, and a
       sweep that does not span the range is refused.
     - pytest: the converter above gives 20.5 LSB, and one stuck at 0 is
       counted likewise.
   * - 21
     - The crossing record and the ``function`` measure gave the done
       pulses to conversions by their order. With codes 17, 30, 43 / 59,
       109, 161 and the first pulse lost, the record marked the 6-bit cell
       "30, 43, 59" as held.
     - medium
     - ``measure/function.py`` reads the strobe times from the bench's
       ``.param`` lines and gives each pulse to the conversion whose window
       holds it. A lost pulse leaves its own conversion without a code, and
       a second pulse in a window or one outside every window is an error.
     - pytest: the case above gives 5 good conversions with 0.2 V in 6-bit
       mode missing, and an extra pulse is refused.
   * - 22
     - The crossing record judged its own figures, and its ``judge``
       returned held for NaN. The mismatch record counted its own limit.
     - medium
     - ``bench/crossings.toml`` and ``bench/mc_master.toml`` hold every
       limit and budget of both records as rows, and ``make crossings`` and
       ``make mc-master`` are ``signoff run`` of them. The Python that
       follows only writes the record from signoff's table and values, with
       the status that signoff gave, and counts the yield.
     - pytest: a NaN figure is written with signoff's "missed", and a
       missing table, values file or report is an error.
   * - 23
     - ``measure/model.py`` only printed a progress line when the model's
       codes differed from its own count equation, and the figures stood.
     - medium
     - Any such code is an error that names the conversions. The model now
       places each comparator flip on the 1 ps grid and moves one that lands
       exactly on a rising clock edge 1 ps later, where the count equation
       puts it, because Icarus's event order decided that edge.
     - pytest: a code unlike its prediction is refused.
   * - 24
     - The model's fits reported no residual, so a shape that the quadratic
       ramp or the linear delay and kick cannot follow stayed unseen, and
       the comparator offset was read at 0.45 V alone while the flips at
       0.15 and 0.8 V were thrown away.
     - medium
     - The ``model`` bench prints the largest residual of every fit. The
       comparator offset is a line through the three flips, and its slope
       is a parameter of the model.
     - pytest: a bend in the sampler, a kink in the ramp and an offset that
       moves with the level.
   * - 25
     - The flow script ran ``check_setup -verbose`` but never read it, so an
       unconstrained endpoint would have passed.
     - medium
     - The script reads the section between two markers, and refuses a
       corner's slack for any problem, an unread line or a missing section.
     - pytest: an unconstrained endpoint, an empty section and a silent
       failure are refused. A scratch run of the flow on a copy of the
       constraints without output delays was refused with 12 unconstrained
       endpoints.
   * - 26
     - ``model_agree6`` compared single 6-bit codes, so one clock edge
       between the model's crossing and the transistors' flipped a code, and
       the row measured the luck of that edge more than the model.
     - medium
     - Each test level is converted in both ``ramp_half`` phases, and the
       model and transistors are compared on the calibrated reading of the
       two codes' average, in both modes. The limit stays 1 LSB.
     - pytest: half a code apart reads 0.5 LSB. ``model_agree6`` and
       ``model_agree8`` in ``make test``.
   * - 27
     - The crossing record had no rows for the edge, supply and wake-up
       rows.
     - medium
     - ``bench/crossings.toml`` holds ``acquisition``, ``feedthrough``,
       ``supply_step``, ``wake_up`` and ``wake_up_code`` at the five
       crossings.
     - ``make crossings`` (doc/crossings.md). ``acquisition`` misses at
       ss_hot and ``supply_step`` at three crossings, and both stand in
       ``signoff/pending``.
   * - 28
     - The boost capacitors are empty at power-up, because the sequencer
       reset with ``hold_request`` low and they charge only in hold, so the
       first conversion sampled through switches that were off. In a long
       idle track the boosted gates leak, and the held pedestal moves about
       0.04 mV per mV of sag.
     - high
     - The sequencer holds ``hold_request`` high through reset and for 8
       clocks after it, and accepts a strobe only after 5 more clocks. The
       boosted nodes carry small junctions, the pull-down cascode's source
       is kept at vdd in track, and the master's capacitor is 200 fF.
     - The sequencer testbench's reset cases, ``wake_up`` and
       ``wake_up_code`` from a transient with no operating point, and
       ``idle`` (50 us of idle track at ff_hot).
   * - 29
     - The boosted gate reaches about vin + vdd in track, which a single
       pull-down nfet would hold across its drain and source.
     - medium
     - Two nfets in series pull the gate down, the upper with its gate on
       vdd. Each pfet on a boosted node has its n-well on the boost
       capacitor's top plate.
     - ``stress``, every corner. It is not met: as the hold starts, the
       nfet that ties the pass pfet's gate to the bottom plate has its gate
       at vss while its drain follows the top plate, 0.41 V above vdd at
       ss_cold, and the row is pending.
   * - 30
     - A boost capacitor resized without moving its connections, a slip
       that leaves every static figure in place.
     - medium
     - The capacitor is 200 fF, about 13 times the gate load.
     - Planted fault ``tests/faults/boost_capacitor.patch``, caught by
       ``idle``.
   * - 31
     - The strobe pulled the boosted gate down one gate before the pass
       pfet's gate tie opened, so the pull-down drained the boost capacitor
       and its floating bottom plate pulled the sample node down at the
       sampling instant. At ss_cold the capacitor stayed drained through
       the next track.
     - high
     - The hold phase pulls the gate down, after the tie has opened, and
       pulls the bottom plate to vss at the same time. The bottom plate is
       tied to the input only through the late phase, which opens with the
       strobe.
     - ``path`` and ``cal6_error`` at every corner, ``aperture``, and the
       model's fitted master pedestal over the range.
