CPU time
========

Every run here is one ngspice thread on this project's machine (8 cores, 24 GB), with the
kit's models as the sign-off command loads them.

Sign-off run
------------

The clean-clone ``.ci/run`` of d7d1d89 took 69 minutes of wall time and 454 minutes of CPU on
this project's machine (8 cores, 24 GB), counted by a cpuacct control group around the whole
run, so every process that it started is in it, the parallel segments too, and ended with
SIGNOFF PASS for the drawn core and SIGNOFF OPEN for the converter, every failure listed. That
is still far over the 200 CPU-minutes within which a machine with 2 cores would finish inside
CI's 120 minutes, and ``signoff/pending`` lists it (``ci_cpu_time``). The run before it, of
bdb5228, took 69 minutes and 457 CPU-minutes and failed one row, model_agreement
(``doc/failures.rst``, "Agreement record at the default solver setting"); the agreement record
now runs at the ramp's setting, and the run of d7d1d89 with it used about the same CPU (454
against 457 minutes).

Earlier runs, counted the same way: the design before the comparator input preamplifiers took
66.7 minutes and 370 CPU-minutes; the run of b90f1b8, the first with them and with the ramp and
the conversion bench at reltol 1e-4 and trtol 1, had used 742 CPU-minutes when it was stopped
in its planted faults, after 94 minutes in its benches. The comparator input stages brought the
whole-converter decks to 1,560 transistors, and a whole-converter clock at tt takes about 21 s
of CPU at the default solver setting.

Three levers were taken between b90f1b8 and bdb5228, each checked against the figures that it
must not move:

