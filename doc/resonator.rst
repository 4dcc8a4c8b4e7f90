Resonator
=========

1 Line
------

The resonator is a shorted differential coplanar stripline on TopMetal2 over floating Metal1 shield bars. It is loaded at every cell by one ``sg13_lv_nmos`` varactor per conductor, simulated in the kit's RF form, and driven at its open end by the cross-coupled pair. The present design (``designs/lo24.toml``) has 13 cells of 24.1 um, with strips 8 um wide and 49 um apart and TopMetal1 under each strip.

No field solver is installed, so the per-unit-length values come from a closed form in ``imptune/line.py``. Every line report and model line prints its assumption:

   Line L, C, R and G are closed-form estimates: quasi-static conformal mapping of a coplanar stripline in the oxide stack with published corrections for the strip thickness and for the field between the half spaces, skin-effect conductor loss, and an ideal floating shield that removes substrate loss. The unit tests compare the closed form with a finite-difference solve of the cross-section. No field solver was run for these figures.

The thin-strip map is corrected in two places. The thickness of TopMetal2 follows Gupta, Garg, Bahl and Bhartia, *Microstrip Lines and Slotlines*, chapter on coplanar lines (coplanar strips, effect of conductor thickness). Each strip is widened and the gap narrowed by delta = 1.25 t / pi (1 + ln(4 pi W / t)), and the map is taken on the new widths. Adding the upper and lower half spaces misses the field that leaves the top of the strips and curls round the outer edges down to the shield. That part is the exact capacitance of two thin strips over a ground plane in vacuum less the two half-space maps, weighted by the oxide permittivity. The two-strip capacitance comes from the static odd-mode impedance of Kirschning and Jansen, *Accurate Wide-Range Design Equations for the Frequency-Dependent Characteristic of Parallel Coupled Microstrip Lines*, which rests on the single-strip impedance of Hammerstad and Jensen, *Accurate Models for Microstrip Computer-Aided Design*. No constant was fitted. The kit gives no loss tangent for the oxide, so G is zero.

The closed form is held to a finite-difference Laplace solve of the cross-section, written with numpy and scipy and used by the tests only. The solve agrees with the exact zero-thickness result within 0.06 %. Doubling its box moves C by at most 1e-5, and a finer grid by 1.5e-4. The table below gives the closed form against the solve for TopMetal2 alone, from ``python3 -m pytest -q tests/test_line_solve.py``. The limit is 3 %, and the four ratios outside it stay in the suite as listed misses.

.. list-table:: Closed form against the cross-section solve, per unit length
   :header-rows: 1

   * - W / S (um)
     - Quantity
     - Closed form
     - Solve
     - Ratio
   * - 6 / 30
     - C0 (pF/m)
     - 10.94
     - 10.67
     - 1.025
   * - 6 / 30
     - C (pF/m)
     - 45.08
     - 44.51
     - 1.013
   * - 6 / 30
     - External L (nH/mm)
     - 1.017
     - 1.043
     - 0.976
   * - 10 / 30
     - C0 (pF/m)
     - 12.18
     - 11.82
     - 1.031 (miss)
   * - 10 / 30
     - C (pF/m)
     - 53.86
     - 52.84
     - 1.019
   * - 10 / 30
     - External L (nH/mm)
     - 0.9135
     - 0.9416
     - 0.970
   * - 6 / 20
     - C0 (pF/m)
     - 12.68
     - 12.24
     - 1.036 (miss)
   * - 6 / 20
     - C (pF/m)
     - 49.74
     - 46.88
     - 1.061 (miss)
   * - 6 / 20
     - External L (nH/mm)
     - 0.8775
     - 0.909
     - 0.965 (miss)

C0 is the capacitance with every dielectric replaced by vacuum. Before the correction the closed form gave C0 = 9.66 pF/m, C = 37.9 pF/m, an external L of 1.152 nH/mm and Z0 = 178.5 ohm at 6 / 30 um. The closed form reads high at small gaps. Solves at W / S = 6 / 6 um gave ratios of 1.31 for C0 and 1.46 for C, and at 6 / 10 um 1.09 and 1.18, with the same solver outside the test suite. The design range therefore keeps S between 20 and 40 um. The present 8 / 40 um lies between the solved geometries, and no solve was run at it.

