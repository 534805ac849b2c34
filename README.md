# Outread

Outread is a 256-bit hard SRAM macro, 16 words of 16 bits with one synchronous read/write port,
for the lookup and flow tables of a network switch. It is built in IHP SG13G2 on sg13_lv MOS
at 1.2 V (1.08 to 1.32 V, -40 to 105 C). Its bitcell is a non-precharging single-read-bitline
10T cell: a cross-coupled pair written differentially through two NMOS accesses on WBL and WBLB,
and a read inverter that drives one read bitline (RBL) through a transmission gate on RWL and
RWLB. A read never touches the storage nodes, and RBL is not precharged. It is held between
reads by the receiver's weak bus holder and moves only when the data read differs from the last,
so repeated data costs almost no bitline energy.

```
 A,CE,WE,D --> ctrl: 22 input latches, clock buffer --ENR/ENW--> rowdec --WWL,RWL,RWLB (16 rows)--+
                 | D latched, gated by the write (D, DB)                                          v
                 +-------------> wdrv -- WBL,WBLB --> column: 16 x cell on WBL/WBLB/RBL --> rx + holder --> olat --> Q
```

## Results

Every figure below comes from one clean-clone CI run, `signoff run` on `signoff/outread.toml`
and `signoff/outread_column.toml`, unless its row says otherwise. The view column says what was
simulated: "extracted" is the drawn column extracted with its capacitance, inside the slice or
the macro whose other blocks are schematics with estimated wire loads, and "schematic" is the
cell alone. Limits are the specification's, and rows without a limit are the project's. The
column "ss 105" is ss at 1.08 V and 105 C.

| figure | view | limit | tt | ss_cold | ss 105 | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|---|---|---|
| bit errors, function bench (slice, 48 bits read) | extracted | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| bit errors, walking one on the macro (256 bits read) | extracted | 0 | 0 | 0 | | 0 | 0 | 0 |
| bit errors, every input at t_su (access bench, 10 reads) | extracted | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| read access, CLK to Q, worst edge (ns) | extracted | 4.0 at ss_cold | 1.287 | 2.254 | 2.229 | 0.873 | 1.683 | 1.612 |
| read window slack, receiver settled to ENR falling (ps) | extracted | 250 min | 1183 | 416.0 | 403.6 | 1517 | 819.9 | 921.9 |
| RWL to RWLB skew at the far column (ps) | extracted | | 13.9 | 7.3 | 14.7 | 16.9 | 26.2 | 17.2 |
| fight ratio, cell against the engaged holder | extracted | 4 min | 9.99 | 8.36 | | 11.29 | 9.73 | 11.60 |
| holder to leakage ratio, 16 cells against the holder | extracted | 3 min | 689.5 | 805.0 | | 391.5 | 2254 | 387.8 |
| receiver output flips in 1 us holds | extracted | 0 | 0 | 0 | | 0 | 0 | 0 |
| bit errors, far row read at 0 and +-50 ps of RWLB skew | extracted | 0 | 0 | 0 | | 0 | 0 | 0 |
| bitline write margin, mean - 3 sigma of 30 samples (mV) | schematic | 120 min at ss_cold | | 295.8 | | | | |
| hold SNM at 1.08 V, mean - 3 sigma of 30 samples (mV) | schematic | 150 min at ff_hot | | | | 324.4 | | |
| standby current, array, worst state: every cell 1, every RBL held 0 (uA) | extracted | 1.0 at ff_hot | | | | 0.950 | | |
| standby current, array, worst state, mean + 3 sigma with mismatch (uA) | schematic cell, statistical | 0.9 at ff_hot | | | | 1.136 (unmet) | | |
| standby current, whole macro, worst state (uA) | extracted | | | | | 3.50 | | |
| average power, 200 MHz, random reads and writes (uW) | extracted | 400 at tt | 371.0 | | | | | |
| read energy, alternating data (fJ a read) | extracted | | 1737 | 1436 | | 2235 | 1431 | 1417 |
| read energy, repeated data (fJ a read) | extracted | | 1085 | 904 | | 1365 | 886 | 881 |
| repeated over alternating read energy (%) | extracted | 40 (stretch) | 62.5 | 63.0 | | 61.1 | 61.9 | 62.2 |
| bit errors, drawn column alone, every row both ways (33 bits) | extracted | 0 | 0 | 0 | | 0 | | |
| held RBL kick while every column writes (mV) | extracted, three columns | 50 max | 18.8 | 17.3 | | 28.7 | 30.3 | 22.0 |
| receiver flips while every column writes | extracted, three columns | 0 | 0 | 0 | | 0 | 0 | 0 |
| read access, worst edge (ns) | model | | 1.318 | 2.268 | | 0.900 | 1.756 | 1.637 |
| model against the extracted column, access (%) | model | 15 | 2.47 | 0.99 | | 3.08 | 4.31 | 1.77 |
| Vmin, fewer than one failing bit expected in 32 kb, from write margin, hold SNM, fight, read window and held RBL (V) | model | 0.9 (stretch) | 0.936 | 1.049 | | 0.798 | 0.929 | 0.914 |
| fight ratio, mean - 3 sigma, cell and schematic receiver (ratio) | model | 4 min at ss_cold | | 7.30 | | | | |
| March C- bench, tests failed | RTL | 0 | 0 | | | | | |
| stock flow at 200 MHz, worst slack over slow and fast corners, 5 % derate (ns) | routed | 0 min | 0.113 | | | | | |
| stock flow, detailed-route violations | routed | 0 | 0 | | | | | |
| stock flow, antenna violations after repair | routed | 0 | 0 | | | | | |

