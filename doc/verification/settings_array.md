## Settings against gear

This comparison was written by `scripts/compare_settings.py`; run it again rather than edit it.
The strict setting gear was read from `/work/cmp/gear/cmp_out/array`, and trap from `/work/cmp/trap/cmp_out/array`, trap2 from `/work/cmp/trap2/cmp_out/array`.
A figure is a line `name = number` of a run's log, and a row value is a line of the output's `spec/values.csv`.
Each line below gives the point with the largest difference and every setting's value there.
A setting agrees when every figure and row value is within its tolerance, is present in both outputs, and every row passes or fails as it does with the strict setting.

### Figures

| Bench | Figure | Where | gear (strict) | trap | trap2 | Largest difference | Tolerance | Verdict |
|---|---|---|---|---|---|---|---|---|
| qcrit | qcrit_fc | sf_temp_85_vdd_1.45 (worst of 5 at ff, fs, sf, ss, tt) | 53.793 | 53.7852 | 53.7852 | trap -0.007812; trap2 -0.007812 | ±0.015625 fC (4 steps of a bisection over 256 fC, 256/2^16 fC each) | agree |
| qcrit | qcrit_q0_fc | sf_temp_85_vdd_1.45 (worst of 5 at ff, fs, sf, ss, tt) | 115.527 | 115.551 | 115.551 | trap +0.02344; trap2 +0.02344 | ±0.015625 fC (4 steps of a bisection over 256 fC, 256/2^16 fC each) | DISAGREE: trap 2 of 5, over tolerance; trap2 2 of 5, over tolerance |
| qcrit | qcrit_q1_fc | fs_temp_85_vdd_1.45 (worst of 5 at ff, fs, sf, ss, tt) | 46.9258 | 46.918 | 46.918 | trap -0.007812; trap2 -0.007812 | ±0.015625 fC (4 steps of a bisection over 256 fC, 256/2^16 fC each) | agree |
| qcrit | qcrit_qb0_fc | sf_temp_85_vdd_1.45 (worst of 5 at ff, fs, sf, ss, tt) | 115.348 | 115.379 | 115.379 | trap +0.03125; trap2 +0.03125 | ±0.015625 fC (4 steps of a bisection over 256 fC, 256/2^16 fC each) | DISAGREE: trap 3 of 5, over tolerance; trap2 3 of 5, over tolerance |
| qcrit | qcrit_qb1_fc | sf_temp_85_vdd_1.45 (worst of 5 at ff, fs, sf, ss, tt) | 53.793 | 53.7852 | 53.7852 | trap -0.007812; trap2 -0.007812 | ±0.015625 fC (4 steps of a bisection over 256 fC, 256/2^16 fC each) | agree |

### Rows

| Bench | Row | Where | gear (strict) | trap | trap2 | Largest difference | Tolerance | Verdict |
|---|---|---|---|---|---|---|---|---|
| qcrit | qcrit_drawn | sf temp=85 vdd=1.45 (worst of 5 at ff, fs, sf, ss, tt) | 53.793 | 53.7852 | 53.7852 | trap -0.007812; trap2 -0.007812 | ±0.015625 fC (4 steps of a bisection over 256 fC, 256/2^16 fC each) | agree |

### Row verdicts

| Row | gear (strict) | trap | trap2 | Verdict |
|---|---|---|---|---|
| qcrit_drawn | pass | pass | pass | agree |

### Disagreements

| Setting | Bench | Figure | Where | gear | Setting's value | Difference | Reason |
|---|---|---|---|---|---|---|---|
| trap | qcrit | qcrit_qb0_fc | fs_temp_85_vdd_1.45 | 93.4961 | 93.5195 | +0.02344 | over tolerance |
| trap | qcrit | qcrit_q0_fc | sf_temp_85_vdd_1.45 | 115.527 | 115.551 | +0.02344 | over tolerance |
| trap | qcrit | qcrit_qb0_fc | sf_temp_85_vdd_1.45 | 115.348 | 115.379 | +0.03125 | over tolerance |
| trap | qcrit | qcrit_q0_fc | tt_temp_85_vdd_1.45 | 104.293 | 104.316 | +0.02344 | over tolerance |
| trap | qcrit | qcrit_qb0_fc | tt_temp_85_vdd_1.45 | 104.082 | 104.105 | +0.02344 | over tolerance |
| trap2 | qcrit | qcrit_qb0_fc | fs_temp_85_vdd_1.45 | 93.4961 | 93.5195 | +0.02344 | over tolerance |
| trap2 | qcrit | qcrit_q0_fc | sf_temp_85_vdd_1.45 | 115.527 | 115.551 | +0.02344 | over tolerance |
| trap2 | qcrit | qcrit_qb0_fc | sf_temp_85_vdd_1.45 | 115.348 | 115.379 | +0.03125 | over tolerance |
| trap2 | qcrit | qcrit_q0_fc | tt_temp_85_vdd_1.45 | 104.293 | 104.316 | +0.02344 | over tolerance |
| trap2 | qcrit | qcrit_qb0_fc | tt_temp_85_vdd_1.45 | 104.082 | 104.105 | +0.02344 | over tolerance |

### Summary

| Setting | Comparisons | Within tolerance | Benches with a disagreement | Verdict |
|---|---|---|---|---|
| trap | 31 | 26 | qcrit | disagrees |
| trap2 | 31 | 26 | qcrit | disagrees |