``xtrtol=7`` in the ramp and conversion benches
   The cosimulated encoder's bridges are XSPICE devices, and ngspice then cuts trtol to 1 for
   the whole deck. At reltol 1e-4, which those two benches need (``doc/failures.rst``, "Dynamic
   figures inside the solver's tolerance"), trtol 1 took about 2.6 times the CPU of the default
   setting. ``.options xtrtol=7`` gives the timestep control its usual trtol back (table
   below). At the default reltol an earlier timed run with xtrtol 7 had read three of eight
   mid-code levels one code apart and moved the held differential near the hold edge by up to
   28 mV, so xtrtol goes only with the tight reltol. Against the clean-clone run of b90f1b8 at
   trtol 1, ``signoff sim`` of each bench on
   this machine read the same 128 ramp codes at tt; the conversion bench, with xtrtol 7 alone,
   the same 58 codes at ss_cold and ss_hot, the held value's move 1.041 against 1.043 mV and
   0.900 against 0.896 mV, and the dynamic error 0.0779 against 0.0780 LSB and 0.0929 against
   0.0930 LSB. With the front-end copy moved as well (below) it read the same 58 codes at tt
   and one tone sample one code apart at ff_hot (3 against 2, neither an error), the move 0.399
   against 0.398 mV and 0.120 against 0.119 mV, and the dynamic error 0.0213 against 0.0219 LSB
   and 0.0205 against 0.0188 LSB, 9 % at ff_hot, where it is smallest. Aperture and track
   width moved by at most 0.1 ps and 4 ps.

The front-end copy in a circuit of its own
   The conversion bench's DC copy of the front end (469 transistors) sat in the transient deck
   and was evaluated at every timepoint. It is now a second circuit, ``bench/front_op.sp``,
   that the control block loads after the transient, with the same models, cells and corner.
   Its ring differentials agree with the macro's at the macro's own operating point within
   0.005 mV at tt, 0.011 mV at ss_hot and 0.046 mV at ff_hot, as before.

KLU in five block benches
   The threshold, track-and-hold, clock generator, ring settling and start-up benches now use
   KLU, which gave the same figures at tt as the default solver, to the printed digit. The
   threshold bench runs 51 times in a sign-off (four corners at three common modes, 30
   mismatch samples, the model's parameters at five corners and a planted fault at four); in
   the model's runs at tt it took 98.5 s of CPU against 164 s, most of it its 9 µs ramp of
   1,614 timepoints. The track-and-hold bench took 122 s against 136 s.

No whole-converter clock that buys no coverage was found to cut: the ramp, the conversion
levels and pairs, the agreement record and the wake run each judge a row, and the agreement
record (128 samples at the model's thresholds ± 0.25 LSB, within full scale) cannot stand for
the ramp, which the specification sets as a 128-sample ramp slightly beyond full scale.

The table splits the run of bdb5228 by bench, as the sum of the wall times of its ngspice runs
(from the times of each run's deck and log) with up to fifteen runs on the eight cores; the
whole run's CPU was 0.65 of that sum, so each row's CPU is about two thirds of its figure.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - wall time summed over runs, minutes
     - what runs
   * - conv
     - 8
     - 242
     - four corners, two segments of 29 samples, reltol 1e-4, xtrtol 7; 285 whole-converter
       clocks and the front end's operating points
   * - typ
     - 4
     - 128
     - tt, four segments of 32 samples at the same setting; 154 clocks
   * - thresholds
     - 42
     - 124
     - four corners at 1.2, 1.15 and 1.25 V of common mode, 30 mismatch samples at ss_cold
   * - agree
     - 4 + 5
     - 63
     - tt, the model's block benches and four segments of 32 samples, at the default setting in
       that run and at the ramp's setting since; 154 clocks
   * - wake
     - 4
     - 47
     - four corners, about 31 active clocks each
   * - track_hold
     - 4
     - 34
     - four corners, with the tracking-lag sweep
   * - sndr
     - 4 × 5
     - 32
     - the model's block benches at four corners, and the model
   * - power (tt) and pd (ff_hot)
     - 2
     - 24
     - the routed encoder on vddd
   * - clock_gen, startup, comparator, encoder_cosim
     - 11
     - 13
     -
   * - faults
     - 8
     - 9 minutes of wall time in all
     - ladder_unit_length (sndr at four corners), reversed_table (thresholds at four corners),
       dead_startup, the encoder and model faults

Whole-converter transient
-------------------------

A whole-converter transient of the first cut carried about 1,300 transistors, whose model
evaluation took 7 to 8 ms an iteration; the present one carries 1,560 and takes about 15 ms an
iteration. The comparators' regeneration forces steps of a few picoseconds every clock.

.. list-table::
   :header-rows: 1

   * - run
     - options
     - simulated time
     - CPU time
   * - ramp deck, warm-up and 8 samples (20.5 clocks), tt
     - abstol 100 pA
     - 205 ns
     - 700 s, about 34 s a clock
   * - start of the ramp deck, tt
     - abstol 1 pA, the kit's default
     - 35 ns
     - 50.6 s of analysis, 4,785 iterations at 1,370 timepoints
   * - the same
     - abstol 100 pA, devices bypassed, 40 iterations before a step is cut
     - 35 ns
     - 33.9 s of analysis
   * - start of the ramp deck, present design, tt, one thread
     - KLU, 40 iterations, reltol 1e-3 (the default), trtol 1 as the bridges set it
     - 116 ns
     - 246 s of analysis, 16,727 iterations, 3,683 timepoints accepted
   * - the same
     - reltol 1e-4, bypass off, xtrtol 7 (the ramp and conversion benches)
     - 116 ns
     - 298 s, 19,494 iterations, 4,132 timepoints
   * - the same
     - reltol 3e-4, bypass off, trtol 1
     - 116 ns
     - 371 s, 23,926 iterations, 5,344 timepoints
   * - the same
     - reltol 1e-4, bypass off, xtrtol 3
     - 116 ns
     - 372 s, 24,539 iterations, 5,348 timepoints

With the default abstol, a 12 ns stretch needed 15 iterations a timepoint and 40 s. With
abstol at 100 pA it needed 3.7 and 9.3 s, so abstol is set for every bench in the sign-off
configuration. Bypass and the iteration limit are set in the whole-converter decks only, since
the comparator offset search resolves 62 µV. Every whole-converter deck also sets
``.options klu``, which ran one such deck of the first cut in 134 s of CPU against 262 s with
the default solver on the same timepoints, in a timed run made for the review of the first cut. No deck that runs ``.noise`` uses KLU, because KLU breaks it.

The ramp and the conversion bench run as parallel segments, each after four settling clocks
with the stimulus that came before it, since in one piece each would take over an hour.

Threshold bench
---------------

The threshold bench takes about 70 s at tt when run alone: the slow ramp through the front
end, and an offset search of ten decisions within one transient. An earlier version that
changed the search inputs with ``alterparam`` and ``reset`` took 175 s, because every reset
parses the kit's models again and every step needed a new operating point with gmin stepping.
