# Recorded runs

These runs are too long for CI or gate nothing, so they are make targets whose results are kept here, failures too. Each section says whether its figures come from the schematic, with estimated wire loads, or from the extracted vco_core.

## Ring frequency at fixed vctl

`make ring-temperature` runs vco_core and both converters with vctl held at 0.30 V and vsw at 0.40 V through their string impedances, and measures the ck frequency at 0, 27 and 85 C at each process corner and its supply. The drift includes the rppd temperature coefficient of Rvi, about +0.46% at 0 C and -1.1% at 85 C, which the holdover budget carries separately. The rest is the ring's own share.

The first table is the schematic of the first circuit, with 6.85 um load MIMs. The second gives the present vco_core, whose load MIMs were cut to 5.5 um (4.2 um in the last stage) to make room for the wiring of the drawn ring, on its extraction and on its schematic (`signoff sim signoff/sevlock.toml ring_temperature --corner CORNER`, with and without --schematic).

| Corner, first circuit, schematic | 0 C (MHz) | 27 C (MHz) | 85 C (MHz) | Drift at 0 C | Drift at 85 C |
|---|---|---|---|---|---|
| tt, 1.20 V | 156.12 | 155.32 | 153.30 | +0.51% | -1.30% |
| ss, 1.08 V | 134.82 | 134.57 | 133.36 | +0.19% | -0.90% |
| ff, 1.32 V | 181.81 | 181.17 | 179.16 | +0.36% | -1.11% |

| Corner, present vco_core | Netlist | 0 C (MHz) | 27 C (MHz) | 85 C (MHz) | Drift at 0 C | Drift at 85 C |
|---|---|---|---|---|---|---|
| tt, 1.20 V | extracted | 165.52 | 165.04 | 163.60 | +0.29% | -0.87% |
| tt, 1.20 V | schematic | 193.27 | 193.13 | 193.24 | +0.07% | +0.06% |
| ss, 1.08 V | extracted | 142.65 | 142.45 | 141.89 | +0.14% | -0.39% |
| ss, 1.08 V | schematic | 165.85 | 166.09 | 166.68 | -0.14% | +0.36% |
| ff, 1.32 V | extracted | 188.93 | 188.02 | 187.63 | +0.48% | -0.21% |
| ff, 1.32 V | schematic | 221.51 | 221.18 | 222.47 | +0.15% | +0.58% |

The extracted ring runs 15% below its schematic, because the ring nodes carry 22 to 33 fF of wiring beside their MIMs, and the share of each node's capacitance that is MIM fell to about 30%. The trim string centres both, and the holdover rows are judged on the extraction.

## Power-up with PRBS7 present

`make powerup` ramps the supply and the bandgap of the whole macro from 0 in 2 us with PRBS7 on DIN from the start of the ramp, at tt and at ss. TRIM[4:0] holds the code that the trim search gives at the run's corner. The run pauses every microsecond from 10 us and ends once the loop has held lock for a PRBS7 period after hold releases, or at 20 us. It reports the power-on hold after the supply passes 90% of its final value, the time at which ck first runs continuously, the lock time after hold releases, and the retimed bit errors over the last PRBS7 period.

`make powerup-start` runs the same bench for the first 3 us only. At tt, before the bench took the trimmed code and with TRIM[4:0] at 16, it gave the following, with hold still high 1.2 us after the supply became valid, as it must be.

| Figure | Value |
|---|---|
| hold rises | at about 0.6 us, with VDD near 0.4 V, and stays high to the end |
| ck running continuously from | 1.59 us |
| vctl at 3 us, charging from zero toward the tap | 0.291 V |
| ck frequency over the last 200 ns | 149.1 MHz |
| CPU | 221 s per simulated microsecond |

The full 14 us run was made once at tt on the extracted vco_core (`signoff sim signoff/sevlock.toml powerup --corner tt_1p20V_27C --samples 0`, 504 CPU seconds per simulated microsecond). Its trim search used the earlier windows of 50 to 95 ns, which pick code 13 at tt where the present windows pick 14, so TRIM[4:0] held 13.

