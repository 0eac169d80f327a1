# niata-fold

niata-fold is a 6-bit, 100 MS/s folding and interpolating ADC hard macro in SKY130 for an on-die
supply-droop monitor. It converts a divided core-rail sample every 10 ns, sleeps on the pin `pd`
between monitoring bursts and must wake within 200 ns. The analog blocks are hand-written SPICE
on the kit's transistors and passives, and the encoder is synthesisable SystemVerilog that runs
inside the whole-circuit transients through ngspice's d_cosim and Verilator, and as its routed
standard cells in the power benches. A timed real-number SystemVerilog model of the macro, with
the same encoder as its logic, serves chip simulations and the SNDR figure.

```
 vinp ┐ track_hold x2        28 preamps        4 folders        ring x4      16 fine StrongARM ┐
 vinn ┴─[TG+MIM]─ vhp/vhn ──(vd − threshold)──(7 pairs each)──(32 res)─────────────────────────┤ encoder ─ dout[5:0]
 refp ┐                        │ P0 P16 P32 P48 P64 ─────────────────── 3 coarse + 2 range ─────┤  (SV)  ─ ovr
 refn ┴─ ladder 64 × 12.5 mV ──┘ taps 2 to 62                                                   │
 clk, pd ─ clock_gen (pd gate, T/H and comparator phases)   bias (beta multiplier, start-up, pd) ┘
```

A differential track-and-hold samples vd = vinp − vinn on the rising clock edge. Each of 28
four-input preamplifiers compares vd with one threshold taken from a 64-unit reference ladder,
four folders of seven pairs fold those outputs four times over full scale, and a ring of 32
resistors interpolates the four folder outputs into sixteen fine signals. Sixteen fine StrongARM
comparators resolve a cyclic thermometer code, three coarse ones give the fold, and two range
comparators flag inputs beyond full scale. The code appears on `dout` two clocks after the sample.

## Results

The folding core (four folders and the interpolation ring) is drawn, and every bench that
contains it simulates its extracted netlist (capacitance only). The other blocks are
simulated as schematics with estimated wire loads, and the encoder runs as cosimulated logic,
except in the power-down and power benches, which simulate its routed standard cells on vddd.
Unless a line says otherwise, every figure below was made by the sign-off run of a clean clone
(`make test`, which runs `signoff run signoff/core.toml` and `signoff run signoff/niata-fold.toml`),
and the worst value over the row's corners is given. Rows not met yet are listed in
`signoff/pending`, which CI prints. `doc/datasheet.rst` is generated from the same run.

| row | limit | result | corner | source |
|---|---|---|---|---|
| typ_ramp, codes never seen in the 128-sample ramp | 0 | 0 | tt | extracted core |
| conversion, samples more than one code off | 0 | 4 of 42 at ss_cold and 2 at ss_hot, missed; 0 at tt and ff_hot | ss_cold | extracted core |
| dnl | 0.6 LSB | 0.086 LSB | ss_cold | extracted core |
| no_missing_code | 0 | 0 | every | extracted core |
| inl, endpoint line | 0.75 LSB | 0.152 LSB | ss_cold | extracted core |
| mc_yield, samples free of missing codes | 28 of 30 | 30 of 30 | ss_cold | extracted core |
| wake | 200 ns | 48 ns | ss_cold | extracted core |
| pd_current | 5 µA | 0.660 µA, of which the encoder 0.093 µA | ff_hot | extracted core, routed encoder |
| bias_startup | started | started | every | schematic |
| power | 7 mW | 5.324 mW, of which the encoder 0.323 mW | tt | extracted core, routed encoder |
| sndr, 1,024 samples at 49.12 MHz | 33 dB | 37.41 dB (37.94 at ff_hot) | ss_hot | model |
| model_agreement | 0.25 LSB | 1.25 LSB, missed: 39 of 63 thresholds agree | tt | model against extracted core |
| encoder_bench, failures around the model | 0 | 0 | | RTL, Icarus |
| encoder_reset, unknown outputs | 0 | 0 | | RTL, Icarus |
| encoder_setup, encoder_hold | 0 ns | 1.458 ns, 0.209 ns | flow's ss −40 C and ff −40 C, 5 % derate | routed encoder |
| encoder_routing, violations | 0 | 0 | | routed encoder |
| sndr_stretch | 35 dB | 37.41 dB, met | ss_hot | model |
| dnl_stretch | 0.4 LSB | 0.086 LSB, met | ss_cold | extracted core |

