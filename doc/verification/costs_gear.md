## Run time of palcap

This table was written by `scripts/run_costs.py`; run it again rather than edit it.
The longest bench is macro, with 158.54 min over its runs.
Each time is the elapsed time of one run of a single-threaded ngspice, which stands for its CPU time. It leaves out signoff's own work before and after each run, such as writing the netlists and reading the logs. It overstates the CPU time of a run that shared its core, or that waited for a core after its deck was written. The flow bench runs OpenROAD, which may use more than one thread, so its time can understate its CPU time.
A deck's run starts when run.sp or run.log.cmd is written, whichever is earlier, and ends with the last write of run.log (or of post.log, where the bench has a post script).
A command's run starts when header.spice or command.log.cmd is written, whichever is earlier, and ends with the last write of command.log.
The runs span 83.60 min of wall time from the first start to the last end.

| Bench | Runs | Total (min) | Longest (min) | Longest run | tt (min) | ss (min) | ff (min) | sf (min) | fs (min) |
|---|---|---|---|---|---|---|---|---|---|
| macro | 5 | 158.54 | 34.59 | ss | 33.39 | 34.59 | 31.52 | 32.44 | 26.59 |
| split | 10 | 48.86 | 5.54 | ss_temp_-40_vdd_1.45 | 9.68 | 10.19 | 9.05 | 9.98 | 9.96 |
| model_blocks | 5 | 21.02 | 4.59 | ss | 4.48 | 4.59 | 3.94 | 4.13 | 3.88 |
| model | 1 | 9.31 | 9.31 | tt | 9.31 |  |  |  |  |
| snm | 1000 | 5.80 | 0.01 | tt_temp_-40_vdd_1.45_sample_84 | 1.30 | 1.29 | 1.26 | 1.12 | 0.84 |
| offset | 150 | 2.15 | 0.02 | ss_vdd_1.45_sample_1 | 0.43 | 0.47 | 0.43 | 0.40 | 0.42 |
| flow | 1 | 0.86 | 0.86 | tt | 0.86 |  |  |  |  |
| leak | 1 | 0.81 | 0.81 | ff |  |  | 0.81 |  |  |
| delay | 1 | 0.80 | 0.80 | tt | 0.80 |  |  |  |  |
| qcrit_ratio | 5 | 0.31 | 0.08 | ff_temp_27_vdd_1.8 | 0.05 | 0.06 | 0.08 | 0.05 | 0.07 |
| qcrit | 5 | 0.14 | 0.04 | ff_temp_85_vdd_1.45 | 0.03 | 0.03 | 0.04 | 0.03 | 0.02 |
| cosim | 1 | 0.04 | 0.04 | tt | 0.04 |  |  |  |  |
| logic | 1 | 0.00 | 0.00 | tt | 0.00 |  |  |  |  |
| all benches | 1186 | 248.65 | 34.59 | macro ss | 60.38 | 51.22 | 47.13 | 48.14 | 41.78 |
