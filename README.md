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
                 | D latched                                                                      v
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
| read access, CLK to Q, worst edge (ns) | extracted | 4.0 at ss_cold | 1.184 | 2.022 | 1.978 | 0.837 | 1.528 | 1.524 |
| read window slack, receiver settled to ENR falling (ps) | extracted | 250 min | 1241 | 593.8 | 604.6 | 1513 | 959.9 | 942.7 |
| RWL to RWLB skew at the far column (ps) | extracted | | 8.7 | 8.8 | 9.0 | 13.8 | 26.1 | 3.9 |
| fight ratio, cell against the engaged holder | extracted | 4 min | 9.09 | 7.12 | | 16.14 | 11.72 | 10.68 |
| holder to leakage ratio, 16 cells against the holder | extracted | 3 min | 21830 | 27495 | | 210.6 | 316.9 | 512.7 |
| receiver output flips in 1 us holds | extracted | 0 | 0 | 0 | | 0 | 0 | 0 |
| bit errors, far row read at 0 and +-50 ps of RWLB skew | extracted | 0 | 0 | 0 | | 0 | 0 | 0 |
| bitline write margin, mean - 3 sigma of 30 samples (mV) | schematic | 120 min at ss_cold | | 295.8 | | | | |
| hold SNM at 1.08 V, mean - 3 sigma of 30 samples (mV) | schematic | 150 min at ff_hot | | | | 324.4 | | |
| standby current, array (uA) | extracted | 1.0 at ff_hot | | | | 0.902 | | |
| standby current, whole macro (uA) | extracted | | | | | 2.92 | | |
| average power, 200 MHz, random reads and writes (uW) | extracted | 400 at tt | 239.3 | | | | | |
| read energy, alternating data (fJ a read) | extracted | | 1476 | 1178 | | 1941 | 1213 | 1212 |
| read energy, repeated data (fJ a read) | extracted | | 829 | 674 | | 1072 | 679 | 677 |
| repeated over alternating read energy (%) | extracted | 40 (stretch) | 56.1 | 57.2 | | 55.2 | 56.0 | 55.8 |
| bit errors, drawn column alone, every row both ways (33 bits) | extracted | 0 | 0 | 0 | | 0 | | |
| read access, worst edge (ns) | model | | 1.161 | 1.991 | | 0.827 | 1.512 | 1.478 |
| model against the extracted column, access (%) | model | 15 | 2.59 | 3.94 | | 1.14 | 0.99 | 3.02 |
| Vmin, fewer than one failing bit expected in 32 kb (V) | model | 0.9 (stretch) | 0.512 | 0.660 | | 0.5 or lower | 0.524 | 0.5 or lower |
| fight ratio, mean - 3 sigma, cell and schematic receiver (ratio) | model | | | 6.38 | | | | |
| March C- bench, tests failed | RTL | 0 | 0 | | | | | |
| stock flow at 200 MHz, worst slack over slow and fast corners, 5 % derate (ns) | routed | 0 min | 0.148 | | | | | |
| stock flow, detailed-route violations | routed | 0 | 0 | | | | | |

