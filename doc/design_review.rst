Design review
=============

This table holds one row per failing case of the detector and its flow. A row
is added when a review or a run finds a case, and rows are never deleted, so a
fixed case keeps its row. When you find a case, add it under the next number
with the test or run that will cover it. The status column reads "exists" once
that test or run is in the repository and "to come" until then. Rows 1 to 12
are the findings of the design review of the first release. Rows 13 to 15 come
from a second review of the plan, which worked from reading alone and
simulated nothing. Rows 16 to 28 were found while the first cells were built,
rows 29 to 41 come from a review of those cells (the kit's DRC and LVS run
on them, independent decks and a 300-sample Monte Carlo) and from their
repair, row 42 from a first build on a fresh clone, rows 43 to 50 from
the floorplan and the layouts of rf_input and bias_gen, rows 51 to 57 from
the layout of gmc_filter and its figures after extraction, rows 58 to 66 from
the layout of the top cell, rows 67 to 71 from the review of the plan's
post-layout revision (its rows 17 to 21), rows 72 to 77 from the filter's
revision for speed, and rows 78 to 86 from the RF input's ground landings
and the hold capacitors' return to them, rows 87 to 90 from running
every row on the extracted top cell in CI, row 91 from a reading of the
step bench's settling search after that, row 92 from a second CI run
of the same design, row 93 from the README's claims at ff_hot, and rows 94
and 95 from the CI runs of that change.

