Design review findings
======================

The design reviews worked concrete cases through the design and found where it would fail. Each case that held has a rule or fix in the design and a test, run or pending row that covers it. A case whose part is not built yet names its row in ``signoff/pending``. Two reviews read the design before it was built, a third after the first landing, a fourth read the layout of the modules, and a fifth read the Ceff change.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 10 to 90 % time of 100 ps written as a 125 ps slew, so every slew table misses by a quarter.
     - high
     - The slew is (t_upper - t_lower) / ``slew_derate_from_library``, with the thresholds read from the kit's header.
     - ``tests/test_measure.py`` (straight ramps at derate 1 and 0.6, both edges, asymmetric thresholds); the slew items of signoff's ``arcs`` check.
   * - R2
     - A single 50 % Ceff ramp misses the driver delay on BUFx4 into 1000 um of thin wire by 6 to 14 % and the far-end slew by 40 %.
     - high
     - A Thevenin driver charge-matched to the pi load.
     - Two effective capacitances behind the slope resistance (``doc/ceff.md``). ``tests/test_ceff.py`` (the study's figures of BUFx4 rising into 1000 um of thin wire at tt reproduced within 0.5 %, the driver delay being the Ceff1 source's crossing on the pi load and not the table at Ceff1, the joined waveform continuous and rising at the joint, the far end against the two-pole closed form, a sampled convolution and ngspice). The rows ``ceff_delay``, ``far_delay``, ``far_slew`` and ``far_slew_shielded`` of the ``nets`` bench at tt, ff and ss. The dropped three-value fit: its tests are removed with it, and ``doc/ceff.md`` keeps the finding with the run that made its figures.
   * - R3
     - The CI budget assumed a third of the measured cost of a point.
     - high
     - Budget 0.1 CPU-s a point, refinement probes outside CI with the grid committed, 12 values an axis at most.
     - ``reports/characterization.md`` gives the measured cost of the CI sample and the time of each CI step. The cost of FAx1 is case S6 below.
   * - R4
     - Under ``signoff`` a bench would load the configuration's card, not the corner's.
     - high
     - The reference takes card, temperature, supply and cells only from the ``SIGNOFF_*`` files.
     - The ``nets`` bench: ``tests/test_netbench.py`` (the setting comes only from the ``SIGNOFF_*`` variables, each is required, and a net deck includes the header and sets no card or temperature of its own). The ``drift`` bench takes its reference from the same setting (``urban-pi drift-bench``, rows ``drift_identical`` and ``drift_reordered``). A candidate's device edits go into renamed copies of its cells (``tests/test_edits.py``: the copy carries one changed device, the kit's cell stays untouched in the same cell file, and only the edited cell is instantiated as its copy), and the ``nfin_halved`` fault plants one in the identical candidate, which must fail ``spec:drift_identical``.
   * - R5
     - A model name defined twice is settled silently by include order.
     - high
     - Every ``.model``, ``.subckt`` and top-level ``.param`` name is collected over all includes before a run, and a duplicate names both files.
     - ``tests/test_deck.py`` (both include orders, nested includes); ``tests/test_ngspice.py`` (the runner stops before simulating).
   * - R6
     - A card edited in place is simulated on both sides of a drift and shows no drift.
     - high
     - Stored reference sets with the hashes of their files, and pinned include hashes.
     - The cache half: ``tests/test_ngspice.py`` (a card edited in place misses). ``tests/test_results.py`` (a card edited in place gives a new set beside the stored one, and drift against the stored set flags the moved delay and names the card; a pinned include that no longer matches stops ``drift`` with exit 2 and both hashes, before any deck). ``tests/test_config.py`` (pins checked by hash, several bad pins all named).
   * - R7
     - The weak cells drove nets far past their tables.
     - medium
     - Each driver drives only nets within its ``max_capacitance``.
     - ``tests/test_nets.py`` (a limit just below and just above a net's total, the lengths each limit allows); ``tests/test_netbench.py`` (a NAND2xp33 net of 250 um is refused against the kit's Liberty before any deck runs).
   * - R8
     - The transient stop time ignored the driver.
     - medium
     - Stop at the ramp plus the table delay and twice the table slew, require the output within 1 % of the rail, retry at double time at most twice.
     - Arc decks: ``tests/test_characterize.py`` (stop time, both retries, the failure after them). Net and pi decks: ``tests/test_netbench.py`` (the stop time with the driver's delay and slew and three Elmore delays, both retries, the failure after them, a failed deck not retried).
   * - R9
     - Include paths in the cache key made every fault copy simulate again.
     - medium
     - Include lines are replaced by the content hash of what they reach.
     - ``tests/test_deck.py`` and ``tests/test_ngspice.py`` (the same deck from a second folder hits the cache). In signoff's copy for the ``pi_swap_c1_c2`` fault, the ``nets`` bench log counts the distributed nets as read from the cache and only the pi decks as simulated (``reports/nets.md`` names the run).
   * - R10
     - The planted beta fault had no passing item to break.
     - medium
     - Beta fitted per case and edge on half of the coupled nets, held on the other half.
     - Not built: ``unbuilt:coupled``.

Second review
-------------

These cases were found by reading the design. We checked each against the code where the part exists, and by reasoning where it does not.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - #
     - Case
     - Rule or fix
     - Covered by
   * - S1
     - Running a configuration overwrote the stored result set that the same drift command had been given as its reference, so an edited card showed no drift.
     - A result set is named by the hash of its configuration and the files it reached, a different set is never overwritten, and stored sets are loaded before any run starts.
     - ``tests/test_results.py`` (a stored set of the same name with other figures is kept and the run refused; the set name changes with the keys, the configuration, the Liberty and the calculator's code; a card edited in place writes a new set and leaves the stored one as it was). ``urban-pi drift`` reads stored sets before it runs a configuration.
   * - S2
     - Net names had no output pin, so the CON and SN nets of FAx1 collided and one of them was lost on both sides of a drift.
     - The net name carries the output pin as a field of its own, and a duplicate name in the net list is an error.
     - ``tests/test_nets.py`` (FAx1's CON and SN nets from one input have different names; a name given twice is refused).
   * - S3
     - Cached measurements outlived a change to the measurement code or to the thresholds.
     - The cache key holds the source of the shared measurement code (``measure.py``, ``rawfile.py`` and the record-check helpers of ``urban_pi/cache.py``), of the job's own measuring function and of its own record check, and the measurement request with its thresholds.
     - ``tests/test_ngspice.py`` (a changed request misses, changed measurement code changes the key).
   * - S4
     - The Thevenin fit had three unknowns and two equations, so its answer depended on the starting guess.
     - The resistance comes from a third condition, the table delay at a second load near Ceff, and start and duration are then fitted to the delay and slew at Ceff.
     - ``tests/test_ceff.py`` (an exact ramp-behind-resistor driver recovers its resistance, where one read from the delay slope alone is off). On our tables the three conditions have no common solution on any net of the CI sample (``reports/ceff_study.md``), so the row stays open: ``unbuilt:ceff:thevenin_resistance`` and ``case:ceff_three_value_fit``.
   * - S5
     - A card edited behind a nested include still hit the cache.
     - Includes are followed recursively, and the key holds the hash of every file reached.
     - ``tests/test_deck.py`` (a nested edit changes the hash); ``tests/test_ngspice.py`` (a nested edit misses).
   * - S6
     - The budget was scaled from an inverter, and its fallback dropped cells that the locked list requires. It held: a series of FAx1 cost 16.9 CPU-s a point, 570 times an INVx2 series.
     - We budget from measured series of every cell and never drop a cell to save time. The cost came down by cheaper points: one operating point a series with nodesets, pieces on the input ramp in place of a step cap, KLU, and 25 steps a slew.
     - ``reports/cost.md`` (each cell's first series before and after); ``reports/characterization.md`` (the whole R sample against the budget).

Third review
------------

The third review read the design after the first landing. Its cases whose part is not built yet stand in ``signoff/pending`` in the form of the second review's rows.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - #
     - Case
     - Rule or fix
     - Covered by
   * - T1
     - FAx1's net decks load the other output, while its tables are measured with that output open.
     - The unmeasured output carries a copy of the measured net, its pi model or its Ceff, and the arc decks load every output.
     - ``tests/test_characterize.py`` (FAx1's arc deck loads CON and SN with the point's load and INVx2's holds one load; one ngspice point of SN from A rising with B high and CI low, where the delay with CON loaded is more than 1.5 times the delay with CON open). ``tests/test_netbench.py`` (a net deck carries a copy of the net and a pi deck a copy of the pi on the other output). ``tests/test_nets.py`` (a net list whose ``other_output`` is missing or not ``copy`` is refused). The clean CI run of commit db9a7cc, whose figures ``reports/characterization.md`` gives beside the run with CON open. ``tests/test_lumped.py`` (the lumped deck loads FAx1's other output with the same Ceff1 capacitor).
   * - T2
     - Result sets collide across a rebuilt OSDI, another ngspice or a change in the measuring code.
     - A set is named by a hash over the sorted cache keys of its decks.
     - ``tests/test_results.py`` (a copy of the OSDI binary with one byte appended gives a new set, and drift names ``osdi`` as the only input that differs; identical configurations give equal sets from the same cache records). ``tests/test_drift.py`` (differing inputs listed, a file on one side only included).
   * - T3
     - The bench and fault budgets left out FAx1's operating-point cost.
     - Every deck with a kit cell starts from a cached operating point, and the budget is taken from a measured FAx1 ``net.sp`` deck.
     - The operating-point stage of the net and pi decks is built (``doc/nets.md``). ``benches/net_cost.py`` at commit 550a0e4 timed every FAx1 net of the CI sample on thin wire at tt, ff and ss with and without it (``reports/cost.md``), and ``reports/characterization.md`` takes the bench budget from the dearest of those decks or of the CI run's nets bench. ``tests/test_report.py`` (the dearest deck of each source in both orders, a missing or garbled cost, an unnamed run, the budget worked by hand at either price).
   * - T4
     - ngspice could read other bytes than the cache key hashed, and environment failures were cached as deck failures.
     - Every file a deck reaches and the OSDI binary are copied once into ``build/inputs/`` under their hash, and the deck includes the copies. The worker checks the hashes before it runs. A run ended by a signal or never started, an OSDI, card or include that does not load and an I/O error are never cached. A record holds its key and the hash of its payload, and its values are checked when read.
     - ``tests/test_ngspice.py`` (a card edited after keying still runs the hashed bytes; a damaged stored card or OSDI copy; ngspice ended by SIGKILL or SIGTERM, ngspice not started and an I/O error each leave no record, and a second run simulates; an OSDI and a model card that do not load fail again on a second run and leave no record; ngspice's messages for a missing include are read as a load failure). ``tests/test_deck.py`` (the store's digest is the content hash, the same copies from two folders, an edited or missing copy fails its check). ``tests/test_cache.py`` (a value edited by a plausible amount, a record copied over another, bad fields and values, ``check_cache`` and ``drop_records``). ``tests/test_inputs.py`` (a damaged record stops ``characterize`` with exit 2, keeps the earlier Liberty and is dropped by the command its message names; a killed ngspice leaves no record). Failures whose cause is the machine: ``tests/test_ngspice.py`` (a run without a complete raw file at low and ample free space, a file that ngspice could not open, a deck failure on a full disk, a cache record that cannot be written, real runs writing their raw file to ``/dev/full`` and to a missing folder, and options that ngspice refuses each leave no record and name their cause) and ``tests/test_cache.py`` (``cache --check`` lists failed decks apart from records that do not read, and ``--drop-failures`` removes only the former).
   * - T5
     - The SDF writer counted the driver delay twice.
     - An INTERCONNECT is the far-end delay less the driver delay, and the SDF-timed path is held to the same bound.
     - ``tests/test_sdf.py`` (the first stage of ``nand_aoi_oai_buf`` at tt worked by hand: its IOPATH is our Liberty's delay at Ceff interpolated from the four table points, its INTERCONNECT is within 5 % of the wire's Elmore delay summed by hand, and IOPATH is more than 40 times INTERCONNECT; OpenSTA's path delay on our SDF is the sum of the SDF's stage delays; IOPATH and INTERCONNECT of both edges from made-up stage delays). The ``paths`` bench stops when OpenSTA's path delay on our SDF is not the sum of our stage delays, and row ``sdf_path_error`` holds the SDF-timed path to 10 %.

Layout review
-------------

The layout review read the modules after the wire half had grown into characterisation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - #
     - Case
     - Rule or fix
     - Covered by
   * - U1
     - The nets bench called private helpers of the characterisation module, and no order of the stages let a module import only the stages below it, since the kit builds the thresholds of measurement and the runner calls every measuring function and record check.
     - A module uses only the public names of another, and the imports of ``urban_pi/`` form no circle.
     - ``tests/test_imports.py`` (the walk of the imports of ``urban_pi/``, and the same walk on the planted package in ``tests/cases/imports_package/``, which holds one private name used from another module and one circle of imports).
   * - U2
     - A failed net deck ended ``nets-bench`` with 2, the code of a bad input. Had 1 meant failed decks for every command, a candidate whose net deck stalled would exit 1 from ``drift``, which a script reads as delays that moved.
     - One exit-code rule for every command, stated once in the README under "Exit codes". Failed decks give 1 from ``characterize``, ``refine`` and ``nets-bench``, and a bench run by ``signoff`` exits 0 whenever it has printed its figures.
     - ``tests/test_inputs.py`` (for each of ``characterize``, ``refine`` and ``nets-bench``, a failed deck and a killed ngspice exit 1 and a bad input exits 2). The codes of ``drift`` are not built: ``unbuilt:drift``.
   * - U3
     - With every template's measurement in one module, the cache key hashed all of them, so a fix to the net measurement would have keyed every arc point of the CI sample again.
     - Each template's circuit, measurement and record check sit in one module under ``urban_pi/testbench/``, and the key takes only the shared measurement code and the job's own function and check (row S3).
     - ``tests/test_ngspice.py::test_net_measurement_change_rekeys_net_decks_only`` (the net measurement changed in a copy of the package changes every net and pi key and no arc, operating-point or pin-capacitance key).
   * - U4
     - The ``pi_delay`` row moving into the locked specification could stand in both files, which signoff refuses, or in neither, so that the nets bench never runs and the planted C1/C2 swap has nothing to fail.
     - The new lock is copied and our own row dropped in one commit, checked first with ``signoff validate signoff/urban_pi.toml``.
     - The row stands in the locked specification alone, and ``signoff validate signoff/urban_pi.toml`` reads the configuration that includes it. In the clean CI run of commit e5250f8 the row passed at tt, ff and ss, with a worst of 1.39 %, and the ``pi_swap_c1_c2`` fault failed it with 24.4 to 68.4 %.

Review of the Ceff change
-------------------------

This review read the two-Ceff design and the study that chose it, and hunted faults where Ceff meets the other parts.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - #
     - Case
     - Rule or fix
     - Covered by
   * - V1
     - The design first divided the delay slope by ln 2 where the study and OpenSTA multiply by it, which makes every source a step.
     - The resistance is the slope times ln(1 / (1 - v)), clamped to the largest resistance whose step meets the slew.
     - ``tests/test_ceff.py`` (``test_slope_resistance_is_the_delay_slope_at_the_total_over_1_ff`` worked by hand at 50 and 60 % thresholds, ``test_resistance_is_clamped_to_the_largest_whose_step_meets_the_slew``, ``test_clamp_begins_where_the_step_just_meets_the_slew`` and ``test_study_figures_of_bufx4_into_1000_um_of_thin_wire``).
   * - V2
     - A 10 % far-slew bound over every net would pass the rejected one-Ceff form and an 8 % error on any weak cell.
     - Shielded nets, with Ceff1 below 80 % of the total capacitance, are held to 10 %, and every other net to 5 %, in two rows.
     - ``tests/test_ceff.py`` (``test_shielded_below_80_percent_of_the_total``). ``tests/test_netbench.py`` (the split just above and below 80 %). Rows ``far_slew`` and ``far_slew_shielded``.
   * - V3
     - The stronger L and SL drivers may reach the class bound, and the CI sample has no shielded net of those flavours.
     - The method is adopted for R. The full net set of each flavour runs outside CI, and a net that misses stands in ``signoff/pending`` by name with its figure.
     - Not run yet: ``unbuilt:ceff_net_sets``.
   * - V4
     - A net without a figure would drop out of the worst case, and a fault planted as an iteration limit of 1 would read 0.
     - ``ceff_missing`` is a gated count, and the ``ceff_first_iteration`` fault returns the first iterate as if converged.
     - ``tests/test_netbench.py`` (an error net counted and named). ``tests/test_ceff_fault.py`` (BUFx4 rising into 1000 um of thin wire at tt worked by hand from its pi values and our table, where the first iterate reads +5.19 % and the converged Ceff1 +0.22 % against ngspice, and the patch applied to a copy gives the first iterate). The ``[[fault]]`` entry must fail ``spec:ceff_delay``.
   * - V5
     - The lumped run reproduces the table at Ceff1, not the calculator's delay, so a row gated on it would read -5.7 % on a correct build.
     - ``ceff_delay`` is the calculator's own delay, and the report splits the error into the table, the source on the pi and Ceff1 itself.
     - ``tests/test_ceff.py`` (``test_driver_delay_is_the_crossing_on_the_pi_not_the_table_at_ceff1``). ``tests/test_lumped.py`` (INVx2 at tt into one capacitor in ngspice against our table). ``tests/test_netbench.py`` (the three terms add up to the whole error). ``reports/ceff.md``.