The mismatch rows sit where the corner and crossing runs gave the lowest ratio. The fight
ratio with 30 samples at fs, 1.08 V, -40 C is 6.16 at mean less 3 sigma (limit 4), and the
holder to leakage ratio with 30 samples at ff_hot is 309.2 (limit 3), both on the extracted
column. The standby bench holds three states with the clock stopped: the checkerboard and its
inverse, and all ones with every RBL held 0, which sets the figure. In the checkerboard the
array draws 0.623 uA. Both write bitlines of every column are high in standby
(`doc/notes/standby-worst-state.rst`). The array's standby with mismatch comes from the
`leakage` bench, which shifts each cell device's leakage by its mismatch (schematic cell), in
the same three states. It gives 1.136 uA at mean plus 3 sigma in all ones, against the
project's 0.9 uA row, which is listed as unmet, and 0.724 uA in the checkerboard. 30 samples of
the macro's standby bench on the extracted column (`make mc`) gave a mean of 1.037 uA and
1.086 uA at mean plus 3 sigma, against the `leakage` bench's 1.091 and 1.136 uA. With mismatch,
29 of the 30 arrays drew more than the specification's 1.0 uA in all ones at ff_hot, while the
limit's own row, which is nominal, is met at 0.950 uA. The drawn column is DRC clean, matches its
schematic in LVS, and covers 310.00 um2 (6.01 um by 51.58 um). The runs of every block at the
crossings of the ranges (ff at 1.32 V and -40 C, ff at 1.08 V, sf and fs at -40 C, and the
passives against the transistors) are in `doc/crossings.rst`, which gives the write and read
path's crossings again after the write data was gated. The clean-clone CI run took CIWALL s of
wall time on 8 cores.

The datasheet, `doc/datasheet.md`, gives every figure with its view and run, the margin
distributions of the 300-sample `make mc` runs beside the model's, and the model's sweeps. It
was written by `make datasheet` from the outputs of that CI run and of `make mc` and `make
model` on the circuits of the same commit. The model's Vmin counts a bit as failing where its
write margin, hold SNM or fight ratio fails, where its read does not settle inside the ENR window
at 200 MHz, or where the held RBL loses to leakage; it is 0.8 to 1.05 V, set by the read at every
corner, and misses the 0.9 V stretch row but at ff_hot. The planted faults of the macro
configuration are the holder drawn too strong in the schematic and the layout, caught by the
model's fight ratio (0.720 against at least 4 at ss_cold), the storage pull-ups drawn with width
and length exchanged in the schematic and the layout, caught by the array's standby
(1.568 uA against at most 1.0 uA at ff_hot), and the March controller counting up in its down elements, caught by the
March bench (6 tests failed). The write accesses drawn like the pull-ups raise the write margin
instead of lowering it, so that fault stays a listed miss.

