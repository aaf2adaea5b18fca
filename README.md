# helvchar

helvchar characterises the sky130 standard cells of sky130_fd_sc_hd and sky130_fd_sc_hdll at supply corners that the kit does not ship. It simulates each cell as drawn, from the netlist that `signoff extract` writes from the kit's layout, with the kit's device models in ngspice, and writes one Liberty file per cell and corner and a merged corner library. Every number in a written library comes from helvchar's own ngspice runs; the kit's Liberty gives only names, functions, units, thresholds and index grids.

## Setting up

On a fresh machine, run:

```
make
make check
```

`make` installs helvchar into a local virtual environment (`.venv`), builds the default corner library `build/hd/tt_025C_0v90/sky130_fd_sc_hd__tt_025C_0v90.lib`, prints its path and the number of cells in it, and ends with the final check of the cells left out of it (see Your own cell list). It runs as many steps at a time as the machine has cores. To use fewer, give `make JOBS=4`, or give make its own `-j` (`make -j1` builds one step at a time). The arcs of one cell are characterised in parallel on job slots borrowed from make's jobserver, so the whole build never runs more ngspice processes than the job count. Each arc, timing-check table and input-capacitance run of a cell prints a line as it finishes, with its grid, its ngspice runs (and a check's transients) and its seconds.

On a fresh clone of commit c75d024 with an empty HOME, the whole of `make`, including the installation, took 5 min 9 s on 8 cores and 7 min 46 s on 2 cores (the same machine held to two cores with `taskset`). `make -j1` took 15 min 10 s there. The three libraries were byte-identical. On 8 cores the longest single step there was hd `a21oi_2` B1 to Y, whose three side states took about 4 minutes one after another. The side states of an arc now run in parallel as well, and the default library holds the flip-flops, so those figures no longer describe the current tree; they were not measured again.

`make check` is the test command: it runs the unit tests and, beside them, builds the CI sample afresh and runs the VDDmin samples of the cells in `cells/vddmin.txt` afresh (see VDDmin samples). It then reads every written library with yosys-abc, maps the small design on each of them with Yosys and prints the cell counts, runs `signoff run` whole on each sign-off configuration, prints the shipped-corner median error against the kit's tables of the extracted cells and of the cells on their schematic, each with its median for each cell and table (from the points that sign-off compared), and the clock-to-Q of each flip-flop as a share of the kit's at the kit's third clock slew and its third and fifth loads, marking any more than 10% away. It then prints the pending list, and ends with each library's summary and the final check of the cells left out (see Your own cell list). CI (`.ci/run`) calls `make check`.

## Tools

| Tool | Used for |
| --- | --- |
| GNU make 4.4 or newer | the flow; it needs `.NOTINTERMEDIATE` to remake the record of a cell that failed |
| `signoff` | the project's sign-off. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`. `signoff extract` (Magic and Netgen underneath) also writes the cell netlists that helvchar characterises. |
| ngspice (45) | every simulation, one thread a run, each started from the kit's ngspice initialisation |
| yosys-abc | reading each written library as Yosys' `abc` pass does; it skips the flip-flops, which `dfflibmap` maps |
| Yosys | mapping the small design on each written library, and `dfflibmap` in the final check |
| OpenSTA, Yosys | read by `signoff` for its Liberty checks |
| Python 3.11 or newer | helvchar itself, with numpy, scipy, Jinja2 and liberty-parser from PyPI |

The kits are read from `$PDK_ROOT` (default `/opt/pdk`): `sky130A` (models and their ngspice initialisation, hd netlists and Liberty) and `sky130_fd_sc_hdll` (CDL netlists and gzipped Liberty).

## How a library is made

A corner is a TOML file under `corners/` that gives `process`, `vdd` and `temp`. Its file name must be the kit-style name that those values give (`tt_025C_0v90`, `ss_n40C_1v44`), or helvchar refuses it. A temperature outside -40 to 125 C is characterised but flagged as extrapolated on the command line and in the library's `comment`.

The flow for one library and corner is run by make, one command a step.

| Step | Command | Writes |
| --- | --- | --- |
| Model include | `helvchar models` | `build/models/tt.spice`: only the MOS and poly-resistor model files of the kit's `tt` section, which ngspice loads many times faster than the whole section |
| Cell views | `helvchar views` | `build/<lib>/cellview/*.json`: pins, functions, area and index grids from the kit's `tt_025C_1v80` Liberty; no table value is read |
| Netlists | `helvchar netlists` | `build/<lib>/netlists/<cell>.spice`, each cell as drawn (or on its schematic, see below), and `netlists.json` naming the source of each |
| Reach | `helvchar reach` | the largest output transition of each cell at its largest kit slew and load |
| Ceiling | `helvchar ceiling` | `ceiling.json`: the largest reach of the corner's cells, rewritten only when it changes |
| Characterise | `helvchar characterise` | `build/<lib>/<corner>/cells/<cell>.json` and `.lib` |
| Merge | `helvchar merge` | `build/<lib>/<corner>/<lib>__<corner>.lib` and its `.excluded` list |
| Final check | `python -m helvchar.exclusions` | nothing; it fails unless every cell left out stands on `signoff/pending` |

