Design review
=============

Three reviewers read the plan before design work began and reported eight
findings, each shown with a failing case. The table is the project's record of
each finding, its fix and what covers it, and the cases are given in full in
the design review of the plan. A second review of the plan, filed as an issue
and found by reading alone with nothing simulated, added three cases. A third
review, after the canary and its retention benches were built, added five
findings, and the issue on retention figures listed six failing cases. Both
are at the end.

Findings
--------

An entry marked "open:" names the part that will cover the finding and its key
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 28 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A gate on each gap sample alone passes dies (bitcells at 290 and 180 mV,
       sets at 340 and 250 mV) whose lower set lies under the worse bitcell.
     - high
     - Two locked rows over the same 50 paired samples at each corner, on each
       sample and on the mean less 3 sigma, both at least 30 mV. The
       characterisation report computes the strict gap.
     - The gap bench (template ``gap.sp.j2``) prints both figures on
       ``garvis_canary`` and ``garvis_bitcell`` as extracted, and both rows
       are judged in every sign-off run at 15 corners. ``garvis report``
       computes the strict gap from the run's values into
       ``runs/bitcell_gap.md``, tested by ``test_strict_gap_of_the_two_dies``
       in both orders (-40 mV). On the hand-picked cell the strict gap at
       ss_125 was 22.99 mV. On the searched cell it is met at every corner,
       at least 199.21 mV (fs_125), in the ``.ci/run`` of commit 0dac83e.
   * - 2
     - With the default ``gmin`` of 1e-12 S a cell at ss_m40 did not hold at
       any supply, and its search returned the top of the bracket.
     - high
     - ``gmin`` of 1e-18 or lower and ``abstol`` of 1e-20 or lower in both
       configurations and in the sizer.
     - The ``[spice]`` options of ``signoff/bitcell.toml`` set
       ``gmin=1e-18 abstol=1e-20`` for each sign-off run.
       ``test_drv_at_ss_m40_holds_with_a_lower_gmin`` in ``tests/test_gmin.py``
       runs bench ``drv`` at ss_m40 with mismatch seed 7 and gets 190.57 mV at
       1e-18 and 190.56 mV at 1e-19. ``test_drv_at_ss_m40_moves_with_the_simulator_default``
       shows the case itself: with 1e-12 the same deck gives 367.87 mV.
   * - 3
     - The first plan's estimates came to 96 to 176 minutes of CI on 2 cores,
       against a limit of 60.
     - high
     - A 2-core budget in runs and seconds per run (the architecture, section
       CI and budgets), both supplies of a ``gap`` sample in the same
       operating points, the pattern test at four corners with "c"
       parasitics, and no in-array DC rows.
     - ``runs/ci_times.md`` records each CI step's measured time on a clean
       clone and its projection on 2 cores, bench ``gap`` and the header
       fault's 1500 runs included. open: one ``gap`` run averages more than
       the budget's 2 s (``garvis:ci:gap_budget``), and the arrays are not
       built (``array:spec:pattern``).
   * - 4
     - A ``.nodeset`` operating point read ``Q`` = ``QB`` = 144 mV at 160 mV
       on a balanced cell at tt_27 and put its DRV 20 mV high.
     - medium
     - The cell settles from its written state, and ``Q`` is compared with
       ``QB`` by sign.
     - The write bench settles the cell with a transient from ``.ic``, not a
       ``.nodeset`` operating point, and compares ``Q`` with ``QB`` by sign
       (template ``held.j2``). The retention benches (template ``bisect.j2``,
       used by ``retention``, ``gap``, ``canary`` and ``confirm``) write each
       state through switches that open over 10 ns, settle for 1e4 s and
       judge each cell by the held-state rule of ``garvis.measure.held``
       (third review below). ``test_held_state_agrees_with_the_snm_zero`` in
       ``tests/test_retention.py`` compares the retention search with the SNM
       zero of bench ``drv`` within 2 mV at tt_27 and ss_m40 and on seeds 1
       to 3, and ``runs/agreement.md`` holds the whole matrix.
   * - 5
     - A cell already flipped at the top of the write bracket is not seen
       held, and the bisection returns about 1800 mV, which passes
       ``write_trip``.
     - medium
     - A search checks that its bracket ends disagree and prints no figure
       otherwise, which voids the run and fails the row.
     - The write deck records both ends first and bisects only when they
       disagree. ``garvis.post`` prints no ``trip_mv`` unless
       ``garvis.measure.search_result`` finds ends that disagree and a final
       pair within the resolution. Tests in ``tests/test_measure.py`` are
       ``test_void_search`` (held at both ends, lost at both ends),
       ``test_boundary_one_step_inside_the_held_end`` and
       ``test_boundary_one_step_inside_the_lost_end``. open: the write run
       under the pull-down fault (``garvis:faults:pulldown_shrink``).
   * - 6
     - The canary layout put the PU bodies on VDD and a schematic from the
       bitcell core put them on VVDD. A lone bitcell had a floating well.
     - medium
     - ``VPB`` and ``VNB`` ports, labelled on the N-well and P-well.
       ``garvis.netlist`` writes ``cells/garvis_bitcell.spice``, used by LVS
       and the benches, with the PU bodies on ``VPB`` and the NMOS bodies on
       ``VNB``.
     - LVS of ``garvis_bitcell`` in the sign-off run of
       ``signoff/bitcell.toml`` passes, with 6 devices and 7 ports matched.
       The body nets are tested by ``test_bitcell_ports`` and
       ``test_bitcell_bodies`` in ``tests/test_netlist.py``. The canary half
       is covered by the LVS of ``garvis_canary`` in the same run (7 devices,
       8 ports) and by ``test_canary_core_and_header``, which puts the PU and
       MH bodies on ``VPB``.
   * - 7
     - The bitline bias moves the DRV by under 0.1 mV. A canary core skewed to
       win the gap could keep it with the header removed, and the
       header-dropped fault would fail nothing.
     - medium
     - The canary core is the bitcell core, from the same generator with the
       same sizes, and the header carries the whole gap.
     - The ``[[fault]]`` ``header_dropped`` applies
       ``tests/faults/header_dropped.patch`` to a copy and fails
       ``spec:drv_gap`` in every sign-off run with measured gaps (case 11 of
       the third review, below). Before the canary searches reached down to
       20 mV, the patch left runs with no figure.
   * - 8
     - A cell 2 mV under its DC DRV took 5.6 ms to flip at ss_m40. A
       controller stepping 10 mV every 100 us passes the set by about 180 mV.
     - high (release 0.3)
     - A standby-entry transient bench in the canary bank, and the minimum
       dwell per step in the datasheet, Verilog and Liberty.
     - open: the standby-entry bench of release 0.3
       (``garvis:bank:standby_entry``).

Bitcell as a row cell
---------------------

The plan left one layout question to the first issue, whether sign-off can
check the bitcell as a row cell between taps or whether the bitcell needs ties
of its own (the architecture, section Layout style). Sign-off can.
``signoff/bitcell.toml`` declares ``garvis_bitcell`` with ``row = true`` and
``tap = "garvis_tap"``, and its DRC passes in the kit's KLayout deck and in
Magic's full rules. The bitcell therefore carries no ties, and they cost
nothing in its area.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Placement
   * - ``garvis_bitcell``
     - 2.51 x 2.94
     - 7.38 (limit 8, bitcell area row)
     - in rows, between taps
   * - ``garvis_tap``
     - 0.61 x 2.94
     - 1.79
     - at least every 15 um along a row

The tap's LVS cannot pass in sign-off's analog kind, which fails any cell whose
schematic holds no device. The item stays open as ``bitcell:lvs:garvis_tap``
with a ``tool:`` reason. In its place ``test_taps_tie_the_bitcell_bodies`` in
``tests/test_tap.py`` extracts a tap-bitcell-tap row with Magic and checks that
each PU body lands on the VDD net and each NMOS body on the VSS net.

Found while building
--------------------

