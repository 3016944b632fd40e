cd . && python3 tools/cpu_time.py benches/x.py