Timing sense and side states are derived from each output's function, never copied. A side state is a level of every other input under which the output follows the arc's input. An input whose effect changes sign with the other inputs (mux2i_1's S) gets a `positive_unate` and a `negative_unate` timing group, each with its own side states. Before any transient, one deck per arc sets each side state and runs an operating point with the input low and with it high. The output must then sit within 10% of the supply of the rails that the sense gives, or the cell stops with the name of the state that does not sensitise the arc.

Every side state is simulated at every table point. The kit writes these tables without `when`, and so does helvchar: at each point and output edge the table holds the delay of the slowest state and that state's transition. States whose delays lie within 0.1% of the slowest count as equally slow, and the one of them with the largest transition is taken. Without this, solver noise in near-equal delays switched hdll `a21oi_2` B1 to Y between states whose fall transitions differ by 5%, at input slews of 56 to 225 ns at 0.9 V, and no table could follow it. The file `<arc>_slowest.csv` in the arc's run folder (`build/<lib>/<corner>/run/<cell>/<arc>/`) lists which state that was, point by point.

Every ngspice run starts from a `.spiceinit` in its own run folder. It holds the kit's `libs.tech/combined/spinit` as it stands when the run starts (`set ngbehavior=hsa` and `set ng_nomodcheck` in this kit), then one thread and no prompt, and an `echo` of each variable that the kit's file sets. A run in which one of them does not come back with the kit's value stops with the deck's name, and so does a missing or unreadable kit file. Sign-off's own decks run with the same two settings (its `.spiceinit` lies under `build/signoff/<config>/spice/`). ngspice's default mode makes the ss models at -40 C fast: hdll `buf_1` at ss_n40C_1v44 and the kit's middle slew and load gives 276.8 ps rise and 216.8 ps fall in it, against 289.1 ps and 222.3 ps from the kit's initialisation, as a run of `tests/test_initialisation.py` prints them.

The points of one side state of an arc run in one ngspice process, which loops over them with `alter`. ngspice reads a measurement result or a `let` vector before a node of the same name, whatever the case, so every name that a deck defines starts with `hv_`, which no pin of either kit does. With the measurement named `d1`, every hd cell with an input `D1` read its own result back (`tests/test_deck_names.py` checks every template against every pin of both kits). The input is a straight ramp whose threshold-to-threshold time, derated by the library's `slew_derate_from_library`, is the table slew (hd 1.0, hdll 0.75, both with 20 and 80% thresholds). Delays are measured at 50%. A failed measure, a missing or non-finite result or any ngspice error stops the cell with the deck's name.

Each delay transient ends with ngspice's `stop when` once the output has crossed past the farthest level measured on the last measured edge, and the stop is deleted before the next point. A point that integrates the input's charge for pin capacitance runs to its end, because ngspice returns an integral that a stop cut short with no error. The condition on the output comes first in each stop line: with the condition on time first, ngspice 45 adds a breakpoint at that time, and a rise transition of hd `nand2_1` moved from 273.753 to 273.463 ps. `tests/test_stop_when.py` runs decks of a combinational cell and a flip-flop with and without their stops and compares every printed value.

Each table starts from the kit's index values for that arc. At a corner whose outputs are slower than the kit's largest slew, points are appended to the slew axis at the axis' own last ratio while they stay below the corner's ceiling, and the ceiling itself ends the axis. The table is then refined: the centre of every rectangle of the grid is simulated and compared with bilinear interpolation, and where it misses by more than 3% and 1 ps, the rectangle's edge midpoints are simulated and the axis along which they miss worse gains the midpoint. One interval an axis is split a round, worst first, up to 25 points an axis. A table that still misses is not written; its cell is left out of the library and listed with its error.

Input capacitance is the charge drawn from the input source over each edge, divided by the supply, at the middle point of the kit's grid, in the side state that draws most. `rise_capacitance` and `fall_capacitance` are the two edges and `capacitance` is their mean.

## Netlists

The kit's tables were made from drawn cells, and a schematic netlist carries neither diffusion areas nor wiring capacitance. Built from the kit's schematics, the flip-flops came out 20 to 50% too fast against the kit's tables and their clock pins a quarter too light. helvchar therefore characterises the netlist that `signoff extract` writes for each cell: Magic extracts the kit's GDS (capacitance only, no resistance), Netgen matches it with the kit's schematic, and the flat netlist keeps the schematic's port order. It holds every transistor with its `ad`, `as`, `pd` and `ps`, and a capacitor for the wiring between each pair of nets. Sign-off's configurations set `parasitics = "c"`, so `signoff run` simulates the very same extraction.

`helvchar netlists` runs `signoff extract` on the library's sign-off configuration for the cells of the cell list and keeps each netlist as `build/<lib>/netlists/<cell>.spice`. A cell stays on its schematic only when `signoff extract` reports that its layout does not match its schematic, or that a device of its schematic can't be matched. Any other failure (a missing tool, a crash, an unread line, a missing file) stops the build. The step also stops unless the cells on their schematic are exactly the cells that the sign-off configuration lists with `[[cell]] netlist`, pointing at the file that helvchar characterises, and unless each has a `helvchar:netlist:<cell>` row on `signoff/pending` with the reason that `signoff extract` printed. A cell that stops matching after a kit update therefore can't pass for a drawn one. Sign-off judges the cells on their schematic apart, against the looser bound of a plain netlist.

| Library | Cell on its schematic | Reason given by `signoff extract` |
| --- | --- | --- |
| hdll | `a21oi_2` | The layout holds 5 `nfet_01v8` and one more net where the CDL holds 3. |
| hdll | `conb_1` | The CDL gives its poly resistors no width. |

On its schematic, an hd cell is the kit's SPICE as written. An hdll cell is converted from the kit's CDL: `M` devices become `X` instances of `sky130_fd_pr__<model>`, sizes stay in microns, `sa`, `sb` and `sd` are kept, and CDL-only keys are dropped. An `nfet_01v8` narrower than 0.42 um, below the model's narrowest bin, becomes `special_nfet_01v8` (as hd's SPICE names its own 0.36 um flip-flop transistors), and `conb_1`'s resistors get the width and length of the cell's poly resistor marker in the kit's GDS (0.48 by 0.045 um, hd's figures). The extracted netlists need neither: Magic already names the narrow devices `special_nfet_01v8` and measures every resistor.

Each run folder holds the netlist that its decks include, written from the netlist step's file. For nominal runs, parallel fingers (transistors of one model and size on the same four nodes, drain and source in either order) are merged into one instance with `m` and `mult` equal to their count and their areas and perimeters averaged, which keeps every current and junction capacitance. A finger written with drain and source the other way round has its `ad` and `as`, and its `pd` and `ps`, exchanged before the average. hd `inv_8`, 16 instances as extracted, runs as 2. Mismatch runs keep every finger and split a device with `m` above 1 into that many instances, because the models draw one threshold shift per instance. No command runs mismatch yet.

### Kit median at tt_025C_1v80, schematic and extracted

Both builds were made here on 2026-12-21 and judged by `signoff run`. The schematic build is commit 767c43e, built in a worktree of its own with `make ci`. The extracted build is commit 7f17c25, built in a fresh clone with `make ci`. The samples in `lib/` come from a build of commit c81fda0 made here on 2026-12-22 with `make libraries`, whose libraries differ from 7f17c25's in the timing-check tables alone. The extracted timing-check figures are those of that build, from `signoff run` and `helvchar figures` on it. Each entry gives the median error against the kit's table, schematic / extracted, over the points that sign-off compared. The tables below were printed by `helvchar compare` from sign-off's two `reference.tt_025C_1v80.csv` files. The row "all cells" takes every compared point of the library, while sign-off's own figures take each group apart.

