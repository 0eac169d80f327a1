Crossed corners
===============

The locked corners pair slow devices with high-value passives and fast devices with
low-value passives, at the supply and temperature that make each slowest or fastest. The
operating range also allows the crossings below, where a block can fail in a way the locked
corners miss: a low-value resistor with slow devices sets more bias current and less headroom,
and a fast process at low supply or with high-value passives gives the largest gains and the
shortest timeouts. Each block's shortest bench was run once at each crossing with
``make crossed`` (configuration ``bench/crossed.toml``, ``signoff sim`` with no mismatch), on
the schematic blocks of the present design. These runs do not gate the sign-off.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - passives
   * - ss_lowrc_cold
     - ss
     - 1.62 V
     - 0 C
     - low
   * - ss_lowrc_hot
     - ss
     - 1.62 V
     - 100 C
     - low
   * - ff_lowvdd_hot
     - ff
     - 1.62 V
     - 100 C
     - low
   * - ff_highvdd_cold
     - ff
     - 1.98 V
     - 0 C
     - low
   * - ff_highrc
     - ff
     - 1.98 V
     - 100 C
     - high

Results
-------

.. list-table::
   :header-rows: 1

   * - figure
     - ss_lowrc_cold
     - ss_lowrc_hot
     - ff_lowvdd_hot
     - ff_highvdd_cold
     - ff_highrc
   * - threshold bench: max \|DNL\|, LSB
     - 0.074
     - 0.055
     - 0.067
     - 0.084
     - 0.080
   * - max \|INL\|, LSB
     - 0.132
     - 0.100
     - 0.107
     - 0.151
     - 0.143
   * - missing codes
     - 0
     - 0
     - 0
     - 0
     - 0
   * - average step, mV
     - 12.407
     - 12.405
     - 12.414
     - 12.419
     - 12.447
   * - least fine-signal gain
     - 1.92
     - 2.12
     - 2.15
     - 2.30
     - 3.01
   * - end preamplifier tail voltage, V
     - 0.257
     - 0.289
     - 0.321
     - 0.285
     - 0.329
   * - front-end current, µA
     - 2037
     - 2540
     - 2416
     - 2196
     - 2140
   * - comparator: decision at 2 mV, ps
     - 1277
     - 897
     - 610
     - 432
     - 417
   * - comparator noise estimate, µV rms
     - 314
     - 401
     - 420
     - 338
     - 433
   * - clock generator: narrowest track phase, ns
     - 3.28
     - 3.31
     - 3.60
     - 3.95
     - 3.54
   * - clk to hold edge, ps
     - 398
     - 390
     - 326
     - 208
     - 239
   * - narrowest gated clock pulse after release (encoder), ns
     - 5.11
     - 5.10
     - 5.07
     - 5.06
     - 5.05
   * - power-down current, µA
     - 0.049
     - 0.054
     - 0.055
     - 0.048
     - 0.057
   * - track-and-hold: bandwidth, GHz
     - 1.030
     - 1.064
     - 1.365
     - 1.868
     - 1.680
   * - tracking-lag spread, ps
     - 26.77
     - 22.94
     - 13.18
     - 8.41
     - 10.53
   * - held gain in alternating order
     - 0.9784
     - 0.9867
     - 1.0228
     - 1.0081
     - 1.0078
   * - pedestal, mV
     - 8.89
     - 4.53
     - 9.66
     - 4.70
     - 3.99
   * - bias: started
     - 1
     - 1
     - 1
     - 1
     - 1
   * - settling within 1 % after release, ns
     - 80.8
     - 67.7
     - 56.0
     - 49.1
     - 51.4

What failed
-----------

The comparator took 1277 ps to decide at 2 mV at ss_lowrc_cold, against the 1 ns budget that
the row ``comparator_decision`` held at ss_hot only. The comparator has no passives, and the
locked ss_cold corner gives the same 1276.7 ps (``signoff sim`` of the comparator bench), so
cold, not hot, is the slow end of the StrongARM at slow process. The row now holds at ss_cold
and ss_hot, and its miss at ss_cold is listed in ``signoff/pending``. A latch of W=4 L=0.3
decided in 772 ps at ss_lowrc_cold and 517 ps at ff_lowvdd_hot, but the 128-sample ramp lost
codes with it, so it was set back (``doc/failures.rst``).

The low-value passives raise the bias current by a third at slow process (2037 µA of front
end against 1374 µA at ss_cold), which leaves the end preamplifier tails at 0.257 V, just above
the 0.25 V budget. Every threshold figure holds.

The track-and-hold's held gain in alternating order runs from 0.9784 at ss_lowrc_cold to
1.0228 at ff_lowvdd_hot, further outside the row ``hold_gain`` (0.990 to 1.0019) than any
locked corner, and it moves with the supply at fast process (1.0228 at 1.62 V against 1.0081
at 1.98 V). The lag spread at ss_lowrc_cold (26.77 ps) is the same miss as at ss_cold. Both
rows are listed in ``signoff/pending``, and the crossed held gain under a key of its own
there. The track-and-hold bench was run again on its own for these figures, at each crossing
in parallel, with the present half-size dummy.
