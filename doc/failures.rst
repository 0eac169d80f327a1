Design failures
===============

Each failure met while building the converter, with its cause and the fix that was made.

Comparator
----------

Hysteresis of more than 2 mV
   A NAND latch wired straight onto the StrongARM outputs loaded them differently with the
   stored state, so a ±2 mV decision repeated the previous one. The latch is now driven through
   inverters, and it is a NOR latch on the inverted outputs.

Offset σ of 5.3 mV
   Most of it came from minimum-length cross-coupled devices, because the integration gain is
   low. They were lengthened to 0.5 µm and the input pair became 16/0.5, which gave 3.4 mV.

Noise of 0.62 mV rms
   A 6/0.4 input pair with a short integration time. The wider pair brought the estimate to
   0.31 to 0.43 mV.

Leakage of 0.52 µA per comparator in reset at ff_hot
   Minimum-length PMOS devices in the logic leak about 75 nA/µm at fast, 100 C, which would have
   put 11 µA on the power-down current. They are now 0.2 to 0.3 µm long, about 1 nA a comparator.
   The slower decision that followed was mostly recovered with wider done-gate PMOS devices.

Offset search of 210 s
   Two 10 ns clocks in every search step. Each step now takes one decision from the reset
   operating point, about 18 s for sixteen comparators.

Encoder cosimulation
--------------------

Shared library under the wrong name
   vlnggen names its library after the first source ending in ``.v``, and an option placed after
   the script name broke its argument parsing. The build links the wrapper under a ``.v`` name
   and calls ``ngspice --``.

Track-and-hold, clocks and bias
-------------------------------

Bias mirror starved
   A pfet_01v8 of W=8 L=1 gives only 11 µA at 1.2 V of gate drive at tt, so vbp sat at 0.19 V.
   The mirror now uses low-Vt PMOS devices of W=16 L=1.

T/H lag spread of 25.4 ps at ss_cold
   A 200 fF hold capacitor behind the switch gave 1.03 GHz and too much lag spread over the input
   range. A 100 fF MIM gives 1.22 GHz and 20.7 ps.

Pedestal read as zero
   The bench put the differential offset in the DC value of its sources, which a transient
   ignores. It now sits in the offset of the sine.

Clock generator drew 23 µA in power-down
   The bench kept pulsing the done inputs while pd was high. Done sources now stay low in
   power-down, as comparators in reset do.

Hold edge 537 ps after clk
   The hold gate pulled up through two stacked 0.25 µm PMOS devices and came after the latch
   reset. Forcing ``go`` high in power-down made it a two-input NAND with one PMOS on the clock,
   289 ps after clk.

Clock generator leakage
   A 0.15 µm PMOS leaks about 96 nA/µm at ff_hot. Every PMOS in the clock generator is 0.25 µm
   long, which gives 55 nA in power-down.

Broken start-up copy still passed
   A scratch copy of the bias with its start-up disabled kept the name ``bias``, and the
   sign-off command simulated the project's own cell in its place. A copy under test must carry
   a name of its own.

Ladder LSB 1.5 to 1.8 % short
   The 40 µm power-down PMOS at refp was 90 to 106 Ω in series with the 20 Ω reference pins.
   It is now 160 µm, 23 to 27 Ω, and leaks 8 nA from refp in power-down at ss, 100 C.

Held value 1 to 2 % low
   The PMOS switch and its dummy switch on opposite phases, so the charge left on the hold
   node depends on the skew between track and track_b. The held gain moves 0.15 to 0.3 % per
   ps of skew and differs by corner even at zero skew. A PMOS dummy trimmed below half size
   (58 µm for a 120 µm switch) gave 0.991 (ss_cold) to 1.016 (ff_hot) in a clean-clone
   sign-off run, but see the next note. Matched driver edges are still needed.

Ramp missed codes with the trimmed dummy
   With the 58 µm dummy the 128-sample ramp at tt never showed codes 43 and 60 (clean-clone
   sign-off run), and the first cut's 100/50 switch and dummy with the new ladder missed 3
   codes (``signoff sim`` of the ramp). A 120 µm switch with a half-size 60 µm dummy showed every
   code, so the dummy is back at half size.

