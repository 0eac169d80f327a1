CPU time
========

Every run here is one ngspice thread on this project's machine (8 cores), with the kit's
models as the sign-off command loads them. Times are user CPU unless they are called wall
time.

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
the comparator offset search resolves 62 µV.

The 128-sample ramp would take over an hour in one piece, so it runs as four segments of 32
samples, each after four settling clocks, in parallel.

Threshold bench
---------------

The threshold bench takes about 70 s at tt: the slow ramp through the front end, and an offset
search of ten decisions within one transient. An earlier version that changed the search
inputs with ``alterparam`` and ``reset`` took 175 s, because every reset parses the kit's models
again and every step needed a new operating point with gmin stepping.

Sign-off run
------------

The first whole sign-off run on eight cores took 54 minutes of wall time and 244 minutes of CPU,
of which the specification's benches took 53 minutes. The conversion bench, 48 clocks at each
of the four corners, passed the command's 30-minute limit there, and run alone at tt it took
35 minutes of CPU. The four typ segments took about 27 minutes of CPU each, the wake-up bench
13 to 23 minutes at each corner, and the 30 mismatch samples of the threshold bench about a
minute each. The sign-off run is therefore about twice the 30 minutes that CI aims at, and the
whole-converter benches are where time must be found, for example by running the conversion
bench in parallel segments as the ramp is.
