# PALCAP

PALCAP is a 16-word by 16-bit radiation-tolerant SRAM macro on SKY130 for a space image sensor. Each bitcell is a 6T cell with two cap_mim_m3_1 capacitors drawn over it and connected across its storage nodes, which raises the charge that a particle strike must deposit to flip it. The periphery is plain CMOS. A SystemVerilog state machine calibrates the sense-enable delay at power-up, because the capacitor moves the read timing. The macro runs at 50 MHz from 1.45 to 1.95 V and from -40 to 85 C.

```
           A[3:0] D[15:0] WE EN                      CLK   RST_N
              |      |     |                          |      |
         +----v------v-----v----+   PRE_N WLEN    +---v------v---+
         | input latches (22)   |<----------------| ctrl         |
         +----+------+----------+   WEN_I SAE     +--+-----^--+--+
              |      |                              |     |  | CODE[3:0] CAL
   +----------v-+  +-v-----------------------------+|  +--+--v--+   +-----------+
   | decoder    |  | precharge and equalise x17    ||  | delay   |   | palcap_cal|
   | NAND tree  |  +-------------------------------+|  | 16 taps |   | (SV, FSM) |
   | WL drivers |==| 16 x 16 array  | replica column||  +---------+   +--^-----+--+
   +------------+  | (6T + MIM)     | (fixed 0)     ||                   |OK    |READY
                   +-------------------------------+|                   |      |FAIL
                   | write drivers x16             |<+                  |      |CODE
                   | sense amps x16 | skewed replica SA x1 +------------+      v
                   +-----------------+-------------+
                                     v Q[15:0]
```

## Results

Every figure in this table is from the schematic, with the estimated wire loads that the cells carried before they were drawn, and was printed on 2026-12-23 by the command in the last column, from the sources of commit a2fba1e. `make test` runs every row at every corner, and leaves the whole table in `build/signoff/palcap/spec/table.md`.

