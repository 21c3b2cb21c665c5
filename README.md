# oxcade

oxcade is a small high-drive standard-cell library for SKY130, built on differential cascode
voltage switch logic (DCVSL) for fast decode and shift paths. Every cell is generated from its
schematic by our Rust generator on a 16-track template (5.44 um high, site `ox16site` of
0.46 um), and is judged by the sign-off command `signoff`.

```
make          # build the generator, every cell's layout views, its Liberty and its datasheet
make test     # Rust tests, Python tests, the generator cases' drawn checks, then signoff run
              # signoff/oxcade.toml, and the open items
make kit-block  # ox_qual built from the kit's cells, through the flow on sky130hd, to build/kit_block
```

## Sign-off

The project needs `signoff`, the machine's sign-off command, on the PATH. `make test` runs
`signoff run signoff/oxcade.toml` whole. Only SIGNOFF PASS on its last line means signed off.
SIGNOFF OPEN means that everything that failed is on the open list `signoff/pending`, which
`make test` prints after the run. The list also names every cell, bench and fault of the library
that is not built yet, so it empties only when the library is complete, and no release is cut
before then.

## Cells

| cell | function | size (um) | state |
|---|---|---|---|
| [ox_inv_4](cells/ox_inv_4/ox_inv_4.rst) | Y = !A | 2.30 x 5.44 | signed-off checks pass; meets its delay target and its drawing row |
| [ox_buf_8](cells/ox_buf_8/ox_buf_8.rst) | X = A | 5.06 x 5.44 | signed-off checks pass; meets its delay target, misses its drawing row (1.22) |
| [ox_dcvsxor2_2](cells/ox_dcvsxor2_2/ox_dcvsxor2_2.rst) | Q = (A & BN) \| (AN & B), QN = (A & B) \| (AN & BN) | 6.90 x 5.44 | signed-off checks and swing rows pass; misses its delay target by 36 percent and its drawing row (1.39) |
| [ox_dcvsmux2_2](cells/ox_dcvsmux2_2/ox_dcvsmux2_2.rst) | Q = (A0 & SN) \| (A1 & S), QN = (A0N & SN) \| (A1N & S) | 6.90 x 5.44 | signed-off checks and swing rows pass, mux_swap is caught; 0.59 times the kit's mux2_2 at tt (0.55 at ss), but misses its delay target by 36 percent and its drawing row (1.38) |
| [ox_tap](cells/ox_tap/ox_tap.rst) | ties the n-well to VPWR and the substrate to VGND | 0.46 x 5.44 | signed-off checks pass |
| [ox_fill_1](cells/ox_fill_1/ox_fill_1.rst) | fills a gap of one site | 0.46 x 5.44 | signed-off checks pass |
| [ox_fill_4](cells/ox_fill_4/ox_fill_4.rst) | fills a gap of four sites | 1.84 x 5.44 | signed-off checks pass |
| [ox_dnand3pc_2](cells/ox_dnand3pc_2/ox_dnand3pc_2.rst) | Y precharged high while CLK is low, cleared once CLK & A & B & C, then low until CLK falls | 4.14 x 5.44 | drawn checks, liberty, delay and slew pass; logic and the setup, hold and pulse-width items of arcs stand on `tool:` rows with our own checks in their place; droop 1.001 VDD at tt and ss (0.827 and 0.788 without MP2, against the 0.97 floor); meets its delay row (1.12) and drawing row (1.12), 12 percent over its 65 ps target |

Each cell's name links its datasheet. "Signed-off checks" are drc, abutment, lvs, pex, lef,
original, rebuilt, logic, liberty and arcs. Every logic cell has the pins VPWR, VGND, VPB
(n-well) and VNB (substrate). ox_tap has only VPWR and VGND, because its wells are tied inside,
and so have the fill cells, whose wells join those of the row.
The cells still to come are listed under `plan:` in `signoff/pending`. ox_dcvsxor2_2 takes the
dual-rail pairs A, AN and B, BN, which must be complementary (`legal = "(A ^ AN) & (B ^ BN)"` in
its configuration). Its Liberty times each output from whichever pin of a pair crosses VDD/2
later. It holds while the two pins of a pair cross VDD/2 at most 50 ps apart, either one first,
with like slews (`stated.pair_skew_ps` in the rule file), and for the pairs that the library
makes: the Q and QN of another DCVSL cell, and an ox_buf_8 with an ox_inv_4 after it, as
`oxcade map` feeds a primary input (rows pair_skew, pair_chain, pair_inverter and pair_input).
Where the two pins' slews differ, as with a slow edge straight on one pin and an inverter from it
making the other, OpenSTA on it is early, by up to 12 percent at tt and 14 percent at ss
(stretch row pair_direct, section Pairs that switch apart).
ox_dcvsmux2_2 takes S, SN, A0, A0N and A1, A1N in the same way. As in the shifter cell of section 2.3.1 of "CMORGEN: A CMOS Regular
Structures Generator", its select pair sits at the foot of both trees, next to VGND, and the data
pairs sit on top, next to the rails, so its datasheet shows the select arcs apart from the data
arcs (`select = ["S"]` in its generator source).

### Sizing

Each logic cell's generator source holds a `[sizing]` table: the target for the worst arc at tt,
its reason, the stated load and slew, and groups of devices whose finger widths are one scale
times a ratio each. `oxcade size <cell>` builds the cell's schematic with every finger as the
generator places it, its drain and source junctions as drawn (0.155 um of diffusion where a side
is shared, 0.28 um where it ends a strip) and 0.5 fF of wire on every net, and bisects the scale
in one ngspice process over 14 steps until the worst arc at the stated point meets the target.
The widths are rounded up to the 5 nm grid, simulated again and printed with every arc and each
input's capacitance. `--write` puts them into the CDL under a header that names the command. A
target that the widest fingers that fit cannot meet is an error that says so, and the CDL is left
as it was.

The sizing netlist reads low against extraction, so a cell sized exactly to its target misses it
once drawn. The table's `allowance` is the extracted worst arc over the sizing netlist's at the
same widths, measured with `python3 benches/delay.py drawing <cell>` on the drawn cell, and the
schematic is sized to the target over it.

| cell | target (ps) | allowance | widths (um per finger, n / p) | sizing netlist (ps) | extracted (ps) |
|---|---|---|---|---|---|
| ox_inv_4 | 66 | 1.15 (67.1 over 58.4) | 2 x 1.53 / 2 x 1.95 | 57.3 | 65.8 |
| ox_buf_8 | 127 | 1.21 (121.3 over 100.6) | first stage 2 x 0.755 / 2 x 1.13, output 4 x 1.3 / 4 x 2.0 (fixed) | 104.9 | 128.2 |
| ox_dcvsxor2_2 | 150 | 1.39 (210.1 over 151.7), not met | trees 1 x 1.94, loads 1.455, inverters 1.26 / 1.205 | 151.7 | 210.1 |
| ox_dcvsmux2_2 | 150 | 1.38 (210.5 over 152.2), not met | trees 1 x 1.905, loads 1.43, inverters 1.24 / 1.185 | 152.2 | 210.5 |
| ox_dnand3pc_2 | 65, evaluate arcs | 1.12 (72.7 over 64.9), not met | stack 1 x 1.885, precharge 0.84 (fixed) | 64.9 | 72.7 |

The widths of ox_inv_4 and ox_buf_8 come from `oxcade size <cell> --write`, and the delays from
the drawing bench of `signoff run` (whose extracted figures equal those of its delay bench), on
the commit "Compact DCVSL drawing: tall tree fingers, placement by internal
wire, wide supply links, and a drawing row per logic cell"; those of the xor and the mux are from
the same bench in `signoff run` at 82a5cf2, after their output inverters' pfets were widened from
0.815 and 0.80 um so that Q and QN rise nearly as sharply as they fall (section Pairs that switch
apart). ox_buf_8's output stage keeps the
device widths of sky130_fd_sc_hd__buf_8 and only its first stage is sized, because a `_8` cell
must drive as hard as the kit's. The xor's trees are now single 1.94 um fingers, the same total
width as the two 0.97 um fingers that the sizing loop gave at an allowance of 1. Sizing it to
150 ps over its measured allowance would ask 108 ps of the sizing netlist, which no widths within
the template give, so its widths stay and its target row stays on `signoff/pending`. The mux is in the same place:
`oxcade size ox_dcvsmux2_2 --write` at an allowance of 1 gave its widths (149.9 ps on the sizing
netlist, with the A1 pair at 3.36 fF of its 3.41 fF bound), and at its measured allowance of 1.38
the widest fingers that fit gave 146.1 ps, with the earlier output pfets, against the 108.7 ps it
would need. In both cells the output inverters' pfets were then set wider than sizing gave, in
the CDL and in the generator source's group ratio.

A target may cover only some of a cell's arcs, named in `covers` as "A rising to Y falling" and
read with the pins they name. The decode NAND's target covers its evaluate arcs, CLK and each
address rising to Y falling. Its precharge arc (CLK falling to Y rising, 129 ps at tt) would
otherwise set the width of a stack that does not drive it and fail the delay row at twice the
target, so `oxcade size`, the delay row and the kit ratio take the worst covered arc, and the
precharge arc and the least CLK-low width are figures of their own on the datasheet. `oxcade size
ox_dnand3pc_2 --write` at an allowance of 1 gave 1.885 um stack fingers (64.9 ps on the sizing
netlist for CLK rising to Y falling). Sizing to 65 ps over the measured allowance of 1.12 asks 58.0
ps, and the widest fingers that fit give 62.2 ps, so the widths stay as the xor's did. The addresses
load 3.0 to 3.3 fF at tt, within twice the kit nand3_2's 4.3 to 4.5 fF. Its figures are from the
drawing bench of `signoff run` on the commit "Views characterised again with ox_dnand3pc_2 as a latch".

The first widths of ox_buf_8 and ox_dcvsxor2_2 came from a bench that timed candidate widths and
the nearest kit cell's schematic in one deck at tt, on the commit "ox_buf_8 and ox_dcvsxor2_2 drawn
from a first schematic sizing"; `benches/delay.py` has since taken over its arcs. It gave the
kit's xor2_2 schematic 152.8 ps, against 153 ps in the design probe's deck, and it showed the B
pair at the foot of the trees to be the slow one, as the probe had.

### ox_inv_4 against the kit

The table compares ox_inv_4 with sky130_fd_sc_hd__inv_4 on the netlists that `signoff extract`
writes, with `benches/size_inv_4.py --extracted build/extracted --corner tt` (and `--corner ss`)
on the same commit. Energy is drawn from VPWR over one output rise and fall, less the 20 fF load's
C VDD^2. Note that the kit cell is extracted with capacitance only, while ox_inv_4 carries its
wiring and contact resistance too.

