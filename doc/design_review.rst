Design review
=============

1 Review of the plan
--------------------

The plan of the LO core was reviewed once before any cell was built. Every finding is a failing case of the plan, shown with short ngspice runs on the kit models or with a hand calculation, and the plan was changed for each of them. No requirement was eased. The findings are R1 to R6 and the added rows of *Design review of the plan*, and their fixes are carried into *Imptune architecture*, sections 3, 5, 6 and 10.

Figures of the present design in this note come from the ``signoff run signoff/swvco.toml`` of commit 3c4c395, worst over the corners, unless a row names another run. The table below gives each finding with its fix and the test or run that covers it.

.. list-table:: Findings of the plan review
   :header-rows: 1
   :widths: 7 26 8 24 25 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - A quarter-width pair at ss and 1.08 V settles near 1e-14 V, so the kick already exceeds 90 % of its own envelope and the start time reads 1.0 ns, a pass.
     - High
     - A run counts as started only when its settled swing is 0.6 Vpp or more and its envelope reaches 90 % of it. Otherwise the figure is the end of the window.
     - Start-time tests in ``tests/test_startup.py`` (decaying, dead, a kick that dies, and the 0.6 Vpp limit). The ``quarter_width_pair`` fault fails the ``startup`` row.
     - Covered
   * - R2
     - The varactor Cmax/Cmin is 2.86 to 2.91 at every corner, so half the fingers keep 0.55 to 0.58 of the range. The first cut kept 8.0 % with half its fingers, a pass.
     - High
     - The range is aimed at 8 to 10 % at the weakest corner, and the search earns nothing above that window. A design that still hides the fault is listed as a miss and is not narrowed.
     - The ``halved_varactor_fingers`` fault (3 of 6 fingers) fails ``tuning_range`` at 5.25 % (ss_hot), with all seven corners under 6 %. The design itself gives 9.36 %. The sizing report predicts 4.46 % for the halved range.
     - Covered
   * - R3
     - A pair sized for a gm margin of 3 is so wide that its quarter still starts. The first-cut pair with the tail 35 % low gave 0.48 Vpp and a 22 ns start at ss_hot.
     - High
     - The tail is chosen between 1.25 and 2.0 mA nominal, and start-up is judged with the tail at its lowest budgeted value. A quarter-width pair that still starts is listed as a miss, and the pair is not shrunk.
     - The ``startup`` row at every corner and supply, the ``quarter_width_pair`` fault and the quarter pair's conductance in the sizing report. In place of a sizing test at 0.9 mA, the sizing judges start-up with the reference scaled by ``bias_low_pct`` of the specification file.
     - Covered. The row is met at 14.72 ns (ss_cold, 1.08 V), and the quarter pair (4 of 16 fingers) runs to the window end at all 21 points.
   * - R4
     - A 5 uA reference into a 200:1 mirror settles in 13.5 to 34 ns, and the core started at 21.2 ns (tt) and 29.1 ns (ss_hot, 1.08 V) with the bias ramped. An operating point cannot show a broken start-up circuit.
     - High
     - A two-stage tail mirror from a 2 uA reference is used. The start-up bench ramps the whole bias path with the supply and injects fixed-seed noise, and the bias bench adds a power-up from zero current.
     - The resized mirror (candidate B of *Tail mirror settling within the start-up budget*) settles within 8.5 ns of a ramped ideal 2 uA sink. The ``startup`` row ramps an ideal reference with the supply.
     - Partly covered. The bias cell and ``bias.t_bias_ns`` are open.
   * - R5
     - Two branches of 5 uA and a 5 uA output draw 15.3 uA at tt and 19.4 uA at ff_hot.
     - Medium (stretch row)
     - Each branch carries about 2 uA, and an NMOS output sinks 2 uA out of ``ibias``, which the core draws from its own vdd. The bias path then takes about 6 uA in all.
     - The ``bias_current`` stretch row at every corner
     - Open, because the bias cell is not built
   * - R6
     - The benches are 21 tune and 21 start-up runs, which the faults repeat, and a search inside ``make`` would take about 100 minutes on 2 cores. A 12 ns tune window is shorter than a 10 to 20 ns start.
     - Medium
     - The search never runs in CI, which builds from the committed design file. Tune runs start from a current kick and are checked for settling, and the windows are cut to fit 40 minutes on 8 cores and 60 on 2.
     - The timed whole run of commit 3c4c395 (17 min 6 s on 8 cores, 64 min of CPU), and the settling check of the tune figures in ``tests/test_tune.py``
     - Met on 8 cores. Not run on 2 cores, where the CPU time alone gives about 32 minutes.
   * - Added rows
     - A small reference device gives 70 % 3-sigma tail spread and a swing under 0.6 Vpp on about 2 % of parts at tt, which no row held.
     - Not graded
     - Two binding mismatch rows at tt were added, the swing over 10 samples of the tune bench and the core current over 30 samples of the bias bench.
     - The ``swing_mismatch`` and ``core_current_mismatch`` rows
     - ``swing_mismatch`` is met at 0.983 Vpp (tt, sample 8). ``core_current_mismatch`` is open, because no bias bench exists.