* A balanced cell below its DRV does not flip. It slides to its one
  equilibrium on ``Q`` = ``QB``, where a sign test still reads the written
  state. With the sign alone, the retention search put the nominal cell's DRV
  at 95 mV at tt_27, against an SNM zero of 198 mV. The held-state rule
  (third review below) therefore also judges the split's share of the higher
  storage node and whether it is still falling. The same cell's signed SNM
  reads zero, give or take a few tens of microvolts, below its DRV, so
  ``garvis.measure.drv`` extrapolates the zero from the two grid points above
  such a point (``test_drv_of_a_balanced_cell_extrapolates``).
* The first netlists gave the devices no drain and source areas. At ss_m40 the
  schematic's DRV was then 167 mV against 100 mV for the extracted cell,
  because the junctions carry a large share of the leakage when cold. The
  netlister now takes each device's areas and perimeters from the layout
  generator's own geometry, and they equal Magic's extraction
  (``test_junctions_of_the_bitline_contact``, ``test_shared_junction_is_halved``).
* The kit's models are meant for ngspice's HSPICE-compatible mode, which
  sign-off sets. Our own runs set it too. Without it the nominal DRV at ss_m40
  read 105.7 mV instead of 88.1 mV, and the mismatch draws differ.
* At ss_m40 a cell close to its DRV takes tens of seconds to leave a state it
  can't hold, so the retention searches settle for a long time (1000 s then,
  1e4 s now). With a settle of 1 s the nominal cell at ss_m40 held both states
  down to 50 mV, the bottom of the bracket.
* The gap bench settles every cell with a transient, because releasing the
  write switches step by step in a DC sweep landed the nominal cell on its
  metastable point (``Q`` = ``QB`` = 331 mV at a 500 mV supply, tt_27).
  Raising reltol to 3e-3 cut a cold run several times, but at tt_27 it moved
  three canary cells' DRVs by 11 to 17 mV, so the defaults stay.
* The held-state test used to count a state as held while its split exceeded
  1% of VDD. At fs_125 the canary bench read 523.34 mV for sets 0 to 5 alike,
  because near that supply every lost canary's split settled at a few
  millivolts, around the floor. The split floor is gone; the third review
  below gives the rule that replaced it.
* Run alone at tt_m40 with VCTRL at 300 mV, one '0' canary held its state at
  600 mV and lost it at 500 mV, settled for 1e3, 1e4 or 1e5 s alike. An
  earlier run outside the HSPICE-compatible mode had put the canaries within
  20 mV of the bitcell at tt_m40, ss_m40 and sf_m40.

Second review of the plan
-------------------------

All three cases hold for the plan. Case 1 is covered, and cases 2 and 3 belong
to the canary bank.

Case 1. The gap bench bisects its bitcell from one written state. With mismatch
it can report the stronger state's DRV and read the gap far too high. The
retention search shows it at tt_27. With seed 2 the cell loses ``Q`` = 0 at
225.12 mV and ``Q`` = 1 at 68.68 mV, so a bench that wrote only the 1 would
read 156 mV low, and with seed 1 the cell still holds ``Q`` = 0 at 50 mV, the
bottom of the bracket. The retention search bisects the same instance from
both written states and keeps the higher supply.
``test_drv_is_the_weaker_state_for_seeds_skewed_each_way`` covers a seed
whose weaker state is 0 and one whose weaker state is 1 (seeds 2 and 7 on the
present cell).
Bench ``gap`` takes its bitcell DRV the same way: it bisects the bitcell from
each written state in its own pass and keeps the higher supply, and the
agreement matrix compares each state's figure with bench ``retention``'s
(``test_bitcell_rows_cover_both_states``, and the state rows of
``runs/agreement.md``).

Case 2. A canary that has flipped keeps its wrong value at any higher supply.
The bank cannot write it again, so its failed count does not fall and the next
standby entry stops early. The bank's contents in the plan list no write
driver. Release 0.3 adds write drivers that reverse the bitline bias while
``WL`` is high, a rewrite before each standby entry and after each supply
increase, and a bench that fails a set, raises the supply, rewrites it and
enters again. This is open as ``garvis:bank:rewrite``.

Case 3. ``VCTRL`` has no source, reference or tolerance, and an error in it
comes nearly one for one off the 30 mV gap. A ``VCTRL`` taken from a divider on
VDD would shrink with the supply and make the canary fail late. ``VCTRL`` is to
be defined relative to VSS with a stated error, and the gap bench is to run
with the lowest level at the low end of that error. The block or user that
supplies it is to be named. This is open as ``garvis:bank:vctrl_reference``.

Third review and the retention cases
------------------------------------

Findings 10 and 11 of the plan's third review, and the six failing cases of
the issue on retention figures, were reproduced on commit de55bb6 and are
covered as below. Finding 9, and the sign-off half of finding 11, are covered
in the next section, with the gap rows in sign-off. Finding 13 is covered in the
section on the size search, the run that covers finding 10 is in the section on
the Monte Carlo tail, and finding 12 is covered in the section on the canary
configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 10
     - Benches ``drv`` and ``retention`` stopped at 500 mV, under the
       fs_125 tail (seed 8 loses its 1 state at 520 mV).
     - The ``drv`` grid runs to 800 mV, with 20 mV steps above 500 mV, and
       ``retention`` bisects from 900 mV.
     - ``test_drv_above_500_mv_at_fs_125``: 519.39 mV from the SNM zero and
       520.03 mV from the retention search.
   * - 11
     - The held-state rule probed ``VVDD``, which the header-dropped patch
       removes, and the canary searches began at 200 mV, above a canary
       without header.
     - The rule reads only ``Q`` and ``QB`` and judges the split against the
       higher of them, and every canary search starts at 50 mV.
     - ``test_header_dropped_gives_a_measured_gap_under_the_row`` applies the
       patch to a copy and measures a gap of -0.39 mV at tt_27 on the
       schematic (0.98 mV at fs_125 and 0 mV at ss_m40 in the same study).
       The ``[[fault]]`` entry in sign-off is in the next section.
   * - R1
     - Canary set 0 at fs_125 read 523.34 mV extracted against 735.84 mV on
       the schematic, because a lost cell's split of a few millivolts sat
       on the 1% floor.
     - The held-state rule below, with Gear integration.
     - ``test_canary_sets_agree_across_netlists`` at fs_125: 736.16 mV for
       set 0 on both netlists, and the canary rows of ``runs/agreement.md``.
   * - R2
     - The nominal bitcell at fs_125 read its 0 state held at 375 mV, with
       ``Q`` and ``QB`` 5 mV apart just under the supply, and held or lost
       at one supply as the canary supplies in the same run changed.
     - The same rule: 5 mV is 1.4% of the higher node, far under the 10%
       threshold, and Gear's method removes the ringing that moved the split
       with the time steps the other cells set.
     - ``test_single_equilibrium_near_the_diagonal_is_lost``, and the gap,
       retention and SNM zero rows of ``runs/agreement.md`` (459.42,
       459.02 and 458.25 mV at fs_125).
   * - R3
     - Seed 8 at fs_125: canary cell c1r1 read 392.2 mV while the other
       five cells of its set read 582.8 to 742.2 mV.
     - The same rule.
     - c1r1 now reads 646.53 mV, and the second method, the cell searched
       alone with ten times the settle, gives 646.77 mV
       (``runs/agreement.md``, canary_second rows).
   * - R4
     - ``garvis report`` keyed a sample by corner and number only, so two
       files that shared a sample gave a strict gap of 10 or 180 mV by the
       order of ``--values``.
     - Samples are keyed by corner, number and netlist, a repeated key
       fails, and the sample count and corner list come from the limits
       file, with missing samples and corners named in the report.
     - ``test_sample_in_two_files`` in both orders,
       ``test_corner_short_of_samples`` and ``test_corner_not_run``.
   * - R5
     - The latch test passed any hold SNM between 0 and 900 mV, so a hold
       deck with its wordline high passed.
     - The expected figures are worked out from the latch's own equations.
     - ``test_hold_butterfly_on_a_latch``: 778.44 mV worked out against
       778.75 mV from the deck, and 350.23 against 350.48 mV for the read
       deck. ``test_write_search_on_a_latch``: 687.59 against 687.52 mV.
   * - R6
     - A sign-off run noted that a ``drv`` operating point converged only by
       ngspice's transient fallback, without saying where. It was ss_m40
       without mismatch, at 120 mV, point 86 of the sweep that forces ``Q``:
       gmin and source stepping failed, and the fallback put ``QB`` at
       66.56 mV where the DC solution, with both nodes forced, is 64.45 mV.
       The cell draws about 1e-16 A there, and the branch currents of the
       voltage sources failed the convergence test at abstol 1e-20.
     - Every source of bench ``drv`` is a Norton pair, and each forced node
       is driven by a controlled current into the tie resistor, so that no
       voltage source carries a branch current.
     - ``test_drv_converges_directly_at_ss_m40_120_mv`` runs that supply
       alone and finds no stepping or fallback in the log, and
       ``test_drv_voltage_sources_drive_only_controls`` checks the deck. The
       15 corners and the 50 samples at tt_27 gave the same DRV before and
       after within 0.01 mV, and that point's ``QB`` now reads 64.43 mV.