| Figure | Value |
|---|---|
| ring at full swing from | 1.585 us |
| power-on hold after the supply is valid | 10.55 us |
| lock after hold releases | 0.173 us |
| retimed bit errors over the last PRBS7 period | 0 |
| ck frequency at the end, locked | 155.46 MHz |
| vctl at the end | 0.289 V |

The run at ss, 1.08 V and 0 C was made on the extracted vco_core at commit e855a33 (`signoff sim signoff/sevlock.toml powerup --corner ss_1p08V_0C --samples 0`, 308 CPU seconds per simulated microsecond). It ended at 16 us, the first pause after lock had held a PRBS7 period.

| Figure | Value |
|---|---|
| trim code | 22 |
| ring at full swing from | 1.828 us |
| power-on hold after the supply is valid | 12.72 us |
| lock after hold releases | 0.034 us |
| retimed bit errors over the last PRBS7 period | 0 |
| ck frequency at the end, locked | 155.48 MHz |
| vctl at the end | 0.313 V |

The power-on hold with PRBS7 present is also shown at every corner by the por bench (los with ref), and the start of the ring from an empty filter by the startup bench.

## Supply ripple at ss and ff

The jitter bench (the lock bench with a 30 mVpp, 10 MHz square ripple on the supply) was run once at ss and once at ff on the extracted vco_core with the switched-source pump (`signoff sim signoff/sevlock.toml jitter --corner CORNER --samples 0`). The jitter row holds at tt only, and the figures below are kept as records. The jitter is the peak-to-peak spread of the retimed clock's edges against an ideal clock over 1 us after the PRBS7 period that decides lock, and the phase wander is the peak-to-peak sampling phase over the same window.

| Corner | Commit | Trim code | Jitter, peak-to-peak (UI) | Phase wander with ripple (UI) | Phase wander without ripple (UI, lock bench in the CI run of 7bbfa64, and of c24ba3d with the current-steering pump) | CPU per simulated us (s) |
|---|---|---|---|---|---|---|
| ss, 1.08 V, 0 C | 4319efe | 22 | 0.072 | 0.066 | 0.027 | 418 |
| ff, 1.32 V, 85 C | e855a33 | 6 | 0.153 | 0.139 | 0.095 | 542 |
| tt, 1.20 V, 27 C, current-steering pump (jitter row, CI run) | c24ba3d | 14 | 0.057 | 0.055 | 0.016 | 633 |
| ss, 1.08 V, 0 C, current-steering pump | 22e8995 | 22 | 0.064 | 0.060 | 0.026 | 552 |
| ff, 1.32 V, 85 C, current-steering pump | 22e8995 | 6 | 0.096 | 0.092 | 0.031 | 588 |

The third row is the jitter row of the CI run of commit c24ba3d, with the current-steering pump, against 0.083 UI for the first circuit. The last two rows are `make ripple-records` with that pump, on a machine with five ngspice runs (`signoff sim signoff/sevlock.toml jitter --corner CORNER --samples 0`, commit 22e8995, whose lock bench writes the data into its run at the end of holdover). The wander without ripple in those rows is the lock bench's in the CI run of c24ba3d. At ss the ripple costs 0.064 UI against 0.072 with the switched-source pump, and at ff 0.096 against 0.153, within the 0.1 UI that the row holds at tt by 0.004 UI only. With the switched-source pump, at ff the wander without ripple already used the whole 0.1 UI budget, and the ripple added about 0.05 UI to it. The wander is the switched-source pump's pattern-dependent tail charge (design notes, charge pump). Earlier attempts at ss and ff had stopped at the bench's 45 minute time-out on a loaded machine, and at ss at the whole macro's operating point, which the nodeset of each deck's own operating point now solves (design notes, simulation).

## Crossings of the ranges

`make crossings` runs each block's shortest bench, outside CI, at four corners of benches/crossings.toml that the specification's ranges allow beyond the signed-off three: ss devices at 1.32 V and 0 C, ff devices at 1.08 V and 85 C, ss devices with bcs resistors and capacitors at 1.08 V and 0 C, and ff devices with wcs resistors and capacitors at 1.32 V and 85 C. The holdover bench already runs both supply and temperature ends at each process corner in CI, so it was run at the two passives crossings only.