.. list-table::
   :header-rows: 1
   :widths: 4 32 10 30 18 6

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
     - Status
   * - 1
     - With single-stage OTA-C followers a missing filter capacitor only moves
       a real pole up, so settling gets faster and the settling row cannot
       fail. At tt the block settled in 1.14 to 1.27 us when clean and in 0.85
       to 1.03 us with a capacitor of the OUTP chain missing.
     - blocks sign-off (faults check)
     - Each section is a two-stage Miller follower whose filter capacitor is
       its only compensation, so the section rings or oscillates without it.
       The step bench prints its window length when the output never settles.
     - The four single-capacitor cases at three corners, recorded under Runs,
       and the fault entry ``missing_filter_cap``.
     - exists
   * - 2
     - The hand-analysis slope was about 40 % above ngspice (6.64 against
       4.73 /V at tt). It left out the Cc divider (0.85 to 0.87), the RF
       reaching the source through Cgs (0.93 to 0.94) and moderate inversion
       (about 0.9).
     - breaks the slope test
     - n_e is taken as g_ms/(V_T I_GG) with I_GG from operating points at
       V_G +/- 5 mV. The slope is scaled by the squared magnitude of
       V_gs/V_in from an AC run at 2.4 GHz.
     - The slope test against ngspice, within 10 %.
     - exists
   * - 3
     - At ngspice's default reltol of 1e-3 the gate node, held only by Cc and
       Rb, drifts by about 0.5 mV. The law bench then reads 370 to 388 uV at
       -40 dBm where the circuit gives 47 uV, and ``law_error_db`` comes to
       2.5 to 9 dB.
     - blocks the law row
     - Every run uses reltol = 1e-5 and a 40 ps step at 2.4 GHz.
     - ``studies/law_tolerance.py``, which compares the law bench's -40 dBm
       level with a run at reltol 1e-6 and a 10 ps step and fails above
       0.05 dB.
     - exists
   * - 4
     - CI did not fit in 60 minutes on 2 cores. With a 20 ps step a simulated
       microsecond cost 58 to 65 s of one core, and the benches and nested
       fault runs came to 81 minutes.
     - blocks CI (time-out)
     - A 40 ps step (about 29 s per microsecond), law as one staircase, the
       stretch benches at tt only and four units per capacitor. CI prints the
       time of each step.
     - The step times that CI prints on every landing.
     - exists
   * - 5
     - Cap arrays with dummy rings took 39,640 um2 for the capacitors alone,
       with about 7,500 um2 more for the rest of the block, against the
       40,000 um2 limit.
     - risks the area row
     - Four units per capacitor and no dummy ring, because no capacitor
       carries a DC-matched quantity. The capacitors then take about
       17,300 um2.
     - The area row.
     - to come
   * - 6
     - A pending row under the configuration's name with a check that signoff
       does not know (``meyer_detector:study:crossings``) stops the run with
       SIGNOFF ERROR. A row missing from the locked list fails the lock.
     - blocks CI
     - Rows of the project's own use other prefixes (``library:``,
       ``study:``) or the names of the release's other configurations
       (``r72r_ladder:*``), and are all on the locked list.
     - The lock check of every CI run.
     - exists
   * - 7
     - The crossings study cannot show a miss with ``dc`` alone. Without
       mismatch the offset is zero and the current has a wide margin, while a
       bias 25 % low at ss -40 C pushes settling to about 2.05 us.
     - risks the settling row
     - Each crossing runs ``dc`` with its 30-sample Monte Carlo and ``step``.
     - ``studies/crossings.py``. Its first run, on the schematic, is under
       Runs, and its run on the extracted top cell at 38897b2 under Runs
       (RF input landings), after which the study left the pending list.
     - exists
   * - 8
     - The kit's KLayout LVS deck was not in the flow. Signoff's LVS uses
       Magic and Netgen, and the specification asks for the kit's KLayout
       decks.
     - misses a requirement
     - ``make klayout-lvs`` runs the kit's ``run_lvs.py`` on every built cell
       against its CDL view in CI.
     - ``make klayout-lvs`` in CI, and its test in which a netlist with one
       device size changed must fail.
     - exists
   * - 9
     - At ss -40 C with high R and C, settling came to 1.69 to 1.78 us against
       2 us. The gate-bias recovery (Rb Cc = 100 ns) alone took 0.93 us to
       reach 1 %.
     - risks the settling row
     - Rb is 20 kohm (Rb Cc = 40 ns), and settling is aimed at 1.5 us at
       ss_cold.
     - The settling row at ss_cold.
     - exists
   * - 10
     - No bench exercised the start-up circuit. A beta multiplier reached its
       working point in the operating point at every corner even without one,
       so a broken start-up would pass every row.
     - risks a dead block at power-up
     - A ``startup`` bench ramps the supply from 0 V at every corner, with a
       row of the project's own. Row 14 tightens this bench.
     - The startup bench and its row.
     - exists
   * - 11
     - The sink needs a length of about 12.5 um, beyond the model's range of
       10 um.
     - risks wrong models and LVS
     - The sinks are drawn as 4 units of 1/10 um each (W/L = 0.4, overdrive
       near 0.17 V at tt), inside the model's range. The primitives refuse a
       unit length over 10 um with a ValueError, so a longer device must be
       drawn as series units in both views.
     - The length tests in ``tests/test_primitives.py`` (10.0 um accepted,
       10.005 um refused) and the operating point of ``meyer_core`` at the
       three corners in ``tests/test_meyer_core_op.py``.
     - exists
   * - 12
     - A 3 sigma limit would be too weak if each of the 30 samples had to lie
       within 6 mV, and it would miss the half-width replica if the mean were
       taken out.
     - none
     - Not a fault of the plan. Signoff's ``3sigma`` statistic holds mean
       minus 3 sigma and mean plus 3 sigma within the limits (read in its
       code), so the half-width replica (mean +33 to +42 mV) is caught.
     - The offset row, and a 300-sample score run at ss_cold with the new
       seed 20261223, kept outside CI because a 30-sample estimate has its
       own spread. It gives mean minus and plus 3 sigma of -4.36 and
       4.50 mV (row 33 and Runs).
     - exists
   * - 13
     - The settling row cannot fail, because the step bench's windows are
       shorter than the 2 us limit. The 5 us run holds the first -30 dBm level
       (1.1 to 1.5 us to settle) and then two steps of about 1.9 us each. With
       the final value taken from the end of so short a window, two equal
       poles of tau = 0.452 us (3.0 us to true 1 % settling) read 1.83 us, and
       an output that never settles prints the window length of 1.9 us. Both
       pass.
     - blocks sign-off (faults check)
     - Each level is held for at least 3 us after its step, and the final
       value is taken from the end of that window. A slow output and the
       never-settled figure then both read above 2 us.
     - The step bench and the tests of the settling search, with a case just
       past 2 us.
     - exists
   * - 14
     - The startup bench's 1 us supply ramp can start a constant-gm reference
       by itself (1.2 uA per pF of node capacitance against a 2 uA reference),
       which hides a dead start-up circuit. The other benches start from
       ngspice's operating point, which can be the live solution, so a
       comparison with the operating point passes even when that point is the
       dead one.
     - risks a dead block at power-up
     - The bench adds a 10 ms ramp and a start from the zero-current state at
       full VDD, at every corner. The supply current must exceed a fixed
       minimum taken from the designed bias current.
     - The startup bench and the project's startup row.
     - exists
   * - 15
     - The PSRR row is measured on two perfectly matched chains, so mismatch,
       which sets the real limit, cannot be seen. A 3 % difference between the
       chains' supply gains of 0.5 at 1 MHz gives 36 dB against the 40 dB
       limit, while the nominal bench reads far above it.
     - risks the PSRR row
     - The locked row stays. A project row is added that runs the psrr bench
       with 30 mismatch samples at each corner, and every sample must reach
       at least 40 dB.
     - That project row.
     - exists
   * - 16
     - The kit's KLayout LVS failed on ``meyer_core`` with 12 shorted dummies
       in the CDL. The deck purges devices whose terminals are all on one net
       from the layout netlist only (in its RF MOS mapping step), so the
       schematic kept dummies that the layout had lost.
     - blocks the kit's LVS
     - The CDL view leaves out every device with all four terminals on one
       net and says how many in a comment. The SPICE view keeps them for
       ngspice and for signoff's LVS.
     - ``make klayout-lvs`` on ``meyer_core``, and the view test that the CDL
       has no fully shorted device while the SPICE view has them.
     - exists
   * - 17
     - Signoff asks for the locked row ``meyer_detector:faults`` to be
       dropped while no fault entry is listed, so the pending list could not
       name the three planted faults that are not built yet.
     - none (bookkeeping)
     - The locked row was dropped and a row of the project's own,
       ``faults:planted``, whose reason started with 'tool:', named the three
       faults until their entries existed. Row 38 replaces it.
     - The lock check of every CI run.
     - exists
   * - 18
     - The first primitive tests found descriptions that were accepted with
       a device name used twice, a non-finite size or a unit count of True,
       and a guard ring of exactly the contact minimum (0.3 um) refused
       because the rule sum missed by a rounding error. The LEF obstruction
       boxes also covered whole merged metal pieces, so a lone guard ring's
       pin lay under an obstruction.
     - risks wrong netlists and abstracts
     - Each field is checked as described (sizes compared in whole
       nanometres). The LEF obstructions are the metal less the pins,
       split into rectangles.
     - ``tests/test_primitives.py`` and ``tests/test_views.py``.
     - exists
   * - 19
     - The startup row is a row of the project's own, and signoff fails any
       row whose cell has no layout. The locked pending list cannot take a new
       row, so the row could not be held open until the top layout exists.
     - none (bookkeeping)
     - The row stood in ``signoff/pending`` with a reason that started with
       'tool:'. Row 38 replaces that, because a row whose cell has no layout
       fails by design. Its item ``startup/schematic`` is still held to the
       row and must pass.
     - The startup row in every CI run.
     - exists
   * - 20
     - The half-width replica must fail the offset row, but the offset row
       fails anyway while the top cell has no layout, so a fault entry on
       ``spec:offset`` could not turn a passing item into a failing one.
     - none (bookkeeping)
     - The fault entry names the item ``spec:offset/schematic``. Its patch
       halves M2 in the array's netlist and drawing alike, so it still
       applies once the benches run on the extracted top cell.
     - The fault ``half_width_replica`` in every CI run.
     - exists
   * - 21
     - The startup bench spent 113 s of one core per corner, because ngspice
       takes the print step of 100 ns as the largest time step when none is
       given, over a 10 ms run.
     - risks the CI time
     - The bench gives a largest step of 1 us. It then takes 12 s per corner
       and reads the same currents to 4 digits.
     - CI's printed step times.
     - exists
   * - 22
     - The first filter sections, with a 2 uA NMOS driver and the mirror
       drawn as long series stacks, peaked by 12.9 dB each at tt (an AC run
       of the filter alone). The second pole (driver gm over the next
       section's gate capacitance) and the mirror's pole and zero sat near
       gm1/C, so each section was a lightly damped second-order loop and the
       step bench rang by 10 to 20 %.
     - blocks the settling row
     - The driver carries 8 uA through two 8/2.5 um units, so its gm and the
       right-half-plane zero gm/C lie far above gm1/C, and the mirror is two
       series units of 1/10 um per device. Neither a section nor the chain
       peaks now: in ``studies/filter_ac.sp`` the gain of the first section
       and of the chain is largest at the lowest frequency of the sweep
       (10 kHz), 0.001 and 0.003 dB over unity. The filter capacitor is
       still the only compensation.
     - ``studies/filter_ac.sp``, recorded under Runs, and the settling row.
     - exists
   * - 23
     - With the filter's mirror devices first drawn as single units (8/10 um,
       then 2/10 um), the offset row missed on the schematic: 3 sigma reached
       7.4 mV at ss_cold, with a sigma of 2.2 mV at tt. Runs of the 2/10 um
       version with mismatch on one group of the filter's devices at a time
       showed the first-stage mirror to add 1.8 mV of that sigma and the
       input pairs 0.5 mV.
     - blocks the offset row
     - The mirror devices are series stacks, whose offset contribution
       falls with their length (see row 22 for their final size).
     - The offset row.
     - exists
   * - 24
     - The 2.4 GHz ripple at OP and ON (1.4 mV peak to peak at -20 dBm) fed
       through the large gate capacitances of the filter's PMOS pairs, whose
       wells were tied to their tails, and left 275 uV peak to peak on
       OUTP. That is far wider than the 1 % band of a 10 dB step (about
       41 uV), so the step bench read its window length however the filter
       settled.
     - blocks the settling row
     - The pairs' wells go to VDD, and each chain starts with a 20 kohm rppd
       resistor that forms a 2.4 GHz low-pass filter with the first pair's
       gate capacitance. The ripple on OUTP - OUTN fell below 1 uV.
     - ``studies/ripple.sp``, recorded under Runs, and the settling row.
     - exists
   * - 25
     - The project's row ``psrr_mismatch`` (row 15) has the same standing as
       the startup row: signoff fails it while the top cell has no layout,
       and the locked list cannot take it.
     - none (bookkeeping)
     - It stood in ``signoff/pending`` with a reason that started with
       'tool:', which row 38 replaces. Its item ``psrr_mismatch/schematic``
       must pass.
     - The psrr bench in every CI run.
     - exists
   * - 26
     - A fault's rebuild in a copy of the project ran the venv's editable
       install, which points at the source tree the venv was made in, so the
       copy's patched sources could go unused.
     - risks a fault passing for the wrong reason
     - The Makefile puts the tree's own ``src`` first on ``PYTHONPATH`` for
       every step.
     - The fault entries, whose reports give the faulty figures.
     - exists
   * - 27
     - Two fault builds that ran at the same time failed in the kit's PCell
       library, which preprocesses its modules into the temporary folder
       under fixed names and deletes them again, so one build removed the
       other's file.
     - blocks the faults check
     - ``bakrune.devices`` loads the kit's library with a temporary folder
       of its own. Four builds at once then passed.
     - The fault entries in every CI run.
     - exists
   * - 28
     - The startup bench's zero-current copy lost its initial condition when
       PB became a port of bias_gen (the node is now ``xdead.pb``), and with
       .ic held only through the initial operating point, the copy at
       ss_cold started from the live state (42 uA at t = 0), so it did not
       exercise the start-up circuit.
     - risks a dead block at power-up
     - The bench starts its transient with uic, so every node of the three
       copies starts at 0 V and the zero-current copy has PB at VDD and NB
       at VSS. With the start-up transistor MS3 left out, the bench reads
       ``started = 0`` at ss_cold, so the row fails.
     - The startup row, and ``studies/startup_without_ms3.py``, recorded
       under Runs.
     - exists
   * - 29
     - Units at the ends of the kit's range were drawn wrong. The gate pad of
       a unit under 0.3 um wide (bias_gen's 0.15/10 um start-up device) fell
       inside the 0.3 um diffusion heads that the kit's PCell draws for such
       fingers: a three-unit row broke Act.c, Cnt.e, Gat.d, Gat.f, M1.b and
       M1.d, and the kit's LVS extracted 0.165/9.10 um with source and drain
       floating. A unit of l = 0.13 um broke M1.b and Cnt.g, because its gate
       pad was only l wide.
     - blocks DRC and LVS of every cell with such a unit
     - ``devices.mos_geometry`` draws one finger of the kit's PCell and reads
       its diffusion, gate, stripes and contacts, and the gate pad is placed
       from those shapes. Its cut sits Cnt.e above the diffusion, or M1.b
       above the stripes where the pad would come closer to them sideways,
       and a gate under 0.3 um gets a square poly pad that carries the cut.
       A finger that the kit leaves without contacts raises an error.
       Example cells of a MatchedPair and a Mirror at 0.15/10, 0.29/0.13 and
       0.3/0.13 um, nmos and pmos, are built by ``make views`` and listed in
       the signoff configuration. Built from the old code, the same cells
       failed signoff's drc (2 of 62 items passed) and its lvs on 8 of 14
       cells.
     - signoff's drc and lvs, and ``make klayout-lvs``, on the twelve
       ``example_pair_*`` and ``example_mirror_*`` cells;
       ``tests/test_layout_rules.py``.
     - exists
   * - 30
     - ``devices.via()`` drew 0.29 um landings (0.084 um2), under the least
       area of Metal1 (0.09 um2) and Metal2 (0.144 um2). ``meyer_core`` was
       clean only because every landing merged into a wider shape.
     - risks DRC in every later cell
     - ``via()`` is gone, and every via is drawn by ``via_stack`` with pads
       sized by the width and area rules (0.30 um on Metal1, 0.38 um on
       Metal2 and Metal3). Pads of one net that stand closer than M2.b are
       joined.
     - signoff's drc on every listed cell, and the pad tests in
       ``tests/test_layout_rules.py``.
     - exists
   * - 31
     - Two pmos arrays stacked 1 um apart left their wells 0.52 um apart,
       against NW.b (0.62 um between wells of one net) and NW.b1 (1.8 um
       between wells of two nets), because an array's outline ended at its
       ring while the ring's well reaches 0.24 um further.
     - blocks DRC of bias_gen and gmc_filter
     - An array's outline includes its well (or its ring's pSD), and
       ``primitives.array.stack`` keeps NW.b between wells of one net, NW.b1
       between wells of two nets and NW.f to a ptap array. A pmos array
       without a ring gets one well over all of its units.
     - ``tests/test_layout_rules.py``, which measures the drawn wells of two
       stacked arrays on one net and on two nets, and signoff's drc on
       ``example_stacked_wells``.
     - exists
   * - 32
     - Names could collide. A filter of four sections with one name wrote 20
       repeated instance names and joined the two chains' nets, and devices
       M1 and m1 were both accepted although ngspice reads names without
       case. UnitArray, Section and the blocks took their fields unchecked,
       so tail_units = 0 was accepted and an unknown pattern letter raised a
       KeyError.
     - risks wrong netlists
     - ``netlist.subcircuit`` refuses repeated port and device names, and
       any two port, device or net names that differ only in case, with a
       ValueError. UnitArray, Section, GmcFilter, BiasGen, MeyerCore,
       RfInput and MeyerDetector check their fields when they are built.
     - ``tests/test_primitives.py``, with the bad descriptions and the case
       tests.
     - exists
   * - 33
     - A failed operating point was read as a figure. In 300 mismatch samples
       of the dc bench at ss_cold (seed 20261223), sample 157 read 10.16 uA
       and an offset of 1.51 mV. Newton, gmin stepping and source stepping
       had failed, and ngspice fell back on its transient operating point,
       which stops after 10 us with VB still charging (0.621 V against
       0.666 V) and reports a supply current that is not a DC one. The
       sample settles at 26.46 uA and 1.66 mV from a supply ramp.
     - wrong figure (1 run in 300)
     - Every bench that starts from an operating point (dc, psrr, law, step,
       flat, drift) sets ``.nodeset v(xdut.pb)=0.66``, the middle of PB's
       live levels (0.64 V at ss_cold, 0.69 V at ff_hot). The configuration
       switches the transient operating point off (``optran 1 1 1 0 1u 0``
       under ``[spice] init``), so a failed operating point aborts the
       analysis with an error and voids the run. The hand analysis and the
       tests that run ngspice themselves refuse a transient fallback too.
     - ``tests/test_operating_point.py`` on the frozen deck of sample 157,
       and the Monte Carlo runs under Runs.
     - exists
   * - 34
     - The hand analysis read M1's source at OUTP, the filter output, instead
       of the core's OP, in the operating point and in the 2.4 GHz ratio. It
       gave a gate ratio Vgs/Vin of 0.916 and a slope of 5.009 /V against 4.783 /V from
       ngspice, and passed the 10 % test only by its margin. It also typed
       the pair's sizes instead of taking them from the description, and its
       ngspice runs had no time-out.
     - a test that passes for the wrong reason
     - The analysis reads ``v(xdut.op)`` and takes M1's units from
       ``MeyerCore().pair``. It now gives 0.891 and 4.814 /V at tt, 0.7 %
       above the simulated slope after the filter and 1.9 % above it at
       OP - ON, and the test holds 3 %, which the old analysis (4.7 % high)
       fails. The square-law limit is compared once with a swept transient:
       -11.73 dBm predicted against -10.06 dBm simulated, within the 3 dB
       allowed, where a factor of 2 in amplitude would move it by 6 dB.
       Every ngspice run of the analysis and every run of the kit's LVS has
       a time-out that fails.
     - ``tests/test_analysis.py``, and the table under Runs.
     - exists
   * - 35
     - The build wrote in place. It wrote the SPICE and CDL views before it
       drew a cell, left the views of removed cells behind, and ``make
       update-views`` copied the whole folder, so a stale view could land in
       ``views/`` where the rebuilt check cannot see it. ``make
       klayout-lvs`` checked only the GDS files that happened to exist.
     - risks a stale view passing the rebuilt check
     - ``bakrune.build`` writes every cell into a fresh staging folder and
       puts its ``gds`` and ``views`` folders in place only when every cell
       has been written. ``make update-views`` removes the committed views
       before it copies the built ones. ``make klayout-lvs`` takes its cell
       list from the build's list of laid-out cells, so a missing GDS
       fails.
     - ``tests/test_primitives.py`` (a build that fails halfway leaves the
       earlier build as it was, and a removed cell leaves no view) and
       ``tests/test_klayout_lvs.py``.
     - exists
   * - 36
     - Two builds of the same tree wrote different GDS files, because the
       writer stamps the time into the file, so one build could not be
       compared with another.
     - hides changes between builds
     - The GDS is written without time stamps.
     - ``tests/test_primitives.py``, which builds ``meyer_core`` twice and
       compares the files byte for byte.
     - exists
   * - 37
     - The specification asks for every row after R/C extraction, and signoff
       extracts capacitance only unless a cell says ``parasitics = "rc"``.
     - misses a requirement
     - The configuration sets ``parasitics = "rc"`` for every cell, and the
       cells of resistors and capacitors alone (``example_caps``,
       ``example_resistors``, and ``rf_input`` once it is drawn) keep
       ``"c"``, with the reason beside them. ``meyer_core`` extracts 244.5 fF
       and 477 resistors of wiring, in about a second.
     - signoff's pex on every CI run.
     - exists
   * - 38
     - The pending list held three rows whose reasons started with 'tool:'
       (rows 17, 19 and 25). A row whose cell has no layout fails by design,
       and the row of a met check must go, so none of them was a fault of
       signoff.
     - none (bookkeeping)
     - ``signoff/pending`` holds the rows and reasons of the locked list, less
       the rows that are met. Rows 17, 19 and 25 are replaced by this row.
     - The lock check of every CI run.
     - exists
   * - 39
     - Test cases were missing. The law fit had no case of a non-finite
       output or of a largest positive deviation; the settling search none of
       a wave that starts after t_up - 100 ns or of four-column wrdata
       output; the hand analysis none of a failed ngspice run, a missing
       print, a curvature of zero or less or an unknown corner; the KLayout
       LVS check none of a passing and a failing cell in both orders, a
       garbled CDL, a missing Status line with exit 0, a kill by signal or a
       time-out. The two "nothing was written" assertions of the primitive
       tests built a description in an empty folder, which never writes, so
       they could not fail.
     - tests that cannot fail
     - Each case is added. Four-column wrdata output is refused with an
       error. The bad-description tests now build into a folder that holds
       an earlier build and check that it is left as it was, and a build
       that fails halfway is tested the same way.
     - ``tests/test_law.py``, ``tests/test_settling.py``,
       ``tests/test_analysis.py``, ``tests/test_klayout_lvs.py`` and
       ``tests/test_primitives.py``.
     - exists
   * - 40
     - The 1 % settling time depends on overshoot, which hides the settling
       row's margin. The step bench overshoots 3.96 % at tt and 0.86 % at
       ss_cold, so ss_cold reads the fastest 1 % time (1.066 us) while its
       bandwidth is the lowest.
     - hides the settling row's margin
     - The step bench's post-processing also prints ``overshoot_pct`` and
       ``settle_half_pct_us``, the later 0.5 % settling time. At 0.5 %
       ss_cold is the slowest corner (1.462 us).
     - ``tests/test_settling.py`` (overshoot of a damped second-order step
       and 0.5 % time of two poles against hand values, the larger of two
       overshoots in both orders), and the step bench's figures under Runs.
     - exists
   * - 41
     - The documents disagreed with the design. Row 22 gave the filter's
       mirror as 4/10 um and 0.2 dB of peaking, where the code has 1/10 um
       and the filter does not peak. Rows 3, 7, 24 and 28 named no command
       or deck in the repository. The fault ``half_width_replica`` halves
       M2 without saying why M2 is the replica, and the diode of the bias
       branch (MR, in an array named ``replica``) could be taken for it.
     - misleads a reader
     - Row 22 gives the code's sizes and the AC figures. Rows 3, 7, 24 and 28
       name ``studies/law_tolerance.py``, ``studies/crossings.py``,
       ``studies/ripple.sp`` and ``studies/startup_without_ms3.py``, each run
       once and recorded under Runs. The fault's patch says that M2 sets the
       zero-input level that M1 is compared with, as the Meyer detector
       does in Applications of RF Power Detectors, section 2.2. The bias
       diode is now MV in an array named ``bias_diode``.
     - The studies named, and the rebuilt check on the renamed views.
     - exists
   * - 42
     - On a fresh clone ``make`` ran on whatever ``python3`` the machine had,
       and ``make check`` stopped at once because that interpreter had no
       pytest. The environment needed two more commands that the user had to
       find in the README first, and a missing tool showed up only as a
       failure deep inside a step.
     - blocks a new user
     - The Makefile makes ``.venv`` with the project's dependencies on first
       use and reuses it while ``pyproject.toml`` is unchanged. Before any
       work it checks the kit and the tools that each goal needs, and stops
       with one line that names what is missing and how to get it.
       ``.ci/run`` installs the Debian packages that are missing and calls
       ``make check``.
     - ``tests/test_setup.py``, and the fresh-clone run under Runs.
     - exists
   * - 43
     - Stacked in one column with trunks on the left, meyer_core was 9,760.8
       um2 and 36 % empty right of its transistor arrays, and a trial of the
       other cells in that habit came to about 60,000 um2 for the detector
       against the 40,000 um2 limit.
     - misses the area row
     - ``bakrune.floorplan`` places arrays in columns, pairs of arrays side by
       side, trunks in channels, Metal4 buses and capacitor grids over the
       columns. meyer_core is now 5,524.9 um2 with C1 and C2 over its
       transistors.
     - signoff's ``meyer_core.area_um2``, and ``tests/test_floorplan.py``.
     - exists
   * - 44
     - In the first floorplan the channel wires were drawn from each array's
       tracks before the columns were moved into place, so every wire landed
       in the column's own frame. meyer_core came out with VDD, VSS, OP, ON
       and VB on one net, and every guard ring on it.
     - shorts the supplies
     - Each channel entry keeps its array and reads the array's final place
       when it is drawn.
     - signoff's lvs and the guard-ring rule on meyer_core, and
       ``tests/test_floorplan.py``.
     - exists
   * - 45
     - A bus on another net was placed 0.21 um (M4.b) from the ground plate
       under a coupling capacitor. The plate is wider than 5 um, so the kit
       asks 0.6 um (M4.f), and rf_input failed DRC twice.
     - fails DRC
     - Buses keep the wide-metal space from other nets' Metal4, and the plate
       is cut back by the same space around a bus of another net.
     - signoff's drc on rf_input, and ``tests/test_floorplan.py``.
     - exists
   * - 46
     - The plate was cut around each via stack of the capacitor grid, and two
       cuts that met at a corner left a notch in the plate (M4.b) in
       example_cap_over.
     - fails DRC
     - The cuts that touch are merged into the box around them before the
       plate is drawn.
     - signoff's drc on example_cap_over, and ``tests/test_floorplan.py``.
     - exists
   * - 47
     - With one Via1 cut per head (9 ohm at typical in the kit's extraction
       rules) and a 0.2 um ground track of about 90 squares (8 ohm), the
       termination's wiring would add several ohm to its 50 ohm. A first
       repair put a 4 by 5 Via1 array under each head, which breaks V1.b1
       (416 markers).
     - moves the input match
     - A parallel resistor array gets head-wide straps and three rows of
       five Via1 cuts under each head (0.15 ohm for each end of the four
       units), and rf_input carries RFIN, RFD, G1, G2 and VSS as 2 um wide
       nets.
     - signoff's drc on rf_input; the match itself is measured on the top
       cell's R/C extraction.
     - to come
   * - 48
     - The Metal4 plate under each coupling capacitor lies under its Metal5
       bottom plate, which is on RFIN (or RFD). At 67 aF/um2 over about
       1,500 um2 that is about 100 fF from RFIN to VSS, 660 ohm at 2.4 GHz
       beside the 50 ohm termination, a return loss of about 28 dB by hand.
     - moves the input match
     - None yet. The top plate carries the gate, which must see the least
       capacitance, and the plate keeps the capacitor off the resistors
       under it. The return loss is to be read from the top cell's R/C
       extraction.
     - The top cell's input return loss after extraction.
     - to come
   * - 49
     - With a straight netlist the bias reference had no common-centroid
       pattern and no dummies: MN1 and MN2, which set the current through
       ln(K), and the mirror MP1, MP2 and MP3 could drift apart across the
       cell.
     - moves the bias current
     - MN1 and MN2 sit in BBABB with dummies, the mirror in ABA/BCB/ABA with
       dummies, and the start-up devices each in their own ring. The fields
       ``core_pattern`` and ``mirror_pattern`` are checked for counts and
       centroid.
     - signoff's lvs on bias_gen, and the field checks in
       ``tests/test_primitives.py``.
     - exists
   * - 50
     - Nothing checked that every transistor lies inside a closed guard ring
       on a supply: a ring with a gap, a ring of the wrong tap type or a ring
       on a signal net passes DRC and LVS.
     - leaves latch-up and substrate noise unchecked
     - ``make guard-check`` runs the project's own rule on every built cell
       in CI, and the fault ``deleted_guard_ring`` leaves the pair's ring
       out of meyer_core, which the rule must report.
     - ``tests/test_guard_check.py`` and the fault entry
       ``deleted_guard_ring``.
     - exists
   * - 51
     - Stacked in one column, gmc_filter came to 41,131 um2, more than the
       detector's limit.
     - misses the area row
     - The OUTP chain is drawn on a floorplan of two columns around one
       channel, and the OUTN chain is its mirror image. Each Miller
       capacitor lies over its section's driver, mirror and pair. The cell
       is 20,430.8 um2, still over the 12,000 um2 aimed for, because every
       array keeps its own ring and the levels of a column are stacked.
     - signoff's ``gmc_filter.area_um2``, and
       ``tests/test_gmc_filter_layout.py``, which holds the two chains to
       mirror images on every layer.
     - exists
   * - 52
     - The floorplan tied the plate under a Miller capacitor to a ground
       track right under the part of a capacitor track that runs on into
       the channel, so the tie's Metal3 pad touched that track (a short of
       VSS to a section's first-stage node, and M3.b).
     - shorts a signal to ground
     - Plate ties keep clear of every Metal3 drawn so far, not only of the
       capacitor's own grid.
     - signoff's drc and lvs on gmc_filter.
     - exists
   * - 53
     - A bus via and an entry via on one trunk stood 0.06 um apart and left
       a Metal3 notch (M3.b) once the filter's small arrays lost their
       dummies.
     - fails DRC
     - Pads along a trunk that stand closer than M3.b are joined.
     - signoff's drc on gmc_filter.
     - exists
   * - 54
     - Every shorted dummy costs as much simulation time as a working
       device. With dummies on every array of the filter, the step bench on
       the schematic took 70.6 s of one core per simulated us, against
       50.6 s without them.
     - slows CI
     - The pair and the mirror keep their dummies, the driver and the
       current sources go without (62.4 s per simulated us).
     - The bench cost runs under Runs.
     - exists
   * - 55
     - On signoff's extracted filter the 4 mV step overshoots 5.8 % at tt
       (3.3 % on the schematic) and 1.9 % at ss_cold (0.5 %), so the 1 %
       settling time at ss_cold grows from 1.05 to 1.42 us.
     - eats the settling row's margin
     - None yet, because the settling row is still met on the filter alone.
       The cause is the wiring capacitance of the section nodes, see Runs.
       The row is measured on the extracted top cell.
     - ``studies/filter_extracted.py``, recorded under Runs.
     - exists
   * - 56
     - The step bench on the detector with the extracted filter costs 152 s
       of one core per simulated us, 2.4 times the schematic's (212 s with
       the first layout, which had dummies on every filter array), which
       would put the RF benches of an extracted top cell far past CI's
       60 minutes.
     - blocks CI after extraction
     - None yet. The top cell's CI budget is planned from this figure.
     - The bench cost runs under Runs.
     - to come
   * - 57
     - The Miller capacitor's size was never chosen against settling,
       noise, offset and bench time side by side.
     - hides the filter's margins
     - The size study keeps 4 units (2 pF). Smaller capacitors do not
       settle faster at ff_hot, raise overshoot to 12.7 % (1.5 pF) and
       32.7 % (1 pF), cut the phase margin to 57 and 46 degrees, raise the
       output noise by 21 % and 68 %, and save no bench time. Every missing
       capacitor case is still caught at every size.
     - ``studies/miller_size.py``, recorded under Runs.
     - exists
   * - 58
     - CI took 62 min 11 s on a clean clone pinned to two cores at the
       commit that laid out gmc_filter, past its 60 minutes, and nothing
       stopped a job that ran over. The dummies of the filter's pair and
       mirror raised the schematic step bench from 50.6 to 62.4 s of one
       core per simulated us, and signoff's spec and faults run it six
       times for 8.2 us each.
     - blocks CI
     - The step bench times one step up, held 3 us, from 1.3 us to 4.3 us,
       in place of 8.2 us with a step down. The step down settles within
       0.003 us of the step up at every corner, and the up figures of the
       short form equal those of the long one. ``studies/step_both.sp``
       keeps both steps for the crossings study. A larger largest time step
       in the law bench saves nothing (60 and 80 ps cost as much CPU as
       40 ps) and moves the -35 dBm level by 2 % at 80 ps, so the benches
       keep 40 ps. ``.ci/limit`` stops ``make check`` when the hour is over
       and names the step it was in.
     - The step bench and the time step runs under Runs, and
       ``tests/test_ci_limit.py``, ``tests/test_settling.py``.
     - exists
   * - 59
     - Nothing checked the antenna rules. signoff's drc runs none, while the
       specification asks for no error on the kit's full DRC deck.
     - fails the kit's DRC deck
     - ``make antenna`` runs the kit's antenna deck alone on every built
       cell in CI and fails on any marker, an unreadable report or a
       time-out. No cell gives a marker.
     - ``tests/test_antenna.py``: a gate on Metal1 at twice the limit and on
       Metal2 at 1.01 times fails, at 0.99 times passes.
     - exists
   * - 60
     - rf_input brought G1 out on its left edge and G2 on its right, so the
       two gate routes to meyer_core could not have the same length or run
       the same way.
     - unequal gate parasitics
     - rf_input is one column whose tracks all leave to the right, under one
       grid of both coupling capacitors (CC1 in the upper row, CC2 in the
       lower), and Rb is drawn as 8 units of 0.5/4.775 um in place of 4 of
       0.5/9.55 um, which keeps its squares and lowers the column to
       53.10 um. The gate routes are straight and of equal length.
     - ``tests/test_meyer_detector_layout.py``, and signoff's lvs of the top
       cell under Runs.
     - exists
   * - 61
     - The top cell is 39,200 um2, under the 40,000 um2 limit but far from
       the 25,000 um2 aimed for. gmc_filter takes 20,431 um2 of it, and
       bias_gen, 76.48 um tall, does not fit the upper row, so it stands
       beside the filter and leaves 3,800 um2 empty.
     - misses the area aim
     - None yet. A denser gmc_filter (12,000 um2 was aimed for) would let
       bias_gen join the upper row.
     - The area figure of signoff's report under Runs, and
       ``tests/test_meyer_detector_layout.py``.
     - to come
   * - 62
     - ``make klayout-lvs`` gave the kit's deck the top cell's own CDL alone,
       whose X lines call the blocks' subcircuits, so the kit's LVS could
       not match a cell made of cells.
     - blocks the kit's LVS of the top cell
     - The check gathers the CDL of every cell of the build that a netlist
       calls, at any depth, into the run folder.
     - ``tests/test_klayout_lvs.py`` (gathered netlists, a kit device left
       alone, an unreadable instance line or called netlist fails).
     - exists
   * - 63
     - On an extracted netlist .ic reaches the other pieces of a net only
       without uic, so the startup bench's zero-current copy, started with
       uic, would begin with most of PB and of the inner supply at 0 V and
       could start without its start-up device.
     - hides a start-up failure after extraction
     - The zero-current copy runs in its own 10 us transient from an
       operating point with .ic held, and its supply current at t = 0 must
       stay under a quarter of imin (the dead detector leaks 0.61 uA at
       ff_hot). That operating point found no solution at ss_cold until
       every node had a 1 Tohm path to ground (``.option rshunt``).
     - The startup bench, recorded under Runs.
     - exists
   * - 64
     - On the R/C-extracted top cell the step bench costs about 590 s of one
       core per simulated us, 8 times the schematic's on the same machine,
       and 245 s with ngspice's KLU solver. The rows at three corners would
       take CI far past its hour.
     - blocks sign-off of the rows after extraction in CI
     - signoff is given the top cell's layout in CI. Every simulation runs
       at reltol 1e-4, and the law, step and drift benches at a 60 ps bound,
       each within its tolerance of a fine reference at three corners. The
       law holds are 0.9 us, the step bench holds 2.2 us after its step at
       0.8 us (row 67), the flat and drift runs are read at 1.0 us, the
       transient benches save only the nets their figures read (row 89),
       and the example cells have capacitance-only extraction.
     - The tolerance study and the CI run on the extracted top cell, under
       Runs (Every row on the extracted top cell).
     - exists
   * - 65
     - The input return loss at 2.4 GHz falls from 23.9 dB on the schematic
       to 10.1 dB on the extracted top cell: 292 fF of wiring on RFIN, 15 ohm
       from the landing to the route's far end and 9 ohm on to Rt, and Rt's
       current returns over 12 ohm of VSS wiring to the VSS pins on
       bias_gen.
     - degrades the input match
     - The RFIN route was made 4 um wide with 2 x 2 TopVia2 cuts at the
       landing, which gave 10.5 dB. The ground-signal-ground landings beside
       rf_input, with Rt's return on RFGND and a short bare RFIN lead (row
       78), give 19.00 / 17.58 / 19.67 dB at tt / ss_cold / ff_hot on the
       extracted top cell, and the hand calculation 19.00 dB at tt.
     - The ``rl`` bench and ``studies/return_loss_hand.py``, under Runs
       (Return loss; RF input landings).
     - exists
   * - 66
     - The CI run at the commit that added ShieldedRoute and the antenna
       rules reached ``.ci/limit``'s hour in signoff's faults (60 min 00 s)
       while six other simulations shared the machine. Its law runs took
       570 to 650 s and its step runs 400 to 440 s of wall time.
     - blocks CI on a loaded machine
     - The flat and drift benches read their outputs at 1.6 us in place of
       2.5 us, the step bench starts its step at 1.3 us, every simulation
       runs ngspice's KLU solver (the same figures to 0.0001 mV on all 93
       mismatch samples of dc and psrr, 12 % less CPU on the step bench),
       and ``make test`` runs the square-law test, a transient of 147 s,
       beside the other tests. The next CI run, on a quiet machine, still
       reached the hour in the faults; these cuts came after it.
     - The CI runs under Runs.
     - exists

   * - 67
     - A step bench that holds 2.2 us after its step passes a filter that
       misses the row. The final value is the mean of the last 100 ns, so a
       slow output is still rising there and its band sits low: a two-pole
       output with a true 1 % time of 2.5 us reads 1.985 us in a 2.2 us
       window (2.36 us with the 3 us hold).
     - a binding row passes falsely
     - The settling search reads the window's length when the means of the
       last two 100 ns differ by more than 0.1 % of the step, and the step
       bench holds 2.2 us after its step at 0.8 us. A two-pole output with a
       true 1 % time of 2.5 us then reads 2.2 us.
     - ``tests/test_settling.py`` (the slow two-pole waves, cases each side
       of 0.1 % in both senses and orders, short and missing windows)
     - exists
   * - 68
     - Output noise of 120 uV cannot be bought with capacitance inside the
       area: about three times today's capacitance would be needed, which
       breaks the filter's 12,000 um2 and the area row.
     - breaks the area row
     - The capacitors stay at 2 pF and the noise is budgeted by part at
       every corner. The revised filter's noise stays under the 189, 156 and
       208 uV of the filter before it at tt, ss_cold and ff_hot.
     - The ``noise`` bench's stretch row ``noise_uv`` at three corners and
       ``studies/noise_budget.py``, under Runs (Filter revision for speed).
     - exists
   * - 69
     - A faster filter with more capacitance breaks the current row: the
       phase margin needs gm2 to rise with gm1, and gm1 with C.
     - breaks the current row
     - The capacitors stay at 2 pF. gm1 rises 2.0 times (a 2 uA tail and a
       pair of 10/4 um units), the second stage's source 1.5 times (12 uA)
       and the mirror pole with its shorter units, and the block draws at
       most 100 uA at ff_hot.
     - The current row and ``studies/section_loop.py`` at three corners,
       under Runs (Filter revision for speed).
     - exists
   * - 70
     - A faster filter does not make a simulated microsecond cheaper, because
       at reltol 1e-4 every time point of the extracted top cell sits at the
       40 ps bound whatever the bandwidth.
     - blocks CI (time-out)
     - The law, step and drift benches take a 60 ps bound, which the
       tolerance study allows at every corner, with the step guard of row
       67 and capacitance-only extraction of the example cells (row 64).
     - The bench cost before and after the revision, under Runs (Filter
       revision for speed), and the tolerance study's table, *Tolerance of
       the transient benches on the extracted top cell*.
     - exists
   * - 71
     - With every target met, the bottom of the input range stays under the
       noise: the -40 dBm output is smaller than the rms output noise at
       every corner, and a -40 dBm floor would need about 120 pF per section.
     - no binding row fails; the low end is not a clean DC level
     - The law bench prints the input-referred floor ``floor_dbm`` at every
       corner, the shortfall is recorded in the README, and averaging is left
       to the BIST comparator.
     - The stretch row ``floor_dbm``, under Runs (Filter revision for speed).
     - exists
   * - 72
     - The operating point of some mismatch samples of the dc and psrr
       benches stops with an error, which voids the offset row: under KLU, 2
       of 300 ss_cold samples of the schematic on a singular matrix at the
       filter's input node INN, and under the sparse solver, samples 15 (30
       samples) and 612240260 (300 samples, seed 20261224) at tt on the
       extracted top cell.
     - voids a binding row on some mismatch draws
     - The dc and psrr benches seed OP, ON, OUTP and OUTN at 0.375 V beside
       PB, and keep KLU. The four samples converge so, and the sparse solver
       still failed the last one with the nodesets. KLU with the nodesets
       still stops on one other draw of 900 (ss_cold sample 612240182 of the
       schematic), so the case stays open.
     - The 300-sample dc and psrr runs under Runs (Filter revision for
       speed).
     - to come
   * - 73
     - The mirror's output stack sits at the driver's gate voltage, 0.226 V
       at ff_hot, so a mirror of longer units leaves saturation there. With
       1/8.5 um units the offset sigma at ff_hot rose to 2.37 mV and 2 of 300
       samples fell outside 6 mV.
     - fails the offset row at ff_hot
     - The mirror keeps units of 1/7.5 um, whose mean + 3 sigma stays within
       4.62 mV at every corner.
     - The 300-sample dc runs under Runs (Filter revision for speed).
     - exists
   * - 74
     - The revised filter misses the offset margin aimed for: mean +/- 3
       sigma of 300 samples reaches 4.62 mV at ss_cold on the schematic and
       4.94 mV at ff_hot on the extracted top cell, against 4.5 mV (the
       row's limit is 6 mV). A pair of four units per side reached 4.00 mV
       but overshot by 5.2 % on the schematic and needs a second pair row,
       which takes the filter over 12,000 um2. A longer mirror leaves
       saturation at ff_hot (row 73), and a larger tail current raises the
       noise.
     - narrows the offset row's margin
     - None within the noise, overshoot and area of this revision. The row
       holds with 1.06 mV to spare after extraction.
     - The 300-sample dc runs under Runs (Filter revision for speed).
     - to come
   * - 75
     - A larger pair raises the output noise: with a 2 uA tail and 10 kohm
       input resistors, pair units of 12/6, 10/5 and 10/4 um gave 195.0,
       186.4 and 182.5 uV at tt on the schematic.
     - breaks the noise budget
     - The pair keeps units of 10/4 um, two per side.
     - The sizing runs under Runs (Filter revision for speed).
     - exists
   * - 76
     - Before the revision the missing-capacitor patch removed the
       capacitor from the netlist alone, so the layout and its extraction
       kept it.
     - the fault did not reach the extracted netlist
     - Each section's Miller capacitor comes from ``Section.parts``, which
       the netlist and the layout are both made from, and the patch removes
       it there.
     - ``tests/test_studies.py`` (netlist and layout both lose the
       capacitor); the four cases on the extracted top cell under Runs.
     - exists

   * - 77
     - On the extracted top cell of the revised filter the step bench reads
       3 us at every corner. A 2.4 GHz ripple of about 113 uV peak to peak
       (60 uV in amplitude, against 8 uV on the extracted cell before the
       revision and 1 uV on the schematic) stays on OUTP - OUTN at -20 dBm
       and is wider than the 1 % band. Every filter node carries 0.3 to
       0.8 mV of common-mode ripple, because VSS carries Rt's current (9 mV at
       the termination), and the N chain carries more of it (0.56 mV on INN
       against 0.41 mV on INP). The chains' extracted coupling capacitances
       agree to 0.04 fF, so the difference comes through the resistance of
       the wiring; the filter's VSS, VDD and PB are joined at its right edge
       alone. A 20 kohm input resistor leaves it unchanged (62 uV).
     - fails the settling row after extraction
     - Averaged over 5 ns the output settled in 0.685, 0.578 and 0.668 us.
       The RF input's ground landings, which return Rt's current without
       crossing the block's VSS (row 78), and the hold capacitors' return
       to them (row 80) take the ripple out of the 1 % band: on the
       extracted top cell at 38897b2 the step bench reads 0.694, 0.580 and
       0.678 us with 3.48, 0.96 and 0.39 % overshoot at tt, ss_cold and
       ff_hot.
     - The extracted rows and the ripple probe under Runs (Filter revision
       for speed; RF input landings).
     - exists
   * - 78
     - After extraction Rt's current returned over about 12 ohm of VSS
       wiring to the VSS pins on bias_gen, so VSS itself carried RF, and
       RFIN crossed the filter on a 4 um shielded route that added 292 fF
       and about 9 ohm before Rt. The review at 6b4cd11 measured on the
       extracted top cell at tt: -40 dBm output 31.7 uV against 47.3 uV on
       the schematic, flatness 2.77 dB against 0.107 dB, return loss 10.5 dB
       against 23.9 dB.
     - degrades sensitivity, flatness and input match after extraction
     - A ground-signal-ground landing on TopMetal2 below rf_input: 8 um
       landings at a 12 um pitch, the signal under RFIN's trunk, the grounds
       joined by a TopMetal1 bar below it. Rt's and the dummy termination's
       returns are a new port RFGND of rf_input, whose trunk is carried down
       to that bar, so their current never crosses VSS. RFIN leads straight
       up from its landing into its trunk on Metal3, with no plate under it;
       the shielded routes stay for G1 and G2 (97ae1e2).
     - The rows on the extracted top cell, the ``rl`` bench and
       ``studies/return_loss_hand.py`` under Runs (RF input landings).
     - exists
   * - 79
     - Each cut of Via1 to Via4 is 9 ohm in Magic's extraction rules of the
       kit (TopVia1 2.2 ohm, TopVia2 1.1 ohm, a poly contact 15 ohm), so a
       stack of one or two cuts puts 5 to 9 ohm in series with an RF net.
     - degrades flatness and match after extraction
     - The landings' stacks are grids of 3 x 8 cuts with 3 x 3 TopVia2
       cuts, the wide nets' tracks meet their trunks in grids as wide as
       both, and the gate routes enter the trunks on grids of Via3 (97ae1e2).
     - The extracted netlist's resistors, read by
       ``studies/return_loss_hand.py`` under Runs (RF input landings).
     - exists
   * - 80
     - With the landings, C1 and C2 still held OP and ON to VSS, so the RF
       current of M1 and M2 returned through the core's VSS wiring: the
       flatness estimate of ``studies/flat_ac.py`` on the extracted top cell
       at 97ae1e2 was 0.959 / 0.896 / 1.114 dB at tt / ss_cold / ff_hot.
     - degrades flatness after extraction
     - The bottom plates of C1 and C2 are on RFGND, which runs on a Metal4
       bus across meyer_core and is strapped on TopMetal1 (8 um wide) from
       the bus's left end to the right ground landing, with three grids of
       Metal4 to TopMetal1 cuts on the bus (38897b2). The estimate fell to
       0.582 / 0.558 / 0.658 dB.
     - ``studies/flat_ac.py`` and the rows on the extracted top cell under
       Runs (RF input landings).
     - exists
   * - 81
     - A Metal4 plate on VSS under rf_input's coupling grid added its
       capacitance to RFIN's bottom plates.
     - degrades the input match after extraction
     - The plate is left out (97ae1e2).
     - The ``rl`` bench under Runs (RF input landings).
     - exists
   * - 82
     - The flatness from 1 to 6 GHz on the extracted top cell stays above
       the 0.5 dB aimed for at every corner: estimate 0.582 / 0.558 / 0.658
       dB at tt / ss_cold / ff_hot, 0.605 / 0.579 / 0.681 dB on the flat
       bench.
     - misses the flatness stretch row after extraction
     - None found within the floorplan. Three attempts are recorded under
       Runs (RF input landings): the landings (row 78), the hold
       capacitors' return (row 80), and pair units of two fingers, which
       halve each unit's gate-contact resistance (0.576 / 0.559 / 0.639 dB,
       not kept, because they lower the 2.4 GHz level by 0.06 dB). Edits of
       the extracted netlist show the excess spread over the whole RF path:
       with every wiring resistor and capacitor removed the estimate is
       0.087 dB at tt; RFIN's resistance from its landing to its hubs cut
       from 8.8 and 3.1 ohm to 2 and 1 ohm gives 0.527 / 0.596 dB (tt /
       ff_hot); G1's network between Cc and its hub at half resistance
       0.542 / 0.609; the gate branches at half 0.544 / 0.611; all of
       RFIN's, G1's and G2's resistance at half 0.494 dB at ff_hot. The
       next step is RF tracks wider than the floorplan's 2 um wide nets:
       at 3 um meyer_core grows by 5 x 8 um and rf_input by 6 x 10 um, and
       the top cell must be re-placed for it: the attempt's top cell failed
       drc and lvs at the supply straps, which then stood at fixed places
       (row 83), and with the straps now placed from the core's edge its
       core would put them past bias_gen's buses, which the plan refuses.
       Halving all of the RF nets' resistance, more than 3 um tracks give,
       still leaves an estimate of 0.494 dB at ff_hot, where the estimate
       reads 0.023 dB under the flat bench, so the row is taken as out of
       reach for this floorplan. Its best figure is the flat bench's 0.605
       dB at tt (0.579 / 0.681 dB at ss_cold / ff_hot).
     - ``studies/flat_ac.py`` and the flat bench under Runs (RF input
       landings).
     - exists
   * - 83
     - The top cell's supply straps stand at fixed places
       (``SUPPLY_STRAPS``), so a meyer_core that grows reaches them: with
       the RFGND bus the core's capacitor Metal5 reached 226.16 um, over
       the VSS strap at 226 um, and lvs found VDD and VSS shorted.
     - breaks lvs when a block grows
     - The straps were moved to 227.2, 228.9 and 231.0 um (38897b2), and
       then placed from the right edge of meyer_core's Metal5, at 1.04,
       2.74 and 4.84 um past it, with VB's descent at 6.84 um, which draws
       the same layout (no shape differs, by a KLayout XOR of the two
       builds). The top cell's plan refuses a place whose straps leave
       bias_gen's buses or cross another block's Metal5, so a core that
       grows too far fails the build, not lvs. A first form of the check
       also held VB's descent over bias_gen, and refused the filter without
       CP2 of ``studies/missing_caps.py``, which is 4.04 um narrower and
       moves bias_gen left; VB's descent is a Metal4 track beside the
       straps and is no longer held to bias_gen.
     - ``tests/test_meyer_detector_layout.py`` (the straps follow the edge,
       a place just past bias_gen's edge and a strap over bias_gen's Metal5
       are refused, a core without Metal5 fails); signoff's lvs on the top
       cell outside CI and the kit's KLayout LVS on it in CI.
     - exists
   * - 84
     - The flat bench takes three transients of 1.6 us, about ten minutes a
       corner on the extracted top cell, too slow to compare layouts by.
     - slows the layout work
     - ``studies/flat_ac.py`` estimates the flatness by an AC analysis of
       the extracted top cell: the spread of M1's mean squared gate-source voltage at 1, 2.4 and
       6 GHz, in seconds. It holds the operating point fixed. Against the
       flat bench on the same extraction it reads 0.021 to 0.023 dB low
       at each corner.
     - ``tests/test_studies.py`` (its parsing, spread and deck) and the
       comparison under Runs (RF input landings).
     - exists
   * - 85
     - The flat and drift benches took the spread of the raw outputs, so an
       output offset, which does not depend on the frequency, shrank the
       flatness: on the extracted top cell at ff_hot the offset is 185.5 uV
       against 309 uV of signal at -30 dBm, and the bench read 0.416 dB
       where the signal's spread is 0.681 dB.
     - understates the flatness and the drift
     - Each bench also runs with no input (at each temperature for drift,
       with a 1 ns step, which costs little beside the RF runs) and takes
       the spread of the outputs less the no-input output. On the schematic
       the no-input output is under 1 nV, and the flatness at tt stays
       0.107 dB.
     - The flat bench at three corners and the drift bench at tt on the
       extracted top cell, and both on the schematic, under Runs (RF input
       landings).
     - exists
   * - 86
     - The extracted top cell has an output offset without mismatch of
       185.5 uV at ff_hot (6.3 uV at tt, 1.1 uV at ss_cold, under 1 nV on
       the schematic). The filter's inputs agree to 0.2 uV, and its first
       sections' outputs differ by 0.13 mV, so it arises in the filter.
     - takes 0.19 mV of the offset row's 6 mV at ff_hot
     - None yet. Edits of the extracted netlist place the cause in the
       drops on the supply wiring: with every wiring resistor of VSS, VDD
       and PB set to 10 mohm the offset falls to 0.1 uV, with VSS's alone
       to 60.3 uV and with VDD's alone to 128.9 uV, while PB's alone and
       the drain and source junctions left out change nothing. The filter's
       VSS, VDD and PB are joined at its right edge alone, so its two chains
       see different drops. Feeding its buses at its axis as well would
       change the top cell's supply straps and needs every extracted row
       run again; it is left for now, because the offset row holds with
       margin (-4.22..4.14 mV at ff_hot).
     - The dc bench's operating point on the extracted top cell and its
       edits, under Runs (RF input landings).
     - to come
   * - 87
     - The law bench's noise analysis saved nothing once the transient
       saved only OUTP and OUTN, so every law run gave no value and the
       square-law row failed on the extracted top cell.
     - voids the square-law and noise-floor rows
     - The save list is cleared with ``delete all`` before the noise
       analysis.
     - The law bench in CI.
     - exists
   * - 88
     - With the guard of row 67 and a 2.2 us hold, an output whose true 1 % time
       lies between 1.73 and 2.0 us reads 2.2 us and fails the row.
     - a false failure near the limit, far from the 0.58 to 0.70 us
       measured
     - None. The guard errs toward failing, and a longer hold would cost
       CI's time on every run.
     - ``tests/test_settling.py`` (the slow two-pole cases)
     - exists
   * - 89
     - The start-up bench costs 140 s of one core a corner on the extracted
       top cell, most of it in 10,000 steps of 1 us along the 10 ms ramp.
     - costs CI 7 minutes of one core
     - Steps of up to 10 us took 29 s and read every current and level the
       same to four digits at tt, but the copy of the design without MS3
       then stopped at ss_cold on the schematic with a time step too small,
       where 1 us steps read started = 0. The 1 us steps are kept, and the
       bench saves only the currents and outputs that it reads.
     - ``studies/startup_without_ms3.py`` and the start-up bench under Runs
       (Every row on the extracted top cell).
     - exists
   * - 90
     - The reference for the bound of the law bench recorded by the plan's
       review (60 ps 0.080 dB from reltol 1e-6 at -40 dBm) was taken before
       the filter's revision, and no longer holds: the revised cell reads
       at most 0.021 dB at 60 ps.
     - none, the bound is chosen from the new run
     - The 60 ps bound is taken for the law, step and drift benches.
     - The tolerance study's table, *Tolerance of the transient benches on
       the extracted top cell*.
     - exists
   * - 91
     - The step bench's level before the step was the mean of whatever
       samples lay in the 100 ns before it, so a lone sample there, or a
       few at one side, passed for the level. The two means of the guard
       already required 90 % cover; the levels did not.
     - a wrong step size, so a wrong band, on a sparse wave; never seen on
       a bench wave, whose steps are at most 60 ps
     - Both levels of each step require points across 90 % of their 100 ns,
       as the guard's means do.
     - ``tests/test_settling.py`` (the sparse level before the step, 90 ns
       passing and 89 ns failing)
     - exists
   * - 92
     - Two CI runs of the same design on clean clones read the PSRR rows
       differently on the extracted top cell: 74.48 / 74.75 / 76.31 dB at
       tt / ss_cold / ff_hot at 43fd91f and 75.01 / 75.33 / 76.47 dB at
       e171281, the least mismatch sample 66.84 / 66.22 / 56.60 against
       67.09 / 66.50 / 56.74 dB, and the overshoots 3.46 / 0.95 / 0.44
       against 3.47 / 0.96 / 0.46 %. A third run, of 6355ffa, read 74.71 /
       74.98 / 76.36 dB, 66.95 / 66.34 / 56.67 dB and 3.47 / 0.96 / 0.45 %,
       and a fourth, of d1cebde, the figures of 43fd91f again. Every other
       row read the same to the digits that the README gives.
     - a published figure that a rerun does not repeat, by up to 0.53 dB;
       the PSRR rows keep 16 dB or more of margin
     - None in the design. signoff's R/C extraction puts the 131 fF of
       VDD's wiring capacitance on one node of VDD's resistor network, and
       which node it picks can change from run to run; moving that node
       alone in one run's extraction gives the other run's PSRR (Runs). The
       layout spreads this capacitance along the bus, so neither lumping is
       the truer. The README names the run behind each figure and gives
       the spread.
     - The CI runs of 43fd91f, e171281, 6355ffa and d1cebde, and the edit
       of the extraction, under Runs (Every row on the extracted top cell).
     - exists
   * - 93
     - Two README sentences were false: filter sections lose unity gain at
       ff_hot, where each pair's feedback transistor leaves saturation, and
       the narrow-finger figure named no device, though nmos goes the other
       way.
     - false documents
     - Both sentences narrowed.
     - none
     - none
   * - 94
     - In the CI run of 83c8fdb the law bench's noise analysis found no
       operating point at ss_cold on the extracted top cell, after gmin,
       true gmin and source stepping had failed, so square_law gave no value
       there and signoff failed. Earlier CI runs of the same design passed.
     - a failed CI run of a design that meets its rows; the noise floor lost
       at one corner
     - The law and noise benches seed OP, ON and the outputs at 0.375 V, as
       the dc and psrr benches do. On that run's extraction the operating
       point then converges by dynamic gmin stepping, and the law levels
       agree with the failed run's (Runs).
     - The law and noise benches in every CI run, and Runs (Noise analysis
       operating point).
     - exists
   * - 95
     - In the CI run of 434a622 the law bench's noise analysis found no
       operating point at ff_hot, with the seeds of row 94, so square_law
       gave no value there and signoff failed. The extracted VSS network
       holds resistors from 1.9 mohm to 7.7e14 ohm, and on some extractions
       every stepping method of the sparse solver fails at its default pivot
       threshold of 1e-3.
     - a failed CI run of a design that meets its rows; the noise floor lost
       at one corner
     - The law and noise benches raise the pivot threshold to 0.1. On 41
       extractions at three corners no stepping method failed, against 7 of
       253 runs at the default, and every figure read the same (Runs).
     - The law and noise benches in every CI run, and Runs (Pivot threshold
       of the noise analysis). That run's extraction was not kept, so its
       own case was not run again.
     - exists

