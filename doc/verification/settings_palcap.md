## Settings against gear

This comparison was written by `scripts/compare_settings.py`; run it again rather than edit it.
The strict setting gear was read from `/work/cmp/gear/cmp_out/palcap`, and trap from `/work/cmp/trap/cmp_out/palcap`, trap2 from `/work/cmp/trap2/cmp_out/palcap`.
A figure is a line `name = number` of a run's log, and a row value is a line of the output's `spec/values.csv`.
Each line below gives the point with the largest difference and every setting's value there.
A setting agrees when every figure and row value is within its tolerance, is present in both outputs, and every row passes or fails as it does with the strict setting.

### Figures

| Bench | Figure | Where | gear (strict) | trap | trap2 | Largest difference | Tolerance | Verdict |
|---|---|---|---|---|---|---|---|---|
| cosim | cal_cycles | tt | 8 | 8 | 8 | trap +0; trap2 +0 | exact (calibration cycles) | agree |
| cosim | code0_v | tt | 4.50892e-07 | 4.48317e-07 | 4.45967e-07 | trap -2.575e-09; trap2 -4.925e-09 | ±0.01 V (a logic level read long after its edge and compared with VDD/2) | agree |
| cosim | code1_v | tt | 1.8 | 1.8 | 1.8 | trap +0; trap2 +0 | ±0.01 V (a logic level read long after its edge and compared with VDD/2) | agree |
| cosim | code2_v | tt | 1.8 | 1.8 | 1.8 | trap +0; trap2 +0 | ±0.01 V (a logic level read long after its edge and compared with VDD/2) | agree |
| cosim | code3_v | tt | 4.50905e-07 | 4.5403e-07 | 4.47378e-07 | trap +3.125e-09; trap2 -3.527e-09 | ±0.01 V (a logic level read long after its edge and compared with VDD/2) | agree |
| cosim | fail_v | tt | 4.50916e-07 | 4.16539e-07 | 4.41535e-07 | trap -3.438e-08; trap2 -9.381e-09 | ±0.01 V (a logic level read long after its edge and compared with VDD/2) | agree |
| cosim | fall_t | tt #6 (worst of 12 at tt) | 1.20136e-07 | 1.20138e-07 | 1.20138e-07 | trap +2.5e-12; trap2 +2.5e-12 | ±5e-12 s (a crossing's 5 ps, 0.5% of the fastest access) | agree |
| cosim | lock_code | tt | 6 | 6 | 6 | trap +0; trap2 +0 | exact (lock code) | agree |
| cosim | ready_t | tt | 2.00591e-07 | 2.00599e-07 | 2.00599e-07 | trap +7.7e-12; trap2 +8.4e-12 | ±5e-12 s (a crossing's 5 ps, 0.5% of the fastest access) | DISAGREE: trap 1 of 1, over tolerance; trap2 1 of 1, over tolerance |
| cosim | ready_v | tt | 1.8 | 1.8 | 1.8 | trap +0; trap2 +0 | ±0.01 V (a logic level read long after its edge and compared with VDD/2) | agree |
| cosim | release_t | tt | 5.51192e-08 | 5.51209e-08 | 5.51214e-08 | trap +1.7e-12; trap2 +2.17e-12 | ±5e-12 s (a crossing's 5 ps, 0.5% of the fastest access) | agree |
| cosim | supply_v | tt | 1.8 | 1.8 | 1.8 | trap +0; trap2 +0 | ±0.01 V (the supply, read at the end of the run) | agree |
| delay | delay_code0_ps | tt | 361.361 | 360.579 | 360.579 | trap -0.7823; trap2 -0.7823 | ±5 ps (two crossings on a 5 ps time step, half a step each) | agree |
| delay | delay_code15_ps | tt | 1072.92 | 1067.65 | 1067.65 | trap -5.275; trap2 -5.275 | ±5 ps (two crossings on a 5 ps time step, half a step each) | DISAGREE: trap 1 of 1, over tolerance; trap2 1 of 1, over tolerance |
| delay | edges | tt | 32 | 32 | 32 | trap +0; trap2 +0 | exact (output edges of the delay line) | agree |
| delay | fall_code0_ps | tt | 215.455 | 215.363 | 215.363 | trap -0.0921; trap2 -0.0921 | ±5 ps (two crossings on a 5 ps time step, half a step each) | agree |
| delay | fall_code15_ps | tt | 215.408 | 215.315 | 215.315 | trap -0.0927; trap2 -0.0927 | ±5 ps (two crossings on a 5 ps time step, half a step each) | agree |
| delay | step_max_ps | tt | 47.567 | 47.2411 | 47.2411 | trap -0.3259; trap2 -0.3259 | ±10 ps (four crossings on a 5 ps time step, half a step each) | agree |
| delay | step_min_ps | tt | 46.8397 | 46.5879 | 46.5879 | trap -0.2518; trap2 -0.2518 | ±10 ps (four crossings on a 5 ps time step, half a step each) | agree |
| delay | step_ps | tt | 47.4375 | 47.138 | 47.138 | trap -0.2995; trap2 -0.2995 | ±0.666667 ps (four crossings on a 5 ps time step over 15 codes) | agree |
| flow | hold_slack_ns | tt | 0.1705 | 0.1705 | 0.1705 | trap +0; trap2 +0 | exact (the flow runs no SPICE) | agree |
| flow | setup_slack_ns | tt | 0.2519 | 0.2519 | 0.2519 | trap +0; trap2 +0 | exact (the flow runs no SPICE) | agree |
| flow | violations | tt | 0 | 0 | 0 | trap +0; trap2 +0 | exact (router and antenna violations) | agree |
| leak | clock_t | ff | 5.20713e-09 | 5.21165e-09 | 5.21165e-09 | trap +4.521e-12; trap2 +4.521e-12 | ±5e-12 s (a crossing's 5 ps, 0.5% of the fastest access) | agree |
| leak | high_clock_ua | ff | 8.23656 | 8.24497 | 8.24497 | trap +0.00841 (+0.102%); trap2 +0.00841 (+0.102%) | 3% (a window average that still falls about 2% after the window) | agree |
| leak | idle_ua | ff | 7.88094 | 7.88148 | 7.88148 | trap +0.00054 (+0.00685%); trap2 +0.00054 (+0.00685%) | 3% (a window average that still falls about 2% after the window) | agree |
| leak | q_end | ff #16 (worst of 16 at ff) | 6.64716e-05 | 9.39901e-05 | 9.39901e-05 | trap +2.752e-05; trap2 +2.752e-05 | ±0.01 V (a logic level read at the end of the run and compared with VDD/2) | agree |
| leak | sae_t | ff | 6.11823e-09 | 6.14812e-09 | 6.14812e-09 | trap +2.99e-11; trap2 +2.99e-11 | ±5e-12 s (a crossing's 5 ps, 0.5% of the fastest access) | DISAGREE: trap 1 of 1, over tolerance; trap2 1 of 1, over tolerance |
| leak | state1_array_ua | ff | 0.00384636 | 0.00384715 | 0.00384715 | trap +7.9e-07 (+0.0205%); trap2 +7.9e-07 (+0.0205%) | 3% (a window average that still falls about 2% after the window) | agree |
| leak | state1_periphery_ua | ff | 7.87709 | 7.87763 | 7.87763 | trap +0.00054 (+0.00686%); trap2 +0.00054 (+0.00686%) | 3% (a window average that still falls about 2% after the window) | agree |
| leak | state1_total_ua | ff | 7.88094 | 7.88148 | 7.88148 | trap +0.00054 (+0.00685%); trap2 +0.00054 (+0.00685%) | 3% (a window average that still falls about 2% after the window) | agree |
| leak | state2_array_ua | ff | 0.00384636 | 0.00384715 | 0.00384715 | trap +7.9e-07 (+0.0205%); trap2 +7.9e-07 (+0.0205%) | 3% (a window average that still falls about 2% after the window) | agree |
| leak | state2_periphery_ua | ff | 5.27482 | 5.27533 | 5.27533 | trap +0.00051 (+0.00967%); trap2 +0.00051 (+0.00967%) | 3% (a window average that still falls about 2% after the window) | agree |
| leak | state2_total_ua | ff | 5.27867 | 5.27918 | 5.27918 | trap +0.00051 (+0.00966%); trap2 +0.00051 (+0.00966%) | 3% (a window average that still falls about 2% after the window) | agree |
| leak | state3_array_ua | ff | 0.00384636 | 0.00384707 | 0.00384707 | trap +7.1e-07 (+0.0185%); trap2 +7.1e-07 (+0.0185%) | 3% (a window average that still falls about 2% after the window) | agree |
| leak | state3_periphery_ua | ff | 6.5117 | 6.51222 | 6.51222 | trap +0.00052 (+0.00799%); trap2 +0.00052 (+0.00799%) | 3% (a window average that still falls about 2% after the window) | agree |
| leak | state3_total_ua | ff | 6.51555 | 6.51607 | 6.51607 | trap +0.00052 (+0.00798%); trap2 +0.00052 (+0.00798%) | 3% (a window average that still falls about 2% after the window) | agree |
| leak | wordline_t | ff | 6.34893e-09 | 6.37732e-09 | 6.37732e-09 | trap +2.84e-11; trap2 +2.84e-11 | ±5e-12 s (a crossing's 5 ps, 0.5% of the fastest access) | DISAGREE: trap 1 of 1, over tolerance; trap2 1 of 1, over tolerance |
| logic | failures | tt | 0 | 0 | 0 | trap +0; trap2 +0 | exact (failed logic cases) | agree |
| macro | access_ns | tt (worst of 5 at ff, fs, sf, ss, tt) | 1.4909 | 1.488 | 1.499 | trap -0.0029 (-0.195%); trap2 +0.0081 (+0.543%) | 1% (the specification's acceptance for access) | agree |
| macro | cal_cycles | ff (worst of 5 at ff, fs, sf, ss, tt) | 10 | 10 | 10 | trap +0; trap2 +0 | exact (calibration cycles) | agree |
| macro | clk_t | sf #18 (worst of 160 at ff, fs, sf, ss, tt) | 9.70347e-07 | 9.7035e-07 | 9.70356e-07 | trap +4.1e-12 at ss #14; trap2 +9.4e-12 | ±5e-12 s (a crossing's 5 ps, 0.5% of the fastest access) | DISAGREE: trap2 29 of 160, over tolerance |
| macro | code | ff (worst of 5 at ff, fs, sf, ss, tt) | 8 | 8 | 8 | trap +0; trap2 +0 | exact (lock code) | agree |
| macro | code0_v | ff (worst of 5 at ff, fs, sf, ss, tt) | 6.63244e-05 | 6.61978e-05 | 6.25367e-05 | trap +1e-06 at sf; trap2 -3.788e-06 | ±0.01 V (a logic level read long after its edge and compared with VDD/2) | agree |
| macro | code1_v | ff (worst of 5 at ff, fs, sf, ss, tt) | 6.69122e-05 | 6.6601e-05 | 6.37432e-05 | trap +3.972e-07 at fs; trap2 -3.169e-06 | ±0.01 V (a logic level read long after its edge and compared with VDD/2) | agree |
| macro | code2_v | ff (worst of 5 at ff, fs, sf, ss, tt) | 6.59326e-05 | 6.55935e-05 | 6.12033e-05 | trap +4.375e-07 at fs; trap2 -4.729e-06 | ±0.01 V (a logic level read long after its edge and compared with VDD/2) | agree |
| macro | code3_v | ff (worst of 5 at ff, fs, sf, ss, tt) | 1.95 | 1.95 | 1.95001 | trap -2e-06; trap2 +7e-06 | ±0.01 V (a logic level read long after its edge and compared with VDD/2) | agree |
| macro | errors | ff (worst of 5 at ff, fs, sf, ss, tt) | 0 | 0 | 0 | trap +0; trap2 +0 | exact (wrong bits) | agree |
| macro | fail_v | ff (worst of 5 at ff, fs, sf, ss, tt) | 6.56188e-05 | 6.56185e-05 | 6.56201e-05 | trap -3.5e-10; trap2 +1.28e-09 | ±0.01 V (a logic level read long after its edge and compared with VDD/2) | agree |
| macro | power_uw | sf (worst of 5 at ff, fs, sf, ss, tt) | 237.601 | 238.243 | 238.632 | trap +0.75 (+0.312%) at ss; trap2 +1.031 (+0.434%) | 1% (the specification's acceptance for power) | agree |
| macro | pre_t | ss #2 (worst of 320 at ff, fs, sf, ss, tt) | 3.0243e-07 | 3.02456e-07 | 3.02525e-07 | trap +4.05e-11 at ss #16; trap2 +9.52e-11 | ±5e-12 s (a crossing's 5 ps, 0.5% of the fastest access) | DISAGREE: trap 108 of 320, over tolerance; trap2 161 of 320, over tolerance |
| macro | precharge_gap_ps | ss (worst of 5 at ff, fs, sf, ss, tt) | 838 | 841 | 878 | trap +3 at sf; trap2 +40 | ±5 ps (a crossing's 5 ps, 0.5% of the fastest access) | DISAGREE: trap2 2 of 5, over tolerance |
| macro | q_level | sf #498 (worst of 2560 at ff, fs, sf, ss, tt) | 1.45 | 1.45 | 1.45 | trap -3e-06 at ff #498; trap2 -4e-06 | ±0.01 V (a logic level read at the end of a cycle and compared with VDD/2) | agree |
| macro | q_t | sf #273 (worst of 2560 at ff, fs, sf, ss, tt) | 9.73394e-07 | 9.73392e-07 | 9.73414e-07 | trap -1.2e-11 at fs #369; trap2 +2.03e-11 | ±5e-12 s (a crossing's 5 ps, 0.5% of the fastest access) | DISAGREE: trap 224 of 2560, over tolerance; trap2 1696 of 2560, over tolerance |
| macro | reads_planned | ff (worst of 5 at ff, fs, sf, ss, tt) | 32 | 32 | 32 | trap +0; trap2 +0 | exact (reads planned, fixed by the stimulus) | agree |
| macro | reads_timed | ff (worst of 5 at ff, fs, sf, ss, tt) | 32 | 32 | 32 | trap +0; trap2 +0 | exact (reads timed) | agree |
| macro | ready_t | ss (worst of 5 at ff, fs, sf, ss, tt) | 2.60814e-07 | 2.60837e-07 | 2.60898e-07 | trap +5.89e-11 at sf; trap2 +8.42e-11 | ±5e-12 s (a crossing's 5 ps, 0.5% of the fastest access) | DISAGREE: trap 4 of 5, over tolerance; trap2 5 of 5, over tolerance |
| macro | sae_high_t | fs (worst of 160 at ff, fs, sf, ss, tt) | 5.9224e-07 | 5.92235e-07 | 5.92254e-07 | trap -1e-11 at fs #24; trap2 +1.47e-11 | ±5e-12 s (a crossing's 5 ps, 0.5% of the fastest access) | DISAGREE: trap 5 of 160, over tolerance; trap2 95 of 160, over tolerance |
| macro | start_t | fs (worst of 5 at ff, fs, sf, ss, tt) | 2.70245e-07 | 2.70247e-07 | 2.70248e-07 | trap +2.5e-12; trap2 +3.4e-12 | ±5e-12 s (a crossing's 5 ps, 0.5% of the fastest access) | agree |
| macro | wl_high_t | sf #32 (worst of 160 at ff, fs, sf, ss, tt) | 1.53308e-06 | 1.53308e-06 | 1.53306e-06 | trap -1.2e-11 at fs #24; trap2 -1.7e-11 | ±5e-12 s (a crossing's 5 ps, 0.5% of the fastest access) | DISAGREE: trap 8 of 160, over tolerance; trap2 83 of 160, over tolerance |
| macro | wl_low_t | ss #61 (worst of 320 at ff, fs, sf, ss, tt) | 1.50159e-06 | 1.50159e-06 | 1.50162e-06 | trap +1.21e-11 at sf #5; trap2 +3.4e-11 | ±5e-12 s (a crossing's 5 ps, 0.5% of the fastest access) | DISAGREE: trap 31 of 320, over tolerance; trap2 181 of 320, over tolerance |
| macro | wordline_hold_ps | ss (worst of 5 at ff, fs, sf, ss, tt) | 214.5 | 213.7 | 201.9 | trap -4.3 at sf; trap2 -12.6 | ±5 ps (a crossing's 5 ps, 0.5% of the fastest access) | DISAGREE: trap2 3 of 5, over tolerance |
| model | access_error_pct | tt | 1.491 | 1.663 | 0.885 | trap +0.172; trap2 -0.606 | ±1 % (the model's 0.5% and the reference's 5 ps of a 1.3 ns access, in points) | agree |
| model | first_upset_fc | tt | 65 | 65 | 65 | trap +0; trap2 +0 | ±5 fC (one point of the 5 fC grid, which a critical charge within its own tolerance may cross) | agree |
| model | model_access_ns | tt | 1.504 | 1.504 | 1.504 | trap +0 (+0%); trap2 +0 (+0%) | 0.5% (sum of the block decks' delays, which no single step bounds) | agree |
| model | model_cal_cycles | tt | 10 | 10 | 10 | trap +0; trap2 +0 | exact (model's calibration cycles) | agree |
| model | model_code | tt | 8 | 8 | 8 | trap +0; trap2 +0 | exact (model's lock code) | agree |
| model | model_errors | tt | 0 | 0 | 0 | trap +0; trap2 +0 | exact (model's wrong bits) | agree |
| model | model_fail | tt | 0 | 0 | 0 | trap +0; trap2 +0 | exact (model's FAIL, 0 or 1) | agree |
| model | qcrit_fc | tt | 64.965 | 64.965 | 64.965 | trap +0; trap2 +0 | ±0.016625 fC (as the qcrit bench, plus the model's print to 0.001 fC) | agree |
| model | transistor_access_ns | tt | 1.4819 | 1.4794 | 1.4908 | trap -0.0025 (-0.169%); trap2 +0.0089 (+0.601%) | 1% (the specification's acceptance for access) | agree |
| model | transistor_code | tt | 8 | 8 | 8 | trap +0; trap2 +0 | exact (lock code of the whole-macro reference) | agree |
| model | upset_errors | tt | 0 | 0 | 0 | trap +0; trap2 +0 | exact (model's upset check) | agree |
| model_blocks | first_upset_fc | ff (worst of 5 at ff, fs, sf, ss, tt) | 65 | 65 | 65 | trap +0; trap2 +0 | ±5 fC (one point of the 5 fC grid, which a critical charge within its own tolerance may cross) | agree |
| model_blocks | model_access_ns | fs (worst of 5 at ff, fs, sf, ss, tt) | 2.449 | 2.422 | 2.422 | trap -0.027 (-1.1%); trap2 -0.027 (-1.1%) | 0.5% (sum of the block decks' delays, which no single step bounds) | DISAGREE: trap 4 of 5, over tolerance; trap2 4 of 5, over tolerance |
| model_blocks | model_cal_cycles | ff (worst of 5 at ff, fs, sf, ss, tt) | 10 | 10 | 10 | trap +0; trap2 +0 | exact (model's calibration cycles) | agree |
| model_blocks | model_code | ff (worst of 5 at ff, fs, sf, ss, tt) | 8 | 8 | 8 | trap +0; trap2 +0 | exact (model's lock code) | agree |
| model_blocks | model_errors | ff (worst of 5 at ff, fs, sf, ss, tt) | 0 | 0 | 0 | trap +0; trap2 +0 | exact (model's wrong bits) | agree |
| model_blocks | model_fail | ff (worst of 5 at ff, fs, sf, ss, tt) | 0 | 0 | 0 | trap +0; trap2 +0 | exact (model's FAIL, 0 or 1) | agree |
| model_blocks | qcrit_fc | ff (worst of 5 at ff, fs, sf, ss, tt) | 63.035 | 63.035 | 63.035 | trap +0; trap2 +0 | ±0.016625 fC (as the qcrit bench, plus the model's print to 0.001 fC) | agree |
| model_blocks | upset_errors | ff (worst of 5 at ff, fs, sf, ss, tt) | 0 | 0 | 0 | trap +0; trap2 +0 | exact (model's upset check) | agree |
| offset | bracket_failures | ff_vdd_1.45_sample_1 (worst of 150 at ff, fs, sf, ss, tt) | 0 | 0 | 0 | trap +0; trap2 +0 | exact (bracket checks that failed) | agree |
| offset | offset_mv | ss_vdd_1.45_sample_5 (worst of 150 at ff, fs, sf, ss, tt) | -4.85229 | -4.3396 | -4.3396 | trap +0.5127; trap2 +0.5127 | ±0.146484 mV (4 steps of a 13-step bisection over 300 mV) | DISAGREE: trap 55 of 150, over tolerance; trap2 55 of 150, over tolerance |
| offset | skew_mv | sf_vdd_1.45_sample_17 (worst of 150 at ff, fs, sf, ss, tt) | 140.515 | 144.836 | 144.836 | trap +4.321; trap2 +4.321 | ±0.292969 mV (4 steps of a 13-step bisection over 600 mV) | DISAGREE: trap 137 of 150, over tolerance; trap2 137 of 150, over tolerance |
| qcrit | qcrit_fc | sf_temp_85_vdd_1.45 (worst of 5 at ff, fs, sf, ss, tt) | 53.793 | 53.7852 | 53.7852 | trap -0.007812; trap2 -0.007812 | ±0.015625 fC (4 steps of a bisection over 256 fC, 256/2^16 fC each) | agree |
| qcrit | qcrit_q0_fc | sf_temp_85_vdd_1.45 (worst of 5 at ff, fs, sf, ss, tt) | 115.527 | 115.551 | 115.551 | trap +0.02344; trap2 +0.02344 | ±0.015625 fC (4 steps of a bisection over 256 fC, 256/2^16 fC each) | DISAGREE: trap 2 of 5, over tolerance; trap2 2 of 5, over tolerance |
| qcrit | qcrit_q1_fc | fs_temp_85_vdd_1.45 (worst of 5 at ff, fs, sf, ss, tt) | 46.9258 | 46.918 | 46.918 | trap -0.007812; trap2 -0.007812 | ±0.015625 fC (4 steps of a bisection over 256 fC, 256/2^16 fC each) | agree |
| qcrit | qcrit_qb0_fc | sf_temp_85_vdd_1.45 (worst of 5 at ff, fs, sf, ss, tt) | 115.348 | 115.379 | 115.379 | trap +0.03125; trap2 +0.03125 | ±0.015625 fC (4 steps of a bisection over 256 fC, 256/2^16 fC each) | DISAGREE: trap 3 of 5, over tolerance; trap2 3 of 5, over tolerance |
| qcrit | qcrit_qb1_fc | sf_temp_85_vdd_1.45 (worst of 5 at ff, fs, sf, ss, tt) | 53.793 | 53.7852 | 53.7852 | trap -0.007812; trap2 -0.007812 | ±0.015625 fC (4 steps of a bisection over 256 fC, 256/2^16 fC each) | agree |
| qcrit_ratio | cell_q0_fc | ff_temp_27_vdd_1.8 (worst of 5 at ff, fs, sf, ss, tt) | 140.863 | 140.887 | 140.887 | trap +0.02344; trap2 +0.02344 | ±0.015625 fC (4 steps of a bisection over 256 fC, 256/2^16 fC each) | DISAGREE: trap 1 of 5, over tolerance; trap2 1 of 5, over tolerance |
| qcrit_ratio | cell_q1_fc | fs_temp_27_vdd_1.8 (worst of 5 at ff, fs, sf, ss, tt) | 60.5195 | 60.5117 | 60.5117 | trap -0.007812; trap2 -0.007812 | ±0.015625 fC (4 steps of a bisection over 256 fC, 256/2^16 fC each) | agree |
| qcrit_ratio | cell_qb0_fc | ff_temp_27_vdd_1.8 (worst of 5 at ff, fs, sf, ss, tt) | 140.621 | 140.645 | 140.645 | trap +0.02344; trap2 +0.02344 | ±0.015625 fC (4 steps of a bisection over 256 fC, 256/2^16 fC each) | DISAGREE: trap 1 of 5, over tolerance; trap2 1 of 5, over tolerance |
| qcrit_ratio | cell_qb1_fc | ff_temp_27_vdd_1.8 (worst of 5 at ff, fs, sf, ss, tt) | 58.2852 | 58.2773 | 58.2773 | trap -0.007812; trap2 -0.007812 | ±0.015625 fC (4 steps of a bisection over 256 fC, 256/2^16 fC each) | agree |
| qcrit_ratio | plain_q0_fc | ff_temp_27_vdd_1.8 (worst of 5 at ff, fs, sf, ss, tt) | 85.4648 | 85.4961 | 85.4961 | trap +0.03125; trap2 +0.03125 | ±0.015625 fC (4 steps of a bisection over 256 fC, 256/2^16 fC each) | DISAGREE: trap 4 of 5, over tolerance; trap2 4 of 5, over tolerance |
| qcrit_ratio | plain_q1_fc | ss_temp_27_vdd_1.8 (worst of 5 at ff, fs, sf, ss, tt) | 22.8398 | 22.8477 | 22.8477 | trap +0.007812; trap2 +0.007812 | ±0.015625 fC (4 steps of a bisection over 256 fC, 256/2^16 fC each) | agree |
| qcrit_ratio | plain_qb0_fc | ff_temp_27_vdd_1.8 (worst of 5 at ff, fs, sf, ss, tt) | 85.2617 | 85.293 | 85.293 | trap +0.03125; trap2 +0.03125 | ±0.015625 fC (4 steps of a bisection over 256 fC, 256/2^16 fC each) | DISAGREE: trap 5 of 5, over tolerance; trap2 5 of 5, over tolerance |
| qcrit_ratio | plain_qb1_fc | sf_temp_27_vdd_1.8 (worst of 5 at ff, fs, sf, ss, tt) | 22.0352 | 22.043 | 22.043 | trap +0.007812; trap2 +0.007812 | ±0.015625 fC (4 steps of a bisection over 256 fC, 256/2^16 fC each) | agree |
| qcrit_ratio | qcrit_cell_fc | ff_temp_27_vdd_1.8 (worst of 5 at ff, fs, sf, ss, tt) | 58.2852 | 58.2773 | 58.2773 | trap -0.007812; trap2 -0.007812 | ±0.015625 fC (4 steps of a bisection over 256 fC, 256/2^16 fC each) | agree |
| qcrit_ratio | qcrit_plain_fc | sf_temp_27_vdd_1.8 (worst of 5 at ff, fs, sf, ss, tt) | 22.0352 | 22.043 | 22.043 | trap +0.007812; trap2 +0.007812 | ±0.015625 fC (4 steps of a bisection over 256 fC, 256/2^16 fC each) | agree |
| qcrit_ratio | ratio | sf_temp_27_vdd_1.8 (worst of 5 at ff, fs, sf, ss, tt) | 3.1716 | 3.17012 | 3.17012 | trap -0.001479 (-0.0466%); trap2 -0.001479 (-0.0466%) | 0.5% (ratio of two bisections, whose 4 steps each stay within 0.5% while both charges exceed 6.25 fC) | agree |
| snm | lobe_q0 | ff_temp_-40_vdd_1.45_sample_1 (worst of 1000 at ff, fs, sf, ss, tt) | 0.325403 | 0.325403 | 0.325403 | trap +0; trap2 +0 | ±0.0029 V (one point of the DC sweep, 2 mV of the sweep source times the rows' 1.45 V) | agree |
| snm | lobe_q1 | ff_temp_-40_vdd_1.45_sample_1 (worst of 1000 at ff, fs, sf, ss, tt) | 0.310415 | 0.310415 | 0.310415 | trap +0; trap2 +0 | ±0.0029 V (one point of the DC sweep, 2 mV of the sweep source times the rows' 1.45 V) | agree |
| snm | read_snm_mv | ff_temp_-40_vdd_1.45_sample_1 (worst of 1000 at ff, fs, sf, ss, tt) | 310.415 | 310.415 | 310.415 | trap +0; trap2 +0 | ±2.9 mV (one point of the DC sweep, 2 mV of the sweep source times the rows' 1.45 V) | agree |
| split | bl_v | tt_temp_-40_vdd_1.45 #4 (worst of 320 at ff, fs, sf, ss, tt) | 0.717153 | 0.718611 | 0.8855 | trap -0.09141 at tt_temp_85_vdd_1.45 #19; trap2 +0.1683 | ±0.01 V (5 ps of SAE at about 2 mV/ps of bitline split) | DISAGREE: trap 40 of 320, over tolerance; trap2 64 of 320, over tolerance |
| split | blb_v | tt_temp_-40_vdd_1.45 #5 (worst of 320 at ff, fs, sf, ss, tt) | 0.717314 | 0.718909 | 0.885141 | trap -0.09151 at tt_temp_85_vdd_1.45 #30; trap2 +0.1678 | ±0.01 V (5 ps of SAE at about 2 mV/ps of bitline split) | DISAGREE: trap 40 of 320, over tolerance; trap2 64 of 320, over tolerance |
| split | cal_cycles | tt_temp_85_vdd_1.45 (worst of 10 at ff, fs, sf, ss, tt) | 9 | 10 | 9 | trap +1; trap2 -1 at tt_temp_-40_vdd_1.45 | exact (calibration cycles) | DISAGREE: trap 1 of 10, over tolerance; trap2 1 of 10, over tolerance |
| split | code | tt_temp_85_vdd_1.45 (worst of 10 at ff, fs, sf, ss, tt) | 7 | 8 | 7 | trap +1; trap2 -1 at tt_temp_-40_vdd_1.45 | exact (lock code) | DISAGREE: trap 1 of 10, over tolerance; trap2 1 of 10, over tolerance |
| split | code0_v | tt_temp_-40_vdd_1.45 (worst of 10 at ff, fs, sf, ss, tt) | 7.92974e-09 | -4.14177e-08 | 1.45 | trap -1.45 at tt_temp_85_vdd_1.45; trap2 +1.45 | ±0.01 V (5 ps of SAE at about 2 mV/ps of bitline split) | DISAGREE: trap 1 of 10, over tolerance; trap2 1 of 10, over tolerance |
| split | code1_v | tt_temp_-40_vdd_1.45 (worst of 10 at ff, fs, sf, ss, tt) | 4.77469e-07 | 4.79738e-07 | 1.45 | trap -1.45 at tt_temp_85_vdd_1.45; trap2 +1.45 | ±0.01 V (5 ps of SAE at about 2 mV/ps of bitline split) | DISAGREE: trap 1 of 10, over tolerance; trap2 1 of 10, over tolerance |
| split | code2_v | tt_temp_-40_vdd_1.45 (worst of 10 at ff, fs, sf, ss, tt) | 5.17012e-09 | -1.60896e-08 | 1.45 | trap -1.45 at tt_temp_85_vdd_1.45; trap2 +1.45 | ±0.01 V (5 ps of SAE at about 2 mV/ps of bitline split) | DISAGREE: trap 1 of 10, over tolerance; trap2 1 of 10, over tolerance |
| split | code3_v | tt_temp_-40_vdd_1.45 (worst of 10 at ff, fs, sf, ss, tt) | 1.45 | 1.45 | -3.33042e-08 | trap +1.45 at tt_temp_85_vdd_1.45; trap2 -1.45 | ±0.01 V (5 ps of SAE at about 2 mV/ps of bitline split) | DISAGREE: trap 1 of 10, over tolerance; trap2 1 of 10, over tolerance |
| split | fail_v | tt_temp_85_vdd_1.45 (worst of 10 at ff, fs, sf, ss, tt) | 7.43714e-06 | 7.43716e-06 | 7.43605e-06 | trap +3e-11 at ff_temp_85_vdd_1.45; trap2 -1.086e-09 | ±0.01 V (a logic level read long after its edge and compared with VDD/2) | agree |
| split | rbl_v | tt_temp_-40_vdd_1.45 (worst of 20 at ff, fs, sf, ss, tt) | 0.811293 | 0.81273 | 0.948314 | trap -0.07109 at tt_temp_85_vdd_1.45 #2; trap2 +0.137 | ±0.01 V (5 ps of SAE at about 2 mV/ps of bitline split) | DISAGREE: trap 2 of 20, over tolerance; trap2 6 of 20, over tolerance |
| split | rblb_v | tt_temp_-40_vdd_1.45 (worst of 20 at ff, fs, sf, ss, tt) | 1.46397 | 1.46403 | 1.47264 | trap -0.005556 at tt_temp_85_vdd_1.45 #2; trap2 +0.008674 | ±0.01 V (5 ps of SAE at about 2 mV/ps of bitline split) | agree |
| split | ready_t | tt_temp_85_vdd_1.45 (worst of 10 at ff, fs, sf, ss, tt) | 2.40692e-07 | 2.6074e-07 | 2.40715e-07 | trap +2.005e-08; trap2 -1.992e-08 at tt_temp_-40_vdd_1.45 | ±5e-12 s (a crossing's 5 ps, 0.5% of the fastest access) | DISAGREE: trap 8 of 10, over tolerance; trap2 9 of 10, over tolerance |
| split | replica_sense_mv | tt_temp_-40_vdd_1.45 (worst of 10 at ff, fs, sf, ss, tt) | 240.445 | 239.201 | 162.442 | trap +48.91 at tt_temp_85_vdd_1.45; trap2 -78 | ±10 mV (5 ps of SAE at about 2 mV/ps of bitline split) | DISAGREE: trap 1 of 10, over tolerance; trap2 1 of 10, over tolerance |
| split | replica_split_mv | tt_temp_-40_vdd_1.45 (worst of 10 at ff, fs, sf, ss, tt) | 651.196 | 651.304 | 524.325 | trap +63.23 at tt_temp_85_vdd_1.45; trap2 -126.9 | ±10 mV (5 ps of SAE at about 2 mV/ps of bitline split) | DISAGREE: trap 1 of 10, over tolerance; trap2 2 of 10, over tolerance |
| split | rsl_v | tt_temp_-40_vdd_1.45 (worst of 20 at ff, fs, sf, ss, tt) | 1.23542 | 1.23611 | 1.31747 | trap -0.05582 at tt_temp_85_vdd_1.45 #2; trap2 +0.08204 | ±0.01 V (5 ps of SAE at about 2 mV/ps of bitline split) | DISAGREE: trap 2 of 20, over tolerance; trap2 5 of 20, over tolerance |
| split | rsr_v | ss_temp_85_vdd_1.45 #2 (worst of 20 at ff, fs, sf, ss, tt) | 1.47778 | 1.47777 | 1.46803 | trap -0.004658 at tt_temp_85_vdd_1.45 #2; trap2 -0.009743 | ±0.01 V (5 ps of SAE at about 2 mV/ps of bitline split) | agree |
| split | sae_high_t | tt_temp_-40_vdd_1.45 (worst of 20 at ff, fs, sf, ss, tt) | 2.72691e-07 | 2.7269e-07 | 2.52599e-07 | trap +2.007e-08 at tt_temp_85_vdd_1.45 #2; trap2 -2.009e-08 | ±5e-12 s (a crossing's 5 ps, 0.5% of the fastest access) | DISAGREE: trap 3 of 20, over tolerance; trap2 10 of 20, over tolerance |
| split | sae_t | tt_temp_-40_vdd_1.45 (worst of 20 at ff, fs, sf, ss, tt) | 2.72488e-07 | 2.72487e-07 | 2.52393e-07 | trap +2.008e-08 at tt_temp_85_vdd_1.45 #2; trap2 -2.009e-08 | ±5e-12 s (a crossing's 5 ps, 0.5% of the fastest access) | DISAGREE: trap 3 of 20, over tolerance; trap2 11 of 20, over tolerance |
| split | sense_split_mv | tt_temp_-40_vdd_1.45 (worst of 10 at ff, fs, sf, ss, tt) | 272.651 | 271.353 | 195.247 | trap +56.29 at tt_temp_85_vdd_1.45; trap2 -77.4 | ±10 mV (5 ps of SAE at about 2 mV/ps of bitline split) | DISAGREE: trap 1 of 10, over tolerance; trap2 1 of 10, over tolerance |
| split | sl_v | tt_temp_-40_vdd_1.45 #4 (worst of 320 at ff, fs, sf, ss, tt) | 1.17592 | 1.17773 | 1.27926 | trap -0.07109 at tt_temp_85_vdd_1.45 #21; trap2 +0.1033 | ±0.01 V (5 ps of SAE at about 2 mV/ps of bitline split) | DISAGREE: trap 32 of 320, over tolerance; trap2 80 of 320, over tolerance |
| split | split_mv | tt_temp_-40_vdd_1.45 (worst of 10 at ff, fs, sf, ss, tt) | 632.685 | 633.36 | 524.611 | trap +73.31 at tt_temp_85_vdd_1.45; trap2 -108.1 | ±10 mV (5 ps of SAE at about 2 mV/ps of bitline split) | DISAGREE: trap 1 of 10, over tolerance; trap2 3 of 10, over tolerance |
| split | sr_v | tt_temp_-40_vdd_1.45 #3 (worst of 320 at ff, fs, sf, ss, tt) | 1.17595 | 1.17783 | 1.27907 | trap -0.07109 at tt_temp_85_vdd_1.45 #18; trap2 +0.1031 | ±0.01 V (5 ps of SAE at about 2 mV/ps of bitline split) | DISAGREE: trap 32 of 320, over tolerance; trap2 72 of 320, over tolerance |
| split | start_t | tt_temp_-40_vdd_1.45 (worst of 10 at ff, fs, sf, ss, tt) | 2.70298e-07 | 2.70301e-07 | 2.50295e-07 | trap +2e-08 at tt_temp_85_vdd_1.45; trap2 -2e-08 | ±5e-12 s (a crossing's 5 ps, 0.5% of the fastest access) | DISAGREE: trap 1 of 10, over tolerance; trap2 6 of 10, over tolerance |
| split | wl_high_t | tt_temp_-40_vdd_1.45 (worst of 20 at ff, fs, sf, ss, tt) | 2.72806e-07 | 2.72803e-07 | 2.527e-07 | trap +2.008e-08 at tt_temp_85_vdd_1.45 #2; trap2 -2.011e-08 | ±5e-12 s (a crossing's 5 ps, 0.5% of the fastest access) | DISAGREE: trap 4 of 20, over tolerance; trap2 12 of 20, over tolerance |
| split | wordline_hold_ps | tt_temp_-40_vdd_1.45 (worst of 10 at ff, fs, sf, ss, tt) | 113.7 | 112.5 | 101.2 | trap -5.6 at sf_temp_-40_vdd_1.45; trap2 -12.5 | ±5 ps (a crossing's 5 ps, 0.5% of the fastest access) | DISAGREE: trap 1 of 10, over tolerance; trap2 3 of 10, over tolerance |

### Rows

| Bench | Row | Where | gear (strict) | trap | trap2 | Largest difference | Tolerance | Verdict |
|---|---|---|---|---|---|---|---|---|
| split | bitline_split | tt temp=-40 vdd=1.45 (worst of 10 at ff, fs, sf, ss, tt) | 632.685 | 633.36 | 524.611 | trap +73.31 at tt temp=85 vdd=1.45; trap2 -108.1 | ±10 mV (5 ps of SAE at about 2 mV/ps of bitline split) | DISAGREE: trap 1 of 10, over tolerance; trap2 3 of 10, over tolerance |
| cosim | cosim_cycles | tt | 8 | 8 | 8 | trap +0; trap2 +0 | exact (calibration cycles) | agree |
| delay | delay_step | tt | 47.4375 | 47.138 | 47.138 | trap -0.2995; trap2 -0.2995 | ±0.666667 ps (four crossings on a 5 ps time step over 15 codes) | agree |
| macro | function | ff (worst of 5 at ff, fs, sf, ss, tt) | 0 | 0 | 0 | trap +0; trap2 +0 | exact (wrong bits) | agree |
| macro | function_tt | tt | 0 | 0 | 0 | trap +0; trap2 +0 | exact (wrong bits) | agree |
| leak | hold_leakage | ff | 7.88094 | 7.88148 | 7.88148 | trap +0.00054 (+0.00685%); trap2 +0.00054 (+0.00685%) | 3% (a window average that still falls about 2% after the window) | agree |
| logic | logic_bench | tt | 0 | 0 | 0 | trap +0; trap2 +0 | exact (failed logic cases) | agree |
| flow | logic_hold | tt | 0.1705 | 0.1705 | 0.1705 | trap +0; trap2 +0 | exact (the flow runs no SPICE) | agree |
| flow | logic_route | tt | 0 | 0 | 0 | trap +0; trap2 +0 | exact (router and antenna violations) | agree |
| flow | logic_setup | tt | 0.2519 | 0.2519 | 0.2519 | trap +0; trap2 +0 | exact (the flow runs no SPICE) | agree |
| model | model_access | tt | 1.491 | 1.663 | 0.885 | trap +0.172; trap2 -0.606 | ±1 % (the model's 0.5% and the reference's 5 ps of a 1.3 ns access, in points) | agree |
| model_blocks | model_lock_code | ff (worst of 5 at ff, fs, sf, ss, tt) | 8 | 8 | 8 | trap +0; trap2 +0 | exact (model's lock code) | agree |
| model_blocks | model_upset_check | ff (worst of 5 at ff, fs, sf, ss, tt) | 0 | 0 | 0 | trap +0; trap2 +0 | exact (model's upset check) | agree |
| macro | power | tt | 366.097 | 366.413 | 366.618 | trap +0.316 (+0.0863%); trap2 +0.521 (+0.142%) | 1% (the specification's acceptance for power) | agree |
| macro | precharge_gap | ss (worst of 5 at ff, fs, sf, ss, tt) | 838 | 841 | 878 | trap +3 at sf; trap2 +40 | ±5 ps (a crossing's 5 ps, 0.5% of the fastest access) | DISAGREE: trap2 2 of 5, over tolerance |
| qcrit | qcrit | sf temp=85 vdd=1.45 (worst of 5 at ff, fs, sf, ss, tt) | 53.793 | 53.7852 | 53.7852 | trap -0.007812; trap2 -0.007812 | ±0.015625 fC (4 steps of a bisection over 256 fC, 256/2^16 fC each) | agree |
| qcrit_ratio | qcrit_ratio | sf temp=27 vdd=1.8 (worst of 5 at ff, fs, sf, ss, tt) | 3.1716 | 3.17012 | 3.17012 | trap -0.001479 (-0.0466%); trap2 -0.001479 (-0.0466%) | 0.5% (ratio of two bisections, whose 4 steps each stay within 0.5% while both charges exceed 6.25 fC) | agree |
| qcrit | qcrit_stretch | sf temp=85 vdd=1.45 (worst of 5 at ff, fs, sf, ss, tt) | 53.793 | 53.7852 | 53.7852 | trap -0.007812; trap2 -0.007812 | ±0.015625 fC (4 steps of a bisection over 256 fC, 256/2^16 fC each) | agree |
| macro | read_access | tt (worst of 5 at ff, fs, sf, ss, tt) | 1.4909 | 1.488 | 1.499 | trap -0.0029 (-0.195%); trap2 +0.0081 (+0.543%) | 1% (the specification's acceptance for access) | agree |
| snm | read_snm_mean | ff temp=-40 vdd=1.45, mean of 100 samples (worst of 10 at ff, fs, sf, ss, tt) | 296.589 | 296.589 | 296.589 | trap +0; trap2 +0 | ±2.9 mV (one point of the DC sweep, 2 mV of the sweep source times the rows' 1.45 V) | agree |
| snm | read_snm_sigma | ff temp=-40 vdd=1.45, sigma of 100 samples (worst of 10 at ff, fs, sf, ss, tt) | 7.58225 | 7.58225 | 7.58225 | trap +0; trap2 +0 | ±2.91461 mV (one point of the DC sweep, 2 mV of the sweep source times the rows' 1.45 V, scaled for a sigma) | agree |
| offset | replica_skew | sf vdd=1.45 sample 17 (worst of 150 at ff, fs, sf, ss, tt) | 140.515 | 144.836 | 144.836 | trap +4.321; trap2 +4.321 | ±0.292969 mV (4 steps of a 13-step bisection over 600 mV) | DISAGREE: trap 137 of 150, over tolerance; trap2 137 of 150, over tolerance |
| offset | sense_offset_sigma | fs vdd=1.45, sigma of 30 samples (worst of 5 at ff, fs, sf, ss, tt) | 8.86666 | 8.91205 | 8.91205 | trap +0.04539; trap2 +0.04539 | ±0.148989 mV (4 steps of a 13-step bisection over 300 mV, scaled for a sigma) | agree |
| macro | wordline_hold | ss (worst of 5 at ff, fs, sf, ss, tt) | 214.5 | 213.7 | 201.9 | trap -4.3 at sf; trap2 -12.6 | ±5 ps (a crossing's 5 ps, 0.5% of the fastest access) | DISAGREE: trap2 3 of 5, over tolerance |

### Row verdicts

| Row | gear (strict) | trap | trap2 | Verdict |
|---|---|---|---|---|
| bitline_split | pass | pass | pass | agree |
| cosim_cycles | pass | pass | pass | agree |
| delay_step | pass | pass | pass | agree |
| function | pass | pass | pass | agree |
| function_tt | pass | pass | pass | agree |
| hold_leakage | fail | fail | fail | agree |
| logic_bench | pass | pass | pass | agree |
| logic_hold | pass | pass | pass | agree |
| logic_route | pass | pass | pass | agree |
| logic_setup | pass | pass | pass | agree |
| model_access | pass | pass | pass | agree |
| model_lock_code | pass | pass | pass | agree |
| model_upset_check | pass | pass | pass | agree |
| power | pass | pass | pass | agree |
| precharge_gap | pass | pass | pass | agree |
| qcrit | pass | pass | pass | agree |
| qcrit_ratio | pass | pass | pass | agree |
| qcrit_stretch | pass | pass | pass | agree |
| read_access | pass | pass | pass | agree |
| read_snm_mean | pass | pass | pass | agree |
| read_snm_sigma | pass | pass | pass | agree |
| replica_skew | pass | pass | pass | agree |
| sense_offset_sigma | pass | pass | pass | agree |
| wordline_hold | pass | pass | pass | agree |

### Disagreements

| Setting | Bench | Figure | Where | gear | Setting's value | Difference | Reason |
|---|---|---|---|---|---|---|---|
| trap | cosim | ready_t | tt | 2.00591e-07 | 2.00599e-07 | +7.7e-12 | over tolerance |
| trap | delay | delay_code15_ps | tt | 1072.92 | 1067.65 | -5.275 | over tolerance |
| trap | leak | sae_t | ff | 6.11823e-09 | 6.14812e-09 | +2.99e-11 | over tolerance |
| trap | leak | wordline_t | ff | 6.34893e-09 | 6.37732e-09 | +2.84e-11 | over tolerance |
| trap | macro | pre_t | fs #7 | 4.01866e-07 | 4.01873e-07 | +7.6e-12 | over tolerance |
| trap | macro | pre_t | fs #11 | 4.81867e-07 | 4.81875e-07 | +8.5e-12 | over tolerance |
| trap | macro | q_t | fs | 5.92609e-07 | 5.92604e-07 | -5.3e-12 | over tolerance |
| trap | macro | q_t | fs #2 | 5.92678e-07 | 5.92672e-07 | -5.9e-12 | over tolerance |
| trap | macro | q_t | fs #3 | 5.92609e-07 | 5.92604e-07 | -5.3e-12 | over tolerance |
| trap | macro | q_t | fs #4 | 5.92678e-07 | 5.92672e-07 | -5.9e-12 | over tolerance |
| trap | macro | q_t | fs #5 | 5.92609e-07 | 5.92604e-07 | -5.3e-12 | over tolerance |
| trap | macro | q_t | fs #6 | 5.92678e-07 | 5.92672e-07 | -5.9e-12 | over tolerance |
| trap | macro | q_t | fs #7 | 5.92609e-07 | 5.92604e-07 | -5.3e-12 | over tolerance |
| trap | macro | q_t | fs #8 | 5.92678e-07 | 5.92672e-07 | -5.9e-12 | over tolerance |
| trap | macro | q_t | fs #9 | 5.92609e-07 | 5.92604e-07 | -5.3e-12 | over tolerance |
| trap | macro | q_t | fs #10 | 5.92678e-07 | 5.92672e-07 | -5.9e-12 | over tolerance |
| trap | macro | q_t | fs #11 | 5.92609e-07 | 5.92604e-07 | -5.3e-12 | over tolerance |
| trap | macro | q_t | fs #12 | 5.92678e-07 | 5.92672e-07 | -5.9e-12 | over tolerance |
| trap | macro | ready_t | fs | 2.6073e-07 | 2.60773e-07 | +4.33e-11 | over tolerance |
| trap | macro | sae_high_t | fs #18 | 9.92243e-07 | 9.92235e-07 | -7.9e-12 | over tolerance |
| trap | macro | sae_high_t | fs #24 | 1.23224e-06 | 1.23223e-06 | -1e-11 | over tolerance |
| trap | macro | wl_high_t | fs | 5.92445e-07 | 5.92439e-07 | -6e-12 | over tolerance |
| trap | macro | wl_high_t | fs #18 | 9.92448e-07 | 9.92438e-07 | -9.6e-12 | over tolerance |
| trap | macro | wl_high_t | fs #24 | 1.23245e-06 | 1.23243e-06 | -1.2e-11 | over tolerance |
| trap | macro | wl_low_t | fs #36 | 9.92608e-07 | 9.92598e-07 | -9.9e-12 | over tolerance |
| trap | macro | wl_low_t | fs #48 | 1.23261e-06 | 1.23259e-06 | -1.2e-11 | over tolerance |
| trap | macro | pre_t | sf | 2.62205e-07 | 2.62211e-07 | +5.5e-12 | over tolerance |
| trap | macro | pre_t | sf #2 | 2.82203e-07 | 2.82232e-07 | +2.94e-11 | over tolerance |
| trap | macro | pre_t | sf #4 | 3.22208e-07 | 3.22219e-07 | +1.13e-11 | over tolerance |
| trap | macro | pre_t | sf #5 | 3.42205e-07 | 3.42215e-07 | +9.8e-12 | over tolerance |
| trap | macro | pre_t | sf #6 | 3.62207e-07 | 3.62221e-07 | +1.34e-11 | over tolerance |
| trap | macro | pre_t | sf #7 | 3.8221e-07 | 3.82219e-07 | +9.5e-12 | over tolerance |
| trap | macro | pre_t | sf #8 | 4.02207e-07 | 4.02213e-07 | +6e-12 | over tolerance |
| trap | macro | pre_t | sf #9 | 4.22206e-07 | 4.22212e-07 | +6.7e-12 | over tolerance |
| trap | macro | pre_t | sf #10 | 4.4221e-07 | 4.42219e-07 | +9.6e-12 | over tolerance |
| trap | macro | pre_t | sf #11 | 4.6221e-07 | 4.62219e-07 | +9.3e-12 | over tolerance |
| trap | macro | ready_t | sf | 2.40726e-07 | 2.40785e-07 | +5.89e-11 | over tolerance |
| trap | macro | wl_high_t | sf #16 | 8.9308e-07 | 8.93073e-07 | -6.3e-12 | over tolerance |
| trap | macro | wl_high_t | sf #18 | 9.7308e-07 | 9.7307e-07 | -1.01e-11 | over tolerance |
| trap | macro | wl_low_t | sf | 2.61406e-07 | 2.61412e-07 | +5.3e-12 | over tolerance |
| trap | macro | wl_low_t | sf #2 | 2.81398e-07 | 2.81408e-07 | +1.03e-11 | over tolerance |
| trap | macro | wl_low_t | sf #4 | 3.21402e-07 | 3.21412e-07 | +9.6e-12 | over tolerance |
| trap | macro | wl_low_t | sf #5 | 3.41402e-07 | 3.41414e-07 | +1.21e-11 | over tolerance |
| trap | macro | wl_low_t | sf #6 | 3.61402e-07 | 3.61411e-07 | +9.6e-12 | over tolerance |
| trap | macro | wl_low_t | sf #7 | 3.81402e-07 | 3.81412e-07 | +9.9e-12 | over tolerance |
| trap | macro | wl_low_t | sf #8 | 4.01402e-07 | 4.0141e-07 | +7.8e-12 | over tolerance |
| trap | macro | wl_low_t | sf #9 | 4.21402e-07 | 4.2141e-07 | +8.4e-12 | over tolerance |
| trap | macro | wl_low_t | sf #10 | 4.41402e-07 | 4.41412e-07 | +9.6e-12 | over tolerance |
| trap | macro | wl_low_t | sf #11 | 4.61402e-07 | 4.61412e-07 | +1e-11 | over tolerance |
| trap | macro | ready_t | ss | 2.60814e-07 | 2.60837e-07 | +2.25e-11 | over tolerance |
| trap | macro | sae_high_t | ss #18 | 9.93189e-07 | 9.93182e-07 | -6.8e-12 | over tolerance |
| trap | macro | sae_high_t | ss #26 | 1.31319e-06 | 1.31318e-06 | -6e-12 | over tolerance |
| trap | macro | sae_high_t | ss #30 | 1.47319e-06 | 1.47318e-06 | -9e-12 | over tolerance |
| trap | macro | wl_high_t | ss #18 | 9.93404e-07 | 9.93398e-07 | -5.4e-12 | over tolerance |
| trap | macro | wl_high_t | ss #27 | 1.3534e-06 | 1.35339e-06 | -6e-12 | over tolerance |
| trap | macro | wl_high_t | ss #30 | 1.4734e-06 | 1.47339e-06 | -9e-12 | over tolerance |
| trap | macro | ready_t | tt | 2.60615e-07 | 2.60632e-07 | +1.69e-11 | over tolerance |
| trap | model_blocks | model_access_ns | ff | 1.185 | 1.195 | +0.01 (+0.844%) | over tolerance |
| trap | model_blocks | model_access_ns | fs | 2.449 | 2.422 | -0.027 (-1.1%) | over tolerance |
| trap | model_blocks | model_access_ns | sf | 2.954 | 2.939 | -0.015 (-0.508%) | over tolerance |
| trap | model_blocks | model_access_ns | ss | 3.243 | 3.223 | -0.02 (-0.617%) | over tolerance |
| trap | offset | skew_mv | ff_vdd_1.45_sample_1 | 181.311 | 183.582 | +2.271 | over tolerance |
| trap | offset | skew_mv | ff_vdd_1.45_sample_10 | 170.544 | 171.79 | +1.245 | over tolerance |
| trap | offset | skew_mv | ff_vdd_1.45_sample_11 | 180.286 | 181.311 | +1.025 | over tolerance |
| trap | offset | skew_mv | ff_vdd_1.45_sample_12 | 183.142 | 185.193 | +2.051 | over tolerance |
| trap | offset | offset_mv | ff_vdd_1.45_sample_13 | 14.4836 | 14.7034 | +0.2197 | over tolerance |
| trap | offset | skew_mv | ff_vdd_1.45_sample_13 | 183.435 | 184.607 | +1.172 | over tolerance |
| trap | offset | skew_mv | ff_vdd_1.45_sample_14 | 177.795 | 179.773 | +1.978 | over tolerance |
| trap | offset | skew_mv | ff_vdd_1.45_sample_15 | 181.531 | 183.435 | +1.904 | over tolerance |
| trap | offset | skew_mv | ff_vdd_1.45_sample_16 | 178.162 | 180.212 | +2.051 | over tolerance |
| trap | offset | skew_mv | ff_vdd_1.45_sample_17 | 180.798 | 181.897 | +1.099 | over tolerance |
| trap | offset | skew_mv | ff_vdd_1.45_sample_18 | 180.579 | 181.604 | +1.025 | over tolerance |
| trap | offset | skew_mv | ff_vdd_1.45_sample_19 | 180.652 | 182.043 | +1.392 | over tolerance |
| trap | offset | skew_mv | ff_vdd_1.45_sample_2 | 178.308 | 180.432 | +2.124 | over tolerance |
| trap | offset | offset_mv | ff_vdd_1.45_sample_24 | 1.59302 | 1.40991 | -0.1831 | over tolerance |
| trap | offset | offset_mv | fs_vdd_1.45_sample_10 | 4.96216 | 4.74243 | -0.2197 | over tolerance |
| trap | offset | offset_mv | fs_vdd_1.45_sample_15 | 15.3992 | 15.2161 | -0.1831 | over tolerance |
| trap | offset | offset_mv | fs_vdd_1.45_sample_17 | -16.6809 | -16.8274 | -0.1465 | over tolerance |
| trap | offset | offset_mv | fs_vdd_1.45_sample_18 | -8.80737 | -9.10034 | -0.293 | over tolerance |
| trap | offset | offset_mv | fs_vdd_1.45_sample_25 | 11.4075 | 11.5906 | +0.1831 | over tolerance |
| trap | offset | offset_mv | fs_vdd_1.45_sample_6 | 10.0525 | 10.2722 | +0.2197 | over tolerance |
| trap | offset | offset_mv | fs_vdd_1.45_sample_9 | 14.5935 | 14.8132 | +0.2197 | over tolerance |
| trap | offset | offset_mv | sf_vdd_1.45_sample_1 | 1.26343 | 1.77612 | +0.5127 | over tolerance |
| trap | offset | offset_mv | sf_vdd_1.45_sample_10 | 5.5481 | 5.7312 | +0.1831 | over tolerance |
| trap | offset | offset_mv | sf_vdd_1.45_sample_15 | 13.6414 | 13.8611 | +0.2197 | over tolerance |
| trap | qcrit | qcrit_qb0_fc | fs_temp_85_vdd_1.45 | 93.4961 | 93.5195 | +0.02344 | over tolerance |
| trap | qcrit | qcrit_q0_fc | sf_temp_85_vdd_1.45 | 115.527 | 115.551 | +0.02344 | over tolerance |
| trap | qcrit | qcrit_qb0_fc | sf_temp_85_vdd_1.45 | 115.348 | 115.379 | +0.03125 | over tolerance |
| trap | qcrit | qcrit_q0_fc | tt_temp_85_vdd_1.45 | 104.293 | 104.316 | +0.02344 | over tolerance |
| trap | qcrit | qcrit_qb0_fc | tt_temp_85_vdd_1.45 | 104.082 | 104.105 | +0.02344 | over tolerance |
| trap | qcrit_ratio | cell_q0_fc | ff_temp_27_vdd_1.8 | 140.863 | 140.887 | +0.02344 | over tolerance |
| trap | qcrit_ratio | cell_qb0_fc | ff_temp_27_vdd_1.8 | 140.621 | 140.645 | +0.02344 | over tolerance |
| trap | qcrit_ratio | plain_q0_fc | ff_temp_27_vdd_1.8 | 85.4648 | 85.4961 | +0.03125 | over tolerance |
| trap | qcrit_ratio | plain_qb0_fc | ff_temp_27_vdd_1.8 | 85.2617 | 85.293 | +0.03125 | over tolerance |
| trap | qcrit_ratio | plain_q0_fc | fs_temp_27_vdd_1.8 | 77.5664 | 77.5898 | +0.02344 | over tolerance |
| trap | qcrit_ratio | plain_qb0_fc | fs_temp_27_vdd_1.8 | 77.3398 | 77.3633 | +0.02344 | over tolerance |
| trap | qcrit_ratio | plain_qb0_fc | sf_temp_27_vdd_1.8 | 82.3086 | 82.332 | +0.02344 | over tolerance |
| trap | qcrit_ratio | plain_q0_fc | ss_temp_27_vdd_1.8 | 74.9727 | 75.0039 | +0.03125 | over tolerance |
| trap | qcrit_ratio | plain_qb0_fc | ss_temp_27_vdd_1.8 | 74.7383 | 74.7617 | +0.02344 | over tolerance |
| trap | qcrit_ratio | plain_q0_fc | tt_temp_27_vdd_1.8 | 80.1523 | 80.1836 | +0.03125 | over tolerance |
| trap | qcrit_ratio | plain_qb0_fc | tt_temp_27_vdd_1.8 | 79.9336 | 79.957 | +0.02344 | over tolerance |
| trap | split | ready_t | ff_temp_85_vdd_1.45 | 2.40647e-07 | 2.40671e-07 | +2.32e-11 | over tolerance |
| trap | split | ready_t | fs_temp_-40_vdd_1.45 | 2.60713e-07 | 2.60757e-07 | +4.44e-11 | over tolerance |
| trap | split | ready_t | fs_temp_85_vdd_1.45 | 2.6073e-07 | 2.60773e-07 | +4.33e-11 | over tolerance |
| trap | split | bl_v | sf_temp_-40_vdd_1.45 #17 | 0.627767 | 0.616894 | -0.01087 | over tolerance |
| trap | split | bl_v | sf_temp_-40_vdd_1.45 #19 | 0.589556 | 0.578242 | -0.01131 | over tolerance |
| trap | split | bl_v | sf_temp_-40_vdd_1.45 #21 | 0.589566 | 0.578252 | -0.01131 | over tolerance |
| trap | split | bl_v | sf_temp_-40_vdd_1.45 #23 | 0.589566 | 0.578252 | -0.01131 | over tolerance |
| trap | split | bl_v | sf_temp_-40_vdd_1.45 #25 | 0.589566 | 0.578252 | -0.01131 | over tolerance |
| trap | split | bl_v | sf_temp_-40_vdd_1.45 #27 | 0.589566 | 0.578252 | -0.01131 | over tolerance |
| trap | split | bl_v | sf_temp_-40_vdd_1.45 #29 | 0.589566 | 0.578252 | -0.01131 | over tolerance |
| trap | split | bl_v | sf_temp_-40_vdd_1.45 #31 | 0.589644 | 0.578331 | -0.01131 | over tolerance |
| trap | split | blb_v | sf_temp_-40_vdd_1.45 #18 | 0.58885 | 0.577739 | -0.01111 | over tolerance |
| trap | split | blb_v | sf_temp_-40_vdd_1.45 #20 | 0.588955 | 0.577876 | -0.01108 | over tolerance |
| trap | split | blb_v | sf_temp_-40_vdd_1.45 #22 | 0.588955 | 0.577876 | -0.01108 | over tolerance |
| trap | split | blb_v | sf_temp_-40_vdd_1.45 #24 | 0.588955 | 0.577876 | -0.01108 | over tolerance |
| trap | split | blb_v | sf_temp_-40_vdd_1.45 #26 | 0.588955 | 0.577876 | -0.01108 | over tolerance |
| trap | split | blb_v | sf_temp_-40_vdd_1.45 #28 | 0.588955 | 0.577876 | -0.01108 | over tolerance |
| trap | split | blb_v | sf_temp_-40_vdd_1.45 #30 | 0.58896 | 0.577881 | -0.01108 | over tolerance |
| trap | split | blb_v | sf_temp_-40_vdd_1.45 #32 | 0.636354 | 0.625904 | -0.01045 | over tolerance |
| trap | split | ready_t | sf_temp_-40_vdd_1.45 | 2.40726e-07 | 2.40785e-07 | +5.89e-11 | over tolerance |
| trap | split | wl_high_t | sf_temp_-40_vdd_1.45 | 2.53079e-07 | 2.53072e-07 | -6.9e-12 | over tolerance |
| trap | split | wordline_hold_ps | sf_temp_-40_vdd_1.45 | 57.6 | 52 | -5.6 | over tolerance |
| trap | split | sae_high_t | sf_temp_85_vdd_1.45 #2 | 2.72287e-07 | 2.72282e-07 | -5.9e-12 | over tolerance |
| trap | split | sae_t | sf_temp_85_vdd_1.45 #2 | 2.7211e-07 | 2.72105e-07 | -5.2e-12 | over tolerance |
| trap | split | wl_high_t | sf_temp_85_vdd_1.45 #2 | 2.72412e-07 | 2.72404e-07 | -7.7e-12 | over tolerance |
| trap | split | ready_t | ss_temp_-40_vdd_1.45 | 2.60814e-07 | 2.60837e-07 | +2.25e-11 | over tolerance |
| trap | split | ready_t | ss_temp_85_vdd_1.45 | 2.60768e-07 | 2.60821e-07 | +5.3e-11 | over tolerance |
| trap | split | ready_t | tt_temp_-40_vdd_1.45 | 2.60711e-07 | 2.60748e-07 | +3.68e-11 | over tolerance |
| trap | split | bl_v | tt_temp_85_vdd_1.45 | 1.4472 | 1.434 | -0.0132 | over tolerance |
| trap | split | bl_v | tt_temp_85_vdd_1.45 #2 | 1.06264 | 0.974461 | -0.08818 | over tolerance |
| trap | split | bl_v | tt_temp_85_vdd_1.45 #3 | 1.4469 | 1.43302 | -0.01388 | over tolerance |
| trap | split | bl_v | tt_temp_85_vdd_1.45 #4 | 1.06263 | 0.974447 | -0.08819 | over tolerance |
| trap | split | blb_v | tt_temp_85_vdd_1.45 | 1.06296 | 0.974881 | -0.08808 | over tolerance |
| trap | split | blb_v | tt_temp_85_vdd_1.45 #2 | 1.44642 | 1.43296 | -0.01346 | over tolerance |
| trap | split | blb_v | tt_temp_85_vdd_1.45 #3 | 1.06294 | 0.974657 | -0.08828 | over tolerance |
| trap | split | blb_v | tt_temp_85_vdd_1.45 #4 | 1.44642 | 1.43296 | -0.01346 | over tolerance |
| trap | split | cal_cycles | tt_temp_85_vdd_1.45 | 9 | 10 | +1 | over tolerance |
| trap | split | code | tt_temp_85_vdd_1.45 | 7 | 8 | +1 | over tolerance |
| trap | split | code0_v | tt_temp_85_vdd_1.45 | 1.45 | 8.16456e-06 | -1.45 | over tolerance |
| trap | split | code1_v | tt_temp_85_vdd_1.45 | 1.45 | 9.09529e-06 | -1.45 | over tolerance |
| trap | split | code2_v | tt_temp_85_vdd_1.45 | 1.45 | 7.58956e-06 | -1.45 | over tolerance |
| trap | split | code3_v | tt_temp_85_vdd_1.45 | 7.55391e-06 | 1.45 | +1.45 | over tolerance |
| trap | split | rbl_v | tt_temp_85_vdd_1.45 | 1.10947 | 1.04081 | -0.06866 | over tolerance |
| trap | split | rbl_v | tt_temp_85_vdd_1.45 #2 | 1.1085 | 1.03741 | -0.07109 | over tolerance |
| trap | split | ready_t | tt_temp_85_vdd_1.45 | 2.40692e-07 | 2.6074e-07 | +2.005e-08 | over tolerance |
| trap | split | replica_sense_mv | tt_temp_85_vdd_1.45 | 185.105 | 234.013 | +48.91 | over tolerance |
| trap | split | replica_split_mv | tt_temp_85_vdd_1.45 | 365.868 | 429.093 | +63.23 | over tolerance |
| trap | split | rsl_v | tt_temp_85_vdd_1.45 | 1.29445 | 1.2409 | -0.05354 | over tolerance |
| trap | split | rsl_v | tt_temp_85_vdd_1.45 #2 | 1.29411 | 1.23829 | -0.05582 | over tolerance |
| trap | split | sae_high_t | tt_temp_85_vdd_1.45 | 2.52195e-07 | 2.72264e-07 | +2.007e-08 | over tolerance |
| trap | split | sae_high_t | tt_temp_85_vdd_1.45 #2 | 2.72195e-07 | 2.92269e-07 | +2.007e-08 | over tolerance |
| trap | split | sae_t | tt_temp_85_vdd_1.45 | 2.5204e-07 | 2.7211e-07 | +2.007e-08 | over tolerance |
| trap | split | sae_t | tt_temp_85_vdd_1.45 #2 | 2.7204e-07 | 2.92115e-07 | +2.008e-08 | over tolerance |
| trap | split | sense_split_mv | tt_temp_85_vdd_1.45 | 219.034 | 275.323 | +56.29 | over tolerance |
| trap | split | sl_v | tt_temp_85_vdd_1.45 | 1.48053 | 1.46893 | -0.0116 | over tolerance |
| trap | split | sl_v | tt_temp_85_vdd_1.45 #2 | 1.25419 | 1.18613 | -0.06806 | over tolerance |
| trap | split | sl_v | tt_temp_85_vdd_1.45 #3 | 1.48028 | 1.46806 | -0.01222 | over tolerance |
| trap | split | sl_v | tt_temp_85_vdd_1.45 #4 | 1.25419 | 1.18612 | -0.06807 | over tolerance |
| trap | split | sl_v | tt_temp_85_vdd_1.45 #5 | 1.48028 | 1.46806 | -0.01222 | over tolerance |
| trap | split | sl_v | tt_temp_85_vdd_1.45 #6 | 1.25419 | 1.18612 | -0.06807 | over tolerance |
| trap | split | sl_v | tt_temp_85_vdd_1.45 #7 | 1.48028 | 1.46806 | -0.01222 | over tolerance |
| trap | split | sl_v | tt_temp_85_vdd_1.45 #8 | 1.25419 | 1.18612 | -0.06807 | over tolerance |
| trap | split | sl_v | tt_temp_85_vdd_1.45 #9 | 1.48028 | 1.46806 | -0.01222 | over tolerance |
| trap | split | sl_v | tt_temp_85_vdd_1.45 #10 | 1.25419 | 1.18612 | -0.06807 | over tolerance |
| trap | split | sl_v | tt_temp_85_vdd_1.45 #11 | 1.48028 | 1.46806 | -0.01222 | over tolerance |
| trap | split | sl_v | tt_temp_85_vdd_1.45 #12 | 1.25419 | 1.18612 | -0.06807 | over tolerance |
| trap | split | split_mv | tt_temp_85_vdd_1.45 | 368.321 | 441.634 | +73.31 | over tolerance |
| trap | split | sr_v | tt_temp_85_vdd_1.45 | 1.25435 | 1.18644 | -0.06791 | over tolerance |
| trap | split | sr_v | tt_temp_85_vdd_1.45 #2 | 1.47988 | 1.46798 | -0.0119 | over tolerance |
| trap | split | sr_v | tt_temp_85_vdd_1.45 #3 | 1.25438 | 1.18632 | -0.06805 | over tolerance |
| trap | split | sr_v | tt_temp_85_vdd_1.45 #4 | 1.47988 | 1.46798 | -0.01191 | over tolerance |
| trap | split | sr_v | tt_temp_85_vdd_1.45 #5 | 1.25438 | 1.18632 | -0.06805 | over tolerance |
| trap | split | sr_v | tt_temp_85_vdd_1.45 #6 | 1.47988 | 1.46798 | -0.01191 | over tolerance |
| trap | split | sr_v | tt_temp_85_vdd_1.45 #7 | 1.25438 | 1.18632 | -0.06805 | over tolerance |
| trap | split | sr_v | tt_temp_85_vdd_1.45 #8 | 1.47988 | 1.46798 | -0.01191 | over tolerance |
| trap | split | sr_v | tt_temp_85_vdd_1.45 #9 | 1.25438 | 1.18632 | -0.06805 | over tolerance |
| trap | split | sr_v | tt_temp_85_vdd_1.45 #10 | 1.47988 | 1.46798 | -0.01191 | over tolerance |
| trap | split | sr_v | tt_temp_85_vdd_1.45 #11 | 1.25438 | 1.18632 | -0.06805 | over tolerance |
| trap | split | sr_v | tt_temp_85_vdd_1.45 #12 | 1.47988 | 1.46798 | -0.01191 | over tolerance |
| trap | split | start_t | tt_temp_85_vdd_1.45 | 2.50257e-07 | 2.70258e-07 | +2e-08 | over tolerance |
| trap | split | wl_high_t | tt_temp_85_vdd_1.45 | 2.52357e-07 | 2.72428e-07 | +2.007e-08 | over tolerance |
| trap | split | wl_high_t | tt_temp_85_vdd_1.45 #2 | 2.72356e-07 | 2.92433e-07 | +2.008e-08 | over tolerance |
| trap2 | cosim | ready_t | tt | 2.00591e-07 | 2.00599e-07 | +8.4e-12 | over tolerance |
| trap2 | delay | delay_code15_ps | tt | 1072.92 | 1067.65 | -5.275 | over tolerance |
| trap2 | leak | sae_t | ff | 6.11823e-09 | 6.14812e-09 | +2.99e-11 | over tolerance |
| trap2 | leak | wordline_t | ff | 6.34893e-09 | 6.37732e-09 | +2.84e-11 | over tolerance |
| trap2 | macro | pre_t | ff #2 | 3.00995e-07 | 3.01002e-07 | +7.1e-12 | over tolerance |
| trap2 | macro | pre_t | ff #3 | 3.20995e-07 | 3.21001e-07 | +5.6e-12 | over tolerance |
| trap2 | macro | pre_t | ff #4 | 3.40995e-07 | 3.41003e-07 | +8.1e-12 | over tolerance |
| trap2 | macro | pre_t | ff #5 | 3.60995e-07 | 3.61e-07 | +5.4e-12 | over tolerance |
| trap2 | macro | pre_t | ff #6 | 3.80995e-07 | 3.81005e-07 | +9.9e-12 | over tolerance |
| trap2 | macro | pre_t | ff #7 | 4.00995e-07 | 4.01e-07 | +5.3e-12 | over tolerance |
| trap2 | macro | pre_t | ff #8 | 4.20995e-07 | 4.21003e-07 | +8.4e-12 | over tolerance |
| trap2 | macro | pre_t | ff #9 | 4.40995e-07 | 4.41001e-07 | +5.9e-12 | over tolerance |
| trap2 | macro | pre_t | ff #10 | 4.60995e-07 | 4.61005e-07 | +9.9e-12 | over tolerance |
| trap2 | macro | pre_t | ff #11 | 4.80995e-07 | 4.81e-07 | +5.4e-12 | over tolerance |
| trap2 | macro | pre_t | ff #12 | 5.00995e-07 | 5.01003e-07 | +8.3e-12 | over tolerance |
| trap2 | macro | pre_t | ff #13 | 5.20995e-07 | 5.21002e-07 | +7.3e-12 | over tolerance |
| trap2 | macro | q_t | ff #273 | 9.91336e-07 | 9.91341e-07 | +5.2e-12 | over tolerance |
| trap2 | macro | q_t | ff #275 | 9.91336e-07 | 9.91341e-07 | +5.2e-12 | over tolerance |
| trap2 | macro | q_t | ff #277 | 9.91336e-07 | 9.91341e-07 | +5.2e-12 | over tolerance |
| trap2 | macro | q_t | ff #279 | 9.91336e-07 | 9.91341e-07 | +5.2e-12 | over tolerance |
| trap2 | macro | q_t | ff #281 | 9.91336e-07 | 9.91341e-07 | +5.2e-12 | over tolerance |
| trap2 | macro | q_t | ff #283 | 9.91336e-07 | 9.91341e-07 | +5.2e-12 | over tolerance |
| trap2 | macro | q_t | ff #285 | 9.91336e-07 | 9.91341e-07 | +5.2e-12 | over tolerance |
| trap2 | macro | q_t | ff #287 | 9.91336e-07 | 9.91341e-07 | +5.2e-12 | over tolerance |
| trap2 | macro | ready_t | ff | 2.60564e-07 | 2.60584e-07 | +2.01e-11 | over tolerance |
| trap2 | macro | wl_low_t | ff #4 | 3.40685e-07 | 3.40691e-07 | +6.1e-12 | over tolerance |
| trap2 | macro | wl_low_t | ff #6 | 3.80685e-07 | 3.80692e-07 | +6.8e-12 | over tolerance |
| trap2 | macro | wl_low_t | ff #8 | 4.20685e-07 | 4.20691e-07 | +6.1e-12 | over tolerance |
| trap2 | macro | wl_low_t | ff #10 | 4.60685e-07 | 4.60692e-07 | +6.7e-12 | over tolerance |
| trap2 | macro | wl_low_t | ff #12 | 5.00685e-07 | 5.00691e-07 | +6.1e-12 | over tolerance |
| trap2 | macro | wl_low_t | ff #36 | 9.91338e-07 | 9.91343e-07 | +5.4e-12 | over tolerance |
| trap2 | macro | clk_t | fs | 5.90253e-07 | 5.90259e-07 | +5.4e-12 | over tolerance |
| trap2 | macro | clk_t | fs #2 | 6.10251e-07 | 6.10257e-07 | +5.3e-12 | over tolerance |
| trap2 | macro | clk_t | fs #3 | 6.30251e-07 | 6.30257e-07 | +5.3e-12 | over tolerance |
| trap2 | macro | clk_t | fs #5 | 6.70252e-07 | 6.70257e-07 | +5.3e-12 | over tolerance |
| trap2 | macro | clk_t | fs #9 | 7.70251e-07 | 7.70257e-07 | +5.3e-12 | over tolerance |
| trap2 | macro | clk_t | fs #11 | 8.10251e-07 | 8.10256e-07 | +5.1e-12 | over tolerance |
| trap2 | macro | clk_t | fs #13 | 8.50251e-07 | 8.50257e-07 | +6.4e-12 | over tolerance |
| trap2 | macro | clk_t | fs #17 | 9.50252e-07 | 9.50257e-07 | +5.1e-12 | over tolerance |
| trap2 | macro | precharge_gap_ps | fs | 629 | 640 | +11 | over tolerance |
| trap2 | macro | q_t | fs | 5.92609e-07 | 5.92623e-07 | +1.46e-11 | over tolerance |
| trap2 | macro | q_t | fs #2 | 5.92678e-07 | 5.92692e-07 | +1.4e-11 | over tolerance |
| trap2 | macro | q_t | fs #3 | 5.92609e-07 | 5.92623e-07 | +1.46e-11 | over tolerance |
| trap2 | macro | q_t | fs #4 | 5.92678e-07 | 5.92692e-07 | +1.4e-11 | over tolerance |
| trap2 | macro | ready_t | fs | 2.6073e-07 | 2.60724e-07 | -5.9e-12 | over tolerance |
| trap2 | macro | sae_high_t | fs | 5.9224e-07 | 5.92254e-07 | +1.47e-11 | over tolerance |
| trap2 | macro | sae_high_t | fs #2 | 6.12239e-07 | 6.1225e-07 | +1.07e-11 | over tolerance |
| trap2 | macro | sae_high_t | fs #3 | 6.32239e-07 | 6.3225e-07 | +1.11e-11 | over tolerance |
| trap2 | macro | sae_high_t | fs #4 | 6.52238e-07 | 6.52247e-07 | +9.5e-12 | over tolerance |
| trap2 | macro | sae_high_t | fs #5 | 6.72239e-07 | 6.7225e-07 | +1.08e-11 | over tolerance |
| trap2 | macro | sae_high_t | fs #6 | 6.92238e-07 | 6.92247e-07 | +9.4e-12 | over tolerance |
| trap2 | macro | sae_high_t | fs #7 | 7.12239e-07 | 7.12247e-07 | +8.2e-12 | over tolerance |
| trap2 | macro | sae_high_t | fs #8 | 7.32237e-07 | 7.32246e-07 | +9.2e-12 | over tolerance |
| trap2 | macro | sae_high_t | fs #9 | 7.72239e-07 | 7.7225e-07 | +1.06e-11 | over tolerance |
| trap2 | macro | sae_high_t | fs #10 | 7.92238e-07 | 7.92247e-07 | +9.7e-12 | over tolerance |
| trap2 | macro | sae_high_t | fs #11 | 8.12238e-07 | 8.12247e-07 | +9.4e-12 | over tolerance |
| trap2 | macro | sae_high_t | fs #12 | 8.32237e-07 | 8.32246e-07 | +9.2e-12 | over tolerance |
| trap2 | macro | wl_high_t | fs | 5.92445e-07 | 5.92454e-07 | +9.7e-12 | over tolerance |
| trap2 | macro | wl_high_t | fs #2 | 6.12443e-07 | 6.12451e-07 | +7.4e-12 | over tolerance |
| trap2 | macro | wl_high_t | fs #3 | 6.32443e-07 | 6.32453e-07 | +9.2e-12 | over tolerance |
| trap2 | macro | wl_high_t | fs #4 | 6.52442e-07 | 6.52449e-07 | +6.9e-12 | over tolerance |
| trap2 | macro | wl_high_t | fs #5 | 6.72444e-07 | 6.72451e-07 | +7.5e-12 | over tolerance |
| trap2 | macro | wl_high_t | fs #6 | 6.92443e-07 | 6.92449e-07 | +6.7e-12 | over tolerance |
| trap2 | macro | wl_high_t | fs #7 | 7.12444e-07 | 7.12449e-07 | +5.6e-12 | over tolerance |
| trap2 | macro | wl_high_t | fs #8 | 7.32442e-07 | 7.32448e-07 | +5.9e-12 | over tolerance |
| trap2 | macro | wl_high_t | fs #9 | 7.72444e-07 | 7.7245e-07 | +5.7e-12 | over tolerance |
| trap2 | macro | wl_high_t | fs #10 | 7.92443e-07 | 7.92449e-07 | +6.2e-12 | over tolerance |
| trap2 | macro | wl_high_t | fs #11 | 8.12443e-07 | 8.12449e-07 | +6.7e-12 | over tolerance |
| trap2 | macro | wl_high_t | fs #12 | 8.32442e-07 | 8.32448e-07 | +5.8e-12 | over tolerance |
| trap2 | macro | wl_low_t | fs | 2.81235e-07 | 2.81242e-07 | +7.2e-12 | over tolerance |
| trap2 | macro | wl_low_t | fs #2 | 3.01235e-07 | 3.01243e-07 | +7.8e-12 | over tolerance |
| trap2 | macro | wl_low_t | fs #3 | 3.21235e-07 | 3.21243e-07 | +7.8e-12 | over tolerance |
| trap2 | macro | wl_low_t | fs #4 | 3.41235e-07 | 3.41243e-07 | +8.1e-12 | over tolerance |
| trap2 | macro | wl_low_t | fs #5 | 3.61235e-07 | 3.61242e-07 | +7.2e-12 | over tolerance |
| trap2 | macro | wl_low_t | fs #6 | 3.81234e-07 | 3.81243e-07 | +8.9e-12 | over tolerance |
| trap2 | macro | wordline_hold_ps | fs | 204.5 | 199 | -5.5 | over tolerance |
| trap2 | macro | clk_t | sf #18 | 9.70347e-07 | 9.70356e-07 | +9.4e-12 | over tolerance |
| trap2 | macro | ready_t | sf | 2.40726e-07 | 2.40746e-07 | +1.92e-11 | over tolerance |
| trap2 | macro | wordline_hold_ps | sf | 57.3 | 47 | -10.3 | over tolerance |
| trap2 | macro | clk_t | ss | 5.90365e-07 | 5.90372e-07 | +6.7e-12 | over tolerance |
| trap2 | macro | clk_t | ss #2 | 6.10362e-07 | 6.10369e-07 | +7e-12 | over tolerance |
| trap2 | macro | clk_t | ss #3 | 6.30362e-07 | 6.30369e-07 | +7.5e-12 | over tolerance |
| trap2 | macro | precharge_gap_ps | ss | 838 | 878 | +40 | over tolerance |
| trap2 | macro | ready_t | ss | 2.60814e-07 | 2.60898e-07 | +8.42e-11 | over tolerance |
| trap2 | macro | wordline_hold_ps | ss | 214.5 | 201.9 | -12.6 | over tolerance |
| trap2 | macro | ready_t | tt | 2.60615e-07 | 2.60638e-07 | +2.27e-11 | over tolerance |
| trap2 | model_blocks | model_access_ns | ff | 1.185 | 1.195 | +0.01 (+0.844%) | over tolerance |
| trap2 | model_blocks | model_access_ns | fs | 2.449 | 2.422 | -0.027 (-1.1%) | over tolerance |
| trap2 | model_blocks | model_access_ns | sf | 2.954 | 2.939 | -0.015 (-0.508%) | over tolerance |
| trap2 | model_blocks | model_access_ns | ss | 3.243 | 3.223 | -0.02 (-0.617%) | over tolerance |
| trap2 | offset | skew_mv | ff_vdd_1.45_sample_1 | 181.311 | 183.582 | +2.271 | over tolerance |
| trap2 | offset | skew_mv | ff_vdd_1.45_sample_10 | 170.544 | 171.79 | +1.245 | over tolerance |
| trap2 | offset | skew_mv | ff_vdd_1.45_sample_11 | 180.286 | 181.311 | +1.025 | over tolerance |
| trap2 | offset | skew_mv | ff_vdd_1.45_sample_12 | 183.142 | 185.193 | +2.051 | over tolerance |
| trap2 | offset | offset_mv | ff_vdd_1.45_sample_13 | 14.4836 | 14.7034 | +0.2197 | over tolerance |
| trap2 | offset | skew_mv | ff_vdd_1.45_sample_13 | 183.435 | 184.607 | +1.172 | over tolerance |
| trap2 | offset | skew_mv | ff_vdd_1.45_sample_14 | 177.795 | 179.773 | +1.978 | over tolerance |
| trap2 | offset | skew_mv | ff_vdd_1.45_sample_15 | 181.531 | 183.435 | +1.904 | over tolerance |
| trap2 | offset | skew_mv | ff_vdd_1.45_sample_16 | 178.162 | 180.212 | +2.051 | over tolerance |
| trap2 | offset | skew_mv | ff_vdd_1.45_sample_17 | 180.798 | 181.897 | +1.099 | over tolerance |
| trap2 | offset | skew_mv | ff_vdd_1.45_sample_18 | 180.579 | 181.604 | +1.025 | over tolerance |
| trap2 | offset | skew_mv | ff_vdd_1.45_sample_19 | 180.652 | 182.043 | +1.392 | over tolerance |
| trap2 | offset | skew_mv | ff_vdd_1.45_sample_2 | 178.308 | 180.432 | +2.124 | over tolerance |
| trap2 | offset | offset_mv | ff_vdd_1.45_sample_24 | 1.59302 | 1.40991 | -0.1831 | over tolerance |
| trap2 | offset | offset_mv | fs_vdd_1.45_sample_10 | 4.96216 | 4.74243 | -0.2197 | over tolerance |
| trap2 | offset | offset_mv | fs_vdd_1.45_sample_15 | 15.3992 | 15.2161 | -0.1831 | over tolerance |
| trap2 | offset | offset_mv | fs_vdd_1.45_sample_17 | -16.6809 | -16.8274 | -0.1465 | over tolerance |
| trap2 | offset | offset_mv | fs_vdd_1.45_sample_18 | -8.80737 | -9.10034 | -0.293 | over tolerance |
| trap2 | offset | offset_mv | fs_vdd_1.45_sample_25 | 11.4075 | 11.5906 | +0.1831 | over tolerance |
| trap2 | offset | offset_mv | fs_vdd_1.45_sample_6 | 10.0525 | 10.2722 | +0.2197 | over tolerance |
| trap2 | offset | offset_mv | fs_vdd_1.45_sample_9 | 14.5935 | 14.8132 | +0.2197 | over tolerance |
| trap2 | offset | offset_mv | sf_vdd_1.45_sample_1 | 1.26343 | 1.77612 | +0.5127 | over tolerance |
| trap2 | offset | offset_mv | sf_vdd_1.45_sample_10 | 5.5481 | 5.7312 | +0.1831 | over tolerance |
| trap2 | offset | offset_mv | sf_vdd_1.45_sample_15 | 13.6414 | 13.8611 | +0.2197 | over tolerance |
| trap2 | qcrit | qcrit_qb0_fc | fs_temp_85_vdd_1.45 | 93.4961 | 93.5195 | +0.02344 | over tolerance |
| trap2 | qcrit | qcrit_q0_fc | sf_temp_85_vdd_1.45 | 115.527 | 115.551 | +0.02344 | over tolerance |
| trap2 | qcrit | qcrit_qb0_fc | sf_temp_85_vdd_1.45 | 115.348 | 115.379 | +0.03125 | over tolerance |
| trap2 | qcrit | qcrit_q0_fc | tt_temp_85_vdd_1.45 | 104.293 | 104.316 | +0.02344 | over tolerance |
| trap2 | qcrit | qcrit_qb0_fc | tt_temp_85_vdd_1.45 | 104.082 | 104.105 | +0.02344 | over tolerance |
| trap2 | qcrit_ratio | cell_q0_fc | ff_temp_27_vdd_1.8 | 140.863 | 140.887 | +0.02344 | over tolerance |
| trap2 | qcrit_ratio | cell_qb0_fc | ff_temp_27_vdd_1.8 | 140.621 | 140.645 | +0.02344 | over tolerance |
| trap2 | qcrit_ratio | plain_q0_fc | ff_temp_27_vdd_1.8 | 85.4648 | 85.4961 | +0.03125 | over tolerance |
| trap2 | qcrit_ratio | plain_qb0_fc | ff_temp_27_vdd_1.8 | 85.2617 | 85.293 | +0.03125 | over tolerance |
| trap2 | qcrit_ratio | plain_q0_fc | fs_temp_27_vdd_1.8 | 77.5664 | 77.5898 | +0.02344 | over tolerance |
| trap2 | qcrit_ratio | plain_qb0_fc | fs_temp_27_vdd_1.8 | 77.3398 | 77.3633 | +0.02344 | over tolerance |
| trap2 | qcrit_ratio | plain_qb0_fc | sf_temp_27_vdd_1.8 | 82.3086 | 82.332 | +0.02344 | over tolerance |
| trap2 | qcrit_ratio | plain_q0_fc | ss_temp_27_vdd_1.8 | 74.9727 | 75.0039 | +0.03125 | over tolerance |
| trap2 | qcrit_ratio | plain_qb0_fc | ss_temp_27_vdd_1.8 | 74.7383 | 74.7617 | +0.02344 | over tolerance |
| trap2 | qcrit_ratio | plain_q0_fc | tt_temp_27_vdd_1.8 | 80.1523 | 80.1836 | +0.03125 | over tolerance |
| trap2 | qcrit_ratio | plain_qb0_fc | tt_temp_27_vdd_1.8 | 79.9336 | 79.957 | +0.02344 | over tolerance |
| trap2 | split | bl_v | ff_temp_-40_vdd_1.45 #2 | 0.832396 | 0.801709 | -0.03069 | over tolerance |
| trap2 | split | bl_v | ff_temp_-40_vdd_1.45 #4 | 0.83236 | 0.801671 | -0.03069 | over tolerance |
| trap2 | split | bl_v | ff_temp_-40_vdd_1.45 #6 | 0.83236 | 0.801671 | -0.03069 | over tolerance |
| trap2 | split | bl_v | ff_temp_-40_vdd_1.45 #8 | 0.83236 | 0.801671 | -0.03069 | over tolerance |
| trap2 | split | bl_v | ff_temp_-40_vdd_1.45 #10 | 0.83236 | 0.801671 | -0.03069 | over tolerance |
| trap2 | split | bl_v | ff_temp_-40_vdd_1.45 #12 | 0.83236 | 0.801671 | -0.03069 | over tolerance |
| trap2 | split | bl_v | ff_temp_-40_vdd_1.45 #14 | 0.83236 | 0.801671 | -0.03069 | over tolerance |
| trap2 | split | bl_v | ff_temp_-40_vdd_1.45 #16 | 0.832879 | 0.802259 | -0.03062 | over tolerance |
| trap2 | split | bl_v | ff_temp_-40_vdd_1.45 #17 | 0.864412 | 0.843952 | -0.02046 | over tolerance |
| trap2 | split | bl_v | ff_temp_-40_vdd_1.45 #19 | 0.829708 | 0.808247 | -0.02146 | over tolerance |
| trap2 | split | bl_v | ff_temp_-40_vdd_1.45 #21 | 0.829705 | 0.808244 | -0.02146 | over tolerance |
| trap2 | split | bl_v | ff_temp_-40_vdd_1.45 #23 | 0.829705 | 0.808244 | -0.02146 | over tolerance |
| trap2 | split | blb_v | ff_temp_-40_vdd_1.45 | 0.833384 | 0.80223 | -0.03115 | over tolerance |
| trap2 | split | blb_v | ff_temp_-40_vdd_1.45 #3 | 0.832796 | 0.801642 | -0.03115 | over tolerance |
| trap2 | split | blb_v | ff_temp_-40_vdd_1.45 #5 | 0.832796 | 0.801642 | -0.03115 | over tolerance |
| trap2 | split | blb_v | ff_temp_-40_vdd_1.45 #7 | 0.832796 | 0.801642 | -0.03115 | over tolerance |
| trap2 | split | blb_v | ff_temp_-40_vdd_1.45 #9 | 0.832796 | 0.801642 | -0.03115 | over tolerance |
| trap2 | split | blb_v | ff_temp_-40_vdd_1.45 #11 | 0.832796 | 0.801642 | -0.03115 | over tolerance |
| trap2 | split | blb_v | ff_temp_-40_vdd_1.45 #13 | 0.832796 | 0.801642 | -0.03115 | over tolerance |
| trap2 | split | blb_v | ff_temp_-40_vdd_1.45 #15 | 0.832828 | 0.801662 | -0.03117 | over tolerance |
| trap2 | split | blb_v | ff_temp_-40_vdd_1.45 #18 | 0.830227 | 0.808507 | -0.02172 | over tolerance |
| trap2 | split | blb_v | ff_temp_-40_vdd_1.45 #20 | 0.830171 | 0.808454 | -0.02172 | over tolerance |
| trap2 | split | blb_v | ff_temp_-40_vdd_1.45 #22 | 0.830171 | 0.808454 | -0.02172 | over tolerance |
| trap2 | split | blb_v | ff_temp_-40_vdd_1.45 #24 | 0.830171 | 0.808454 | -0.02172 | over tolerance |
| trap2 | split | rbl_v | ff_temp_-40_vdd_1.45 | 0.907302 | 0.882252 | -0.02505 | over tolerance |
| trap2 | split | rbl_v | ff_temp_-40_vdd_1.45 #2 | 0.905024 | 0.887355 | -0.01767 | over tolerance |
| trap2 | split | ready_t | ff_temp_-40_vdd_1.45 | 2.40654e-07 | 2.40684e-07 | +3.08e-11 | over tolerance |
| trap2 | split | replica_split_mv | ff_temp_-40_vdd_1.45 | 564.884 | 583.494 | +18.61 | over tolerance |
| trap2 | split | rsl_v | ff_temp_-40_vdd_1.45 | 1.29554 | 1.28003 | -0.01551 | over tolerance |
| trap2 | split | rsl_v | ff_temp_-40_vdd_1.45 #2 | 1.29451 | 1.28269 | -0.01182 | over tolerance |
| trap2 | split | sae_high_t | ff_temp_-40_vdd_1.45 | 2.52215e-07 | 2.52224e-07 | +9.6e-12 | over tolerance |
| trap2 | split | sae_high_t | ff_temp_-40_vdd_1.45 #2 | 2.72218e-07 | 2.72225e-07 | +7.2e-12 | over tolerance |
| trap2 | split | sae_t | ff_temp_-40_vdd_1.45 | 2.5203e-07 | 2.5204e-07 | +9.7e-12 | over tolerance |
| trap2 | split | sae_t | ff_temp_-40_vdd_1.45 #2 | 2.72033e-07 | 2.7204e-07 | +7e-12 | over tolerance |
| trap2 | split | sl_v | ff_temp_-40_vdd_1.45 #2 | 1.24875 | 1.22904 | -0.01971 | over tolerance |
| trap2 | split | sl_v | ff_temp_-40_vdd_1.45 #4 | 1.24874 | 1.22903 | -0.01971 | over tolerance |
| trap2 | split | sl_v | ff_temp_-40_vdd_1.45 #6 | 1.24874 | 1.22903 | -0.01971 | over tolerance |
| trap2 | split | sl_v | ff_temp_-40_vdd_1.45 #8 | 1.24874 | 1.22903 | -0.01971 | over tolerance |
| trap2 | split | sl_v | ff_temp_-40_vdd_1.45 #10 | 1.24874 | 1.22903 | -0.01971 | over tolerance |
| trap2 | split | sl_v | ff_temp_-40_vdd_1.45 #12 | 1.24874 | 1.22903 | -0.01971 | over tolerance |
| trap2 | split | sl_v | ff_temp_-40_vdd_1.45 #14 | 1.24874 | 1.22903 | -0.01971 | over tolerance |
| trap2 | split | sl_v | ff_temp_-40_vdd_1.45 #16 | 1.24887 | 1.22921 | -0.01967 | over tolerance |
| trap2 | split | sl_v | ff_temp_-40_vdd_1.45 #17 | 1.25607 | 1.24198 | -0.01408 | over tolerance |
| trap2 | split | sl_v | ff_temp_-40_vdd_1.45 #19 | 1.24743 | 1.23294 | -0.01449 | over tolerance |
| trap2 | split | sl_v | ff_temp_-40_vdd_1.45 #21 | 1.24743 | 1.23294 | -0.01449 | over tolerance |
| trap2 | split | sl_v | ff_temp_-40_vdd_1.45 #23 | 1.24743 | 1.23294 | -0.01449 | over tolerance |
| trap2 | split | split_mv | ff_temp_-40_vdd_1.45 | 544.193 | 561.422 | +17.23 | over tolerance |
| trap2 | split | sr_v | ff_temp_-40_vdd_1.45 | 1.24908 | 1.22922 | -0.01986 | over tolerance |
| trap2 | split | sr_v | ff_temp_-40_vdd_1.45 #3 | 1.24891 | 1.22906 | -0.01985 | over tolerance |
| trap2 | split | sr_v | ff_temp_-40_vdd_1.45 #5 | 1.24891 | 1.22906 | -0.01985 | over tolerance |
| trap2 | split | sr_v | ff_temp_-40_vdd_1.45 #7 | 1.24891 | 1.22906 | -0.01985 | over tolerance |
| trap2 | split | sr_v | ff_temp_-40_vdd_1.45 #9 | 1.24891 | 1.22906 | -0.01985 | over tolerance |
| trap2 | split | sr_v | ff_temp_-40_vdd_1.45 #11 | 1.24891 | 1.22906 | -0.01985 | over tolerance |
| trap2 | split | sr_v | ff_temp_-40_vdd_1.45 #13 | 1.24891 | 1.22906 | -0.01985 | over tolerance |
| trap2 | split | sr_v | ff_temp_-40_vdd_1.45 #15 | 1.24891 | 1.22905 | -0.01986 | over tolerance |
| trap2 | split | sr_v | ff_temp_-40_vdd_1.45 #18 | 1.24762 | 1.23306 | -0.01456 | over tolerance |
| trap2 | split | sr_v | ff_temp_-40_vdd_1.45 #20 | 1.2476 | 1.23304 | -0.01456 | over tolerance |
| trap2 | split | sr_v | ff_temp_-40_vdd_1.45 #22 | 1.2476 | 1.23304 | -0.01456 | over tolerance |
| trap2 | split | sr_v | ff_temp_-40_vdd_1.45 #24 | 1.2476 | 1.23304 | -0.01456 | over tolerance |
| trap2 | split | wl_high_t | ff_temp_-40_vdd_1.45 | 2.52266e-07 | 2.52274e-07 | +8.7e-12 | over tolerance |
| trap2 | split | wl_high_t | ff_temp_-40_vdd_1.45 #2 | 2.72269e-07 | 2.72275e-07 | +6.4e-12 | over tolerance |
| trap2 | split | rbl_v | ff_temp_85_vdd_1.45 #2 | 1.07054 | 1.05883 | -0.01171 | over tolerance |
| trap2 | split | ready_t | ff_temp_85_vdd_1.45 | 2.40647e-07 | 2.40673e-07 | +2.58e-11 | over tolerance |
| trap2 | split | sae_high_t | ff_temp_85_vdd_1.45 #2 | 2.71913e-07 | 2.71921e-07 | +8e-12 | over tolerance |
| trap2 | split | sae_t | ff_temp_85_vdd_1.45 #2 | 2.71768e-07 | 2.71777e-07 | +9e-12 | over tolerance |
| trap2 | split | split_mv | ff_temp_85_vdd_1.45 | 409.689 | 421.73 | +12.04 | over tolerance |
| trap2 | split | start_t | ff_temp_85_vdd_1.45 | 2.50225e-07 | 2.5022e-07 | -5.4e-12 | over tolerance |
| trap2 | split | wl_high_t | ff_temp_85_vdd_1.45 #2 | 2.72014e-07 | 2.7202e-07 | +6.7e-12 | over tolerance |
| trap2 | split | ready_t | fs_temp_-40_vdd_1.45 | 2.60713e-07 | 2.60726e-07 | +1.32e-11 | over tolerance |
| trap2 | split | ready_t | fs_temp_85_vdd_1.45 | 2.6073e-07 | 2.60724e-07 | -5.9e-12 | over tolerance |
| trap2 | split | sae_high_t | fs_temp_85_vdd_1.45 | 2.72239e-07 | 2.7225e-07 | +1.11e-11 | over tolerance |
| trap2 | split | sae_high_t | fs_temp_85_vdd_1.45 #2 | 2.9224e-07 | 2.92253e-07 | +1.28e-11 | over tolerance |
| trap2 | split | sae_t | fs_temp_85_vdd_1.45 | 2.721e-07 | 2.72111e-07 | +1.1e-11 | over tolerance |
| trap2 | split | sae_t | fs_temp_85_vdd_1.45 #2 | 2.92102e-07 | 2.92114e-07 | +1.28e-11 | over tolerance |
| trap2 | split | start_t | fs_temp_85_vdd_1.45 | 2.70251e-07 | 2.70257e-07 | +5.3e-12 | over tolerance |
| trap2 | split | wl_high_t | fs_temp_85_vdd_1.45 | 2.72443e-07 | 2.72451e-07 | +8.6e-12 | over tolerance |
| trap2 | split | wl_high_t | fs_temp_85_vdd_1.45 #2 | 2.92444e-07 | 2.92454e-07 | +9.7e-12 | over tolerance |
| trap2 | split | ready_t | sf_temp_-40_vdd_1.45 | 2.40726e-07 | 2.40746e-07 | +1.92e-11 | over tolerance |
| trap2 | split | start_t | sf_temp_-40_vdd_1.45 | 2.50344e-07 | 2.5035e-07 | +5.2e-12 | over tolerance |
| trap2 | split | wl_high_t | sf_temp_-40_vdd_1.45 | 2.53079e-07 | 2.53069e-07 | -9.6e-12 | over tolerance |
| trap2 | split | wl_high_t | sf_temp_-40_vdd_1.45 #2 | 2.7308e-07 | 2.7307e-07 | -9.9e-12 | over tolerance |
| trap2 | split | wordline_hold_ps | sf_temp_-40_vdd_1.45 | 57.6 | 49.5 | -8.1 | over tolerance |
| trap2 | split | rbl_v | sf_temp_85_vdd_1.45 | 1.00202 | 0.989731 | -0.01228 | over tolerance |
| trap2 | split | ready_t | sf_temp_85_vdd_1.45 | 2.407e-07 | 2.40714e-07 | +1.41e-11 | over tolerance |
| trap2 | split | rsl_v | sf_temp_85_vdd_1.45 | 1.26905 | 1.25807 | -0.01098 | over tolerance |
| trap2 | split | sae_high_t | sf_temp_85_vdd_1.45 | 2.52287e-07 | 2.52298e-07 | +1.05e-11 | over tolerance |
| trap2 | split | sae_t | sf_temp_85_vdd_1.45 | 2.5211e-07 | 2.52119e-07 | +9.8e-12 | over tolerance |
| trap2 | split | wl_high_t | sf_temp_85_vdd_1.45 | 2.52412e-07 | 2.52418e-07 | +6.8e-12 | over tolerance |
| trap2 | split | ready_t | ss_temp_-40_vdd_1.45 | 2.60814e-07 | 2.60898e-07 | +8.42e-11 | over tolerance |
| trap2 | split | sae_high_t | ss_temp_-40_vdd_1.45 | 2.73182e-07 | 2.73192e-07 | +1.1e-11 | over tolerance |
| trap2 | split | sae_high_t | ss_temp_-40_vdd_1.45 #2 | 2.93185e-07 | 2.93193e-07 | +7.6e-12 | over tolerance |
| trap2 | split | sae_t | ss_temp_-40_vdd_1.45 | 2.72956e-07 | 2.72966e-07 | +1.06e-11 | over tolerance |
| trap2 | split | sae_t | ss_temp_-40_vdd_1.45 #2 | 2.92959e-07 | 2.92966e-07 | +7.3e-12 | over tolerance |
| trap2 | split | start_t | ss_temp_-40_vdd_1.45 | 2.70361e-07 | 2.70369e-07 | +7.7e-12 | over tolerance |
| trap2 | split | wordline_hold_ps | ss_temp_-40_vdd_1.45 | 215 | 202.6 | -12.4 | over tolerance |
| trap2 | split | sae_t | ss_temp_85_vdd_1.45 #2 | 2.92463e-07 | 2.92468e-07 | +5.8e-12 | over tolerance |
| trap2 | split | start_t | ss_temp_85_vdd_1.45 | 2.70308e-07 | 2.70315e-07 | +7e-12 | over tolerance |
| trap2 | split | cal_cycles | tt_temp_-40_vdd_1.45 | 10 | 9 | -1 | over tolerance |
| trap2 | split | code | tt_temp_-40_vdd_1.45 | 8 | 7 | -1 | over tolerance |
| trap2 | split | code0_v | tt_temp_-40_vdd_1.45 | 7.92974e-09 | 1.45 | +1.45 | over tolerance |
| trap2 | split | code1_v | tt_temp_-40_vdd_1.45 | 4.77469e-07 | 1.45 | +1.45 | over tolerance |
| trap2 | split | code2_v | tt_temp_-40_vdd_1.45 | 5.17012e-09 | 1.45 | +1.45 | over tolerance |
| trap2 | split | code3_v | tt_temp_-40_vdd_1.45 | 1.45 | -3.33042e-08 | -1.45 | over tolerance |
| trap2 | split | rbl_v | tt_temp_-40_vdd_1.45 | 0.811293 | 0.948314 | +0.137 | over tolerance |
| trap2 | split | rbl_v | tt_temp_-40_vdd_1.45 #2 | 0.812559 | 0.921026 | +0.1085 | over tolerance |
| trap2 | split | ready_t | tt_temp_-40_vdd_1.45 | 2.60711e-07 | 2.40791e-07 | -1.992e-08 | over tolerance |
| trap2 | split | replica_sense_mv | tt_temp_-40_vdd_1.45 | 240.445 | 162.442 | -78 | over tolerance |
| trap2 | split | replica_split_mv | tt_temp_-40_vdd_1.45 | 651.196 | 524.325 | -126.9 | over tolerance |
| trap2 | split | rsl_v | tt_temp_-40_vdd_1.45 | 1.23542 | 1.31747 | +0.08204 | over tolerance |
| trap2 | split | rsl_v | tt_temp_-40_vdd_1.45 #2 | 1.23533 | 1.30074 | +0.06541 | over tolerance |
| trap2 | split | sae_high_t | tt_temp_-40_vdd_1.45 | 2.72691e-07 | 2.52599e-07 | -2.009e-08 | over tolerance |
| trap2 | split | sae_high_t | tt_temp_-40_vdd_1.45 #2 | 2.92691e-07 | 2.72619e-07 | -2.007e-08 | over tolerance |
| trap2 | split | sae_t | tt_temp_-40_vdd_1.45 | 2.72488e-07 | 2.52393e-07 | -2.009e-08 | over tolerance |
| trap2 | split | sae_t | tt_temp_-40_vdd_1.45 #2 | 2.92487e-07 | 2.72413e-07 | -2.007e-08 | over tolerance |
| trap2 | split | sense_split_mv | tt_temp_-40_vdd_1.45 | 272.651 | 195.247 | -77.4 | over tolerance |
| trap2 | split | split_mv | tt_temp_-40_vdd_1.45 | 632.685 | 524.611 | -108.1 | over tolerance |
| trap2 | split | start_t | tt_temp_-40_vdd_1.45 | 2.70298e-07 | 2.50295e-07 | -2e-08 | over tolerance |
| trap2 | split | wl_high_t | tt_temp_-40_vdd_1.45 | 2.72806e-07 | 2.527e-07 | -2.011e-08 | over tolerance |
| trap2 | split | wl_high_t | tt_temp_-40_vdd_1.45 #2 | 2.92805e-07 | 2.72726e-07 | -2.008e-08 | over tolerance |
| trap2 | split | wordline_hold_ps | tt_temp_-40_vdd_1.45 | 113.7 | 101.2 | -12.5 | over tolerance |
| trap2 | split | ready_t | tt_temp_85_vdd_1.45 | 2.40692e-07 | 2.40715e-07 | +2.21e-11 | over tolerance |
| trap2 | split | wl_high_t | tt_temp_85_vdd_1.45 | 2.52357e-07 | 2.52351e-07 | -5.6e-12 | over tolerance |
| trap2 | split | wl_high_t | tt_temp_85_vdd_1.45 #2 | 2.72356e-07 | 2.72351e-07 | -5.7e-12 | over tolerance |
| trap | split | bitline_split | tt temp=85 vdd=1.45 | 368.321 | 441.634 | +73.31 | over tolerance |
| trap | offset | replica_skew | ff vdd=1.45 sample 1 | 181.311 | 183.582 | +2.271 | over tolerance |
| trap | offset | replica_skew | ff vdd=1.45 sample 10 | 170.544 | 171.79 | +1.245 | over tolerance |
| trap | offset | replica_skew | ff vdd=1.45 sample 11 | 180.286 | 181.311 | +1.025 | over tolerance |
| trap | offset | replica_skew | ff vdd=1.45 sample 12 | 183.142 | 185.193 | +2.051 | over tolerance |
| trap | offset | replica_skew | ff vdd=1.45 sample 13 | 183.435 | 184.607 | +1.172 | over tolerance |
| trap | offset | replica_skew | ff vdd=1.45 sample 14 | 177.795 | 179.773 | +1.978 | over tolerance |
| trap | offset | replica_skew | ff vdd=1.45 sample 15 | 181.531 | 183.435 | +1.904 | over tolerance |
| trap | offset | replica_skew | ff vdd=1.45 sample 16 | 178.162 | 180.212 | +2.051 | over tolerance |
| trap | offset | replica_skew | ff vdd=1.45 sample 17 | 180.798 | 181.897 | +1.099 | over tolerance |
| trap | offset | replica_skew | ff vdd=1.45 sample 18 | 180.579 | 181.604 | +1.025 | over tolerance |
| trap | offset | replica_skew | ff vdd=1.45 sample 19 | 180.652 | 182.043 | +1.392 | over tolerance |
| trap | offset | replica_skew | ff vdd=1.45 sample 2 | 178.308 | 180.432 | +2.124 | over tolerance |
| trap2 | split | bitline_split | ff temp=-40 vdd=1.45 | 544.193 | 561.422 | +17.23 | over tolerance |
| trap2 | split | bitline_split | ff temp=85 vdd=1.45 | 409.689 | 421.73 | +12.04 | over tolerance |
| trap2 | split | bitline_split | tt temp=-40 vdd=1.45 | 632.685 | 524.611 | -108.1 | over tolerance |
| trap2 | macro | precharge_gap | fs | 629 | 640 | +11 | over tolerance |
| trap2 | macro | precharge_gap | ss | 838 | 878 | +40 | over tolerance |
| trap2 | offset | replica_skew | ff vdd=1.45 sample 1 | 181.311 | 183.582 | +2.271 | over tolerance |
| trap2 | offset | replica_skew | ff vdd=1.45 sample 10 | 170.544 | 171.79 | +1.245 | over tolerance |
| trap2 | offset | replica_skew | ff vdd=1.45 sample 11 | 180.286 | 181.311 | +1.025 | over tolerance |
| trap2 | offset | replica_skew | ff vdd=1.45 sample 12 | 183.142 | 185.193 | +2.051 | over tolerance |
| trap2 | offset | replica_skew | ff vdd=1.45 sample 13 | 183.435 | 184.607 | +1.172 | over tolerance |
| trap2 | offset | replica_skew | ff vdd=1.45 sample 14 | 177.795 | 179.773 | +1.978 | over tolerance |
| trap2 | offset | replica_skew | ff vdd=1.45 sample 15 | 181.531 | 183.435 | +1.904 | over tolerance |
| trap2 | offset | replica_skew | ff vdd=1.45 sample 16 | 178.162 | 180.212 | +2.051 | over tolerance |
| trap2 | offset | replica_skew | ff vdd=1.45 sample 17 | 180.798 | 181.897 | +1.099 | over tolerance |
| trap2 | offset | replica_skew | ff vdd=1.45 sample 18 | 180.579 | 181.604 | +1.025 | over tolerance |
| trap2 | offset | replica_skew | ff vdd=1.45 sample 19 | 180.652 | 182.043 | +1.392 | over tolerance |
| trap2 | offset | replica_skew | ff vdd=1.45 sample 2 | 178.308 | 180.432 | +2.124 | over tolerance |
| trap2 | macro | wordline_hold | fs | 204.5 | 199 | -5.5 | over tolerance |
| trap2 | macro | wordline_hold | sf | 57.3 | 47 | -10.3 | over tolerance |
| trap2 | macro | wordline_hold | ss | 214.5 | 201.9 | -12.6 | over tolerance |
| trap | macro | q_t | and 212 more | | | | |
| trap | macro | pre_t | and 96 more | | | | |
| trap | macro | wl_low_t | and 19 more | | | | |
| trap | offset | skew_mv | and 125 more | | | | |
| trap | offset | offset_mv | and 43 more | | | | |
| trap | split | bl_v | and 28 more | | | | |
| trap | split | blb_v | and 28 more | | | | |
| trap | split | sl_v | and 20 more | | | | |
| trap | split | sr_v | and 20 more | | | | |
| trap2 | macro | pre_t | and 149 more | | | | |
| trap2 | macro | q_t | and 1684 more | | | | |
| trap2 | macro | sae_high_t | and 83 more | | | | |
| trap2 | macro | wl_high_t | and 71 more | | | | |
| trap2 | macro | wl_low_t | and 169 more | | | | |
| trap2 | macro | clk_t | and 17 more | | | | |
| trap2 | offset | skew_mv | and 125 more | | | | |
| trap2 | offset | offset_mv | and 43 more | | | | |
| trap2 | split | bl_v | and 52 more | | | | |
| trap2 | split | blb_v | and 52 more | | | | |
| trap2 | split | sl_v | and 68 more | | | | |
| trap2 | split | sr_v | and 60 more | | | | |
| trap | offset | replica_skew | and 125 more | | | | |
| trap2 | offset | replica_skew | and 125 more | | | | |

### Summary

| Setting | Comparisons | Within tolerance | Benches with a disagreement | Verdict |
|---|---|---|---|---|
| trap | 11790 | 10878 | cosim, delay, leak, macro, model_blocks, offset, qcrit, qcrit_ratio, split | disagrees |
| trap2 | 11790 | 8819 | cosim, delay, leak, macro, model_blocks, offset, qcrit, qcrit_ratio, split | disagrees |