Held gain followed the dummy timing and the driver edge
   With each dummy on the opposite switch phase, a dummy can turn on while its switch still
   conducts and take part of its charge from the input, more at ff than at ss, and the held
   gain in alternating order runs from 0.983 (ss_cold) to 1.006 (ff_hot). Three attempts were
   made on it (``signoff sim`` of the track-and-hold bench or of copies of it), and each was
   set back.

   #. Each dummy on a phase of its own, an inverter on its switch's phase, with a 1.6 times
      wider track_b driver (192/38 µm), whose faster edge leaves more of the switch charge on
      the hold node: 1.0014 at ss_cold, 0.9903 at ss_hot, 1.0086 at tt and 1.0019 at
      ff_hot, but 0.975 at ff, 1.62 V, 100 C, because at a high input the PMOS switch turns
      off only near the top of the track_b swing. With the faster comparator latch below as
      well, the conversion bench read 1 sample at ss_cold and 2 at ss_hot two codes off. On
      its own the change cost the 128-sample ramp at tt code 16.
   #. The same with dummy_p three gates behind track_b, clear of the switch at every corner:
      0.953 at ff, 1.62 V, 100 C and 1.014 at tt.
   #. A larger hold capacitor (MIM 12 × 12 µm) brought ss_cold and ff_hot within 0.3 % of each
      other but cut the bandwidth to 0.81 GHz at ss_cold, and a 160 µm switch to win it back
      gave 0.88 GHz and a gain of 0.982.

   The switch's channel charge is near half the hold node's capacitance at 0.95 V on ss, 0 C,
   by an estimate from the bandwidth runs, so a change of a few per cent in how it splits
   moves the gain by about 1 %. The row stays listed in ``signoff/pending``.

Lumped preamp load hid the held-value loss
   The track-and-hold bench's ideal, simultaneous phases and lumped preamp gates gave a held
   value 1.5 % high. The bench now clocks the pair with the clock generator into the 28
   preamplifiers on the ladder.

Wider NMOS switch lowered the bandwidth
   At W=60 the NMOS switch is nearly off at ss, 0 C and only added capacitance: 0.90 GHz
   against 0.96. Only the PMOS width helps there.

Bench figures lost after destroy
   Vectors made with ``let`` inside a transient plot were deleted with it. They are now created
   before the first analysis.

T/H bandwidth 0.93 GHz at ss_cold
   The preamplifier input devices grew from W=4 to W=8 for tail headroom, which doubled the
   gates on each hold node. Widening the switch and its dummies by 1.6 times (PMOS W=160,
   NMOS W=32) gave 1.04 GHz and a lag spread of 21.5 ps at ss_cold, but with it the 128-sample
   ramp at tt never showed code 11 (codes 10, 10, 10, 12), where it had shown every code with
   the smaller switch. The larger switch injects more charge, and its pedestal of 9 to 15 mV
   grows with the input. The smaller switch stays, and the bandwidth and lag-spread rows stand
   open until the switch, its dummies and the hold capacitor are sized together.

Bias tail current moved with the corner
   A reference of four long devices (W=6 L=2.7) met the matching area but moved the tail
   current by −15 % at ss_cold and +23 % at ff_hot, because it does not track the W=2 L=1 tails.
   Strings of W=8 L=1 devices still lost 8 % at ss_cold. The reference is now 16 strings of two
   W=2 L=1 devices, within 3 % of the first cut's tail current at every corner.

Bias settled too slowly
   With four times the gate area on vbn and the first cut's start-up, vbn took 91 to 150 ns to
   settle within 1 % after release. The first cut itself needed 99 to 102 ns at ss once the
   start-up bench carried the converter's 168 tail gates instead of 120. The reference side now
   carries three times the degenerated current through a 3:1 mirror, and a longer start-up sense
   device keeps injecting until vbn is near its final value: 43 to 75 ns.

Larger bias mirror failed to start
   Mirror devices of 144 µm² brought the tail σ to 1.8 %, but vbp settled too slowly and the
   start-up bench read ``started`` = 0 at three corners. Devices of 75 µm² give 2.3 %.