| Figure | Limit | Result | Conditions | Run |
|---|---|---|---|---|
| Wrong bits, whole macro (function_tt) | 0 | 0 | tt, 1.8 V, 27 C | `make test` at commit a2fba1e (tt run of `signoff run`) |
| Lock code, calibration cycles | 4 to 10 at tt (the plan's range, not a row of the specification) | code 8, 10 cycles | tt, 1.8 V, 27 C | same run |
| Timed reads | 36 planned | 36 | tt, 1.8 V, 27 C | same run |
| Read access, CLK to slowest Q | at most 8 ns | 1.29 ns | tt, 1.8 V, 27 C | same run |
| Supply power, alternating reads and writes | at most 400 uW | 330 uW, printed by the deck but not judged in that run (see `doc/failures.md`) | tt, 1.8 V, 27 C | same run |
| Bitline split at SAE, worst column | at least 100 mV | 485.8 mV (replica 420.9 mV, code 7) at 85 C, 656.7 mV at -40 C | tt, 1.45 V | `signoff sim signoff/palcap.toml split --corner tt` |
| Bitline split at SAE, worst column of all runs | at least 100 mV | 411.9 mV (fs, 85 C) | tt, ss, ff, sf, fs at 1.45 V, -40 and 85 C | `signoff sim signoff/palcap.toml split --corner C` for each corner |
| Bitline split at SAE, worst column | at least 100 mV | 427.6 mV (replica 377.5 mV, code 6) at 85 C, 634.9 mV at -40 C | ss, 1.45 V | `signoff sim signoff/palcap.toml split --corner ss` |
| Critical charge, worst node and state | at least 12 fC | 44.24 fC | tt, 1.45 V, 85 C | `signoff sim signoff/palcap.toml qcrit --corner tt` |
| Critical charge over the plain cell | at least 2 | 3.33 (57.70 fC against 17.35 fC) | tt, 1.8 V, 27 C | `signoff sim signoff/palcap.toml qcrit_ratio --corner tt` |
| Read SNM, mean and sigma of 100 samples | mean at least 30 mV | 308.4 mV, sigma 7.9 mV (85 C); 309.3 mV, sigma 7.7 mV (-40 C) | tt, 1.45 V | `signoff sim signoff/palcap.toml snm --corner tt --samples 100` |
| Sense amplifier offset, sigma of 30 samples | at most 15 mV | 8.51 mV | tt, 1.45 V, 27 C | `signoff sim signoff/palcap.toml offset --corner tt --at vdd=1.45 --samples 30` |
| Replica amplifier skew, smallest of 30 samples | at least 120 mV | 143.4 mV | tt, 1.45 V, 27 C | same run |
| Delay step, mean of 15 | 35 to 50 ps | 42.0 ps (code 0 at 400 ps, code 15 at 1031 ps) | tt, 1.8 V, 27 C | `signoff sim signoff/palcap.toml delay --corner tt` |
| Calibration cycles for a first pass at code 5 | 8 | 8 | tt, 1.8 V, 27 C | `signoff sim signoff/palcap.toml cosim --corner tt` |
| Hold leakage, clock stopped | at most 1 uA at ff (stretch) | 0.043 uA | tt, 1.8 V, 27 C | `signoff sim signoff/palcap.toml leak --corner tt` |
| Hold leakage, clock stopped (stretch row, not met) | at most 1 uA | 8.78 uA | ff, 1.95 V, 85 C | `make test` at commit a2fba1e |

### Drawn core

`scripts/draw_array.py` draws palcap_cell, palcap_cell_plain and palcap_array into `build/gds/` with klayout.db, and `make layout` runs it. The cell holds the six devices at the schematic's sizes under two cap_mim_m3_1 plates of 2.26 by 1.27 um. One bottom plate is on q and one on qb, each under its own capm, and the metal4 straps are crossed, so both capacitors sit across the nodes. Bitlines run on metal2, the wordline and rails on metal1 under the plates, and every cell ties its own wells with an N+ tap to VDD and a P+ tap to VSS. The plain cell is the same layout without capm, via3 and metal4. The array mirrors its odd rows, so neighbouring rows share a rail and the n-well, and it joins its VDD rails on metal2 at its left edge and its VSS rails at its right edge.

The pitch is 4.01 by 5.5 um, not the 4.0 by 5.5 um of the plan. Magic grows a via2 cut by 0.04 um before it checks the 0.1 um spacing to capm, so the landing strip beside each capm needs 0.405 um.

![palcap_cell layout](doc/palcap_cell_layout.png)

The plot was made with `klayout -zz -r scripts/plot_layout.py` from the layout that commit aa0c80f draws, with the wells and implants hidden. The figures below were printed by `signoff run signoff/palcap_array.toml -j 2` at commit b86c322, whose verdict was SIGNOFF PASS.

| Figure | Limit | Result | Conditions |
|---|---|---|---|
| Critical charge of the extracted cell (qcrit_drawn) | at least 12 fC | 50.08 (tt), 54.73 (ss), 45.73 (ff), 53.79 (sf), 46.81 (fs) fC | 1.45 V, 85 C, each corner's process and MIM |
| DRC, KLayout deck and Magic's full rules | no violation | no violation in any of the three cells | |
| LVS | match | 8, 6 and 2,048 devices match (cell, plain cell, array) | |
| Cell area | | 22.06 um2 (4.01 by 5.5 um) | palcap_cell and palcap_cell_plain |
| Array area | | 5,769.3 um2 (65.56 by 88 um, rail straps included) | palcap_array |
| Wiring capacitance | | 8.34 fF (cell), 7.82 fF (plain cell), 1,965 fF (array) | capacitance only |
| Planted fault, via3 missing on one strap | caught | caught by LVS of palcap_cell | `tests/faults/layout_missing_via3.patch` |

The whole run took 19 s of wall time. signoff printed 7 s for DRC, 11 s for LVS and 14 s for the critical-charge runs, and the script itself takes under 1 s. The configurations of the macro (`signoff/palcap.toml`) do not use the extracted cells yet, so the macro, split, qcrit and ratio benches there still simulate the schematic cells, which no longer carry their estimated wire loads (see `signoff/pending`).

### Capacitor connection

The two capacitors of a cell can be taken across Q and QB, or from each node to a rail. The drawn plates are the same either way, so the two were compared on equal capacitance with `make capcompare` on 2026-12-23, which runs the qcrit benches at tt on the product cell and on `tests/cases/palcap_cell_rail.spice`, a copy with the top plates on VSS.

| Connection | Critical charge, 1.45 V, 85 C | Ratio over the plain cell, 1.8 V, 27 C |
|---|---|---|
| Across Q and QB (palcap_cell) | 44.24 fC | 3.33 |
| Each node to VSS | 22.76 fC | 1.75 |

A strike must move a node by about VDD against a capacitor across the nodes, but by only about VDD/2 against one to a rail, so palcap_cell keeps the connection across the nodes.

### Run time

The whole-macro bench has about 3,000 MOSFETs and 17,294 equations, because the kit's models give every MOSFET three body nodes. In the CI run at commit a2fba1e its tt run took 39 minutes of ngspice analysis time with six other runs on the machine, against the plan's budget of 15 minutes on one core, so the budget is not met and stands in `signoff/pending` (macro_runtime). A run on its own had used 1,351 s of CPU when it was stopped before its end, so the budget is missed on a quiet machine as well. Each such run holds about 2.6 GB, and `make signoff` sets its job count from free memory.

## Crossings

The lock's corners pair each process corner with one supply and one temperature. Before the corners count as closed, the short block benches are also run once at the crossings that the specification's ranges allow. These runs are outside CI. You start them with `make crossings`, which runs `scripts/crossings.sh` over the corners of `tests/crossings.toml`:

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| cross_ss_cold_1v45 | ss | 1.45 V | -40 C | typical |
| cross_ff_hot_1v45 | ff | 1.45 V | 85 C | typical |
| cross_ff_cold_1v95 | ff | 1.95 V | -40 C | typical |
| cross_ss_rc_low | ss | 1.45 V | 85 C | low |
| cross_ff_rc_high | ff | 1.95 V | 85 C | high |

For each corner the script calls `signoff sim tests/crossings.toml BENCH --corner CORNER --at vdd=V --at temp=T` on qcrit, qcrit_ratio, snm (100 mismatch samples), offset (30 samples), delay and cosim, prints what each bench prints, and ends with every row's verdict. A run that gives no figure for one of its rows fails the target. A missed row is printed and counted but does not stop it.

Note that `signoff sim` lets a row's own `at` replace the corner's supply and temperature, for the keys that the row names. Without `--at`, the qcrit bench runs at 1.45 V and 85 C at every corner, and the offset bench takes its temperature from the corner but its supply from the row. Given on the command line, `--at` replaces both the corner's value and the row's, so every figure below was taken at the supply and temperature of its corner, even where the row names other conditions (qcrit_ratio at 1.8 V and 27 C, snm at 1.45 V).

Every figure is from the schematic and was printed by `make crossings` from the sources of commit 65c981a (11 minutes of wall time with two jobs). Each limit is that of the row of the specification or of the project, which states its own supply and temperature, and delay_step holds at tt only.

| Figure | Limit | cross_ss_cold_1v45 | cross_ff_hot_1v45 | cross_ff_cold_1v95 | cross_ss_rc_low | cross_ff_rc_high |
|---|---|---|---|---|---|---|
| Critical charge, worst node and state | at least 12 fC (16 fC stretch) | 45.39 fC, met | 45.21 fC, met | 63.90 fC, met | 38.09 fC, met | 71.39 fC, met |
| Critical charge over the plain cell | at least 2 | 4.11, met | 3.51, met | 3.08, met | 3.17, met | 3.43, met |
| Read SNM, mean of 100 samples | at least 30 mV | 321.9 mV, met | 291.8 mV, met | 386.2 mV, met | 324.8 mV, met | 336.7 mV, met |
| Read SNM, sigma of 100 samples | at most 173.75 mV | 7.62 mV, met | 7.97 mV, met | 8.04 mV, met | 7.79 mV, met | 8.55 mV, met |
| Read SNM, mean minus 4 sigma (goal read_snm_4sigma) | at least 30 mV | 291.4 mV, met | 259.9 mV, met | 354.0 mV, met | 293.6 mV, met | 302.5 mV, met |
| Sense amplifier offset, sigma of 30 samples | at most 15 mV | 8.24 mV, met | 8.73 mV, met | 8.41 mV, met | 8.69 mV, met | 8.77 mV, met |
| Replica amplifier skew, smallest of 30 samples | at least 120 mV | 131.0 mV, met | 170.5 mV, met | 210.1 mV, met | 152.5 mV, met | 257.6 mV, met |
| Delay step, mean of 15 | 35 to 50 ps (a row at tt only) | 84.5 ps, missed | 52.5 ps, missed | 31.6 ps, missed | 75.9 ps, missed | 33.7 ps, missed |
| Delay, code 0 and code 15 | none | 1037 and 2304 ps | 505 and 1292 ps | 282 and 756 ps | 830 and 1968 ps | 293 and 799 ps |
| Calibration cycles for a first pass at code 5 | 8 | 8, met | 8, met | 8, met | 8, met | 8, met |

Every block works at every crossing. The delay line gave all 32 edges with its 15 steps within 0.5 ps of each other, the offset bench's brackets held in every sample, and the logic locked code 6.

The delay step misses the window of the row delay_step at all five crossings. That row holds at tt only, because calibration takes up the spread of the step over the corners. The step is two inverter delays, so it follows the drive current, from 31.6 ps at ff, 1.95 V, -40 C to 84.5 ps at ss, 1.45 V, -40 C. No circuit was changed. Whether each crossing still locks a code with at least 100 mV of split is shown only by the split bench, which has not been run at these corners.

The replica skew grows with the overdrive, from 131 mV at ss, 1.45 V, -40 C to 258 mV at ff, 1.95 V with high passives. Its only row is a lower bound, but the design review (finding R1) planned 120 to 150 mV. A larger skew makes calibration lock later, which the split bench at the crossings must also show to leave code 15 free.

The critical charge is lowest with slow transistors and low MIM capacitance at 1.45 V and 85 C (38.09 fC), and the ratio over the plain cell is lowest with fast transistors at 1.95 V and -40 C (3.08).

The whole-macro benches (macro, split, leak) were not run at the crossings.

## Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project, where the row that it names must fail.

| Fault | Patch | Row | Slip |
|---|---|---|---|
| replica_skew_swapped | `tests/faults/replica_skew_swapped.patch` | replica_skew | the long channel (l=0.54) of the replica latch is put on xmn2, the BLB side, in place of xmn1 |

`signoff run signoff/palcap.toml --only faults -j 1` at commit 65c981a ran the row replica_skew alone on the patched copy, 150 runs in 393 s. Every run printed `bracket_failures = 1` and no skew, because the amplifier resolved OK high with no split, so the row failed. The faults check then started the whole specification on the clean tree, the macro bench first, to show that the row passes without the patch. That run was stopped after about 10 minutes, so the faults check itself has not given a verdict yet.

## Commands

You need ngspice 45, Icarus Verilog 13, Python 3, GNU make, the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges the project against the specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the open list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make demo` | builds the calibration logic and runs the whole-macro bench at tt, printing its figures |
| `make test` | builds everything from source, runs the project's own tests, runs `signoff run` on each configuration in `signoff/`, and prints the open list |
| `make layout` | draws the bitcell, the plain cell and the array into `build/gds/` |
| `make capcompare` | runs the critical-charge benches at tt for the cell with its capacitors across Q and QB and for a copy with the same plates taken to VSS |
| `make crossings` | runs the short block benches once at each crossing corner of `tests/crossings.toml` (see Crossings) |
| `make cells` | fails if the committed delay line or decoder differs from what `scripts/gen_cells.py` writes |

`.ci/run` installs what the build needs and calls `make test`.

## Operation

The clock's high phase is the access and its low phase is the precharge. At the rising edge the input latches close, precharge turns off, and WLEN raises the addressed wordline. A write pulls BL or BLB of every column to VSS. A read fires all 17 sense amplifiers when the delay line's output arrives, and each output latch holds its result until the next read. At the falling edge the wordline and SAE fall, and precharge returns once the wordline is off.

While READY is low the state machine holds CAL high, which forces a read of the word on A in every cycle (the benches hold A at 0). At each falling edge it samples OK, the replica amplifier's result, and steps the delay code. The first passing code is raised by one step and locked, and READY rises. If code 15 is the first to pass, or no code passes, code 15 is locked and FAIL rises with READY. A new reset starts a new calibration.

| Port | Direction | Description |
|---|---|---|
| CLK | input | 50 MHz clock, the high phase is the access |
| RST_N | input | asynchronous reset, low starts a calibration |
| EN | input | access enable, sampled at the rising edge |
| WE | input | 1 writes D to word A, 0 reads word A |
| A[3:0] | input | word address |
| D[15:0] | input | write data |
| Q[15:0] | output | read data, held until the next read |
| READY | output | calibration locked |
| FAIL | output | no code resolved the replica, code 15 locked |
| CODE[3:0] | output | locked delay code |
| VDD, VSS | supply | 1.45 to 1.95 V |

## Files

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a block, with the reasons for its sizes beside the devices; all are hand-written except palcap_delay and palcap_decoder |
| `rtl/palcap_cal.sv` | calibration state machine |
| `benches/` | ngspice decks, one for each row of the specification and the project's own rows |
| `scripts/gen_benches.py` | writes the macro, split and leak decks from one access schedule |
| `scripts/draw_array.py` | draws the bitcell, the plain cell and the array |
| `scripts/plot_layout.py` | plots the bitcell layout into `doc/palcap_cell_layout.png` |
| `scripts/gen_cells.py` | writes palcap_delay and palcap_decoder |
| `scripts/crossings.sh` | runs the block benches at the crossing corners |
| `signoff/` | the sign-off configurations, the copied limits and the open list |
| `tests/` | the state machine's Icarus testbench, the generators' tests, test cases, the crossing corners (`crossings.toml`) and the planted faults (`faults/`) |
| `doc/design_review.rst` | the findings of the plan's review and the test or run that covers each |
| `doc/failures.md` | design failures met so far, with cause and fix |
