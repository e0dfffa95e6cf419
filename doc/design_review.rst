Design review findings
======================

We keep one row for each finding of the plan's design review, and one for each case of the second review of the plan. A row names the test or run that covers the finding. Where the part is not built yet, the row says which step brings it, and the open item stays in signoff/pending with the rule in its reason.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Off tuner cells steered to the other output make code 0 a full-scale mismatch, and the transfer jumps at the sign change.
     - high
     - Off cells go to a dump node, and the IP2 and DC halves sit on opposite outputs. The second review adds that the dump current must not pass through the load resistors (case 2 below).
     - Nothing yet. The tuner comes with the third step, together with the tuner transfer check (monotonic, zero at code 0 within one unit).
   * - DR-2
     - The rule for +70 dBm asked for a tenth of the right mismatch.
     - high
     - IIP2 moves 20 dB per decade of effective mismatch. gmid/imd2.py holds eq. 4.65 in our notation, IIP2 = K - 20 log10 of the effective mismatch, with K from the input devices' gm and g2, the coupling divider and the share of RF current that reaches the switches. K is +9.5, +10.5 and +8.9 dBm at tt, ss_hot and ff_cold, so +50 dBm needs about 1 % and +70 dBm about 0.1 %. The known-offset runs show that this constant, which takes the input devices' g2, does not hold for our core (findings IIP2-1 and IIP2-2 below).
     - ``tests/test_imd2.py``: ``test_constant_against_hand_calculation``, ``test_constant_agrees_with_the_thesis_form_of_eq_4_65``, ``test_iip2_falls_20_db_per_decade_and_6_db_per_doubling`` and ``test_mismatch_for_50_and_70_dbm_lies_a_decade_apart`` for the constant and the rule, and ``test_iip2_falls_20_db_over_the_decade_of_offset``, which holds the simulated slope to 20 dB within 1 dB for the switch and the source offsets at every corner but the switch at ss_hot, a listed miss at 21.2 dB. The runs are tabled in the IIP2 note.
   * - DR-3
     - The calibration walks one LSB per outer step and cannot reach a distant null in the window.
     - high
     - Gear shifting, an inner counter spanning a pattern period, and a reversal count that fails an unconverged code.
     - Nothing yet. The calibration logic step brings it.
   * - DR-4
     - A square AM puts the test tone's own sidebands at DC and 4 MHz, and the filter delay reverses the correlation.
     - high
     - Raised-cosine envelope, fourth-order low-pass, and a reference bit delayed by the filter's group delay.
     - Nothing yet. The calibration logic step brings it, with the behavioural plant of ``make check-cal``.
   * - DR-5
     - Triode switches, short PMOS sources and small loads gave 4.0 dB at ss_hot.
     - high
     - PMOS sources at L = 0.5 um or more, rppd loads sized with the branch current (5000 ohm at the lean core's 0.6 mA and an output common mode of 0.45 VDD at tt), and a gain prediction with all loading terms. The switch is a common-gate stage over the tail's admittance (gds of the transconductor and the commutated tail capacitance 4 fLO Ctail), and the RF current divides between the switch and the tail, which holds in saturation and in triode. The switches now sit in triode at every corner on purpose, for the IIP3 (finding IIP3-2 below), and the larger loads pay for the gain that the switched branch takes.
     - ``tests/test_design.py::test_predicted_gain_within_1p5_db_of_the_bench`` at every corner, ``test_predicted_gain_of_large_loads_in_the_bench_corner_order`` on a design with 4400 ohm loads, ``tests/test_readme.py`` on one with 1.2 mA branches at ss_hot, the range test of ``l_source``, and the conversion_gain row of ``signoff run signoff/mixer.toml`` on the extracted core at every corner.
   * - DR-6
     - Doubling the transconductor's L raises its current through the reverse short-channel effect, so the gain row cannot catch the fault.
     - high
     - The replica's L is an entry of its own (``l_replica``). On the first core the fault gm_l_doubled was caught by the core current row. The lean core runs 0.6 mA per branch, so the doubled length leaves the core current far under 4 mA. With VREF from the diode MR the CMFB keeps the output common mode within its row, but at ss_hot the tail leaves M1 and M2 in triode and the gain falls under 10 dB.
     - ``tests/test_table.py::test_id_grows_when_length_doubles``, and the gm_l_doubled entry of the faults check, which expects the row conversion_gain to fail (6.93 dB at ss_hot in the CI run of 07a1ede).
   * - DR-7
     - The ring's low end sits in deep subthreshold and the window sees no period.
     - high
     - A floor leg beside each starving device, start by initial condition, and a window of ten periods of the lowest predicted frequency.
     - Nothing yet. The LO generator step brings it.
   * - DR-8
     - A plain starved three-stage ring misses 4 GHz at ss_hot.
     - high
     - A faster delay cell and a feasibility run at ss_hot with the real load first. The second review changes the cell (cases 3 and 4 below).
     - Nothing yet. The LO generator step brings it.
   * - DR-9
     - The first plan's transient time does not fit CI on two cores.
     - high
     - Merged benches, a 1 us gain window, bounded calibration, four CI samples, a measured cost per simulated microsecond, and a lean core of 18 transistors. The benches' step comes from a study against a tight reference and is held on the extracted core at every corner.
     - ``python3 -m gmid.budget steps`` on the schematic and the sign-off runs of two CI runs on the extracted core, which keep the step at 10 ps. ``python3 -m gmid.budget cost``, in which the lean extracted core is 2.83 times cheaper than the first one at that step, short of the factor of 4 that we aimed for. ``.ci/run`` in fresh clones of 801f324, which took 34.7 minutes held to six cores and 57.2 minutes held to two. The runs are in the budget note. Its projection puts a whole mixer with a 32-transistor tuner and four calibrated samples at about two hours on eight cores, so the tuner and calibration steps must change that plan before they draw. Since the accuracy step the twotone runs at the RF setting of ``python3 -m gmid.budget accuracy`` in four slices, the cost comes from ``python3 -m gmid.budget model``, and the runs of 2db8912 took 22.1 minutes held to six cores and 64.9 minutes held to two, past the hour there (finding ACC-2).

Findings of the linearity review
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - IIP3-1
     - The sizer's IIP3 came from the transconductor's g3 alone, which sits near its null at this bias, and predicted about +19 dBm for a core that reached 0 dBm.
     - high
     - The prediction follows the mechanism that the study found: the tail voltage of the on switch against the output voltage and the RF current, solved from the tables and turned into output current by the transconductor and the switched tail capacitance, the PMOS sources' third-order output conductance, and the transconductor's g3. design/mixer.json holds each term's IIP3 and the total beside the gain.
     - ``tests/test_design.py::test_predicted_iip3_within_3_db_of_the_bench`` at tt, ss_hot and ff_cold on the schematic, on the twotone proxy since the accuracy step, ``test_sizer_predicts_the_lowest_iip3_at_the_corner_that_the_bench_is_run_at``, ``test_tail_surface_against_a_dc_sweep_of_switch_and_transconductor``, and the comparison over eleven size sets in the design note. On the core whose VREF comes from MR the model reads 3.9 dB low at tt and 5.7 dB high at ss_hot, and the tables' current bend lies 25 % under the DC sweep. These three cases stay listed misses.
   * - IIP3-2
     - The on switches sat in triode at every corner while the design note said saturation, and raising VREF to 0.63 VDD made the IIP3 worse.
     - high
     - ``python3 -m gmid.study iip3`` separated the parts: the IM3 comes from the output swing, through the triode switches' tail curve and the PMOS sources, not from the transconductor. The core runs its output common mode low, at VREF from the diode MR (0.45 VDD at tt), with 5000 ohm loads, which puts the switches deep in triode and gives the sources headroom. The design note tables each device's region from ``gmid op-points``.
     - The iip3 row of ``signoff run signoff/mixer.toml`` on the extracted core at every corner, the study's tables in the design note, and ``tests/test_oppoint.py``, which also holds the transconductor's entry against a single-device run at its bias.
   * - IIP3-3
     - The CMFB tail M13 sat in triode at every corner, and the OTA ran on 17 to 36 uA instead of 50 uA.
     - medium
     - The pair works in weak inversion in one 16 um finger at L = 1 um, so M13 is in saturation at tt and ff_cold. At ss_hot and 1.08 V it stays 35 mV into triode with 34.2 uA, which we accept because the common-mode rows hold there with margin. The loop aims at 40 MHz.
     - The operating-point table of the design note, and the common-mode rows of ``signoff run signoff/mixer.toml`` at 1.2 V at every corner and at 1.08 V at ss_hot.
   * - IIP3-4
     - The initial operating point reported a singular matrix and needed gmin stepping.
     - low
     - The gain and twotone benches start IBIAS 40 mV above the highest predicted replica voltage and the outputs at their common mode, with a node set on the ports alone, so the direct Newton step converges on the schematic and on the extracted core.
     - ``tests/test_netlist_twotone.py::test_operating_point_converges_without_gmin_stepping`` for both benches at every corner on the schematic, and the logs of the sign-off runs on the extracted core.

Findings of the IIP2 study
--------------------------

These come from the known-offset runs of ``python3 -m gmid.study imd2`` and the current probes of ``python3 -m gmid.study imd2-parts`` on the schematic, which the IIP2 note tables.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - IIP2-1
     - The behavioural model takes the common-mode IMD2 at the load to be g2 A^2 of the input devices, about 1 uA per side at -25 dBm. The probes find the core drawing 0.12, -0.20 and 0.44 uA at tt, ss_hot and ff_cold, and with linear input devices, whose g2 A^2 is zero, the source offset's IIP2 at tt moved by 1.6 dB only. The model's IIP2 for a switch offset lies 25 to 28 dB above the simulated one, and for a source offset it holds at tt only.
     - high
     - The model and its check stay as the thesis states them, with every miss listed. The tuner step sizes the IP2 half from the common-mode IMD2 current that PG carries, which the probes measure at each corner, and not from g2 A^2.
     - ``tests/test_imd2.py::test_model_iip2_within_2_db_of_the_run_with_its_sign``, which holds the source offset at tt and lists the other five cases as misses with their reasons, and the tables of the IIP2 note.
   * - IIP2-2
     - The core's common-mode IMD2 and the IMD2 current through PG change sign at ss_hot, and so does the IMD2 of every offset whose IMD2 the runs resolved, while the model keeps one sign at every corner.
     - high
     - The calibration logic must not assume the sign of the IMD2 against the tuner code. The measured-step search of the plan measures that slope in each run, and the tuner step checks the sign of its transfer at every corner.
     - The sign columns of the IIP2 note's tables, and ``test_model_iip2_within_2_db_of_the_run_with_its_sign[ss_hot-M7]``, a listed miss.
   * - IIP2-3
     - The twotone post held every run to the IM2 of the symmetric schematic at a 15 ps step, -126.6 dBV. At the benches' own 10 ps step the symmetric schematic's IM2 lies at -142.6 to -154.4 dBV, under its own high-order bins at tt and ff_cold, and the extracted core's high-order bins stood at -100 to -134 dBV in the CI run of 74a90bb, so a buried tone could pass as a figure.
     - high
     - Each twotone run measures its own floor, the highest of its output bins at three, four and five times the tone spacing, and an IM3 or IM2 counts as a figure only 20 dB or more above it. Below that the post prints the intercept of a tone at the margin, which the true figure can only exceed, and a note. Finding ACC-1 below replaces the 20 dB with a margin for each product.
     - ``tests/test_measure.py``: the floor in both orders of its bins, a tone just over and just under the margin for each IM3 tone and the IM2, a floor bin that a lower-order product reaches, a buried IF output, and the planted bug ``tests/faults/floor_lowest_bin.patch``, which ``tests/test_faults.py`` plants and the floor tests catch.

Findings of the numerical-accuracy review
-----------------------------------------

These come from the review's runs on the extracted core and from ``python3 -m gmid.budget accuracy``, ``twotone`` and ``model``, which the budget note tables. DR-16, DR-17, DR-18, DR-19 and DR-21 are the plan review's findings of the same round.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - ACC-1
     - The extracted core's IM2 figures were numerical noise. At the benches' 10 ps and reltol 1e-3 the twotone proxy reads the IM2 at tt 8.5 dB above the tight reference (a phasor error 11 dB over it), the CI twotone's high-order bins stood as high as its IM2 at tt and ff_cold, and the +45 dBm of the nominal IIP2 at ff_cold came from a run whose IM2 the review's rerun at reltol 1e-4 read 34.6 dB lower.
     - high
     - Each twotone run measures its own floor, the highest of its bins at three, four and five times the tone spacing plus what the steps at its joins can put into a bin, and an IM2 or IM3 counts as a figure only at its own margin over that floor, which the settings study sets for each product (DR-21). The twotone bench runs at the RF setting of the study. Below the margin the post prints the intercept as a bound with a note.
     - ``tests/test_measure.py`` (the floor in both orders of its bins, a tone just over and just under each product's margin, broken inputs) and ``tests/test_slices.py`` (joins), the planted bug ``tests/faults/floor_lowest_bin.patch``, the settings study of the budget note at every corner, and the iip2_nominal row of ``signoff run signoff/mixer.toml``, which prints each corner's figure or bound with its floor.
   * - ACC-2
     - The whole mixer does not fit the CI hour at today's cost. The projection of the previous step put a whole mixer with four calibrated samples at about two hours on eight cores, and pytest alone took 12 to 14 minutes.
     - high
     - The twotone runs its window as four slices at once, the cost of a simulated microsecond is measured at the chosen settings on the extracted core and its schematic in one invocation, and the budget note projects the whole mixer from it. pytest runs in eight workers and compares predictions on short proxies.
     - ``python3 -m gmid.budget model`` and its projection, ``python3 -m gmid.budget twotone`` for the sliced run against the unsliced one, and the CI times, all in the budget note.
   * - DR-17
     - At 10 ps and reltol 1e-3 the tt IIP3 of the extracted core would become a bound, and the proxy's IIP3 moves by several dB between neighbouring settings.
     - high
     - One RF setting chosen by the study at every corner. No setting of its eleven held the IIP3 within 0.3 dB at every corner. The bench takes the nearest, 15 ps and reltol 1e-5, which holds the gain and the IM2 rule everywhere and reads the IIP3 at most 0.43 dB high. That miss stands in the budget note.
     - The settings study and the twotone at tt against the reference, in the budget note.
   * - DR-18
     - A step between slices puts content into the IM2 bin that the high-order bins do not see.
     - medium
     - The slices overlap by 0.1 us, the post measures the step at each join from the overlap, and the peak that those steps can put into a bin of the window is added to the floor.
     - ``tests/test_slices.py``: a step planted at one join, the bound of steps in both orders, a step that turns a clear IM2 into a bound, and a missing, garbled or short joins file.
   * - DR-19
     - The sliced-against-unsliced check cannot run in a five-minute test suite.
     - medium
     - The check is a study behind ``make twotone-study``, and the test suite compares predictions on short proxies only. The closed loop against the open-loop code sweep comes with the tuner and the calibration logic as a study of its own.
     - The twotone study's run in the budget note for the slices. Nothing covers the closed-loop check yet.
   * - DR-21
     - The high-order bins understate the numerical error at the IM2 frequency.
     - high
     - The study holds the IM2 error against the reference and records how far each product's error stands over the bins at the chosen setting. The per-run margins are those excesses plus 20 dB.
     - The margins of ``gmid/measure.py``, taken from the settings study at every corner, and their tests in ``tests/test_measure.py``.

Findings of the sizer's trial
-----------------------------

These come from a trial of the tool as a new user would run it, on the design of the linearity step, and from a random draw of mutants of ``gmid/measure.py`` and ``gmid/size/mixer.py``. SZ-7 was found while repairing them, and SZ-8 in a CI run.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SZ-1
     - A branch current of 0.8 mA took seven guesses. The refusal named neither the whole 16 um finger nor the mirror ratio from IBIAS that fix the current.
     - medium
     - A refusal says which keys move each miss and which way, gives the currents that whole fingers reach at the spec's gm/ID and the gm/ID, ibias and CMFB tail current that put the current into one or two fingers, and prints a spec that sizes where up to four rounds of its own first suggestions find one.
     - ``tests/test_cli.py`` (0.4 mA, 0.8 mA, and ibias 70 uA against the CMFB tail) and ``tests/test_readme.py``, which runs the README's loop on 0.8 mA with the suggested spec.
   * - SZ-2
     - A refusal named the first corner that missed, not the worst, and printed the tt figures only, or one line.
     - medium
     - Every refusal prints each limit at every corner and every target, and names the key, the devices and the worst corner.
     - ``tests/test_design.py::test_refusal_names_the_worst_of_two_corners_that_miss`` in both orders for each limit, and the gain and IIP3 cases of ``tests/test_cli.py``.
   * - SZ-3
     - quad.vds = 0.5 was accepted and sized the same core as 0.15, since the quad was sized at an assumed VDS that the design never saw.
     - medium
     - The keys transconductor.vds and quad.vds are gone and refused by name. The sizer puts the on switch at the VDS that the output common mode leaves it and the transconductor at the tail that follows. The quad's target of 5.2 S/A at that VDS gives the committed sizes.
     - ``tests/test_cli.py`` and ``tests/test_design.py`` (removed keys, a quad gm/ID past its reach), and the committed design sized afresh.
   * - SZ-4
     - gm_id_source = 20 was accepted with each PMOS source in 101 fingers.
     - high
     - The spec's transistor_max holds the core to its share of the whole mixer's 42 transistors. The sizer refuses a core past it and names the devices with the most fingers.
     - ``tests/test_design.py`` (the committed core with the budget at 18 and 17, the widest devices in either order, a count that is no whole number) and ``tests/test_cli.py``.
   * - SZ-5
     - ``make update`` left build/gds stale, ``gmid bench --help`` named two of three benches, ``op-points`` read another design by default than ``netlist`` and ``bench``, a folder given as the spec was called missing, and ``gmid tables`` ignored taskset.
     - low
     - Each fixed where it arises. The README names the file that holds the twotone's notes.
     - ``tests/test_cli.py`` for the five commands. Nothing tests the README's pointer to command.log.
   * - SZ-6
     - Five mutants survived the tests: the IM3 taken by its real part, the overshoot read at half, the coupling loss exponent halved, a sign slip in the switch term and singular values in place of the tail fit.
     - high
     - Named tests for each.
     - ``tests/test_measure.py`` (the larger IM3 at quadrature phases, overshoot and settling against a hand calculation) and ``tests/test_design.py`` (a fresh sizing against the committed design, the coupling capacitor against a hand calculation, the current bend and the switch term against a DC sweep of the switch over the transconductor, g3 against a DC sweep of M1).
   * - SZ-7
     - The predicted tail stopped short at ff_cold (0.457 V against 0.517 V in the schematic), since the fixed-point search on it did not converge and was not checked. The ff_cold gain was predicted 0.24 dB high and the IIP3 0.52 dB low.
     - medium
     - A bracketed search between 30 mV of VDS on the switch and on the transconductor, refused where no tail lies between.
     - ``tests/test_oppoint.py``, the predicted tail against the schematic at every corner.
   * - SZ-8
     - In a CI run on a clean clone the rebuilt design file differed from the committed one in the sixth digit of the ss_hot switch term. Its surface fit had a condition number near 3e17, and its tails were solved to 0.1 nV.
     - medium
     - The fit runs on the grid's counts, and each tail is solved to the last digits.
     - ``tests/test_design.py`` (a known surface, both axes, garbled grids, a second BLAS kernel).
   * - CR-1
     - With VREF at 0.44 VDD, ``signoff sim`` on the extracted core of 0c76f46 read an IIP3 of -3.56 dBm at ss, 1.08 V, -40 C, and a gain of 9.81 dB at ff, 1.08 V, 85 C.
     - high
     - VREF from the diode MR follows the switches' threshold.
     - Rows iip3_slow_cold and conversion_gain_fast_hot_low.
   * - CR-2
     - The port table named neither the output load nor the LO edge, and a resistive load or sharper edges lower the gain.
     - medium
     - The OUTP, OUTN and LOP, LON rows name both.
     - Nothing tests the port table.
   * - CR-3
     - The LO row named only sharper edges. At the slow corners slower edges lower the IIP3.
     - medium
     - The row names both sides and the row that each can fail.
     - Nothing tests the port table.

Cases of the second review
--------------------------

Each case was read against the plan. None of the parts they concern is built in this step, so none was simulated. Each holds for the plan as written, and its rule now stands in the reason of the open item that the part will close.

.. list-table::
   :header-rows: 1
   :widths: 8 40 40 12

   * - Case
     - What fails
     - Rule for the part
     - Open item
   * - 1
     - The 100 kHz high-pass settles in 1.6 us, slower than a 0.5 us outer step. Each step moves the mean of the unipolar IMD2 wave, so the comparator sees a constant bit and the votes cancel until the filter recovers.
     - High-pass corner near 1 MHz, its phase counted in the reference delay, and a behavioural plant with static offset, the IMD2 mean and the high-pass before the calibration time is fixed.
     - mixer:spec:iip2_cal*
   * - 2
     - Off tuner cells that feed the sensed midpoint push their current through the load resistors. The CMFB holds the midpoint, so the outputs drop by up to 0.15 V at code 0 and move with the code.
     - Each cell is two equal halves. Off, one half goes to each output directly. On, both go to the selected output. No tuner current flows through the loads.
     - mixer:spec:iip2_cal*
   * - 3
     - With VCTRL starving only an auxiliary path, the fast path alone runs near 7 GHz at ff_cold, above the 4.0 GHz that ro_tuning_low allows.
     - VCTRL controls most of the drive beside a weak fixed path, and the first feasibility run checks fmin at ff_cold as well as fmax at ss_hot.
     - lo:spec:ro_tuning_low*
   * - 4
     - A single-ended three-stage ring has no earlier node of the same polarity, so a negative-skew input fights the transition.
     - Three pseudo-differential stages with cross-coupling, each auxiliary input driven from the opposite-phase output two stages earlier, and the divider's clocks taken from the two ring phases.
     - lo:spec:ro_tuning_high*
   * - 5
     - The calibrated IIP2 is simulated at tt only, so a tuner that loses headroom at ss_hot would pass.
     - The calib bench runs with mismatch samples at ss_hot and ff_cold as well, in ``make mc`` if CI has no time, and each result is held to +50 dBm as a project requirement.
     - mixer:spec:iip2_cal*