Runs
----

Runs are recorded here with the command that made them.

Two-pole settling (row 13)
    The step response of two equal real poles, 1 - (1 + t/tau) exp(-t/tau)
    with tau = 0.452 us, was evaluated with numpy on a 10 ps grid. It stays
    within 1 % of its true final value from 3.00 us on. At 1.9 us it is still
    7.8 % short, and it stays within 1 % of that 1.9 us value from 1.84 us on,
    so a window that ends at 1.9 us reads 1.84 us. This confirms the case by
    calculation. ``tests/test_settling.py`` repeats it through the settling
    search, which reads 1.79 us in a window ending at 1.9 us (its final
    value is the mean of the last 100 ns) and 2.61 us in a 3 us window.

Operating point of meyer_core
    ``.venv/bin/python -m pytest -q tests/test_meyer_core_op.py`` simulates the
    committed SPICE view with an ideal 0.5 uA reference into VB and the gates
    tied to VB. The values below were printed by the test's
    ``operating_point`` helper in the same setting.

    ======== ====== ====== ====== ============
    Corner   VB (V) OP (V) NR (V) drains (uA)
    ======== ====== ====== ====== ============
    tt 27 C  0.570  0.383  0.368  4.00
    ss -40 C 0.717  0.430  0.420  4.00
    ff 125 C 0.386  0.334  0.307  4.00
    ======== ====== ====== ====== ============

    The sinks carry four times the reference each, as drawn. The pair's
    sources sit 10 to 27 mV above the sinks' gate, because M1 and the replica
    work at different drain voltages.