| Library | Schematic build (sign-off) | Extracted build (sign-off) | Timing checks |
| --- | --- | --- | --- |
| hd | 8.66% | extracted group 6.19% | 40.8% / 10.7% |
| hdll | 12.46% | extracted group 6.88%, plain group (`a21oi_2`) 15.63% | 30.9% / 7.1% |

hd:

| Cell (schematic / extracted) | cell_rise | cell_fall | rise_transition | fall_transition | all |
| --- | --- | --- | --- | --- | --- |
| `a21oi_2` | 8.6% / 2.3% | 6.1% / 9.4% | 8.3% / 1.5% | 4.4% / 3.9% | 6.6% / 3.8% |
| `buf_1` | 15.8% / 11.6% | 7.3% / 10.0% | 12.1% / 15.9% | 15.8% / 1.8% | 13.0% / 9.9% |
| `dfrtp_4` | 33.3% / 2.0% | 18.7% / 1.2% | 16.1% / 2.0% | 19.5% / 7.2% | 19.6% / 2.7% |
| `dfxtp_1` | 28.4% / 3.2% | 37.9% / 3.9% | 13.6% / 14.6% | 15.0% / 4.2% | 24.7% / 5.3% |
| `inv_1` | 20.6% / 26.3% | 13.2% / 3.8% | 8.0% / 16.8% | 5.5% / 3.8% | 11.1% / 9.5% |
| `inv_8` | 7.9% / 2.7% | 8.7% / 7.4% | 10.1% / 4.3% | 10.0% / 2.6% | 9.1% / 4.3% |
| `mux2i_1` | 5.2% / 6.0% | 13.6% / 4.6% | 5.5% / 6.1% | 10.0% / 3.8% | 8.7% / 4.8% |
| `nand2_1` | 10.2% / 17.6% | 6.9% / 4.9% | 6.4% / 12.9% | 4.2% / 6.8% | 6.2% / 8.6% |
| `nand3_1` | 6.7% / 10.0% | 8.3% / 8.5% | 10.0% / 7.3% | 8.0% / 10.3% | 8.0% / 9.1% |
| all cells | 9.2% / 7.6% | 9.8% / 5.6% | 8.4% / 7.4% | 7.4% / 4.9% | 8.7% / 6.2% |
| timing checks |  |  |  |  | 40.8% / 10.7% |

hdll:

| Cell (schematic / extracted) | cell_rise | cell_fall | rise_transition | fall_transition | all |
| --- | --- | --- | --- | --- | --- |
| `a21oi_2` | 21.1% / 21.6% | 10.9% / 10.3% | 19.4% / 19.7% | 7.0% / 6.8% | 15.6% / 15.6% |
| `buf_1` | 10.6% / 14.0% | 12.1% / 13.0% | 7.6% / 15.8% | 10.6% / 1.2% | 10.9% / 12.6% |
| `dfrtp_4` | 32.9% / 4.2% | 20.7% / 2.7% | 22.4% / 3.0% | 25.7% / 3.7% | 23.2% / 3.0% |
| `inv_1` | 7.1% / 24.5% | 4.9% / 3.6% | 8.9% / 20.6% | 5.3% / 2.6% | 6.9% / 7.3% |
| `inv_8` | 22.2% / 3.5% | 11.0% / 6.6% | 21.8% / 9.3% | 9.9% / 4.4% | 17.6% / 5.9% |
| `mux2i_1` | 17.8% / 6.6% | 5.7% / 4.1% | 21.1% / 7.0% | 11.9% / 6.8% | 13.7% / 6.2% |
| `nand2_1` | 5.1% / 16.1% | 8.9% / 5.9% | 4.6% / 16.7% | 9.9% / 7.2% | 7.6% / 8.6% |
| `nand3_1` | 13.2% / 9.5% | 10.4% / 8.3% | 13.1% / 4.6% | 11.9% / 10.8% | 12.0% / 8.6% |
| all cells | 15.9% / 12.0% | 10.4% / 6.0% | 15.5% / 10.0% | 10.3% / 6.0% | 12.5% / 7.7% |
| timing checks |  |  |  |  | 30.9% / 7.1% |

At the kit's CLK slew of 53 ps and its third and fifth loads, clock-to-Q of the extracted build lies at 1.016 to 1.073 of the kit's for hd `dfxtp_1` and at 1.049 to 1.121 for hdll `dfrtp_4`. hdll `dfrtp_4`'s falls (1.121 and 1.105) are more than 10% above the kit's and stand on `signoff/pending`.

The flip-flops' clock-to-Q in the kit's tables follows the kit's older model library, `libs.tech/ngspice`. `tests/test_model_release.py` runs helvchar's own clock-to-Q deck of hdll `dfrtp_4` from its extracted netlist at tt_025C_1v80, the kit's third CLK slew and its third and fifth loads, once with the `libs.tech/combined` models that helvchar characterises with and once with section `tt` of `libs.tech/ngspice`. Its run at commit 046975d printed these shares of the kit's tables:

| Table | Load | `libs.tech/combined` | `libs.tech/ngspice`, section `tt` |
| --- | --- | --- | --- |
| cell_rise | 4.55 fF | 1.063 | 0.966 |
| cell_fall | 4.55 fF | 1.121 | 1.003 |
| cell_rise | 41.4 fF | 1.049 | 0.950 |
| cell_fall | 41.4 fF | 1.105 | 0.988 |

The older models are not better on the whole. A build of the CI sample at tt_025C_1v80 with each model library, made apart from the project and judged by sign-off's reference check (the architecture's Models and netlists section), put the kit median at 7.3% (hd) and 8.3% (hdll) with section `tt` of `libs.tech/ngspice`, against 6.2% and 6.9% with `libs.tech/combined`. helvchar and sign-off therefore keep the combined models, and the falls of hdll `dfrtp_4` stay on `signoff/pending` with this cause. For the other differences from the kit's tables no cause has been found. Note that section `tt` of the older library models `special_nfet_01v8` through the ordinary `nfet_01v8` model, while the combined library loads a model of its own, so the two runs also differ in those four devices of the cell.

## Flip-flops

A cell with an `ff` group (hd `dfxtp_1` and `dfrtp_4`, hdll `dfrtp_4`) gets its `ff` group and functions from the kit's view, and its arcs and timing checks from that group: `clocked_on`, `next_state` and, for `dfrtp_4`, `clear : "!RESET_B"`. Latches, presets, falling-edge clocks and cells with inputs outside the `ff` group (scan) are refused by name.

