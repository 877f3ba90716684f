# Design failures

Each entry is a failure met while the blocks were designed, with its cause and the fix that was made.

## Control block netlist would not load
ngspice stopped with "device already exists" in palcap_ctrl. The precharge NAND and the inverter after it had been given the same device names (xmnpr1). The inverters of the precharge buffer were renamed xmnbuf1, xmnbuf2 and their PMOS partners.

## Precharge returned only 38 ps after the wordline fell
The first control block released precharge three inverters after WLEN fell, which at tt left 38 ps between the wordline crossing VDD/2 and PRE_N falling. Precharge could then fight a cell whose access device was still on. Two more inverters with 0.5 um channels were added to the release chain, which gives 420 ps at tt and 890 ps at ss (scratch run of palcap_ctrl, palcap_decoder and one row).

## Calibration logic outputs unknown while reset was held from time zero
An rst_n that is already low at time zero gives the asynchronous-reset flops no edge in Icarus, so every output stayed x until the first clock edge. The outputs are now gated with rst_n. The Icarus testbench case reset_from_zero catches it (201 errors without the gating).

## Calibration reads left the first bench read without a known Q
CAL was high throughout reset, so the macro could take no write before calibration, and calibration read a word whose contents came from the supply ramp. The first read after calibration could then leave Q unchanged and go untimed. CAL now stays low until the synchronised reset release, the macro bench writes the calibration word while reset is held, and the Icarus testbench checks that CAL is low in reset.

## Comparison operators in ngspice control blocks
Inside .control, `>` is read as an output redirect ("ambiguous output redirect"). The decks use gt, lt and ne.

## Icarus unknown test on a concatenation
Icarus 13 returns 1 for `$isunknown` of a concatenation even when every bit is known. The testbench uses a reduction XOR compared with x.

## PWL repeat time
An ngspice PWL `r=` time must equal one of the listed points, or the run stops with an error. The cosimulation deck lists a point at 0.1 ns.

## Read static noise margin at -40 C
At -40 C the two butterfly curves run within about 2 mV of each other near the metastable point and can cross five times, so the first snm deck, which counted crossings, failed on 28 of 200 samples. The deck now searches between the first and the last sign change of the difference, which is robust to the extra crossings.

## Calibration locked at code 1
The first delay line started from WLEN and took 65 ps a step. WLEN itself comes about 500 ps after CLK, behind the precharge release, and the decoder adds only about 150 ps, so code 0 fired SAE 260 ps after the wordline and the first 10-cycle slice of the macro bench at tt locked code 1. The delay line now starts from CLK, its stages are skewed for the rising edge (42.7 ps a step at tt, 84 ps at ss in `benches/delay.sp`), and the WLEN driver has two more stages. Code 0 now fires SAE 250 ps before the wordline crosses VDD/2, and the slice locks code 6 at tt.

## Macro bench too slow for its budget
The sky130 transistor models set rbodymod = 1, so every MOSFET adds three body nodes and the macro has 17,294 equations. With the default ceiling of one print step (20 ps) a 100 ns stretch took hours. The deck now sets a 500 ps ceiling and the KLU solver, and the sign-off configuration sets bypass = 1, which skips the evaluation of devices whose bias has not moved (193 s for the first 230 ns at tt, against 255 s without it).

## Replica amplifier passed before the wordline rose
The first amplifiers were latches over an NMOS input pair whose gates sat on the bitlines. A bitline falls by about 4 mV each picosecond at tt, and that amplifier kept integrating the difference for about 100 ps after SAE, so in the macro slice the replica passed with SAE 40 ps ahead of the wordline and only 14 mV of split at the SAE edge, although its static skew was 168 mV. Both amplifiers are now latches that take the bitlines through PMOS pass devices until SAE rises and then regenerate from the frozen split, so the split at the SAE edge is what they decide on. The replica's skew comes from a 0.54 um channel on one latch NMOS against 0.3 um on the other (152 mV at tt and 138 mV at ss, both at 1.45 V, in `benches/offset.sp`).