Schematic rows with the filter (rows 1, 3, 9, 13 to 15, 22 to 24)
    ``signoff sim signoff/meyer_detector.toml BENCH --schematic`` on the
    committed views of the filtered detector, one run per bench, gave:

    ============ ============ ========= =========== ============ ==========
    Corner       Current (uA) Law (dB)  Settle (us) Offset (mV)  PSRR (dB)
    ============ ============ ========= =========== ============ ==========
    tt 27 C      39.4         0.121     1.261       -3.91 to     62.0 to
    ss -40 C     27.1         0.260     1.066       4.40 over    86.9 over
    ff 125 C     61.9         0.051     1.331       all corners  90 samples
    ============ ============ ========= =========== ============ ==========

    The offset column gives mean minus and mean plus 3 sigma of 30 samples
    at each corner, and the PSRR column the least and greatest of the 90
    mismatch samples of the project's row ``psrr_mismatch``. Without
    mismatch the PSRR is 126.6 dB or more, because the chains cancel. At
    tt the stretch rows read a flatness of 0.107 dB over 1, 2.4 and 6 GHz
    and a drift of 3.02 dB from -40 to 125 C at -30 dBm. The two settling
    times of the step bench at tt are 1.26 us (up) and close to it (down),
    and ss_cold is the fastest corner, under the 1.5 us aimed at.

