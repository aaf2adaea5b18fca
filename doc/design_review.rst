Design review
=============

Findings F1 to F11 are those of the design review that came with the architecture, where each was worked through against the kit files. Findings N1 to N5 were met while the first combinational cells were built, N6 while the multi-input cells were added, N7 when the default build was tried on a fresh clone, and N8, N10 and N11 while the flip-flops were added, and N12 and N13 when the CI sample was first built from extracted netlists, each with the run named in its row. N9 is a start-up case that the flip-flop work was asked to cover, not one seen in a run. H1 is the finding of a build of the CI sample at shipped corners that the project had not used, judged by ``signoff run``. C1 to C3 are the cases of a second review of the plan, found by reading and not simulated there; each holds for the plan as written. X1 to X5 are the cases of a review, by reading only, of the change to netlists extracted by ``signoff extract``; X1 did not hold for the project as built, and each row names the test or run that now covers it. B1 to B4 are the cases of a review, by reading and with small make flows shaped like the Makefile, of the change that builds every cell of a list that can be built and lists the rest. R1 to R5 are the cases of a review, by reading only, of the timing-check, settled-tail and model-release findings. R4 and R5 came with the repair that settled the cause of hdll ``dfrtp_4``'s clock-to-Q, and R1 to R3 with the timing-check repair. P3 to P9 are findings of a pilot of the VDDmin method, built apart from the project, and V2 to V4 cases of a review, by reading only, of the VDDmin changes that came with extracted netlists. They came with the VDDmin samples (P1, P2, P7, V1 and V5 belong to the fit and are not built yet), and each names the test or run in the project that now covers it. T1 came from direct hold searches, and T2 from direct searches at another load and with another clock. A row whose part is not built yet says so, and the part stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - F1
     - The hdll CDL writes ``inv_8`` as one device with ``m=8 mult=1``. The models draw one mismatch value per instance and scale it by ``1/sqrt(l*w*mult)``, so eight fingers share one single-finger draw and sigma(Vth) is about three times too large.
     - high
     - Converted devices get ``mult = m * mult``. The models' ``mult`` enters only the mismatch term and does not scale the current, so ``m`` is kept as well (a device with ``mult=4`` alone gave 277.966 uA, the same as ``m=1``).
     - ``tests/test_netlist.py``: a converted ``m=4`` device against four ``m=1`` devices over 200 samples, sigma ratio within the 99.9% F(199,199) interval; ``m`` alone fails it (ratio 2.15).
   * - F2
     - CI budget of the VDDmin runs: 170 to 210 single-core minutes as first planned, against 60 minutes on 2 cores.
     - high
     - Bracket of the nominal VDDa plus and minus 64 mV, step from the window, delay under mismatch inside the VDDmin sessions, faults in ``hd.toml`` only.
     - ``make bench`` prints each VDDmin study's transients and seconds a sample beside the characterisation. The flip-flops' and the hdll cells' studies did not fit and stand on ``signoff/pending`` (see P5 and V4); the faults are not built yet.
   * - F3
     - The sigma gate as first planned fails a correct build in 27 to 49% of seed sets.
     - high
     - Censored maximum-likelihood fit per cause, and a synthetic study of each gate's false-failure chance before the reference is made.
     - Not built yet (VDDmin fit).
   * - F4
     - A quantile taken from the wrong tail passes the first planned gates.
     - high
     - The 1% comparison goes through the product's yield-to-supply routine; ordering gate.
     - Not built yet (VDDmin fit, planted faults).
   * - F5
     - Loosening the swing criterion moves only samples below the kink, so neither gate moves.
     - high
     - Every cause line of the reference is gated; the fault is also planted on hd ``nand3_1``.
     - Not built yet (VDDmin, planted faults).
   * - F6
     - A least-squares line through two samples of a cause gives sigma of 0.24 V and excludes the cell.
     - high
     - Censored fit over all samples; a cause seen fewer than 10 times makes the cell undecided.
     - Not built yet (VDDmin fit).
   * - F7
     - Bisection with 10 transients converges on 0.102 V for a sample that passes everywhere.
     - medium
     - Every VDDa lies between an observed pass and fail; censored samples are flagged.
     - ``tests/test_vddmin_search.py``: a scripted oracle that passes everywhere gives a sample censored low at 0.10 V, one that fails everywhere a sample censored high at the top supply, brackets moved up and down, and the search's own check refuses a result that its trials contradict.
   * - F8
     - A refined table under the kit's ``del_1_7_7`` template trips ABC's assertion in ``Scl_LibertyScanTable``; the first-sample cells alone do not map.
     - high
     - One ``lu_table_template`` per table shape (``del_1_<rows>_<columns>``); every library carries ``inv_1``, ``nand2_1``, ``buf_1`` and ``conb_1``.
     - ``tests/test_writer.py``: the template names and sizes, yosys-abc reads a written library, and the same library with a template one point short makes yosys-abc abort. ``make check`` reads every written library with yosys-abc (``helvchar abc-read``), which skips the flip-flops as sequential and nothing else, and maps the small design on each of them (``make map``).
   * - F9
     - Excluding a cell can remove the only flip-flop of a library, so mapping has nothing to map to.
     - medium
     - The exclusion writes a pending row; mapping stops with a stated reason.
     - ``tests/test_mapping.py``: the small design on a library written without flip-flops (a copy of the hd ``tt_025C_0v90`` sample of commit 9de972f) stops with the reason and its ``helvchar:mapping:`` pending row, and so does a library without a tie cell; ``make map`` in ``make check`` maps the design on all four written libraries and fails when one cannot be mapped. The exclusion rule itself is not built yet (VDDmin).
   * - F10
     - A fixed-time stimulus fails at 0.45 V and passes at 0.30 V because the driver chains have not settled.
     - high
     - Every window is at least 100 nominal FO4 delays long at the supply tried.
     - ``tests/test_vddmin_monotonic.py``: the nominal sample of every cell of the CI study, swept from 0.10 to 0.60 V in 10 mV steps, changes from pass to fail once, at the VDDa that its search finds. ``tests/test_vddmin_bench.py`` checks the FO4 table's interpolation and re-measures it at two supplies.
   * - F11
     - Loading the full ``sky130.lib.spice`` section costs about 8 s per ngspice start.
     - high
     - A per-process include of the same MOS and poly-resistor model files, read out of the section (0.2 s).
     - ``tests/test_models.py``: an inverter and a flip-flop deck with the include and with the full section agree to 0.1%, nominal and with mismatch at a fixed seed.
   * - N1
     - At 0.9 V the slew axis of hd ``inv_1`` spans 0.01 to 98 ns, and at the planned 13 points an axis its rise transition still missed the centre check by 6.1% (26 ps).
     - high
     - Up to 25 points an axis; the same table met 3% and 1 ps at 24 by 19 points. Both figures are from probe runs of ``characterise_arc`` on the tree of commit 45d26ff with the cap set to 13 and to 25. Once refinement looked at rectangle centres and split only the axis that bends (commit e8838c0), the CI build needed 9 to 22 points an axis.
     - The build of the CI sample: every table of both libraries at both corners is written (``make bench`` lists the grids).
   * - N2
     - Sign-off's between-point run samples its waveform with a largest step of ten times its print step. In ``signoff run`` on the libraries of commit 14a306a and 09cd4f2, for hdll ``inv_8`` at 1.8 V it read -13.37 ps where the same deck rerun with a 100 times smaller step gives -14.92 ps, and for hdll ``nand3_1`` at 0.9 V 10.32 ns where a 10 times smaller step gives 10.69 ns (3.5%). A table that sits 0.7 ps or 1.4% off the true value then fails the 2 ps or 5% bound, and both items failed.
     - high
     - helvchar resolves its own output edges with a step of a tenth of the expected transition (a fifth gave 10.87 ns at the point above, 1.6% off), and checks rectangle centres, which are the points that sign-off's between-point check takes. No row stands on the pending list for this, because a between-point check is an accuracy gate.
     - ``tests/test_independent.py`` (helvchar against a netlist-mode deck with a 0.1 ps step, within 1%); ``signoff run`` on both configurations, whose arcs check passed on every item from commit e8838c0 on.
   * - N3
     - The input charge integrated over a coarse step came out with the wrong sign at hdll ``inv_8``, 10 ps slew and 0.59 pF, because the 17 ps current pulse of the input ramp was sampled by a few points.
     - medium
     - The charge is measured at one point of each arc (the kit grid's middle), with a step of a twentieth of the input ramp; a charge of the wrong sign stops the cell.
     - ``tests/test_independent.py``: the pin capacitance of hd ``inv_1`` against charge integrated from a netlist-mode deck, within 1%.
   * - N4
     - The hdll CDL gives ``conb_1``'s ``res_generic_po`` no w or l, so the model's resistance is 0 and its mismatch term divides by zero; ngspice stops on ``r = nan``, and so does sign-off's own reading of that CDL.
     - medium
     - The converter gives that resistor w = 0.48 um and l = 0.045 um, measured from the cell's poly resistor marker in the kit's GDS (the same as hd's ``conb_1``). Sign-off simulates this cell alone from helvchar's converted netlist (a ``[[cell]] netlist`` entry in ``signoff/hdll.toml``).
     - ``tests/test_netlist.py``: every CI cell converts and settles at the rails; ``signoff run signoff/hdll.toml``, logic check of ``conb_1``.
   * - N5
     - The hdll CDL draws flip-flop transistors as ``nfet_01v8`` with w = 0.36 um, below the continuous model's narrowest bin (0.42 um), so ngspice finds no model.
     - medium
     - Such devices are mapped to ``special_nfet_01v8``, the name that hd's CDL gives its own 0.36 um flip-flop transistors, for w from 0.36 up to 0.42 um and l from 0.15 up to 0.18 um, tops excluded; anything else stops the conversion. The tops are excluded because ngspice, run from the kit's initialisation, bins as min <= value < max and finds no model at l = 0.18 um or w = 0.42 um, where its default mode had found one.
     - ``tests/test_netlist.py``: hdll ``dfrtp_4`` simulates an operating point, the converted devices just inside the range conduct, a device at l = 0.18 um stops the conversion, and ngspice finds no special nfet model at either top; the CI build characterises hdll ``dfrtp_4`` at both corners.
   * - N6
     - A side state that does not sensitise its arc (hd ``a21oi_2`` B1 to Y with A1 and A2 high, where Y stays low) makes every delay measure of the pilot fail. The pilot takes that for an edge not yet crossed, doubles its window, and after 8 runs stops with "the output did not settle", which names no state. The 8 runs took 10.7 s in a probe run of ``Runner.pilot``, whose code is that of commit 54a8fe2.
     - medium
     - Before any transient, one deck per arc runs an operating point of each side state with the input low and with it high. The output must sit within 10% of the supply of the rails that the sense gives, and a state that does not stops the cell with its name.
     - ``tests/test_side_states.py``: the state A1&A2 of hd ``a21oi_2`` B1 to Y fails by name, placed first or last, after one ngspice run; the rail limit just inside and just outside 10% in both senses.
   * - N7
     - ``make`` with no arguments ran one ngspice at a time, 7 min 6 s on 8 cores for the default library. Running the cells alone in parallel leaves the slowest cell as the wall time (hd ``a21oi_2`` took 362 s of the 847 s of reach and characterisation at ``tt_025C_0v90`` in the ``make -j1`` run of commit c75d024 on 8 cores).
     - medium
     - The default target runs ``JOBS`` steps at a time (every core unless make is given its own ``-j``), and the arcs of one cell run in parallel on job slots borrowed from make's fifo jobserver, so the build never runs more ngspice processes than the job count. In that commit a side state still ran its points in one process, so hd ``a21oi_2`` B1 to Y (three states, 237 s) was the longest step. The side states of an arc have since run in parallel too, each in its own process on a borrowed slot.
     - ``tests/test_pool.py``: make at ``-j1``, ``-j3`` and ``-j8`` lends 0, 2 and 3 extra slots to four tasks; tokens go back after a failure, and results keep task order whichever ends first. Run on commit c75d024 with 8 cores: ``make -j1`` took 910 s and plain ``make`` 309 s, and the two libraries and the committed sample were byte-identical.
   * - N8
     - A timing check judged by the time the output spends on its old side of 50% after the clock edge (the integral of a comparison) moved with the largest time step, because the comparison is resolved only to the step at the crossing. In probe runs of the hold fall check of hd ``dfrtp_4`` at 1.8 V, 0.5 ns slews, the limit was -172.6, -169.7 and -169.0 ps with a largest step of 1/20, 1/50 and 1/200 of the settling time, and with the integral it had been -162.7 ps at 1/50.
     - high
     - The delay is the last crossing of 50% after the clock edge, interpolated by ngspice's ``meas``, on a copy of the output whose last sample is forced to the new rail, so that an output that never moves still gives a crossing (at the end of the run, which fails the check). The largest step is 1/50 of the settling time.
     - ``tests/test_flipflop.py``: for hd ``dfxtp_1`` at 1.8 V, the setup and hold values of the bisection deck equal those of an independent sweep deck (plain ``.meas`` on each offset, offsets one bisection step apart) within one step; ``tests/test_constraint.py``: the bisection against a scripted oracle.
   * - N9
     - A flip-flop testbench that trusts the power-up state measures clock-to-Q from whichever value the operating point chose, and a stored value equal to the new one gives no edge at all.
     - medium
     - Every flip-flop testbench writes the stored value with a clock edge (or holds it with the clear) before the measured edge, and checks that the output sits at the opposite rail just before that edge.
     - ``tests/test_flipflop.py``: hd ``dfxtp_1`` with Q forced low and high at power-up gives the same clock-to-Q within 1%, and a flip-flop whose data is read inverted stops the deck.
   * - N10
     - A clear arc without ``when`` holds, point by point, the delay of the slowest clock and data level and that level's transition. For hdll ``dfrtp_4`` at 1.8 V and the smallest load, the clock-high levels are slower below a RESET_B slew of about 0.6 ns and the clock-low levels above it, and the transition of the slowest level jumps there from 27.8 to 38.1 ps. No bilinear table meets a jump, so the refinement kept splitting the slews around 0.6 ns and would have left the cell out. The first flip-flop build was stopped after 94 runs of that arc.
     - high
     - One clear arc per clock level (``when : "CLK"`` and ``when : "!CLK"``), each holding the slowest of the two data levels, whose delays differ by under 0.1 ps there. Each table is smooth and converges in 2 to 5 rounds.
     - ``tests/test_sequential.py`` (the two clear arcs and their states); ``tests/test_writer_sequential.py`` (the ``when`` of each); the CI build, in which every clear table of both libraries converges, and ``signoff run``.
   * - N11
     - The clock's low pulse was bisected only for storing 1. ``signoff run`` on the first flip-flop libraries found hd ``dfxtp_1`` still failing at 96.52 ps where the table gave 91.48 ps (1.8 V, 10 ps slew), and at 2346 ps where it gave 2221 ps (0.9 V), with Q at 1 and D at 0: storing 0 needs the wider pulse.
     - high
     - A clock pulse is bisected for storing 1 and for storing 0 in the same session, and the table holds the wider.
     - ``tests/test_constraint.py``: the stimulus for storing either value, and the wider of two scripted widths in both orders; ``signoff run``.
   * - H1
     - In a build made apart from the project at hdll ss_n40C_1v44, the CI sample failed sign-off's arcs check on 23 items, every one an output rise 6 to 10% faster than sign-off's reading. helvchar ran ngspice in its default mode, and sign-off runs it with the kit's ``spinit`` settings (``set ngbehavior=hsa``). The default mode also counts a model bin's top edge as inside the bin, where the kit's mode counts it as outside, so a device on an edge gets other model parameters. hdll's pull-ups (``pfet_01v8_hvt``, l = 0.18 um) sit on such an edge, and hd's tables at tt did not move.
     - high
     - Every run starts from a ``.spiceinit`` in its run folder that holds the kit's ``spinit`` as read when the run starts, then the run's own settings and an ``echo`` of each kit variable. A run whose echoed variables differ from the kit's stops with the deck's name, and so does a missing or unparsable kit ``spinit``.
     - ``tests/test_initialisation.py``: one point of hdll ``buf_1`` at ss_n40C_1v44 through helvchar's runner lies within 0.5% of the same deck run by plain ngspice from the kit's ``spinit``, and more than 1.5% from plain ngspice without it (rise 289.133 ps, 289.133 ps and 276.819 ps; fall 222.292 ps, 222.292 ps and 216.804 ps). An init file without the kit's lines, short of one of them or with another mode fails the run, and a missing or garbled kit ``spinit`` fails it before ngspice starts. The CI sample rebuilt with the runner of commit 9316443 was compared with the samples of commit 767c43e at the grid points that both hold. hd was as it was (two values of hd ``nand2_1`` at 1.8 V moved in the sixth digit). hdll's combinational rise tables (``cell_rise`` and ``rise_transition``) moved by 0.25 to 0.64% at the median at 1.8 V and by 2.5 to 4.0% at 0.9 V, its fall tables by at most 0.33% and 1.06% at the median, and its pin capacitances by under 0.6%. ``signoff run`` passed both configurations on it. A scratch build of hdll at ss_n40C_1v44 with the same runner passed sign-off's arcs check on 135 of 135 items.
   * - N12
     - In the first build of the CI sample from extracted netlists, the hdll slew ceiling at tt_025C_0v90 rose from 42 ns to 103 ns (hdll ``inv_1``'s pull-up is slower as drawn), and the slew axes, extended at their last ratio past the ceiling, reached 225 ns. There, hdll ``a21oi_2`` B1 to Y has three side states whose fall delays lie within 0.05% of each other (53.066, 53.067 and 53.058 ns at 201 ns and 9.3 fF), so solver noise decided the slowest state from point to point, while the fall transition of ``A1&!A2`` is 5% above the others'. The table kept switching between the two transition curves, missed 4.2% (1129 ps) between points at 25 by 14 points, and the cell was left out of the hdll library at 0.9 V.
     - high
     - Side states whose delays lie within 0.1% (ten times ``reltol``) of the slowest count as equally slow, and the one with the largest transition is taken, with its own delay. The slew axis now ends at the ceiling itself (103 ns there) instead of the first point past it.
     - ``tests/test_side_states.py``: two scripted states 0.05% apart take the faster one's larger transition, and 0.11% apart the slower one's own, each with the states in both orders; ``tests/test_grid.py``: the axis ends at the ceiling, just past and just short of a ratio step; the CI build, in which hdll ``a21oi_2`` is written at both corners.
   * - N13
     - In the same build, sign-off's arcs check failed hdll ``dfrtp_4`` at tt_025C_0v90, RESET_B to Q with the clock high, fall transition at a RESET_B slew of 161 ns and 0.5 fF: the table gave 3167 ps and sign-off's ngspice 2958 to 3005 ps. helvchar's own deck gave the same 2375 ps (before the derate) at any step and method, but the figure depends on when the clear edge comes after the clock edge that stored the value: 2103, 2264, 2368 and 2516 ps at 50 ns, 0.3, 1 and 10 us in a deck of its own, because internal stack nodes (``net144``, ``net81``) drift by leakage for microseconds at 0.9 V. At a RESET_B slew of 1.5 ns the same change moved it by 0.6%. helvchar's set-up phases grew with the measured slew (2 half periods, about 1 us at that point), so the table's slew axis carried that drift.
     - medium
     - In the clear arcs, the phases that write the state take the window of the arc's fastest slew and largest load, the same for every point of a table, and only the measured phase grows with the slew.
     - ``tests/test_sequential.py``: the clock edge that stores the value and the measured clear edge lie two set-up phases apart at three slews; the CI build and ``signoff run`` on it.
   * - C1
     - ``conb_1`` has no input, so no pattern makes its outputs move, no VDDmin onset is found, the cell is undecided and left out, and mapping and timed paths are skipped while CI passes.
     - high
     - A tie cell is judged on its static output levels, a cell whose samples all pass at 0.10 V is included with its VDDmin given as below 0.10 V, and CI fails when a written library cannot be mapped.
     - ``make map`` in ``make check`` fails CI when the small design cannot be mapped on a written library (``tests/test_mapping.py``). ``tests/test_vddmin_stimulus.py`` gives ``conb_1`` its static-level window and ``tests/test_vddmin_samples.py`` runs three samples of hd ``conb_1``, each censored low at 0.10 V, as all 200 of the CI study are in both libraries. The inclusion below 0.10 V belongs to the fit, which is not built yet and stands on ``signoff/pending``.
   * - C2
     - The sigma gate compares the fit with itself, so a likelihood error that scales every sigma by 0.6 passes every proof gate while VDDmin is 19.5 mV low.
     - high
     - To be built with the proof: the reference sigma is taken directly from the 2000 VDDa values (sample standard deviation or quantile spread), not from the fit.
     - Not built yet (VDDmin proof); the rule stands on ``signoff/pending``.
   * - C3
     - The VDDmin pattern never asserts reset, so ``dfrtp_4`` is qualified with its reset untested.
     - high
     - Cells with asynchronous set or reset get windows that assert it against the opposite stored value in both clock phases, release it, and check that the value holds, judged by the same failure criteria.
     - ``tests/test_vddmin_stimulus.py``: the clear of a ``dfrtp`` view and the preset of a ``dfstp`` view meet the opposite stored value with the clock low and high, and the windows after their release hold. ``tests/test_vddmin_bench.py``: hd ``dfrtp_4`` with the four devices that RESET_B drives made 20 times longer passes every window but one at 0.5 V, where the intact cell passes all, and fails in window 12, the clear asserted with the clock inactive, by write. The hd and hdll ``dfrtp_4`` studies record the window of each sample's failure, but they run apart from CI (see V4).
   * - X1
     - A model include that names only MOS files gives ``conb_1``'s poly resistors no model, so every library loses its tie cell.
     - high as written, none as built
     - The include already loads ``models_resistors`` and the ``parameters_res`` files of the section.
     - ``tests/test_models.py``: the deck that compares the include with the full section for ``tt`` and ``tt_mm`` now holds hd ``conb_1`` and compares the current that its HI resistor draws (156.385 mA into 1.0 V nominal, 189.599 mA at seed 7 of ``tt_mm``, equal to every printed digit).
   * - X2
     - The CI budget left out costs that the plan itself measured (model loads of the sample decks, the search ladder, faults that re-simulate whole cells, the flip-flops' measured characterisation), some 230 single-core minutes in all.
     - high
     - Characterisation and the samples must get cheaper per point; nominal runs merge parallel fingers (X3).
     - ``make bench`` before and after, run side by side, and the 2-core CI time, in the closing note of the extracted-netlist change. The VDDmin part is not built yet.
   * - X3
     - Merging parallel fingers by averaging ``ad`` and ``as`` puts a reversed finger's source area on the drain node, so the merged ``inv_8`` has the wrong output capacitance.
     - medium
     - ``helvchar.netlist.merge_fingers`` exchanges ``ad``/``as`` and ``pd``/``ps`` of a finger written the other way round before the average, weighted by each instance's finger count.
     - ``tests/test_merge.py``: hd ``inv_8`` and hd ``dfrtp_4`` from their extracted netlists, merged and per finger, at one point each, agree within 0.1% in delay, transition and (``inv_8``) input charge; a 5% larger load moves the delay by over 2%. Hand-written pairs that differ in ``w``, in a node or in model stay two instances, and a reversed finger merges with its areas exchanged in both line orders.
   * - X4
     - A cell that stops matching after a kit or netgen update falls back to its schematic while sign-off still counts it in the extracted group, so its schematic error hides in the 10% median.
     - medium
     - Only a layout that does not match its schematic, or a schematic device that can't be matched, leaves a cell on its schematic. The netlist step stops unless those cells are exactly the ones that the sign-off configuration lists with ``[[cell]] netlist``, on the very file that is characterised, and each has its ``helvchar:netlist`` row on ``signoff/pending``.
     - ``tests/test_extraction.py``: with ``signoff extract`` itself, a configuration that lacks the hdll ``a21oi_2`` entry, one that lists hd ``inv_1`` (which extracts), one that points sign-off at another file, a missing and a stale pending row; with a stand-in for the tool, any other failure, an unread line, a missing file, a wrong exit code and a garbled netlist.
   * - X5
     - A cell left on the hdll CDL keeps ``m=8`` as one instance with one mismatch draw, which understates the weak-inversion tail.
     - low
     - ``helvchar.netlist.write_run_netlist`` with ``mismatch`` (``split_fingers``) writes one instance a finger, keeping an extracted netlist's fingers as they are. No command runs mismatch yet: the VDDmin bench, which will use it, is not built.
     - ``tests/test_mismatch_fingers.py``: the mismatch form of hdll ``inv_8`` on its CDL holds 8 pull-down and 8 pull-up instances, and at ``tt_mm`` with the gate at 0.45 V the 8 pull-down currents all differ and change with the seed, while the nominal models give 8 equal ones.
   * - B1
     - "``make`` exits non-zero when any cell of the list did not build" fails every CI run, because hdll ``dfxtp_1`` is a missing twin in every build, and fails every table miss or VDDmin exclusion that the plan lists as a miss that does not fail CI.
     - high
     - A final check (``python -m helvchar.exclusions``) reads each ``.excluded`` list against ``signoff/pending``. A cell left out passes only with a row whose key names it (at the library's corner, where the key gives one) and whose reason begins with its kind (``missing twin``, ``refused``, ``failed``, ``table miss``). A support cell, or a flip-flop that Yosys' ``dfflibmap`` maps the small design to among the listed cells, fails even with a row.
     - ``tests/test_exclusions.py``: the CI lists of both libraries pass; a planted table miss of hd ``nand3_1`` passes with its row and fails without it, and with a row of another corner, of ``nand3_11`` or of another kind; ``inv_1``, ``nand2_1``, ``buf_1`` and ``conb_1`` left out fail with a row; hd ``dfxtp_1`` failed fails with a row while ``dfxtp_4`` failed passes with one, in both list orders. CI runs the check on the CI sample.
   * - B2
     - Raising that exit inside the merge makes make delete the library just written (``.DELETE_ON_ERROR``), stops the other corners of the same ``make -j``, and skips the summary that should name the cell.
     - high
     - The merge writes the library and its ``.excluded`` list and exits 0 whatever was left out; it fails only when no cell of the list was built, or on a record made with another ceiling. ``make``, ``make libraries`` and ``make check`` run the summary and then the final check last.
     - ``tests/test_make_flow.py``: a list with the latch hd ``dlxtp_1`` and an ``inv_8`` whose planted netlist (``tests/cases/inv_8_stuck_high.spice``) fails its reach writes the library of ``buf_1`` and ``conb_1``, names both cells in ``.excluded``, and fails the final check, which passes once rows name both. ``tests/test_missing_twin.py``: the merge of a failed, a refused and a missing cell.
   * - B3
     - A failure record is never retried: its prerequisites do not include the code, so after a deck fix make still reports the old failure.
     - medium
     - A step that fails or refuses a cell writes ``<cell>.failed`` in place of its target, and the Makefile marks every target ``.NOTINTERMEDIATE``, so make remakes the missing target on the next run.
     - ``tests/test_make_flow.py``: with the planted ``inv_8`` netlist the build leaves ``inv_8`` out; with the netlist mended, the next build reruns only ``inv_8``'s reach and characterisation and the merge, and the final check passes.
   * - B4
     - Every table's slew axis ends at the corner's ceiling, so "adding a cell rebuilds that cell alone" either leaves the others' axes short of a raised ceiling, or, as built, rebuilds every cell on any change of the list, because ``ceiling.json`` also stored the list and the views and netlists depended on it.
     - high
     - ``ceiling.json`` holds the value alone and is rewritten only when it changes; the list is a prerequisite of the ceiling and of the merge; views and netlists are rewritten only when they change; the merge refuses a record made with another ceiling.
     - ``tests/test_make_flow.py``, from the files that real runs rewrote: ``conb_1`` added below the ceiling rewrites its own files and the merged library only; ``inv_1`` added above it rewrites the ceiling and every cell record; ``conb_1`` removed rewrites the merged library only. ``tests/test_selection.py``: the ceiling file keeps its date for the same value and is rewritten for a value 1e-12 higher or lower. ``tests/test_missing_twin.py``: the merge refuses a record made at another ceiling.
   * - R1
     - Making every timing-check step fine enough for pass and fail to change once costs more than both levers save. The check transients are limited by their largest step, the judged delay jumps 57 times further than one resolution step moves it at the non-monotone point, and a factor of 4 in check cost already eats the 26% and 27% savings.
     - high
     - Both choices were measured at six points of hd ``dfrtp_4`` at 0.9 V (the README's Timing-check resolution). Fewer halvings (9 to 12) still wrote the clock pulse's 9370.66 ps from inside its failing band. A largest step of a hundredth of the settling time, in place of a fiftieth, made every scan change once for 1.7 times the searches' CPU, and the checks now take it (the hold tables a four-hundredth, T1). It does not resolve every point: searched again by plain halving, four entries at 0.9 V of the build that made the samples in ``lib/`` (two each of hd ``dfxtp_1`` and hdll ``dfrtp_4``) came out 5 to 31 ps from the bracketed search's, with failing bands a few grid cells above the first pass. They stand on ``signoff/pending``. With the stops and the bracketed search, the CI sample's characterisation went from 79.7 to 63.5 minutes (20%) and hd ``dfrtp_4`` at 0.9 V from 767.9 to 591.5 s (23%) in a side-by-side ``make bench`` with 6ee7aa3; hd ``dfxtp_1`` at 1.8 V, with no clear arcs to shorten, went from 200.3 to 228.3 s.
     - ``tests/test_check_resolution.py`` at the six points, and one listed miss each of hd ``dfxtp_1`` and hdll ``dfrtp_4``; ``tests/checkpoints.py measure`` for the table of both choices; ``tests/replay.py`` for the plain-halving re-run of the CI build; ``make bench`` of this tree beside 6ee7aa3 in one sitting.
   * - R2
     - A scan of 40 resolution steps around the value that the bracketed search writes (9412.29 ps) no longer reaches the passing widths at 9370 to 9375 ps, so the known non-monotone point would pass the test.
     - medium
     - At each point, plain halving and the bracketed search must write the same value, and the scan covers 64 grid cells either side of it.
     - ``tests/test_check_resolution.py``: each point's table narrowed to the rows and columns up to it is searched both ways and must give the same values; the scan of the 129 grid values from 64 cells below the point's value to 64 above must fail up to the 64th and pass from the 65th. With the first build's step that scan changed five times at the clock's low pulse and at the removal (the README's table). ``tests/test_constraint.py``: on a scripted oracle, the bracket gives plain halving's value with the limit on and just past either window end, with a window that widens twice downward and twice upward, and with a prediction outside the bracket.
   * - R3
     - ``stop when`` in a combinational delay deck ends the run before the input-charge integral that gives pin capacitance, and ngspice returns the shortened integral with no error, so the strict parser would take a smaller fall capacitance; a test of delays and transitions alone would pass.
     - medium
     - A point that carries a charge integral has no stop; every other delay point stops once its output is past the farthest level measured after its last measured edge.
     - ``tests/test_stop_when.py``: decks of hd ``nand2_1`` (a plain point, then a charge point) and of hd ``dfrtp_4``'s clock arc and a clear arc at tt_025C_1v80 are run with and without their stop lines. Every printed result, charges included, and ngspice's own report of every measurement must agree to the last printed digit; each plain point's run must end well before its stop time and the charge point's must not. A charge point that stops at the output's crossing, tried on a copy of the tree, gave a fall charge 6.3% short with no ngspice error and failed the test. So did a stop line with its condition on time first, whose breakpoint moved a later transition.
   * - R4
     - The plan said that what remains between helvchar's and the kit's tables is the model release, but hd ``nand3_1`` B falling is 9% over the kit's with the combined models and 8% under it with the older ones, and ``inv_1``'s 27% rise was never run with them.
     - medium
     - The model release is named as the cause for the flip-flops' clock-to-Q alone; for the other differences the README says that no cause was found. The combined models stay, because the CI sample as a whole lies closer to the kit's tables with them.
     - ``tests/test_model_release.py``: helvchar's clock-to-Q deck of hdll ``dfrtp_4`` at tt_025C_1v80, run at commit 046975d, gives falls of 1.121 and 1.105 of the kit's with ``libs.tech/combined`` and 1.003 and 0.988 with section ``tt`` of ``libs.tech/ngspice``, and the test requires the older models' falls to lie nearer the kit's. The whole-sample medians (7.3% and 8.3% against 6.2% and 6.9%) come from a build made apart from the project, which the project has not repeated.
   * - R5
     - Removing the row of hdll ``dfrtp_4``'s clock-to-Q fall because a run with the older models passes would swap a failing case for a passing one.
     - medium
     - The row ``helvchar:kit:sky130_fd_sc_hdll__dfrtp_4/CLK-Q/cell_fall`` stays, with the measured cause in its reason.
     - ``signoff/pending``, printed by every CI run.
   * - P3
     - Pass and fail are not always monotonic in supply: 3 of 100 pilot samples passed below a failing band, which bisection alone need not find.
     - high
     - After each bisection the search tries 16, 32 and 64 mV above its result, and a failure there moves the bracket above it; ``make bench`` counts the samples whose bracket moved.
     - ``tests/test_vddmin_search.py``: a scripted sample that passes at 0.28 to 0.29 V, fails from 0.30 to 0.37 V and passes from 0.38 V ends at 0.38 V with a ladder move, two failing rungs in both orders move the bracket above the higher, and a band between rungs is shown to stay unfound. ``tests/test_vddmin_monotonic.py`` sweeps seeds 1 to 20 of hd ``dfxtp_1`` from 0.15 to 0.50 V in 10 mV steps and requires the search to find the highest failure of every seed that is not monotonic. None of the 20 was, so the requirement had nothing to judge there, and every seed's VDDa lay within 10 mV above its sweep's highest failure. In the study of 200 samples of every cell of the CI sample (see P5), the ladder moved the bracket of one sample, of hdll ``dfrtp_4``.
   * - P4
     - With the trapezoidal rule, settled nodes rang by about 5% at 0.25 to 0.3 V and moved the nominal VDDa by 4 mV.
     - medium
     - The bench decks integrate with Gear, ``chgtol=1e-18`` and ``abstol=1e-15``.
     - ``tests/test_vddmin_settings.py``: the nominal sample of hd ``dfxtp_1`` gives the same VDDa (0.268 V) and the same supplies tried with ``chgtol=1e-19``, ``abstol=1e-16``, ``reltol=1e-4`` and a two-hundredth of a window.
   * - P5
     - A flip-flop bench transient costs about 0.47 s, not the 0.17 s the budget assumed, so 200 samples of one flip-flop take 12.6 single-core minutes.
     - high
     - The budget is taken from ``make bench``; where it does not fit, the CI study shrinks to a named fixed subset of cells, never to fewer samples.
     - ``make bench`` gives each study's seconds a sample. In the study of all 19 cells described under VDDmin samples in the README, hd ``dfxtp_1`` took 6.3 s a sample (20.8 single-core minutes for 200) and hd and hdll ``dfrtp_4`` 15.8 and 18.5 s (52.8 and 61.9 minutes), and in a first CI run with the 16 cells judged by DC the unit tests alone took 56 minutes on two cores beside the build, with the hdll part of it still to run, so CI studies the 8 hd cells judged by DC, and the other 11 stand on ``signoff/pending`` with their cost.
   * - P6
     - ``mismatch_factor=0`` does not switch off ``special_nfet_01v8``, whose mismatch answers only to ``MC_MM_SWITCH``.
     - medium
     - The bench's driver and load wrappers set both parameters to 0.
     - ``tests/test_vddmin_bench.py``: hd ``dfxtp_1`` in a wrapper with both parameters gives the nominal clock-to-Q at seeds 1 and 2 (3.155720e-10 s and 3.175240e-10 s rise and fall, equal to the nominal deck), while ``mismatch_factor=0`` alone leaves its fall 0.995% apart between the seeds. On the hd ``nand3_1`` bench, every driver node is identical between seeds 1 and 2 and the cell's output differs in all 9 windows.
   * - P8
     - A largest step of a twentieth of a window leaves single samples unconverged, moving some by up to 34 mV, while the quantiles stand still.
     - high
     - A largest step of a hundredth of a window.
     - ``tests/test_vddmin_settings.py``: seeds 1 to 20 of hd ``dfxtp_1`` give the same VDDa and cause at a hundredth and at a four-hundredth of a window (20 of 20; the bound is 4 mV, see V3).
   * - P9
     - Transient samples of every combinational cell would cost about 1.5 s each and break the CI budget.
     - medium
     - A combinational cell's windows are judged by DC operating points of the whole bench, bisected over supply like the transients.
     - ``tests/test_vddmin_bench.py``: the DC and transient benches give the same VDDa and cause on seeds 1 to 20 of hd ``nand3_1`` and of hdll ``nand3_1`` (40 of 40). ``tests/test_vddmin_measure.py`` runs the window measurements on scripted waveforms just inside and just outside each criterion.
   * - V2
     - DC judging gives no level of its own to a held value or a disabled output.
     - medium
     - DC judging only for cells whose view has no ``ff``, latch, ``statetable`` or three-state output.
     - ``tests/test_vddmin_bench.py``: the DC bench and its judge refuse hd ``dfxtp_1`` and a three-state copy of the ``nand3_1`` view, each naming the reason; ``tests/test_vddmin_stimulus.py`` refuses a latch and a three-state cell any pattern.
   * - V3
     - A 2 mV bound between a hundredth and a four-hundredth of a window fails a correct build on 30% of seed sets.
     - medium
     - The bound is the measured 4 mV, on a fixed seed set, kept as a listed miss if its seeds fail.
     - ``tests/test_vddmin_settings.py`` with seeds 1 to 20 of hd ``dfxtp_1``. All 20 agreed exactly, so no listed miss was needed.
   * - V4
     - The budget left out the swing fault on ``dfxtp_1`` and the step test, and took a flip-flop sample's cost from an independent bench.
     - medium
     - ``make bench`` gives every study's cost, the closing notes count every test and study, and the CI study shrinks to a named fixed subset if it does not fit.
     - ``make bench`` prints every study's cost, and the closing note of the samples issue counts the CI run with every test and study. The studies that did not fit (the three flip-flops and the hdll cells) stand on ``signoff/pending`` with their cost.
   * - T1
     - At 0.01 ns slews the hold bench set D up 0.4 ns early, and hd ``dfxtp_1`` hold rise missed direct searches by 5.4 and 55 ps.
     - high
     - D set up one settling time past the setup bracket; step 1/400.
     - ``tests/test_independent_hold.py``
   * - T2
     - Check load and clear history unstated; with clock edges during the clear, hd ``dfrtp_4`` recovery came 34 ps (1.8 V) and 2.05 ns (0.9 V) after its table.
     - medium
     - README Flip-flops states both.
     - Uncommitted ngspice decks at d0a14f8.
