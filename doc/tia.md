# Transimpedance front-end

`tia` is the alternative to the log pixel: a 20 x 20 um pw2nd photodiode at the inverting input of a two-stage Miller opamp, with a feedback resistor of `sky130_fd_pr__res_xhigh_po_0p35` in parallel with a MIM capacitor. The output rises from the reference by the photocurrent times R_f, so the response is linear from 500 pA to 50 nA instead of logarithmic. This release sizes and signs off the front-end at schematic level. Its layout is for the next release.

## Circuit

| port | use |
|---|---|
| VDD | supply, 1.62 to 1.98 V |
| GND | ground and substrate |
| IBIAS | bias current into the block, 1 uA in every bench |
| OUT | output, driving 10 pF in every bench |

The photodiode node PD is internal. Benches light it with a current source from `xdut.pd` to ground.

| device | role | size (W / L in um) |
|---|---|---|
| MB0 | nfet diode on IBIAS, the bias master | 2 / 4 |
| MB1, MPB | feed of the pfet diode PB | nfet 2 / 4, pfet 4 / 4 |
| MPR, MREF | the reference: a pfet source into a diode-connected nfet | pfet 4 / 4, nfet 4 / 8 |
| MT | tail, one unit of the bias master | 2 / 4 |
| M1, M2 | nfet input pair, PD on M1 and REF on M2 | 5 / 1 |
| M3, M4 | pfet mirror load | 4 / 8 |
| M6 | pfet output stage, four mirror units | 4 / 8, m = 4 |
| M7 | nfet output sink, two bias units | 2 / 4, m = 2 |
| XCC | Miller MIM, N2 to OUT | 30 x 30 |
| XRF | feedback resistor, OUT to PD | 0.35 x 1377 (10.11 MOhm at 27 C) |
| XCF | feedback MIM, OUT to PD | 12.75 x 12.75 (333 fF at tt) |

The reference is one diode-connected nfet, the shortest chain there is, because each further device in the chain adds about 0.5 V to the reference and takes it from the output span. The reference sits at 613 mV (ff_hot) to 704 mV (ss_cold), which is also the photodiode's reverse bias. The input pair is nfet, because a pfet_01v8 needs 1.0 to 1.2 V of V_SG at these currents, so a pfet pair would need the reference below 0.3 V at 1.62 V. The front-end draws 5.90 to 5.94 uA from VDD, the 1 uA bias included.

The sizes are the output of `bin/hipla tia` and are kept in `design/tia.params`. `bin/hipla netlist` writes `cells/tia.spice` and `signoff/tia.param` from it.

## The feedback resistor over temperature

The kit's card for the xhigh_po body gives tc1 = -1.47e-3 - 5e-7 rs per kelvin (-2.62e-3 at 2300 Ohm/sq) and tc2 = 2.7e-6 about 25 C, so R_f is 1.36 times its tt value at ss_cold. ngspice does not apply that coefficient, because the body's resistance expression depends on its own terminal voltage, which turns the resistor into a behavioural element that ignores the model card's tc1 and tc2. The heads keep their own small coefficient. In ngspice a 1220 um resistor reads 8.998 MOhm at tt at -40 and at 85 C alike (passive-4.3 in `tests/passive.test`), so the sign-off benches see R_f move by the sheet resistance corner alone (2000 +/- 300 Ohm/sq).

The tool therefore sizes for both views. Every figure it predicts is the worse of R_f by the card and R_f as ngspice simulates it, and `bin/hipla tia-predict` prints both. At ss_cold the card gives 13.80 MOhm and a 30.6 kHz feedback pole, and ngspice 11.68 MOhm and 36.2 kHz. The ss_cold rows of `signoff run` therefore run about 18 % lighter on R_f than the silicon would, and the sizing rule below is what holds the card's corner.

## Sizing

`make tia` builds the tables of the size ladders and runs `bin/hipla tia`, which starts from the first hand-drawn sizes and writes `design/tia.params`. At 2d45058, `bin/hipla tia -jobs 4` evaluated 27 candidates and took 221 s (11.3 CPU-min), the ngspice check included.

For each candidate the feedback pair is set first:

1. R_f is the longest resistor whose output at 50 nA stays 50 mV below the output pfet's saturation edge (2 I_D / g_m) at every corner, in both views of R_f. The reference and the edge come from the device tables, so the budget is 50 nA x R_f,max <= VDD_min - V_REF - V_DSsat with each term at its own corner. The least room is at ss_cold by the card (50.4 mV at 50 nA).
2. C_f is the largest square MIM, on a 0.25 um step, whose pole with R_f lies at 1.5 times the bandwidth row's 20 kHz at every corner and in both views. The margin covers the model's error, the loop's own poles and the MIM's step.

The search then walks ladders of the input pair (5 / 1 to 20 / 2), the mirror (2 / 4 to 4 / 8), the reference (1 / 4 to 4 / 8), the output stage (m = 4, 6, 8), the sink (m = 2, 3, 4) and the Miller capacitor (16, 22 and 30 um sides), one ladder at a time, for up to three passes. Each candidate is scored at every point of the plan that `hipla::plan` builds from `signoff/tia.limits.toml`, with the output's room as a constraint, and candidates are admitted and ranked by `hipla::rank` as for the column. The jobs run on `hipla::pool`'s threads. The first-ranked candidate is checked by `hipla::verify` in a copy of the project with `signoff sim` of the ac, dc and supply benches at their rows' own samples, and the file is written only after that check passes.

The least margin is the supply row's at every candidate, so the ranking chose the 5 / 1 um input pair, which leaves 0.03 uA more of it, over the 10 / 2 um pair, which held the output sigma at 2.79 mV and the stretch offset row at 1.07 mV at 9ae77cb. Stretch rows gate nothing and carry no weight in the search.