| Liberty group | Pin, related pin | Tables | How it is measured |
| --- | --- | --- | --- |
| `rising_edge`, `non_unate` | Q, CLK | `cell_rise`, `cell_fall` and their transitions | a clock edge that stores 1, then one that stores 0 |
| `clear`, sense from the function, `when` CLK and !CLK | Q, RESET_B | `cell_fall`, `fall_transition` | RESET_B asserted with 1 stored, slowest of the two D levels |
| `setup_rising`, `hold_rising` | D, CLK | `rise_constraint`, `fall_constraint` | bisection of the D-to-CLK offset |
| `recovery_rising`, `removal_rising` | RESET_B, CLK | `rise_constraint` | bisection of the RESET_B release against CLK |
| `min_pulse_width` | CLK (high and low), RESET_B (low) | `rise_constraint`, `fall_constraint` | bisection of the pulse width; a clock pulse is the wider of storing 1 and storing 0 |

Every flip-flop testbench writes the stored value with a clock edge (or holds it with the clear) before the measured edge, and checks that the output sits at the right rail just before it. Recovery and removal are measured with the clock still while the clear holds, and the kit's tables agree with that at the one point tried: at 1.8 V and 0.01 ns slews, plain ngspice decks on hd `dfrtp_4`'s extracted netlist gave a recovery of -212.0 ps with the clock still (its table: -212.3 ps) and -178.1 ps with the clock high and low for 2 ns while the clear held, against the kit's -217.7 ps. With clock edges during the clear, recovery is longer than the table gives, and a release at the table's value can fail to store D, as it did there. At 0.9 V, with 40 ns clock phases, recovery came 2.05 ns later than with the clock still, and a release at the table's value pushed clock-to-Q out by 17% (runs at d0a14f8, design review T2). In the clear arcs, the phases that write the state last as long as the arc's window at its fastest clear slew and largest load, the same for every point of a table, and only the measured phase grows with the slew. At 0.9 V some internal stack nodes of hdll `dfrtp_4` settle by leakage over microseconds, and at a RESET_B slew of 161 ns its Q fall transition grew by 20% when the measured edge came 10 us instead of 50 ns after the clock edge (plain ngspice decks on the extracted netlist of the commit 0a5faa6 build, design review N13). A set-up that grew with the slew would put that drift on the slew axis. The power-up state therefore does not matter: `tests/test_flipflop.py` starts hd `dfxtp_1` with Q forced low and with it forced high, and requires the same clock-to-Q within 1% (its runs here gave equal values to 0.001 ps).

The delay tables are refined like the combinational ones. The clear arc is written once per clock level, because the slowest clock level changes with the RESET_B slew and the transition of the slowest level jumps where it does. The timing checks use the kit's index values (`related_pin_transition` by `constrained_pin_transition`, or `related_pin_transition` alone for pulse widths), each shape with its own template (`vio_3_3`, `constraint_3`). A check is met where clock-to-Q (RESET_B-to-Q for the clear pulse) is at most the kit's `violation_delay_degrade_pct` (10%) above its value with a generous margin, and the output ends within 10% of the supply of its new rail. Every check is measured with the output loaded by the middle load of the kit's clock-to-Q grid (hd `dfxtp_1` 9.0 fF, hd `dfrtp_4` 16.6 fF, hdll `dfrtp_4` 13.7 fF), and at a smaller load the hold checks at 0.9 V are optimistic: at 0.5 ns slews, the search of `tests/directhold.py`, run at d0a14f8 with its load set to 5 fF, put the three flip-flops' hold fall limits 22 to 42 ps (3 to 6%) later than at the check load. In the hold testbench, D takes the value that the measured edge must store at least the setup search's generous margin and one settling time before that edge, so that the set-up of that value does not shift the hold. Removal is met where the output stays within 10% of the supply of the rail the clear holds. One ngspice session searches every point of a table in turn on a grid of 2^14 cells of its bracket. It checks that the generous end of the bracket passes and the other end fails, and writes the first grid value that passed, with the cell width as the table's `resolution_s` in the record. The first point of a table halves the bracket 14 times. Each later point starts from a window of 33 cells around the value that the points before it predict (the plane through three neighbours inside the table, the line through the two before it along an edge), runs both window ends, doubles the window toward the end that did not bracket until it does, and halves the rest. Where pass and fail change once, that gives the grid value that plain halving gives. A bracket whose ends do not pass and fail as stated stops the cell. The largest time step of a check transient is a hundredth of the output's settling time, and a four-hundredth in the hold tables. Between the builds of commits 1e3be72 and c81fda0, which differ in this step alone, the 11 hold entries at 0.9 V that missed the direct search of `tests/directhold.py` (see Hold checks against a direct search) moved by 7 to 71 ps, and 10 of them came within its bound. At a fiftieth, scans of 129 grid values around six points of hd `dfrtp_4` at 0.9 V changed from fail to pass five times at two of them (see Timing-check resolution below). Pulse widths below the input's full ramp are triangles that do not reach the rail. Pin capacitance is the charge drawn over each edge of each input, at the middle kit slew, in the level of the other inputs that draws most.

### Timing-check resolution

`python tests/checkpoints.py measure` searches one point of each check kind of hd `dfrtp_4` at tt_025C_0v90 by plain halving, then runs the 129 grid values from 64 cells below the value it found to 64 cells above, and counts how often pass and fail change along them. The settling times that size each point's windows come from `tests/cases/hd_dfrtp_4_0v90_settle.json`, which `python tests/checkpoints.py case` wrote from the record of that cell in a CI build of commit 6ee7aa3. Each entry below gives the value in ps and, in brackets, the number of changes over its scan. The last row gives the CPU seconds of the six searches, each point's search in a session of its own.