## Slow sense enable let the amplifiers decide on the common mode
With the isolating amplifiers the SAE driver of the control block (a 2/4 inverter into about 140 fF) rose in about 450 ps. The tails conducted while the pass devices were still on, so at code 8 the replica latch resolved the wrong way with 620 mV on its bitlines. SAE now has a tapered three-stage driver ending in 6/12 um.

## Calibration locked at code 12
Even with a sharp SAE, the replica's sense nodes trail their bitline through the 1 um pass device by roughly the bitline slope times the node's time constant, about 150 mV at tt, so in the macro the replica passed only with 340 to 450 mV on its bitlines and the 400 ns slice at tt locked code 12. Its own skew is unchanged. The delay line's input buffer now has five skewed pairs, which moves code 0 about four steps later while it still fires before the wordline.

## Wordline table shorter than the schedule
The macro deck's per-cycle wordline check coded "no row" as -1 and "only row 0 may rise" as -2. `compose ... values` reads a negative number after another value as a subtraction, so the 95 codes became a 68-element vector, and the check indexed past its end at cycle 74, which voided the run at fs. The codes are now 16 and 17, and `tests/test_gen_benches.py` reads each table of the deck back through ngspice and compares its length with the schedule.

## Whole-macro runs killed for memory
Each whole-macro ngspice run holds about 2.6 GB. Eleven runs at once on a 24 GB machine brought the kernel's out-of-memory killer, which ended the tt and ff runs with exit code -9. `make signoff` now sets the job count from free memory as well as cores (JOBS, 3.2 GB a job).

## Power printed twice, the second time as failed
The first whole CI run (commit a2fba1e) printed power_uw = 330 uW at tt and then, after the control block, power_uw = failed. ngspice re-evaluates a netlist `.meas ... param=` line once the control block ends, and that evaluation fails, so signoff found no finite value and failed the power row. The macro deck now takes the supply current and the power inside its control block.

## Second Icarus simulation in one ngspice run
The first decks that started the pattern at READY ran the pin stimulus in a d_cosim instance of its own beside the calibration logic. ngspice runs one Icarus simulation a process, so the second instance printed "This VVP simulation has already run and can not be reused", came up with no ports, and the logic never ran. The macro and split benches now compile one Icarus top of their own (`benches/palcap_macro_stim.sv`, `benches/palcap_split_stim.sv`, written by `scripts/gen_benches.py`) that holds `palcap_cal` and the stimulus, and `benches/palcap_logic.inc` is left to the cosim bench.

## Via2 too close to its capm in Magic's rules
The first cell placed each plate's via2 0.13 um from its capm, which meets the 0.1 um rule as written, and Magic's full rules still failed it on capm.8. Magic grows a via2 cut by 0.04 um before it checks the spacing, so a cut needs 0.14 um, and with its 0.065 um metal3 enclosure the landing strip needs 0.405 um. The plates already filled the 4.0 um pitch with 1.2 um between them, so the pitch grew to 4.01 um.

## N+ tap too close to the cell's n-well edge
The first N+ tap ended 0.14 um below the top of the cell, where the cell's own n-well ends, and Magic reported diff/tap.10 (0.18 um). In the array the well continues into the mirrored row, but every cell is also checked on its own, so the tap was moved 0.22 um inside the well.

## Rail contacts too close across the mirrored rows
The rail mcons sat 0.065 um from the cell edge. Each cell passed on its own, but in the array a mirrored row put its mcons 0.13 um away, and Magic found 1,440 mcon.2 errors (0.19 um). The mcons now sit 0.095 um from the edge, and the array is checked along with the cells.

## Delay step off its window at the crossings
At the crossing corners of `tests/crossings.toml` the delay step ran from 31.6 ps (ff, 1.95 V, -40 C) to 84.5 ps (ss, 1.45 V, -40 C), outside the 35 to 50 ps of the row delay_step, which holds at tt only. The step is two inverter delays and follows the drive current. No change was made, because calibration is meant to take up that spread. The split bench must still be run at the crossing corners to show a lock with at least 100 mV of split there.

