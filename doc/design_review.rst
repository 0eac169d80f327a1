Design review
=============

The plan was read by reviewers who had no part in it, each looking for one kind of failure, and
every fault below was shown with a worked case. The plan was then changed. The last column names
the bench or run that covers each case in this project, and says where that run is not built yet.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Four-input folder cells straight on the hold nodes see vd/2 per pair, so their transfer is
       11 to 16 LSB wide against a 16 LSB spacing. Folder gain at a crossing fell to 0.24 at
       100 C and the outer thresholds moved 1 to 2 LSB.
     - high
     - 28 four-input preamplifiers ahead of folders built from simple pairs. Cell width 4 to 8
       LSB and front-end gain of at least 1.5 at every corner.
     - thresholds bench at every corner; the one-folder DC sweep at ss_hot recorded in
       ``doc/frontend.rst`` before the rest was sized
   * - 2
     - Beyond full scale the guard cells keep the fine code cycling, so vd = -0.52 V read code 22
       with ovr low.
     - high
     - Range comparators on preamplifiers 0 and 64 force code 0 or 63 and set ovr. The
       p-window rule stays as a backup near the ends.
     - conv bench, levels out to ±0.8 V, every corner
   * - 3
     - The T/H went back to track while comparators were still regenerating, so a 49 MHz sample
       near code 32 read 30.
     - high
     - Track resumes only after the comparators have decided and lasts at least 2.5 ns. The model
       carries a decision time.
     - conv bench, alternating levels and a 49 MHz burst, every corner
   * - 4
     - The encoder draws nothing in d_cosim, while its flip-flops leak about 1 µA at ff_hot.
     - medium
     - The routed encoder's transistor netlist goes on vddd in the pd and power benches.
     - pd at ff_hot and power at tt, with the routed encoder's cells on vddd (the flow's netlist
       through ``make encoder_cells``)
   * - 5
     - The mismatch budget left out the folder tails and loads, which alone gave 5 mV of threshold
       spread. Yield of 28 of 30 was then near 2 %.
     - high
     - Every term budgeted and referred to vd through the preamplifier gain.
     - mc_yield, 30 samples at ss_cold
   * - 6
     - Fourteen large drains on each folder output gave a 3.1 ns time constant and 3 LSB of error
       after a 49 MHz step.
     - high
     - Small folder devices behind the preamplifiers, time constants under 1 ns.
     - conv bench's 49 MHz burst; the agreement row
   * - 7
     - At ss_cold and 0.9 V input neither device of the T/H gate conducts.
     - high
     - Input common mode raised to 1.2 V and the switch sized to conduct over the whole range.
     - track_hold bench at ss_cold (bandwidth and lag spread); conv at every corner
   * - 8
     - The agreement bench at 0.05 LSB steps needs 1,280 whole-converter conversions, 26 to 43
       CPU minutes.
     - medium
     - 1/8 LSB steps in parallel segments, planned from a timed 20-clock run.
     - the 20-clock timing in ``doc/cpu_time.rst``; the agreement bench as finding 22 planned it
       replaces the ramp, at 128 samples
   * - 9
     - A start-up circuit that senses vbn stays on in power-down and drives the mirror into the pd
       switch, hundreds of µA at ff_hot.
     - medium
     - pd disables the start-up circuit and ties the bias nets to the rails.
     - pd bench at ff_hot; startup bench after pd release at every corner
   * - 10
     - With the LSB taken as (T63 - T1)/62, a reversed threshold table negates every width and
       the LSB together, so it passes.
     - medium
     - Thresholds are read in table order. One that does not exceed its predecessor is a missing
       code, and a falling table is measured against the nominal LSB.
     - the reversed-table fault and the measurement's own tests
   * - 11
     - Guard cells left the end thresholds 0.35 to 1.1 LSB off at 100 C with the wide cells.
     - medium
     - With preamplifiers the cell is 4 to 8 LSB wide and seven cells suffice.
     - thresholds bench at ss_hot and ff_hot

