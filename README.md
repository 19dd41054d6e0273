# sevlock

sevlock is a clock-recovery hard macro for a 155.52 Mb/s STM-1 optical receiver on IHP SG13G2. A charge-pump PLL with a triwave Hogge phase detector recovers a 155.52 MHz clock from reshaped NRZ data and retimes the data. When the data stops, a loss-of-signal (LOS) detector takes the pump off the loop filter and a transmission gate forces the filter node to a tap of a resistor string hung from the chip bandgap. The tap is chosen by a 5-bit trim code, so the macro holds a trimmed free-running clock within 3% of 155.52 MHz and restarts the loop from it when the data returns. It runs on the 1.2 V rail that it shares with the framer logic.

The holdover frequency is a ratio of passives. Each ring stage steers a tail current I = Vctl/Rvi into a MIM load and is clamped at VSS and at Vsw, so f = k (Vctl/Vsw)/(Rvi CL). In holdover Vctl and Vsw are both taps of strings on the bandgap pin, so the supply and the bandgap voltage drop out, and the trim removes the spread of rppd and MIM.

The macro is hand-written SPICE on the kit's sg13_lv devices, rppd and cap_cmim.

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
| vco_core | cells/vco_core.sp | four full-steering PMOS-pair stages with half-tail NMOS sinks, clamps and MIM loads, op-amp V-to-I, clamp replica loop, pump current output |
| clkconv | cells/clkconv.sp | differential-to-CMOS converter, two instances with swapped inputs give ck and ckb |
| pd | cells/pd.sp | triwave Hogge detector: three static master-slave flip-flops, the DIN delay-match latch, three XOR command cells gated by hold, RCLK and RDATA drivers |
| cp | cells/cp.sp | switched-source pump, UP1 and UP2 of Icp and DN of 2 Icp, cascoded UP sources, DN reference drain held at vctl by a replica |
| lf | cells/lf.sp | C1 = 30 pF in series with R = 7.2 kOhm, C2 = 2.0 pF |
| los | cells/los.sp | transition detector, 1 pF timer, comparator with hysteresis, supply detector and power-on timer, hold gate |
| ref | cells/ref.sp | 32-tap trim string, binary-tree tap mux, selector, reference string for vsw, vth and vpor, bias reference |

cells/sevlock.sp joins the blocks with estimated wire loads (0.1 fF/um over the expected route lengths). cells/vco_subset.sp holds the blocks that set the holdover frequency, in the same instance order, for the trim search and the holdover bench.

## Results

RESULTS

## Usage

The project needs ngspice, Python 3 with pytest, the IHP SG13G2 PDK under PDK_ROOT, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that every failure stands in signoff/pending.

Run the main job, the lock bench at the typical corner:

    make lock

Run the tests, the measurement tests and `signoff run signoff/sevlock.toml` whole, then print signoff/pending:

    make test

Other targets run one bench at the typical corner (`make bench-holdover`, `bench-los`, `bench-startup`, `bench-stability`, `bench-jitter`) and the recorded runs that are too long for CI (`make records`), whose results are kept in doc/records.md.