The N-curve of the cell (WWL high, both write bitlines at VDD) is not judged by a row. The cell
meets that condition only at the start of a write, in the selected row, between WWL rising and
the driven bitline falling (0.09 ns at ss_cold and 0.03 ns at ff_hot in scratch runs of the
`access` deck), and every bit of that row is then written.
It was run alone on the schematic with `signoff sim signoff/outread.toml ncurve --corner
CORNER`:

| corner | SVNM (mV) | SINM (uA) | WTV (mV) | WTI (uA) |
|---|---|---|---|---|
| tt | 383 | 52.6 | 619 | -3.59 |
| ss_cold | 400 | 39.9 | 540 | -2.58 |
| ff_hot | five crossings, no single answer (`doc/notes/ncurve-extra-crossings.rst`) | | | |

The stretch energy ratio is missed: a read of repeated data costs 60 to 63 % of a read of
alternating data, because ENR, the wordlines and the rest of the periphery switch on every read
whatever the data. Three attempts at the periphery's energy are recorded in
`doc/notes/energy-ratio-attempts.rst`. Two landed and took the ratio at tt from 56.0 % to
54.3 %, and the split of a repeated read there shows that sizing alone cannot reach 40 %. The
replica row then got the wires of a drawn row (`doc/notes/control-wire-loads.rst`), which
brought it back to 56.1 %. The read-port resize (`doc/notes/read-port-resize.rst`), with wider
read gates on the wordlines and a wider read row driver, took it to 61.7 %, and it is 62.5 % at
tt now (clean-clone CI run, extracted column). The design's own targets are missed too, in the
same run. Access is 1.29 ns against a 1.0 ns target at tt and 2.25 ns against 2.0 ns at
ss_cold, well inside the 4.0 ns limit, the array's standby current is 0.950 uA against a
0.6 uA target, and the average power is 371.0 uW against a 250 uW target (400 uW limit). Gating
the write data raised the average power from 288.3 uW: every write now pulls one bitline of
all 16 columns low and restores it, and the enable WDE and its 32 gates switch on every write.
The split between these was not measured. Unmet rows and parts not built yet are listed in
`signoff/pending`.

## Set-up and use

Two commands do all set-up on a fresh machine and run the work:

```
make typical     # the pattern set written and read at tt on transistors
make test        # the project's tests (pytest)
```