Clock-gate latch drew 0.9 µA in power-down
   Clocked-inverter latches needed an inverted clock, whose inverter switched with the running
   clock while pd was high (0.91 µA at tt against 0.053 µA). Set-reset latches whose outputs
   stay still in power-down replaced them.

Comparator runt at power-down entry
   An enable cleared directly by pd cut the last gated high phase short, giving a 0.27 ns
   comparator clock pulse. The enable is now cleared only while the gated clock is low, and the
   comparator clock and the return to track are enabled by a second latch at the next rising
   edge.

Power-down current of 1.15 µA with the glitch-free gate
   The power-down bench held pd high from the start, and from the operating point the clock
   gate's latches could start set and pass the first clocks. Their settling fell inside the
   averaging window (2.2 µA over 55 to 105 ns, 0.62 µA over 205 to 255 ns at ff_hot, in a copy
   of the bench), where the first cut's NAND gate had read 0.10 µA. The bench now converts until
   52 ns, enters power-down from operation and averages 20 clocks after 100 ns asleep: 0.58 µA.

Comparator slowest at cold
   The decision row was set at ss_hot, where the comparator decides in 897 ps at 2 mV, but the
   crossed-corner runs found 1277 ps at slow process, 1.62 V and 0 C, and the locked ss_cold
   corner gives the same. The row now holds at ss_cold too. The cross-coupled devices are
   W=2 L=0.5 and regenerate with a time constant near 190 ps there. At W=4 L=0.3 the
   comparator decided in 772 ps at ss_cold and 707 ps at ss_hot (``signoff sim`` of the
   comparator bench), but the 128-sample ramp at tt then never showed codes 7 and 11 (see
   "Ramp codes lost to small timing changes"), so the latch is back at W=2 L=0.5 and the
   row is listed. W=3 L=0.4 gave 998 ps and W=4 L=0.4 1015 ps. With the preamplifier
   neutralisation the W=4 L=0.3 latch cost the ramp codes 7 and 60, and with the kick
   compensation it failed the mismatch run (see "Comparator reset kick on the ring").
   Behind the input preamplifier (gain 3.4 to 3.8), whose load keeps the latch's kick off the
   ring and which divides the latch's offset, the W=4 L=0.3 cross-coupled pairs and a W=8
   L=0.3 latch input pair decide in 617 ps at ss_cold and 530 ps at ss_hot, and the ramp at tt
   shows every code (``signoff sim`` of the comparator and ramp benches).

Noise estimate of a two-stage comparator
   The estimate integrated the input-referred noise of the latch pair up to 1/(2 t), t being
   the integration time. Behind the preamplifier the integration time fell to 38 to 54 ps, and
   the input-referred density of the latch, divided by a preamplifier gain that falls above
   300 MHz, gave 1.4 to 1.6 mV. The bench now integrates the output noise of the linearised
   preamplifier and latch pair over the same window and refers it to the input through their
   low-frequency gain: 403 µV at ss_cold and 483 µV at ss_hot.

Comparator kick on the ring at the evaluation
   Before the comparators had input preamplifiers, a sample held 3.4 mV below threshold 33 at
   tt saw fine signal 1 go from −8.0 mV just before the evaluation edge to −0.2 mV 100 ps later
   and +2.0 mV 200 ps later, and was read above the threshold. With the preamplifiers, the
   pair samples held 3.4 mV above threshold 33 (15.92 mV) in a copy of the conversion deck at
   tt (samples 30 to 33, ring written out, reltol 1e-4 with bypass off) saw fine signal 1 go
   from 9.33 to 9.90 and 10.13 mV after a sample 0.2 V above, and from 8.73 to 9.36 and 9.64 mV
   after one 0.2 V below: under 0.9 mV through the evaluation, and 0.6 mV apart with the
   previous sample. The held differential moved by at most 0.39 mV from 0.3 ns after the hold
   edge to the evaluation over those samples.

