## Run time of palcap

This table was written by `scripts/run_costs.py`; run it again rather than edit it.
The longest bench is macro, with 108.71 min over its runs.
Each time is the elapsed time of one run of a single-threaded ngspice, which stands for its CPU time. It leaves out signoff's own work before and after each run, such as writing the netlists and reading the logs. It overstates the CPU time of a run that shared its core, or that waited for a core after its deck was written. The flow bench runs OpenROAD, which may use more than one thread, so its time can understate its CPU time.
A deck's run starts when run.sp or run.log.cmd is written, whichever is earlier, and ends with the last write of run.log (or of post.log, where the bench has a post script).
A command's run starts when header.spice or command.log.cmd is written, whichever is earlier, and ends with the last write of command.log.
The runs span 60.53 min of wall time from the first start to the last end.

| Bench | Runs | Total (min) | Longest (min) | Longest run | tt (min) | ss (min) | ff (min) | sf (min) | fs (min) |
|---|---|---|---|---|---|---|---|---|---|
| macro | 5 | 108.71 | 24.23 | ss | 22.57 | 24.23 | 21.96 | 21.83 | 18.11 |
| split | 10 | 34.97 | 4.04 | fs_temp_-40_vdd_1.45 | 6.82 | 6.94 | 6.60 | 7.14 | 7.49 |
| model_blocks | 5 | 16.83 | 3.75 | tt | 3.75 | 3.52 | 3.51 | 3.00 | 3.06 |
| model | 1 | 8.09 | 8.09 | tt | 8.09 |  |  |  |  |
| snm | 1000 | 4.70 | 0.01 | ss_temp_-40_vdd_1.45_sample_58 | 0.95 | 1.03 | 0.94 | 0.88 | 0.91 |
| offset | 150 | 2.32 | 0.02 | fs_vdd_1.45_sample_17 | 0.47 | 0.46 | 0.45 | 0.46 | 0.47 |
| delay | 1 | 1.10 | 1.10 | tt | 1.10 |  |  |  |  |
| flow | 1 | 0.82 | 0.82 | tt | 0.82 |  |  |  |  |
| leak | 1 | 0.64 | 0.64 | ff |  |  | 0.64 |  |  |
| qcrit_ratio | 5 | 0.18 | 0.04 | sf_temp_27_vdd_1.8 | 0.04 | 0.04 | 0.04 | 0.04 | 0.04 |
| qcrit | 5 | 0.12 | 0.03 | tt_temp_85_vdd_1.45 | 0.03 | 0.02 | 0.02 | 0.02 | 0.03 |
| cosim | 1 | 0.06 | 0.06 | tt | 0.06 |  |  |  |  |
| logic | 1 | 0.00 | 0.00 | tt | 0.00 |  |  |  |  |
| all benches | 1186 | 178.56 | 24.23 | macro ss | 44.69 | 36.24 | 34.15 | 33.37 | 30.10 |
