Design review findings
======================

The table below holds the findings R1 to R15 of the design review, and a second
table the findings R16 to R21 on the bus-speed and model-set changes. Two more
tables hold the findings R22 to R25 on the bus design and R26 to R31 from the
prototype of the calculator and the review of its amendments. Each row gives
the case that showed the fault, its severity, the fix taken into the design and
the test or run of this repository that covers it. The figures in the failing
cases are those of the design review. The last column gives the state of the
first release, which characterises hd ebufn_1 and einvp_2 at the three locked
corners. Where a row says that the cover comes with later work, the fix is a
rule of that work and applies from its start.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Four hd ebufn_1 drivers and one receiver on 500 um of met2 at tt. The
       calculator left the enabling driver's own Z out of its load and looked
       up 51.2 fF instead of 54.7 fF, giving 739 ps against 787 ps (-6.1%).
     - high
     - The load is every pin on the net as OpenSTA forms it, the enabling
       driver's own Z included.
     - The pin sum equals the ``total_output_net_capacitance`` that
       ``report_dcalc`` prints (``test_pin_sum_is_what_report_dcalc_prints``
       in ``tests/test_bus_load.py``), and the table is read at the effective
       capacitance plus the driver's own Z
       (``test_iteration_ends_at_its_fixed_point_with_the_index_shift``).
       The four-driver default case, 300 um of met2 with two receivers,
       is within -0.43% to +1.27% of full-bus ngspice at tt_025C_1v80 and
       ss_125C_1v60 (Bus delay calculator of hd).
   * - R2
     - signoff loads a three-state output with the whole index, so the
       delivered library's arcs items on Z delay and slew miss by 10% to 49%.
       Read as failures, they would fail every run.
     - high
     - These items stand in ``signoff/pending`` as ``tool:`` rows with the
       kit ebufn_1 measurement as reason, so a whole run ends OPEN (exit 0).
       signoff on the raw library, the index-shift test and the unseen-point
       check stand in and fail CI when they miss. ``signoff run --release``
       stays refused until signoff loads three-state outputs as OpenSTA does.
     - The two signoff runs of ``signoff/ci_hd.toml`` in CI. The delivered
       library is run whole and ends OPEN with only the ``tool:`` rows and the
       listed leave-outs, and the raw one is run with ``-D variant=raw --only
       logic,liberty,arcs``. On the kit's own ebufn_1 at tt, signoff 1.6c
       reported the kit's Z tables 9.0% to 49.2% below ngspice.
   * - R3
     - With a library of tri-state cells only, ``abc -liberty`` after
       ``tribuf`` and ``synth`` skips all four cells and stops, and ``check``
       reports conflicting drivers on the bus. A bound of no error or warning
       could never pass.
     - high
     - Map with a techmap of ``$_TBUF_`` to ebufn and of ``$_NOT_`` to einvp
       with TE tied high, without ``abc``. The multiple-driver warning on the
       bus net is the one expected message.
     - Comes with later work (Yosys mapping).
   * - R4
     - Z capacitance taken as whole-swing charge missed full-bus ngspice by
       -5.5% to +16.5% on two hd ebufn_1 at tt, and one enabled with seven
       disabled hdll einvn_8 (A low) gave 366 ps against 184 ps, because the
       threshold charge is 8.2 fF and the whole-swing charge 19.5 fF. The
       value moves up to 2.6 times with A, and OpenSTA's min analysis adds the
       least value where the index shift used the largest.
     - high
     - Z capacitance is threshold charge per edge and per state of A, from
       the steady state. Max and min views each carry their own index shift,
       and the calculator uses the charge curve of the case's A state.
     - Threshold charge per edge and state of A and the max view are built
       (Method manual, section Pin capacitance), with a second simulation of
       the Z charge (Method manual, section Second pin capacitance). Z's
       value is taken at the reference ramp of R16. The calculator takes each
       disabled driver's branch for its case A
       (``test_every_pin_but_the_enabling_driver_is_a_branch_at_its_node`` in
       ``tests/test_bus_solve.py``). Its two-ebufn_1 part runs on the
       committed cases ``met1_short`` (A low, 50 um of met1, tt_025C_1v80)
       and ``met2_long`` (A high, 560 um of met2, tt_025C_1v80 and
       ss_125C_1v60): -1.62% to -1.26% and +0.05% to +1.20% against full-bus
       ngspice (Bus delay calculator of hd). Neither case is without a wire
       or has a 100 fF load, and ff_n40C_1v95 is not delivered, so those
       points are not run. ``report_dcalc -max`` and ``-min`` come with the
       OpenSTA comparison and the min view, and the einvn_8 part with that
       cell.
   * - R5
     - The kit's Z index includes its own pin capacitance (its value for hd
       ebufn_1 is in Kit median at equal index and at equal external load)
       and the written index another value (3.47 fF in the first plan). At
       equal index the tables are simulated 1.2 fF apart, worth 4.6% to 6.9%
       of median against the 10% bound.
     - medium
     - The project's histograms compare at equal external load. signoff's
       equal-index median is reported with the offset beside it, per kit and
       corner.
     - ``hover_bus/checks/reference.py``, with its figures in Kit median at
       equal index and at equal external load. With the threshold charge of
       this method the offset is larger than the review estimated. einvp_2 at
       tt misses at equal index and holds at equal external load, so it is
       left out at tt and listed in ``signoff/pending``.
   * - R6
     - hd ebufn_1 at ss_125C_1v60 with 0.5 fF, TE_B falling in 10 ps and A
       high gives 52.8 ps when held at the rail since the operating point and
       49.5 to 50.6 ps from a short pull, as signoff starts. The gap of 2.2
       to 3.3 ps is near the 2.5 ps allowance.
     - medium
     - The idle-bus steady state is kept (Method manual, section Enable arc).
       The gap is measured per cell at ss_125C_1v60 on the first two loads,
       and a raw-library item that misses by it stands as a ``tool:`` row
       with the gap.
     - ``hover_bus/checks/enable_start.py``, reported in Enable-start gap at
       ss_125C_1v60, and the raw-library signoff run in CI. One raw item of
       einvp_2 misses by the gap, which the project's deck reproduces with
       signoff's start, and stands as a ``tool:`` row (Enable-start gap at
       ss_125C_1v60, section signoff's own start at the raw item it
       misses).
   * - R7
     - ngspice 45 takes a card without ``binunit`` as 1 (um), but the plan
       read any value other than 1 as metres, which gives about 2e10 instead
       of 1.28e5 for the vsat example.
     - medium
     - A missing ``binunit`` is 1. Only an explicit other value selects
       metres.
     - ``test_vsat_example_bins_to_the_manual_value`` and
       ``test_vsat_example_plays_back_as_the_plain_card`` in
       ``tests/test_showmod.py``. The three cards of the example (binunit 1,
       omitted and 0) give 1.28e5, and each draws the same drain current in
       ngspice as a plain card with vsat 1.28e5 (Device evaluation of hd,
       section vsat example of the binning appendix).
   * - R8
     - An ngspice run whose operating point failed ran past 60 s, and the
       pool had no bound on a run.
     - medium
     - Iteration limits bound each run by count, so a point that does not
       converge fails with ngspice's own error, and nothing is limited by
       seconds (Method manual, section Decks).
     - ``test_no_operating_point`` in ``tests/test_pool.py``, in which a deck
       with no DC solution fails with its path and ngspice's message.
   * - R9
     - On hdll einvp_2 at ff_n40C_1v95 (Z falling), 27 of 72 midpoints miss
       half the bound at 7 by 7 and 16 still miss at 12 by 12 (2.48 ps worst,
       beyond 2 ps). The grid converged at 16 by 19 after 646 runs, and hd
       einvn_8 also reached 12 at tt, ss_125C and ff_n40C.
     - high
     - Only the axis whose own midpoint misses is split, up to a cap on the
       points of an axis (Method manual, section Grids). A table still
       missing at the cap leaves its arc out of the library and stands in
       ``signoff/pending`` with its error.
     - The grid builder and its cap in ``hover_bus/tables.py``, tested on
       synthetic cases in ``tests/test_tables.py``. The two named cases are
       cells of later work.
   * - R10
     - The budgets were undercounted (340 points a table before any split,
       up to 1,260 runs a cell and corner, 8 s a model load through
       ``.lib``). CI on 2 cores came to 39 to 52 min before signoff and the
       bus runs, and past 60 min with the R9 fix.
     - high
     - Decks include the corner's model files one by one (0.4 s a load).
       Converged grids are committed in ``tests/cases/grids/`` and CI
       simulates them without refinement. The CI sample is 6 cell-corners,
       and the budget is restated from counted runs.
     - Model files are included one by one (Method manual, section Decks),
       and CI simulates the committed grids (Method manual, section Grids).
       The timed CI run (``.ci/run`` under ``taskset -c 0,1`` with an empty
       cache) and the budgets that it is held to are in CI time on two
       cores.
   * - R11
     - The Z charge of hd ebufn_1 (A high, Z rising, tt) depends on where the
       floating stack node starts. It is 3.47 fF from the operating point,
       3.75 fF from 0 V and 3.23 fF after Z was high, a 0.52 fF spread
       against the 0.2 fF bound.
     - medium
     - Deck and computation start floating nodes at one stated voltage, and
       the spread is reported beside the figure.
     - ``make zcharge`` (``hover_bus.checks.z_computed``): deck and computation
       start the stack nodes at the operating point, and the start study runs
       the same quasi-static deck from 0 V and from Z's other rail, with the
       spread beside every row (Computed driver-off Z charge of hd). The three
       figures of the finding are whole-swing charges; in threshold charge the
       spread of that row is 1.31 fF.
   * - R12
     - A 55 fF bus on hd ebufn_1 at ss_125C_1v60 lies beyond the driver's
       max_capacitance there (44.9 fF in the kit at ss_100C), so the lookup
       would extrapolate past the grid.
     - medium
     - A bus case keeps every enabling driver within its max_capacitance at
       each corner. A load beyond it is reported as an electrical violation,
       never as a delay.
     - ``max_capacitance`` is written for every cell (Method manual,
       section max_capacitance). The bus case reader refuses a load past it
       at any corner and edge as an electrical violation with no delay
       (Method manual, section Bus cases). On synthetic libraries,
       ``test_load_just_past_max_capacitance_is_an_electrical_violation``,
       ``test_heavier_edge_sets_the_violation_in_either_order`` and
       ``test_violation_at_one_corner_in_either_order`` in
       ``tests/test_bus_cases.py`` hold it.
   * - R13
     - hdll has no technology LEF with ``RPERSQ``, ``CPERSQDIST`` or
       ``EDGECAPACITANCE``, so an hdll bus case had no wire RC.
     - medium
     - Both kits take the wire RC from the technology LEF of the sky130hd
       platform, since they share the metal stack.
     - The wire of a bus case takes its layer values from the technology LEF
       of sky130_fd_sc_hd for both kits (Method manual, section Wire), held
       by ``test_hdll_takes_the_hd_technology_lef`` in
       ``tests/test_wire.py``. The SPEF and the full-bus deck of an hdll case
       come with later work.
   * - R14
     - The turnaround margin subtracted a disable delay (to the end of drive)
       from an enable delay (to the 50% crossing), two events that do not
       bound a contention window.
     - medium
     - The contention window is measured in the full-bus handover run, by
       the rule of the first case below.
     - Comes with later work (full-bus ngspice).
   * - R15
     - The planted fault's device was named X0 of hd ebufn_1, which is an
       nfet in the kit's plain netlist and the Z pfet in the extracted one.
     - low
     - The device is named by its terminals in the extracted netlist.
     - The ``[[fault]]`` entry ``swap_leff_weff`` of ``signoff/hd.toml`` and
       ``signoff/ci_hd.toml``. Its command, the playback check of hd ebufn_1
       at tt_025C_1v80, prints ``playback miss:
       sky130_fd_sc_hd__ebufn_1 X0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
       drain Z`` with the patch and passes without it, in signoff's faults
       check of every CI run. ``test_swapped_leff_and_weff_move_vth0_of_the_z_pfet``
       in ``tests/test_devices.py`` holds the swapped vth0 of that device
       near -0.209 V.

