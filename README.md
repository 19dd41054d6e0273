# sevlock

sevlock is a clock-recovery hard macro for a 155.52 Mb/s STM-1 optical receiver on IHP SG13G2. A charge-pump PLL with a triwave Hogge phase detector recovers a 155.52 MHz clock from reshaped NRZ data and retimes the data. When the data stops, a loss-of-signal (LOS) detector takes the pump off the loop filter and a transmission gate forces the filter node to a tap of a resistor string hung from the chip bandgap. The tap is chosen by a 5-bit trim code, so the macro holds a trimmed free-running clock within 3% of 155.52 MHz and restarts the loop from it when the data returns. It runs on the 1.2 V rail that it shares with the framer logic.

The holdover frequency is a ratio of passives. Each ring stage steers a tail current I = Vctl/Rvi into a MIM load and is clamped at VSS and at Vsw, so f = k (Vctl/Vsw)/(Rvi CL). In holdover Vctl and Vsw are both taps of strings on the bandgap pin, so the supply and the bandgap voltage drop out, and the trim removes the spread of rppd and MIM.

The macro is hand-written SPICE on the kit's sg13_lv devices, rppd and cap_cmim. The VCO core is drawn by a klayout.db script, and every bench of the macro simulates its extracted netlist.

## Block diagram

```
           +------+ up1 up2 dn +----+  vctl  +----+      +-----------------------+ ringp, ringn +---------+
 DIN --+-->|  pd  |----------->| cp |---+--->| lf |  +-->| vco_core              |------------->| clkconv |x2
       |   +------+            +----+   |    +----+  |   | ring, V-to-I, clamp   |              +---------+
       |    ^  ^ ck, ckb         ^ icp  +------------+   +-----------------------+                 |
       |    |  +-----------------|------------------------------------------------------- ck, ckb -+
       |    |  hold              +------------------------ icp ---+  ^ vsw, ib
       |    |                                                       |
       |  +-----+    hold     +-----------------------------------+ |
       +->| los |------------>| ref: trim string, 5-bit tap mux,  |-+<---- VBG (chip bandgap)
          +-----+  vth, vpor  | selector, reference string, bias  |<----- TRIM[4:0]
 LOS_FORCE ^  |  <------------+-----------------------------------+
              +--> LOS                                  pd drives RCLK (ck) and RDATA (Q2)
```

hold is high during LOS, LOS_FORCE or the power-on hold. It opens every UP source switch, steers the DN current to the dump, holds the detector's pump commands low and closes the selector.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, shared with the framer logic |
| VBG | input | chip bandgap, 0.6 V through about 1 kOhm |
| DIN | input | reshaped NRZ data, 155.52 Mb/s, CMOS levels |
| LOS_FORCE | input | forces holdover, for trim and test |
| TRIM[4:0] | input | trim string tap code, from the fuses or the trim logic |
| RCLK | output | recovered clock |
| RDATA | output | retimed data, which changes on the falling edge of RCLK |
| LOS | output | no data transition for about 20 bit periods |

## Blocks

| Cell | File | Contents |
|---|---|---|
| vco_core | cells/vco_core.sp, layout/vco_core.py | four full-steering PMOS-pair stages with half-tail NMOS sinks, clamps and MIM loads, op-amp V-to-I, clamp replica loop compensated across its driver, pump current output; drawn |
| clkconv | cells/clkconv.sp | differential-to-CMOS converter, two instances with swapped inputs give ck and ckb |
| pd | cells/pd.sp | triwave Hogge detector: three static master-slave flip-flops, the DIN delay-match latch, three XOR command cells gated by hold, RCLK and RDATA drivers |
| cp | cells/cp.sp | UP1 and UP2 of Icp, cascoded PMOS sources switched at their sources, each source node held at a copy of pbias while off, and a twin of each switched in antiphase; DN of 2 Icp always on, steered at its drain break-before-make into vctl or a dump set by Icp through an rppd resistor; DN bias from a replica whose drain is held at vctl |
| lf | cells/lf.sp | C1 = 30 pF in series with R = 7.2 kOhm, C2 = 2.0 pF |
| los | cells/los.sp | transition detector, 1 pF timer, comparator with hysteresis, supply detector and power-on timer, hold gate |
| ref | cells/ref.sp | 32-tap trim string, binary-tree tap mux of NMOS pass devices, selector, reference string for vsw, vth and vpor, bias reference |