Comparator input stage as a load on the ring
   The first cut of the comparator's input preamplifier had a W=16 L=0.5 pair, biased all the
   time. The StrongARM pair it replaced had sat in reset with its tail off through the settling
   phase, about 15 fF on each ring node, while the biased pair loaded every ring node and,
   through the dummies, every preamplifier output with about 50 fF. A copy of the conversion
   deck at ss_cold that wrote the ring and the preamplifier outputs out (``ngspice`` on the
   run folder of ``signoff sim`` of the conversion bench, samples 31 to 39) showed the fine
   signals still moving by 10 to 14 mV/ns at the evaluation, 4.5 ns after the hold edge, and
   settling with a time constant near 2 ns, while the held differential moved by at most
   2.1 mV and the ladder taps by 0.3 mV in the last nanosecond. Tone samples 35 to 39 read two
   codes towards the previous sample (5 misses, against 4 before the preamplifier). The pair
   is now W=8 L=0.4 with W=4 L=0.15 neutralisers, which gave no miss at ss_cold and ss_hot and
   every ramp code at tt (``signoff sim`` of the conversion and ramp benches).

Neutralisers on the hold node cost bandwidth
   The off NMOS neutralisers on the 28 preamplifiers' held inputs add gate area to each hold
   node. At W=4 L=0.5 the track-and-hold bench at ss_cold read a bandwidth of 0.904 GHz and a
   held gain of 0.9955, at W=4 L=0.15 0.945 GHz and 0.9917, against 1.02 GHz and 0.9829
   without them. The hold capacitor went from 7 × 7 to 5 × 5 µm, which gave 1.005 GHz, a lag
   spread of 26.14 ps and a held gain of 0.9847 (``signoff sim`` of the track-and-hold bench).
   The bandwidth row is met and the held gain is listed, about where it was before.

Front end
---------

Cells too wide
   With W=2 L=0.5 folder pairs and a preamplifier gain of 1.3, cells were about 14 LSB wide and
   the folder swung only ±58 mV. W=4 L=0.5 folder pairs and more preamplifier gain fixed it.

Folder output common mode of 0.99 V at ss_hot
   A folder pair whose gate sat at vdda was near triode. A resistor shared by both preamplifier
   loads now holds a steered output 0.1 V below vdda.

Preamplifier pole at 0.85 ns
   The comparator input on every preamplifier output slowed it. Two current units per pair and
   lower loads brought it to 0.65 ns at tt, for twice the preamplifier power.

Preamplifier tails at 0.21 to 0.24 V at ss_cold
   After the current was doubled, W=4 input devices needed too much gate drive. W=8 L=0.5 gives
   0.27 V.

Ring loading halved the folder gain
   Ring segments of 2 kΩ gave a fine-signal slope of 1.30 at tt. 5 kΩ segments fixed it at a
   cost of about 0.1 ns.

Preamplifier load mismatch of 2.9 mV
   res_high_po_0p35 loads were too small in area. res_high_po_0p69 gives about 1.2 mV.

Ladder switch dropped 19 mV
   A 20 µm PMOS at refp shrank the LSB to 12.06 mV. It is now 40 µm.

Crossing count broke at ff_hot
   Fine signal 11 crossed zero once more near k = −5 inside the sweep, which shifted every later
   crossing. Each threshold is now searched from 8 LSB below its nominal value.

Folding core layout
-------------------

Folder outputs four times slower than the schematic
   The first floor plan put each folder pair's four pieces across the whole row, with a
   folder's outp and outn on adjacent tracks, so every output ran the row width in all seven
   rows and carried 130 fF (fine-signal time constant 1.0 ns at tt). Outputs in ring order on
   narrow tracks gave 68 to 87 fF and 0.65 to 0.77 ns, still over the 0.6 ns budget at three
   corners, and with that core the conversion bench read 10 samples two or three codes towards
   mid-scale at ss_cold, against 3 with the schematic core in the same tree. Each pair is now one compact ABBA group, the four folders' groups
   stand side by side in every row, and each output has one m4 bus up the height at the edge
   of its group, with groups 1 and 3 flipped so that neighbouring buses carry outputs 45° apart
   on the ring: 30 to 34 fF and 0.44 to 0.57 ns.

