# Feedback-ratio term in the input offset

The amplifier closes its loop through espalto_feedback, with Rin (XRI1, XRI2) of one res_high_po of 0.35 x 16.6 um a side and Rf of eight 0.35 x 250 um segments a side (XRF1 to XRF16). Each input arm also carries the bridge's Thevenin resistance of 2.5 kOhm, so a side's feedback ratio is beta = (Rin + 2.5k) / (Rin + 2.5k + Rf), about 1/101. The output common mode sits dVcm away from the bridge's VDD/2, and a difference dbeta between the two sides turns it into dbeta x dVcm at the summing nodes. With d = dbeta / beta this is about d x dVcm / 101 there. The chop bench divides the output by 100, so offset_uv reads it as dbeta x dVcm / (100 beta).

This record measures that term on CI's fixed draw of 8 samples at tt, ff_hot and ss_cold. Each sample was run once as signoff draws it and once with the mismatch of the 18 feedback resistors removed, every other device keeping its own draw.

## Runs

The runs were made on commit ef853ad. The ripple loop was the sample-and-hold scratch copy build/work/fb/espalto_rrl_hold.spice, through build/work/fb/base.toml, a copy of signoff/espalto.toml whose espalto_rrl schematic line points at that copy. While the runs went on, the tree's uncommitted changes were committed as 74e8375. None of them touch the chop bench's deck, harness or bridge, and the chop part of espalto/post.py is the same in both commits. Note that the hold committed in 74e8375 is not the scratch copy (Ct of 54.8 x 54.8 um against 38.7 x 38.7 um, and the hold reset switches taken from ct_p and ct_n in place of the integrator outputs).

```
sed 's#^schematic = "build/xschem/espalto_rrl.spice"#schematic = "build/work/fb/espalto_rrl_hold.spice"#' \
    signoff/espalto.toml > build/work/fb/base.toml
signoff sim build/work/fb/base.toml chop --corner tt -j 2 --out build/work/fb/with_tt
signoff sim build/work/fb/base.toml chop --corner ff_hot -j 2 --out build/work/fb/with_ff_hot
signoff sim build/work/fb/base.toml chop --corner ss_cold -j 2 --out build/work/fb/with_ss_cold
python3 runs/feedback_runs.py CORNER values_with
python3 runs/feedback_runs.py CORNER values_without
python3 runs/feedback_runs.py CORNER without
python3 runs/feedback_runs.py CORNER same --samples 1 -j 1
python3 runs/feedback_table.py > build/work/fb/tables.md
```

