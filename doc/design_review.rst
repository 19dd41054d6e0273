Design review
=============

The plan was reviewed before design work by hand calculation and small loop models, with no circuit simulated. A second review of the plan and the specification added the cases marked S. A review of the first circuit and of the plan for the remaining work, by netlists, benches and a small bit-level loop model, added R9 to R15 and m8 to m10. Each row gives the failing case, its severity, the fix, and the bench or recorded run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Each Hogge transition leaves a 16 mV triangle on C2 and a phase step of 0.027 UI, which drifts through PRBS7's 7-bit runs to 0.09 to 0.11 UI peak-to-peak before any supply ripple.
     - serious
     - Triwave detector, a third flip-flop and pump weights 1:2:1, so each bump integrates to zero.
     - lock bench, phase_pp_ui without ripple; jitter row.
   * - R2
     - Lock time depends on the phase of the first returning transition, so two unrelated start phases make the model and the transistors disagree by chance.
     - serious
     - A short holdover run fixes the ring phase, and the first transition is placed 0.45 UI from a sampling edge on the side that adds to the frequency error.
     - lock bench, start_phase_ui and aimed_start_phase_ui at every corner.
   * - R3
     - Six SAR windows with 3 us of filter settling each make one lock run about 70 minutes.
     - serious
     - Each SAR decision is a short transient from the operating point with hold forced, on the VCO subset.
     - trim_cpu_s and the CPU figures of every bench (README, run times).
   * - R4
     - The rppd second-order coefficient, transistor capacitance on the ring nodes and a trim range ending 3.3% from the slow corner leave the holdover budget short.
     - serious
     - Trim 0.34% above 155.52 MHz, MIM at least 60% of each ring node, ring temperature drift measured, tap range with 5% to spare.
     - holdover rows at 0 and 85 C; recorded ring frequency at fixed vctl at 0, 27 and 85 C.
   * - R5
     - At power-up with data present, vctl, the V-to-I current and the pump current all start at zero and LOS never asserts, so the loop never starts.
     - serious
     - Power-on timer holds hold high for at least 6 us whatever DIN does.
     - startup bench; por_hold row; whole-macro power-ups with PRBS7 recorded at tt and ss through the hold release to lock.
   * - R6
     - Small pump devices give sigma(dI/I) near 6% and an uncascoded UP source adds 0.04 UI, against a 0.1 UI offset limit that the triwave makes twice as sensitive.
     - serious
     - Matched devices for 1.3%, cascoded UP sources, DN reference drain held at vctl by a replica, equal dump charges.
     - phase_offset row over five mismatch samples; offset printed at every corner.
   * - R7
     - Charging C1 through the selector drags the shared string, so Vsw, Vth and the bias sag by a third for about 1 us.
     - serious
     - A separate reference string on VBG for Vsw, Vth and the bias tap.
     - vco_startup row at every corner.
   * - R8
     - At ss, 1.08 V and 0 C a cascoded tail has 0.24 V at the crossing where it needs 0.25 V, so the tail current follows VDD.
     - serious
     - Headroom budgeted at the crossing, n-well tied to the common source, Vsw between 0.30 and 0.40 V, one long regulated tail if a cascode does not fit.
     - pushing rows at 1.08 V; tail margin printed by the holdover bench.
   * - m1
     - Phase margin of the loop was about 45 degrees with the detector latency.
     - minor
     - C1/C2 = 15, V-to-I bandwidth at least ten times the crossover.
     - stability row for the op-amps; loop margin in the model (not built).
   * - m2
     - A 50 mV pushing step leaves the supply range at 1.32 V.
     - minor
     - Step up from 1.08 V and down from 1.32 V.
     - holdover bench.
   * - m3
     - With DIN static the operating point starts with LOS asserted.
     - minor
     - False assertions are counted only after the first transitions release LOS.
     - los bench.
   * - m4
     - A fast part's MSB window can overflow a 12-bit count.
     - minor
     - 13-bit TARGET and a saturating counter.
     - trim logic (not built).
   * - m5
     - UP and DN dump charges differ in a switched-source pump.
     - minor
     - Folded into R6.
     - phase_offset row.
   * - m6
     - Pull-in was estimated for an error that lies inside the lock-in range.
     - minor
     - Lock budget rests on phase settling.
     - lock_time row.
   * - m7
     - Chatter on a dark fibre and long runs in live traffic can hold LOS low or force the tap mid-run.
     - minor
     - Outside the present rows, to be checked with the limiting amplifier.
     - none yet.
   * - S1
     - On a supply ramp of 1.2 V in 1 ms with PRBS7 present, a timer that starts with the bias expires while VDD is still near 0.75 V, so the ring is stopped or slow when hold releases, DN drives vctl to zero and nothing forces it again.
     - serious
     - The power-on timer is held in reset by a supply detector (VDD divided by rppd against the vpor tap of the reference string, with hysteresis, and a bias check that reads 'not valid' while ib is too small), and restarts after a dip below the valid level.
     - por_hold row at every corner; the slow-ramp and dip decks of los (benches/blocks).
   * - S2
     - Holdover and pushing are signed off on the schematic VCO, so unequal wiring or extra node capacitance in the drawn ring, or an LVS error, would pass.
     - serious
     - vco_core is drawn (layout/vco_core.py) with a configuration of kind analog (DRC, LVS, extraction), and the macro's benches simulate its extraction.
     - holdover, pushing, vco_startup and every other row of the macro on the extracted vco_core; ring_startup, DRC and LVS of signoff/vco_core.toml.
   * - S3
     - No bench exercised the power-on hold, so an inverted timer output passed every row while power-up with data never started the loop.
     - serious
     - A power-up bench of los and ref with PRBS7 on DIN from the start of the ramp, and a whole-macro power-up record.
     - por_hold row at every corner; startup bench; power-up start record at typical.
   * - S4
     - The triwave detector triples any ck-to-ckb skew into sampling phase, and the budget left out the ring's share.
     - serious
     - Converter rebuilt for matching (resistor-loaded input pair, feedback-biased gain stage). The ring's own crossing mismatch (66 ps sigma in a 10-seed run) remains the largest share.
     - phase_offset row over five mismatch samples, with clock_skew_ps printed by the lock bench.
   * - S5
     - Only about six of the 32 codes are simulated at each corner, so swapped taps on an unvisited branch would pass.
     - serious
     - A bench measures all 32 taps through the mux at every corner, with rows for a rising map and the largest step. The model's per-code parameters wait for the model.
     - trim_monotonic and trim_step rows; model in signoff/pending.
   * - R9
     - The triwave detector turns ck-to-ckb skew into up to three times its size in sampling phase. With 72 ps sigma of skew, the pump's random share and +0.054 UI of systematic offset at ss, six whole-macro samples at ss gave about 0.11 UI at 3 sigma, which the five samples at tt in CI cannot see.
     - serious
     - The budget is held at every corner (systematic 0.02 UI, skew 35 ps sigma, total 0.085 UI at 3 sigma). An offset bench and a skew bench measure the shares. The detector's q3 now carries the load of a second command input, which took the systematic share at ss from +0.046 to +0.033 UI. The rest was the switched-source pump's tail charge. The current-steering pump (P1 to P6 below) takes the systematic share to -0.013, -0.015 and -0.030 UI at tt, ss and ff, so ff still misses 0.02. The skew is 27 ps sigma at tt on the extraction, within its 35 ps, so the duty-cycle correction loop was not built.
     - offset_systematic at every corner (pending at ff), clock_skew and offset_total rows at tt over 20 samples; offset and skew records of 20 samples at ss and ff (make offset-records).
   * - R10
     - The locked phase wanders 0.18 UI peak-to-peak at ff and 0.041 UI at tt without ripple, against a 0.025 UI share, and it grows with the pattern's run lengths.
     - serious
     - The cause is in the pump. When an UP source switch opens, the 5/2 um source device goes on conducting from its source node into vctl for several bits, and in a dense stretch of data the next command cuts that tail short, so a transition there gives 6.7 fC less net charge at ff than an isolated one (0.087 UI) and 3.0 fC at tt. A switch between the source device and its cascode removed it in a block run, but broke the pump's charge balance in the closed loop. The current-steering pump keeps every source on, which takes the pattern charge to -0.71 fC at tt and -0.33 fC at ff, and the locked wander without ripple to 0.016 UI at tt, 0.026 at ss and 0.032 at ff.
     - phase_pp_ui printed by the lock bench at every corner; the development deck benches/blocks/cp_pattern.sp; jitter row at tt; ripple records at ss and ff.
   * - R11
     - The stability figures came from copies of the cells' bodies, so a change or a planted fault in a cell never reached them, and the holdover bench probed a device inside vco_core.
     - serious
     - Each op-amp's feedback input is a port of its cell, joined in the parent, and the stability bench opens each loop in the netlist that signoff supplies, the extraction of vco_core included. The tail margin is taken from labelled nets and a lone copy of the tail device. The bench at the crossings found the clamp loop short of gain with ss devices against bcs passives and short of margin with ff devices against wcs passives, and the loop's driver and compensation were resized.
     - stability row at every corner; the pump compensation fault (R15); crossings record.
   * - R12
     - A lock run cut at a fixed length decides only locks up to about 0.36 us, while a lock with a cycle slip can take 0.43 us and still meet the 2 us row.
     - serious
     - The lock run pauses every 50 ns from the earliest time that can decide it and ends once lock has held for a PRBS7 period and the PRBS7 period that starts at the later of 0.6 us after the first transition and 0.35 us after lock has run; otherwise it goes on to 2.0 us plus a PRBS7 period and a retiming latency after the first transition. Offset, wander and power are taken over that last period, after the phase has settled (design notes, simulation). At tt it ends about 1.47 us after the first transition.
     - lock_time, cdr, phase_offset and power rows.
   * - R13
     - The named savings left about 280 CPU minutes before the model, the logic, the analog configuration and the faults.
     - serious
     - The holdover bench runs its trim and two held points in one ngspice session, the lock bench runs as one session that writes the data in after holdover and ends once its figures are decided, the trim walks from the corner's expected code, the runs that do not measure start-up take a 2 ns start kick, and start-up and por end once their figure is decided. The CPU of every bench is measured again on the extracted vco_core. reltol of 2e-3, the trim mux without its PMOS devices and an offset bench of one segment took the CI run from 87 minutes (commit 3d6a6d5) to 80 (commit c24ba3d), and the changes above to 53 minutes and about 417 CPU minutes (commit 6311bbd), within the 60-minute limit. The CI run of commit bb097f9, with the switched-source UP pump, took 34 minutes and about 266 CPU minutes. The 240 CPU-minute budget is still exceeded, and the run-time table says so.
     - run-time table of the project overview, from the last whole CI run.
   * - R14
     - A model with an ideal detector cannot agree within 25% with transistors that settle 0.03 to 0.05 UI off centre.
     - serious
     - The model is to take the detector's offset, gain and switch timing and the ck-to-ckb skew from the offset bench at each corner.
     - not built; model and model_agreement in signoff/pending.
   * - R15
     - The first planted circuit fault had no element to remove, and the stability bench read a copy of the cell anyway.
     - serious
     - The fault leaves out the pump replica amplifier's compensation MIM (xccomp), which the stability bench sees in the cp netlist.
     - stability row under the planted fault cp_no_compensation (30.0 degrees at tt against 45, CI run of bb097f9).
   * - m8
     - The development decks carried the first swing reference and older sizes.
     - minor
     - Every remaining deck follows the cells' ports and reaches an operating point. The decks that a CI bench covers are removed.
     - benches/blocks.
   * - m9
     - The skew and offset budget was held at tt only.
     - minor
     - Every share of the phase-offset budget is a row at each process corner.
     - offset_systematic at every corner; skew records at ss and ff.
   * - m10
     - The power-up benches used code 16 at every corner, and the start-up noise wrote its times with five digits, so its steps collided past about 1 us.
     - minor
     - The power-up benches that hold the VCO power up with the code that the trim search picks at the run's corner, every PWL time has ten digits, and ngspice's warning of non-increasing PWL points fails a run. The por bench has no VCO, so its code only picks the tap on vctl, and it holds code 16.
     - startup and powerup benches; the power-up records at tt and ss.

