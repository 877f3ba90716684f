# PALCAP verification cost

This note gives what the specification's benches cost to run, and why the benches keep gear integration. Its figures come from the runs named in each section; the tables that it links were written by the project's scripts from those runs' output folders.

## Integration method

### Runs

The circuits, benches and limits were those of commit 2f6b889 in every run. Three git worktrees of that commit differed only in the `options` line of `[spice]` in `signoff/palcap.toml` and `signoff/palcap_array.toml`:

| Name | `[spice] options` |
|---|---|
| gear (the strict setting) | `method=gear bypass=1` |
| trap | `method=trap bypass=1` |
| trap2 | `method=trap bypass=1 xtrtol=2` |

In each worktree `make rtl layout` built the logic and the drawn cells, and then these two commands ran under `/usr/bin/time -v`:

    signoff run signoff/palcap.toml --only spec -j 3 --out cmp_out/palcap
    signoff run signoff/palcap_array.toml --only spec -j 1 --out cmp_out/array

The machine had 8 cores and 24 GB. gear and trap2 started together at 22:53 UTC on 2026-12-24, so up to six ngspice runs shared it; trap started when trap2 ended at 23:49 and ran beside gear until 00:17 and alone until 00:50 on 2026-12-25. Two test runs of the model's clock-to-SAE deck, outside signoff, shared the machine for about 4 minutes at 23:50. The CPU time below is the user and system time of the whole `signoff run` command, and the wall time its elapsed time.

| Setting | CPU, `palcap` spec rows | Wall time | Macro runs, elapsed, five corners | CPU, `palcap_array` spec rows | Verdict |
|---|---|---|---|---|---|
| gear | 244.5 min | 83.7 min | 158.5 min | 8.7 s | strict |
| trap | 177.5 min | 60.6 min | 108.7 min | 7.4 s | disagrees: a split lock code and the replica's skew |
| trap2 | 162.0 min | 56.2 min | 94.0 min | 8.4 s | disagrees: a split lock code, the replica's skew, the wordline's hold and the precharge gap |

The elapsed time of each bench's runs, by corner, is in [costs_gear.md](verification/costs_gear.md), [costs_trap.md](verification/costs_trap.md) and [costs_trap2.md](verification/costs_trap2.md), written by `scripts/run_costs.py`. trap ran with less load than the others for its last half hour, so its elapsed times favour it a little against the CPU times.

### Comparison

`scripts/compare_settings.py` compared every figure that each run printed and every row value, at every corner, with the strict run. Its tables are [settings_palcap.md](verification/settings_palcap.md) (11,790 comparisons for each setting) and [settings_array.md](verification/settings_array.md) (31). A figure agrees when it is within the tolerance that the script's `TOLERANCES` table gives it from the bench's own resolution (a lock code, a cycle count and a bit count exactly, access and power within 1%, a crossing within 5 ps, a split within 10 mV, a critical charge within four steps of its bisection).

The rows and lock codes, which the specification's acceptance names:

| Check | gear | trap | trap2 |
|---|---|---|---|
| Macro lock code and calibration cycles, tt, ss, ff, sf, fs | 8/10, 8/10, 8/10, 7/9, 8/10 | the same | the same |
| Macro wrong bits, five corners | 0 | 0 | 0 |
| Read access, tt, ss, ff, sf, fs | 1.4909, 3.3424, 1.172, 3.0549, 2.426 ns | within 0.2% | within 0.6% |
| Power, tt | 366.10 uW | 366.41 uW (+0.09%) | 366.62 uW (+0.14%) |
| Wordline hold, worst change | 214.5 ps at ss | -4.3 ps (sf) | -12.6 ps (ss), over 5 ps |
| Precharge gap, worst change | 838 ps at ss | +3 ps (sf) | +40 ps (ss), over 5 ps |
| Split bench lock code, ten points | 7 or 8 | 8 against 7 at tt, 85 C | 7 against 8 at tt, -40 C |
| Bitline split, worst change | | +73.3 mV (tt, 85 C) | -108.1 mV (tt, -40 C) |
| Replica skew, 150 samples | 140.515 mV at sf, sample 17 | +4.32 mV, 137 samples over 0.29 mV | the same as trap |
| Offset sigma, critical charge, its ratio, read SNM, delay step, model rows, drawn cell's critical charge | | within tolerance | within tolerance |

