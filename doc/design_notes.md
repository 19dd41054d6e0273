# Design notes

Each entry is a failure met while designing, with its cause and fix. Figures are from schematic runs of the named development deck at tt, 1.2 V and 27 C unless a corner is named.

## VCO

**Ring frequency followed temperature.** The first delay cell (PMOS pair, triode-biased diode-plus-device loads) ran at 167.7 MHz at 0 C and 139.0 MHz at 85 C for a fixed vctl of 0.30 V, against 156.2 MHz at 27 C (benches/blocks/vco_tran.sp). Its outputs swung only 0.03 to 0.21 V, so the ring worked in a small-signal regime where the delay depends on the load's linearity and the pair's transconductance. The cell was rebuilt to steer its whole tail current: each output has an NMOS sink of half the tail and a weak-inversion NMOS clamp whose source node (vcl) an op-amp sets from a replica so that the clamped level is vsw. The delay is then the ramp time C Vsw / I. The drift at fixed vctl fell to +0.14% at 0 C and -0.90% at 85 C (ring_temperature bench), of which -1.1% is the rppd temperature coefficient of Rvi that the trim string cancels in holdover. A replica at half the clamp current was tried and rejected because it gave the ring a negative temperature coefficient.

**Ring did not start at some corners.** Short-channel symmetric loads left a small-signal stage gain near 1.0 at ss and ff. Fixed by the full-steering cell, whose gain at balance is above 2 at every corner.

**Swing loop oscillated.** The first load-bias node had almost no capacitance. A MIM on the bias node (now the vcl and gcl capacitors of the clamp loop) fixed it, with 107 degrees of margin at a 2.5 MHz crossover.

**Crossing replica sat 130 mV above the ring's common source.** The V-to-I senses its current through one pair finger with its gate at VSS, so that the tail copies work at the drain voltage of a ring tail at the crossing. Resized to one finger, it tracks within 25 mV at every corner.

**Start-up noise was missing.** The first .noise run returned nothing because of an early .save, so the ring had started from numerical noise. The noise density at a ring node is 7.6 pA per root hertz, and the benches inject it as a seeded gaussian PWL current over the first 15 ns. trrandom was dropped because its 50 ps breakpoints held the timestep down for the whole run and cost a factor of about ten in CPU time.

**Clock converter too slow and badly matched.** The first converter (PMOS pair into 1 um mirrors on a 10 uA tail) had 2.7 ns of delay. In a five-seed mismatch run the ck-to-ckb skew was -46, -257, -70, -363 and +348 ps, which the triwave detector triples into sampling phase. The converter was rebuilt with a resistor-loaded 6 um2 input pair, a five-transistor gain stage, an inverter held at its threshold by a 30 kOhm feedback resistor, and a two-inverter buffer. The two converters alone now give -9.3 ps mean and 10.3 ps sigma of skew over ten seeds (benches/blocks/clkconv_mismatch.sp), at 1.15 ns delay and 103 uA each. NMOS mirrors on the input pair had been adding several millivolts of offset near threshold, and slewing stages had turned the 2 to 3% bias mismatch into 10 to 13 ps each.

**Ring crossing mismatch dominates the clock skew.** With the ring included, ten seeds give 72 ps sigma of ck-to-ckb skew, and 66 ps of it is already at ringp and ringn (benches/blocks/vco_mismatch.sp). Larger stage-4 sinks (8/1 um) cut the ring's share to 45 ps but slowed the ring to 137 MHz. The skew bench, on the schematic ring before the layout with vsw at 0.40 V, gave 35.5 ps sigma of ck-to-ckb skew at tt over 20 samples and 30.5 ps at ringp and ringn, and 45.7 and 40.3 ps at ss and ff. On the extracted ring, with its smaller load MIMs, 20 samples at tt give 27.2 ps sigma of ck-to-ckb skew and 30.2 ps at ringp and ringn (`signoff sim signoff/sevlock.toml skew --corner tt_1p20V_27C --samples 20`), which meets the row clock_skew.

**Clamp loop railed at ss.** At ss, 1.08 V and 0 C the clamp needs about 0.35 V of gate-source voltage at 25 uA, so with vsw at 0.35 V the op-amp drove vcl to 0.01 V and the loop gain fell to 0.3 (stability bench). Vsw was raised to 0.40 V (fsw = 0.700 in ref), which leaves vcl at 0.046 V at ss, and Rvi was cut from 12 to 10 kOhm to keep 155.52 MHz near mid-trim with the larger swing. The clamp loop now has 111 degrees at ss.

**Converter stage biased by its own feedback.** The transimpedance inverter in clkconv is held at its threshold by a 30 kOhm feedback resistor, so it takes no bias line. It has a single operating point and needs no start-up circuit, so it is kept, although the plan allows only the ring to be self-biased.

**Clamp loop lost its gain where the passives are fast and the devices slow.** With the stability bench reading the cell netlist and four clamp replicas fed from vp in place of the clamped outputs, the clamp loop had 49 degrees at ff, 37 degrees with ff devices against wcs passives, and a DC loop gain of 0.56 with ss devices against bcs passives (stability bench, crossings of the recorded runs). At ss the clamps need about 0.36 V of gate-source voltage, so vcl sat at 45 mV, the 8/0.5 um driver worked deep in triode and the op-amp's output ran into its rail. The driver is now 16/0.5 um, so it sinks the clamp current with its gate well below VDD, and the dominant-pole capacitor on gcl grew from 0.34 to 2 pF. The loop now has 62 degrees at ff, 52 degrees in the ff-wcs crossing and 12 dB of DC gain in the ss-bcs crossing. At ss the trimmed code moved from 26 to 27 and the pushing at 0 C and 1.08 V rose from 4.1 to 7.1 %/V, because the clamped level now sits on vsw and the tail keeps only 33 mV of margin there (holdover bench at ss).

**A lower vsw does not buy tail headroom.** The ring tails keep 21 to 58 mV of margin at ss, 1.08 V and 0 C over ten samples of the second draw, and the pushing of those samples runs from 4.3 to 8.9 %/V (`signoff sim signoff/sevlock.toml holdover --corner ss_1p08V_0C --samples 10 --seed 1`, extracted vco_core). vsw was lowered from 0.700 to 0.665 of VBG with the trim taps scaled by the same 0.967, so that the code map stayed centred (codes 13, 22 and 5 at tt, ss and ff). Every sample gained 11 to 15 mV of margin, yet the worst pushing stayed at 8.9 %/V and the mean rose from 5.7 to 6.1 %/V. The holdover error at tt, 85 C and 1.08 V grew from 1.69 to 2.37%, because part of the ring's delay does not scale with the swing. The clamps need about 0.35 V of gate-source voltage at ss and 0 C, so vcl sits only about 45 mV above VSS and falls one for one with vsw. The clamp loop's DC gain at ss fell from 17.3 to 11.0 dB, and to 4.1 dB with ss devices against bcs passives, and at 0.630 of VBG it was 0.4 dB (stability bench). With less gain the clamp loop settles more slowly, inside the holdover bench's window from 150 to 200 ns. Runs of 800 ns on one sample and on the corner gave 7.9 and 5.4 %/V between 600 and 800 ns at 0.700 of VBG and 6.9 and 4.7 %/V at 0.665, so the pushing does fall with margin, by about 0.7 %/V for each 10 mV. vsw stays at 0.700 of VBG. More headroom has to come from inside vco_core (a tail device with a lower saturation voltage, or clamps that need less gate-source voltage), which changes the drawn core.

