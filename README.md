# Bakrune

Bakrune is a Python library of typed layout primitives for the IHP SG13G2 1.2 V process. You describe a primitive once, as a frozen dataclass, and the library writes its views from that description: a SPICE subcircuit for ngspice, a CDL netlist for the kit's KLayout LVS deck, a GDS cell drawn through klayout.db with the kit's own device PCells, and a LEF abstract. The first block built with it is the replica-biased Meyer power detector.

## Requirements

These must be installed on the machine before you start:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS (Magic and Netgen), extraction, LEF, benches and faults |
| KLayout 0.30 | the kit's DRC and LVS decks |
| Magic, Netgen, ngspice | called by `signoff`, and ngspice by the tests |
| Python 3.11 or newer, with its `venv` module | the build and the tests |
| the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | device PCells, layer table, rules and models |

`signoff` is required. A block is signed off only when the last line of `signoff run` reads `SIGNOFF PASS`. `SIGNOFF OPEN` means that every failing item is still on the list of open items in `signoff/pending`.

## Building and checking

Two commands cover the work, from a fresh clone:

    make          # builds every view of every cell under build/
    make check    # runs the guard-ring rule, the tests, the kit's KLayout LVS with the antenna rules beside it, and signoff run

The first command that needs Python makes the project's environment in `.venv` (klayout, numpy and pytest from PyPI, and the project itself), and later commands reuse it until `pyproject.toml` changes. A command that needs a tool or the kit that is missing stops before any work, with one line that names it. `make PYTHON=python3 ...` runs on an interpreter of your choice instead.

`make` writes `build/gds/CELL.gds` and `build/views/CELL.{spice,cdl,lef}`. Every cell is first written into a staging folder under `build/`, and the `gds` and `views` folders are replaced only when every cell has been built, so a failed build leaves the last good one in place and a removed cell leaves no view behind. GDS files are written without time stamps, so two builds of the same tree are byte-identical. The views committed under `views/` must equal the built ones, and signoff's `rebuilt` check compares them. After you change a description, run `make update-views`, which replaces the committed views by the built ones, and commit them with the change. GDS files are never committed.

`make klayout-lvs` runs the kit's `run_lvs.py` in deep mode on every laid-out cell of the build's list (`python -m bakrune.build --list`) against its CDL view. It fails on a mismatch, a missing GDS or CDL, a run that does not finish with a status line, and a run that takes longer than its time-out (30 minutes a cell). `make guard-check` runs the project's own guard-ring rule (`bakrune.checks.guard_ring`) on every laid-out cell: every MOS gate must lie wholly inside a hole of a closed ring of tap diffusion of its own type (ptap outside NWell around nmos, ntap in the same NWell around pmos), and that ring must be tied, through contacts, vias and metal, only to nets that the cell's LEF gives as POWER or GROUND pins. A miss prints `guard ring missing` with the cell and the gate's place in um, and the check fails. A missing or unreadable GDS, LEF or netlist fails too, and so does a cell without gates whose netlist holds a transistor. `make layout-checks` runs `make klayout-lvs` and `make antenna` side by side, one core each, prints the antenna output after the LVS output, and fails when either fails. `make signoff` runs `signoff run signoff/meyer_detector.toml` alone. `bash .ci/run` is the CI job: it installs the Debian packages that are missing, runs `make check` with the time of each step, and prints `signoff/pending`. The job must end within 60 minutes on two cores, so `.ci/limit` stops `make check` when the hour is over, prints the step it was in and fails the job.

`make antenna` runs the antenna rules of the kit's KLayout DRC deck alone (`run_drc.py --antenna_only`, deep mode, one thread) on every laid-out cell of the build's list, with a run folder per cell under `build/antenna/`. Signoff runs no antenna rules, so this is the project's only antenna check. For every gate, the deck compares the GatPoly over field, the contacts, the metal summed from Metal1 up to each level and the vias summed from Via1 up to each level on the gate's net with the gate area, against the limits of section 7.1 (Antenna Rules) of the kit's layout rules. A net without a protection diode must carry less than 200 times its gate area in metal (Ant.b). Any marker in the deck's report fails the cell and is printed as `antenna marker` with the cell, the rule and the gate's box in um. A missing or garbled GDS fails too, and so do a report that is missing, unreadable, written for another top cell or short of any of the deck's 31 rules, a deck that exits with an error or is killed, and a cell that takes longer than 120 s. The deck cannot be limited by count, so the time-out is in seconds, about 30 times the slowest cell today. The whole check takes one to two minutes, 2 to 5 s a cell, most of it in starting KLayout.

## Primitives

| Primitive | Description |
|---|---|
| `Unit` | one kit transistor (`sg13_lv_nmos` or `sg13_lv_pmos`) of `w` um in all, split evenly into `fingers` gates (1 by default), length at most 10 um |
| `MatchedPair` | devices A and B split into units in a common-centroid pattern (`ABBA/BAAB` by default, rows split by `/`), dummies at the row ends, guard ring |
| `Mirror` | a diode-connected reference R and outputs A, B, ... with integer ratios, common centroid, dummies, guard ring |
| `GuardRing` | a closed ring of plain tap diffusion, ptap around NMOS or ntap in n-well around PMOS, tied to its net |
| `CapArray` | cap_cmim units of one size in a grid, several capacitors per array, optionally common-centroid and with a dummy ring |
| `ResistorArray` | rppd units side by side in series or parallel, with a dummy at each end, inside a ptap ring on the bulk net |
| `ShieldedRoute` | a signal on one metal along a Manhattan path, between grounded neighbours and under and over grounded plates, open at both ends |

