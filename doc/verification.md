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

## Cost of `make test`

The clean-clone run of `.ci/run` that gives the cost of each bench under the kept setting is described in the README, section Run time, with its table, [ci_costs.md](verification/ci_costs.md).
