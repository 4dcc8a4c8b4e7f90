# ---------------------------------------------------------------------------
#  size_shunt.toml : client design with TopMetal1 under the line
# ---------------------------------------------------------------------------
# The 15-cell client design of commit 7248234, without its [sizing] table and with
# TopMetal1 under both conductors, stitched to TopMetal2 by TopVia2.

name   = "size_shunt"
kit    = "ihp-sg13g2"
origin = "test case of the tank loss levers"

[line]
cells      = 15
pitch_um   = 21.55
width_um   = 7.0
spacing_um = 40.0
shunt      = true

[shield]
bar_width_um = 1.0
bar_pitch_um = 2.0
row_gap_um   = 8.0

[varactor]
fingers         = 6
finger_width_um = 1.0
length_um       = 0.13

[load]
fixed_ff  = 8.88
buffer_ff = 10.0

[pair]
fingers         = 16
finger_width_um = 1.0
length_um       = 0.13

# tail_ma is the drawn NMOS ratio times stage_ua, not the tail that the
# mirror settles to.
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