The first run, on the schematic and with the stability bench still taking the loops about the ring's balanced operating point, showed the clamp loop of vco_core failing at two crossings: 36.8 degrees with ff devices against wcs passives, and a DC loop gain of 0.56 with ss devices against bcs passives, where the op-amp's output ran into its rail. The clamp driver and the compensation capacitor were resized (design notes, clamp loop). The stability figures below are from the extracted vco_core with the ring held stopped, as the bench now runs. The taps, los and holdover figures are from the schematic before the layout.

| Bench, figure | ss, 1.32 V, 0 C | ff, 1.08 V, 85 C | ss devices, bcs passives | ff devices, wcs passives |
|---|---|---|---|---|
| stability, least margin (extracted vco_core) | 65.3 deg | 71.0 deg | 69.4 deg | 68.4 deg |
| stability, clamp loop margin and DC gain (extracted vco_core) | 98.2 deg, 15.4 dB | 78.6 deg, 30.0 dB | 102.7 deg, 12.3 dB | 78.3 deg, 30.6 dB |
| stability_running, least margin (extracted vco_core, commit 4f5cc37) | 63.8 deg | 71.7 deg | 67.8 deg | 69.4 deg |
| stability_running, clamp loop margin and crossover (extracted vco_core, commit 4f5cc37) | 95.5 deg, 0.95 MHz | 75.7 deg, 5.1 MHz | 100.9 deg, 0.82 MHz | 76.1 deg, 4.1 MHz |
| taps, least and largest step | 1.582%, 1.587% | 1.587%, 1.591% | 1.589%, 1.597% | 1.575%, 1.585% |
| los, assertion after data stops | 23.4 bits | 16.6 bits | 17.1 bits | 23.0 bits |
| los, assertions during PRBS7 | 0 | 0 | 0 | 0 |
| holdover, trim code | | | 8 | 24 |
| holdover, worst error over 1.08 to 1.32 V and 0 to 85 C | | | 1.25% | 0.81% |
| holdover, worst pushing | | | 5.4 %/V | 3.9 %/V |

The stability_running rows were run with the clamp loop's capacitor across its driver, one `signoff sim benches/crossings.toml stability_running` a crossing. The bench runs at the trim code of the signed-off corner of the same process, so the ring ran at 123 MHz with ff devices against wcs passives and 199 MHz with ss devices against bcs passives, not at a code trimmed for those passives.

The los bench at ss, 1.32 V and 0 C first stopped at its 5 minute time-out on a loaded machine. Its limit is now 10 minutes, and it met both rows when run again.

## Holdover on a settled ring

`make settled-records` runs the holdover bench with `--settled` (bench holdover_settled), which makes the trim decisions at 27 C and 1.2 V and measures the held points from 1.0 to 1.5 us after each start, once the clamp loop inside vco_core has settled at every corner, as a part trimmed by the datasheet's procedure is. Each frequency is logged beside what the bench's own window (100 to 145 ns for the trim, 150 to 200 ns for a held point) reads on the same waveform. Extracted vco_core, at each process corner over 1.08 and 1.32 V and 0 and 85 C, on commit 8a2a957 (`signoff sim signoff/sevlock.toml holdover_settled --corner tt_1p20V_27C,ss_1p08V_0C,ff_1p32V_85C --at vdd=1.08,1.32 --at temp=0,85 --samples 0`, 65 CPU minutes).

| Corner | Code | Settled trim reading, code and next (MHz) | Same, bench's window (MHz) | Error, 1.08 V 0 C | 1.32 V 0 C | 1.08 V 85 C | 1.32 V 85 C | Pushing (%/V) | Least tail margin |
|---|---|---|---|---|---|---|---|---|---|
| tt | 14 | 156.518 (13: 154.272) | 156.142 (13: 153.946) | 0.98% | 1.76% | 1.58% | 0.65% | 2.68 to 4.31 | 0.128 V |
| ss | 21 | 155.013 (22: 157.247) | 153.152 (22: 155.279) | 0.21% | 0.78% | 2.61% | 1.57% | 3.17 to 5.59 | 0.051 V |
| ff | 6 | 156.593 (5: 154.319) | 156.569 (5: 154.305) | 1.06% | 1.69% | 1.21% | 0.37% | 2.25 to 3.75 | 0.203 V |

