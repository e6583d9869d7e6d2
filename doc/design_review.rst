Design review
=============

The faults below were found in the plan before design work began, by working concrete cases
from the specification and the plan by hand. A second reading of the plan added cases S1 to S4.
Every fix is in the design, and no limit was eased. The last column names the test or run that
covers each case, and says plainly when that test comes with a part that is not built yet (those
parts are listed in ``signoff/pending``). The design-review cases run in the ``cases`` bench of
the project's own configuration, ``signoff/cases.toml``, at every corner.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 31

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The delay per code cannot be measured from two DQ transitions one UI apart. At ff the
       second transition of a 1010 read needs code 160, and in the half bin one UI exceeds the
       whole range.
     - critical
     - Ring mode. The gate NAND closes gate, delay line and DQS buffer into an oscillator whose
       divide-by-16 output the logic counts at two or more codes, giving delay per code and
       code-0 delay in picoseconds in either bin with no traffic.
     - ``blocks`` prints the ring period at codes 0, 64 and 127 and the error of the derived
       delay against the direct measurement at every corner. Logic bench case
       ``r1_range_1050ps`` (1.05 ns range, 0.2 ns insertion). The byte-lane run retrains in the
       half bin over the temperature ramp at every corner.
   * - R2
     - Moving the DQS delay by half the UI difference at a bin switch samples on a data edge at
       ss (1172 ps + 391 ps is exactly a half-bin transition).
     - critical
     - The sample point is stored as a strobe-to-sample time with its bit index k, and the
       other bin's target is (k' + 1/2) UI of that bin with the word alignment moved by k' - k. An
       out-of-range conversion is a counted failure.
     - Logic bench cases ``r2_k0_switch`` and ``r2_k1_switch`` (centre at k = 0 and k = 1, each
       followed by a switch both ways). Byte-lane run, ``bin_switch_errors`` at every corner.
   * - R3
     - The code-0 DQS path can exceed half a UI at ss, so bit 0 of a read has no strobe edge and
       training locks one UI late.
     - critical
     - NAND delay line with a return path so code 0 passes two NANDs, fine load in the last
       stage, code-0 path at most 300 ps at ss. Centring prefers the first eye.
     - ``blocks`` prints ``dqs_insertion_ps`` at every corner. ``lane`` compares every read bit,
       bit 0 included. The first cut misses the 300 ps stretch row: 420 ps at tt, 567 ps at ss
       and 326 ps at ff (``dqs_path`` bench, schematic), listed in ``signoff/pending`` with three
       recorded attempts.
   * - R4
     - A band crossing invalidates both bins' sets at once, so a bin switch right after it must
       search or load an invalid set. A reading dithering on a band edge retriggers forever.
     - critical
     - Bands with hysteresis. The trigger fires at the raw edge, the tag stays matched until the
       reading passes the edge by a guard. A bin switch aborts a running pass, loads the other
       bin's set and reruns the pass there.
     - Byte-lane run at every corner (bin switches right after each crossing, inside each pass
       and inside each rerun, a supply reading dithering on an edge): ``bin_switch_searches``,
       ``bin_switch_clocks``, ``model_assert_failures``. Logic bench ``r4_crossing_request``.
   * - R5
     - The ZQ comparator is untrimmed and works at VDDQ/2. A 3 sigma offset moves the pull-up by
       11 %, so at ff both driver and termination leave their rows.
     - major
     - Each ZQ search runs with the comparator inputs straight and swapped and takes the mean
       code. The comparator is sized for 0.55 to 0.65 V.
     - ``mismatch`` bench, 30 samples at tt, each a transistor ZQ search with the chopped
       comparator (``drv_pu_ohm_mismatch``, ``drv_pd_ohm_mismatch``, ``odt_ohm_mismatch``).
       ``blocks`` prints the trip codes straight and swapped at every corner.
   * - R6
     - The read gate has no margin against a one-cycle preamble on a word-clock grid. A flight
       time of 3.14 ns clips bit 0, one of 3.10 ns opens on the falling slope.
     - major
     - Arm at least a word-clock cycle early while DQS idles high, and open through a latch that
       is transparent only while DQS is low. A DQS-domain counter closes the gate after the
       burst's last falling edge.
     - ``cases`` prints ``gate_arm_errors``, the preamble with the arm time swept over one word
       cycle, at every corner. Logic bench ``gate_flight_sweep``, over one word in 50 ps steps in
       both bins. Logic bench cases ``r6_near_zero_full``,
       ``r6_near_zero_half``, ``r6_near_one_full`` and ``r6_near_one_half``. See L16.
   * - R7
     - Two alternating deserialiser banks cannot give 6 ns of margin at every phase, because a
       bank fills in exactly one word period.
     - major
     - Four banks in a ring, each loaded on the DQS divide-by-4 edge and held for four words, read
       two words behind the write pointer.
     - ``cases`` prints ``deser_phase_errors`` and ``deser_margin_ns``, the word-clock phase
       swept over 12.5 ns in 0.5 ns steps, at every corner. The model's pointer assertion comes
       with the model.
   * - R8
     - The planned timing-margin formula leaves terms out and prints 0.285 UI where 0.20 to
       0.23 UI is left.
     - major
     - The margin subtracts random jitter, the largest delay step, DQS duty-cycle distortion,
       buffer skew, slicer aperture and in-band drift. The eye target at ss is 0.635 UI.
     - ``tests/test_margin.py``, a known answer that fails when any term is dropped or doubled.
       ``blocks`` prints ``timing_margin_ui`` at every corner (model). The budget script comes
       later.
   * - R9
     - The slicer and DQS receiver common-mode range of 0.83 to 0.92 V is too narrow. Vref lies
       between 0.818 V (ss, 44 ohm termination) and 0.936 V (ff, 36 ohm).
     - minor
     - Both are specified over 0.80 to 0.95 V.
     - ``cases`` prints ``slicer_cm_errors`` and ``dqs_rx_dcd_ps`` at Vref 0.80 and 0.95 V at
       every corner.
   * - R10
     - Budget arithmetic slips. The Vref step is 6.6 mV at 1.26 V, the CI time left out the
       lane's repeat of the block runs and the faults' reruns, and a lane may cost more than
       2 CPU s a bit.
     - minor
     - Numbers corrected. The lane records its CPU time.
     - ``lane`` prints ``cpu_s_per_bit``: about 21 CPU s a bit at tt on the first cut, and 10.5
       to 12.3 in the CI run of 2026-12-21 at commit 9fb543f (schematic), with the slices merged
       and the idle time trimmed (T3, T4). CI wall time is recorded with each landing
       (``ci_time`` in ``signoff/pending``).
   * - S1
     - Resetting the deserialiser pointers by the gate loses a word not yet read when two
       one-word reads have one idle word between them.
     - major
     - The pointers are reset only by ``ptr_rst``, at initialisation and after ring mode, and
       run on across bursts.
     - ``cases`` prints ``deser_gapped_errors`` at every corner.
   * - S2
     - During offset trimming the slicers have no clock and no path brings their decision to the
       logic.
     - major
     - Ring mode at a high delay code clocks the slicers during trimming, and the SR latch
       outputs (``sr_rise``, ``sr_fall``) leave the deserialiser for a word-clock synchroniser
       in the logic.
     - ``cases`` prints ``trim_ring_errors``: trim decisions at codes 0 and 31 clocked by ring
       mode at code 64 and read from ``sr_rise`` and ``sr_fall`` on the word clock, at every corner.
   * - S3
     - An early arm can open the gate in the previous burst's postamble, so the release of DQS is
       taken as the next burst's first edge.
     - major
     - The gate latch is blocked until DQS has been high since the gate last closed, so only a
       preamble's fall opens it.
     - ``cases`` prints ``gate_gapped_errors``, two reads with the arm moved across a word
       period, at every corner.
   * - S4
     - A bin switch late in a recalibration pass restarts the pass while the guard runs out, so
       the loaded set expires before the rerun ends.
     - major
     - Size the guard for two deferral bounds plus two longest passes, allow one abort per
       trigger and hold further switch requests until the rerun commits.
     - Logic bench case ``s4_request_in_pass``. Byte-lane run with requests inside every pass and
       rerun at every corner (``bin_switch_clocks``, ``model_assert_failures``).