## Replica column lighter than the extracted data columns
Once the macro simulated the extracted array, each data bitline carried 19.5 fF of wiring, while the replica cells kept the 0.66 fF a cell that the plan's pitch had given (about 12 fF a bitline). At the crossing corners the replica's bitlines split faster than any data column's (593 mV against 441 mV at ss, 1.45 V, -40 C), so calibration locked about one code early. The replica cell's estimates now follow the extraction (0.95 fF to the rails and 0.27 fF to q a bitline, 1.13 fF a wordline), and the split bench at tt and ss gives the replica and the worst data column within 4% of each other (380.6 mV against 375.0 mV at ss, 85 C).

## Model decks with a coarse step ceiling
The first model decks took a 100 ps ceiling on the time step to run faster. The delay line's code 0 then came out 30 ps early against a 20 ps ceiling, single codes moved by up to 30 ps, and the replica bitline's slope between 50 and 250 mV moved by 7%, because a 100 ps step puts one or two points on a 120 ps ramp. Both decks now keep 20 ps and start their first clock edge at 5 ns from the operating point, which brought the block decks to about 2 min of CPU at tt.

## Parameter in a control block
The first model decks computed VDD/2 as `{vdd} / 2` inside their control blocks, where ngspice does not expand a netlist parameter, and every measure failed. They take it from the supply node, `v(vdd)[0] / 2`.

## Error filter that matched a figure
The model bench first failed any deck whose log held a line starting with "error", and the whole-macro reference prints `errors = 0`, so a good run was failed. It now matches ngspice's `Error:` lines as a word.

## Icarus and the model's parameter file
Icarus 13 rejected an unpacked array parameter in the model's run and mishandled a `case` on a string when it read the parameter file. The run uses two plain parameters and the model an `if` chain of string compares.

## A planted fault that stalled a deck
The first circuit fault for the model shrank the SAE driver's last stage by a factor of 10 (a dropped digit). With it, the wordline deck stayed in ngspice's dynamic gmin stepping for minutes, so the fault run would have failed on a time-out rather than on the figure. The fault now lengthens the delay line's common input stages, which leaves every deck quick and moves the model's lock code to 1.

## Read plot search that never advanced
The first cut of `scripts/plots.py read --last-read` searched for each crossing after the time of the one before, and an interpolated crossing time lies before its sample, so the same crossing was found again until the process ran out of memory and the kernel stopped it. The search now walks the samples once.

## Capacitor comparison on the same extraction
After the cell was drawn, `make capcompare` swapped the rail variant's schematic into a copy, but the configuration simulated the drawn cell's extraction in both copies and printed 50.08 fC twice. Both runs now take `--schematic`.

## Calibration logic's OK budget at the slow corner
The first flow constrained OK at 8 ns after the rising edge, the read access limit. The falling-edge flip-flops then had 2 ns, less than one OR gate and the flip-flop's setup at ss_n40C_1v44, and the flow left -0.75 ns of setup slack. OK is now budgeted at 6 ns, over twice the slowest replica read (2.7 ns at ss).

## Lock-code plot stopped by repeated meas lines
`scripts/plots.py lock` first failed on CI's macro logs, because the macro deck's meas in a loop prints `wl_level` once a cycle with slightly different values, and the plot's reader refused any name printed twice. A name printed with two values now fails only where it is read, as in the model bench's reader.

## Model deck's window that cut off a slow delay line
The model's clock-to-SAE deck first ran a 10 ns cycle, half the macro's, to halve its run, and counted an edge only inside that cycle's 5 ns high phase. With the planted fault delay_input_long the delay line fires later than that at ss, sf and fs, and SAE, which falls with CLK, never rose, so the bench printed no figure and the fault check found no value instead of a missed lock code (`.ci/run` at commit 511176c). The deck now runs the macro's own 20 ns cycle, so its window is the macro's high phase; the faulted line then gave code 1 at ss, sf and fs in `signoff sim` runs of the model bench.

## Idle cycle that overwrote Q
The first control block read whenever CAL was high or WE low, without EN, and the delay line started on every clock edge. A cycle with EN and WE both low therefore fired SAE with no wordline, every amplifier resolved equal bitlines on its own offset, and Q could change although an idle cycle must leave it as it is. No bench held such a cycle. The read term is now CAL or EN and not WE, it alone starts the delay line, and the macro bench holds an idle cycle between two timed reads in which any Q bit that leaves its value, or a raised SAE, counts as an error.