**Ring tails ran out of headroom at ss (a change backed out, last note).** At 1.08 V and 0 C the 40/1 um stage tail needed 0.18 V of saturation voltage, and each 8/0.13 um pair device 0.63 V of source-gate voltage at 60 uA. Stage 1, driven by ringp and ringn, crosses about 45 mV higher than the others, so its tail source reached 0.854 V and kept 46.5 mV of margin without mismatch and 21 to 82 mV over 20 samples of the second draw, where pushing reached 8.9 %/V. Every PMOS current unit of vco_core grew from 4/1 to 8/1 um, which keeps every ratio and current and brings the saturation voltage to 0.148 V, and the pair devices grew to 16/0.13 um. The least margin at ss is now 123.7 mV without mismatch and 109 to 139 mV over the same samples, with pushing of 2.0 to 4.7 %/V (holdover bench, recorded runs). Widening the crossing replicas (xcross, xbnc, xrc) with the pair was tried and dropped, because it put csvi at 0.628 V against a mean tail drain of 0.66 to 0.72 V, so the copies worked at another drain voltage than the tails and pushing at the ss corner rose from 3.35 to 4.45 %/V. The doubled gate load on vp took the V-to-I loop's unity-gain frequency from 23 to 27 MHz down to 18 to 20 MHz at 72 to 73 degrees. Code 14 at tt now lands 0.57% under the trim target, and the tt error at 85 C and 1.08 V is 2.66%, past the 2% stretch row.

**Loop gains read through the ring's own poles.** On the extracted vco_core at ff the stability bench gave the V-to-I loop 15 degrees, with a loop gain above one again at hundreds of megahertz. The ac analysis ran about the ring's balanced operating point, which is unstable, so the ring's own poles entered every loop that vp or vcl reaches. The bench now holds the ring stopped (ringp at vsw and ringn at VSS through 100 ohm), so that each stage steers its whole tail and half the outputs sit on their clamps as while the ring runs, and the four clamp replicas that stood in for the clamped outputs are gone. The least margin on the extraction was then 67.6 degrees at ss, 67.9 at tt and 69.8 at ff, with 79 degrees for the clamp loop at ff (stability bench, signoff sim). A held ring hides the clamp loop's second pole, as the next note shows. The clamp loop figures of the crossings record were taken the earlier way.

**Clamp loop rang while the ring ran.** With the ring held, ringp is fed from a stiff node through its clamp, which gives vcl a low impedance and puts the clamp loop's second pole far above its crossover. While the ring runs, every clamped output is fed by a current source, so vcl sees a high impedance and its pole (xccl and the clamps' sources) falls to about 15 MHz. The stability_running bench, which fits tones injected in series with each op-amp's feedback input while the ring runs at the trimmed code, gave the clamp loop 25.7 degrees at a 16.6 MHz crossover at ff, 69.1 degrees at tt and 94.0 at ss (signoff sim at commit b6d9baf, extracted vco_core). The crossover was highest at ff, where the bcs MIM makes the 2 pF on gcl smallest. That capacitor now runs from gcl to vcl, across xdrv, so that it splits the poles: the vcl pole sits at the driver's transconductance over the vcl capacitance, whatever the clamps present. At ss, where xdrv works in triode and its stage gain is below one, the capacitor acts much as before. The running loop's figures are in the results table of the overview.

A first repair put 5 kOhm of rppd in series with the grounded capacitor, a zero near 16 MHz, and gave 61.2 degrees at 20.6 MHz at ff (signoff sim of the stability_running bench, extracted vco_core). The new resistor changed the order of the devices in the extracted netlist, so each mismatch sample drew other values, and the skew bench's default draw read 45.1 ps of sigma against the clock_skew row's 35 ps (signoff sim of the skew bench at tt, 20 samples, extracted vco_core). Drawn in the Rvi row, its net also moved four spines of the ring and slowed the ring by 0.9% (154.52 against 155.93 MHz at ff, stability_running bench, signoff sim). The capacitor across the driver adds no device and leaves the draw and the ring's wiring as they were (clock_skew 26.8 ps of sigma in the CI run of commit 262766f). In the same run the drawn ring alone reached full swing 29 to 49 ns after its supply ramp, against 61 to 115 ns before, and its ff waveform shows one overshoot to 0.5 V during the ramp and then a steady swing of 0.05 to 0.36 V.

**V-to-I bandwidth under 30 MHz.** Its loop crosses at 24.5 to 28.5 MHz over the corners, a little under ten times the PLL crossover. It is left as it is, because the lock and jitter rows are met with it.

**Supply ripple reached the tails through a slower V-to-I loop (backed out, last note).** The wider current units (ring tails ran out of headroom, above) doubled the gate load on vp and cut the V-to-I loop's crossing to 18 to 20 MHz, and their lower overdrive turns a given error of vp into more current. With a 30 mVpp, 10 MHz square ripple on the supply (VCO subset in hold at tt, code 14, extracted vco_core), the ring's frequency between the ripple's halves moved by 0.74% against 0.43% before, the V-to-I loop's error (sense less vctl) doubled, and vcl and vctl moved as before. The jitter bench at tt rose from 0.073 to 0.093 UI. A 1.35 pF bypass from vp to VDD gave 0.77%, because vp already follows VDD through the gates and the error is the loop's. The V-to-I op-amp's tail was doubled to 64/1 um, which gives 0.31% in the same deck, a crossing of 27 to 31 MHz at 68 degrees or more, and 0.067 UI in the jitter bench at tt with the extra tail added to the extracted netlist. The op-amp's offset moved with it, so the ring at a fixed code runs about 0.5% faster, and the 2% stretch row reads 2.07% at tt and 2.05% at ff, at 85 C and 1.08 V.

## Layout of vco_core

vco_core is drawn by layout/vco_core.py with the kit's nmos, pmos, rppd and cmim PCells. Devices stand in rows, and every terminal is brought up on a Metal3 stub to a Metal4 track of its net in a channel beside the row. A net that reaches more than one channel gets one Metal5 spine, which is placed where it adds the least track length and stays clear of the MIM plates. The rows are, from the bottom: the bias MIMs (vcl, vbn, gcl), the op-amp and bias NMOS, the op-amp and bias PMOS (each source-tied bulk in its own well), Rvi, the two rows of the unit PMOS array, and the ring. The ring is drawn around its 2 by 4 array of loads: the NMOS and PMOS rows of stages 2 and 3 below it, and those of stages 1 and 4 above it in mirror order, so that reading the four stages row by row gives 1, 4, 2, 3. Every stage drives its neighbour across one side of the array, and no ring wire passes a third stage. In each channel the ring nodes take the tracks nearest the devices.

| Group | As drawn |
|---|---|
| delay cells | stages 1 and 4 above the load array and 2 and 3 below it, two stages a row; sinks, clamps and pair devices split into halves and interdigitated ABBA, with a dummy at each end of every group |
| unit PMOS array | 54 units of 4 um by 1 um in two rows of 27 with a dummy at each end; each half of the array is the point reflection of the other, so every group shares the array's centre, except that the centre pair is one xvi and one xrt unit |
| xbnt | beside the array, in the op-amp PMOS row, because its 5 um fingers are not array units |
| ring loads | upper row p1, ringp, ringn, p3 and lower row n1, p2, n2, n3 at an 11 um column pitch, so each pair sits on the side of the array where its wire runs and Metal5 spines pass between the columns |
| Rvi | seven 11 um segments of 2 um rppd in series, joined head to head, with a shorted dummy segment at each end |

**LVS found extra devices at the origin.** The first script placed each MOS PCell twice, once where its geometry was read and once in its slot, so netgen saw two NMOS and three PMOS more than the schematic, shorted together at (0, 0). The PCell variant is now created without an instance and placed once.

**Tap contacts outside the strip (Cnt.g, Cnt.h, M1.c).** The last contact of a tap strip was counted from the strip length without the Activ and Metal1 enclosures, so it hung 10 nm past the end. The count now leaves 0.41 um for the enclosures.

**NWell notch under the unit array (NW.b).** The op-amp input-pair wells were sized from w/l instead of the finger width and ran 42 um high, up to 0.39 um below the array's well. They now end 0.31 um above the tallest finger.

**Via3 on Via3 in the load array channel (V3.b).** The channel below the lower load row put its first track above the channel base, onto the landing vias of the MIMs. Tracks of a downward channel now count down from the base.

