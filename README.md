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

All figures below come from the schematic view, with estimated wire loads, and from one run of
`signoff run signoff/outread.toml` (the CI run) unless the row says otherwise. No layout is
drawn yet, so no figure is from an extracted netlist. Limits are the specification's. The
column "ss 105" is ss at 1.08 V and 105 C.

| figure | limit | tt | ss_cold | ss 105 | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|---|---|
| bit errors, function bench (slice, 48 bits read) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| bit errors, walking one on the macro (256 bits read) | 0 | 0 | 0 | | 0 | 0 | 0 |
| bit errors, every input at t_su (access bench, 10 reads) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| read access, CLK to Q, worst edge (ns) | 4.0 at ss_cold | 1.251 | 2.202 | 2.047 | 0.904 | 1.610 | 1.569 |
| RWL to RWLB skew, far column (ps) | | 13.4 | 8.3 | 15.0 | 14.9 | 19.5 | 15.7 |
| bitline write margin, mean - 3 sigma of 30 samples (mV) | 120 min at ss_cold | | 288.1 | | | | |
| hold SNM at 1.08 V, mean - 3 sigma of 30 samples (mV) | 150 min at ff_hot | | | | 327.1 | | |
| standby current, array (uA) | 1.0 at ff_hot | | | | 0.806 | | |
| standby current, whole macro (uA) | | | | | 2.81 | | |
| average power, 200 MHz, random reads and writes (uW) | 400 at tt | 202.3 | | | | | |
| read energy, alternating data (fJ a read) | | 1281 | 986 | | 1758 | 1031 | 1028 |
| read energy, repeated data (fJ a read) | | 574 | 455 | | 752 | 466 | 462 |
| repeated over alternating read energy (%) | 40 (stretch) | 44.8 | 46.2 | | 42.8 | 45.2 | 44.9 |

The N-curve of the cell is not judged by a row and was run alone with
`signoff sim signoff/outread.toml ncurve --corner CORNER`:

| corner | SVNM (mV) | SINM (uA) | WTV (mV) | WTI (uA) |
|---|---|---|---|---|
| tt | 410 | 71.1 | 627 | -4.01 |
| ss_cold | 416 | 52.5 | 548 | -2.89 |
| ff_hot | 394 | 45.8 | 691 | -4.23 |

The stretch energy ratio is missed, and the design's own targets are missed in the read path.
A scratch run of the slice at tt gave CLK to ENR 0.21 ns (target 0.25), ENR to the far RWL
0.23 ns (target 0.12), RWL to the receiver output 0.58 to 0.60 ns and receiver to Q 0.15 to
0.21 ns (targets 0.40 and 0.12), so access is 1.25 ns against a 1.0 ns target at tt and 2.20 ns
against 2.0 ns at ss_cold, well inside the 4.0 ns limit. Standby is 0.81 uA against a 0.6 uA
target. Unmet rows and parts not built yet are listed in `signoff/pending`.

## Set-up and use

Two commands do all set-up on a fresh machine and run the work:

```
make typical     # the pattern set written and read at tt on transistors
make test        # the project's tests (pytest)
```

The following tools must be on the machine: ngspice 45, xschem, the IHP SG13G2 PDK under
`$PDK_ROOT` (default `/opt/pdk`), Python 3 with pip, and `signoff`, the sign-off command. Only a
last line of `SIGNOFF PASS` from `signoff run signoff/outread.toml` is signed off. `SIGNOFF OPEN`
means that every failing item is on the pending list `signoff/pending`.

| target | what it does |
|---|---|
| `make typical` | netlists the schematics and runs the function bench at tt |
| `make corners` | the function and walk benches at the five corners, and at ss, 1.08 V, 105 C |
| `make crossings` | the shortest bench of each block at the crossings of the ranges (`doc/crossings.rst`) |
| `make mc` | the write-margin, hold-SNM, fight and rblleak benches with 300 mismatch samples |
| `make check` | the tests, the generated-file checks and `signoff run` on the macro |
| `make netlist` | the leaf schematics to `build/netlist/` |
| `make layout` | draws the column with Magic into `build/gds/outread_column.gds` and measures LU.b and the wide-metal spacings on it (`python3 -m outread.rules`) |
| `make extract` | extracts the drawn column and runs its `column` bench at tt |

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
| hold, CE, WE, A and D after CLK rising (t_h) | 0 ns | the input latches at ff, 1.32 V, -40 C: a hold time of -6.25 ps, with LE falling 41.5 ps after CLK rising |
| read window | CLK high | ENR is high while CLK is high |

The hold time was found by the `hold` bench, which moves every input a set delay after CLK
rising and halves the delay between a passing and a failing run. Its largest value over the
five corners and the crossings of the ranges is -6.25 ps, at ff, 1.32 V, -40 C. There a kit
flip-flop (`sg13g2_dfrbpq_1`) on the same clock changes its output 100 ps after CLK rising, so
inputs launched that way hold with a margin of 106.3 ps, which leaves room for clock skew
between the launching flip-flops and the macro (row `hold_margin_fast_cold`, at least 50 ps;
the runs are listed in `doc/crossings.rst`).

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
`python3 -m outread.patterns score BENCH`. The DC margin benches are scored by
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
| column (`signoff/outread_column.toml`) | extracted column alone, inputs through kit cells, every row written and read both ways | bit_errors |

Rows that are not met yet, and every part of the specification that is not built yet, are
listed in `signoff/pending` with their best figure or their reason. The project's review of the
plan is in `doc/design_review.rst`, and design failures met on the way are in `doc/notes/`.

## References

- M. U. Mohammed, "Novel Non Precharging Single Bitline 8T Static Random Access Memory",
  M.S. thesis, University of Missouri-Kansas City, 2016: chapter 2.4 (the non-precharge
  single-ended cell), chapter 5.2 (N-curve figures) and chapter 5.3 (bitline write margin).
- P. Kavitha Reddy, T. Vasudeva Reddy, K. Madhava Rao, "Design, Simulation & Comparison of
  Novel TG8T SRAM with Traditional SRAM Design", Open Access International Journal of Science
  & Engineering: the transmission-gate read access.
