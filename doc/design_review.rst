Design review
=============

1 Review of the plan
--------------------

The plan of the LO core was reviewed once before any cell was built. Every finding is a failing case of the plan, shown with short ngspice runs on the kit models or with a hand calculation, and the plan was changed for each of them. No requirement was eased. The findings are R1 to R6 and the added rows of *Design review of the plan*, and their fixes are carried into *Imptune architecture*, sections 3, 5, 6 and 10.

Figures of the present design in this note come from the ``signoff run signoff/swvco.toml`` of commit c776b9d, worst over the corners, unless a row names another run. The table below gives each finding with its fix and the test or run that covers it.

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
     - A run counts as started only when its settled swing is 0.6 Vpp or more and its envelope reaches 90 % of it. Otherwise the bench prints no start time, so the row fails whatever the window (section 9, C6).
     - Start-time tests in ``tests/test_startup.py`` (decaying, dead, a kick that dies, and the 0.6 Vpp limit). The ``quarter_width_pair`` fault fails the ``startup`` row at all 21 points with no value.
     - Covered
   * - R2
     - The varactor Cmax/Cmin is 2.86 to 2.91 at every corner, so half the fingers keep 0.55 to 0.58 of the range. The first cut kept 8.0 % with half its fingers, a pass.
     - High
     - The range is aimed at 8 to 10 % at the weakest corner, and the search earns nothing above that window. A design that still hides the fault is listed as a miss and is not narrowed.
     - The ``halved_varactor_fingers`` fault (3 of 6 fingers) fails ``tuning_range`` at 5.28 % (ss_hot), with all seven corners between 5.28 and 5.51 %. The design itself gives 9.40 %. The sizing report predicts 4.44 % for the halved range.
     - Covered
   * - R3
     - A pair sized for a gm margin of 3 is so wide that its quarter still starts. The first-cut pair with the tail 35 % low gave 0.48 Vpp and a 22 ns start at ss_hot.
     - High
     - The tail is chosen between 1.25 and 2.0 mA nominal, and start-up is judged with the tail at its lowest budgeted value. A quarter-width pair that still starts is listed as a miss, and the pair is not shrunk.
     - The ``startup`` row at every corner and supply, the ``quarter_width_pair`` fault and the quarter pair's conductance in the sizing report. The sizing's open-end sweeps scale the reference by ``bias_low_pct`` of the specification file, but signoff runs the start-up bench on the nominal 2 uA only.
     - Open. The row is met at 16.20 ns (ss_cold, 1.08 V) on 2 uA, and the quarter pair (4 of 16 fingers) fails it at all 21 points. With the reference at 0.74 x 2 uA the core has not started at 21 ns at ss_cold, 1.08 V (section 9, C1). The low reference is held once the bias cell feeds the tail (``imptune:bias:feeds_tail``).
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
     - The timed whole run of commit c776b9d (16 min 58 s on 8 cores, 74 min of CPU, with other jobs beside it), and the settling check of the tune figures in ``tests/test_tune.py``
     - Met on 8 cores. Not run on 2 cores, where the CPU time alone gives about 37 minutes.
   * - Added rows
     - A small reference device gives 70 % 3-sigma tail spread and a swing under 0.6 Vpp on about 2 % of parts at tt, which no row held.
     - Not graded
     - Two binding mismatch rows at tt were added, the swing over 10 samples of the tune bench and the core current over 30 samples of the bias bench.
     - The ``swing_mismatch`` and ``core_current_mismatch`` rows
     - ``swing_mismatch`` is met at 1.031 Vpp (tt, sample 8). ``core_current_mismatch`` is open, because no bias bench exists.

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
     - The own line check (``layout/line_check.py``), which runs on the built core from ``make test`` before ``signoff run`` and as the command of the ``deleted_shield_bar_row`` fault. Its tests draw a bar joined to the open-end stack of ``la[0]`` and a tap of ``la[1]`` on conductor B, and both fail with a message that names them.
     - Covered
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
     - ``make openend`` on the re-sized core gives a loop gain above 1 at every point of its four corners, least 1.23 (ss, -40 C, 1.08 V, on the netlist of the sign-off of commit c776b9d), and the ``startup`` row is met.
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
     - ``make size`` at commit 53b5eae, which drew, extracted and simulated each of its 40 trials, and the 5 % check of the chosen design on its extracted cell (-1.58 % and -2.92 %). The equation step takes the wiring and routing loss from the extraction of a reference cell.
     - Covered
   * - F3
     - The tail current is the strongest single knob. With channel loss added at ss, 85 C and 1.08 V the open end gave -0.106 mS at 2.2 mA against +0.489 mS at 1.25 mA.
     - Medium
     - The tail is free up to 2.0 mA nominal, within 2.7 mA of core current with the bias spread.
     - The tail-finger parameter of ``make size`` at commit 53b5eae (40 to 48 fingers within the tail bounds and the budget, 48 chosen) and the current budget of the specification file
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
     - ``make crossings`` in signoff (section 9, C12), with the MIM at cap_bcs and cap_wcs against the ss and ff transistors, and ``make metal-corners``, with the model line at its slow and fast metal corners against cap_wcs and cap_bcs (*Resonator*, section 7). Both met every measured row on the client core.
     - Covered. The dielectric thicknesses have no range in the process specification and stay typical.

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
     - The merged-finger netlist as signoff's extracted netlist, and the timed whole run of commit c776b9d (16 min 58 s on 8 cores, 74 min of CPU, with other jobs beside it)
     - Met on 8 cores. No run was made on a 2-core machine, where the CPU time alone gives about 37 minutes.
   * - V2
     - The pair is tail-limited, so at 0.93 mA a quarter-width pair kept 0.88 to 0.90 of the full pair's conductance at ss and still started.
     - High
     - The sizing reports the quarter pair's open-end conductance at ss, and a design whose quarter pair starts has the fault listed as a miss.
     - The quarter pair's conductance and loop gain in the sizing report, and the ``quarter_width_pair`` fault, which fails the ``startup`` row
     - Covered. The sizing report of the committed design gives the 4-finger quarter pair a predicted loop gain of 0.51 at ss, so it is not expected to start, and the fault's result is in *Sizing*, section 6.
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
     - The core current budget in the specification file, with the highest corner factor of 1.26 x 1.08, and the current margin of ``make size`` at commit 53b5eae (9.9 % for the client design, 1.789 mA at tt). The ``core_current`` row with an ideal reference is 2.055 mA (ff_hot). ``core_current`` with the bias cell in the benches is open.
     - Covered in the sizing, open for the bias cell
   * - V5
     - On the first cut 10 % of MIM moved fmax by -3.0 % and fmin by +2.7 %, which the 3 % band margin does not cover.
     - Medium
     - The sizing reports the band at ``cap_wcs`` and ``cap_bcs``, fixed MIM loading is used only where it pays, and the MIM corners run as crossings.
     - The predicted band at ``cap_wcs`` and ``cap_bcs`` in the sizing report (22.48 to 24.34 GHz at cap_wcs and 23.01 to 25.02 GHz at cap_bcs for the client design), and ``make crossings`` (section 9, C12), where the MIM corners moved the simulated band to 22.621 to 24.848 GHz (ff, cap_wcs) and 23.557 to 25.988 GHz, both still holding 24.00 to 24.25 GHz (ss, cap_bcs)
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

