CPU time
========

Every run here is one ngspice thread on this project's machine (8 cores, 24 GB), with the
kit's models as the sign-off command loads them.

Sign-off run
------------

The clean-clone ``.ci/run`` of the design before the comparator input preamplifiers took
66.7 minutes of wall time and 370 minutes of CPU on this project's machine (8 cores, 24 GB),
counted by a cpuacct control group around the whole run, so every process it started is in it,
the parallel segments too. The run before it, of the same benches with the machine to itself,
took 58 minutes and about 350 CPU-minutes, counted from the machine's own CPU totals. That is
over the 200 CPU-minutes within which a machine with 2 cores would still finish inside CI's
120 minutes.

The present design is further over. The comparator input stages add about 400 transistors to
the whole-converter decks, and a whole-converter clock at tt rose from about 13.5 s to about
18 s of CPU at the default solver setting. The ramp and the conversion bench now run at reltol
1e-4 with bypass off, because their figures moved with the solver at the default setting
(``doc/failures.rst``), and that takes about 2.6 times the CPU: the ramp took about 35 minutes
of CPU a segment at tt, and the conversion bench 71.3 minutes at tt for its two segments. The
table below sums to about 630 CPU-minutes, and its rows other than typ and conv are the earlier
design's, so the present run needs more. The clean-clone ``.ci/run`` of b90f1b8, under a
cpuacct control group, had used 586 CPU-minutes after 79 minutes of wall time, with the ramp
and the conversion bench done at every corner and the agreement bench, the SNDR benches and the
faults still to run, when this was written; its total is not recorded. Its whole-converter runs
held 1.2 to 1.8 GB each, and fifteen of them at once filled the machine's 23 GB, so 16 GB of
swap was added to the machine during that run, of which about 1 GB was used.
No whole-converter clock that buys no coverage was found to cut: the ramp, the conversion
levels and pairs, the agreement record and the wake run each judge a row.

The table splits the run by bench. The CPU of each bench is estimated from single runs of it on
an otherwise idle machine, times its runs in the sign-off. Under the full load of the sign-off,
with up to fifteen runs on eight cores, each run takes longer and the total rises to the figure
above.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU minutes, estimated
     - basis
   * - typ (tt, four segments of 32 samples)
     - 4
     - 140
     - 154 whole-converter clocks at reltol 1e-4 with bypass off, about 35 minutes a segment
   * - agree (tt, block benches and four segments of 32 samples)
     - 4 + 5
     - 38
     - 154 clocks, and the block benches of the model's parameters, 2.7 minutes
   * - conv (four corners, two segments of 29 samples)
     - 8
     - 285
     - 285 clocks and 144 operating points of the whole converter with the front-end copy,
       at reltol 1e-4 with bypass off for the dynamic figures; 71.3 minutes at tt (37 minutes
       of wall time), on a machine shared with other runs, against 27.4 at the default reltol
   * - wake (four corners)
     - 4
     - 30
     - about 32 active clocks each
   * - pd (ff_hot) and power (tt), routed encoder on vddd
     - 2
     - 15.5
     - 393 s and 540 s, against 251 s and 374 s with the cosimulated encoder
   * - thresholds (four corners, each at 1.15 V and 1.25 V, 30 mismatch samples at ss_cold)
     - 42
     - 50
     - 60 to 80 s a run
   * - track_hold (four corners)
     - 4
     - 22
     - about 300 s a run at tt, two thirds of it the tracking-lag sweep
   * - sndr (four corners: block benches and the model)
     - 4 × 6
     - 13
     - 160 to 200 s a corner
   * - flow (make encoder_cells, and the sign-off's own run)
     - 2
     - 12
     - about 6 minutes each on two cores
   * - startup, comparator, logic, encoder_cosim, the drawn core
     - 14
     - 4
     -
   * - faults: ladder_unit_length (sndr, four corners), reversed_table (thresholds, four
       corners), dead_startup, the encoder and model faults
     - 20
     - 20
     -

Whole-converter clocks (typ, agree, conv, wake) are about half of the run. One lever was tried
and set aside: in a deck with XSPICE code models, such as the cosimulated encoder's bridges,
ngspice sets trtol to 1, and ``.options xtrtol=7`` let the timestep control run as in the
block benches. Eight conversion samples at tt then took 71.7 s of analysis against 132.1 s, on
3,023 timepoints against 6,413, but three of the eight mid-code levels read one code apart
from the default run, and the held differential near the hold edge moved by up to 28 mV. The
converter's codes near its thresholds depend on the solver at that setting, so the whole-converter
decks keep the default. Cutting whole-converter clocks that buy no coverage is the way back
under 200 CPU-minutes, and it is not done yet.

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
