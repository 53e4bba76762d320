Design review
=============

This table holds one row per failing case of the detector and its flow. A row
is added when a review or a run finds a case, and rows are never deleted, so a
fixed case keeps its row. When you find a case, add it under the next number
with the test or run that will cover it. The status column reads "exists" once
that test or run is in the repository and "to come" until then. Rows 1 to 12
are the findings of the design review of the first release. Rows 13 to 15 come
from a second review of the plan, which worked from reading alone and
simulated nothing. Rows 16 on were found while the first cells were built.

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
     - The law bench's comparison with a run at reltol 1e-6 and a 10 ps step,
       within 0.05 dB at -40 dBm.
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
       ``study:``, ``release2:``) and are all on the locked list.
     - The lock check of every CI run.
     - exists
   * - 7
     - The crossings study cannot show a miss with ``dc`` alone. Without
       mismatch the offset is zero and the current has a wide margin, while a
       bias 25 % low at ss -40 C pushes settling to about 2.05 us.
     - risks the settling row
     - Each crossing runs ``dc`` with its 30-sample Monte Carlo and ``step``.
     - The crossings study.
     - to come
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
     - The offset row. A 300-sample run with a new seed, to be kept as a
       score because a 30-sample estimate has its own spread, is still to
       come.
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
     - The locked row is dropped and a row of the project's own,
       ``faults:planted``, whose reason starts with 'tool:', names the three
       faults until their entries exist.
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
     - The row stands in ``signoff/pending`` with a reason that starts with
       'tool:'. Its item ``startup/schematic`` is still held to the row and
       must pass.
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
       series units of 4/10 um per device. Each section now peaks by 0.2 dB.
       The filter capacitor is still the only compensation.
     - The AC run of the filter alone, recorded under Runs, and the settling
       row.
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
     - The ripple run recorded under Runs, and the settling row.
     - exists
   * - 25
     - The project's row ``psrr_mismatch`` (row 15) has the same standing as
       the startup row: signoff fails it while the top cell has no layout,
       and the locked list cannot take it.
     - none (bookkeeping)
     - It stands in ``signoff/pending`` with a reason that starts with
       'tool:', and its item ``psrr_mismatch/schematic`` must pass.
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
     - The startup row, and the run with MS3 left out under Runs.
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
    0.91 MHz, and a 4 mV step overshoots by 3.3 % and settles to 1 % in
    1.22 us. The first sections (2 uA driver) peaked by 12.9 dB each.

Ripple at the outputs (row 24)
    A transient at tt with -20 dBm held, measured peak to peak over the last
    2 ns of 0.6 us, gave 1.41 mV at OP, 777 uV at MIDP and 275 uV at OUTP
    with the pairs' wells on their tails, 107 uV at OUTP with the wells on
    VDD, and 0.15 uV on OUTN once the 20 kohm input resistors were added
    (OUTP was still rising there, so its own figure holds the settling
    slope).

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
    The law bench's run at tt, with the filter, was repeated up to the end of
    its -40 dBm level (1.8 us) at reltol 1e-6 with a 10 ps step, against
    reltol 1e-5 with a 40 ps step. The -40 dBm level, less the no-input
    level, read 47.2894 uV against 47.2582 uV, which is 0.0029 dB apart
    against the 0.05 dB allowed. Before the filter existed the same
    comparison gave 0.0012 dB.

Start-up (rows 10, 14 and 28)
    ``signoff sim signoff/meyer_detector.toml startup --schematic`` reads
    ``started = 1`` at every corner. 10 us after their supply is up, the
    copies draw 39.3 uA at tt, 26.3 to 27.1 uA at ss_cold and 61.9 uA at
    ff_hot, against the 4 uA required. The same bench with MS3 deleted from
    bias_gen's view reads ``started = 0`` at ss_cold, where the zero-current
    and fast-ramp copies stay near 5 to 15 nA. At tt and ff_hot the
    reference still starts without MS3, so a dead start-up circuit is
    caught at ss_cold only.

Hand analysis against ngspice (row 2)
    ``python -m bakrune.analysis.meyer --corner CORNER`` gives, on the
    committed views of the filtered detector:

    ======== ====== ========== ========= ============= =================
    Corner   n_e    K (1/V)    Vgs/Vin   Slope (1/V)   Square-law limit
    ======== ====== ========== ========= ============= =================
    tt       1.620  5.965      0.916     5.009         -11.9 dBm
    ss_cold  1.533  8.115      0.929     7.006         -14.5 dBm
    ff_hot   2.354  3.095      0.895     2.477         -7.6 dBm
    ======== ====== ========== ========= ============= =================

    ``tests/test_analysis.py`` compares the tt slope with ngspice between
    -40 and -35 dBm, OUTP - OUTN after the filter, and found 5.009 against
    4.783 /V, 4.7 % high against the 10 % allowed. At ff_hot the bias
    generator's current is about twice its tt value, M1 moves towards
    moderate inversion and n_e rises to 2.35.

