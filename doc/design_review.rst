Design review
=============

We keep every fault that a review found with the fix and the test or run that covers it. Faults of the
plan quote the figures of the plan's own review.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Magic's ``ext2spice extresist on`` netlist wrote each net's whole C-only total to VNB on its
       pieces and kept the couplings as well. o2bb2ai_1 came to 7.66 fF against 4.30 fF, its Y net
       61 % high, so every table was biased slow.
     - high
     - Couplings keep their C-only values between the nets' anchor nodes, and only a net's capacitance
       to VNB is spread over its pieces. Each net pair is checked against the C-only extraction to 1 %.
     - ``tests/test_extract.py``: every cell passes the per-pair check, Magic's own netlist fails it
       (Y 1.61 times), a net scaled by 1.0101, 2 or 0.5 fails and by 1.0099 passes.
   * - R2
     - Results were cached on the deck's text alone, so after a planted fault, a new band or a new
       extraction the old results came back.
     - high
     - The cache key covers the run's own files, the bytes of every file it reads and the tool's version,
       and is computed again after the run. The run folder keeps the raw output, which is parsed and
       checked on every use.
     - ``tests/test_jobs.py``: a changed capacitor in the included netlist, a changed deck and a changed
       tool version each rerun the job. The sign-off tool runs each planted fault in a copy of the
       project with its prebuilt ``build/``, reduces again there, and the comparison's runs see the new
       netlist (the faults check of ``signoff run`` in ``make test``).
   * - R3
     - One transient costs 0.44 s on the full fa_2 and model loading 4.6 s a deck, so the CI sample came
       to about 86 core-minutes.
     - high
     - CI builds the sample that ``ci/sample.toml`` names. The whole sweep runs in ``make library``.
     - Costs and CI wall times of the first cells, on this machine and under ``taskset -c 0,1``, are in
       the report on the first cells. The fa_2 budget is measured when fa_2 is built (issue 4).
   * - R4
     - Reduction, interpolation and time step could each use the whole 5 % or 2 ps, and the unseen points
       ran on the reduced netlist.
     - high
     - Design targets of 2 %, 2.5 % and 0.5 % (with their ps parts), unseen points on the full netlist.
     - The time-step part is covered: every deck reruns its five half-step points and fails beyond 0.5 %
       or 0.2 ps. ``axcorner compare`` reports reduction against both bounds (``make compare`` in CI,
       ``make library`` on every grid point). The unseen points are issue 4, on the pending list.
   * - R5
     - A missed unseen point was absorbed into the grid by refinement at its own midpoint.
     - high
     - Refinement probes interval centres and inserts points at thirds; the unseen set is fixed.
     - Not covered yet: grid refinement and unseen points are issue 4 (pending list).
   * - R6
     - Refinement in CI made the fa_2 deck a serial chain of about 49 minutes.
     - high
     - Refinement runs only in ``make library`` and its grids are committed.
     - Not covered yet: issue 4 (pending list). CI never refines.
   * - R7
     - Listing corners failed on the installed kit's io and SRAM files, so no run could start.
     - medium
     - sky130_fd_sc_hd files are read strictly, others from their own conditions or listed as not read.
     - ``tests/test_corners.py``: 16 hd corners on this kit, a garbled hd name and an hd copy with a
       changed voltage fail, and every file of another library is read or listed as not read with its
       reason.
   * - R8
     - The previous point's stop, four times on retry, simulated 1.85 to 4 times what the outputs needed,
       and a 10 ps step moved a slew by 2.3 ps.
     - medium
     - The step follows the point's own time scale, the stop is estimated from neighbouring points, and a
       half-step rerun on a sample bounds the step error.
     - Every deck reports its summed stop over summed settle time; the first cells' decks come to 1.09
       to 1.26 (report on the first cells). The fa_2 figure waits for fa_2 (issue 4).
   * - R9
     - The slow rule is never reached on cells, so a slow rule written with gamma_N would pass, and in SPEF
       mode a node with gamma = 0 would divide 0 by 0.
     - medium
     - A slow-node star case, a fault using gamma_N, other nets' nodes fixed in SPEF mode, no conductance
       fill-in at gamma = 0.
     - ``tests/test_ticer.py`` covers a gamma = 0 node (C1 C2 / (C1 + C2), no resistor), SPEF mode, and
       the slow-node star held by 1 Mohm, by a hand calculation and in ngspice at 100 GHz
       (``test_slow_node_star_is_the_series_capacitance``). The fault ``slow_rule_gamma`` of
       ``signoff/axcorner.toml`` fails that test.
   * - R10
     - fa_2's SUM and COUT have different load indices, and the cell's first table gave SUM the wrong
       grid.
     - low
     - The grid is read per output pin.
     - ``tests/test_header.py`` reads fa_2's SUM and COUT grids apart, ``tests/test_liberty.py`` writes
       each pin's own ``index_2`` and ``max_capacitance``. fa_2 itself is issue 4.
   * - R11
     - A band wider than every time constant still changed the netlist, because zero-valued and parallel
       elements were dropped or merged.
     - low
     - Untouched original elements are copied as written.
     - ``tests/test_ticer.py`` on a case with a zero capacitor and parallel resistors, and
       ``tests/test_extract.py`` on every extracted cell.

Review of the changes made on the first cells
---------------------------------------------