## Single-value table in the macro deck
The first macro deck with the idle cycle listed the idle cycles with `compose`, and with one idle cycle ngspice made the vector a scalar, so indexing it stopped the control script with "indexing a scalar" after 35 minutes of simulation. The deck now writes the idle checks out line by line. The same run had played the old stimulus, because `make decks` only checks the decks and the Icarus image of the stimulus is rebuilt by `make rtl`, so a bench run after a schedule change needs both.

## Delay line that cost more energy than it saved
The second delay line returns to rest in parallel and leaks 1 nA at ff instead of 1.8 uA, but its step devices are large because every timed pull-up is 0.25 um long, and it takes 1.5 pJ a read at tt against 0.65 pJ a cycle for the tapped chain. Started only in reads, it still costs more in the power window than the old chain would, so the power at tt fell less than the early wordline alone gave.

## Long channels that raised the power over its row
With every PMOS that is off in hold drawn at 0.25 um, and the timed ones widened to keep their edges, the leak bench gave 0.071 uA at ff in two hold states (`signoff sim` at commit 6fb2fef). The same sizes in the latches, decoder, amplifiers and write drivers raised the power at tt from 364.8 to 426.9 uW, over the 400 uW row (`.ci/run` of a clone of 6fb2fef), because the wider long-channel pull-ups add gate capacitance that switches in every cycle. Those four blocks went back to their first-pass sizes, together with the leak bench, whose two-state deck sets initial conditions on the new amplifiers' nodes. The control block and the delay line keep their long channels.

## Timing measures outside their runs
In the clean-clone run of commit 6fb2fef the split bench gave no value at any point, because its new precharge measure looked for PRE_N's fall after the last read, and the run stops before that clock falls. The split bench now times only the wordline against SAE, and the macro bench, which runs past its last falling edge, keeps the precharge gap. The model's wordline deck also gave no value at ss in that run, because its 3 ns window ended before the replica's sense nodes reached 400 mV. The window is now 6 ns, and `signoff sim` of model_blocks at ss then locked code 7.

## Hold leakage bench printed no figure
The first run of the three-state leak bench kept the largest supply current in a vector made by `let`. Such a vector belongs to the plot that is current when it is made, so after the next state's transient it could no longer be found, and `idle_ua` was printed without a value, which failed the run. The largest current is now kept in a control variable made by `set`, which outlives the plots.

## Hold leakage bench over its CPU budget
Once it printed a figure, the leak bench took 237 s of CPU at ff against a budget of 180 s, although its four transients took only 36 s. Most of the rest went to the level checks, which look up about 1,200 nodes by name in each state, in a plot that held every node and every body node of the macro. The deck now saves only the supply currents and the nodes that it sets, and the whole run at ff takes 70 s of CPU.

## Trapezoidal integration that moved a lock code
Trapezoidal integration, which cut the CPU of the specification's rows from 244.5 to 177.5 min (162.0 min with xtrtol = 2), was tried in place of gear on every bench at every corner at commit 2f6b889. The macro runs kept their lock codes, but the split bench locked one step higher at tt and 85 C (8 against 7), and with xtrtol = 2 one step lower at tt and -40 C (7 against 8), which moved the bitline split at SAE by 73 and 108 mV. There the replica amplifier decides close to its threshold, so the integration method alone tips the calibration. The replica's skew in the offset bench moved by up to 4.3 mV as well. Gear integration was kept for every bench; the comparison is in the verification notes.

## Wordline stop that could release before WLEN's driver
The first read end pulled wlen_b high through a NAND of DLY and wlen_a. At the clock's fall DLY and wlen_a both fall four gate delays after CLK, so whichever fell first released the stop, and if it was DLY, wlen_b could pull low for a moment while wlen_a was still high and send a pulse down the wordline as precharge began. The stop is now an AOI gate whose second term is SAE, which falls two gate delays after wlen_a, so only wlen_a's fall releases it. No glitch above 9 mV was seen on the wordline or WLEN after any clock fall in the scratch runs of the control block at tt, ss and fs.