The held-state rule
~~~~~~~~~~~~~~~~~~~

A cell settled from its written state is held when its split has the written
sign and exceeds 10% of the higher storage node, and when that share has not
fallen below half of what it was at a tenth of the settle. The higher node is
the level the pull-ups see, VDD for the bitcell and VVDD for a held canary, so
the rule needs no probe of ``VVDD``. A cell that lost its state either flips or
slides to its one equilibrium near ``Q`` = ``QB``, where the split is under 2%
of the higher node at every corner tried. A balanced cell still draining
towards that equilibrium loses share between the two checks, while a held
canary whose ``VVDD`` is still sagging keeps it. Last, the higher node must
exceed 20 mV, the thermal voltage at -40 C. Under that level a latch has no
gain left to hold a bit, and a canary whose ``VVDD`` had collapsed to a few
millivolts kept a share of over 10% from leakage offsets alone: in the first
three-corner study of bench ``gap`` with this rule, before the bench joined
sign-off, two replicas of sample 47 at ss_m40 read
held down to 81.5 and 51.9 mV with both nodes under 2 mV, and the lowest set
came out at 88.04 mV against a bitcell at 164.89 mV. With the level in the
rule the lowest set at ss_m40 was 470.26 mV over the same 50 samples, and it is
465.02 mV in the sign-off run of commit bc8a25d, with the settles of the
section on the gap rows in sign-off. Each verdict uses
that cell's own nodes only, and the post scripts recompute every verdict from
the recorded ``Q`` and ``QB`` and fail the run on any disagreement with the
deck.

Four settings of the settle transient were found to decide outcomes:

* The trapezoidal rule rang by a few millivolts around a lost cell's
  equilibrium at the settle's long steps, so the sign of a lost cell's split
  followed the time steps. The settle uses Gear's method, which left 0.01 mV.
* The write switches were XSPICE devices, and any XSPICE device makes ngspice
  cut trtol from 7 to 1. They are now behavioural conductances that reach
  exactly zero, but trtol stays at 1 on purpose. With 7, a set 0 canary at
  tt_27 flipped falsely at 593.5 to 595.5 mV, while trtol at 1 or reltol at
  1e-4 held it, so the set read 3.4 mV high.
* At ss_m40 a canary's ``VVDD`` still sags long after the write (0.107 V
  at 100 s, 0.061 V from 1000 s on at 507 mV, set 0), and the high sets take
  thousands of seconds to flip. With a 1000 s settle that compared the split
  itself at 100 s and at the end, the extracted and schematic canaries
  differed by up to 12 mV, and without the comparison the high sets read up
  to 33 mV low. With 1e4 s and the split compared at 1e3 s, set 7 still read
  3.2 mV above the second method. The settle is now 1e4 s and the comparison
  is of the split's share of the higher node.
* The extracted cells with resistance ("rc") gave 1687 time points where the
  schematic gave 257 for the same transient at ss_m40, because Newton
  iterations on the resistor nodes, which carry femtoamps in standby, could
  not meet abstol. One canary bench run at ss_m40 took over 17 minutes. The
  canary is now extracted with capacitance only ("c"), since its only figures
  are retention voltages. The bitcell keeps "rc": ``runs/extraction_rc.md``
  shows its DRV moving by 0.07 mV at most without resistance, but its hold
  SNM, read SNM, read current and write trip at 1.8 V moving by 1.4 to 6.5%.

A cell whose written state is the one its mismatch favours has no fold to
lose: its split shrinks smoothly as the supply falls, and the 10% threshold
then sets its figure. In seed 8 at fs_125 both cells of replica 1 end near
that threshold (9.8% and 9.7% one step under their figures). At ss_m40 such a
cell slides down with its collapsing ``VVDD``, and the 20 mV level sets its
figure instead: the cell that decides the set of seed 8 in bench ``gap``,
c0r2, is held at 524.54 mV with its higher node at 20.07 mV. Both thresholds
stand for a detector that must tell the stored value from a split of 10% of the
cell's own supply and from a supply of 20 mV, and the canary bank's detector
(release 0.3) must be held to them. This is open as
``garvis:study:canary_threshold``.

The gap rows in sign-off
------------------------

Bench ``gap`` is in ``signoff/bitcell.toml``, so the rows ``drv_gap``,
``drv_gap_3sigma``, ``canary_drv`` and ``bitcell_drv_corners`` are measured in
every sign-off run on the extracted cells, at 50 samples and 15 corners, and the
header-dropped fault is a ``[[fault]]``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 9
     - The CI budget gave the ``canary`` bench 2 minutes, while its ss_m40
       run alone took about 17 minutes, and the agreement tests at ss_m40
       would add about 25. The schematic ``gap`` run took 3.0 s at tt_27
       against the plan's 2 s, and ``signoff`` sets parasitics per cell, so
       extraction can't be changed for one bench.
     - The settles of benches ``gap`` and ``canary`` take far fewer steps
       (below). The extraction is unchanged: the bitcell keeps "rc" and the
       canary "c". CI runs one ngspice case of each comparison and
       ``make agreement`` the whole matrix.
     - ``runs/ci_times.md``, with a line each for the ``canary`` bench, the
       agreement tests and the fault, projected on 2 cores. The plan's 2 s
       a ``gap`` run is not met, and stays open as ``garvis:ci:gap_budget``
       with the measured average and the attempts below.
   * - 11
     - A fault that voids its runs is no catch, and the canary searches of
       bench ``gap`` ended at 50 mV. With the header dropped, a canary whose
       mismatch favours its written value has no fold, and at ss_m40 4 of
       the fault's 750 runs gave no figure, because two replicas of a set
       held down to 50 mV.
     - The canary searches of bench ``gap`` end at 20 mV, where the
       held-state rule loses every cell: its higher node can't exceed the
       rule's 20 mV level. A canary without a fold then takes the figure
       that the rule's thresholds give, and every run of the fault gives a
       gap.
     - The ``[[fault]]`` ``header_dropped`` with
       ``tests/faults/header_dropped.patch`` must fail ``spec:drv_gap``.
       ``signoff`` names the items of a row by the row alone, so the fault
       runs the whole row, all 15 corners at 50 samples. Its report in the
       sign-off run of commit eb5e77b: 750 values from -171.28 to 91.2 mV,
       600 of them under 30 mV, none void. ``test_gap_post_refuses_a_canary_held_at_the_bottom``
       holds the bracket's bottom at or under the rule's level.

Settles of the sign-off benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A settle of 1e4 s took about 1000 steps whatever its cells did. ngspice's
truncation error test divides by the larger of abstol and the estimated
error, so once a cell has settled the step stops growing at
(trtol x reltol x chgtol / abstol)^(1/3), which is 10 s with abstol at 1e-20.
The steps of a settled tt_27 transient were all exactly 10.0 s, 1011 of them.
Benches ``gap`` and ``canary`` now settle with three changes
(``garvis/templates/settle_options.j2``):

* abstol at 1e-24 raises that bound to 215 s. The same transient took 63
  steps. abstol is also Newton's current tolerance, and 1e-24 is still below
  the 1e-20 that finding 2 asks for.
* Newton's absolute voltage tolerance, vntol, at 0.1 mV rather than 1 uV.
  That is reltol's share of a 100 mV node and a nineteenth of the search
  step. At ss_m40 a canary below its fold collapses, with ``VVDD`` near
  14 mV and both storage nodes near 8 mV, where Newton chased microvolt
  jitter and the steps cycled between 13 and 53 s with rejections to the end
  of the settle: one such transient took 432 steps with 104 rejected, and
  64 steps with 1 rejected at 0.1 mV.