Review of the current-steering pump
-----------------------------------

The switched-source pump leaves a tail charge on each event that depends on the time since the last one (design notes, the pump entries). The proposed change keeps every current source on and steers its current with a switch pair, either into or out of vctl or into or out of a dump node that a unity-gain follower holds at vctl. One reviewer read the specification and a description of the change, with no netlist, and accepted it with conditions, from hand estimates that assumed a threshold near 0.5 V and about 10 fF on each steered node.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - Case
     - Concern
     - Severity
     - Check that settles it
   * - P1
     - PMOS steering switches can't pass current into vctl at 0.2 to 0.4 V with ss devices at 1.08 V and 0 C, so every pair must be NMOS, with one driver cell, DN built of two unit pairs and a switch copy in the replica.
     - serious
     - UP current within 1% and the DN-to-UP ratio within 1% of 2 over vctl from 0.2 to 0.4 V at that corner.
   * - P2
     - The dump node carries about 32 fC of triwave a transition, which a 10 uA follower can't track, so it needs about 3 pF and a single-stage follower.
     - serious
     - Phase margin of at least 60 degrees at every corner on the real netlist, and the dump within 10 mV of vctl at every steering edge while locked to PRBS7.
   * - P3
     - A PMOS-input follower keeps about 0.13 V across its tail at the slow corner.
     - minor
     - DC error within 2 mV from 0.15 to 0.45 V at both extreme crossings.
   * - P4
     - While both switches of a pair conduct, the follower's offset leaks into vctl, and a pair that breaks before it makes brings the tails back.
     - minor
     - Summed pair current above 0.9 Icp at both extreme crossings, with the follower in the mismatch runs.
   * - P5
     - The residual switch injection has the same sign in every branch, so the 1:2:1 weights don't cancel it (about 0.006 UI estimated).
     - minor
     - Systematic offset within 0.02 UI at both extreme crossings.
   * - P6
     - With hold high the follower sinks the current mismatch, so its bias must not come from the V-to-I converter.
     - minor
     - Dump within 10 mV of vctl before hold falls in the power-up and loss-and-return runs at every corner.