Building the first cells changed the plan in five places: diffusion is extracted as an ideal
conductor, the reducer's band uses 2 pi f tau, the stop time follows an estimate of the settling time,
pin capacitance has a second simulation, and CI checks the pending list. A reviewer who had only the
requirements, the plan and the changed design worked cases through them on the kit's netlists at
tt, 1.40 V and -40 C and at tt_105C_1v70. That reviewer's runs are not kept, so their figures are left
out below. No fault was found in the extraction or band changes.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - A sweep's first point had one retry from max(200 ps, the previous sweep's first need). fa_2's
       output-fall sweeps from A need several times that at 1.40 V and -40 C, so the first of them fails
       after its retry whatever the deck order.
     - high
     - A sweep's first point may double its stop up to five times (6.4 ns); every other point keeps one
       retry. Every retry counts in the summed stop.
     - ``tests/test_measure.py`` on the stop statistics; fa_2 itself is issue 4.
   * - C2
     - Delay to 90 % through a resistor weights the end of the swing, so its ratio to charge over swing
       follows the shape of C(v), and on correct pins of clkinv_8 and mux2i_4 at 1.40 V and -40 C it fell
       outside the planned 1.25 bound.
     - high
     - The second simulation integrates the current through the driver resistor and must equal the
       Liberty value within 1 %. The delay-equivalent value is reported with no limit.
     - ``tests/test_pincap.py``: 1 % passes at 0.9901 and 1.0099 and fails at 1.0101, 0.9899, 2 and
       0.5; a linear pin in ngspice gives Cin. The first cells agree within 0.61 % at both corners in the
       ``.ci/run`` of commit 4371e6d.
   * - C3
     - The pending check banned a list of keys, and the sign-off tool's own arcs rows were not among them,
       so a listed reduction error at tt_105C_1v70 would have left CI green.
     - high
     - An allow-list: only parts not built yet (``own:`` keys) and cells or corners left out of a library,
       with their measured error, may stand. Every other row fails CI.
     - ``tests/test_cli.py``: arcs, reference, goal, unseen and path rows fail, a left-out row without
       its error fails.
   * - C4
     - Only the first input had the second simulation, so mux2i_4's S and fa_2's CIN were never checked.
     - medium
     - Every input at every corner, each in its first side state.
     - Every ``axcorner run`` and ``validate``; the characterisation fails on a miss.
   * - C5
     - The README disagreed with the changes on the pin-capacitance bound, the resistor check and the
       anchor node.
     - low
     - Each rule is stated once, as built.
     - The README as committed.

Cases of the second review of the plan
--------------------------------------

These cases were found by reading the plan and the specification. Each held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - case
     - what held
     - fix
     - test or run
   * - 1
     - No check saw an open, missing or mis-scaled resistor. One NMOS finger of clkinv_8 cut from Y kept
       the port order, device sizes, net capacitance and truth table.
     - With resistors shorted every net must be one piece and every device terminal on the schematic's
       net; port and gate nets must have resistors; one net per cell is compared with its layout.
     - ``tests/test_extract.py``: an open drain piece, no resistors and a short fail; resistors scaled by
       1e-3 or one net's by 0.5 fail the layout comparison. The extraction of commit 8554323 gives
       clkinv_8 0.96, nand4b_2 1.00 and o2bb2ai_1 0.98 of the calculation.
   * - 2
     - ``axcorner run`` at a user's corner writes a library with no unseen-point comparison at that
       corner.
     - The unseen-point stage will run in ``axcorner run`` at the requested corner, leave out what misses
       and exit non-zero (README, Not built yet).
     - Not built yet: the unseen-point row of the pending list (issue 4).
   * - 3
     - A pin capacitance off by a factor of 2 passed every check, because the sign-off runs drive explicit
       loads.
     - A second simulation charges every input through a resistor and compares the charge with the
       Liberty value.
     - ``tests/test_pincap.py`` and every characterisation run.
   * - 4
     - The f = 4/tau conversion called a node quick up to 2 pi F_HI tau = 25. A T network of 1 kohm,
       1 kohm and 0.2 pF under 0.1 to 10 GHz lost its 1.6 GHz pole, and at 10 GHz the reduced transfer
       admittance was 6.4 times the true one.
     - Quick when 2 pi F_HI tau < 0.1 and slow when 2 pi F_LO tau > 10.
     - ``tests/test_ticer.py``: that T network keeps its node; at 2 pi F_HI tau = 0.099 the node goes and
       ``|y21|`` at F_HI is within 1 %, at 0.101 it stays; the same pair on the slow side.

Stage integrity
---------------

