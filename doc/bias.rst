Bias cell
=========

1 Design
--------

``bmr_bias`` sets the tail of the core. Its NMOS output sinks the 2 uA reference out of the core's ``ibias`` pin, which the core's PMOS diode sources from the core's own ``vdd``, and the core's two-stage mirror raises it to the tail. The cell is a temperature-flat beta multiplier in rppd, ``sg13_lv_nmos`` and ``sg13_lv_pmos``. A cascoded weak-inversion loop (K = 8, R1 = 66.5 kohm) gives a PTAT current of about 0.93 uA a branch. A follower holds the gate-source voltage of a diode across a second rppd resistor (R2 = 243.7 kohm) and gives a CTAT current of about 0.72 uA. Both are summed in one NMOS mirror, which sinks twice the sum out of ``iout``. About 41 % of the output is CTAT, which cancels the PTAT slope near 27 C. A start-up circuit holds an injector on while the supply ramps and turns it off once the loop conducts.

The table below gives the pins.

.. list-table:: Pins of ``bmr_bias``
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``vdd``
     - supply
     - cell supply, 1.08 to 1.32 V
   * - ``vss``
     - supply
     - ground and substrate
   * - ``iout``
     - current in
     - sinks the reference out of the core's ``ibias``

The cell is drawn by Magic from ``templates/layout/bmr_bias.tcl.j2`` as a strip of 228.6 x 17 um, with every size taken from ``designs/bmr_bias.toml``, and it is a cell of the signoff run, clean in DRC, LVS and extraction. Its rppd stripes lie 0.18 um apart, the kit model's default, which the kit's DRC deck accepts and Magic's own rule set flags as rppd to unrelated poly under 0.4 um. The figures of sections 2 and 3 are at schematic level, and section 5 gives the testbench on the extracted cell.

2 The core's window
-------------------

The reference must keep the core inside two binding rows. At the slow corners and the low supply the core must start within 20 ns, which sets the least reference. At ff, 85 C and the high supply the core current must stay within 3 mA, which sets the greatest. Both ends were measured on the extracted client core with an ideal reference scaled from its nominal 2 uA, with the netlist and corner headers of the work tree's last whole signoff run (client design of commit 4830ba3). The start-up runs are ``imptune startup --reference-scale F --no-early-end``, bisected between 0.6 and 1.0 to a step of 0.0125. The current runs are the signed-off tune deck of ff, 85 C with its reference and supply changed. The driving scripts were not committed.

The table below gives the ends of the window.

.. list-table:: Reference window of the client core
   :header-rows: 1

   * - Row
     - Corner
     - Factor
     - Runs either side
   * - Start within 20 ns
     - ss, -40 C, 1.08 V
     - 0.800 least
     - 16.71 ns (0.615 Vpp settled) at 0.800, not started at 0.7875 (settled at 0.598 Vpp)
   * - Start within 20 ns
     - ss, 85 C, 1.08 V
     - 0.650 least
     - 18.70 ns at 0.650, not started at 0.6375
   * - Core current within 3 mA
     - ff, 85 C, 1.2 V
     - 1.596 greatest
     - 2.872 mA at 1.5, 3.005 mA at 1.6
   * - Core current within 3 mA
     - ff, 85 C, 1.32 V
     - 1.395 greatest
     - 2.780 mA at 1.25, 3.007 mA at 1.4

The window is 0.800 to 1.395 of the nominal reference, so the cell's greatest output over its least, over every corner, supply and resistor corner, must stay under 1.74. The cold floor is set by the 0.6 Vpp swing that counts as started, not by the 20 ns: the runs below 0.800 had grown past 0.54 Vpp by 17 to 19 ns but settled under 0.6 Vpp. Note that the planned bias spread of the specification file (0.74 to 1.26) reaches below this floor.

3 Forms compared
----------------

Three beta multipliers were drawn at schematic level and sized for 2 uA at tt, 27 C and 1.2 V, each with the core's PMOS diode as its load. Each was run at the seven corners of the specification at 1.08, 1.2 and 1.32 V with rppd typical, and at the two crossings that hurt a resistor-set current: the highest rppd (res_wcs) with ss at -40 C and 1.08 V, and the lowest (res_bcs) with ff at 85 C and 1.32 V. Mismatch took 30 samples at tt, 27 C, 1.2 V with the kit's mismatch libraries, one ngspice run a sample seeded by ``setseed``. These schematic-level runs were made with decks and a runner that were not committed.

The table below gives the three forms.

.. list-table:: Beta-multiplier forms over 23 points
   :header-rows: 1

   * - Figure
     - Weak inversion
     - Strong inversion
     - Temperature-flat
   * - Output at tt, 27 C, 1.2 V (uA)
     - 1.999
     - 2.006
     - 2.001
   * - Least and greatest output (uA)
     - 1.347 and 2.731
     - 1.151 and 3.288
     - 1.810 and 2.176
   * - Spread ratio
     - 2.03
     - 2.86
     - 1.20
   * - Own supply current (uA)
     - 2.71 to 5.33
     - 2.49 to 6.72
     - 3.50 to 4.54
   * - Output change from 1.08 to 1.32 V at tt, 27 C
     - 2.4 %
     - 4.3 %
     - 1.4 %
   * - Mismatch, 3 sigma of 30 samples
     - 14.4 %
     - 18.1 %
     - 6.5 %