7 Review of the sized core
--------------------------

The searched core was measured again after it met its binding rows. The findings are G1 to G5 of *Imptune architecture*, section 14. Where a later issue covers a finding, the row names it by its title.

The table below gives each finding with its fix and the test or run that covers it.

.. list-table:: Findings of the review of the sized core
   :header-rows: 1
   :widths: 7 26 8 24 25 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - G1
     - Start-up holds only on the nominal reference. Signoff runs the start-up bench with an ideal 2 uA, and with the reference at 0.74 x 2 uA (``bias_low_pct``) the core at ss, -40 C, 1.08 V and ``vctrl`` = 0.4 V has not started by 21 ns.
     - High
     - The bias cell's spread becomes a design figure of the core, and the start-up row is held with the extracted bias cell feeding the tail.
     - The record run below (section 9, C1), and the ``startup`` row once the bias cell feeds the tail (*Bias cell, part 2*). The measured miss is in the reason of ``imptune:bias:feeds_tail``.
     - Open
   * - G2
     - ``swvco_core`` has no output pins, so no buffer can reach the LO.
     - High
     - ``outp`` and ``outn`` leave through an output element on nets of their own, and the LEF obstructs the line.
     - LVS and the lef check of ``swvco_lo`` (*Hand-over, part 1*)
     - Open, in ``imptune:handover:*`` of ``signoff/pending``
   * - G3
     - ``imptune crossings`` compared its own figures with the limits.
     - Medium
     - The crossings run in signoff as corners of the variant ``-D corners=crossings`` of ``signoff/swvco.toml``, and ``imptune crossings`` prints figures only.
     - ``make crossings`` (section 9, C4)
     - Fixed
   * - G4
     - The specification file aimed the range at 8 to 10 % partly because a wider range hides the halved-varactor fault, and ``imptune size-check`` missed a design whose report said it would hide a fault.
     - Medium
     - The window stands on Kvco (about 2 GHz/V at 10 % over 1.2 V) and the phase noise that the control line adds. ``size-check`` reports a hidden fault and exits on the 5 % check alone. A design that hides a fault is committed with ``swvco:faults:NAME`` in ``signoff/pending``.
     - ``tests/test_size.py`` (a hidden fault is printed and the exit follows the 5 % check)
     - Fixed
   * - G5
     - The line's resistance is 55 % of the open-end loss at ss, -40 C, 1.08 V, the varactors 27 % and the routing 13 %.
     - High
     - The tank's loss is measured by part and lowered with TopMetal1 under the strip, the varactor geometry and the tap routing.
     - *Sizing, part 5*
     - Open