The following tools must be on the machine: ngspice 45, xschem, the IHP SG13G2 PDK under
`$PDK_ROOT` (default `/opt/pdk`), Python 3 with pip, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME`, and `signoff`, the sign-off command. Only a
last line of `SIGNOFF PASS` from `signoff run signoff/outread.toml` is signed off. `SIGNOFF OPEN`
means that every failing item is on the pending list `signoff/pending`.

| target | what it does |
|---|---|
| `make typical` | netlists the schematics and runs the function bench at tt |
| `make corners` | the function and walk benches at the five corners, and at ss, 1.08 V, 105 C |
| `make crossings` | the shortest bench of each block at the crossings of the ranges (`doc/crossings.rst`) |
| `make mc` | the write-margin, hold-SNM, fight and rblleak benches with 300 mismatch samples, and the macro's standby bench with 30 (`benches/mc.toml`), each into `build/mc/BENCH` |
| `make test` | the project's tests (pytest) |
| `make check` | the tests, the generated-file checks and `signoff run` on the macro |
| `make setup` | installs the Python packages of `requirements.txt` |
| `make netlist` | the leaf schematics to `build/netlist/` |
| `make generated` | after `make setup` and `make pex`, checks the committed netlists against `spice/gen_netlists.py` on that extraction and the stimulus files against `python3 -m outread.patterns` |
| `make layout` | draws the column with Magic into `build/gds/outread_column.gds`, and three abutted columns into `build/gds/outread_three_columns.gds`, and measures LU.b and the wide-metal spacings on both (`python3 -m outread.rules`) |
| `make pex` | Magic's extraction of both drawn cells into `build/extracted/`, and the same netlists with every capacitor scaled by the kit's cap corner factor (`cap_cpara`) into `build/pex/`, which the benches and `spice/gen_netlists.py` read |
| `make extract` | extracts the drawn column and runs its `column` bench at tt |
| `make model` | sweeps the model's access at tt against supply and RBL load, and checks it against the transistors at twice the RBL load and at 1.0 V (`build/model/`) |
| `make bist` | the March C- self-test controller's cocotb bench in Icarus, against the model's memory |
| `make flow` | the self-test controller through the kit's stock OpenROAD flow at 200 MHz (`build/flow/`) |
| `make datasheet` | writes `doc/datasheet.md` and its plots from the last `signoff run`, `make mc` and `make model` |

`.ci/run` installs the Python packages of `requirements.txt`, runs `make test`, builds the
netlists and the layout, checks the generated files and runs `signoff run` on both
configurations, `signoff/outread.toml` (the macro) and `signoff/outread_column.toml` (the drawn
column and the three-column leaf: DRC, LVS, extraction, the `column` bench and the layout
fault). It prints the pending
list and its own wall time. The layout tools Magic, Netgen and KLayout must be on the machine.

## Ports and timing

| port | direction | function |
|---|---|---|
| CLK | in | one operation a cycle, 200 MHz at 45 % duty (high phase 2.25 ns, low phase 2.75 ns), the only duty that the project's runs cover; with a 55 % duty the macro reads wrong data at ss_cold |
| CE | in | chip enable; CE = 0 is a no-operation and fires no wordline |
| WE | in | 1 writes D to A, 0 reads A to Q |
| A[3:0] | in | word address |
| D[15:0] | in | write data |
| Q[15:0] | out | read data; changes only on a read and holds until the next read |
| VDD | supply | periphery |
| VDDA | supply | the 256 cells; VDDA = VDD |
| VSS | supply | ground |

CE, WE, A and D pass transparent input latches that close at CLK rising. The operation runs
while CLK is high: ENR and ENW are CLK gated by the latched CE and WE, so rows are
break-before-make and the read window is the high phase. The output latch is transparent while
ENR is high and closes when ENR falls. The input latches reopen only after every wordline is
low, because their enable is not-CLK gated by a replica wordline driven from ENR and ENW. The
latched D reaches its column's write driver only in a write, from CLK rising until the latches
reopen, so both write bitlines of every column stay high between writes and while the clock is
stopped, whatever D holds.

| timing | value | set by |
|---|---|---|
| setup, CE, WE, A and D to CLK rising (t_su) | 0.40 ns | the WE path to the ENW gate at ss, 1.08 V |
| hold, CE, WE, A and D after CLK rising (t_h) | 43.75 ps at ff, 1.32 V, -40 C | the input latches, which close only when LE has fallen after CLK rising. The hold time is longer at the slower corners, so inputs that change 16 ps after CLK rising are taken wrongly at tt, ff_hot, sf at 1.08 V and -40 C, and ff at 1.32 V and -40 C |
| read window | CLK high | ENR is high while CLK is high |

The hold time comes from the `hold` bench on the slice with the extracted column, which moves
every input a set delay after CLK rising and halves the delay between a passing and a failing
run (`signoff sim signoff/outread.toml hold --corner ff_hot --at temp=-40`). Inputs should come
from flip-flops on the same clock edge, as in the function bench. The least
margin to a kit flip-flop (`sg13g2_dfrbpq_1`) launch is at ff, 1.32 V, -40 C, where the
flip-flop is fastest: 57.56 ps in the clean-clone CI run (row `hold_margin_fast_cold`, at
least 50 ps), which is what clock skew between the launching flip-flops and the macro may take.

The setup time covers the A, CE, WE and D paths at every corner. With every input switched
0.30 ns before CLK at ss_cold, the latched write select settled only 23 ps ahead of the clock at
the ENW gate, and the predecoded address 111 ps ahead of ENR (scratch runs of the slice,
schematic). The 0.40 ns setup time adds 100 ps to both. The function bench launches every input
from a kit flip-flop on CLK rising, which is the hold case.

## Blocks

| block | view | file |
|---|---|---|
| cell | xschem | `xschem/outread_cell.sch` |
| input latch | xschem | `xschem/outread_latch.sch` |
| predecoder | xschem | `xschem/outread_predec.sch` |
| row driver | xschem | `xschem/outread_rowdrv.sch` |
| write driver | xschem | `xschem/outread_wdrv.sch` |
| receiver and bus holder | xschem | `xschem/outread_rx.sch` |
| output latch | xschem | `xschem/outread_olat.sch` |
| wordline load of one cell | xschem | `xschem/outread_wlcap.sch` |
| wordline load of 15 cells (kit devices with m of 15) | xschem | `xschem/outread_wlload.sch` |
| ENR load of 15 receivers and output latches | xschem | `xschem/outread_enrload.sch` |
| column layout (16 cells, receiver, write driver) | Magic Tcl | `layout/outread_column.tcl` |
| three-column leaf (three columns abutted at the pitch) | Magic Tcl, the same script | `layout/outread_column.tcl` |
| row decoder | SPICE | `spice/outread_rowdec.spice` |
| control, with PDK standard cells for the clock buffer, the enable gates and the write-data gates, and the extracted wire loads of LE, LEB, WDE and the replica row | SPICE, typed out by `spice/gen_netlists.py` | `spice/outread_ctrl.spice` |
| column, three-column leaf, slice, macro | SPICE, typed out by `spice/gen_netlists.py` | `spice/outread_column.spice`, `spice/outread_three_columns.spice`, `spice/outread_slice.spice`, `spice/outread_macro.spice` |
| parasitics reader: the extracted capacitance of a net for `gen_netlists.py`, and `build/pex` at the cap corner | Python | `outread/parasitics.py` |

The cell's devices are drawn at the sizes of its schematic:

| devices | W/L (um) | function |
|---|---|---|
| MPU1, MPU2 | 0.15/0.5 | storage pull-ups, on VDDA |
| MPD1, MPD2 | 0.2/0.13 | storage pull-downs |
| MA1, MA2 | 0.2/0.13 | write accesses on WWL, to WBL and WBLB |
| MRP, MRN | 0.6/0.35, 0.2/0.13 | read inverter, gates on QB |
| MTP, MTN | 0.45/0.3, 0.3/0.13 | transmission gate to RBL, on RWLB and RWL |

The receiver's RBL inverter is MRP 0.45/0.13 and MRN 0.9/0.13. Its bus holder has the
always-on MHPL 0.15/1 and MHNL 0.15/8 at the rails behind minimum devices gated by RXO. The read
port's sizes, and those of the receiver PMOS and the read side of the row driver, were set by
the read window at ss_cold against the array's standby current
(`doc/notes/read-port-resize.rst`).

The column is drawn at a pitch of 6.01 um and 2.6 um a row, and covers 310.00 um2 (6.01 um by
51.58 um). Its metal3 tracks run VSS on the cell edge, WBL, WBLB, VDDA and RBL, so RBL faces the
next column's VSS strap and no write bitline (`doc/notes/rbl-neighbour-coupling.rst`). Three
columns abutted at the pitch form the leaf `outread_three_columns` (929.99 um2), on which DRC
and LVS check the shared edges and the `neighbour` bench runs. Every bench simulates the
extraction (capacitance, `signoff/outread.toml` names the layouts), with each capacitor scaled
by the kit's cap corner factor. The extraction carries the column's own bitline and wordline
wires: 15.27 fF on RBL, 14.42 fF on WBL and 11.20 fF on WBLB, and 3.59 fF of WWL, 2.47 fF of
RWL and 2.29 fF of RWLB a row. Of RBL's figure, 4.70 fF is to VSS, 2.14 fF to VDDA and 0.29 fF
to its own WBLB. In the middle of the three-column leaf RBL carries 16.89 fF, of which 0.21 fF is
to the next column's WBL and 0.06 fF to its WBLB. These capacitances are nominal figures of the
extracted layout, and they and the areas come from `signoff run signoff/outread_column.toml` on
this drawing (SIGNOFF PASS). Their full split is in `doc/notes/column-layout.rst`. The column's
schematic carries no wire load.

The slice holds the control block, the row decoder, the far-end column (bit 15) with its output
latch, the wordline load of the other 15 columns on every row (`outread_wlload`, with the
extracted wordline capacitance of 15 columns as the PDK's `cparasitic`), and the load of the
other 15 receivers and output latches with their extracted ENR wire (`outread_enrload`).
`spice/gen_netlists.py` reads these wire loads, and those of LE, LEB and the replica row of the
control block, from `build/pex/outread_column.spice` through `outread/parasitics.py`, and
`make generated` checks the committed netlists against it.

![column layout](doc/outread_column.png)

The column layout, drawn by `layout/outread_column.tcl` (`doc/plot_layout.py` drew the picture
from `build/gds/outread_column.gds`): the 16 rows above, with the receiver and the write driver at
the foot. The vertical metal3 tracks are, from left to right, VSS, WBL, WBLB, VDDA and RBL.

## Verification

The benches are plain ngspice decks in `benches/`, run through `signoff/outread.toml`. Every
bench drives its inputs through PDK standard cells with real edges, loads each Q with a PDK
flip-flop and 10 fF, and runs at its corner's supply. The function bench launches its inputs
from flip-flops on CLK rising. The other macro benches drive them through buffers whose sources
switch 0.3 ns after CLK rising, which keeps their run time down. The transient benches take their stimulus from `benches/stimulus/`, which
`python3 -m outread.patterns stimulus BENCH` writes, and are scored by the post script
`python3 -m outread.waves score BENCH`. The DC margin benches are scored by
`python3 -m outread.margins`.

| bench | circuit | figures |
|---|---|---|
| function | slice from a supply ramp: checkerboard, inverse and walking one, 96 cycles at 200 MHz, inputs launched by flip-flops on CLK rising | bit_errors, bits_checked |
| walk | macro: walking one written to every word and read back on all 16 outputs | bit_errors, bits_checked |
| access | slice: CE, WE, A and D switched exactly t_su before CLK rising, far row read both ways after RBL has been held at the opposite rail | t_access_ns, window_slack_ps, rwl_skew_ps, bit_errors |
| bwm, hsnm, ncurve | cell in DC | bwm_mv; hsnm_mv; svnm_mv, sinm_ua, wtv_mv, wti_ua |
| standby | macro, every cell, RBL and output latch set by `.ic`, clock stopped, 25 ns settled, 15 ns averaged, in three states: the checkerboard and its inverse with RBL at word 0 and D at word 15, and all ones with every RBL at 0 and D at 0000 | i_array_STATE_ua and i_macro_STATE_ua for each state, i_array_ua and i_macro_ua the worst |
| power | macro, random reads and writes at 200 MHz | p_avg_uw |
| energy | macro, alternating against repeated data | repeat_to_alternate_pct |
| fight | column: the cell's read path against the engaged holder with RBL at the receiver threshold, both polarities | fight_ratio, holder_load_ff |
| rblleak | column: RBL held 1 us against 16 cells storing the opposite value, both polarities | holder_to_leak_ratio, rbl_excursion_mv, rxo_flips |
| skew | column with its row's load: far row read with RWLB on time, 50 ps late and 50 ps early at the cell's pins | bit_errors, access_change_ps |
| hold | slice: every input moved a set delay after CLK rising, the delay halved between a pass and a fail; a kit flip-flop's launch delay beside it | t_hold_ps, hold_margin_ps |
| neighbour | three-column leaf, extracted: the middle column's RBL held at 1 and then at 0 against 16 cells storing the opposite value, while all three columns write into one row after another at 200 MHz, the neighbours toggling data and the middle column its stored value | rbl_kick_one_mv, rbl_kick_zero_mv, rbl_kick_mv, wbl_toggles (crossings of VDD/2 by the neighbours' WBL and WBLB), rxo_flips |
| leakage (command `python3 -m outread.leakage bench`) | cell schematic alone, in every cell state of the standby bench's three states with both write bitlines high, nominal and with each of the kit's mismatch terms shifted by one sigma either way, summed over the 256 cells, the worst state taken with Clark's moments of the maximum | i_array_nominal_ua, i_array_mean_ua, i_array_sigma_ua, i_array_mean_plus_3sigma_ua, i_cells_vdd_nominal_ua, i_cells_total_nominal_ua, i_cells_total_mean_plus_3sigma_ua, i_array_STATE_nominal_ua and i_array_STATE_mean_plus_3sigma_ua for each state, split_CLASS_na for each device class in the worst state; `leakage_split.csv` and `leakage_terms.csv` in the run folder |
| column (`signoff/outread_column.toml`) | extracted column alone, inputs through kit cells, every row written and read both ways | bit_errors |
| model (command) | the model's block simulations at the corner, the model, and the access bench on the slice at the same corner (`doc/model.rst`, `doc/margin_model.rst`) | model_access_ns, transistor_access_ns, access_error_pct, vmin_v, margin means and sigmas |
| bist (command) | cocotb in Icarus: the March C- controller against the model's memory with injected faults, and the reset test | failures |
| flow (command) | the stock ORFS flow on the March C- controller at 200 MHz, timed at the slow and fast Liberty corners with a 5 % derate | worst_slack_ns, route_violations |

Rows that are not met yet, and every part of the specification that is not built yet, are
listed in `signoff/pending` with their best figure or their reason. The project's review of the
plan is in `doc/design_review.rst`, and design failures met on the way are in `doc/notes/`.

## Model

`outread/model.py` computes the read access from block simulations made at the corner: clock
to ENR and the far wordline's rise from the control block and the row decoder, the cell's
read current against RBL and its wordline, RBL's capacitance and the receiver's threshold from
the extracted column, and the receiver and output latch delays against the current into RBL.
It integrates RBL's swing from these and adds the delays. `outread/statistics.py` gives the mean
and sigma of the write margin, the hold SNM and the fight ratio from each device's threshold
sensitivity and the PDK's mismatch figures, and from them the expected failing bits in 32 kb
against VDD and Vmin. The equations, the blocks and the comparisons with the transistors and
with 300-sample Monte Carlo runs are in `doc/model.rst` and `doc/margin_model.rst`.

## Self-test logic

`rtl/outread_march.sv` is a March C- controller (w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0;
r0) for the macro's CE, WE, A, D and Q, on a row-stripe background: the word written as 0 at
address A is 5555 hex, inverted where A0 is 1. Consecutive reads expect opposite data, so every
read must move RBL, and neighbouring bits always differ, so a bridge between two outputs fails.
The controller captures Q in a register one clock after the macro samples the read and compares
it a clock later, so Q has a whole cycle. It reports done, fail, and the first failing address
and its lowest failing bit. An unknown bit on Q fails like a wrong one.

| Q timing at the controller | value |
|---|---|
| Q budget, latest valid Q after CLK rising (`q_budget_ns`) | 4.0 ns, the specification's read access limit, 1.76 ns above the worst extracted access (2.238 ns at ss_cold) |
| Q hold, earliest change of Q after CLK rising (`q_hold_ns`) | 0.10 ns |

Both figures are set once, in `flow/constraint.sdc`. The flow times Q's input paths against
them, and the cocotb bench reads them there and drives Q unknown from the hold time until the
budget on every read.

The cocotb bench `tests/bist/march_bench.py` runs the controller in Icarus against
`outread/memory.py`, which injects stuck-at, transition, coupling (aggressor above and below
the victim), address-decoder, held-RBL and output-bridge faults. Two coupling faults are first
caught by down r1 w0 and by the last r0, and the bench checks which element raised fail. Two
tests answer one read with unknown bits. `tests/bist/run.py` prints `failures`, counting every
listed test that failed or did not run, and `make bist` exits 1 when one failed.
`flow/run_flow.sh` takes the controller through the kit's stock ORFS flow at 200 MHz, times the
routed layout at the slow and fast corners, and prints the route and antenna violations.

## References

- M. U. Mohammed, "Novel Non Precharging Single Bitline 8T Static Random Access Memory",
  M.S. thesis, University of Missouri-Kansas City, 2016: chapter 2.4 (the non-precharge
  single-ended cell), chapter 5.2 (N-curve figures) and chapter 5.3 (bitline write margin).
- P. Kavitha Reddy, T. Vasudeva Reddy, K. Madhava Rao, "Design, Simulation & Comparison of
  Novel TG8T SRAM with Traditional SRAM Design", Open Access International Journal of Science
  & Engineering: the transmission-gate read access.