Review of the bus-speed and model-set changes
---------------------------------------------

The design was changed for the Z capacitance under a 10 ns ramp and for the
kit's tables at corners other than tt. The rows below hold the findings R16
to R21 on those changes. The failing cases give the findings' own figures,
and the last column says what this repository builds and runs.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - hd einvp_2 at tt, A high, Z falling: the threshold charge under the
       10 ns ramp is 3.10 fF, while three disabled drivers beside one enabled
       driver behave as 1.90 to 1.94 fF each (10 and 200 ps input, 2 and
       20 fF). The written value put the bus delay 6.6% to 26.9% high.
     - high
     - Z's threshold charge is measured against ramp time, and the written
       value is the charge under one reference ramp, chosen by one rule for
       every cell on a study set.
     - Built (Method manual, sections Z capacitance at bus speed and Bus
       equivalence). The project's decks give 1.92 to 1.94 fF and +7.0% to
       +25.8% for that case (Reference ramp of the Z capacitance). The
       reference ramp is 140 ps, and the bus-equivalence gate runs on every
       cell and corner in ``make lib`` and on the CI sample in CI.
   * - R17
     - Kit medians at ff_n40C_1v95 and ss_100C_1v60 miss by the model set
       alone. On four plain kit cells the ff/tt delay ratio misses the kit's
       by 11.6% median with the combined models and 2.2% with the
       ``libs.tech/ngspice`` models, and ss_100C/tt by 13.5% and 3.6%. The
       reviewer read a left-out locked corner as a CI failure.
     - high
     - A corner with no library is an open ``liberty`` item in signoff, so CI
       ends OPEN. The corner is left out by name with its figure and cause. A
       twin characterisation with the ``libs.tech/ngspice`` cards, never
       delivered, reports the method's own error at those corners.
     - The left-out corner is built: ff_n40C_1v95 stands in
       ``signoff/pending`` with its median and cause (Kit median at equal
       index and at equal external load), and the CI runs of signoff end
       OPEN. The twin characterisation and the ss_100C_1v60 corner come with
       later work and stand in ``signoff/pending``.
   * - R18
     - The computed Z charge was to be compared with the slowest ramp of the
       charge table. On hd einvp_2 (A high, Z falling) the charge still rises
       from 2.13 fF at 1 ns to 3.10 fF at 10 ns, so a correct quasi-static
       computation would miss by more than 0.2 fF.
     - high
     - The computation is compared with a ramp lengthened until doubling it
       moves the charge by less than 1%, with the DC current at the same Z
       voltage subtracted.
     - ``make zcharge`` compares with ramps doubled from 2.5 ns until no
       further doubling moves the charge by 1%, the DC current's charge
       subtracted (tests/test_z_static.py, tests/test_z_computed.py). On that
       case it settles at 20 ns with 3.114 fF, against 3.151 fF computed.
   * - R19
     - With disabled drivers modelled as a capacitance and an R-C branch, the
       calculator's effective capacitance is not OpenSTA's pin sum, so an
       exact test of the lookup index could never pass.
     - medium
     - The exact test is on the calculator's pin sum before reduction, with
       written values of the same view. A second test holds the fitted branch
       to the measured charge at each ramp time within a stated residual.
     - The exact test is ``test_pin_sum_is_what_report_dcalc_prints`` in
       ``tests/test_bus_load.py``, on the pin sum before reduction with the
       max view's written values. The branch fit's residual at each ramp time
       is held to the stated limit
       (``test_a_fit_just_past_its_residual_limit_fails_and_just_inside_passes``
       in ``tests/test_branch.py``) and written with the fit in the model file
       (Method manual, section Branch fit).
   * - R20
     - A lumped pin of the own-state threshold charge gives about half the
       bus slew (108 ps against 220 ps on einvp_2 at tt, A low), so a
       receiver's delay comes out about 15% fast, and the 10% timed-path
       bound hides it on a slow bus stage.
     - medium
     - Slew and next-stage delay at every receiver are reported against
       full-bus ngspice for OpenSTA and for the calculator, and the README
       states the lumped pin's limit.
     - The bus-equivalence check reports the bus and lumped slews of every
       case (108 ps against 221 ps reproduced on that case, with the A-low
       charge of 1.87 fF lumped). The calculator's transition at every
       receiver of the committed cases stands beside full-bus ngspice's,
       -15.2% to +8.3% (Bus delay calculator of hd), and the README, section
       Results, states the lumped pin's limit. The
       OpenSTA side and the next-stage delay come with the OpenSTA
       comparison and the timed paths.
   * - R21
     - The budgets left out the Z charge against ramp time, the bus
       equivalence and the bisection, and the reference ramp was to be
       checked on the points it was chosen on.
     - low
     - Budget rows are added. The reference ramp is chosen on a study set,
       and the gate runs on a disjoint check set drawn with a fixed seed.
     - Built. The check set lies off the grid and the study set on it (unit
       test of the check set). The CI time with the new checks is recorded
       in CI time on two cores.

