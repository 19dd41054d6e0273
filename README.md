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

hold is high during LOS, LOS_FORCE or the power-on hold. It opens the pump switches, holds the detector's pump commands low and closes the selector.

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
| vco_core | cells/vco_core.sp, layout/vco_core.py | four full-steering PMOS-pair stages with half-tail NMOS sinks, clamps and MIM loads, op-amp V-to-I, clamp replica loop, pump current output; drawn |
| clkconv | cells/clkconv.sp | differential-to-CMOS converter, two instances with swapped inputs give ck and ckb |
| pd | cells/pd.sp | triwave Hogge detector: three static master-slave flip-flops, the DIN delay-match latch, three XOR command cells gated by hold, RCLK and RDATA drivers |
| cp | cells/cp.sp | switched-source pump, UP1 and UP2 of Icp and DN of 2 Icp, cascoded UP sources, DN reference drain held at vctl by a replica |
| lf | cells/lf.sp | C1 = 30 pF in series with R = 7.2 kOhm, C2 = 2.0 pF |
| los | cells/los.sp | transition detector, 1 pF timer, comparator with hysteresis, supply detector and power-on timer, hold gate |
| ref | cells/ref.sp | 32-tap trim string, binary-tree tap mux, selector, reference string for vsw, vth and vpor, bias reference |

cells/sevlock.sp joins the blocks with estimated wire loads (0.1 fF/um over the expected route lengths). cells/vco_subset.sp holds the blocks that set the holdover frequency, in the same instance order, for the trim search and the holdover bench. Each op-amp's feedback input is a port of its cell, joined to its feedback node by the parent, so that the stability bench can open every loop in the netlist that is simulated.

vco_core is drawn by layout/vco_core.py with the kit's PCells (`make layout` writes build/gds/vco_core.gds). It is 24618 um2 with 741 fF of extracted wiring, and its own configuration, signoff/vco_core.toml, checks DRC and LVS and starts the drawn ring alone from a supply ramp (row ring_startup). signoff/sevlock.toml gives it its layout, so the macro's benches simulate its extraction, and the other blocks stay schematic with estimated wire loads.

## Results

Every figure is from a schematic simulation in ngspice of the named bench, run by `signoff run signoff/sevlock.toml` with the kit's models at each corner, estimated wire loads and the kit's junction areas. No figure comes from an extracted layout yet, and the model is not built. The corners are tt at 1.20 V and 27 C, ss at 1.08 V and 0 C with resistors and capacitors at wcs, and ff at 1.32 V and 85 C at bcs. Mismatch samples are at tt with fixed seeds.

| Row | Limit | tt | ss | ff | Mismatch samples | Bench |
|---|---|---|---|---|---|---|
| Holdover error, 1.08 and 1.32 V, 0 and 85 C | 3% | 0.01 to 1.68% | 0.19 to 1.14% | 0.22 to 2.47% | | holdover |
| Holdover supply pushing | 10 %/V | 2.63 to 4.44 | 2.67 to 4.07 | 1.87 to 5.29 | 2.75 to 3.98 (10) | holdover |
| Lock time from holdover, first transition 0.45 UI off | 2 us | 0.077 us | 0.225 us | 0.257 us | 0.077 to 0.257 us (5) | lock |
| Retimed bit errors, last PRBS7 period | 0 | 0 | 0 | 0 | 0 (5) | lock |
| Static sampling-phase offset | 0.1 UI | +0.029 | +0.054 | -0.012 | +0.021 to +0.049 (5) | lock |
| Power while locked | 2 mW | 0.83 mW | | | | lock |
| Recovered-clock jitter, 30 mVpp 10 MHz supply ripple | 0.1 UI | 0.083 UI | | | | jitter |
| LOS assertion after data stops | 50 bits | 19.8 | 24.6 | 16.0 | | los |
| LOS assertions during PRBS7 | 0 | 0 | 0 | 0 | | los |
| VCO at full swing after power-up, filter empty at the start | 1000 ns | 222 ns | 329 ns | 311 ns | | startup |
| Least op-amp phase margin | 45 deg | 69.2 | 68.8 | 70.9 | | stability |
| Power-on hold after a valid supply (own row) | at least 6 us | 10.8 us | 12.9 us | 9.3 us | | por |
| Least step between trim codes (own row) | at least 0.2% | 1.585% | 1.582% | 1.586% | | taps |
| Largest step between trim codes (own row) | 1.8% | 1.589% | 1.587% | 1.591% | | taps |
| Model lock time against the transistors | 25% | not built | | | | |
| Trim logic bench, reset test and flow | | not built | | | | |

The holdover, lock, jitter, startup and por benches changed after that run (held points measured after the clamp loop settles, the phase offset over the last PRBS7 period, the jitter window after the period that decides lock, the trimmed code at power-up). A schematic run of each at tt with `signoff sim` gave the figures below. The earlier ones are from the last CI run, except the tail margin at tt, which is from a run of the earlier holdover bench that took it from the stage 1 tail alone.

