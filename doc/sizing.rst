Sizing
======

1 Flow
------

The sizing tool turns a specification file into a sized design file in two steps. The equation step (``imptune size SPEC``) chooses every size from the closed-form line, the loaded-line cascade and ngspice characterisation of the devices in the kit's RF form. The search (``imptune search SPEC``, run by ``make size``) then draws, extracts and simulates candidate designs around the equation result with Optuna and keeps the best. Both run on a developer's machine and never in CI, which builds every view from the committed design file.

A specification file holds the band, the margin kept on each side of it, the tuning range and its target window, the current budget with the bias cell's and mirror's spread, the buffer load per side, the supplies and the loop gain wanted at start-up. The client case is ``specs/lo24.toml``.

The table below gives the range of specifications that the tool sizes. A malformed or incomplete file, or one outside this range, is refused with the name of the key before any simulation, and nothing is written. The supplies are read from the specification table (the corners' supply and the start-up row's three supplies), and the corners are always its seven.

.. list-table:: Range of the sizing tool
   :header-rows: 1
   :widths: 50 50

   * - Key
     - Range
   * - Band centre, the mean of ``band.low_ghz`` and ``band.high_ghz``
     - 20 to 28 GHz, each edge within 19 to 29 GHz
   * - ``band.margin_pct``
     - 0 to 5 %
   * - ``tuning.min_pct``, ``tuning.target_low_pct``, ``tuning.target_high_pct``
     - 6 to 12 %
   * - ``current.core_max_ma``
     - 1.5 to 3 mA
   * - ``current.budget_ma``
     - 1.2 to 3 mA, at most ``core_max_ma``
   * - ``current.tail_min_ma``, ``current.tail_max_ma``
     - 0.5 to 2.5 mA
   * - ``current.bias_low_pct``, ``current.bias_high_pct``, ``current.mirror_pct``
     - -40 to 0 %, 0 to 40 % and 0 to 15 %
   * - ``load.buffer_ff``
     - 0 to 30 fF per side
   * - ``supply.low``, ``supply.vdd``, ``supply.high``
     - 1.08, 1.2 and 1.32 V
   * - ``startup.loop_gain``
     - 1 to 3

The buffer load is drawn as one or more cap_cmim per side. No cap is drawn for 0 fF, equal caps in parallel carry a load from the smallest cap_cmim (6.32 fF) up, and two equal caps in series carry a load from 3.16 to 6.32 fF. No cap_cmim is small enough for a load above 0 and under 3.16 fF, so the design reader refuses it with the key's name.

Within the range, each specification gets a design or a refusal. A refusal names the row that cannot be met, the corner and the best figure reached, and no design file is written. The table below gives the refusals.

.. list-table:: Refusals of the sizing tool
   :header-rows: 1
   :widths: 20 80

   * - Row
     - Refused where
   * - ``core_current``
     - the tail that the budget allows at the highest corner lies below the specification's ``tail_min_ma``, or even the fewest tail fingers exceed it
   * - ``startup``
     - no pair size gives a negative conductance at ss, 85 C, the low supply and the lowest budgeted tail, or the equation step predicts a loop gain of 1 or less at the worse slow corner with the nominal tail (the report gives the tail that a loop gain of 1 would need)
   * - ``band_low``, ``band_high``
     - the largest fixed load cannot bring the band down to its target, or the shortest pitch cannot bring it up
   * - ``tuning_range``
     - the equation step predicts a range at the weakest corner under the row
   * - any binding row
     - a search none of whose trials meets the rows that it measures, each named with its best figure

2 Equation step
---------------

The table below gives the choices that the equation step does not search, with the reason for each.

.. list-table:: Fixed choices of the equation step
   :header-rows: 1
   :widths: 30 70

   * - Choice
     - Reason
   * - Varactor fingers of 1 um at L = 0.13 um
     - The shortest gate gives the best RF-form Q near threshold (13.6 against 3.6 at 0.25 um). Fingers of 0.5 um lose Q to the gate contact, and fingers of 2 um gain under 10 % (*Varactor*).
   * - Pair fingers of 2 um at L = 0.13 um
     - More negative conductance for less capacitance than 1 um fingers of the same total width (section 9). The finger count stays a multiple of 8, because the quarter-width pair must be a whole design of at least 4 fingers.
   * - Wide tap straps (``wide_taps``)
     - They take about 0.055 mS off the client core's loss at ss, -40 C for 1.9 fF more wiring a tap (section 9).
   * - Short-gate tail mirror, 2 uA to 60 uA to the tail
     - It settles within the start-up budget (*Tail mirror settling within the start-up budget*, candidate B).

The step then runs in this order. Every ngspice run uses one thread and its own folder. The cell count, the tail and the pair are chosen by the rules below, and the line, the varactor, the fixed load and the pitch by the cascade.