TARGET is 156.049 MHz. At ss the bench's window reads code 22 at 155.279 MHz, under TARGET, so the bench keeps code 22 (0.77 MHz from TARGET, against 1.44 MHz for code 23); on the settled ring code 22 reads 157.247 MHz, over TARGET, and code 21 (1.04 MHz under) is nearer than code 22 (1.20 MHz over), so the part keeps code 21. Its error at 1.08 V and 85 C, 2.61% low, meets the 3% row and fails the 2% stretch row. The held points at ss read 0.51 to 0.85% under their settled frequency in the bench's window, and those at tt 0.04 to 0.08% under; at ff every window reads within 0.02%. tt and ff keep the codes that CI's bench finds.

## Static phase offset and clock skew

The offset bench (benches/offset.py) measures the static sampling-phase offset of the two converters, the detector and the pump. A first run of 110 ns starts the ring at vctl = 0.30 V with the converters, lf, pd and cp as its loads, and takes from it the ring's duty error at ringp and ringn, its levels and ramp time, the converter delay, the ring frequency and the bias voltages of ref and vco_core. The locked vctl is 0.30 V scaled by the bit rate over that frequency, since the ring is linear in vctl. A second run drives the converters through 1 kOhm from two complementary ramps at exactly the bit rate, with the measured levels and ramp time and the ring's own duty error, holds vctl at the locked value through 2 kOhm, and takes the converter bias and the pump reference from the macro's own sink and mirror devices biased at the first run's voltages. One PRBS7 period is sent with its transitions at the eye centre. The detector gain is the UP1 current just before UP1 ends, times a UI, read after every transition that follows three quiet bits, and the offset is the phase of zero net pump charge on the line of that slope through the measured point, in the sign convention of the lock bench (positive when ck samples late). Because each sample's clock carries that sample's ring skew and the converters, detector and pump carry their own mismatch, the offset of a mismatch sample is its whole static offset, and offset_total takes 3 sigma of it about the mean.

Until commit 338820c the bench sent PRBS7 at two phases and took the slope between them, at twice the CPU. At tt and ff on the extracted vco_core the two methods agree within 0.003 UI (+0.008 against +0.010 UI, -0.040 against -0.038 UI).

### Without mismatch

`signoff sim signoff/sevlock.toml offset --corner CORNER --samples 0`, extracted vco_core, one-segment bench, commits 338820c (tt, ff) and df3de55 (ss).

| Corner | Offset (UI) | Command share (UI) | Pump share (UI) | Gain (fC/UI a transition) | Locked vctl (V) | Converter delay (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt, 1.20 V, 27 C | +0.0080 | -0.0031 | +0.0111 | 70.7 | 0.285 | 1189 | 216 |
| ss, 1.08 V, 0 C | +0.0392 | -0.0051 | +0.0443 | 60.8 | 0.325 | 1524 | 185 |
| ff, 1.32 V, 85 C | -0.0399 | -0.0029 | -0.0371 | 79.5 | 0.254 | 1039 | 223 |

The command share is the offset that the widths of UP1, DN and UP2 alone would give at weights 1, 2 and 1, and the pump share is the rest. The lock bench at tt (`signoff sim signoff/sevlock.toml lock --corner tt_1p20V_27C --samples 0`, commit 4319efe) settles at +0.0155 UI, with a lock time of 0.232 us, no retiming error in the last PRBS7 period, 0.033 UI of phase peak-to-peak and 0.80 mW. On the schematic before the layout, the offset's sensitivity to ck-to-ckb skew was 0.00045 UI/ps at tt (`signoff sim signoff/sevlock.toml offset_skew --corner tt_1p20V_27C --samples 0`, 50 ps added to the clock's duty error), 2.9 times the skew in UI.