* Device bypass, so that ngspice skips a device whose voltages have not
  moved.

Bench ``gap`` also parks the canaries at the top of their bracket while it
searches the bitcell's second state, where before they waited at their last
try beside their fold.

Benches ``retention`` and ``confirm`` keep abstol at 1e-20, vntol at 1 uV and
no bypass, so ``runs/agreement.md`` compares the fast settles against the
former ones and against the SNM zero of bench ``drv``.

One ``gap`` run now averages 2.02 s over 45 decks of the sign-off run, three
samples at each corner, run one at a time, against the plan's 2 s; ss_m40 is the
slowest corner at 3.7 s. The attempts to go further are recorded here; none was
taken:

1. DC continuation. Each cell's supply was swept down from the top by
   ``dc`` with the written state as a nodeset, coarse and then fine. At
   tt_27 it gave 197.5 and 592.5 mV for the bitcell and the lowest set (the
   transient bench: 197.90 and 592.72 mV) in 3 to 4.5 s. A cell that flips
   makes Newton fail, and the restart sends every other cell of the deck
   back to its nodeset or to its symmetric point, so each cell needed a
   sweep of its own. At -40 C Newton failed at tighter tolerances, and at
   reltol 1e-3 a nominal canary at ss_m40 gave a false loss at 584 mV and
   held and lost points in turn below 514 mV, against 505.5 mV from the
   transient bench; the six identical canaries of the deck read 507 to
   547 mV.
2. Backward Euler (maxord 1). Before the vntol change it took 1.0 to 1.9 s
   at 13 corners but 61 s at ss_m40. With it, the same 45 decks averaged
   1.93 s, but 14 of them moved a cell's figure by one or two search steps
   (at most 3.83 mV).
3. A looser vntol, 0.3 mV: 2.72 s against 2.90 s a run in a loaded
   comparison of 45 runs, with a cell's figure moved by one or two search
   steps in 10 of them (at most 3.83 mV).
4. abstol at 1e-26, which raises the step bound to 464 s: 1.60 s over the
   45 decks, but 8 of them moved a cell's figure, and at ss_m40 seed 3 cell
   c1r3, a canary whose mismatch favours its written value, moved from
   327.21 to 317.64 mV. The second method, run on that cell alone, puts it
   at 333.31 mV. A larger chgtol moved the lowest set at tt_m40 and sf_m40
   by one step and was slower at ss_m40.

That cell shows a limit of the present settles. It has no fold, and its
figure is where its higher node falls through the rule's 20 mV level, which
it does by about 0.1 mV for each millivolt of supply (19.60 mV at 328.5 mV,
20.02 mV at 334 mV in the second method's records). A tenth of a millivolt of
error in that node moves such a figure by about 1 mV, and bench ``gap`` reads
it 6.1 mV under the second method. It does not decide its set (the set reads
533.93 mV), and every deciding replica in ``runs/agreement.md`` agrees within
3 mV, but a cell of this kind that decides a set would carry that error into
the gap. This is part of ``garvis:study:canary_threshold``.

Each of these changes the figures that ``runs/agreement.md`` holds to the
second method, and none has an agreement run of its own, so the settings
stay as above, with the 2 s open as ``garvis:ci:gap_budget``.

The time of one run at each corner, and the projection of CI on 2 cores, are
in ``runs/ci_times.md``.

The size search
---------------

``garvis size`` chose PD 0.6/0.15, AX 0.6/0.2 and PU 0.5/0.15 um, 7.7238 um2,
at commit bd1f1eb, once every candidate's netlists listed their devices in the
order that Magic extracts them from the candidate's own layout (case S1 of the
repairs below). Its worst ``drv_mc`` sample is 323.38 mV (seed 41), 7.6% under
the 350 mV limit, and sign-off's row reads the same 323.38 mV. It ranks first
on the smaller of its tail margins, the read SNM at sf_125 (152.57 mV, mean
less 4.5 sigma) against the write trip at fs_125 (475.01 mV). The former
choice, PD 0.65/0.15, AX 0.5/0.2 and PU 0.42/0.15 um (7.93 um2, commit
1d329c2), had scored its DRV on other cells than sign-off's: 288.48 mV on the
schematic against 274.65 mV extracted. A run at commit 6d5c91d with one fixed
device order chose PD 0.7/0.15 and AX 0.55/0.18 um, but that order was not the
extraction's for AX at 0.18 um. The hand-picked cell was PD 0.55/0.15, AX
0.42/0.15 and PU 0.42/0.15 um, 7.38 um2. ``runs/size_search.md`` holds every
candidate the last run scored, and ``design/sizing.toml`` the chosen figures.
The search is described in the README, section Sizer. ``make mc2000`` on the
present cell puts the worst of 2000 samples at tt_27 at 346.95 mV (seed 1707),
under the 350 mV limit.

Sign-off on the extracted cells met every row with the former sizes. The worst
corner of each searched row in the sign-off step of ``.ci/run`` on a clean
clone of commit 0dac83e:

.. list-table::
   :header-rows: 1
   :widths: 30 16 18 18 18

   * - Row
     - Limit
     - Worst, extracted
     - Worst, search on the schematic
     - Margin, extracted
   * - Hold SNM
     - at least 250 mV
     - 666.15 mV, sf_125
     - 631.93 mV, sf_125
     - 166%
   * - Read SNM
     - at least 100 mV
     - 287.40 mV, sf_125
     - 276.02 mV, sf_125
     - 187%
   * - Write trip
     - at least 300 mV
     - 586.01 mV, fs_125
     - 567.55 mV, fs_125
     - 95%
   * - DRV, worst of 50 at tt_27
     - at most 350 mV
     - 274.65 mV, sample 1
     - 288.48 mV, seed 47
     - 21.5%
   * - Area
     - at most 8 um2
     - 7.9344 um2
     - 7.9344 um2
     - 0.8%