Findings on the revised plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 12
     - A fixed delay back to track spans a ratio of 2.7 over the corners, so sized for ff_hot it
       ran past the next clock edge at ss_hot.
     - high
     - Track starts when all 21 comparators report done, with a timeout that still leaves 2.5 ns
       of track at ss_hot.
     - conv's near-threshold sample followed by a full-scale step at every corner, and its
       printed track width
   * - 13
     - A sample held while a 49 MHz tone slews keeps 1.7 LSB after three 1 ns poles, and direct
       and interpolated paths differ by a pole, so dynamic DNL reaches 0.6 LSB every four codes.
     - medium
     - 0.6 ns per stage, equal loads on all 28 preamplifiers, equal pole counts, and per-path
       settling in the model.
     - ``make dynamic`` (``doc/dynamic.rst``) and the SNDR row on the model's per-path settling
   * - 14
     - A 90 Ω T/H switch and its dummies put about 3 pF on the clock, and a wide final driver
       leaks 0.5 to 0.75 µA at ff_hot.
     - low
     - T/H and drivers sized first, phases parked with the large PMOS on, long final drivers.
     - power bench at tt and pd bench at ff_hot

Cases from a second review of the plan
--------------------------------------

These cases were found by reading the plan, and each was then run or checked on the design as
built.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 15
     - The plan gave no input common-mode range. A divided rail on vinp with vinn held at 1.2 V
       puts one preamplifier pair at +100 mV and the other at −100 mV at threshold 48, so the
       cell steers and its gain at the crossing falls.
     - high
     - The input common mode is specified as 1.15 V to 1.25 V, so a divided rail needs a
       differential driver. The preamplifier pairs are W=8 L=0.5 on 20 µA, sized to keep their
       gain with ±50 mV on each pair.
     - rows dnl_common_mode and missing_codes_common_mode, the threshold bench at 1.15 V and
       1.25 V at every corner; the conversion bench at the limits is not run yet
   * - 16
     - The encoder draws nothing in d_cosim, so the pd row can pass while the analog blocks
       alone use the encoder's share of the 5 µA.
     - medium
     - The routed encoder's transistor netlist goes on vddd in the pd bench, with its inputs in
       their sleep state.
     - pd at ff_hot with the routed encoder's cells on vddd, in power-down with the clock running

Findings while building
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 17
     - The encoder takes the fold position from the count of set fine bits, with fine[0]
       choosing the half. A bubble on fine[0] deep inside its run turns code 40 into 55, so
       "a single bubble costs at most one code" holds only for fine[1] to fine[15] and for
       fine[0] next to its own thresholds.
     - medium
     - none yet; a decoder that finds the 0-to-1 boundary of the cyclic code would remove it
     - the encoder testbench checks bubbles on fine[1] to fine[15] at every code and on fine[0]
       near its thresholds

Findings on the first cut
-------------------------