Compact groups alone missed the budget
   With the buses 3.2 µm apart on m3 the time constant was 0.622 ns at ss_hot, because coupling
   between opposite outputs counts twice. The bus placement above fixed it. Folding the ring
   into two rows removed 5 fF of capacitance to ground from each output and barely helped.

Open outputs after the move to m4
   A via3 drawn at the 0.2 µm cut size gives no cut, because Magic expects the contact drawn at
   0.32 µm, and lone m3 pads of 0.19 µm² broke the minimum area. Both were redrawn.

Load row too close to the ring
   The load resistors stood 0.4 µm below the ring (0.84 µm needed) and their taps touched the
   ring resistor heads, which DRC and LVS both reported. The row moved 1.5 µm lower.

Settling bench missed the slowest fine signal
   Measured at two crossings, the time constant read 0.546 ns at ss_hot where fine signals 11
   to 15, slowed by folder 3's full-row gate tracks, reach 0.567 ns. The bench now measures all
   sixteen and prints nothing unless every measurement is found.

Benches
-------

DC sweep twelve times slower than a ramp
   Under ngspice's HSPICE compatibility mode a DC sweep restarts every point with gmin stepping.
   The threshold bench ramps vd slowly in a transient instead, with a lag of about 0.1 mV on
   every path alike.

Whole-converter transient over an hour
   With the default abstol of 1 pA, Newton needed ten or more iterations a timepoint. abstol is
   now 100 pA, the whole-converter decks bypass unchanged devices, and the 128-sample ramp runs
   in four parallel segments.

Conversion bench timed out
   Run beside the other benches on eight cores, the conversion bench passed the sign-off
   command's 30-minute limit. The whole-converter benches now have 90 minutes.

A conversion segment killed for memory
   Each whole-converter ngspice run holds about 1 GB. With the conversion bench in four
   segments at each of four corners beside the ramp, wake-up and power benches, and with the
   crossed-corner and common-mode runs started by hand on the same machine, a clean-clone
   sign-off run ran the machine's 24 GB out and the kernel killed one ss_hot segment, whose
   log then held only its first line. The conversion bench now runs in two segments, and the
   segment script names a segment that ended without its samples.

Offset search of 175 s in the threshold bench
   Each step changed the inputs with ``alterparam`` and ``reset``, which parses the kit's models
   again, and started from a new operating point. The inputs are now altered at stops between
   decisions of one transient, 70 s for the whole bench.

Threshold ramp slowed by the search clock
   The offset comparators' clock kept pulsing through the 9 µs ramp and forced a timepoint at
   every edge. It is moved past the end of the ramp once the search is done.

Conversion
----------

Two codes off on the 49 MHz tone
   With the wider T/H switch that was later set aside, samples 39 and 40 of the conversion bench
   at tt read 2 codes from the input at the end of the track phase, where the tone is at its
   steepest (about 7 LSB/ns), and a clean-clone run read 4 samples at ss_cold and 7 at ss_hot
   two codes off, always towards mid-scale. The held value lags its input by the T/H's time
   constant, and the ideal code was taken from the input at the end of track. The ideal is now
   the input at the effective sampling instant, the end of track less the aperture delay
   fitted in the same run from the hold nodes (110.1 ps at tt and 130.4 ps at ss_hot on the
   schematic, ``signoff sim`` of the conversion bench), and both corners then read no sample
   more than one code off.

Runt clock after pd release
   The pd clock gate was a NAND of clk and the inverted pd. The wake bench, releasing pd at
   107 ns while clk is high, saw a first encoder clock pulse of 2.39 ns at tt (``signoff sim``
   of the wake bench on the schematic, row ``gated_clock_pulse``). The gate now takes pd
   through a latch that is transparent while clk is low.

