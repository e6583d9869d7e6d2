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
       delay against the direct measurement at every corner. The logic bench case (1.05 ns
       range, 0.2 ns insertion) and the model ramp come with the logic and the model.
   * - R2
     - Moving the DQS delay by half the UI difference at a bin switch samples on a data edge at
       ss (1172 ps + 391 ps is exactly a half-bin transition).
     - critical
     - The sample point is stored as a strobe-to-sample time with its bit index k, and the
       other bin's target is (k' + 1/2) UI of that bin with the word alignment moved by k' - k. An
       out-of-range conversion is a counted failure.
     - Comes with the logic (bench cases with k = 0 and k = 1 and a switch both ways) and the
       model ramp (``bin_switch_errors``).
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
     - Comes with the logic and the model ramp (bin switches right after each crossing and inside
       each pass, a dithering supply reading).
   * - R5
     - The ZQ comparator is untrimmed and works at VDDQ/2. A 3 sigma offset moves the pull-up by
       11 %, so at ff both driver and termination leave their rows.
     - major
     - Each ZQ search runs with the comparator inputs straight and swapped and takes the mean
       code. The comparator is sized for 0.55 to 0.65 V.
     - Comes with ``zq_cal`` and the ``mismatch`` bench (``drv_pu_ohm_mismatch``,
       ``drv_pd_ohm_mismatch``, ``odt_ohm_mismatch``).
   * - R6
     - The read gate has no margin against a one-cycle preamble on a word-clock grid. A flight
       time of 3.14 ns clips bit 0, one of 3.10 ns opens on the falling slope.
     - major
     - Arm at least a word-clock cycle early while DQS idles high, and open through a latch that
       is transparent only while DQS is low. A DQS-domain counter closes the gate after the
       burst's last falling edge.
     - ``cases`` prints ``gate_arm_errors``, the preamble with the arm time swept over one word
       cycle, at every corner. The model's latency sweep and the logic's fractional flight-time
       cases come with those parts.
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
     - Comes with the model and the budget script (a known-answer test that fails when a term is
       dropped, and ``timing_margin_ui`` at ss).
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
     - ``lane`` prints ``cpu_s_per_bit``: about 21 CPU s a bit at tt on the first cut, ten times
       the plan's figure, so CI takes about an hour. Listed in ``signoff/pending``. CI wall time
       is recorded with each landing.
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
     - Comes with the logic's scheduler and the model ramp. Listed in ``signoff/pending``.