cells/sevlock.sp joins the blocks with estimated wire loads (0.1 fF/um over the expected route lengths). cells/vco_subset.sp holds the blocks that set the holdover frequency, in the same instance order, for the trim search and the holdover bench. Each op-amp's feedback input is a port of its cell, joined to its feedback node by the parent, so that the stability bench can open every loop in the netlist that is simulated, and the stability_running bench can inject tones in series with the V-to-I and clamp loops while the ring runs.

vco_core is drawn by layout/vco_core.py with the kit's PCells (`make layout` writes build/gds/vco_core.gds). It is 24618 um2 with 764 fF of extracted wiring, and its own configuration, signoff/vco_core.toml, checks DRC and LVS and starts the drawn ring alone from a supply ramp (row ring_startup). signoff/sevlock.toml gives it its layout, so the macro's benches simulate its extraction, and the other blocks stay schematic with estimated wire loads.

## Deviation from the specification

The specification names a switched-source charge pump. The UP branches are switched at their sources, but the DN branch is an always-on sink steered at its drain. A DN source node would have to be held at 0.45 V or more to keep the sink off, which is above vctl at every corner, so vctl would become the sink's source, and the design review estimated 0.5 to 1 uA of leakage into the filter at ff (a hand estimate, not simulated). The steered sink's current into vctl with DN low is at most 7 pA over vctl of 0.2 to 0.4 V at ff, 1.32 V and 85 C (benches/blocks/cp_off.sp, schematic).

## Results

Every figure of the first table is from the CI sign-off run of commit 262766f on a clean clone (`.ci/run`, which runs `make test` and with it `signoff run` on every configuration), simulated in ngspice with the kit's models at each corner. vco_core is simulated from its extraction (Magic, capacitance only) and the other blocks from their schematics with estimated wire loads and the kit's junction areas. The corners are tt at 1.20 V and 27 C, ss at 1.08 V and 0 C with resistors and capacitors at wcs, and ff at 1.32 V and 85 C at bcs. Mismatch samples are at tt with fixed seeds.

| Row | Limit | tt | ss | ff | Mismatch samples at tt | Bench |
|---|---|---|---|---|---|---|
| Holdover error, 1.08 and 1.32 V, 0 and 85 C | 3% | 0.71 to 1.72% | 0.36 to 1.81%, read while the clamp loop still settles (below) | 0.37 to 1.67% | 0.04 to 1.03% at 1.2 V, 27 C (10); 0.02 to 0.94% on the second draw | holdover |
| Holdover supply pushing | 10 %/V | 2.48 to 4.60 | 3.25 to 6.28 | 1.95 to 3.93 | 2.70 to 3.96 (10); 2.72 to 4.30 on the second draw | holdover |
| Lock time from holdover, first transition 0.45 UI off | 2 us | 0.090 us | 0.257 us | 0.199 us | 0.116 to 0.244 us (5); 0.116 to 0.257 us on the second draw | lock |
| Retimed bit errors, last PRBS7 period | 0 | 0 | 0 | 0 | 0 (5) | lock |
| Static sampling-phase offset | 0.1 UI | +0.023 | +0.008 | +0.018 | -0.009 to +0.054 (5); -0.023 to +0.075 on the second draw | lock |
| Power while locked | 2 mW | 0.89 mW | | | | lock |
| Recovered-clock jitter, 30 mVpp 10 MHz supply ripple | 0.1 UI | 0.070 | | | | jitter |
| LOS assertion after data stops | 50 bits | 19.8 | 24.6 | 16.0 | | los |
| LOS assertions during PRBS7 | 0 | 0 | 0 | 0 | | los |
| VCO at full swing after power-up, filter empty at the start | 1000 ns | 239 ns | 331 ns | 142 ns | | startup |
| Least op-amp phase margin, ring held stopped | 45 deg | 67.8 | 67.6 | 69.6 | | stability |
| Least phase margin of the V-to-I and clamp loops, ring running at the trimmed code (own row) | 45 deg | 67.9 | 66.2 | 70.6 | | stability_running |
| Drawn ring alone from a supply ramp (signoff/vco_core.toml) | 1000 ns | 41.0 ns | 49.0 ns | 29.2 ns | | ring |
| Static offset of converters, detector and pump, no mismatch (own row) | 0.02 UI | +0.013 | +0.008 | -0.006 | | offset |
| ck-to-ckb skew, sigma (own row) | 35 ps | | | | 26.8 ps (20); 61.5 ps on the second draw | skew |
| Static offset at 3 sigma about its mean (own row) | 0.085 UI | | | | 0.060 about a mean of +0.019, so -0.041 to +0.079 (20); -0.063 to +0.084 on the second draw | offset |
| Power-on hold after a valid supply (own row) | at least 6 us | 10.8 us | 12.9 us | 9.3 us | | por |
| Least and largest step between trim codes (own rows) | 0.2% to 1.8% | 1.586 to 1.589% | 1.582 to 1.587% | 1.586 to 1.591% | | taps |
| Model lock time against the transistors | 25% | not built | | | | |
| Trim logic bench, reset test and flow | | not built | | | | |

