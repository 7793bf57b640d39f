"""Master frequency over the whole chain's centre at tt, by code."""

# python3 scripts/master_kappa.py --jobs 5 on the circuit of commit a6d3756 (extracted core)
KAPPA_TT = {0: 0.8765, 8: 0.9074, 15: 0.9386}