The table below gives the unloaded line of the first cut (W = 6 um, S = 30 um) at 24 GHz after the correction, printed by ``python3 -m imptune.cli line DESIGN --pair-ff 46.7`` on ``designs/lo24.toml`` of commit 5dc089e. The correction raises the predicted band of that design by about 6 %. The line report of the present design was not run for this note.

.. list-table:: Unloaded line of the first cut at 24 GHz, differential
   :header-rows: 1

   * - Z0
     - eps_eff
     - L
     - C
     - R (loop)
     - Q
   * - 154.4 ohm
     - 4.123
     - 1.0732 nH/mm
     - 45.08 fF/mm
     - 9.173 ohm/mm
     - 17.7

2 Loaded line and tuning
------------------------

The loaded line is a cascade of N cells, each a line section of one pitch with the varactors, the fixed cap_cmim load and the wiring of its tap at the open-end side. The resonance solves Y_line + Y_end = 0 at the open end, where the pair and the 10 fF buffer load sit. The varactor enters with its large-signal C and its RF-form Q from the committed varactor table (*Varactor*, section 2). The equation step of the sizing tool takes the wiring per tap and the routing loss from the extraction of a reference cell, and the sizing note compares its predicted tuning ends with the tune runs.

The figures of sections 2 and 3 belong to the design of commit c776b9d, which carries six varactor fingers of 1 um at L = 0.13 um per conductor per cell, 7.96 fF of fixed loading per tap on 16 cells of 20.2 um, and a pair of 16 fingers of 1 um at L = 0.13 um, with 48 tail fingers, in a ``swvco_core`` of 399.66 x 128 um. The present design (*Sizing*, section 6) has 15 cells of 21.55 um with W = 7 um and 8.88 fF of fixed loading, and the same varactor, pair and tail. Its binding rows are in *Sizing*, section 6. ``make openend`` and the loss split of this note were not rerun on it.

The table below gives the tuning figures of the extracted core on the model line. The rows come from the tune testbench of ``signoff run signoff/swvco.toml`` at commit c776b9d, as the worst over the seven corners.

.. list-table:: Tuning on the extracted core, worst corner
   :header-rows: 1

   * - Row
     - Figure
     - Corner
     - Limit
   * - tuning_range
     - 9.40 %
     - tt_hot
     - 6 % or more
   * - band_low (fmin)
     - 23.133 GHz (23.041 to 23.133 over the corners)
     - tt_hot
     - 24.00 GHz or less
   * - band_high (fmax)
     - 25.391 GHz (25.391 to 25.416 over the corners)
     - tt_cold
     - 24.25 GHz or more
   * - swing
     - 1.058 Vpp
     - ss_cold
     - 0.6 Vpp or more
   * - core_current
     - 2.055 mA
     - ff_hot
     - 3 mA or less

At the worst corners 24.00 GHz lies 3.7 % above fmin and 24.25 GHz lies 4.5 % below fmax, so the 3 % band margin of each side holds. In the same run the peak varactor oxide voltage is 1.46 to 1.54 V over the corners (1.56 V in the mismatch samples), above the 1.5 V goal at the tt and ff corners, and the peak drain-source voltage of the pair is 1.12 to 1.14 V.

3 Start-up margin
-----------------

``make openend`` injects a differential AC current at ``la[0]`` and ``lb[0]`` of the extracted core on the model line. It reports the real part G of the admittance at the resonance, the lowest frequency of the sweep where the imaginary part rises through zero, and steps ``vctrl`` from 0 to 1.2 V in 0.1 V steps at four corners. The loss G_loss is measured in the same deck with the reference off, where the tail carries no current and the pair adds no conductance. The loop gain is (G_loss - G) / G_loss, so a negative G gives a loop gain above 1 and the core can start.