The second draw (`signoff sim` with `--seed 1`) is not part of CI, and its figures are in the Recorded runs document, section "A second mismatch draw". The second-draw figures in the table are tt runs of commit c09ea95 (extracted vco_core). Its runs at ss and ff were made on earlier circuits, before the clamp loop's compensation capacitor moved across its driver, and were not repeated. On them the skew row is missed at every corner (61 to 69 ps sigma), the offset at 3 sigma is missed at ss and ff (-0.083 to +0.096 and -0.087 to +0.047 UI), and the pushing at ss reaches 10.35 %/V at mean plus 3 sigma with every sample under 10 %/V. Ten of its samples of the whole macro at ss each settle within 0.1 UI, at -0.050 to +0.061 UI, but reach -0.085 to +0.105 UI at mean plus or minus 3 sigma.

Other figures from the same run: trim code 14 at tt (13 to 16 over ten samples), 22 at ss (read while the clamp loop still settles, below) and 6 at ff; least ring tail margin 0.045 V at ss, 1.08 V, 0 C (holdover); phase wander while locked without ripple 0.036 UI at tt, 0.040 at ss and 0.036 at ff (lock); hold release after the first returning transition 4.3 ns (ss 5.2, ff 3.9, los); least margin of the pump's replica loop 76.2 degrees at ff (stability); clamp loop with the ring running 81.3 degrees at a 3.8 MHz crossover at tt, 93.4 at 1.1 MHz at ss and 75.0 at 5.5 MHz at ff (stability_running); pump share of the static offset 0.0090 UI sigma over the 20 samples of offset_total (offset).

The holdover bench reads each trim decision from 100 to 145 ns after its start and each held point from 150 to 200 ns. At ss the clamp loop inside vco_core, whose crossover is about 1.1 MHz there, is still settling then, so the ss cell of the holdover row and the ss code above are not the code or error of a part trimmed by the datasheet's procedure, on which the 2% stretch row fails at 1.08 V and 85 C. Read from 1.0 to 1.5 us on a settled ring (`make settled-records`, the holdover_settled bench, extracted vco_core, run on commit 8a2a957), ss trims to code 21 and its holdover error is 0.21 to 2.61%, with 2.61% at 1.08 V and 85 C; tt and ff keep codes 14 and 6, with errors of 0.65 to 1.76% and 0.37 to 1.69%. The figures are in the Recorded runs document, section "Holdover on a settled ring".

Every row of the specification that is built is met, and the 2% stretch row at ss only in the bench's short windows. The open items are in signoff/pending: the model and the trim logic are not built, the DN branch of the pump is a deviation from the specification's switched-source pump, the UP branches' charge still depends on the data pattern, and the skew correction loop and more tail headroom for the ring at ss, which hold the offset and the pushing on every mismatch draw, are not in the macro yet, and the holdover bench does not yet trim ss on a settled ring.

The VCO figures on the schematic and on the extraction, side by side. The schematic columns are the first circuit's, from the last CI run before the layout (load MIMs of 6.85 um). The present schematic has smaller load MIMs, which the drawn ring's wiring makes up, so it runs about 17% fast and is not the design that is signed off; where it was run, its figure is given in the last column.

| Figure | Corner | First circuit, schematic (last CI run before the layout) | Extracted vco_core (CI run of 262766f unless named) | Present schematic (signoff sim --schematic of commit 262766f unless named) |
|---|---|---|---|---|
| Holdover error, 1.08 and 1.32 V, 0 and 85 C | tt | 0.01 to 1.68% | 0.71 to 1.72% | 0.02 to 1.57% |
| | ss | 0.19 to 1.14% | 0.36 to 1.81% | |
| | ff | 0.22 to 2.47% | 0.37 to 1.67% | |
| Holdover supply pushing | tt | 2.63 to 4.44 %/V | 2.48 to 4.60 %/V | 2.71 to 4.09 %/V |
| | ss | 2.67 to 4.07 %/V | 3.25 to 6.28 %/V | |
| | ff | 1.87 to 5.29 %/V | 1.95 to 3.93 %/V | |
| Trim code | tt, ss, ff | 17, 26, 7 | 14, 22, 6 | 3 at tt |
| Ring at vctl 0.30 V, vsw 0.40 V, 27 C (make ring-temperature, commit 7bbfa64) | tt, ss, ff | 155.3, 134.6, 181.2 MHz | 165.0, 142.5, 188.0 MHz | 193.1, 166.1, 221.2 MHz |
| Ring drift from 27 C to 0 C and to 85 C at fixed vctl (commit 7bbfa64) | tt | +0.51%, -1.30% | +0.29%, -0.87% | +0.07%, +0.06% |
| VCO start-up after power-up | tt, ss, ff | 222, 329, 311 ns | 239, 331, 142 ns | |
| Lock time from holdover | tt, ss, ff | 0.077, 0.225, 0.257 us | 0.090, 0.257, 0.199 us | |
| Phase wander while locked, no ripple | tt, ss, ff | 0.041, 0.029, 0.181 UI | 0.036, 0.040, 0.036 UI | |
| Recovered-clock jitter with supply ripple | tt | 0.083 UI | 0.070 UI | |
| Drawn ring alone, start-up from a supply ramp (signoff/vco_core.toml) | tt, ss, ff | | 41.0, 49.0, 29.2 ns | |