## Read wordline stop that did not follow SAE across corners
Ending the wordline from DLY through a weakened pull-down in the stop gate held it 30 ps behind SAE at ss but 134 ps at fs, because the weak 0.42 um device slows most when hot. An inverter pair from DLY in its place tracked ss and fs within 12 ps but left the wordline 65 ps ahead of SAE at sf, where SAE's last stages, pulled down by slow NMOS, reach 90% late. The stop now starts from sae_n, the first stage of SAE's path, and sae_b's pull-down was widened from 3.5 to 5 um to sharpen SAE at sf (scratch runs of a 9-cycle copy of the macro deck with fixed pins).

## Wordline fall longer than its window at the slow corners
The far-end wordline takes 180 to 200 ps from 90% to 10% of VDD at ss, sf and fs, because the decoder's row gate raises the driver's input through one 0.84 um PMOS into the 2/4 um driver. The wordline must still be above 90% when SAE passes 90% (wordline_hold), so the 200 ps after SAE that wordline_fall allows leaves under 20 ps for the spread of the stop path against SAE, which is about 100 ps from sf to fs. Widening that PMOS to 2 um in a scratch copy of the decoder cut the fall at ss to about 158 ps but delayed the wordline's rise by 117 ps, which would move the lock code. The decoder is unchanged and the row is open: `signoff sim` of the macro bench at commit 33448d1 gave wordline_fall 187.9, 297, 157, 172 and 335 ps at tt, ss, ff, sf and fs, with wordline_hold 76.4, 123.3, 57.9, 6.9 and 168.5 ps.

## Power at tt that rose instead of falling
Isolating the amplifiers in writes and narrowing the control block's drivers were meant to take the power at tt from 366.22 to under 340 uW, but `signoff sim` of the macro bench at commit 33448d1 gave 372.16 uW. In a 15-cycle scratch copy of the macro deck with fixed pins at tt, the last six cycles (three reads, two writes, one idle cycle) took 325.2 uW with the second pass's blocks, 318.4 uW with a first cut whose wordline fell 4 ps ahead of SAE, and 327.3 uW with the committed blocks, whose wordline holds 75 ps behind SAE at tt so that it still holds at sf. Gating ISO with the clock as well, so that it swings once a read and not twice a read and write pair, made no difference (328.2 uW). The read bitlines' longer swing at tt, and the lock code's step from 8 to 9 at tt, take back what the isolation saves, so the stop path's spread over the corners is what sets the power as well as wordline_fall.
## Hold device list without a figure for 0.5 um
The hold device list takes each off PMOS's leakage at ff from the off-current table of pfet_01v8 at 0.15, 0.18, 0.25 and 0.35 um, and a length outside it gives no figure. The control block's precharge-release chain has two PMOS at 0.5 um (xmpd2 and xmpd4, 0.84 um wide) that are off with VDD across them in every hold state, so `scripts/hold_devices.py` at commit 288f6bf printed no figure for them or for the control block's sums and ended with an error. The table needs a 0.5 um entry before the list is complete.

## Power window that ngspice would not cut out
The switching counts need the listed gates only in the macro bench's power window, but `cutout` in ngspice-45 returned the whole transient with the window set through `cut-tstart` and `cut-tstop`. The scratch copy of the macro deck therefore writes the whole run with `wrdata`, the window's bounds as two more columns, and the hold device list reads the file a line at a time.

## Block supplies on the leak bench
`scripts/block_supply.py` looks for the core instance xcore, which the leak bench does not have because its core's instances sit at the top level, so a scratch copy of the leak deck with a 0 V source into each block's supply was written by hand. With KLU, ngspice then refused the `.ic` on vdd, a node that only voltage sources touched, and the run stopped. Without KLU it ran, and its periphery current in state 1 at ff came out at 3.948 uA against 3.906 uA from the product deck at the same commit.