Review of the first lane
------------------------

The first transistor lane was read again before the logic and the model were built: netlists,
bench generators, the lane deck and the measurement code, with short decks of single blocks at
tt, ss, ss at -40 C and ss with bcs capacitors, and known answers fed to the measurements. A
reading of the revised plan added L11 to L15. Building the logic added L16.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 31

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At delay code 0 the slicer clock came after the centre of the data eye at the slicer
       gates, 30 ps at tt and 177 ps at ss, so the left edge of bit 0's eye could not be reached
       and centring landed late.
     - critical
     - A matched rppd and cmim section ahead of both slicer inputs, which is also their secondary
       protection, holds the data back against the strobe (``doc/notes/code0-early.md``).
     - ``cases`` prints ``code0_early_ps`` at every corner (row of ``signoff/cases.toml``, at least
       0 ps). ``lane`` prints ``read_sample_offset_ui`` and ``read_fall_offset_ui``, each slicer's
       clock against the centre of its eye's width.
   * - L2
     - DQS step and monotonicity were judged on a table assembled from one traversal, which
       carries the settling of each code change (25.9 ps for code 3 to 4 at ss against 11.2 and
       15.0 ps static).
     - major
     - Stage-boundary codes are simulated with codes held static in parallel copies, and the step
       is the larger of the direct and assembled steps.
     - ``make dqs-static CORNER=ss`` prints the static step beside the assembled one (29.2 ps
       against 29.2 ps at ss, ``doc/notes/dqs-static-steps.md``). It runs outside CI for its CPU
       time, listed in ``signoff/pending``; ``blocks`` prints the assembled step.
   * - L3
     - The DQS receiver compared against the trained DQ Vref, so each Vref code of the search
       moved clk_r against clk_f by about 9.5 ps.
     - major
     - The receiver takes its own fixed POD-midpoint reference, ``dqs_ref`` (an rppd divider with
       its own cmim).
     - ``cases`` prints ``dqs_vref_skew_ps``, the change of clk_r against clk_f over Vref codes
       10 below to 10 above the trained one, at most 5 ps.
   * - L4
     - The receiver inputs had no secondary protection, so a charged-device discharge reached
       1.2 V gate oxide behind the primary diodes alone.
     - major
     - An rppd in series and a local clamp pair at each receiver input, as the kit's input cell
       has (``doc/notes/read-input-protection.md``). The pad stays at 200 fF.
     - The lane and the cases run with the protection in place.
   * - L5
     - The receiver's tail mirrors ran at low drain voltage, 516 uA against 800 uA at ss and
       477 uA at ss -40 C.
     - minor
     - Mirror drain voltages matched (``doc/notes/dqs-rx-tails.md``).
     - ``cases`` at ss. The crossed-corner record holds ss at -40 C.
   * - L6
     - The read eye was measured in front of the slicer's input switch, which is 17 kohm at the
       POD low at ss -40 C.
     - minor
     - The switch is widened (``doc/notes/slicer-input-switch.md``), and the lane measures the
       read eye differentially at the rise slicer's gates.
     - ``lane`` ``read_eye_mv`` and ``read_eye_ui`` at the gates. Crossed-corner record.
   * - L7
     - The lane's read check was given the answer: arm and bank reads came from edges found in
       the simulation.
     - minor
     - The lane runs on the codes, arm words and word alignment that the logic found on the model
       at the same corner, and reads the banks the logic names.
     - ``lane`` (``bit_errors``, ``logic_arm_rise_step``, ``logic_word0_edge``).
   * - L8
     - The lane left out wire loads that the block benches carry.
     - minor
     - The lane carries 7.5 fF on each slicer clock, the DQS pad-to-receiver route and the
       ring-output gate load, as the block benches do.
     - ``lane`` deck.
   * - L9
     - ``eye_opening`` reported a misaligned eye as one that never closes, and
       ``energy_per_dq_bit`` accepted a supply with negative energy.
     - minor
     - The eye says which case it met, and a negative supply term fails unless that supply is
       named as one that can absorb energy.
     - ``tests/test_eye.py`` and ``tests/test_energy.py``.
   * - L10
     - CI time grew past its aim.
     - minor
     - Budget of 300 CPU minutes and 60 minutes of wall time on 8 cores. The lane's read command
       goes out with the drivers' release, which takes a word off the turnaround, and the
       transient ends at the logic's last bank read.
     - CI wall and CPU time in each closing note.
   * - L11
     - A held bin switch could not hold the bench's clocks, so the lane could run at 1.28 Gb/s on
       the half-bin set.
     - critical
     - Bin handshake: ``bin_req`` in, ``bin_ack`` and ``bin`` out. The bench changes its clocks
       only after ``bin_ack``.
     - Byte-lane run (``bin_switch_clocks``, ``bin_switch_errors``, the bench's assertion that
       clocks change only with ``bin_ack``). Logic bench cases ``r4_crossing_request``,
       ``s4_request_in_pass`` and ``l11_request_in_rerun``.
   * - L12
     - A reading dithering on a band edge started passes without end.
     - major
     - The trigger fires only once the reading has passed the committed tag's band edge by 2 LSB.
     - Logic bench cases ``l12_dither_1lsb`` and ``l12_dither_2lsb``. The byte-lane run dithers
       the supply reading on an edge by 1 and 2 LSB.
   * - L13
     - The model's read channel ended at the pad while the lane's eye is at the slicer gates.
     - major
     - The step responses are measured at the slicer gates, through the protection, the matched
       delay and the switch, with both slicers loading.
     - ``lane`` prints ``model_eye_error_pct`` at every corner.
   * - L14
     - Centring on the middle of the passing codes lands 0.22 UI late when code 0 sits on the eye
       centre.
     - major
     - The sample point is the right edge of the first eye less half the width of the next eye.
     - Logic bench cases ``l14_code0_at_centre`` and ``l14_code0_early``; ``timing_margin_ui``
       at every corner; lane ``read_sample_offset_ui`` with ``read_setup_ps`` and
       ``read_hold_ps``.
   * - L15
     - The CI budget left out the lane's own block runs and the cost of static delay codes.
     - major
     - Budget of 300 CPU minutes and 60 minutes of wall time.
     - ``blocks`` prints ``blocks_cpu_min``. CI CPU and wall time in each closing note.
   * - L16
     - The read-gate flight time cannot be measured below one word: ``arm``, ``cmd_rd`` and the
       bank reads all move on the word clock, so an arm sweep only brackets the flight,
       w Tw + CK <= F < (w + 1) Tw + CK. The middle of that bracket armed the gate one word late
       in the half bin for a quarter of the flights.
     - major
     - First the lower end of the bracket was stored (``doc/notes/logic-gate-flight.md``). The arm
       now moves on CK through ``arm_ser`` and the bracket's centre is stored (T8, T12, T13), and
       the rounding is one unit (``phy_pkg::latency_ck``).
     - Logic bench ``gate_flight_sweep`` (50 ps steps over a word in both bins, against the true
       flight), ``gate_rounding`` (the rounding unit alone), ``r6_near_zero_*`` and
       ``r6_near_one_*``.
   * - L17
     - Vref centred on the middle of the passing codes misses the eye in two ways. The half-bin
       eye (673 to 1135 mV at tt) is wider than the ladder (690 to 1097 mV), so every code
       passes and the old rule stopped at the POD midpoint, 4.4 codes low. In the full bin the
       strobe at code 0 samples 37 ps before the eye's centre, where the eye's own centre lies
       two codes above its centre at the widest opening.
     - major
     - A level sweep at the right edge of bit 0's eye, where the ladder sees both edges, gives
       the eye's level. Vref is the middle of the passing codes at the sample point, or the level
       where the ladder sees one edge or none. A converted set takes the level as its Vref
       (``doc/notes/vref-search-floor.md``).
     - Logic bench, every case checks Vref against the eye's centre at the sample point within
       1.5 codes (``failures``).