The table below gives the worst point of each corner for the present design, from ``make openend`` on the merged netlist of the signoff run of commit c776b9d.

.. list-table:: Worst open-end point of each corner, present design
   :header-rows: 1

   * - Corner
     - vctrl (V)
     - G (mS)
     - Loop gain
   * - tt, 27 C, 1.2 V
     - 0
     - -0.811
     - 1.51
   * - ss, 85 C, 1.08 V
     - 0
     - -0.374
     - 1.24
   * - ss, -40 C, 1.08 V
     - 0.4
     - -0.384
     - 1.23
   * - ff, 85 C, 1.08 V
     - 0
     - -0.688
     - 1.43

The search's open-end sweeps of this design (trial 35 of ``make size`` at commit 53b5eae), with the reference at 0.74 of its value, the low corner of the bias cell's planning spread, gave a least loop gain of 1.04. At ss, -40 C and 1.08 V the start-up testbench with that reference has not started at 21 ns (*Design review*, section 9, C1). The loop gain of 1.5 that the specification file asks for at the lowest tail is therefore not reached, and the nominal reference already falls short of it at both ss corners (*Sizing*, section 6).

The ``startup`` row of the same signoff run is met at every corner and supply, with start times of 3.68 to 16.20 ns and the worst at ss_cold and 1.08 V against the 20 ns limit. These start times are measured from the start of a 1 ns supply ramp from 0 V, with the ideal 2 uA reference ramped with the supply, and hold for that ramp only.

4 First cut
-----------

The first cut (``designs/lo24.toml`` of commit 5dc089e) had 16 cells of 15 um with W = 6 um and S = 30 um, four varactor fingers of 1 um at L = 0.25 um, 20 fF of fixed loading per tap, a pair of 16 fingers and a 1.25 mA tail. It was chosen on the plain device form and the uncorrected line. Drawn with the present templates and simulated in the RF form on the corrected line, it does not start over most of its range, which is why the core was re-sized.

The table below gives the worst point of each corner of the first cut, from ``python3 -m imptune.cli openend DESIGN --netlist NETLIST`` with the first cut's design file and its merged netlist.

.. list-table:: Worst open-end point of each corner, first cut
   :header-rows: 1

   * - Corner
     - vctrl (V)
     - G (mS)
     - Loop gain
   * - tt, 27 C, 1.2 V
     - 0.7
     - +1.605
     - 0.56
   * - ss, 85 C, 1.08 V
     - 0.5
     - +1.769
     - 0.50
   * - ss, -40 C, 1.08 V
     - 0.5
     - +1.723
     - 0.54
   * - ff, 85 C, 1.08 V
     - 0.6
     - +1.760
     - 0.52

At tt the first cut starts only above ``vctrl`` = 0.9 V, where G is -0.07 to -0.10 mS and the loop gain 1.04 to 1.05. Its small-signal resonance runs from 22.90 GHz at ``vctrl`` = 0 to 26.07 GHz at 1.2 V. The whole signoff run of commit bedf9e7 on the first cut agrees. The tune testbench did not settle at any corner, with the core dead at ``vctrl`` = 0 and vdd/2, and the start-up testbench ran to the 22 ns window end at all 21 points.

The earlier figures of this note for the first cut, taken in the plain form on the uncorrected line with ``make preview``, ``make preview-extracted`` and ``make openend``, no longer apply and were removed.

5 Second calculations
---------------------

Each figure of the model and of the benches is compared once with an independent calculation in the unit tests. The table below lists the pairs.