2 Second review of the plan
---------------------------

The second review worked five cases through the plan and the specification, and each was checked against the schematic and netlist of ``swvco_active``. All five held for the plan. Where the part is not built yet, the rule is carried in the description of its open item in ``signoff/pending``.

The table below gives each case with its fix and the test or run that covers it.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 7 26 8 24 25 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - A Metal1 shield bar that touches the via stacks of ``la[0]`` and ``lb[0]`` shorts the open end, and DRC, LVS of ``swvco_core`` and a bar count all pass it. A tap on the wrong conductor passes in the same way.
     - High
     - The line check removes the far-end short, traces every metal layer and fails unless conductor A with its taps, conductor B with its taps, vdd and each bar are separate nets.
     - The connectivity rule of the own line check
     - Open, because the line check is not built
   * - S2
     - Start-up was planned at ``vctrl`` = 0 only, while the varactor Q at ss, 85 C and 1.08 V is least near 0.6 V (3.52 in the RF form, *Varactor*, section 5).
     - High
     - Start-up is run at the ``vctrl`` of lowest loop gain, with the varactors in the RF form, which carries the channel loss.
     - The ``startup`` row, which runs at the worst ``vctrl`` of an RF-form open-end sweep at each corner and supply
     - Covered
   * - S3
     - The mirrors raise the reference to the tail together with its noise, flicker included, and the varactors turn the amplitude change into frequency noise. Noise sources at the tank nodes cannot reproduce this.
     - Medium (stretch row)
     - The phase-noise testbench also injects the low-frequency noise of the bias path as a tail-current source sized from a .noise run.
     - The ``phase_noise`` stretch row
     - Open, because the bench is not built
   * - S4
     - With an ideal 2 uA sink ramped with the supply, the first cut's tail reached 90 % at 20.8 ns (tt) and 23.1 ns (ss, 85 C, 1.08 V), against 8 ns for bias and tail.
     - High
     - The first stage was resized with short PMOS gates. A precharge of ``ibias`` during the ramp remains a matter for the bias cell.
     - Candidate B of *Tail mirror settling within the start-up budget* settles within 8.5 ns, against 21.5 to 27.4 ns with the first cut's gate lengths (candidate A). The bias cell will be covered by ``bias.t_bias_ns`` and the ``startup`` row.
     - Fixed in the core with an ideal reference, open for the bias cell
   * - S5
     - A bias cell that delivers 2 uA into ``ibias`` from a PMOS output pulls ``ibias`` to vdd and turns off the tail.
     - High
     - The core draws 2 uA out of ``ibias`` through the PMOS diode MPR into an NMOS sink of the bias cell. Every testbench sinks 2 uA from ``ibias``.
     - The netlist of ``swvco_active`` for the core, then the bias cell and the ``bias_current`` stretch row
     - Fixed in the core, open for the bias cell

3 Cases found on the layout
---------------------------

The case below was found on the extracted ``swvco_active`` of the first layout, after it was clean in DRC and LVS.

.. list-table:: Cases found on the layout
   :header-rows: 1
   :widths: 7 26 8 24 25 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S6
     - The extracted core did not start at tt and ``vctrl`` = 0, although the schematic had -0.68 mS at the open end. Series resistance in the AC paths raised the open-end conductance to +0.88 mS.
     - High
     - The routing gained contacts, cuts and wider straps. The core was then drawn in the RF form and re-sized on its extracted cell (findings F1 and F2).
     - ``make openend`` on the re-sized core gives a loop gain above 1 at every point of its four corners, least 1.29 (ss, -40 C, 1.08 V, commit 3c4c395), and the ``startup`` row is met.
     - Covered

4 Findings of the first layout
------------------------------

The first cut was measured after it was signed off in DRC, LVS and extraction. The findings are F1 to F5 of *Imptune architecture*, section 13.

The table below gives each finding with its fix and the test or run that covers it.