Review of the bus design
------------------------

The bus delay method was rewritten before the bus work from a probe of three
buses of four hd drivers each, on 300 and 600 um of met1 and met2 at tt and
ss_125C_1v60. The probe set full-bus ngspice against OpenSTA 3.1.0, which read
the delivered Liberty and a SPEF of the same wire. The rows below hold the
findings R22 to R25 of the review of that method.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The min view is to be compared with full-bus runs whose disabled
       drivers sit in their least state. At the 140 ps reference ramp its
       lumped values came out up to 3.0% early against a bus held by a
       switch, and the release of a driver that holds the bus made the bus up
       to 4.0% later again. On hd einvp_2 and ebufn_1 at ss_125C_1v60 with
       300 um of met2, Z falling and A low, the delay is 504.1 ps lumped,
       519.7 ps switch-held and 533.7 ps with the holder. The two shifts
       together go past the 5% bound, and Liberty has no term for the
       release.
     - high
     - The release charge is measured for every cell, corner, edge and state
       of A, and the calculator carries it. OpenSTA is compared with a bus
       that an ideal source holds, with the release shift reported beside
       each row and named in the README. The min-view comparison on the
       committed cases runs ahead of any other OpenSTA work.
     - The full-bus deck has a switch-held variant beside the run with the
       case's holder, every disabled driver at its case A from the start
       (``test_switch_hold_keeps_every_disabled_driver_at_its_case_a`` in
       ``tests/test_bus_reference.py``), and ``hover-bus bus CASE
       --reference`` reports their difference as the release shift (Full-bus
       reference of hd). The release charge of every delivered cell as holder,
       edge and pair of A states is in the model file
       (``test_release_runs_start_from_the_a_that_drives_the_starting_rail``
       and ``test_release_record_keeps_the_curve_and_the_settled_point`` in
       ``tests/test_bus_models.py``). The calculator carries the release
       charge as its start offset and is gated against runs with the case's
       holder on every committed case (``tests/test_bus_gate.py``; Bus delay
       calculator of hd). The OpenSTA comparison of both views comes with
       later work, because the min view is not written yet, and it stands in
       ``signoff/pending``.
   * - R23
     - The branch of a disabled driver is not fixed by the charge table
       alone. The charges of hd einvp_2, 1.91, 2.13 and 3.10 fF at 0.1, 1 and
       10 ns, are met within 0.02 fF by any Cb from 2 fF to 854 fF, while the
       calculator uses Cb in the network, in the π model and for the start
       voltage.
     - medium
     - Ca + Cb is held to the quasi-static threshold charge of the computed-Z
       check, and the fit finds only Ca and tau. A fit that leaves a stated
       range or exceeds a stated residual fails.
     - ``hover_bus/bus/branch.py`` pins Ca + Cb to the quasi-static
       threshold charge (Method manual, section Disabled-driver model).
       ``test_charges_of_known_parameters_give_them_back``,
       ``test_a_curve_that_the_ramps_cannot_pin_is_fitted_to_the_pinned_sum``,
       ``test_a_fit_outside_its_stated_range_fails``,
       ``test_a_fit_just_past_its_residual_limit_fails_and_just_inside_passes``
       and, in ngspice, ``test_a_made_up_pin_gives_back_its_branch`` in
       ``tests/test_branch.py``. The ngspice playback of the branches is on
       Disabled-driver model of hd.
   * - R24
     - A case with a single driver (hd ebufn_1, Z falling, 300 um of met2)
       has no second driver to hold the bus, so the reference run starts
       wherever the leakage of the off devices leaves Z.
     - medium
     - Each case names its holder. A case with one driver, or with no holder
       named, holds Z with an ideal source that is released as in the
       enable-arc characterisation, and has no release charge.
     - ``tests/cases/bus/one_driver.toml``, a lone ebufn_1 on 300 um of met2
       with no holder (Method manual, section Committed cases).
       ``test_one_driver_case_is_held_by_an_ideal_source``,
       ``test_lone_driver_takes_no_holder`` and
       ``test_holder_left_out_is_an_ideal_source`` in
       ``tests/test_bus_cases.py`` hold that the case reads with no holder,
       that a lone driver named as its own holder is refused and that a case
       without a holder is held by an ideal source. In the full-bus deck the
       ideal source opens 100 ps before the enable
       (``test_one_driver_is_held_by_an_ideal_switch_released_before_the_enable``
       in ``tests/test_bus_reference.py``).
   * - R25
     - The bus budget counted one configuration of A and one corner. The
       checks need the case's own states, the largest and the least, at each
       corner, which comes to 432 full-bus runs (2,160 core-s) for eight
       cases rather than 100.
     - low
     - CI runs a fixed sample within 900 core-s, in which every delivered
       cell and corner appears at least once with two edges and two slews.
       ``make bus-check`` runs every case.
     - The committed cases hold every delivered cell and corner, both edges
       and three enable slews (``test_committed_set_covers_the_issue`` in
       ``tests/test_bus_cases.py``). The CI sample, its budget and ``make
       bus-check`` come with later work (full-bus ngspice), and the timed CI
       run is recorded in CI time on two cores. A run's length follows its
       settle time, which is a case field of at least 1 ns today (Method
       manual, section Bus cases). Its rule from the pins' time constants
       comes with the pin models of a bus.