| corner | cell | area (um^2) | tphl (ps) | tplh (ps) | fall (ps) | rise (ps) | C(A) (fF) | energy (fJ) | leakage A=0 / A=1 (nA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | sky130_fd_sc_hd__inv_4 | 6.26 | 42.45 | 74.13 | 28.23 | 63.33 | 9.60 | 19.5 | 0.008 / 0.013 |
| tt | ox_inv_4 (2 x 1.53 lvt, 2 x 1.95) | 12.51 | 35.69 | 65.79 | 26.98 | 57.43 | 10.05 | 18.5 | 0.022 / 0.735 |
| ss | sky130_fd_sc_hd__inv_4 | 6.26 | 57.26 | 96.61 | 39.77 | 87.02 | 9.40 | 16.8 | 0.019 / 0.010 |
| ss | ox_inv_4 | 12.51 | 46.79 | 78.68 | 32.04 | 71.55 | 9.90 | 15.8 | 0.120 / 3.89 |

ox_inv_4 is 11 to 19 percent faster than the kit cell, with faster edges and less energy, 5
percent more input capacitance, and twice the area of the 2.72 um kit row. With A high it leaks about
55 times as much, because its pull-up is the standard-threshold pfet_01v8 where the kit cell uses
a high-threshold device.

The bench sizes nothing, because `oxcade size` is the library's sizing. Without `--extracted` it
times the sizing netlist that `oxcade size ox_inv_4 --schematic` writes (the CDL's widths with the
generator's junctions) beside the kit cell's schematic from the kit's SPICE library. At tt that
gives 29.75 and 57.33 ps for ox_inv_4 against 40.40 and 69.81 ps for the kit cell. The load, slew
and kit cell come from the generator source and the corners from the locked limits file, as in the
delay bench.

## Output swing

A DCVSL cell can lose its outputs' swing or complement in ways that a delay bench never sees,
such as a weak load that leaves a rail halfway or a rail that floats once its tree lets go.
`benches/swing_xor2.sp` checks ox_dcvsxor2_2 for this. It drives the cell from ideal sources
with 10 fF on Q and QN and walks (A, B) through 00 01 00 10 00 11 01 10 01 11 10 11 00, one
5 ns slot each. That walk makes each of the twelve changes between the four states once, so
every pair rises and falls alone from every state and both pairs change together in all four
ways. The two pins of a pair ramp in opposite directions over the same 50 ps. Q and QN are
read 100 ps before each slot ends, the first slot included.

| figure | what it is |
|---|---|
| high_frac | lowest level, over all slots, of the output that A ^ B says is high, over VDD |
| low_frac | highest level of the output that A ^ B says is low, over VDD |
| complement | 1 when Q and QN lie on opposite sides of VDD/2 in every slot, else 0 |

The levels are taken against A ^ B rather than against each other, so an output of the wrong
sense shows in the fractions even while Q and QN stay opposite. A measure that fails is not
counted, and the deck then stops with exit code 1 before printing any figure. The bounds are the
locked rows xor2_swing_high, xor2_swing_low and xor2_complement. The drawn cell meets them with
a wide margin:

| netlist | corner | high_frac | low_frac | complement |
|---|---|---|---|---|
| extracted | tt | 1.000000 | 3.4e-7 | 1 |
| extracted | ss | 0.999999 | 1.6e-6 | 1 |
| schematic | tt | 1.000000 | 1.6e-7 | 1 |
| schematic | ss | 1.000000 | 8.9e-7 | 1 |

The fault `tests/faults/cut_gate.patch` moves the gate of MP1, the load of rail R1, from R2 to
VPWR. R1 then has no pull-up and floats low after the first time a tree pulls it down, so Q
sticks high (R1 peaked at 0.34 V at tt after that). In a copy with the patch, regenerated with
`target/release/oxcade gen ox_dcvsxor2_2` and extracted, lvs passes and the bench misses two
rows:

| netlist | corner | high_frac | low_frac | complement |
|---|---|---|---|---|
| extracted | tt | 0.99875 | 0.99998 | 0 |
| extracted | ss | 0.99863 | 0.99998 | 0 |
| schematic | tt | 0.99999 | 1.00000 | 0 |
| schematic | ss | 0.99989 | 1.00000 | 0 |

`benches/swing_mux2.sp` does the same for ox_dcvsmux2_2 with (A0, A1, S) over 36 slots: a closed
walk of 24 changes in which every pair rises and falls alone from every one of the 8 states, then
11 slots in which all three pairs change at once from each state. The levels are read against
S ? A1 : A0, with the locked rows mux2_swing_high, mux2_swing_low and mux2_complement. The fault
`tests/faults/mux_swap.patch` exchanges S with A0 and SN with A0N on the devices, keeping the
pin names, so the cell computes A0 ? A1 : S. Both from `signoff sim signoff/oxcade.toml swing_mux2`
on the commit that adds the mux, the patched copy regenerated and extracted as its fault build does:

| netlist | corner | high_frac | low_frac | complement |
|---|---|---|---|---|
| extracted | tt | 1.000000 | 1.5e-7 | 1 |
| extracted | ss | 1.000000 | 1.1e-6 | 1 |
| extracted, mux_swap | tt | 9.2e-8 | 1.000000 | 1 |
| extracted, mux_swap | ss | 9.9e-7 | 1.000000 | 1 |

With the swap the outputs stay complementary, so only the levels read against the function show
it, and the logic check fails the patched cell.

The fault is listed under `[[fault]]` for the logic check, which simulates the patched cell
against its Verilog and Liberty function and fails it. The build of the fault copy regenerates and
extracts only that cell, with the `target/release/oxcade` that the copy already holds.

## Decode NAND

ox_dnand3pc_2 is the footed dynamic NAND of the decoder. MP1 precharges Y while CLK is low, and
once CLK rises the stack MN1 (A, drain on Y), MN2 (B) and MN3 (C) discharges Y through the foot
MN4. MP2 precharges N1, the node between MN1 and MN2, so that Y shares less charge with the
stack when A and B rise in an evaluate that C blocks. The cell has no keeper. It holds Y through
a 1 us evaluate at tt and ss, and fails to at 100 C with fast devices (ff, fs and sf). Y floats high
through a blocked evaluate and, once discharged, floats low until CLK falls, so the addresses
must change only while CLK is low. Its configuration carries `precharge = "!CLK"`.

| device | drain, gate, source | width (um) |
|---|---|---|
| MN1 | Y, A, N1 | 1.885 |
| MN2 | N1, B, N2 | 1.885 |
| MN3 | N2, C, N3 | 1.885 |
| MN4 | N3, CLK, VGND | 1.885 |
| MP1 | Y, CLK, VPWR | 0.84 |
| MP2 | N1, CLK, VPWR | 0.84 |

The stack is sized on the evaluate arcs (see Sizing), and the precharge pfets keep their first
widths. The cell is 4.14 by 5.44 um.

### The cell as a latch

The Liberty and the Verilog model give the cell as what it is, a latch cleared by the stack and
preset by the precharge, with Y its state:

```
latch ("IQ", "IQN") {
    clear : "CLK & A & B & C";
    preset : "!CLK";
}
```

| timing group | tables | what is measured |
|---|---|---|
| CLK to Y, `clear` | cell_fall, fall_transition, fall_power | CLK rising with A, B and C high |
| A, B and C to Y, `clear` | the same | the address rising 200 ps after CLK has risen, the others high |
| CLK to Y, `preset` | cell_rise, rise_transition, rise_power | CLK falling from the slowest start at each point: Y as the evaluate left it, or after one address fell late |
| A, B and C, `setup_rising` and `hold_rising` to CLK | fall_constraint over both slews (0.01, 0.05, 0.25 and 1.5 ns) | a falling address: the latest fall before the CLK rise that leaves Y at 0.9 VDD or above, and the earliest after it that leaves Y at 0.1 VDD or below, through a 1 us evaluate |
| CLK, `min_pulse_width` | fall_constraint, one value at 50 ps | the shortest CLK-low time that precharges Y to 0.9 VDD from the slowest discharged start |

No arc leads from a falling address to a rising Y. An address that falls inside its aperture,
between setup and hold, leaves Y neither high nor low. One that falls after it leaves Y low until
CLK falls, so a late address shows in timing as a hold violation and in the Verilog model as two
word lines high. The model sets Y while CLK is low, clears it once CLK, A, B and C are high, and
holds it otherwise. Its `$setuphold` and `$width` checks take the tt Liberty's values at 50 ps,
and a violation makes Y unknown. An address that still stands high at the CLK fall lets MP2 help
charge Y through MN1, so a late fall can make the precharge slower. At the stated point A fallen
late is the slowest start at tt (129.2 ps, against 121.6 ps with every address high), and at 1 fF
and 25 ps the evaluate as it was (71.4 ps, against 46.2 ps with A fallen).

Each constraint is found by bisection in the ngspice process of the second pass. The bound that
must work is tried first, then the one that must fail, then 10 halvings, so the resolution is the
span over 1024 (0.8 ps at 50 ps slews, 11 ps at 1.5 ns). The evaluate runs 1 us after the edges,
because near its setup at ss the stack goes on sharing charge with Y for hundreds of ns. At ss, C
falling 70 ps after CLK (250 ps slew) leaves Y at 0.985 VDD after 2.7 ns, 0.925 VDD after 100 ns
and 0.908 VDD after 1 us. The evaluate takes steps of up to 2 ns at a truncation tolerance of 1,
which keeps the hold within 1 percent of a run at 0.5 ps steps. `oxcade char ox_dnand3pc_2` takes
about 80 s at each corner, most of it in the 97 bisections.

| figure at the stated point (ps) | tt | ss |
|---|---|---|
| CLK rising to Y falling | 72.67 | 114.53 |
| A, B, C rising to Y falling | 46.99, 62.51, 68.81 | 67.99, 95.97, 107.80 |
| CLK falling to Y rising (precharge) | 129.21 | 163.44 |
| setup of A, B, C falling to CLK rising | -53.91, -42.84, -32.88 | -83.79, -64.97, -50.59 |
| hold of A, B, C falling to CLK rising | 120.04, 121.70, 123.36 | 203.87, 230.44, 227.12 |
| least CLK-low time | 257.49 | 321.29 |

These are the committed Liberty's values, from `oxcade char` on the commit "A setup must leave Y
high, and a hold leave it low, through a 1 us evaluate". A negative setup lets the address fall
that long after the CLK rise.

`signoff run` passes the NAND's liberty check and simulates every arc, setup, hold and pulse
width in its arcs check, whose delay and slew items pass. Its own definitions of a setup, a hold
and a pulse width differ from the cell's, and its logic walk moves an address down while CLK is
high, so those items stand on `signoff/pending` under `tool:` rows that quote what it reported.
Its hold and pulse-width tests take the cell as working where Y is left at 0.50 VDD or precharged
to 0.75 VDD, and its setup test fails a dip of Y to 0.915 VDD. `crates/oxchar/tests/aperture.rs`,
`tests/python/test_dnand_second_simulation.py` and our logic bench stand in.

OpenSTA 3.1.0 reads the latch, but `report_power` ends in a segmentation fault once it has to
carry input activity through it, as it does with `set_power_activity -input`, because the latch
has a clear and a preset and no enable. With `set_power_activity -global` it reports. The same
library without the NAND reports as before, so `tests/python/test_sta_power.py` fails on both
libraries, a listed miss until the power flow can take such a latch.

### Benches

`benches/dnand_logic.sp` checks the function with our own walk, in which the addresses change only
while CLK is low. Each bench drives the extracted cell from ideal 50 ps ramps, with one ox_inv_4
input on Y.

| bench | stimulus | figures |
|---|---|---|
| `dnand_droop` | an evaluate with A, B and C high, a precharge with all three low (they fall with CLK), then an evaluate in which A and B rise 100 ps after CLK while C stays low | `y_min_frac`, the lowest level of Y over 1 us of that evaluate, over VDD |
| `dnand_hold` | A and B high and C low through precharge and a 2000 ns evaluate | `hold_ns`, the time from CLK rising to Y falling below 0.8 VDD (2000 when it never crosses), and `y_min_frac`, the lowest level of Y after the CLK edge |
| `dnand_late_address` | A, B and C high, A falls `address_late` after CLK, between the edges' midpoints; in a second cell AE falls `aperture_late` after CLK | `y_max_frac_until_clk_falls`, the highest level of Y from the A fall to the CLK fall, and `y_aperture_frac`, the second cell's Y just before CLK falls |
| `dnand_logic` | ten 4 ns cycles with A B C = 000 001 010 011 100 101 110 111 110 111, the addresses changing 0.5 ns into each 2 ns precharge | `mismatches`, the samples of Y on the wrong side of VDD/2 100 ps before each CLK edge (high after precharge, !(A & B & C) after evaluate), with `high_frac` and `low_frac`, the worst levels |

`benches/late_address.py` runs the late-address deck at each corner. It sets `address_late` to
100 ps, or to the corner's Liberty hold of A plus 20 ps where that is later, and `aperture_late` to
the middle of the aperture between the Liberty setup and hold, both read at the deck's 30 ps slews.
It prints the two times with the deck's figures. The crossing measure of the hold bench is in its
`may_fail` list, because the off current of the stack is a few pA and Y is not expected to cross.
A measure that fails elsewhere, a run that ends before its window and, in the droop bench, a first
evaluate that leaves Y above 0.1 VDD stop the deck with exit code 1 before it prints any figure.
The rows `dnand_droop` and `dnand_hold` are locked, and `dnand_late_address` (Y within 0.1 VDD of
VGND) and `dnand_logic` (no mismatch) are our own. The figures are from `signoff run
signoff/oxcade.toml` on the commit "Views characterised again with ox_dnand3pc_2 as a latch".

| figure | tt | ss | row |
|---|---|---|---|
| `dnand_droop.y_min_frac` | 1.001 | 1.001 | at least 0.97, met |
| `dnand_hold.hold_ns` | 2000 | 2000 | at least 1000, met |
| `dnand_hold.y_min_frac` | 1.045 | 1.013 | |
| `dnand_late_address.address_late_ps` | 132.2 | 214.6 | |
| `dnand_late_address.y_max_frac_until_clk_falls` | 0.069 | 0.040 | from -0.1 to 0.1, met |
| `dnand_late_address.aperture_late_ps` | 78.9 | 132.3 | |
| `dnand_late_address.y_aperture_frac` | 0.437 | 0.392 | |
| `dnand_logic.mismatches` | 0 | 0 | at most 0, met |
| `dnand_logic.high_frac`, `low_frac` | 0.99997, 3.9e-7 | 0.99995, 4.2e-6 | |

The droop figure is a level rather than a droop. The rising gates of A and B couple Y above VDD,
so its lowest level in that evaluate is the precharged one at the CLK edge. At both corners the
hold plus 20 ps is later than 100 ps, so the late-address deck takes it. At the first widths, with
A falling 100 ps after CLK, Y was still discharging and the row was missed (0.366 at tt, 0.715 at
ss).

The fault `tests/faults/no_precharge_device.patch` removes MP2. N1 then keeps what the last
evaluate left on it, and Y shares its charge with N1 and N2. The fault run of `signoff`, which
regenerates and extracts the patched cell, passes lvs and gives a `y_min_frac` of 0.827 at tt and
0.788 at ss, so the droop row fails. The fault is listed under `[[fault]]` for `spec:dnand_droop`.

## Characterisation

`oxcade char <cell> --corner tt|ss` characterises the netlist that `signoff extract` writes to
`build/extracted/<cell>.spice`, with the kit's combined models, in one ngspice process with one
thread in `build/char/<corner>/<cell>/`. The process loads the models once and loops over the
points with `alterparam` and `reset`. `oxcade lib` gathers the cells of a corner into
`build/lib/oxcade__tt_025C_1v80.lib` or `build/lib/oxcade__ss_100C_1v60.lib`, and at tt `oxcade char`
also writes the Verilog model `build/verilog/<cell>.v`. `make views` copies these to `lib/` and
to each cell's folder, where they are committed, and `signoff`'s rebuilt check compares them with
the ones just built.

The corners (name, process, supply and temperature) are read from the `[[corner]]` tables of
`signoff/oxcade.limits.toml`, and the library's name is made from them as the kit names its own.
`oxcade lib` reads each cell's file with the same Liberty reader as the datasheet before it
gathers it. A file that does not parse, holds no cell group of that name, or lacks any of the
tables that `oxcade char` writes for an arc (`cell_rise`, `rise_transition`, `cell_fall`,
`fall_transition`, and `rise_power` and `fall_power` in its `internal_power`, or for the timing
from the other pin of a pair in that of the arc whose tables it repeats) as a whole 7 by 7 grid of
numbers stops the run with its path, and the library is then left as it was.

The arcs come from the function in the generator source and its `pairs` (the dual-rail inputs).
A group of inputs (a pin, or a pin with its complement) is switched while the others are held in
each legal state. An output that follows the group's first pin makes a positive arc of that pin,
and one that opposes it a positive arc of the complement where there is one, else a negative arc
of the pin. The xor therefore has eight positive arcs, each with a `when` (A to Q when BN, AN to Q
when B, and so on). A DCVSL output waits for both pins of its pair, so the Liberty and the Verilog
also time each arc from the pair's other pin, with the opposite sense and the same tables (AN to Q
when BN, negative), and OpenSTA then takes whichever pin arrives later. The timing group of that
other pin has no `internal_power` of its own, because the pair's energy is counted once, on the
arc. The Liberty writes each output's function on both rails, every pin of a pair true only while
its complement is low (`(A & !AN & BN & !B) | (AN & !A & B & !BN)` for the xor's Q). That is the
same function on complementary pairs, and it keeps OpenSTA from dropping the other pin's arc where
case analysis holds the other pairs, as it does for a pin that the one-rail function ignores.
Where an arc has several side states, the slowest at the stated load is found
for every input slew, separately for the rising and the falling table, and the loads are swept
in that state. No static cell drawn so far has such an arc.

A cell whose generator source names a `precharge` is characterised as the latch of section Decode
NAND. Its clear arcs come from the inverse of its function, with the clock rising from a precharge
or an address rising once the clock has risen, and its preset arc from every discharged start,
the slowest taken at every slew and load. Each edge runs from the DC operating point of its
starting levels, as above, and the constraints are bisected in the second pass.

| item | value |
|---|---|
| input | a straight ramp, both pins of a pair switching together in opposite directions |
| delay, slew | 50 percent, 20 to 80 percent |
| input slews (ns) | 0.01, 0.025, 0.05, 0.1, 0.25, 0.6, 1.5 (`max_transition`) |
| loads | 0.1, 0.25, 0.5, 1, 2, 4 and 8 times 5 fF per drive unit (the last is `max_capacitance`) |
| time step | at most the window over 1000, where a window is the ramp plus 1 ns plus 50 ps per fF of load per drive unit |
| transients | two for each point, the group rising from its low state and falling from its high state, each one window long and started from the DC operating point |
| other outputs | carry the same load, and are measured in the same transient |
| internal energy | from the supply over each edge's window, less the C VDD^2 of each load it charges and the leakage of the state |
| capacitance | the largest charge a pin draws on its rising edge at the stated point, over VDD |
| leakage | the supply current at each legal input state |

A point whose measure is missing or garbled, or whose output has not settled within 5 percent of
its rail by the end of the window, stops the run with an error that names the cell, corner,
switching group, outputs and point. Loading both outputs of the xor together moved its tables by at most
1.3 percent against a run that loaded only the measured output, and halved the run.

Each edge starts from rest because the inner nodes of a DCVSL tree float while their path is off.
In ox_dcvsxor2_2 with B low, NB is cut from ground, and while A is high it charges from R2 through
MN3, first to about 1.05 V and then slowly by leakage to its DC level of 1.36 V at ss. When A falls,
MN2 shares that charge with R1, so the A to Q falling arc is faster the longer A was high. At ss,
50 ps and 10 fF, with A falling a given time after it rose:

| rest | NB when A falls (V) | A to Q falling (ps) |
|---|---|---|
| one window, 1.33 ns (the earlier two-edge transient) | 1.05 | 194.6 |
| 20 ns | 1.18 | 189.4 |
| 100 ns | 1.25 | 186.7 |
| 1 us | 1.33 | 183.6 |
| 10 us | 1.36 | 182.7 |
| DC operating point (the deck) | 1.36 | 182.7 |

The rests of 100 ns and longer ran with a 20 ps step, which moves the figure by less than 0.1 ps.
The operating point is the limit of a long rest and costs no simulated time, so ngspice starts each
`tran` from it (there is no `uic`). Note that the tables are then those of a cell at rest, and a xor
that toggles every few nanoseconds is slower than they say, on this arc by 12 ps at ss. The falling
transient alters the group's PWL vectors in place instead of a second `reset`, because a reset
reads the models again and cost about a tenth of the run. With that, the two transients of a point
take about as long as the one two-edge transient did.

The Verilog models keep their supply ports under `USE_POWER_PINS`, as the kit's do, and carry a
`specify` path for every arc whose delays are the tt tables' values at the stated load and slew.

| cell (stated load) | corner | worst arc (ps) | C per input (fF) | leakage (nW) |
|---|---|---|---|---|
| ox_inv_4 (20 fF) | tt | 66.8 (A falling, Y rising) | A 9.50 | 0.67 |
| ox_inv_4 | ss | 80.1 | A 9.35 | 3.17 |
| ox_buf_8 (40 fF) | tt | 122.9 (A falling) | A 5.79 | 1.92 |
| ox_buf_8 | ss | 160.1 | A 5.71 | 9.30 |
| ox_dcvsxor2_2 (10 fF) | tt | 254.3 (B falling with AN high, Q falling) | A 5.49, AN 5.41, B 3.27, BN 3.05 | 1.01 |
| ox_dcvsxor2_2 | ss | 372.2 | A 5.44, AN 5.35, B 3.18, BN 2.96 | 5.35 |

These are the committed Liberty's values, from the run of the commit "Cells resized and
characterised again; sheets built; the xor's delay row with its figure". ox_inv_4's stated delays
agree with `benches/size_inv_4.py --extracted` within 0.01 ps, and its capacitance, leakage and
energy within 2 percent, which a test checks.

ox_dcvsxor2_2 is far slower drawn than on paper. Before it was resized, the same characteriser run
on its CDL gave a worst arc of 127.7 ps and output slews of 26 ps falling and 104 ps rising,
against 251.0, 42 and 150 ps extracted (commit "Characterisation in the build ..."). Taking the
extracted netlist apart at that commit, with every wire resistor shorted the arc A to Q fell from
164.7 to 138.0 ps (rising) and from 165.1 to 133.5 ps (falling), and with the wire capacitors
removed to 142.8 and 123.1 ps, so wire resistance, wire capacitance and the drawn junctions each
cost about a fifth. On the resized cell (commit "Cells resized and characterised again ..."),
`benches/delay.py target ox_dcvsxor2_2 --extracted` on copies of the extracted netlist with one
kind of parasitic taken out gave these worst arcs:

| taken out | worst arc at tt (ps) |
|---|---|
| nothing | 254.6 |
| wire capacitance of R1 and R2 | 196.5 |
| wire resistance of VGND and VPWR | 212.4 |
| wire resistance of R1 and R2 | 240.6 |
| wire resistance of NB and NBN | 249.3 |
| wire capacitance of the inputs | 249.4 |
| wire resistance of the inputs or the outputs | 253.4, 254.0 |

The rails R1 and R2 cross the 9.66 um cell and reach the trees, loads and inverters through
about 600 ohm each, and the feet of the trees reach VGND through about 225 ohm, half of it in the
0.17 um li1 that links each supply column to its rail. Shorter rails and wider supply li1 are
where the drawn xor must gain. Its layout, and not
only its widths, must change to meet a target near 150 ps, which the pending row of its delay
target records.

### Pairs that switch apart

`benches/pair_skew.py` (bench pair_skew) checks the views where the two pins of a pair do not
switch together or arrive with unlike slews. Each output edge is timed in ngspice on the
extracted netlists, and by OpenSTA on the same netlist with the corner's committed Liberty, the
held pairs set by case analysis at the stated 50 ps slew and the input slew set to the simulated
one. 10 fF is on the last Q and QN, and OpenSTA takes the later of its paths from the two pins.
The bench has five parts, for ox_dcvsxor2_2 and ox_dcvsmux2_2:

- inverter: each pair fed as `oxcade map` feeds a primary input, timed from the pin. An ox_buf_8
  driven by a 50 ps ramp drives one pin, and an ox_inv_4 from that net drives the other. The port
  is put on either pin and switched both ways, with the other pairs in every state.
- input: the same structure timed from the port before the ox_buf_8, which is driven by straight
  ramps of 50, 100, 150 and 250 ps or by sky130_fd_sc_hd__buf_2 from a 50 ps ramp, in the states
  of the other pairs that move an output.
- direct: as input, but with the port straight on the pin and no ox_buf_8, as a netlist built by
  hand may feed a pair.
- skew: two straight 50 ps ramps, either one `stated.pair_skew_ps` (50 ps) after the other. OpenSTA
  gets the late pin's lag as an input delay.
- chain: four cells of one kind, each reading the Q and QN of the one before on one pair (A and B
  of the xor, A0, A1 and S of the mux). The first pair comes from two 50 ps ramps together, and
  the other pairs of every stage are held alike, in each state that carries the edge.

| row | figure | limit | tt | ss |
|---|---|---|---|---|
| pair_inverter | largest ratio of ngspice to OpenSTA delay, inverter part | 1.05 | 1.037 | 1.045 |
| pair_input | the same, input part | 1.05 | 1.030 | 1.025 |
| pair_direct | the same, direct part (stretch: printed, gates nothing) | 1.05 | 1.120 | 1.140 |
| pair_skew | the same, skew part | 1.05 | 1.031 | 1.016 |
| pair_chain | the same, chain part | 1.05 | 0.935 | 0.954 |
| pair_held | furthest move of an output that the function holds, inverter and skew parts, as a share of VDD | 0.1 | 0.014 | 0.009 |

The figures are from the benches that `signoff run signoff/oxcade.toml` ran at 82a5cf2, whose
bench, netlists and Liberty are those of the commit "DCVSL outputs that rise about as sharply as
they fall, and an ox_buf_8 on every primary input that feeds a pair"; figures of one edge or one
cell come from the `pair_skew.csv` of that run. Every table of a DCVSL arc is measured with both pins of its pair ramping together at one
slew, while the cell's delay depends on how the two edges overlap. Where one pin rises slowly and
the other falls sharply a little later, the falling pin's tree holds the other rail until it lets
go, and the cell is slower than the table of either pin. The direct part shows this. Its worst
edge is ox_dcvsxor2_2 with the port on A from the kit's buffer (about 100 ps at A), A rising and
B low, where QN falls 176.7 ps after the port in ngspice and 157.7 ps in OpenSTA; the mux's worst
is 1.055 at tt and 1.061 at ss, the figures of its datasheet. The library
therefore keeps its own pairs' slews alike, in two ways:

- The output inverters' pfets are 1.205 um in the xor and 1.185 um in the mux (ratio 1.24 and
  0.62 of their generator sources), so that Q and QN rise nearly as sharply as they fall: 59 to
  70 ps against 31 ps at the stated point in the tt Liberty. With the earlier 0.815 and 0.800 um
  pfets the rising rail took about 90 ps and the chain part gave 1.067 at tt, on the commit
  "Pair-skew bench: primary inputs from slow ports, and chains of dual-rail cells". The wider pfets
  load the internal rails and cost the xor's worst arc 2.8 percent and the mux's 3.0 percent
  (rows xor2_delay_target and mux2_delay_target).
- `oxcade map` puts an ox_buf_8 on every primary input that feeds a pair, and the ox_inv_4 for
  the complement on the buffer's output (section Dual-rail mapper). On that commit the mapper
  drove the pin straight from the port, and the input part, which was then what the direct part
  is now, gave 1.125 at tt.

On chains OpenSTA is late rather than early: the chain part's least ratio is 0.576 at tt and
0.563 at ss, on four muxes on A0, because a stage fed by the Q and QN of another DCVSL cell is
faster than the tables of ramps that move together: OpenSTA gives that chain 1.78 times its
simulated delay at ss (1029.4 against 579.7 ps). Every edge of the xor moves both outputs, so the
outputs that hold are the mux's, where the select pair switches between equal data or where a
data pair switches that the select pair shuts off. The two tree devices of such a data pair join
R1 to R2 while both of its pins are high. The figure is a plain ratio, so the bench refuses an
OpenSTA delay under 40 ps, where the rule's 2 ps would be the looser bound.

## Delay

`benches/delay.py` times every arc of a logic cell at its stated point and keeps the slowest.
The stated point is 5 fF on every output for each unit of the generator source's `drive`, at the
`slew_ps` of its `[sizing]` table (50 ps), and the same table gives `target_ps`. The source's `kit`
names the nearest kit cell. The script has three
kinds, and each logic cell has a `[[bench]]` of each kind in `signoff/oxcade.toml`, which
`signoff` runs through `command` on the extracted netlists.

| bench | what the deck holds | figures |
|---|---|---|
| `delay_inv_4`, `delay_buf_8`, `delay_xor2`, `delay_mux2`, `delay_dnand3` | our extracted cell | `worst_ps`, `target_ps`, `ratio` (worst over target) |
| `kit_inv_4`, `kit_buf_8`, `kit_xor2`, `kit_mux2`, `kit_dnand3` | our extracted cell and the nearest kit cell's, on the same stimulus and loads | `ox_ps`, `kit_ps`, `ratio` (ours over the kit cell's) |
| `drawing_inv_4`, `drawing_buf_8`, `drawing_xor2`, `drawing_mux2`, `drawing_dnand3` | our extracted cell and its sizing netlist at the CDL's widths, which `oxcade size <cell> --schematic` writes | `extracted_ps`, `schematic_ps`, `ratio` (extracted over schematic) |