Offset budget with the filter
    ``python studies/offset_budget.py`` runs the dc bench with 30 mismatch
    samples at tt, with mismatch switched off (``mm_ok=0``) on every
    transistor outside one part at a time. Its table is given below.

    ============================ ===============
    Part with mismatch           Sigma at tt (mV)
    ============================ ===============
    core pair M1, M2             0.447
    core sinks                   0.260
    filter input pairs           0.515
    filter mirrors               1.000
    filter drivers and sources   0.030
    everything                   1.350
    ============================ ===============

    The parts add in quadrature to 1.24 mV, and the rest (the replica,
    the bias generator and the resistors) to the 1.35 mV of the whole. The
    four filter sections add 1.13 mV together, about 0.56 mV each, close
    to the 0.6 mV of the plan's budget, and the mirrors dominate.

Filter alone (rows 22 and 24)
    ``studies/filter_ac.sp`` and ``studies/filter_step.sp`` drive the
    filter and bias_gen alone from an ideal source on OP at tt, with the
    kit's ``.spiceinit`` copied beside them and ``PDK=ihp-sg13g2``. With the
    final sizes the chain peaks by 0.003 dB, its -3 dB frequency is
    0.91 MHz (1.20 MHz after the first section), and a 4 mV step overshoots
    by 3.3 % and settles to 1 % in 1.22 us. Neither the chain nor its first
    section peaks: their gain is largest at 10 kHz, the lowest frequency of
    the sweep. The first sections (2 uA driver) peaked by 12.9 dB each.

Ripple at the outputs (row 24)
    While the filter was designed, a transient at tt with -20 dBm held,
    measured peak to peak over the last 2 ns of 0.6 us, gave 1.41 mV at OP,
    777 uV at MIDP and 275 uV at OUTP with the pairs' wells on their tails,
    107 uV at OUTP with the wells on VDD, and 0.15 uV on OUTN once the
    20 kohm input resistors were added (OUTP was still rising there, so its
    own figure held the settling slope). ``studies/ripple.sp`` repeats the
    measurement on the final design: -20 dBm at tt from t = 0, the last
    10 ns of 3 us (24 RF periods), with the settling slope taken from the
    means of the two half windows and subtracted. Run it from a folder that
    holds the kit's ``.spiceinit`` with ``set num_threads=1`` added, with
    ``PDK=ihp-sg13g2``. It took 178 s of CPU.

    ============ ================= =================
    Net          Ripple pp (uV)    Slope (uV/us)
    ============ ================= =================
    OP, ON       1547.7, 5.96      -12.7, -4.6
    INP, INN     9.69, 0.100       -10.6, -3.2
    MIDP, MIDN   3.11, 0.154       -5.7, -3.7
    OUTP, OUTN   0.801, 0.111      -4.3, -4.1
    OUTP - OUTN  0.694             -0.2
    ============ ================= =================

    The ripple on OUTP - OUTN is far inside the 1 % band of a 10 dB step
    (about 41 uV). Figures under about 1 uV are near the solver's tolerance
    (reltol 1e-5 of a 0.25 V node is 2.5 uV), so read them as upper
    bounds.

Missing filter capacitors (row 1)
    ``python studies/missing_caps.py`` leaves out one section's Miller
    capacitor in a copy of the sources and runs the step bench at the three
    corners (settle_us in us; the window is 3.2 us long):

    ========== ======== ============ ===========
    Missing    tt (us)  ss_cold (us) ff_hot (us)
    ========== ======== ============ ===========
    CP1        3.2      3.2          3.2
    CP2        3.2      3.2          3.2
    CN1        3.2      3.2          3.2
    CN2        3.2      3.2          3.2
    ========== ======== ============ ===========

    Every case reads the window length, so each fails the 2 us row at every
    corner and no case goes uncaught. The section without its capacitor
    oscillates: at tt OUTP - OUTN swings 65 mV peak to peak with CP1
    missing, behind the second section, and 760 mV with CN2 missing. The
    fault entry ``missing_filter_cap`` plants the CP1 case.

Law bench tolerance (row 3)
    ``python studies/law_tolerance.py`` derives two decks from the law bench
    that stop at the end of its -40 dBm level (1.8 us) and runs them at tt
    through ``signoff sim --schematic``, one at reltol 1e-5 with the bench's
    40 ps step and one at reltol 1e-6 with a 10 ps step. The -40 dBm level,
    less the no-input level, read 47.2579 uV against 47.2893 uV, which is
    0.0029 dB apart against the 0.05 dB allowed. The run took 308 s of CPU.
    Before the filter existed the same comparison gave 0.0012 dB.

Start-up (rows 10, 14 and 28)
    ``signoff sim signoff/meyer_detector.toml startup --schematic`` reads
    ``started = 1`` at every corner. 10 us after their supply is up, the
    copies draw 39.3 uA at tt, 26.3 to 27.1 uA at ss_cold and 61.9 uA at
    ff_hot, against the 4 uA required. ``python
    studies/startup_without_ms3.py`` runs the same bench in a copy of the
    project with MS3 left out of bias_gen (74 s wall on 2 cores):

    ======== ======= ================= ============ =============
    Corner   started Zero-current (uA) 1 us ramp    10 ms ramp
    ======== ======= ================= ============ =============
    tt       1       36.76             39.09        39.34
    ss_cold  0       0.005             0.008        27.12
    ff_hot   1       61.44             61.45        61.45
    ======== ======= ================= ============ =============

    At tt and ff_hot the reference still starts without MS3, so a dead
    start-up circuit is caught at ss_cold only.

Hand analysis against ngspice (rows 2 and 34)
    ``python -m bakrune.analysis.meyer --corner CORNER`` gives, on the
    committed views of the filtered detector, with M1's source read at OP:

    ======== ====== ========== ========= ============= =================
    Corner   n_e    K (1/V)    Vgs/Vin   Slope (1/V)   Square-law limit
    ======== ====== ========== ========= ============= =================
    tt       1.593  6.067      0.891     4.814         -11.73 dBm
    ss_cold  1.519  8.192      0.909     6.765         -14.30 dBm
    ff_hot   1.770  4.118      0.859     3.035         -8.50 dBm
    ======== ====== ========== ========= ============= =================

    ``tests/test_analysis.py`` compares the tt slope with one transient of
    1.2 us at -40 and 1.2 us at -35 dBm: 4.7825 /V on OUTP - OUTN and
    4.7223 /V on OP - ON, so the analysis is 0.7 % and 1.9 % high, against
    the 3 % that the test allows. Before the repair the analysis read M1's
    source at OUTP and gave 5.009 /V at tt (n_e 1.620, Vgs/Vin 0.916), 4.7 %
    high. The filter has not quite settled 1.1 us after each step, which
    accounts for the 1.3 % between the two nodes. The same file compares the
    square-law limit with one staircase at tt (no input, then -30 and
    -25 dBm to fit K, then -14.7, -11.7 and -8.7 dBm, 0.25 us each, read at
    OP - ON). K fits at 4.729 /V, the three levels fall 0.389, 0.727 and
    1.301 dB under the square law, and the -1 dB point interpolates to
    -10.06 dBm against -11.73 dBm predicted, 1.7 dB apart against the 3 dB
    allowed. A copy of M1 alone on an ideal sink gave the same shortfalls
    (0.34, 0.71 and 1.32 dB), so the difference lies in the device's
    moderate inversion, where the current rises more slowly than the ln I0
    law assumes. The slope test takes 84 s and the staircase 89 s of one
    core.