The extracted DRV samples are not the schematic's: a seed draws each
device's mismatch in netlist order, and the extracted cell lists its devices
in another order, so the two worst samples come from different draws. The
array tails, on the schematic at 50 seeds, are 148.17 mV for read SNM at
sf_125 and 417.76 mV for write trip at fs_125, against 91 and 290 mV that a
study outside the project gave for the hand-picked sizes. The gap rows hold
at every corner, at least 210.63 mV in a sample and 191.94 mV at the mean less
3 sigma (both fs_125), and the strict gap is at least 199.21 mV
(``runs/bitcell_gap.md``). The header fault is caught, and the canary step now
reaches 13.67 mV at ss_125, its narrowest corner. ``runs/agreement.md``, made
again on the searched cells, now also covers sf_125, which in the kit's corner
files is the fast NMOS corner (the nfet's vth0 27 mV lower). All 133
comparisons are within their limits: at most 1.98 mV for the bitcell (ss_m40
without mismatch, against 2 mV), 1.71 mV between the canary netlists and
1.50 mV against the second method, and at most 1.45 mV at sf_125.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 13
     - The nominal DRV at tt_27 (198 mV) sat 150 mV under the 350 mV limit
       and the worst of 50 samples (337 mV) 13 mV under it, so a search that
       scored the nominal figure saw ten times the real margin.
     - Bench ``drv`` runs without mismatch only as a screen, and the leading
       candidates are scored by the worst of the row's 50 fixed seeds at
       tt_27. A candidate whose worst sample misses the row never ranks
       above one that meets every row. The other corners' nominal DRV is
       written beside the margins in the sizing file and not scored.
     - ``test_a_wide_nominal_drv_margin_with_a_worst_sample_just_past_350_mv_is_rejected``
       in ``tests/test_size.py``: a candidate with a nominal DRV of 198 mV
       and a worst sample of 350.1 mV passes the nominal screen, then fails
       every row, and the search chooses the candidate whose worst sample is
       349.9 mV. In the search itself the chosen cell's worst sample on the
       schematic is 288.48 mV (seed 47) against a nominal 185.77 mV.

The equations are checked against ngspice at one point each in
``tests/test_equations.py``, on the chosen sizes:

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Equation
     - Corner
     - Estimate
     - Simulation
     - Window in the test
   * - Cell ratio, against the on-current ratio of PD and AX
     - tt_27
     - 1.73
     - 1.47
     - 25%
   * - Read disturb voltage, against ``Q`` of the read butterfly with
       ``QB`` forced to VDD
     - tt_27, sf_125
     - 252, 281 mV
     - 231, 263 mV
     - 15%
   * - The same with PD and AX swapped
     - tt_27
     - 447 mV
     - 417 mV
     - 15%
   * - Write trip, against bench ``write``
     - tt_27, fs_125
     - 616, 460 mV
     - 701, 568 mV
     - 0.65 to 1.05 of the bench

The cell ratio falls short of W/L where the lengths differ, because the
devices are velocity saturated. The write estimate reads low because the
latch regenerates before the node reaches the opposite inverter's trip point.
PU's gate sits at the read disturb voltage of the '0' node, not at 0 V, and
taking it at 0 V had put the estimate at half the bench's at fs_125. The
screen ranks candidates against the starting sizes' own estimates, so an
even bias of this kind cancels.

The pull-down fault
~~~~~~~~~~~~~~~~~~~

The plan's pull-down shrink lowers the PD width until read SNM misses its
100 mV row. On the present cell the fault's sign-off run, PD at 0.42 um with
AX at 0.6/0.2 um, reads 182.74 mV at sf_125 (``.ci/run`` at commit 5e80803),
so the fault is still not caught. The figures that follow are of the former
cell. No width that the included models take does that. The kit's model
cards bin nfet_01v8 from 0.36 um at L 0.15, but the continuous models that the
project includes find no model at 0.36 or 0.39 um ("could not find a valid
modelname"), so 0.42 um is the least width they take. With PD at
0.42/0.15 um and the chosen AX, read SNM still reads 200.12 mV at sf_125, its
worst corner, and 244.05 to 369.13 mV at the other 14. Over the widths tried
at sf_125 the figure falls by about 330 mV per um (0.65 um: 276.05 mV,
0.5 um: 226.49 mV, 0.42 um: 200.12 mV), so it would reach 100 mV only near
0.12 um. The hand-picked AX widths give the same answer: PD at 0.42/0.15 um
with AX at 0.5, 0.55 and 0.6/0.15 um read 159.4, 144.4 and 122.5 mV at
sf_125. The ``[[fault]]`` ``pulldown_shrink`` therefore draws PD at 0.42 um,
is run in every sign-off, and stands in ``signoff/pending`` as a fault that
is not caught.

Runs of the sizer
~~~~~~~~~~~~~~~~~

The sizer renders the sign-off templates with its own model header and runs
them through spicelib, a run folder and one ngspice thread each. It changes
three bench settings, each checked against the sign-off setting before it was
taken:

* Butterfly sweeps of benches ``hold`` and ``read`` at 5 mV steps rather than
  1 mV. Over hold and read at tt_27, sf_125, ff_125, ss_m40 and fs_125 no SNM
  moved by more than 0.37 mV.
* The write transient at a 50 ps step rather than 10 ps. The trip was the
  same to 0.01 mV at tt_27, fs_125, ss_m40 and sf_125.
* Bench ``drv`` in two runs of its deck: a coarse pass at every 60 mV above
  500 mV and every 50 mV under it, with 20 sweep points, finds the first
  crossing from the top, and a fine pass runs the sign-off grid with its 100
  points from the grid point above that crossing down to its foot. The
  interpolation then sees the same points as a run of the whole grid. A
  coarse point that the fine pass contradicts moves the bracket, and after
  four fine passes the run fails. Over 12 runs at tt_27, fs_125, ss_m40 and
  sf_125, nominal and seeds 3 and 47, the figure was the whole grid's to
  1e-3 mV.

``make benchmark`` ran ``signoff sim`` and ``garvis characterise`` on the same
benches, corners and seeds, one after the other on 8 cores
(``runs/benchmark.md``, made at commit 418676d on the present cell): 33.8 s
against 12.8 s, 2.64 times faster, and all 110 figures that the two runs have
in common agree within 0.25 mV (hold SNM at ss_m40). On the former cell, at
commit cfc114f, it took 54.1 s against 20.5 s, also 2.64 times, and 64.0 s
against 21.2 s, 3.02 times, in an earlier run of the same code; that run kept
only the 9 figures of its table. The goal of 5 times is not met, and stays open as
``garvis:sizer:benchmark``. The 65 runs of bench ``drv`` take about 2 s each,
and 0.4 s of every ngspice run is the loading of the kit's models. Two further
attempts were measured and not taken:

1. A coarse pass with 10 sweep points on a 20 mV grid, so that the fine pass
   needs four supplies: 27.7 s against 30.9 s summed over 12 runs run eight
   at a time. The coarse pass then misread the crossing in 3 of the 12 (in
   2 with 20 points), and each of those needed a second fine pass.
2. Fine sweeps of 50 points rather than 100: the whole grid at 50 points put
   the nominal DRV at fs_125 at 456.25 mV against 458.26 mV, 2.01 mV off,
   which is outside the 2 mV the benchmark allows.

The Monte Carlo tail
--------------------

``make mc2000`` runs 2000 fixed seeds of bench ``drv``'s deck on the extracted
bitcell at tt_27 and at the corner with the highest DRV without mismatch, which
is fs_125 (451.30 mV on the present cell). Each state's DRV is found where its
own lobe of the butterfly closes, on the sign-off grid around the crossing.
The figures below are of the present cell, run at commit ed9be5f. On the
former cell the first 50 seeds at tt_27 had agreed with the ``drv_mc`` row of
the sign-off run of commit 5b6c319 within 0.005 mV, and on the present cell
the worst of them, 323.38 mV (seed 41), is sign-off's row too.
``runs/drv_mc2000.md`` holds the figures, and ``doc/drv_model.rst`` the model.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 10
     - With the DRV searches stopping at 500 mV, about half of ``make mc2000``
       at fs_125 would have given no figure (9 of 20 samples lay above
       500 mV in a study outside the project, worst 586 mV).
     - The grid of bench ``drv`` runs to 800 mV, and a sample whose lobe is
       still closed at the top of the coarse pass raises it to 1100, 1400
       and 1800 mV in turn; a lobe closed at 1800 mV fails the sample.
     - ``make mc2000`` at fs_125: 428 of 2000 samples lay above 500 mV, the
       worst at 597.04 mV (seed 1707), and none needed a top above 800 mV.
       ``test_a_cell_that_holds_past_800_mv_moves_the_top`` raises the top
       for a cell that holds to 912 mV, and
       ``test_drv_above_500_mv_at_fs_125`` compares a sample above 500 mV
       with the retention search.

The model (``garvis.drvmodel``) is fitted on the first 200 seeds of each corner.
It is optimistic against the Monte Carlo tail: the worst of 2000 at tt_27 is
346.95 mV where the model gives 322.75 mV (-7.0%), and 597.04 against
570.54 mV at fs_125 (-4.4%). At N = 50 the errors are -11.3% and -4.5%. The
tt_27 tail is heavier than a normal one: the worst of 2000 lies 3.6 sigma above
the mean (229.75 mV, sigma 32.81 mV), where the median of the largest of 2000
normal draws lies 3.4 sigma up, and the worst of 256 (337.80 mV) lies 33.58 mV
above the model's 304.22 mV. The model is a study figure and no pass mark, so
it stands as measured. The ``drv_mc`` row of 50 samples reads 323.38 mV, and
the worst of 2000 at tt_27, 346.95 mV, is under the 350 mV limit too.

The canary configuration
------------------------

``garvis configure`` chose a header of W 0.5 um and L 2 um with levels of 65
to 205 mV in 20 mV steps, referred to VSS, for the present cell (PD 0.6/0.15,
AX 0.6/0.2, PU 0.5/0.15 um). The header has the pull-up's width, the widest
that the pull-up band holds. The method is in the README, section Canary
configuration, and the run's figures are in ``runs/standby_power.md`` (``make
configure`` at commit 8b1edb2). The choice guards an array of 256 cells. At
every corner the lowest set must clear the larger of the worst of the 50 gap
bitcells and the array estimate by 30 mV, and the two locked gap rows must
reach 30 mV. A 5 mV guard is added to each predicted reading. The first run of
the step, on the former cell (PD 0.65/0.15, AX 0.5/0.2, PU 0.42/0.15 um), chose
W 0.42 um and L 2 um at 45 to 185 mV in place of L 1 um at 300 to 650 mV, and
sign-off met both gap rows with it (least mean less 3 sigma 50.21 mV at fs_27,
commit 614eb1c). The size search then chose the present cell (case S1 of the
repairs below), and the step was run again.

The fs corners set the level, with fs_27 binding on its 3 sigma row (35.68 mV
in the confirming run on the schematic). Sign-off on the extracted cells meets
both gap rows at every corner (``make signoff`` at commit 07f87d2): the least
paired sample reads 46.69 mV and the least mean less 3 sigma 35.06 mV, both at
fs_27, and the strict gap is at least 31.38 mV (fs_27). The netlists now draw
the same cells as the extracted ones for each seed, so these equal the
schematic run's within 0.7 mV. ``runs/agreement.md``, made again on the
present cell, holds 154 of its 156 comparisons within their limits: the
canary netlists agree within 1.71 mV, the canaries and the second method
within 1.07 mV, and bench ``gap`` on the schematic and the extracted cells with
mismatch within 1.27 mV (one bisection step, ss_m40 seed 8). The two misses are
the nominal bitcell at sf_125, where bench ``gap`` (101.42 mV) and bench
``retention`` (102.09 mV) read 3.78 and 3.11 mV under the SNM zero
(105.20 mV), against 2 mV; they stay open as
``garvis:agreement:sf_125_nominal``. The lowest set stands 139.52 mV over the worst
bitcell at tt_27, where the former header at 300 mV stood 300.69 mV over it on
the former cell. The tt_27 standby power at the lowest set is 2.521 pW,
against 79.02 pW at 1.8 V and 4.263 pW at the 610.99 mV supply of a worst-case
design (the highest worst-of-50 bitcell DRV, at fs_125, plus 50 mV). At fs_125
the set lies 5.2 mV above that fixed supply, so the scheme saves nothing there
(a ratio of 0.99). The fixed supply clears only the worst of 50, while the
array estimate at fs_125 (574.44 mV, the Monte Carlo's worst of 256) lies
13.45 mV above the worst of 50.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 12
     - A configuration on nominal canaries against the worst of 50 bitcells
       reads about mu_s - mu_b - 2.25 sigma_b, while ``drv_gap_3sigma`` reads
       mu_s - mu_b - 3 sqrt(sigma_s^2 + sigma_b^2). At fs_125 the two
       differed by 43.5 mV, so a set lowered until the nominal reading
       reached 30 mV would leave the row near -13.5 mV.
     - The choice adds each corner's measured offsets of the worst paired
       sample and of the mean less 3 sigma to the nominal set. The leading
       headers run bench ``gap`` at their own level and are chosen again on
       their own offsets. The chosen level is then confirmed by bench ``gap``
       at every corner and raised by any shortfall, three times at most.
     - ``test_nominal_clears_but_3_sigma_does_not`` refuses a level whose
       nominal set clears the worst bitcell by 35 mV while its 3 sigma row
       reads 15 mV. ``test_a_confirmation_that_misses_raises_the_level`` and
       ``test_three_missed_confirmations_fail`` cover the confirmation. In
       the run, at fs_27, the nominal set cleared the worst of 50 by
       59.95 mV while the 3 sigma row read 36.81 mV.
   * - C1
     - With the levels fixed, the lowest set lies 50.52 mV (fs_27) to
       353.78 mV (sf_m40) over the worst of 50, and more than 100 mV over it
       at 11 of 15 corners. From tt_27 to fs_125 the set rises 153.12 mV and
       the worst bitcell 237.41 mV. At the sf corners the bitcell's DRV is low
       (166 to 218 mV worst of 50), while the slow PMOS header lets ``VVDD``
       sag, so the sets there stay 266 to 354 mV over it at 65 mV, and the
       levels cannot go under 0 V.
     - Three attempts within the specification, all in
       ``runs/standby_power.md``. First, headers of W 0.5 um and L 0.5 to
       4 um beside the present 0.42/2 um, at fixed levels: L 2 um leads on
       mean excess (165.44 mV), with L 3 um next (170.12 mV). Second, levels
       trimmed once per die for each process corner and fixed over
       temperature: on the chosen header (tt 0, ss 30, ff 0, sf 0 and
       fs 65 mV) bench ``gap`` measured an excess of 50.52 to 288.70 mV,
       85.93 mV at tt_27, with every row met (least 31.38 mV at fs_27); the
       best header by the prediction, 0.5/0.5 um, measured 103.15 mV at tt_27
       and missed the 3 sigma row at ss_125 (24.93 mV), because its offsets
       were the present header's. Third, levels trimmed for every corner, as
       a level with a designed temperature slope would be: it differs from
       the per-process trim at ss_27, ss_m40 and fs_m40, and at fs_m40 (55 mV)
       its run missed the row by 0.75 mV.
     - Open as ``garvis:study:canary_excess``, with these figures. The
       per-process trim of the chosen header brings tt_27 under 100 mV, but
       the sf corners stay 205 to 289 mV over their worst bitcell at 0 V.
   * - C2
     - Bench ``gap`` at fs_m40 seed 12 failed its post script. The bitcell
       written to 0 settled at a split of 10% of ``QB`` to the six digits
       that the deck prints, and the deck's verdict at full precision
       differed from the one recomputed from the printed record.
     - A recomputed verdict that changes within 1e-4 of the thresholds
       keeps the deck's own. Every other disagreement still fails.
     - ``test_a_share_at_the_threshold_keeps_the_deck_verdict`` with that
       record in both verdicts, and
       ``test_a_share_just_past_the_printed_digits_is_checked``, where a
       split 0.03 mV either way must still agree.
   * - C3
     - Bench ``leakage`` took its held state from an operating point with a
       ``.nodeset``. At tt_m40 and 1.8 V gmin stepping set the nodeset aside,
       and the cell landed on its metastable point (``Q`` = ``QB`` =
       0.79 V).
     - The cell is written by switches and settled by a transient, as in
       the retention benches, and the currents are read at its last point.
     - ``test_bench_and_device_sum_agree`` at tt_m40 and 1.8 V, beside
       tt_27, ss_m40 (300 and 1800 mV) and fs_125. The bench and the sum
       over the leaking devices agree within 0.1% where the cell holds
       firmly and within 2.6% at fs_125 and 550 mV, where ``Q`` sits 11 mV
       above VSS and the sum assumes the rail.

Repairs after a read of the sizer
---------------------------------

A read of the size search, the Monte Carlo and the DRV model, filed as an
issue with each case reproduced on commit e1af211, found the first five cases
below. A read of the documents found two stale texts, and a sign-off run on a
new draw of samples voided the gap rows. One more case came up while the
repairs were run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - S1
     - A seed draws each device's mismatch in netlist order, and the
       schematic listed PU1, PD1, AX1, PU2, PD2, AX2 where Magic's
       extraction lists AX2, AX1, PD2, PD1, PU2, PU1. Seed 47 at tt_27 read
       288.48 mV on the schematic and 255.43 mV extracted, and its lowest
       canary set 438.22 against 422.91 mV, so the size search scored
       ``drv_mc`` on 50 other cells than the sign-off row.
     - The netlists that the benches run list the devices in the order that
       Magic extracts them from the same layout. A fixed order was tried
       first and did not hold: with AX at L 0.18 um the extraction listed
       PU2 before PD1, so ``garvis.extract`` draws each cell, extracts it with
       Magic as sign-off does and takes the order from there, for the
       committed cells and for every candidate of the size search.
     - ``test_devices_are_listed_as_magic_extracts_them`` against sign-off's
       own extraction, ``test_one_seed_draws_one_bitcell_on_both_netlists``
       and ``test_one_seed_draws_one_canary_set_on_both_netlists`` (seed 47
       at tt_27, within 0.1 mV), which failed on the old order with the
       figures above, and the ``gap_netlists`` rows of ``runs/agreement.md``,
       which compare bench ``gap``'s bitcell and lowest set on the two
       netlists with mismatch at four corners.
   * - S2
     - No test saw a factor of 2 in the inverter trip equation: with PD's
       current doubled the trip moved from 839.3 to 826.3 mV, and every test
       of ``tests/test_equations.py`` still passed.
     - A differential test against the hold bench, with PD and with PU
       twice as wide. The trip equation now refuses a corner where the
       fitted thresholds of PD and PU add up to more than VDD, because any
       input in the band where both are off balances and the root was an
       accident of the bracket (at ss_m40 it reversed the sign of the shift).
     - ``test_trip_shift_of_a_doubled_device_against_the_hold_bench`` at
       fs_125: -56.9 and +47.8 mV against the bench's -76.8 and +54.5 mV,
       and a planted doubled PD current (-41.7 and +34.2 mV) fails both. At
       tt_27 the equation moves -20.3 and +30.2 mV against -43.0 and
       +50.0 mV, because both devices sit under the floor of their fits; the
       two cases stay as strict expected failures, open as
       ``garvis:sizer:trip_equation``. The equation tests are held to the
       sizes of commit 1d329c2, on which these figures were measured.
   * - S3
     - ``make mc2000`` read a seed folder with a figures.json as finished
       whatever netlist, sizing or reference supplies had made it.
     - Each record keeps a digest of the rendered deck, the cell netlists and
       the reference supplies, and a seed whose digest differs is run again.
     - ``test_a_changed_netlist_runs_the_finished_samples_again``,
       ``test_changed_references_run_the_finished_samples_again`` and
       ``test_a_record_without_a_digest_is_stale``, each seen to fail on the
       old code.
   * - S4
     - The benchmark's worst picks had no test with unequal values in both
       orders, and no test called ``montecarlo.highest_nominal_corner``.
     - Tests with the worst corner and the worst seed first and last.
     - ``test_the_drv_corner_compared_is_the_highest_first_or_last``,
       ``test_the_worst_drv_sample_is_compared_early_or_late`` and
       ``test_the_highest_nominal_corner_is_found_first_or_last``; a ``min``
       mutant and a first-or-last mutant each fail one of them.
   * - S5
     - ``make benchmark`` kept 9 of the 110 figures common to both runs,
       while the open list and the section on the runs of the sizer said
       that every figure agreed within 0.05 mV.
     - The benchmark compares every common figure and says how many.
     - ``test_every_common_figure_is_compared`` and ``runs/benchmark.md``.
   * - S6
     - Case 1 of the second review still called the gap bench unbuilt, and
       the pull-down fault called 0.42 um the least width that nfet_01v8 is
       binned for, while the kit's model cards bin it from 0.36 um at L 0.15.
     - Case 1 names what covers it. The fault's texts say that 0.42 um is
       the least width that the continuous models the project includes take
       (at 0.36 and 0.39 um ngspice finds no model).
     - The texts in this file, the patch and ``signoff/pending``.
   * - S7
     - With ``--seed 90412`` the gap bench's bitcell at ss_m40, sample
       904120046, held both states at 50 mV, the bottom of its bracket, and
       the post script raised, so the gap rows lost their value.
     - Such a bitcell is written as the bracket's bottom, a bound that reads
       the gap smaller than it is, with a note from the post script, and
       ``garvis report`` names every such sample.
     - ``test_gap_post_bounds_a_bitcell_held_below_the_bracket``,
       ``test_gap_bounds_the_bitcell_of_sample_904120046_at_ss_m40`` on the
       cell of commit 1d329c2, and the report's tests of a bitcell at and
       just above the bottom.
   * - S8
     - The size search stopped when a leading candidate held both states
       below the drv grid at ss_m40 (a void search at 50 mV).
     - A cell that holds both states down to the grid's foot gets the foot
       as a bound, in the size search and in the Monte Carlo, once a run at
       the sign-off resolution agrees.
     - ``test_a_cell_held_below_the_grid_gets_the_foot_as_a_bound`` and
       ``test_a_cell_that_closes_just_above_the_foot_gets_a_figure``.

Crossings beyond the corners
----------------------------

``make crossings`` runs the cells where the specification's ranges cross,
beyond its 15 corners at 1.8 V: hold SNM, read SNM and write trip at 1.62 and
1.98 V at every corner, read SNM and write trip at 50 seeds at 1.62 V at
ss_m40, ff_125, fs_125 and sf_125, the write trip with the extracted wiring
scaled, and the canary sets and bench ``gap`` with every VCTRL level moved by
10 mV at fs_27 and fs_125, the two corners of least strict gap. The figures
are in ``runs/crossings.md``, with the command and commit of the run. Its
nominal figures at ss_m40 and fs_125 and its samples at ss_m40, fs_125 and
sf_125 were run again by ``signoff sim`` on a configuration of rows without
limits, and all 312 figures agree to the 0.01 mV that the report prints.

Every row of the bitcell holds at every crossing. The write trip at fs_125
and 1.62 V, which a study of the former hand-picked cell put near 167 mV for
its mean less 4.5 sigma, reads 391.20 mV on the present cell, with a worst
sample of 447.52 mV. Read SNM at sf_125 and 1.62 V reads 160.57 mV for its
mean less 4.5 sigma. At fs_125, 9 of the 50 bitcell samples of bench ``gap``
lie above 500 mV, the worst at 560.99 mV, against 9 of 20 and 586 mV in that
study.

The wiring was scaled by the widest spread that the kit's resistor corners
give to any layer or contact the cells draw, which is mcon's (2.00 and 0.42
times). The kit's capacitor corners carry no wiring capacitance, so the
extracted capacitance was scaled by 2 and 0.5 as an assumed spread. The trip
moves by -13.53 to +10.15 mV, and a linear estimate from a run without the
wiring resistance agrees with the scaled run within 0.89 mV.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - X1
     - With every VCTRL level 10 mV low, bench ``gap`` at fs_27 reads
       27.79 mV for the mean less 3 sigma and 23.72 mV for the strict gap,
       against 30 mV. A set's DRV moves 0.77 to 0.85 mV per mV of VCTRL, so
       the margin at fs_27 holds ``drv_gap_3sigma`` for an error down to
       about -6.3 mV.
     - Not mended. The levels are to be raised by the low end of the VCTRL
       error budget, which the bank's reference sets in release 0.3.
     - Open as ``garvis:crossings:vctrl_low``, beside
       ``garvis:bank:vctrl_reference``.

The tiler and the arrays
------------------------

``garvis/tiler.py`` places the 8x8 and 16x16 arrays as the README's section
Arrays describes, and ``signoff run signoff/array.toml`` passes DRC, LVS and
extraction on both (``make signoff-array``). LVS matches 384 devices and 154
nets on the 8x8 and 1536 devices and 562 nets on the 16x16. Magic's antenna
check (``make antenna``) finds no violation on either array. The rows
``pattern``, ``pattern_margin`` and ``standby_leakage`` wait for their benches
and stay in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 14
     - The arrays' steps could push CI past 60 minutes on 2 cores.
     - Each new step is timed on a clean clone before the benches join CI.
     - In part: the build of the arrays, ``make antenna`` and ``make
       signoff-array`` in ``runs/ci_times.md`` with their 2-core
       projections. The benches' times follow with their issues.
   * - 16
     - Sign-off fails every LVS item whose schematic holds no device, so a
       configuration that lists the tap or the edge could never pass.
     - ``signoff/array.toml`` lists only the two arrays, and their flat DRC
       and LVS judge the taps and edges inside them.
     - ``make signoff-array`` in CI, with LVS passing on both arrays.
   * - 17
     - Ports labelled only in the subcells fail LVS, and one edge or tap
       master can't name ``BL0`` to ``BL15``.
     - The tiler draws a shape and a port label for every array port in the
       top cell. Neither the edge nor the tap has a signal port.
     - ``test_every_port_of_the_netlist_is_labelled_in_the_top_cell`` on both
       arrays, ``test_a_missing_port_label_is_refused``, the port list that
       Magic extracts from the 2x2 array in
       ``test_the_small_array_has_the_netlists_ports_and_bitcells``, and LVS
       in sign-off.
   * - T1
     - The rails of different row pairs were joined only through the wells,
       and LVS found three VDD nets in the 8x8. The first straps had 0.15 um
       via1 squares, in which Magic cuts no via, and the outer vias sat off
       the 5 nm grid.
     - A metal2 strap over each tap column, VDD and VSS in turn, with a via1
       drawn as wide as the strap on every rail of its net, centred on the
       grid. The straps run from edge to edge, so the outer vias keep their
       metal2 enclosure (``m2.5``).
     - LVS of both arrays, and
       ``test_the_small_array_holds_its_devices_with_every_body_tied``, which
       finds every pull-up source on ``VDD`` in Magic's flat extraction.
   * - T2
     - The array scripts loaded the array view that an earlier build had left,
       whose first use line named the original project's mag folder by its
       absolute path. In sign-off's copy for a layout fault the cells were
       then read from the original, unpatched, so no layout fault was caught.
     - The array script works in the mag folder, deletes the old view before
       it loads the array, and places the cells from there, so no use line
       names a path.
     - The three layout faults of ``signoff/array.toml``, caught in CI.

In-array figures and layout faults
----------------------------------

Bench ``array_cell`` runs on the 8x8 at tt_27, sf_125 and fs_125 in sign-off,
and ``make array-cells`` runs five cells of the 16x16 outside CI
(``runs/array_cells.md``). Both hold every other cell in a checkerboard through
node sets. In the kit's compatibility mode ngspice solves every point of a DC
sweep afresh: the lone cell, written by a switch whose conductance a sweep
lowered step by step, left its written state at 900 mV once the switch was
down to 1 uS, and came back in the state that its extracted layout prefers.
Without that mode the same sweep kept the state down to the cell's DRV. The benches therefore
find every operating point from node sets at the written state, and a state
is held where it remains a DC solution.

On the 8x8, ``array_cell`` reads the two cells' DRV equal to the lone cell's
at its three corners (200.24, 102.30 and 450.93 mV at tt_27, sf_125 and
fs_125), and no written state is upset by its raised wordline. The 8x8 is
extracted with capacitance only, so at DC its cells can differ from the lone
cell only through their devices. ``runs/array_cells.md`` gives the same for the
DRV of five cells of the 16x16 at tt_27, fs_125 and ss_m40. Its butterflies on
the rc-extracted 16x16 read every cell's hold and read SNM within 2 mV of the
lone cell's or above it, by up to 23.26 mV (hold SNM of ``xr0c0`` at tt_27),
and the cells nearest the array's port labels gain the most. The report
explains this by the supply wiring. The butterflies at ss_m40 did not finish,
and the operating points read the lone cell's DRV 7.64 mV above bench drv at
that corner. Both are open in ``signoff/pending``.

The three layout faults patch the bitcell generator and are caught by sign-off
in CI, each by its own check. ``bl_blb_short`` fails the LVS of both arrays
with "the ports BL0 and BLB0 are shorted" for every column.
``open_access_gate`` fails it with 818 nets in the 16x16's layout against 562
in its schematic, "port WL0 lacks 16 nfet_01v8 gate" on every row, with DRC
passing. ``poly_spacing_cut`` fails only ``poly.2``: 112 errors on the 16x16
and 24 on the 8x8, from KLayout and Magic alike, with LVS passing. Each patch
is also drawn into a 4 x 2 array in ``tests/test_layout_faults.py``, where
Magic's extraction and DRC stand in for sign-off's checks.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 15
     - A DC point of a 16x16 costs seconds, so in-array butterflies of
       five cells at 15 corners do not fit CI.
     - CI keeps bench ``array_cell``, held-state operating points of a
       corner and a middle cell of the 8x8 at three corners. The
       butterflies and DRV of five cells of the 16x16 run through ``make
       array-cells`` at tt_27 and each row's worst corner.
     - ``array_cell`` in every run of ``signoff/array.toml``, and
       ``runs/array_cells.md``. On the extracted 16x16 (rc) a DC point took
       1.7 to 12 s and parsing the netlist 70 s, so the make target sets every
       supply by ``alter`` rather than ``alterparam``, whose reset parses the
       array again.

The pattern and leakage benches
-------------------------------

Bench ``pattern`` runs 16 cycles of writes and reads on the rc-extracted 16x16
at tt_27, ss_m40, sf_m40 and fs_125. Each column has a PMOS precharge pair
with an equaliser and a write driver of two series NMOS on each bitline, and
each wordline is driven by an inverter whose input is a source, all of kit
devices with their sizes in ``design/sizing.toml``. A read is judged at a
fixed time after the wordline's driver edge against a threshold of 235 mV,
6 sigma of the input offset of a StrongARM latch of kit devices at its worst
corner (``runs/sense_offset.md``). At the end every storage node is read. The
bench is a command of the arrays' configuration, because it finds the far-end
wordline node of each row in the extracted netlist.

Three things set its run time. A factorisation of the rc-extracted 16x16 costs
about 0.15 s, so the transient's cost is its count of Newton iterations. Every
source corner is a breakpoint that shortens the steps after it, so the gate
sources switch at two times a cycle only. With ``.ic`` values and an operating
point, Newton found no solution at sf_m40, and dynamic gmin stepping took over
four minutes, with node sets on every piece of the supply and bitline nets as
well. The transient therefore starts from initial values (``uic``) on every
piece of the extracted nets.

The runs that set the deck were made on the 16 cycles at tt_27, several at
once on this machine's 8 cores, with the decks of ``garvis/pattern.py`` at
commit c117dc9 with local changes:

- Four edge times a cycle and a cycle of 2.2 ns, with ``reltol=1e-3``: 573
  and 582 s (trapezoidal and Gear), 3158 and 3306 Newton iterations.
- Two edge times a cycle and a cycle of 1.5 ns: 360 s with ``reltol=1e-3``,
  333 s with ``reltol=3e-3 vntol=1e-5`` and 295 s with ``reltol=1e-2
  vntol=1e-5``, 1597 to 1882 iterations. Every run had 411 to 428 time
  points, set by the breakpoints rather than by the truncation error.
- The other matrix solver (``sparse``) ran over 7 minutes on three cycles
  alone, and was stopped.
- With the chosen settings and a time point at each sense time, a rerun with
  ``reltol=1e-3`` and a step of at most 100 ps moved no read's differential by
  more than 38.5 mV on differentials over 1 V. ``make pattern-report``
  repeats that comparison.
- At sf_m40 the operating point under the ``.ic`` values took 270 s of gmin
  stepping, and node sets did not help. The start from initial values took
  440 s in all at sf_m40 with four runs at once. At all four corners it gave
  the operating point's figures within 0.05 mV and 0.05 ps (``make
  signoff-array`` and ``signoff sim signoff/array.toml pattern``, both at
  commit c117dc9 with local changes).

