Design review findings
======================

The findings below come from the design review of the plan, made before any design work, and
from a second reading of the plan and the specification, which added one case. Rows G1 to G7
are cases that probes of the generator, a trial block, the characterisation probe, a layout
study of the xor and a timing study of the mapped pairs found later, and rows T3.1 to T3.5 are cases of a later review of the plan. This table
keeps each finding with what we did about it and which test or run covers it now. "Not covered yet" means
the part is still on ``signoff/pending``, and the steps are those of the plan's order of work.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The droop fault is not caught when A stays high through precharge, because the node
       between A and B recharges through A.
     - blocker
     - The droop bench holds A, B and C low through precharge after an all-high evaluate, and
       the locked row bounds the lowest level of Y at 0.97 VDD.
     - The locked row ``dnand_droop`` on the sized cell (1.001 VDD at tt and ss), and the fault
       ``no_precharge_device``, whose patched and regenerated cell fails it (0.827 at tt, 0.788 at
       ss). ``tests/python/test_dnand_second_simulation.py`` holds the figure to a deck of the same
       sequence written apart, with and without MP2, within 0.5 percent.
   * - 2
     - Faults that patch only the CDL never reach the uncommitted GDS.
     - major
     - Each fault's ``build`` regenerates its own cell with ``oxcade gen``, and the generator
       routes the nets of the CDL, so the layout follows the patch.
     - Partly: ``tests/faults/cut_gate.patch`` changes only the CDL, and in a copy
       ``oxcade gen ox_dcvsxor2_2`` draws the patched cell, which passes lvs and misses the
       swing rows. It is listed as a fault once logic can run on the xor (step 4).
       ``crates/oxcade/tests/gen.rs`` shows that every layout is drawn from the CDL.
   * - 3
     - The hold bench finds no crossing, since the off current is a few pA.
     - major
     - The crossing measure goes in the bench's ``may_fail`` and the bench reports 2000 ns as a
       lower bound with the lowest level of Y.
     - The locked row ``dnand_hold`` (2000 ns at tt and ss, Y's lowest level 1.045 and 1.013 VDD),
       the ``may_fail`` list of ``signoff/oxcade.toml``, and ``tests/python/test_dnand_benches.py``
       on stand-ins that cross at 500 to 1990 ns and past 2000 ns.
   * - 4
     - One swing deck cannot serve rows per cell.
     - major
     - One deck per cell, ``benches/swing_<short>.sp``.
     - ``benches/swing_xor2.sp`` for ox_dcvsxor2_2 and ``benches/swing_mux2.sp`` for
       ox_dcvsmux2_2, each instantiating only its cell. The and2 and ao22 rows are pending with
       their cells (step 8).
   * - 5
     - Pending rows for unbuilt parts turn CI red, because ``signoff`` fails a row under which
       nothing fails.
     - major
     - Rows under ``oxcade:`` cover only items that fail now. Unbuilt parts go under ``plan:``.
     - The verdict of ``signoff run`` in ``make test`` (SIGNOFF OPEN with exactly the expected
       rows).
   * - 6
     - A half-column router grid breaks li.3, m1.2 and ct.2, and met1 tracks next to the rails
       touch them.
     - blocker
     - The grid is the pin columns by the 16 tracks, met1 drops the two tracks next to each
       rail, and a via keeps vias off the tracks above and below it.
     - ``tests/python/test_router.py`` against networkx on every case in
       ``tests/cases/router``, and ``signoff`` drc and abutment on ox_inv_4 and ox_tap.
   * - 7
     - The flow deletes spare cells, ties and buffers, and may swap CLK onto a data pin.
     - blocker
     - dont_touch in the platform and a list of cell types in the routed netlist.
     - Not covered yet (step 7).
   * - 8
     - A tap cell with VPB and VNB pins fails LVS, since Magic merges the tied nets.
     - major
     - ox_tap has only VPWR and VGND in every view.
     - ``signoff`` lvs and lef of ox_tap.
   * - 9
     - The ``.mag`` against GDS XOR cannot match on implants, lvtn and the marker, which Magic
       grows again.
     - minor
     - The XOR covers diff, tap, poly, licon, li1, mcon, met1 and nwell only.
     - ``tests/python/test_mag.py`` on ox_tap and ox_inv_4.
   * - 10
     - Cargo cannot find a toolchain with an empty HOME.
     - blocker
     - ``.ci/run`` sets RUSTUP_HOME to the machine's rustup folder and a fresh CARGO_HOME.
     - ``.ci/run`` on a fresh clone with an empty HOME.
   * - 11
     - The CI budget only closes on 8 cores.
     - major
     - Faults rebuild only their own cell, and the CI time is recorded at every landing.
     - The CI times in the README, one of them under ``taskset -c 0,1``.
   * - 12
     - Junctions and wiring use most of the 15 percent delay tolerance.
     - minor
     - The sizing netlist carries the generator's junction areas and 0.5 fF on every net.
     - ``benches/delay.py`` under the rows ``inv_4_delay_target``, ``buf_8_delay_target`` and
       ``xor2_delay_target``, which hold each cell's extracted worst arc at tt between 0.85 and
       1.15 of its target, and the stretch rows ``*_kit_ratio``, which print it against the
       nearest kit cell's extracted worst arc at tt and ss. ox_inv_4 (1.02) and ox_buf_8 (0.89)
       meet their targets. ox_dcvsxor2_2 misses at 1.68 and stays pending until the sizing loop
       and a tighter layout (step 5).
   * - 13
     - The decode NAND fails its logic check without a precharge statement.
     - major
     - ``precharge = "!CLK"`` in the cell's configuration.
     - The key in ``signoff/oxcade.toml``, held to the generator source by
       ``tests/python/test_configuration.py``. ``signoff``'s logic walk still lets C fall while
       CLK is high, against that key, so the logic items of the cell stand on ``signoff/pending``
       under a ``tool:`` row, and ``benches/dnand_logic.sp`` (row ``dnand_logic``, no mismatch at
       tt and ss), whose addresses change only while CLK is low, stands in.
   * - 14
     - A tap distance equal to the 15 um rule breaks latch-up, because taps are placed 2 d
       apart.
     - major
     - d is the largest whole number of sites that keeps every diffusion within the rule,
       counting the tap's width, tested against a hand calculation.
     - ``scripts/tap_distance.py`` reads LU.2 and LU.3 from the kit's Magic technology file and
       gives d = 32 sites (14.95 um from a tap contact to the farthest diffusion), and
       ``tests/python/test_tap_distance.py`` holds it to a hand calculation, with 33 sites, a
       rule cut short in either order, and missing or garbled rules and LEF files, which must
       fail. No placed block uses it yet (step 7).
   * - R2.1
     - The decode NAND is modelled as a static gate. When an address bit falls after CLK rises,
       Y has already discharged and cannot rise again until CLK falls, so two word lines are
       high at once. A function symmetric in CLK and data, with no setup, hold or pulse-width
       constraint, hides this from timing and from the logic check.
     - major
     - The cell is modelled as a latch cleared by the stack and preset by the precharge. Its
       Liberty carries a clear arc from CLK and each address and a preset arc from CLK, with no
       arc from a falling address to a rising Y, a setup and a hold of each falling address
       around the CLK rise, where the aperture lies, and the least CLK-low width. Its Verilog
       holds Y low from a discharge until CLK falls.
     - ``oxcade char`` (``crates/oxchar/src/precharged.rs``) with its unit tests,
       ``crates/oxchar/tests/aperture.rs``, ``tests/python/test_dnand_verilog.py`` and
       ``tests/python/test_dnand_second_simulation.py``. ``signoff`` passes the liberty check and
       simulates every arc, setup, hold and pulse width, and the constraint items that it judges
       by its own definitions stand on ``signoff/pending`` under ``tool:`` rows.
   * - G1
     - nand2, nor2, a two-inverter chain of equal widths and a buffer the size of buf_8 fail
       with "its poly bar crosses a gate of net ...", because every gate net had one bar on
       track 7 with its contact left of the first gate. With ``[poly_contacts]`` moving the
       second net's contact in the generator source, all four passed drc, lvs, abutment and
       lef.
     - major
     - Every gate gets its own poly contact, found by a bounded search over the tracks between
       and beside the rows, with neighbouring contacts kept clear of poly.2, licon and li1
       rules. Neighbouring fingers of one net and gates of one net above each other still
       share a bar.
     - The generator cases nand2, nand3, nor2, inv_chain and buf8_size in
       ``signoff/gen_cases.toml`` (drc, lvs, abutment, lef in ``make test``), and
       ``crates/oxcade/tests/gen.rs``.
   * - G2
     - A cross-coupled pfet pair with nfet pull-downs and a DCVSL xor2 cannot be drawn at all,
       because both rows started at column 1 and two different gate nets always shared the
       first gate column.
     - major
     - The rows are chained and placed apart. The p row may be shifted against the n row and
       either row reversed, and the narrowest placement that contacts and routes is kept.
     - The cases cross_pair, dcvs_xor2 (least widths), dcvs_xor2_wide (the design probe's
       widths), dcvs_mux2 and dnand3 in ``signoff/gen_cases.toml``, and the chaining tests of
       a stack, a parallel pair, a cross-coupled pair and a row at and past the device bound.
   * - G3
     - ox_tap judged together with six inverter-class cells fails abutment on lvtn.1a, lvtn.2,
       nsdm.1, nsdm.2, psdm.1 and psdm.2, where two ox_tap instances in neighbouring mirrored
       rows meet a logic cell corner to corner at a rail. A trial block of 192 ox_inv_4 with
       ox_tap, placed at 81 percent by OpenROAD, showed the same four kinds of error at four
       such corners in the kit's KLayout deck.
     - major
     - Every cell and ox_tap carry implant bands 0.19 um past their rails (nsdm with lvtn at
       VGND, psdm at VPWR), so that every rail lies under one implant. ox_tap's taps moved in
       by one track each to keep psd.5a and nsd.5a.
     - ``signoff/gen_cases.toml`` abutment, whose array reaches the corner: with the bands
       taken out of a copy it failed all six rules, and with them it passes. The library's own
       run passes abutment too. The trial block itself is not rebuilt until the block is
       (``oxcade:routed``, step 7).
   * - G4
     - OpenROAD's LEF reader stops on ``CLASS CORE;`` in ``cells/ox16site.lef`` (LEFPARS-1) and
       discards the site, while ``signoff``'s own reader accepts it.
     - major
     - The LEF writer puts a space before every semicolon that lef21 glues to its statement.
     - ``tests/python/test_lef_openroad.py`` reads every committed LEF with OpenROAD and fails
       on any line from its LEF parser other than the read notices.
   * - G5
     - A side state chosen once, at the stated point, can lose at one end of the slew axis. In
       ox_dcvsao22_2 one state holds the falling rail longest at slow ramps while another adds
       charge to the other rail at fast ones, so a table swept in the state chosen at 50 ps
       fails ``signoff``'s re-simulation at the other end.
     - major
     - The characteriser picks the slowest side state for every input slew at the stated load,
       separately for the rising and the falling table, and sweeps the loads in that state.
     - The picker's test with the slowest value first, last and in the middle
       (``crates/oxchar/src/lib.rs``). No drawn cell has an arc with more than one side state
       yet, so the tables of ox_dcvsao22_2 will be the first to exercise it (step 8).
   * - G6
     - The first drawn ox_dcvsxor2_2 was 1.70 times slower extracted than on its sizing
       netlist (254.6 against 149.9 ps at tt). Its rails R1 and R2 crossed the 9.66 um cell
       (2.9 and 3.7 fF of wire against the 0.5 fF that sizing assumes), because the loads and
       inverters sat at one end and the tree drains were spread over 21 sites, and its supply
       links were 0.17 um li1.
     - major
     - The generator widens every supply link to its contacts' li1 where li.3 allows and adds an
       mcon onto the rail, draws a tree device as one tall finger where the row holds it, and
       keeps, of the first 32 layouts that route, the one with the least estimated wire on its
       internal nets. The xor is now 6.90 um wide and 1.39 times slower drawn than its sizing
       netlist (210.1 against 151.7 ps), with 1.6 and 2.35 fF on R1 and R2.
     - The row ``xor2_drawing`` (at most 1.15 at tt), which stands on ``signoff/pending`` with
       its figure, and the wire report of ``benches/delay.py``, whose figure for net A of
       ox_inv_4 ``tests/python/test_delay.py`` holds to a hand calculation from the drawn
       shapes. The generator cases ``dcvs_tall_least``, ``dcvs_tall_widest``,
       ``xor_half_tree`` and ``xor_half_tree_fingers`` pass drc, lvs, abutment and lef.
   * - G7
     - OpenSTA timed DCVSL outputs early: from one pin (25 percent), and on pairs of unlike slews
       (15 percent).
     - major
     - Arcs from both pins on two-rail functions; wider output pfets and buffered inputs keep pair
       slews alike.
     - ``pair_inverter``, ``pair_skew``, ``pair_input``, ``pair_chain``
   * - T3.1
     - The allowance pulls every extracted delay back onto its target, so the target row cannot
       see a drawing that loses speed. ox_buf_8 was 1.22 times slower drawn than on its sizing
       netlist and still passed its target row at 0.97.
     - major
     - One row per logic cell bounds the extracted worst arc over the sizing netlist's worst arc
       at the committed widths, at most 1.15 at tt. ``oxcade size CELL --schematic`` writes the
       sizing netlist at the CDL's widths, and the delay bench times it and the extracted cell
       in one deck.
     - The rows ``inv_4_drawing``, ``buf_8_drawing`` and ``xor2_drawing`` in
       ``signoff/oxcade.toml``. ox_buf_8 (1.22) and ox_dcvsxor2_2 (1.39) miss theirs and stand
       on ``signoff/pending``.
   * - T3.4
     - "No fact written in two places" cannot hold as stated, because ``signoff`` reads only its
       own configuration and needs the ``legal`` and ``precharge`` keys and the kit cell of each
       kit bench there.
     - minor
     - The generator source is the one place for each cell's facts (function, pairs, precharge,
       drive, nearest kit cell, target). The three keys in ``signoff/oxcade.toml`` are the one
       allowed copy, and a test holds them to the sources.
     - ``tests/python/test_configuration.py``, with copies in which one kit cell, ``legal`` or
       ``precharge`` is changed, missing or garbled, which must fail.
   * - T3.5
     - A measured rest before each edge (20 ns) makes each transient about 8 times longer at
       the same step, which breaks the CI budget, or coarsens the step past the 2 ps that the
       arcs check allows. A rest that short is also no rest for a DCVSL tree: the xor's A to Q
       falling arc at ss is 194.6 ps 1.33 ns after the opposite edge, 189.4 ps after 20 ns and
       182.7 ps only after 10 us.
     - major
     - Each measured edge runs in its own transient from the DC operating point of its starting
       state, which is the longest rest there is, so each transient holds one window and the
       cost stays as it was. The falling transient alters its sources in place, without a
       second reset.
     - ``crates/oxchar/tests/rest.rs`` holds that arc from the characterisation deck within
       0.2 ps of the same edge after a 10 us rest (182.75 against 182.81 ps), and at least 5 ps
       faster than one a window after the opposite edge, which is how the old deck measured it.
       The unit tests in ``crates/oxchar/src/sim.rs`` check the deck's two transients per point.
   * - T3.2
     - The late-address bench drops A 100 ps after CLK, inside the hold aperture at ss, so its
       row fails on a cell that works.
     - major
     - The late edge is timed from CLK at the cell's pin, 100 ps or the corner's Liberty hold
       plus 20 ps if later, and a fall inside the aperture is reported apart.
     - ``benches/late_address.py`` under the row ``dnand_late_address`` (0.069 at tt with A at
       132.2 ps, 0.040 at ss with A at 214.6 ps), whose second cell drops AE in the middle of the
       aperture (``y_aperture_frac`` 0.437 and 0.392), and ``tests/python/test_late_address.py``.
   * - T3.3
     - A target over every arc of the decode NAND is set by its precharge arc (129 ps at tt, twice
       the 65 ps evaluate target), so sizing grows the stack for an edge that it does not drive
       and the delay row fails at about twice its target.
     - major
     - The generator source names the arcs that a target covers, and the NAND's covers its
       evaluate arcs, CLK and each address rising to Y falling. ``oxcade size``, the delay row
       and the kit ratio take the worst of those, and the precharge arc and the least CLK-low
       width are figures of their own on the datasheet.
     - ``[sizing] covers`` read by ``crates/oxlayout/src/source.rs`` with tests of an unknown
       pin and a garbled entry, the sizing loop's tests on covered arcs, and the rows
       ``dnand3_delay_target`` (1.118), ``dnand3_drawing`` (1.119) and ``dnand3_kit_ratio``
       (0.801 at tt, 0.764 at ss).