Prototype of the calculator
---------------------------

The calculator's method was then tried in a numpy prototype on the three
probe buses (48 receiver rows). Its quasi-static charges, branch fits and
release charges were measured with scratch decks that follow the project's
conventions. Every row met 5% or 2 ps, and the rows against the buses with a
driver holder came to -0.3% to +2.6%. The prototype showed the faults R26 and
R27, and the review of the method as amended for them gave R28 to R31. The
prototype and its decks are not part of this repository.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - Receiver pins were counted at their written capacitance, the threshold
       charge under a 10 ns ramp. On a bus edge of 1.33 ns the A pin of hd
       ebufn_1 takes 1.83 fF against the written 2.14 fF at tt, and 1.70
       against 1.82 fF at ss_125C_1v60. That difference alone made rising bus
       delays 1.2% to 1.7% late.
     - medium
     - Input pins are measured against ramp time as Z is, written at the same
       reference ramp and modelled in the calculator by the same branch fit.
     - Input pins are written at the reference ramp, largest over their
       states (``test_written_input_is_the_reference_ramp_value_largest_over_states``
       in ``tests/test_characterise.py``), and their charge against ramp time
       is on the characterisation page
       (``test_page_has_the_charge_tables_and_the_bus_cases`` in
       ``tests/test_report.py``). The calculator takes each receiver pin by
       its branch, and Bus delay calculator of hd gives the delay with the
       receiver pins at their written capacitance beside it: -2.26% to +1.73%
       against full-bus ngspice, where the branches give -1.62% to +1.96%.
   * - R27
     - The holder's A moved 0.5 ns before the edge, so the bus was still
       drifting when the new driver was enabled. A start voltage taken as the
       release charge over the net's capacitance was off by a factor of 1.26
       to 1.73 with the einvp_2 holder at ss_125C_1v60, against 0.98 to 1.06
       where the bus had settled. Injecting the release current over time
       instead left a worst error of 3.7%.
     - medium
     - The release charge spans the holder's whole sequence, its disable and
       its A move. The case settles before the edge by the rule of R29, and
       the calculator starts from the release charge over the quasi-static
       capacitance.
     - The release deck covers the holder's disable and A move, and a case
       settles by the rule of R29. ``python -m hover_bus.checks.start_voltage``
       compares the start of every committed case with a driver holder with
       the release charge at the settle time over the net's quasi-static
       capacitance (``tests/test_start_voltage.py``; the table is on
       Disabled-driver model of hd). The calculator starts from the release
       charge at the full-bus run's settle time
       (``test_estimate_starts_both_responses_at_the_release_offset`` in
       ``tests/test_bus_gate.py``), its offset stands beside the full-bus
       start for every row, and the gate holds -1.62% to +1.96% on the
       committed cases, all but ``met2_long`` and ``one_driver`` with a driver
       holder (Bus delay calculator of hd).
   * - R28
     - Nothing fixed the total of a receiver pin's branch. Two fits through
       the A pin of hd ebufn_1 (1.83 fF at 1.33 ns, 2.14 fF at 10 ns), with
       time constants of 5 and 30 ns, lie within 0.014 fF of each other over
       the table's ramps, yet their quasi-static totals are 2.78 and 6.35 fF,
       which moves the calculator's start offset by 16% on a four-driver bus.
       The receivers' model was never played back, and the load-index test
       would have set modelled receivers against OpenSTA's written values.
     - high
     - Input pins take the quasi-static charge by the lengthened-ramp rule of
       R18, which pins their branch. Every committed bus case is played back
       with each receiver and disabled driver replaced by its branch. The
       load-index test sums the receivers at their written value.
     - The bus case reader sums receivers at their written capacitance for
       the max_capacitance check (``test_load_is_wire_pins_and_every_z`` in
       ``tests/test_bus_cases.py``). Input pins get their quasi-static
       charge in the lib run (``test_quasi_static_charge_is_the_branch_total``
       in ``tests/test_characterise.py``, and
       ``test_quasi_static_charge_of_an_input_capacitor_is_its_value`` in
       ``tests/test_z_static.py``), which pins their branch. Every committed case is played back with
       its receivers and disabled drivers as branches by ``make
       bus-playback``
       (``test_case_deck_keeps_the_enabling_driver_and_drops_the_receivers_loads``
       and ``test_playback_delay_just_either_side_of_the_bound`` in
       ``tests/test_playback_bus.py``). The calculator's load-index test comes
       with the bus calculator.
   * - R29
     - A settle rule on the peak of the release current stops too early. An
       einvp_2 holder at ss_125C_1v60 whose stack node dumps about 1 fC in a
       fast burst sets a high peak, and 1% of that peak is reached at the
       1 ns floor while 92% of the slow charge (10 mV on 37 fF, time constant
       11.6 ns) has yet to move. A settle long enough for that tail costs
       about 40 core-s a run at a 1 ps step.
     - high
     - The settle time is five times the largest time constant among the pin
       models of the net, and at least 1 ns. It runs at a coarser step that
       is shown to move the start voltage by less than 0.5 mV, and each run
       reports the bus's drift over its last nanosecond.
     - ``settle_time`` in ``hover_bus/bus/models.py``
       (``test_settle_time_is_five_largest_time_constants_over_the_net``,
       ``test_each_pin_of_the_net_can_set_the_settle_time``,
       ``test_settle_time_is_at_least_1_ns`` and
       ``test_the_full_bus_run_settles_for_the_larger_of_the_case_and_the_models``
       in ``tests/test_bus_models.py``). The settle runs at the coarse step,
       whose effect on the start voltage is checked at a 60 ns settle, and
       every run reports its drift (Full-bus reference of hd).
   * - R30
     - Writing the input pins at the 140 ps reference ramp lowers the
       receivers' values (the A pin of hd ebufn_1 from 2.14 fF to an
       estimated 1.4 to 1.8 fF), which moves OpenSTA's bus rows an estimated
       2% to 4% earlier. The probe's rows (-2.5% to -0.4%) were taken with
       the 10 ns values, so the worst row could go past -5%.
     - medium
     - OpenSTA's rows of both views are measured again with the new input
       values before other OpenSTA work. If a view misses on cases with a
       wire, the reference ramp is chosen again on a study set that holds
       such cases with receivers.
     - Comes with later work (pin models of a bus, OpenSTA against full-bus
       ngspice), and the OpenSTA comparison stands in ``signoff/pending``.
       The study set of the reference ramp holds no wire today (Reference
       ramp of the Z capacitance).
   * - R31
     - The example of an unfixed Cb mixed a 10 ns point into the fit, while
       only the table's ramps (30 ps to 2.5 ns) are measured.
     - low
     - The example is given on the table's ramps.
     - No test is needed.

