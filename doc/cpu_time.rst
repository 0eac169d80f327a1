CPU time
========

Every run here is one ngspice thread on this project's machine (8 cores, 24 GB), with the
kit's models as the sign-off command loads them.

Sign-off run
------------

The table lists every simulation of the final clean-clone run of ``.ci/run``, bench by bench,
with its corners, mismatch samples and fault reruns. Each time is that run's wall time from its
deck to the last write of its log, under the load of the whole run, so it overstates the CPU
time where more runs than cores were going. The whole ``.ci/run`` took 35.7 minutes of wall time
and 140.3 minutes of CPU (user and system), with one two-segment conversion run started by hand
beside it for its first 20 minutes. A later clean-clone run of the same circuits, with nothing
else on the machine, took 33.2 minutes of wall time and 136.1 minutes of CPU, and the next
one 40.1 minutes and 159.6 minutes of CPU.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - wall minutes, sum
     - longest run
   * - typ (tt, four segments of 32 samples)
     - 4
     - 77.8
     - 19.6
   * - conv (four corners, two segments of 21 samples)
     - 8
     - 126.7
     - 16.8
   * - wake (four corners)
     - 4
     - 35.5
     - 9.1
   * - pd (ff_hot)
     - 1
     - 4.2
     - 4.2
   * - power (tt)
     - 1
     - 6.9
     - 6.9
   * - thresholds (four corners, and each at 1.15 V and 1.25 V of common mode)
     - 12
     - 23.9
     - 3.4
   * - thresholds, mismatch (ss_cold, 30 samples)
     - 30
     - 68.2
     - 3.9
   * - track_hold (four corners)
     - 4
     - 24.2
     - 6.5
   * - startup (four corners)
     - 4
     - 0.7
     - 0.2
   * - comparator (ss_cold, ss_hot), encoder_cosim (tt)
     - 3
     - 0.2
     - 0.1
   * - fault reversed_table (thresholds, four corners)
     - 4
     - 5.5
     - 1.4
   * - fault dead_startup (startup, four corners)
     - 4
     - 1.0
     - 0.3
   * - drawn core: extraction, two benches at four corners, LVS fault
     - 8
     - 1.2
     - 0.2

The whole run is near 36 minutes against the 30 minutes that CI aims at. The longest path is
a ramp segment (20 minutes) or a conversion segment (17 minutes) started late, and the
mismatch samples and the track-and-hold bench fill the cores in between. An earlier clean-clone
run of this design, with a 58 µm T/H dummy and two ramp runs started by hand beside it, took
44.1 minutes. A first clean-clone
run with the conversion bench in four segments at each corner ran the machine out of memory,
because each whole-converter run holds about 1 GB (``doc/failures.rst``).

Whole-converter transient
-------------------------

A whole-converter transient carries about 1,300 transistors, whose model evaluation takes
7 to 8 ms an iteration, and the comparators' regeneration forces steps of a few picoseconds
every clock.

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