A corner still takes about 400 s with four runs at once, against the plan's
3 minutes, and the budget stays open in ``signoff/pending``.

Bench ``leakage`` reads the 16x16's supply current holding a checkerboard in
standby at each of the 15 corners, at the worst bitcell DRV of bench gap plus
50 mV from the strict gap table. ``make array-leakage`` runs the same deck at
1.8 V and at the lowest canary set, where the lone bitcell's leakage is known,
and the array's current over 256 agrees with the lone cell's within 0.04% at
every corner and both supplies (``runs/array_leakage.md``). The taps and the
edges hold no device, so nothing else was expected.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 18
     - The poly wordline of a 16-cell row is about 14 kOhm, and an
       extraction with capacitance only shows every column's wordline
       rising at once.
     - The 16x16 is extracted with resistance, the bench reads the far-end
       wordline at the far column's access gate, and the sense time and
       the write pulse were chosen from the far column.
     - ``runs/pattern.md``, made by ``make pattern-report`` from the runs of
       bench ``pattern`` in sign-off. It gives the far-end delay at each of
       the four corners beside a hand RC estimate of the poly line (212 to
       224 ps against 198 ps), the time each write takes to flip the
       far-column cell (442 to 454 ps), and a read's differential beside
       the read current's estimate, which misses at the sense time and is
       open in ``signoff/pending``.