.. list-table:: Findings of the first layout
   :header-rows: 1
   :widths: 7 26 8 24 25 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - F1
     - The plain device form hides the varactor's channel and gate loss. In the RF form the extracted first cut showed +0.67 and +1.09 mS at tt and ``vctrl`` = 0 and 0.6 V, so it could not start.
     - High
     - The pair and varactors are drawn as RF devices (``rfmode=1``), the varactor table is taken in the RF form finger by finger, and the core was re-sized.
     - The schematic of ``swvco_active``, whose LVS passes with every extracted finger on an ``la`` or ``lb`` gate tagged ``rfmode=1`` (160 fingers for the first cut), and the RF-form varactor table
     - Covered
   * - F2
     - Extraction costs start-up margin and frequency. In the plain form the open end gave -0.30 mS extracted against -0.86 mS on the schematic, and the frequency fell 7.5 to 10 %.
     - High
     - The sizing extracts every trial.
     - ``make size`` at commit a902337, which drew, extracted and simulated each of its 40 trials, and the 5 % check of the chosen design on its extracted cell (-1.64 % and -2.89 %). The equation step takes the wiring and routing loss from the extraction of a reference cell.
     - Covered
   * - F3
     - The tail current is the strongest single knob. With channel loss added at ss, 85 C and 1.08 V the open end gave -0.106 mS at 2.2 mA against +0.489 mS at 1.25 mA.
     - Medium
     - The tail is free up to 2.0 mA nominal, within 2.7 mA of core current with the bias spread.
     - The tail-finger parameter of ``make size`` at commit a902337 (46 to 54 fingers, 52 chosen) and the current budget of the specification file
     - Covered
   * - F4
     - The closed-form line L is about 10 % high. At W = 6 um and S = 30 um it gave Z0 = 178.5 ohm against 157 ohm from a cross-section solve, so the predicted band was 4.7 % low.
     - High
     - Thick-strip and half-space coupling terms were added, and 3 % agreement with the solve is required.
     - ``tests/test_line_solve.py`` holds the closed form to the solve at three geometries, with four listed misses (*Resonator*, section 1).
     - Covered, four misses listed
   * - F5
     - Every bench runs at ``cap_typ`` and with a line model without corners.
     - Medium
     - The passive crossings include the MIM and metal corners.
     - ``make crossings`` of commit 477bc68: ss with cap_bcs gave 23.630 to 26.050 GHz and ff with cap_wcs 22.680 to 24.907 GHz at 1.2 V, each with a range over 9.3 % and a loop gain of 1.47 or more. The line model has no metal corners.
     - Partly covered, metal corners open

5 Review of the revised plan
----------------------------

The plan was reviewed again after the first layout was measured. The findings are V1 to V5 of *Design review of the plan*, section "Review of the revised plan".

The table below gives each finding with its fix and the test or run that covers it.

.. list-table:: Findings of the review of the revised plan
   :header-rows: 1
   :widths: 7 26 8 24 25 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - V1
     - A 10 ns power-up of the extracted core in the RF form took 509 s, about 26 times the figure that the old CI budget rested on.
     - High
     - One start-up run is made per corner and supply at the worst tuning point, each run stops once settled, and a reduced netlist is used where still needed.
     - The merged-finger netlist as signoff's extracted netlist, and the timed whole run of commit 3c4c395 (17 min 6 s on 8 cores, 64 min of CPU)
     - Met on 8 cores. No run was made on a 2-core machine, where the CPU time alone gives about 32 minutes.
   * - V2
     - The pair is tail-limited, so at 0.93 mA a quarter-width pair kept 0.88 to 0.90 of the full pair's conductance at ss and still started.
     - High
     - The sizing reports the quarter pair's open-end conductance at ss, and a design whose quarter pair starts has the fault listed as a miss.
     - The quarter pair's conductance and loop gain in the sizing report, and the ``quarter_width_pair`` fault, which fails the ``startup`` row
     - Covered. The sizing report of the committed design gives the 4-finger quarter pair a predicted loop gain of 0.52 at ss, so it is not expected to start, and the fault's result is in *Sizing*, section 6.
   * - V3
     - The varactor bias is vdd - ``vctrl``, so the worst tuning point moves from 0.7 V at 1.2 V to 0.55 V at 1.08 V.
     - High
     - The start-up point of each corner and supply is taken from an open-end sweep at its lowest loop gain.
     - The ``startup`` bench sweeps ``vctrl`` from 0 to vdd in 0.1 V steps at each corner and supply and runs the power-up at the least loop gain.
     - Covered
   * - V4
     - A 2.4 mA tail becomes 3.26 mA with the bias cell's +26 % and the mirror's 8 %, while the sizing with an ideal reference meets the row.
     - High
     - The nominal tail is at most 2.0 mA, and the sizing applies the bias cell's planning spread until the cell exists.
     - The core current budget in the specification file, with the highest corner factor of 1.26 x 1.08, and the current margin of ``make size`` at commit a902337 (3.6 % for the client design, 1.913 mA at tt). The ``core_current`` row with an ideal reference is 2.193 mA (ff_hot). ``core_current`` with the bias cell in the benches is open.
     - Covered in the sizing, open for the bias cell
   * - V5
     - On the first cut 10 % of MIM moved fmax by -3.0 % and fmin by +2.7 %, which the 3 % band margin does not cover.
     - Medium
     - The sizing reports the band at ``cap_wcs`` and ``cap_bcs``, fixed MIM loading is used only where it pays, and the MIM corners run as crossings.
     - The predicted band at ``cap_wcs`` and ``cap_bcs`` in the sizing report (22.54 to 24.42 GHz at cap_wcs and 23.06 to 25.08 GHz at cap_bcs for the client design), and ``make crossings`` of commit 477bc68, where the MIM corners moved the simulated band to 22.680 to 24.907 GHz (ff, cap_wcs) and 23.630 to 26.050 GHz (ss, cap_bcs), both still holding 24.00 to 24.25 GHz
     - Covered