The inputs are straight ramps, as in characterisation, and the two pins of a dual-rail pair
ramp together in opposite directions. Starting from all inputs low, the inputs walk so that
every input (or pair) switches both ways once from every state of the others, which is 2
changes for ox_inv_4 and 8 for the xor, one 2 ns slot each. A delay runs from the input's 50
percent point to the output's, and every output must lie within 5 percent of its rail 10 ps
before its slot ends. Every output carries the stated load, so the kit xor's X gets the same
10 fF as our Q and QN. The kit cell's outputs and their functions are read from its output pins
in the kit's tt Liberty, so the bench holds no fact of the kit. Where the generator source
names the arcs that its target covers, the worst is taken over those alone.

A precharged cell is timed on the evaluate arcs that its target covers, each in a transient of
its own from the DC operating point of its starting levels, as in characterisation: CLK low with
the addresses set, CLK rising 200 ps in, and in an address arc that address rising 200 ps after
CLK has risen. Y must stand within 5 percent of VDD before the edge and of VGND at the end. The
kit's nand3_2 has no clock, so its side of the kit bench takes every arc in which an input rising
makes its output fall, on its own sources at the same point, and the kit ratio compares the two
evaluate delays.

Under `signoff` the script includes `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, works in
`$SIGNOFF_DIR` and takes the supply from `SIGNOFF_VDD`. A kit bench lists the kit cell in its
`cell` key next to ours, so `signoff` extracts that cell too (with capacitance only) and hands
both over in one netlist. Run outside `signoff`, `--extracted build/extracted --corner tt` (or `ss`) includes
the kit's models at that corner of the locked limits file and `build/extracted/<cell>.spice` instead, and `make` extracts the three kit
cells there for that reason. A missing, garbled or non-positive measure, an output that has not
settled, a missing netlist or subcircuit and a failed ngspice all stop the script with exit code
1 before it prints any figure. `--arcs` prints every arc.

The row `<cell>_delay_target` (for example `inv_4_delay_target`) bounds the target ratio between
0.85 and 1.15 at tt only, because each target was set against the kit's tt Liberty. Because the
allowance pulls every extracted delay back onto its target, that row cannot see a drawing that
loses speed, so the row `<cell>_drawing` bounds the extracted worst arc over the sizing netlist's
at the committed widths at 1.15, at tt. The row `<cell>_kit_ratio` is a stretch row that prints
the kit ratio at tt and ss and gates nothing. The figures below are from `signoff run
signoff/oxcade.toml` on the commit "Compact DCVSL drawing: tall tree fingers, placement by
internal wire, wide supply links, and a drawing row per logic cell", and those of the xor and the
mux from `signoff run` at 82a5cf2, with their wider output pfets.

| cell | target (ps) | worst arc at tt (ps) | target ratio | drawing ratio | rows |
|---|---|---|---|---|---|
| ox_inv_4 | 66 | 65.8 (A falling, Y rising) | 0.997 | 1.148 | both met |
| ox_buf_8 | 127 | 128.2 (A falling, X falling) | 1.009 | 1.222 | drawing missed, on `signoff/pending` |
| ox_dcvsxor2_2 | 150 | 210.2 (B rising, Q falling) | 1.401 | 1.385 | both missed, on `signoff/pending` |
| ox_dcvsmux2_2 | 150 | 210.5 (S falling, Q falling) | 1.404 | 1.382 | both missed, on `signoff/pending` |
| ox_dnand3pc_2 | 65 | 72.7 (CLK rising, Y falling) | 1.118 | 1.119 | both met |

| cell | kit cell | ratio at tt | ratio at ss |
|---|---|---|---|
| ox_inv_4 | sky130_fd_sc_hd__inv_4 | 0.888 | 0.812 |
| ox_buf_8 | sky130_fd_sc_hd__buf_8 | 0.963 | 0.893 |
| ox_dcvsxor2_2 | sky130_fd_sc_hd__xor2_2 | 1.177 | 1.204 |
| ox_dcvsmux2_2 | sky130_fd_sc_hd__mux2_2 | 0.605 | 0.563 |
| ox_dnand3pc_2 | sky130_fd_sc_hd__nand3_2 | 0.801 | 0.764 |

The decode NAND's figures are from the run of the commit "Views characterised again with ox_dnand3pc_2 as a latch". Its
worst evaluate arc lies 12 percent over its target and within the row. The kit cell's worst falling
arc in the same deck is 90.7 ps at tt and 149.9 ps at ss.

Every kind also prints, on stderr, the wire capacitance of each net of each extracted cell in its
deck: the sum of the capacitors of Magic's netlist that touch the net, a capacitor between two
nets counting on both. `tests/python/test_delay.py` holds the figure of net A of ox_inv_4 (all
its poly and one piece of li1) within 25 percent of a hand calculation from the drawn shapes at
the kit's field capacitance per area and per edge. The xor's internal nets before and after the
compact drawing, beside the kit's xor2_2 (whose internal nets carry Magic's names), from
`python3 benches/delay.py kit ox_dcvsxor2_2 --extracted build/extracted` on the commit above and
on the commit "One job builder for characterisation and sizing, the LEF size read in one place,
one test bench in the characteriser's tests, and the corners held to the locked file":

| net | ox_dcvsxor2_2 before (fF) | ox_dcvsxor2_2 now (fF) |
|---|---|---|
| R1 | 2.89 | 2.13 |
| R2 | 3.68 | 1.73 |
| NB | 1.29 | 1.12 |
| NBN | 1.20 | 1.05 |
| A, AN | 1.24, 1.18 | 0.61, 0.71 |
| VGND, VPWR | 3.24, 2.62 | 2.36, 2.12 |

| net of sky130_fd_sc_hd__xor2_2 | wire (fF) |
|---|---|
| a_112_47 | 1.96 |
| a_470_297 | 1.01 |
| a_27_297 | 0.65 |
| a_470_47 | 0.59 |
| A, B | 1.39, 1.43 |

Changing copies of the xor's extracted netlist shows where the rest of its 60 ps goes: with every
wire capacitor removed the worst arc is 167.8 ps, with every wire resistor shorted 169.5 ps, and
shorting only the resistors of VGND, of VPWR, of R1 and R2, or of NB and NBN saves 8, 13, 7 and
7 ps (the same commit, `--extracted` on each copy). The supply and
contact resistance is spread over the diffusion contacts and the short li1 links, so neither
rail-side fingers nor wider links remove it.

The xor's internal energy per output rise and fall fell with its wire. Summed over the rise and
fall of one output at 10 fF and 50 ps in the tt Liberty, the B arcs draw 194 fJ (from 225 to 229
fJ) and the A arcs 111 fJ (from 127 to 129 fJ), from `lib/oxcade__tt_025C_1v80.lib` of the two
commits above.

Note that the kit's extracted buf_8 and xor2_2 are 5 and 8 percent faster in this deck than in
the kit's own Liberty (133.1 against 140.6 ps and 178.6 against 194.7 ps at tt, from the run of
the commit "Delay benches against each cell's target and the nearest kit cell, with their rows and
tests"), while the targets were taken from that Liberty.

`tests/python/test_delay.py` simulates both kinds again on `build/extracted` at tt. Each cell's
`worst_ps` must lie within 2 percent of the slowest `cell_rise` or `cell_fall` of the committed
tt Liberty at the stated point. The
kit side must lie within 10 percent of the kit's own tt Liberty, read bilinearly in its index at
50 ps and the stated load, because the kit characterised another extraction.

### Readers

The benches and the Python tests share one reader for each format. `benches/spice.py` reads a
subcircuit's ports and body (its name in any case, continuation lines joined), the `name = value`
lines of an ngspice log, and the corners from the `[[corner]]` entries of the locked
`signoff/oxcade.limits.toml`. It also runs ngspice and `oxcade size --schematic`.
`benches/liberty.py` reads the groups, attributes, tables and functions of our Liberty and the
kit's alike. A measure that is missing, printed twice or not a finite number is an error that
names the log and the measure, and a point outside a table's index is refused rather than
extrapolated. The tests import both modules from `benches/` through `tests/python/conftest.py`.

Functions are read with Liberty's precedence, which is inversion (`!` before an operand, `'`
after it), then `^`, then AND (`&`, `*` or two operands side by side), then OR (`|` or `+`). The
generator sources' functions are read the same way. Note that Python and C bind `&` before `^`,
while here `A ^ B & C` is `(A ^ B) & C`.

