# sevlock datasheet

sevlock recovers the clock of 155.52 Mb/s NRZ data and retimes the data. When the data stops, it holds a trimmed free-running clock within 3% of 155.52 MHz and restarts the loop from it when the data returns. Every figure below comes from a simulation in ngspice of the named bench, with the kit's device models at the named corner. The VCO core (vco_core) is drawn, and its extracted netlist stands in every bench of the macro. The other blocks are simulated from their schematics with estimated wire loads.

## Operation

In normal operation DIN carries data and the loop is locked. The detector's first flip-flop samples DIN on the rising edge of ck at the eye centre. RCLK is ck buffered, and RDATA is the retimed data, which changes on the falling edge of RCLK so that the framer samples it on the rising edge.

LOS is asserted about 20 bit periods after the last data transition. It raises hold, which opens the pump's UP source switches, steers its DN current into the dump and closes the selector, so the loop filter settles at the trim tap and the ring runs at the holdover frequency. The first returning transition releases hold within a few nanoseconds, and the loop pulls in from the holdover frequency by phase alone, because the trimmed error lies well inside its lock-in range.

At power-up the supply detector keeps the power-on timer reset until VDD is valid, and the timer then holds hold high for at least 6 us whatever DIN does, so the selector charges the loop filter to the tap before the loop starts.

## Trim procedure

The trim is done once at test, at 27 C and 1.2 V, with LOS_FORCE high so that the ring runs at the tap that TRIM[4:0] selects. The frequency rises with the code.

1. Drive LOS_FORCE high and wait 6 us for the string and the loop filter to settle.
2. Set the code's MSB and, after a further 6 us, count RCLK/8 over the tester window. Keep the bit when the count is at or below TARGET, the count of 155.52 MHz x 1.0034 / 8 over the window, which is set 0.34% above 155.52 MHz so that the temperature drift is centred.
3. Repeat step 2 for each lower bit.
4. Count once more with the next code up and keep whichever of the two codes lies nearer TARGET.
5. Blow the fuses with the code and release LOS_FORCE.

The tester window is at least 100 us long. One count of RCLK/8 is then at most 0.051% of the count, a 31st of the least step between codes (1.582%, taps bench at ss in the CI run of commit 262766f), so the count's uncertainty of one edge moves the settled code only where the frequency lies within 0.051% of a decision level. TARGET is 19.506 counts a microsecond of window, rounded to the nearest count: 1951 over 100 us and 3901 over 200 us. The 6 us waits are long against the settling of the clamp loop inside vco_core, whose crossover is at its lowest, about 1.1 MHz, at ss (stability_running in the same run).

The benches find the code that these six decisions settle on for the ck periods that they measure at 27 C and 1.2 V of their own process corner and mismatch sample: for a code-to-frequency map that rises with the code it is the highest code at or below TARGET, or the next one up where that is nearer, and the benches reach it by walking from the code expected at the process corner, checking that the map rises over the codes they measure. The benches of CI read each code from 100 to 145 ns after it is set. At tt and ff that gives the code of a settled ring (14 and 6), but at ss the clamp loop inside vco_core is still settling then, the window reads 1.2% low, and the benches keep code 22 where a part trimmed by this procedure keeps code 21. That part's holdover error at ss reaches 2.61% at 1.08 V and 85 C, inside the 3% limit and outside the 2% stretch goal (holdover_settled bench, `make settled-records`, extracted vco_core, on commit 8a2a957).

## Characteristics

The measured characteristics at each corner, with the bench that made each figure, are in the results table of the project overview. The plot below is the lock bench at the typical corner in the CI run of commit 262766f (`make lock`, then `make plots`, draws it again): the sampling phase of every data transition and the loop-filter voltage, from the first returning transition after holdover.

![Lock from holdover to PRBS7 at tt, 1.2 V, 27 C, extracted vco_core, CI run of commit 262766f](lock_typical.png)

## Layout of the VCO core

vco_core is drawn by layout/vco_core.py (`make layout`, picture by `make layout-plot`). Its pairs, sinks and clamps are interdigitated with dummies, the PMOS current units of the tails, the V-to-I, the clamp replica, the pump reference and the bias diode share one common-centroid array, the eight ring loads form a 2 by 4 common-centroid array with stages 1 and 4 above it and 2 and 3 below, and Rvi is drawn in equal segments with a dummy at each end. The clamp loop's 2 pF compensation capacitor stands in the bias row beside the vcl and vbn capacitors. The cell is 24618 um2 and carries 764 fF of extracted wiring capacitance (`signoff run signoff/vco_core.toml` in the CI run of commit 262766f).

![vco_core layout](vco_core_layout.png)

