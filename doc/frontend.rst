Front end
=========

The front end is the reference ladder, the 28 preamplifiers, the four folders and the
interpolation ring. Every figure here comes from the schematic.

Blocks
------

.. list-table::
   :header-rows: 1

   * - block
     - devices
     - reason
   * - ladder
     - 64 res_high_po_5p73 units of l=1 (about 130 Ω), PMOS switch W=160 L=0.15 at refp
     - about 95 µA at 0.8 V; the switch is 23 to 27 Ω, where 20 µm dropped 19 mV and 40 µm
       left the LSB 1.5 to 1.8 % short
   * - preamp
     - pairs of nfet_01v8 W=8 L=0.5, two 10 µA units each, 15.1 kΩ res_high_po_0p69 loads
       under a shared 2.5 kΩ resistor
     - the shared resistor keeps a fully steered output 0.1 V below vdda, so the folder pair
       behind it stays saturated; W=8 keeps the tails above 0.25 V at ss_cold
   * - folder
     - seven nfet_01v8 pairs W=4 L=0.5 on two units each, 8 kΩ res_high_po_0p69 loads
     - cell width 4 to 5 LSB with the preamplifier gain ahead of it
   * - interpolator
     - 32 segments of 5 kΩ (res_high_po_0p69, l=9.38)
     - 2 kΩ segments loaded the folders and halved their gain
   * - preamp neutralisers
     - an off nfet_01v8 W=4 L=0.15 per input device, gate on that input, drain and source on
       the other output
     - its two overlaps cancel the input device's drain overlap, so the held value no longer
       follows the outputs' settling
   * - comparator input stage (in strongarm)
     - nfet_01v8 pair W=8 L=0.4 on two 10 µA units, 20.0 kΩ res_high_po_0p69 loads, off W=4
       L=0.15 neutralisers; gain 3.4 to 3.8
     - keeps the latch's kicks off the ring and the preamplifier outputs and divides the
       latch's offset; L=0.4 keeps its load on the ring light
   * - comp_dummy
     - the comparator's input stage, biased, loaded by the latch pair in reset
     - equal loads on all 28 preamplifiers; it must follow any change of the comparator's stage

Preamplifier output n (0 to 27) carries threshold k = 4n − 16 and takes taps t(8 + 2n) and
t(56 − 2n). Folder i takes preamplifiers n = i, i + 4, … i + 24 and drives ring nodes 4i and
4i + 16. Fine signal m rises at thresholds m and 32 + m and falls at 16 + m and 48 + m.

One folder at ss_hot
--------------------

Before the other folders were sized, one folder with its seven preamplifiers was swept at
ss_hot (``make one_folder``, bench ``one_folder``, schematic). The first cut had W=4 preamplifier
inputs, one unit per pair and 23.9 kΩ loads. The final design is the one in ``spice/``.

.. list-table::
   :header-rows: 1

   * - figure
     - first cut
     - final
   * - cell width, tanh-equivalent
     - 6.2 LSB
     - 4.69 LSB
   * - gain from vd at the crossings k = 0, 32, 64
     - 2.20, 2.22, 2.20
     - 2.95, 2.98, 2.95
   * - end-threshold error at k = 0 and k = 64
     - +0.011 and −0.010 LSB
     - +0.022 and −0.007 LSB

The end thresholds are not pulled by the missing neighbours, so no guard preamplifier was added.
The final cell width at the other corners is 4.03 LSB at tt, 3.78 LSB at ss_cold (under the
4 LSB target) and 4.82 LSB at ff_hot.

Sweeps over the corners
-----------------------

The figures below come from the front-end sweep that is now the first half of the threshold
bench, without comparator offsets, at an input common mode of 1.2 V.

.. list-table::
   :header-rows: 1

   * - corner
     - DNL
     - INL
     - LSB
     - least fine-signal gain
     - front-end current
     - ring common mode
   * - tt
     - 0.072 LSB
     - 0.132 LSB
     - 12.224 mV
     - 1.97
     - 1696 µA
     - 1.263 V
   * - ss_cold
     - 0.082 LSB
     - 0.150 LSB
     - 12.251 mV
     - 1.75
     - 1340 µA
     - 1.154 V
   * - ss_hot
     - 0.061 LSB
     - 0.112 LSB
     - 12.253 mV
     - 2.03
     - 1683 µA
     - 1.006 V
   * - ff_hot
     - 0.056 LSB
     - 0.102 LSB
     - 12.195 mV
     - 2.32
     - 2443 µA
     - 1.277 V

At input common modes of 1.15 V and 1.25 V the least gain is 1.57 and 1.52 at ss_cold, and DNL
stays under 0.07 LSB. The table above is the first cut's, with a 40 µm ladder switch and 50 Ω
reference sources in the bench, so its LSB is about 2 % short of 12.5 mV. With the 160 µm
switch and 20 Ω sources the step is 12.41 to 12.45 mV at the four corners (``signoff sim`` of
the threshold bench), and it moves with the input common mode, to 12.53 mV at 1.15 V and
12.33 mV at 1.25 V at tt.

Open points
-----------

Settling, from an AC run of each path at its own crossing (a development deck that is not kept in
the project), is 0.65 ns for the preamplifier and
1.15 to 1.20 ns for the whole path at tt, and 0.79 ns and 1.42 to 1.48 ns at ss_hot. The 0.6 ns
per stage budget is met only by the preamplifier at ff_hot. About 15 fF of comparator input
on every preamplifier output and ring node is the cause, so a smaller comparator input pair or
about 1.5 mW more current would be needed.

Threshold spread from mismatch was estimated by hand from the kit's mismatch coefficients at
about 5.5 mV (0.44 LSB) referred to vd, more than twice the 2.5 mV budget. The largest terms are
the preamplifier input devices (3.4 mV), the folder tails (2.9 mV) and the folder loads
(2.6 mV). The mismatch runs of the threshold bench measure it, and their result is in the
README.