### Over mismatch

`make offset-records` runs both benches over 20 mismatch samples at ss and ff. The skew half was run on the extracted vco_core at commit 338820c (`signoff sim signoff/sevlock.toml skew --corner CORNER --samples 20`), and the tt figure is the row clock_skew of the CI run of commit 7bbfa64. The skew bench runs the VCO subset in hold at the trim code that the holdover bench picks on the extraction at that process corner (14, 22 and 6), so the ring draws as in the macro.

| Corner | ck-to-ckb skew, least to largest (ps) | ck-to-ckb skew, sigma (ps) | Ring share at ringp and ringn, sigma (ps) | CPU per sample (s) |
|---|---|---|---|---|
| tt, 1.20 V, 27 C | | 27.2 | | |
| ss, 1.08 V, 0 C | -35.9 to +57.4 | 27.4 | 28.4 | 31 to 46 |
| ff, 1.32 V, 85 C | -88.6 to +44.3 | 38.2 | 37.5 | 25 to 52 |

The row clock_skew (35 ps sigma) holds at tt, where CI runs it, and is met at ss. At ff it is missed by 3 ps, and most of the spread is the ring's own duty error. Before the layout, on the schematic, the same bench gave 35.5, 45.7 and 40.3 ps.

The offset half was run at ss and ff over 20 samples on the extracted vco_core with the switched-source pump, at commit fe6aeb0 (`signoff sim signoff/sevlock.toml offset --corner CORNER --samples 20`), and the same bench's 20 samples at tt, which the row offset_total runs in CI, at commit 1d8158c. The offset at 3 sigma is given about the samples' mean and, for the budget, as the mean plus or minus 3 sigma.

| Corner | Offset without mismatch (UI) | Samples, least to largest (UI) | Mean (UI) | Sigma (UI) | Mean plus or minus 3 sigma (UI) | ck-to-ckb skew of the ring run, sigma (ps) | Pump share, sigma (UI) | CPU per sample (s) |
|---|---|---|---|---|---|---|---|---|
| tt, 1.20 V, 27 C | +0.0082 | -0.0425 to +0.0465 | +0.0125 | 0.0211 | -0.051 to +0.076 | 47.1 | 0.0107 | 167 to 237 |
| ss, 1.08 V, 0 C | +0.0392 | -0.0278 to +0.0769 | +0.0350 | 0.0240 | -0.037 to +0.107 | 63.6 | 0.0137 | 171 to 215 |
| ff, 1.32 V, 85 C | -0.0414 | -0.0851 to -0.0056 | -0.0344 | 0.0208 | -0.097 to +0.028 | 42.4 | 0.0084 | 178 to 250 |
| tt, current-steering pump, commit 7c7edc7 | -0.0128 | -0.0524 to +0.0297 | -0.0136 | 0.0233 | -0.083 to +0.056 | 45.4 | 0.0174 | 273 to 326 |
| ss, current-steering pump, commit 0e1666b | -0.0151 | -0.0603 to +0.0344 | -0.0131 | 0.0245 | -0.087 to +0.061 | | 0.0181 | |
| ff, current-steering pump, commit 34d18ec | -0.0270 | -0.0630 to +0.0161 | -0.0240 | 0.0224 | -0.091 to +0.043 | 42.8 | 0.0151 | 199 to 340 |

The last row is the same run at tt with the current-steering pump, on a machine loaded about twice over, which inflates its CPU figures. Its pump share spreads more (0.0174 against 0.0107 UI sigma), which the follower's offset through the make-before-break overlap would explain, and offset_total is met by 0.002 UI. With that pump the samples at ss give -0.087 to +0.061 UI, just past 0.085, and those at ff -0.091 to +0.043 UI (`signoff sim signoff/sevlock.toml offset --corner ff_1p32V_85C --samples 20 -j 2`, commit 34d18ec, whose offset bench starts the ring with the 2 ns kick, with up to five ngspice runs on the machine), past 0.085 by 0.006 UI through the systematic share of -0.027 UI. With the switched-source pump, offset_total (0.085 UI) is met at tt, and at ss and ff the spread alone, 3 sigma of 0.062 to 0.072 UI, is within it, and the systematic share of about 0.035 to 0.040 UI carries the total past it, as the row offset_systematic shows.