A probe of the landed chain with 38 bad inputs found a path by which an edited netlist reached a
Liberty file with exit 0, and nine more faults. The plan's section on stage integrity answers them, and
its review added the cases S1 to S5. Every case below is a test that failed before the change and
passes after it. The README's table of bad inputs lists them with their messages and exit codes.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - case
     - failing case
     - fix
     - test
   * - 9.1
     - A failed extraction (a kit copy whose schematic has one nfet's W doubled) still overwrote the
       good netlist, and ``reduce`` then ran on it.
     - Outputs are written under unique temporary names and renamed into place after the checks, with
       the manifest last.
     - ``test_failed_extraction_keeps_the_good_netlist``
   * - 9.2
     - clkinv_8's ``C67 A Y`` doubled after extraction went through ``reduce``, ``characterise`` and
       ``liberty`` with exit 0, and pin A moved by 11 %.
     - Every stage reads its inputs under ``build/`` through their manifests, back to the extraction.
     - ``test_doubled_coupling_stops_every_later_stage``
   * - 9.3
     - ``characterise`` in an unextracted build and ``reduce`` on a truncated netlist ended in a Python
       traceback.
     - A missing input names the file and the stage to rerun; netlist and header errors exit 1 with
       their message.
     - ``test_unextracted_build_names_the_file_and_stage``,
       ``test_garbled_netlist_with_a_matching_manifest_names_its_line``
   * - 9.4
     - A truncated characterisation gave a JSON error with no file named.
     - The manifest's digest stops it, and a JSON error names the file.
     - ``test_truncated_characterisation_names_its_file``
   * - 9.5
     - ``--cells sky130_fd_sc_hs__inv_1`` was read as a missing hd cell.
     - A name of another library is refused as such, and a cell with no layout in the kit is refused.
     - README rows run by ``test_readme_command_is_refused``
   * - 9.6
     - An empty library exited 0, and unknown ``--withhold`` names were ignored.
     - Both exit 2.
     - ``test_readme_command_is_refused``, ``test_empty_library_fails``
   * - 9.7
     - The job cache held the parsed result, so a tightened parse limit never reached stored runs.
     - The run folder keeps the raw output and its output files' digests, and the parse runs on every use.
     - ``test_stored_output_is_parsed_again_under_a_tighter_limit``,
       ``test_output_file_edited_after_the_run_runs_again``
   * - 9.8
     - ``nan`` and ``inf`` passed the header reader, the corner conditions and the Liberty tables, and a
       repeated ``AXPOINT`` or ``AXPINCAP`` line overwrote the first.
     - Every number read or written must be finite, and a repeated line fails.
     - ``test_threshold_that_is_not_finite_fails``, ``test_hd_copy_with_conditions_not_finite_fails``,
       ``test_table_value_that_is_not_a_finite_number_fails``, ``test_lines_printed_twice_fails``,
       ``test_line_printed_twice_fails``
   * - 9.9
     - Two runs on one build folder shared temporary names.
     - An exclusive lock on ``build/.lock`` for every writing command, and unique temporary names.
     - ``test_second_writing_command_names_the_holder``
   * - 9.10
     - ``axcorner corners`` printed a Python list.
     - One line per file.
     - ``test_corners_lists_the_kit``
   * - S1
     - After ``reduce --band 1e9:1e11``, ``liberty`` wrote the old band's tables.
     - Each manifest's recorded inputs must equal the present outputs of the stage above.
     - ``test_new_band_stops_liberty_at_characterisation``
   * - S2
     - The sign-off run could pair a library with a newer extraction.
     - The Liberty manifest records each cell's extraction digest, and ``make signoff`` runs
       ``axcorner verify`` first.
     - ``test_library_older_than_its_extraction_stops_signoff``
   * - S3
     - The rule "no manifest, no input" would have stopped the extraction, whose inputs are the kit's.
     - Inputs outside ``build/`` are recorded by path and digest.
     - ``test_manifest_records_outputs_and_kit_inputs``, and the CI sample on a clean build folder
   * - S4
     - A job whose inputs changed during its run stored its output under the old key.
     - The key is computed again after the run, and nothing is stored when it differs.
     - ``test_input_changed_during_the_run_stores_nothing``,
       ``test_second_writing_command_names_the_holder``
   * - S5
     - A half-made ``.venv`` was taken as installed.
     - The install writes ``.venv/installed`` last, and every Python target depends on it.
     - ``test_venv_without_its_stamp_is_installed_again``

A probe of commit 29cd4f9 tried 103 bad inputs as a new user would and found 25 handled wrongly. The
ones below were fixed, each with its test. The rest are listed after the table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - failing case
     - fix
     - test
   * - An extraction and its manifest copied into ``build/reduce/`` were characterised as a reduction.
     - A manifest must be written by the stage of the folder it sits in.
     - ``test_output_copied_into_another_stage_folder_stops``
   * - A stored run's raw output, edited outside axcorner, was parsed into a published table.
     - The run folder keeps the output's digest, and an output that differs is run again.
     - ``test_stored_output_edited_after_the_run_runs_again``
   * - Under a moved kit with an edited schematic, header or model file, later stages ran on, because
       the manifests held the old kit's absolute paths.
     - Kit files are recorded by their path in the kit and compared with the present kit's files.
     - ``test_edited_kit_file_makes_its_stage_stale``, ``test_moved_kit_with_the_same_files_is_accepted``
   * - With ``build/.lock`` deleted outside axcorner, a second writer ran beside the first.
     - The lock is taken on the build folder itself, and ``.lock`` only names the holder.
     - ``test_lock_file_deleted_by_hand_still_keeps_a_second_writer_out``
   * - Manifests with a field of the wrong form, a sign-off configuration or CI sample with a mistyped
       key, and Ctrl-C ended in a traceback.
     - Each is refused with the file and the key named, and an interrupt says so and exits 130.
     - ``test_manifest_of_the_wrong_form_stops``, ``test_verify_of_a_bad_configuration_fails``,
       ``test_bad_ci_sample_names_its_file``, ``test_interrupt_says_so``
   * - A characterisation copied to another corner's folder was refused without its file or stage named.
     - The message names both.
     - ``test_characterisation_of_another_corner_names_its_file``
   * - ``--jobs 0`` or ``-2``, ``--max-degree -1``, ``--build ""`` and a cell named twice were accepted.
     - Each exits 2.
     - README rows run by ``test_readme_command_is_refused``, ``test_empty_build_folder_is_refused``
   * - A 17 V supply (a slip for 1.7) was simulated with no word.
     - A supply outside the 1.28 to 1.95 V of the kit's corners is reported as extrapolated, as a
       temperature outside -40 to 125 C is. It is not refused.
     - ``test_supply_outside_the_kit_corners_is_noted``

Not changed: a command refused for a bad argument still creates the build folder it was given (empty),
because the lock on that folder is taken before the arguments are read.

Review of the stage-integrity and reduction changes
---------------------------------------------------

The changes to the plan made while building stage integrity, the module layout and the reduction checks
were worked through by a reviewer who had only the plan, the list of changes and the code of commit
c8005ae. The list covered kit files recorded by their path in the kit, the lock on the build folder, raw
job output with its digest, ``axcorner verify``, the net-capacitance comparison of ``axcorner compare``,
the supply range and the output ``max_transition``. The reviewer's cases on moved builds, second kit
roots, symlinked build folders, supplies of exactly 1.28 and 1.95 V and mixed grids held, and three
faults were found.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - Under a kit copy whose technology file Magic cannot load, ``axcorner extract`` exited 0: Magic
       exits 0 when its script stops, the previous run's netlists were still in the run folder, and the
       new manifest certified them as made from the copy.
     - high
     - A run first removes its declared outputs and scratch folders, and the Magic script's last line
       (``AXDONE CELL``) must be in its output.
     - ``test_magic_stopped_early_keeps_the_good_netlist``,
       ``test_outputs_of_an_earlier_run_are_removed_first``
   * - D2
     - ``make signoff`` checked the libraries and then ran the sign-off without the lock, so an
       extraction in between paired a library with other netlists.
     - medium
     - ``axcorner verify --run`` runs the sign-off with the build folder still locked.
     - ``test_library_older_than_its_extraction_stops_signoff``
   * - D3
     - CI compared reduced against full only at tt_025C_1v80, never at the corner whose library it
       writes.
     - low
     - ``axcorner ci`` compares at every corner of ``ci/sample.toml``.
     - ``make test``

Review of the cells, the deck split and the unseen points
---------------------------------------------------------

Adding mux2i_4 and nand2_1, splitting large cells' decks, taking the pin charge over longer runs and
the unseen-point stage were worked through by a reviewer who had only the plan, the list of changes and
the code of commit b945268. The deck split held for cells of 1, 4, 5 and 18 arcs and for fa_2's two
grids, and the longer charge runs held on nand2_1 at three corners. That reviewer's runs are not kept,
so their figures are left out below. Six faults were found.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - U1
     - The unseen draw kept clear of interval centres, where bilinear interpolation errs most, and
       passed clkinv_8 at tt_025C_1v80, which misses the bound at the centre of the last slew interval.
     - high
     - Each point lies anywhere from 10 % to 90 % of its interval.
     - ``test_draw_is_fixed_and_stratified``; with it four cells miss at tt_025C_1v80 and two at
       tt_105C_1v70, each listed in ``signoff/pending``.
   * - U2
     - The 3 by 3 set was a separate draw, so a cell could pass the CI set and miss the larger one, and
       ``make library`` ran the larger set after the library was written.
     - high
     - The larger set holds the smaller one, and ``make library`` runs ``axcorner run --unseen all``.
     - ``test_all_holds_the_ci_points``
   * - U3
     - ``axcorner liberty`` wrote a library with no unseen check, mux2i_4 included.
     - medium
     - Each cell's unseen result is a stage output that ``liberty`` requires and ``verify`` follows.
     - ``test_library_needs_the_unseen_points_of_every_cell``,
       ``test_library_refuses_a_pin_left_with_no_arc``
   * - U4
     - With seven cells CI would take longer than the 45 minutes budgeted on 2 cores, by the reviewer's
       estimate from the probe's run times.
     - medium
     - fa_2 and xnor3_1 are in CI. The CI time is measured, and the budget miss stands in ``signoff/pending``.
     - ``signoff/pending``
   * - U5
     - A withheld cell was still characterised, so its failure stopped the run.
     - low
     - Only the kept cells are characterised.
     - ``make test``
   * - U6
     - A short index raised a Python error that named no cell.
     - low
     - The draw checks the index and names the cell, arc and edge.
     - ``test_draw_refuses_a_short_index_or_an_unknown_set``

Review of the grid refinement and the arcs left out alone
----------------------------------------------------------

The refinement stage, the per-arc grids in characterisation, decks and Liberty, the grids file and
leaving out a single arc were reviewed against the issue's requirements and the plan's section on grids
and unseen points. The reviewer got only those and the code, worked the cases through with the
simulators stubbed out, and reported eight faults. Cases that held: a miss in the last slew interval,
the coverage of the second round's probes (386 for nand2_1, recounted set by set), decks whose arcs have
grids of different shapes, a library with different rise and fall grids read back against a plane, and
an unexpected miss stopping ``axcorner ci``.

.. list-table::
   :header-rows: 1
   :widths: 5 45 8 27 15

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - G1
     - ``unseen()`` reused the name of the dict that holds each cell's record for one arc's grid, so
       every ``run``, ``validate`` and ``ci`` stopped with a KeyError.
     - high
     - The loop variable has its own name.
     - the chain fixture of ``tests/test_stages.py``, which runs the unseen stage on two cells
   * - G2
     - No grids file was committed, so CI stopped at its first corner.
     - medium
     - ``grids/sky130_fd_sc_hd.json`` is committed from ``axcorner refine`` at both corners.
     - ``make test``
   * - G3
     - ``--withhold "nand2_1/"`` withheld the whole cell and exited 0.
     - medium
     - An entry with a slash and no title is refused.
     - the Bad inputs row ``--withhold nand2_1/``
   * - G4
     - Leaving out nand2_1's ``A to Y when B``, its pin's only arc, left the function reading A with no
       timing from A, so STA would drop those paths without a warning.
     - medium
     - A cell that would keep no arc from a pin to an output is left out whole.
     - ``test_library_refuses_a_pin_left_with_no_arc``,
       ``test_run_leaves_out_the_cell_when_a_pin_loses_its_last_arc``
   * - G5
     - A withheld arc that passed its unseen points was still left out, and the run exited 0.
     - low
     - The run fails and names the arc, so that its withholding and its row go.
     - ``test_run_fails_on_a_withheld_arc_that_passes``
   * - G6
     - The unseen points were drawn from the written grid, so refining moved them (nand2_1's missed
       slew of 0.9227 ns was no longer tried) and crowded them into refined regions.
     - low
     - They are drawn from the kit's grid of the output, so the set stays fixed. A point can lie near
       a refined grid point, which the README says.
     - ``test_draw_is_fixed_and_stratified``
   * - G7
     - The grids file named a commit with uncommitted changes, left ``--cells`` out of the command and
       did not record the extraction.
     - low
     - The command holds ``--cells``, each cell records its extraction, and the committed file is
       written from a committed tree. The extraction is not compared on reading, because the unseen
       points judge the tables made on any grid.
     - ``test_the_grids_file_reads_back``
   * - G8
     - Four refusal tests of ``tests/test_cli.py`` used the checkout's own build folder and failed
       while another command held its lock.
     - low
     - They use a folder of their own.
     - ``tests/test_cli.py``

Review of the correlation stage
-------------------------------

The correlation stage was reviewed against the issue's requirements with the code and one development
run (a library from an earlier characterisation, its mapped netlist, OpenSTA's output and the path
decks). The reviewer reran one path deck in ngspice (1.6088 ns against OpenSTA's 1.6176 ns) and found
nine faults. Cases that held: the port loads added to the decks match the capacitance that OpenSTA
counted at all 17 gates of the three paths within 0.013 fF, VPB and VNB are tied at every gate, the 50 %
thresholds and the start crossing hold for both edges, the three paths have distinct ends, all 368
report_dcalc arcs agree with our interpolation, and the cache keys of the three jobs cover every file
each reads.

.. list-table::
   :header-rows: 1
   :widths: 5 45 8 27 15

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - K1
     - The CI sample held no buf_1, which the design instantiates, so every correlation would stop in
       Yosys.
     - high
     - buf_1 is one of the library's cells, in the CI sample and the sign-off configuration.
     - ``make test``
   * - K2
     - A library without a cell that the design instantiates failed with "yosys exited 1" only.
     - medium
     - The stage names the missing cells before Yosys runs.
     - ``test_the_design_instantiates_the_cells_that_abc_does_not_choose``
   * - K3
     - A second cell with two outputs (fa_1 beside fa_2) made ABC warn, which fails the mapping.
     - medium
     - Every cell of the library with more than one output is kept from ABC.
     - ``templates/yosys/map.ys.j2``
   * - K4
     - A checkout path holding "error" failed every mapping, because the log check matched any line.
     - low
     - Only Yosys's and ABC's own warning and error lines count.
     - ``test_a_folder_named_error_is_no_warning``, ``test_a_warning_in_the_yosys_log_fails``
   * - K5
     - The side state took the first arc within 0.5 % of the gate's delay. fa_2's A to COUT arcs differ
       by 0.03 %, so the wrong when could be set.
     - low
     - The closest delay wins, then the closest slew.
     - ``test_sensitise_sets_the_side_inputs_of_the_timed_when``
   * - K6
     - Two of o2bb2ai_1's groups hold the same four delay entries around some points, and differ in
       transition, so the first group was taken.
     - low
     - The transition table's four entries must match as well.
     - ``test_entries_that_no_group_holds_fail``
   * - K7
     - An end that dips and recovers passed as a timed rise.
     - low
     - The end must start within 1 % of the other rail.
     - ``test_a_missing_or_unsettled_path_time_fails``
   * - K8
     - A report_dcalc section missing from OpenSTA's output passed unnoticed.
     - low
     - OpenSTA prints its count of sections, and the two counts must agree.
     - ``test_a_count_of_sections_other_than_openstas_fails``
   * - K9
     - The worst-path function had a test and no caller.
     - low
     - The report names the path with the largest error through it.
     - ``test_the_worst_path_is_picked_in_either_order``

Review of the step and stop rules
---------------------------------

Four method changes departed from the plan's rules for decks: the step is halved under an input ramp
more than four times the neighbouring transition, a neighbour's need is scaled by at most four times,
an unseen point's stop comes from its table, and unseen and comparison decks are split. A reviewer
worked them through with the runs in the build folder and one small deck. Cases that held: mux2i_4 at
0.65 ns and 0.5 fF is within 0.011 ps of a 0.25 ps step, nand2_1 at 1.5 ns and 0.5 fF within 0.02 ps;
no capped point fails after its retries; over 6622 points at tt_105C_1v70 the table's stop lies between
0.91 and 1.64 times the settle time; split and whole decks agree within 0.001 ps in comparison and
0.018 ps in unseen transitions.

.. list-table::
   :header-rows: 1
   :widths: 5 45 8 27 15

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - T1
     - Every split deck reruns its first arc's corners with half the step, so comparison and unseen
       points carry about a fifth more transients (444 reruns for 2016 comparison points at
       tt_025C_1v80, against 160 before the split).
     - medium
     - Not changed. The reruns are checked like any other, so they widen the half-step sample. Their
       cost is part of the CI time that ``signoff/pending`` lists.
     - ``own:build:ci-time``
   * - T2
     - The slow-ramp test uses the neighbour's transition. On xnor3_1 C to X when A&B, falling, at
       0.122 ns and 0.5 fF the ramp is 4.21 times the point's own transition but 3.96 times the
       neighbour's, so the step is not halved. The delay there is 190 ps, so the miss is far inside
       0.95 ps.
     - low
     - Not changed. A rerun on the point's own transition is left for a case that matters.
     - none
   * - T3
     - The half-step difference is about three quarters of the step error (0.32 ps against 0.41 ps at
       11 ps in the step study), so a point that passes at 0.2 ps can be 0.25 to 0.35 ps off.
     - low
     - Not changed. This is the plan's rule as written.
     - ``reports/step-study.md``
   * - T4
     - The reason given for the ratio cap named loads where the comparison sample's corners lie 150
       slews apart, and the README said every deck reruns five points.
     - low
     - Both texts are corrected.
     - none

Band conversion
---------------

The reducer's band rule was held against the specification's conversion, f = 4/tau, and one fault was
found. It withdraws the fix of case 4 of the second review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - B1
     - A node was quick when 2 pi F_HI tau < 0.1 and slow when 2 pi F_LO tau > 10, so ``--band`` meant
       another band than the specification's. Its quick limit on tau lay 251 times and its slow limit 2.5
       times below the specification's. Under ``--band 1e8:1e10`` the T network of 1 kohm, 1 kohm and 0.2 pF (tau = 100 ps)
       kept its node, which the specification eliminates, and under ``--band 5e8:5e11`` the slow-node
       star (tau = 4 ns) lost its node, which the specification keeps. The default band of 10 MHz to
       100 GHz had been chosen for the old rule.
     - medium
     - A node is quick when tau < 4/F_HI and slow when tau > 4/F_LO. The T network's lost pole is the
       conversion's known limit, with its ngspice figures in the reduction report. The default band is
       10 MHz to 10 THz, chosen from T networks at the fastest ramp and a band study on the cells, whose
       reduced element lists are the same as before.
     - ``tests/test_ticer.py``: ``test_quick_limit`` and ``test_slow_limit`` at 0.99 and 1.01 of 4/F,
       ``test_t_network_loses_its_pole_under_a_band_to_10_ghz``, ``test_pole_inside_band_is_kept``,
       ``test_garbled_band_fails`` and ``test_missing_or_garbled_band_fails_in_reduce``;
       ``reports/reduction.md`` at commit aa7df00 and ``axcorner compare --corner tt_105C_1v70 --points
       smallest-load`` at commit 9fc66f8.

Review of the routing nets, the ff and ss corners and the CI budget
-------------------------------------------------------------------

The plan's review before the next release found five faults, N1 to N5. N2, the CI budget, was answered
first. N1, N3 and N5 are answered with the routing nets, and N6 was found while they were built. N4 belongs
to the ff and ss corners and enters this table with them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - N2
     - The clean-clone CI run of ea68a4b stored 12,332 core-seconds in 342 decks, about 109 minutes on 2
       cores against the budget of 45, and every lever at its largest still left about 54 minutes, while
       routing, path decks and the ff and ss corners had no row.
     - high
     - Every deck loads the model subset. The comparison takes the reduced values from the
       characterisation, runs only the full netlist, and runs in CI at the new corner only. pytest runs
       over the cores. The deck step follows the neighbour's transition under ngspice's
       truncation-error control on the KLU solver (step study, review of the step rule). ``make test``
       prints a cost table of every stage it runs, and a stage enters CI only with its measured row.
     - ``.ci/run`` on a clean clone of commit 286e0c1 with an empty HOME: 710 s on 8 cores and 1,852 s
       under ``taskset -c 0,1``, with SIGNOFF PASS; the cost table of each is in the README, section
       Set-up.
   * - N1
     - OpenRCX lists every coupling capacitor under both of its nets. Read into one network, each
       coupling would count twice: a net of 6.05 fF with 2.04 fF of coupling on quick nodes would be
       written at 8.08 fF, 34 % high, and a wide-band test that copies untouched elements would not see it.
     - high
     - The reader takes each coupling once, keyed by its node pair, and fails naming both lines when the
       two listings differ. The writer lists it under both nets. Each net's total is computed again from
       what is written and must equal the original's where no slow node goes.
     - ``test_coupling_on_an_eliminated_node_moves_within_its_net`` on the two-net case (in would come out 53 %
       high if counted twice), ``test_listings_that_differ_fail_naming_both_lines``, and the totals of every
       net of the routed block in ``axcorner nets``
   * - N3
     - ``report_dcalc -from u1/Y -to u2/A`` on a net of three 500 ohm pieces printed nothing under either
       delay calculator, so the wire arcs would have had no figures and a parser finding none would pass.
     - medium
     - Wire delays come from ``get_timing_edges`` and the edge's delay properties, load slews from the
       pin's slew properties, and the wire arcs read must be exactly the SPEF's driver-to-load pairs.
     - ``test_one_wire_delay_is_the_elmore_delay_of_its_net`` (within 0.17 % of the Elmore delay worked
       out from the SPEF), ``test_a_wire_arc_count_other_than_the_spef_pairs_fails``,
       ``test_a_spef_short_of_nets_fails_the_wire_count``
   * - N5
     - ``write_sdf`` writes three digits under a 1 ns timescale, so every delay rounds to 1 ps, against a
       read-back bound of 0.1 ps.
     - medium
     - SDF is written with ``-digits 6``. The trial run also showed that without ``sdf_cond`` the
       read-back lays one IOPATH on every arc of a pin pair (431.8 ps off), so the Liberty writes
       ``sdf_cond`` beside each ``when``.
     - ``test_an_sdf_without_sdf_cond_loses_conditional_arcs``, ``test_every_when_has_its_sdf_cond``, and
       the read-back of every endpoint of the block at both CI corners in ``axcorner nets``
   * - N6
     - The reducer's star-to-mesh step leaves loops in a net, and OpenSTA reduces each net as a tree from
       its driver and drops the resistor that closes a loop. In a trial run 37 nets of the block came out
       with loops and a wire delay read 123.5 ps against 12.4 ps.
     - high
     - On routing nets only nodes with one or two resistors are eliminated, so every net stays a tree.
     - ``test_a_node_that_joins_three_resistors_stays``, ``test_opensta_drops_a_resistor_that_closes_a_loop``,
       and no loop in the reduced SPEF of the block (``test_the_block_is_compared_and_published``)
   * - N7
     - A review of the routing nets copied a build folder and reduced its SPEF again with another band.
       The copy's nets report still read as current, because the net comparison records the reduced SPEF,
       and the reduction records the routed SPEF, by absolute path into the first folder.
     - low
     - Not changed yet. Nothing in the project copies a build folder, and each folder holds its own lock.
     - The review's own copy
   * - N8
     - On this block the limit of 5 % or 2 ps is a flat 2 ps for wires: the longest wire delay is 14.7 ps,
       and 800 of the 1,064 wire-delay values lie under 2 ps, so a reducer that doubled them would pass.
     - low
     - The limit is the specification's. The report gives each worst as a share of the design target of
       0.5 % or 0.2 ps, which such a fault would exceed many times over, and the planted faults of the
       routing nets (``own:faults:nets``) are to be judged on that share as well.
     - The worst shares in ``reports/nets.md``

Fixes of the comparison and cost changes
----------------------------------------

Commit a4a012b answered a review of the model subset, the single comparison and the cost table. The
review's own notes were not kept, so the table gives each change that the commit made, the fault it
mends as the code before it shows, and its test.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - E1
     - The full netlist took its step from the reduced table's transition rather than the step that the
       reduced point ran at, so a difference could hold a difference of step besides the reduction.
     - medium
     - The characterisation records each point's maximum step and stop, and the full netlist runs under
       exactly those.
     - ``test_fixed_steps_and_stops_are_rendered_exactly``, ``test_characterisation_without_steps_fails``
   * - E2
     - ``axcorner compare`` read any characterisation in the corner's folder, one of the full netlist or
       of another corner included, as the reduced netlist's.
     - medium
     - It is refused with the file named.
     - ``test_compare_refuses_a_characterisation_of_the_full_netlist``
   * - E3
     - ``--points all`` compared only the kit's grid points, never the points that refinement added.
     - medium
     - ``all`` takes each arc's own characterised grid.
     - ``test_all_points_are_the_refined_grid_and_the_others_the_kits``
   * - E4
     - A maximum step that was not positive or lay past the stop was taken into the tables.
     - low
     - The measurement fails the cell.
     - ``test_measure_step_past_its_stop_or_not_positive_fails``
   * - E5
     - The cost table summed each job's wall time, which stretches with the load on the machine, and
       counted every job stored since the first recorded command started, runs of other commands
       included.
     - medium
     - Each job stores its tool's own CPU time, and only jobs inside a recorded command are counted.
     - ``test_record_keeps_the_cpu_time_of_the_tool``, ``test_job_counts_only_inside_a_recorded_command``
   * - E6
     - The planted faults' characterisation of clkinv_8 ran on the committed refined grid, while the
       comparison at the smallest load reads only points of the kit's grid.
     - low
     - ``make compare-fault`` characterises on the kit's grid.
     - The faults check of ``signoff run`` in ``make test``

Review of the step rule
-----------------------

The deck's step became the neighbour's transition over 10 under ngspice's truncation-error control
(reltol 1e-4, trtol 1, chgtol 1e-18), on the KLU solver with only the measured vectors saved, and the
half-step rerun also quarters trtol. One reviewer who had only the requirements, the plan and the change
worked cases through it in ngspice. Every point of buf_1, clkinv_8, nand2_1 and nand4b_2 at both CI
corners, of o2bb2ai_1 at tt_105C_1v70 and of two of mux2i_4's decks at tt_025C_1v80 was run against
references at a quarter of the step, trtol 1/16 and reltol 1e-5, and none went over the time-step
target (worst 0.56 of it, against 0.55 under the old rule). Cases that held: xnor3_1's unseen point
at 0.105 ns and 120 fF (+0.13 ps in delay, against -11.2 ps with ngspice's default tolerances), fast
ramps at the largest loads of xnor3_1, nand2_1, mux2i_4 and a fa_2 refinement probe, slow ramps at the
smallest loads, a neighbour's transition longer than the point's own, a maximum step of a third of the
transition, the trtol switch inside ``.control``, the pin charge from the saved current (within
0.095 %), and every characterisation, comparison and unseen deck of the CI sample run to the end.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - V1
     - The half-step rerun shows only 0.55 to 0.75 of the step's error (mux2i_4 A0 to Y falling, 1.5 ns,
       0.5 fF, tt_025C_1v80: 172.171 ps, half-step 172.103 ps, converged 172.048 ps; nand2_1 A to Y
       falling at 1.5 ns: 0.75). With its bound equal to the target, an error of up to 1.8 times the
       target passes.
     - medium
     - Not changed. A bound of half the target was tried, and the refinement of commit f2b2f1e at
       tt_025C_1v80 failed on it at nand4b_2 A_N to Y when B&C&D, rising, at 1.5 ns and 0.93 fF. Run
       alone at the rule's step of 7 ps, that probe lies 0.197 ps (0.56 of the target) from its converged
       transition, and its half-step rerun moves it by 0.162 ps, 0.82 of that error. The rerun's share of the error spans 0.55 to 0.82, so no one bound both passes points
       within the target and fails every point past it. The bound stays the target, as the plan gives
       it, and the step study bounds the rule's error.
     - ``test_half_step_bound`` just either side of 0.5 % and 0.2 ps, in both orders
   * - V2
     - The README quoted 0.54 of the target as the worst, from the study's sample and converged values at
       reltol 1e-3. fa_2 CIN to SUM when !A&B, rising, at 0.1225 ns and 1.443 fF (tt_105C_1v70), off the
       sample, came to 0.62 against a reference at reltol 1e-6, and the reltol 1e-3 reference itself sat
       0.069 ps off. Transition errors lean one way (+0.04 to +0.10 % on a cell's mean).
     - low
     - The README gives the sample's figure as such, the worst that the review found and the one-sided
       lean. The study was not run again at every point.
     - README, section Characterisation
   * - V3
     - The README's 0.36 is per transient on the study's three slews, which weigh the costly first row.
       Whole CI decks measured 0.49 for characterisation, 0.60 for unseen points and 0.37 for the
       comparison.
     - low
     - The README gives both, and the budget rests on the cost table of the CI runs.
     - ``make test`` cost table; README, section Set-up
   * - V4
     - The comparison no longer runs both netlists on the same time points, so its floor rose from
       0.010 ps to 0.71 ps (nand2_1 B to Y rising, 1.5 ns, 166.6 fF), 0.053 of the design target, while
       the README said that the step study bounds it, which never ran a full netlist.
     - low
     - The README gives the measured floor. The band study of commit aa7df00 ran under the old rule and
       was not run again.
     - README, section Reduction
   * - V5
     - The plan's budget scaled the path decks by the step ratio, but path decks keep their fixed 1 ps
       step, so the room left for the ff and ss sample shrinks from 46 s to about 16 s at a ratio of 0.60.
     - low
     - The budget in the README is the measured cost table, with the path decks at their own cost. The
       path step is the subject of its own issue.
     - ``make test`` cost table

Review of the layout parameters, the inverter family and the fixed CI sample
----------------------------------------------------------------------------

The plan's review of these changes found L1 to L5. L4, the budget of the ff and ss sample, is answered
with the ff and ss corners, and its row here gives what holds until then.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - L1
     - A diffusion whose end jogs across the device's width has no single ``sa`` or ``sb``. fa_2's output
       pfet at x = 7.195 um has sa = 0.25 um over 0.37 um of its width and 3.46 um over the rest, and
       the three readings move its drain current by 10.5 %. A test on rectangles alone passes any
       reading.
     - high
     - The gate is cut into strips where the diffusion's outline changes, and BSIM4's effective value
       for an irregular diffusion is taken, 1/(SAeff + L/2) = sum of (w_i/W)/(sa_i + L/2).
     - ``tests/test_layout.py``: inv_1's single finger, an outer and an inner finger of clkinv_8's
       shared diffusion, fa_2's pfet at 7.195 um (SAeff = 0.684 um against the formula by hand),
       strips of unequal weight in both orders, and a case with a jog and a gate with no diffusion on
       one side
   * - L2
     - The kit's models set ``.option scale=1.0u`` and ngspice scales ``sa`` and ``sb`` too, so a writer
       that emits ``sa=0.265u`` passes a comparison with the layout while ngspice reads 0.265 pm: the
       pfet draws 255.8 uA against 154.7 uA.
     - medium
     - The values are written in the kit's unit, and a device line as the extraction writes it is
       simulated.
     - ``test_written_line_simulates_as_the_kits_unit``: 154.7 uA for the written line and the line by
       hand, 133.7 uA with the stress effect off and 255.8 uA in metres
   * - L3
     - The CI sample and the library wrote the same Liberty file and ``build/validate/``, and a sign-off
       configuration must list every cell of its Liberty, so ``make test`` after ``make library`` in one
       tree overwrote the 13-cell library with 8 cells, or judged an 8-cell list against a 13-cell file.
     - medium
     - The library builds in ``build-library/`` and the CI sample keeps ``build/``. The plan puts the
       CI sample in ``build/ci/`` instead, but the locked limits file reads the CI's validated corner
       from ``build/validate/``, and it may not change. Each configuration points at its own Liberty and
       netlists, and ``axcorner verify`` refuses a Liberty cell that its configuration does not list, and
       a listed cell that the Liberty leaves out unless ``signoff/pending`` holds its row.
     - ``test_ci_configuration_lists_the_ci_sample``, ``test_library_configuration_lists_the_library``,
       the last two cases of ``test_verify_of_a_bad_configuration_fails``,
       ``test_verify_takes_a_cell_left_out_with_its_pending_row``
   * - L4
     - At a step rule of 0.60 the 2-core run would come to about 2,490 s, leaving 46 to 76 s of the 2,700 s
       for the ff and ss sample and its sign-off run.
     - medium
     - The step rule came to 0.43 to 0.61 of the old CPU time by stage, and the 2-core CI run of commit
       286e0c1 took 1,852 s, which leaves about 850 s. The ff and ss sample holds small cells only and
       enters CI with its measured row.
     - The cost table of ``make test`` and the README's budget table; the ff and ss sample's own row comes
       with the ff and ss corners
   * - L5
     - A copy of the project with its ``.venv`` could import the original package through the console
       script's interpreter, so a planted fault would run unpatched code.
     - not a fault
     - The Makefile runs ``.venv/bin/python -m axcorner.cli`` from the copy's root, where the copy's own
       package comes first on the path.
     - The faults check of every ``signoff run`` (four of four print ``outside tolerance``), and
       ``test_mutants.py``, which checks that the copy's package is the one imported

Review of the layout parameters, the kind refusal and the library's own build folder
------------------------------------------------------------------------------------

One reviewer who had only the two issues, the plan and the change worked cases through it with the
kit's views and this machine's Magic and ngspice. A calculator of the reviewer's own, walking each gate
row by row through its diffusion, agreed within 2 nm with every device that the extraction writes, over
the 13 library cells and 307 further kit cells that it extracted (5,350 devices, 745 with a jog,
inv_16's 32 fingers, the 0.01 um strips of fa_2 and dlygate4sd3_1 with L = 0.5 um included). Cases that
held: no gate of the kit is drawn along y and no schematic device has W = L, the node matching never
failed on those cells, every reduced netlist keeps ``sa``, ``sb`` and ``sd``, 446 views were classed
with no sequential, three-state or other-supply cell accepted, the three quick-rule faults still print
``outside tolerance`` with ``make reduce`` on clkinv_8 alone, and dlygate4sd3_1 ran end to end. The
faults found:

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - W1
     - ``axcorner verify`` refused every configuration with a cell left out of a Liberty, though the
       sign-off tool expects such a cell to stay listed with its pending row. ``axcorner liberty --cells
       nand2_1,clkinv_8 --withhold clkinv_8`` and a configuration of both exited 1.
     - medium
     - A listed cell that a Liberty leaves out passes when ``signoff/pending`` holds its row
       ``NAME:liberty:CELL/CORNER/present``. The pending list also takes such rows of the library's
       configuration.
     - ``test_verify_takes_a_cell_left_out_with_its_pending_row``,
       ``test_pending_left_out_needs_its_error``
   * - W2
     - ``build/library`` sat inside ``build/`` with a lock of its own, so the cost table of ``make test``
       counted the library's job records (27 characterisation jobs and 1,355 CPU seconds in a case of 53
       records), and the sign-off tool's fault copies carried it.
     - medium
     - The library builds in ``build-library/`` beside ``build/``. The two can still run side by side in
       one tree, and the README says that they must not, because ``make library`` rewrites the grids file
       that the CI sample reads. That is not guarded.
     - ``make library`` and ``make test`` of the final commit, each in its own folder
   * - W3
     - A rerun hint named ``axcorner reduce`` for a netlist under ``build/library``, which acts on
       ``build/``, and the grids hint named ``make library CORNER=...``, which no longer refines one
       corner.
     - low
     - A hint names ``--build`` when the folder is not the default, and the grids hint names
       ``axcorner refine --corner``.
     - ``test_rerun_names_a_build_folder_other_than_the_default``
   * - W4
     - mux4_2 and mux4_4 passed the kind check, and ``axcorner run`` stopped on the model subset after
       extraction and reduction, with exit 1.
     - low
     - A cell whose schematic holds a device outside the model subset is refused with exit 2 before any
       stage.
     - The README row for mux4_2, run by ``test_readme_command_is_refused``
   * - W5
     - The README's wall time of ``make library``, ``reports/kit-bias.md``, ``reports/signoff-library.md``
       and the L3 row were missing at the reviewed commit.
     - low
     - Written from the ``make library`` and CI runs of the final commit.
     - The files themselves

Review of the centre probes
---------------------------

Unseen points drawn with seed 11 on the grids and libraries of commit ea68a4b found 4.40 % at
tt_105C_1v70 and 3.95 % at tt_025C_1v80, both at nand2_1's A to Y when B, rising, at 1.018 ns and
13.39 fF, inside a grid cell whose edge probes had passed. The refinement now probes the centre of every
grid cell too. One reviewer who had only the issue, the plan's section Grids and the change worked cases
through it without running ngspice. Cases that held: on the kit's 7 by 7 grid with the thirds of slew
interval 5 and load interval 3, the second round probes the 39 grid cells with a new interval and none of
the 25 that the first round probed, and no cell is left out or probed twice over all 4,095 sets of missed
intervals. Seven planted faults of the probe placement and of ``refined`` failed the tests. Nothing in the
deck rendering or the stop-time estimate assumes that a probe lies on a grid line. The faults found:

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - X1
     - The unseen points of seed 11 above: a table that bends in both axes passed every probe on a grid
       line.
     - high
     - Every grid cell is probed at its centre, and a miss there adds the thirds of both its intervals.
     - ``test_a_table_that_bends_in_both_axes_misses_only_at_a_centre``,
       ``test_a_centre_probe_on_its_target_passes_and_just_past_it_refines``
   * - X2
     - Round 1 takes 120 probe transients on a 7 by 7 grid in place of 84, and a centre miss adds two
       rows and two columns. From the 2-core CI of commit 286e0c1 (0.082 s of wall time a table point),
       the 45 minutes hold up to about 80 % more table points than the committed grids.
     - medium
     - Measured: the refinement reports give the table points of both corners before and after, and the
       README gives the CI time of the new grids on 8 and on 2 cores.
     - ``make library`` and the clean-clone CI runs of the commit that carries the new grids
   * - X3
     - The case on the target sat at 1 - 1e-6 of it, so a miss test of ``ratio >= 1`` passed.
     - low
     - A centre probe of 1 ps simulated and 2 ps in the table sits exactly on the 1 ps floor and adds
       nothing.
     - ``test_a_centre_probe_exactly_on_the_target_adds_nothing``
   * - X4
     - The unseen report's count judged the table against the full netlist, so a point of 20.0 ps in the
       table and reduced and 21.2 ps full counted as an interpolation miss.
     - low
     - Counted against the reduced netlist, as the refinement probes, and against the full one.
     - ``test_report_counts_the_points_over_the_target``
   * - X5
     - The README said that a probe on a grid line never sees a table that bends in both axes. A table
       curved along each axis alone (the plane less 0.02 s^2 and 1.55 l^2) passes the slew probes at 0.90
       and the load probes at 0.98 of the target, and its centre misses at 1.01, because the two errors
       add up there.
     - low
     - The README and ``refine`` say that the errors of both axes add up at a centre.
     - ``test_a_centre_misses_where_the_errors_of_both_axes_add_up``

Diffusion contacts
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - F1
     - Section Extraction implied the models hold all diffusion resistance. NRD and NRS depend on W
       alone, so a single-contact finger (most pfets of mux2i_4) lacks its contact's and diffusion's
       resistance.
     - low
     - README says so; extraction unchanged.
     - none, documents only
