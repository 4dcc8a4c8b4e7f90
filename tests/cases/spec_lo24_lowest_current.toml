# ---------------------------------------------------------------------------
#  spec_lo24_lowest_current.toml : 24 GHz LO on the lowest current budget
# ---------------------------------------------------------------------------
name = "lo24_lowest_current"
kit  = "ihp-sg13g2"

# band held at the typical process, with room for the line model and MIM spread
[band]
low_ghz    = 24.00
high_ghz   = 24.25
margin_pct = 3.0

# The range is aimed at 8 to 10 % at the weakest corner. At 10 % over the
# 1.2 V of vctrl, Kvco is about 2 GHz/V, and a wider range gives more Kvco,
# through which the control line's noise adds phase noise.
[tuning]
min_pct         = 6.0
target_low_pct  = 8.0
target_high_pct = 10.0

# Core current at the highest corner, with the bias cell's spread and the
# mirror's, stays within the budget; start-up is judged at the lowest.
[current]
core_max_ma   = 1.5
budget_ma     = 1.35
tail_min_ma   = 0.8
tail_max_ma   = 0.95
bias_low_pct  = -26.0
bias_high_pct = 26.0
mirror_pct    = 8.0

# first buffer stage, per side
[load]
buffer_ff = 10.0

[supply]
vdd  = 1.2
low  = 1.08
high = 1.32

[startup]
loop_gain = 1.5
