# ------------------------------------------------------------------
# sequence.toml: comparator inputs by period and the levels expected
# ------------------------------------------------------------------
# INP is VTH plus `input` from a quarter into the period until a quarter into the next, so it is steady when
# p2 ends. SPK and R are read late in each p1 (p1_at) and late in each p2 (p2_at), in periods of the clock.
# RSTH is high over each window of `rsth`, in periods.

input = [-1e-3, 1e-3, -1e-3, -1e-3, 1e-3, -1e-3, 1e-3, 1e-3, 1e-3, -1e-3]
rsth  = [[0.0, 0.999], [8.6, 9.7]]
p1_at = 0.40
p2_at = 0.90

# levels expected in each period, 1 for VDD and 0 for VSS
spk_p1 = [0, 0, 1, 0, 0, 1, 0, 1, 1, 0]
spk_p2 = [0, 0, 1, 0, 0, 1, 0, 1, 0, 0]
r_p1   = [1, 0, 1, 0, 0, 1, 0, 1, 1, 1]
r_p2   = [1, 0, 0, 0, 0, 0, 0, 0, 1, 0]