The project adds rows of its own from the block budgets and the design review.

| row | limit | result | corner | source |
|---|---|---|---|---|
| hold_bandwidth | 1 GHz | 1.018 GHz | ss_cold | schematic |
| hold_lag_spread | 25 ps | 26.93 ps, missed | ss_cold | schematic |
| ladder_lsb, average threshold step | 12.40 to 12.50 mV | 12.414 to 12.440 mV | every | extracted core |
| hold_gain, held over input in alternating order | 0.990 to 1.0019 | 0.9829 (ss_cold) to 1.0059 (ff_hot), met only at tt | every | schematic |
| track_width | 2.5 ns | 2.808 ns | ss_cold | extracted core |
| gated_clock_pulse, after pd release while clk is high | 4 ns | 4.94 ns | ss_cold | extracted core |
| comparator_decision, 2 mV | 1000 ps | 1276.7 ps at ss_cold, missed; 897 ps at ss_hot | ss_cold, ss_hot | schematic |
| comparator_noise, an estimate from .noise | 500 µV | 401 µV | ss_hot | schematic |
| dnl_common_mode, at 1.15 V and 1.25 V | 0.6 LSB | 0.065 LSB | ss_cold | extracted core |
| missing_codes_common_mode | 0 | 0 | every | extracted core |
| encoder_cosim, code errors through the bridges | 0 | 0 | tt | RTL in d_cosim |
| core: fine_gain, least fine-signal slope | 1.5 | 1.706 | ff_hot | extracted |
| core: fine_tau, slowest fine signal | 0.6 ns | 0.567 ns | ss_hot | extracted |
| core: DRC, LVS | 0 errors, match | 0 errors, match | | drawn core |

The drawn core is 7,013 µm² (`core.area_um2`) with 556 fF of extracted wiring capacitance
(`core.wiring_fF`), about 32 fF on each folder output. Its picture is `doc/core_layout.png`,
made by `make layout_png`.

### Aperture delay and gain

The conversion bench judges each sample against the input at its effective sampling instant:
the end of the track phase less the aperture delay, which the same run fits from the hold nodes
against the input over the last 1.2 ns of every track phase. The aperture delay through the
bench's 50 Ω sources is 108.5 ps at tt, 117.4 ps at ss_cold, 126.6 ps at ss_hot and
99.0 ps at ff_hot.

The full-scale gain has two parts of opposite sign. The ladder's average step is 0.5 to 0.7 %
short of 12.5 mV, because of the two 20 Ω reference pins and the 23 to 27 Ω power-down switch,
which raises the converter's gain. The track-and-hold holds 0.9829 (ss_cold), 0.9877 (ss_hot),
0.9992 (tt) and 1.0059 (ff_hot) of its input in alternating order, set by the charge that the
switch and its half-size dummy leave on the hold node and by the skew between the track and
track_b edges. Only tt keeps the product within the 1 % budget, and the row `hold_gain` is
listed.
The step also moves with the input common mode, to 12.53 mV at 1.15 V and 12.33 mV at 1.25 V at
tt (`signoff sim` of the threshold bench).

### Open points

At ss_cold and ss_hot the conversion bench still reads tone samples two codes towards
mid-scale after the aperture delay is taken out (4 and 2 of 42). Two mechanisms behind it were
found in copies of the conversion and ramp decks that wrote the hold nodes and the ring out
(`signoff sim` on the schematic, `doc/failures.rst`). The drain overlaps of the preamplifier
input devices couple their still-settling outputs back onto the hold nodes, which pulls each
tone sample towards the one before by 1.4 to 7 mV at ss_hot. The comparators' reset at the
hold edge lifts the interpolation ring by 1 V, and the ring has not settled by the next
evaluation, so each threshold in the running converter depends on the neighbours' last
decisions. It is also the mechanism found behind the codes that the 128-sample ramp at tt
(0.52 LSB a sample) lost with every timing change tried in the comparators or the
track-and-hold.