**Activ and Metal1 of neighbouring tap strips (Act.b, M1.b).** At a stage pitch of 27.5 um the taps of adjacent delay cells came within 0.03 um. One tap strip now runs under the whole delay-cell NMOS row, and the pitch is 28 um.

**Metal4 notches and small tracks (M4.b, M4.d).** A spine via placed 0.5 um from a stub via on the same track left a 0.1 um notch between their pads, and a net with one terminal in a channel had a 0.4 um track of 0.12 um2. Vias on tracks no longer get their own Metal4 pad, and every track is at least 1 um long.

**The extracted ring ran 18% slower than the schematic.** With the stages in one line in the order 1, 4, 2, 3 and each pair of loads on a diagonal of the array, the ring settled at 125.9 MHz at trim code 16 on the extracted netlist against 153.9 MHz on the schematic (ring bench at tt, `signoff sim signoff/vco_core.toml ring --corner tt_1p20V_27C`, with and without `--schematic`). Each ring node carried 30 to 41 fF of wiring beside its 70 fF load MIM, because two stage-to-stage wires were two stage pitches long and the loads of stages 1 and 4 sat at opposite ends of the array. Folding the ring around the load array brought the wiring to 25 to 35 fF a node and the extracted ring to 131.6 MHz, still 14.5% slow (same bench and command), and giving the ring nodes the nearest tracks took off about 2 fF more. Most of what is left is in the Metal3 stubs (10 or 11 a node, 40 to 90 um in all) and the Metal5 spines of p1, n1, p3 and n3, which cross the array. A delay cell with shared source and gate rails in place of one stub per terminal would remove most of it and was not drawn.

**Ring load MIMs resized for the drawn wiring.** The loads were shrunk from 6.85 um to 5.5 um in stages 1 to 3 and from 5.85 um to 4.2 um in stage 4, sized from an estimate of 150 fF a node. The extracted ring now runs at 159.1 MHz at code 16 against 152.5 MHz for the schematic with the former loads (ring bench at tt, in `signoff run -j 2 signoff/vco_core.toml` and in `signoff sim signoff/vco_core.toml ring --corner tt_1p20V_27C --schematic` before the change), so it is 4.4% fast, and loads of about 5.9 um and 4.7 um would centre it. The MIM is now about 45 fF of a node's roughly 150 fF, the rest being device and wiring capacitance, well under the 60% aimed for. The holdover frequency therefore depends more on the devices than the passive ratio intends, and the trim range at ss must be checked again on the extracted netlist.

**Converter loads without a layout.** clkconv is not drawn yet, so the ring bench loads the ring with copies of each converter's input stage (bias diode, tail, pair and rppd loads) as testbench devices. They give the ring the same gate load as the converters. The two full converters return to the bench once clkconv has its layout.

The layout figures below are from `signoff run signoff/vco_core.toml` in the CI run of commit 262766f (SIGNOFF PASS) on the extracted layout, with the ring bench's converter input stages as loads.

| Figure | Value |
|---|---|
| vco_core.area_um2 | 24618 |
| vco_core.wiring_fF | 764.3 |
| wiring on each ring node | 22 to 33 fF |
| ring at code 16, tt | 159.3 MHz (schematic 152.5 MHz with the former loads) |
| start_ns at tt, ss, ff | 41.0, 49.0, 29.2 ns |

**Rvi in segments reads 2% high.** Each rppd segment adds its two contact heads, about 35 Ohm um each, so seven segments of 11 um come to about 10.20 kOhm against 9.99 kOhm for one 77 um device. The segments keep the schematic's length, and the difference is left to the trim.

## LOS and reference

**Bias 8% high.** NMOS mirrors in weak inversion lost 3% per 100 mV of drain voltage. The mirror devices are now 4/8 um in strong inversion.

**Supply detector read 'not valid' at 1.2 V.** A 1 uA default pull-down fought the comparator. It was replaced by a separate bias check gated into the valid signal.

**Comparator outputs stopped at the pair's source voltage.** At ff the following gate drew 70 uA of crowbar current and the hysteresis was lost. An NMOS gain stage follows each comparator.

**Power-on hold too short on a slow supply crossing.** With a 2.3 pF timer the slow crossing at ff gave about 5.5 us. The timer capacitor is now 3 pF, which gives 6.9 us in the slowest crossing (benches/blocks/los_ramp.sp) and 9.5 to 12.8 us on a 10 us ramp.

**Operating point inside the detector's hysteresis.** An operating point at 0.94 V started in the valid state. The slow-crossing deck starts at 0.90 V.

## Phase detector

**ff3 switched 40 to 60 ps early.** The offset bench showed UP2 40 ps short of half a UI at tt and 62 ps short at ss, with DN within 12 ps, which put about +0.009 UI of the static offset on the detector's own timing. q1 and q2 each drive two command XOR inputs, but q3 drives only one, so ff3's slave had the lightest load and the shortest clock-to-Q. An inverter of the same gate area as an XOR input (0.9/1.8 um) now loads q3. UP2 is now 9 ps long at ss and within 1 ps at ff, and the offset at ss fell from +0.046 to +0.035 UI (offset bench, no mismatch).

