cd . && bash -c 'python3 scripts/model_bench.py'