The mismatch rows of the held read bitline sit where the corner and crossing runs gave the
lowest ratio. The fight ratio with 30 samples at fs, 1.08 V, -40 C is 5.28 at mean less
3 sigma (limit 4), and the holder to leakage ratio with 30 samples at ff_hot is 160.9 (limit 3),
both on the extracted column. The input hold margin to a kit flip-flop launch at ff, 1.32 V,
-40 C is 99.9 ps (the project's row asks for 50 ps). The drawn column is DRC clean, matches
its schematic in LVS, and covers 284.68 um2 (5.86 um by 48.58 um). The runs of every block at
the crossings of the ranges (ff at 1.32 V and -40 C, ff at 1.08 V, sf and fs at -40 C, and the
passives against the transistors) are in `doc/crossings.rst`. The clean-clone CI run took 1495 s
of wall time on 8 cores.

The datasheet, `doc/datasheet.md`, gives every figure with its view and run, the margin
distributions of the 300-sample `make mc` runs beside the model's, and the model's sweeps. It
was written by `make datasheet` from the outputs of that CI run and of `make mc` and `make
model` on the circuits of the same commit. The
model's Vmin at ff_hot and fs_hot is the bottom of its supply sweep, 0.5 V, where fewer than one
failing bit is still expected. The planted faults of the macro configuration are the holder
drawn too strong, caught by the model's fight ratio (0.906 against at least 4 at ss_cold), and
the March controller counting up in its down elements, caught by the March bench (4 tests
failed). The write accesses drawn like the pull-ups raise the write margin instead of lowering
it, so that fault stays a listed miss.

The N-curve of the cell (WWL high, both write bitlines at VDD) is not judged by a row, because
the cell never meets that condition: the write drivers drive WBL and WBLB from D and its
complement at all times. It was run alone on the schematic with `signoff sim
signoff/outread.toml ncurve --corner CORNER`:

| corner | SVNM (mV) | SINM (uA) | WTV (mV) | WTI (uA) |
|---|---|---|---|---|
| tt | 383 | 52.6 | 619 | -3.59 |
| ss_cold | 400 | 39.9 | 540 | -2.58 |
| ff_hot | five crossings, no single answer (`doc/notes/ncurve-extra-crossings.rst`) | | | |

The stretch energy ratio is missed: a read of repeated data costs 55 to 57 % of a read of
alternating data, because ENR, the wordlines and the rest of the periphery switch on every read
whatever the data. Three attempts at the periphery's energy are recorded in
`doc/notes/energy-ratio-attempts.rst`. Two landed and took the ratio at tt from 56.0 % to
54.3 %, and the split of a repeated read there shows that sizing alone cannot reach 40 %. The
replica row then got the wires of a drawn row (`doc/notes/control-wire-loads.rst`), which
brought it back to 56.1 %. The design's own
targets are missed too. Access is 1.19 ns against a 1.0 ns target at tt and 2.02 ns against
2.0 ns at ss_cold, well inside the 4.0 ns limit, and the array's standby current is 0.90 uA
against a 0.6 uA target. Unmet rows and parts not built yet are
listed in `signoff/pending`.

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
| `make check` | the tests, the generated-file checks and `signoff run` on the macro |
| `make netlist` | the leaf schematics to `build/netlist/` |
| `make layout` | draws the column with Magic into `build/gds/outread_column.gds`, and three abutted columns into `build/gds/outread_three_columns.gds`, and measures LU.b and the wide-metal spacings on both (`python3 -m outread.rules`) |
| `make pex` | Magic's extraction of both drawn cells, its capacitors scaled to the corner's cap setting, into `build/pex/` |
| `make extract` | extracts the drawn column and runs its `column` bench at tt |
| `make model` | sweeps the model's access at tt against supply and RBL load, and checks it against the transistors at twice the RBL load and at 1.0 V (`build/model/`) |
| `make bist` | the March C- self-test controller's cocotb bench in Icarus, against the model's memory |
| `make flow` | the self-test controller through the kit's stock OpenROAD flow at 200 MHz (`build/flow/`) |
| `make datasheet` | writes `doc/datasheet.md` and its plots from the last `signoff run`, `make mc` and `make model` |

`.ci/run` installs the Python packages of `requirements.txt`, runs `make test`, builds the
netlists and the layout, checks the generated files and runs `signoff run` on both
configurations, `signoff/outread.toml` (the macro) and `signoff/outread_column.toml` (the drawn
column: DRC, LVS, extraction, the `column` bench and the layout fault). It prints the pending
list and its own wall time. The layout tools Magic, Netgen and KLayout must be on the machine.

## Ports and timing

| port | direction | function |
|---|---|---|
| CLK | in | one operation a cycle, 200 MHz, duty 45 to 55 % |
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
low, because their enable is not-CLK gated by a replica wordline driven from ENR and ENW.

| timing | value | set by |
|---|---|---|
| setup, CE, WE, A and D to CLK rising (t_su) | 0.40 ns | the WE path to the ENW gate at ss, 1.08 V |
| hold, CE, WE, A and D after CLK rising (t_h) | 16 ps | the input latches: the largest hold time found, 15.6 ps at sf, 1.08 V, -40 C, to within 3.125 ps |
| read window | CLK high | ENR is high while CLK is high |

The hold time was found by the `hold` bench, which moves every input a set delay after CLK
rising and halves the delay between a passing and a failing run. Its largest value is 15.6 ps,
at sf, 1.08 V, -40 C, over the five processes at -40 C, sf, fs and ff at 105 C, tt at 27 C,
ss at 105 C and ff at 1.08 V, -40 C (`signoff sim signoff/outread.toml hold` at each, on the
slice with the extracted column). It was 0 ps before the latch enable wires were given the
drawn column's width (`doc/notes/control-wire-loads.rst`). The least margin to inputs launched
by a kit flip-flop (`sg13g2_dfrbpq_1`) on the same clock is at ff, 1.32 V, -40 C. There the
flip-flop changes its output 100 ps after CLK rising against a hold time of 0 ps, so such
inputs hold with a margin of 99.9 ps, which is what clock skew between the launching
flip-flops and the macro may take (row `hold_margin_fast_cold`, at least 50 ps).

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
| row decoder | SPICE | `spice/outread_rowdec.spice` |
| control | SPICE, with PDK standard cells for the clock buffer and the enable gates | `spice/outread_ctrl.spice` |
| column, slice, macro | SPICE, typed out by `spice/gen_netlists.py` | `spice/outread_column.spice`, `spice/outread_slice.spice`, `spice/outread_macro.spice` |

The column is drawn at a pitch of 5.86 um and 2.6 um a row, and every bench simulates its
extraction (capacitance, `signoff/outread.toml` names its layout). The extraction carries the
column's own bitline and wordline wires: 15.2 fF on RBL, 7.9 fF on WBL and 11.2 fF on WBLB, and
3.52 fF of WWL, 2.27 fF of RWL and 2.22 fF of RWLB a row. The column's schematic carries no wire
load. The slice holds the control block, the row decoder, the far-end column (bit 15) with its
output latch, the wordline load of the other 15 columns on every row (`outread_wlload`, with the
extracted wordline capacitance of 15 columns as the PDK's `cparasitic`), and the load of the
other 15 receivers and output latches with the full-width wire on ENR (`outread_enrload`).

![column layout](doc/outread_column.png)

The column layout, drawn by `layout/outread_column.tcl` (`doc/plot_layout.py` drew the picture):
the 16 rows above, with the receiver and the write driver at the foot.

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
| standby | macro, every cell, RBL and output latch set by `.ic`, clock stopped, 25 ns settled, 15 ns averaged, checkerboard and its inverse | i_array_ua, i_macro_ua |
| power | macro, random reads and writes at 200 MHz | p_avg_uw |
| energy | macro, alternating against repeated data | repeat_to_alternate_pct |
| fight | column: the cell's read path against the engaged holder with RBL at the receiver threshold, both polarities | fight_ratio, holder_load_ff |
| rblleak | column: RBL held 1 us against 16 cells storing the opposite value, both polarities | holder_to_leak_ratio, rbl_excursion_mv, rxo_flips |
| skew | column with its row's load: far row read with RWLB on time, 50 ps late and 50 ps early at the cell's pins | bit_errors, access_change_ps |
| hold | slice: every input moved a set delay after CLK rising, the delay halved between a pass and a fail; a kit flip-flop's launch delay beside it | t_hold_ps, hold_margin_ps |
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
| Q budget, latest valid Q after CLK rising (`q_budget_ns`) | 4.0 ns, the specification's read access limit, 1.98 ns above the worst extracted access |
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