1. The varactor is characterised at the seven corners of the specification table, per finger, in the RF form.
2. The tail takes the most even NMOS fingers whose settled current (``imptune mirror``'s testbench at tt) lies within the specification's tail bounds and keeps the core within the budget at the highest corner, that is the budget over 1.26 x 1.08 for the client case. That settled tail is the design file's ``settled_tail_tt_ma``. The ``tail_ma`` of the ``[mirror]`` table is the drawn ratio times the stage current, which the mirror exceeds at tt (1.44 mA drawn against 1.882 mA settled for 48 fingers in the equation step of ``make size-cases`` at commit 53b5eae).
3. The pair takes the fewest fingers that reach 95 % of the largest negative conductance at ss, 85 C, the low supply and the lowest budgeted tail (0.74 x 0.92 of the nominal tail), because the pair is tail-limited and more fingers add only capacitance.
4. The cell count is the fewest whose pitch on the longest line that fits the core stays within the 25 um pitch bound, whose varactor row fits its cell and whose Bragg cut-off, with the largest cell capacitance, is at least three times the predicted fmax. Each tap costs its own routing loss and wiring capacitance (6.16 fF per tap on the client's first pass, ``make size`` at commit e6c5354), so fewer taps leave more of the tank to the varactor. For the client case that is 13 cells. The Bragg cut-off of a uniformly loaded quarter-wave line is 4 N / pi times its resonance, so any count from 3 holds it, and the pitch bound is what sets the count in this range.
5. For each line of W = 6, 8 or 10 um and S = 35, 40, 50 or 55 um, with and without TopMetal1 under the strip, where the line model holds that geometry, and the cell count of step 4, the varactor fingers (an even count, so that half of them is a whole design) are chosen so that the least range over the seven corners lies nearest the middle of the target window, and the fixed load and pitch centre the predicted band on the middle of the band goals. The longest pitch that keeps the core inside 400 um is tried first with the fixed load that centres the band. Where less than the smallest cap_cmim would do, the load is 0 or that cap and the pitch is shortened. The line with the least predicted loss at the varactor's least Q is kept.
6. This first pass is drawn, extracted and merged (``imptune reduce``). Its wiring capacitance per tap, its wiring at the open end and its routing loss, the open-end loss of the extracted cell less the cascade's, are the reference of the second pass, which repeats step 4 with them. The design file names the reference cell.

The prediction is the transverse resonance of the cascade with the large-signal varactor C (averaged over a 0.6 V peak swing) and its RF-form Q, with the fixed load and the reference wiring lossless beside it on every tap, and the pair's RF-form capacitance, the buffer load and the reference wiring at the open end. The design file's ``[sizing]`` table records the specification, the method, the predicted tuning ends and range, the range with half the varactor fingers, the predicted loop gain at ss, 85 C and the low supply with the lowest budgeted tail and with the nominal one, the quarter-width pair's conductance at the weakest point, the settled tail at tt, the band with every MIM at cap_wcs and cap_bcs, and the reference. The routing loss of the reference is kept as measured, and a negative one means that the cascade overstates the cell's loss. A pair that is no multiple of 4 or an odd varactor count is refused, because the quarter-width pair or the halved varactor would then be no whole design.

The start-up prediction is made at both slow corners, ss at 85 C and at -40 C with the low supply. At each, the pair's conductance is taken at the lowest budgeted tail and at the nominal one, and the tank's loss with the varactor rows of that corner (characterised at 1.2 V). The corner with the lower loop gain at the nominal tail is reported as ``startup_corner``. The design file also holds the tail at tt that would give a loop gain of 1 there, from a power law through the two tails, the Bragg cut-off and the tail at the highest corner.

The equation step refuses a design whose predicted loop gain at the worse slow corner and the nominal tail is not above 1, or whose predicted range at the weakest corner is under the row. It exits 1 with the row, the corner and the figure, and writes no file.

3 Cases and the five per cent check
-----------------------------------

``make size-cases`` and ``make search-cases`` (``imptune cases``) size each specification case, by the equation step or by the search, then draw and extract the design and run on it what a search trial runs: the sign-off tune deck at tt, 27 C and 1.2 V, and the open-end sweeps of section 4. Each case prints one line, either the refusal or the predicted against the simulated tuning ends, the range at the weakest corner, the loop gain at the worse slow corner with the nominal tail and the least at the lowest budgeted tail, the start estimated from that point, the core current at tt times the highest corner factor, whether the rows that a trial measures are met, and the faults that the sizing report says the design would hide. A sized case passes the check when both tuning ends are within 5 %. A tune point that does not settle leaves nothing to compare, and the case misses. A refusal is no miss. The target fails when a sized case misses or a case cannot be sized or checked.

The ten cases of ``tests/cases/`` and the client case cover the range of section 1. The table below lists them.

.. list-table:: Specification cases
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Moved from the client case
   * - ``specs/lo24.toml``
     - the client case, 24.00 to 24.25 GHz, 10 fF, 2.7 mA budget, range 8 to 10 % aimed, 6 % required
   * - ``spec_lo20``
     - band 19.90 to 20.10 GHz, the low end of the band range
   * - ``spec_lo22``
     - band 22.00 to 22.40 GHz
   * - ``spec_lo26_low_current``
     - band 25.80 to 26.10 GHz on a 2.2 mA budget, tail 1.25 to 1.6 mA
   * - ``spec_lo28``
     - band 27.85 to 28.15 GHz, the high end of the band range
   * - ``spec_lo24_no_load``
     - no buffer load, the smallest
   * - ``spec_lo24_heavy_load``
     - 20 fF of buffer load a side
   * - ``spec_lo24_load30``
     - 30 fF of buffer load a side, the largest
   * - ``spec_lo24_lowest_current``
     - 1.5 mA core current row and 1.35 mA budget, tail 0.8 to 0.95 mA, the lowest
   * - ``spec_lo24_wide_range``
     - 10 % required, 11 to 12 % aimed, the widest
   * - ``spec_lo24_narrow_range``
     - 6 to 7 % aimed, the narrowest

The table below gives ``make size-cases CASE_JOBS=2`` at commit 95b9294, which took 509 s on 8 cores beside a sign-off run. Ten of the eleven equation results are refused on the start-up row, because their extracted cells' open-end loop gain at ss, -40 C, 1.08 V and the nominal tail is too low for a start within 20 ns. The figure is the estimated start and that loop gain.

.. list-table:: Equation step of every case
   :header-rows: 1
   :widths: 26 14 60

   * - Case
     - Outcome
     - Figures
   * - ``specs/lo24.toml``
     - refused
     - startup: 32.4 ns, loop gain 1.036
   * - ``spec_lo20``
     - refused
     - startup: 112.6 ns, loop gain 1.011
   * - ``spec_lo22``
     - refused
     - startup: 22.9 ns, loop gain 1.063
   * - ``spec_lo24_heavy_load``
     - refused
     - startup: no growth, loop gain 0.926
   * - ``spec_lo24_load30``
     - refused
     - startup: no growth, loop gain 0.984
   * - ``spec_lo24_lowest_current``
     - refused
     - startup: no growth, loop gain 0.641 with 0.863 mA of tail at tt
   * - ``spec_lo24_narrow_range``
     - sized
     - fmin 23.448 / 24.134 GHz (-2.84 %), fmax 25.164 / 26.377 GHz (-4.60 %), within 5 %; range 8.51 %, loop gain 1.14 at ss, -40 C and 0.93 at the lowest tail, start about 14.1 ns, 2.487 mA at the highest corner; misses band_low (fmin over 24.00 GHz), and the quarter pair would start
   * - ``spec_lo24_no_load``
     - refused
     - startup: 23.2 ns, loop gain 1.056
   * - ``spec_lo24_wide_range``
     - refused
     - startup: no growth, loop gain 0.856
   * - ``spec_lo26_low_current``
     - refused
     - startup: no growth, loop gain 0.777 with 1.490 mA of tail at tt
   * - ``spec_lo28``
     - refused
     - startup: no growth, loop gain 0.867

The one sized case is within 5 % at both ends, and the equations predict both ends low, the top end by more, as before. Every equation result takes 13 cells and a 32-finger pair (24 fingers for ``spec_lo24_lowest_current``), the pair that reaches 95 % of the largest negative conductance at ss, 85 C and the lowest tail. Each search of section 7 and of the client case found 16 fingers better, and the equation step's own prediction of the start (1.98 at ss with the nominal tail for the client case, equation step of commit 005c446) is far kinder than the extracted cell (1.04 in ``imptune cases specs/lo24.toml`` on that result). That is why the equation step draws and extracts its result before writing it. The pair rule and the start-up prediction remain faults of the equation step, which the refusal keeps out of every written design, and the search is the tool's sizing step for every case.

4 Search
--------

``imptune search SPEC`` (``make size`` for the client case) starts from the equation result and asks Optuna for designs around it. Each trial writes its design file into its own folder, renders it, draws ``swvco_active`` with Magic, extracts it with ``signoff extract``, merges its fingers with ``imptune reduce`` and runs, on that netlist with the model line in the RF form:

* the open-end sweep, ``vctrl`` at 0, 0.2, 0.4 to 0.8 in 0.1 V steps, 1.0 and 1.2 V, at tt, 27 C and 1.2 V; at ss, 85 C and -40 C and at ff, 85 C, all at the low supply with the reference at its lowest budgeted value (0.74 of nominal for the client case); at ff, -40 C and the high supply; and at ss, 85 C and -40 C, both at the low supply with the nominal reference;
* the sign-off tune deck at tt, 27 C and 1.2 V, at ``vctrl`` = 0, vdd/2 and vdd.

A trial that does not draw, extract, simulate or settle is a failed trial and scores nothing. The searched parameters are the cell count (the equation result's up to 4 more, because fewer cells would need a pitch past its bound), the strip width (the equation result's, plus or minus 2 um, 5 to 10 um), TopMetal1 under the strip or not, the gap (40 to 60 um in steps of 5 um, held to the widest that the line model holds at that width: 2W + S up to 75 um, and S up to 10 times the shield depth, 49 um over the shunt), the varactor fingers (the equation result's, rounded up to an even count, plus or minus 2, in even counts so that half of them is a whole design), the pair (16 to 32 fingers of 2 um in steps of 8, so that a quarter of it is a whole design), and a shift of the band's target of -6 to +2 % in steps of 0.25 %. The tail is not searched. It stays at the equation step's count, the most fingers whose settled tail at tt keeps within the specification's bounds and the budget at the highest corner, because the pair is tail-limited and its loop gain follows the tail. The tap straps are always wide. The fixed load and the pitch are not searched: each trial centres its predicted band on the shifted target with the equation step, and the shift takes up the equations' error on the extracted cell.

The objective is the least margin over the rows that the trial measures: the loop gain at the lowest budgeted tail against the specification's 1.5, the band ends at tt against the band with its 3 % margin, the range at the weakest corner (the tt range scaled by the least sweep span over the tt one) against the target window, earning nothing above its top, the core current times the highest corner factor against the budget, and the least swing against 0.6 Vpp. A trial that misses one of the last five scores -1 less its worst miss, below every trial that meets them. A trial that meets them scores its least margin, less a thousandth of its current over the budget. The quarter-width pair is never an objective.

The sampler is Optuna's TPE with seed 24, the trial count is the only limit, and the trials run one after another, each with one ngspice thread for each of its seven sweeps and its tune deck. The study is kept in Optuna's storage, a SQLite file in the build folder, and each trial draws from a sampler seeded by the seed and the trial's place, so a stopped search resumes without repeating a finished trial and writes the design that an uninterrupted one would (README, section 2). The equation result is the first trial. The best trial that meets the rows the search measures is written. Where no trial meets them, the search exits 1, names each row that no trial met with its best figure, and leaves the design file alone. The sized design file records the specification, the sampler, the seed, the trial count, the best trial and the first trial that met the rows the search measures, with the best trial's figures and the equation step's predictions for the chosen design.

A search reproduces its design only if each extraction of a layout gives the same netlist. Magic names the nodes of an extracted net in an order that follows its memory addresses. Two search runs of 2026-12-22 and 2026-12-23 extracted the same layout of trial 3 into merged netlists whose node names differed on 146 lines, and the objective of that trial moved by 1e-4 (-1.0234 against -1.0235). Two further extractions of that layout with ``signoff extract`` gave different netlists, and two with address randomisation off (``setarch -R``) gave the same netlist byte for byte. Trials are therefore built with address randomisation off. The build fails where ``setarch -R`` cannot run.

5 Search against random sampling
--------------------------------

``make size`` and ``make size-random`` were run on the client case at commit a902337, 40 trials each with seed 24, with the tail range of that commit (46 to 54 fingers), which reached past the budget. Only ``make size`` was run again with the tail held within the bounds (section 6). Optuna's TPE draws its first 10 trials at random from the same seed, so both samplers share trials 0 to 9. The table below gives, for each sampler, the trials that failed (a tune point that did not settle), the first trial that met every row that the search measures (band, tuning range at the weakest corner, swing, core current and a loop gain above 1 at ss with the nominal tail), the first that also met every goal with a loop gain of 1.0 or more at the lowest tail, and the best objective after 10, 20, 30 and 40 trials. Trial numbers count from 0.

.. list-table:: TPE against random sampling on the client case
   :header-rows: 1
   :widths: 16 14 14 16 10 10 10 10

   * - Sampler
     - Failed trials
     - First meeting the rows
     - First meeting the goals, loop gain 1.0 or more
     - Best of 10
     - Best of 20
     - Best of 30
     - Best of 40
   * - TPE
     - 1, 4, 7
     - 2
     - 24
     - -0.429
     - -0.342
     - -0.270
     - -0.270
   * - Random
     - 1, 4, 7, 15, 19
     - 2
     - 39
     - -0.429
     - -0.392
     - -0.378
     - -0.334

Both samplers met the measured rows at the third trial, so the rows alone do not separate them. TPE found the six-finger varactor with an 8 um strip, a 16-finger pair and about 7.7 fF of fixed load in trial 24, and its best objective stopped at trial 25 (loop gain 1.10 at the lowest tail, 1.30 at ss with the nominal tail). Random sampling reached a loop gain of 1.00 and 1.18 in its last trial. A second ``make size`` run, made at the same time as the first, wrote the same design file byte for byte.

No trial reached the loop gain of 1.5 at the lowest tail that the specification file asks for. The best, 1.10, leaves the loop-gain margin at -0.27, and it is the least margin of every trial that met the rows, so the objective was the loop gain throughout.

6 Client design
---------------

``designs/lo24.toml`` is the result of ``make size`` at commit da09783 (trial 34 of 40, 2725 s on 8 cores beside ``make predict-cases``), written again by the same command at commit 27f6e8a, which resumed the finished study and predicted the chosen design with the wiring of its own extracted cell (151 s). The table below gives its sizes.

.. list-table:: Sizes of the client design
   :header-rows: 1
   :widths: 40 60

   * - Part
     - Size
   * - Line
     - 13 cells of 24.1 um, W = 8 um, S = 49 um, TopMetal2 on TopMetal1, wide tap straps
   * - Varactor
     - 12 fingers of 1 um at L = 0.13 um per conductor per cell
   * - Fixed load
     - none
   * - Pair
     - 16 fingers of 2 um at L = 0.13 um per side
   * - Tail mirror
     - 2 uA to 60 uA in the PMOS stage, 2 to 48 NMOS fingers of 3 um at L = 0.25 um, 1.882 mA settled at tt in the mirror testbench
   * - Core
     - 389.76 x 128 um

Trial 2 was the first to meet the rows that the search measures. The best trial measured a least loop gain of 1.226 at the lowest budgeted tail and 1.472 at ss, -40 C, 1.08 V with the nominal tail, against 1.05 and 1.24 for the 15-cell design of commit 7248234, and an estimated start of 10.7 ns there. The equation step predicts 22.027 and 24.699 GHz for it, -2.37 % and -3.85 % against the trial's tune run at tt (22.561 and 25.689 GHz).

The table below gives the binding rows of ``signoff run signoff/swvco.toml`` on this design at commit 27f6e8a with its views rebuilt (the run's ``rebuilt`` item failed on the varactor view, which carries the design's finger count and was then regenerated with ``make varactor-table``), worst over the corners, and the start-up row over the three supplies.

.. list-table:: Binding rows of the client design after extraction
   :header-rows: 1
   :widths: 24 22 22 32

   * - Row
     - Worst
     - Where
     - Limit
   * - tuning_range
     - 12.83 %
     - tt_hot
     - 6 % or more
   * - band_low (fmin)
     - 22.597 GHz
     - tt_hot
     - 24.00 GHz or less
   * - band_high (fmax)
     - 25.658 GHz
     - tt_cold
     - 24.25 GHz or more
   * - startup
     - 12.38 ns
     - ss_cold, 1.08 V
     - 20 ns or less
   * - swing
     - 1.190 Vpp
     - ss_cold
     - 0.6 Vpp or more
   * - core_current
     - 2.154 mA
     - ff_hot
     - 3 mA or less
   * - swing_mismatch
     - 1.248 Vpp
     - tt, sample 4
     - 0.6 Vpp or more
   * - core_width, core_height
     - 389.76 um, 128 um
     - swvco_core
     - 400 um and 150 um or less
   * - core_current_mismatch
     - not measured
     - none
     - 3 mA or less, open until the bias bench exists

The start-up figure of this table is measured from the start of a 1 ns supply ramp from 0 V, with the ideal 2 uA reference ramped with the supply, and holds for that ramp only.

The range of 12.83 % lies above the 8 to 10 % window of the specification file, which the search does not reward but does not hold, so Kvco is about 2.6 GHz/V on average over the 1.2 V of ``vctrl`` (12.83 % of about 24.1 GHz at tt_hot in that run). Half of the 12 varactor fingers keep a predicted 6.53 % at the weakest corner, and the ``halved_varactor_fingers`` fault of the same run did not fail the tuning-range row. The fault is a pending item of the signoff, and the design is not narrowed to catch it (*Design review*, section 1, R2).

The loop gain of 1.5 at the lowest tail is a goal of the specification file, not a binding row. The best figure is 1.226 (trial 34 above). The three recorded attempts of this issue's levers are the lever study of section 9 (best 1.338 for a 10-finger 2 um pair with W = 10 um and S = 55 um, which the quarter-width fault does not allow), the search of commit da09783 and the 15-cell design before it (1.05). The limiting loss is the line's conductors (section 8).

The least reference that still starts the core within 20 ns at ss, -40 C, 1.08 V was measured with ``imptune startup --vdd 1.08 --reference-scale K --no-early-end`` on the netlist and header of that corner's start-up run of this sign-off. At 0.80 of the 2 uA reference the core started in 16.71 ns (0.615 Vpp settled). At 0.74, the specification file's low end of the bias spread, it had not started at 21 ns (0.529 Vpp settled), nor at 0.67 or 0.60. The same runs on the 15-cell design gave a start in 18.96 ns at 0.93 and none at 0.90, so the window for the bias cell has widened from 0.93 to 0.80 of the reference.

7 Other cases
-------------

The table below gives ``make search-cases CASE_JOBS=3`` at commit 7248234 (8 trials a case, seed 24), which took 2345 s on 8 cores beside a clean-clone CI run. With 8 trials every case ends within Optuna's 10 random start-up trials. A refusal names the row that no trial met and its best figure.

.. list-table:: Search of every case, 8 trials each
   :header-rows: 1
   :widths: 26 14 60

   * - Case
     - Outcome
     - Figures
   * - ``spec_lo20``
     - refused
     - startup: best estimated start 45.0 ns
   * - ``spec_lo22``
     - sized
     - fmin -2.07 %, fmax -4.08 %, within 5 %; range 10.81 %, loop gain 1.12 at ss, -40 C and 0.94 at the lowest tail, start about 17.3 ns, 2.481 mA at the highest corner, rows met
   * - ``spec_lo24_heavy_load``
     - refused
     - startup: best estimated start 20.8 ns
   * - ``spec_lo24_load30``
     - refused
     - startup: best estimated start 21.7 ns
   * - ``spec_lo24_lowest_current``
     - refused
     - startup: no trial of 8 started, best least open-end loop gain 0.895 at tt and 0.724 at ss, -40 C, 1.08 V, with 0.863 mA of tail settled at tt (run of commit 5f5d1c6, below)
   * - ``spec_lo24_narrow_range``
     - sized
     - fmin -3.00 %, fmax -4.03 %, within 5 %; range 6.47 %, loop gain 1.36 at ss, 85 C and 1.15 at the lowest tail, start about 12.1 ns, 2.435 mA, rows met
   * - ``spec_lo24_no_load``
     - sized
     - fmin -2.60 %, fmax -4.38 %, within 5 %; range 10.06 %, loop gain 1.17 and 0.99, start about 15.0 ns, 2.430 mA, rows met
   * - ``spec_lo24_wide_range``
     - refused
     - startup: no trial grows at ss with the nominal tail
   * - ``spec_lo26_low_current``
     - refused
     - startup: best estimated start 90.5 ns
   * - ``spec_lo28``
     - sized
     - fmin -2.67 %, fmax -4.96 %, within 5 %; range 12.30 %, loop gain 1.12 and 0.94, start about 15.4 ns, 2.430 mA, rows met

Every case that the search sized is within 5 % at both ends, as was the 15-cell client design of commit 7248234 (-2.74 % and -4.19 % against its best trial's tune run at tt). In the run of commit 7248234 none of the 8 trials of ``spec_lo24_lowest_current`` completed, because no tune run at tt settled, and the search ended with an error that named no row. A search in which no trial starts at tt is now refused on the start-up row with the best loop gains of its trials. Its line in the table is from ``imptune cases tests/cases/spec_lo24_lowest_current.toml --search --trials 8 --seed 24`` at commit 5f5d1c6, whose trials are the same draws as those of ``make search-cases``. The equation step predicts a loop gain of 1.35 at ss with that tail, where the extracted trials reach 0.72, which is the same kind prediction as the client case's (section 3). The refusals of ``spec_lo24_heavy_load`` and ``spec_lo24_load30`` are within 1.7 ns of the row after 8 trials and were not searched further. The start-up row holds back every refused case, so the next sizing issue, which lowers the tank's loss, takes them up.

8 Tank loss by part
-------------------

The start-up margin of every case is set by the tank's loss at the open end against the pair's negative conductance. ``imptune loss`` measures that loss on the extracted cell of a design with the open-end bench and the tail off, at the ``vctrl`` of least loop gain of each corner, first whole and then with one loss removed at a time: the model line without R and G, every varactor replaced by an ideal capacitor of its small-signal C at that corner and ``vctrl``, every cap_cmim by the kit model's C, every extracted routing resistor shorted (and those of the ``la`` and ``lb`` nets alone), and the pair replaced by the ideal C that keeps the resonance where the pair puts it. A part is the whole less the run without it. The same split is made on the equation step's cascade.

The table below gives ``python3 -m imptune.cli loss designs/lo24.toml`` at commit 233a3fb on the 15-cell client design of commit 7248234 (47 s on 8 cores).

.. list-table:: Open-end loss of the 15-cell client design by part, extracted cell
   :header-rows: 1
   :widths: 30 23 23 23

   * - Part
     - tt, 27 C, 1.2 V, vctrl 0 V
     - ss, -40 C, 1.08 V, vctrl 0.4 V
     - ss, 85 C, 1.08 V, vctrl 0 V
   * - Whole
     - 1.586 mS at 23.64 GHz
     - 1.625 mS at 24.31 GHz
     - 1.534 mS at 23.92 GHz
   * - Line conductors
     - 0.978 mS (61.6 %)
     - 0.921 mS (56.7 %)
     - 0.955 mS (62.3 %)
   * - Varactors, RF form
     - 0.312 mS (19.7 %)
     - 0.425 mS (26.2 %)
     - 0.295 mS (19.2 %)
   * - Routing, every extracted resistor
     - 0.235 mS (14.8 %)
     - 0.213 mS (13.1 %)
     - 0.223 mS (14.5 %)
   * - Of which the ``la`` and ``lb`` taps
     - 0.185 mS (11.7 %)
     - 0.170 mS (10.4 %)
     - 0.175 mS (11.4 %)
   * - Fixed and buffer loads
     - 0.0004 mS
     - 0.0004 mS
     - 0.0004 mS
   * - Pair input
     - 0.004 mS (0.2 %)
     - 0.006 mS (0.3 %)
     - 0.005 mS (0.3 %)
   * - Sum of the parts
     - 96.4 %
     - 96.3 %
     - 96.4 %

The parts add to the whole within 3.7 % at every corner, inside the 10 % that the command holds, and the run with every part removed leaves no loss. The remainder is an interaction of the pair with the tap routing: with the ``la`` and ``lb`` resistors shorted, the pair's part at ss, -40 C rises from 0.006 to 0.063 mS. The line part agrees with a hand calculation of a shorted line's conductor loss seen at its open end, from the model line's R and the measured frequency, to 0.996 at each corner. At ss, -40 C the split is close to the one made on the 16-cell design of the first sizing review (1.64 mS, line 55 %, varactors 27 %, routing 13 %).

In the same run, at commit 233a3fb, the equation step's cascade overstated the whole by 10 to 20 %, with its line part close to the cell's (0.96 to 1.03 mS) and its varactor part 0.61 to 0.90 mS. That cascade applied the varactor's Q to the whole tap capacitance, fixed load and wiring included. With that Q on the varactor's own C its part would have been 0.357, 0.565 and 0.354 mS, against 0.312, 0.425 and 0.295 mS on the cell, and its routing term was 0.073 mS, because it was taken as the cell's loss less the overstated cascade of the first pass. From commit 1e3030c the cascade puts the Q on the varactor alone (section 2). The split was not run again on that cascade.

9 Levers on the tank's loss
---------------------------

Each lever below was tried on the 15-cell client design of commit 7248234, with its extracted cell and the open-end sweeps of a search trial: the least loop gain over the scaled corners and tt at the lowest budgeted tail, and over ss with the nominal tail. Where the lever moves the band, the fixed load (or, under the smallest cap_cmim, the pitch) recentres the tt open-end band on the client's own centre of 23.92 GHz within 0.15 %. The runs were made on the working tree between commits 233a3fb and da09783, with the gap bound raised in a copy of it for gaps above 40 um. Their scripts were not committed, and every lever that was kept is now a design key or a choice of the sizing flow, so a search trial repeats it.

.. list-table:: Levers on the 15-cell client design, open-end sweeps of the extracted cell
   :header-rows: 1
   :widths: 34 16 14 14 22

   * - Variant
     - Loss at ss, -40 C (mS)
     - Loop gain, lowest tail
     - Loop gain, ss nominal
     - Range at tt and weakest corner, width
   * - Client design (W 7, S 40, 1 um x 16 pair)
     - 1.625
     - 1.051
     - 1.244
     - 8.81 / 8.31 %, 399.7 um
   * - TopMetal1 under the strip, not recentred (band up 7.2 %)
     - 1.578
     - not run (1.557 at tt, nominal tail)
     - 1.266
     - 24.5 to 26.7 GHz at tt
   * - Wide tap straps, not recentred (band down 2.5 %)
     - 1.570
     - not run (1.594 at tt, nominal tail)
     - 1.312
     - 22.3 to 24.3 GHz at tt
   * - Strip W 5, 10 or 14 um at S 40
     - 1.709, 1.616, 1.586
     - 0.990, 1.052, 1.078
     - 1.171, 1.246, 1.276
     - 9.45, 8.17, 7.55 % at tt
   * - Gap S 30 or 35 um
     - 1.853, 1.723
     - 0.919, 0.990
     - 1.081, 1.169
     - 8.07, 8.46 % at tt
   * - Gap S 45, 50 or 55 um
     - 1.554, 1.510, 1.469
     - 1.100, 1.126, 1.164
     - 1.302, 1.334, 1.377
     - 9.12, 9.41, 9.44 % at tt
   * - W 10, S 55
     - 1.411
     - 1.212
     - 1.435
     - 8.96 / 8.46 %, 399.7 um
   * - Varactor fingers 0.5 um x 12 or 0.75 um x 8
     - 2.053, 1.751
     - 0.845, 0.978
     - 0.999, 1.157
     - 11.24, 9.75 % at tt
   * - Varactor fingers 1.5 um x 4 or 2 um x 3
     - 1.537, 1.511
     - 1.108, 1.112
     - 1.289, 1.293
     - 7.87, 7.36 % at tt
   * - Varactor length 0.18 um, 3 to 5 fingers
     - 1.709 to 2.128
     - 0.816 to 0.997
     - 0.965 to 1.181
     - 7.75 to 12.84 % at tt
   * - No fixed load, 8 varactor fingers
     - 1.836
     - 0.938
     - 1.109
     - 11.52 % at tt, 394.5 um
   * - Pair 1 um x 8, 20, 24 or 32
     - 1.600 to 2.119
     - 0.821, 1.056, 1.018, 0.881
     - 0.922 to 1.263
     - 7.46 to 8.87 % at tt
   * - Pair 2 um x 8, 10 or 12
     - 1.638, 1.680, 1.717
     - 1.112, 1.148, 1.175
     - 1.305, 1.366, 1.407
     - 8.75 to 8.85 % at tt, 397.3 um
   * - Pair 2 um x 16
     - 1.881
     - 1.131
     - 1.371
     - 8.03 / 7.63 %, 374.2 um
   * - Pair 2 um x 10 with W 10, S 55
     - 1.454
     - 1.338
     - 1.590
     - 8.95 / 8.45 %, 397.3 um

A narrower range gives a higher loop gain through fewer varactor fingers, about 0.045 of loop gain for each point of tt range on that design (4, 5, 6 and 7 fingers), so levers are judged at equal range.

* The gap pays most. At S 55 the line's part of the loss falls from 0.92 to 0.70 mS, while the varactor and routing parts barely move. Gaps above 40 um were outside the design bound, which now reaches 60 um, and the line model holds them up to 2W + S = 75 um and, over the TopMetal1 shunt, up to 49 um (S/h of 10 over the shield). ``make size-case`` passed DRC, LVS and extraction at W 10, S 55 (``size_wide_gap``) and with the shunt at W 7, S 49 (``size_shunt_gap``).
* Pair fingers of 2 um pay 6 to 12 %. At ss, -40 C and the lowest tail, 8 fingers of 2 um give -2.37 mS with 47.8 fF against -2.28 mS with 55.9 fF for 16 of 1 um. Counts of 10 and 12 do best, but the quarter-width pair of either is no whole design (under 4 fingers, or odd), so the sizing flow keeps multiples of 8 and 16 fingers of 2 um (1.131) are the best it can draw. The tap routing's part rises from 0.17 to 0.27 mS with 12 fingers of 2 um, which was not traced further.
* The wide tap straps take 0.055 mS off at ss, -40 C. Their route resistance falls from 5.29 to 2.43 ohm at the varactor gate, and from 9.17 and 8.37 to 4.99 and 4.65 ohm at the pair's gates, for 1.9 fF more wiring a tap. They are now always drawn. Filling the whole landing pad with TopVia1 gave 2.21 ohm but 2.55 fF more a tap and a higher loss, so it was not kept.
* TopMetal1 under the strip lowers the line's R by 31 % (loop R 5.69 against 8.21 ohm/mm at W 7, S 40, against 5.49 and 7.78 ohm/mm from the eddy-current solve of the tests) and raises its C by 51 % (66 % in the solve, so the closed form reads the shunt's C 7 % low, a listed miss). Its attenuation falls only 7.7 %, and its band rises 7.2 % because L falls by 15 %. It is searched both ways.
* The strip width at S 40 pays nothing at equal range. Narrower varactor fingers and the 0.18 um length lose Q. Wider varactor fingers are within the recentring's scatter at equal range.
* The fixed loads carry no loss (0.0004 mS), so fewer and larger ones cannot lower it. Replacing them with varactor costs 10.7 %.
* Gate contacts at both ends of a varactor finger are no lever in simulation. The kit's ``sg13_lv_nmos`` subcircuit fixes ``ngcon = 2`` and the extracted netlist carries none, while the layout contacts each finger at one end. The closed-form gate resistance gives 150.2 ohm for one contact, as drawn, against 143.3 ohm for two, as modelled, about 1 % of loop gain, so the model is slightly kind to the drawn varactor. That figure was evaluated once in the lever study and is not a committed run.

10 Prediction of the band
-------------------------

The equation step predicts both tuning ends low on every case, the top end by more. One cause that no run had tested is the varactor's large-signal C, which the step averages over a fixed 0.6 V peak, while the extracted core swings 0.6 to 1.9 Vpp differentially and the swing along the line falls to zero at the short. The step can instead give each tap the C averaged over its own swing. The open-end swing is that of a tail-limited pair, a differential peak of (2/pi) I R with R the cascade's parallel loss resistance, held to twice vdd less 0.5 V. Each tap takes half of it on the cascade's standing wave, and the cascade takes the C of each cell, repeated until the resonance moves by less than 1e-6.

The table below gives ``make predict-cases CASE_JOBS=4`` at commit a582a91 (705 s on 8 cores). Each case is sized by the equation step without refusal, and its tuning ends are predicted by the tool (fixed 0.6 V peak) and over each tap's own swing, against the tune run at tt of its extracted cell.

.. list-table:: Prediction error of every case, equation results
   :header-rows: 1
   :widths: 26 26 24 24

   * - Case
     - Tune run at tt (GHz)
     - Tool, fmin / fmax
     - Over the swing, fmin / fmax
   * - ``specs/lo24.toml``
     - 23.645 to 26.341
     - -2.30 / -4.41 %
     - -2.66 / -3.92 %
   * - ``spec_lo20``
     - 19.939 to 22.086
     - -3.81 / -5.55 %, a miss
     - -4.15 / -5.08 %
   * - ``spec_lo22``
     - 21.867 to 24.311
     - -2.74 / -4.67 %
     - -3.09 / -4.18 %
   * - ``spec_lo24_heavy_load``
     - 23.631 to 26.242
     - -2.07 / -4.11 %
     - -2.43 / -3.64 %
   * - ``spec_lo24_load30``
     - 23.608 to 26.080
     - -1.87 / -3.73 %
     - -2.21 / -3.28 %
   * - ``spec_lo24_lowest_current``
     - not settled, a miss
     - no figure
     - no figure
   * - ``spec_lo24_narrow_range``
     - 24.148 to 26.115
     - -3.13 / -4.62 %
     - -3.39 / -4.28 %
   * - ``spec_lo24_no_load``
     - 23.540 to 26.328
     - -2.06 / -4.19 %
     - -2.44 / -3.68 %
   * - ``spec_lo24_wide_range``
     - 23.758 to 26.469
     - -2.63 / -4.80 %
     - -2.99 / -4.32 %
   * - ``spec_lo26_low_current``
     - not settled, a miss
     - no figure
     - no figure
   * - ``spec_lo28``
     - not settled, a miss
     - no figure
     - no figure

Averaging over the swing raises the top end by about 0.5 points and lowers the bottom end by about 0.35 points on every case, so it narrows the error of the range but leaves both ends 2 to 5 % low. It does not explain the error, and no case reaches 2 % at both ends by either method. The tool keeps the fixed average, because the swing method costs an iteration of the cascade at each step of the centring and gains less than a point. Three equation results do not settle at tt (least open-end loop gain 0.743, 0.965 and 1.033), so their prediction has no tune run to meet. ``spec_lo20`` misses the 5 % at its top end with the tool's method. These four are listed misses of the prediction. Each was checked here without refusal, and the tool writes no equation result that its own start-up check refuses.

The swing itself was compared with the tune bench at one point, on the tree of commit a01f192, before the cascade put the varactor's Q on the varactor alone: for the 15-cell client design of commit 7248234 the method gave 1.364 Vpp at ``vctrl`` = 0 against 1.296 Vpp from its tune run (+5 %), and 1.917 against 1.799 Vpp at 1.2 V. On equation results with a 32-finger pair it gives 1.8 to 2.3 times the bench, the same kind prediction of the pair's strength as the start-up's. The pair's large-signal capacitance is the next suspect for the band. A transient of the client's pair driven at its own swing gave 50.7 fF per conductor against 56.75 fF from the small-signal deck, and with that value the client design's error becomes -2.02 and -2.55 %. That run is not part of the tool.
