# Model records

Two records are too long for CI, so they run on the channel's Verilog-A model: the input-referred noise spectrum from 10 mHz, and a 60 s record after a 300 mV electrode step. `make model-records` runs both at the four locked corners (`make model-noise` and `make model-record` run one each). For every corner, model/records.py first runs the model bench with `signoff sim signoff/laibex.toml model --corner C`, which simulates the channel with the extracted OTA and the other blocks as schematics and writes the model card. A failed bench run fails every row of that corner. The script then runs its own decks on that card (model/spectrum.sp and model/offset.sp) in build/model/records/C/, one ngspice process at a time on one thread. Every corner runs before a failure is returned, and model/records.csv keeps every row, failed ones with their reason.

A row fails when a run or a measurement fails, and also in these cases:

- the spectrum does not integrate to the card's white, 1/f and 1/f² terms within 1% in every band, which would mean the deck read another card
- the model's noise from 0.5 Hz to 1 kHz is not below the specification's 6 uVrms
- the tone's gain over the last 10 s is more than 0.1 dB off the card's midband gain (the model bench's own bound on the model's gain)
- with settle, the output leaves the 1 Vpp swing from 1 ms after release to the end

The figures below come from `make model-records` on the current design. It was run twice, in 31 s and 26 s of wall time for the four corners, and wrote the same results both times. Every row was ok, and no run failed.

## Noise from 10 mHz

model/spectrum.sp drives the model on one input through the fixture's noiseless electrodes and runs `.noise` from 10 mHz to 10 kHz at 50 points a decade. The model was fitted from 0.5 Hz to 1 kHz, so the columns below 0.5 Hz show how far it holds outside that band. Beside them stand the transistors' figures from the same model bench run: its printed vn_low_uvrms and vn_uvrms, and its density curve, both with the hand term for the junctions of the strings and switches.

Integrated input-referred noise, uVrms:

| corner | 10 mHz to 0.5 Hz, model | 10 mHz to 0.5 Hz, transistors | 0.5 Hz to 1 kHz, model | 0.5 Hz to 1 kHz, transistors | 10 mHz to 1 kHz, model | 0.05 Hz to 150 Hz, model |
|---|---|---|---|---|---|---|
| tt | 2.41 | 2.47 | 2.14 | 2.14 | 3.23 | 2.16 |
| ss_cold | 1.45 | 1.52 | 2.11 | 2.11 | 2.56 | 1.95 |
| ss_hot | 18.4 | 18.4 | 3.42 | 3.42 | 18.7 | 8.52 |
| ff_hot | 23.9 | 24.0 | 4.05 | 4.05 | 24.3 | 11.0 |

Input-referred density, nV/√Hz, model over transistors:

| corner | 10 mHz | 0.1 Hz | 1 Hz | 10 Hz | 100 Hz |
|---|---|---|---|---|---|
| tt | 21,400 / 21,800 | 2,950 / 3,030 | 707 / 701 | 217 / 216 | 75.0 / 76.9 |
| ss_cold | 8,930 / 9,730 | 2,200 / 2,270 | 673 / 662 | 214 / 214 | 74.4 / 76.7 |
| ss_hot | 185,000 / 186,000 | 18,600 / 18,700 | 1,980 / 1,970 | 287 / 287 | 79.5 / 81.6 |
| ff_hot | 242,000 / 242,000 | 24,300 / 24,300 | 2,510 / 2,510 | 329 / 327 | 80.7 / 82.0 |

- Below its band the model runs low by 2.4% at tt and 4.5% at ss_cold from 10 mHz to 0.5 Hz. At 10 mHz its density is 2% (tt) and 8% (ss_cold) under the transistors'. Its terms are fitted from 0.5 Hz up, and the transistors' density rises a little faster below that.
- At the hot corners the junction shot noise of the strings and switches, a 1/f² density, dominates below 1 Hz. The model holds it within 0.2%, because this hand term goes into the card as it is rather than through the fit.
- The same term sets the diagnostic ECG band. From 0.05 Hz to 150 Hz the model gives 8.5 uVrms at ss_hot and 11.0 uVrms at ff_hot, against 2.2 uVrms at tt. The specification's band starts at 0.5 Hz and has no row for this one, so this is a figure for the datasheet's reader, not a miss.
- At 100 Hz the model's density sits 1.5 to 3% under the transistors', while the band's integrals agree within 0.05%.