`signoff` reads only its own configuration, so three keys of `signoff/oxcade.toml` repeat facts
of the generator sources: the kit cell in the `cell` list of each `kit_*` bench, and `legal` and
`precharge` in each `[[cell]]`. `tests/python/test_configuration.py` holds each copy to its source.
The kit cell must be the source's `kit`, `legal` must be the expression that the source's `pairs`
give (`[["A", "AN"], ["B", "BN"]]` gives `(A ^ AN) & (B ^ BN)`, and a cell without pairs has no
`legal`), and `precharge` must equal the source's own `precharge` key.

## Datasheets

Every cell has a one-page datasheet in reStructuredText, `cells/<cell>/<cell>.rst`. `oxcade sheet
<cell>...` writes them to `build/sheet/` from the Liberty of both corners in `build/lib/`, the
cell's generator source and its LEF, and `make views` copies them to the cell folders with the other
views. A logic cell's sheet gives its function, its pins with their capacitance, its size, its
sizing target with the reason, and at tt and ss the worst arc, the delays, output slews and energy
of every arc at the stated point, and the leakage of every input state.

The sheet also divides the worst arc by that of the nearest kit cell, which it takes from the name
in the `[sizing]` reason of the generator source (`sky130_fd_sc_hd__inv_4`, `sky130_fd_sc_hd__buf_8`
and `sky130_fd_sc_hd__xor2_2`). The kit's figure is interpolated bilinearly in the tables of the
kit's own Liberty at the same slew and load, so the ratio is Liberty against Liberty and costs no
simulation. At tt the kit figures agree with those quoted in the reasons (73.6, 140.6 and 194.7 ps).

