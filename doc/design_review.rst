Design review
=============

The plan of the converter was reviewed against the specification by working concrete cases through it (headroom, range, stability and start-up at the worst corner, the logic's sequences, and the CPU time of the longest run). Each finding below has its failing case, its severity, the fix taken into the design, and the test or run that covers it. Where the covering test is not built yet, the entry says so, and the item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1. A comparator pair sized for 1 mV of offset loads the summing node with 3.6 units of a 34 fF cell, the input gain falls to 0.23 and the worst of 5 mismatch samples reaches 0.74 LSB
     - serious
     - Unit cell of 8 um by 8 um (133 fF), regular-Vt input pair of W/L 32/1.25 (40 um2), its gate counted in the summing node. The schematic gives an input gain of 0.44 against a one-unit comparator estimate.
     - comp_offset (5 fixed-seed samples), comp_noise (.noise estimate), dc_levels_mismatch
   * - R2. With 3 fF on every ladder node each weight sits at the 0.4 LSB limit, the errors share a sign and the worst code moves by up to 1.75 LSB
     - serious
     - Equal estimated parasitic p on every ladder node, with the series capacitors, the even termination and the even coupling drawn p larger and the odd coupling p/2 larger. On the schematic this took the worst signed sum from 1.24 LSB to 0.014 LSB at the typical corner.
     - dac_weights (weight_error_lsb, worst_sum_lsb) and ladder_extracted (row ladder_weights) on the extracted ladder. The model's sndr row is not built yet (pending).
   * - R3. The residue is inverted at the summing nodes, so with topp on the positive input every code pins at 0 or 255
     - serious
     - d(k) = 1 when topn > topp, with topn wired to the comparator's positive input, in the logic and in the core netlist.
     - levels at negative and positive levels. The logic bench is not built yet (pending).
   * - R4. The levels deck runs 11 times in CI, and at 3 CPU-minutes each CI misses 30 minutes on a 2-core runner
     - serious
     - The levels deck uses KLU and a transient tolerance of 7 for the XSPICE devices and starts its first conversion 322.5 ns after time zero. It took 1.5 CPU-minutes at the typical corner.
     - CPU time of every bench run, printed by .ci/run
   * - R5. A far-end series capacitor of 1 u leaves the model at 48.4 dB, and a patch to the schematic of a drawn block moves no simulation
     - serious
     - The circuit fault that must move a model figure goes into the comparator, and the ladder fault into the layout script.
     - The layout fault (series capacitor next to the even ladder output drawn as 1 u) is caught by lvs in signoff/fib_dac.toml. The other three planted faults are not written yet (pending).
   * - The first sampling instant is 293.75 ns after release, and ss_cold stretches the vcm settling
     - minor
     - vcm settling is held to 293 ns at every corner.
     - cm_settle at tt, ss_cold and ff_hot
   * - An unaligned start moves the first code by up to 62.5 ns
     - minor
     - The wake bench releases pd exactly 200 ns before the clk edge on which start is seen. start has no synchroniser.
     - wake
   * - The input common mode was not stated
     - minor
     - 0.6 V in every bench.
     - levels, wake, sleep
   * - up and dn must return to mid-scale after a conversion, or the previous code lands on the next sample
     - minor
     - sar_ctrl clears up and dn at cycle 14.
     - levels (back-to-back conversions across the full scale)
   * - With the code registered at cycle 14, decision 12 must reach the adder from cmp directly
     - minor
     - The adder takes cmp as the last decision. The flow's input delay on cmp comes with the flow.
     - levels. The flow is not built yet (pending).
   * - The precharge must settle to its own level and not be a timed pull to a rail, and start must be held off while it is on
     - minor
     - A switched res_high_po divider to the same level as the main divider, within 0.6 mV at every corner. sar_ctrl ignores start until pre has fallen.
     - cm_settle, wake
   * - An input of exactly 0 V differential can leave a noiseless comparator metastable
     - minor
     - No bench uses it.
     - levels, wake
   * - Bridges below the corner's vdd leave buffer PMOS devices half on in the sleep bench
     - minor
     - Every dac_bridge drives the corner's vdd.
     - sleep at ff_hot
   * - Hold leakage on the large-weight nodes at ff_hot was not budgeted
     - minor
     - nfet_01v8_lvt reset switches and no LVT PMOS anywhere off in hold. The droop is 6e-5 LSB at ff_hot on the schematic.
     - dac_droop at ff_hot
   * - The supply row counts transistors only while the logic draws about 25 uA
     - minor
     - The datasheet will quote analog plus logic from the flow's power report.
     - The datasheet and the flow are not built yet (pending).
   * - The flow's slow and fast libraries are ss_n40C_1v60 and ff_100C_1v95
     - minor
     - The flow script will use them.
     - The flow is not built yet (pending).
   * - The levels stop short of the end codes
     - minor
     - The logic bench covers over-range inputs and the clip at 0 and 255.
     - The logic bench is not built yet (pending).
   * - The golden-ratio argument for equal odd and even unit weights did not prove it
     - minor
     - Nodal analysis of both ladders gives 1/377 of the drive per unit and 2.0 u at the summing node.
     - dac_weights
   * - The planted cm_gen fault names a divider gate driven by pd in place of its inverse. With a lone NMOS foot switch vcm would sit at vdd in power-down rather than discharged, and with switches at both ends the slip draws no current
     - minor
     - The divider has one PMOS header driven by the buffered pd, and vcm discharges through the lower leg in power-down. The slip that the fault will plant is the header driven from the inverted pd, which draws the divider current in power-down (about 13 uA at ff_hot in a trial run outside the project).
     - sleep at ff_hot. The planted fault is not written yet (pending).
   * - The plan counts about one unit of comparator gate on each summing node, while an input pair of 40 um2 loads it with 1.7 to 2.5 units, depending on the comparator's phase
     - minor
     - None in the design. The lower input gain costs offset margin in LSB, and the weights stay ratios of the ladder. The weight and droop benches load each summing node with one unit as the comparator's estimate, and the converter benches carry the real comparator.
     - levels, dc_levels_mismatch, wake

The first cut was then reviewed as netlists and benches, with its CI run repeated on a clean clone and the whole converter run on inputs and at conditions that its benches do not use. Drawing the ladder changed how its parasitic is compensated, and the extracted core was reviewed in the same way. The entries follow.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - F1. A full-scale coherent sine near Nyquist gives 41.7 dB at ss_cold against 49.2 dB at tt, because the standard-Vt PMOS and the LVT NMOS of the sampler are both weak for inputs between 0.8 and 1.0 V at 1.62 V and -40 C
     - serious
     - Transmission gates of nfet_01v8_lvt 8/0.15 and pfet_01v8_lvt 20/0.35, with gate drivers two and four times larger. In hold the LVT PMOS gate sits at vdd above both terminals, so it leaks about 2 pA/um at ff_hot. The tracking error at ss_cold fell from 2.82 LSB to 0.061 LSB on the extracted sampler.
     - sampler_track at every corner (rows sampler_tracking and the sampler configuration's tracking_error), sine at every corner (row sine_sndr)
   * - F2. The comparator noise estimate reads 0.025 mV at ss_cold against 0.267 mV at ff_hot, set by a scale factor that moves twenty-fold across corners
     - serious
     - The .noise density is taken at the mid-integration point of a real decision at each corner, with the drain and latch nodes held at the transient's levels and a stiff input feed, and integrated to 1/(2 Tint). An integration-window estimate with the kit model's own gamma is printed beside it.
     - comp_noise at every corner, row comp_noise_ratio (0.5 to 2)
   * - The figures of the README name the command but not the run that made them
     - minor
     - The README names the commit and the command of the run.
     - README
   * - The common-mode divider draws about 10 uA, half of the analog current
     - minor
     - None. The supply current meets the 100 uA row by a wide margin.
     - levels (row supply_current)
   * - The release-to-code time is set by the clock and meets the 1100 ns stretch line by 24 ns
     - minor
     - None. The margin is exactly one phase of the sequence, so it holds over corners.
     - wake (rows wake_time and wake_time_stretch)
   * - The drawn ladder nodes carry about 28 fF of wiring to ground, six times the estimate. MIM compensation pieces sized for it leave 0.25 LSB of weight error and a worst signed sum of 1.3 LSB at ss_cold and ff_hot, because the kit moves the MIM by up to 20 % between cap corners while the wiring stays fixed
     - serious
     - The compensation pieces are met1 and met2 finger capacitors between the nodes, which follow the wiring over corners. The worst weight error is 0.041 LSB and the worst signed sum 0.137 LSB at every corner on the extracted ladder.
     - ladder_extracted (row ladder_weights), dac_weights on the extracted ladder, signoff/fib_dac.toml
   * - In the drawn reset row, rst_buf ran beside the P node stubs, which put 0.7 fF more on every P node and moved every code of the extracted converter up by 1 LSB at tt
     - serious
     - rst_buf runs lowest in the reset row, equally far from the P and N stubs.
     - levels, wake and sine on the extracted ladder at every corner
   * - A one-cycle start pulse that arrives while pre is high is dropped, not deferred, while the plan only says that such a start is held off
     - minor
     - None in the logic. A start held high through the release converts once pre has fallen, and the datasheet states that a pulse during the precharge is ignored.
     - logic (start held high through power-down and release)

The plan beyond the specification (its steps 1 and 2, the whole analog core drawn with less current, and the modes with the power of the whole IP) was reviewed in the same way, against the drawn core and the logic's routed netlist, with concrete sequences and budgets worked through. Steps 1 and 2 are built, with the comparator re-centred and drawn (finding B4) and cm_gen cut and drawn (finding B2). The current goal of step 1 is missed and stands in signoff/pending. Step 3 (the ten-bit study) is not built yet, and stands there too.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - D1. The routed logic draws 88.6 uW at 1 MS/s and 65.3 uW in power-down, because its clock keeps running there, so the sleeping converter draws about 36 uA in its logic against 14 nA in its analog blocks. The netlist holds 50 hold-repair delay buffers among 53 flip-flops
     - serious
     - The kit's clock-gating cell stops the logic's clock in power-down and idle sleep, and gates below it clock the busy registers, each group of decision registers and the result registers only in their cycles. 52 of the 53 delay cells were the stock flow's port buffers, not hold repair; no port buffer is placed now, and 8 delay cells remain. The flow bench gives 46.36 uW at 1 MS/s, 0.416 uW in power-down and 6.95 uW in idle sleep at tt from gate-level activity. The 30 uW row is not met; it stands in signoff/pending with the records of its attempts (Logic power, section Attempts on logic_power).
     - flow bench (rows logic_power, logic_sleep_power, logic_idle_power, logic_activity_annotated, flow_slack_slow, flow_slack_fast)
   * - B1. Idle sleep that powers down at cycle 14 holds vcm about 25 mV low, and the foot switch of the precharge leaks about 2 nA into vcm at ff_hot over a long idle
     - serious
     - doze rises at cycle 16, once the resets have closed. cm_gen opens its header and a new foot switch, so vcm stays on its decoupler, and every wake fires one cycle of precharge before sampling. The leakage budget comes from idle_leak. With the 1 uA divider of the cut cm_gen vcm drifts by 11.2 mV over the longest idle of 100 us at ff_hot (2.0 mV with the former 10 uA divider), and the idle bench starts from a held state 11.5 mV below 0.490 vdd, from which the cycle of precharge restores vcm. The idle bench gives a code error of 0 LSB and a first code 877.9 ns after the start edge at every corner.
     - idle at every corner (rows idle_code and idle_first_code), idle_leak and the 100 kS/s and 10 kS/s records of make idle-records (Idle sleep)
   * - B3. A gated clock can lose a start, and a synchroniser on pd's release moves the first code of the wake bench to 1201.4 ns
     - serious
     - hold_off, dozing, waking and busy stay on the clock that runs whenever pd is low, and busy opens the busy gate from start at edge 0, so edge 1 reaches the conversion registers. pd is latched by the power gate and needs no synchroniser. The wake bench gives 1076.4 ns, unchanged.
     - logic bench (start while asleep, a one-cycle start, pd released between edges, idle set and cleared between conversions, pd during a wake), the reset test on the gated clocks, wake (row wake_time)
   * - B5. The long transients of idle sleep would cost about 400 CPU-seconds a conversion and a corner in CI
     - serious
     - CI runs the idle bench, which starts in doze from the held state that the leakage leaves, set by .ic, and computes the current at 100 kS/s and 10 kS/s from the doze current and the charge per woken conversion. make idle-records runs the real low-rate records, whose currents agree with the computed ones within 0.2 %. The transistor sine runs once a corner (see the last minor point).
     - CPU time of every bench run, printed by .ci/run (CPU times); make idle-records (Idle sleep)
   * - B2. The current goal can't come from the divider alone, and a weaker divider breaks the precharge
     - serious
     - The current was itemised by block with an ammeter on each block's supply, and cm_gen was cut first. Its main divider is 16 equal res_high_po segments at about 1 uA, its decoupler 40 MIM units, and its precharge divider keeps its current with its own level match (within 0.2 mV on the extracted block). With the former comparator the levels bench gave 15.91 uA at tt. The re-centred comparator (B4) took 13.4 uA on the ammeter, and re-sized for current it takes 9.10 uA, so the merged core draws 19.84 uA against the 16 uA goal. The goal stands in signoff/pending with the records of eight attempts (Analog current). The input pair's channel charge, which the offset sigma sets, is 3 to 4 uA of the comparator's share, and the drivers of fib_dac and the sampler have not been cut.
     - levels (rows supply_current_goal and vcm_error_levels), wake (row vcm_error_wake), cm_settle, signoff/cm_gen.toml
   * - B4. Drawing the comparator consumes its offset and decision-time rows, which hold little margin
     - serious
     - The comparator was re-centred with a 48/1.33 pair, then re-sized for current and for the kick of its pair on the summing nodes, which made the drawn block decide against the settled residue for residues up to 0.74 mV at ff_hot in the converter and cost the transistor sine 1.6 dB that the model does not see (failure note Comparator decisions in the converter err by up to 0.74 mV at ff_hot). The pair is now 40/1.33 (53 um2 a device) in four fingers each, the tail 16/0.5 (an 8 um tail missed 10 ns at the ss_cold crossing with low R and C), the clock buffer 0.42/1 then 1.5/3, the reset PMOS 1/0.5, the latch 8/0.4 (NMOS) and 2/0.3 (PMOS). On the extracted comparator comp_offset holds 1.478 mV (worst of 5 samples), comp_decision 8.11 ns at ss_cold and 9.79 ns at the slowest crossing, and the offset sigma over 30 samples is 0.636 mV with every sample within 1.56 mV (Mismatch record). The layout's own offset is at most 0.052 mV at every corner.
     - comp_offset and comp_decision on the extracted comparator, layout_offset and decision in signoff/comparator.toml, make mismatch (Mismatch record), make crossings (Crossings), sine (rows sine_sndr and model_sine_agreement)
   * - A VCD of the RTL lacks the synthesised net names, so the timing tool falls back to default activity
     - minor
     - The activity comes from the routed netlist simulated in Icarus with the kit's cell models, and the flow prints the share of pins that it annotated (100 % in all three cases).
     - flow bench (row logic_activity_annotated)
   * - A mode input read by a gated clock can't be cleared while that clock is stopped
     - minor
     - idle is read on the live clock, which runs whenever pd is low.
     - logic bench (idle set and cleared between conversions, idle cleared while dozing)
   * - A foot switch added to hold vcm shifts the match between the main and the precharge divider
     - minor
     - The foot switch is the precharge foot scaled by 1/30 (1.33 um), and the lower precharge resistor is drawn 0.06 um short (11.94 um), so the two levels agree within 0.54 mV at every corner. cm_gen is not drawn yet, so the segment drawn short is a schematic size.
     - cm_settle at every corner
   * - The input common mode is stated only at 0.6 V
     - minor
     - The datasheet states 0.5 V to 0.7 V.
     - common_mode at every corner (row common_mode_code)
   * - The reference's charge per conversion and the source impedance that holds were not stated
     - minor
     - The datasheet states 3.72 pC to 4.42 pC per conversion and a source of up to 1 kOhm with no decoupling.
     - reference at every corner (rows reference_code, reference_source, reference_charge)
   * - CI runs the transistor sine twice at each corner
     - minor
     - The model's sine comparison reads the sine bench's own codes and input, so the transistor sine runs once a corner.
     - sine (rows sine_sndr and model_sine_agreement)
   * - The comparator kicks the summing nodes by up to 0.2 V in common mode, and vcm dips by about 25 mV at each sampling instant
     - minor
     - The comparator's N half is drawn as the mirror of its P half with P and N exchanged, wiring included, so the drain and input nets of the extracted comparator agree within 0.05 fF and its offset with no mismatch is at most 0.052 mV. The common-mode kick itself is not harmless. The P and N ladders load the summing nodes differently at each code, so a few per mil of the kick became a differential error of up to 0.74 mV at ff_hot with the 48/1.33 pair, and the pair was made as small as its offset budget allows (B4). The vcm dip was measured as charge. vcm gives 56.7 fC when the resets open and takes back 49.1 fC when they close, a net 3.5 fC a conversion, so the divider is sized by the vcm error at the next sampling instant and not by a load (Analog current, section Charge on vcm).
     - layout_offset in signoff/comparator.toml at every corner; sine at every corner (row model_sine_agreement) and the probed runs of the failure note; vcm_error_levels and vcm_error_wake at every corner
   * - Ten bits need 15 Fibonacci steps and a faster clock, and the 8-bit logic can't force a decision
     - minor
     - Not built yet: the ten-bit study (step 3).
     - Not built yet (pending)

Steps 3 and 4 of the plan beyond the specification (weight measurement with the ten-bit study, and one drawn macro with its views) were reviewed by reading the plan and the built project, with arithmetic and a short model of the search. Step 4 is taken first. Its core, fibsar_core, is drawn and extracted whole, so findings C2 to C4 are repaired, and the macro fibsar with its LEF, leakage row and behavioural model is built on it. Finding C1 belongs to step 3, which is not built yet and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - C1. One pair of measurement conversions reads a weight only on a 2 u grid, so every weight but 55, 13 and 3 hides errors up to about 1 u
     - serious
     - Not built yet: the weight measurement of step 3, with a known half-unit shift from the twelfth node's switches.
     - Not built yet (pending)
   * - C2. Replacing the four leaf layouts by the core's would move the locked extracted rows onto schematics
     - serious
     - The four leaves keep their layout keys in signoff/fibsar.toml, and fibsar_core is a fifth drawn cell beside them. The block benches (ladder_extracted, dac_weights, dac_droop, sampler_track, cm_settle and the comparator benches) instance the leaves and get their extractions. The converter decks instance fibsar_core and get its flat extraction, and the model's command benches list all five cells and drop the core's schematic from their decks.
     - signoff/fibsar.toml at every corner: the converter rows on fibsar_core's extraction and the block rows on the leaves'; tests/test_model.py (the levels deck rebuilt for a command bench holds no subcircuit of its own)
   * - C3. The long routes to the logic would stay out of the core's extraction, and straight ones cross the summing nodes
     - serious
     - Every route to the logic's pin positions is drawn in fibsar_core. clkc and cmp leave the comparator's top edge and run round the left of fib_dac in a shielded channel, with pd, pre and doze outside them. The comparator's decision is timed with the drawn loads on its output (94 fF) and clock (86 fF), and the flow's constraints carry the drawn loads of every port that faces the core.
     - comp_decision with the drawn loads at every corner; the converter rows on the flat extraction; the flow's slack with the drawn port loads (flow_slack_slow, flow_slack_fast); tests/test_core_layout.py
   * - C4. circuits/fibsar_core.sp can't be the drawn cell's schematic, because it held 48 ideal wire loads
     - serious
     - circuits/fibsar_core.sp holds the four leaf instances only. The floorplan's wire loads moved to benches/core_wiring.inc, as fibsar_core_wired, for a deck that needs the core as a schematic.
     - LVS of fibsar_core in signoff/fibsar.toml (its extraction) and in signoff/fibsar_core.toml, with DRC in KLayout and Magic
   * - With the logic's square die under fib_dac the outline is at least 0.120 mm2
     - minor
     - The logic's die is flat (195.04 um x 55.08 um) under the right part of fib_dac, beside the sampler, and cm_gen lies on its side beside the comparator. The macro is 0.1345 mm2 against its 0.12 mm2 row, which stands in signoff/pending. Two recorded attempts (a lower logic die and a narrower channel and bus) reached 0.1302 mm2 and 0.1283 mm2 and were not kept (Macro, section Checks).
     - macro_outline in signoff/fibsar_macro.toml (pending); make floorplan
   * - The planted faults of the comparator and cm_gen rebuild only their own GDS
     - minor
     - Their build commands rebuild fibsar_core too, so the converter decks simulate the fault.
     - faults in signoff/fibsar.toml (cm_gen_header_polarity caught by sleep_current on the flat core)
   * - The kit has no fast 85 C Liberty, so a whole-IP leakage limit made of the analog row and the Liberty's figure would pass any Liberty figure that is too high
     - minor
     - The macro's row is the logic's vccd current in power-down with clk held, on the extracted macro at the Liberty's own conditions (ff, 1.95 V, 100 C), over the Liberty's leakage of the same netlist. It reads 0.046 against 0.67 to 1.5: the kit's Liberty states about 25 times the leakage that its own SPICE models give, which a single inv_1 shows as well (Macro, section Checks). The row stands in signoff/pending, and the datasheet gives both figures.
     - logic_leakage_ratio and logic_leakage in signoff/fibsar_macro.toml; tests/test_leakage.py
   * - With noise off, the Python model still carries the tracking lag and the settling of the largest move, which a plain behavioural model lacks
     - minor
     - model/fibsar.sv and its test leave out both terms in both models. The 64 codes of the transistor sine's input do not change when the Python model carries them (Behavioural SystemVerilog model).
     - tests/test_behavioural.py: the 8 levels and the 64-point sine at three corners against fibsar_model.convert and against sar_ctrl itself, with noise off, and the noise spread at a code edge
   * - The transistor measurement of the weights needs about 22 conversions a corner
     - minor
     - Not built yet: step 3.
     - Not built yet (pending)

The landed converter with idle sleep, the clock-gated logic and all four blocks drawn was reviewed again as netlists, layout, logic and benches, with its CI run on a clean clone with an empty HOME. Findings E1 and the minor points on the floorplan, pd's release, the guard rings and cm_gen's box are repaired. E2 is not repaired yet and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - E1. CI on a clean clone of this machine failed after 49 minutes, because the transistor sine at tt hit its 30-minute time-out and sampler_track its 5-minute one, with bench CPU times 1.7 to 5.8 times those recorded on an idle machine. A green run on two cores took 95 minutes, with the sine at ff_hot one second inside its time-out
     - serious
     - Every bench's time-out is at least four times its longest run in CI on a loaded 8-core machine. The model bench runs the block runs once a corner and gives the model's SNDR, the transistor sine and the model on the sine's input, so the sine bench is gone. The sine runs as four segments of 16 conversions side by side, each from its own release, and its SNDR comes from the whole 64-point record. The agreement bench leaves out the sampler run, whose lag terms are zero on held levels. The converter decks let the time step grow to 5 ns between clock edges, and the block decks run at reltol 1e-4 with longer steps. On two cores, side by side with the former benches, the benches of fibsar took 70.4 CPU-minutes against 131.6 (53.5 %), so the half aimed at was not reached; what was tried, what each cut saved and the moves of every figure are in CPU times.
     - .ci/run on a clean clone of 97da867 with an empty HOME, green in 14.4 minutes on 8 cores and in 42.8 minutes on 2 cores with the same figures, each time-out at least five times the bench's longest wall time on 8 cores (CPU times)
   * - E2. In idle sleep the logic's live clock keeps running, and at 10 kS/s it draws 3.9 uA against the analog blocks' 0.39 uA
     - serious
     - Not repaired yet. The power gate is to close in idle sleep too and open on start or the fall of idle through its own latch.
     - Not built yet (pending)
   * - The floorplan's wire loads are to ground only, and clkc and cmp cross fib_dac
     - minor
     - The drawn top level of the core replaces the estimate (finding C3). Every converter deck simulates the flat extraction of fibsar_core, with coupling between its routes and into the blocks. What the drawn routes moved against the estimate is in Drawn core.
     - The converter rows of signoff/fibsar.toml on the flat extraction; make floorplan (every route's length and capacitance)
   * - pd is released asynchronously, so a release inside the flops' recovery window can shift the precharge by one cycle
     - minor
     - None in the logic. The power gate decides the edge that counts a release, and only the low bit of hold_off can change at it, so a release inside the window moves the precharge and the first code by one cycle and the code stays correct. The datasheet states the release timing, at least 2.10 ns before a rising clk edge at ss_n40C_1v60, from the routed netlist and the kit's Liberty tables (Input and reference interface, section Power-down release).
     - logic bench (pd released close to a rising clk edge), tests/test_release.py
   * - Neither the comparator nor the sampler has a guard ring, and the logic will be placed beside them
     - minor
     - Each has a p+ ring tied to vss all round, 0.6 um clear of its outermost shape, strapped on li and met1 so that every port crosses it.
     - signoff/comparator.toml and signoff/sampler.toml (DRC, LVS, rows); the converter rows on the flat core
   * - cm_gen's box is about 60 % empty, and fib_dac's switch rows are half empty
     - minor
     - cm_gen's decoupler lies over its divider, which took its box from 17288 um2 to 11084 um2. fib_dac's switch rows are not filled yet, and the macro's outline row, which covers them, is not built yet.
     - signoff/cm_gen.toml (DRC, LVS, cm_settle); the macro's outline row is not built yet (pending)
   * - comp_offset holds 1.478 mV against its 1.56 mV row, and a new draw of its five samples misses the row with a chance of about 8 %
     - minor
     - None. The row is met, and the 30-sample record (sigma 0.636 mV, every sample within 1.56 mV) shows that a miss after a change of the comparator's netlist can be a draw and not a broken comparator.
     - comp_offset (5 samples), make mismatch (Mismatch record)