## A second mismatch draw

`signoff run` takes the default draw of mismatch samples. `make draw-skew`, `draw-offset`, `draw-lock` and `draw-holdover` run the same benches on a second draw (`signoff sim ... --seed 1`), named by SECOND_DRAW in the Makefile, each corner in a folder of its own under build/records/draw1. The figures below are on the extracted vco_core, with the other blocks as schematics.

### With the clamp loop compensated across its driver, commit c09ea95

The same benches at tt alone, each run once on the second draw (`signoff sim signoff/sevlock.toml BENCH --corner tt_1p20V_27C --samples N --seed 1`, extracted vco_core). The sections below were run on earlier circuits and were not repeated.

| Bench, row | Samples | Second draw | CI's draw (CI run of 262766f) |
|---|---|---|---|
| skew, clock_skew sigma | 20 | 61.5 ps (missed, 35 ps) | 26.8 ps |
| offset, offset_total at 3 sigma about the mean | 20 | -0.063 to +0.084 UI | -0.041 to +0.079 UI |
| holdover, pushing_mismatch | 10 | 2.72 to 4.30 %/V | 2.70 to 3.96 %/V |
| holdover, error at 1.2 V and 27 C | 10 | 0.02 to 0.94%, codes 12 to 16 | 0.04 to 1.03%, codes 13 to 16 |
| lock, phase_offset | 5 | -0.023 to +0.075 UI | -0.009 to +0.054 UI |
| lock, lock_time | 5 | 0.116 to 0.257 us | 0.116 to 0.244 us |

### Before the skew correction, commit ffc4a48

Skew bench, 20 samples of the second draw at each corner (`make draw-skew`). The converter share is ckb's delay from the ring's falling crossing less ck's from the rising one, so that the clock skew is the ring share plus the converter share. It is split at each converter's first-stage crossing (plus against minus) into the first stage and the later stages.

| Corner | ck-to-ckb skew, least to largest (ps) | Mean (ps) | Sigma (ps) | Ring share, sigma (ps) | Converter share, mean and sigma (ps) | First stage, sigma (ps) | Later stages, sigma (ps) |
|---|---|---|---|---|---|---|---|
| tt, 1.20 V, 27 C | -138.8 to +121.2 | -21.0 | 60.9 | 52.7 | -12.5, 14.9 | 7.7 | 13.6 |
| ss, 1.08 V, 0 C | -142.2 to +129.1 | -26.7 | 69.2 | 51.5 | -21.3, 27.4 | 7.6 | 26.6 |
| ff, 1.32 V, 85 C | -148.5 to +117.0 | -22.4 | 62.0 | 56.4 | -11.5, 13.9 | 7.9 | 12.6 |

On this draw the ring's duty error is the larger share at every corner, 52 to 56 ps sigma against 28 to 32 ps on the draws that the plan's review ran, and the row clock_skew (35 ps sigma) is missed at every corner. The converter share lies after the first stage. Its later-stage part follows the difference between the two converters' tail currents: each first stage's mean level is half its tail current times its 12.5 kOhm load, and the later-stage share against the difference of the two levels (ckb less ck) has a correlation of -0.81 at ss, -0.64 at tt and -0.43 at ff, with a slope of -2.5 ps/mV at ss (about -6 ps for each percent of tail current). The levels differ by 8.5 mV sigma at ss, 3.6% of tail current, which accounts for about 21 of the 27 ps. The bias path of each converter (its ref sink, its 1 um2 bias diode and its tails) carries that difference, and its devices were not separated. ss has the largest slope because its converters are the slowest (1.53 ns of delay). The converter deck of the first circuit (benches/blocks/clkconv_mismatch.sp) gave 10 ps at tt on ten samples with its own bias sinks, which leaves the ring and the corner out. Both shares are of the kind that a loop closed on the detector's own interval removes.

