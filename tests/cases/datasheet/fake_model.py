#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# fake_model.py  stand-in for the model binary in tool tests
# ------------------------------------------------------------------------------
# Settles only when given at least 400 simulated us.
import sys

args = dict(a[1:].split("=", 1) for a in sys.argv[1:] if "=" in a)
if float(args["tend_us"]) < 400:
    print("%Fatal: jab_model_bench.sv:150: bench: Vout not settled within 0.1% over the last 2 us")
    sys.exit(1)
print("model_drift_pct = 0.0100")
print(f"model_vout_v = {0.5 + int(args['grp']) * 0.25:.5f}")
print("model_vp_v = 0.90000")
print("model_pload_uw = 3.1623")