Example cells and meyer_core after the repairs (rows 29 to 31 and 37)
    ``signoff run signoff/meyer_detector.toml --only drc,lvs,lef,pex -v``
    passes drc, lvs, lef and pex on all 16 laid-out cells, and ``make
    klayout-lvs`` passes the kit's LVS on the same 16 cells in about 40 s.
    The same example cells built from the code before the repairs passed 2
    of 62 drc items and failed lvs on 8 of 14 cells.

    ================================ ================ ============
    Cell                             Size (um)        Area (um2)
    ================================ ================ ============
    example_pair_nmos_least_w        75.41 x 6.85     516.56
    example_pair_nmos_under_finger   16.19 x 6.955    112.60
    example_pair_nmos_at_finger      15.83 x 6.96     110.18
    example_pair_pmos_least_w        75.83 x 7.27     551.28
    example_pair_pmos_under_finger   16.61 x 7.375    122.50
    example_pair_pmos_at_finger      16.25 x 7.38     119.92
    example_mirror_nmos_least_w      61.47 x 5.65     347.31
    example_mirror_nmos_under_finger 12.12 x 5.755    69.75
    example_mirror_nmos_at_finger    11.82 x 5.76     68.08
    example_mirror_pmos_least_w      61.89 x 6.07     375.67
    example_mirror_pmos_under_finger 12.54 x 6.175    77.43
    example_mirror_pmos_at_finger    12.24 x 6.18     75.64
    example_caps                     17.21 x 16.21    278.97
    example_resistors                15.07 x 9.00     135.63
    example_stacked_wells            14.13 x 21.31    301.11
    meyer_core                       87.01 x 112.18   9,760.8
    ================================ ================ ============

    meyer_core grew from 9,743.2 um2 because the ptap rings' outlines now
    hold their implant. With ``parasitics = "rc"`` its extraction holds
    244.5 fF and 477 resistors of wiring (242.4 fF with "c" before the via
    pads grew) and takes about a second.

Failed operating points (row 33)
    ``signoff sim signoff/meyer_detector.toml dc --corner ss_cold --schematic
    --samples 300 --seed 20261223 -j 2`` read 10.16 uA and 1.51 mV on sample
    157 before the fix. The 300 decks of the same command after the fix,
    rerun by ngspice with their nodeset removed, void exactly that sample.
    With the fix no run voids, and sample 157 reads 26.456 uA and 1.662 mV,
    as its frozen deck does 30 us after a 10 us supply ramp. The 300
    samples give mean minus and plus 3 sigma of -4.36 and 4.50 mV. Any
    nodeset on PB from 0.2 to 1.1 V lets gmin stepping complete on this
    sample, so the value is not critical; plain Newton still fails, and
    every run converges through dynamic gmin stepping. The dc bench with
    30 samples at tt and ff_hot (seed 20261223) and the psrr bench with 30
    samples at each corner (default seeds and seed 20261223) void no run.
    ``signoff sim ... BENCH --schematic`` gives the same figures as before
    for law (0.121, 0.260 and 0.051 dB), step (1.261, 1.066 and 1.331 us),
    flat (0.107 dB) and drift (3.02 dB).

Settling margin (row 40)
    ``signoff sim signoff/meyer_detector.toml step --schematic --corner
    tt,ss_cold,ff_hot -j 2`` prints:

    ======== ========= ============= ===================
    Corner   settle_us overshoot_pct settle_half_pct_us
    ======== ========= ============= ===================
    tt       1.261     3.96          1.321
    ss_cold  1.066     0.86          1.462
    ff_hot   1.331     3.14          1.409
    ======== ========= ============= ===================

Crossings, on the schematic (row 7)
    ``python studies/crossings.py`` runs ``dc`` with 30 mismatch samples and
    ``step`` at four crossings in a copy of the project, with a
    configuration of its own that adds the crossings as corners and
    includes the locked limits (13.5 minutes on 2 cores). ss at -40 C with
    res and cap at wcs and 1.2 V is the corner ss_cold, which every CI run
    holds, so it is run here at 1.08 V. Each crossed-passive case keeps its
    transistor corner's temperature.

    ============ ========= ====== ======= ======== ======== =========
    Crossing     R and C   VDD    Current Offset   settle   Overshoot
                                  (uA)    3 sigma  (us)     (%)
                                          (mV)
    ============ ========= ====== ======= ======== ======== =========
    ss, -40 C    wcs       1.08   25.5    4.17     1.134    0.66
    ff, 125 C    bcs       1.08   59.5    3.80     1.367    2.86
    ss, -40 C    bcs       1.2    33.2    4.09     1.086    5.58
    ff, 125 C    wcs       1.2    50.5    3.80     1.388    0.27
    ============ ========= ====== ======= ======== ======== =========

    The offset column is 3 sigma of 30 samples; the worst mean plus 3 sigma
    is 4.42 mV at ss, 1.08 V. No crossing misses a row. The study ran on the
    schematic only and must be repeated on the extracted top cell.

CI time after the repairs (rows 35 to 42)
    ``bash .ci/run`` on a clean clone of main at commit c829816, with a copy
    of the shared lock beside it, an empty HOME and the job pinned to two
    cores with ``taskset -c 0,1``, ended with SIGNOFF OPEN and exit 0 in
    46 min 47 s: install 9 s, views 1 s, tests 3 min 9 s, the kit's KLayout
    LVS on 16 cells 40 s, and signoff 42 min 48 s (drc 15 s, pex 15 s, spec
    24 min, faults 18.8 min).

Fresh clone (row 42)
    In an empty folder with an empty HOME, ``git clone`` of main at commit
    ee06831, then ``make`` and ``make check`` with nothing else typed,
    pinned to six cores with ``taskset -c 2-7``. ``make`` made ``.venv``
    and built every cell in 10 s. ``make check`` passed in 21 min 42 s and
    ended with SIGNOFF OPEN, with lock not applicable because no shared
    lock lay beside that clone.

Miller capacitor size (row 57)
    ``studies/miller_size.py`` runs the detector's schematic with each
    section's capacitor at 4, 3 and 2 units (2, 1.5 and 1 pF) in copies of
    the project at dcea616, and ``studies/section_loop.py`` breaks one
    section's loop by double injection inside the detector. The slowest
    corner of each figure is given.

    ===== ============= ============= ============= ============ ==============
    Units 1 % (us)      0.5 % (us)    Overshoot     Least PM     Noise, 1 kHz
                                                                 to 10 MHz
    ===== ============= ============= ============= ============ ==============
    4     1.331 ff_hot  1.462 ss_cold 3.96 % tt     63.4 deg tt  208 uV ff_hot
    3     1.330 ff_hot  1.455 ff_hot  12.7 % tt     57.1 deg tt  249 uV ff_hot
    2     1.382 ff_hot  1.588 tt      32.7 % tt     46.2 deg tt  341 uV ff_hot
    ===== ============= ============= ============= ============ ==============

    The offset sigma is 1.21 to 1.23 mV at every size (30 samples), because
    the capacitor carries no DC. The four Miller arrays take 7,227 um2 at 4
    units, 7,325 um2 at 3 (padded to a 2 by 2 grid) and 3,701 um2 at 2.
    Every step run took about 220,000 time points whatever the size, so no
    size saves bench time. The four missing-capacitor cases read the
    bench's 3.2 us window at every corner at 3 and at 2 units. The measured
    unity-gain frequency is 0.92 of gm1/(2 pi C) at tt and 0.69 to 0.76 at
    ff_hot.

Filter after extraction (row 55)
    ``studies/filter_extracted.py`` runs ``studies/filter_ac.sp`` and
    ``studies/filter_step.sp`` at tt and ss_cold on the schematic and on the
    netlist of ``signoff extract signoff/meyer_detector.toml gmc_filter``
    (R and C).

    ======== ========== ============ ============= ============= =============
    Corner   Netlist    -3 dB (MHz)  Peaking (dB)  Overshoot (%) 1 % (us)
    ======== ========== ============ ============= ============= =============
    tt       schematic  0.909        0.003         3.32          1.219
    tt       extracted  0.929        0.003         5.79          1.293
    ss_cold  schematic  0.675        0.002         0.51          1.050
    ss_cold  extracted  0.703        0.002         1.92          1.424
    ======== ========== ============ ============= ============= =============

    The -3 dB frequency moves by 2.2 and 4.2 %, and neither netlist peaks.
    The overshoot changes by more than 10 %. The extraction gives the
    section outputs 244 fF (MIDP) and 194 fF (OUTP) of wiring capacitance,
    most of it the Miller capacitor's bottom plate over the grounded plate,
    and the first-stage nodes 68 to 84 fF (X) and 48 to 70 fF (Y). With
    these as lumped capacitors on the schematic the step overshoots 6.07 %
    at tt and 2.14 % at ss_cold and settles in 1.293 and 1.435 us, within
    0.3 points and 0.01 us of the extracted netlist. The section outputs
    alone give 3.80 % at tt, so the first-stage nodes, which set the
    mirror's pole and the second stage's input, cause most of it. The 1 %
    time at ss_cold grows by 36 % because the overshoot now leaves the 1 %
    band, so the time is read where the output comes back into it (row 40).

Bench cost with the extracted filter (rows 54 and 56)
    The tt step deck that signoff wrote (8.2 us simulated) was run with
    ``ngspice -b`` pinned to one core with ``taskset``, on the detector's
    schematic cells and with the gmc_filter subcircuit swapped for
    signoff's extracted one, while other runs used the other cores.

    ============================================== ============ ==========
    Filter in the detector                         CPU (s)      s per us
    ============================================== ============ ==========
    schematic, no dummies in the filter            415          50.6
    schematic, dummies on every filter array       579          70.6
    extracted, dummies on every filter array       1,740        212
    schematic, dummies on the pair and mirror only 512          62.4
    extracted, dummies on the pair and mirror only 1,244        152
    ============================================== ============ ==========

Step bench in its CI form (row 58)
    ``signoff sim signoff/meyer_detector.toml step --schematic`` ran the
    bench with both steps (runs in /tmp/bk/st/run) and the bench with the
    step up alone (/tmp/bk/st/one), and ``benches/step_post.py`` printed
    each step. The step up reads the same in both forms.

    ========= ============ ============== ================== =============
    Corner    Up (us)      Down (us)      Up, short form     Overshoot up
    ========= ============ ============== ================== =============
    tt        1.258        1.261          1.258              3.87 %
    ss_cold   1.066        1.063          1.066              0.76 %
    ff_hot    1.331        1.330          1.331              3.09 %
    ========= ============ ============== ================== =============

    In the long form the -30 dBm level averaged over the 100 ns before
    1.5 us lies within 0.05 % of the step of its value at 1.8 us at every
    corner, so the short form starts the step at 1.5 us.

Largest time step of the law bench (row 58)
    The law deck that signoff wrote at tt was run with ``ngspice -b`` at
    largest steps of 40, 60 and 80 ps, one core each while other runs used
    the machine, with the user CPU time from ``/usr/bin/time``.

    ========== =========== ============== ==============
    Step (ps)  CPU (s)     -40 dBm (uV)   -35 dBm (uV)
    ========== =========== ============== ==============
    40         640         47.258         149.38
    60         625         47.242         149.33
    80         676         47.193         152.48
    ========== =========== ============== ==============

    ngspice's own truncation error control already keeps the step under
    40 ps, so a larger bound saves no time, and at 80 ps the -35 dBm level
    moves by 2 %. The benches keep 40 ps.

Start-up with the zero-current copy apart (row 63)
    ``signoff sim signoff/meyer_detector.toml startup --schematic`` on the
    schematic (runs in /tmp/bk/su) gave ``started = 1`` at every corner,
    with the zero-current copy drawing 0.009 uA (tt), 0.0002 uA (ss_cold)
    and 0.61 uA (ff_hot) at t = 0 and 39.3, 26.6 and 61.9 uA 10 us later.
    Before the 1 Tohm paths were added, its operating point failed at
    ss_cold.

Bench cost on the extracted top cell (row 64)
    The tt step deck that signoff wrote (4.5 us) was run with ``ngspice -b``
    on one core each, on the schematic cells and on signoff's R/C
    extraction of the top cell (3,399 resistors, 1,419 capacitors and
    235 devices), while CI and other runs used the rest of the machine.

    ============================== ========== ===========================
    Netlist and solver             s per us   Settling (us)
    ============================== ========== ===========================
    schematic                      102        1.258
    schematic, KLU                 90         1.259
    extracted                      about 590  stopped after 0.2 us
    extracted, KLU                 245        from the extracted rows run
    ============================== ========== ===========================

    With KLU the schematic's step wave stays within 0.15 uV of the run
    without it, and the law bench's -40 dBm level within 0.001 %
    (47.2578 against 47.2577 uV), at the same CPU time (651 against 640 s).

Return loss (row 65)
    ``signoff sim`` of the ``rl`` bench on the schematic and, with a
    configuration that gives signoff the top cell's layout, on its R/C
    extraction, with ``studies/return_loss_hand.py`` on the same extraction:

    ========================= ============= ============= ===============
    Netlist                   tt (dB)       ss_cold (dB)  ff_hot (dB)
    ========================= ============= ============= ===============
    schematic                 23.94         22.75         21.69
    extracted, 2 um route     10.13         9.64          10.67
    extracted, 4 um route     10.46         9.95          11.01
    by hand, 4 um route       10.18
    ========================= ============= ============= ===============

    At tt the extracted cell's input is 67.7 - 32.0j ohm, and the hand
    calculation, which solves the extracted resistors of RFIN and VSS with
    the extracted capacitance of RFIN, Rt's four units of 199.3 ohm and the
    schematic's gate branch of 169 fF, gives 69.6 - 33.1j ohm. Without the
    VSS wiring it gives 56.7 - 18.1j ohm, so the return path through VSS
    to the pins on bias_gen is a third of the loss of match.