Lock bench, 10 samples of the second draw at ss (`signoff sim signoff/sevlock.toml lock --corner ss_1p08V_0C --samples 10 --seed 1`): the static offset runs from -0.060 to +0.060 UI, with a mean of +0.002 UI and a sigma of 0.034 UI, so mean plus or minus 3 sigma is -0.101 to +0.105 UI, past the specification's 0.1 UI. Its correlation with each sample's ck-to-ckb skew is 0.95, at 0.00055 UI/ps. Every sample locked within 0.135 to 0.360 us with no retiming error, with 0.016 to 0.022 UI of wander and trim codes of 21 to 24. The macro took 301 to 336 CPU seconds per simulated microsecond.

### Holdover on the second draw, commit 83a7ee5

Holdover bench, 20 samples of the second draw at ss and ff (`make draw-holdover`), each sample trimmed at 1.2 V and 27 C and held at the corner's supply and temperature. Pushing is the specification's row on every mismatch sample (10 %/V).

| Corner | Trim codes | Holdover error (%) | Pushing, least to largest (%/V) | Pushing, mean and sigma (%/V) | Mean plus 3 sigma (%/V) | Tail margin, least to largest (mV) |
|---|---|---|---|---|---|---|
| ss, 1.08 V, 0 C | 19 to 24 | 0.00 to 1.51 | 3.29 to 8.87 | 5.78, 1.52 | 10.35 | 21.2 to 81.5 |
| ff, 1.32 V, 85 C | 3 to 8 | 0.03 to 1.27 | 1.87 to 4.21 | 3.07, 0.47 | 4.49 | 464 to 520 |

Every sample meets 10 %/V, and at ss the mean plus 3 sigma does not. The sample with the least margin (10003, 21 mV) has the most pushing, as in the ten-sample run of the design notes (a lower vsw).

### Offset with the switched-source UP pump, commit d6839f0

Offset bench, 20 samples of the second draw at each corner (`make draw-offset`), extracted vco_core, without the skew correction loop. The ring run of this bench lists the converters, lf, pd and cp first, so its samples draw other values for the ring than the skew bench's samples of the same number. The command share is the offset that the widths of UP1, DN and UP2 give at weights 1, 2 and 1, and carries the clock's skew. The pump share is the rest.