Each primitive checks its fields when it is built. An off-grid size, a finger that the kit cannot contact, a length over 10 um, an unknown model or a pattern that leaves a device out or is not common-centroid raises a `ValueError` that names the field, and the build writes nothing. A subcircuit refuses repeated port or device names, and any two names that differ only in case, because ngspice reads names without case while LVS keeps them apart.

    from klayout import db
    from bakrune.netlist import Unit
    from bakrune.primitives import MatchedPair, Terminals

    pair = MatchedPair("pair", Unit("sg13_lv_nmos", w=10.0, l=2.0),
                       Terminals("M1", "VDD", "G1", "OP"), Terminals("M2", "VDD", "G2", "ON"))
    print(pair.subcircuit("spice"))
    cell = pair.layout(db.Layout())
    print(pair.abstract())

Every unit is a kit PCell, flattened into the cell. The library reads the PCell's diffusion, gate, stripes and contacts before it places anything, because a finger under 0.3 um wide gets 0.3 um diffusion heads. Each gate gets a contacted poly pad above the diffusion, and a gate shorter than 0.3 um gets a square poly pad that carries the contact. Source and drain stripes, which alternate along the fingers of a unit, drop on Metal1 to Metal2 tracks below each row, and gates rise to Metal2 tracks above it. Every via lands on pads sized by the width and area rules of its metals (0.30 um on Metal1, 0.38 um on Metal2 and Metal3 for one cut). Dummies have every terminal on the bulk net. Taps are drawn as plain diffusion, without the kit's Substrate marker, so that both LVS flows treat them as wires.

A unit of several fingers is written as one device with `w` the whole width and `ng` the number of fingers, as the kit's PCell takes them. Each finger must be on the 5 nm grid and contactable. The kit's models split `w` over the fingers, so a unit of 24 um in 6 fingers has the operating point of six single-finger units of 4 um, and its mismatch, which scales with the whole gate area, is that of the six together. A single finger of the whole width differs by the narrow-width effect. At tt, one 4/4 um sg13_lv_pmos finger at the filter tail's bias carries 11 % less than four 1/4 um fingers, while an sg13_lv_nmos finger can carry more instead. Use fingers for a device that matches nothing, and units in a pattern for devices that must match.

An array's outline includes the well of its ntap ring (or the implant of its ptap ring). Arrays stacked by `primitives.array.stack` keep 0.62 um between wells of one net (NW.b), 1.8 um between wells of two nets (NW.b1) and 0.24 um from a well to a ptap array (NW.f).

### Shielded routes

A `ShieldedRoute` carries one signal along a Manhattan path of points on one metal. Grounded neighbours run beside it on the same metal, and grounded plates cover it on the metals directly below and above. Neighbours and plates follow every bend with square corners. Along each neighbour, at most 5 um apart, a row of two cuts at each via level ties it to both plates, so all shields form one net. That net must be a ground net (`VSS`, or a name that starts with `VSS` or `GND`), and never the signal. You can route on Metal2 to TopMetal1, because Metal1 has no metal below it and TopMetal2 none above.

The shields stop `lead` um short of each end of the path, so you reach the signal at both tips on its own metal. The cell's views pin the signal on both leads and the shield on the upper plate, and its subcircuit has the ports of the signal and the shield and no device.

| Field | Default | Least value |
|---|---|---|
| `layer` | `Metal3` | Metal2 to TopMetal1 |
| `width` | 2 um | the layer's width rule (0.2 um, 1.64 um on TopMetal1) |
| `space` | 1 um | the layer's space for the wider of signal and neighbour (0.21 um, 0.24 um over 0.39 um wide, 0.6 um over 10 um wide, 1.64 um on TopMetal1) |
| `neighbour_width` | 1 um | a cut of each via level and its enclosures (0.29 um on Metal2 to Metal4, 0.62 um on Metal5, 1.9 um on TopMetal1) |
| `plate_width` | the least | both neighbours and the enclosures of the tie cuts, at most 30 um (Slt.c) |
| `lead` | 2 um | `space` |

Widths are multiples of 10 nm, so that their halves stay on the 5 nm grid. Every segment must keep at least a plate width under its shield, and two segments that do not meet must stay a plate width apart.

To draw a route into a cell of your own, call `place`. It draws along the route's own points, or along the points you give, and returns the tips as `Ends(first, last)` in um. `leads()` gives the boxes of the open ends and `length()` the length of the signal, leads included:

    route = ShieldedRoute("rfin_route", "RFIN", ((0, 0), (40, 0), (40, 25)))
    ends = route.place(cell)
    ends = route.place(cell, [(0, 40), (40, 40), (40, 65)])

Two routes with the same length and widths have the same signal area, so their capacitance to the shield differs only at the bends. In a cell of your own the shields are joined only to each other, so you must tie them to your ground net, for example by a strap on the upper plate. Other metal must keep the layer's space from the plates, and the wide-metal space from a plate over 10 um wide.

`example_route_straight` and `example_route_bend` are routes of 60 um, the second with a bend each way. Each runs from the port RF into a termination of four parallel rppd units on VSS, whose trunk it meets on Metal3, and a Metal4 strap ties its upper plate to the VSS trunk. Signoff compares no cell without a device, so the route is judged inside these cells.

