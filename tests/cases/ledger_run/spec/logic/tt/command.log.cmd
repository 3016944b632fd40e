cd . && python3 benches/logic.py