Two codes towards mid-scale at ss_cold, with the aperture delay taken out
   With the ideal taken at the effective sampling instant, tt and ff_hot read no sample more
   than one code off, but ss_cold still read tone samples two codes towards mid-scale, and so
   did ss_hot once. A copy of the conversion deck that also printed the held differential
   0.3 ns and 4 ns after each hold edge (``signoff sim`` at ss_cold, half-size T/H dummy) read
   4 such samples, and showed the cause in the track-and-hold: on the tone the held value was
   2.2 to 3.1 % smaller than the input at the effective instant 0.3 ns after the hold edge, and
   3.1 to 4.8 % smaller 4 ns later, always towards zero (for example 369.2 mV held as
   357.9 mV). That accounts for most of each miss, but not all of it: three of the four samples
   read one code further towards mid-scale than the ideal code of the held value 4 ns after
   the hold edge. The held gain at ss_cold, set by the
   charge that switch and dummy leave on the hold node, and the further loss during the hold
   phase both have to be shrunk. The loss during the hold phase came from the two causes in
   the next two notes. Neither fix is in the design yet, and the miss stays listed in
   ``signoff/pending``.

Held value drooping during the hold phase
   With the dummy phases and the wider track_b driver of the first attempt above, the
   conversion bench read 1 sample at ss_cold and 2 at ss_hot two codes off (``signoff sim`` on
   the schematic), against 4 and 2. A copy of the conversion deck that wrote the hold nodes out
   (``signoff sim`` at ss_hot, eight samples of the tone) showed the held differential moving
   towards zero by 1.4 to 7 mV between 0.3 and 4 ns after the hold edge, while the
   track-and-hold bench driven with the same tone stayed within 0.7 mV after 0.3 ns. Stiffening
   every ladder tap with 10 pF in a copy left the droop as it was. The cause is the drain overlap
   of the preamplifier input devices, 2.0 fF each at W=8 L=0.5 in saturation: the outputs of
   the preamplifiers near the input were still settling after the hold edge, by up to 150 mV,
   and 28 overlaps on each hold node carried that back. An ideal 2 fF capacitor from each input
   to the other output of its preamplifier brought the held value at 4 ns to within 1.5 % of
   the input at the effective instant (from 2.4 to 5.4 % low), and the 2.7 fF of a 1 × 1 µm MIM
   to within −0.6 % and +0.9 %. The capacitors cost the track-and-hold bandwidth 7 % (0.949 GHz
   at ss_cold), so the hold capacitor went from 7 × 7 to 5 × 5 µm (1.009 GHz, held gain in
   alternating order 0.9844 at ss_cold, about as before). With them the conversion bench read
   no sample two codes off at ss_cold or ss_hot, but the 128-sample ramp at tt lost code 43,
   and with the 7 × 7 µm capacitor it lost two codes (``signoff sim`` on copies of the project).
   With the comparator latch at W=4 L=0.3 as well (772 ps at ss_cold), the conversion bench
   read no sample two codes off at ss_cold or ss_hot, but the ramp at tt lost codes 7 and 60.
   The neutralisation, the 5 × 5 µm hold capacitor and the latch were set back, because the
   ramp is the row a supply-droop monitor leans on. What the neutralisation needs is the
   reset kick below removed first.

Comparator reset kick on the ring
   A copy of the ramp deck, run over samples 82 to 87 at tt with the ring and the hold nodes
   written out, showed why the ramp moved with every change. When the 21 comparators reset at
   the hold edge, the precharge lifts the tail and integration nodes under each W=16 input
   pair, and its channel charge leaves through the gates. The ring's common mode rose from
   1.11 V to 2.11 V 0.6 ns after the hold edge and was still 0.18 V high at the evaluation 5 ns
   later, ring differentials were up to 8.7 mV from their values before the hold edge, and the
   held differential moved by up to 5 mV during the hold phase through the folder and
   preamplifier overlaps. A single comparator driven from 13 kΩ and 25 fF read a reset kick of
   0.42 to 0.70 V at ss_cold, tt and ff_hot.

   A 20 fF capacitor (MIM 3 × 3 µm) from each input to the comparator clock, with the same
   capacitors to vssa on the comparator-input dummies and a comparator clock driver two to
   three times wider, cut the ring's lift to 0.11 V. Alone, with the driver as it was (a
   444 ps clock edge instead of 122 ps) and no neutralisation, they read 8 tone samples at
   ss_cold and 10 at ss_hot two codes off. With the neutralisation above the ramp at
   tt showed every code, and the conversion bench read 1 sample at ss_cold and 1 at ss_hot two
   codes off (``signoff sim`` on copies of the project). A review (``doc/design_review.rst``,
   findings 28 to 33) found that the capacitors load the ring while the comparators wait, that
   the charge they return does not follow the corner, and that their mismatch moves the
   comparator offset. The mismatch run of the threshold bench at ss_cold then read a median
   max \|DNL\| of 1.00 LSB over 4 samples with the capacitors and the W=2 L=0.5 latch, and no
   sample of 30 free of missing codes (median 3.3 LSB) with the W=4 L=0.3 latch, against
   0.38 LSB over 4 samples without the capacitors. The capacitors were taken out. Resetting the
   comparators in the track phase, once all are done, would move the kick to where the
   track-and-hold absorbs it and the ring has 7 ns or more to settle. That is not made yet.