Below the rows, both settings also moved figures that no row reads beyond their tolerances: crossing times of the macro bench (up to 59 ps at READY's edge for trap, 95 ps at a precharge edge for trap2), the two bisections of each critical charge by up to 0.031 fC against 0.016 fC, the model's summed access at fs by 1.1% against 0.5%, the delay line's last code by 5.3 ps against 5 ps, and the leak bench's read-after-hold crossings by 30 ps.

The benches without logic bridges (offset, qcrit, qcrit_ratio, delay, leak, the model's block decks) printed the same figures under trap and trap2, because xtrtol sets the truncation-error tolerance only where XSPICE models are present. The read SNM is a DC sweep and gave the same figures under all three settings.

### Setting kept

Both configurations keep `method=gear bypass=1`, and no bench sets its own options.

- The split bench runs the calibration at ten points. Each trapezoidal setting moved a lock code by one step at tt, in opposite directions, and with it the bitline split at SAE by 73 and 108 mV. The lock code sits close to a decision of the replica amplifier there, so the integration method alone decides it. The macro bench runs the same calibration; its codes agreed at its five corners, but the split runs show that the method can move a code, so a faster setting is not kept for any bench that calibrates.
- The offset bench, which judges the replica's skew against the row's 120 mV, moved by up to 4.3 mV under both trapezoidal settings, fifteen times its tolerance of four bisection steps.
- The remaining benches with a method-dependent figure (qcrit, qcrit_ratio, delay, leak, the model's block decks, cosim) each moved at least one figure beyond its tolerance, and together they cost under 30 min of the strict run's CPU.

The same reasoning holds for the drawn array's configuration, whose critical charge moved by up to 0.031 fC.

## Cost of a cycle

With gear integration kept, the next lever is what a simulated clock cycle costs: the time points of an idle cycle, the bridges' events and the step ceiling.

### Runs

Five ngspice runs of the macro bench at tt, each a scratch copy of the deck that `signoff sim signoff/palcap.toml macro --corner tt` wrote at commit f9521e7, with `rusage all` and a `wrdata` of every accepted time point added after `tran`. Runs A, B and C ran together, with a `signoff sim` of the model's block decks at tt beside them for 4 minutes, then D and E together, with the scratch model-deck runs below beside them for their first minutes, on the 8-core machine on 2026-12-25. Each varied one thing:

| Run | Change | Accepted points (rejected) | Newton iterations | Analysis time | Lock code, cycles | Access | Power | Wordline hold, precharge gap |
|---|---|---|---|---|---|---|---|---|
| A | none (the deck as committed) | 26,081 (10,271) | 133,144 | 1,734.7 s | 8, 10 | 1.4909 ns | 366.097 uW | 128, 387 ps |
| B | step ceiling 1 ns in place of 500 ps | 25,233 (10,345) | 131,213 | 1,691.5 s | 8, 10 | 1.4909 ns | 366.130 uW | 128, 387 ps |
| C | step ceiling 2 ns | 24,938 (10,393) | 130,617 | 1,691.4 s | 8, 10 | 1.4909 ns | 366.152 uW | 128, 387 ps |
| D | pins change at each falling edge, not 1.7 ns after it | 23,767 (9,119) | 120,113 | 1,614.3 s | 8, 10 | 1.4911 ns | 366.216 uW | 128, 386.6 ps |
| E | `itl4=30` (Newton limit of a time point, default 10) | 26,081 (10,271) | 133,144 | 1,736.3 s | 8, 10 | 1.4909 ns | 366.097 uW | 128, 387 ps |

In run A, matrix loading took 1,125.5 s of the analysis, factoring 318.2 s, truncation-error checks 85.5 s and solving 46.7 s. Run E gave every figure and every count of run A, so no time point of run A reached the Newton limit: its rejections are all truncation-error rejections.

### Where the time points fall

Over the 62 cycles of the pattern after calibration, run A took 349.5 accepted time points a cycle on average: 170.8 in the 2.5 ns after the rising edge (latches, decoder, wordline, bitlines, SAE and Q), 94.8 from 0.5 ns before to 1.9 ns after the falling edge (precharge and the latches opening), 51.9 from 1.9 to 3.5 ns after it, where the stimulus changed the pins and 29 bridge outputs ramp, and 31.9 in the 13.5 ns of the two quiet stretches, where the 500 ps ceiling sets the step. The idle cycle of the pattern took 173 points, a write about 270 and a read about 430.

- The ceiling: the quiet stretches hold a tenth of the points, so a coarser ceiling saves little (3.2% of the accepted points at 1 ns and 4.4% at 2 ns), and it moved the power by up to 0.015%. It is a solver setting, which would have to reproduce the strict figures at every corner in every bench, so it was not taken.
- The bridges' events: moving the pins' change to the falling edge puts their events into the falling edge's burst (105.4 points there in run D, and 6.3 where the pins' burst was), 35 points a cycle fewer, or 8.9% of the accepted points and 9.8% of the Newton iterations. This is a change of the stimulus, not of the solver: the inputs now arrive 0.3 ns after the falling edge, with about 9.6 ns of setup and 10.3 ns of hold. The benches take it from commit 572da75.
- The rising edge's burst is the macro's own switching, at the tolerances that the logic's bridges impose, and its 171 points are more than half of a pattern cycle's; no change of the schedule reaches it.

The moved pins were then run at all five corners with the benches of commit 572da75 (`signoff sim signoff/palcap.toml macro --corner C --out DIR`, five at once). Against the strict run of the comparison at commit 2f6b889 they gave the same lock codes and calibration cycles (8/10, 8/10, 8/10, 7/9, 8/10 at tt, ss, ff, sf, fs), 0 wrong bits and 32 of 32 reads timed at every corner, access within 0.02% (1.4911, 3.343, 1.172, 3.0549, 2.426 ns), power within 0.1% (366.216, 240.687, 449.233, 237.576, 235.886 uW), the wordline's hold within 1.3 ps (128, 214, 89, 56, 204 ps) and the precharge gap within 10 ps (386.6, 837.6, 309.8, 804, 634 ps). The five runs took 22.9 to 28.1 min each.

With the pins moved, a pattern cycle costs about 315 accepted and 120 rejected time points, 280 of the accepted ones in the two edges' bursts. In the clean-clone run below the five macro runs took 134.4 min and the ten split runs 45.4 min, 179.8 min together, which is the whole of the 180 min that `make test` may take, so the budget cannot be met with the strict solver settings; it stays in `signoff/pending` with its figure.

### Model decks

Two scratch runs of the model's clock-to-SAE deck at tt (from `signoff sim signoff/palcap.toml model_blocks --corner tt` at commit f9521e7) tried the strict truncation-error tolerance in place of its 20 ps ceiling: `trtol=1` with a 100 ps ceiling took 131.2 s against 171.8 s, and with a 500 ps ceiling 103.7 s. Both gave clock-to-DLY times shorter by 10 ps at code 0 (487.1 against 497.6 ps with the 100 ps ceiling) and by 24 ps at code 15 (1,198.4 against 1,222.5 ps), a step of 47.4 against 48.3 ps, so the model's parameters would move; the deck keeps its 20 ps ceiling. Its clock-to-DLY figures at the two settings differ by more than the model needs to resolve, which the next refit of the model should look at.

## Cost of `make test`

`.ci/run` on a clean clone of commit 572da75, with an empty HOME and nothing else running on the 8-core machine, ended in SIGNOFF PASS for both configurations. `scripts/timed.py` printed 43.9 min (2,634.1 s) of wall time and 243.8 min (14,629.5 s) of CPU for `make checks`, against 40 and 180 min. signoff printed 1,961 s for the specification's rows of `signoff/palcap.toml`, 657 s for its faults check, and 3 or 4 s for each check of `signoff/palcap_array.toml`. [ci_costs.md](verification/ci_costs.md) gives the elapsed time of each bench's runs by corner, which `scripts/run_costs.py` wrote from that run's folder: 221.0 min over the specification's runs, of which 134.4 min in the macro runs (24.0 to 28.8 min each), 45.4 min in the split runs, 17.5 min in the model's block decks and 8.6 min in the model's whole-macro reference. The faults check's runs are not in that table: `scripts/run_costs.py` on each fault's run folder gave 18.4 min for the model's block decks at five corners (delay_input_long), 3.1 min for the offset bench's 150 runs (replica_skew_swapped) and under a second for the logic testbench (cal_margin_dropped).

The same command at commit cf492c8, with the pins changed 1.7 ns after the falling edge, took 49.0 min of wall time and 260.4 min of CPU.

The same command on a clean clone of commit bdec5da, which changed only comments and documents after 572da75, ended in SIGNOFF PASS for both configurations in 43.4 min of wall time and 239.5 min of CPU (1,923 s of rows and 666 s of faults), and `scripts/compare_settings.py` found every figure and row value of its output within tolerance of the 572da75 run's.