### Floorplan

The blocks are drawn on `bakrune.floorplan.Floorplan`, which places arrays in columns and wires them:

    plan = Floorplan(ports, wide=("G1", "G2"))
    plan.column(sinks, (pair, bias_diode), cover=hold)
    plan.bus("VSS")
    plan.draw(cell)

- A column stacks levels bottom up. A level is one array, whose tracks leave to the left, or a pair of arrays side by side whose tracks leave to the left and to the right (either may be `None`). Levels keep the well rules above, and so do the arrays of a level and the arrays that face each other across a channel.
- A `Row(arrays, side)` is a level of two or more arrays, given left to right, whose tracks all leave on `side`. The array nearest the channel enters it on Metal2 as usual. The tracks of each array behind it rise to Metal3 halfway across the gap, cross the nearer arrays and drop back to Metal2 at the channel's edge, in the band that a cover's tracks use. Each array behind is lifted, in 0.05 um steps, until every one of its tracks keeps the Metal3 pad width and M2.b/M3.b from every track of another net in the row and from the cover's tracks, so the level grows only where the tracks would meet. Tracks from the column across the channel are not part of this search, and a meeting there stops the build as above.
- The channel beside each column holds one Metal3 trunk per net that enters it. Nets that enter from the left get the left trunks and nets from the right the right ones, and two entries of different nets that come closer than M2.b or M4.b on one layer stop the build with the channel and the nets named.
- A bus runs a net across the whole cell on Metal4 (2 um wide) and joins its trunk in every channel. Without a `y` the bus takes the lowest place clear of other nets' Metal4 by the wide-metal space (0.6 um), above the cell if none is free. A net with trunks in two channels and no bus stops the build. A port with a bus is pinned on the bus, any other port on its first trunk.
- A `CapArray` can cover a column. Its tracks then run on Metal3 over the arrays, drop to Metal4 at the channel's edge and reach their trunks on Metal4. With `plate=True` a Metal4 plate on the ground net lies under it, cut clear of its via stacks, and is tied down to the ground tracks of the arrays below it, so that a capacitor with both plates on signal nets does not couple into the devices.
- The nets in `wide` get 2 um straps on every track, trunk and wire of the channel, and at least two cuts at every via level. A parallel resistor array, such as the termination, gets head-wide straps and three rows of Via1 cuts under each head.

`bakrune.examples` holds small cells of each primitive that signoff judges like the blocks: a MatchedPair and a Mirror of 0.15/10, 0.29/0.13 and 0.3/0.13 um units, nmos and pmos, a capacitor array, a resistor array, two stacked pmos arrays on wells of one net and of two nets, and `example_cap_over`, a capacitor with both plates on signal nets over a transistor row and a resistor row on a grounded plate. `make views` builds them, and they are listed in the signoff configuration.

## Cells

### meyer_core

The detector core holds the source followers M1 and M2 (4 units of 10/2 um each, ABBA over BAAB, dummies at the row ends), the sinks MB1 and MB2 (4 units of 1/10 um each) mirrored from the reference MS (1 unit, pattern ABA/BRB/ABA), the bias diode MV (one pair unit, diode-connected, stacked on MS), and the hold capacitors C1 and C2 (4 cap_cmim units of 18.25 um each, 2 pF, top plates on OP and ON, pattern ABBA/BAAB). The reference current fed into VB flows through MV and MS, so it must be a quarter of each side's bias current, and the pair's sources then sit at the sinks' gate voltage. M2 is the replica of the detector: with no input ON equals OP, so OP - ON carries only the rectified signal. MV sets only the common-mode level. Each array has its own ptap guard ring on VSS.

The layout is one floorplan column: the sinks at the bottom, the pair beside the bias diode above them, and the hold capacitors over both. The bottom plates of C1 and C2 are on RFGND, the RF input's ground landings, so that the RF current that M1 and M2 pass through them returns to the landings and not through the block's VSS wiring, and they shield the devices without a plate of their own. The pair's tracks, the trunks of G1, G2, OP and ON and RFGND's are 2 um wide, and a wide net meets its trunk in a grid of cuts as wide as both, because each cut of Via1 to Via4 is 9 ohm in Magic's extraction of the kit. VDD, VSS, NR and RFGND run on Metal4 buses. The cell is 101.14 x 65.21 um, 6,595.3 um2 in signoff's report (figure `meyer_core.area_um2`, drawn group of the run on the extracted top cell in the design review, Runs, RF input landings).

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.2 V, drains of M1 and M2 |
| VSS | ground | sources of the sinks, substrate and guard rings |
| G1, G2 | input | gates of M1 and M2 |
| VB | inout | reference current in, gate bias out to the bias resistors |
| OP, ON | output | sources of M1 and M2 |
| RFGND | ground | bottom plates of C1 and C2, returned to the RF input's ground landings |

### rf_input

The input network terminates RFIN in Rt (4 parallel rppd units of 2/1.275 um, 50 ohm at typ) and couples it to G1 through Cc (4 cap_cmim units of 18.25 um, 2 pF, top plate on the gate). The gate is biased from VB through Rb (8 series rppd units of 0.5/4.775 um, 20 kohm). G2 sees the same network on a dummy termination at RFD, so that both gates have the same impedance. Rt and the dummy termination return to RFGND, the ground landings beside RFIN in the top cell, so that their RF current never flows in VSS; the resistors' bodies stay on VSS, which is the substrate.