.. list-table:: Second calculations
   :header-rows: 1

   * - Figure
     - Compared with
     - Agreement
     - Test
   * - C and Z0 of the line
     - Two-wire line with a wire radius of W/4 (Pozar, *Microwave Engineering*, section 2.1)
     - 0.2 %
     - ``tests/test_line.py``
   * - C0, C and external L of the line
     - Finite-difference solve of the cross-section (section 1)
     - 3 %, with four listed misses
     - ``tests/test_line_solve.py``
   * - R at low frequency
     - 2 x 0.011 ohm/sq / W
     - exact
     - ``tests/test_line.py``
   * - R at 24 GHz
     - Skin depth of 0.590 um with even current
     - 1.35 times, from current crowding at the facing edges
     - ``tests/test_line.py``
   * - Cascade resonance
     - Quarter-wave closed form on a lightly loaded line
     - 0.5 %
     - ``tests/test_loaded.py``
   * - Model line
     - ngspice AC run of the generated model line with 30 fF per tap and 10 fF at the open end
     - limit 1 %. No figure for the present design was taken for this note.
     - ``tests/test_model_line.py``
   * - FoM
     - The E-band reference design (72 GHz, -112.2 dBc/Hz at 10 MHz, 19.2 mW)
     - -176.51 against -176.5 dBc/Hz
     - ``tests/test_fom.py``
   * - Open-end conductance
     - A parallel RLC of 2 kohm and 100 fF at 24 GHz with a negative conductance that follows the reference, and the same tank with a series branch at 13 GHz, whose falling zero must be passed over
     - 24.00 GHz, -0.300 and +0.200 mS and 100 fF within 1 %, and the rising zero near 32.8 GHz within 0.2 % in frequency and 1 % in conductance
     - ``tests/test_openend.py``
   * - Loop gain
     - The same stand-in tank, whose loop gain is set by its negative conductance
     - 1.60 and 0.60 within 1 %
     - ``tests/test_openend.py``
   * - Frequency from waveforms
     - Synthetic sines of known frequency and envelope
     - 1e-5
     - ``tests/test_waveform.py``
   * - Preview frequency and differential swing
     - A 1 mA sine at 23.7 GHz into a parallel RLC of 500 ohm resonant at that frequency, as a stand-in core in the preview deck
     - within 1e-4 in frequency and 0.5 % in swing
     - ``tests/test_preview.py``
   * - Tune frequency
     - Open-end resonance of a stand-in tank of 2 kohm and 150 fF at 24 GHz with a tanh-limited negative conductance of 1 mS
     - within 0.5 % at all three tuning points
     - ``tests/test_bench_stand_in.py``
   * - Start time
     - Exponential growth at (G_neg - G_loss) / 2C from the noise level, on the same stand-in tank
     - 7.59 ns against 6.03 ns, limit a factor of 1.5
     - ``tests/test_bench_stand_in.py``
   * - Merged-finger netlist
     - Magic's whole rc netlist on the open-end bench, first cut at tt
     - resonance within 0.005 % and conductance within 0.004 mS, against limits of 2 % and 5 % of the loss
     - ``tests/test_reduced_netlist.py``
   * - Varactor RF-form Q
     - Hand estimate from the gate resistance and Rch/12 (*Varactor*, section 7)
     - ratio 1.02 at L = 0.25 um and 0.99 at L = 0.13 um, limit 0.9 to 1.1
     - ``tests/test_varactor.py``
   * - Shield-bar count of the line check
     - The bars that ``tests/line_fixture.py`` draws into a three-cell line and counts as it draws them
     - exact, 24 of 24
     - ``tests/test_line_check.py``
   * - Model line from the measured geometry
     - The model line from the design file, element by element
     - within 0.02 % for strip B one grid wider (``tests/cases/line_geometry.toml``), equal on the built client core
     - ``tests/test_model_line.py``

6 Line check
------------

The line cannot be extracted as a device, so LVS of ``swvco_core`` ties every tap to ``vdd`` and sees nothing of the line itself. The line check ``layout/line_check.py`` stands in for that extraction. It reads the GDS of ``swvco_core`` with KLayout's Python module, takes the layer numbers from the kit's layer table, and compares what was drawn with the design file. It runs from ``make test`` before ``signoff run``, and ``make line-check`` runs it alone.

The check measures the following on the drawing:

* the width of each strip, the gap and the far-end short, from the edges of TopMetal2 between the open end and the short, which must form two straight bands;
* the position of every tap, from its TopVia1 stack under the strip, with the TopMetal1 pad and the TopVia2 that join it to the strip, and the cell pitch and length from those positions;
* whether TopMetal1 runs under the whole of both strips, against the design's ``line.shunt``;
* the Metal1 shield bars between each pair of taps, which must each be one rectangle from the outer edge of strip A to the outer edge of strip B, with their width and pitch.