Review of the trained lane
--------------------------

The lane was read again once it trained itself, with the logic on the model and its codes back in
the transistor lane: a clean clone through CI, the lane's waveforms at the slicer gates and clocks
at tt, ss and ff, the new netlists, the deck cache, the eye measurement and the lane's analysis,
short decks comparing ngspice's instance multiplier with separate copies, and a 40 ns window of
the tt lane with the terminating slices merged and only the probed vectors saved. A reading of
the revised plan added T12 to T16. T8 to T14 were taken up by the read-timing work.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 31

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Benches shared simulation results through a deck cache, so the lane's block decks and a
       fault's reruns printed another bench's figures, and a change outside the cache key reran
       nothing.
     - critical
     - No cache. Every bench simulates every deck whose figure it prints, in its own run folder.
       The lane's block part holds only the decks its one-bit training at the corner's
       temperature needs, so its tables repeat the corner's row and no deck runs at another
       temperature.
     - Every ngspice run prints its CPU seconds in the bench's log (``# deck NAME``).
       ``blocks_cpu_min`` and ``cases_cpu_min`` count what ran. ``tests/test_block_runs.py``
       checks that only ``blocks`` runs the far temperatures.
   * - T2
     - CI could not finish on a 2-core machine inside the 120 minutes a run is given.
     - critical
     - Budget of 170 CPU minutes and 35 minutes of wall time on 8 cores, by T3 to T5.
     - ``/usr/bin/time`` on ``.ci/run`` in each closing note; ``blocks_cpu_min``,
       ``cases_cpu_min`` and ``cpu_s_per_bit`` at every corner.
   * - T3
     - Six of each pin's seven slices share every net but were simulated one by one, and ngspice's
       instance multiplier is not exact through the hierarchy.
     - major
     - ``drv_slice``, ``predrv`` and its gates take a ``copies`` parameter, carried to every
       device's ``m`` and every gate-bus load; ``io_pin`` runs slices 1 to 6 as one instance of
       six copies. The mismatch bench keeps separate copies (``io_pin_slices``)
       (``doc/notes/slice-merge.md``).
     - ``pin`` bench of ``signoff/cases.toml`` at every corner: ``slice_merge_error_ps`` (at most
       0.5 ps) and ``slice_merge_ohm_error`` (at most 0.01 ohm). ``tests/test_pin.py``.
   * - T4
     - The lane kept every node at every timepoint and simulated 45 ns that carry no bit.
     - major
     - ``.save`` of the vectors the analysis reads, and the idle time trimmed to what settling and
       the bank reads need.
     - Lane ``cpu_s_per_bit`` at every corner; timepoints before and after in
       ``doc/notes/lane-cpu-time.md``.
   * - T5
     - The driver's leg-order fault and the slicer's trim fault each reran the whole ``blocks``
       bench at three corners.
     - major
     - The leg-order fault fails ``drv_code_reversals`` (one slice's pull-up and pull-down over
       all 64 codes, monotonic) in the short ``pin`` bench. The trim fault fails
       ``offset_trim_converged`` in the short ``trim`` bench: the slicer's trim sweep on
       transistors at the corner, then the logic's offset step on the model
       (``doc/notes/trim-bench.md``).
     - Faults ``driver_leg_order`` and ``slicer_trim_node`` of ``signoff/cases.toml``, caught
       at every corner in CI.
   * - T6
     - The lane's sample-point figure was taken from the eye's tallest point, a quarter of a UI
       from the centre of its width at tt and ff.
     - major
     - The eye measurement reports the centre of its width as its phase. The lane prints each
       slicer's offset from that centre and its distances to the eye's edges.
     - ``tests/test_eye.py`` (asymmetric eye). Lane ``read_sample_offset_ui``,
       ``read_fall_offset_ui``, ``read_setup_ps``, ``read_hold_ps``, ``read_fall_setup_ps`` and
       ``read_fall_hold_ps`` at every corner.
   * - T7
     - Design notes read as run reports.
     - minor
     - One failure or decision a note, with its cause, its fix and the figures and run behind them.
     - ``doc/notes/``.
   * - T8
     - The read-gate flight is a word-clock grid value, stored as the bracket's lower end.
     - major
     - ``phy_ctrl`` presents the arm as a 4-bit word, one bit a CK cycle, and ``arm_ser``
       (transistors) retimes it on CK. The gate step sweeps the arm one full-bin CK at a time
       (``doc/notes/logic-gate-arm-ck.md``, ``doc/notes/arm-ser.md``).
     - Logic bench cases ``gate_example_2800``, ``gate_flights_full``, ``gate_flights_half`` and
       ``gate_flight_sweep`` (50 ps steps over a word in both bins, every rounding and arm
       placement against the true flight). ``cases``: ``gate_arm_errors``,
       ``gate_gapped_errors`` and ``arm_ser_step_errors`` at every corner.
   * - T9
     - Calibration mode sees about one trim code more offset than read mode.
     - major
     - The + gate calibrates through a section of its own from ``inn``, and every input section
       carries one switch pair, so calibration sees the read offset within 0.13 of a trim step.
       The trim step reads 16 decisions at each code of the flip and keeps the code nearer zero
       offset (``doc/notes/slicer-calibration-offset.md``, ``doc/notes/trim-upper-code.md``).
     - ``mismatch``: ``offset_mv`` with ``offset_upper_mv`` and ``offset_nearer_mv`` beside it.
       ``trim`` bench at every corner and its fault. ``slicer_cm_errors`` with each slicer
       trimmed at its common mode first (``doc/notes/slicer-cm-trimmed.md``).
   * - T10
     - The strobe path is about sixteen FO4 delays long at ss, so the code-0 clock comes after the
       data centre.
     - major
     - The receiver, path gate, line stage 0 and buffer sized again as one path: 548 to 506 ps at
       ss (``doc/notes/dqs-insertion.md``). Not enough: ``code0_early_ps`` is still -21.6 ps at
       ss, with three attempts recorded in ``doc/notes/code0-early.md``.
     - ``cases``: ``code0_early_ps`` at every corner (listed in ``signoff/pending`` at ss);
       ``blocks``: ``dqs_insertion_ps`` and the DQS step rows; crossed corners by
       ``python3 -m kabdq.crossed``.
   * - T11
     - The falling strobe reaches its slicer about 72 ps late.
     - major
     - The receiver's fixed reference moves to the strobe's own midpoint after the channel
       (75.8 % of VDDQ), and a duty-cycle corrector in ``dqs_buf`` (4-bit cmim loads on either
       clock) is trained by the logic on the rise and fall slicers' eye edges. The tables'
       ``rx_dcd_ps`` comes from a DQS that crossed the channel (``doc/notes/dqs-dcc.md``,
       ``doc/notes/strobe-dcc.md``).
     - Lane rows ``read_strobe_dcd_ps`` (within 25 ps), ``read_sample_offset_ui`` and
       ``read_fall_offset_ui`` (within 0.1 UI) at every corner; ``dqs_vref_skew_ps``.
   * - T12
     - A flight stored at the bracket's end lies on the CK grid and rounds to itself.
     - major
     - The bracket's centre is stored (2.8 ns gives 2344 ps, 2 and 1 cycles), and reads arm one
       full-bin CK before the preamble.
     - Logic bench ``gate_example_2800`` and ``gate_flight_sweep``; the fault ``gate_rounding``
       fails ``logic_failures``.
   * - T13
     - An arm serialiser on CK would step and delay twice as much in the half bin.
     - critical
     - ``arm_ser`` retimes on CK's falling edge with ``arm_half``, so it steps 1562.5 ps in both
       bins. Its latency (3 CK of the bin in force) stays out of the stored flight.
     - Logic bench ``t13_half_rerun_switch`` and ``gate_flights_half``; ``arm_ser_step_errors``
       in both bins at every corner.
   * - T14
     - Training the strobe reference moves the preamble edge the gate was trained on.
     - major
     - The reference is fixed and the strobe is evened behind the gate, in the slicer clock
       buffer, so the edge the gate sees does not move when the DCC is trained.
     - Lane ``read_strobe_dcd_ps`` and the gate cases. The receiver is benched to 0.95 V of
       common mode while its reference lies at 0.956 V at ff (listed in ``signoff/pending``).
   * - T15
     - Merging, ``.save`` and the idle time reach about 8 CPU s a bit, not 6.
     - critical
     - Lane at most 8 CPU s a bit, the sources' breakpoints and step settings examined against the
       unchanged deck for anything beyond.
     - Lane ``cpu_s_per_bit`` at every corner; ``doc/notes/lane-cpu-time.md``.
   * - T16
     - The CI budget did not add up, and no lever brought ``cases`` down.
     - major
     - Lane at most 8 CPU s a bit, ``blocks`` and ``cases`` at most 8 CPU minutes a corner each,
       the trim fault on the short ``trim`` bench.
     - ``blocks_cpu_min`` and ``cases_cpu_min`` at every corner; ``/usr/bin/time`` on ``.ci/run``.
   * - T17
     - Outside ring mode the gate's ring input followed clk_r, so a held-code step reached 33.5 ps
       at ss.
     - major
     - A pass gate holds that input high outside ring mode.
     - ``dqs_held_step_ps`` at ss in ``cases``.