| Point | step 1/50, 14 halvings | 1/100, 14 | 1/200, 14 | 1/400, 14 | 1/50, 9 | 1/50, 10 | 1/50, 12 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| `min_pulse_width` CLK low, slew 0.5 ns, storing 0 | 9370.66 (5) | 9376.41 (1) | 9392.20 (1) | 9389.32 (1) | 9370.66 (1) | 9370.66 (3) | 9370.66 (3) |
| `setup_rising` D rise, slews 0.5 and 0.5 ns | 2077.87 (1) | 2095.71 (1) | 2089.77 (1) | 2086.79 (1) | 2092.74 (1) | 2092.74 (1) | 2080.85 (1) |
| `hold_rising` D fall, slews 0.5 and 0.5 ns | -607.16 (1) | -560.34 (1) | -551.42 (1) | -551.42 (1) | -546.97 (1) | -582.64 (1) | -600.47 (1) |
| `recovery_rising` RESET_B, slews 0.5 and 0.5 ns | -3587.98 (1) | -3558.25 (1) | -3561.22 (1) | -3561.22 (1) | -3519.60 (1) | -3567.17 (1) | -3579.06 (1) |
| `removal_rising` RESET_B, slews 0.5 and 0.5 ns | 7036.24 (5) | 7042.18 (1) | 7062.99 (1) | 7068.94 (1) | 7039.21 (1) | 7039.21 (1) | 7039.21 (3) |
| `min_pulse_width` RESET_B low, slew 0.5 ns | 9697.41 (1) | 9697.41 (1) | 9707.16 (1) | 9710.41 (1) | 9705.00 (1) | 9705.00 (1) | 9700.66 (1) |
| CPU seconds of the searches | 12.4 | 21.4 | 37.1 | 65.9 | 8.5 | 9.1 | 10.5 |

The grid cells are 1.1 to 3.0 ps with 14 halvings and 35 to 95 ps with 9. With the step of the first build, a fiftieth of the settling time, the clock's low pulse and the removal passed inside a failing band, and the clock pulse's table held a value from that band. Fewer halvings did not mend it: 10 and 12 halvings still wrote the clock pulse's 9370.66 ps, which passes inside the band, and its scan changed three times. With 9 halvings the scan changed once only because its grid of 46 ps steps over the band. A hundredth of the settling time made every scan change once, for 1.7 times the CPU of the searches, so the check transients now take that step. A finer step near the judged edges alone was tried at the first row only, and not built. ngspice takes one largest step for a whole transient, so `python tests/checkpoints.py forced` runs that row's scan deck at a fiftieth again with a source of its own whose corners force time points 150, 300 or 600 ps apart from 44 to 70 ns, which covers the clock's low pulse and the judged crossing. Those scans took 2.6, 1.7 and 1.3 times the CPU of the same deck with the source holding a single corner at 44 ns, where a hundredth everywhere took 1.9 times the scan at a fiftieth. All four changed once, at 9352 to 9392 ps, the single corner included. The failing band thus comes from the time steps that the solver happens to take, and this point's value moves by about 20 ps either way with them. The values still move by up to 27 ps between a hundredth and a four-hundredth (the removal), which is more than the grid cell, so `resolution_s` in the record is the search's cell and not the error of the step. The table was printed at commit dbc4236 by `python tests/checkpoints.py measure`, with `--divisors 50 100 200 400` and with `--steps 9 10 12 --divisors 50`. The forced runs were made by `forced` of the commit after it, on the scan deck that run wrote. Each search and scan ran on one of four cores while other builds ran on the other four, and the totals moved by under a tenth (one search by up to 40%) against an earlier run of the same searches. The same two commands at commit 1e3be72, whose hold testbench sets the data up earlier, gave every value and count of the table again. Their CPU seconds were 13 to 30% higher, with eight other simulations sharing the machine.

In the build of commit c81fda0 that made the samples in `lib/`, every timing-check table of the three flip-flops at both corners was searched again by plain halving in a session of its own, from the build's own records and at its step. 44 of the 48 tables came out identical, every hold table among them. Four entries of the other four, all at 0.9 V, lie 5 to 31 ps apart: a clock pulse and a setup entry of each of hd `dfxtp_1` and hdll `dfrtp_4`. Scans of 64 grid cells either side of each show pass and fail changing 3 to 5 times, with failing values a few cells above the first pass, so a hundredth of the settling time does not resolve these points either. They stand on `signoff/pending` (rows `helvchar:checks:`), and the library keeps the bracketed search's values. `tests/test_check_resolution.py` keeps the setup point of hd `dfxtp_1` as a listed miss, and checks a hold point of hdll `dfrtp_4` whose scan changed three times at a hundredth and changes once at a four-hundredth. Both take the settling times in `tests/cases/hd_dfxtp_1_0v90_settle.json` and `tests/cases/hdll_dfrtp_4_0v90_settle.json`, which `python tests/checkpoints.py case` wrote from the records of the CI build of commit dbc4236, whose delay tables are those of c81fda0. `python tests/replay.py BUILD WORK` makes the re-run and the scans.

### Hold checks against a direct search

`tests/directhold.py` searches each hold entry of the three flip-flops by plain halving in ngspice decks of its own, apart from helvchar's benches. Each deck holds the extracted cell and the check load, and D stands at the value to store for at least 4 ns (1.8 V) or 100 ns (0.9 V) before the clock starts to rise. The largest time step is a ten-thousandth of that time, and the search stops at a bracket of an eighth of a step. The criterion is helvchar's: clock-to-Q at most 10% above its value with D returning half that time after the edge, and Q within 10% of the supply of its new rail. `python tests/directhold.py FOLDER --work WORK --jobs N` compares every hold entry of the libraries in `lib/` or in a build folder with it, and `tests/test_independent_hold.py` compares four entries of `lib/`. Three lie at CLK and D slews of 0.01 ns, where D stands shortest before the edge in helvchar's bench, and the fourth is the entry that misses (below).

The table gives the worst error of each hold table of the build of commit c81fda0 (the samples in `lib/`) over its nine entries, with the bound of 5% or 2 ps at that entry. It was printed by `python tests/directhold.py` with six workers on that build here on 2026-12-22. One entry misses, hd `dfrtp_4` at 0.9 V, CLK 1.5 ns and D 0.5 ns, written -18.12 ps against -21.67 ps, and stands on `signoff/pending` and as a listed miss of `tests/test_independent_hold.py`.

| Cell | Corner | `rise_constraint` | `fall_constraint` |
| --- | --- | --- | --- |
| hd `dfxtp_1` | tt_025C_1v80 | +0.33 ps at 1.5/0.5 ns (bound 3.08) | +0.32 ps at 1.5/0.5 ns (bound 4.08) |
| hd `dfxtp_1` | tt_025C_0v90 | +0.45 ps at 0.5/0.01 ns (bound 2.33) | +1.22 ps at 1.5/0.5 ns (bound 8.61) |
| hd `dfrtp_4` | tt_025C_1v80 | +0.37 ps at 1.5/1.5 ns (bound 5.78) | +3.64 ps at 1.5/1.5 ns (bound 17.39) |
| hd `dfrtp_4` | tt_025C_0v90 | -0.74 ps at 0.5/0.01 ns (bound 2.00) | +3.54 ps at 1.5/0.5 ns (bound 2.00) |
| hdll `dfrtp_4` | tt_025C_1v80 | +0.21 ps at 1.5/0.01 ns (bound 2.00) | +0.34 ps at 1.5/0.5 ns (bound 2.04) |
| hdll `dfrtp_4` | tt_025C_0v90 | +1.13 ps at 1.5/0.5 ns (bound 2.00) | +5.53 ps at 1.5/0.5 ns (bound 13.64) |