The first cut was read as netlists and waveforms, with a clean-clone sign-off run, a tone run
at tt with the hold nodes, ring, taps and bias saved, and timed runs of one deck under three
solver settings.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 18
     - At ss_cold and ss_hot tone samples read two codes off, always towards mid-scale. The
       held value lags the input by the T/H's time constant (110 ps at tt, about 170 ps at ss,
       1.3 to 2 LSB at the tone's steepest), and the ideal was taken at the end of track.
     - high
     - The ideal of a sample is the input at the effective sampling instant, the end of track
       less the aperture delay. The delay is fitted in the same run from the hold nodes against
       the input over the last 1.2 ns of every track phase, never from the codes.
     - conversion at every corner, which prints ``aperture_ps``; the measurement's tests with a
       known delay of either sign
   * - 19
     - The ladder's power-down switch of 90 to 106 Ω with 20 Ω reference pins made the LSB 1.5
       to 1.8 % short, and the T/H held 1 to 2 % less than its input when DC levels alternate,
       so the two nearly cancelled.
     - medium
     - Switch of about 25 Ω, the held-value loss found and shrunk, every block bench on 20 Ω
       reference sources, and a row on each part so that their product stays within 1 %.
     - rows on ``thresholds.lsb_mv`` and the T/H bench's DC gain in alternating order, every
       corner
   * - 20
     - The beta multiplier's 0.56 µm² resistor and 8 µm² reference devices gave about 6.6 % σ of
       bias current. Over 30 mismatch samples the front-end current ran from 1065 to 1485 µA and
       the least fine-signal gain fell to 1.13.
     - medium
     - Resistor of at least 20 µm², reference devices of at least 64 µm², degenerated devices
       of at least 256 µm², mirror alike.
     - ``make mc``, which prints the spread of front-end current and least gain
   * - 21
     - The wake time was counted from the code the run settles on, so a converter that wakes to
       a wrong code passed.
     - medium
     - Codes are judged against the ideal code of the held input.
     - wake at every corner; a measurement test in which the run settles on a wrong code
   * - 22
     - A ramp of 1/8 LSB steps for the agreement row is 512 whole-converter clocks, and the
       bracket rule first planned passed a model table shifted by one row.
     - high
     - Two samples a threshold at ±0.25 LSB plus one past each end, through model and
       transistors on the same sample index, with equal reference sources.
     - agree at tt; the agreement measurement's tests, one with the model's table shifted by a row
   * - 23
     - A clean-clone CI run took 33 minutes with the model, agreement, flow and layout still
       missing. A whole-converter clock cost 34 s of CPU at tt.
     - medium
     - KLU in every whole-converter deck (never in a deck that runs .noise), the conversion
       bench in four parallel segments, and a CPU-minute table.
     - ``doc/cpu_time.rst`` and the measured wall time of CI
   * - 24
     - Over 30 mismatch samples DNL reached 0.87 LSB and INL 1.69 LSB, which no locked row
       judges.
     - low
     - The README and the datasheet give the distribution of DNL, INL and the least threshold
       step over the samples.
     - ``make mc``
   * - 25
     - The pd clock gate was a NAND of clk and the inverted pd, so a release while clk was high
       sent a truncated first pulse to the encoder, the comparators and the T/H.
     - low
     - A glitch-free gate: pd re-timed by a latch that is transparent while clk is low.
     - the wake bench releases pd while clk is high at every corner, and the row
       ``gated_clock_pulse`` holds the narrowest gated clock pulse after release

Review of the track-and-hold phases
-----------------------------------

A change that gave the T/H dummies phases of their own, widened the track_b driver and resized
the comparator latch was reviewed in the same way, with the requirements and the change alone.
It was later set back, because the 128-sample ramp lost codes with it (``doc/failures.rst``),
but both faults below also hold for the present design.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 26
     - The held gain moves with the supply. With the change, the track-and-hold bench read
       0.9752 at ff, 1.62 V, 100 C against 1.0019 at ff_hot (1.98 V), and 1.0086 at tt. With
       the ladder's step the product is 1.8 % low at the first and 1.3 to 1.6 % high at the
       second.
     - high
     - None inside a transmission gate. The PMOS switch turns off near the top of the track_b
       swing when the input is near the supply, and its charge then flows back to the source.
       A constant-Vgs switch would remove this, but the specification asks for a CMOS
       transmission gate with half-size dummies. The misses are listed.
     - track_hold at every corner; ``make crossed``
   * - 27
     - The PMOS dummy turns on while its switch conducts at ff, 1.62 V, 100 C: by 36.6, 65.6
       and 111 ps at 1.25, 1.45 and 1.6 V of input with the dummies on the opposite phases,
       as in the present design, and by 5.9, 33.9 and 69.8 ps with a phase one inverter behind
       the switch's.
     - medium
     - A dummy_p three gates behind track_b, with a high-trip first stage, turned on at least
       287 ps after the switch turned off up to 1.45 V of input at tt, ss_cold, ff at
       1.62 V and 100 C, and ff at 1.98 V and 0 C, but the held gain at ff, 1.62 V, 100 C
       fell to 0.953 and rose to 1.014 at tt. The dummies stay on the opposite phases.
     - track_hold at every corner; the overlap was read in scratch copies of the bench, not
       kept

Review of the kickback compensation and the preamp neutralisation
-----------------------------------------------------------------