Neutralisation capacitors across each preamplifier, with a smaller hold capacitor, brought
the conversion misses to 0 and 0 but cost the ramp code 43, and with the faster comparator
latch, which met the decision row, codes 7 and 60.
Capacitors from each comparator input to its clock returned the reset kick and kept every ramp
code (1 and 1 conversion misses), but failed the mismatch run of the threshold bench. All of it
was set back, so the figures above are those of the present design. These figures come from
`signoff sim` of the conversion, ramp and threshold benches on copies of the project, on the
schematic (`doc/failures.rst`). A review of the change
(`doc/design_review.rst`, findings 28 to 33) proposes resetting the comparators in the track
phase, once all are done, which removes the kick where it starts. It is the next step on these
rows.

At the limits of the input common mode the same miss grows (`make conv_common_mode` with the
present design, on the schematic): 3 samples at 1.15 V and 8 at 1.25 V at ss_cold, 7 and 1 at
ss_hot.
The track-and-hold's lag spread and held gain miss their rows as above, and its held gain
also moves with the supply (`doc/corners.rst`). Each miss is listed in `signoff/pending` and
described in `doc/failures.rst` with the attempts made on it.

### Mismatch

Over the 30 mismatch samples of the threshold bench at ss_cold (the mc_yield run of the same
sign-off run, read by `tclsh scripts/mc_report.tcl build/signoff/niata-fold`), no sample had a
missing code. The front-end current ran from 1320.5 to 1432.7 µA (median 1377.3), and the least
fine-signal gain from 1.430 to 1.732 (median 1.584).

| figure | nominal, ss_cold | median of 30 | worst of 30 |
|---|---|---|---|
| max \|DNL\| | 0.086 LSB | 0.469 LSB | 0.716 LSB |
| max \|INL\| | 0.152 LSB | 0.960 LSB | 1.856 LSB |
| least threshold step | | 7.85 mV | 5.63 mV |

The INL row would not hold under mismatch. The specification judges DNL and INL at the nominal
corners only.

### Model and agreement

`model/niata_fold.sv` is a timed real-number SystemVerilog model of the macro with its pins, and
runs `rtl/encoder.sv` itself as its logic (`doc/model.rst`). Its parameters come from the threshold,
track-and-hold, comparator, start-up and core settling benches, which the SNDR and agreement benches
run again at their own corner. The model reads 37.41 to 37.94 dB of SNDR over the corners for a
1,024-sample tone at 49.12 MHz, about what an ideal 6-bit quantiser gives at that amplitude,
because it holds the small static errors of the block benches and none of the dynamic errors of
the running transistors below. Its comparator noise is an estimate from `.noise`.

The agreement bench runs one waveform at the model's thresholds ± 0.25 LSB through the model and
the transistors at tt. The model reads every pair exactly; the transistors read 39 of the 63
thresholds as the model does, and the others lie 0.25 to 1.25 LSB away, in both directions. The
model holds the thresholds of the threshold bench, which keeps the input still, while the running
converter's thresholds move with the comparators' kick on the ring and the held value's droop,
the mechanism of the conversion misses above. The row is listed with its figure. 256 tone samples
through both (`make dynamic`, recorded in `doc/dynamic.rst`) differ by at most one code, on 85
samples, and give 37.59 dB on the model against 33.56 dB on the transistors.

### Encoder

The encoder goes through the kit's stock OpenROAD flow for sky130hd (`flow/encoder.tcl`) with
the slow corner at ss, 1.60 V, −40 C, because the kit's cells are slower cold than hot at low
supply and the kit has no 0 C Liberty, and the fast corner at ff, 1.95 V, −40 C. It closes with
1.458 ns of setup and 0.209 ns of hold slack under a 5 % derate, with no routing or antenna
violation, in 214 cells (764 with taps and fill). The routed netlist, with the kit's cell SPICE,
runs on vddd in the power-down and power benches (`make encoder_cells`). The kit's cell SPICE
gives its transistors no junction areas. In a scratch run of the first routed netlist (146 cells)
alone at ff, 100 C, a copy of the cells with drain and source areas of 0.29 µm per µm of width
leaked 0.0690 µA against 0.0675 µA without them.

The sign-off verdict is `SIGNOFF OPEN` when everything that fails is listed in
`signoff/pending`.

## Pins