It then cuts the far-end short away and traces every metal and via layer from Metal1 to TopMetal2. Strip A with every ``la`` label, strip B with every ``lb`` label, ``vdd`` and each shield bar must be separate nets. Contacts, poly and the MIM are left out of the trace, so the devices and capacitors do not join nets.

A figure that differs from the design file by more than one manufacturing grid (5 nm) fails, as does a missing bar, a bar cut in the gap or joined to other metal, a tap off its cell position or on the wrong strip, and an input that cannot be read. The expected bar count follows the drawing rule of the layout template, which fills each cell at the bar pitch with the row gap left clear around the tap. Where a cell holds one bar only, no pitch can be measured and the design's is written, and the report says so. The measured geometry goes to ``build/line/geometry.toml``, and ``imptune model-line`` builds the model line from it, so every bench simulates the line that was drawn.

The table below gives the report of ``make line-check`` on the client core, built from ``designs/lo24.toml`` with the check as committed beside this section.

.. list-table:: Line check of the client core
   :header-rows: 1

   * - Figure
     - Measured
     - Design
   * - Strip width A and B
     - 8.000 and 8.000 um
     - 8 um
   * - Gap
     - 49.000 um
     - 49 um
   * - Cell pitch (mean tap step)
     - 24.1000 um
     - 24.1 um
   * - Length, first tap to the short
     - 313.300 um
     - 313.3 um
   * - Taps
     - 13 under each strip, largest offset 0 nm
     - 13 cells
   * - TopMetal1 shunt
     - under both strips
     - shunt
   * - Shield bars
     - 104, 8 in each of 13 cells, 1.000 um wide at 2.000 um pitch
     - 8 a cell, 1 um at 2 um
   * - Nets with the short cut away
     - strip A with 13 ``la`` taps, strip B with 13 ``lb`` taps, ``vdd`` and 104 bars apart
     - separate

The check was also run outside CI on the cores of eight size cases (``size_wide_gap``, ``size_smallest``, ``size_largest``, ``size_buffer_series``, ``size_big_mirror``, ``size_long_line``, ``size_wide_tight`` and ``size_short_varactor``), drawn in their own build folders, and passed on each. None of them draws the TopMetal1 shunt. ``size_smallest`` and ``size_wide_tight`` hold one bar a cell, and ``size_wide_tight`` puts the ``vdd`` pin of ``swvco_core`` on the short, where it is cut away with the short.

The ``deleted_shield_bar_row`` fault removes the bars of the middle cell in the layout template. DRC, LVS and extraction cannot see it, and the line check fails with ``missing shield bars: cell 6 has 0 of 8``.

7 Metal corners
---------------

The model line carries a metal corner besides its typical form. The *SG13G2 Process Specification* gives a range for the sheet resistance of every metal (section 2.13, *Resistances, Line Width Deltas, Temperature Coefficients*) and for the permittivity of the oxide and the nitride (section 1.1, figure 1.1.1). It gives the thickness of every metal and every dielectric as a target only (section 2.16, *Layer Thickness Values*), so the thicknesses stay typical at both corners. The slow line takes the most resistive metal and the highest permittivity, which gives the most loss and the lowest frequency, and the fast line the opposite. The table below gives the values.

.. list-table:: Stack of the model line at its metal corners
   :header-rows: 1

   * - Figure
     - Slow
     - Typical
     - Fast
     - Source
   * - TopMetal2 sheet resistance (mohm)
     - 14.5
     - 11
     - 7.5
     - section 2.13, RSTM2
   * - TopMetal1 sheet resistance (mohm)
     - 21
     - 18
     - 15
     - section 2.13, RSTM1
   * - Oxide permittivity
     - 4.2
     - 4.1
     - 4.0
     - section 1.1, figure 1.1.1
   * - Nitride permittivity
     - 6.7
     - 6.6
     - 6.5
     - section 1.1, figure 1.1.1
   * - TopMetal2 and TopMetal1 thickness, TopMetal1 to TopMetal2, Metal1 to TopMetal2, passivation
     - typical
     - 3.0, 2.0, 2.8, 9.73 and 3.0 um
     - typical
     - section 2.16 gives no range