The capacitors from each comparator input to its clock, the preamplifier neutralisation
capacitors, the 5 × 5 µm hold capacitor and the wider comparator clock driver were reviewed
against the requirements and the change alone. The clock capacitors and the wider driver were
then taken out, because the mismatch run of the threshold bench failed with them, and the
neutralisation and the smaller hold capacitor were set back too, because without the clock
capacitors the ramp at tt lost codes with them (``doc/failures.rst``). None of the findings
below applies to the present design. They stand for the next attempt on the reset kick and the
drain overlaps. The reviewer ran single-cell decks (clock generator with the 42 capacitors on
its comparator clock, comparator kick, decision and offset, preamplifier AC, the core loaded by
16 comparators and 28 dummies), one at a time, and no whole-converter deck. Power and timeout
margins are estimates.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 28
     - While the comparators wait, clk is low and each 20 fF capacitor loads its ring node or
       preamplifier output like a capacitor to ground. With 16 comparators and 28 dummies on
       the core, the slowest fine signal's time constant went from 1.26 to 2.19 ns at ss_hot and
       from 1.09 to 1.78 ns at tt, and its error 5 ns after a large step from 0.025 to 0.051 LSB
       to 0.16 to 0.35 LSB at the slow corners, towards the previous sample. The core's own
       settling row has no comparator load and does not see it.
     - high
     - Reset the comparators when all are done, in the track phase, instead of on the rising
       clk edge, and drop the capacitors. The set-reset latches already hold the decisions. The
       capacitors are dropped. The track-phase reset is not made yet, because it changes the
       clock generator's phases and the metastability margin.
     - conversion at ss_cold and ss_hot (one tone sample still two codes off after a 0.53 V
       step); a core settling run with comparator loads is not built
   * - 29
     - The capacitor returns a fixed charge, but the kick grows with the input common mode and
       the corner. With the converter's edge the reset lift fell from 427 to 16 mV at ss_cold
       but only from 860 to 340 mV at ff_hot on a ring node, and from 901 to 474 mV on a
       preamplifier output, with a new dip of 330 to 385 mV, and the evaluation kick changed
       sign.
     - medium
     - As 28.
     - ramp at tt; conversion at every corner
   * - 30
     - At ss_cold the decision at 2 mV slowed from 1184 to 1468 ps with a ring source, and the
       coarse and range comparators finish 0.1 ns before the timeout, from 0.56 ns.
     - medium
     - As 28. The comparator bench's clock inverter should be one comparator's share of the
       real driver. The figures are with the W=2 L=0.5 latch and the capacitors.
     - comparator at ss_cold; clock_gen
   * - 31
     - A 1 × 1 µm MIM, the smallest allowed, is 2.65 fF at tt, 3.46 fF at ss and 1.98 fF at ff,
       while the drain overlap it cancels stays between 1.8 and 2.1 fF. The slow corners are
       over-neutralised by up to 75 %, and the common-mode coupling from the preamplifier
       outputs into each hold node doubles (59 to 115 to 160 fF over 28 preamplifiers).
     - medium
     - An off NMOS of W=4 L=0.5 per side, drain and source on the other output, whose overlap
       tracks the input device's at every corner. Not tried yet.
     - conversion at tt and ff_hot; the ramp at tt
   * - 32
     - By estimate the clock generator draws 1.28 mW at tt against 0.84 mW, beyond the budget
       line of 1.0 mW for comparators and clocks. The power bench read 5.41 mW in all
       (``signoff sim`` at tt) against the 7 mW row.
     - low
     - None needed for the row. As 28 would take the capacitors off the clock.
     - power
   * - 33
     - A 1 % mismatch between a comparator's two kickback capacitors moves its offset by
       2.6 mV at ss_cold, and any 0.2 fF of clk coupling that differs between the inputs in
       layout adds 2.6 mV. The review read the model's σ as 0.15 % a capacitor. The model
       gives 2.8 % over the square root of the area in µm², 0.93 % for 3 × 3 µm, and the
       mismatch run then failed with the capacitors (``doc/failures.rst``).
     - low at the review, high as run
     - Route clk symmetrically past both inputs, or as 28.
     - mismatch run of the threshold bench (its offset search does not include the layout)

Review of the comparator input preamplifier and the neutralisers
----------------------------------------------------------------

