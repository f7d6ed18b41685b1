Design review findings
======================

The plan of lemixtrim was reviewed before any circuit was designed, by working concrete cases
through it at the worst corner. Each finding below has the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - The offset budget counted only the res_high_po body. Narrow series load segments with their
       head mismatch, and the short-channel factor of the switch threshold, gave about 11 mV of
       untrimmed sigma, so the 6-bit range covered under 3 sigma.
     - high
     - Each load is two parallel segments 3 um wide. The trim range is checked against the
       measured untrimmed sigma.
     - ``make trim-all`` records every sample with its untrimmed offset and prints the untrimmed
       sigma, the worst sample and the span in sigmas. The model bench draws every load segment
       with its head and every switch finger with the short-channel factor, and prints its
       untrimmed sigma over that of ``make trim-all`` (0.869 at tt in ``signoff run
       signoff/lemixtrim.toml``).
   * - 2
     - A tail ratio halved in the core costs only 1.6 to 3 dB, so a 7 dB design passes the 6 dB
       row with it, and a fault in the core stops acting once the core is extracted.
     - high
     - The gain fault is planted in the bias block as a tail reference diode sized like a tail
       (ratio 1 instead of 40). Since the bias block is drawn, the patch changes both its
       netlist and its layout script, and ``make gds`` rebuilds the fault's GDS, so the slip
       reaches the extraction that is simulated.
     - The ``tail_reference_ratio`` fault against spec:conversion_gain_typ, and the same patch as
       ``tail_reference_ratio_model`` against the project row model_conversion_gain, so the
       model's Gm falls with the transistors' gain. The faults check of ``signoff run
       signoff/lemixtrim.toml`` reports the figures under each fault.
   * - 3
     - The search compared its final code with code + 1 even at code 63, which is no 6-bit code,
       so a crossed DAC or an offset beyond the range crashed the search or wrapped to code 0.
     - high
     - The neighbour is compared only below 63. An offset beyond the range ends at code 0 or 63
       and is printed with exit status 0. The polarity of the DAC is assumed, never detected.
     - ``tests/test_search.py`` and ``tests/test_trim.py`` (offsets of +35 mV and -35 mV, a
       reversed DAC). The ``dac_crossed`` fault against spec:offset_trimmed.
   * - 4
     - At 85 C, 1.62 V and high resistors the load drop leaves the on switch in triode at the LO
       peak, and at ff and 85 C the tail had almost no room above its saturation voltage.
     - medium
     - The headroom table covers both temperatures at 1.62 V and ff at 85 C. The replica stack
       sets VCMRF and VCMLO.
     - The op bench prints the smallest saturation margin of the tail, gm and quad devices over
       the LO cycle at every corner (row saturation_margin), and the drift bench prints them at
       each supply and temperature point (row drift_saturation_margin), both on the extracted
       core. ``make crossings`` ran the mixer, op and DAC benches at the eight crossings, recorded
       in doc/crossings.md.
   * - 5
     - The gain is set by gm and the load, not by the load over the degeneration. A single
       170 ohm res_high_po is impossible below about 5.7 um width because of its head.
     - medium
     - The gain budget rests on gm/ID. Rdeg is four parallel 3 um segments.
     - Rows conversion_gain_typ and conversion_gain of the mixer bench. The model's Gm x RL
       comes from the held core's own AC run at each corner, and row model_gain_agreement holds
       the model within 1 dB of the transistors (0.50 to 0.77 dB on the extracted core in
       ``signoff run signoff/lemixtrim.toml``).
   * - 6
     - A noise bench with the LO frozen at the coupling capacitors leaves the quad balanced, with
       no gain, and the Rb network would dominate a 10 MHz noise run.
     - medium
     - The noise bench holds the quad gates at VCMLO plus and minus 0.3 V through resistors,
       drives the gm gates through 50 ohm, takes the input network's loss from an AC run at
       2.41 GHz, adds the switching-pair noise and the DSB folding, and prints an estimate.
     - The noise bench (stretch row noise_figure), which leaves out the flicker noise that it
       separates by total output noise at two frequencies, and prints the held figure with it
       beside the estimate. The model bench prints its own estimate from its own block runs
       beside it (model.nf_dsb_db).
   * - 7
     - The IIP2 row has no samples, so a model on nominal devices gives an infinite IIP2, and a
       division by zero could void the shared model run and its gain row.
     - medium
     - IIP2 comes from a seeded draw over the kit's mismatch coefficients, and the gain path is
       independent of it.
     - ``tests/test_model.py``: the IIP2 of a known load mismatch and of known gm and switch
       offsets against hand values, and a nominal draw that is reported as unbounded while the
       gain figures stand. The model bench prints the worst of 1000 draws (row iip2_trimmed),
       and its gain path never depends on the IIP2 path.
   * - 8
     - The CI time estimate left out the reruns of the planted faults.
     - low
     - The faults are counted in the estimate.
     - The CI run's own time, printed by ``.ci/run`` and recorded in the README.
   * - 9
     - The layout fault rebuilt by ``make layout`` fails its own build, which counts as no catch,
       and kind models has no lvs check for it.
     - high
     - ``make gds`` runs the gdstk script alone and is the fault's build. The fault sits in
       signoff/core.toml, of kind analog.
     - The ``riser_on_wrong_bar`` fault of signoff/core.toml, caught by lvs.
   * - 10
     - Probes by device name, or by a node path through a child of the core, are not found in
       the extracted core, and one unknown vector voids the whole mixer run.
     - high
     - SP and SN are ports of lemixtrim_gm, so every node that a bench probes inside the core is
       a net of lemixtrim_core. The mixer deck keeps only node probes. The margins moved to the
       op command bench, which finds the core's MOSFETs in the netlist that signoff hands it.
     - ``signoff sim signoff/lemixtrim.toml BENCH --corner tt``, with the layout key and with
       ``--schematic``, printed every figure of the mixer, op, trim, drift, noise and DAC benches.
   * - 11
     - A schematic configuration for the margin rows would simulate the core with neither its
       wire loads nor its extraction.
     - medium
     - No schematic configuration. The margins are judged on the extracted core.
     - Rows saturation_margin and drift_saturation_margin of signoff/lemixtrim.toml, on the
       extracted core.
   * - 12
     - The CI time after extraction was a paper figure.
     - low
     - One extracted trim run was timed, and the CI time recorded again.
     - One trim sample took 21 s on the extracted core against 6.6 s on the schematic
       (``signoff sim signoff/lemixtrim.toml trim --corner tt --samples 0``, with and without
       ``--schematic``). The clean-clone CI time is in the README.
   * - 13
     - The noise bench found the transconductor's flicker by device names, which extraction
       changes, and the model had no noise block run.
     - medium
     - The noise bench separates white from flicker noise by the held core's total output noise
       at 10 MHz and 100 MHz. The model bench runs the same two .noise points.
     - ``tests/test_noise_post.py`` (a known white and flicker split, swapped gains, noise rising
       with frequency) and ``tests/test_model.py`` (a known white and flicker split through the
       model's noise equation); the noise bench and the model bench on the extracted core at tt,
       ss and ff.

Round 3: the whole macro drawn and the on-chip trim
---------------------------------------------------

The plan's section on the work beyond the specification was reviewed again. Findings 14, 16 and
18 concern the on-chip trim and finding 17 the macro's top level, so those steps cover them.
This step, which draws the bias block and the DAC, covers finding 15.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 14
     - The comparator's low-pass sat ahead of its gain, where its kT/C noise alone would push the
       on-chip trim past the 2 mV limit.
     - high
     - The preamp comes first and the low-pass sits at its outputs.
     - The comparator (netlist/lemixtrim_comp.spice) has its preamp ahead of the low-pass; the
       row comp_decision_noise of signoff/lemixtrim.toml (bench comp_noise: the comparator's own
       noise shares from .noise and the running mixer's share from the noise bench's own run)
       and the model's row model_onchip_residual over 1000 draws with that noise.
   * - 15
     - The CI baseline was a paper figure, and the DAC-crossed fault reran the 30-sample trim
       row at every corner.
     - high
     - Every bench was timed at tt without and with each drawn block before its layout key was
       set, and the clean-clone CI time is recorded. The DAC-crossed fault aims at the project
       row trim_direction, one op run a corner.
     - The timing tables of the README and doc/ci_time.md, the last one with each bench before
       and after the whole macro's layout key, and the clean-clone CI time of each step (the last
       in doc/ci_time.md: 29 min 40 s for ea112d9 and 37 min 23 s, green, for f464111); the
       ``dac_crossed`` fault of signoff/lemixtrim.toml against
       spec:trim_direction, which now patches the drawn and the written macro alike. The on-chip
       trim runs two fixed-seed samples a corner in CI, and ``make autotrim-all`` records 30.
   * - 16
     - Settling after the reset to midscale and the exchange did not close at ss.
     - medium
     - An idle clock after each jump, and a low-pass of at most 1.2 ns.
     - Rows comp_settling_step and comp_settling_jump at ss (bench comp_loop, the comparator in
       the running macro), the row onchip_offset_trimmed of signoff/autotrim.toml at ss, and the
       controller's bench (rtl/lemixtrim_sar_tb.sv), which checks the 43 clocks and the strobe's
       timing against every code change.
   * - 17
     - With the top cell drawn, benches that open the macro could simulate schematic leaves.
     - medium
     - One ``signoff sim`` of the noise and mixer benches settles what signoff hands each bench.
     - ``signoff sim signoff/lemixtrim.toml mixer --corner tt`` and ``noise --corner tt`` with
       lemixtrim and its four blocks all listed with their layouts: signoff handed the mixer bench
       the flat extraction of lemixtrim alone and the noise bench that extraction and each block's
       own, and both runs' notes read "Configured netlists", which signoff writes only when no
       cell is simulated from its schematic. The command benches take the macro from the netlist
       that signoff hands them and open that flat extraction, never the project's top netlist,
       which includes the blocks' schematics (tests/test_model.py and tests/test_devices.py); the
       notes of ``signoff run signoff/lemixtrim.toml`` name no block as simulated from its netlist.
   * - 18
     - The on-chip trim bench drove the macro's pins straight from d_cosim bridges.
     - low
     - Kit sky130hd buffers at transistor level between the bridges and the pins.
     - bench/autotrim_fixture.spice, read: every controller output reaches its pin through a
       sky130_fd_sc_hd__buf_2 at transistor level with 20 fF of wire, COMP drives a buf_1's
       input with 10 fF, and the clock enters through 50 ohm and a clkbuf_1.

