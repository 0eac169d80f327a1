Tone through transistors and model
==================================

``make dynamic`` runs 256 samples of a coherent tone through the whole converter on transistors
and through the model, from one waveform file, and compares the codes sample by sample. The tone
is 125 cycles in 256 samples at 100 MS/s (48.83 MHz), 0.39 V of vd around 1.2 V. The model's
parameters come from block benches run in the same command at tt, and the transistors run as
eight parallel segments of 32 samples, each after four settling clocks. The run takes about
12 minutes on 8 cores and 8 GB, so it is not part of CI. Configuration: ``bench/dynamic.toml``.

Result
------

One run at tt, ``signoff sim bench/dynamic.toml dynamic --corner tt`` (``make dynamic``), with the
extracted folding core and the cosimulated encoder. The encoder's count of the fine bits was
rewritten after this run to shorten its slow path; the new count gives the same code for every
input (the encoder's benches), so the figures stand for the present design:

.. list-table::
   :header-rows: 1

   * - figure
     - model
     - transistors
   * - SNDR of the 256 codes
     - 37.59 dB
     - 33.56 dB
   * - samples whose code differs from the model's
     - 85 of 256
     -
   * - largest difference
     - 1 code
     -

No sample differed by more than one code. Of the 85 that differed, 56 read one code nearer
mid-scale on the transistors than in the model, mostly where the tone is near its peaks. That
is the direction of the held value's droop during the hold phase and of the track-and-hold's
gain below 1, which the model carries only as the block benches measure them. The rest lie near
thresholds, where the running converter's thresholds move with the comparators' kick on the
ring (``doc/failures.rst``, "Thresholds of the running converter"). The 4 dB between the two
SNDR figures is the dynamic error that the model does not hold. With 256 samples the transistor
figure carries more spread than the model's 1,024-sample SNDR bench.
