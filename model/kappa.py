"""Master frequency over the whole chain's centre at tt, by code."""

# python3 scripts/master_kappa.py --jobs 5 on the worktree state of 2026-12-25 (extracted core)
KAPPA_TT = {0: 0.8765, 8: 0.9074, 15: 0.9386}
