Design review findings
======================

The findings below come from the design review of the plan, made before any design work, and
from a second reading of the plan and the specification, which added one case. This table keeps
each finding with what we did about it and which test or run covers it now. "Not covered yet" means the part is still on ``signoff/pending``.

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
     - Not covered yet: ox_dnand3pc_2, ``benches/dnand_droop.sp`` and the fault
       ``no_precharge_device`` are pending (step 4).
   * - 2
     - Faults that patch only the CDL never reach the uncommitted GDS.
     - major
     - Each fault's ``build`` regenerates its own cell with ``oxcade gen``, and the generator
       routes the nets of the CDL, so the layout follows the patch.
     - Not covered yet: no fault is listed before step 3. ``oxcade gen`` already draws every
       layout from the CDL (``crates/oxcade/tests/gen.rs``).
   * - 3
     - The hold bench finds no crossing, since the off current is a few pA.
     - major
     - The crossing measure goes in the bench's ``may_fail`` and the bench reports 2000 ns as a
       lower bound with the lowest level of Y.
     - Not covered yet (step 4).
   * - 4
     - One swing deck cannot serve rows per cell.
     - major
     - One deck per cell, ``benches/swing_<short>.sp``.
     - Not covered yet: the rows are pending with their cells (steps 3, 4 and 6).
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
     - Not covered yet (step 5).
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
     - The CI time in the README. The 2-core run is pending (``plan:ci:two_cores``).
   * - 12
     - Junctions and wiring use most of the 15 percent delay tolerance.
     - minor
     - The sizing netlist carries the generator's junction areas and 0.5 fF on every net.
     - Partly: ``benches/size_inv_4.py`` sizes ox_inv_4 with both. The delay rows are pending
       (step 2).
   * - 13
     - The decode NAND fails its logic check without a precharge statement.
     - major
     - ``precharge = "!CLK"`` in the cell's configuration.
     - Not covered yet (step 4).
   * - 14
     - A tap distance equal to the 15 um rule breaks latch-up, because taps are placed 2 d
       apart.
     - major
     - d is the largest whole number of sites that keeps every diffusion within the rule,
       counting the tap's width, tested against a hand calculation.
     - Not covered yet (``plan:test:tap_distance``, step 5).
   * - R2.1
     - The decode NAND is modelled as a static gate. When an address bit falls after CLK rises,
       Y has already discharged and cannot rise again until CLK falls, so two word lines are
       high at once. A function symmetric in CLK and data, with no setup, hold or pulse-width
       constraint, hides this from timing and from the logic check.
     - major
     - Not simulated yet, because the cell is not drawn. Its Verilog must hold Y low until CLK
       falls, and its Liberty must carry data setup to CLK rise, hold to CLK fall and the
       least CLK-low width, with no arc from a falling data pin to a rising Y.
     - Not covered yet: ``plan:cell:ox_dnand3pc_2`` and ``plan:bench:dnand_late_address``
       (step 4).