A specification that no feedback pair can meet stops the run with the row's name and writes nothing. With the bandwidth rows at 2000 kHz (`tests/cases/tia_infeasible.limits.toml`) the run stops at the feedback pair:

    tia: no feedback pair meets row bandwidth: R_f at the span's greatest (1.38e+07 Ohm at ss_cold) needs C_f of 3.84 fF for a 3000 kHz pole, under the 11.2 fF of the smallest MIM (2 um)

## Model

`hipla::tia` solves the bias branches, the reference, the tail and the output stage from the device tables at each device's own W and L, and the photodiode's capacitance and dark current from `hipla::junction`. The small-signal circuit has five nodes (PD, N1, N2, OUT and TAIL) with each transistor's g_m, g_ds, g_mb and gate capacitances, R_f with its poly-to-substrate capacitance, C_f, the Miller MIM, the photodiode and the 10 pF load. It is solved on the ac bench's own grid (10 Hz to 100 MHz, 50 points a decade) for the bandwidth and the peaking. The output's spread over mismatch adds the input offset (the pair's and the mirror's thresholds and current factors, from the kit's mismatch law), the reference's own threshold and its feeding mirrors, and the body mismatch of R_f.

The closed-loop bandwidth lies above the feedback pole, by 15 % at tt and up to 52 % at ff_hot by the card, because the opamp's loop gain near the pole is finite and lifts the response without peaking. The model holds that lift, since it solves the whole loop.

| figure | model | ngspice | run |
|---|---|---|---|
| bandwidth at 10 nA, tt | 54.02 kHz | 53.97 kHz | `predict_bandwidth/schematic`, a175c69 |
| bandwidth error, worst of 15 points | | 1.39 % (ff_hot, 500 pA) | `predict_bandwidth/schematic`, a175c69 |
| output sigma at 10 nA, tt | 3.46 mV | 3.00 mV (40 samples) | `fpn/schematic`, a175c69 |
| input offset sigma, tt | 2.40 mV | 2.17 mV (200 samples), 2.25 mV (40 samples) | tia-7.1, `offset/schematic` |
| supply current, ff_hot at 1.8 V | 5.914 uA | 5.939 uA | `supply/schematic`, a175c69 |

The offset law reads 10.5 % high against the 200-sample Monte Carlo of the opamp alone, within the test's 15 %, and the output sigma 15 % high against the 40 samples of the sign-off.

## Sign-off

`signoff run signoff/tia.toml` holds the schematic to every row as `ROW/schematic`, because the configuration gives no layout. Every binding row is met at every corner. The layout rows stand in `signoff/pending` as `tia:spec:ROW`, and the front-end's DRC, LVS and extraction are held open by `hipla:next:tia_layout`, since signoff reports them as not applicable while the layout is empty.

Figures of `signoff run signoff/tia.toml -v -j 6` at a175c69, each the worst over its row's points:

| row | limit | worst figure | where |
|---|---|---|---|
| bandwidth | at least 20 kHz | 53.26 kHz | tt, 40 samples (53.26 to 55.15) |
| bandwidth_extremes | at least 20 kHz | 38.91 kHz | ss_cold, 40 samples each (ss_hot 40.66, ff_cold 71.69, ff_hot 79.58) |
| peaking | at most 1 dB | 0 dB | every corner at 500 pA, 10 nA and 50 nA |
| linearity | at most 1 % | 7.0e-5 % | ss_cold |
| fpn | at most 8 mV | 2.999 mV | tt, sigma of 40 samples |
| fpn_extremes | at most 8 mV | 3.026 mV | ss_hot (ff_hot 3.026, ss_cold 2.968, ff_cold 2.970) |
| supply | at most 10 uA | 5.939 uA | ff_hot at 1.8 V |
| predict_bandwidth | at most 25 % | 1.391 % | ff_hot, 500 pA |
| offset (stretch) | at most 3 mV | 2.246 mV | tt, sigma of 40 samples |
| noise (stretch) | at most 300 uV | 78.90 uV | ss_hot (61.7 to 78.9 over the corners) |

The noise bench integrates ngspice's output noise from 1 to 10 kHz at 10 nA. The photocurrent's shot noise enters through a forward diode, as in the column's noise bench. By hand it is sqrt(2 q I) R_f, 0.575 uV/sqrt(Hz) at tt and 54.6 uV over the band, and with the 44.2 uV of the bench without it (b87940a) it sums to 70.2 uV, against the 69.9 uV measured at tt.

The run took 63 s on 6 jobs (5.4 CPU-min). In the 2-core clean-clone CI at 64ae48c the front-end's spec check took 160 s.

## Second methods

| figure | second method | result | test |
|---|---|---|---|
| feedback pole at ss_cold | 1 / (2 pi R_f C_f) with 2300 Ohm/sq, the card's coefficients and 2.23 fF/um2 by hand | 30.62 kHz both | tia-2.1 |
| R_f and the MIM at ss_cold and tt | single-resistor and single-MIM ngspice runs | within 0.5 % | passive-4.1 to passive-4.6 |
| input offset sigma | 200-sample Monte Carlo of the opamp alone, one deck | model 2.400 mV, samples 2.172 mV | tia-7.1 |
| linearity | least-squares line through the dc bench's five points in Tcl | 0.2882 % and 0.2886 % at 1.3 V | tia-8.1 |
| pfet table lookups | single ngspice operating points at the committed sizes | within 0.07 % | tia-6.1 |

Run them with `tclsh tests/tia.test` and `tclsh tests/passive.test`.
