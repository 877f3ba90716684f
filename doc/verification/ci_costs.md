## Run time of palcap

This table was written by `scripts/run_costs.py`; run it again rather than edit it.
The longest bench is macro, with 134.35 min over its runs.
Each time is the elapsed time of one run of a single-threaded ngspice, which stands for its CPU time. It leaves out signoff's own work before and after each run, such as writing the netlists and reading the logs. It overstates the CPU time of a run that shared its core, or that waited for a core after its deck was written. The flow bench runs OpenROAD, which may use more than one thread, so its time can understate its CPU time.
A deck's run starts when run.sp or run.log.cmd is written, whichever is earlier, and ends with the last write of run.log (or of post.log, where the bench has a post script).
A command's run starts when header.spice or command.log.cmd is written, whichever is earlier, and ends with the last write of command.log.
The runs span 32.66 min of wall time from the first start to the last end.

| Bench | Runs | Total (min) | Longest (min) | Longest run | tt (min) | ss (min) | ff (min) | sf (min) | fs (min) |
|---|---|---|---|---|---|---|---|---|---|
| macro | 5 | 134.35 | 28.80 | ss | 27.38 | 28.80 | 25.43 | 28.75 | 23.99 |
| split | 10 | 45.41 | 5.46 | tt_temp_-40_vdd_1.45 | 9.58 | 9.22 | 8.33 | 8.84 | 9.45 |
| model_blocks | 5 | 17.47 | 3.69 | tt | 3.69 | 3.52 | 3.36 | 3.61 | 3.29 |
| model | 1 | 8.62 | 8.62 | tt | 8.62 |  |  |  |  |
| snm | 1000 | 7.52 | 0.01 | tt_temp_-40_vdd_1.45_sample_37 | 1.69 | 1.64 | 1.40 | 1.32 | 1.47 |
| offset | 150 | 3.57 | 0.04 | tt_vdd_1.45_sample_30 | 0.77 | 0.77 | 0.71 | 0.71 | 0.61 |
| delay | 1 | 1.39 | 1.39 | tt | 1.39 |  |  |  |  |
| flow | 1 | 1.23 | 1.23 | tt | 1.23 |  |  |  |  |
| leak | 1 | 0.98 | 0.98 | ff |  |  | 0.98 |  |  |
| qcrit_ratio | 5 | 0.28 | 0.06 | tt_temp_27_vdd_1.8 | 0.06 | 0.05 | 0.06 | 0.05 | 0.05 |
| qcrit | 5 | 0.15 | 0.03 | sf_temp_85_vdd_1.45 | 0.03 | 0.03 | 0.03 | 0.03 | 0.03 |
| cosim | 1 | 0.05 | 0.05 | tt | 0.05 |  |  |  |  |
| logic | 1 | 0.01 | 0.01 | tt | 0.01 |  |  |  |  |
| all benches | 1186 | 221.02 | 28.80 | macro ss | 54.50 | 44.03 | 40.30 | 43.32 | 38.88 |
