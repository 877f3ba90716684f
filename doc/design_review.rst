Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each finding below was worked as a concrete failing case and the plan was changed before any block was designed. A second reading of the plan added the cases C1 and C2. The third round (E1 to E8) read the signed-off macro and the plan for the periphery's second pass. The last column names the test or run that covers each fix, and the README's results table names the runs that have been made so far.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With its stored 0 tied straight to VSS, the replica cell shows no read bump and draws up to 1.5 times a data cell's current at sf or ss, so one step after the replica passes a data column has only 80 to 100 mV.
     - Serious
     - The replica cell holds its 0 through its own pull-down (QB tied to VDD), a dummy write driver loads the replica bitlines, and the replica amplifier's offset is 120 to 150 mV.
     - The split bench prints ``replica_split_mv`` beside ``split_mv`` at every corner and both temperature ends (row ``bitline_split``).
   * - R2
     - A mismatch row with no corners runs at tt only, so the read SNM was never sampled at fs, 85 C.
     - Serious
     - Both read SNM rows name all five corners.
     - ``signoff run`` of ``read_snm_mean``, ``read_snm_sigma`` and the goal ``read_snm_4sigma``.
   * - R3
     - A clock edge through an ``adc_bridge`` unknown band fires a Verilog negedge twice, so calibration steps two codes at a time and locks the wrong code.
     - Serious
     - Every bridge into the logic switches at VDD/2 with no unknown band, and the macro bench prints the lock code and the calibration cycles.
     - The macro bench counts a calibration whose cycle count differs from the logic's own (lock code plus 2) as 256 errors. ``benches/cosim.sp`` and the Icarus testbench check the same count.
   * - R4
     - A strong pull-up sets the plain cell's critical charge (3.6 uA for each fC at the strike's peak), so the ratio and the absolute target could not both be met.
     - Serious
     - Pull-up restoring current of 20 to 30 uA at tt, 12 fF or more of MIM a cell, and pitch grows before the pull-up does.
     - The qcrit and qcrit_ratio benches at every corner of their rows.
   * - R5
     - The ratio row was run at tt only, while ff with low capacitance is its worst case.
     - Serious
     - The ratio row runs at all five process corners at 1.8 V and 27 C.
     - The qcrit_ratio bench at every corner.
   * - R6
     - A read that leaves Q unchanged gives a measure no crossing, which keeps its old value.
     - Moderate
     - Every read of the macro bench returns the complement of the Q already shown, and the bench prints how many reads it timed.
     - The macro bench, whose ``reads_timed`` must equal ``reads_planned`` (32). The schedule is checked by ``tests/test_gen_benches.py``.
   * - R7
     - The code wrapped from 15 to 0, and a raised FAIL reached no row.
     - Moderate
     - The code saturates at 15 with FAIL raised, FAIL counts as 256 errors in the macro bench and voids the split bench's run.
     - The Icarus testbench (pass at 0, first pass at 15, no pass, reset after lock) and the macro and split benches.
   * - R8
     - A read SNM sigma far below the 173.75 mV bound looks to signoff like a missing unit prefix.
     - Moderate
     - ``as_printed = ["read_snm_mv"]`` on the snm bench.
     - ``signoff run`` of ``read_snm_sigma``.
   * - R9
     - A 100 ps delay step adds about 240 mV of split, so calibration would lock at code 1 or 2 everywhere.
     - Moderate
     - A step of about 40 ps, code 0 ahead of the far-end wordline, a typical lock code of 4 to 10.
     - The macro and split benches print the lock code at every corner, and ``benches/delay.sp`` prints the step (the project's row ``delay_step``, 35 to 50 ps at tt).
   * - R10
     - The macro bench could take 15 minutes a corner, and CI over an hour.
     - Moderate
     - Decks save only what they measure, the macro bench is timed on a short slice first, and planted faults aim at short benches.
     - The README records the macro bench's CPU time and the CI wall time.
   * - C1
     - A decoder that aliases words (address 2 raising row 0, or rows 0 and 2) passes the checkerboard, because aliased words hold the same data in both passes.
     - Serious
     - The macro bench samples all 16 wordlines in the middle of every cycle and counts an error for each wordline that is high when it should not be, or low when it should be.
     - The macro bench (``errors``).
   * - C2
     - No bench checks the sense amplifier offset that the 100 mV split relies on. A 40 mV sigma would leave about 18% of macros with a bad column, and the replica's own offset can lock the code early.
     - Serious
     - A fixed-seed mismatch bench for palcap_sense and palcap_sense_replica at 1.45 V, with rows on the data amplifier's offset sigma and the replica's skew.
     - The offset bench (rows ``sense_offset_sigma`` and ``replica_skew`` of the project's configuration).

Review of the landed macro and the drawn core
---------------------------------------------

Once the whole macro worked in schematic at every corner, the macro as built and the plan for the drawn core were read again. The findings M1 to M5 come from the landed netlists and their CI run, and D1 and D2 from the plan for the layout and the run time.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A clean-clone CI run took 83 minutes of wall time and 547 minutes of CPU, 96% of it in the fifteen whole-macro runs, so CI would not land on a 2-core machine. The bridges of the logic cut ngspice's truncation-error tolerance from 7 to 1, and restoring it moved the lock code at ss, ff, sf and fs.
     - Serious
     - The solver settings stay strict. The macro and split benches start their pattern in the cycle after READY, the macro's inverse pass alternates writes and reads and carries the power window, and each run stops after its last access.
     - Macro and split runs before and after the change at every corner, with equal lock codes and calibration cycles (README, Run time). ``make test`` prints its wall and CPU time.
   * - M2
     - The lock pairs ss with high MIM capacitance, so a weak cell with a thin capacitor (ss with low capacitance, 1.45 V, 85 C) was run by no row.
     - Moderate
     - ``make crossings`` runs the block benches at that corner and at the other crossings that the ranges allow.
     - ``make crossings`` (README, Crossings).
   * - M3
     - The replica's sense nodes trail its bitlines through the 1 um pass devices, so calibration locks with 400 to 830 mV on the bitlines, and no bench showed the split that the data amplifiers decide on.
     - Moderate
     - The split bench prints the split on the data amplifiers' sense nodes and on the replica's beside the bitline splits. The lag is explained in the README.
     - The split bench (``sense_split_mv``, ``replica_sense_mv``) at every corner and both temperature ends.
   * - M4
     - ``cells/palcap_delay.spice`` and ``cells/palcap_decoder.spice`` came from a script that was not committed.
     - Moderate
     - ``scripts/gen_cells.py`` writes both, and ``make cells`` fails when a committed file differs from it.
     - ``tests/test_gen_cells.py`` and ``make cells`` in ``make test``.
   * - M5
     - The supply power was 330 uW against 400 uW at tt in schematic, and the extracted bitlines and plates add to it.
     - Watch
     - The macro simulates the extracted array.
     - The row ``power`` in ``signoff run signoff/palcap.toml``.
   * - D1
     - The drawn cells are checked as top cells, so a cell whose taps sit only in the array fails Magic's nwell.4 and LVS finds floating bodies, and an array schematic that instantiates palcap_row from another file cannot be matched.
     - Serious
     - Each drawn cell ties its own wells, and ``cells/palcap_array.spice`` defines palcap_row itself.
     - ``signoff run signoff/palcap_array.toml`` (drc, lvs, pex).
   * - D2
     - Even with the pattern started at READY, the whole-macro runs left too little of CI's CPU for the extracted array, the faults and the model, and the run-time settings that helped moved the lock code.
     - Serious
     - The runs end at their last access, the power cycles sit in the inverse pass, and the split is read right after READY. Planted faults aim at short benches.
     - ``make test`` prints its wall and CPU time, recorded in the README.
   * - D3
     - An access equation that adds the wordline delay to the delay line's was 31% high against the transistors at tt, because the delay line starts from CLK beside the wordline. A model of the bitline split alone locked about two codes early, because the replica's sense nodes trail its bitlines.
     - Serious
     - The model's access is the delay line at the locked code plus DLY to SAE plus SAE to Q. The wordline's arrival and the sense-node lag enter only the calibration, each taken from a deck of the model bench.
     - The row ``model_access`` at tt in ``signoff run signoff/palcap.toml``.
   * - D4
     - The model takes its parameters from the same blocks as the transistors, so a faulted block leaves ``model_access`` met, and a fault in the cell's schematic moves nothing once the cell is extracted.
     - Serious
     - The project's row ``model_lock_code`` holds the model's lock code to 2 through 12 at every corner. The planted fault ``delay_input_long`` lengthens the delay line's common input stages, so code 0 fires after the replica passes and the lock code drops out of that range. The layout fault is aimed at LVS.
     - The faults check of ``signoff run signoff/palcap.toml``.
   * - D5
     - The model bench runs at tt for ``model_access``, and signoff empties each run's folder, so a sweep would have used tt's parameters at other corners or read another run's results.
     - Moderate
     - The rows ``model_lock_code`` and ``model_upset_check`` run the model bench at all five corners, with its whole-macro reference at tt only. ``make sweep`` runs the bench's own block decks at every point that it sweeps.
     - The model bench at every corner in ``signoff run signoff/palcap.toml``, and ``make sweep``.
   * - E1
     - With the clock stopped at ff, 1.95 V and 85 C, the macro drew 8.71 uA, of which the array gave 3.6 nA, because the periphery's minimum-length PMOS leak 76 nA/um there.
     - Serious (stretch row)
     - Every PMOS that is off in hold, in either hold state, is drawn at 0.25 um or longer, and the timed ones are widened to keep their edges.
     - The stretch row ``hold_leakage`` at ff, whose leak bench prints the array's and the periphery's currents.
   * - E2
     - The delay line rippled through about 41 inverters on both clock edges of every cycle, writes included, and 69% of a macro run's accepted time points fell while one of its nodes was mid-swing.
     - Serious (run time)
     - The delay line starts only in a read, from the read term, and its steps return to rest together. The steps above the selected code never switch. The leak bench starts from explicit initial conditions.
     - A macro run's time points and CPU at tt and ss, before and after, in the README. ``make test`` prints its CPU time.
   * - E3
     - A read held its wordline for the whole high phase, so one bitline of every column fell to VSS.
     - Moderate
     - A read's wordline ends at DLY (see E5).
     - The row ``power`` at tt, with the power by block before and after in the datasheet.
   * - E4
     - The read term was CAL or not WE, without EN, and the delay line ran in every cycle, so an idle cycle fired SAE with no wordline and Q could change.
     - Serious
     - One read term, CAL or (EN and not WE), starts the delay line, gates SAE and ends the read wordline.
     - The macro bench holds an idle cycle between two timed reads and counts a changed Q, and an SAE in any write or idle cycle, as errors (rows ``function_tt`` and ``function``).
   * - E5
     - A wordline-off taken from SAE passes about six more stages, in which a bitline falls another volt.
     - Moderate
     - DLY ends the access term ahead of WLEN's driver, on a path parallel to the SAE driver. Writes keep the whole high phase.
     - The project's rows ``wordline_hold`` (the wordline above 90% of VDD when SAE passes 90%) and ``precharge_gap`` (the wordline under 10% before PRE_N falls to 90%) on the macro bench at every corner, and the read plots at ss and ff in the datasheet.
   * - E6
     - Wordline drivers, chain, SAE and WLEN pull-ups planned at 0.18 um would still leak about 0.62 uA.
     - Moderate
     - These pull-ups are drawn at 0.25 um with the width that holds each edge.
     - The leak bench at ff.
   * - E7
     - The leak bench measured one hold state, with the output latches left where the operating point put them.
     - Moderate
     - The leak bench holds the macro at code 10 in two complementary states of the inputs, stored data and Q, checks each state, and gives the larger current.
     - The leak bench at ff (``idle_a_ua``, ``idle_b_ua``, ``wrong_a``, ``wrong_b``).
   * - E8
     - The highest lock code sat at ff and the second pass adds delay to the wordline's path there, with two codes left under the model row's 12.
     - Moderate
     - The pull-ups on the wordline's path are widened with their length, and the delay line's input section keeps code 0's latency.
     - The macro bench's lock code at every corner and the project's row ``model_lock_code``.

Fourth round: verification cost
-------------------------------

The second pass's landing was read again with a clean-clone CI run of commit 2c2571b and the datasheet's read waveforms, and the plan for the third pass was read by one reviewer who had the specification, the plan, the netlists and the waveforms. The findings F4, F5 and F7 concern the verification and are worked here; F1 to F3 and F6 concern the third pass on the periphery and are worked with it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F4
     - Trapezoidal integration with xtrtol = 2 cut a macro run at tt from 2,188 to 1,248 s, but with only the macro and split runs changed and the leak bench fixed, ``make test`` would still take about 200 min of CPU against 180, and the setting counts only where every bench and corner reproduces the strict run. Stopping the split bench at its first read would drop the read that gives each column its other polarity.
     - Serious (run time)
     - The split bench keeps both reads. The solver setting is compared with the strict gear run in every row at every corner of both configurations, and the fastest one that agrees is kept. The model's whole-macro reference is shortened to two writes and one read of each word, and no planted fault reruns it. The budget stays at 180 min.
     - ``scripts/compare_settings.py`` and the comparison table in the verification notes; ``make test`` prints its CPU and wall time, and ``scripts/run_costs.py`` gives each bench's time.
   * - F5
     - With CLK high after a read, about 85 um of 0.15 um PMOS in the control block, latches, amplifiers and delay line are off with full VDD across them, 3 to 6.5 uA at ff, and the bench had never taken the clock stopped low as the hold state.
     - Serious (stretch row)
     - Hold is the clock stopped low with no access under way, and the datasheet says so. The leak bench also prints the current with the clock stopped high after a read, as information.
     - The leak bench at ff in three clock-low states (``state1_total_ua`` to ``state3_total_ua``, ``idle_ua``), with ``high_clock_ua`` printed.
   * - F7
     - At ff the leak bench took 16 min of CPU in CI (gmin and source stepping, then a first operating point with 0.87 A of supply current) before its transient settled, and a bistable node left to that search can settle in either state.
     - Moderate
     - Each of the three states starts from initial conditions on every latch and storage node, with ``uic``, so no operating point is searched for. A node that ends on the other side of VDD/2 from where it was set is an error.
     - The leak bench at ff, with its CPU in the bench table; the hold-state tests in ``tests/test_gen_benches.py``.

Fourth round: the periphery's third pass
----------------------------------------

The same reviewer's findings F1 to F3 and F6 concern the third pass on the periphery. The runs that cover them are those of the third pass's landing, named in the README's results table and the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A read wordline that falls well before SAE freezes the bitline split early, while the sense nodes regain only part of their lag by sharing charge with the bitline, so the replica sees less split at the same SAE time and the lock codes rise by 2 to 4 steps, to 10 to 12 at ss and ff.
     - Serious
     - The wordline's stop starts from the first stage of SAE's own path and holds until the clock falls, so the far-end wordline falls just after SAE passes 90% of VDD. A lower bound (``wordline_hold``) and an upper bound (``wordline_fall``, 200 ps) bracket the fall, and the lock code gets a row of its own (``lock_code``, 1 to 12).
     - The macro bench at every corner: ``wordline_hold``, ``wordline_fall``, ``lock_code``; the split bench's lock codes at both temperature ends. ``wordline_fall`` is missed at the slow corners and stands in ``signoff/pending``.
   * - F2
     - Delaying the amplifiers' tails until the sense nodes are isolated would change the replica's skew, which comes from its unequal channels with the bitlines attached, in size and perhaps in sign, so calibration could lock where a data column has under 100 mV or at code 0.
     - Serious
     - The tails keep SAE. The pass devices take ISO, which the control block raises from the same stage as SAE in a read and holds high in writes and idle cycles. The 180 to 200 mV dip of the high bitline at SAE, common to both bitlines, stays.
     - ``replica_skew`` and ``sense_offset_sigma`` in the offset bench at every corner, ``bitline_split`` in the split bench, and the macro bench's ``sense_write_drop`` and ``sense_start_split``.
   * - F3
     - The power target of 330 uW could not be reached as planned: precharge costs 84 uW at tt, about evenly from writes and reads, a shorter read swing saves tens of microwatts at most at tt, and the amplifiers' output stages switch on every read of the power window.
     - Serious
     - The target is at most 340 uW at tt with 320 aimed, set from the power-by-block table before and after: amplifiers isolated in writes, smaller delay-line step devices and the control block's drivers at 0.18 um in place of widened 0.25 um devices.
     - The row ``power`` and the power-by-block table in the datasheet. The 340 uW target is missed and stands in ``signoff/pending``.
   * - F6
     - In the read at ss the far-end wordline fell about 0.8 ns after SAE and the read bitline ended at 0.05 V (0.35 V at ff), because its off path ran through the access NOR with a minimum pull-down, the WLEN NAND, two driver stages and the row driver, against three stages to SAE.
     - Moderate
     - As F1. DLY no longer reaches the access term, and the stop acts on the wordline enable's last but one stage.
     - The datasheet's reads at ss and ff, with the wordline, SAE and both bitlines; ``wordline_fall`` at every corner.
