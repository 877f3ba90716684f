## Run time of palcap

This table was written by `scripts/run_costs.py`; run it again rather than edit it.
The longest bench is macro, with 93.96 min over its runs.
Each time is the elapsed time of one run of a single-threaded ngspice, which stands for its CPU time. It leaves out signoff's own work before and after each run, such as writing the netlists and reading the logs. It overstates the CPU time of a run that shared its core, or that waited for a core after its deck was written. The flow bench runs OpenROAD, which may use more than one thread, so its time can understate its CPU time.
A deck's run starts when run.sp or run.log.cmd is written, whichever is earlier, and ends with the last write of run.log (or of post.log, where the bench has a post script).
A command's run starts when header.spice or command.log.cmd is written, whichever is earlier, and ends with the last write of command.log.
The runs span 56.17 min of wall time from the first start to the last end.

| Bench | Runs | Total (min) | Longest (min) | Longest run | tt (min) | ss (min) | ff (min) | sf (min) | fs (min) |
|---|---|---|---|---|---|---|---|---|---|
| macro | 5 | 93.96 | 19.65 | ss | 19.30 | 19.65 | 18.90 | 19.41 | 16.71 |
| split | 10 | 29.94 | 3.64 | ss_temp_-40_vdd_1.45 | 6.20 | 6.85 | 6.01 | 5.31 | 5.59 |
| model_blocks | 5 | 22.51 | 4.71 | fs | 4.46 | 4.30 | 4.50 | 4.54 | 4.71 |
| model | 1 | 7.43 | 7.43 | tt | 7.43 |  |  |  |  |
| snm | 1000 | 5.38 | 0.01 | fs_temp_-40_vdd_1.45_sample_13 | 1.09 | 1.02 | 1.00 | 1.05 | 1.23 |
| offset | 150 | 2.23 | 0.02 | fs_vdd_1.45_sample_24 | 0.45 | 0.44 | 0.42 | 0.45 | 0.46 |
| delay | 1 | 0.99 | 0.99 | tt | 0.99 |  |  |  |  |
| flow | 1 | 0.88 | 0.88 | tt | 0.88 |  |  |  |  |
| leak | 1 | 0.69 | 0.69 | ff |  |  | 0.69 |  |  |
| qcrit_ratio | 5 | 0.22 | 0.05 | tt_temp_27_vdd_1.8 | 0.05 | 0.04 | 0.04 | 0.05 | 0.04 |
| qcrit | 5 | 0.13 | 0.03 | sf_temp_85_vdd_1.45 | 0.02 | 0.03 | 0.03 | 0.03 | 0.02 |
| cosim | 1 | 0.07 | 0.07 | tt | 0.07 |  |  |  |  |
| logic | 1 | 0.00 | 0.00 | tt | 0.00 |  |  |  |  |
| all benches | 1186 | 164.43 | 19.65 | macro ss | 40.93 | 32.32 | 31.59 | 30.83 | 28.76 |