Ramp codes lost to small timing changes
   The 128-sample ramp at tt steps 0.52 LSB a sample, so a code is lost wherever its width in
   the running converter falls below one step. Each change tried in the comparators or the
   track-and-hold without the kick compensation above cost the ramp codes (``signoff sim`` of
   the ramp on copies of the project), while the threshold bench read a DNL of 0.084 LSB or
   less. The latch at W=4 L=0.3 alone lost codes 7 and 11, the dummy phases with the wider
   track_b driver alone lost code 16, and both together lost 43 and 48. With both, the third
   ramp segment also stopped on a timestep too small at 376 ns, after its last code, the same
   in two runs. The reset kick above is the mechanism that was found: it leaves each
   comparator's input with a residue that depends on the previous decisions of its
   neighbours. With the kick compensated, the ramp showed every code, but the compensation
   failed the mismatch run and was taken out.

Model, encoder flow and record benches
--------------------------------------

Thresholds of the running converter
   The agreement bench ran one record at tt, two samples at each of the model's thresholds
   ± 0.25 LSB and one past each end, rising 0.5 LSB a sample, through the model and the
   transistor converter (``signoff sim`` of the agreement bench, extracted core). The model
   read every pair exactly. The transistors read 39 of the 63 thresholds as the model did; 16
   of the others lay 0.25 to 0.75 LSB below the model's threshold and 7 as far above it, and
   threshold 28 lay 0.75 to 1.25 LSB high, so code 28 was never read. The model's thresholds
   are those of the threshold bench, which holds the input still, so the difference is the
   circuit's: the comparators' kick on the ring and the held value's droop during the hold
   phase move the running converter's thresholds, as the notes on the conversion bench above
   describe. The model stays the model of the block benches. With the comparator input
   preamplifiers every threshold agreed (0.25 LSB, ``signoff sim`` of the agreement bench at
   tt).

Model settling taken from a bench that a core row judges
   The model's settling came from the core settling bench, which loads the ring with its wires
   only. Giving that bench the comparator input stages (1.38 ns at tt against 0.49 ns) failed
   the drawn core's own ``fine_tau`` row in the first clean-clone run of the change (1.26 to
   1.57 ns against 0.6 ns), because that row judges the core alone. The core bench is back as
   it was, and the model takes its settling from a second bench with the loads
   (``bench/ring_tau.sp``).

Dynamic figures inside the solver's tolerance
   The first runs of the conversion bench with the pair samples, at the default reltol with
   bypass, gave the largest held-value move as 1.9 and 3.3 mV and the largest dynamic error as
   0.27 and 0.18 LSB for the same samples split differently between the two segments
   (``signoff sim`` of the conversion bench at tt, the design before the comparator input
   preamplifiers). At reltol 1e-4 with bypass off two splits agreed within 1 % and 3 %
   (0.80 mV, 0.22 LSB). The 128-sample ramp of the present design at the tighter setting read
   7 samples one code away from the default run, with every code seen in both. Both benches
   now run at reltol 1e-4 with bypass off, which took about 2.6 times the CPU, because the
   cosimulated encoder's bridges make ngspice cut trtol to 1. With ``xtrtol=7`` as well the
   ramp read the same 128 codes, and the droop and dynamic error moved by under 0.5 % at
   ss_cold and ss_hot, at about half the CPU (``doc/cpu_time.rst``).