Output noise and noise floor before the filter's revision
    ``signoff sim`` ran the ``noise`` bench and the law bench with its noise
    analysis on the schematic (runs in /tmp/bk/noise/sim_noise and
    /tmp/bk/noise/sim_law), and the law bench without it for comparison
    (/tmp/bk/noise/sim_law_orig). ``K`` is the slope of the fitted law.

    ========= ============= =========== ============= ==============
    Corner    noise_uv      K (/V)      floor_dbm     law_error_db
    ========= ============= =========== ============= ==============
    tt        188.28        4.60        -33.88        0.120
    ss_cold   155.48        6.84        -36.43        0.259
    ff_hot    207.84        2.67        -31.08        0.050
    ========= ============= =========== ============= ==============

    At every corner the law levels and the count of time points equal
    those of the run without the noise analysis, and the law bench's noise
    equals the noise bench's to six digits. A whole run of the noise bench
    takes about a second, against 480 to 530 s for a law run on one core. The floor lies
    above the lowest level of the law (-40 dBm) at every corner, so the
    rectified output at -40 dBm is smaller than the rms noise in the
    1 kHz to 10 MHz band.

    ``studies/noise_budget.py --work /tmp/bk/noise/budget`` splits the
    noise into parts (uV rms). Its quadrature sum equals ``noise_uv`` at
    every corner.

    ============================ ========= ========= =========
    Part                         tt        ss_cold   ff_hot
    ============================ ========= ========= =========
    core pair                    16.70     13.64     17.28
    core sinks and replica       11.19     9.53      10.77
    rf_input                     21.99     17.78     22.82
    bias_gen                     0.00      0.00      0.00
    filter input resistors       25.09     20.17     26.02
    filter 1 pair                95.00     76.35     98.28
    filter 1 mirror              47.19     38.93     53.38
    filter 1 driver              18.06     13.95     20.23
    filter 1 tail and source     21.32     15.75     31.27
    filter 2 pair                116.57    96.79     124.07
    filter 2 mirror              56.66     48.24     66.85
    filter 2 driver              46.46     40.25     53.77
    filter 2 tail and source     54.28     45.51     70.24
    capacitor series resistance  0.07      0.06      0.08
    ============================ ========= ========= =========

    The filter's sections give 96 % of the noise power at every corner,
    and their PMOS pairs alone 58 to 64 %. The noise of bias_gen and of the replica
    reaches both chains alike and cancels in OUTP - OUTN on the schematic.

Filter revision for speed (rows 67 to 77)
    The sizes were chosen on the detector's schematic with ``signoff sim``
    (step, noise, and dc with 300 mismatch samples, seed 20261224) and with
    a scratch deck of one chain driven from an ideal source. Every candidate
    keeps the 2 pF capacitors, 12 uA sources and 16/2.5 um drivers. The
    noise is OUTP - OUTN from 1 kHz to 10 MHz, the offset is the widest of
    mean -/+ 3 sigma over the three corners, and the settling and overshoot
    are the step bench's (tt / ss_cold / ff_hot).

    ============ ============ ====== ======== ===================== ===================== ========================= ==========
    Pair units   Mirror units Tail   Input R  Settling (us)         Overshoot (%)         Noise (uV)                Offset (mV)
    ============ ============ ====== ======== ===================== ===================== ========================= ==========
    2 x 10/5     1/7.5        2 uA   20 k     0.682 / 0.615 / 0.683 2.58 / 0.38 / 0.07    188.4 / 156.7 / 201.6     4.72 (a)
    2 x 10/5     1/7.5        1.5 uA 20 k     0.603 / 0.836 / 0.764 0.71 / 0.00 / 1.17    181.0 / 150.3 / 202.9     5.06 (b)
    4 x 10/4     1/7.5        1.5 uA 10 k     0.707 / 0.774 / 0.725 4.89 / 1.35 / 5.21    181.0 / 149.2 / 200.8     4.00
    4 x 10/4     1/9          1.5 uA 10 k     0.754 / 0.864 / 0.859 8.00 / 3.45 / 2.68    179.9 / 148.8 / 191.5     3.73
    2 x 12/4     1/7.5        2 uA   10 k                                                 184.6 / 153.6 / 195.8     4.69
    2 x 10/5     1/8.5        2 uA   10 k                                                 185.2 / 154.9 / 213.4     7.23 (c)
    2 x 10/4     1/7.5        2 uA   10 k     0.634 / 0.600 / 0.705 1.87 / 0.20 / 0.03    182.5 / 152.4 / 196.0     4.62 (d)
    ============ ============ ====== ======== ===================== ===================== ========================= ==========

    (a) 2 of 300 ss_cold samples stopped on the operating point under KLU
    (row 72). (b) 100 samples. (c) The mirror leaves saturation at ff_hot
    (row 73). (d) The design, drawn with multi-finger devices; drawn as
    units it read 4.80 mV on the same seed, because the draws differ. The
    last line is the design, whose 300-sample runs of dc and psrr all
    converged with the nodesets of row 72 (psrr_mismatch least 50.8 dB). With 10 kohm input resistors the
    2 x 10/5 um design read 186.4, 155.1 and 199.7 uV, and with 5 kohm
    185.4, 154.4 and 198.8 uV. The source split 8 / 16 uA between the
    sections saved about 1 % of noise and was not taken.

    ``studies/section_loop.py`` on the design: gm1 16.84 / 18.57 / 19.15 uS
    at ss_cold / tt / ff_hot (8.38 / 9.26 / 9.57 uS before), unity-gain
    frequency 1.14 / 1.34 / 1.10 MHz and phase margin 69.4 / 66.7 / 72.3
    degrees for P1, 68.6 / 65.7 / 74.9 degrees for P2.

    ``studies/noise_budget.py`` on the design's schematic, in uV rms:

    ============================ ========= ========= =========
    Part                         tt        ss_cold   ff_hot
    ============================ ========= ========= =========
    core pair                    21.98     18.19     23.02
    core sinks and replica       14.69     12.65     14.34
    rf_input                     28.31     23.24     30.26
    filter input resistors       24.09     19.71     24.81
    filter 1 pair                91.72     75.03     94.01
    filter 1 mirror              42.01     35.32     47.98
    filter 1 driver              20.14     15.84     19.37
    filter 1 tail and source     24.15     18.20     34.89
    filter 2 pair                111.46    93.69     110.21
    filter 2 mirror              51.45     44.33     59.94
    filter 2 driver              44.96     39.04     49.26
    filter 2 tail and source     54.69     45.80     72.65
    total                        182.56    152.46    196.07
    ============================ ========= ========= =========

    Against the filter before it, the wider band raises the front end's
    parts (core, rf_input) by about 30 %, and the smaller input resistors
    and the shorter pair cut the filter's own parts by 2 to 10 %.

    Rows on the extracted top cell at 875bc7a, from ``signoff run --only
    spec`` on a copy of the configuration without the top cell's
    schematic-only entry (every bench given 120 minutes), with ngspice's KLU
    solver, outside CI: total current 55.90 / 38.48 / 88.00 uA, square-law
    deviation 0.082 / 0.185 / 0.037 dB, PSRR 79.8 / 80.1 / 78.3 dB,
    startup 1 at every corner, area 32,011 um2, flatness 2.67 dB and drift
    1.68 dB at tt, return loss 11.10 / 10.53 / 11.73 dB, noise 183.41 /
    153.04 / 196.25 uV, floor -32.64 / -35.15 / -30.58 dBm. The step bench
    read 2.998 / 2.997 / 3.000 us (row 77); the same waves averaged over
    5 ns settle in 0.685 / 0.578 / 0.668 us with 3.29 / 0.84 / 0.13 %
    overshoot. The offset and psrr_mismatch rows gave no value there,
    because tt sample 15 stopped on its operating point under the sparse
    solver (row 72). A 300-sample dc run on the extracted top cell (seed
    20261224, with the nodesets and the sparse solver) gave mean -/+ 3 sigma
    of -4.47..4.49, -4.59..4.62 and -4.68..4.94 mV at tt, ss_cold and
    ff_hot; its tt sample 612240260 stopped there too and was solved again
    under KLU (2.04 mV) for that figure. The -40 dBm output at tt is 34.35 uV after
    extraction (31.7 uV before the revision, 47.3 uV on the schematic).

    The 2.4 GHz ripple at -20 dBm, fitted at 2.4 GHz over 0.28 to 0.30 us of
    a transient at tt (amplitude in uV):

    ============================== ========== ========= ========= ==========
    Netlist                        OUTP-OUTN  OUTP      INP       INN
    ============================== ========== ========= ========= ==========
    schematic                      0.92       0.98      18.4      0.11
    extracted, before the revision 8.21       343.6     441.8     428.8
    extracted, design              60.20      297.7     412.0     563.2
    extracted, 20 kohm resistors   62.13      294.9     409.4     567.9
    ============================== ========== ========= ========= ==========

    Bench cost: the step deck for 1 us at tt on the extracted top cell,
    both runs side by side on one core each, took 192.5 s of CPU before the
    revision (6b4cd11) and 223.4 s with it, 1.16 times as much. The new
    extraction holds 3,625 resistors and 1,575 capacitors against 3,425 and
    1,432, and Magic extracts each finger of the multi-finger devices as a
    device of its own, so the netlist holds about as many devices as before.

    ``studies/crossings.py`` on the design's schematic (both steps, dc with
    30 mismatch samples):

    ============ ======= ======== ====== ============ ============ ========= =============
    Crossing     VDD (V) Temp (C) R, C   Current (uA) 3 sigma (mV) settle_us Overshoot (%)
    ============ ======= ======== ====== ============ ============ ========= =============
    ss_cold_low  1.08    -40      wcs    36.6         4.21         0.638     0.16
    ff_hot_low   1.08    125      bcs    85.7         5.65         0.887     0.02
    ss_cold_bcs  1.2     -40      bcs    47.8         4.13         0.550     2.72
    ff_hot_wcs   1.2     125      wcs    72.7         4.42         0.908     0.01
    ============ ======= ======== ====== ============ ============ ========= =============

    Every crossing settles within the 1.3 us aimed for. The offset's 3 sigma
    of 5.65 mV at ff, 125 C and 1.08 V is the smallest margin to the row's
    6 mV. The crossings were not run on the extracted top cell at 875bc7a,
    whose step read the ripple of row 77; they were at 38897b2 (RF input
    landings).

    The dc and psrr benches with 300 samples (seed 20261224) on the
    design's schematic converged on all 900 samples with the nodesets and
    the sparse solver, and on 899 with the nodesets and KLU (ss_cold sample
    612240182 stopped). The benches keep KLU, under which the 30 samples of
    the rows converge (offset 3 sigma 5.01 mV at ff_hot, psrr_mismatch least
    48.6 dB). A solver that solves every draw was not found (row 72).

