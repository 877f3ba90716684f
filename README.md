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

Every figure below was printed by `.ci/run` (`make test`) on a clean clone of commit be442d7, with the extracted array and cells and the third-pass periphery (a read wordline that ends from SAE's first stage, amplifiers isolated from the bitlines outside reads, and channel lengths chosen device by device) as schematics. `signoff/palcap.toml` ended in SIGNOFF OPEN, because the project's row wordline_fall is missed at ss and fs and stands in `signoff/pending`, and `signoff/palcap_array.toml` ended in SIGNOFF PASS. All four planted faults were caught. It took 57.8 min of wall time and 308.3 min of CPU on 8 cores, against targets of 40 and 180 min, which `signoff/pending` records as missed. The whole table is left in `build/signoff/palcap/spec/table.md`. The datasheet, [doc/datasheet.md](doc/datasheet.md), gives every figure of the specification with its source, whether it was taken before or after calibration, and its run, together with the timed model, its sweep and the plots.

| Figure | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| Wrong bits, whole macro (function_tt, function) | 0 | 0 | 0 | 0 | 0 | 0 |
| Lock code (lock_code, the project's) | 1 to 12 | 10 | 10 | 10 | 9 | 9 |
| Timed reads | 32 planned | 32 | 32 | 32 | 32 | 32 |
| Read access, CLK to slowest Q | at most 8 ns | 1.6478 ns | 3.663 ns | 1.2853 ns | 3.3133 ns | 2.5959 ns |
| Supply power, alternating reads and writes | at most 400 uW at tt | 361.16 uW | | | | |
| Wordline's hold above 90% of VDD after SAE passes 90% (wordline_hold, the project's) | at least 0 ps | 82 ps | 133.4 ps | 62.5 ps | 15 ps | 174.3 ps |
| Wordline under 10% of VDD after SAE passes 90% (wordline_fall, the project's) | at most 200 ps | 194 ps | 309 ps, missed | 162 ps | 181 ps | 341 ps, missed |
| Wordline under 10% of VDD before precharge turns on (precharge_gap, the project's) | at least 0 ps | 361 ps | 797 ps | 288.3 ps | 761 ps | 603.5 ps |
| Sense nodes under VDD in writes (sense_write_drop, the project's) | at most 50 mV | 1.08 mV | 1.04 mV | 18.3 mV | 1.08 mV | 0.80 mV |
| Sense nodes apart at the start of a read (sense_start_split, the project's) | at most 5 mV | 0.044 mV | 0.11 mV | 0.027 mV | 0.097 mV | 0.057 mV |
| Bitline split at SAE, worst column, 1.45 V, -40 and 85 C | at least 100 mV | 462.4, 332.7 mV | 519.6, 365.1 mV | 494.2, 355.1 mV | 645.1, 395.8 mV | 349.4, 281.2 mV |
| Split on the sense nodes, worst data amplifier, -40 and 85 C | none | 228.4, 221.2 mV | 253.9, 243.7 mV | 257.9, 241.5 mV | 237.1, 223.4 mV | 206.7, 203.2 mV |
| Lock code of the split bench, -40 and 85 C | none | 9, 9 | 10, 10 | 9, 9 | 9, 9 | 9, 9 |
| Replica skew, smallest of 30 samples (replica_skew, the project's) | at least 120 mV | 143.4 mV | 129.5 mV | 169.2 mV | 128.1 mV | 156.0 mV |
| Hold leakage, clock stopped low, largest of three hold states (stretch) | at most 1 uA at ff | | | 0.219 uA, met | | |
| Model access against the transistors (model_access; model against extracted) | within 15% at tt | 1.458% | | | | |
| Model lock code (model_lock_code, the project's; model) | 2 to 12 | 10 | 9 | 10 | 9 | 10 |
| Logic testbench failures (logic_bench; model and RTL in Icarus) | 0 | 0 | | | | |
| Routed calibration logic, setup and hold slack, violations (routed netlist) | at least 0 ns, 0 | 0.2519 ns (ss_n40C_1v44), 0.1705 ns (ff_n40C_1v95), 0 | | | | |

The macro runs at each corner's own supply and temperature (tt 1.8 V, 27 C; ss and sf 1.45 V, -40 C; ff 1.95 V, 85 C; fs 1.45 V, 85 C), and every figure is taken after calibration. The rows from wrong bits to hold leakage are transistor figures of the macro, split, offset and leak benches, which simulate Magic's extraction of the drawn array and cells with the schematic periphery and replica column; the model, logic and flow rows name their own source. The critical charge, ratio, read SNM, offset sigma, delay step and cosim rows were all met in the same run; their figures are in `build/signoff/palcap/spec/table.md` of that run and in the datasheet.

Three aims of the third pass are not met, and `signoff/pending` lists them: the read wordline's fall within 200 ps of SAE at ss and fs, the power target of 340 uW at tt (361.16 uW against 366.22 uW before the pass), and lock codes within one step of those before the pass (8, 8, 8, 7 and 8 at commit 572da75). The macro runs' and `make test`'s time budgets stay missed as well.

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

The whole run took 19 s of wall time. signoff printed 7 s for DRC, 11 s for LVS and 14 s for the critical-charge runs, and the script itself takes under 1 s.

`signoff/palcap.toml` lists the same three cells with their layouts, so the macro, split, leak, qcrit, qcrit_ratio and snm benches simulate Magic's extraction (capacitance only) in place of the schematic cells, whose estimated wire loads were removed for LVS. The array's extraction is flat, so an inner node such as row 0, column 0's q is `xcore.xarray.xr0_xc0_q`. The replica column and the periphery stay schematic with their estimated loads. The read SNM is a DC figure, where the extracted capacitance plays no part, so the extracted cell gives the schematic's devices and their figure.

The extraction raises the critical charge of both cells, because it adds the wiring capacitance of q and qb. It adds more to the plain cell in proportion, so the ratio falls.

| Corner | Critical charge, schematic with estimates | Critical charge, extracted | Ratio, schematic with estimates | Ratio, extracted |
|---|---|---|---|---|
| tt | 44.2 fC | 50.08 fC | 3.33 | 2.78 |
| ss | 48.9 fC | 54.73 fC | | 3.15 |
| ff | 39.8 fC | 45.73 fC | | 2.43 |
| sf | 48.0 fC | 53.79 fC | | 3.17 |
| fs | 40.9 fC | 46.81 fC | | 2.45 |

The critical charge is at 1.45 V and 85 C and the ratio at 1.8 V and 27 C, each at the corner's process and MIM capacitance. The schematic figures are from CI at commit 232e919 and from `signoff sim signoff/palcap.toml qcrit_ratio --corner tt` at commit a2fba1e, the extracted critical charge from `signoff run signoff/palcap_array.toml` at commit b86c322, and the extracted ratio from `signoff sim signoff/palcap.toml qcrit_ratio --corner C` at commit 493bf05.

### Capacitor connection

The two capacitors of a cell can be taken across Q and QB, or from each node to a rail. The drawn plates are the same either way, so the two were compared on equal capacitance with `make capcompare` on 2026-12-23, which runs the qcrit benches at tt on the product cell and on `tests/cases/palcap_cell_rail.spice`, a copy with the top plates on VSS.

| Connection | Critical charge, 1.45 V, 85 C | Ratio over the plain cell, 1.8 V, 27 C |
|---|---|---|
| Across Q and QB (palcap_cell) | 44.24 fC | 3.33 |
| Each node to VSS | 22.76 fC | 1.75 |

A strike must move a node by about VDD against a capacitor across the nodes, but by only about VDD/2 against one to a rail, so palcap_cell keeps the connection across the nodes.

### Run time

The whole-macro bench has about 3,250 MOSFETs and 17,636 equations, because the kit's models give every MOSFET three body nodes. The logic's bridges make ngspice cut its truncation-error tolerance from 7 to 1. An earlier trial of a looser truncation-error setting moved the lock code at ss, ff, sf and fs (the open list's macro_runtime row), so the cost was first cut in the schedules. The macro and split benches run the calibration logic and a generated pin stimulus in one Icarus top, which starts the pattern in the cycle after READY. The macro's inverse pass alternates each write with its read-back and carries the power window, and each run stops with `stop when` once the stimulus has played its last access.

The results use gear integration (`method=gear bypass=1` in both configurations). Trapezoidal integration, with and without `xtrtol=2`, was compared with it on every bench at every corner of both configurations at commit 2f6b889, and [doc/verification.md](doc/verification.md) gives the runs and the tables. It cut the CPU of the specification's rows from 244.5 min to 177.5 min (162.0 min with `xtrtol=2`), and the macro kept its lock codes, calibration cycles and wrong bits at all five corners, with access and power within 0.6%. But each trapezoidal setting moved a lock code of the split bench at tt by one step, 7 to 8 at 85 C without `xtrtol` and 8 to 7 at -40 C with it, and the bitline split at SAE with it by 73 and 108 mV. Both moved the replica's skew in the offset bench by up to 4.3 mV, fifteen times that bench's tolerance, and with `xtrtol=2` the wordline's hold behind SAE fell by 12.6 ps and the precharge gap grew by 40 ps at ss. The calibration decides on the replica amplifier close to its threshold, so the integration method can move a lock code, and no bench that calibrates takes a faster setting; each other bench whose figures depend on the method moved at least one of them beyond its tolerance, and together they cost under 30 min of CPU. No bench sets options of its own.

The next lever was the cost of a cycle ([doc/verification.md](doc/verification.md), section Cost of a cycle). With the strict settings a pattern cycle of the macro took about 350 accepted time points at tt (scratch runs with `rusage all` of the tt deck that `signoff sim` wrote at commit f9521e7, extracted array, schematic periphery): 171 in the 2.5 ns after the rising edge, 95 around the falling edge, 52 in a burst of their own where the stimulus changed the pins 1.7 ns after the falling edge, and 32 in the quiet stretches, where the 500 ps step ceiling sets the step. Since commit 572da75 the benches change the pins at the falling edge, which cut the accepted time points by 8.9% and the Newton iterations by 9.8% at tt, and gave the strict run's lock codes, calibration cycles and wrong bits at every corner. A 1 or 2 ns ceiling saved only 3 to 4% of the points, and a higher Newton limit nothing, because every rejected time point was a truncation-error rejection. What is left is the macro's own switching, at the tolerance that the bridges impose.

The clean-clone run of `.ci/run` at commit 572da75 took 43.9 min of wall time and 243.8 min of CPU (260.4 min of CPU and 49.0 min of wall time at commit cf492c8, before the pins moved). [doc/verification/ci_costs.md](doc/verification/ci_costs.md), written by `scripts/run_costs.py` from that run's folder, gives each bench's runs by corner: the specification's rows took 32.7 min of wall time, with 134.4 min in the five macro runs, 45.4 min in the ten split runs and 26.1 min in the model's two benches, and the faults check took 11.0 min, most of it the model's block decks at five corners for delay_input_long. The five macro runs and the ten split runs alone come to 179.8 min, the whole budget, so `make test` cannot come within 180 min of CPU at the strict settings; the CPU and wall-time budgets stay in `signoff/pending` with their figures.

The table compares the schedules on the same circuit (schematic cells with their estimated wire loads). The "before" runs are the benches of commit 232e919, the "after" runs those of commit cddcb2d, each started with `signoff sim signoff/palcap.toml BENCH --corner C` with `rusage all` added to a scratch copy of the deck. Up to nine runs shared the 8-core machine, and the CPU time is the user time of the whole command.

| Run | Simulated time | Time points (rejected) | Newton iterations | CPU | Lock code, cycles | Figures |
|---|---|---|---|---|---|---|
| macro at ss, before | 1,930 ns | 55,339 (16,848) | 213,985 | 46.6 min | 5, 7 | access 2.621 ns, power 210.41 uW, 36 of 36 reads |
| macro at ss, after | 1,489 ns | 42,190 (12,814) | 163,103 | 35.7 min | 5, 7 | access 2.618 ns, power 210.07 uW, 32 of 32 reads |
| macro at tt, after | 1,549 ns | 41,876 (11,079) | 160,043 | 35.9 min | 8, 10 | access 1.285 ns, power 330.09 uW, 32 of 32 reads |
| split at tt, 85 C, before | 570 ns | 13,698 (4,180) | 51,151 | 26.7 min for both temperatures | 7 | 485.8 mV |
| split at tt, 85 C, after | 279 ns | 6,502 (1,951) | 24,342 | 13.2 min for both temperatures | 7 | 487.0 mV |
| split at tt, -40 C, before | 570 ns | 15,388 (4,660) | 60,270 | | 6 | 656.7 mV |
| split at tt, -40 C, after | 259 ns | 6,769 (2,011) | 26,402 | | 6 | 656.5 mV |

The macro runs after the change gave the strict run's lock code and calibration cycles at every corner (8, 5, 8, 6 and 7 at tt, ss, ff, sf and fs), and read access within 0.15% of it (1.2852, 2.6179, 0.996, 2.2388 and 2.0181 ns against 1.285, 2.621, 0.996, 2.241 and 2.018 ns). The split runs after the change gave the strict run's lock code at all ten points (five corners, -40 and 85 C) and bitline splits within 0.5% of it (the largest difference 0.43%, at ss and -40 C). The strict split figures were run for this comparison from the benches of commit 232e919, except those at sf, -40 C and fs, 85 C, which are from CI at that commit.

The change cuts a macro run by about a quarter and a split run by half, which is short of the targets. A macro run with the extracted array took 36.8 min of CPU at tt and 37.5 min at ss with only two runs on the machine (`signoff sim` at commit b85eaec, 42,160 and 42,995 time points), so the macro bench misses its 15-minute budget by more than a factor of 2 whether the machine is loaded or not. Matrix loading took 68% of that time, factoring 15% and truncation-error checks 5%, and 27% of the time points were rejected. The whole of `make test` took 47.5 min of wall time and 291.5 min of CPU on 8 cores at commit 81836ed, against targets of 60 and 180 min.

The model bench, the logic testbench, the flow and two more faults came with commit e963cfe, whose `make test` took 65.9 min of wall time and 352.9 min of CPU. In that run the specification's rows took 52.5 min and the faults check 13.1 min. The model bench ran its block decks in about 4 min a corner under load, and at tt its whole-macro reference as well (14 min in all), and signoff started it only once the first macro run had ended, 36 min into the rows, so it finished last. The faults check reruns the model bench at all five corners for delay_input_long, again with the reference at tt, and the logic testbench for cal_margin_dropped. The `make test` of commit 90eb212, whose circuits and benches differ from e963cfe's only in the model's clock-to-SAE deck (now on the macro's 20 ns cycle), took 55.6 min of wall time and 307.9 min of CPU, with 44.3 min of rows and 11.2 min of faults, and printed the same figures as e963cfe's run except the model's access at ss, ff, sf and fs, which moved by 1 ps. The project's CI at commit 511176c took 67.3 min and 378.6 min, so the wall time sits close to its target and follows the machine's load. The macro bench's budget, the CPU time and the wall time of `make test` stand in `signoff/pending` with their figures.

You can check a faster solver setting against the strict one (`method=gear`) before you keep it. Run `signoff run` on each configuration once with each setting, each into its own output folder, and then compare the folders:

    python3 scripts/compare_settings.py --strict gear=DIR --setting trap=DIR [--setting NAME=DIR ...] [--config signoff/palcap_array.toml] [--out FILE]
    python3 scripts/run_costs.py DIR [--config FILE] [--out FILE]

`compare_settings.py` compares every figure of every run log and every row value of `spec/values.csv`, at every corner, and prints a Markdown table. A setting agrees only when each figure is within the tolerance that `TOLERANCES` gives it from the bench's own resolution, no figure is missing on either side, and every row passes or fails as it does with the strict setting. It exits with 0 when every setting agrees, 1 on a disagreement, and 2 when a folder, a values file or a log is missing or cannot be read, or when signoff has not finished with a folder. `run_costs.py` prints the elapsed time of each bench's runs by corner, taken from the times at which each run's files were written.

### Replica path

Both amplifiers take their bitlines through 1 um PMOS pass devices until ISO rises, which the control block raises together with SAE in a read, and then decide on the split that their sense nodes hold. ISO stays high in writes and idle cycles, so the sense nodes keep the level to which PRE_N's small pull-ups and equaliser set them in the low phase. A read bitline falls by 2 to 3 mV each picosecond, and a sense node follows it through the pass device's on-resistance into the latch's gate and drain capacitance, so it trails its bitline by roughly the slope times that time constant, about 200 mV at SAE. The replica's latch devices are 6 um wide for a low skew sigma against the data amplifiers' 2 um, so its sense nodes lag a little more (208 mV against 191 mV at tt, 85 C). The replica passes once its sense-node split exceeds its skew, and the state machine adds one step. The data amplifiers therefore see at least the replica's sense-node split at lock, and the bitlines carry the lag on top, which is why calibration locks with 400 to 830 mV on the bitlines. The split bench prints all four splits at the SAE edge of the reads after lock.

| Corner | Temperature | Lock code | Bitline split, worst column | Sense-node split, worst data amplifier | Replica bitline split | Replica sense-node split |
|---|---|---|---|---|---|---|
| tt | -40 C | 6 | 656.5 mV | 295.4 mV | 590.6 mV | 208.0 mV |
| tt | 85 C | 7 | 487.0 mV | 295.6 mV | 421.5 mV | 213.9 mV |
| ss | -40 C | 5 | 632.2 mV | 277.4 mV | 575.0 mV | 195.7 mV |
| ss | 85 C | 6 | 428.4 mV | 255.1 mV | 378.2 mV | 185.1 mV |
| ff | -40 C | 7 | 703.2 mV | 322.6 mV | 628.0 mV | 227.3 mV |
| ff | 85 C | 7 | 471.0 mV | 278.5 mV | 408.4 mV | 198.5 mV |
| sf | -40 C | 6 | 831.6 mV | 273.6 mV | 773.9 mV | 193.4 mV |
| sf | 85 C | 7 | 553.1 mV | 283.7 mV | 497.5 mV | 205.1 mV |
| fs | -40 C | 6 | 500.3 mV | 268.2 mV | 439.6 mV | 188.4 mV |
| fs | 85 C | 7 | 410.7 mV | 278.7 mV | 346.6 mV | 200.2 mV |

The figures are at 1.45 V, from `signoff sim signoff/palcap.toml split --corner C` on the schematic cells with their estimated wire loads (commit cddcb2d). The smallest split that a data amplifier decides on is 255.1 mV (ss, 85 C), against the 100 mV that the row bitline_split asks of the bitlines and a sense-amplifier offset sigma of about 9 mV. The lag costs read time but no margin, so it was left as it is. With the extracted array and the replica column loaded to match it (commit 81836ed), the smallest sense-node split in CI was 199.3 mV (sf, -40 C), and the replica's bitline split stayed within 7% of the worst data column's at every point (Results).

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

The figures were printed by `make crossings` from the sources of commit 493bf05, where the critical-charge, ratio and read SNM benches simulate the extracted cells and the offset, delay and cosim benches the schematic. Each limit is that of the row of the specification or of the project, which states its own supply and temperature, and delay_step holds at tt only.

| Figure | Limit | cross_ss_cold_1v45 | cross_ff_hot_1v45 | cross_ff_cold_1v95 | cross_ss_rc_low | cross_ff_rc_high |
|---|---|---|---|---|---|---|
| Critical charge, worst node and state (extracted) | at least 12 fC (16 fC stretch) | 51.50 fC, met | 51.07 fC, met | 71.73 fC, met | 43.96 fC, met | 78.91 fC, met |
| Critical charge over the plain cell (extracted) | at least 2 | 3.23, met | 2.87, met | 2.64, met | 2.59, met | 2.92, met |
| Read SNM, mean of 100 samples | at least 30 mV | 321.9 mV, met | 291.7 mV, met | 386.1 mV, met | 324.7 mV, met | 336.6 mV, met |
| Read SNM, sigma of 100 samples | at most 173.75 mV | 7.49 mV, met | 7.45 mV, met | 7.36 mV, met | 7.40 mV, met | 7.72 mV, met |
| Read SNM, mean minus 4 sigma (goal read_snm_4sigma) | at least 30 mV | 291.9 mV, met | 262.0 mV, met | 356.7 mV, met | 295.1 mV, met | 305.8 mV, met |
| Sense amplifier offset, sigma of 30 samples | at most 15 mV | 8.24 mV, met | 8.73 mV, met | 8.42 mV, met | 8.70 mV, met | 8.77 mV, met |
| Replica amplifier skew, smallest of 30 samples | at least 120 mV | 131.0 mV, met | 170.5 mV, met | 210.1 mV, met | 152.5 mV, met | 257.6 mV, met |
| Delay step, mean of 15 | 35 to 50 ps (a row at tt only) | 84.5 ps | 52.5 ps | 31.6 ps | 75.9 ps | 33.7 ps |
| Delay, code 0 and code 15 | none | 1037 and 2304 ps | 505 and 1292 ps | 282 and 756 ps | 830 and 1968 ps | 293 and 799 ps |
| Calibration cycles for a first pass at code 5 | 8 | 8, met | 8, met | 8, met | 8, met | 8, met |

Every block works at every crossing. The delay line gave all 32 edges with its 15 steps within 0.5 ps of each other, the offset bench's brackets held in every sample, and the logic locked code 6.

The delay step leaves the window of the row delay_step at all five crossings, which that row does not cover, because it holds at tt only and calibration takes up the spread of the step over the corners. The step is two inverter delays, so it follows the drive current, from 31.6 ps at ff, 1.95 V, -40 C to 84.5 ps at ss, 1.45 V, -40 C. The split bench, run at each crossing with `signoff sim tests/crossings.toml split --corner C --at vdd=V --at temp=T` at commit 94dab23 (extracted array, replica column before its loads were matched to it), locked codes 6 to 9 with worst bitline splits of 441.3, 346.2, 599.1, 319.3 and 481.1 mV and sense-node splits of 215.2, 217.3, 301.1, 202.6 and 296.0 mV (cross_ss_cold_1v45, cross_ff_hot_1v45, cross_ff_cold_1v95, cross_ss_rc_low, cross_ff_rc_high), all above 100 mV, with code 15 left free.

The replica skew grows with the overdrive, from 131 mV at ss, 1.45 V, -40 C to 258 mV at ff, 1.95 V with high passives. Its only row is a lower bound, but the design review (finding R1) planned 120 to 150 mV. A larger skew makes calibration lock later, which the split bench at the crossings must also show to leave code 15 free.

The critical charge is lowest with slow transistors and low MIM capacitance at 1.45 V and 85 C (43.96 fC extracted, 38.09 fC on the schematic with estimates at commit 65c981a), and the ratio over the plain cell is lowest there too (2.59).

None of these crossing runs has been repeated since the third pass on the periphery (commit be442d7), whose amplifiers, delay line and channel lengths they simulate; `make crossings` was started on it and stopped before its clean-clone CI run, so the figures above are those of the earlier commits named. The macro and leak benches were not run at the crossings, and the split bench has not been rerun there since the replica column's loads changed (commit 81836ed).

## Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project, where the check that it names must fail.

| Fault | Configuration | Patch | Check | Slip |
|---|---|---|---|---|
| replica_skew_swapped | `signoff/palcap.toml` | `tests/faults/replica_skew_swapped.patch` | row replica_skew | the long channel (l=0.54) of the replica latch is put on xmn2, the BLB side, in place of xmn1 |
| layout_missing_via3 | `signoff/palcap_array.toml` | `tests/faults/layout_missing_via3.patch` | LVS of palcap_cell | one strap's via3 is left out of the drawing script, so one top plate floats |
| delay_input_long | `signoff/palcap.toml` | `tests/faults/delay_input_long.patch` | row model_lock_code | the delay line's ten common input stages get the 0.5 um channels of the control block's stretched chain in place of 0.15 um |
| cal_margin_dropped | `signoff/palcap.toml` | `tests/faults/cal_margin_dropped.patch` | row logic_bench | the state machine stops stepping on the edge that sees the first pass, so it locks without its margin step |

The offset bench searches the replica skew over both signs, so the swapped latch prints a figure of its own instead of no value. On a copy with the patch, `signoff sim signoff/palcap.toml offset --corner tt --at vdd=1.45 --samples 3` printed skews from -166.5 to -159.4 mV, each under the row's 120 mV. A missing plate would still leave a critical charge far above 12 fC, so the layout fault is aimed at LVS, which finds the floating top plate. Both were caught by `.ci/run` at commit 81836ed (27 s and 3 s for the fault checks).

The model takes its parameters from the same blocks as the transistors, so a faulted block would leave model_access met. The delay-line fault instead moves code 0 of the delay line to about 1.5 ns after CLK, after the replica has split, so the model locks code 1, under the project's row model_lock_code. In `.ci/run` at commit 90eb212 the faulted copy's model locked code 1 at all five corners, and its whole-macro reference at tt locked code 1 as well, with model_access still met at 1.558%. On a copy with the margin fault, the logic testbench reported 36 failed cases. All four faults were caught by `.ci/run` at commit 90eb212.

## Commands

You need ngspice 45, Icarus Verilog 13, Python 3, GNU make, the sky130A kit under `$PDK_ROOT`, OpenROAD and Yosys with the OpenROAD flow scripts under `$FLOW_HOME` (for the calibration logic), and `signoff`, the sign-off tool that judges the project against the specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the open list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make demo` | builds what it needs, calibrates the whole macro at tt (`CORNER=ss` for another corner), writes and reads back two words, and prints each step as the run reaches it and the figures at the end, in about 10 minutes of one core |
| `make test` | builds everything from source, runs the project's own tests, runs `signoff run` on each configuration in `signoff/`, prints the open list, and ends with its wall and CPU time |
| `make layout` | draws the bitcell, the plain cell and the array into `build/gds/` |
| `make capcompare` | runs the critical-charge benches at tt for the cell with its capacitors across Q and QB and for a copy with the same plates taken to VSS |
| `make crossings` | runs the short block benches once at each crossing corner of `tests/crossings.toml` (see Crossings) |
| `make cells` | fails if the committed delay line or decoder differs from what `scripts/gen_cells.py` writes |
| `make logic` | runs the logic testbench around the model and the calibration RTL's own testbench |
| `make flow` | takes the calibration logic through the stock OpenROAD flow into `build/flow` and runs the reset test on its netlist |
| `make sweep` | runs the model bench at every process corner over 1.45, 1.8 and 1.95 V and -40, 27 and 85 C, and writes `build/sweep/sweep.md` (about 100 min of CPU) |
| `make plots` | runs the plot benches and writes the datasheet's butterfly, critical-charge and layout plots (needs network access once, for matplotlib in `build/venv`) |
| `make plots-read READ_WAVE=FILE`, `make plots-lock LOCK_RUN=DIR` | plot the last read of a model reference run and the lock codes of a signoff output folder |

`.ci/run` installs what the build needs and calls `make test`.

## Operation

The clock's high phase is the access and its low phase is the precharge. At the rising edge the input latches close, precharge turns off, and WLEN raises the addressed wordline. A write pulls BL or BLB of every column to VSS. A cycle reads when CAL is high, or EN is high and WE low, and only then does the delay line run. A read fires all 17 sense amplifiers when the delay line's output arrives, the same output ends the read's wordline just after SAE, and each output latch holds its result until the next read, so a write or an idle cycle leaves Q unchanged. At the falling edge SAE and a write's wordline fall, and precharge returns once the wordline is off.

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
| `rtl/palcap_model.sv` | timed real-number model of the macro and its logic |
| `scripts/model_bench.py`, `scripts/model_params.py` | the model bench (`model`, with its whole-macro reference, and `model_blocks`, the block decks alone) and its parameter extraction |
| `scripts/block_supply.py` | supply current by block, from a scratch copy of the core with a tap in each block's supply |
| `scripts/sweep.sh`, `scripts/sweep_table.py` | the model sweep and its table |
| `scripts/flow.sh`, `scripts/flow_figures.py`, `flow/` | the calibration logic's OpenROAD flow, its constraints and its figures |
| `scripts/logic_bench.sh` | the logic testbench's runner |
| `scripts/plots.py` | the datasheet's plots |
| `benches/` | ngspice decks, one for each row of the specification and the project's own rows |
| `scripts/gen_benches.py` | writes the macro, split, leak, demonstration and model decks and their Icarus tops (`benches/palcap_*_stim.sv`) from one access schedule |
| `scripts/draw_array.py` | draws the bitcell, the plain cell and the array |
| `scripts/plot_layout.py` | plots the bitcell layout into `doc/palcap_cell_layout.png` |
| `scripts/gen_cells.py` | writes palcap_delay and palcap_decoder |
| `scripts/crossings.sh` | runs the block benches at the crossing corners |
| `scripts/demo.sh` | runs and follows the demonstration deck (`tests/demo.toml`) |
| `scripts/timed.py` | prints the wall and CPU time of `make test` |
| `signoff/` | the sign-off configurations, the copied limits and the open list |
| `tests/` | the state machine's Icarus testbench, the logic testbench around the model (`palcap_logic_tb.sv`), the reset test for the RTL and the routed netlist (`palcap_cal_reset_tb.sv`), the model sweep's corners (`sweep.toml`), the generators' tests, test cases, the crossing corners (`crossings.toml`) and the planted faults (`faults/`) |
| `doc/datasheet.md` | the datasheet |
| `doc/design_review.rst` | the findings of the plan's review and the test or run that covers each |
| `doc/failures.md` | design failures met so far, with cause and fix |
