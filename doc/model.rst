Behavioural model
=================

``model/niata_fold.sv`` is a timed real-number SystemVerilog model of the macro for chip
simulations. It has the macro's pins, with the analog ones as ``real`` ports, and runs the
project's own encoder (``rtl/encoder.sv``) on the comparator decisions it computes, so the
decoding exists once. Every parameter comes from a block simulation at one corner, made by
``scripts/model_params.tcl``. The model is simulated with Icarus Verilog (``iverilog -g2012``)
through ``scripts/model.tcl``.

Equations
---------

The model follows the converter's timing in a 10 ns period. Each block is one always block or
function of ``model/niata_fold.sv``.

.. list-table::
   :header-rows: 1

   * - block
     - behaviour
   * - clock gate
     - ``enable`` is a latch of ``!pd`` that is open while clk is low, and the gated clock is
       ``clk & enable``, so a release of pd while clk is high waits for the next whole high phase
   * - track-and-hold
     - while tracking, the hold node follows vd = vinp − vinn through one pole of
       τ = 1/(2π ``hold_bandwidth_ghz``), updated exactly for a linear input on a 10 ps grid. It
       holds ``hold_edge_ps`` after the rising gated edge, where
       v\ :sub:`held,n` = (1 − m)(v\ :sub:`h` + p(v\ :sub:`h`)) + m v\ :sub:`held,n−1`, with p the
       pedestal interpolated in its five-level table and m = ``hold_memory``, which lies between
       −1 and 1 (a negative m is a held value that overshoots towards the new sample). Tracking resumes
       ``decision_ps`` after the falling gated edge
   * - thresholds
     - T\ :sub:`k` = s · crossing\ :sub:`k` + offset\ :sub:`k mod 16` / slope\ :sub:`k` for
       k = 1 to 64, with s = (refp − refn)/0.8. The coarse and range thresholds scale with s. The
       table is extended by one fold of 0.4 V · s past either end, because the folders keep
       folding beyond full scale and the encoder relies on those crossings when a range
       comparator errs
   * - settling
     - at the evaluation, fine comparator m sees
       v\ :sub:`held,n` + (v\ :sub:`held,n−1` − v\ :sub:`held,n`) ε\ :sub:`m`, where ε\ :sub:`m` =
       (1 + T/τ\ :sub:`p`) e\ :sup:`−T/τp` is the step residue of two equal poles whose joint
       −3 dB time constant is ``settle_tau_ns`` of fine signal m (τ\ :sub:`p` = 0.6436 τ\ :sub:`m`)
       and T is the time from the hold edge to the evaluation. The coarse and range comparators
       take the largest ε
   * - fine comparators
     - fine bit m is high below its lowest crossing and changes at each of its crossings
       (m, m + 16, m + 32, m + 48, and their extensions)
   * - noise
     - each decision adds a Gaussian draw of σ = ``comparator_noise_uv`` / \|slope\| of the
       nearest crossing, referred to vd, from ``$dist_normal`` on a fixed seed
       (``+niata_fold_seed``, default 1). The comparator noise is an estimate from ``.noise``,
       and the model says so when it starts
   * - decision time
     - t = max(``decision_large_ps``, ``decision_ps`` + τ\ :sub:`r` ln(2 mV / overdrive)) with
       τ\ :sub:`r` = (``decision_ps`` − ``decision_large_ps``)/ln 100 and the overdrive
       referred to the comparator input through the slope. A decision not made by the next
       rising gated edge leaves the SR latch at its previous state, a single bubble
   * - wake-up
     - every decision is 0 until ``wake_ns`` after pd falls, time 0 counting as a release
   * - logic
     - ``rtl/encoder.sv`` on the gated clock, cleared by pd

Parameters
----------

``scripts/model_params.tcl`` runs the block benches below at the corner it is given, each as its
own ngspice run on the cells of the sign-off netlist (extracted folding core), and writes the
parameter file. It shares nothing with the sign-off's own runs of the same decks. The track-and-hold
bench runs without its tracking-lag sweep, since the model takes its tracking from the bandwidth.

.. list-table::
   :header-rows: 1

   * - key
     - rows
     - source
   * - ``corner``
     - 1
     - the corner's name
   * - ``hold_bandwidth_ghz``
     - 1
     - track-and-hold bench, −3 dB bandwidth in track, worst over the input range
   * - ``hold_edge_ps``
     - 1
     - track-and-hold bench, clk pin at vdd/2 to the track phase falling through vdd/2
   * - ``hold_memory``
     - 1
     - (1 − r)/(1 + r) with r = g/(1 + s), g the track-and-hold's gain in alternating order and s the
       pedestal's slope over the input range
   * - ``pedestal``
     - 5
     - track-and-hold bench, held minus input differential at vd = −0.4, −0.2, 0, 0.2, 0.4 V
   * - ``settle_tau_ns``
     - 16
     - settling bench of the folding core with a comparator input stage on every ring pair and preamplifier output (``bench/ring_tau.sp``), −3 dB time constant of each fine signal
   * - ``comparator_noise_uv``
     - 1
     - comparator bench, ``.noise`` estimate at the input
   * - ``decision_ps``, ``decision_large_ps``
     - 1 each
     - comparator bench, clock edge to done at 2 mV and at 200 mV
   * - ``wake_ns``
     - 1
     - start-up bench, bias settling after pd is released
   * - ``offset``
     - 16
     - threshold bench, offset search of each fine comparator
   * - ``threshold``
     - 64
     - threshold bench, front-end crossing of threshold k in volts of vd and the fine-signal slope
       there; k = 64 is fine signal 0's crossing above full scale
   * - ``coarse``, ``range``
     - 3 and 2
     - threshold bench, crossings of preamplifiers 16, 32, 48 and 0, 64

Files
-----

All three files are text with one record a line and end with a line ``end``. A reader stops with
the file name and line number on a garbled line, an unknown or repeated key, a missing row, times
that do not rise, or a file without its end line.

.. list-table::
   :header-rows: 1

   * - file
     - first line
     - contents
   * - parameters
     - ``niata-fold model parameters``
     - the keys above, one a line, in any order
   * - waveform
     - ``niata-fold waveform``
     - ``period_ns``, ``first_edge_ns`` and ``count``, then ``columns time_ns vinp vinn pd`` and
       the points of a piecewise-linear stimulus; the clock starts low and rises at
       ``first_edge_ns`` + n ``period_ns``
   * - codes
     - ``niata-fold codes``
     - ``count``, ``columns index t_sample vd code ovr``, one row for each rising edge whose code can
       be read before the waveform ends (0.6 periods after the second rising edge that follows)

``tclsh scripts/model.tcl PARAMS WAVEFORM CODES ?SEED?`` builds the model once under ``build/model``
(or the sign-off run's folder) and runs it. The reference can be moved with
``+niata_fold_refp`` and ``+niata_fold_refn``.

Limits
------

The model holds the converter's static thresholds, its track-and-hold, the settling of the front end
from one sample to the next, and the comparators' noise, decision time and wake-up. It does not
hold the supply or temperature within a corner, the comparators' kick on the ring and their reset
residue, or the held value's droop during the hold phase. Those are the dynamic errors by which
the running transistor converter still differs from its threshold bench (``doc/failures.rst``),
so the model is the model of the block benches, and the agreement row measures how far the
transistors stray from it. Within the waveform reader a lone ``.`` is read as 0, and blank lines
after the end line are accepted.