The temperature-flat form is chosen. Its ratio of 1.20 leaves the window's 1.74 with margin, where the weak-inversion loop follows absolute temperature times the rppd tolerance (2.03) and the strong-inversion loop the mobility and the square of that tolerance (2.86), both over the window. Its extremes are ss at 85 C (1.087 of nominal) and ff at 85 C (0.905), and the two resistor crossings fall inside them, because a slow corner raises the CTAT part while a high rppd lowers both parts. The output at ss, -40 C, 1.08 V, which sets the core's floor, is 2.078 uA, and at ff, 85 C, 1.32 V, which sets its ceiling, 1.847 uA. Its remaining spread comes from the threshold of the CTAT diode.

4 Start-up
----------

The start-up circuit of the chosen form draws at most 2.2 nA once the cell runs (ff, 85 C, 1.32 V), 0.2 % of that corner's 1.06 uA branch. Power-up transients from the zero-current state, with all nodes at 0 V, start the cell at every corner and supply with a 1 ns and with a 10 us ramp (46 of 46 runs). With the injector removed the loop stays at zero current at -40 C, and at 27 and 85 C it comes up only on leakage after 0.76 to 7.6 us.

The first cut is too slow for the core. After a 1 ns ramp its output stays within 10 % of its settled value only from 99 to 293 ns, because about 1 uA charges the large gates of the summing and output mirror, where the core's tail must settle within 8 ns of the ramp (second review of the plan, S4). The cell is being re-sized for that before it is drawn, and the bias testbench's ``t_bias_ns`` with its 8 ns goal will hold it.

A second cut was tried at schematic level and not drawn. It drops the summing mirror and takes the output straight off the loop: a degenerated copy of the loop's wide device gives the PTAT part, and a follower that holds two gate-source voltages across a resistor over its own n-well gives the CTAT part (about 75 %). The loop shrank from 533 to 16 um2 of gate, and a kick through a resistor into the cascode node, ended when the loop conducts, starts it. The table below gives it against the first cut, with the load of the core's PMOS diode and its 60-finger output mirror.

.. list-table:: Power-up of the two cuts after a 1 ns ramp, schematic level
   :header-rows: 1

   * - Figure
     - First cut
     - Second cut
   * - Spread ratio over the 23 points
     - 1.20
     - 1.30
   * - Mismatch, 3 sigma of 30 samples
     - 6.5 %
     - 11.6 %
   * - Output within 10 % of its value
     - 99 to 293 ns
     - 1.1 to 9.6 ns
   * - Greatest output after the ramp, of its value
     - not taken
     - 1.10 to 1.37
   * - Core PMOS mirror at 90 %
     - not taken
     - 0.9 to 11.7 ns, over 8 ns at four points
   * - Greatest core PMOS mirror current, of its value
     - not taken
     - 1.63 for about 1 ns at ff, 85 C, 1.32 V

The second cut is about 20 times faster, but it misses 8 ns at the slow, cold corners and overshoots past the core's 1.395 ceiling at ff, 85 C, 1.32 V, where a kick strong enough for ss at -40 C overdrives the cell. Both cuts also leave out the core's second mirror stage. With an ideal 2 uA sink ramped with the supply, that mirror alone settles the tail within about 8.5 ns, so the 8 ns bound on the tail cannot be met by any reference on the present core mirror, and the next cut has to speed up the core's first stage as well.

5 Bias testbench
----------------

The bias testbench (``imptune bias``, ``benches/bias/bias.sp.j2``) puts the extracted cell on the extracted core with the model line. It prints the cell's own supply current (``ibias_ua``), the tail (``itail_ma``), read as the current through the line's far-end short, which carries every DC path from the pair's drains, and the power-up time of the tail (``t_bias_ns``), from which the tail averaged over 0.2 ns stays at 90 % of its operating point after a 1 ns ramp from the zero-current state. A tail that does not get there prints the 12 ns end of the window. A mismatch sample runs the operating point alone. The same core on an ideal 2 uA gives a tail of 1.695 mA, 1.18 times the 1.44 mA of the drawn mirror ratios, because the short output devices run at a higher drain voltage than their diodes (``tests/test_bias.py``).

The table below gives a spec run of the working tree (``signoff run signoff/swvco.toml --only spec`` with the cell and the testbench as committed beside this section, but a 15 ns window). The last column was read from each run's waveform with the testbench's own 0.2 ns average.

.. list-table:: Bias testbench on the extracted cell and core
   :header-rows: 1

   * - Corner
     - Cell current (uA)
     - Tail (mA)
     - Tail at 15 ns, of its operating point
   * - tt, 27 C
     - 4.040
     - 1.696
     - 26 %
   * - tt, -40 C
     - 3.718
     - 1.574
     - 21 %
   * - tt, 85 C
     - 4.272
     - 1.787
     - 31 %
   * - ss, -40 C
     - 3.908
     - 1.443
     - 15 %
   * - ss, 85 C
     - 4.491
     - 1.671
     - 26 %
   * - ff, -40 C
     - 3.529
     - 1.705
     - 26 %
   * - ff, 85 C
     - 3.977
     - 1.871
     - 37 %

The 30 mismatch samples at tt gave tails of 1.445 to 2.038 mA, within the 3 mA of ``core_current_mismatch``, and a sigma of 9.05 % of the mean, over the 5 % of the ``tail_spread`` stretch row. The cell's own output spreads 6.5 % at 3 sigma, so the rest is the core's two-stage tail mirror. The power-up of the first cut is far from the 8 ns that the tail needs. The first version of the measurement took the first time the tail passed 90 %, which the charging current of the ramp met near 1 ns, and it now takes the last rise through that level.
