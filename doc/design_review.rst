Design review
=============

The table keeps every failing case found in a review of the amplifier, its severity, the fix and the test or
run that covers it. Rows R1 to R12 come from the review of the plan before any design work. Rows R13 to R15
come from a second reading of the plan and the specification, in which nothing was simulated. A row whose
part is not built yet names the stage that will cover it, and its rule is kept in the row until then.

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
     - open: amplifier sizing (headroom test at ff, 100 °C) and the goal ``op.margin_mv`` at all 15 points
   * - R2
     - With the chopper static, ``CHp`` does nothing, so the PMOS sources' 1/f noise counts in full and the
       total reaches 164 to 241 nV/rtHz against 100.
     - high
     - Noise budget per device from ``sid`` and ``sfl``. PMOS sources are series stacks, L of 40 um or more
       and over 200 um² each, with 400 nA a side in the pair.
     - open: amplifier sizing (budget against ``.noise``) and the row ``noise_1k`` at ss and ff, 100 °C
   * - R3
     - The pseudo-resistor spans 1e13 Ω cold to 7e9 Ω hot while the pair's gate leakage flows through it.
       Hot, the static high-pass corner rises to kHz. Cold, the summing node drops by 0.2 to 0.4 V.
     - high
     - Pair device and element chosen together by a recorded study (leakage-tracking gate-biased element or
       a thick-oxide pair). Gain taken at the peak of the response. Tables record gate current.
     - open: amplifier sizing (study in the amplifier notes), ``op.vsum_mv`` and ``ac.fhp_hz`` at ss 0 °C
       and ff 100 °C
   * - R4
     - The feedback take-off lay inside the flat cell, so no bench could break the loop of the extracted
       netlist for the phase-margin row or the ``miller_removed`` fault.
     - high
     - Feedback pins ``fbp`` and ``fbn`` joined to the outputs by every bench but the loop bench.
     - open: netlist stage (ports) and the loop bench on the extracted netlist
   * - R5
     - Starting the chop bench from the static phase-A point stores the pair's offset on the summing nodes,
       where it leaks away over seconds, so a 3 ms window sees an auto-zeroed amplifier.
     - medium
     - The bench forces the summing nodes equal at the operating point and prints a second window as
       ``settle_uv``.
     - open: testbenches (one Monte Carlo sample from both starts, compared in a test)
   * - R6
     - The ripple estimate Vos·2π·GBW/(4·fchop) is half the true π·GBW·Vos/fchop peak to peak.
     - medium
     - Budget uses π·GBW·Vos/fchop and bounds GBW to 150 to 250 kHz.
     - open: testbenches, goal ``chop.ripple_mvpp`` (listed in ``signoff/pending``)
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
     - step timer in ``.ci/run`` (built with the first cells)
   * - R9
     - One 5 um reference width misses narrow-width effects of −30 % to +46 % in ID/W, and the pair, the
       PMOS sources and a hot cascode lie outside the planned grid.
     - high
     - Finger widths of 1, 2, 5 and 10 um as table axes, L to 10 um plus series stacks to 60 um, VSB to
       1.0 V, and a named error off the grid.
     - The tables have these axes and raise ``OffGridError`` off the grid (``tests/test_lut.py``), and
       ``make lutcheck`` holds them to ngspice within 5 % at all 15 points. The sizer's check is still open
       (``gilt:sizer:opcheck``). The layout generators refuse widths below the kit minimum and off the
       5 nm grid (``tests/test_layout.py``).
   * - R10
     - From a dead supply the summing nodes charge only through the pseudo-resistors, taking 0.14 s at tt and
       up to 9.6 s at ss, 0 °C.
     - medium
     - ``rst`` closes T-switches from the summing nodes to ``vcm``. Their middle node stays on ``vcm`` while
       open.
     - open: startup bench, goal ``startup.startup_us`` (listed in ``signoff/pending``)
   * - R11
     - A second-stage pole above 3·GBW cannot be met at 150 nA and 1.15 pF, and is not needed because the
       loop crosses over at 2 to 4 kHz.
     - low
     - Non-dominant poles above three times the loop crossover.
     - open: loop bench, ``loop.pm_deg`` and ``loop.cm_pm_deg``
   * - R12
     - The paper's 1.06 MΩ is one input's impedance, while the differential figure is about 2.1 MΩ.
     - low
     - ``zin_mohm`` is one input's impedance to AC ground with the other input held.
     - open: AC bench, compared with 1/(2π·10 kHz·Cin)
   * - R13
     - The CMFB senses the outputs inside the block, so a common-mode probe at ``fbp`` and ``fbn`` leaves the
       CMFB loop closed and measures only the weak path through Cfb. The goal ``cm_pm_deg`` then reports no
       crossover or a meaningless margin, while the real CMFB loop drives over 400 um² of PMOS gate.
     - high
     - The CMFB senses ``fbp`` and ``fbn``, not ``outp`` and ``outn``, so the probe breaks the whole
       common-mode loop. A loop gain with no crossover is a failed measurement, not a pass.
     - not built yet: amplifier netlist and loop bench. Listed as ``chopamp:goals:loop.cm_pm_deg``.
   * - R14
     - With ``rst`` high the summing nodes are clamped and the loop is open, so second-stage mismatch drives
       the outputs apart. On release Cfb holds that difference, which acts as a pair offset of several mV
       and gives ripple well above 100 mVpp until the pseudo-resistors bleed it off over 0.1 to 10 s. A
       startup bench without mismatch cannot see this.
     - medium
     - Reset also shorts ``outp`` to ``outn`` and releases the summing-node switches first. The startup bench
       runs with mismatch and ends ``startup_us`` only when the ripple is within its goal too.
     - not built yet: amplifier netlist and startup bench. Listed as ``chopamp:goals:startup.startup_us``.
   * - R15
     - Pseudo-resistor mismatch under hot gate leakage leaves a summing-node difference that the chopper
       turns into an offset of a few mV and a ripple above 100 mVpp. It builds up over tens of milliseconds,
       so a 3 ms chop bench that starts from equal summing nodes, and a nominal run with no mismatch, both
       miss it.
     - medium
     - ``chop.ripple_mvpp`` is judged over the Monte Carlo samples, each started from its long-term chopped
       state (summing-node difference set so that the mean current into each node over a clock period is
       zero).
     - not built yet: chop bench. Listed as ``chopamp:goals:chop.ripple_mvpp``.