A reviewer with no part in the change was given the requirements and the change alone (the
comparator's input preamplifier and latch, the dummies, the preamplifiers' neutralisers, the
5 × 5 µm hold capacitor and the clock generator's bench with comparators on its clock) and
asked to break it. Each finding below was shown with a run, made with ``signoff sim`` on the
project or on a copy of it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 34
     - The threshold bench's offset search took a decision every 3 ns and changed the inputs
       1 ns before each evaluation, about 1.6 time constants of the new preamplifier. Eight
       comparators with known offsets from −7.3 to 11.3 mV read −7.97 to 16.03 mV at ss_cold,
       six of them wrong by up to 4.7 mV, and the 480 offsets of the mismatch run took 17
       values, the search's own step boundaries. With a 10 ns clock every offset was read
       within 0.08 mV. The old comparator erred by up to 1.3 mV on the 3 ns clock.
     - high
     - The search now takes a decision every 6 ns and leaves 4 ns, six time constants at
       ss_hot, between the new input and the evaluation.
     - mismatch run of the threshold bench at ss_cold (``make mc``), mc_yield
   * - 35
     - No bench measured the held value's move or the ring against its DC value, so the
       1.9 mV limit was unproven. A copy of the conversion deck read 1.69 mV at ss_hot
       (5.75 mV before the change) and 1.75 mV at ss_cold over ten samples, about 10 % inside
       the limit.
     - medium
     - The pairs of samples and the two rows ``hold_droop`` and ``dynamic_error`` in the
       conversion bench, at reltol 1e-4 with bypass off. The clean-clone sign-off run of
       b90f1b8 read at most 1.043 mV (ss_cold) and 0.093 LSB (ss_hot).
     - conv at every corner
   * - 36
     - The comparator preamplifier adds a pole of 627 ps at ss_cold and 659 ps at ss_hot
       against the 0.6 ns per stage of the settling budget, its biased input and the
       neutralisers slow each front-end preamplifier from 0.72 to 0.88 ns at ss_cold, and the
       core settling bench, from which the model takes its settling, had no comparator load.
     - medium
     - The model now takes its settling from a bench of the core with a comparator input
       stage on every ring pair and preamplifier output (``bench/ring_tau.sp``): 1.38 ns at
       tt against 0.49 ns for the core alone, which the core's own row still judges. The
       model's SNDR at ss_hot fell from 37.4 to 34.6 dB, inside the 33 dB row and under the
       35 dB stretch row. The settling budget is not met, as before the change.
     - sndr at every corner; the dynamic-error row; the core's ``fine_tau`` row
   * - 37
     - The 23 dummies are biased like the comparators' preamplifiers, so 44 stages draw
       20 µA each and power at tt rose from 5.32 to 6.68 mW against the 7 mW row, beyond the
       0.8 mW budget line.
     - medium
     - None yet. Equal loads on the 28 preamplifiers need a biased dummy. The margin is
       0.32 mW.
     - power at tt
   * - 38
     - At the lowest ring common mode (0.95 V at ss_hot) the comparator noise estimate reads
       496.8 µV against 500 µV; the bench runs at 1.2 V (482.6 µV).
     - medium to low
     - None yet. The margin is noted in the README's comparator row.
     - comparator at ss_hot with ``--at vcm=0.95``
   * - 39
     - The common-mode kick still reaches the input: 59 mV single-ended through 2 kΩ at
       evaluation and 25 mV at reset, against 369 mV before; the differential kick fell from
       93.7 to 3.7 mV.
     - low to medium
     - None. Whether the common-mode residue moves the ring differentials is what the
       dynamic-error row measures.
     - conv at every corner (``dynamic_error``)
   * - 40
     - The start-up bench loads vbn with 168 tail units; the design now has 256. With 256 the
       bias settled in 75.3 ns at ss_cold and 82.2 ns at ff_hot, against 100 ns.
     - low
     - None yet for the bench; the wake bench runs the whole converter with every tail.
     - wake at every corner
   * - 41
     - In the clock generator's bench the done path and the timeout return to track within
       30 ps of each other at every corner, so the row's margin comes from the timeout, and a
       reset at the timeout would cut off near-threshold decisions at ss_cold.
     - low
     - The comparators are not reset at the timeout. The reset in the track phase was not
       built, since the dynamic error is within its row without it (0.093 LSB at ss_hot). The
       row holds the timeout cycle at 2.82 ns at ss_cold.
     - clock_gen at every corner (``timeout_track_width``)
   * - 42
     - The held gain moved further out at ff_hot (1.0076 against 1.0059) and the lag spread
       is 26.14 ps at ss_cold. The pending list still named rows that the change now meets.
     - low
     - The pending lines carry the new figures; rows now met are removed.
     - track_hold at every corner; the sign-off run's pending check
