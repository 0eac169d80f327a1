# niata-fold

niata-fold is a 6-bit, 100 MS/s folding and interpolating ADC hard macro in SKY130 for an on-die
supply-droop monitor. It converts a divided core-rail sample every 10 ns, sleeps on the pin `pd`
between monitoring bursts and must wake within 200 ns. The analog blocks are hand-written SPICE
on the kit's transistors and passives, and the encoder is synthesisable SystemVerilog that runs
inside the whole-circuit transients through ngspice's d_cosim and Verilator.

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

Every figure below comes from the schematic, because no block is drawn yet. Unless a line says
otherwise, each was made by the first whole sign-off run of this design (`signoff run
signoff/niata-fold.toml`, as `make test` runs it), and the worst value over the row's corners is
given. Rows not met yet and parts not built yet are listed in `signoff/pending`, which CI prints.

| row | limit | result | corner | source |
|---|---|---|---|---|
| typ_ramp, codes never seen in the 128-sample ramp | 0 | 0 | tt | schematic |
| conversion, samples more than one code off | 0 | not measured: the run passed the bench's time limit | every | schematic |
| dnl | 0.6 LSB | 0.085 LSB | worst of four | schematic, core not drawn |
| no_missing_code | 0 | 0 | every | schematic, core not drawn |
| inl, endpoint line | 0.75 LSB | 0.151 LSB | worst of four | schematic, core not drawn |
| mc_yield, samples free of missing codes | 28 of 30 | 30 of 30 | ss_cold | schematic |
| wake | 200 ns | 53 ns | worst of four | schematic |
| pd_current | 5 µA | 0.070 µA, encoder excluded | ff_hot | schematic |
| bias_startup | started | started | every | schematic |
| power | 7 mW | 4.89 mW, encoder excluded (`signoff sim` of the power bench) | tt | schematic |
| sndr, model_agreement | 33 dB, 0.25 LSB | not built | | model |
| encoder_reset, unknown outputs | 0 | 0 | Icarus | RTL |
| encoder_bench, encoder flow rows | | not built | | |
| dnl_stretch | 0.4 LSB | 0.085 LSB, met | worst of four | schematic |

The project adds rows of its own from the block budgets and the design review.

| row | limit | result | corner | source |
|---|---|---|---|---|
| hold_bandwidth | 1 GHz | 0.934 GHz, missed | ss_cold | schematic |
| hold_lag_spread | 25 ps | 28.8 ps, missed | ss_cold | schematic |
| track_width | 2.5 ns | not measured, it comes from the conversion run | every | schematic |
| comparator_decision, 2 mV | 1000 ps | 897 ps | ss_hot | schematic |
| comparator_noise, an estimate from .noise | 500 µV | 401 µV | ss_hot | schematic |
| dnl_common_mode, at 1.15 V and 1.25 V | 0.6 LSB | 0.067 LSB (`signoff sim`, ss_cold only) | ss_cold | schematic |
| missing_codes_common_mode | 0 | 0 (`signoff sim`, ss_cold only) | ss_cold | schematic |
| encoder_cosim, code errors through the bridges | 0 | 0 | tt | RTL in d_cosim |

With the kit's mismatch (the 30 samples at ss_cold), DNL reaches 0.87 LSB and INL 1.69 LSB.
No missing code appeared, but the INL row would not hold under mismatch, which the
specification judges at the nominal corners only.

A wider T/H switch met both T/H rows (1.04 GHz and 21.5 ps at ss_cold) and gave track phases of
at least 2.84 ns, but the ramp then skipped code 11 and the conversion bench read 2 of 42 samples
at tt, and 6 at ss_hot, 2 codes off on the 49 MHz tone. That switch was set aside, as
`doc/failures.rst` records. The conversion and track-width rows have not yet finished a run with
the present switch.

The sign-off verdict is `SIGNOFF OPEN` when everything that fails is listed in
`signoff/pending`. The
rows that need the behavioural model (SNDR, agreement, the encoder bench around the model) and
the encoder's OpenROAD flow are not built, and the DNL, INL and missing-code rows are judged on
the schematic because the folding core is not drawn yet. The power-down and power figures leave
out the encoder, which runs as cosimulated logic and draws nothing from vddd.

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

pd is released asynchronously. The bias settles within 80 ns at every corner, the encoder masks
the first three captures, and the host discards 20 clocks after pd falls. Until then `dout` may
show codes far from the input (a code of 63 with ovr was seen at ss_cold).

## Use

    make typ     # the whole converter on transistors at typical, a 128-sample ramp
    make test    # measurement tests and the whole sign-off, as CI runs it

Other targets: `make conv`, `make thresholds`, `make wake`, `make pd`, `make power`,
`make startup` (one bench at typical) and `make mc` (30 mismatch samples of the threshold bench at
1.62 V, slow, 0 C, printing each sample's thresholds).

The project needs the tools of this machine image: ngspice 45 with d_cosim, Verilator, Icarus
Verilog, Tcl 8.6 and the SKY130 kit under `$PDK_ROOT`. It also needs `signoff`, the sign-off
command installed on the machine, which runs every bench at the typical, slow and fast corners and
holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a file, with `core.spice` and `niata_fold.spice` as the levels above |
| rtl/ | the encoder and its cosimulation wrapper |
| bench/ | ngspice decks, one a bench, and the shared fixture |
| scripts/ | measurements in Tcl, the cosimulation build |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| tests/ | tests of the measurements, encoder testbenches, planted faults, test cases |
| doc/ | design review, design failures, CPU times and block notes |