At 24 GHz and for the client line (W = 8 um, S = 49 um with the TopMetal1 shunt) the slow corner raises R by 13.6 % and C by 2.3 %, and the fast corner lowers them by 15 % and 2.3 %. L moves by 0.4 %, through the internal inductance. The figures come from ``imptune.line.line`` at each corner.

Two limits of these corners are known. The parasitic capacitance table of the same document (section 2.17) gives 10 to 16 aF/um2 between TopMetal2 and TopMetal1 and 31 to 43 aF/um2 from Metal1 to the substrate, which points to a dielectric spread larger than the permittivity alone, but no thickness range is stated, so none is taken. The typical stack of the model is that of the kit's interconnect technology file, which puts Metal1 9.73 um under TopMetal2 and the nitride on top of the strip, where the process specification's thicknesses sum to 9.77 um and put 1.5 um of oxide between the strip and the nitride.

The tune and start-up testbenches were run on the extracted client core with the model line at each metal corner, as two signoff runs of ``make metal-corners`` on the working tree after commit 3e3368d. Each run holds every row of the specification at the seven corners of the limits with that line, and adds the MIM corner that moves the band the same way (cap_wcs with the slow line, cap_bcs with the fast line) at tt and -40, 27 and 85 C, where the band rows are held as rows of the variant. Every row that was measured was met in both runs. The table below gives the band at each point, with the margin left below 24.00 GHz and above 24.25 GHz.

.. list-table:: Band of the client core at the line's metal corners
   :header-rows: 1

   * - Line
     - MIM
     - Temperature (C)
     - fmin (GHz)
     - fmax (GHz)
     - Margin below 24.00 GHz
     - Margin above 24.25 GHz
   * - slow
     - typical
     - -40 / 27 / 85
     - 22.401 / 22.489 / 22.530
     - 25.609 / 25.642 / 25.646
     - 6.66 / 6.29 / 6.13 %
     - 5.61 / 5.74 / 5.76 %
   * - slow
     - cap_wcs
     - -40 / 27 / 85
     - 22.369 / 22.457 / 22.497
     - 25.561 / 25.594 / 25.598
     - 6.80 / 6.43 / 6.26 %
     - 5.41 / 5.54 / 5.56 %
   * - fast
     - typical
     - -40 / 27 / 85
     - 22.559 / 22.630 / 22.663
     - 25.706 / 25.737 / 25.742
     - 6.00 / 5.71 / 5.57 %
     - 6.00 / 6.13 / 6.15 %
   * - fast
     - cap_bcs
     - -40 / 27 / 85
     - 22.591 / 22.662 / 22.696
     - 25.755 / 25.786 / 25.791
     - 5.87 / 5.58 / 5.43 %
     - 6.21 / 6.33 / 6.36 %

The least margin is 5.41 % above the band (slow line, cap_wcs, -40 C), against 5.61 % with the slow line alone. With the slow line the least swing was 1.085 Vpp (ss, -40 C), the slowest start 12.886 ns (ss, -40 C, 1.08 V) and the greatest core current 2.153 mA (ff, 85 C), against 1.190 Vpp, 12.38 ns and 2.154 mA on the typical line in the signoff of commit 3e3368d. The fast line gave 1.319 Vpp, 11.999 ns and 2.156 mA.

In the first fast run the start-up run at tt and 1.32 V stopped with a timestep too small at the first pause of the run, 3.223 ns, with KLU. The same deck runs with the default solver, and with KLU it runs where the pause is moved by 0.25 ps, so the fault lies in KLU at that pause and not in the circuit. The start-up testbench now repeats such a run with the default solver and says so in its log. The repeated run started in 5.623 ns, and the fast run above is the one made after that change.

