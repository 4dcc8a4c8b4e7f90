# ---------------------------------------------------------------------------
#  line_geometry.toml : measured line geometry in the line check's form
# ---------------------------------------------------------------------------
# Written for the model line's tests in the form that layout/line_check.py
# writes to build/line/geometry.toml. The figures are those of the client
# design of designs/lo24.toml as drawn, with strip B one grid wider.
gds    = "build/gds/swvco_core.gds"
design = "designs/lo24.toml"

[line]
cells        = 13
pitch_um     = 24.1
width_um     = 8.0025
width_a_um   = 8.0
width_b_um   = 8.005
spacing_um   = 49.0
length_um    = 313.3
open_stub_um = 4.0
shunt        = true

[shield]
bar_width_um  = 1.0
bar_pitch_um  = 2.0
bars          = 104
bars_per_cell = [8, 8, 8, 8, 8, 8, 8, 8, 8, 8, 8, 8, 8]

[taps]
la_x_um = [62.46, 86.56, 110.66, 134.76, 158.86, 182.96, 207.06, 231.16, 255.26, 279.36, 303.46, 327.56, 351.66]
lb_x_um = [62.46, 86.56, 110.66, 134.76, 158.86, 182.96, 207.06, 231.16, 255.26, 279.36, 303.46, 327.56, 351.66]