8 Third review of the plan
--------------------------

The plan was read once more after the sized core met its rows. The findings are W1 to W5 of *Design review of the plan*, section "Review of the sized core's plan (third round)".

The table below gives each finding with its fix and the issue or run that covers it.

.. list-table:: Findings of the third review of the plan
   :header-rows: 1
   :widths: 7 26 8 24 25 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - W1
     - No plain beta multiplier fits the core's window of reference currents. The classic forms move 2.2 to 2.5 times between their adverse corners, against a window near 1.8.
     - High
     - The window is measured with an ideal reference first, a temperature-flat form joins the comparison, and margin that no form gives comes from the tank's loss.
     - The window and comparison tables of *Bias cell, part 1*, then the ``startup`` and ``core_current`` rows with the cell feeding the tail
     - Open
   * - W2
     - Labels on a line conductor merge with vdd in Magic's extraction, in xschem's netlist and in the LEF.
     - High
     - The outputs leave through an element, proved on a test cell before it is drawn, and the LEF obstructs every metal over the line.
     - LVS and the lef check of ``swvco_lo`` (*Hand-over, part 1*)
     - Open
   * - W3
     - A start-up run that cannot start never ended early, so the quarter-pair fault's 21 runs all reached the window end.
     - High
     - A run also ends once its result is decided, at the row's limit or once the small-signal growth cannot reach the 90 % point by it.
     - ``tests/test_bench_stand_in.py`` and the run times of section 9, C6
     - Fixed
   * - W4
     - A shield bar cut in the gap keeps its count and passes every planned check.
     - Medium
     - Each bar must be one polygon from the outer edge of conductor A to the outer edge of conductor B.
     - The own line check, whose test of a bar cut in the gap fails with the cut bar named and the cell one bar short
     - Covered
   * - W5
     - The planned passive crossings paired the resistor the kind way, so slow MOS and fast MOS were both softened.
     - Medium
     - The crossings pair slow MOS with the highest rppd at -40 C and 1.08 V, and fast MOS with the lowest at 85 C.
     - The bias cell's crossings as corners of a variant configuration (*Bias cell, part 2*)
     - Open, in ``imptune:corners:crossings``

9 Repairs from the review of the sized core
-------------------------------------------

The same review found the claims and behaviours below untrue or unsafe. Each was mended with a test or a recorded run.

The table below gives each repair with the test or run that covers it.