| Row at tt | Before the change | Changed bench |
|---|---|---|
| Holdover error, 1.08 and 1.32 V, 0 and 85 C | 0.01 to 1.68% | 0.02 to 1.40% |
| Holdover supply pushing | 2.63 to 4.44 %/V | 2.53 to 4.36 %/V |
| Ring tail margin, least over the four stages | 0.128 to 0.405 V | 0.128 to 0.409 V |
| Lock time | 0.077 us | 0.077 us |
| Static sampling-phase offset | +0.029 UI | +0.027 UI |
| Power while locked | 0.83 mW | 0.83 mW |
| Recovered-clock jitter with ripple | 0.083 UI | 0.090 UI |
| VCO at full swing after power-up | 222 ns | 222 ns |
| Power-on hold after a valid supply | 10.8 us | 10.8 us |

Other figures that the benches print, at tt unless named:

| Figure | Value | Bench |
|---|---|---|
| Trim code | 17 (ss 26, ff 7) | lock |
| Sampling phase peak-to-peak while locked, no ripple | 0.041 UI (ss 0.029, ff 0.181) | lock |
| ck-to-ckb skew | +2.7 ps, -36 to +39 ps over 5 samples | lock |
| Ring tail margin at the crossing (stage 1 tail, vds less vdsat, least over the run) | 0.042 V at ss, 1.08 V, 0 C | holdover |
| Hold release after the first returning transition | 4.3 ns (ss 5.2, ff 3.9) | los |

## Run time

The table gives the CPU time of each bench on one thread. The figures at tt were measured with `signoff sim signoff/sevlock.toml BENCH --corner tt_1p20V_27C --samples 0` on the schematic, on a machine shared with other simulations. Runs at ss, ff and the mismatch samples were not measured. Their CPU per run is scaled from tt by the simulated length that the bench chooses, taking the lock times, power-on holds and start-up times of the last CI run.

| Bench | Runs in a whole `signoff run` | Simulated per run | CPU per run | CPU total |
|---|---|---|---|---|
| holdover | 22 (12 corner points, 10 samples) | 0.78 us of the VCO subset (five trim trials of 95 ns, two held points of 150 ns) | 165 to 186 s at tt, measured | 65 min |
| lock | 8 (3 corners, 5 samples) | 0.48 us of the VCO subset, then 0.16 and 1.57 us of the whole macro | 17.6 min at tt, measured | 141 min |
| jitter | 1 | 0.48 us of the VCO subset, then 0.16 and 2.07 us of the whole macro | 19.1 min, measured | 19 min |
| los | 3 | 2.7 us of los with ref | 2.8 min at tt, measured | 8 min |
| startup | 3 | 0.48 us of the VCO subset, then 0.7 us of the whole macro (0.8 us at ss and ff) | 6.9 min at tt, measured; 7.6 min at ss and ff | 22 min |
| por | 3 | 0.48 us of the VCO subset, then 12.5 us of los with ref (about 14.5 us at ss, 11 us at ff) | 13.1 min at tt, measured; 14.9 and 11.7 min at ss and ff | 40 min |
| stability | 6 (3 corners, 3 under the pump compensation fault) | ac | 22 s at tt, measured | 2 min |
| taps | 3 | 32 operating points | 12 s at tt, measured | 1 min |
| Total | | | | 298 min |

The whole macro runs at 463 to 525 CPU seconds per simulated microsecond (lock and jitter benches at tt), and the VCO subset at about 230. The lock run stops 1.4 us after the first returning transition when lock is decided there, which holds for every lock below 0.58 us, and goes on to 2.0 us plus a PRBS7 period otherwise. A slow lock would therefore add about 13 minutes to its run.

The whole CI run does not fit its budget of 240 CPU minutes (30 minutes on 8 cores). The sign-off run alone takes about 298 CPU minutes, 58 over the budget, and the timed model, the trim logic and its flow, the configuration of the drawn vco_core and their faults are still to be added. The eight lock runs take almost half of it.

## Usage

The project needs ngspice, KLayout with the kit's PCells, Python 3 with pytest, the IHP SG13G2 PDK under PDK_ROOT, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that every failure stands in signoff/pending.

Run the main job, the lock bench at the typical corner (it draws the VCO core first):

    make lock

Run the tests, the measurement tests and `signoff run` on every configuration in signoff/ (sevlock and vco_core), then print signoff/pending:

    make test

Other targets draw the VCO core (`make layout`, and its picture with `make layout-plot`), run one bench at the typical corner (`make bench-holdover`, `bench-los`, `bench-startup`, `bench-stability`, `bench-jitter`, `bench-offset`, `bench-skew`), and run the recorded runs that are too long for CI (`make records`, `make crossings`, `make offset-records`), whose results are kept in the Recorded runs document. `make plots` redraws the lock plot of the datasheet from the last `make lock`.