An error is the written value less the direct one, so a positive error is pessimistic, and the slews are CLK/D. The worst error is the one nearest its bound.

## VDDmin samples

For each cell, helvchar finds the supply VDDa at which each of 200 Monte Carlo samples starts to fail, following "Variation-Aware Flip-Flop Design Method for Ultra Low Voltage Operation" (Sections 3.1 and 4.1). The samples of one process and temperature serve every corner at them, so the CI sample is studied once at tt and 25 C. `make vddmin` runs the studies of `cells/vddmin.txt` and writes `build/<library>/tt_025C/vddmin/<cell>.csv`, one row a sample, with a JSON record beside it (nominal VDDa, seeds, commit, command, seconds). `make ci` and so `make check` run them afresh with seeds 1 to 200. The fit, the exclusion from the corner libraries and the corner report are not built yet and stand on `signoff/pending`.

| Column | Contents |
| --- | --- |
| `seed` | the sample's `.option seed` |
| `vdda_v` | the lowest passing supply tried above the highest failing one |
| `cause` | the cause seen at that failing supply (`retention`, `write` or `swing`), empty for a sample censored low |
| `censored` | `low` when the sample passes at 0.10 V, `high` when it fails at the largest specification supply (1.8 V) |
| `window` | the pattern window in which that failure was first seen |
| `transients` | runs of the search (transients or DC solutions) |
| `ladder_moves` | times a failure on the ladder above the result moved the bracket |
| `delay_<pin>_<pin>_<edge>_<supply>` | delay of each arc at the middle point of its table, in seconds |

**Bench.** Each input of the cell is driven through four `inv_1` of the same library in series, and each output drives four `inv_1` inputs. Drivers and loads sit in wrapper subcircuits with `mismatch_factor=0` and `MC_MM_SWITCH=0`, so only the cell under test varies (`special_nfet_01v8` answers to the second alone). Every cell of the bench is the extracted netlist that the libraries are characterised from, the cell under test with every finger its own instance. The decks integrate with Gear, `chgtol=1e-18` and `abstol=1e-15`, and a transient's largest step is a hundredth of a window.

**Stimulus.** Every window lasts 100 nominal FO4 delays of the library's `inv_1` at the supply tried. `helvchar fo4` measures that delay against supply once per library, process and temperature (`build/<library>/tt_025C/vddmin/fo4.json`), and the bench interpolates it in log time. Below about 0.2 V the inverter no longer switches rail to rail within any window, so the table ends there and is extended along its last slope. A flip-flop's pattern makes Q rise and fall by clock, and each latch holds each value while the data pin shows the other. The data pin changes only between the two windows of a clock phase, so each edge has a whole window of set-up and hold margin. A cell with an asynchronous clear or preset then has it asserted against the opposite stored value once with the clock low and once with it high, released, and the value checked. A combinational cell's output falls and rises from each input in turn, with the other inputs in the first state that sensitises it. A tie cell (`conb_1`) is judged on its static output levels.

**Failure.** At the end of each window the output is judged against the level that the pattern expects, with the 90% swing criterion.

| Cause | Condition |
| --- | --- |
| retention | in a window that holds a value, Q crosses half the supply or ends within 10% of the opposite rail |
| write | in a window that takes a new value, Q ends within 10% of the previous rail |
| swing | Q ends between 10% and 90% of the supply |

A cell whose view has no `ff`, latch, `statetable` or three-state output holds no state, so each window is judged from a DC operating point of the whole bench in that input state, which costs a fraction of a transient. Such a cell's levels are judged at the window's end only, and a wrong rail counts as write.

**Search.** Each sample is one ngspice session in pipe mode. The bench is loaded once with the sample's seed, and every supply is set with `alter`, which keeps the sample's mismatch. The search starts from the nominal VDDa plus and minus 64 mV, moves the bracket by its width where an end does not bracket, halves it to 2 mV, and then tries 16, 32 and 64 mV above the result. A failure on that ladder moves the bracket above it and the search goes on. After the search the same session loads a second circuit that holds the cell alone, with ideal ramps and a load capacitor, and runs each arc at its table's middle point at 0.9 and 1.8 V. The cell comes first in both circuits, so it draws the same mismatch in both. `helvchar vddmin` runs the samples on a `concurrent.futures` executor (a local process pool by default), one run folder a worker.

**CI sample.** The study of every cell of the CI sample does not fit in CI's budget beside the characterisation and the tests. The three flip-flops, judged by transients, cost 135.6 single-core minutes for their 200 samples each, and in a first CI run with all 16 cells judged by DC (commit 76b08b7, two cores), the unit tests alone ended after 56 minutes beside the build, with the hdll characterisation and studies still to run. That run was stopped there, after one test had failed on a bug that the next commit mends. CI therefore studies the 8 hd cells judged by DC (`cells/vddmin.txt`). `make vddmin VDDMIN_LIST=cells/vddmin_outside_ci.txt` studies the other 11, and each stands on `signoff/pending` with its cost.

The table comes from `make vddmin` of all 19 cells (both lists), run with four jobs on cores 4 to 7 of this machine on 2026-12-21, on this change's tree before its last two fixes. Those fixes do not change the searches: the FO4 measurement now sizes each supply's first window from its neighbours (its delays moved by under 1%, at most at 0.3 V), and a failed dynamic gmin stepping that a fallback completes no longer stops a sample. `make bench` printed the figures. Quantiles are empirical, linear between samples, and a sample censored low counts at 100 mV. Seconds are wall seconds of a sample on one core, the delays under mismatch included. The DC studies took 36.8 single-core minutes together and the three flip-flops 135.6.