6 Changes made while building the benches
-----------------------------------------

The tune and start-up benches, the merged-finger netlist and the model corrections brought the changes below.

The table below gives each change with the failing case that caused it and the test or run that covers it.

.. list-table:: Changes made while building the benches
   :header-rows: 1
   :widths: 7 26 8 24 25 10

   * - Change
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - B1
     - An .ic of 0.3 V on the open end launched a step down the line, and the extracted netlist stopped with "Timestep too small" at most corners.
     - High
     - A one-period differential current kick (10 mA triangle, 40 ps) starts the core near its settled swing. The preview deck was changed the same way.
     - Every tune run
     - Fixed
   * - B2
     - The gear2 method failed on the merged netlist.
     - Medium
     - The tune and start-up decks integrate with trap.
     - Every tune and start-up run
     - Fixed
   * - B3
     - Magic's rc netlist in the RF form has 8207 circuit equations, and 1 ns of transient took 50 to 90 s on one core.
     - High
     - ``imptune reduce`` merges identical parallel fingers into one device with m, and signoff takes the result as the extracted netlist of ``swvco_active``.
     - ``tests/test_reduced_netlist.py``, which holds the merged netlist within 2 % in frequency and 5 % of the loss in conductance on the open-end bench
     - Covered
   * - B4
     - The old varactor table and pair load were taken in the plain form, which overstates the varactor Q 3.8 to 18.8 times at tt.
     - High
     - Both were replaced by RF-form figures, finger by finger.
     - The hand estimate of the RF-form Q in ``tests/test_varactor.py``
     - Fixed
   * - B5
     - The first cut's tail mirror took 21 to 27 ns to settle from a ramped 2 uA reference.
     - High
     - Candidate B, with short gates in both stages, was drawn.
     - ``make mirror`` and the ``startup`` row
     - Fixed with an ideal reference
   * - B6
     - A current source with ``trrandom`` and a delay gave no noise, so the start-up bench had no start signal.
     - Medium
     - A 1 S transconductor carries the ``trrandom`` noise voltage into the tank.
     - ``tests/test_bench_stand_in.py``, where a stand-in tank starts from that noise alone
     - Covered
   * - B7
     - The thick-strip term and the sum of the half spaces left the closed-form line short of the cross-section solve (finding F4).
     - High
     - Both terms were corrected with published forms, and the geometries that still miss are listed.
     - ``tests/test_line_solve.py``, with four listed misses
     - Covered, four misses listed
   * - B8
     - Two extractions of one layout gave netlists with different node names, because Magic orders its nodes by memory address, and one search trial's objective moved by 1e-4 between runs.
     - Medium
     - Every build of the search and the sizing checks runs with address randomisation off (``setarch -R``), and fails where that cannot run.
     - Two ``make size`` runs of commit a902337, whose design files agree byte for byte, and ``tests/test_trial.py``
     - Fixed
   * - B9
     - The search allowed an odd varactor count, and its best design of 7 fingers had no halved-varactor fault, since half of 7 is no whole design.
     - High
     - The equation step and the search take even varactor counts.
     - ``tests/test_size.py`` and ``tests/test_search.py`` (an odd count enters the search as the next even one)
     - Fixed
   * - B10
     - The start-up deck judged its stop on windows of 20 small-signal periods and the post-check on 20 whole periods of the run. At tt_cold and 1.08 V the deck stopped at 2 %, the post-check read 2.05 % (1.157 against 1.181 Vpp), and the row read 21 ns, the window end, for a core that had reached 1.18 Vpp by 11 ns. Two more points read the same.
     - High
     - The deck stops only at half the tolerance of the post-check. The three points then read 11.50, 6.00 and 13.28 ns.
     - ``tests/test_startup.py`` and the ``startup`` row
     - Fixed