Round 4: the on-chip trim's decision, the noise estimate, area and CI time
--------------------------------------------------------------------------

The fourth round of the plan's review found findings 19 to 25. This step, one noise method and
CI time, covers findings 20 and 25; the on-chip trim step covers 19, 21, 22 and 23 (and 14, 16
and 18 of round 3), and the top-level step 24.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 19
     - The comparator's decision-noise budget could not hold behind a 1.2 ns low-pass, because the
       mixer's own output noise alone is about 0.25 mV rms over that bandwidth.
     - high
     - A low-pass near 8 ns, with each share of the budget printed apart.
     - The row comp_decision_noise (bench comp_noise, at tt, ss and ff) with the shares of the
       mixer, the cross switch, the preamp and the low-pass's kT/C printed apart; the mixer's is
       the noise bench's ``output_noise_nv`` from a run of the bench's own. It is met at ss and
       not at tt and ff, and stands on signoff/pending after three recorded attempts
       (doc/failures.md). The model's row model_onchip_residual draws the noise at its
       estimate.
   * - 20
     - The noise bench credited the source with 2/pi times the held gain, so its estimate was
       0.8 to 1.1 dB below the model's and optimistic.
     - high
     - One method for both benches, summed by ``noise_post.dsb_noise``: the source converts as
       the transistors do (the noise bench from a transient of its own, the model from its own
       gain), noise before the quad folds through the commutation's harmonics with the
       common-source nets' filter at each, noise after the quad adds as it is, the flicker terms
       as before.
     - ``tests/test_noise_post.py`` gives each rule a known case (a source conversion halved, a
       sine and a square commutation with and without the filter, noise after the quad raised,
       a phase that adds switching noise) and bad held runs that must fail;
       ``tests/test_noise_check.py`` tests the injected-noise bench's spectrum and prediction.
       The noise bench and the model bench at tt, ss and ff in ``signoff run
       signoff/lemixtrim.toml``, whose figures differ by the model's gain error (README, Noise
       figure); the injected-noise run of ``make noise-check``, recorded in the README's
       section Noise figure.
   * - 21
     - The strobe fired before a 32 LSB jump had settled, and the lag follows each pass's own
       code path.
     - medium
     - Three clocks a decision, the strobe 2.5 clocks after the code change, a low-pass near
       8 ns.
     - Rows comp_settling_step and comp_settling_jump (bench comp_loop at ss, with the
       low-pass's own ss time constant); the controller's bench, whose loop model has a settling
       lag of one decision period; the on-chip trim bench at ss in signoff/autotrim.toml.
   * - 22
     - A comparator tail on NDAC would move every DAC current.
     - medium
     - The comparator's own leg on the mirror gate PD, now a port of the bias block.
     - The row comp_turn_on_step (bench comp_loop: the output's step at the first decision after
       CEN rises, every corner) and the figure cen_off_step_lsb of the same bench, the output's
       step 15 to 25 ns after CEN falls, printed and not held to a limit.
   * - 23
     - The comparator's front end could not meet kT/C, the load on the outputs and the cross
       switch's noise together.
     - medium
     - A design point near 0.1 pF a side, 75 kohm loads, a 13 uA tail and a cascoded pair.
     - Rows comp_input_capacitance (bench comp, both exchange states) and comp_decision_noise
       with its shares, at tt, ss and ff.
   * - 24
     - The three landed blocks alone take 0.0248 mm2, past 0.02 mm2 for the whole macro.
     - medium
     - The macro's area becomes a figure of signoff/macro.toml with a target of 0.025 mm2.
     - The row macro_area of signoff/macro.toml (the bounding box of lemixtrim, at most 25,000
       um2) in ``signoff run signoff/macro.toml``, and the README's table of recoveries (the core's
       new floorplan and the bias block's coupling capacitors over its devices).
   * - 25
     - CI took 30.5 min on a clean clone on one machine before the on-chip trim, with no saving
       named.
     - medium
     - The schematic column left ``make check`` for ``make schematic``, whose figures are the
       committed record results/schematic.csv that the datasheet reads; the trim and drift
       transients run at a 10 ps maximum step, and at 20 ps once the whole macro was extracted.
     - doc/ci_time.md: the two step comparisons (no code changed; no offset moved by more than
       1.4 uV from 5 to 10 ps or 8.9 uV from 10 to 20 ps) and the clean-clone CI times before and
       after with each saving's share; ``tests/test_make.py`` (``make check`` runs no schematic
       bench, ``make schematic`` runs the command that its record names).