RF input landings (rows 65, 77 and 78 to 86)
    The rows on the extracted top cell at 38897b2, from ``signoff run
    signoff/meyer_detector.toml --only spec -j 4`` on a copy of the project
    made by ``studies/variant.py`` with a configuration that gives signoff
    the top cell's layout (every bench given 120 minutes), outside CI. The
    spec group took 2,442 s. Every binding row passed, and signoff asked
    for every ``meyer_detector:spec`` row of the pending list to be
    removed, which in CI waits for the next issue (row 64).

    ========================================== ============ ============ ============
    Figure                                     tt           ss_cold      ff_hot
    ========================================== ============ ============ ============
    Total current (uA)                         55.90        38.48        88.00
    Square-law deviation (dB)                  0.135        0.259        0.082
    Offset, mean -/+ 3 sigma of 30 (mV)        -4.08..3.75  -4.31..3.93  -4.22..4.14
    Output offset without mismatch (uV)        6.30         1.14         185.53
    PSRR (dB)                                  74.70        74.98        76.36
    Settling to 1 % (us)                       0.694        0.580        0.678
    Settling to 0.5 % (us)                     0.739        0.819        0.720
    Overshoot (%)                              3.48         0.96         0.39
    Start-up                                   1            1            1
    Return loss at 2.4 GHz (dB)                19.00        17.58        19.67
    Output noise, 1 kHz to 10 MHz (uV)         183.40       153.03       196.24
    Input noise floor (dBm)                    -33.93       -36.39       -31.91
    -40 dBm output less no input (uV)          46.733       70.764       31.036
    Same on the schematic (uV)                 47.337       72.279       31.545
    Difference (dB of power)                   -0.056       -0.092       -0.071
    Flatness, 1 to 6 GHz (dB)                  0.605        0.579        0.681
    ========================================== ============ ============ ============

    The area is 33,711.9 um2, and the least PSRR of the 90 mismatch
    samples is 56.67 dB (ff_hot sample 24). The -40 dBm levels are the law bench's level
    at -40 dBm less its level with no input; the schematic's come from
    ``signoff sim signoff/meyer_detector.toml law --schematic --corner
    tt,ss_cold,ff_hot`` in a plain copy. Before the landings the review at
    6b4cd11 read 31.7 uV at tt, 1.7 dB below the schematic.

    The flatness row comes from ``signoff sim signoff/meyer_detector.toml
    flat --corner tt,ss_cold,ff_hot -j 3`` on a second copy with the same
    configuration and the flat bench that subtracts its no-input output
    (row 85). The spec run's flat bench, before that change, read 0.596 dB
    at tt, and a run of it at ss_cold and ff_hot read 0.578 and 0.416 dB:
    at ff_hot the 185.5 uV output offset, which does not depend on
    frequency, had shrunk the spread of the three outputs (501.2, 494.2 and
    455.4 uV). The drift bench, changed the same way, reads
    2.943 dB at tt on the extracted top cell (``signoff sim ... drift
    --corner tt``; 1.939 dB in the spec run before the change, because the
    output offset at 125 C, 83.5 uV, had raised the hot output) and 2.946
    dB on the schematic (``signoff sim ... drift --schematic --corner
    tt``).

    ``studies/flat_ac.py`` on the extracted netlists of ``signoff run
    --only drawn`` on such copies (tt / ss_cold / ff_hot, dB):

    ============================================== ===== ======= ======
    Layout                                         tt    ss_cold ff_hot
    ============================================== ===== ======= ======
    97ae1e2, landings, C1 and C2 on VSS            0.959 0.896   1.114
    38897b2, C1 and C2 on RFGND                    0.582 0.558   0.658
    38897b2 with pair units of two fingers         0.576 0.559   0.639
    flat bench on 38897b2                          0.605 0.579   0.681
    ============================================== ===== ======= ======

    The estimate reads 0.021 to 0.023 dB below the flat bench at each
    corner, close enough to compare layouts by. With pair units of two
    fingers the 2.4 GHz level falls by 0.06 dB and meyer_core shrinks from
    6,595.3 to 5,665.9 um2; the change was not kept, because it gains
    0.006 to 0.019 dB. The edits of the extracted netlist behind row 82
    were made on the netlist of 38897b2 and measured with the same study.

    ``studies/return_loss_hand.py`` on the extraction of 38897b2 read 2,617
    resistors of RFIN, RFGND and VSS and 74.3 fF of wiring capacitance on RFIN,
    and gave 54.74 - 10.83j ohm and a return loss of 19.00 dB at tt,
    against 19.003 dB from the ``rl`` bench on the same layout.

    Magic's extraction rules of the kit give each cut of Via1 to Via4 9 ohm,
    of TopVia1 2.2 ohm and of TopVia2 1.1 ohm, a poly contact 15 ohm, and
    Metal2 to Metal5 88 mohm per square (row 79).

    The attempt with 3 um wide RF tracks (``WIDE_WIDTH`` 3): meyer_core
    106.14 x 73.21 um, rf_input 104.94 x 63.10 um, the top cell 241.08 x
    150.69 um; signoff's drc found M5.b and its lvs shorted VDD and VSS at
    the supply straps, then at fixed places (row 83), and the attempt was
    not carried further (row 82).

    ``studies/missing_caps.py --extracted --jobs 3`` (settling as the step
    bench reads it on the extracted top cell, the window being 3 us; the
    overshoot in percent of the step in brackets):

    ========= ================ ================ ================
    Missing   tt               ss_cold          ff_hot
    ========= ================ ================ ================
    CP1       3 (177.3)        3 (132.5)        3 (19.5)
    CP2       3 (172.5)        3 (29.9)         3 (151.8)
    CN1       3 (107.0)        3 (117.0)        3 (8.2)
    CN2       3 (90.3)         3 (245.4)        3 (1028.4)
    ========= ================ ================ ================

    Each case reads the window's length, past the 2 us row, at every
    corner, so all four are caught on the extracted top cell, where the
    design settles in 0.580 to 0.694 us.

    ``studies/crossings.py --extracted --jobs 3`` (dc with 30 mismatch
    samples and the step bench's step up):

    ============ ======= ======== ====== ============ ============ ========= =============
    Crossing     VDD (V) Temp (C) R, C   Current (uA) 3 sigma (mV) settle_us Overshoot (%)
    ============ ======= ======== ====== ============ ============ ========= =============
    ss_cold_low  1.08    -40      wcs    36.2         4.15         0.615     0.82
    ff_hot_low   1.08    125      bcs    84.5         4.57         0.855     0.27
    ss_cold_bcs  1.2     -40      bcs    47.2         4.04         0.594     4.46
    ff_hot_wcs   1.2     125      wcs    71.9         3.86         0.895     0.29
    ============ ======= ======== ====== ============ ============ ========= =============

    The offset means lie between -0.19 and -0.02 mV, and the 0.5 % times
    between 0.619 and 0.970 us. Every crossing settles within the 1.3 us
    aimed for and misses no locked row; the least margin is ff_hot_wcs
    (0.895 us), fast transistors against slow passives, as on the
    schematic. The review at 6b4cd11, before the filter's revision,
    measured 1.150 to 1.743 us at the same crossings on the extracted cell.

    The output offset without mismatch at ff_hot (row 86) was located by an
    operating point of the dc bench's deck on the extracted netlist with
    every node printed: G1 and G2 agree to 0.1 uV and the filter's inputs
    INP and INN to 0.2 uV, while the first sections' outputs MIDP and MIDN
    differ by 0.13 mV piece for piece, so the offset arises in the filter.
    The pieces of the block's VSS net lie between 0.13 and 1.50 mV and
    those of VDD between 1.19793 and 1.19985 V at 88 uA. The same deck on
    copies of the extracted netlist read an offset of 0.1 uV with every
    resistor between two pieces of VSS, VDD or PB set to 10 mohm, 60.3 uV
    with those of VSS alone, 128.9 uV with those of VDD alone and 185.3 uV
    with those of PB alone, and 185.5 uV with the area and perimeter of
    every transistor's drain and source set to zero.

Every row on the extracted top cell (rows 64, 67, 70 and 87 to 90)
    ``python studies/law_tolerance.py --corners tt,ss_cold,ff_hot -j 6``
    ran every transient bench in its CI form at reltol 1e-4 with 40 and
    60 ps bounds, a reference at reltol 1e-6 with a 10 ps bound (the step
    bench at reltol 1e-5 with 40 ps) and a long form (law holds 1.5 us, step
    at 1.3 us held 3 us, flat and drift read at 1.6 us) on the extracted top
    cell at the three corners. Its table is *Tolerance of the transient
    benches on the extracted top cell*. The
    largest distances from the reference are:

    ===== ============== ============== ============== ==========
    Bench 40 ps          60 ps          Long form      Tolerance
    ===== ============== ============== ============== ==========
    law   0.022 dB       0.021 dB       0.013 dB       0.05 dB
    step  0.70 %         0.70 %         0.30 %         2 %
    flat  0.017 dB (own  bounds)        0.004 dB       0.05 dB
    drift 0.007 dB       0.015 dB       0.025 dB       0.05 dB
    ===== ============== ============== ============== ==========

    The flat bench keeps a tenth of a period or less (100, 40 and 16 ps).
    The reference reads settling in 0.694 / 0.580 / 0.675 us, flatness
    0.589 / 0.563 / 0.666 dB and drift 2.932 / 2.893 / 2.496 dB at tt /
    ss_cold / ff_hot.

    The cost of one run at tt on one core (``signoff sim`` with ``-j 1``,
    two other cores busy): the step bench 3.2 us at 60 ps 301 s with every
    vector saved, and 0.5 us of it 56.2 s with every vector against 47.6 s
    with OUTP and OUTN alone; the law bench with 1.0 us holds at 40 ps
    676 s; the start-up bench 140 s with 1 us steps and 29 s with 10 us
    steps (kept at 1 us, row 89); dc with 30 samples 51 s, psrr with 30
    samples 51 s, noise 12 s and rl 6 s. A run of ``.ci/run`` on a copy of
    the working tree with the law and drift benches still at 40 ps and the
    start-up bench at 10 us took 46 min 54 s on two cores (spec 1,876 s,
    faults 652 s), and failed only on row 87.

    ``python studies/startup_without_ms3.py`` with the start-up bench's save
    list and 1 us steps reads started = 0 at tt and ss_cold on the
    schematic (zero-current copy 0.051 and 0.0003 uA) and 1 at ff_hot.


    ``python studies/crossings.py --extracted --jobs 3`` with the step
    bench of 43fd91f (60 ps bound, 2.2 us window and the guard of row 67)
    and the settling search of row 91 reads, on the extracted top cell:

    ============ ======= ======== ====== ============ ============ ========= =============
    Crossing     VDD (V) Temp (C) R, C   Current (uA) 3 sigma (mV) settle_us Overshoot (%)
    ============ ======= ======== ====== ============ ============ ========= =============
    ss_cold_low  1.08    -40      wcs    36.2         4.15         0.615     0.80
    ff_hot_low   1.08    125      bcs    84.5         4.57         0.845     0.26
    ss_cold_bcs  1.2     -40      bcs    47.2         4.04         0.589     4.43
    ff_hot_wcs   1.2     125      wcs    71.9         3.86         0.890     0.27
    ============ ======= ======== ====== ============ ============ ========= =============

    The 0.5 % times are 0.849, 0.930, 0.619 and 0.963 us, so no crossing
    comes near the guard's false failures of row 88, and none misses a
    locked row. The times lie within 0.01 us of the earlier bench's
    (RF input landings).

    ``python studies/missing_caps.py --extracted --jobs 3`` with the same
    bench reads 2.2 us, the window's length, for each of CP1, CP2, CN1 and
    CN2 left out, at tt, ss_cold and ff_hot, so all four cases are still
    caught at every corner on the extracted top cell with the shorter
    window.

    ``.ci/run`` on a clean clone of 43fd91f pinned to two cores
    (``taskset -c 0,1``), with the crossings and missing-capacitor studies
    above running on three other cores each for its first 20 minutes,
    ended with SIGNOFF PASS and exit 0 in 49 min 40 s: install 0 s, views
    3 s, guard-check 4 s, test 3 min 5 s, layout-checks 1 min 55 s, signoff
    44 min 20 s (spec 1,829 s, faults 827 s). In spec each law run took
    402 to 423 s, each step run 294 to 311 s, flat 519 s, drift 269 s and
    each start-up run 125 to 141 s. The missing-capacitor fault's three
    step runs took 555 s (tt), 256 s (ss_cold, beside tt) and 264 s
    (ff_hot, after tt), and set the length of the faults stage.

    ``.ci/run`` on a clean clone of e171281 pinned to two cores
    (``taskset -c 0,1``) on an otherwise idle machine ended with SIGNOFF
    PASS and exit 0 in 40 min 32 s: install 1 s, views 3 s, guard-check
    3 s, test 2 min 37 s, layout-checks 1 min 17 s, signoff 36 min 20 s
    (drc 20 s, lvs 14 s, pex 14 s, spec 1,584 s, faults 592 s). In spec
    each law run took 350 to 370 s, each step run 240 to 260 s, flat 477 s,
    drift 250 s, each start-up run 107 to 136 s, each noise run 4 to 5 s,
    and each dc, psrr and rl run, the mismatch samples among them, 2 s or
    less. The missing-capacitor fault's three step runs took 388 s (tt),
    192 s (ss_cold, beside tt) and 197 s (ff_hot, after tt), 589 s in all,
    beside the half-width replica fault's 96 s, and set the length of the
    faults stage. Its figures are in the README's table (row 92 for those
    that differ from the run of 43fd91f).

    ``.ci/run`` on a clean clone of 6355ffa, the same design, pinned to two
    cores on an otherwise idle machine, ended with SIGNOFF PASS and exit 0
    in 38 min 19 s: test 2 min 24 s, layout-checks 1 min 25 s, signoff
    34 min 16 s (spec 1,416 s, faults 638 s). Each law run took 304 to
    310 s, each step run 206 to 232 s, flat 432 s, drift 239 s and each
    start-up run 109 to 120 s; the missing-capacitor fault's step runs took
    425 s (tt), 202 s (ss_cold, beside tt) and 205 s (ff_hot, after tt).
    Its PSRR figures are in row 92.

    The psrr deck of the e171281 run at tt reads 75.0124 dB at reltol 1e-3
    to 1e-7, so the operating point is not the cause of row 92. Between the
    extractions of the e171281 and 6355ffa runs, every capacitance, each
    device terminal's resistance to its net's pin node and each net's
    resistance between terminals agree within 1.5e-5, except in two
    places. One is the node of VDD's resistor network that carries VDD's
    wiring capacitance, 48 capacitors and 131 fF (36 fF of it to PB, 32 fF
    to VSS, 7.8 fF to each of MIDN and MIDP): 44.5 ohm from VDD's pin node
    in the e171281 extraction and 49.8 ohm in the 6355ffa one. The other is
    which end of the 74 ohm wire on XFILTER_N1_Y1 and of the 71 ohm wire on
    XFILTER_N2_X1 carries its capacitance. The same
    deck with the 6355ffa run's extracted cells reads 74.7053 dB, that
    run's figure, and with its own cells but VDD's wiring capacitance moved
    to the node where the 6355ffa extraction put it, 74.7044 dB. Swapping
    the ends of the two filter wires changes it by 0.003 dB, as much as
    three ``signoff sim ... psrr --corner tt`` runs on one tree (75.013,
    75.015, 75.016 dB) differ. The extraction of the 43fd91f run was not
    kept, so its figures were not traced the same way.

    ``.ci/run`` on a clean clone of d1cebde, the same design, pinned to two
    cores on an otherwise idle machine, ended with SIGNOFF PASS and exit 0
    in 38 min 32 s: test 2 min 29 s, layout-checks 1 min 30 s, signoff
    34 min 15 s (pex 366 s, spec 1,474 s, faults 577 s). Its R/C
    extraction of meyer_core and gmc_filter took 365 and 352 s, against
    14 s for all of pex in the two runs before, with no change to
    signoff's total; why it was slower was not looked into. It read PSRR
    74.49 / 74.75 / 76.31 dB, least samples 66.84 / 66.22 / 56.60 dB and
    overshoots 3.46 / 0.95 / 0.44 %, the figures of the 43fd91f run.

Noise analysis operating point (row 94)
    The law deck of the CI run of 83c8fdb at ss_cold was run again with its
    extracted cells, by ``ngspice -b`` with the kit's ``.spiceinit`` beside
    it, outside signoff. As it stood, dynamic gmin, true gmin and source
    stepping all failed before the noise analysis. ngspice then reached
    153.887 uV through its transient fallback, which the configuration
    switches off, so the run under signoff had stopped on "Too many
    iterations without convergence". With the nodesets on OP, ON, OUTP and
    OUTN, the operating point converged by dynamic gmin stepping and the
    noise read 153.028 uV, the noise bench's figure at ss_cold in the same
    CI run. The law levels from -40 to -20 dBm agree with the failed run's
    to six digits, and the no-input level reads 1.13768 against 1.13772 uV.
    The noise bench's decks of the same run read 183.399 / 153.028 /
    196.237 uV at tt / ss_cold / ff_hot with and without the nodesets. Each
    of these operating points, with the nodesets or without, failed its
    first Newton iteration and converged by dynamic gmin stepping.

Pivot threshold of the noise analysis (row 95)
    A copy of the project at 434a622 had the transient and its measures cut
    from ``benches/law.sp``, which leaves the noise analysis and its
    operating point. ``signoff sim signoff/meyer_detector.toml law --corner
    C`` was run 8 times at each of tt, ss_cold and ff_hot in each of two
    such copies. Each call extracts the top cell again, and the 48 runs
    gave 38 different extractions. One run had failed stepping methods (tt:
    dynamic and true gmin failed, source stepping converged and read
    183.404 uV against 183.399 uV). No other run had a failed stepping
    method.

    The 38 extracted netlists and those of the CI runs of 83c8fdb, 97b817a
    and 434a622, 41 in all, were then run by ``ngspice -b`` with signoff's
    ``.spiceinit`` beside each deck. In every one of them VSS's network
    holds 495 resistors over 1 Mohm, up to 7.7e14 ohm, beside others of 1.9
    mohm, and 48 floating nets are tied to ground through 1e15 ohm. The table
    gives the runs with a failed stepping method, and in brackets those
    with no operating point at all.

    ==========================  ===========  ===========  ==========
    Deck, corner                Extractions  pivrel 1e-3  pivrel 0.1
    ==========================  ===========  ===========  ==========
    law as at 434a622, tt       41           1            0
    law as at 434a622, ss_cold  41           not run      0
    law as at 434a622, ff_hot   41           0            0
    law, PB seed only, ss_cold  41           2 (2)        0
    law, no seeds, ss_cold      41           3            0
    law, no seeds, ff_hot       41           0            0
    noise bench, each corner    8            not run      0
    ==========================  ===========  ===========  ==========

    The failures at 1e-3 fall on 6 of the 41 extractions, the one of the
    83c8fdb run among them. In every one of these runs the first Newton
    iteration failed, and the operating point came from the stepping. With
    pivrel 0.1 every run read 183.399 / 153.028 / 196.237 uV at tt /
    ss_cold / ff_hot, the figures of the CI runs. The extraction of the
    failed CI run of 434a622 was not kept, and no run at ff_hot with the
    seeds failed here at either threshold.