The reviewer found no simpler change that meets the figures: a fixed dump voltage leaves up to 0.1 V between the dump and vctl across corners (about 0.06 UI), and a larger Icp cuts the tail's share only as its square root.

The pump was built with NMOS pairs, DN as two unit pairs and a switch copy in the replica, as P1 asks, 3 pF on the dump, and a follower on a bias of its own, as P6 asks. The follower's DC error over vctl (P3) and the dump before hold falls (P6) were not measured. The follower holds at least 97 degrees at every corner on the real netlist (P2, stability row). The dump differs from vctl by up to 42 mV at the steering edges at ff, the pairs' summed current falls to 0.76 Icp at ss, and the systematic offset at ff is -0.030 UI, so P2's tracking, P4 and P5 are not met (design notes, current-steering pump).

Review of the drawn core
------------------------

The landed project was read as netlists, benches, layout script and records, and the whole macro was simulated on its extracted vco_core at ss and ff on mismatch draws other than CI's. A fresh reviewer then read only the specification, the landed cells and the plan for the offset, and worked cases by hand. The second draw named below is `--seed 1` of `signoff sim`.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - The offset and skew budgets hold on CI's draw only. The skew bench gives 60.9, 69.2 and 62.0 ps sigma at tt, ss and ff on the second draw, and the lock bench at ss a static offset of -0.101 to +0.105 UI at mean plus or minus 3 sigma, with a correlation of 0.95 to each sample's skew.
     - serious
     - A skew correction loop (R20 to R23) and a smaller pump share (R18), judged on two draws.
     - recorded runs, a second mismatch draw; skew_loop in signoff/pending.
   * - R17
     - The converters' share of the skew in the macro is 14 to 27 ps sigma against 10 ps in their own deck.
     - serious
     - Its source was found: 26.6 of the 27.4 ps at ss lies after the first stage and follows the difference of the two converters' tail currents (-2.5 ps/mV of first-stage level, correlation -0.81). The correction loop removes what the detector sees of it.
     - skew bench, first_stage_share_ps and later_stage_share_ps on the second draw (recorded runs).
   * - R18
     - The current-steering pump doubles the pump's random share through the dump follower's offset in the make-before-break overlap, and the specification names a switched-source pump.
     - serious
     - UP branches switched at their sources, each source node held at a diode copy of the source device while open, with a twin in antiphase; DN a steered sink listed as a deviation (R24). The pump's share is 0.007 to 0.012 UI sigma on the second draw and 0.0095 on CI's, but the node between source and cascode still floats (Q1).
     - offset bench on both draws (recorded runs); offset_systematic and offset_total rows; cp_pattern_charge in signoff/pending.
   * - R19
     - The dump tie is an rhigh resistor, outside the macro's devices.
     - serious
     - Removed. The lock bench at ss found its operating point on the first shunt and gave the same lock time, offset and wander.
     - design notes, charge pump; every bench's operating point.
   * - R20
     - A loop that servos the ck rise to ckb rise interval nulls the wrong quantity, since each detector flip-flop closes on ck and ckb together.
     - serious
     - The sense is a toggling replica of the detector's first two flip-flops on the same clock wiring, and the actuator is a converter threshold.
     - skew_loop in signoff/pending until built.
   * - R21
     - Latches set by ck and reset by ckb cannot set while the two overlap, so such a sense settles half the overlap away.
     - serious
     - The flip-flop replica of R20.
     - as R20.
   * - R22
     - An integrator fed rail to rail nulls where its sourced and sunk currents balance, about 16 ps for a 1% mismatch.
     - serious
     - An RC average of about 200 ns on each sense output before the integrator.
     - as R20.
   * - R23
     - A loop a decade under the PLL's crossover needs about 2.4 us to settle and has no operating point with the ring stopped, while the lock bench holds for 160 ns.
     - serious
     - A fast mode while hold is high, settling within 160 ns, the slow mode after release, and a reset to mid-range while the supply is invalid.
     - as R20; the first cut missed it (K1, K2).
   * - R24
     - A switched-source DN branch cannot be held off at ff, where about 0.5 to 1 uA would leak into vctl.
     - serious
     - DN stays an always-on sink steered at its drain into vctl or a dump at a fixed level, listed as a deviation with its off current at ff (at most 7 pA).
     - cp_dn_steered in signoff/pending; benches/blocks/cp_off.sp.
   * - R25
     - Pushing at ss under mismatch follows the ring tails' margin, and a sample at 3 sigma lands near 10 %/V.
     - serious
     - More headroom for the tails at ss. A lower vsw (0.665 of VBG) gave 11 to 15 mV more margin but no less pushing, and cost clamp-loop gain at ss, so it was not kept (design notes, VCO).
     - tail_headroom in signoff/pending; holdover bench on ten samples of the second draw at ss.
   * - m11
     - A trim of 180 ps needs about 90 mV at a converter's input, over half of its first pair's current.
     - minor
     - The trim sinks current from the first-stage loads.
     - as R20.
   * - m12
     - The integrator's inputs sit at 0.54 V at 1.08 V, where a PMOS-input stage keeps about 0.1 V for its tail.
     - minor
     - An NMOS input pair of long devices, whose threshold is low.
     - as R20.
   * - m13
     - An UP hold level taken from a fixed voltage moves the turn-on with supply ripple.
     - minor
     - The hold level from a copy of pbias.
     - as R18.
   * - m14
     - The present pump's balancing sizes were set against the tail charge.
     - minor
     - Re-centre the UP and DN turn-on once the tails are gone.
     - as R18.
   * - m15
     - A 100 ps bound on the lock bench's step took 24% off its CPU at tt but moved the offset by 0.007 UI and the wander from 0.014 to 0.021 UI.
     - minor
     - None. The 50 ps bound stays.
     - lock bench options.

