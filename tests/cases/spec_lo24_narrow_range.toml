# ---------------------------------------------------------------------------
#  spec_lo24_narrow_range.toml : 24 GHz LO with the narrowest tuning range
# ---------------------------------------------------------------------------
name = "lo24_narrow_range"
kit  = "ihp-sg13g2"

# band held at the typical process, with room for the line model and MIM spread
[band]
low_ghz    = 24.00
high_ghz   = 24.25
margin_pct = 3.0

# The narrowest window of the tool's range, 6 to 7 % at the weakest
# corner, for the least Kvco.
[tuning]
min_pct         = 6.0
target_low_pct  = 6.0
target_high_pct = 7.0

# Core current at the highest corner, with the bias cell's spread and the
# mirror's, stays within the budget; start-up is judged at the lowest.
[current]
core_max_ma   = 3.0
budget_ma     = 2.7
tail_min_ma   = 1.25
tail_max_ma   = 2.0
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
