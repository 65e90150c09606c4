Design review
=============

The plan was reviewed twice before design work, from the specification and the
plan alone, by working concrete cases through it by hand. Nothing was simulated
in those reviews. The table keeps each accepted finding, its fix and the run
that covers it. An item not yet covered stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A switched pump lets each source drain swing to its rail while off and
       dump about 3.7 fC into vctrl at every reset pulse. The loop cancels it
       with about 180 ps of phase error, putting the slave 36 to 46 ps off.
     - blocks slave_quarter_period
     - Steering pump: always-on sources switched between vctrl and a dump
       node held at vctrl by a unity-gain buffer.
     - ``blocks`` prints the DLL's static phase error at lock at tt, ss and
       ff (``dll_master_tb``); slave_quarter_period. The pump itself was
       built as planned; a remaining error of +3.6 to +13.6 ps came from the
       PFD's output drivers and the pump's charge under real edges
       (doc/notes/dll-static-phase-error.md).
   * - 2
     - Pump mismatch of 0.7 % σ per pair plus amplifier offset gives about
       1.05 % σ, so 20 seeds all pass 2 % with probability 0.3 to 0.4.
     - blocks cp_mismatch_samples
     - 0.55 % σ budget: pairs ≤ 0.35 % σ with L ≥ 1 µm and large areas,
       separate main and replica instances, amplifier offset ≤ 1 mV σ.
     - cp_mismatch_samples (bench ``cp``, 20 seeds).
   * - 3
     - A 5-bit deskew spans 248 ps against a 500 ps eye and VREF 0.40 to
       0.80 V lies inside the eye, so training finds no edge and returns mid
       codes.
     - costs about 0.1 UI
     - 7-bit deskew spanning 120 to 800 ps at every corner, LSB ≤ 8 ps at
       ss; VREF 0.15 to 1.05 V in 7 mV steps; eye_train reports a window that
       touches a code end.
     - Superseded by placement modulo one UI (R2.1): ``blocks`` prints the
       fine range and coarse step per corner; logic bench cases
       ``band_range_end`` and ``band_seam``; timing_margin (model, at ss).
       VREF: ``blocks`` prints the DAC ends and the slicer floor (R2.2).
   * - 4
     - Duty error of 30 to 45 ps from the receiver, the split, an unpaired
       deskew cell and a split threshold shift, against 8 ps budgeted.
     - costs 0.02 to 0.03 UI
     - Even deskew cell count, restoring stage before the split, dqs_rx and
       split ≤ 5 ps each, 20 ps in total, measured duty used by the model.
     - ``blocks`` prints the strobe path's rise and fall difference;
       ``dqs_rx_tb`` and ``deskew_tb`` print their duty error (not met: 14
       and 7 to 16 ps in the first cut); ``blocks`` prints the sampling
       clocks' duty error at codes 0, 64, 127 and the trained code (R2.4);
       timing_margin (model, at ss).
   * - 5
     - One sharp-input cell and seven ramp-input cells in the master, one of
       each in the slave: the slave comes out 22 to 30 ps short.
     - blocks slave_quarter_period
     - Lines built from one segment (two starved cells and a restoring
       inverter, also used in the reference buffer and at the end of dqs_rx).
     - slave_quarter_period at every corner (bench ``blocks``).
   * - 6
     - One configuration of kind models runs no DRC, LVS or extraction, so
       the drawn lines would never be checked.
     - blocks the layout requirements
     - Second configuration ``signoff/dll_lines.toml`` of kind analog for
       the two lines.
     - ``signoff run signoff/dll_lines.toml`` in CI: DRC, LVS and
       extraction of both drawn lines, the row
       slave_quarter_period_extracted at tt, ss and ff, and the layout
       fault ``output_stage_apart``, which LVS catches (doc/dll_lines.md).
   * - 7
     - A 4-entry read FIFO loses words about half the time against a
       Gray-synchronised round trip of 6 to 8 cycles.
     - blocks logic_bench
     - Eight entries, pointers preset half apart, overflow and underflow
       flagged.
     - Logic bench case ``fifo_stream`` (1010 words, rdclk 0.02 % off
       clk).
   * - 8
     - At ff the line's minimum delay is shorter than the PFD's blind time,
       so the loop sticks at minimum delay and samples the neighbouring bit.
     - blocks slave_quarter_period at ff
     - Start clamp between 3× the blind time at ff and 0.8 T at ss;
       dll_lockdet; phy_seq waits for lock with a time-out.
     - DLL lock from the start voltage in ``blocks`` at tt, ss and ff; logic
       cases ``dll_timeout`` and ``slip``.
   * - 9
     - One reset both clamps vctrl and arms the PFD, so the lane started
       from a stored vctrl leaves the PFD in an arbitrary state (up to 55 ps
       master error).
     - costs margin in the lane
     - Separate start and arm; the lane pulses arm and prints the master
       phase error at the start of data.
     - ``lane`` prints the master phase error at the start of data at every
       corner (info_master_phase_error_ps).
   * - 9a
     - phy_seq dropped arm with start, lifting the start mask; no lock at
       tt or ff.
     - status 2 at bring-up
     - dll_arm held low; start alone releases the PFD.
     - Rows dll_logic_start_lock and _slave_error (``start``, traced
       logic); afe_model.
   * - 10
     - Reset to trained takes about 91 µs with a sequential linear offset
       search.
     - blocks reset_to_trained
     - Parallel bisection over all slicers, coarse then fine edge search,
       VREF tree under 1.3 kΩ.
     - reset_to_trained at tt, ss and ff (``blocks``: the logic's cycle
       count on the model's tables of that corner, with the master bench's
       lock time).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - Offset calibration needs a running slicer clock and undriven DQ. The
       slicers are clocked only by the memory's strobe, which runs only while
       the memory drives DQ near the rails.
     - calibration cannot work on silicon
     - During calibration the memory's drivers stay off and the host drives
       its own strobe legs (the strobe pads are bidirectional), so the strobe
       path runs while DQ settles to VREF through rx_cal_sw. The model answers
       a decision only while that clock runs and DQ is undriven.
     - Logic bench case ``review_rules``: the bench counts a failure if
       calibration runs with the memory's drivers on or the host strobe off;
       the model's trim table is the slicer's output with both inputs at
       VREF.
   * - A2
     - A sign-and-magnitude trim code bisected as plain binary walks to the
       wrong end (residual up to 63 mV).
     - slicer_offset_trimmed on silicon
     - trim[5:0] is one monotonic offset-binary code, 32 is zero, a higher
       code raises the trip point.
     - Rows review_trim_bisection_pos and review_trim_bisection_neg (bench
       ``trim``, ``slicer_trim_tb``): six-step bisection against +40 and
       −40 mV offsets at tt, ss and ff; offset_cal's own bisection in the
       logic bench case ``review_rules`` (six steps, MSB first, each trim
       within one code of its slicer's flip); doc/notes/trim-polarity.md.
   * - A3
     - A deskew jump of 500 ps during training with the strobe running can
       swallow a clock edge and slip a deserialiser by two bits.
     - training fails on silicon
     - eye_train walks the deskew code in steps of at most 8 LSB, several
       strobe cycles apart.
     - Row review_deskew_steps (bench ``deskew_step``, ``deskew_step_tb``):
       no edge lost or added over 8-LSB steps across the major carry at tt,
       ss and ff, vctrl 0.6 V; larger jumps not run; eye_train's steps are
       checked in every logic bench case (no step over 8 LSB, none closer
       than 4 core cycles, coarse changes only in deserialiser reset).

Second round: the first lane
----------------------------

The landed lane was read as built: netlists, benches, notes and the whole
sign-off run with its eye plots. Figures are the project's own, from that run
(schematic).

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - The strobe path spans 1082 to 1602 ps at tt, 1349 to 2042 ps at ss and
       912 to 1328 ps at ff, and its fixed part is three times its budget. No
       corner holds a whole read eye with both edges inside the deskew range,
       so the lane's codes cannot be trained.
     - blocks trained read_prbs and timing_margin
     - Placement modulo one UI. Each deskew gets a DLL-tracked T/4 coarse
       segment and a fine range of at least T/4 + 200 ps. eye_train centres
       half a UI from the failing band.
     - ``blocks`` prints fine range and coarse step per corner
       (``strobe_path_tb``); logic cases *band at a range end* and *band
       across the coarse seam*; the lane on trained codes at tt, ss and ff;
       ``make crossed``.
   * - R2.2
     - VREF spans 0.150 to 1.040 V at tt inside an eye of about 0.05 to
       1.15 V, while the NMOS-input slicer makes no decision below about
       0.5 V at ss. A model without the floor finds every VREF code open.
     - voltage_margin, model agreement, trained read_prbs
     - The DAC covers the receiver's window with a step to spare at each
       end. The slicer's decision time against VREF and overdrive is a model
       parameter.
     - ``blocks`` prints the DAC ends, the slicer floor and the eye's top per
       corner; logic case *slicer floor inside the eye*; voltage_margin.
   * - R2.3
     - The lane's bit check took the best of 126 alignments, so a wrong code,
       a long slave or swapped slicers still gave 0 errors.
     - read_prbs could pass on a wrong circuit
     - One alignment, the one that the strobe path's measured delay at the
       codes implies, with the word boundary the only freedom. Each slicer's
       transistor sampling margin is printed beside the model's.
     - ``lane`` at every corner; known-answer tests of the alignment and the
       margin in ``tests/``.
   * - R2.4
     - The rising and falling sampling clocks differ by 78 ps at ss and 79 ps
       at ff against 20 ps, and one code serves both slicers.
     - costs 0.06 UI of timing_margin
     - Fixed at its cause (doc/notes/strobe-path-duty.md).
     - ``blocks`` prints the duty error at codes 0, 64, 127 and the trained
       code; the model uses the measured figure.
   * - R2.5
     - The master bench carried 3.3 pF on vctrl and 0.49 pF on vbp, the lane
       about 2.4 pF and 5.6 pF more, so lock time and the slave figure came
       from a lighter loop than the lane's.
     - lock time, slave figure, master phase error
     - ``dll_master_tb`` and ``strobe_path_tb`` carry the lane's bias loads.
     - ``blocks`` (lock from start, lock time, slave_quarter_period) at
       every corner.
   * - R2.6
     - A 64-bit read run cost about 34 CPU minutes, and CI took 38 to 47
       minutes on 8 cores before the model, logic and faults were added.
     - every later landing
     - Fewer transistors per deck, a supplied operating point, a short
       settle, runs in parallel.
     - ``lane`` prints its CPU seconds per compared bit; CI times in
       doc/notes/ci-time.md.

Third round: the revised plan
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3.1
     - With coarse and fine overlapping by 100 ps, a failing band of 125 ps
       at a range end or across the coarse seam is never seen whole. A
       coarse step shared by the byte cannot suit nine skewed lines.
     - trained read_prbs, reset_to_trained
     - Coarse segment per line, inside the deskew. Fine range at least
       T/4 + 200 ps, so a band up to 200 ps lies whole at one setting.
     - Logic cases *band at a range end* and *across the seam*; ``blocks``
       prints fine range and coarse step per corner.
   * - R3.2
     - Pulsing arm at the locked vctrl masks the first reference edge, so
       the pump sees a whole period of error and needs 40 to 70 cycles to
       return within 2 ps.
     - master phase error, read_prbs, CI time
     - The mask acts only after start is released. The lane clears the PFD
       without a mask.
     - ``lane`` prints the master phase error at the start of data at every
       corner.
   * - R3.3
     - At 32 CPU s a read bit, three corners of 128 bits take about 205 CPU
       minutes before anything else.
     - CI, and every row through it
     - A measured cut per bit first, the runs recorded.
     - doc/notes/lane-run-time.md and doc/notes/ci-time.md; ``lane`` prints
       its CPU seconds per compared bit.
   * - R3.4
     - Seven bits at 7 mV span at most 889 mV, so a slicer floor at the
       eye's bottom leaves the lower VREF edge out of reach at ff.
     - voltage_margin, trained read_prbs
     - The DAC covers the receiver's window at every corner. A floor below
       about 0.33 V at ff would need eight bits.
     - ``blocks`` prints the DAC ends, the slicer floor and the eye's top
       per corner.
   * - R3.5
     - A floor applied to the common mode (DQ + VREF)/2 marks every settled
       zero as an error at mid VREF, so the model would find no eye at ss.
     - trained read_prbs at ss, voltage_margin, model agreement
     - The slicer's decision time is tabulated against VREF and overdrive.
       A decision is an error only when it misses the deserialiser's
       sampling edge.
     - ``slicer_decision_tb`` in ``blocks``; the model's decision tables;
       model_eye_height and model_eye_width.

Fourth round: the logic and its flow, read as built
---------------------------------------------------

The landed logic, its bench and its OpenROAD flow were read as built, with
Yosys and Icarus run on copies and the flow's CI run beside them. The cases
below are the ones that changed the logic and the flow. The round's strobe
path, model and document cases are covered with those parts.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4.1
     - The logic was 5,855 flip-flops and about 32,600 mapped cells (about
       55,000 instances after the clock tree), half of it eye_train's
       per-slicer storage and arithmetic. Under signoff the flow also ran on
       one thread, because nproc follows OMP_NUM_THREADS=1, and the route
       after the antenna repair aborted with -no_pin_access.
     - every flow row
     - eye_train keeps a band state and two band middles per slicer, with
       one serial engine and one walker; nine line checkers shared with
       training; offset_cal bisects in place; four-slot rings for rd_fifo
       and ser16to8; registered register read. flow.sh takes its thread
       count from ``nproc --all``; core at 42 %; the detailed router finds
       its own pin access. The flow starts from flow/synth.tcl's netlist
       (modules mapped apart with ABC's default script).
     - The flow bench's figures synth_flip_flops, synth_cells and
       cts_instances against their budgets (rows logic_flip_flops,
       logic_cells and logic_instances of signoff/solidstrobe.toml);
       the six flow rows in CI.
   * - R4.2
     - rd_fifo's write side was never reset with rdclk, which runs only
       while a strobe toggles and stops at every deserialiser reset. With
       such an rdclk, underflow set during bring-up and stayed set.
     - logic_bench on a real rdclk
     - Write side held in reset with the deserialisers and while the strobe
       is off, released through an rdclk synchroniser; the reader restarts
       by itself after the writer starts.
     - The logic bench's rdclk runs only while a strobe toggles and stops in
       deserialiser reset, with rst_n low from time 0, in every case;
       ``fifo_stream`` streams after ready with no flag; ``unit_rd_fifo``.
   * - R4.3
     - The register read was combinational through the address decode and
       the forced-code muxes, −0.335 ns of setup slack at slow before
       routing.
     - flow_setup_slow
     - Registered read data, one cycle of read latency. Forced codes are
       written into the live code registers.
     - ``reg_read_latency`` and ``force_codes`` in the logic bench;
       flow_setup_slow.
   * - R4.4
     - Training's time-out of 131,071 cycles was shorter than training at
       legal settings (fine step 1, settle and words 255).
     - bring-up fails at legal settings
     - The time-out counts from the last measurement point.
     - ``train_slowest`` in the logic bench ends trained;
       ``train_timeout`` still times out with rdclk stopped.
   * - R4.5
     - rdq's input delay was 2.0 ns after rdclk, but deser8 changes its
       output about 4.8 ns after rdclk rises.
     - flow timing optimistic
     - Input delay from the deser8 bench as a max and a min.
     - The flow rows, with flow/constraint.sdc's rdq window.
   * - R4.12
     - VREF settles through the string's Thevenin resistance into the
       slicer inputs, so a large code jump takes about 100 ns against
       training's settle time.
     - training reads an unsettled VREF
     - Training moves VREF at most 8 codes a step.
     - A monitor in every logic bench case fails any VREF step over 8
       codes; vref_dac_tb's settling stands in signoff/pending
       (vref_settle).

Fourth round: the strobe path and the DLL
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4.6
     - The PFD's drivers crossed each steering pair's gates near
       mid-supply, so both switches of a pair were off at every edge and
       the pump put zero net charge at +7.4 ps (tt, held vctrl). The rest of
       the master's error was an offset between the reference segment and
       the line.
     - dll_static_phase_error (3 ps)
     - Make-before-break output stages (up pair crossing at 0.17 to 0.24 V,
       dn pair at 0.90 to 1.03 V); rin's load trimmed to 1.25 fF
       (doc/notes/dll-pump-drivers.md).
     - dll_pfd_drv_tb's crossings, printed by ``blocks`` at every corner;
       dll_master_tb's static phase error, +7.1 / +3.25 / +13.45 ps, still
       in signoff/pending with the correction loop's lag as the remaining
       term (doc/notes/dll-static-phase-error.md).
   * - R4.7
     - The lane sampled 42 / 44 / 58 ps later than strobe_path_tb predicts.
     - model margins optimistic
     - A strobe path shared by the bench, the master bench and the read
       deck (spice/rx/deskew_loads.sp, cycle 16 beside a running master,
       the lane started at the closed-loop lock voltage). It widened the
       fine range past one UI, so eye_train now pairs R's and F's bands
       within 24 codes (doc/notes/eye_train-wide-range.md).
     - Project row strobe_path_lane_offset (``lane``, 10 ps): 8.48 ps at
       tt, 13.22 ps at ff in the lane runs of 2026-12-21, pending at ff;
       logic bench case wide_range.
   * - R4.8
     - The timing margin left out the DLL's phase error over the tracked
       path.
     - timing_margin optimistic
     - The model moves each sampling instant by the static phase error's
       share of the starved cells' delay ahead of the slicer
       (doc/budget.md).
     - timing_margin at tt, ss and ff in ``blocks``; known-answer tests of
       the term in tests/test_model.py.
   * - R4.10
     - The deskew's fine step was measured only at the 63 to 64 carry and
       was over 8 ps at ss without being listed.
     - margin, unlisted
     - deskew_step_tb measures all seven major carries at the locked vctrl
       and the model takes them (doc/notes/deskew-carry-settling.md).
     - ``blocks`` prints each carry and the largest; deskew_fine_step in
       signoff/pending (9.15 ps at ss).

Fifth round: the strobe path as the byte and the die use it
-----------------------------------------------------------

The cases of this round that concern how the benches read the DLL and what
the proof costs. The byte bias buffer, the voltage side, drift and the added
corners are covered with those parts.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5.1
     - The static phase error was read while the pump's correction loop
       still slewed from the start clamp, above the error amplifier's input
       range: +7.1 ps at tt as read against about +1 ps once settled.
     - the DLL row read a transient
     - dll_cp presets the correction device while start is high and holds
       the amplifier off while the line slews; dll_master_tb reads only
       once the correction has settled within 0.5 mV for 64 periods and
       prints dll_settle_time_ns (doc/notes/dll-correction-settling.md).
     - dll_master_tb in the lane at every corner: −1.3 / 0.0 / +0.8 ps at
       tt / ss / ff in the ``.ci/run`` of 97ba1a2. dll_lock still rises 27 to
       299 ns before the correction has settled (dll_lock_after_settling
       in signoff/pending).
   * - R5.2
     - At ff the PFD held the line's falling edge at −2.2 ps and let the
       rising edge run +15.9 ps long.
     - dll_static_phase_error at ff
     - A run with vbp held and one with lin from an ideal 50 % source put
       the cause on lin's 47 % duty, not on the drawn line. A second phase
       detector compares the falling edges of ref and fb into the same pump
       drivers (doc/notes/dll-pfd-both-edges.md).
     - dll_master_tb at ff (+0.8 ps); dll_pfd_drv_tb's crossings in the
       lane; the notes and pending lines corrected.
   * - R5.4
     - The read deck ran at a 25 ps step against strobe_path_tb's 5 ps,
       and both read the strobe 20 ns after its start, about one time
       constant of the master's recovery from the start kick.
     - up to 5 ps of the lane against the model
     - One maximum step in both decks (lanedecks.MAX_STEP); strobe_path_tb
       measures cycle 73 and the lane compares its first bit 90 ns after
       the strobe's first edge; both print the master phase error at every
       reference edge after it.
     - strobe_path_lane_offset (``lane``, 10 ps) at tt, ss and ff: 3.62 /
       3.31 / 2.11 ps in the ``.ci/run`` of 97ba1a2 at a 10 ps step (3.75 /
       3.12 / 1.78 ps in the runs of 2026-12-22 at 5 ps,
       doc/notes/strobe-path-lane-offset.md); known-answer tests of the
       phase error per edge in tests/test_readback.py.
   * - R5.5
     - The model added the DLL shift to instants from strobe_path_tb, whose
       own master already held it.
     - timing_margin misstated
     - Parameter files mark delays measured with a running master
       (clock_delay_closed_loop), and the term is added only where they
       are not; doc/budget.md and doc/model.md rewritten.
     - timing_margin in ``lane``; tests with and without the term in
       tests/test_model.py.
   * - R5.11
     - A corner cost about 5,350 CPU s, the blocks bench repeating what
       the lane runs, and the deskew fault reran a whole blocks bench at
       ss.
     - CI has no room for five corners
     - The locked rows read the block figures from the lane, which prints
       them as it goes; no row reads ``blocks``. The read deck uses KLU.
       The deskew fault aims at ``coarse`` (coarse_pair_tb and the model's
       centring, row coarse_flip_margin; doc/notes/deskew-fault-coarse-bench.md).
     - CI wall and CPU in doc/notes/ci-time.md; lane_cpu_time stays in
       signoff/pending, as the settled reads cost more than the blocks
       bench saved.
