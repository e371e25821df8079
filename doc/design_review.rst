Design review
=============

The plan of the mach-skew PLL was reviewed before any design work began. Each
finding was worked as a concrete case, with hand calculations, short ngspice
sweeps or a behavioural model of the loop, and the plan was changed to remove
it. No requirement was eased. A second review then found six more cases by
reading the plan, with nothing simulated. Case 3 has since been run on the
extracted VCO. The figures quoted for the present design come from the full
``signoff run signoff/pll.toml`` and from ``mach-skew loop
design/converter.toml``, both at commit f255b2d, and for the PFD, the
dividers and the phase generator from the full signoff run at b73e6ae.

The tables below record each finding and what covers it now. Where the part
exists, that is a test or a run. Where it is not built yet, the key of its open
item in ``signoff/pending`` stands in its place.

Severity is high when a requirement would be missed or a fault would not be
caught, medium when a figure would be wrong or a run voided, and low for cost
or clarity.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 16 26 7 26 20

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The skew bench would have measured loop settling as skew.
     - Ideal phases timed against a fixed quarter-period grid over 400 ns
       showed 1.3 ps of skew at 5 mV of preset error, 2.9 ps at 20 mV and
       2.8 ps at 4 ns of starting phase error. Mismatch moves the lock
       voltage of a sample by up to about 40 mV, so a clean design would fail
       phase_skew.
     - medium
     - Each phase edge is timed from the vco_clk edge that launched it
       (labelled at the star root) and averaged over the run. The common
       delay is then removed.
     - ``mach-skew:bench:skew``. Its post script is to be tested on
       synthetic edges. A 16-cycle period modulation with no skew must give
       under 0.3 ps, and 5 ps on one phase must give 2.17 ps.
   * - DR2
     - Switching the pump at the mirror sources puts gate charge on vctrl.
     - At tt with 20 µA mirrors and 200 ps pulses, ngspice gave 22.2 fC per
       UP pulse and 12.0 fC per DN pulse. The allowance is 1.2 fC
       (60 ps × 20 µA). The static phase error would be about 500 ps, and
       the up_mirror_doubled fault could not be caught.
     - high
     - The currents are steered at the drain side, into vctrl or into an
       idle node that a unity-gain buffer holds at vctrl. The buffer takes
       inputs from 0.4 to 1.4 V.
     - The cp bench's pulsed case, 200 ps of UP and DN together at 0.4, 0.9
       and 1.4 V on the extracted pump, judged by our net_charge row. In the
       signoff run at f255b2d net_charge_fc is 1.87 to 2.55 fC with I_cp of
       64 to 80 µA, and net_charge_ps is 24.6 to 35.0 ps against 60 ps at the
       five corners (met), worst at ss_cold. ``mach-skew:fault:up_mirror_doubled`` is still open.
   * - DR3
     - A signed static phase error breaks either the row or the fault.
     - A clean corner with fb 4 ps early prints −4 ps, which fails against a
       lone maximum. Read as printed, the doubled UP mirror gives −200 ps and
       passes.
     - high
     - static_phase_error_ps is the magnitude of the mean error, and the
       signed mean is printed as phase_error_signed_ps. Any figure held to a
       lone maximum is printed as a magnitude.
     - ``mach-skew:bench:locked`` and
       ``mach-skew:fault:up_mirror_doubled``
   * - DR4
     - The simulation of one sign-off run did not fit in CI on 2 cores.
     - 15 lock runs of 6 µs and the fault reruns of that bench came to 150
       to 300 CPU minutes, against 60 minutes of wall time on 2 cores.
     - medium
     - There is no settling run, because an open-loop copy of the vco gives
       the lock voltage. Lock runs stop at lock or at 4.5 µs. Static phase
       error, current and spur come from a separate 2 µs locked bench, which
       is the only bench the pump fault reruns. The budget is counted in CPU
       minutes for 2 cores. Corners and samples are not cut.
     - The ngspice rate of the VCO and the CI wall time are reported in
       ``doc/vco.rst``. The rate of the top level waits for
       ``mach-skew:cell:pll``.
   * - DR5
     - f_min was sized at the wrong corner, and a VCO close to stopping
       could not be measured.
     - An nfet_01v8 of W/L 2/0.5 with 0.4 V on its gate carries 0.63 nA at
       ff −40 °C and 106 nA at ff 125 °C, so f(0.4 V) is highest at ff hot.
       At ss −40 °C the ring can run below 1 MHz. The last 20 periods of a
       short run then do not exist and the run is void.
     - high
     - The tool sizes for the largest f(0.4 V) and the smallest f(1.4 V)
       over the five corners, from device tables at −40, 27 and 125 °C. The
       VCO has a floor current, so the ring runs at 0.4 V at all corners. The
       frequency figure fails when too few edges follow start-up (case 3),
       which replaces the plan's rule of printing 0.
     - The vco bench at all five corners in each signoff run in CI, and
       ``tests/test_loop.py::test_ff_hot_with_the_highest_low_end_is_picked``
       (a tuning table in which ff hot has the highest f(0.4 V)).
   * - DR6
     - A crossover floor of 0.6 MHz left no margin on lock time.
     - In the behavioural loop with the worst starting phase and a −100 mV
       preset, lock took 2.4 µs at 1 MHz and 3.4 µs at 0.6 MHz. With 50 ps
       of static error it took 4.0 to 4.7 µs at 0.6 MHz, over the 4 µs
       limit.
     - high
     - f_c must lie between 0.8 and 1.25 MHz at all corners. The tool's
       lock prediction sweeps the starting phase of the divider over ±80 ns
       (the revised plan widened it from ±40 ns) and adds the static error
       of the pump mismatch in either sense.
     - ``tests/test_loop_xspice.py::test_lock_time_against_the_event_model``
       (the XSPICE transient against the tool's lock model) and
       ``mach-skew:bench:lock`` (run at the corner with the lowest
       crossover)
   * - DR7
     - An open filter resistor would void the lock bench instead of failing
       it.
     - With R open the loop rings at about 18 ns for the whole run. There is
       no settled voltage and no settling instant, so the measure fails, the
       run is void and the fault is not caught.
     - high
     - A post script computes lock_time_us from the phase error at each
       edge and gives the run length when the error does not settle. The
       preset is compared with the requested offset only.
     - ``mach-skew:bench:lock`` and
       ``mach-skew:fault:lpf_resistor_open_lock`` (the fault's
       spec:lock_time entry)
   * - DR8
     - The skew and locked benches started with the divider at an arbitrary
       phase.
     - The state of the divider after the operating point is arbitrary, so
       fb can start anywhere within ±40 ns and the whole window is spent on
       pull-in.
     - medium
     - In the locked and jitter benches, a 100 ns pre-run finds the first fb
       edge and the reference is delayed onto it. The skew bench no longer
       depends on lock (DR1).
     - ``mach-skew:bench:locked`` (prints the residual starting error) and
       ``mach-skew:bench:jitter``
   * - DR9
     - The jitter allocation was held against period jitter, while the
       converter sees absolute jitter.
     - 5 ps of ph0 period jitter integrates to about 10 ps of absolute
       jitter in a 1 MHz loop. That is more than the whole 7.0 ps skew
       budget, yet the stretch row passes.
     - high
     - The tool turns the 6.3 ps absolute allocation into a ceiling on
       period jitter through the loop and prints both. The jitter bench
       prints the absolute jitter of ph0 as well.
     - ``tests/test_loop_xspice.py::test_jitter_of_the_noisy_loop`` (the
       noisy XSPICE loop against the tool's absolute and period jitter) and
       ``mach-skew:bench:jitter``
   * - DR10
     - The printed phase margin left out the sampling of the PFD.
     - At f_c = f_ref/12 the z-domain margin is about 56° against 60° from
       the continuous model. A transient check of the loop with a 5°
       tolerance could then disagree with the continuous figure.
     - medium
     - The tool prints the continuous and the sampled margin. The sampled
       margin must be at least 45° at all corners.
     - ``tests/test_loop_xspice.py``: ``test_open_loop_ac_against_crossover_and_margin``
       (XSPICE .ac against the continuous figure) and
       ``test_sampled_margin_from_reference_modulation`` (the transient loop
       with a phase-modulated reference against the sampled one)

Second review
-------------

These cases were found by reading the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - Case
     - Case found
     - Status
     - Covered by
   * - 1
     - The jitter budget and the jitter bench counted only VCO noise. The
       thermal noise of the 27 kΩ filter resistor also moves vctrl and adds
       jitter.
     - The tool gives the resistor a 3 ps share at each corner's
       temperature and sets I_cp from it (72.0 µA, 1.94 to 3.00 ps), and
       counts the control path, the ring and the pump beside it. The control
       path's noise is measured in ``data/vco_noise.csv``, and the loop's
       ``control path`` verdict misses at tt, ss_hot, ff_cold and ff_hot on
       its flicker noise. The jitter bench is not built yet.
     - ``tests/test_loop_xspice.py::test_resistor_jitter_from_a_noise_run``
       (a .noise run with a real resistor at 125 °C), ``data/vco_noise.csv``
       with the ``control path`` verdict of ``mach-skew loop``.
       ``mach-skew:loop:control_path`` and ``mach-skew:bench:jitter`` are
       open.
   * - 2
     - Nothing checked that the divider toggles at the top VCO frequency. A
       divider that drops pulses pushes the VCO faster and the loop does not
       recover.
     - The vco bench runs with control at VDD at all corners and prints
       f_vdd_mhz, the highest frequency the divider must take. It is highest
       at ff_hot, not at ff −40 °C as the plan assumed: 663 MHz for the first
       VCO (signoff run at 3851fb3) and 525.7 MHz for the redrawn one (signoff
       run at f255b2d). The dividers bench runs the extracted vco, div16 and
       phasegen together with control at VDD and counts no missing or extra
       edge of fb or the phases at any corner, from 283.5 MHz (ss_cold) to
       525.5 MHz (ff_hot) (signoff run at b73e6ae). The pll run from
       vctrl = 0 V is not built yet.
     - ``benches/dividers.spice`` with the divider_edges row of
       ``signoff/pll.toml``; ``mach-skew:bench:divider_top`` for the cold
       start.
   * - 3
     - A VCO that has not started prints 0 MHz under the plan's rule, and
       0 MHz passes vco_low.
     - Fixed in the vco bench. An initial condition on one ring node kicks
       the ring, and the frequency is taken from the first and last rising
       edges after a start-up time. No value is printed and the post script
       exits non-zero when fewer than 8 edges follow start-up, or when the
       mean periods of the first and second half of those edges differ by
       more than 1 %.
     - ``tests/test_vco_post.py`` (a late start, too few edges, an unsettled
       period) and the start-up runs below
   * - 4
     - The static phase error could be averaged while the loop is still
       settling, which biases the figure.
     - Not built yet. The bench is to fail unless the means of the last two
       groups of 8 edges agree within a few ps.
     - ``mach-skew:bench:locked``
   * - 5
     - The phase path was sized for 1.5 ps σ at one corner, but phase_skew
       binds at all five.
     - ``mach-skew size`` sizes phasegen's retiming flops and buffers for
       1.5 ps σ per phase at the worst of the five corners (ss_cold in its
       model). The phasegen bench runs 30 samples at each corner on the
       extracted cell, and gives 2.76 ps (ss_cold) and 2.83 ps (ss_hot) per
       phase, with 14 of 150 samples over 3 ps (signoff run at b73e6ae). The
       tool's model reads about 1.85 times low. The pll skew bench is not
       built yet.
     - ``benches/phasegen.spice`` with the phasegen_skew stretch row;
       ``mach-skew:stretch:phasegen_skew``, ``mach-skew:tool:phase_model``
       and ``mach-skew:bench:skew``
   * - 6
     - The lock bench tries one starting phase of the divider, although the
       lock time depends on it.
     - Not built yet. The bench is to time the worst starting phase for each
       preset direction.
     - ``mach-skew:bench:lock``

Review of the revised plan
--------------------------

After the second review the loop, the skew figure and the budgets were
revised, and the revised parts were read once more against the
specification, with hand calculations, a behavioural loop model and noise
integrals. Five findings came from that reading and a sixth (R6) from the
budgets against the first VCO's measured supply.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Id
     - Finding
     - Status
     - Covered by
   * - R1
     - The lock bench's stop rule passed a loop that never locks (a run cut
       at 4 µs printed 4.0, which meets the maximum) and never stopped a
       loop settled at 55 to 60 ps of static error.
     - The tool's lock model uses the bench's rule: stop after 8 successive
       errors under 100 ps and within 10 ps of each other, and give the run
       length, 4.64 µs, when the error never enters the band. It also found
       that the rule can fail to fire inside the run on a loop whose slow
       tail is already in the band, and prints that as "stop rule not met".
       The bench itself is not built yet.
     - ``tests/test_loop.py::test_loop_without_its_zero_never_locks`` and
       the lock columns of ``mach-skew loop``. ``mach-skew:bench:lock``
       for the bench.
   * - R2
     - The skew figures left out the periodic error at f_ref. A −40 dBc
       spur is 11.3 ps rms of periodic timing error on a 200 MHz carrier.
     - The tool splits the 7.0 ps into 3 ps of skew, 1 ps of periodic error
       (−61.0 dBc) and 6.2 ps of random jitter, and predicts the spur, the
       periodic error and the grid skew of the pump's locked pulses.
     - ``tests/test_loop.py::test_spur_and_periodic_share`` and
       ``test_ripple_spur_against_a_hand_calculation``.
       ``mach-skew:bench:locked`` for periodic_error_ps and grid_skew_ps.
   * - R3
     - The noise of the VCO's control path was missing. A mirror pair at
       150 µA and gm/Id of 5 is worth 28 kΩ at vctrl, 6.7 ps at 125 °C.
     - The tool gives the control path a 3 ps share and prints its ceiling
       as a resistance at vctrl at each corner. The redrawn VCO has a V-to-I
       in every stage and no shared bias node. Its control path, measured by
       .noise at 1 MHz, is 6.50 to 10.27 kΩ against ceilings of 4.63 to
       9.75 kΩ, met only at ss_cold. The white part is 2.9 to 3.2 kΩ, so the
       miss is the flicker noise of ``Mv`` and ``Mf``.
     - ``tests/test_loop.py::test_control_path_ceiling_keeps_its_share``,
       ``data/vco_noise.csv`` and the ``control path`` verdict of
       ``mach-skew loop`` (missed at four corners).
       ``mach-skew:loop:control_path`` for the next attempt,
       ``mach-skew:bench:jitter`` for its source in the jitter bench.
   * - R4
     - Centred on the lowest K_vco, the filter put f_c outside the
       0.8 to 1.25 MHz window at 250 MHz/V.
     - The tool sizes I_cp at the corner of largest K_vco T / I_cp and
       centres the filter on the geometric mean of the extreme loop gains
       I_cp K_vco R, with I_cp's spread from the bias diode and R's from
       the sheet resistance. On the redrawn VCO f_c runs from 0.876 MHz
       (ss_cold) to 1.081 MHz (ss_hot), inside the window at every corner,
       and the sampled margin is at least 54.6°. The bias spread behind it
       agrees with the pump currents of the signoff run within about 2 %
       (``doc/bias.rst``).
     - ``tests/test_loop.py::test_filter_is_centred_on_the_extreme_loop_gains``,
       ``test_resistor_rule_picks_the_largest_kvco_t_over_icp`` and the
       ``f_c, continuous`` verdicts of ``mach-skew loop`` (met at all five
       corners)
   * - R5
     - The locked bench needs about 4 µs, and the skew runs' step ceiling
       was not counted.
     - The ceiling was measured on the extracted phasegen at ss_cold with one
       mismatch sample: 10 ps kept skew_sigma_ps within 0.06 ps of a 2 ps run
       at 18 s of CPU a run, against 60 s at 2 ps. The locked bench is not
       built yet.
     - ``benches/phasegen.spice`` (the table in its comments);
       ``mach-skew:bench:locked`` and ``mach-skew:bench:skew``
   * - R6
     - The ring's jitter share sets its power, and the first VCO draws under
       0.28 mW, which gives 5 to 9 ps.
     - The tool turns the 4 ps share into a ceiling on ph0 period jitter at
       the lowest f_c and into the ring power that it needs, with each
       corner's excess over the bound measured by .noise of the drawn stage.
       The redrawn ring uses 0.67 to 0.90 mW at its lock point and sits 4.1
       to 8.3 dB over the bound. Its jitter is 3.35 to 5.51 ps, missed at
       ss_hot (4.75 ps) and ff_hot (5.51 ps). It would need 1.71 mW at
       ff_hot.
     - ``tests/test_loop.py::test_ring_power_of_the_architecture``,
       ``ring_excess_db`` in ``data/vco_noise.csv`` and the ``ring jitter at the VCO's power`` verdicts of ``mach-skew
       loop``. ``mach-skew:loop:ring_jitter`` is open.

Start-up of the VCO
-------------------

For case 3, the shortest simulation that would show a stuck ring was run on
the first VCO, extracted (the netlists of the signoff run at commit 3851fb3), at
0.4 V control with the bench's 50 fF load, once as the bench runs it and once
without the initial condition that kicks the ring. Each run was 400 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - First rising edge, kicked
     - First rising edge, not kicked
   * - tt
     - 8.2 ns
     - 53.5 ns
   * - ss_cold
     - 8.1 ns
     - 17.2 ns
   * - ss_hot
     - 13.1 ns
     - none in 400 ns
   * - ff_cold
     - 5.8 ns
     - 14.9 ns
   * - ff_hot
     - 11.5 ns
     - none in 400 ns

Without the kick the ring sits at its balanced operating point at both hot
corners for the whole run, so the plan's rule would have printed 0 MHz and
passed vco_low there. The case held. With the kick every corner starts within
one period, and a run that still had no edges would now fail the figure. These
runs were not repeated on the redrawn ring. Its bench keeps the kick, and in
the signoff run at f255b2d every corner gave a frequency at 0.4 V.