| Corner | Offset without mismatch (UI) | Samples, least to largest (UI) | Mean (UI) | Sigma (UI) | Mean plus or minus 3 sigma (UI) | ck-to-ckb skew of the ring run, sigma (ps) | Command share, sigma (UI) | Pump share, sigma (UI) | CPU per sample (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.20 V, 27 C | +0.0132 | -0.0482 to +0.0484 | +0.0054 | 0.0243 | -0.068 to +0.078 | 41.8 | 0.0191 | 0.0099 | 143 to 182 |
| ss, 1.08 V, 0 C | +0.0098 | -0.0477 to +0.0642 | +0.0065 | 0.0298 | -0.083 to +0.096 | 50.9 | 0.0234 | 0.0121 | 160 to 208 |
| ff, 1.32 V, 85 C | -0.0131 | -0.0687 to +0.0199 | -0.0199 | 0.0223 | -0.087 to +0.047 | 41.4 | 0.0195 | 0.0072 | 148 to 226 |

On CI's draw at tt the same bench gives -0.047 to +0.077 UI with a pump share of 0.0095 UI sigma (row offset_total, CI run of bb097f9). The pump's share is 0.007 to 0.012 UI sigma on both draws, against 0.015 to 0.018 UI for the current-steering pump on CI's draw. The command share, which carries the skew, is about twice the pump's at every corner, and the budget of 0.085 UI at mean plus or minus 3 sigma is missed at ss (0.096) and ff (0.087) on this draw.

Lock bench, 10 samples of the second draw at ss with the switched-source UP pump (`signoff sim signoff/sevlock.toml lock --corner ss_1p08V_0C --samples 10 --seed 1`, commit d6839f0): the static offset runs from -0.050 to +0.061 UI, with a mean of +0.010 UI and a sigma of 0.032 UI, so mean plus or minus 3 sigma is -0.085 to +0.105 UI, against -0.101 to +0.105 UI with the current-steering pump on the same samples. Every sample is within the specification's 0.1 UI, and the spread at 3 sigma is not. The correlation with each sample's skew is 0.94, so the skew still sets the spread. Every sample locked within 0.122 to 0.302 us with no retiming error, with 0.029 to 0.048 UI of wander.

The same bench at ff (`make draw-lock`, its ff part, commit e28241d): the static offset runs from -0.021 to +0.073 UI, with a mean of +0.025 UI and a sigma of 0.026 UI, so mean plus or minus 3 sigma is -0.053 to +0.103 UI. Every sample is within 0.1 UI and the 3-sigma spread is not. The offset follows each sample's ck-to-ckb skew in the locked macro (-56 to +127 ps, 50.8 ps sigma) with a correlation of 0.98 and a slope of 0.00050 UI/ps, about three times the skew in UI, as the detector's weights of 1, 2 and 1 give. What the skew leaves is +0.011 UI. Every sample locked within 0.077 to 0.244 us with no retiming error, with 0.045 to 0.063 UI of wander and trim codes of 4 to 8. The macro took 337 to 378 CPU seconds per simulated microsecond.

### Holdover with the wider ring tails, commit 4d22268

Holdover bench, 20 samples of the second draw at ss and ff, after the stage tails and the other PMOS current units of vco_core grew from 4/1 to 8/1 um units and the ring's pair devices from 8/0.13 to 16/0.13 um (`signoff sim signoff/sevlock.toml holdover --corner CORNER --samples 20 --seed 1`, extracted vco_core).

| Corner | Trim codes | Holdover error (%) | Pushing, least to largest (%/V) | Pushing, mean and sigma (%/V) | Mean plus 3 sigma (%/V) | Tail margin, least to largest (mV) |
|---|---|---|---|---|---|---|
| ss, 1.08 V, 0 C | 21 to 24 | 0.15 to 1.65 | 2.00 to 4.67 | 3.46, 0.63 | 5.36 | 109 to 139 |
| ff, 1.32 V, 85 C | 5 to 9 | 0.18 to 1.62 | 2.05 to 3.53 | 2.71, 0.35 | 3.77 | 555 to 588 |

The same 20 samples of the skew bench at ss (`--samples 20 --seed 1`) give 58.0 ps sigma of ck-to-ckb skew against 69.2 ps before. The ring share fell from 51.5 to 30.9 ps, and the converter share rose from 27.4 to 36.8 ps, which was not explained.

### The skew loop's third cut, commit 61d4083

Skew bench, 20 samples of the second draw at ss (`signoff sim signoff/sevlock.toml skew --corner ss_1p08V_0C --samples 20 --seed 1`), with the third cut of the skew correction loop, before the ring's wider tails. The loop is not in the macro (design notes, skew correction loop).

| Figure | Sigma (ps) | Mean (ps) | Least to largest (ps) |
|---|---|---|---|
| ck-to-ckb skew | 25.1 | 45.9 | -2.1 to +93.6 |
| replica width | 13.6 | -33.6 | -59.5 to -1.4 |
| ring skew | 47.9 | | |
| width 160 ns after the reset less the final width | 4.2 | | -9.3 to +5.5 |

The same 20 samples give 69.2 ps sigma of ck-to-ckb skew without the loop. Five samples are more than 5 ps from their final width 160 ns after the reset. The skew and offset records after the change at tt and ff and the lock bench on the second draw with the loop were not run.

### Offset with the UP sources without cascode, commit c4e486f

Offset bench, 20 samples of the second draw at tt (`signoff sim signoff/sevlock.toml offset --corner tt_1p20V_27C --samples 20 --seed 1`), extracted vco_core before the ring's wider tails: the pump share is 0.0117 UI sigma against 0.0099 UI with the cascoded UP sources, and the offset at 3 sigma about the mean is 0.0749 UI. The cell's device list changed, so its samples draw other values than the cascoded pump's, and a sigma over 20 samples carries about 16% of statistical error.