| pin | direction | function |
|---|---|---|
| vinp, vinn | analog in | differential input, vd = vinp − vinn from −0.4 V to +0.4 V, common mode 1.15 V to 1.25 V |
| refp, refn | analog in | reference, 1.6 V and 0.8 V, about 95 µA through the ladder |
| clk | in | 100 MHz sample clock, sampled on the rising edge |
| pd | in | power-down, high asleep |
| dout[5:0] | out | code, two clocks after the sample, 0 while asleep |
| ovr | out | vd beyond full scale, code clamped to 0 or 63 |
| vdda, vssa | supply | analog supply, 1.62 V to 1.98 V |
| vddd, vssd | supply | encoder supply |

A single-ended divided rail needs a differential driver, because the preamplifiers keep their
gain only within the common-mode range above.

## Wake-up

pd is released asynchronously. The clock gate takes pd through a latch that is transparent
while clk is low, so a release during a high phase of clk waits for the next whole high phase,
and entering power-down never cuts a phase short. The bias settles within 75 ns at every
corner with the converter's 168 tail gates (start-up bench), the encoder masks the first three
captures, and the host discards 20 clocks after pd falls. Until then `dout` may show codes far
from the input. If the clock is stopped while pd is high, the comparators stay in their last
decision rather than in reset.

## Use

    make typ     # the whole converter on transistors at typical, a 128-sample ramp
    make test    # measurement tests and the whole sign-off, as CI runs it

Other targets: `make conv`, `make thresholds`, `make wake`, `make pd`, `make power`,
`make startup` (one bench at typical), `make mc` (30 mismatch samples of the threshold bench at
1.62 V, slow, 0 C, printing each sample's thresholds and the spread of current, gain, DNL, INL
and least step), `make sndr` (the model's SNDR at typical, with its parameters from the block
benches), `make agree` (model and transistors at the model's thresholds), `make dynamic` (256
tone samples through transistors and model), `make logic` (the encoder's bench around the
model, its reset test and the stock flow), `make flow` and `make encoder_cells` (the routed
encoder and its transistor netlist), `make datasheet` (`doc/datasheet.rst` and its plots from
the last sign-off run, which it runs first in a fresh clone), `make conv_common_mode` (the
conversion bench at 1.15 V and 1.25 V of input common mode at ss_cold and ss_hot), `make crossed`
(block benches at the crossed corners of `doc/corners.rst`), `make layout` (the core's layout,
then DRC, LVS, extraction and its row) and `make layout_png`.

The model runs alone with `tclsh scripts/model.tcl PARAMS WAVEFORM CODES ?SEED?` under Icarus
Verilog; the file formats are in `doc/model.rst`.

The project needs the tools of this machine image: ngspice 45 with d_cosim, Verilator, Icarus
Verilog, Tcl 8.6 with tcllib, Magic, Netgen, KLayout (with its Python module for the picture),
OpenROAD, Yosys and OpenROAD-flow-scripts under `$FLOW_HOME`, and the SKY130 kit under
`$PDK_ROOT`. `.ci/run` installs gnuplot from the distribution for the datasheet's plots. It also needs `signoff`, the sign-off
command installed on the machine, which runs every bench at the typical, slow and fast corners and
holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. A
clean-clone `.ci/run` took 58 minutes on 8 cores and about 350 CPU-minutes, over the
200 CPU-minutes that a machine with 2 cores needs to finish within CI's 120 minutes
(`doc/cpu_time.rst`). Every whole-converter run holds about 1 GB, the power-down and power runs
with the routed encoder 2.4 GB, and up to fifteen runs go at once, so the machine needs an
estimated 16 GB of free memory.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a file, with `core.spice` and `niata_fold.spice` as the levels above |
| layout/ | the Magic script that draws the folding core, and the script for its picture |
| rtl/ | the encoder and its cosimulation wrapper |
| model/ | the timed real-number model, its waveform reader and the top that runs it |
| flow/ | the stock flow's settings and constraints for the encoder, and the scripts that run it and write its transistor netlist |
| bench/ | ngspice decks, one a bench, and the shared fixture |
| scripts/ | measurements in Tcl, the model's parameters, runner and FFT, the record and datasheet scripts, the cosimulation build |
| signoff/ | the sign-off configurations (the converter, the drawn core), the locked limits and the pending list |
| tests/ | tests of the measurements, encoder testbenches, planted faults, test cases |
| doc/ | datasheet, model reference, design review, design failures, crossed corners, the dynamic record, CPU times, block notes and pictures |
