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
resistors interpolates the four folder outputs into sixteen fine signals. Sixteen fine
comparators resolve a cyclic thermometer code, three coarse ones give the fold, and two range
comparators flag inputs beyond full scale. Each comparator is a small resistively loaded
preamplifier (gain about 3.5) ahead of a StrongARM latch, so the latch's kicks stay off the ring
and the preamplifier outputs. The code appears on `dout` two clocks after the sample.

## Results

The folding core (four folders and the interpolation ring) is drawn, and every bench that
contains it simulates its extracted netlist (capacitance only). The other blocks are
simulated as schematics with estimated wire loads, and the encoder runs as cosimulated logic,
except in the power-down and power benches, which simulate its routed standard cells on vddd.
The figures below are those of the present design, each from `signoff sim` of its bench at the
corner named (one bench at one corner, on this project's machine), except where a line names
the clean-clone sign-off run (`make test`, which runs `signoff run signoff/core.toml` and
`signoff run signoff/niata-fold.toml`); the worst value over the corners run is given. Rows not
met yet are listed in `signoff/pending`, which CI prints. `doc/datasheet.rst` is generated from
a sign-off run by `make datasheet` and names the commit it was made from: the clean-clone
sign-off run of d7d1d89.

| row | limit | result | corner | source |
|---|---|---|---|---|
| typ_ramp, codes never seen in the 128-sample ramp | 0 | 0, clean-clone sign-off run of d7d1d89 (reltol 1e-4, bypass off, xtrtol 7) | tt | extracted core |
| conversion, samples more than one code off | 0 | 0 of 58 at every corner, clean-clone sign-off run of d7d1d89 | every | extracted core |
| dnl | 0.6 LSB | 0.086 LSB | ss_cold | extracted core |
| no_missing_code | 0 | 0 | every | extracted core |
| inl, endpoint line | 0.75 LSB | 0.152 LSB | ss_cold | extracted core |
| mc_yield, samples free of missing codes | 28 of 30 | 30 of 30 (`make mc`) | ss_cold | extracted core |
| wake | 200 ns | 48 ns (ss_cold and ss_hot), clean-clone sign-off run of d7d1d89 | ss_cold | extracted core |
| pd_current | 5 µA | 0.936 µA (also in the clean-clone sign-off run of d7d1d89) | ff_hot | extracted core, routed encoder |
| bias_startup | started | started, clean-clone sign-off run of d7d1d89 | every | schematic |
| power | 7 mW | 6.670 mW, of which the encoder 0.328 mW, clean-clone sign-off run of d7d1d89 | tt | extracted core, routed encoder |
| sndr, 1,024 samples at 49.12 MHz | 33 dB | 34.57 dB (34.77 at ss_cold, 36.82 at tt, 37.47 at ff_hot), clean-clone sign-off run of d7d1d89 | ss_hot | model |
| model_agreement | 0.25 LSB | 0.25 LSB, every threshold agrees, clean-clone sign-off run of d7d1d89 | tt | model against extracted core |
| encoder_bench, failures around the model | 0 | 0 | | RTL, Icarus |
| encoder_reset, unknown outputs | 0 | 0 | | RTL, Icarus |
| encoder_setup, encoder_hold | 0 ns | 1.458 ns, 0.209 ns | flow's ss −40 C and ff −40 C, 5 % derate | routed encoder |
| encoder_routing, violations | 0 | 0 | | routed encoder |
| sndr_stretch | 35 dB | 34.57 dB, missed | ss_hot | model |
| dnl_stretch | 0.4 LSB | 0.086 LSB, met | ss_cold | extracted core |

The project adds rows of its own from the block budgets and the design review.

| row | limit | result | corner | source |
|---|---|---|---|---|
| hold_bandwidth | 1 GHz | 1.005 GHz | ss_cold | schematic |
| hold_lag_spread | 25 ps | 26.14 ps, missed | ss_cold | schematic |
| ladder_lsb, average threshold step | 12.40 to 12.50 mV | 12.414 mV (ff_hot) to 12.440 mV (ss_cold), clean-clone sign-off run of d7d1d89 | every | extracted core |
| hold_gain, held over input in alternating order | 0.990 to 1.0019 | 0.9847 (ss_cold) to 1.0076 (ff_hot), met only at tt | every | schematic |
| track_width | 2.5 ns | 2.805 ns, clean-clone sign-off run of d7d1d89 | ss_cold | extracted core |
| timeout_track_width, track after a timeout cycle | 2.5 ns | 2.817 ns, clean-clone sign-off run of d7d1d89 | ss_cold | schematic |
| gated_clock_pulse, after pd release while clk is high | 4 ns | 4.94 ns, clean-clone sign-off run of d7d1d89 | ss_cold | extracted core |
| comparator_decision, 2 mV | 1000 ps | 617 ps at ss_cold, 530 ps at ss_hot, clean-clone sign-off run of d7d1d89 | ss_cold, ss_hot | schematic |
| comparator_noise, an estimate from .noise | 500 µV | 483 µV (497 µV at a 0.95 V input common mode) | ss_hot | schematic |
| hold_droop, held value from 0.3 ns after the hold edge to the evaluation | 1.9 mV | 1.041 mV (0.399 at tt, 0.900 at ss_hot, 0.120 at ff_hot), clean-clone sign-off run of d7d1d89 | ss_cold | extracted core |
| dynamic_error, ring against its DC value, referred to vd | 0.1 LSB | 0.093 LSB (0.021 at tt, 0.078 at ss_cold, 0.021 at ff_hot), clean-clone sign-off run of d7d1d89 | ss_hot | extracted core |
| dnl_common_mode, at 1.15 V and 1.25 V | 0.6 LSB | 0.066 LSB (ss_cold, 1.15 V), clean-clone sign-off run of d7d1d89 | every | extracted core |
| missing_codes_common_mode | 0 | 0, clean-clone sign-off run of d7d1d89 | every | extracted core |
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
bench's 50 Ω sources is 107.1 ps at tt, 117.1 ps at ss_cold, 124.4 ps at ss_hot and 97.0 ps at
ff_hot (clean-clone sign-off run of d7d1d89).

The full-scale gain has two parts of opposite sign. The ladder's average step is 0.5 to 0.7 %
short of 12.5 mV, because of the two 20 Ω reference pins and the 23 to 27 Ω power-down switch,
which raises the converter's gain. The track-and-hold holds 0.9847 (ss_cold), 0.9886 (ss_hot),
1.0013 (tt) and 1.0076 (ff_hot) of its input in alternating order, set by the charge that the
switch and its half-size dummy leave on the hold node and by the skew between the track and
track_b edges. Only tt keeps the product within the 1 % budget, and the row `hold_gain` is
listed.
The step also moves with the input common mode, to 12.53 mV at 1.15 V and 12.33 mV at 1.25 V at
tt (`signoff sim` of the threshold bench).

### Dynamic accuracy

Each comparator's input preamplifier keeps the StrongARM's reset and evaluation kicks off the
ring and the preamplifier outputs. In the comparator bench, through a 2 kΩ source, the
differential kick fell from 93.7 mV at tt to 1.9 to 3.7 mV over ss_hot, ss_cold and tt, and the
single-ended kick from 369 mV to 42 to 59 mV (`signoff sim` of the comparator bench). Each preamplifier input device carries an off NMOS neutraliser whose two
overlaps cancel its drain overlap, so the held value no longer follows the preamplifier
outputs' settling. The conversion bench adds pairs of samples at thresholds 24, 33, 40 and 48,
each held once after a sample half a fold above and once after one half a fold below, and a
copy of the front end at DC, loaded in the same run after the transient. Over those samples the held differential moved
by at most 1.041 mV (ss_cold) from 0.3 ns after the hold edge to the evaluation (`hold_droop`, 1.9 mV),
and the fine ring differentials at the evaluation lay up to 0.093 LSB (ss_hot) from their DC values,
referred to vd (`dynamic_error`, 0.1 LSB), in the conversion bench of the clean-clone sign-off run
of d7d1d89. The conversion, ramp and agreement benches run at reltol 1e-4
with bypass off and xtrtol 7, because at the default setting two runs of the same pair samples split
differently gave the droop as 1.9 and 3.3 mV and the error as 0.27 and 0.18 LSB (on the design
before the comparator input preamplifiers), and the ramp
read 7 of its 128 samples one code away from the tighter run (every code was seen in both);
xtrtol 7 undoes the trtol of 1 that the encoder's bridges impose, at about half the CPU, with
the same ramp codes (`doc/cpu_time.rst`).
The comparators still reset at the hold edge. The reset in the track phase from a latched go was
not built, because the dynamic error is within its row without it.

### Open points

The comparator input stages are biased all the time, so they load every ring node and
preamplifier output more than the StrongARM pair in reset did. The core with those loads
settles with a time constant of 1.38 ns at tt against 0.49 ns alone (the model's settling
bench), beyond the 0.6 ns per stage of the settling budget, and the model's SNDR fell to
34.57 dB at ss_hot, under the 35 dB stretch row. The 23 dummies draw the same 20 µA as the comparators'
preamplifiers, to keep the 28 preamplifiers' loads equal, and power rose to 6.67 mW at tt against the 7 mW row.
The track-and-hold's lag spread and held gain miss their rows, and its held gain also moves
with the supply (`doc/corners.rst`). The conversion bench at the limits of the input common
mode (`make conv_common_mode`, 1.15 V and 1.25 V at ss_cold and ss_hot) read no sample more
than one code off, but its dynamic error reached 0.102 to 0.108 LSB at three of those four
points (0.077 LSB at ss_cold, 1.15 V), over the 0.1 LSB of the project's row, which the sign-off
judges at 1.2 V. The sign-off run is far over its budget
of 200 CPU-minutes: 454 CPU-minutes for the clean-clone run of d7d1d89, about a third of it the
conversion bench (`doc/cpu_time.rst`). Each miss is listed in
`signoff/pending` and described in `doc/failures.rst` with the attempts made on it.

### Mismatch

Over the 30 mismatch samples of the threshold bench at ss_cold (`make mc` on the present design,
read by `tclsh scripts/mc_report.tcl build/mc`), no sample had a missing code. The front-end
current ran from 1321.1 to 1431.8 µA (median 1377.6), and the least fine-signal gain from 1.429
to 1.758 (median 1.586).

| figure | nominal, ss_cold | median of 30 | worst of 30 |
|---|---|---|---|
| max \|DNL\| | 0.086 LSB | 0.705 LSB | 1.068 LSB |
| max \|INL\| | 0.152 LSB | 1.028 LSB | 1.548 LSB |
| least threshold step | | 6.02 mV | 3.53 mV |

The spread is wider than in the design before the comparator input preamplifiers (0.469 and
0.716 LSB of DNL), whose offset search read offsets up to 4.7 mV wrong (`doc/design_review.rst`,
finding 34) and is no guide. The INL row would not hold under mismatch. The specification judges DNL and INL at the nominal
corners only.

### Model and agreement

`model/niata_fold.sv` is a timed real-number SystemVerilog model of the macro with its pins, and
runs `rtl/encoder.sv` itself as its logic (`doc/model.rst`). Its parameters come from the threshold,
track-and-hold, comparator, start-up and core settling benches, which the SNDR and agreement benches
run again at their own corner; the settling comes from the core with the comparator input stages
on its ring and inputs. The model reads 34.57 dB of SNDR at ss_hot and 36.82 dB at tt for a
1,024-sample tone at 49.12 MHz (`signoff sim` of the SNDR bench). Its comparator noise is an
estimate from `.noise`.

The agreement bench runs one waveform at the model's thresholds ± 0.25 LSB through the model and
the transistors at tt. With the comparator input preamplifiers every one of the 63 thresholds
agreed (0.25 LSB, clean-clone sign-off run of d7d1d89), where 39 did before. At the default
solver setting one sample of the record moved by a code with a 1 nV change of the stimulus
(`doc/failures.rst`). 256
tone samples through both (`make dynamic`, recorded in `doc/dynamic.rst`) were run on the design
before the comparator input preamplifiers only.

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
clean-clone `.ci/run` of d7d1d89 took 69 minutes on 8 cores and 454 CPU-minutes, over the
200 CPU-minutes that a machine with 2 cores needs to finish within CI's 120 minutes
(`doc/cpu_time.rst`; listed in `signoff/pending`). Every whole-converter run holds about 1.3 GB, the power-down and power runs
with the routed encoder 2.4 GB, and up to fifteen runs go at once, so the machine needs about
20 GB of free memory (19.7 GB were in use at one reading during the run of d7d1d89).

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
