# Design notes

Each entry is a failure met while designing, with its cause and fix. Figures are from schematic runs of the named development deck at tt, 1.2 V and 27 C unless a corner is named.

## VCO

**Ring frequency followed temperature.** The first delay cell (PMOS pair, triode-biased diode-plus-device loads) ran at 167.7 MHz at 0 C and 139.0 MHz at 85 C for a fixed vctl of 0.30 V, against 156.2 MHz at 27 C (benches/blocks/vco_tran.sp). Its outputs swung only 0.03 to 0.21 V, so the ring worked in a small-signal regime where the delay depends on the load's linearity and the pair's transconductance. The cell was rebuilt to steer its whole tail current: each output has an NMOS sink of half the tail and a weak-inversion NMOS clamp whose source node (vcl) an op-amp sets from a replica so that the clamped level is vsw. The delay is then the ramp time C Vsw / I. The drift at fixed vctl fell to +0.14% at 0 C and -0.90% at 85 C (ring_temperature bench), of which -1.1% is the rppd temperature coefficient of Rvi that the trim string cancels in holdover. A replica at half the clamp current was tried and rejected because it gave the ring a negative temperature coefficient.

**Ring did not start at some corners.** Short-channel symmetric loads left a small-signal stage gain near 1.0 at ss and ff. Fixed by the full-steering cell, whose gain at balance is above 2 at every corner.

**Swing loop oscillated.** The first load-bias node had almost no capacitance. A MIM on the bias node (now the vcl and gcl capacitors of the clamp loop) fixed it, with 107 degrees of margin at a 2.5 MHz crossover.

**Crossing replica sat 130 mV above the ring's common source.** The V-to-I senses its current through one pair finger with its gate at VSS, so that the tail copies work at the drain voltage of a ring tail at the crossing. Resized to one finger, it tracks within 25 mV at every corner.

**Start-up noise was missing.** The first .noise run returned nothing because of an early .save, so the ring had started from numerical noise. The noise density at a ring node is 7.6 pA per root hertz, and the benches inject it as a seeded gaussian PWL current over the first 15 ns. trrandom was dropped because its 50 ps breakpoints held the timestep down for the whole run and cost a factor of about ten in CPU time.

**Clock converter too slow and badly matched.** The first converter (PMOS pair into 1 um mirrors on a 10 uA tail) had 2.7 ns of delay. In a five-seed mismatch run the ck-to-ckb skew was -46, -257, -70, -363 and +348 ps, which the triwave detector triples into sampling phase.

## Charge pump

**UP mirror in triode at ss.** The NMOS that sets the PMOS reference ran in triode at ss and vctl = 0.40 V, leaving UP 30% low. The PMOS was widened, the cascode-bias resistor lowered to 10 kOhm and the mirror devices made 8/2 um.

**Large switched-source offset.** The first cut gave -0.18 UI of static phase at vctl = 0.20 V and -0.08 UI at 0.40 V (benches/blocks/cp_tran.sp). The matched sources' channel charge and the UP cascode's internal node delayed UP turn-on by about 2 ns. The UP switch was cut to 1/0.13 um, the DN switch set to 2/0.2 um and 25 fF of MIM added on the DN source node. The systematic offset is now -0.058 to +0.038 UI over corners and vctl.

**Short UP cascode.** A 0.13 um cascode raised the DC mismatch to 2.4% at ss. A 4/0.5 um cascode brought it to 0.37%.

## Simulation time

**Whole macro at 610 to 670 CPU seconds per simulated microsecond.** The plan assumed 200. The PSP model costs about 30 us per device and time point, and the clock edges hold the step near 30 ps. KLU cut the time by a quarter, and the holdover subset leaves out the detector and the pump (their clock-input capacitance stands in), which brings it to about 150 seconds per microsecond. The lock bench runs 1.8 us of PRBS7 instead of 2.9 us.