The first circuit had a switched-source pump whose source nodes floated while off. The extracted column's lock, wander and jitter figures are with the present pump, whose UP source nodes are held while off. With the current-steering pump that came between them (CI run of 6311bbd) they were 0.244, 0.302 and 0.090 us, 0.014, 0.017 and 0.034 UI, and 0.053 UI. vco_core is 24618 um2 and carries 764 fF of extracted wiring capacitance, 22 to 33 fF on each ring node (signoff/vco_core.toml in the same run, which passed DRC, LVS and ring_startup).

## Run time

The CPU of every bench below is the time of its runs in the CI run of commit 4999917, read from the start and end of each run's folder, with all 8 cores busy. Each run is one ngspice process on one thread, so this is its CPU time on a fully loaded machine. The whole macro ran at 275 CPU seconds per simulated microsecond at tt in that run. The circuit of that commit is the one of commit 262766f, whose run gives the results above, and its holdover figures are the same.

| Bench | Runs in a whole sign-off | Time per run, least to most | Total |
|---|---|---|---|
| holdover | 22 (12 corner points, 10 samples) | 50 to 103 s | 29 min |
| lock | 8 (3 corners, 5 samples) | 477 to 516 s | 66 min |
| jitter | 1 | 573 s | 10 min |
| offset | 23 (3 corners, 20 samples) | 105 to 118 s | 42 min |
| stability_running | 3 | 330 to 345 s | 17 min |
| skew | 20 samples | 12 to 16 s | 5 min |
| startup | 3 | 153 to 190 s | 9 min |
| por | 3 | 112 to 148 s | 7 min |
| los, stability, taps | 3, 3, 3 | 52 to 68 s, 14 to 21 s, 1 to 5 s | 4 min |
| stability under the planted fault | 3 | under a minute | under 1 min |
| vco_core (DRC, LVS, ring, fault), beside the macro | 3 ring runs | 133 to 139 s for the ring rows | about 7 min |
| Total | | | about 194 min |

That run took 25 minutes on 8 cores, within the 60-minute limit, and its 187 CPU minutes (the user time of `.ci/run`; the folders' spans above add to about 194 because each span also holds the run's waits) are within the 240 CPU-minute budget. The CI run of commit 627168f, on the same circuit, took 22 minutes and 168 CPU minutes, so the difference comes from the machine. The recorded run `make settled-records` (holdover_settled, 12 runs of 311 to 338 s) is not part of CI.

## Usage

The project needs ngspice, KLayout with the kit's PCells, Python 3 with pytest and NumPy, the IHP SG13G2 PDK under PDK_ROOT, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that every failure stands in signoff/pending.

Run the main job, the lock bench at the typical corner (it draws the VCO core first):

    make lock

Run the tests, the measurement tests and `signoff run` on every configuration in signoff/ (sevlock and vco_core), then print signoff/pending:

    make test

Other targets draw the VCO core (`make layout`, and its picture with `make layout-plot`), run one bench at the typical corner (`make bench-holdover`, `bench-los`, `bench-startup`, `bench-stability`, `bench-stability_running`, `bench-jitter`, `bench-offset`, `bench-skew`), and run the recorded runs that are too long for CI (`make records`, `make crossings`, `make settled-records`, `make offset-records`, `make ripple-records`, and `make draw-records` with its parts `draw-skew`, `draw-offset`, `draw-lock` and `draw-holdover` on a second draw of mismatch samples), whose results are kept in the Recorded runs document. `make plots` redraws the lock plot of the datasheet from the last `make lock`, with matplotlib.