## Long wordline pull-ups that moved the lock code
With the decoder's wordline pull-ups drawn at 0.25 um and kept at 4 um, the macro bench at tt locked code 10 in place of 8, with calibration taking 12 cycles and the access 1.5861 ns against 1.4911 ns (`signoff sim` at commit 288f6bf). A scratch deck of the decoder alone showed why: from WLEN's driver to the far wordline at 50% of VDD took 97 ps longer at tt and 300 ps longer at ss, and the replica column, which hangs on the same wordlines, needed the later codes. The pull-ups were then drawn 10 um at 0.25 um and the row gates' two address devices 2.52 um, which brought that delay within 20 ps of the 0.15 um driver at tt and 59 ps at ss, and the macro bench at commit a0966de locked code 8 at tt and ss. The slower rise of each row gate costs power, because the wide pull-up conducts against the wordline's pull-down while a wordline falls.

## Narrower delay steps that slowed the step over its row
Halving every step device of the delay line (chain pull-down 1.5 um, pull-up 3.0 um, footer 8 um, inject 4 um) cut its energy at code 8 from 1.50 to 0.98 pJ a read at tt, but the mean step grew from 47.4 to 52.3 ps, over the row delay_step (scratch copies of the delay bench at commit deaf329). The minimum-width rest and hold pull-ups and the inverter's pull-down on each step do not shrink with the rest, so each step is slower. Two-thirds of every width still gave 50.0 ps. The select device switches only once a read, but its drain loads every step, so it was narrowed to 1.0 um while the chain keeps 2.0 and 4.0 um. The step is then 47.8 ps and the energy 1.06 pJ at code 8.

## Wide wordline pull-ups that slowed the read wordline's fall
The decoder's 10 um wordline pull-ups at 0.25 um kept the lock code at 8 on their own, but together with the read wordline's stop from sae_n they tripled the load on each row gate's output, which the row gate raises through one 0.84 um PMOS when WLEN falls. In the macro bench at commit f614806 the far-end wordline then took 268 to 545 ps after SAE passed 90% of VDD to fall under 10%, against 157 to 335 ps with 4 um pull-ups at 0.15 um at commit 33448d1, and the precharge gap fell to 180 ps at ff. The pull-ups are now 4 um at 0.18 um. The leak bench at ff gave 0.219 uA in the worst hold state with them, against 0.210 uA with the 10 um ones, because the kit's 4 um device at 0.18 um leaks far less than the single-device figure of 5.3 nA/um.

## Read wordline stop that could not be made to track SAE at every corner
Scratch runs of a short read deck at fixed codes, outside the product, tried two more ways to meet the 200 ps window after SAE for the far-end wordline's fall. A row gate with a 2 um PMOS on WLEN and a 3 um driver pull-down cut the fall from 90% to 10% of VDD at ss from about 200 to 130 ps, but the stop from sae_n then let the wordline fall 70 ps before SAE passed 90% at sf and 125 ps after it at fs, so the hold row fails at sf whenever the fall row is met at fs. A stop taken from SAE itself, through a NAND with wlen_a, held the wordline 430 ps behind SAE at ss. The path from sae_n to the wordline has three PMOS and three NMOS transitions against two PMOS and one NMOS from sae_n to SAE, so the skewed corners pull the two apart by about 190 ps. Meeting the window needs a pull-down on each wordline driven from a copy of SAE's last stage, with the drivers' supply held off until WLEN has fallen, so the row wordline_fall stays open.

## Lock codes two steps above those before the third pass
The third pass was to keep every lock code within one step of those before it (8, 8, 8, 7 and 8 at tt, ss, ff, sf and fs). The stop from sae_n alone moved tt, ff and fs to 9 (`signoff sim` at commit 33448d1), and the wordline pull-ups at 0.18 um, which rise 24 ps later at tt and 63 ps later at ss than at 0.15 um in a scratch read deck, took the codes to 10, 10, 10, 9 and 9 (`.ci/run` at commit be442d7). Every row still holds, lock_code's 12 included, but access at tt grew from 1.4911 to 1.6478 ns and the array's power with it. Row gates with 2.52 um address devices brought the wordline's rise within 2 ps at tt and 18 ps at ss of the 0.15 um drivers in the same scratch deck; they have not been run in the macro bench, and the item stands in `signoff/pending`.