.. list-table:: Repairs from the review of the sized core
   :header-rows: 1
   :widths: 7 26 8 24 25 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - C1
     - R3 was marked covered, with start-up judged at the lowest budgeted tail, while signoff runs the start-up bench with the nominal 2 uA only.
     - High
     - R3's status is corrected, and the run at the low reference is recorded. ``imptune startup --vdd 1.08 --reference-scale 0.74 --no-early-end`` on the netlist and header of the ss_cold, 1.08 V start-up run of the sign-off of commit 160bccf chose ``vctrl`` = 0.4 V (loop gain 1.10) and had not started at 21 ns, with 0.081 Vpp at the window end, growing about 2.85 times every 2 ns. On 2 uA the same point started in 14.72 ns. The same command on the sign-off of commit c776b9d, the present design with 48 tail fingers, chose ``vctrl`` = 0.4 V (loop gain 1.04) and had 0.0085 Vpp at 21 ns, against 16.20 ns on 2 uA.
     - The reason of ``imptune:bias:feeds_tail``, and the ``startup`` row once the bias cell feeds the tail
     - Open (G1)
   * - C2
     - ``imptune:sizing:accuracy`` had left ``signoff/pending`` while the equation result of ``spec_lo26_low_current`` has a tune point that never settles, and *Sizing* said both that every chosen design passes and that the case searches miss.
     - Medium
     - The row is back in ``signoff/pending`` with the measured miss as its reason, and *Sizing*, sections 3 and 7, say what was run.
     - ``make size-cases`` of commit 53b5eae (three cases within 5 %, ``spec_lo26_low_current`` missed)
     - Open
   * - C3
     - *Resonator* gave 16 cells of 19.5 um for a design of 20.2 um.
     - Low
     - The note gives the present design's sizes.
     - *Resonator*, sections 1 and 2
     - Fixed
   * - C4
     - ``make size-case`` ran signoff with ``|| true``, read PASS lines from its log and the size from Magic's log, and printed its own verdict.
     - Medium
     - Each case is a signoff run of its own, decided by its exit status. The area is read from ``report.json`` and printed as a figure.
     - ``make size-corners`` at commit b20abf8 (six cases, each exit 0, 108 s)
     - Fixed
   * - C5
     - The design file's ``[sizing] tail_ma = 2.0389`` lay above the specification's ``tail_max_ma = 2.0`` and the allowed 1.922 mA of the budget, while ``[mirror] tail_ma`` said 1.56 mA. The search's tail range of 46 to 54 fingers reached past the budget on purpose.
     - High
     - The settled tail is ``settled_tail_tt_ma``, and the design file says over each table what its figures are. The search's tail stops at the equation step's count, and a trial outside the bounds is refused. The client case was searched again.
     - ``tests/test_search.py`` (the tail range and the refusal at each edge, the old 52 fingers included), and ``make size`` at commit 53b5eae (48 fingers, 1.882 mA settled at tt)
     - Fixed
   * - C6
     - A core that never started printed ``t_start_ns = 21``, the window end, which failed only because 21 > 20, and every such run reached the window end (W3).
     - High
     - A core that has not started prints no ``t_start_ns``, so signoff fails the row whatever the window. A run ends at 20 ns when its swing is still under 0.54 Vpp, or once the supply current has settled and growth at twice the tank's small-signal rate cannot reach 0.54 Vpp by 20 ns. The 20 ns is tied to the locked limit by a test.
     - ``tests/test_startup.py`` and ``tests/test_bench_stand_in.py`` (stand-in tanks whose 90 % point falls just inside and just past 20 ns, and a dead one), and the ``quarter_width_pair`` fault, whose 21 runs in the sign-off of commit c776b9d ended by the growth rule at 8.6 to 14.1 ns, against 21 ns before. The faults took 642 s of that run, against 840 s in a run of commit 160bccf on the same machine, each with other jobs beside it.
     - Fixed
   * - C7
     - ``imptune search`` exited 0 and overwrote the design file when no trial met the rows.
     - High
     - It exits 1, names each row that no trial met with its best figure, and leaves the design file alone. Only a trial that meets the rows is written.
     - ``tests/test_search.py`` (all trials missing in either order, rows met only apart, one meeting trial, all trials failed)
     - Fixed
   * - C8
     - ``imptune size`` wrote designs whose own report predicts a loop gain under 1 at ss, and their tune points never settled.
     - High
     - The report gives the loop gain at ss with the nominal tail, and the equation step refuses a design where it is not above 1, naming the row, the corner and the figure.
     - ``tests/test_size.py`` (0.999, 1.0 and 1.001, in either order with the low-tail gain). ``spec_lo26_low_current`` is not refused (1.50 predicted) and still misses, C2.
     - Fixed, with C2 open
   * - C9
     - The specification reader took a buffer load of 2 to 100 fF, and the design reader refused anything outside 6.32 to 20 fF after about a minute of characterisation, naming a design key.
     - Medium
     - The specification reader takes the design reader's range and refuses before any simulation, naming ``load.buffer_ff``.
     - ``tests/test_spec.py`` (at and just past both ends)
     - Fixed. Heavier loads are left to the tool's range.
   * - C10
     - ``imptune reduce`` read an unknown SPICE suffix as 1 (``"4x"`` was 4.0, ``"1g"`` 1.0, ``"5mil"`` 0.005).
     - Medium
     - ngspice's own table of scale factors is used, and anything else is refused.
     - ``tests/test_reduce.py`` (every factor, ``"4x"``, a unit after the factor, and a netlist value with an unknown suffix). The merged netlist of the client design is unchanged byte for byte.
     - Fixed
   * - C11
     - The equation step clamped the quarter pair at 2 fingers, the halved varactor at 1 and the routing loss at 0, without a word.
     - Medium
     - A pair that is no multiple of 4 or an odd varactor count is refused, and the routing loss is kept as measured, negative included.
     - ``tests/test_size.py``
     - Fixed
   * - C12
     - ``make crossings`` ran its own tune and open-end decks at the crossings and judged them against the limits (G3).
     - Medium
     - The crossings are the variant ``signoff run signoff/swvco.toml -D corners=crossings --only spec``, whose extra corners are in ``signoff/corners/crossings.toml``, so signoff judges them and the pending rows of ``swvco`` hold there too.
     - ``make crossings`` at commit c776b9d: SIGNOFF PARTIAL with every measured row met at the four crossings (least range 9.38 % at ff_cap_worst, least swing 0.799 Vpp and the longest start, 16.19 ns at 1.08 V, at ss_cold_low, greatest core current 2.00 mA at ff_cap_worst) in 7 min 22 s on 8 cores. ``imptune crossings`` gave a least open-end loop gain of 1.23 (ss_cold_low, ``vctrl`` = 0.4 V).
     - Fixed for the core. The bias cell's crossings and the line's metal corners are open.