## 60 s after a 300 mV electrode step

model/offset.sp runs two model channels on the channel's own fixture (51 kΩ ∥ 47 nF electrodes, 10 pF load) from the same electrodes. The positive electrode steps by 300 mV at 1 ms with a 10 us edge, after the operating point, under a 1 mVpp differential tone at 10 Hz. The first channel gets a 1 ms settle pulse from 2 ms with 100 ns edges, as in the recovery bench, and the second none. The step is bounded to 1 ms, a hundred points a period of the tone, which gives about 60,100 points a record. Only the two outputs, vcm and the electrodes are saved.

The largest |out − vcm| and the time outside the 1 Vpp swing (|out − vcm| > 0.5 V) count from the step. The release figure counts from 1 ms after the pulse ends, the window of the recovery bench. The tone's gain and the baseline come from one least-squares fit over the last 10 s, a 10 Hz sine on a quadratic baseline, and the baseline is given at 60 s. All figures are model.

| corner | case | largest \|out − vcm\| after the step | time outside the swing | largest \|out − vcm\| from 1 ms after release | baseline at 60 s | tone gain, last 10 s | model's midband gain |
|---|---|---|---|---|---|---|---|
| tt | settle | 29.5 V | 1.00 ms | 52.7 mV | −2.65 mV | 39.847 dB | 39.847 dB |
| tt | none | 29.5 V | 60.0 s (to the end) | 29.5 V | 21.8 V | 39.847 dB | 39.847 dB |
| ss_cold | settle | 29.5 V | 1.00 ms | 52.0 mV | −2.76 mV | 39.851 dB | 39.851 dB |
| ss_cold | none | 29.5 V | 60.0 s (to the end) | 29.5 V | 28.8 V | 39.851 dB | 39.851 dB |
| ss_hot | settle | 29.5 V | 1.00 ms | 52.2 mV | under 1 uV | 39.858 dB | 39.858 dB |
| ss_hot | none | 29.5 V | 9.50 s | 29.5 V | under 1 uV | 39.858 dB | 39.858 dB |
| ff_hot | settle | 29.4 V | 1.00 ms | 53.6 mV | under 1 uV | 39.834 dB | 39.835 dB |
| ff_hot | none | 29.4 V | 7.28 s | 29.4 V | under 1 uV | 39.834 dB | 39.835 dB |

- The model is linear and does not clip. Outside the swing it shows what the channel would try to do, and the real output would sit at a rail instead. The 29.5 V peak is the step times the gain.
- With settle, the output is outside the swing only between the step and the pulse. After release it stays within 54 mV of vcm, which is the tone's 49 mV peak and a few millivolts of baseline. At tt that baseline has two parts that nearly cancel, and ss_cold shows the same figure. The tone's value at release stays in the stored offset and gives −9.2 mV. The electrodes, which settle with 51 kΩ × 47 nF = 2.4 ms, add +5.6 mV after release (seen at tt in a run of the same deck with the tone off). Both decay with the lower pole.
- Without settle, the output returns only through the lower pole, so the time outside the swing follows the card's f_low: 0.8 mHz at tt and 60 uHz at ss_cold keep it out for the whole record, and 68 mHz at ss_hot and 89 mHz at ff_hot bring it back after 9.5 s and 7.3 s.
- The tone's gain agrees with the card's midband gain within 0.0005 dB, even under a 29 V baseline.

## What the model leaves out

- Clipping and slewing. The real output stage stops at the edges of its swing, and the OTA recovers from saturation in its own time.
- Offset. The card has no input or output offset, so the baseline after release is the tone and the electrodes alone.
- The recovery residue of the real channel. On transistors the output sits up to 44 mV from vcm 1 ms after release (44.1 mV at ff_hot and 0 C, recovery bench, extracted OTA, in the channel's sign-off results; not rerun here), mostly the OTA's offset times the noise gain. The model shows none of it.
- The settle hold is a smooth switch. The card moves the lower pole to f_settle and pulls the output to vcm by a logistic function of the settle voltage, with no switch resistance, charge injection or leakage, and no hold-off of the output stage.
- Noise in the transient. ngspice devices are silent in a transient, so the 60 s record carries the tone alone. The noise figures above come from `.noise` only.