Cases from the second review of the plan
----------------------------------------

#. The contention window reports contention when the old driver is already
   off. With two hdll einvn_8 at tt, the new edge charges the old driver's
   off-state capacitance (21.3 fF x 0.9 V, about 19 fC, or about 0.4 mA over
   a 50 ps rise). Both currents then pass 10% of their own peaks, and the
   window comes out about as long as the bus edge. The rule is that only the
   time when one driver conducts from VPWR while the other conducts to VGND
   counts, each above 10% of its own enabled drive current with capacitive
   current excluded, and a handover with a wide gap must give zero.
   State: not built yet, because the full-bus handover run comes with the bus
   work. The case stands in ``signoff/pending``.

#. A transition of 0 on the disable arcs sets the bus slew to 0 in the min
   analysis of OpenSTA.
   OpenSTA 3.1.0 takes the zero into the min slew of Z on both edges, so a
   receiver behind the delivered tt ebufn_1 came out short in min analysis
   (Issue 5, case 2: the disable arc's transition in min analysis).
   State: fixed. Each disable arc now carries the enable arc's transition
   table for the same edge of Z (Method manual, section Disable arc). Min
   paths through a bus belong to the timed-path check, which stands in
   ``signoff/pending``.

#. The driver that holds the bus cannot be in the A state that the bus checks
   require. For a rising edge an einvn_8 holds the bus low only with A high
   (its charge is in the first case), while the min-view check needs A low
   (its charge is in R4), a gap of 13.1 fF. The rule for the full-bus deck is
   that the holder's A first sets the starting rail and, once the holder is
   disabled, moves to the state that the check requires and settles before
   the new driver is enabled.
   State: a bus case gives the holder, each driver's A while disabled and the
   settle time (Method manual, section Bus cases). The full-bus deck and the
   release deck run the holder's sequence at the same times: enabled with the
   A that sets the starting rail, disabled, its A moved to the case's state,
   then the settle before the enable
   (``test_release_and_full_bus_decks_share_the_holders_sequence`` and the
   committed four-driver deck in ``tests/test_bus_reference.py``).