Values passed between circuits by compose
   The first cut of the conversion bench's companion circuit passed the macro's sixteen fine
   signals to the front-end circuit as a list variable and rebuilt the vector with ngspice's
   ``compose``, which read a negative value as a subtraction from the value before it and gave
   a shorter vector; the bench stopped at its length check in a two-sample trial run. The
   values are now set one at a time.

Agreement record at the default solver setting
   The clean-clone sign-off run of bdb5228 failed model_agreement at tt: 0.75 LSB, where the run
   of b90f1b8 had read 0.25 with every threshold in agreement. The sample 0.25 LSB above the
   model's threshold 6 read code 5 through the transistors, where it had read 6. The model's
   thresholds were the same; the record's stimulus differed by 1 nV in two levels near
   threshold 5, from the last digit of the threshold bench's output (KLU, ``doc/cpu_time.rst``).
   The agreement record ran at the default reltol with bypass, where the ramp had already shown
   codes that move with the solver, and that 1 nV changed the timestep history enough to move a
   later sample by one code. The record now runs at the ramp's setting (reltol 1e-4, bypass
   off, xtrtol 7): ``signoff sim`` of the agreement bench at tt read 0.25 LSB, every threshold
   in agreement.

Empty seed at a corner without mismatch
   The sign-off command sets ``SIGNOFF_SEED`` to an empty string where a run has no mismatch
   sample, and the first agreement run passed it to the model, which refused it. The record
   scripts take seed 1 when the variable is empty.

Rejected waveform files read as crashes
   The encoder's bench stopped with the reader's message on a garbled or truncated waveform file,
   and the logic bench then exited without a figure. The sign-off command takes a bench that
   gives no value as a crash, which catches no planted fault, so the two waveform faults of the
   encoder's bench were not caught in the first clean-clone run. A waveform file that the bench
   rejects now counts as one failed check, printed with the reader's message, and any other stop
   is still an error.

Negative hold memory at ss_cold
   At ss_cold the track-and-hold's gain in alternating order, 0.982905, is almost all pedestal
   slope, and the hold memory worked out from the two came to −2.35e-6. The model took only
   memories from 0 to 1 and stopped. A small negative memory is a held value that overshoots
   towards the new sample, so the model now takes any value between −1 and 1.

Codes file in a missing folder
   The model opens its codes file itself and stopped where the folder did not exist yet. The
   runner makes the folder first.

Unknown codes from time 0
   With pd low from the start, Icarus could run the encoder's processes after the first edge
   of pd, so the registers were never cleared and ``dout`` stayed unknown. The model clears the
   encoder with a 1 ps pulse just after time 0, as a macro that starts asleep would be.

Waveform files read at 3 ms a line
   The first reader split each line character by character in SystemVerilog, which took about
   two minutes for a 44,000-row tone under Icarus. Lines are now read with ``$sscanf`` and
   checked word by word only when that read fails.

Fast corner timed with the slow corner's parasitics
   The encoder's figures after routing came from an OpenROAD session that read the routed
   parasitics once, and only the first corner was annotated, so the fast corner's slack moved
   by 3 to 20 ps against a session that reads them for each corner. The stock flow's own final
   report has the same fault. ``flow/figures.tcl`` reads the parasitics once a corner.

Encoder slower cold than hot
   The first flow timed the slow corner with the kit's ss, 1.60 V, 100 C Liberty and closed with
   0.345 ns of setup slack. The same routed block at ss, 1.60 V, −40 C missed setup by 1.42 ns,
   because this kit's cells are slower cold at low supply, and with that Liberty as the flow's
   slow corner the repaired block still missed by 1.044 ns. The path ran through the count of
   the fine bits, six of the kit's full-adder cells at 1.2 to 1.4 ns each, and a subtraction
   after it. The count now leaves out fine bit 0, which only chooses between the count and its
   inverse, so no subtraction follows, and the flow maps the count to gates rather than to the
   full-adder cells. The kit has no 0 C Liberty, so the flow keeps the −40 C one as its slow
   corner, which bounds 0 C from the slow side, and closed with 1.458 ns of setup slack there.