**The pump, not the detector, sets the spread over corners.** With the command widths corrected, the offset that they alone give is -0.002 UI at ss and +0.005 UI at ff, while the pump's own share is +0.037 UI at ss and -0.028 UI at ff (offset bench, pump_share_ui). Both ends of each pump event are slow in a switched-source pump. When a switch opens, its source node keeps conducting into or out of vctl until the matched device cuts off, so each event leaves a tail charge of the node capacitance times the device's overdrive, which is 10 to 20 fC against the 2 fC that a 0.03 UI offset stands for. The UP tails grow with the supply and the PMOS overdrive and win at ff, 1.32 V and 85 C, and the DN tail (xndn's gate capacitance and the 25 fF MIM on dnsrc) wins at ss, 1.08 V and 0 C. With the 25 fF MIM taken out, the offset bench at ss gave a pump share of -0.046 UI, so the MIM alone holds 5.2 fC of DN tail charge (0.21 V on dnsrc) and moves the offset by 0.0033 UI per fF at ss. Such a change moves every corner by about the same charge, so at best it centres the two ends near 0.028 UI either side, with tt near +0.016 UI. The row offset_systematic therefore stays open until the source nodes are held at a fixed level while their switch is open, which changes the pump's topology.

## Skew correction loop

**Where the skew comes from.** On a second mismatch draw the skew bench gives 61 to 69 ps sigma of ck-to-ckb skew, 52 to 56 ps of it at ringp and ringn (records, a second mismatch draw). The converters' share is 14 to 27 ps sigma, and almost all of it lies after their first stage, following the difference of the two converters' tail currents. Neither share can be cut by area alone, so a loop closed on the detector's own interval is to remove both.

**First cut of the loop.** A toggling copy of ff1 and ff2 in pd gives the DN width and its complement. Each is averaged over 200 ns (400 kOhm, 0.5 pF) and an NMOS-input five-transistor integrator of 160 um2 input devices drives an NMOS pair that sinks from xck's first-stage loads, while xckb carries the same pair balanced. While hold is high a 12 kOhm path shortens each average and a switched 8 uA tail raises the integrator's gain. It did not work, and it is not in the macro:
- With the ring stopped ck and ckb are both low, every latch of the replica passes, and the toggle loop became a ring oscillator, so no operating point was found. The toggle is now held and both sense lines forced low while the supply is invalid. In the macro the supply detector reads valid at the operating point, so that is not yet enough.
- The mode switches at VDD/2 barely conducted at ss, 1.08 V and 0 C, and were moved onto the sense lines, which sit at a rail.
- Fast mode oscillated with 16 and 8 uA of extra tail. The input devices add about 1.4 pF to each average node, which moves the fast average's pole from about 27 to 7 MHz, near the crossover. With 2.7 uA it settled, but only after about 380 ns.
- Turning the fast tail off when hold falls moved the integrator's mirror and common nodes by 0.3 and 0.25 V, kicked the trim by 0.14 V and the replica's width by about 165 ps, and the 80 nA slow integrator took about 2.5 us to slew back.
- The five-transistor stage left about 17 mV (45 ps) of systematic offset, because its output sat 0.3 V below its mirror node.
- Fully steered, the trim pair's drain sat 8 mV above its tail node at ss and ff, so the range above the null was 160 to 175 ps against about 200 ps at 3 sigma.

**Second cut of the loop.** The second cut keeps its integrator's bias constant: a symmetric OTA with a 2 uA tail, whose output current alone is split, one tenth always into the trim and nine tenths into a spill node that joins the trim while hold is high and trimref after it falls. One three-section RC filter averages each sense line in both modes, and strong-inversion pairs trim both converters in opposite directions. pd holds the toggle and both sense lines low while ck is stopped, from a clock-idle detector, so the macro has an operating point with the ring stopped, and the loop resets while both sense lines are low. It is not in the macro either:
- A shunt between the two averages, tried first to cut the slow-mode gain at the input, multiplied the integrator's offset by its attenuation (about 21 times) and moved the width by -55 ps after hold fell at tt.
- Switching a fast averaging path on the sense lines left the node between switch and resistor at a rail when hold fell, and dumped a differential charge into the averages, -130 ps of width. One fixed filter serves both modes now.
- Three equal RC sections gave a dominant pole five times slower than one. Each section now has four times the impedance of the one before.
- Weak-inversion trim pairs gave about 33 ps/mV and made the loop ring. Strong-inversion 1/2 um pairs give about 0.5 ps/mV.
- It still misses. Fast mode settles within about 8 ps only 200 ns after the reset at tt and has not settled by 200 ns at ss, the step at the mode change is 9.3 ps at tt against 5 ps, and the trim reaches only -130 to +190 ps at ss and -139 ps at ff.
- Without mismatch the replica's width differs from the ck-rise-to-ckb-rise interval by +24 ps at tt and +47 ps at ss, and over 20 samples of the second draw at ss that difference has a sigma of 18.7 ps. Each latch of the replica opens on whichever of ck and ckb switches first, so the width follows each clock's duty as well. A loop that nulls the width therefore leaves about 19 ps sigma of ck-to-ckb skew at ss, which the row clock_skew still allows.
The first two cuts are kept in the project's history (commits 384776a to 738f1c6). The lock bench at tt with the second cut found its operating point and locked in 0.116 us with an offset of +0.005 UI (`signoff sim signoff/sevlock.toml lock --corner tt_1p20V_27C --samples 0`, extracted vco_core), and the skew bench on 20 samples of the second draw at ss gave 33.0 ps sigma of ck-to-ckb skew with about half the samples not yet at their null.

**Third cut of the loop.** The third cut keeps the second cut's structure: the toggling replica in pd, one three-section RC filter on each sense line (5, 20 and 40 kOhm, about 14.5 ns in all), a symmetric OTA whose output current alone is split between the modes (all of it into the 2.5 pF trim node while hold is high, one fifth after it falls), and NMOS pairs that sink a 14 uA tail from the first-stage loads of both converters in opposite directions, with four 7 uA PMOS sources that return the pairs' common-mode current. Its faults on the way:
- With both sense lines held low in reset the averages sat at 0 V and the OTA was off. As it turned on, one half of its output arrived through two mirrors and the other through one, and trim kicked by about 0.2 V. pd now holds both lines high, so the OTA stays biased with equal inputs through the reset.
- With the trim pairs referenced to the OTA's mirror node, a slow pole sat in a direct path to the pairs, and with the spill also into that node the slow mode crossed at 13 MHz at -169 degrees. The pairs now have their own reference (pairref), and the reset level and the spill go to trimref, a copy 38 mV higher, near where trim settles at every corner.
- The trim tail sat at 0.04 to 0.05 V, in triode, and the range above the null was only +135 ps at ss. The tail is 14 uA now, with 7 uA returned on each load node.
- For about 40 ns after the replica starts to toggle, the averages differ by 100 to 120 mV, which saturated the OTA and made the loop ring. The reset now ends about 50 to 70 ns after toggling starts, timed by a 1 uA reference current into 55 fF, and the OTA's inputs are shorted through it. A weak-PMOS delay had varied from 115 to 185 ns over the corners.
- The filter (27 ns Elmore) and the OTA's diode nodes (about 20 ns) gave 40 degrees or more of lag near 3 MHz. The filter is now 14.5 ns, the OTA runs at 4 uA with six-unit diode nodes, and the integrator is 2.5 pF.
- Alternate sense pulses differ by about 100 ps, one toggle state against the other, and at ss the ring's frequency still drifts in the bench's window. The skew bench now averages whole pairs of pulses, each less half its own period.

Without mismatch (skew, skew_modes and skew_range benches, extracted vco_core before the ring's wider tails) the width is within 2.2, 1.1 and 1.5 ps of its final value 160 ns after the reset at tt, ss and ff, moves by at most 4.0 ps when hold falls and 2.9 ps when it rises, and reaches -516 and +299 ps from the null at ss and -428 and +309 ps at ff with trim forced to a rail. The stability bench gives 48.8 to 54.3 degrees in fast mode and 81.6 to 83.2 degrees in slow mode. On 20 samples of the second draw at ss the ck-to-ckb skew is 25.1 ps sigma against 69.2 ps without the loop, the replica width 13.6 ps, and 5 samples are 5 to 9 ps from their final width 160 ns after the reset. The loop settles with the replica's width 11 to 29 ps short of zero (-19, -29 and -11 ps at tt, ss and ff), with 2 to 3 mV at the integrator's input, and the cause was not established. In the offset bench the detector's DN then runs 19, 37 and 19 ps long, so the systematic offset with the loop was +0.019, +0.030 and -0.002 UI at tt, ss and ff. A DN sink of 5.04 um in place of 5.1 um (1.2% less current) moved every corner by about -0.014 UI and re-centred them at +0.005, +0.016 and -0.015 UI. The loop and the pulses of the sense lines added about 0.24 mW to the macro at tt (lock bench, 1.14 against 0.90 mW). In the whole sign-off with the loop and the V-to-I op-amp's doubled tail (CI run of commit 7bb9a54) three runs found no solution: the holdover bench at tt, 0 C and 1.08 V and on sample 10 (timestep too small at about 116 and 144 ns), the lock bench at ss (its transient operating point) and the offset bench's ring run on sample 5 at tt (no operating point with any guess shunt). The loop therefore left the macro again, with the DN sink back at 5.1 um. It is kept in the history at commit 3912082, and its fresh review's findings L1 to L8 stand open.

## Charge pump

**UP mirror in triode at ss.** The NMOS that sets the PMOS reference ran in triode at ss and vctl = 0.40 V, leaving UP 30% low. The PMOS was widened, the cascode-bias resistor lowered to 10 kOhm and the mirror devices made 8/2 um.

**Large switched-source offset.** The first cut gave -0.18 UI of static phase at vctl = 0.20 V and -0.08 UI at 0.40 V (benches/blocks/cp_tran.sp). The matched sources' channel charge and the UP cascode's internal node delayed UP turn-on by about 2 ns. The UP switch was cut to 1/0.13 um, the DN switch set to 2/0.2 um and 25 fF of MIM added on the DN source node. The systematic offset is now -0.058 to +0.038 UI over corners and vctl.

**Short UP cascode.** A 0.13 um cascode raised the DC mismatch to 2.4% at ss. A 4/0.5 um cascode brought it to 0.37%.

**Pump charge depends on the data pattern.** The locked sampling phase wanders with the data, 0.18 UI peak to peak at ff, 0.041 UI at tt and 0.030 UI at ss without supply ripple (`signoff sim signoff/sevlock.toml lock --corner NAME --samples 0`, schematic), against the 0.025 UI share for the triwave pattern. The cause is in the pump and shows with vctl held stiff. benches/blocks/cp_pattern.sp (schematic, ff, vctl 0.267 V) gives each transition inside a 1010 stretch 6.7 fC less net charge than an isolated one, which moves the phase of zero net charge by 0.087 UI. The same deck with the tt corner lines and vctl at 0.303 V gives 3.0 fC (0.040 UI).

The charge comes late from the UP sources. When the source switch opens, the source device keeps conducting from its source node and its channel, and it falls into subthreshold, so this charge drains through the cascode into vctl over several bits. At ff, 12.7 fC of each UP pulse arrives later than half a bit after its command ends (6.3 fC for DN, whose source node recharges from vctl). In a dense pattern the switch closes again after half a bit and cuts the tail short. The DN tail does not cancel the two UP tails, and their ratio differs by corner (10.7 fC for each UP pulse and 12.5 fC for DN at tt), so no size of the 25 fF on the DN source node balances them. With a copy of the pump in which the UP source device is 1.25/0.5 um, the UP tail falls to 0.7 fC and the pattern difference to +1.0 fC (0.013 UI, same deck at ff). That device is too small for the pump's matching, so the cell is unchanged and the failure remains open. The fix must keep the UP source device's node charge out of vctl after turn-off. An always-on source whose current is steered into a node held at vctl would do it, and so would a cascode switched with the source. Either one changes the switching charge balance, so the 25 fF on the DN source node must be set again with it.

**Current-steering pump.** The UP sources and the DN sink now run all the time, and NMOS pairs (1.6/0.13 um) at the cascode drains steer each current into vctl or into a dump node, which a five-transistor follower holds at vctl on a bias of its own. Each pair is driven by two cross-coupled NANDs that rise fast and fall slowly, so both switches conduct while they cross, and with hold high every pair steers to the dump. The 25 fF balancing MIM and the source switches are gone. The pattern charge fell from 6.7 to -0.33 fC a transition at ff and from 3.0 to -0.71 fC at tt (benches/blocks/cp_pattern.sp), and the locked wander at ff from 0.095 to 0.032 UI peak to peak (lock bench, extracted vco_core). The systematic offset moved from +0.008, +0.039 and -0.040 UI to -0.013, -0.015 and -0.030 UI at tt, ss and ff (offset bench), so ff still misses 0.02.

Three of the review's checks are not met. The follower first ran at one unit of bias, which gave -0.010 UI at tt and -0.015 UI at ss, but at ff its loop gain never rose above one, because the DN sink sits near triode and loads the dump with 10 to 50 uS. At four units every loop holds at least 97 degrees (stability bench), and the offset at ff moved to -0.030 UI. The likely path is the make-before-break overlap, which joins the dump and vctl through two switches at every edge, with a charge set by the difference between them. That difference is 33 mV rms and up to 42 mV at the steering edges at ff, against the 10 mV that the review asked for, because vctl's own ripple on lf's 2 pF runs opposite to the dump's, and no dump capacitor removes it. The pairs' summed current falls to 0.76 to 0.83 Icp while they cross at ss, against 0.9 (benches/blocks/cp_crossing.sp), and 4 um switches, which reach 0.91, move the ff offset by about -0.006 UI for each added um. A 1 MOhm tie from the dump to vctl carries the follower's offset, about 3 nA with hold high. It was added when the macro's operating point failed at ss for some switch widths, before every deck started from a nodeset.

**Dump tie outside the allowed devices.** A 1 MOhm rhigh resistor tied the dump node to vctl, added when the macro's operating point failed at ss for some switch widths. rhigh is not one of the macro's devices, and every deck now reaches its operating point through the nodeset ladder, so the tie was removed. Without it the lock bench at ss found its operating point on the first shunt and gave a lock time of 0.302 us, a static offset of -0.0115 UI and 0.018 UI of wander, as in the CI run of commit 6311bbd (`signoff sim signoff/sevlock.toml lock --corner ss_1p08V_0C --samples 0`, extracted vco_core), and the offset bench at ff gave -0.0276 UI against -0.0270 UI before.

**UP branches switched at their sources again.** The current-steering pump's follower offset acted through the make-before-break overlap and doubled the pump's random share of the offset, so UP1 and UP2 are again switched at their sources. While a branch is off, a second switch holds its source node at the level of a diode copy of the source device at Icp (cp_idle), which sits at pbias and follows the supply. The source device is then off with its tail charge gone. The pattern charge is -0.37 fC a transition at ff, -0.20 fC at tt and -0.06 fC at ss (benches/blocks/cp_pattern.sp, with vctl at 0.285 V at tt and 0.325 V at ss), against -0.63 fC at ff for the current-steering pump in the same deck and 6.7 fC for the first switched-source pump.

The DN branch is still an always-on sink, because a switched-source DN cannot be held off (its source node would sit above vctl). It is steered at its drain by an NMOS pair whose drivers are cross-coupled NORs, so both switches are open while they cross. Its off side goes to a dump that an NMOS follower holds at Icp times 20 kOhm of rppd, with no loop and no capacitor. With every command low at ff, 1.32 V and 85 C, the DN branch's current into vctl is at most 7 pA over 0.2 to 0.4 V (0.4 pA at 0.25 V), and one held UP branch gives about 0.09 nA (benches/blocks/cp_off.sp). The crossing deck of the steering pairs went with them.

Each source device's channel charge kicks pbias as its switch closes, about 8 mV on the 1.5 pF gate bypass, and pbias then took about 10 ns to recover. During a pulse the UP current at tt was 4% under its dc value, which put +0.042 UI on the offset at tt and +0.043 UI at ss. Each UP branch now has a twin on the same pbias, switched in antiphase into VSS, so that the channel charge on pbias stays constant.

**UP charge depended on the gaps around each pulse.** The node between each UP source device and its cascode floated while the branch was off. At ff, 1.32 V, 85 C and vctl = 0.25 V it fell from 1.07 V to 0.88 V after one UI off and to 0.74 V after seven, draining through the cascode into vctl, and at each turn-on the forming channel pulled it below ground, so current reached vctl 1.3 to 1.9 ns after the command. With vctl held and each branch on its own output, the charge per UP pulse ran from 33.5 fC (7 UI before, 1 UI after) to 38.0 fC (1 UI before, 7 UI after), and the net charge per transition from -5.7 to +2.8 fC at ff and from -6.0 to +4.1 fC at ss, 1.08 V, 0 C and vctl = 0.2 V. UP1 and UP2 see the same gaps, so the triwave does not cancel it, and the locked wander at ff rose from 0.034 UI (current-steering pump) to 0.050 UI peak to peak.

A hold of that node at the idle level, together with the source node, was tried and backed out, so the failure remains open. Held as soon as the switch opens, the node lost the charge that refills it at turn-on, 12 fC of each UP pulse at ff, which had come back through the cascode before. With both holds engaged through a slow inverter (PMOS 0.15/0.7 um) 1.3 ns after the switch opens at ff and 2.1 ns at ss, the UP1 charge spread fell to 0.9 fC at ff and 0.7 fC at ss, and the net charge per transition spanned -4.1 to -1.3 fC at ff and -3.1 to 0.0 fC at ss (same deck, windows starting 0.02 UI before each command so that every pulse keeps its own tail, where the floating node gave -3.4 to +0.7 fC at ff and -2.9 to +1.3 fC at ss). Until the hold engages, the source node's own charge also runs into vctl, so the delay sets the UP charge. From 0.5 to 1 um of that PMOS the offset moved by -0.099, -0.108 and -0.110 UI at tt, ss and ff, and tt stayed about 0.05 UI above ss at every length, so no length or DN ratio put all three inside 0.02 UI (+0.022, -0.029 and -0.018 UI at 0.7 um). The lock run at ff gave 0.056 UI of wander and +0.027 UI of phase offset, against 0.050 UI with the floating node. At ss the PMOS holds pass the low idle level weakly, and the nodes were still 0.13 V above it 1 ns after the hold engaged, which can leave a gap dependence of its own. A fix must hold the node at a level that neither drains nor refills it, without a delay that varies over corners.

Switching each cascode gate between pcas and VDD was also tried. Every turn-on of a cascode gate, in a branch or in its twin, dumps the gate charge into pcas, so pcas and pbias rose with the pulse density and the UP charge fell from 18 to 14 fC over a run of dense transitions at ff.

A 0.5 pF capacitor on the dump stored the follower's overshoot while DN ran into vctl, so the dump at the next DN edge depended on the data. It is gone. Icp times a fixed resistor does not follow the locked vctl over corners, because Icp is 0.35 of the V-to-I current at ss and 0.50 at ff, so the DN common node sits 90 mV below vctl at ss, 30 mV below at tt and 7 mV above at ff when DN turns on. With the twins and that dump, the offset was -0.010, -0.014 and -0.034 UI at tt, ss and ff, every corner on the UP side. The DN sink is now 2% wider than its replica, which moves every corner by about +0.022 UI.

| Corner | Offset (UI) | Command share (UI) | Pump share (UI) |
|---|---|---|---|
| tt, 1.20 V, 27 C | +0.0132 | -0.0031 | +0.0163 |
| ss, 1.08 V, 0 C | +0.0098 | -0.0052 | +0.0150 |
| ff, 1.32 V, 85 C | -0.0131 | -0.0028 | -0.0102 |

These are `signoff sim signoff/sevlock.toml offset --corner CORNER --samples 0` on the extracted vco_core. At ff over ten samples of another draw (`--samples 10 --seed 1`), the offset spread is 0.026 UI sigma and the pump share 0.006 UI sigma, against 0.015 UI for the current-steering pump and 0.008 UI for the first switched-source pump on CI's draw of 20. That draw's clock skew is 47 ps sigma, and offset_total is missed on it (-0.092 UI at 3 sigma).

The replica loop keeps 80.3 degrees at ss and 76.2 degrees at ff (stability bench), and the dump follower's loop is gone from that bench.

In the locked macro (`signoff sim signoff/sevlock.toml lock --corner tt_1p20V_27C,ss_1p08V_0C,ff_1p32V_85C --samples 0`, extracted vco_core) the pump locks in 0.199, 0.129 and 0.090 us at tt, ss and ff with no retiming error, settles at +0.020, +0.012 and +0.019 UI, and draws 0.895 mW at tt. The wander without ripple is 0.038, 0.037 and 0.050 UI, against 0.014, 0.017 and 0.034 UI with the current-steering pump, and the jitter with supply ripple at tt is 0.073 UI against 0.053 (`signoff sim signoff/sevlock.toml jitter --corner tt_1p20V_27C --samples 0`). Over CI's 20 samples at tt the offset is -0.047 to +0.077 UI at mean plus or minus 3 sigma, with a pump share of 0.0095 UI sigma against 0.0174 for the current-steering pump (`signoff sim signoff/sevlock.toml offset --corner tt_1p20V_27C --samples 20`). The larger wander has its cause in the node between each UP source device and its cascode, which floats while the branch is off, so that the charge of a pulse depends on the gaps around it (design review, Q1).

**UP sources without a cascode (backed out, last note).** The cascode is gone from every UP unit, so each 5/2 um source device drives vctl directly, and no node of an UP branch floats while it is off. Its source node is at VDD or at the idle level, its gate at pbias and its drain at vctl, so every pulse starts from the same state, and the channel charge that the drain draws from vctl at turn-on comes back at turn-off. The UP current now follows its drain a little (13.59 to 13.55 uA from vctl 0.2 to 0.4 V at ff, DC), so the replica's UP units must drain at vctl as the branches do. They cannot drain into the DN gate x, which sits 0.55 to 0.6 V up. The replica therefore drains two UP units and the DN copy into y, and the amplifier drives x so that y sits at vctl. The DN copy is then a second gain stage, and 0.5 pF from x to y with about 5 kOhm in series compensates the loop. The DN sink and the dump bleed take their gate from x through 20 kOhm, with the 200 um2 gate capacitor behind it.

| Figure | Corner | Cascoded UP | UP without cascode |
|---|---|---|---|
| Pattern charge, dense less isolated (benches/blocks/cp_pattern.sp) | ff, tt, ss | -0.37, -0.20, -0.06 fC | -0.38, -0.21, -0.12 fC |
| Charge of each UP1 pulse over the gaps (benches/blocks/cp_gaps.sp) | ff, vctl 0.25 V | 40.34 to 46.91 fC | 44.69 to 45.74 fC |
| | ss, vctl 0.2 V | 30.95 to 44.03 fC | 38.83 to 40.49 fC |
| Net charge per transition over the gaps (same deck) | ff | -4.88 to +6.70 fC | +0.62 to +1.26 fC |
| | ss | -8.56 to +17.52 fC | +4.24 to +4.72 fC |
| Static offset, no mismatch (offset bench) | tt, ss, ff | +0.013, +0.010, -0.013 UI | +0.011, +0.014, -0.012 UI |
| Pump share of the offset, 20 samples of the second draw (offset bench) | tt | 0.0099 UI sigma | 0.0117 UI sigma |
| Replica loop phase margin (stability bench) | tt, ss, ff | 78, 80.3, 76.2 degrees | 74.0, 70.0, 93.8 degrees |
| One held UP branch into vctl, 0.2 to 0.4 V (benches/blocks/cp_off.sp) | ff | 0.090 to 0.096 nA | 0.047 to 0.054 nA |
| Locked wander without ripple (lock bench) | tt, ss, ff | 0.038, 0.037, 0.050 UI | 0.021, 0.031, 0.039 UI |
| Lock time (lock bench) | tt, ss, ff | 0.199, 0.129, 0.090 us | 0.199, 0.289, 0.090 us |
| Settled phase (lock bench) | tt, ss, ff | +0.020, +0.012, +0.019 UI | +0.021, +0.011, +0.018 UI |
| Jitter with supply ripple (jitter bench) | tt | 0.073 UI | 0.066 UI |

The benches ran with the extracted vco_core and `--samples 0`, except the second draw (`--samples 20 --seed 1`). The charge of each UP pulse no longer follows the gaps. What is left of its spread alternates between falling and rising data edges (45.7 and 44.8 fC at ff), which the detector's command widths set. The DN charge per transition still rises by 0.4 to 0.5 fC in dense data at ff, as it did with the cascoded pump, and now sets the pattern charge. The wander is still above the current-steering pump's 0.014, 0.017 and 0.034 UI, and the jitter above its 0.053 UI. The pump share on the second draw is 18% above the cascoded pump's, about the standard error of a sigma from 20 samples (16%), and the pump's devices do not draw the same values as before, because the cell's device list changed.

Three faults were met on the way. With the earlier 2/4 um load mirror, whose diode ran at a quarter of the DN copy's current density, the amplifier balanced with its output below the x that the DN copy needs, so y settled 3 to 6 mV above vctl at tt and ss and 22 mV above at ff and vctl 0.2 V, where the DN ratio moved by 7%. The loads now run at the DN device's current density (1/8 um), so the amplifier has no systematic offset. With the 10/2 um input pair, the tail sat only 0.46 V above vctl at ff, and the output device left saturation with x near 0.6 V. The input pair is now 7/3 um. With the DN sink's gate on x and no capacitor there, the DN drain edges kicked x, and the DN charge per transition in dense data at ff rose by 0.98 fC, against 0.44 fC with the filtered gate. At ff and vctl 0.2 V the input pair still leaves saturation, and y sits 5 mV above vctl, so the DN ratio falls there from about 2.3% to 0.2% over its replica (DC). At the locked vctl of 0.25 V it is 2.8%.

The planted fault that leaves out xccomp still fails the stability row at tt (27.7 degrees) and ss (-7.7 degrees). At ff the replica loop keeps 114.7 degrees without xccomp, because the DN copy runs near triode there and the loop gain is 36 dB.

## Simulation

**Power-up benches started with a charged filter.** The first startup bench held the bandgap source at its final value while VDD ramped from zero, so the operating point at t = 0 already put vctl at the trim tap through the selector's leakage path, and the start-up time read short. The bandgap now rises with the supply in the startup and powerup benches, so the filter starts empty. The start-up noise current also had a non-zero value at t = 0, so the operating point of the unpowered ring put 0.75 V on ringp through its junctions. The noise now starts at zero, and in the power-up benches it begins at the end of the ramp. The first whole-macro power-up run was also 9.6 us long, shorter than the 9 to 13 us power-on hold, so it could never have shown the release. It is now 14 us.

**Junction areas.** Every MOS instance leaves as, ad, ps and pd at zero, so that the kit's pre-layout subcircuits compute them from w and ng. A `show` of a 40/1 um, ten-finger PMOS in ngspice gave as = 8.8 pm2, ad = 7.6 pm2, ps = 52.4 um and pd = 43.8 um, which are the kit's values for that device. No instance shares a diffusion in the schematic, so no value was given by hand.

**Mismatch draws of the holdover subset.** The trim search runs on cells/vco_subset.sp and the lock bench on the whole macro. Both instantiate vco_core, the two converters, ref and lf first and in the same order, so that a mismatch sample draws the same values for them. An operating point of both netlists with mos_tt_mismatch and seed 3 gave the same vp, vcl, vctl, vsw and ring outputs within 2 uV, with 6 mV of ring offset showing that the draws were active. The lone tail copy that the holdover bench places after the subset, for its tail margin, leaves the same values unchanged within 1 nV.

**Sign-off over its time.** The CI run of commit 3d6a6d5 took 87 minutes on 8 cores, against 60. The options and the netlist were measured on a 250 ns piece of the lock run at tt and on the trim deck. A longer maximum step (100 or 200 ps) and a larger trtol were slower, because more steps were rejected, and trapezoidal integration changed the result. reltol of 2e-3 took 7% off the whole macro and 22% off the VCO subset, and moved the settled ring frequency by 0.04% (156.41 against 156.47 MHz at code 14). The trim mux had 62 PMOS devices that never conduct at tap voltages of 0.24 to 0.40 V; they are gone, which takes 62 of the macro's 627 transistors and 62 of the VCO subset's 374 out of every time point. The offset bench now takes one PRBS7 segment instead of two (below). The configurations are signed off side by side. The longest benches were also listed first, but signoff runs the rows in the specification's order, so that has no effect. The CI run of commit c24ba3d ended every bench but one in 65 minutes. The jitter run at tt then went on alone to its second stop at 4.0 us, because its first stop, 1.9 us after the first transition, is shorter than lock (0.244 us with the current-steering pump), a PRBS7 period and the 1 us window; the first stop must follow the lock time. With the changes in the notes that follow, the CI run of commit 6311bbd took 53 minutes and about 417 CPU minutes, and its jitter run ended 50 minutes in.

**Lock bench in one session.** The lock bench first ran 160 ns of holdover as a deck of its own to place the first transition, and then the whole run again from zero with the same 160 ns in front. It now pauses its one run at 160 ns, reads the clock, and writes the data into the data source with `alter`. In a first try ngspice stepped over the new data's corners, because a PWL source schedules each of its corners only when the step lands on the one before. A resting corner 2 UI after the pause, ahead of the first data corner, now starts that chain again; in a test deck the step landed on all 195 corners of the data written in. The alter command takes fewer than 1000 words, and the longer data of the jitter run was skipped with only a note ('alter: too many args'), after which the run found no transition. The data now goes into three PWL sources in series, each within the limit, and every bench fails on that note.

**Lock figures after the settling.** With a check every 50 ns, a lock run at tt that ended as soon as lock had held for a PRBS7 period (1.25 us; `signoff sim` of the lock bench under development, extracted vco_core) read a static offset of -0.034 UI and 0.13 UI of wander over its last period, against -0.013 and 0.016 UI in the CI run of c24ba3d. The sampling phase settles after lock: in that run its mean over each 0.1 us was -0.145 UI from 0.2 to 0.3 us after the first transition and -0.065, -0.052 and -0.022 UI over the next three, and stayed within 0.01 UI of -0.013 from about 0.6 us, 0.35 us after lock at 0.244 us. The bench then took its static figures over the PRBS7 period that starts 0.35 us after lock. In the CI run of commit 5215540 that window held 0.040 and 0.044 UI of wander in the two mismatch samples at tt that locked at 0.09 us, against 0.019 UI with the earlier fixed length, because it started 0.44 us after their first transition while their phase still settled (means of -0.065 and -0.033 UI from 0.4 to 0.5 us, and within 0.01 UI of the final value from 0.6 and 0.5 us). The pull-in from the start phase takes about 0.6 us whenever lock is declared, so the window now starts at the later of 0.6 us after the first transition and 0.35 us after lock. A lock at tt therefore runs to about 1.47 us; the jitter run checks every 50 ns and ends once its window has followed the PRBS7 period that decides lock.

**Trim from the expected code.** The trim search ran five or six transients of 145 ns, in each of the 34 runs of a sign-off that trim (holdover, lock, jitter, start-up). For a code-to-frequency map that rises with the code, which the taps bench shows for the tap voltages, the search settles on the highest code at or below the target and then takes the nearer of it and the next code up. The benches now find that code by walking from the corner's expected code (14, 22 and 6 at tt, ss and ff), which takes two transients when the expectation holds, and fail unless every pair of measured codes rises. A test compares the walk with the search on rising maps for every target and every start. The holdover bench at tt with the walk and the 15 ns kick (`signoff sim` of the bench under development, extracted vco_core, with up to seven runs on the machine) chose the same code 14, with errors of 0.73 to 1.69% against 0.72 to 1.70% in the CI run of c24ba3d, in 96 to 100 CPU seconds a run against 249 to 322 there on a fully loaded machine.

**A shorter kick where start-up is not measured.** The noise that starts the ring is a PWL of 50 ps steps over 15 ns, and the time step lands on every step. The runs that do not measure start-up (trim and held points, lock, offset and skew) now take its first 2 ns. On the trim deck of the CI run of c24ba3d at code 14 and tt (extracted vco_core, run by hand in ngspice) that took 27% off a 145 ns step (18.8 against 25.7 CPU seconds) and moved the frequency by 0.01% (156.419 against 156.402 MHz), and the ring's first rise came at 5.5 ns either way.

**Power-on hold with a 1 ns step bound.** The por bench ran los and ref for 10 to 13 us with the step bounded at 200 ps. Every data edge is a PWL corner that the step lands on, and between the edges a 1 ns bound gave the same hold time within 0.001 us (10.817 against 10.818 us, the por deck of the CI run of c24ba3d at tt run to 12 us) for 236 against 407 CPU seconds.

**Bench targets that did nothing.** `make lock`, the README's main job, and every `make bench-NAME` printed 'Nothing to be done', because make skips its pattern rules for targets declared phony. They are now a static pattern rule over the listed benches, which also lists offset and skew.

**Two layout runs at once.** Two clones that drew vco_core at the same moment failed in the kit's PCell library with a missing /tmp/via_stack_code_pre.py, a fixed path that every KLayout run writes and reads, and one of them then found no cell. Layouts are drawn one at a time: CI draws once before signing off, and a second working clone copies build/gds/vco_core.gds or waits.

**What the start-up figure counts.** In the start-up run at tt of the CI run of commit 6311bbd (extracted vco_core) the ring first makes a few slow, irregular cycles of up to 0.85 V on ringp from about 380 ns, before the clamp loop brings it to its steady 0.05 to 0.37 V swing near 500 ns. start_ns (242 ns after the supply's 90% point, about 422 ns in) counts from the first of those large cycles, since each crosses 20% and 80% of vsw. Counted from the steady swing the figure would be about 320 ns, also well within the 1000 ns row; the bench was not changed.

**Offset bench with one segment.** The detector gain is the UP1 current times a UI, since a phase step only moves the end of UP1. The bench reads the pump current over the last 0.15 to 0.03 UI of UP1 after every transition that follows three quiet bits, where UP1 runs alone, and takes the offset from one PRBS7 segment at the eye centre. The middle of UP1 is no guide: the switched-source UP current starts about 1 ns after UP1 and takes another ns to reach its full 11.3 uA at tt, so a first cut that read the middle gave half the gain. At tt and ff the one-segment offset was +0.008 and -0.040 UI, against +0.010 and -0.038 from two segments, at 216 and 223 CPU seconds against 445 to 520.

**Whole macro at 510 to 670 CPU seconds per simulated microsecond.** The plan assumed 200. The first whole-macro transient (100 ns in holdover at tt) ran at 610, and the lock runs of the sign-off run at 510 to 565. The PSP model costs about 30 us per device and time point, and the clock edges hold the step near 30 ps. KLU cut the time by a quarter, and the holdover subset leaves out the detector and the pump (their clock-input capacitance stands in), which brings it to about 150 seconds per microsecond. The lock bench ends once lock and the window of its figures are decided (above).

**Holdover frequency read before the clamp loop settled.** Each held point starts the ring from its operating point, and at 85 C the clamp loop rings for about 100 ns after the ring starts. The holdover bench measured from 40 to 110 ns and read 152.90 MHz at tt, 1.08 V and 85 C (schematic, signoff sim), against 153.31 MHz from a 400 ns run of the same point, and 4.44 %/V of pushing against about 4.34. The held points are now measured from 100 to 150 ns, within 0.02% of the settled frequency at 0 and 85 C. The trim decisions at 27 C are measured from 50 to 95 ns, within 0.03%. With the clamp loop's larger compensation capacitor and the extracted ring, the loop settles in about 100 ns at tt and much more slowly at ss, where its crossover is about 1 MHz. At tt, 1.2 V and 27 C the old trim window read 156.05 MHz at code 13 against a settled 154.23 MHz, so the search chose a code 1.2% too low and the holdover error at 85 C and 1.08 V read 3.22% (signoff sim of the holdover bench, extracted vco_core). The trim windows now run from 100 to 145 ns and the held points from 150 to 200 ns, within 0.03% at tt (development runs of 300 to 600 ns). At ss both windows still read under the settled frequency, and the two errors do not cancel. With the compensation capacitor across the clamp loop's driver (commit 262766f) the trim window reads 1.2% under at ss, so the bench trims ss to code 22, while a part trimmed on a settled ring, as by the datasheet's procedure, keeps code 21, whose error at 1.08 V and 85 C is 2.61%: the 3% row holds and the 2% stretch row fails (holdover_settled, `make settled-records`, extracted vco_core, commit 8a2a957). The held window reads 0.5 to 0.9% under there, and the trim window at tt 0.2% under, with the code unchanged. Reading every trim and held point from 1.0 to 1.5 us would take the holdover bench from about 27 to about 120 CPU minutes in CI, so the bench keeps its windows, the settled run is a recorded one, and the ss stretch row on a settled trim stands in signoff/pending.

**Operating point of the whole macro failed at ss.** With the extracted vco_core, the jitter bench at ss (supply ripple starting at 1.065 V) stopped with 'timestep too small' at the operating point, after singular-matrix warnings on an internal node of an rppd segment of Rvi. The same deck at 1.08 V converged only after gmin and source stepping. More gmin and source steps did not help, and 1 Tohm from every node to ground (the ngspice option rshunt) let it converge at once. In the CI run of commit 7bbfa64 the lock bench's operating point at tt still failed the same way with 1 Tohm, and converged with 10 Gohm, which every bench now sets. It draws 100 pA per volt from each node, under 0.01% of the smallest bias current that charges a timer or the loop filter.

**Operating point of the whole macro still failed with 10 Gohm.** After the trim mux lost its PMOS devices and reltol went to 2e-3, the jitter bench at ss failed its operating point again (`signoff sim signoff/sevlock.toml jitter --corner ss_1p08V_0C`, commit e855a33). Operating points of the whole macro taken alone at every corner and sample of CI, with and without ripple, showed the cause: the first Newton step from zero puts nan on every node, and gmin stepping, source stepping and the transient operating point then fail. Whether it happens changes from deck to deck with rshunt (1 Gohm failed at tt with ripple and passed at ss with ripple, 10 Gohm the other way round), so no shunt of 1 Gohm or more is safe. With 100 Mohm every one of the 11 decks converged, but the shunt currents moved vctl in hold by 3 mV (1%, about 1% of holdover frequency). The offset bench's ring run failed the same way at ss. Every deck with the common options therefore first solves its own operating point with 100 Mohm and passes every node's voltage as a .nodeset to the run itself, which keeps 10 Gohm (benches/spice.py). The stability and taps decks, which set no shunt and never failed, are run as they were. With the nodeset the failing macro decks converged without gmin stepping, to the same vctl within 0.1 uV.

**Noise source times collided past 1 us.** The start-up noise source wrote its times with five significant digits, so its 50 ps steps fell on equal times in runs that start it late, and ngspice went on with only a warning of non-increasing PWL points. Every PWL time is now written with ten digits, and the benches stop on that warning.

**Sampling phase still settles after lock.** Lock is declared once the phase stays within 0.15 UI, while the loop is still pulling in. In a schematic run of the lock bench at tt (signoff sim) the PRBS7 period right after lock gave a mean of +0.002 UI and 0.25 UI peak-to-peak, against +0.027 UI and 0.043 UI over the last PRBS7 period of the same run. The static offset, the phase wander, the skew and the power are therefore taken over the last PRBS7 period, which the lock criterion places after lock.

**Offset bench stopped at its operating point at ss.** With hold low, the detector's clocks sit at mid-rail at the operating point, because the ring is balanced there, and the transient's operating point failed with a too-small timestep at ss. The bench holds hold high for the first 5 ns, as the power-on hold and los do in the macro.

**Mismatch draws follow the netlist order.** A mismatch sample draws its random values in the order in which the devices are read, so two netlists with the same seed give the first device of each the same draw. The offset bench runs twice per sample (the ring with the converters, then the converters from the clock at the bit rate). Both runs list the converters, lf, pd and cp first and in the same order, so they are the same devices in both runs, and the ring run adds vco_core and ref behind them, whose draws are then independent of the blocks under test. Only the three bias devices of the second run (two converter sinks and the pump mirror) take the draws of vco_core's bias diode and first-stage devices. Had the ring run been the VCO subset, the converters of the second run would have drawn the ring's own values.

**Low tones of the running loop read wrong.** The first stability_running runs injected 1 mV at every tone and fitted each signal on its own loop's tones only. At ff the clamp loop's 0.25 MHz tone read +97 degrees and the gain rose from 18.6 to 25.0 dB between 0.25 and 1.5 MHz, and the margin was read 360 degrees off (385.4). With 30 dB of loop gain the amplifier input carries only vinj / (1 + T), about 0.03 mV, against about 0.05 mV of residue after the fit, and the V-to-I loop's tones, left out of the fit, leaked into it through the parabola that takes up settling. Every tone of both loops is now fitted in each signal, the tones below 5 MHz are larger (up to 4 mV), the tones lie on odd multiples of 0.25 MHz so that no product of two lands on a third, and the phase is taken from the lowest tone between -360 and 0 degrees. The next run at ff read 37.8 dB and -40 degrees at 0.25 MHz and a smooth fall to the crossover.

**Changes backed out after the whole sign-off.** The wider ring tails (commit 4d22268), the UP sources without cascode (c4e486f), the V-to-I op-amp's doubled tail (9498551) and the skew loop's third cut (3912082) were signed off together in the CI run of commit 7bb9a54, where three runs with the loop found no solution, and without the loop in the CI run of commit d026bfd, where CI's own draw of mismatch samples at tt gave 43.1 ps sigma of ck-to-ckb skew (row clock_skew, 35 ps) and 0.089 UI of offset at 3 sigma (row offset_total, 0.085 UI), both met before. The macro's cells and benches are therefore those of commit e28241d again, and the notes above on these changes describe the history, not the present macro.
