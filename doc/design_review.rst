Design review
=============

The table keeps every failing case found in a review of the amplifier, its severity, the fix and the test or
run that covers it. Rows R1 to R12 come from the review of the plan before any design work. Rows R13 to R15
come from a second reading of the plan and the specification, in which nothing was simulated. Rows R16 to
R19 were found while taking the first sized netlist to its operating point, and rows R20 to R27 by a fresh
review of the first design's departures from the plan, which simulated every case but R24 on the netlist. Rows R28
and R29 were found while building the chop bench. Rows R30 to R41 come from a line-by-line reading of the
benches and checks against the project's rules, with probes on the netlist; the sign error of R35 and the
period count of R40 were found while writing the tests for them. Rows R42 to R47 come from a check of the
lookup tables and the sizer at 80 random bias points off the grid against single-device ngspice runs, and
the widest-first choice of R45 was found while writing the test of its warning. Rows R48 to R54 are the
findings on the first design that led to the second, measured with decks kept outside the project and
restated here with the second design's fix. Rows R55 to R62 were found while sizing the second design and
taking it through the benches at all 15 points, and rows R63 to R70 by one fresh review of the second
design, which worked every case with its own ngspice decks on the netlist. A row whose part is not built yet names
the stage that will cover it, and its rule is kept in the row until then.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With the summing nodes at 0.6 V the NMOS pair needs only 0.08 to 0.23 V of VGS, so the tail wastes
       about 0.3 V and the stack has 6 to 25 mV of margin at tt, 27 °C and none at ff, 100 °C.
     - high
     - ``vcm`` near 0.35 V from a replica of pair and tail. The sizing code sums VDSsat plus 50 mV for every
       device of the stack at every corner and temperature.
     - ``make sizes`` sums every margin at all 15 points (18.2 mV at worst on paper, MNCp at ss, 100 °C, in
       the CI run of commit 7f15962), and ``tests/test_amp.py`` holds the table margins to the settled netlist within 30 mV at
       tt, 27 °C. The same test at ff, 100 °C is a listed miss. The op bench's ``margin_mv`` is judged by
       the headroom goal at all 15 points: 10.1 to 62.4 mV in the designed state and −183 to −210 mV in
       the second DC state in the CI run of commit 7f15962 (``signoff/pending``).
   * - R2
     - With the chopper static, ``CHp`` does nothing, so the PMOS sources' 1/f noise counts in full and the
       total reaches 164 to 241 nV/rtHz against 100.
     - high
     - Noise budget per device from ``sid`` and ``sfl``. PMOS sources are series stacks, L of 40 um or more
       and over 200 um² each, with 400 nA a side in the pair.
     - The budget is computed per device (83.1 nV/rtHz on paper at ss, 100 °C, the CI run of commit 7f15962). The PMOS sources
       are 9 units of 2 um by 60 um (1080 um² a side). The comparison of the budget with ``.noise`` in
       ``tests/test_amp.py`` is a listed miss (78 nV/rtHz against 67 at tt, 27 °C, see R33). The noise bench
       gives 66 to 122 nV/rtHz at 0 and 27 °C and 134 to 315 nV/rtHz at 100 °C in the designed state
       (the CI run of commit 7f15962), so the row ``noise_1k`` is pending.
   * - R3
     - The pseudo-resistor spans 1e13 Ω cold to 7e9 Ω hot while the pair's gate leakage flows through it.
       Hot, the static high-pass corner rises to kHz. Cold, the summing node drops by 0.2 to 0.4 V.
     - high
     - Pair device and element chosen together by a recorded study (leakage-tracking gate-biased element or
       a thick-oxide pair). Gain taken at the peak of the response. Tables record gate current.
     - The study in the amplifier notes (``make study``) chose the thin-oxide pair with per-side
       leakage-tracking pseudo-resistors. The netlist misses the corner at 100 °C (see R18): ``ac.fhp_hz``
       is 14 to 791 Hz at 0 and 27 °C and 1.0 to 4.0 kHz at 100 °C, and ``op.vsum_mv`` lies between −102 and
       +37 mV in the designed state (the CI run of commit 7f15962). Both figures are held to a second calculation (R35).
   * - R4
     - The feedback take-off lay inside the flat cell, so no bench could break the loop of the extracted
       netlist for the phase-margin row or the ``miller_removed`` fault.
     - high
     - Feedback pins ``fbp`` and ``fbn`` joined to the outputs by every bench but the loop bench.
     - The netlist has the ports (``design/chopamp.spice``), and the loop bench injects at them on the
       schematic. The extracted netlist does not exist yet (``gilt:layout:chopamp``).
   * - R5
     - Starting the chop bench from the static phase-A point stores the pair's offset on the summing nodes,
       where it leaks away over seconds, so a 3 ms window sees an auto-zeroed amplifier.
     - medium
     - The bench forces the summing nodes equal at the operating point and prints a second window as
       ``settle_uv``.
     - The chop bench starts from the amplifier's own reset instead (R28) and prints ``settle_uv``. The two
       starts were compared for seeds 1 and 2 at tt, 27 °C in runs outside CI (``chop`` and ``chop_phase_a``, offsets
       within 1 uV, doc/benches.md). No test compares them, because each pair of runs costs about 70 s.
   * - R6
     - The ripple estimate Vos·2π·GBW/(4·fchop) is half the true π·GBW·Vos/fchop peak to peak.
     - medium
     - Budget uses π·GBW·Vos/fchop and bounds GBW to 150 to 250 kHz.
     - the budget's ripple column (``make sizes``); the chop bench's ``ripple_mvpp``, goal listed in
       ``signoff/pending`` (R15); ``tests/test_bench.py`` holds the ripple of a planted 1 mV pair offset to
       the formula (R32)
   * - R7
     - A 20 s chopped transient of the transistor netlist takes 9 to 15 hours, past both the run limit and
       CI's 60 minutes.
     - high
     - trnoise sources sized from ``.noise`` of the extracted netlist drive a reduced model with the same
       chopper positions, and its static case must match ``.noise`` within 1 dB.
     - open: chopped-noise bench (stretch row, ``gilt:stretch:chopped_noise``)
   * - R8
     - On 2 cores the planned CI steps add up to about 115 minutes.
     - high
     - CI prints each step's minutes, the MIM unit is chosen for extraction time, and Monte Carlo length and
       fault builds are shortened first.
     - ``.ci/run`` prints the minutes of every step from the step lines that make prints (35.4 minutes in
       all on eight cores in the CI run of commit 7f15962, 21.8 of them in signoff). The two-core column of
       README.md is an estimate, not a measurement.
   * - R9
     - One 5 um reference width misses narrow-width effects of −30 % to +46 % in ID/W, and the pair, the
       PMOS sources and a hot cascode lie outside the planned grid.
     - high
     - Finger widths of 1, 2, 5 and 10 um as table axes, L to 10 um plus series stacks to 60 um, VSB to
       1.0 V, and a named error off the grid.
     - The tables have these axes and raise ``OffGridError`` off the grid (``tests/test_lut.py``), and
       ``make lutcheck`` holds them to ngspice within 5 % at all 15 points. ``make opcheck`` holds 81 sized
       devices to single-device ``.op`` runs in 146 comparisons, none over 5 % (worst gm −1.21 %, the CI run of commit 7f15962).
       The layout generators refuse widths below the kit minimum and off the 5 nm grid, with a case one
       grid step past each rule (``tests/test_layout.py``).
   * - R10
     - From a dead supply the summing nodes charge only through the pseudo-resistors, taking 0.14 s at tt and
       up to 9.6 s at ss, 0 °C.
     - medium
     - ``rst`` closes T-switches from the summing nodes to ``vcm``. Their middle node stays on ``vcm`` while
       open.
     - The T-switches are in the netlist. The startup bench gives 112 to 229 us at 0 and 27 °C, but 1270 to
       2804 us at 100 °C and no value at ff, 100 °C (the CI run of commit 7f15962); the goal ``startup_time`` is in
       ``signoff/pending``.
   * - R11
     - A second-stage pole above 3·GBW cannot be met at 150 nA and 1.15 pF, and is not needed because the
       loop crosses over at 2 to 4 kHz.
     - low
     - Non-dominant poles above three times the loop crossover.
     - the loop bench: the differential loop crosses over at 1.7 to 2.2 kHz in the designed state at 0 and
       27 °C, and at 1.9 to 4.2 kHz at 100 °C (the CI run of commit 7f15962)
   * - R12
     - The paper's 1.06 MΩ is one input's impedance, while the differential figure is about 2.1 MΩ.
     - low
     - ``zin_mohm`` is one input's impedance to AC ground with the other input held.
     - the AC bench prints one input's impedance, 5.4 to 29.0 MΩ at 14 points (the CI run of commit
       7f15962), and ``tests/test_bench_hand.py`` holds it to a 10 kHz transient within 2 % (R34).
       1/(2π·10 kHz·Cin) = 1.06 MΩ is only its lower bound, because the summing node moves at 10 kHz.
   * - R13
     - The CMFB senses the outputs inside the block, so a common-mode probe at ``fbp`` and ``fbn`` leaves the
       CMFB loop closed and measures only the weak path through Cfb. The goal ``cm_pm_deg`` then reports no
       crossover or a meaningless margin, while the real CMFB loop drives over 400 um² of PMOS gate.
     - high
     - The CMFB senses ``fbp`` and ``fbn``, not ``outp`` and ``outn``, so the probe breaks the whole
       common-mode loop. A loop gain with no crossover is a failed measurement, not a pass.
     - fixed in the netlist: the CMFB senses ``fbp`` and ``fbn``. The loop bench gives ``cm_pm_deg`` at 13
       points (39.0° at ff, 27 °C to 107° at ss, 100 °C in the designed state, and 203° at ss, 0 °C in the
       second DC state, the CI run of commit 7f15962) and fails where no loop gain crosses
       over; the crossover rule is in ``gilt.benchpost.loop`` with its tests, and the common-mode margin is
       held to a loaded open-loop ``.ac`` in ``tests/test_bench_hand.py`` (R35).
   * - R14
     - With ``rst`` high the summing nodes are clamped and the loop is open, so second-stage mismatch drives
       the outputs apart. On release Cfb holds that difference, which acts as a pair offset of several mV
       and gives ripple well above 100 mVpp until the pseudo-resistors bleed it off over 0.1 to 10 s. A
       startup bench without mismatch cannot see this.
     - medium
     - Reset also shorts ``outp`` to ``outn`` and releases the summing-node switches first. The startup bench
       runs with mismatch and ends ``startup_us`` only when the ripple is within its goal too.
     - fixed in the netlist: reset shorts the outputs, cuts the feedback network from them and releases the
       summing nodes two inverter delays before the outputs. The startup bench runs without mismatch, so
       the ripple part of this case is not checked (``chopamp:goals:spec.startup_time.schematic``).
   * - R15
     - Pseudo-resistor mismatch under hot gate leakage leaves a summing-node difference that the chopper
       turns into an offset of a few mV and a ripple above 100 mVpp. It builds up over tens of milliseconds,
       so a 3 ms chop bench that starts from equal summing nodes, and a nominal run with no mismatch, both
       miss it.
     - medium
     - ``chop.ripple_mvpp`` is judged over the Monte Carlo samples, each started from its long-term chopped
       state (summing-node difference set so that the mean current into each node over a clock period is
       zero).
     - open: the chop bench judges the ripple from reset over 40 samples at tt (10 of 120 over 100 mVpp in
       the CI run of commit 7f15962); the long-term chopped state is not simulated. Listed as
       ``chopamp:goals:spec.ripple.schematic``.
   * - R16
     - The amplifier has a second DC state, with both outputs at ground, the pseudo-resistors off, the
       summing nodes floating low and the tail starved. A plain ``.op`` of the closed loop finds it at every
       corner.
     - high
     - Reset at power-up, and every DC analysis started from a state settled from reset (``.nodeset`` from a
       transient).
     - ``make ampcheck``: at tt, 27 °C the ``.op`` lands on the settled state. At ss, 0 °C and ff, 100 °C it
       still lands in the second state, which ``tests/cases/ampcheck_misses.csv`` lists (item ``op``, R36).
       The benches do not yet fail there (``gilt:bench:second_state``). With mismatch, the static ``.ac`` of five of 40 samples at
       tt, 0 °C lands in a state with a gain of −23 dB, even when seeded from the sample's own chopped
       state; the chop bench therefore divides by the gain of the point without mismatch.
   * - R17
     - A CMFB that drives the gates of the long PMOS sources sees a mirror pole of 10 to 50 kHz and rang at
       11 to 15 kHz in transient, with the outputs swinging 0.25 to 0.52 V.
     - high
     - The CMFB steers 180 nA of the tail through a short NMOS mirror, and its sensing pairs run in moderate
       inversion to keep the common-mode crossover low.
     - ``make ampcheck`` (no ringing in the settled state at tt, 27 °C and ss, 0 °C) and the loop bench's
       ``cm_pm_deg``: 74.3° at tt, 27 °C, 39.0 and 41.4° at ff, 27 and 0 °C (the CI run of commit 7f15962)
   * - R18
     - At 100 °C the bias diode of each pseudo-resistor passes less than its own zero-VSG leakage, works in
       triode, and leaves the pseudo-resistor's saturation current far above the pair's leakage. At tt,
       100 °C the pseudo-resistor shows 14 nS at 5 pA, the static high-pass corner lands near 15 kHz and the
       gain at 1 kHz drops to 17 dB.
     - high
     - open (attempt 1 of the summing node). A bias diode with a much lower zero-VSG current is needed.
     - ``.noise`` at tt, 100 °C in the amplifier notes; rows ``gain`` and ``noise_1k`` stay pending.
   * - R19
     - At ff, 100 °C the amplifier settles after reset about 0.1 V above ``vcm`` and then runs apart in
       differential mode within 5 ms. Separately, the PMOS mirror gates on ``bp`` leak a few nA there and pull
       the PMOS currents about 10 % low.
     - high
     - The PMOS reference runs at two units. The differential runaway is open.
     - ``make ampcheck`` (listed misses in ``tests/cases/ampcheck_misses.csv``).
   * - R20
     - At 100 °C the CMFB runs out of range: the output common mode settles 31 to 38 mV above ``vcm`` at tt, sf
       and fs and 87 mV above it at ff, the summing nodes follow, and the pair's margin falls to 14 to 20 mV,
       against 85 mV in the budget. MTX (L = 4 um) does not turn off at ``bcm`` of 43 mV.
     - high
     - open: more CMFB gain and range, with a steered current that can reach zero, and the tail headroom
       budgeted from the simulated summing-node level.
     - ``make ampcheck`` and the ``op`` bench at 100 °C
   * - R21
     - A 0.2 V, 1 ms dip on both inputs latches the amplifier into the second DC state of R16; only ``rst``
       gets it out. Once the tail leaves saturation the path through Cfb is positive feedback.
     - high
     - open: a detector that asserts reset when the output common mode or the tail falls too low, or a clamp
       on the summing nodes.
     - open: a common-mode input-step case for the startup bench
   * - R22
     - The pseudo-resistor is one-sided: its gate bias follows the feedback node only while current flows
       towards the summing node. The high-pass corner depends on the signal (a 3 mV step decays in about
       0.3 ms), the small-signal corner at tt, 27 °C is 100 to 150 Hz instead of 7 Hz, and a chopped output
       pumps the summing node down by 17 to 104 mV for 50 to 150 mV at the output.
     - high
     - open: a symmetric element, with a gate bias that can both sink and source current.
     - the ``ac`` bench (``fhp_hz`` of 123 Hz at tt, 27 °C); a large-signal and a chopped DC case are open
   * - R23
     - The common-mode loop rings at ff, 0 °C (ζ ≈ 0.28, about 30° against the 45° goal). MZ with its gate on
       ``vss`` runs from 0.56 to 4.1 MΩ over corners, so Rz·gm2 runs from 0.2 to 1.8.
     - medium
     - open: bias MZ from a replica of M2 or size it for Rz ≥ 1/gm2 at ff, 100 °C.
     - the ``loop`` bench, goal ``cm_pm_deg`` (81° at tt, 27 °C)
   * - R24
     - At 100 °C the pseudo-resistor's own current noise, √(4kTG) with the 14 nS of R18, gives about
       255 nV/rtHz at the input. The budget counts only 2qIg. This case was reasoned, not simulated.
     - high
     - open: budget the element as √(4kTG) with G from simulation, and keep G below 0.5 nS at 100 °C.
     - the ``noise`` bench: 235 nV/rtHz at tt, 100 °C
   * - R25
     - Every transient with the 10 kHz clock stops with a time step too small at node ``ibias`` at a clock
       edge, after 0.4 to 9.6 ms. Gear, gmin up to 1e-12, reltol 1e-4, slower edges and a capacitor on
       ``ibias`` did not help. It completes only with ``CHin`` static. With the chop bench built, 8 of 9
       mismatch runs at tt (3 samples at 0, 27 and 100 °C) stopped the same way, at a clock edge between
       32 ns and 2.6 ms, and so did the nominal run at tt, 27 °C started from reset. We also tried
       edges of 10 ns to 1 us, maximum steps of 1, 0.5 and 0.25 us, trap, ``maxord=2``, ``itl4=1000``,
       abstol 1e-10 to 1e-14, vntol 1e-5, chgtol 1e-16, ``rshunt=1e15`` and 10 pF on ``ibias``. None
       completed all three failing decks. A shunt capacitance of 1 fF on every node (``cshunt``) let about
       half of the failing decks complete, and any one chopper held static let a failing deck complete.
     - medium
     - worked round, cause open: the chop bench runs a deck that stops on a time step again with the next
       of five settings (1 fF with a 1 us step, then 0.5 us, 10 fF with 1 us and 0.5 us, 100 fF with 1 us)
       and names the settings that completed. 100 fF is about a fifth of the first stage's output node.
       The cause is not found.
     - the ``chop`` bench: all 120 runs completed in the CI run of commit 7f15962, 92 with 1 fF, 21 with 10 fF and 7 with
       100 fF; ``tests/test_bench.py`` for the order of the settings
   * - R26
     - A 10 mV differential step held for 1 ms starts a limit cycle near 5 kHz with the outputs swinging
       0.35 to 1.2 V, still running 5 ms after the input returns. The 3 and 5 mV steps recover.
     - high
     - open: the fix for R22 should stop the pumping; recovery from a saturating input must be checked at
       every corner.
     - open: a recovery case for the startup bench
   * - R27
     - ``gilt.amp.check`` looked for roles that the design no longer had, so MPF, MTX and the CMFB devices
       were never checked for saturation.
     - low
     - fixed: the roles follow the design, and a listed role that matches no device fails.
     - ``tests/test_amp.py`` (a role that matches no device)
   * - R28
     - The first chop bench started the chopped transient with ``uic`` from the settled node voltages.
       ngspice then started the first stage above the supply, the summing nodes ran 290 mV apart, the
       first stage clipped and the bench printed a ripple of 1107 mVpp at tt, 27 °C with an offset near
       zero. Held with ``.ic`` while the point was solved, it gave 0.58 mVpp, but the held outputs left
       the Miller nodes near ground and the mismatch runs stopped.
     - high
     - fixed: the bench starts from the amplifier's own reset, released 25 us into a clock that runs from
       the first instant, and writes the summing nodes beside the outputs for inspection.
     - the ``chop`` bench at tt: 0.006 mVpp at 0 °C and 1.11 mVpp at 100 °C (nominal, ``python -m gilt.bench chop``)
   * - R29
     - The cascodes sit outside ``CHd`` and ``CHp``, so their mismatch is not chopped. With 18 um by 1 um
       cascodes the residual offset had a σ of 32 to 36 uV over 40 samples at tt, and |mean| + 3σ of
       117 uV at 27 °C, over the 100 uV row.
     - high
     - fixed: cascodes of 36 um by 2 um (four times the area, the same W/L); σ fell to 15 to 17 uV over
       9 samples. The cost is headroom at ss, 100 °C (18.2 mV on paper, against 40.4 mV).
     - the ``chop`` bench and the offset row on the schematic; the mismatch-group runs in the amplifier
       notes (Residual offset)
   * - R30
     - The op bench and ampcheck added the 45 nA bias to ``-i(vdd)``, which already holds it because the
       benches feed ``ibias`` from ``vdd``: 1.448 uA reported against 1.403 uA drawn at tt, 27 °C. The test
       against the budget allowed 10 %, so it could not see 45 nA.
     - medium
     - fixed: counted once in both.
     - ``tests/test_bench.py`` holds ``idd_ua`` to the sum of the drain currents of every device on ``vdd``
       plus the bias, from the same ``.op``, within 10 nA (1.40291 against 1.40230 uA at tt, 27 °C);
       ``tests/test_ampcheck.py``
   * - R31
     - ``settle_time`` returned 0 for a record with no sample after the start, and a short passing time for an
       output that falls to ground and stays there. The start-up bench took the mean of the last 0.5 ms as
       the final value, so it timed a dead amplifier as settled.
     - medium
     - fixed: a record that ends before the release of reset, or holds a value that is not finite, fails;
       the start-up bench fails unless the last 0.5 ms lies within 40 mV of the designed state (output and
       summing-node common mode at ``vcm``, differential output at zero).
     - ``tests/test_bench.py`` (limits at ±39 and ±41 mV, a record at ground, a record ending before the
       release); ``tests/test_bench_hand.py`` holds ``startup_us`` to ngspice's own ``meas`` within 1.5 us
       (156.5 against 156.2 us at tt, 27 °C). At ff, 100 °C the bench now fails on the runaway of R19.
   * - R32
     - ``offset_uv``, ``settle_uv`` and ``ripple_mvpp`` of the chop bench were compared with nothing at a
       design point, so a division by twice the gain, or by the gain in dB, passed every test.
     - medium
     - fixed: the chop bench takes a differential DC input, and a test applies 50 uV to the nominal amplifier.
       A second test plants a 1 mV source at one pair gate after the release of reset and holds the ripple
       to π·GBW·Vos/fchop with GBW = gm1/(2π·Cc) from the ``.op``.
     - ``tests/test_bench.py``: 49.745 uV for 50 uV (within 2.5 uV); 51.9 mVpp against 68.1 mVpp (within
       0.6 to 1.0 of the formula, which ignores the loop's own correction). A planted division by twice the
       gain gave 24.9 uV, by the gain in dB 124.6 uV; both were caught.
   * - R33
     - The noise row's figure was compared with nothing: the only comparison was a strict xfail of the sizing
       budget against a different deck.
     - high
     - fixed: ``gilt.amp.noisecalc`` sums the noise of every differential device from the ``.op``'s gm, sid
       and sfl, the input chopper's 4kTR and the noise of every current into the summing nodes, referred to
       the input through (Cin + Cfb + Cpair)/Cin.
     - ``tests/test_noisecalc.py``: 77.59 from the sum against 77.84 nV/rtHz from the noise bench at tt, 27 °C,
       phase a (within 3 %). The summing node gives 40.2 nV/rtHz of it, 17.4 from the pair's gate current and
       36.2 from the pseudo-resistor, whose noise is 4.55 times 2qI of its net current: with 22 mV across it,
       it carries 2.46 times that current forward and back, and the model gives about 1.85 times shot noise
       on that. The budget's 67 nV/rtHz stays a listed miss in
       ``tests/test_amp.py``.
   * - R34
     - ``zin_mohm`` was held to a window of 1.06 to 11 MΩ, which takes half or twice the true figure.
     - low
     - fixed: compared with a second simulation, a 0.1 mV, 10 kHz sine in ``.tran`` with the current through
       a sense source in series with ``inp``.
     - ``tests/test_bench_hand.py``: 9.0008 against 9.0007 MΩ at tt, 27 °C, phase a (within 2 %)
   * - R35
     - ``cm_pm_deg``, ``vsum_mv``, ``fhp_hz`` and ``startup_us`` had no second calculation. Adding one for
       ``cm_pm_deg`` showed that the loop bench took the current-injection ratio with the wrong sign (the
       return current is −i(vx)): the common-mode loop gain was still 0.87 at 1 MHz and the bench gave 80.4°
       at 10.9 kHz where a loaded open-loop ``.ac`` gives 74.6° at 11.7 kHz. The differential figure was
       84.7° against 83.7°. Every margin that signoff judged before this fix came from the wrong sign.
     - high
     - fixed: the sign is turned, and each figure has a second calculation.
     - ``tests/test_bench_hand.py`` at tt, 27 °C: the common-mode margin against a loaded open-loop ``.ac``
       within 1.5°; ``vsum_mv`` (−20.90 mV) against the output common mode less the drop across the
       pseudo-resistors within 0.02 mV; ``fhp_hz`` (123.6 Hz) against 1/(2π·R·Cfb) from the element's
       conductance in the ``.op`` within 3 %; ``startup_us`` as in R31
   * - R36
     - ``make ampcheck`` exited 0 when the ``.op`` solved from the settled state landed in the second DC state
       (ss, 0 °C, outputs at 29 uV) and printed "listed miss" for a case that no list held.
     - medium
     - fixed: each point has an item ``op`` that fails when the ``.op`` moves a checked node by more than
       40 mV from the settled state, unless ``tests/cases/ampcheck_misses.csv`` lists it. A listed row under
       which nothing fails is stale and fails too. A missing or garbled list fails.
     - ``tests/test_ampcheck.py`` (each limit just inside and just past, the largest drift in both orders, a
       missing node, garbled and missing lists); ``make ampcheck`` lists ``op`` at ss, 0 °C and ff, 100 °C
   * - R37
     - The settled-state cache in ``build/settle`` was keyed on the header, the netlist and the clock, not
       on the deck, so a changed reset timing reused an old state.
     - medium
     - fixed: the key hashes every attempt's whole deck with its included files read in, the kit's ngspice
       files and the code that writes the ``.nodeset`` line.
     - ``tests/test_bench.py`` (a changed ``RESET_END_US`` settles again)
   * - R38
     - A missing ``fhp_hz`` became a note, so the AC bench passed without the figure it exists to make.
     - low
     - fixed: the sweep starts at 0.1 mHz and the bench fails when the gain has no lower −3 dB point.
     - ``tests/test_bench.py``
   * - R39
     - pytest printed only "2 xfailed", so the reasons of the listed misses never reached the CI log. Several
       rows of ``signoff/pending`` were false, and the unbuilt parts of the specification (router, layout of
       ``chopamp``, capacitor arrays, shield, LEF, benches after extraction) and the listed misses of
       ``make lutcheck`` and ``make ampcheck`` had no row.
     - medium
     - fixed: ``make test`` runs pytest with ``-rxX``; every pending row is rewritten from the CI run, and each
       unbuilt part and each kind of listed miss has a row of our own.
     - ``signoff/pending``, printed by ``.ci/run``
   * - R40
     - Tests that could not fail: the sizer's gm against gm/ID times ID, the EKV formula evaluated in the
       test, a NamedTuple against its own fields. Limits without a case just past them: the sizer's 5 %
       rounding, ``size_switch``'s least width, the NaN rule of the cross-checks, the peak pick, the
       whole-period tolerance and the MOS rule checks. ``flagged()`` re-judged the headroom goal, and a
       layout test re-checked connectivity that LVS checks. One new case showed that the chopped gain's
       period count used a looser slack than the window it then read, so a record just short of k periods
       failed instead of being measured over k − 1.
     - low
     - fixed: each test asserts a value that the product computes, each limit has a case on both sides,
       the two re-checks are removed, and the period count uses the window's slack.
     - ``tests/test_sizer.py``, ``tests/test_lut.py``, ``tests/test_benchpost.py``, ``tests/test_bench.py``,
       ``tests/test_layout.py``
   * - R41
     - On a fresh clone ``make test`` failed because ``.venv`` did not exist, and README's set-up took four
       commands.
     - low
     - fixed: ``make all`` and ``make test`` create and fill ``.venv`` on first use, and ``.ci/run`` calls
       exactly these two commands.
     - ``.ci/run`` on a clean clone
   * - R42
     - A lookup between 0 and 50 mV of VDS interpolated the logarithm of ID towards the floor of the
       VDS = 0 step and returned about 1e-20 A where ngspice gives up to 1.05 uA (NMOS, sf, 100 °C, 2 um by
       0.2 um, VGS 0.378 V, VDS 22 mV).
     - medium
     - fixed: a request with VDS above zero and below the table's lowest step above zero raises
       ``OffGridError``; VDS = 0 itself stays for switches.
     - ``tests/test_lut.py`` (synthetic tables just below 50 mV and at it, and the point above on the tables)
   * - R43
     - Between the VDS steps of 50 and 100 mV the log interpolation missed the knee out of triode by up to
       6.6 % on ID, 8 % on gm and 15 % on sfl (PMOS, fs, 27 °C, 1 um by 4 um, VGS 0.556 V, VSB 0.924 V), while
       both steps were within 2.4 %.
     - medium
     - fixed: the VDS axis takes 25 mV steps from 50 to 300 mV (30 steps in all, 25 % more table time).
     - ``tests/test_lut.py`` (the point at 62.5 and 75 mV within 5 % of ngspice; −3.1 and −1.1 % on ID in single-device
       runs of the same deck on the tables of commit 4b013a3);
       ``make lutcheck``'s random points, of which none misses ID or gm by more than 5 %
   * - R44
     - The nodal combination of a stack's segments leaves out the gate and junction currents that leak at
       its inner nodes, so a 40 um PMOS stack at 0.79 nA had 3.3 pS of gds in the table against 6.2 pS in
       ``.ac``, the 60 um PMOS stack of the cross-check missed gds by 9 to 18 % at 100 °C, and a random
       60 um stack at 4.2 nA by 77 %. The model's gds output also leaves out these currents in a single
       device.
     - high
     - fixed: the stored gds is the second-order slope of the drain terminal current along VDS wherever the
       slopes on either side differ by at most 0.4 of their mean, and the channel's gds near the knee.
     - ``tests/test_lut.py`` (the slope on unequal steps, the curvature limit on both sides, the knee, and the
       0.79 nA stack within 10 % of ``.ac``, +6.5 % in a single-device run on the tables of
       commit 4b013a3); ``make lutcheck`` compares gds at every point
   * - R45
     - The sizer rounded to whole fingers without a word, so a request for gm/ID 12.23 came back at 14.77.
       Writing the test showed that where no width rounded within 5 %, the choice fell to the widest width
       and not to the least rounding as documented (a p_strong_short case moved gm/ID by 32 %).
     - medium
     - fixed: past 5 % the least rounding wins, and a result more than 5 % from the gm/ID asked carries a
       ``warning`` in its record, raises ``RoundingWarning`` and is printed by ``make opcheck``.
     - ``tests/test_sizer.py`` (the warning just inside and past 5 % both ways, in the record and the
       output, the least rounding in both orders of the widths)
   * - R46
     - A table that opened but held negated currents returned ID = 1e-30 A, and one with a reversed VGS axis
       failed with an error that did not name the table as bad.
     - low
     - fixed: every table is checked when loaded: its device, corner and temperature, rising axes, and
       quantities that are finite, not negative and above zero wherever VDS is.
     - ``tests/test_lut.py`` (negated currents, a reversed axis, a zero current, another corner's table)
   * - R47
     - ``make lutcheck`` ran only at fixed points, mostly on or near the grid, compared no gds, read a
       missing list of misses as empty and kept listed rows that no longer failed.
     - medium
     - fixed: 8 random points off the grid for every device, corner and temperature (seed 1211, VDS from
       50 mV, 1 nA or more), gds at every point, a missing list fails and a stale listed row fails.
     - ``tests/test_lutcheck.py``; ``make lutcheck``: 2520 comparisons, 19 listed misses
   * - R48
     - The thin-oxide pair draws 1.2 to 12.9 pA of gate current a side at its bias (tt 4.1 pA at 27 °C, ff
       12.9 pA), while ``make study`` reported 0.15 to 0.45 pA, because it measured the device away from
       its real gate and drain levels. The study chose the thin pair on that figure.
     - high
     - fixed: the second design has a thick-oxide pair (``sg13_hv_nmos``), and the study measures every
       current on the summing node with each device at its real bias, drain included, thin and thick side
       by side at all 15 points.
     - ``tests/test_study.py`` (the thin pair's gate current at tt, 27 °C within 10 % of 4.12 pA);
       ``make study``
   * - R49
     - A diode-like element that carries the thin pair's current has at most n·UT/I of resistance, so the
       static high-pass corner is 42 to 356 Hz at best, and a linear element within 50 mV fails at 11 of
       15 points.
     - high
     - fixed: with the thick pair the pseudo-resistor rests near VDS = 0; with halves of 60 um the study
       finds its drop at 0.2 to 12.6 mV and its corner at 0.01 to 33 Hz.
     - ``make study``; ``ac.fhp_hz`` at 15 points
   * - R50
     - The summing-node current adds 40 nV/rtHz at tt, 27 °C that the budget left out (77.8 nV/rtHz from
       ``.noise`` against 66.7 from the budget).
     - high
     - fixed: the budget carries the shot noise of the pair's gate current and the thermal noise of the
       pseudo-resistors at rest, scaled from a characterised 1 um stack by W/L.
     - ``tests/test_amp.py`` (the budget against ``.noise`` within 10 % at tt, 27 °C and at ss, 100 °C,
       the budget's worst point)
   * - R51
     - With the thick pair ``vcm`` rises to 0.6 to 0.8 V, where the first design's PMOS sensing pairs have
       no room.
     - high
     - fixed: NMOS sensing pairs on a shared tail, their reference current folded by a PMOS mirror onto the
       tail's CMFB part.
     - ``loop.cm_pm_deg`` and the designed-state check of every bench at 15 points
   * - R52
     - The first stage's output window at 100 °C is 204 to 210 mV wide against a second-stage VSG spread of
       98 to 118 mV, so a 1 um by 40 um second stage misses the 50 mV margin by about 4 mV at ff.
     - medium
     - open: the table budget gives the PMOS cascode 9.8 mV at ff, 100 °C with a 1 um by 40 um second
       stage. A 1 um by 60 um one holds ``o1`` within 20 mV over temperature but moves the worst margin to
       the NMOS cascode at ss, 100 °C (31 mV) and cost common-mode phase margin, so 1 um by 40 um was kept.
     - ``op.margin_mv`` and the headroom goal at 15 points (listed in ``signoff/pending``)
   * - R53
     - NMOS-only reset switches pass 0.8 to 0.9 V with 0.9 Mohm to 1.1 Gohm at ss, 0 °C and leave the
       summing nodes 86 mV short of ``vcm`` after 1 ms.
     - medium
     - fixed: transmission gates with the PMOS well on ``vcm``; on the summing nodes thick oxide (26 to
       72 kohm closed).
     - the start-up bench's ``release_mv`` (summing nodes within 5 mV of ``vcm`` as reset is released)
   * - R54
     - With a 900 nA tail the thick pair's first stage alone gives 97 to 100 nV/rtHz at ss, 100 °C; the
       8-finger pair of 10 um by 10 um with a 990 nA tail gave 94.3 nV/rtHz there.
     - high
     - fixed: a 990 nA tail, PMOS sources at VSDsat of about 0.26 V, and a pair of 20 fingers of 10 um by
       4 um (gm/ID 22.2 at ss, 100 °C); the budget gives 84.8 nV/rtHz at ss, 100 °C.
     - ``noise.vn1k_nv`` at 15 points
   * - R55
     - A thin-oxide reset gate on the summing node tunnels 5 to 580 fA into it with its gates off, which
       the pseudo-resistor, at 1e13 ohm or more when cold, turns into a summing node 53 mV above ``vcm``
       at tt, 27 °C and 154 mV at sf, 0 °C.
     - high
     - fixed: the summing-node reset gates are thick oxide; the node current is then the NMOS drain
       junction, 0.1 to 6 fA.
     - ``make study``; ``op.vsum_mv``
   * - R56
     - The replica's 45 nA charges ``vcm`` with both summing nodes on it (about 33 pF) and reaches 0.8 V only
       after about 600 us at ss, 0 °C, so a 300 us reset leaves the summing nodes at 0.5 V and the amplifier
       settles in the second DC state.
     - high
     - worked round: the benches hold ``rst`` for 1 ms, which the tag's power-up reset must match. A
       faster ``vcm`` in reset is open.
     - the start-up bench (``release_mv``) at 15 points
   * - R57
     - From the settled state ``.op`` failed at 7 of 15 points, because the pseudo-resistors leave the
       summing nodes and their middle nodes with 1e-14 S or less when cold; gmin and source stepping failed
       and the transient fallback ended in the second DC state.
     - high
     - fixed in the benches: noiseless 10 Gohm with a 1e15 H choke from each of these nodes to ``vcm``,
       which holds the DC level that reset gives and is open above 2 uHz. The benches fail on a transient
       fallback.
     - every bench's designed-state check, ``tests/test_bench.py``
   * - R58
     - With the CMFB steering 8 units of the tail through a 1:16 mirror, the common-mode loop crossed over
       at 24 to 42 kHz, near the second stage's pole, with −15° of phase margin at sf, 100 °C; at ss, 0 °C the
       common mode oscillated after reset. The PMOS sources lose up to 10 % to gate leakage at ff, 100 °C,
       which ran the CMFB out of range there.
     - high
     - fixed: a 1:6 mirror of 1 um by 10 um devices and the PMOS reference at two units. The common-mode
       margin stays under the 45° goal at ff (see ``signoff/pending``).
     - ``loop.cm_pm_deg`` at 15 points
   * - R59
     - Feeding the PMOS reference only from the sparse follower leaves the bias with a state without
       current, which it left only after 800 us at ss, 0 °C.
     - medium
     - fixed: ``MB1`` from ``ibias`` carries one unit of the reference.
     - the start-up bench at 15 points
   * - R60
     - A pseudo-resistor half of 30 um written as one device lies outside the thin-oxide model's 0.13 to
       10 um.
     - medium
     - fixed: the netlist writes every device longer than 10 um as 10 um segments.
     - ``tests/test_netlist.py``
   * - R61
     - The kit's ``sg13_hv_nmos`` has no gate tunnelling (its tunnelling parameters are zero), so the thick
       pair's gate current is not modelled, and the figure of 0.15 to 7 fA in the plan cannot be checked.
     - low
     - noted: the study finds the node current in the reset NMOS's drain junction (0.1 to 6 fA, out of the
       node), and the budget takes the pair's gate current from the tables, which hold zero.
     - ``tests/test_lut.py`` (the hv gate current against a direct ``.op``)
   * - R62
     - The op, ac, noise and loop benches printed figures of the second DC state or of ngspice's transient
       fallback, which they did not tell from the designed state.
     - high
     - fixed: every analysis prints the state it used and fails outside the designed state (outputs, summing
       nodes and feedback pins within 40 mV of ``vcm``) or on a failed ``.op``.
     - ``tests/test_bench.py``
   * - R63
     - The benches held the summing nodes to ``vcm`` through 10 Gohm, stronger than the pseudo-resistors
       (6.7e12 ohm at tt, 27 °C), while the real element pulls them to the outputs, which the CMFB left 24 to
       34 mV below ``vcm``. Without the hold the op bench failed its own state check at ss, 100 °C (outputs
       41 mV low) and the tail's margin fell from 56 to 30 mV; with it, four of four mismatch seeds there
       failed, because the hold opened the element's DC feedback.
     - high
     - fixed: the holds sit across each pseudo-resistor (summing and middle node to the feedback node), and
       the CMFB mirror is 1:7, centred between the cold points and ff, 100 °C.
     - the designed-state check of every bench at 15 points
   * - R64
     - With the hold, a plain ``.op`` without a guess landed in the designed state at tt, 27 °C and ss,
       100 °C; without it, in the second DC state at tt, ss and ff, 100 °C. A test of one operating state
       run with the hold could pass with no fix.
     - high
     - open for the next issue: its test of one state runs without the hold or with the hold across the
       element.
     - a plain ``.op`` at 15 points (next issue)
   * - R65
     - A 5 mV differential input moves the output common mode by −224 mV (8 mV: −344 mV, one output at
       6 mV) with third harmonics of −46 and −31 dB at tt, 27 °C, because the CMFB's sensing pairs are in
       weak inversion and linear over about ±70 mV; two tails did not help.
     - medium
     - open: average the outputs through matched elements before one sensing pair against ``vcm``.
     - a swing bench at 3 and 8 mV (not written; ``gilt:bench:swing`` in ``signoff/pending``)
   * - R66
     - With one anti-series pair of 0.15 um by 30 um halves the high-pass corner reached 61.7 Hz at ff,
       100 °C, against 32 Hz in the plan; the budget's element, scaled from a 1 um finger, read 1.8 times too
       little conductance there.
     - medium
     - fixed: halves of 60 um (six 10 um segments); the study finds 33 Hz at ff, 100 °C. The budget's
       scaling is kept, with its error written beside it.
     - ``ac.fhp_hz`` at 15 points; ``make study``
   * - R67
     - The chop bench checked no state: its initial ``.op`` at ff, 0 °C fell back to a transient and the
       outputs started at 1.06 to 1.19 V, and a sample ending with both outputs low would report an offset
       near zero. Transients still stop on a time step at node ``ibias`` (the start-up at ss, 0 °C needs
       10 fF).
     - medium
     - fixed for the state: the chop bench judges the mean of its last chopper period against the
       designed state. The time-step stops are open (next issues).
     - ``tests/test_bench.py`` (a run ending with the outputs low fails)
   * - R68
     - The input impedance is 4.5 to 14.4 Mohm against 1.06 Mohm by 1/(2π·f·Cin), because at 10 kHz the loop
       no longer holds the summing node; a check against that hand figure (R12) would fail.
     - low
     - noted: ``zin_mohm`` is held against a transient with a 10 kHz sine at the same point instead.
     - ``tests/test_bench_hand.py``
   * - R69
     - With a choke of 1e15 H the hold's admittance at 0.1 mHz was as large as the cold element's, so the
       high-pass corner at ss, 0 °C (0.011 Hz) was partly the bench's.
     - low
     - fixed: 1e20 H in the small-signal benches; a transient keeps 1e15 H, because 1e20 H stops it at its
       first steps.
     - ``ac.fhp_hz`` at the cold points
   * - R70
     - The budget's summing-node current is exactly zero: the thick-oxide tables hold no gate current and
       the reset switches' junction current is not counted.
     - low
     - noted: the study carries it (0.1 to 6.3 fA); its shot noise lies far under a nV/rtHz.
     - ``make study``
   * - R71
     - The documents took ``inpair`` for the amplifier's pair, stated no output load behind the margins and
       left the common-mode step of R21 out of the open items.
     - low
     - fixed in README and the notes.
     - none (documents)