ox_tap's sheet gives its size, its pins and its rail current. The Makefile runs `signoff sim
signoff/oxcade.toml tap_rails` at both corners and copies the figures to
`build/sheet/tap_rails.csv`, which the sheet reads. The extracted tap holds only 0.52 fF between
its rails, so the current reads exactly 0 nA.

A fill cell's sheet gives its size and its pins. Its rail current is bounded by the sign-off rows
`fill_1_rail_current` and `fill_4_rail_current` of the bench `fill_rails`, and is not on the sheet.

Each sheet ends with a table of the runs that made its figures, with their commands and the commit
of the tree that built them (`git rev-parse --short HEAD`, followed by "with local changes" when the
tree differs from that commit). A file, cell, table or bench row that is missing or garbled stops
`oxcade sheet` with an error that names it. The only exception is the kit's ss Liberty, whose
absence the sheet states in place of the ss ratio. The committed sheets are left out of the rebuilt
check, because every rebuild names a new commit.

## Layout generator

The rule file `rules/sky130_ox16.toml` holds the template, the layer numbers and Magic types, and
every kit rule value that the generator uses, under the kit's rule names. Each cell's folder
`cells/<cell>/` holds its schematic (`.cdl`), its generator source (`.toml`: pins, row order,
function) and its committed LEF.

`oxcade gen <cell>` reads the CDL and places the n row and the p row each on its own. The devices
of a row are chained on shared diffusion into the fewest strips: each device is an edge between
its source and drain nets (a device with an even number of fingers is a loop on one net), and a
connected group of equal finger widths takes one strip for every two odd-degree nets. Contacts
sit on the pin columns (x = 0.23 + 0.46 k) and the gates between them. A node inside a series
stack that nothing else reaches (the nodes between the nfets of `nand3`) gets no contact. Rows
of more than 32 devices are refused.

A DCVSL cell's internal rails carry every tree drain, both load gates and an inverter gate, so
their wire decides its speed, and the placer ranks placements by the span of the internal nets
(those that are neither port nor supply) rather than by width. One row's strips are packed from
column 1 in every order and orientation (while a row has at most four strips), and the other
row's strips are put at every offset within four columns of it, up to 200,000 placements. A
finger too tall to take a gate contact on its rail side (over 1.49 um in the n row) may have no
gate of another net above it, because its poly can then reach no contact, so such placements are
dropped. Fingers stand either against the middle of the cell or against their rail.

For each of the best 400 placements and each variant (alignment, where the contact search looks
first, and the net order), the generator gives every gate a poly contact. Neighbouring fingers of
one net and gates of one net above each other share a bar, and every other gate gets its own
contact on any track where poly may lie, over the gate or on a column next to it. A depth-first
search, bounded at 200,000 steps, picks a place for each contact that keeps poly.2, licon.2,
licon.14, licon.9, li.3 and the grid nodes of other nets clear, so neighbouring contacts end up
staggered, and a tall finger's contact lands on a free track between the rows. The remaining nets
are routed with the maze router on li1 and met1, where met1 may cross contact columns of other
nets. Each supply column's link to its rail is then widened to the 0.29 um of its contacts' li1
on each side that stays li.3 clear, and an mcon joins it to the met1 rail. Of the first 32
layouts that route, the one with the least field capacitance on its internal nets (estimated from
its li1, met1 and poly at the kit's figures) is kept, the narrower on a tie. Its views are
written to `build/gds/<cell>.gds` (gds21), `build/mag/<cell>.mag` and `build/lef/<cell>.lef`
(lef21). Every run also writes the site's LEF, `build/lef/ox16site.lef`.

A pin in the generator source may give its column and tracks, or leave both out, in which case
the generator puts it on one of its net's contacts (an input on a gate contact, an output on a
diffusion contact column). A missing or garbled input, a device the template cannot hold and a
net that cannot be routed in any placement are errors that name the cell (and the net), and no
view of that cell is written. The error reported is that of the best-ranked placement. `make
views` copies rebuilt LEF files over the committed ones after a deliberate change.

Every cell carries implant bands along its rails, as the kit's cells do. nsdm, with lvtn where
the cell has an n row, reaches 0.19 um (`implant_band`) below the bottom edge, and psdm reaches
0.19 um above the top edge. Rows are mirrored, so each rail lies under a 0.38 um strip of one
implant whatever cells meet there. Without the bands, a logic cell and ox_tap placed side by
side in one row and swapped in the next left two nsdm (or psdm, or lvtn) shapes touching at a
corner on the shared rail, which the kit's deck flags as nsdm.1, nsdm.2, lvtn.1a and lvtn.2.

| ox_tap shape | y (um) |
|---|---|
| nsdm band | -0.19 to 0.19 |
| p tap (contacts on tracks 2 and 3) | 0.645 to 1.395, in psdm from 0.19 to 2.34 |
| n tap (contacts on tracks 12 and 13) | 4.045 to 4.795, in nsdm from 3.10 to 5.25 |
| psdm band | 5.25 to 5.63 |

The fill cells ox_fill_1 and ox_fill_4 (`kind = "fill"` in the generator source) are drawn from
the same frame as the logic cells: the rails with an mcon on every column, the n-well and p-well,
and nsdm below the well edge and psdm above it, each with its band. They have no lvtn, as the tap
has none, so a gap of one site between two logic cells leaves 0.46 um between their lvtn, more
than the 0.38 um of lvtn.2. Their width is `columns` in the source, never the cell's name, and
their CDL has only VGND and VPWR and no device. The LEF class is CORE SPACER, and OpenROAD's
`filler_placement` takes them by name.

The tap's bands are at least one implant width (0.38 um) tall, because over another tap they
stand alone. Each tap starts next to its rail and is moved in by whole tracks until psd.5a or
nsd.5a holds against the band. The tap's bottom band has no lvtn, as in the kit's tap cell.
Where a logic cell faces the tap, that cell's band brings the lvtn, and where two taps meet
diagonally the lvtn between them is the two bands, 0.38 um wide, which is exactly lvtn.1a. The
template check holds twice the band against nsd.1, psd.1 and lvtn.1a for that reason.

The generator is also judged on the cases in `tests/cases/gen` that must generate, together with
ox_tap and the fill cells, by `signoff run signoff/gen_cases.toml --only drc,lvs,abutment,lef` in
`make test`.

| case | what it holds |
|---|---|
| nand2, nand3 | series nfet stacks of two and three gate nets under parallel pfets |
| nor2 | a series pfet stack over a parallel nfet pair |
| inv_chain | two inverters of equal widths in a chain |
| cross_pair | a cross-coupled pfet pair with nfet pull-downs |
| dcvs_xor2 | a DCVSL xor2 at the least widths, with pins placed by the generator |
| dcvs_xor2_wide | a DCVSL xor2 at the widths of the design probe (trees 2 x 1.0 um) |
| dcvs_mux2 | a DCVSL mux2, select pair at the foot of both trees |
| dnand3 | a footed three-input dynamic NAND with precharge pfets on Y and on the node under A |
| buf8_size | a two-stage buffer at about the drive of buf_8 (four 1.3 um nfet and 2.0 um pfet fingers) |
| inv1, inv3, buf, min_width, mixed_widths, fits_row | inverters and buffers from one least-width finger to the widest that fits |
| dcvs_tall_least, dcvs_tall_widest | the library's xor with single tree fingers of 1.495 um (the least too tall for a rail-side contact) and 2.04 um (the widest the n row holds) |
| xor_half_tree, xor_half_tree_fingers | the library's xor with MN4 at half width, as single fingers and as the two-finger trees it had before (which did not route then) |

The abutment array of this configuration reaches the arrangement in which two taps in
neighbouring mirrored rows meet a logic cell corner to corner at a rail. On the commit
"Generator cases with ox_tap in signoff/gen_cases.toml ...", which held 14 of the cells, a copy
with the implant bands taken out of `frame.rs` and `tap.rs` failed abutment on lvtn.1a, lvtn.2,
nsdm.1, nsdm.2, psdm.1 and psdm.2 at such corners (for example buf, dcvs_xor2 and ox_tap at the
VGND rail), while the commit itself passed.

| crate | job |
|---|---|
| oxrules | reads the rule file and fails on a missing or garbled key, or on a kit other than sky130 |
| oxlayout | CDL reader, chaining and placement, gate contacts, geometry and the GDS, Magic and LEF writers |
| oxroute | Lee maze router with an A* bound on the li1 and met1 grid |
| oxmap | the dual-rail mapper of the block, from a Yosys JSON netlist to structural Verilog |
| oxcade | the command line |

## Dual-rail mapper

The block ox_qual is synthesised by Yosys onto simple gates and then mapped onto our DCVSL cells
by `oxcade map`. Every net of the gate netlist becomes a rail pair, its true rail and its
complement, and every gate becomes one dual-rail cell. Inversion is free: a `$_NOT_` costs no
cell, because its readers simply take the two rails the other way round.

```
yosys -p "read_verilog ox_qual.v; synth -top ox_qual; abc -g AND,OR,XOR,MUX; opt_clean; write_json build/ox_qual.json"
oxcade map build/ox_qual.json --top ox_qual --decoder -o build/ox_qual.v
```

| Yosys gate | cell | connection |
|---|---|---|
| `$_XOR_` (Y = A ^ B) | ox_dcvsxor2_2 | A and B to the pairs A, AN and B, BN, Y from Q |
| `$_MUX_` (Y = S ? B : A) | ox_dcvsmux2_2 | A to A0, B to A1, S to S, Y from Q |
| `$_AND_` (Y = A & B) | ox_dcvsmux2_2 | A to S and A0, B to A1, Y from Q |
| `$_OR_` (Y = A \| B) | ox_dcvsmux2_2 | the and of !A and !B, so every input pair is swapped and Y is taken from QN |
| `$_NOT_`, `$_BUF_` | none | the rails are swapped, or passed on |

The and is written as A ? B : A, so that it needs no constant. `$_NAND_`, `$_NOR_`, `$_XNOR_`,
`$_NMUX_`, `$_ANDNOT_` and `$_ORNOT_` map onto the same two cells with the output or one input
swapped, in case a netlist was made with another gate set. Any other cell type is an error that
names the cell and its type.

Each primary input whose complement is read gets an ox_buf_8, whose output is the true rail, and
an ox_inv_4 on that rail for the complement; an input that feeds only outputs of its own sense gets
neither. Both pins of a pair thus see the library's own sharp edges, the complement an inverter
delay after the true rail, whatever the port's slew, which the Liberty covers (rows pair_inverter
and pair_input, section Pairs that switch apart). Without the buffer a slow port would reach one
pin slowly and the other sharply through the inverter, where OpenSTA is early (row pair_direct). Each bit of a primary output is driven by an ox_buf_8 from
the rail of the right sense, which is the QN rail where the net is inverted. A gate's wires are
named after the RTL net where Yosys kept a public name (an output's with `_int`, because the port
itself is the buffer's), and `n<net>` otherwise, with `_n` for the complement. The supply pins
are left to the models' `supply1` and `supply0` nets.

With `--decoder` the netlist also holds the 3-to-8 decoder, which is written as instances because
synthesis cannot infer a dynamic gate.

| port | direction | function |
|---|---|---|
| CLK | input | precharge while low, evaluate while high, buffered by one ox_buf_8 for all eight NANDs |
| A[2:0] | input | the address, with an ox_inv_4 on each bit for its complement |
| WL[7:0] | output | word line k is high during evaluate when A equals k, and every line is low during precharge |

Word line k is an ox_inv_4 driven by an ox_dnand3pc_2, whose A, B and C pins take the true or
the complement rail of A[0], A[1] and A[2] as bit 0, 1 and 2 of k require. A module port named
CLK, A or WL is then an error.

A net tied to 0 or 1 is an error that names the output or the cell pin, because the library has
no tie cell yet. So are an inout port, an undriven net, a net with two drivers, a loop of
inverters, a missing module and JSON that does not parse (with its line and column). The netlist
is written beside its target and renamed, so a failed run leaves no file and an earlier netlist
stays whole.

| fixture in `tests/cases/map` | Yosys gates | cells |
|---|---|---|
| xor3 | 2 `$_XOR_`, 2 `$_NOT_` | 2 ox_dcvsxor2_2, 3 ox_inv_4, 4 ox_buf_8 |
| mixed3 | 1 `$_AND_`, 2 `$_OR_`, 1 `$_XOR_`, 1 `$_MUX_`, 2 `$_NOT_` | 4 ox_dcvsmux2_2, 1 ox_dcvsxor2_2, 3 ox_inv_4, 4 ox_buf_8 |
| shifter_probe | 8 `$_MUX_`, 1 `$_XOR_`, 1 `$_AND_` | 9 ox_dcvsmux2_2, 1 ox_dcvsxor2_2, 7 ox_inv_4, 4 ox_buf_8 |
| xor3 with `--decoder` | as xor3 | 2 ox_dcvsxor2_2, 8 ox_dnand3pc_2, 14 ox_inv_4, 5 ox_buf_8 |

The shifter probe rotates right by an amount of DIR ? -SH : SH, which Yosys 0.69 turns into two
rows of four muxes and the and and xor that negate SH. Written instead as a right and a left
rotation of D selected by DIR, the same function takes 20 muxes.

## Platform and block

The block ox_qual is placed and routed by OpenROAD-flow-scripts (the flow at `$FLOW_HOME`) on
our platform `platform/ox130/`. `make block` synthesises the RTL with `blocks/ox_qual/synth.sh`,
maps it with `oxcade map ... --top ox_qual_logic` and runs the flow on the mapped netlist in
`build/block/`, which it empties first because the flow's own dependencies leave out the
platform's scripts. The design's configuration is `blocks/ox_qual/config.mk`. Its
`SYNTH_NETLIST_FILES` makes the installed flow copy the mapped netlist in place of its synthesis
(`synth_preamble.tcl` does so and exits), and every later step is the flow's own. `make` and
`make signoff` run the same flow, and signoff's routed check reads the `6_final.odb` and
`6_final.gds` that it leaves in `build/block/results/ox130/ox_qual/base/`. A flow that fails there
is printed, and the routed check then fails for want of the block, while `make block` fails on it.

```
make block                                # mapped netlist, flow, and the routed cells
make block OX_QUAL_MAP_FLAGS=--decoder    # with the decoder, once ox_dnand3pc_2 has its LEF and Liberty
make doc/ox_qual.png                      # the README's picture, from the routed GDS
```

The platform's files are our own, and they read the kit's and the flow's files where they lie under
`$FLOW_HOME/platforms/sky130hd/`: the technology LEF, the routing tracks (`make_tracks.tcl`), the
wire RC (`setRC.tcl`), the extraction rules and the KLayout technology.

| file | what it holds |
|---|---|
| `config.mk` | the cells, which are those of `[library] cells` in `signoff/oxcade.toml`, their merged LEF, GDS from `build/gds/` and the tt Liberty of `lib/`, the fillers ox_fill_4 and ox_fill_1, the tap, and the steps turned off with their reasons |
| `supplies.tcl` | VPWR on every VPWR and VPB pin, VGND on every VGND and VNB pin |
| `floorplan.tcl` | dont_touch on the mapper's inverters, buffers and decoder (`inv_*`, `buf_*`, which holds `buf_CLK`, `nand_WL_*` and `drive_WL_*`) |
| `tapcell.tcl` | ox_tap as well tap and end cap, at the distance d that `scripts/tap_distance.py` prints |
| `pdn.tcl` | met1 follow-pins 0.96 um wide on every row boundary, met4 straps 1.6 um wide every 27.14 um and met5 straps every 27.2 um |
| `platform.tcl` | the flow's repair, clock-tree and power commands, replaced before every step |
| `setRC.tcl` | the sky130hd platform's, sourced where it lies, because detailed placement reads this file from the platform's folder |

The flow's `SC_LEF` takes one file, so `scripts/merge_lef.py` merges `cells/ox16site.lef` and
the committed LEF of every cell into `build/block/ox130/ox130.lef`. A cell enters the block's LEF
and GDS once it is listed in `[library] cells`.

Every buffer and inverter of a dual-rail netlist drives one rail of a pair, so the flow must not
remove, add or resize any, and the library has one size of each cell anyway.

| step of the flow | turned off by | reason |
|---|---|---|
| tie fanout repair | `SKIP_REPAIR_TIE_FANOUT` | the library has no tie cell yet, so the platform names none |
| removal of ABC's buffers, port buffers, timing-driven placement | `REMOVE_ABC_BUFFERS = 0`, `DONT_BUFFER_PORTS`, `GPL_TIMING_DRIVEN = 0` | the rail pairs |
| `repair_design`, `repair_timing` | `platform.tcl`, `SKIP_CTS_REPAIR_TIMING`, `SKIP_INCREMENTAL_REPAIR` | the rail pairs |
| clock-tree synthesis | `platform.tcl` | the decoder's eight NANDs take CLK from the mapper's one ox_buf_8 |
| antenna repair | `SKIP_ANTENNA_REPAIR`, `SKIP_ANTENNA_REPAIR_POST_DRT` | the library has no diode |
| power report and IR drop | `platform.tcl`, empty `PWR_NETS_VOLTAGES` and `GND_NETS_VOLTAGES` | OpenRoad's power report stops on the decode NAND's latch (`plan:block:power`) |

Note that `global_connect` skips every instance under dont_touch (ODB-0383), so `floorplan.tcl`
joins the supplies before it sets dont_touch. The power templates of our Liberty now take
`input_transition_time` as their first variable, which OpenSTA needs, but with the power report
put back the flow's floorplan step ends in a segmentation fault once activity reaches the decode
NAND's latch, so the block reports no power yet (`plan:block:power`).

The taps follow the reader of the section Taps in `blocks/ox_qual/README.md`: `tapcell.tcl` runs
`scripts/tap_distance.py`, which prints d = 32, and hands tapcell 32 sites of 0.46 um. Every row
holds ox_tap at both ends. Inside the block the taps of a row stand 64 sites apart, offset by 32
sites from those of the rows next to it, and the bottom and top rows hold one every 32 sites.

`blocks/ox_qual/constraint.sdc` times the block at tt with a period of 2 ns. The logic alone has no
clock, so its ports are timed against a virtual clock with no input or output delay, ox_buf_8
driving each input and 10 fF on each output. Once the decoder is mapped, the clock is put on CLK.

### ox_qual now

The block maps the PLA, the shifter and the decoder (`OX_QUAL_MAP_FLAGS=--decoder`, the default)
and routes with no violation left. Every row cell of the library is in it, and `signoff run`
passes `routed` on it (11 of 11 items: every row cell as now drawn, LVS and the DRC of Magic and
KLayout). It first stopped at pin access, where OpenROAD's detailed router found no access point
for A1 of ox_dcvsmux2_2, A of ox_buf_8 and A of ox_dcvsxor2_2, whose li1 lay under met1 of the
cells' own nets. The generator now keeps one met1 node over every signal pin clear of every net's
met1, with the via sites on the tracks above and below it and the met1 there, so that the block's
router can land an mcon and turn its pad or stack a via1 on it. `tests/python/test_pin_access.py`
runs OpenROAD's `pin_access` on every row cell in its four orientations and reaches every pin,
and `crates/oxcade/tests/gen.rs` checks the clear window over each pin of every library cell.

The figures below are from `make block` (two cores) on the tree of the commit "DCVSL outputs
that rise about as sharply as they fall, and an ox_buf_8 on every primary input that feeds a
pair".

| figure | value |
|---|---|
| die | 74.18 by 74.18 um |
| rows | 12 mirrored rows of 151 sites |
| cells | 36 ox_dcvsmux2_2, 1 ox_dcvsxor2_2, 8 ox_dnand3pc_2, 23 ox_inv_4, 22 ox_buf_8 (12 of them on primary inputs), 52 ox_tap, and 136 ox_fill_1 and 160 ox_fill_4 in the gaps |
| density | 2592 um^2 of cells, 57 percent of the core |
| wire length | 2416 um, 767 vias |
| flow wall time | 60 s on 2 cores |

`python3 scripts/block_sim.py build/block/results/ox130/ox_qual/base/6_final.v` simulates the
routed netlist in Icarus with the cells' Verilog models and their specify delays. The PLA passes
all 32 rows of `tests/cases/pla_truth_table.csv`, the shifter all 128 inputs, and the decoder
raises exactly one word line in each evaluate and none in precharge for all 8 addresses. In the
same run A falls from 1 to 0 after CLK has reached the NANDs (the clock buffer's specify delay
included), at the tt Liberty hold of the NAND plus 20 ps (about 139 ps, later than 100 ps), and
both word lines 0 and 1 are then high until CLK falls, as the cell does.
`tests/python/test_block_sim.py` runs it in `make test`, and a truth table with one bit of the
doubly matched input 11000 flipped, or a missing netlist, must fail it.

![ox_qual routed on platform/ox130](doc/ox_qual.png)

`make doc/ox_qual.png` renders the routed block's GDS with `$PYTHON_EXE`'s KLayout module and the
kit's `sky130hd.lyp` (`scripts/render_block.py`, 800 by 800 pixels, with a text chunk that names
the command).

## ox_qual against the kit

The test block ox_qual (`blocks/ox_qual/`) is where the library must show its worth against the
kit, so we build the same block from sky130_fd_sc_hd as ox_qual_kit (`blocks/ox_qual_kit/`). It
has ox_qual's ports and the same PLA and shifter RTL, which the flow synthesises for the kit. The
kit has no dynamic NAND, so its decoder is static, written as cell instances in the shape of ours.
CLK is buffered by a buf_8 and ANDed into the two A[0] literals by a nand2_2 and an inv_4 each,
and every word line is a nand3_2 followed by an inv_4, so WL[k] = CLK & (A == k). The clocked
literal takes pin A of the nand3, the input next to its output.

`make kit-block` runs OpenROAD-flow-scripts from `$FLOW_HOME` on the flow's own sky130hd
platform with NUM_CORES=2. The run folder `build/kit_block/` is emptied first and then holds the
flow's logs, reports and results, among them `6_final.odb`, `6_final.gds`, `6_final.v` and
`6_final.spef`, which the flow's final step extracts with OpenRCX and the platform's rules. The
configuration `blocks/ox_qual_kit/config.mk` keeps the flow's defaults, synthesis included,
except for these settings:

| setting | value | reason |
|---|---|---|
| `CORE_UTILIZATION` | 55 | the utilisation of ox_qual on our platform |
| `DONT_BUFFER_PORTS` | 1 | each word line is driven by its own inv_4, as in ox_qual |
| `POST_SYNTH_TCL` | `dont_touch.tcl` | the 24 decoder instances (`dec_*`) are marked dont_touch, so no repair or resizing changes them |
| `PDN_TCL` | `pdn.tcl` | the platform's met4 and met5 straps need a core of about 29 um each way, so ours are at half their pitch; it also releases the decoder for `global_connect`, which skips dont_touch instances |
| `PRE_CTS_TCL`, `POST_CTS_TCL` | `cts_off.tcl`, `cts_on.tcl` | the clock is deleted for clock tree synthesis and read again after it, because the block has no register and TritonCTS follows CLK through the decoder's gates and crashes (signal 11) |

ox_qual must be run at the same utilisation and with unbuffered ports for the two to compare.
Note that the flow hands the SDC's period to ABC as 2.0, which ABC reads in ps, so the PLA and the
shifter are mapped for the least delay. That is the flow's default for every sky130hd design, and
we leave it.

The constraints `blocks/ox_qual/constraint.sdc` are shared by both blocks. CLK carries a 2 ns
clock, and every other input and every output has a delay of 0 against it, so each
input-to-output path of the PLA and the shifter is timed from one rising edge to the next. CLK
reaches WL through the decoder as the clock itself, and OpenSTA times that path from the clock
source, from both edges. Inputs ramp in 50 ps, a word line carries 20 fF and every other output
10 fF.

### Timing report

`python3 scripts/block_timing.py kit` (or `ours`) runs OpenSTA on the routed netlist with the
flow's SPEF, the shared constraints and the tt Liberty (the kit's from `$PDK_ROOT` for
ox_qual_kit, `lib/oxcade__tt_025C_1v80.lib` for ox_qual), with propagated clocks. It prints, in
ps, the worst path of each part, which it finds by the part's outputs, and of the whole block,
then the logic cell area and the count of each cell type. `--paths` prints each worst path.

| part | outputs |
|---|---|
| `pla` | YS1, YS2, YS3, F1, F2 |
| `shifter` | SO[3:0] |
| `decoder` | WL[7:0] |

A path's delay is its arrival time less the launching edge and any input delay. A path launched by
the clock's falling edge (CLK falling to WL falling) therefore counts by its length and not by its
slack. The flow writes the netlist without tap and fill cells, so the area and counts are those of
the logic cells. The script fails before printing any figure on a missing file or tool, on any
line of OpenSTA's output that it does not expect (a warning included), on a SPEF that leaves a
driver without parasitics, and on a block whose outputs are not exactly those of the three parts.
ox_qual is looked for in `build/block/results/ox130/ox_qual/base/` (`BLOCKS` in the script).
A DCVSL cell's unused rail drives a net with nothing on it, which the flow's extraction leaves out,
so the script accepts a driver without parasitics only on such a net.

ox_qual's column is from `make block BLOCK_CORES=4` on the commit named in "ox_qual now". Its
timing waits: OpenSTA times the PLA and the shifter, but starts every decoder path at the NANDs' Y,
the output of their latch-form Liberty, and finds no path from CLK to a word line through the
clear arc, so `scripts/block_timing.py ours` stops on the decoder and the comparison bench with it
(`plan:bench:block_compare`). The mapped block also draws much more cell area than the kit's: its
PLA and shifter are 37 two-input DCVSL cells and their inverters and buffers, where the kit's
synthesis uses compound gates.

| figure | ox_qual_kit | ox_qual |
|---|---|---|
| die (um) | 31.09 x 31.09 | 74.18 x 74.18 |
| core (um) | 28.52 x 27.20, 10 rows of 62 sites | 12 rows of 151 sites |
| utilisation | 55 percent asked, 59 percent placed (460.4 um^2 with the 12 taps) | 57 percent placed (2592 um^2 with the 52 taps) |
| logic cells | 63 | 90 |
| logic cell area (um^2) | 445.4 | 2462.4 (5.5 times) |
| PLA worst path at tt (ps) | 650.2 (YE2 falling to YS1 rising, 3 cells) | not timed yet (`plan:bench:block_compare`) |
| shifter worst path at tt (ps) | 609.0 (SH[1] falling to SO[0] rising, 3 cells) | not timed yet |
| decoder worst path at tt (ps) | 378.0 (CLK rising to WL[1] rising, 5 cells) | not timed: OpenSTA starts the paths at the NANDs' latch output |
| block worst path at tt (ps) | 650.2 | not timed yet |
| flow wall time (s) | 52.1 and 63.3 on 2 cores | 60 on 2 cores |

| ox_qual_kit cell | count | ox_qual_kit cell | count |
|---|---|---|---|
| inv_4 | 13 (all in the decoder) | a211oi_1 | 5 |
| nand3_2 | 8 (decoder) | a31oi_1 | 4 |
| nand2_2 | 2 (decoder) | nand2b_1 | 3 |
| buf_8 | 1 (decoder) | and2b_2, nor2_1, nor2b_1 | 2 each |
| nand2_1 | 10 | a21o_1, a21oi_1, a22oi_1, and2b_1, mux2i_1, nor3b_1, o31ai_1, o32ai_1, or3_1, xnor2_2, xor2_2 | 1 each |

The kit's figures are from `make kit-block` under `taskset -c 0,1` on the commit "ox_qual_kit: the
block from sky130_fd_sc_hd on the flow's sky130hd platform, the shared constraints, its OpenSTA
report and the comparison bench" (b522ec9). The die, core and utilisation are from the flow's
floorplan and final logs, the wall time from `build/kit_block/wall_time.txt`, and the rest from
`python3 scripts/block_timing.py kit` on that run. A second run on the commit that added this
section, which changed only comments of the flow settings, wrote the same database at every
stage and took 63.3 s, so the wall time varies with the machine's load by about a fifth. The flow optimises with its own copy of the tt
Liberty, whose tables differ from the PDK's in places, and the report gives the same four worst
paths with either. The worst PLA and shifter paths end in a single-drive o31ai_1 and a31oi_1,
which take 363 and 289 ps to drive 10 fF with output slews of 410 and 292 ps. ABC maps for its
own 5 fF load, and the flow repairs nothing on a path that meets 2 ns.

`tests/python/test_block_timing.py` holds each part's worst path to a hand calculation. Along the
path it interpolates each cell's `cell_rise` or `cell_fall` table in the kit's tt Liberty with
`benches/liberty.py`, at the slew that OpenSTA reports at the cell's input pin and the net
capacitance that it reports at its output, and takes the timing group of the related pin whose
sense fits the two edges. On the run above the sums are 649.0, 608.5 and 376.7 ps against
OpenSTA's cell delays of 649.6, 607.9 and 375.9 ps, and the wires add 0.6, 1.1 and 2.1 ps. The
test bounds the difference at 5 percent. It leaves out the wire delays and the effective
capacitance that OpenSTA drives through each wire's resistance, where the hand calculation takes
the whole net. The same sum read from the other edge's tables misses by more than 5 percent.

`python3 scripts/block_compare.py` prints, for each part and the whole block, our worst path, the
kit's and our worst path over the kit's (`pla_ratio`, `shifter_ratio`, `decoder_ratio`,
`block_ratio`). Until ox_qual is routed it stops with "our block is not routed yet" and prints no
figure. Its `[[bench]]` and four stretch rows wait in `blocks/ox_qual_kit/spec_rows.toml`, to be
added to `signoff/oxcade.toml` once the block routes, because a bench that fails would fail
`signoff run` now.

## Tests

| test | what it shows |
|---|---|
| `cargo test` | rule file, CDL and source readers, the template against the kit rule values, chaining (a stack, a parallel pair, a cross-coupled pair, 16 devices, and a row at and one past the bound), the wire estimate's union of rectangles in both orders and against a hand calculation, a supply link widened on its clear side only and joined to the rail by an mcon, and kept narrow with no room, the router (with a grid at and one past its bound of 1024 columns and 64 tracks, and `oxcade route` on every router case, none of which may panic), and the generator on the cases in `tests/cases/gen`: cells that must generate, inputs that must fail with a message that names the device, pin, net or rule key and leave no views, and the listed misses of `tests/cases/gen/misses.txt`, which must still fail (the list is empty now; `make test` prints it after sign-off, because cargo hides what a passing test prints). It also runs the datasheet's Liberty reader on truncated and garbled files and on a missing cell or table, checks its bilinear interpolation against a hand calculation, and writes ox_inv_4's sheet from the committed Liberty, whose stated-point figures must equal the Liberty's |
| `signoff run signoff/gen_cases.toml --only drc,lvs,abutment,lef` | the generator cases with ox_tap and the fill cells through the drawn checks |
| `crates/oxcade/tests/gen.rs`, `crates/oxcade/tests/sheet.rs` | the fill cells' LEF (size, CORE SPACER, and VGND and VPWR as the only pins), a fill whose name and `columns` disagree, fill sources with a device, a well port, no `columns` or `columns = 0`, which must fail and leave no views, and the fill sheets against the committed ones, with a LEF of another size or with a signal pin, which must fail |
| `cargo test -p oxmap` | the mapper on small netlists, evaluated with the cells' functions on every input and every rail pair checked to be complementary: an inverter as a swap of rails, an inverted gate output from QN, an output driven by an inverted input (the input's ox_buf_8 on the true rail and its ox_inv_4 on the buffer's output, and none on an input whose complement nothing reads), a gate with fanout, every gate type against its Yosys function, the and and or identities, the decoder's word lines in precharge and evaluate, a wire name preferred to a port name in either order, and clashing names; and the inputs that must fail with a message naming the net, pin or cell: a constant (directly and through an inverter), an undriven output, an unknown gate type, garbled, truncated or repeated JSON, a missing file or module, an inout port, two drivers, an inverter loop, a bus on a gate pin, a missing pin and a port that clashes with the decoder |
| `crates/oxcade/tests/map.rs` | each fixture in `tests/cases/map` through Yosys and `oxcade map`, then Icarus Verilog with the cells' models in `cells/`, against its RTL on every input (xor3, mixed3, shifter_probe), and the decoder's word lines for all eight addresses in precharge and evaluate; the shifter probe's gate and cell counts; and garbled JSON, a constant output, a missing file and missing or unknown arguments, which must fail and write nothing. The tests that need a model not yet in `cells/` fail with a message that names it |
| `tests/python/test_lef_openroad.py` | OpenROAD reads every committed LEF over the kit's technology LEF with no warning or error from its LEF parser, and finds the site and every macro |
| `tests/python/test_router.py` | every router case in `tests/cases/router` against a networkx breadth-first search on the same blocked grid, and every case that must fail on its message and a clean exit |
| `tests/python/test_mag.py` | Magic reads each `.mag` and writes GDS, and the KLayout XOR with our GDS is empty on diff, tap, poly, licon, li1, mcon, met1 and nwell |
| `tests/python/test_size_inv_4.py` | the ox_inv_4 comparison bench against a hand calculation on an ideal-switch stand-in, its ports placed by name on the sizing netlist, and a kit cell with other ports, a missing netlist, a missing or garbled measure, an unsettled output and a failed simulator, which must fail |
| `tests/python/test_delay.py` | the delay bench against the tt Liberty within 2 percent and its kit side against the kit's tt Liberty within 10 percent (for the precharged ox_dnand3pc_2, its slowest cell_fall and the kit's slowest fall), an ideal-switch precharged NAND against its RC delay on every evaluate arc, and one that does not precharge or does not evaluate, which must fail, the covered arcs and the kit's falling arcs, an address rising only after CLK, a garbled or unknown covered arc, which must fail, an ideal-switch inverter against its RC delays, dual-rail pairs ramping together, the input walk over 1 to 3 groups, the worst-arc and worst-table picks in both orders, each kit cell's function from the kit's Liberty, and a missing or garbled measure, a kit cell missing from the kit's Liberty or with a pin our cell lacks, an unsettled or stuck output, a missing netlist or subcircuit and a missing simulator, which must fail; the wire report on a stand-in netlist (each capacitor on both its nets), a garbled capacitor line and a missing cell or file, which must fail, and net A of ox_inv_4 against a hand calculation from its drawn shapes |
| `tests/python/test_size_inv_4.py` | the sizing bench against a hand calculation on an ideal-switch stand-in |
| `cargo test -p oxchar`, `crates/oxcade/tests/char.rs` | the characteriser's arcs from a function, its deck, the slowest-state pick in both orders, an index that does not grow, a log cut, garbled or missing a measure, an unsettled output, a missing netlist or simulator and a broken deck; the sizing loop's pick with a target met exactly and missed by one step, its log, and a target past the widest fingers, which must fail and leave the CDL alone; the decode NAND as a latch (its clear and preset arcs, a precharge or function that makes no latch, which must fail), each transient's inputs (an address rising only once CLK is high, falling only before the precharge), the bisection's two bounds and set count of halvings, a result without its value or with a raised flag, which must fail, the latch Liberty read back whole and with a table, key or value missing or garbled, which must fail, the Verilog model's latch and `specify` values, the NAND's sheet against the committed Liberty, and the sizing loop on covered arcs alone, with a covered arc that is no evaluate arc or no arc at all, which must fail; the xor's arcs each naming the other pin of its pair, its Liberty timing each arc from both pins with the same tables and its power once, a partner with a table or a sense of its own, which must fail, the functions on both rails against the one-rail functions on every complementary state, and its Verilog paths from both pins at the slower delays, with a sense where a pin has arcs of one sense; the rule file's pair skew at 500 ps and just past it, garbled or missing (`cargo test -p oxrules`); the sentence of a DCVSL datasheet on pairs of unlike slews at each corner, and a cell or corner without its figure, which must fail |
| `tests/python/test_liberty.py` | the Liberty reader on the whole of our libraries and the kit's tt library (every table, output function and condition), on `tests/cases/liberty/plane.lib` with points just inside and just outside each index, Liberty's operators and their order, and short or long rows, an index that does not grow, a word among the numbers, a missing index or values, an unclosed group and a missing or repeated cell, attribute or group, which must fail |
| `tests/python/test_spice.py` | the corners against the locked file, a supply just above zero, and a garbled, repeated or missing corner; a subcircuit found in any case with continuations joined, and one missing or without `.ends`; log measures just inside the float range, and missing, garbled (`d_ox_y_0 = garbage`), infinite or repeated ones, which must fail naming the log and the measure; a log read again after another, which gives its own values and fails on a name that only the other held; a failed or missing simulator; the sizing netlist and that of a missing cell |
| `tests/python/test_configuration.py` | the kit benches' kit cells and the `legal` and `precharge` keys of `signoff/oxcade.toml` against the generator sources, and copies of the configuration or sources with one of them changed, missing or garbled, which must fail the comparison |
| `crates/oxcade/tests/gather.rs` | `oxcade lib` on the committed cells, which must give the committed tt library byte for byte, and on an inverter file without its `cell_rise`, cut in half (within a string and at a line end), with a value row short by one, with a garbled number and missing, each of which must fail naming the file and leave the earlier library as it was; a missing or garbled limits file fails before anything is written |
| `crates/oxchar/tests/rest.rs` | the xor's A to Q falling arc at ss, 50 ps and 10 fF, from the characterisation deck on the extracted netlist, within 0.2 ps of the same edge after a 10 us rest and at least 5 ps faster than after one window; a missing netlist or one without the cell must fail, so `make extract` must run first |
| `tests/python/test_mux2_second_simulation.py` | ox_dcvsmux2_2's tt Liberty against hand-written decks on its extracted netlist, each from its DC operating point: the select arc S rising to Q falling and the data arc A0 rising to Q rising (slower side state) within 0.5 percent, where the other edge's table lies more than 1 percent off; the pin capacitance of S, the largest charge over the four data states, within 5 percent; and the swing bench's worst high and low levels against the operating points of all 8 states within 0.002 VDD |
| `tests/python/test_pair_skew.py` | `benches/pair_skew.py`: the worst ratio picked in both orders and the first of equals, an OpenSTA delay 0.1 ps over and under the 40 ps floor, every edge, orientation and side state of both cells, the input part's slews, drivers and moving states and the direct part's instances, the chain part's carrying states, a chain's sense through three and four inverting stages and its wiring (each stage on the Q and QN of the one before, the load on the last alone), a buffered port's netlist and Verilog, unknown parts, which must fail, the port's edge on the complement pin and the late pin of a skewed case, OpenSTA's reports with a query without a path, and cut, garbled, doubled or stray lines, an edge that no query times, edges given in another order than the instances (each with its own arrival) and one of no instance, which must fail, a missing Liberty or OpenSTA and a missing, garbled or unsettled ngspice measure, which must fail, the held output that moves most in both orders, and the rule file's pair skew at 500 ps and just past it, garbled or missing; the xor with A falling from ox_buf_8 and AN from ox_inv_4 with B high against a deck written apart (QN's delay within 0.5 percent, the slew at A within 1 percent) and OpenSTA's delay against the latest of the Liberty's routes to QN, each summed in the test from its tables, within 1 percent; in the same way four xors in a chain with B low (the last QN within 0.5 percent of a deck written apart, and OpenSTA within 1 percent of the Liberty summed stage by stage, with the latest arrival and the largest slew of every arc at each stage, as OpenSTA takes them), and a port falling over 150 ps through ox_buf_8 to A with B high (QN within 0.5 percent, OpenSTA within 1 percent of the buffer's arc and the latest route on) |
| `tests/python/test_sta_power.py` | OpenSTA reads both libraries and reports internal and switching power for one instance of every cell, with no warning or error, and a copy whose power template takes the delay tables' slew axis is refused. All three cases fail since the libraries hold the decode NAND, whose latch has no enable and makes `report_power` end in a segmentation fault: a listed miss (section Decode NAND) |
| `tests/python/test_char_views.py` | every `specify` path against the slowest tt table of its pin and output at the stated point, with the sense that all of them share or none where they differ, and for the precharged ox_dnand3pc_2 each clear and preset delay, `$setuphold` and `$width` against its tables, growing indexes, and ox_inv_4's delays (within 1 ps), capacitance, leakage and energy against `benches/size_inv_4.py --extracted` |
| `tests/python/test_dnand_benches.py` | the four decode NAND decks on behavioural stand-ins of the cell: a droop to 0.9, 0.965 and 0.975 VDD gives that level, a leak that crosses at 500, 999, 1001 and 1990 ns gives that hold time and one past 2000 ns gives exactly 2000, a late-address discharge left at 0.12 and 0.08 VDD gives that level and a static NAND in its place gives 1, a wrong address gives one mismatch, and the worst high and low levels are picked in both orders; a stack that never discharges, a missing address fall, a run cut short and a garbled or missing figure must fail, and the logic deck's addresses must change only while CLK is low and visit all eight |
| `crates/oxchar/tests/aperture.rs` | the decode NAND's setup and hold of A and its least CLK-low width on the extracted netlist at tt, each bisected, then tried again at its value, where the cell must work, and one resolution step short, where it must not; the setup negative, the hold positive and the aperture open, so `make extract` must run first |
| `tests/python/test_dnand_second_simulation.py` | ox_dnand3pc_2's tt Liberty against hand-written decks on its extracted netlist, each from its DC operating point: CLK rising to Y falling within 0.5 percent, where the precharge table lies more than 20 percent off; Y above 0.1 VDD with A falling at 0.98 of the Liberty hold and below it at 1.02, and far from low at half the hold; and the droop bench's figure against a deck of the same sequence written apart within 0.5 percent, on the netlist and on a copy without MP2, which must droop below 0.95 VDD |
| `tests/python/test_late_address.py` | the late-address runner's A fall at 100 ps for a hold of 60 and 80 ps and 20 ps past a hold of 80.5 and 150 ps, the aperture's middle and an empty aperture, which must fail, each corner's committed Liberty, the constraints read between the table's points, a Liberty without the hold, a deck without its parameter and a run without a netlist, which must fail, and on the extracted cell Y left low past the hold and neither high nor low inside the aperture |
| `tests/python/test_dnand_verilog.py` | the decode NAND's Verilog model under Icarus: precharged, cleared, held low after A and then B and C fall late until CLK falls, high through a blocked evaluate and cleared by an address rising in it, and with `specify` its fall 72.7 ps after CLK, the tt table within 1 ps |
| `tests/python/test_swing_xor2.py` | the swing deck on behavioural stand-ins of the xor, whose known figures it must give: full swing, a high level at 0.9 VDD, a low level at 0.05 VDD, QN stuck low and the inverted function; a failed measure must fail the run, and the input sources must be complementary 50 ps ramps that make all twelve changes |
| `tests/python/test_routed_cells.py` | `scripts/routed_cells.py`, which lists the routed block's cell types from its DEF and fails if a row cell of `[library] cells` that the Liberty holds is missing: every cell present with its count, a cell of the configuration without Liberty that is not expected yet, the same cell expected once its Liberty lands, one row cell missing and a kit cell in the block, which must fail, and a DEF whose count disagrees, cut before END COMPONENTS, with a component without its master or missing, a Liberty cut short and a configuration without `[library] cells`, which must fail and print nothing |
| `tests/python/test_merge_lef.py` | the block's one LEF of the site and two cells (one VERSION, one END LIBRARY, every body line in order), and a LEF without END LIBRARY, a macro without its END, a stray statement, another LEF version, a macro given twice and a missing file, which must fail and leave the earlier file |
| `tests/python/test_pin_access.py` | OpenROAD's `pin_access` on every row cell in its four orientations, on the block's tracks: a pin 0.14 um clear of an mcon pad on both sides is reached and one 5 nm closer is not, a missing LEF fails, and every committed pin is reached except the listed misses in `tests/cases/pin_access/misses.txt`, which must still fail |
| `tests/python/test_render_block.py` | the picture of a cell's GDS at 200 by 200 pixels, with the text chunk that names the command first after the header and every chunk's CRC checked, and a missing or garbled GDS, too few pixels and a file that is not a PNG, which must fail and write nothing |
| `tests/python/test_block_timing.py` | each part's worst path on the routed kit block against the sum of the kit Liberty's arcs within 5 percent, with a factor of 2 and the other edge's tables outside it; the area against the Liberty's, the decoder's cells as written, and a SPEF of one net, which must fail; the parser on made-up reports (the longer path and the slowest part in both orders, a half-cycle path counted by its delay, the launching edge and input delay taken off), and an unknown line, a summary arrival 0.2 ps off, a cut report, a missing section or clock, two clocks, other outputs, a cell without area or count, a part without a path, a missing file and a missing or failing OpenSTA, which must fail; the comparison's ratios, and its failure while our block is not routed |
| `tests/python/test_kit_block_function.py` | the routed kit netlist in Icarus on the kit's functional models: the PLA on the truth table, the shifter on all 128 inputs and the decoder on every address at both levels of CLK, and a netlist with WL[0] and WL[1] swapped, which must fail |

## CI

`.ci/run` takes the Rust toolchains from root's rustup folder with a fresh cargo home, makes a
Python venv with pytest, networkx and klayout, checks that Icarus and Yosys are on the path, builds
the views and extracts them, characterises with `make -j` over the cells and corners (one ngspice
thread each), and runs `make` and `make test`. Starting each edge from its DC operating point left
the characterisation's cost where it was: two runs each of `make -j2 char` on one machine took 128.5
and 124.3 s with the two-edge deck (476d3bd) and 133.3 and 129.2 s with one transient per edge
(4bda04a).

| run | cores | time | of it, characterisation |
|---|---|---|---|
| `.ci/run` on a fresh clone with an empty HOME, commit "Compact DCVSL drawing: tall tree fingers, placement by internal wire, wide supply links, and a drawing row per logic cell" | 8 | 268 s | 98 s |
| the same under `taskset -c 0,1` | 2 | 411 s | 143 s |
| `.ci/run` on a fresh clone with an empty HOME, commit "The datasheets name the commit that built them" (82425cf), with each measured edge in its own transient from the DC operating point and the two fill cells added; another `make -j8` ran on the machine for part of it | 8 | 354 s | 107 s |
| `.ci/run` on a fresh clone with an empty HOME, commit "Power reports set activity on every net, and the pending rows give the figures of the drawing that keeps pins reachable" (c78d9ed), with the mux, the decode NAND, the routed block (38 s) and the kit block; a second `.ci/run` ran on the machine for the last part of it | 8 | 804 s | 175 s |
| `.ci/run` on a fresh clone with an empty HOME, commit "The benches read signoff's setting, the extracted setting and the rule file's stated numbers through one helper each in benches/spice.py" (a3d3ef3), with the pair-skew bench and a Python test run of 432 s | 8 | 1103 s | 215 s |
| `.ci/run` on a fresh clone with an empty HOME under `taskset -c 0,1`, commit "README and design review: pairs of unlike slews, the mapper's input buffer and the block it builds" (e57edce), with the pair-skew bench's input, direct and chain parts; its spec check took 750 s and the Python tests 589 s | 2 | 2271 s | 439 s |
| the same under `taskset -c 2-7`, beside that run | 6 | 1344 s | 206 s |

In the run of a3d3ef3 the Python tests took the largest share, 432 s. Characterisation took 215 s,
and the checks of `signoff run` added up to 227 s on 8 cores, of which the benches of its `spec`
check took 98 s and the faults 37 s. `signoff sim signoff/oxcade.toml pair_skew` alone took 68 s
on the same machine, with its two corners side by side. With the input, direct and chain parts
the bench took 233 s at tt and 240 s at ss, side by side on 8 cores and about 750 s of processor
time each, on the tree of the commit "DCVSL outputs that rise about as sharply as they fall, and an
ox_buf_8 on every primary input that feeds a pair", and the benches of `signoff run` took 190 s
at 82a5cf2.

`make` runs the block's flow and `make signoff` waits for it. In a fresh clone of the commit
"Platform ox130 and the block ox_qual in the build ..." under `taskset -c 0,1`, the flow took 16 s
up to its stop at pin access, characterisation 297 s, the Python tests 218 s (the pin access test
about 6 s of it) and `make rtl-test signoff-cases signoff` 165 s. The probe's whole flow took 44 s
and its routed check 5 s on 2 cores, so the routed block will add under a minute to CI.

The Python tests need the routed kit block, so `make test` runs `make kit-block` first
whenever its sources have changed (52 to 63 s on two cores, above).