CORNER is tt, ff_hot and ss_cold in turn. The two scripts are committed in runs/ and work in build/work/fb/. feedback_runs.py copies each sample's run.sp and cells.spice from the signoff out folder into a folder of its own, edits the copy as the variant asks, runs ngspice with SPICE_USERINIT_DIR set to the out folder's spice/ (signoff's .spiceinit) and runs the chop post on the new waveform. It exits non-zero when ngspice fails or reports an error, when a figure is missing, or when the `same` copy differs from signoff's run. At most two ngspice runs were going at any time.

| Variant | What the copy changes |
|---|---|
| same | nothing, to show that a copy rerun by hand gives signoff's figures |
| without | mult=1e12 on the 18 feedback resistors |
| values_with | the control block replaced by an `op` that prints every head and body resistor of the feedback, the CMFB resistors and Gm3's resistors |
| values_without | both of the above |

## How the mismatch was removed

signoff's runs take the kit's continuous models from $PDK_ROOT/sky130A/libs.tech/combined/continuous and set MC_MM_SWITCH=1 and mismatch_factor=1, with `.option seed=N` for sample N. In models_resistors.spice, sky130_fd_pr__res_high_po is a head resistor (rhead, about 718 Ohm) in series with a body resistor (rbody), and each draws its own AGAUSS inside its .model card:

| Part | Mismatch, one sigma | Rin (0.35 x 16.6 um) | Rf segment (0.35 x 250 um) |
|---|---|---|---|
| rbody | 0.0206 / sqrt(W L mult) | 0.86%, 144 Ohm | 0.22%, 549 Ohm |
| rhead | 0.063 / sqrt(W mult) | 10.6%, 76 Ohm | 10.6%, 76 Ohm |

The resistors do carry mismatch in these models, and every instance draws its own values. The Pelgrom figure of 0.0355 used in the plan belongs to the older model under libs.ref, which signoff does not load. The head term is new in the continuous model and depends on W alone.

mult is a parameter of the kit subcircuit that appears only in the two mismatch terms. Setting mult=1e12 on the 18 feedback instances scales their mismatch by 1e-6 and leaves every AGAUSS call in place, so the random stream, and with it the draw of every other device, is unchanged. The checks below confirm this.

| Check | Result |
|---|---|
| `same` copy of sample 1 at each corner against signoff's run | chop.txt byte for byte identical, all 12 post figures and output_cm_v identical |
| Side-to-side ratio d left without mismatch | at most 6e-6 % |
| CMFB resistors (XRS1, XRS2, XRR1, XRR2) and Gm3's resistors, with and without | identical to every printed digit, all 24 samples |
| output_cm_v, with against without | moves by at most 0.3 uV |
| ripple_off_mv (the loop-off ripple, set by the input stage's mismatch) | moves by at most 0.046 mV of 74.7 mV (0.06%) |

The resistances of the table come from the same `op`. `@r[resistance]` gives the value at the model's tnom of 30 C, so the value at the run's temperature is taken as p / i^2 of each resistor at the operating point.

## Results

Difference is offset with minus offset without. Predicted is dbeta x dVcm / (100 beta), with dbeta the ratio of side p minus that of side n, beta and dbeta from the sample's own resistors at the run's temperature, and dVcm from output_cm_v. Sample N draws the same mismatch at every corner, so the 24 rows hold 8 independent draws of d.

| Corner | Sample | Offset with (uV) | Offset without (uV) | Difference (uV) | output_cm_v - VDD/2 (mV) | d (%) | Predicted (uV) |
|---|---|---|---|---|---|---|---|
| tt | 1 | -0.821 | 0.440 | -1.261 | -32.5 | 0.420 | -1.366 |
| tt | 2 | 1.556 | -0.111 | 1.667 | -43.2 | -0.426 | 1.841 |
| tt | 3 | 0.474 | -2.653 | 3.127 | -36.8 | -0.900 | 3.313 |
| tt | 4 | 0.226 | 2.772 | -2.547 | -34.4 | 0.823 | -2.833 |
| tt | 5 | 0.382 | 0.458 | -0.076 | -8.3 | 0.197 | -0.163 |
| tt | 6 | 0.752 | 0.889 | -0.137 | -3.9 | 1.200 | -0.464 |
| tt | 7 | 3.850 | 3.404 | 0.446 | 14.0 | 0.265 | 0.371 |
| tt | 8 | 1.812 | 0.750 | 1.062 | 2.8 | 1.874 | 0.532 |
| ff_hot | 1 | -1.547 | 0.463 | -2.010 | -48.2 | 0.436 | -2.099 |
| ff_hot | 2 | 2.437 | 0.097 | 2.340 | -57.1 | -0.434 | 2.478 |
| ff_hot | 3 | 1.826 | -2.633 | 4.459 | -52.1 | -0.883 | 4.599 |
| ff_hot | 4 | -0.896 | 2.854 | -3.751 | -49.1 | 0.810 | -3.978 |
| ff_hot | 5 | 0.109 | 0.475 | -0.366 | -23.7 | 0.183 | -0.433 |
| ff_hot | 6 | -0.717 | 1.065 | -1.781 | -17.5 | 1.165 | -2.035 |
| ff_hot | 7 | 3.567 | 3.501 | 0.065 | 0.3 | 0.272 | 0.008 |
| ff_hot | 8 | -1.080 | 0.559 | -1.639 | -11.1 | 1.847 | -2.057 |
| ss_cold | 1 | -0.195 | 0.048 | -0.243 | -10.0 | 0.334 | -0.335 |
| ss_cold | 2 | 0.535 | -0.202 | 0.737 | -25.8 | -0.349 | 0.903 |
| ss_cold | 3 | -1.580 | -2.803 | 1.223 | -15.8 | -0.910 | 1.439 |
| ss_cold | 4 | 0.948 | 1.694 | -0.746 | -13.4 | 0.798 | -1.073 |
| ss_cold | 5 | 0.673 | 0.232 | 0.442 | 14.7 | 0.227 | 0.333 |
| ss_cold | 6 | 2.857 | 0.576 | 2.281 | 15.2 | 1.240 | 1.889 |
| ss_cold | 7 | 4.187 | 3.365 | 0.822 | 36.3 | 0.210 | 0.763 |
| ss_cold | 8 | 6.111 | 1.304 | 4.807 | 23.1 | 1.833 | 4.227 |

The resistors behind d, at tt (27 C), are these. At the other corners Rin and Rf scale with the sheet resistance and temperature while the bridge's 2.5 kOhm does not, so d differs from its tt value by up to 0.09 percentage points.

| Sample | Rin p (kOhm) | Rin n (kOhm) | Rf p (kOhm) | Rf n (kOhm) |
|---|---|---|---|---|
| 1 | 17.4217 | 17.3455 | 1998.53 | 1999.34 |
| 2 | 17.5303 | 17.6541 | 1994.43 | 1998.14 |
| 3 | 17.4812 | 17.6187 | 2000.30 | 1995.85 |
| 4 | 17.5819 | 17.3808 | 1998.96 | 1995.46 |
| 5 | 17.5029 | 17.4396 | 1998.37 | 1996.01 |
| 6 | 17.6565 | 17.4201 | 1998.87 | 1999.51 |
| 7 | 17.6969 | 17.6314 | 1999.69 | 1998.54 |
| 8 | 17.7330 | 17.3523 | 1998.54 | 1998.40 |

Side p is XRI1 with XRF1 to XRF8 (summing node sp, fed back from outn), and side n is XRI2 with XRF9 to XRF16.

| Corner | Offset sigma with (uV) | Offset sigma without (uV) | Difference sigma (uV) | Largest difference (uV) | d sigma (%) | dVcm mean, sigma (mV) |
|---|---|---|---|---|---|---|
| tt | 1.40 | 1.84 | 1.75 | 3.13 | 0.88 | -17.8, 21.4 |
| ff_hot | 1.90 | 1.86 | 2.63 | 4.46 | 0.87 | -32.3, 21.9 |
| ss_cold | 2.52 | 1.77 | 1.73 | 4.81 | 0.87 | 3.0, 22.1 |

## Estimate against measurement

The measured difference follows the prediction on every sample, within 0.58 uV. A least-squares fit over the 24 samples gives difference = 1.01 x predicted + 0.28 uV for each 1% of d, with an rms residual of 0.05 uV. The first coefficient confirms the d x dVcm term and its size. The second term is proportional to d alone and the same at every corner. It acts as if the output common mode were about 3 mV (1.6 to 4.7 mV) higher than output_cm_v says, which a common-mode current of 1.4 to 2 nA flowing into each summing node would give (the shift is that current times Rf). Its source was not traced.

From the kit's formulas, one Rin has a sigma of 163 Ohm (144 Ohm of body, 76 Ohm of head), 0.81% of Rin plus the bridge's 2.5 kOhm, and the eight Rf segments add 0.08%. d then has a sigma of 1.14%, against 0.92% rms on these 8 draws. The plan's 1.8% used the older Pelgrom figure and left out the bridge's resistance, which dilutes Rin's mismatch by 17.5/20.

With d and dVcm independent, the term's sigma is about 1.14% x rms(dVcm) / 100:

| Corner | rms dVcm (mV) | Term sigma from the model (uV) | Measured difference sigma (uV) |
|---|---|---|---|
| tt | 26.8 | 3.1 | 1.75 |
| ff_hot | 38.2 | 4.4 | 2.63 |
| ss_cold | 20.9 | 2.4 | 1.73 |

The measured spread is lower than the model's, partly because this draw's d is 0.92% rms against 1.14%, and 8 samples give only a rough sigma. A sample at 3 sigma of d together with the largest dVcm seen here (57 mV at ff_hot) would read about 20 uV of this term, and at the plan's 90 mV about 31 uV.

## Conclusion

The feedback resistors carry mismatch in the models that signoff loads, and their ratio term is present as predicted. On CI's draw it moves the offset by 0.07 to 4.8 uV (largest at ss_cold sample 8, 6.1 uV with and 1.3 uV without), with a sigma of 1.7 to 2.6 uV per corner. With the hold in the ripple loop the whole offset has a sigma of only 1.4 to 2.5 uV on the same draw, so the feedback term is a main term of the offset's spread, as large as all the others together. Removing it narrows the spread at ss_cold (2.52 to 1.77 uV) but not at tt or ff_hot, where on these 8 samples it partly cancels other terms.

Against the 30 uV limit it is small on this draw, at most 4.8 uV, well under the plan's 16 uV, because d is about half the plan's figure and dVcm stayed within 57 mV. Its tail is not small: about 13 uV at 3 sigma at ff_hot, where the output common mode sits furthest from VDD/2. You should therefore book it in the offset budget as R35 asks. A wider Rin cuts both its body and its head mismatch, and holding the output common mode near VDD/2 cuts the term whatever d is.

## Open points

- The spread rests on 8 draws of d. A draw of 30 samples (`--samples 30 --seed N`) run through the same two scripts would firm up the term's sigma.
- The second term, about 0.28 uV per 1% of d, has no known source.
- The runs used the scratch hold copy, not the hold committed in 74e8375. The feedback term lies outside the ripple loop, but the spread of the rest of the offset may differ on the committed hold.
- ss_hot was not run.

## CPU time

| Runs | CPU seconds |
|---|---|
| signoff sim, with mismatch, tt | 748.9 |
| signoff sim, with mismatch, ff_hot | 717.9 |
| signoff sim, with mismatch, ss_cold | 806.8 |
| without, tt (ngspice) | 825.1 |
| without, ff_hot (ngspice) | 848.0 |
| without, ss_cold (ngspice) | 1040.6 |
| same, sample 1 at three corners (ngspice) | 434.3 |
| values, 48 operating points and two trial runs | 90.1 |
| Total | 5511.7 |