The layout is one floorplan column whose tracks all leave to the right, into one channel that faces meyer_core, so the gate routes of the top cell are short and equal. Both coupling capacitors form one grid of two rows over the terminations and the Rb chains, CC1 in the upper row and CC2 in the lower, so that each row carries the tracks of one capacitor only. No plate is drawn under the grid, because one would add its capacitance to RFIN's bottom plates. Rb is drawn as 8 units of half the length of the first layout's 4, which keeps its squares and lowers the column under the grid. RFIN, RFGND, RFD, G1, G2 and VSS are wide nets (2 um straps, grids of cuts). Each head of the termination has a 2 um strap and 15 Via1 cuts (three rows of five), which at 9 ohm per cut (Magic's extraction rules of the kit, typical) gives 0.6 ohm per head and 0.15 ohm for each end of the four parallel units. The 2 um Metal2 track that joins the four heads is 9 squares long, 0.8 ohm end to end at 88 mohm/sq and less for current that enters along its length. VSS runs on a Metal4 bus across the cell. The cell holds no transistor and keeps signoff's capacitance-only extraction, so its wiring resistance is measured on the top cell's R/C extraction. It is 98.94 x 53.10 um, 5,253.7 um2 in signoff's report.

| Port | Direction | Description |
|---|---|---|
| RFIN | input | RF input, terminated on chip |
| G1, G2 | output | gates of M1 and M2 |
| VB | input | gate bias from the replica |
| RFGND | ground | returns of Rt and the dummy termination, to the ground landings |
| VSS | ground | substrate, resistor bodies and the VSS bus |

### bias_gen

A beta multiplier in weak inversion sets I = n V_T ln(4) / R, with R a chain of 6 rppd units (30 kohm) and MN2 four times MN1. Its gm is then set by R alone, and the current rises with temperature. A PMOS mirror (units of 1/4 um) feeds the loop and sends a quarter of the loop current out of IREF into the replica at VB. The start-up branch holds node X high through a weak PMOS while NB is dead, and X pulls PB down until MS2 senses current in NB and releases it.

The layout is one floorplan column, bottom up: the resistor chain, MN1 and MN2 (pattern BBABB with A for MN1, dummies at the ends), MS2, MS3, MS1 and the PMOS mirror (MP1, MP2 and MP3 in ABA/BCB/ABA, dummies at the row ends, ntap ring on VDD). Each start-up device sits in its own ring. VDD, VSS and PB run on Metal4 buses. The cell is 35.30 x 76.48 um, 2,699.7 um2 in signoff's report.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V and ground |
| IREF | output | reference current into VB |
| PB | output | gate of the PMOS mirror, for the filter's current sources |

### gmc_filter

The filter takes OP to OUTP and ON to OUTN through two identical chains. Each chain starts with a 10 kohm rppd resistor (2 series units of 0.5/9.55 um), which with the first pair's gate capacitance keeps the 2.4 GHz ripple on OP and ON out of the outputs, and continues with two sections. Each section is a two-stage Miller follower in unity-gain feedback. At ff_hot the feedback transistor of each input pair, whose gate is on the section's output, leaves saturation at the detector's output level, so the chain's gain rises above 1 and the outputs sit below OP and ON. A PMOS pair in weak inversion (2 units of 10/4 um per side, wells on VDD, 2 uA tail) drives an NMOS mirror of two series units of 1/7.5 um per device, and the second stage is an NMOS driver (16/2.5 um in 2 fingers) on a 12 uA PMOS source. The tail is one device of 4/4 um in 4 fingers and the source one of 24/4 um in 6 fingers, so each has the operating point of the four 1/4 um or six 4/4 um units it replaces. The 2 pF Miller capacitor (4 cap_cmim units of 18.25 um, top plate on the first-stage output) is both the filter capacitor and the only compensation, so each section has its pole at gm1/C and its output is a low-impedance node for the comparator's 1 pF. Every current source is a PMOS device on PB from bias_gen, so gm1/C follows 1/(RC) of the reference.

A section's Miller capacitor is part of the section's description (`Section.parts`), which the netlist and the layout are both made from, so a capacitor left out there is gone from both views.

The layout draws the OUTP chain on its own floorplan and places the OUTN chain as its mirror image about a vertical axis, so the two chains have the same wiring and the same parasitics (the extracted wiring capacitance of every net of one chain equals that of its twin to 0.1 fF). In each chain the first section's column leaves to the right and the second's to the left, into one channel between them. Only the pair and the mirror are split into matched units: the pair is one row ABBA with a dummy at each end, and the mirror the two stacks of 1/7.5 um units in a cross-quad, AB over BA, with dummies at the row ends. The driver, the tail and the source are one multi-finger device each, in a guard ring of their own.

| Level | First section (leaves right) | Second section (leaves left) |
|---|---|---|
| 1 | mirror | mirror |
| 2 | pair | pair |
| 3 | source | row: tail nearest the channel, driver behind it |
| 4 | row: input resistor nearest the channel, driver and tail behind it | source |

The tracks of the arrays behind another cross it on Metal3 (see Floorplan). The input resistor stands nearest the channel, so its two ends reach their trunks without running side by side over another array. Each section's Miller capacitor lies over its own mirror and pair on a Metal4 plate on VSS, and over the source of the first section or the driver and tail of the second. The first capacitor's edge overlaps the resistor's guard ring but not its body. VDD, VSS and PB run on Metal4 buses that join across the axis, VDD and PB above the plates. The cell is 198.96 x 56.21 um, 11,184 um2 in signoff's report (figure `gmc_filter.area_um2`), within the 12,000 um2 aimed for. The filter holds 68 transistors, dummies included (44 in the CDL view), against 96 before its revision for speed.

The filter was revised for speed from sections with a 1 uA tail, pair units of 10/8 um in two rows, mirror units of 1/10 um, an 8 uA source and 20 kohm input resistors (20,431 um2, 96 transistors). gm1 rose 2.0 times (8.4 to 9.6 uS before, 16.8 to 19.2 uS now), and the loop of one section, broken at its inverting gates (`studies/section_loop.py`), crosses unity at 1.14 to 1.34 MHz with 65.7 to 74.9 degrees of phase margin at tt, ss_cold and ff_hot (63.4 to 66.9 degrees before). The capacitors stay at 2 pF, so a missing one still leaves its section without compensation. The sizes are a compromise between four figures. A longer mirror lowers the offset, but its output stack sits at the driver's gate voltage (0.226 V at ff_hot) and leaves saturation there with units of 1/8.5 um. A larger pair lowers the offset but raises the noise and the overshoot, and four units per side would need a second pair row and more than 12,000 um2. A larger tail current lowers the offset but raises the noise. The design review gives the runs behind each of these (rows 68 to 75).

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| Settling to 1 %, schematic (us) | 0.634 | 0.600 | 0.705 | `signoff sim ... step --schematic` |
| Overshoot, schematic (%) | 1.87 | 0.20 | 0.03 | same |
| Settling to 1 %, extracted top cell (us) | 0.694 | 0.580 | 0.678 | the extracted rows at 38897b2 |
| Overshoot, extracted (%) | 3.48 | 0.96 | 0.39 | same |
| Output noise, schematic (uV) | 182.56 | 152.46 | 196.07 | `studies/noise_budget.py` |
| Output noise, extracted (uV) | 183.40 | 153.03 | 196.24 | the extracted rows at 38897b2 |
| Input noise floor, extracted (dBm) | -33.93 | -36.39 | -31.91 | same |
| Total current, extracted (uA) | 55.90 | 38.48 | 88.00 | same |
| Offset, mean -/+ 3 sigma of 300 samples, schematic (mV) | -4.18..4.47 | -4.33..4.62 | -4.29..4.61 | `signoff sim ... dc --samples 300 --seed 20261224` |
| Offset, mean -/+ 3 sigma of 300 samples, extracted at 875bc7a (mV) | -4.47..4.49 | -4.59..4.62 | -4.68..4.94 | same, on the extracted top cell |

The extracted rows come from `signoff run --only spec` on a copy of the configuration that gives signoff the top cell's layout, outside CI, at 38897b2 (design review, Runs, RF input landings). At 875bc7a, before the RF input's ground landings, the bench read the extracted step as never settled (3 us): VSS carried Rt's current, and a 2.4 GHz ripple of about 113 uV peak to peak stayed on OUTP - OUTN at -20 dBm, wider than the 1 % band (design review, row 77). With Rt's and the hold capacitors' currents returned to the landings the extracted cell settles within the 1.0 us aimed for, with at most 5 % overshoot, at every corner. Each of the four missing-capacitor cases reads the 3 us window at every corner on the extracted top cell (`studies/missing_caps.py --extracted`, design review, Runs). The input noise floor lies above -40 dBm at every corner, so the bottom 7 to 9 dB of the law's range is under the noise in the 1 kHz to 10 MHz band. No filter that fits changes that (about 120 pF a section would be needed), so the shortfall is left to averaging in the BIST comparator.

| Port | Direction | Description |
|---|---|---|
| OP, ON | input | detector outputs |
| OUTP, OUTN | output | filtered outputs |
| PB | input | PMOS bias from bias_gen |
| VDD, VSS | supply | 1.2 V and ground |

### meyer_detector

The top cell joins rf_input, meyer_core, bias_gen and gmc_filter. gmc_filter and bias_gen sit side by side in the lower row, and rf_input and meyer_core in the upper, with a zone for the shielded gate routes between them. A band over the filter carries the RF input's landings and the OP and ON runs, and the upper row stands on bias_gen, which is taller than the filter and its band and lies under the right end of meyer_core. The cell is 236.26 x 142.69 um, 33,712 um2 in signoff's report (drawn group of the run on the extracted top cell, design review, Runs, RF input landings), against the specification's 40,000 um2 and the 25,000 um2 aimed for. gmc_filter alone takes 11,184 um2 of it.

| Net | Route |
|---|---|
| RFIN, RFGND | a ground-signal-ground landing on TopMetal2 in the band below rf_input: three 8 um landings at a 12 um pitch, each with 3 x 3 TopVia2 cuts, the signal under RFIN's trunk. RFIN leads straight up from a 3 x 8 grid of cuts into its trunk on Metal3, with no plate under it. The ground landings join on a 3 um TopMetal1 bar below the signal landing, to which rf_input's RFGND trunk is carried down, so that the terminations' current never flows in VSS. An 8 um TopMetal1 strap runs from the right ground landing to the left end of meyer_core's RFGND bus and lands on it in three grids of cuts, so that the hold capacitors' current returns there too |
| G1, G2 | two straight ShieldedRoutes of 2 um on Metal4 across the 30 um zone, of equal length, from rf_input's trunks to meyer_core's, entering each trunk on a grid of Via3 cuts. meyer_core's G1 trunk is carried down to meet its route. The routes' shields are strapped to rf_input's and meyer_core's VSS buses |
| OP, ON | meyer_core's trunks carried down on Metal3 into the band, then Metal4 2.5 um above the filter to over its inputs, the shorter folded back on a second track, and on Metal3 down the line of the filter's own OP and ON trunks, because the filter's buses cross its channels on Metal4 |
| VB | Metal5 up from rf_input's trunk over its VSS bus, then Metal4 over meyer_core's top to its trunk, and on to bias_gen's IREF |
| VDD, VSS, PB | the blocks' Metal4 buses joined by Metal5 straps over bias_gen, placed at fixed offsets right of meyer_core's Metal5 (design review, row 83). The filter's VSS bus rises to Metal5 in the gap between the filter and bias_gen, because it faces bias_gen's VDD bus and the filter's capacitors reach its edge on Metal5 |

VDD and VSS are pinned on bias_gen's Metal4 buses, OUTP and OUTN on the filter's Metal3 trunks, and RFIN and RFGND on their TopMetal2 landings. The cell passes the kit's KLayout LVS, the guard-ring rule and the antenna rules, and signoff's drc, lvs and R/C extraction, in CI.

signoff is given the top cell's layout, so every row of the specification is judged on the R/C-extracted top cell at the three corners in CI. To fit CI's hour on two cores, every simulation runs at reltol 1e-4, the law, step and drift benches take steps of at most 60 ps, the holds are sized from the filter's settling, and the transient benches save only the nets that they read. Each of these cuts is held to a finer run on the extracted top cell in the table *Tolerance of the transient benches on the extracted top cell*, which `studies/law_tolerance.py` writes (design review, row 64 and Runs, Every row on the extracted top cell).

The specification's rows on the R/C-extracted top cell, from the CI run of e171281 on a clean clone pinned to two cores (`taskset -c 0,1`, 2026-12-24, 40 min 32 s), `signoff run` whole, which read each figure below from its spec table and values:

| Row | Limit | tt | ss_cold | ff_hot | Worst |
|---|---|---|---|---|---|
| Total current (uA) | at most 150 | 55.90 | 38.48 | 88.00 | 88.00 at ff_hot |
| Deviation from the fitted square law, -40 to -20 dBm (dB) | at most 1 | 0.126 | 0.262 | 0.078 | 0.262 at ss_cold |
| Offset, mean -/+ 3 sigma of 30 samples (mV) | within -6 and 6 | -4.08..3.75 | -4.31..3.93 | -4.22..4.14 | -4.31 at ss_cold |
| Output PSRR at 1 MHz (dB) | at least 40 | 75.01 | 75.33 | 76.47 | 75.01 at tt |
| Settling to 1 % after a 10 dB step (us) | at most 2 | 0.699 | 0.580 | 0.675 | 0.699 at tt |
| Area (um2) | at most 40,000 | 33,712 | | | |
| Start-up (`started`) | at least 1 | 1 | 1 | 1 | 1 |
| PSRR, least of 30 mismatch samples (dB) | at least 40 | 67.09 | 66.50 | 56.74 | 56.74 at ff_hot, sample 24 |
| Flatness 1 to 6 GHz (dB), stretch | none | 0.604 | | | |
| Drift from -40 to 125 C (dB), stretch | none | 2.935 | | | |
| Return loss at 2.4 GHz (dB), stretch | none | 19.00 | 17.58 | 19.67 | |
| Output noise, 1 kHz to 10 MHz (uV), stretch | none | 183.40 | 153.03 | 196.24 | |
| Input noise floor (dBm), stretch | none | -33.92 | -36.40 | -31.91 | |

The same run's step bench read 3.47 / 0.96 / 0.46 % of overshoot and 0.739 / 0.824 / 0.713 us to 0.5 % at tt / ss_cold / ff_hot. The CI run of 43fd91f, the same design, read every figure of the table the same to the digits shown except the PSRR rows (74.48 / 74.75 / 76.31 dB, and 66.84 / 66.22 / 56.60 dB for the least sample) and the overshoots (3.46 / 0.95 / 0.44 %): a third run, of 6355ffa, read 74.71 / 74.98 / 76.36 dB and 66.95 / 66.34 / 56.67 dB, and a fourth, of d1cebde, the figures of 43fd91f again, so the PSRR rows spread by about 0.5 dB from run to run on one design. signoff's R/C extraction lumps the 131 fF of VDD's wiring capacitance on one node of VDD's resistor network, and the node it picks can change from run to run; moving that node alone in one run's extraction to where the other run put it gives the other run's PSRR (design review, row 92). The flatness and drift rows run at tt alone, as the specification asks; the flatness misses its 0.5 dB stretch aim (below).

The figures of the RF input on the extracted top cell at 38897b2 come from `signoff run --only spec` and `signoff sim ... flat` on copies that give signoff the layout, outside CI (design review, Runs, RF input landings); the schematic's from `signoff sim ... --schematic`.

| Figure | tt | ss_cold | ff_hot | Aimed for |
|---|---|---|---|---|
| -40 dBm output less the no-input output, schematic (uV) | 47.337 | 72.279 | 31.545 | |
| Same, extracted (uV) | 46.733 | 70.764 | 31.036 | |
| Difference (dB of power) | -0.056 | -0.092 | -0.071 | within 0.5 dB |
| Return loss at 2.4 GHz, extracted (dB) | 19.00 | 17.58 | 19.67 | at least 15 |
| Flatness 1 to 6 GHz, extracted (dB) | 0.605 | 0.579 | 0.681 | at most 0.5 (stretch) |

Before the landings the extracted cell read 31.7 uV at -40 dBm and tt (1.7 dB of sensitivity lost), 2.77 dB of flatness and 10.5 dB of return loss. `studies/return_loss_hand.py` on the same extraction gives 54.74 - 10.83j ohm and 19.00 dB at tt, against the `rl` bench's 19.003 dB. The flatness misses the 0.5 dB aimed for at every corner, and it is left unmet with these figures as its best: the landings, the hold capacitors' return and two-finger pair units were tried, and edits of the extracted netlist show the excess spread over the resistance and capacitance of the whole RF path, so that even half of the RF nets' resistance leaves about 0.5 dB (design review, row 82). The extracted cell also has an output offset without mismatch of 185.5 uV at ff_hot, which comes from the drops on the filter's VSS and VDD wiring, joined at its right edge alone, and is left within the offset row's margin (design review, row 86).

## Testbenches

The benches in `benches/` are plain ngspice decks that signoff runs at the three corners. Each drives RFIN from a 50 ohm source of available power P (amplitude 2 sqrt(2 x 50 ohm x P)) and loads each output with 1 pF.

| Bench | Analysis | Prints |
|---|---|---|
| `dc` | operating point, no RF | `supply_current_ua`, `offset_mv` (OUTP - OUTN) |
| `law` | one transient at 2.4 GHz: no input for 0.3 us, then -40 to -20 dBm in 5 dB steps of 0.9 us, at steps of at most 60 ps, and a noise analysis with no input | `law_error_db` and `floor_dbm`, from `benches/law_post.py` |
| `step` | one transient at 2.4 GHz: -30 dBm, up to -20 dBm at 0.8 us, end 2.2 us later, at steps of at most 60 ps. When the last two 100 ns of the window differ by more than 0.1 % of the step, the settling time reads the window's length | `settle_us`, `settle_half_pct_us` and `overshoot_pct`, from `benches/step_post.py` |
| `psrr` | AC on VDD at 1 MHz | `psrr_db`, -20 log10 of OUTP - OUTN against the ripple |
| `flat` | three transients of 1.0 us at -30 dBm, at 1, 2.4 and 6 GHz with steps of at most a tenth of the period, and one with no input (tt only) | `flatness_db`, the spread of the three outputs less the no-input output |
| `drift` | three transients of 1.0 us at -30 dBm, at -40, 27 and 125 C and steps of at most 60 ps, and one with no input at each (tt only) | `drift_db`, the spread of the three outputs, each less the no-input output at its temperature |
| `rl` | AC at 2.4 GHz from the 50 ohm source | `return_loss_db`, `zin_real_ohm`, `zin_imag_ohm` |
| `noise` | noise analysis with no RF input, OUTP - OUTN from 1 kHz to 10 MHz | `noise_uv` |
| `startup` | three copies: a 1 us and a 10 ms supply ramp in one transient from every node at 0 V, then full supply from the zero-current state in a 10 us transient from an operating point with PB at VDD and NB at VSS held | `started`, `dead_start_ua` |

`settle_us` is the time after which the output stays within 1 % of its step, with the final value averaged over the last 100 ns of the 2.2 us window. An output that never stays in the band, or whose last two 100 ns still differ by more than 0.1 % of the step, reads the window length, so a slow or ringing filter fails the 2 us row. `settle_half_pct_us` is the same time for a 0.5 % band, and `overshoot_pct` the overshoot past the final value, in percent of the step. They show the row's real margin, because overshoot moves the 1 % time: at ss_cold the filter overshoots least, so it reads the fastest 1 % time although its bandwidth is the lowest. The bench times the step up alone, because the detector's output follows the input power linearly and the step down settles as fast: on the schematic, the two differ by 0.003 us or less at every corner (design review, Runs). `studies/step_both.sp` holds both steps, and `studies/crossings.py` runs it in place of the bench. By 0.8 us the -30 dBm level before the step lies within 0.5 % of itself of its final value, 0.06 % of the step.

Every bench that starts from an operating point sets `.nodeset v(xdut.pb)=0.66`, the middle of PB's live levels (the dc, psrr, law and noise benches also seed OP, ON, OUTP and OUTN at 0.375 V, without which some of their runs found no operating point), the configuration runs ngspice's KLU solver, and it switches off ngspice's transient fallback for a failed operating point (`optran 1 1 1 0 1u 0` under `[spice] init`). A failed operating point then stops the analysis with an error, which voids the run, instead of printing a figure from a state that the circuit never reaches. ngspice refuses a noise analysis under KLU, so the noise bench sets `.option sparse`, and the law bench switches to the sparse solver in its control block after the transient, which runs with KLU as before. Both raise the sparse solver's pivot threshold from its default of 1e-3 to 0.1 (`pivrel`), because VSS's extracted network holds resistors from 1.9 mohm to 7.7e14 ohm and at the default the noise analysis found no operating point on some extractions (design review, row 95). The law bench's noise analysis needs an input source with an AC value, so the amplitude source carries `ac 1`, which the transient ignores. The zero-current copy runs from an operating point rather than with uic, because in an extracted netlist .ic reaches the other pieces of a net (NET__*) only without uic. Its supply current at t = 0 (`dead_start_ua`) must stay under a quarter of the 4 uA minimum, or the copy did not start from the zero-current state and `started` reads 0. The dead detector leaks 0.61 uA at ff_hot (design review, Runs). Each node of the startup deck has a 1 Tohm path to ground (`.option rshunt`), without which that operating point found no solution at ss_cold. Besides the locked rows, the configuration holds five rows of the project's own: `startup` (`started` at least 1 at every corner), `psrr_mismatch` (every one of 30 mismatch samples at each corner at least 40 dB) and the stretch rows `return_loss`, `noise_uv` and `floor_dbm` (printed, no limit).

`floor_dbm` is the input noise floor. The law bench fits out = K Vin^2 to its levels, where Vin^2 = 2 x 50 ohm x P, and `floor_dbm` is the available power P whose rectified output on that fit equals the rms noise of OUTP - OUTN from 1 kHz to 10 MHz at the same corner. The post script fails when the noise line is missing or unreadable, and when the floor lies above -20 dBm, where the law was not measured. It then prints neither figure, so the `square_law` row fails too.

`python -m bakrune.analysis.meyer --corner tt` prints the hand analysis of the detector at a corner: n_e from M1's source transconductance and second derivative, K = 1/(4 n_e V_T), the gate ratio |V_gs/V_in| at 2.4 GHz, the slope from RFIN and the square-law limit. While you design, `signoff sim signoff/meyer_detector.toml law --schematic` runs one bench alone.

## Studies

The scripts in `studies/` are run by hand, outside CI, and their results are recorded in `doc/design_review.rst` with the command that made them. `studies/missing_caps.py` runs the step bench at the three corners with each filter capacitor left out in turn, in a copy of the sources under `build/missing_caps/`. `studies/offset_budget.py` runs the dc bench with mismatch on one part of the detector at a time and prints the offset sigma each part adds. `studies/filter_ac.sp` and `studies/filter_step.sp` drive the filter alone from an ideal source; copy the kit's `.spiceinit` beside them and set `PDK=ihp-sg13g2` to run them. `studies/ripple.sp` measures the 2.4 GHz ripple on each node of the filter at -20 dBm, run the same way. `studies/filter_extracted.py` runs those two decks at tt and ss_cold on the schematic filter and on signoff's extracted one (`signoff extract signoff/meyer_detector.toml gmc_filter` first). `studies/miller_size.py` compares Miller capacitors of 4, 3 and 2 units on settling, overshoot, the loop of one section (`studies/section_loop.py`), offset, output noise (`studies/detector_noise.sp`) and area, and reruns the missing-capacitor cases at each size.

`studies/return_loss_hand.py` computes the input impedance and return loss from the extracted wiring of RFIN, RFGND and VSS (`signoff extract` first), for comparison with the `rl` bench. `studies/flat_ac.py` estimates the flatness from 1 to 6 GHz on the extracted top cell in seconds, from an AC analysis of the extracted netlist: the spread of M1's mean squared gate-source voltage at 1, 2.4 and 6 GHz, at a fixed operating point, so it leaves out the shift of M1's bias with the input; the flat bench's three transients take about ten minutes a corner. `studies/law_tolerance.py` runs the law, step, flat and drift benches on the extracted top cell at the three corners, each at reltol 1e-4 with 40 and 60 ps bounds, against a reference at reltol 1e-6 with a 10 ps bound (the step bench at reltol 1e-5), and a long form of each (longer holds) against its 40 ps form. It fails when a level or spread lies more than 0.05 dB, or a settling time more than 2 %, from its reference, or when no bound holds, and writes the table *Tolerance of the transient benches on the extracted top cell* under `doc/`. `studies/startup_without_ms3.py` runs the startup bench with the start-up device MS3 left out, which must read `started = 0` at ss_cold at least. `studies/noise_budget.py` runs the detector's schematic noise analysis at tt, ss_cold and ff_hot and prints the rms output noise of each part (core pair, core sinks and replica, rf_input with the 50 ohm source, bias_gen, the filter's input resistors, and the pair, mirror, driver and current sources of each filter section), with their quadrature sum against `noise_uv`. It adds up the noise sources of each device and leaves out ngspice's device lines, which for the kit's OSDI models do not hold the sum of their sources. A device that no part holds, an unknown noise source or parts that miss ngspice's total by more than 0.1 % stop it. `studies/crossings.py` runs `dc` with 30 mismatch samples and `step` at the crossings of the corners: ss at -40 C and ff at 125 C at 1.08 V, and each transistor corner against the opposite passive corner. The scripts that change the design (`missing_caps.py`, `startup_without_ms3.py`) work in a copy of the project under `build/`, made by `studies/variant.py`. With `--extracted`, `missing_caps.py` and `crossings.py` run on the top cell's R/C extraction, with 120 minutes for every bench in their copy of the configuration. On the extracted cell `crossings.py` times the bench's step up alone, because both steps take twice as long.

## Open items

`signoff/pending` lists every row, cell, primitive, fault and study that is not built or not met yet, and CI prints it. Its rows may only drop or narrow the locked list, or add rows whose reason starts with `tool:`. The design review table is kept in `doc/design_review.rst`.