| Library | Cell | Judged by | Runs a sample | Seconds a sample | Nominal VDDa mV | VDDa 1% / 50% / 99% mV | Retention / write / swing | Censored low |
| --- | --- | --- | ---: | ---: | ---: | --- | --- | ---: |
| hd | `inv_1` | dc | 10.9 | 0.45 | 222 | 206/223/254 | 0 / 0 / 200 | 0 |
| hd | `inv_8` | dc | 10.8 | 0.66 | 222 | 212/222/232 | 0 / 0 / 200 | 0 |
| hd | `nand2_1` | dc | 10.9 | 0.64 | 240 | 218/244/276 | 0 / 0 / 200 | 0 |
| hd | `nand3_1` | dc | 10.9 | 0.91 | 250 | 236/257/292 | 0 / 0 / 200 | 0 |
| hd | `a21oi_2` | dc | 10.9 | 1.13 | 284 | 270/284/302 | 0 / 0 / 200 | 0 |
| hd | `mux2i_1` | dc | 10.9 | 1.21 | 284 | 262/286/310 | 0 / 0 / 200 | 0 |
| hd | `buf_1` | dc | 10.9 | 0.44 | 216 | 198/220/268 | 0 / 0 / 200 | 0 |
| hd | `conb_1` | dc | 2.0 | 0.27 | 100 | 100/100/100 | 0 / 0 / 0 | 200 |
| hd | `dfxtp_1` | transient | 10.9 | 6.23 | 268 | 258/288/356 | 94 / 98 / 8 | 0 |
| hd | `dfrtp_4` | transient | 10.9 | 15.79 | 280 | 264/304/368 | 99 / 84 / 17 | 0 |
| hdll | `inv_1` | dc | 10.9 | 0.44 | 244 | 226/245/274 | 0 / 0 / 200 | 0 |
| hdll | `inv_8` | dc | 10.8 | 0.62 | 244 | 236/244/256 | 0 / 0 / 200 | 0 |
| hdll | `nand2_1` | dc | 10.9 | 0.64 | 264 | 238/266/298 | 0 / 0 / 200 | 0 |
| hdll | `nand3_1` | dc | 10.9 | 0.78 | 274 | 254/276/304 | 0 / 0 / 200 | 0 |
| hdll | `a21oi_2` | dc | 10.9 | 1.03 | 248 | 228/246/278 | 0 / 0 / 200 | 0 |
| hdll | `mux2i_1` | dc | 10.9 | 1.13 | 306 | 290/310/330 | 0 / 0 / 200 | 0 |
| hdll | `buf_1` | dc | 10.9 | 0.41 | 246 | 226/250/292 | 0 / 0 / 200 | 0 |
| hdll | `conb_1` | dc | 2.0 | 0.23 | 100 | 100/100/100 | 0 / 0 / 0 | 200 |
| hdll | `dfrtp_4` | transient | 10.9 | 18.52 | 308 | 284/324/382 | 91 / 103 / 6 | 0 |

Every combinational cell fails by swing alone, because its output settles between 10% and 90% of the supply, and both tie cells pass at 0.10 V in every sample. The flip-flops fail by write and retention in nearly equal parts, mostly in the first window that writes 1 and in the slave latch holding a value while the master takes the other. No sample of either `dfrtp_4` failed first in a window of its clear, though each sample runs them; with the four devices that RESET_B drives made 20 times longer, hd `dfrtp_4` fails at 0.5 V in the window that asserts the clear with the clock inactive (`tests/test_vddmin_bench.py`). The ladder moved the bracket of one sample (hdll `dfrtp_4`), and no sample was censored high. Every VDDa not censored lies between a failing and a passing supply tried in its own session, 2 mV apart.

## Your own cell list

A cell list is a text file with one cell name a line, without the library prefix, and `#` comments. To characterise your own list, give it to make with the libraries and corners you want:

```
make libraries CELL_LIST=cells/hd_families.txt LIBS=hd CORNERS=tt_025C_1v80 BUILD=build/families
```

Every cell of the list that can be built is built and merged. A cell of a kind that helvchar does not build (a latch, a scan, set or enable flip-flop, a three-state cell) is refused, and a cell whose view, reach or characterisation fails is left out, without stopping the others. Each is named with its reason in the library's `.excluded` list, one line a cell in the form `CELL KIND: REASON`:

| Kind | Meaning |
| --- | --- |
| `missing twin` | the kit lacks the cell, which the other library has (hdll `dfxtp_1`) |
| `refused` | a cell of a kind that is not built, with the reason |
| `failed` | a step that stopped, with its error |
| `table miss` | a table that still misses between grid points after refinement |

