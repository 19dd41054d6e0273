# Recorded runs

These runs are too long for CI or gate nothing, so they are make targets whose results are kept here, failures too. Every figure is from a schematic simulation in ngspice with estimated wire loads.

## Ring frequency at fixed vctl

`make ring-temperature` runs vco_core and both converters with vctl held at 0.30 V and vsw at 0.40 V through their string impedances, and measures the ck frequency at 0, 27 and 85 C at each process corner and its supply. The drift includes the rppd temperature coefficient of Rvi, about +0.46% at 0 C and -1.1% at 85 C, which the holdover budget carries separately. The rest is the ring's own share.

| Corner | 0 C (MHz) | 27 C (MHz) | 85 C (MHz) | Drift at 0 C | Drift at 85 C |
|---|---|---|---|---|---|
| tt, 1.20 V | 156.12 | 155.32 | 153.30 | +0.51% | -1.30% |
| ss, 1.08 V | 134.82 | 134.57 | 133.36 | +0.19% | -0.90% |
| ff, 1.32 V | 181.81 | 181.17 | 179.16 | +0.36% | -1.11% |

## Power-up with PRBS7 present

`make powerup` ramps the supply and the bandgap of the whole macro from 0 in 2 us with PRBS7 on DIN from the start of the ramp, at tt and 27 C, and runs 14 us. TRIM[4:0] holds the code that the trim search gives at the run's corner (17 at tt). It reports the power-on hold after the supply passes 90% of its final value, the time at which ck first runs continuously, the lock time after hold releases, and the retimed bit errors over the last PRBS7 period.

`make powerup-start` runs the same bench for the first 3 us only. At tt, before the bench took the trimmed code and with TRIM[4:0] at 16, it gave the following, with hold still high 1.2 us after the supply became valid, as it must be.

| Figure | Value |
|---|---|
| hold rises | at about 0.6 us, with VDD near 0.4 V, and stays high to the end |
| ck running continuously from | 1.59 us |
| vctl at 3 us, charging from zero toward the tap | 0.291 V |
| ck frequency over the last 200 ns | 149.1 MHz |
| CPU | 221 s per simulated microsecond |

The full 14 us run has not been run to the end. At the whole macro's 510 to 565 CPU seconds per simulated microsecond it takes about two CPU hours. A first attempt, 9.6 us long and with the bandgap present before the supply, was stopped after an hour of CPU, and its length could not have reached the release of hold. The power-on hold with PRBS7 present is shown at every corner by the por bench (los with ref), and the start of the ring from an empty filter by the startup bench.

## Crossings of the ranges

`make crossings` runs each block's shortest bench, outside CI, at four corners of benches/crossings.toml that the specification's ranges allow beyond the signed-off three: ss devices at 1.32 V and 0 C, ff devices at 1.08 V and 85 C, ss devices with bcs resistors and capacitors at 1.08 V and 0 C, and ff devices with wcs resistors and capacitors at 1.32 V and 85 C. Every figure is from the schematic. The holdover bench already runs both supply and temperature ends at each process corner in CI, so it was run at the two passives crossings only.

The first run showed the clamp loop of vco_core failing at two crossings: 36.8 degrees with ff devices against wcs passives, and a DC loop gain of 0.56 with ss devices against bcs passives, where the op-amp's output ran into its rail. The clamp driver and the compensation capacitor were resized (design notes, clamp loop), and the table gives the figures after that change.

| Bench, figure | ss, 1.32 V, 0 C | ff, 1.08 V, 85 C | ss devices, bcs passives | ff devices, wcs passives |
|---|---|---|---|---|
| stability, least margin | 72.9 deg | 62.4 deg | 75.0 deg | 52.6 deg |
| stability, clamp loop margin, DC gain | 97.8 deg, 15.9 dB | 62.4 deg, 35.1 dB | 103.3 deg, 12.0 dB | 52.6 deg, 37.2 dB |
| taps, least and largest step | 1.582%, 1.587% | 1.587%, 1.591% | 1.589%, 1.597% | 1.575%, 1.585% |
| los, assertion after data stops | 23.4 bits | 16.6 bits | 17.1 bits | 23.0 bits |
| los, assertions during PRBS7 | 0 | 0 | 0 | 0 |
| holdover, trim code | | | 8 | 24 |
| holdover, worst error over 1.08 to 1.32 V and 0 to 85 C | | | 1.25% | 0.81% |
| holdover, worst pushing | | | 5.4 %/V | 3.9 %/V |

The los bench at ss, 1.32 V and 0 C first stopped at its 5 minute time-out on a loaded machine. Its limit is now 10 minutes, and it met both rows when run again.
