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
