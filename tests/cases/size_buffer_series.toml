# ---------------------------------------------------------------------------
#  size_buffer_series.toml : client design with a buffer load in series
# ---------------------------------------------------------------------------
# The client design, designs/lo24.toml, without its [sizing] table and with
# a 4 fF buffer load, below the smallest cap_cmim. Each side is two caps
# of 8 fF in series, whose shared bottom plate is the middle node.

name   = "size_buffer_series"
kit    = "ihp-sg13g2"
origin = "test case of the size range"

[line]
cells      = 16
pitch_um   = 20.2
width_um   = 8.0
spacing_um = 40.0

[shield]
bar_width_um = 1.0
bar_pitch_um = 2.0
row_gap_um   = 8.0

[varactor]
fingers         = 6
finger_width_um = 1.0
length_um       = 0.13

[load]
fixed_ff  = 7.96
buffer_ff = 4.0

[pair]
fingers         = 16
finger_width_um = 1.0
length_um       = 0.13

[mirror]
reference_ua         = 2.0
stage_ua             = 60.0
pmos_finger_width_um = 0.5
pmos_length_um       = 0.13
pmos_input_fingers   = 2
pmos_output_fingers  = 60
nmos_finger_width_um = 3.0
nmos_length_um       = 0.25
nmos_input_fingers   = 2
tail_ma              = 1.44
nmos_tail_fingers    = 48

[bypass]
count   = 6
side_um = 14.0