Review of the skew correction loop
----------------------------------

A fresh reviewer read the specification and the first cut of the loop (the replica in pd, the new skewloop cell, the trim pairs on the converters' first-stage loads and the new bias and supply-valid ports) and ran transients of the schematic without mismatch (vco_core, both converters, pd and the loop, with ideal bias sinks and vctl held at 0.25 V, so that the ring ran at 6.36 to 7.4 ns).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - When hold falls the integrator's fast tail turns off, its mirror node rises from 0.61 to 0.93 V and its common node from 0.27 to 0.52 V, and the trim rises from 0.40 to 0.54 V. The replica's width moves from +50 to +217 ps, and the slow integrator, slew-limited at 80 mV/us, still leaves +188 ps 970 ns later, about 0.07 UI of sampling phase moving during lock (tt).
     - serious
     - Keep the integrator's bias constant and change the loop gain where no node that the trim depends on moves.
     - a deck that drops hold after fast settling and records the width for 2 us.
   * - K2
     - Fast mode rings with a period of about 100 ns and settles within 5 ps only after about 330 ns (tt), because the input devices add about 1.4 pF to each average node and move the fast average's pole to about 7 MHz, near the crossover.
     - serious
     - Size the average for the real input capacitance and put the crossover well below the poles.
     - settling from the reset at tt, ss and ff.
   * - K3
     - With the trim forced to its ends the width reaches +233 ps at ss and +221 ps at ff, so the range above a null of +60 ps is 160 to 175 ps against 186 to 207 ps at 3 sigma. Fully steered, the pair's drain sits 8 mV above its tail node.
     - serious
     - Trim both converters in opposite directions, or give the pair's drains more headroom.
     - forced-trim range at ss and ff.
   * - K4
     - The fast-mode null sits 9.3 mV (about 25 ps) off, from the 87 mVpp ripple on each average, and moves at the mode change.
     - minor
     - A second averaging pole, or less fast gain.
     - fast and slow nulls side by side.

Review of the switched-source UP pump
-------------------------------------

A fresh reviewer read the specification and the pump as changed (UP sources switched at their sources with the source node held at a copy of pbias while off and a twin in antiphase, DN an always-on sink steered break-before-make into a dump held at Icp times 20 kOhm) and ran the pump alone with vctl held by a source, each branch's charge measured against the gaps before and after its pulse.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - The node between each UP source device and its cascode floats while the branch is off. At ff, 1.32 V, 85 C and vctl 0.25 V it falls from 1.07 V to 0.88 V after 1 UI and 0.74 V after 7 UI, leaking into vctl, and at turn-on it is pulled below VSS, so current reaches vctl 1.3 to 1.9 ns late. The charge of an UP pulse runs from 33.5 to 37.95 fC with the gaps before and after it, UP1 and UP2 move together, and the net charge of a transition spans -5.7 to +2.8 fC (0.12 UI of UP1) at ff and -6.0 to +4.1 fC at ss. In the locked macro the wander without ripple rose from 0.034 to 0.050 UI at ff and the jitter with ripple from 0.053 to 0.073 UI at tt.
     - serious
     - Give the node a hard level while off, for example by switching each branch at its cascode gate.
     - the reviewer's charge-per-pulse deck at ff and ss; lock bench wander at ff; jitter row.
   * - Q2
     - The DN sink runs 2% over twice Icp to centre the offset, a fixed ratio standing in for charge errors that scale as 1/Icp, so the pump's share moves by -0.0105 UI at ff from vctl 0.25 to 0.4 V.
     - minor
     - Cancel the charge terms at their source and measure the offset at both ends of vctl.
     - offset bench at the locked vctl of each corner only.
   * - Q3
     - The dump sits -7 to -96 mV from vctl at ss and +23 to -27 mV at ff over vctl 0.2 to 0.4 V, and at ss with vctl at 0.4 V the dump source's cascode and the UP reference mirror are near triode. Each DN edge then draws about 1 fC from vctl (0.01 UI, hand estimate).
     - minor
     - Close a loop on the dump level, which break-before-make now allows without the overlap charge, and lower the drop to pcas.
     - not covered yet.

The reviewer found sound: the switches' drops and the sources' headroom at ss, the held sources staying off (0.25 to 0.27 nA into vctl with hold high at ff, against 7 pA for the DN branch alone), pbias held within 3.5 mV by the twins, and 170 uW for the pump at tt.

Review of the skew correction loop, third cut
---------------------------------------------

A fresh reviewer read the specification and the third cut (the replica in pd with both sense lines held high in reset, the skewloop cell and the converters' trim ports) and ran open-loop decks of the schematic at tt, with ck and ckb from pulse sources and trim held by a source, and DC mismatch runs of the OTA alone. The loop was not run closed. The sense slope was 0.38 mV at the integrator input for each ps of DN width.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - trim settles at 0.71 to 0.76 V while the OTA's PMOS load diodes sit at 0.43 to 0.73 V and its NMOS mirror diode at 0.47 to 0.53 V, so both output copies work at other drain voltages than their diodes. With equal inputs the OTA sinks 77 nA from trim, and it balances at -2.7 to -3.1 mV of input over the corners, 7 to 8 ps of DN width.
     - serious
     - Put trim's null between the two diode levels (wider trim pairs, or a follower between trim and the pair gates), or longer copies and diodes.
     - open; the loop is not in the macro (skew_loop in signoff/pending).
   * - L2
     - The OTA's random offset is 2.7 mV sigma over 60 DC mismatch samples, 1.3 mV of it from the input pair and 2.7 mV from the loads and mirror, against the 0.7 mV in the cell's comment. That is about 7 ps sigma of DN width, which the loop cannot correct.
     - serious
     - Larger and longer loads and mirror devices, with their headroom at ss checked, or chopping the sense lines and the OTA inputs together.
     - open; the offset and skew benches on two draws show its effect with the others.
   * - L3
     - The replica's second flip-flop has no third flip-flop on its output, while the detector's q2 drives ff3, whose input slows q2 by about 17 ps. The loop therefore settles the detector's interval about 17 ps long.
     - serious
     - A dummy flip-flop on toggle2, clocked as ff3.
     - open; the loop is not in the macro.
   * - L4
     - The two sense lines read the flip-flop interval 14 ps short, and sense has one more gate than senseb, which accounts for about 4 ps of it.
     - serious
     - Both lines gate for gate alike, for example senseb from a second exclusive-or with the same number of stages.
     - open; the loop is not in the macro.
   * - L5
     - A rise-to-rise skew is not what the detector sees: delaying ckb by 30 ps moved the mean DN width by -1.7 ps, a 30 ps duty change by 30.0 ps.
     - minor
     - Report the replica's interval or the static phase beside the rise-to-rise skew.
     - open; the skew bench of commit 3912082 printed sense_width_ps beside the rise-to-rise skew.
   * - L6
     - The trim pairs' tail node sits at 52 mV at every corner tried, out of saturation, while pairref assumes 0.116 V, so the trim gain follows the converters' first-stage level.
     - minor
     - Wider pair devices, with pairref resized.
     - open.
   * - L7
     - The idle detector sees only ck stopped low. A ring stalled at its balance point could leave valid high, and the integrator could wind to a rail (about 60 ns to recover in fast mode and 310 ns in slow mode, hand estimate).
     - minor
     - Empty the idle node on each ck rising edge instead of ck's level, and add a start-up case with the ring held at balance.
     - open; startup and powerup benches start the ring from a kick.
   * - L8
     - The stability rows leave out the detector's transport delay of about 3.5 ns, about 5 to 6 degrees at the fast crossover of 4 to 5 MHz (hand estimate).
     - minor
     - Check the margin from a transient step at ss, or add the delay to the loop.
     - open; the skew bench of commit 3912082 settled within 2.2 ps at 160 ns at three corners without ringing.

The reviewer found sound: the loop's polarity and slope, the drivers' on-resistance cancelling at 50% duty, the reset and its release, the unchanged offset and gain ratio at the mode change, the OTA's headroom at ss (tail node 0.165 V), the replica toggling whatever the data, and about 18 mVpp of antiphase ripple at the integrator inputs.

A transient measurement of the loops with the ring running added one case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With the ring running, vcl is no longer held by a clamp, and the clamp loop has 25.7 degrees at ff.
     - serious
     - Compensation capacitor across the clamp driver, gcl to vcl.
     - stability_running row at every corner.