The merge writes the library and its list and exits 0 whatever was left out. The final check then reads each `.excluded` list against `signoff/pending` (`PENDING=` names another list). It passes a cell left out only if a row names it (the cell as a whole part of the key, and a corner in the key, if any, that is the library's) and the row's reason begins with the kind, for example `helvchar:cells:sky130_fd_sc_hd__dlxtp_1  refused: latches are not built` or `hd:liberty:sky130_fd_sc_hd__nand3_1/tt_025C_0v90/present  table miss: ...`. A support cell (`inv_1`, `nand2_1`, `buf_1`, `conb_1`) and a flip-flop that the small design maps to fail the check even with a row, because the library could not then be mapped. The flip-flops are found by Yosys' `dfflibmap` on the kit's reference Liberty, with every cell marked `dont_use` but those written and those that failed or missed a table, so a flip-flop that was left out still counts. A refused cell is never built, so the design is mapped without it (with hd `edfxtp_1` listed, `dfflibmap` would otherwise take it for the counter's enable). `make`, `make libraries` and `make check` run the final check last, after the summary, so a list with a latch writes the library of the rest and then exits non-zero until the latch is listed or removed.

`cells/hd_families.txt` holds 46 hd cells of distinct families, each with a _1 drive or the smallest. Built afresh at tt_025C_1v80 with the command above, in a clone of commit ddecc14 on this machine, its library holds 37 cells, and 9 are left out:

| Cell | Kind | Reason |
| --- | --- | --- |
| `dfstp_1` | refused | a preset is not built |
| `dlxtp_1` | refused | latches are not built |
| `edfxtp_1`, `sdfxtp_1` | refused | the enable and scan flip-flops' `next_state` is not a single pin |
| `ebufn_1`, `einvp_1` | refused | three-state outputs are not built |
| `dfrbp_1` | failed | the kit writes RESET_B to Q_N as a `preset` arc, and helvchar looks for a `clear` arc |
| `a32oi_1` | table miss | B1 and B2 to Y `fall_transition` miss by 16.2% and 17.2% between grid points at 25 by 25 |
| `o22a_1` | table miss | A1 and A2 to X `fall_transition` miss by 10.2% and 8.3% between grid points at 25 by 25 |

The final check fails on that build, because `dfrbp_1` is the only flip-flop of the list that helvchar builds, so the small design would map to it, and no pending row names the other eight.

A cell that failed is tried again by the next `make`. Its step leaves a record `<cell>.failed` in place of the target, which make then finds missing and remakes.

The views and the netlists are written by one command a library, and each cell's file is rewritten only when it changes. Adding a cell to the list therefore characterises that cell and merges again, and removing one merges again, while the other cells keep their records. The exception is the slew ceiling: every table's slew axis ends at the corner's ceiling, so a cell whose reach raises it (or whose removal lowers it) rebuilds every cell of the corner. `ceiling.json` holds the value alone and is rewritten only when the value changes, and the merge refuses a record made with another ceiling. `tests/test_make_flow.py` runs these cases through the Makefile on a small list at tt_025C_1v80 and checks which files each run rewrote.

## Mapping

`make map` maps the small design `designs/counter_shift.v` (a 4-bit counter with load and enable and no reset, a 4-bit shift register with an active-low reset, and some logic with a constant output) on each corner library with Yosys, using `dfflibmap`, `abc` and `hilomap` with that library alone, and prints the cell count of each mapped netlist. The netlist is kept in `build/mapping/` only if every instance is a cell of the library, no Yosys internal cell remains, no constant is left without a tie cell, and the flip-flop count equals the design's. On hdll, which has no `dfxtp_1`, Yosys maps the flip-flops without reset to `dfrtp_4` with RESET_B tied high by the library's `conb_1`. A library that lacks a cell kind the design needs (no flip-flop, or no tie cell) stops with the reason and its `helvchar:mapping:<library>` pending row, and `make map` fails.

A cell of the cell list that a kit does not have (hdll `dfxtp_1`) is a missing twin. It is named when the views are written, every later step records it without simulating, and the merged library's `.excluded` list and `make`'s summary name it.

## Sign-off

`signoff/hd.toml` and `signoff/hdll.toml` set `parasitics = "c"`, so that sign-off simulates the same extraction that helvchar characterises, and give each cell on its schematic its `[[cell]] netlist`. They include the locked corner specifications `signoff/hd.limits.toml` and `signoff/hdll.limits.toml`, which are copies of the project's lock and are never edited. Every unmet figure and every part of the requirements that is not built yet stands on `signoff/pending`, one row each with its reason. `make pending` prints it and fails if an accuracy gate (the kit median or a between-point check) stands on it.

## Committed samples

`lib/` holds the merged CI-corner libraries of both kits, as `make samples` copies them from a build of the tree they were committed with. Sign-off compares them with the libraries it has just built (`[[rebuilt]]`).

## Benchmark

`make bench` prints, for each cell and corner of the last build, the number of arcs and side states, the number of timing-check tables of a flip-flop, the ngspice runs, the characterisation time, the final grid of each arc and its worst between-point error. A timing-check table counts as one ngspice run, because one session searches all of its points. A missing twin is listed with its reason and no figures. The arc seconds add up the time of each arc's reach and characterisation, each on one core. The wall seconds are those of the cell's two commands, whose arcs can run at the same time.

A second table gives each VDDmin study found in the build: how it was judged, its samples, the transients (or DC solutions) and wall seconds a sample, the shares censored low and high, the samples whose bracket a ladder failure moved, the VDDa quantiles at 1%, 50% and 99%, the count of each cause and the nominal VDDa.

The extracted build costs less than the schematic build before it. Both trees were built at the same time on this machine on 2026-12-21, each in a fresh clone held to two cores of its own with `taskset`, by `make ci JOBS=2` and then `make bench`: commit 6ee7aa3 (extracted netlists) on cores 4 and 5, and commit 767c43e (schematic netlists) on cores 6 and 7, while other work ran on the remaining cores. Arc seconds move by about a fifth with the load of the machine, so only figures from one sitting compare.

| Library and corner | 767c43e (schematic) | 6ee7aa3 (extracted) |
| --- | --- | --- |
| hd tt_025C_1v80 | 22.1 min, 408 runs | 14.9 min, 283 runs |
| hd tt_025C_0v90 | 45.0 min, 513 runs | 29.1 min, 434 runs |
| hdll tt_025C_1v80 | 12.4 min, 297 runs | 10.6 min, 252 runs |
| hdll tt_025C_0v90 | 15.7 min, 407 runs | 26.3 min, 476 runs |
| total | 95.1 min, 1625 runs | 80.8 min, 1445 runs |

hd is cheaper at both corners, most of all where merged fingers shorten each run (hd `inv_8` 103.0 to 21.7 s and `dfrtp_4` 1552.8 to 817.8 s at 0.9 V). hdll at 0.9 V costs more (`dfrtp_4` 553.3 to 898.1 s, `mux2i_1` 161.4 to 320.5 s), because every hdll table's slew axis reaches the corner's ceiling, which is hdll `inv_1`'s reach: 36.7 ns on its schematic and 102.9 ns as drawn (the `ceiling.json` of the two builds), since its pull-up is slower as drawn.

The timing-check repair (commit dbc4236) ends each delay transient once its output has settled, searches each timing-check point after the first from a window around the value its neighbours predict, and runs the check transients on a step half as long. Commits 6ee7aa3 and dbc4236 were built the same way in one sitting on 2026-12-21, 6ee7aa3 on cores 4 and 5 and dbc4236 on cores 6 and 7, with a few searches of `tests/checkpoints.py` on cores 0 to 3. Both builds wrote the same delay, transition and capacitance tables and ran the same 1445 ngspice sessions. Every difference in their libraries lies in the timing-check tables.

| Library and corner | 6ee7aa3 | dbc4236 | saving |
| --- | --- | --- | --- |
| hd tt_025C_1v80 | 16.3 min | 15.4 min | 5% |
| hd tt_025C_0v90 | 28.1 min | 22.1 min | 21% |
| hdll tt_025C_1v80 | 9.8 min | 8.6 min | 12% |
| hdll tt_025C_0v90 | 25.5 min | 17.4 min | 32% |
| total | 79.7 min | 63.5 min | 20% |

The combinational cells gain 10 to 35% from the stops alone. Of the flip-flops, hd `dfrtp_4` gains 8% at 1.8 V and 23% at 0.9 V (767.9 to 591.5 s), and hdll `dfrtp_4` 6% and 32%. hd `dfxtp_1`, which has no clear arcs to shorten, gains 1% at 0.9 V and costs 14% more at 1.8 V (200.3 to 228.3 s), because its six check tables now take the finer step. The whole builds took 41.9 and 33.3 minutes of wall time.