10 Review of the sizing range
-----------------------------

Widening the tool to a stated range of specifications changed the sizing flow of *Imptune architecture*, section 8.1: the cell count is chosen and searched, the tail is no longer searched, the start-up row is held at both slow corners, and the buffer load is drawn as one or more cap_cmim. Each change was reviewed against the cases of *Sizing*, section 3.

The table below gives each finding with the test or run that covers it.

.. list-table:: Findings of the sizing range
   :header-rows: 1
   :widths: 7 26 8 24 25 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - K1
     - The specification reader took bands of 10 to 40 GHz, ranges of 1 to 30 % and any supply, far beyond what any case had sized, so a file outside the tool's reach ran for minutes before failing.
     - Medium
     - The range of *Sizing*, section 1, is held by the reader with the key's name before any simulation, the supplies are read from the specification table, and a buffer load that no cap_cmim can draw is refused there too.
     - ``tests/test_spec_range.py`` and ``tests/test_spec.py`` (each key at and just past both bounds, the band centre, the table's supplies, a garbled limits file)
     - Fixed
   * - K2
     - The cell count was fixed at 16, so every tap paid its own wiring (6.16 fF a tap, ``reference_tap_ff`` of the first pass in ``make size`` at commit e6c5354) whatever the band.
     - Medium
     - The equation step takes the fewest cells that the pitch bound, the varactor row and a Bragg cut-off of three times fmax allow, and the search tries up to 4 more.
     - ``tests/test_size.py`` (cell counts, the Bragg cut-off against 4 N f0 / pi) and ``make size`` at commit e6c5354, whose best trial has 15 cells
     - Fixed
   * - K3
     - The search could trade tail current away although the pair is tail-limited, and the start-up row was judged by a loop gain above 1 at ss, 85 C only, while the cases that failed review had their least loop gain at ss, -40 C. A loop gain of 1.04 gives no start within 20 ns.
     - High
     - The tail stays at the most that the budget allows. Every trial sweeps ss at both temperatures with the nominal tail, and the row is held by a start estimated from the open-end point (settling plus small-signal growth from the injected noise).
     - ``tests/test_search.py`` and ``tests/test_startup.py`` (the estimate by hand, just inside and past 20 ns, in either order). The estimate gave 13.5 ns against the bench's 15.81 ns on the client design (*Sizing*, section 6).
     - Fixed
   * - K4
     - The equation step of commit 005c446 predicted a loop gain of 1.98 at ss with the nominal tail for the client case, where ``imptune cases specs/lo24.toml`` on its result measured 1.04 on the extracted cell (ss, -40 C, 1.08 V), so it would write designs that do not start.
     - High
     - The equation step draws and extracts its result and refuses it, naming the corner and the estimated start, when the start misses the row. The prediction itself is not mended here.
     - ``tests/test_size.py`` (the refusal at 20.0, 20.01 ns and no growth), ``make size-cases`` at commit 95b9294 (ten of eleven refused)
     - Open. The equation step's pair rule and start-up prediction are still kinder than the extracted cell, and its refusal keeps them out of every written design.
   * - K5
     - A search of 40 trials that crashed or was stopped lost every finished trial.
     - Medium
     - The study is kept in Optuna's SQLite storage, and each trial draws from a sampler seeded by its place, so a resumed search repeats no finished trial and writes the same design.
     - ``tests/test_search_storage.py`` (a search stopped when its third trial starts, then resumed, against one run straight through)
     - Fixed
   * - K6
     - The buffer load could only be one cap_cmim of 6.32 to 20 fF, and a larger single cap pushes the client's first tap past the 400 um core.
     - Medium
     - Loads of 0 to 30 fF are drawn as up to three equal caps of at most 12.64 fF in a column toward the centre line, or two in series from 3.16 to 6.32 fF.
     - ``make size-case`` on ``size_buffer_none``, ``size_buffer_series``, ``size_buffer_largest``, ``size_smallest`` and ``size_largest`` (drc, lvs and pex each passed), and ``tests/test_design.py``
     - Fixed
   * - K7
     - In the clean-clone run of commit fe0e6e0 the start-up run of the quarter-pair fault at ss_hot, 1.08 V wrote its open-end sweep and then printed nothing until signoff's time-out 30 min later, and the fault still read as caught, as one of 21 runs with no value. The deck's loop of pauses ended only on its rules, so a transient that stopped on ngspice's 'timestep too small' looped for ever.
     - High
     - The deck counts its pauses to the window end, and a run that outlasts them ends as stalled, which ``imptune startup`` refuses with an error instead of a missing figure.
     - ``tests/test_startup.py`` (the pause count at two windows, a stalled run refused, the codes). In the clean-clone run of commit b5a2764 that point ended in seconds with the error 'timestep too small at 3.08 ns', and the faults took 532 s.
     - Fixed for the hang. The quarter-pair netlist still fails to converge at that point, and signoff counts that run among the 21 without a value, so the fault is caught by the other 20 and by that error.
   * - K8
     - In ``make search-cases`` at commit 7248234 no tune run at tt of ``spec_lo24_lowest_current`` settled in any of 8 trials, so every trial failed and the search ended with an error that named no row, neither a design nor a refusal.
     - Medium
     - A trial whose tune runs do not settle carries its least open-end loop gains at tt and at the slow corners, and a search in which no trial starts is refused on the start-up row with the best of them. A search with any other failure and no completed trial stays an error.
     - ``tests/test_search.py`` (the gains carried, a refusal with the best gains in either order, a crash beside an unstarted trial stays an error, a missing or garbled equation figure). ``imptune cases`` on that case at commit 5f5d1c6 refused it (best 0.895 at tt, 0.724 at ss, -40 C).
     - Fixed

11 Review of the tank's loss
----------------------------

Splitting the tank's loss by part changed the sizing flow of *Imptune architecture*, section 8.1: the equation step's cascade puts the varactor's Q on the varactor alone, the line's gap is searched past 40 um, TopMetal1 under the strip is searched, the tap straps are always wide and the pair takes 2 um fingers (*Sizing*, sections 8 and 9).

The table below gives each finding with the test or run that covers it.

.. list-table:: Findings of the loss split
   :header-rows: 1
   :widths: 7 26 8 24 25 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - L1
     - The equation step's cascade gave the varactor's RF-form Q to the whole tap capacitance, fixed load and wiring included, so its varactor part was 0.61 to 0.90 mS against 0.30 to 0.43 mS on the extracted cell, and its routing term, taken against that cascade, was 0.073 mS against 0.21 to 0.24 mS on the cell (``imptune loss designs/lo24.toml`` at commit 233a3fb).
     - Medium
     - The cascade carries the fixed load and wiring as a lossless capacitance beside the lossy varactor.
     - ``tests/test_loaded.py`` (a lossless fixed part adds to the cell, the Q on part of the C loses less, a garbled value fails) and ``tests/test_loss.py`` (the model's varactor part against G = wC/Q)
     - Fixed. The client design re-sized at commit 27f6e8a takes its routing term from the new cascade, and the swing test against its trial passes.
   * - L2
     - The line's conductors are 57 to 62 % of the loss, and the gap was held at 40 um by the design bound, although the line model holds wider gaps.
     - High
     - The bound reaches 60 um, and the search takes the gap from 40 um up to the widest that the model holds at the trial's width and metal.
     - The lever table of *Sizing*, section 9 (S 55 gave 1.164 against 1.051), ``make size-case`` on ``size_wide_gap`` and ``size_shunt_gap`` (drc, lvs and pex passed), ``tests/test_line.py`` and ``tests/test_search.py`` (the widest gap holds and half a micron more does not)
     - Fixed
   * - L3
     - Pair fingers of 1 um gave less negative conductance for more capacitance than 2 um ones, and the best 2 um counts (10 and 12) leave a quarter-width pair of under 4 or an odd count of fingers.
     - Medium
     - The pair takes 2 um fingers. Its count is still held to multiples of 8 so that the quarter-width fault stays a whole design, which keeps the design from the better counts for the sake of a fault.
     - The lever table of *Sizing*, section 9, and the search of the client case
     - Open. The fix is a quarter-width fault that cuts the finger width instead of the count, after which counts of 10 and 12 (about 0.04 more loop gain) can be searched. It was not made.
   * - L4
     - TopMetal1 under the strip lowers R by 31 % but raises C by 51 % in the closed form and by 66 % in the solve of the tests, so the closed form reads the shunt line's C 7 % low.
     - Medium
     - The shunt is searched both ways. The closed form is not mended.
     - ``tests/test_line_solve.py`` (the shunt's C within 3 % of the solve, a listed miss at 0.929)
     - Open
   * - L5
     - The layout contacts each varactor finger at one end, while the kit's subcircuit fixes two gate contacts, so the simulated varactor is about 1 % of loop gain kinder than the drawn one (150.2 against 143.3 ohm of closed-form gate resistance for one and two contacts, evaluated once in the lever study).
     - Low
     - None. Simulating one contact needs a local copy of the kit's subcircuit, which the project does not make.
     - The hand figure in *Sizing*, section 9
     - Open
   * - L6
     - The equation step predicts the band 1 to 5 % low on every case, and the cause named at the last review, the varactor C averaged over a fixed 0.6 V peak, had never been tested.
     - Medium
     - The step can average each tap's C over its own predicted swing. That moves both ends by under 0.6 points, so the tool keeps the fixed average. The pair's large-signal C is the next suspect.
     - ``tests/test_swing.py`` and ``make predict-cases`` (*Sizing*, section 10)
     - Open
   * - L7
     - The search predicted its chosen design with the wiring of the equation result's extracted cell, a 32-finger pair of 2 um, so the client design chosen at commit da09783 was predicted -4.83 % and -6.89 % against its trial, past the 5 % check.
     - High
     - The chosen design is predicted with the wiring and routing of its own extracted cell, as the equation step's second pass does with its first.
     - ``tests/test_search.py`` (the chosen design's own reference reaches the report, the first pass's is left alone). ``make size`` at commit 27f6e8a gave -2.37 % and -3.85 %.
     - Fixed
   * - L8
     - The re-sized client design tunes 12.83 % at its least corner, and half its varactor keeps a predicted 6.53 %, so the halved-varactor fault passes the 6 % row.
     - High
     - None in the design, which is not narrowed to catch a fault. The fault is a pending item of the signoff.
     - The ``halved_varactor_fingers`` fault of the whole signoff run, and ``tests/test_size.py`` (the committed design hides no fault, a listed miss)
     - Open

12 Core completion
------------------

The line check, the model line from measured geometry, the corner summary and the line's metal corners completed the verification of the core (*Imptune architecture*, sections 4.4, 5.2, 5.4 and 7). The table below gives what they found and what covers it, with one gap of the documents (M5).

.. list-table:: Findings of the core completion
   :header-rows: 1
   :widths: 7 26 8 24 25 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - M1
     - The model line was built from the design file, so a strip drawn at another width or pitch passed every bench.
     - Medium
     - The line check writes the measured geometry, and the model line is built from it. Search trials, which draw no core, keep the design's geometry and say so in the model line's header.
     - ``tests/test_model_line.py`` (measured against planned line, element by element within 0.2 %) and the line check in ``make test``
     - Covered
   * - M2
     - A row of shield bars deleted in the layout template passes DRC, LVS and extraction.
     - High
     - The line check counts the bars of every cell against the drawing rule.
     - The ``deleted_shield_bar_row`` fault, caught in the ``.ci/run`` of commit 3e3368d
     - Covered
   * - M3
     - A start-up run with the fast line at tt and 1.32 V stopped with a timestep too small at its first pause, in KLU only.
     - Medium
     - The start-up testbench repeats a run that KLU stops so with the default solver, and merges the samples that the pause prints at one time. The tune testbench has no such repeat, and none of its runs has failed so.
     - ``tests/test_startup.py`` (repeat on a stand-in failure, no repeat on other failures) and ``tests/test_tune.py`` (samples at one time), and the fast metal-corner run (*Resonator*, section 7)
     - Fixed
   * - M4
     - Only the worst value of each row was reported, so the datasheet could not show the spread over the corners.
     - Low
     - ``imptune summary`` writes every row at every corner with the margin of the worse end, and its worse end is held to signoff's own table after every signoff run of ``make test``.
     - ``tests/test_summary.py``, ``tests/test_summary_run.py`` and the ``corner_summary_swap`` fault
     - Covered
   * - M5
     - Start-up figures stood as met without their 1 ns supply ramp, which slow regulators do not give.
     - Low
     - *Sizing* and *Resonator* name the ramp and ramped reference.
     - No test; read from the start-up deck of commits c776b9d and 27f6e8a
     - Fixed

13 Bias cell
------------

The core's window of reference currents and the comparison of three beta multipliers chose the temperature-flat form (*Bias cell*, sections 2 and 3). The table below gives what the bias work found.

.. list-table:: Findings of the bias cell
   :header-rows: 1
   :widths: 7 26 8 24 25 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - B1
     - The specification file budgets the reference from 0.74 to 1.26 of nominal, but the client core starts within 20 ns only from 0.800 at ss, -40 C, 1.08 V, where below it the swing settles under 0.6 Vpp.
     - High
     - The cell is chosen on the measured window (0.800 to 1.395, ratio 1.74). The temperature-flat form spreads 1.20 times and gives 1.039 of nominal at that corner.
     - The window runs of *Bias cell*, section 2. The core on the drawn cell is held in every testbench by the next part of the bias work.
     - Open, in ``imptune:bias:feeds_tail``
   * - B2
     - The first cut powers up in 99 to 293 ns after a 1 ns ramp, because about 1 uA charges the gates of its output mirror, where the tail must settle within 8 ns.
     - High
     - A second cut at schematic level, with the output off the loop and a kicked start, comes up in 1.1 to 9.6 ns but overshoots to 1.63 of the tail at ff, 85 C, 1.32 V, and the core's mirror alone takes about 8.5 ns on an ideal ramped reference. The next cut must speed up the core's first mirror stage with the cell before ``t_bias_ns`` is bounded at 8 ns and the start-up fault is planted.
     - The bias testbench, whose ``t_bias_ns`` reads the window end at every corner today
     - Open, in ``imptune:bias:cell``
   * - B3
     - The tail spreads with sigma/mean 0.0905 over 30 mismatch samples at tt, over the 0.05 of the ``tail_spread`` stretch row, while the cell's own output spreads 2.2 % a sigma.
     - Low (stretch row)
     - None yet. The spread is the core's two-stage tail mirror, whose input devices are small.
     - The ``tail_spread`` stretch row of every signoff run
     - Open, in ``imptune:stretch:tail_spread``
   * - B4
     - The first power-up measure took the first time the averaged tail passed 90 %, which the charging current of the 1 ns ramp met near 1 ns at every corner.
     - High
     - The measure takes the last rise through 90 % and reads the window end where the tail ends below it.
     - ``tests/test_bias.py`` (a charging spike before the rise, a dip after it)
     - Fixed

