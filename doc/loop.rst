Loop
====

The PLL is a type-II, third-order charge-pump loop. The pump drives C2 from
vctrl to ground and R in series with C1 (vc1 is the node between them), and
vctrl tunes the ring VCO. With the phase margin φ written as
b = (1 + sin φ)/(1 − sin φ), the filter that puts the crossover at ωc with
the margin at its peak there is

.. math::

   C_1 + C_2 = \frac{K\sqrt{b}}{\omega_c^2}, \qquad C_1 = (b - 1)\,C_2, \qquad
   R = \frac{\sqrt{b}}{\omega_c C_1}, \qquad K = \frac{I_{cp} K_{vco}}{2\pi N}

with K_vco in rad/s/V. ``mach-skew loop`` chooses I_cp, R, C1 and C2 from the
budget and the characterised VCO, then predicts crossover, both phase
margins, the four noise shares, lock time, static phase error and the
reference spur at every corner of the specification:

.. code-block:: sh

   mach-skew loop design/converter.toml            # tables
   mach-skew loop design/converter.toml --json     # the same figures in SI units

It reads the ``[loop]`` and ``[noise]`` tables of the converter file, the
corners and the limits of the lock_time, static_phase_error, vco_low,
vco_high and reference_spur rows from ``signoff/pll.limits.toml``, and the
tables of ``data/`` that ``mach-skew characterise`` writes
(``doc/characterise.rst``). Among them, ``data/vco_noise.csv`` (option
``--vco-noise``, also taken by ``mach-skew size`` and ``mach-skew design``)
gives the VCO's measured noise at each corner. A missing or garbled table, a
corner that a table lacks, or a tuning curve that never reaches 200 MHz stops
the tool with a one-line message and exit status 2. Misses of the design are not errors. They
are printed as MISSED in the verdict table, and the command exits 0.

.. list-table:: The loop's own choices in design/converter.toml
   :header-rows: 1

   * - Key
     - Meaning
     - Default
   * - [loop] crossover_divisor
     - f_c = f_ref / divisor, below f_ref / 10 so the continuous model holds
     - 12.5
   * - [loop] phase_margin_deg
     - margin of the continuous model at the centre
     - 60
   * - [loop] crossover_window_mhz
     - window that f_c must keep at every corner
     - 0.8, 1.25
   * - [loop] sampled_margin_min_deg
     - least margin of the sampled loop at every corner
     - 45
   * - [loop] kvco_max_mhz_per_v
     - most VCO gain at the lock point at every corner
     - 250
   * - [loop] control_low_v, control_high_v
     - control voltages of the vco_low and vco_high rows
     - 0.4, 1.4
   * - [loop] reset_pulse_ps
     - PFD reset pulse, both pump switches fully on; the widest of the drawn
       PFD's extracted pulses (``doc/pfd.rst``)
     - 360
   * - [loop] updn_mismatch_pct
     - UP/DN current mismatch taken for the static error and the spur
     - 3
   * - [loop] mim_area_um2
     - floorplan area of C1 + C2
     - 45000
   * - [loop] bias_diode_l_um, bias_gm_over_id
     - bias diode that sets I_cp's spread over corners
     - 2.0, 10
   * - [loop] lock_preset_mv, lock_start_span_ns, lock_start_steps, lock_band_ps
     - lock sweep: preset, starting phase ±span in steps, lock band
     - 100, 80, 32, 100
   * - [noise] resistor_ps, control_path_ps, ring_ps, pump_ps
     - shares of the random jitter, rms at each corner's temperature
     - 3, 3, 4, 1
   * - [noise] pump_gm_over_id, pump_mirror_l_um
     - pump mirrors, for their channel noise
     - 13, 1.0

Corners
-------

Each corner carries its own VCO gain, pump current, resistance and
capacitance, and the tool works from these four numbers.

* K_vco is the slope of the extracted VCO's tuning curve where it crosses
  200 MHz, from a parabola through the three table points around the
  crossing (``data/vco_tuning_extracted.csv``, 50 mV steps).
* I_cp follows a resistor reference into an nfet diode,
  I = (VDD − V_GS) / R_bias. The diode is placed at gm/Id = 10 at tt 27 °C
  and its V_GS at another corner is read from the nfet table at the same
  current density. The spread is then (VDD − V_GS) / (VDD − V_GS,tt) divided
  by the sheet resistance's spread.
* R and C follow the sheet resistance of res_high_po_0p35 and the MIM
  density at the corner (``data/passives.csv``).

Because the bias resistor and the filter resistor are the same material,
I_cp · R moves only with V_GS, and the loop gain I_cp · K_vco · R moves
mostly with K_vco.

Sizing
------

The resistor's thermal noise sets I_cp. Its jitter depends only on
K_vco · T / I_cp and not on f_c, because R falls as I_cp rises. The tool
finds the corner where K_vco · T / I_cp is largest, with T in kelvin and I_cp
in its own spread, and sets I_cp so that the resistor's jitter there is
exactly its share. The filter is then centred on the geometric mean of the
smallest and largest loop gain I_cp · K_vco · R over the corners, so that the
crossover moves by the same ratio up and down. C1 + C2 must fit in the MIM
area of the floorplan.

Margins
-------

The continuous margin is that of the open-loop gain

.. math::

   G(s) = \frac{K (1 + s\tau_z)}{s^2 (C_1 + C_2)(1 + s\tau_p)}, \qquad
   \tau_z = R C_1, \qquad \tau_p = R \frac{C_1 C_2}{C_1 + C_2}

The PFD samples the phase error once a reference period T, and each sample
puts a charge of I_cp T e / 2π on the filter. The sampled loop is therefore
the impulse-invariant transform of the continuous one, with
g(t) = K/(C1 + C2) [t + (τz − τp)(1 − e^(−t/τp))]:

.. math::

   G(z) = T \sum_{n \ge 0} g(nT) z^{-n}
        = \frac{T K}{C_1 + C_2} \left[ \frac{T z}{(z-1)^2}
        + (\tau_z - \tau_p)\left(\frac{z}{z-1} - \frac{z}{z - e^{-T/\tau_p}}\right) \right]

At f_ref/12 this gives 56.1° against 60° for the continuous loop, as DR10 of
the design review expected, and the present loop at f_ref/12.5 has 55.8° at tt. The window of 0.8 to 1.25 MHz is judged on the
continuous f_c. The sampled crossover, a few percent higher, is printed beside
it, and the sampled margin must be at least 45°.

Noise shares
------------

Random jitter gets 6.23 ps of the 7.0 ps budget (``doc/budget.rst``). Four
sources share it, each as absolute jitter of the VCO edges through the
closed loop, at each corner's own temperature:

.. list-table::
   :header-rows: 1

   * - Source
     - Share
     - Transfer to output phase
     - What the tool prints
   * - filter resistor, 4kTR
     - 3 ps
     - K_vco (C1/(C1 + C2)) / (s (1 + sτp)) / (1 + G)
     - its jitter, and I_cp set from it
   * - VCO control path, 4kT R_eq at vctrl
     - 3 ps
     - K_vco / s / (1 + G)
     - the largest R_eq that keeps the share, beside the measured R_eq
   * - ring, white FM with L(Δf) = a/Δf²
     - 4 ps
     - phase spectrum 2a/f², times \|1/(1 + G)\|²
     - the jitter at the VCO's own power and measured excess, the ceiling on
       ph0 period jitter at its tightest corner, and the ring power that it needs
   * - pump, channel noise during the reset pulse
     - 1 ps
     - (2πN / I_cp) G / (1 + G)
     - its jitter

The ring's phase noise for its power is at best 7.33 kT/P (f0/Δf)²
(Hajimiri, Limotyrakis and Lee, "Jitter and phase noise in ring
oscillators"). How far the drawn ring sits above that bound is measured at
each corner by a ``.noise`` run of one stage (``ring_excess_db`` in
``data/vco_noise.csv``), and the tool takes each corner's own excess for the
ring's jitter at the VCO's power and for the power that the share needs.

The control path's noise referred to vctrl is measured as well
(``control_ohm``, the resistance of the same thermal noise at 1 MHz), and each
corner gets a verdict ``control path`` that holds it against that corner's
ceiling. The figure is a spot density at 1 MHz, while the kit's flicker noise
still makes it fall as about f^−0.84 there. The loop is most sensitive near
its crossover, so the spot figure is a fair stand-in. For the what-if loop
below, a one-off integral over a spectrum fitted to the 10 kHz, 1 MHz and
100 MHz figures (a white floor and a 1/f^0.84 part) gave jitter within 10 % of
the spot figure's at every corner. That integral is not part of the tool.

A white-FM VCO has a period jitter of √(a/f0³), and ph0's period is four VCO
periods, so its period jitter is twice that. The period-jitter ceiling is taken at the corner where
it is tightest, which is the corner of lowest f_c, where the loop corrects
least (ss_cold in the run below). The ring power is the most that any corner
needs at its own temperature.

The pump's currents reach vctrl only during the reset pulse, because the
always-on currents are steered to the idle node. Their white channel noise
(γ at 1 GHz from the noise tables, above the kit's flicker corner) is
therefore weighted by the duty cycle t_reset / T. Flicker noise, which is
slow against the pulse, is weighted by the square of the duty cycle. It
depends on the mirrors' area. The mirrors are now sized (``doc/size.rst``), but
that estimate is not written yet and the flicker part is left out
(``mach-skew:tool:pump_flicker``).

Lock, static error and spur
---------------------------

The lock time comes from an event-by-event model of the three-state PFD, the
pump, the filter in closed form and a linear VCO of the corner's K_vco. Both
filter nodes start 100 mV above or below the lock voltage. The divider's
first fb edge falls near one reference period, and the first ref edge is
swept from 80 ns before it to 80 ns after it in 5 ns steps, which covers
both PFD states. The pump's UP/DN mismatch of 3 % is applied in either
sense, so the static error is part of the transient. The run stops as the
lock bench does, once 8 successive errors lie under 100 ps and within 10 ps
of each other, and ends at 4.64 µs. The lock time is the first ref edge of the
last run of errors inside 100 ps, and the worst over the sweep is printed for
each direction with its starting phase.

A loop whose zero is low settles in the band on a slow exponential tail.
Its errors then stay under 100 ps while 8 successive errors still differ by
more than 10 ps, so the bench's stop rule may not fire inside 4.64 µs even
though the error stays inside the band. The tool marks such a run "stop rule
not met". The lock bench must then take the lock time from the band alone.

In lock both pump currents flow for the reset pulse, and the weaker one must
then flow alone to return the difference. The static phase error is

.. math::

   t_{fb} - t_{ref} = -t_{reset}\left(\frac{I_{up}}{I_{dn}} - 1\right) \quad (I_{up} \ge I_{dn})

so a stronger UP makes fb lead. With the doubled UP mirror of the
up_mirror_doubled fault this is −200 ps. The reference spur and the timing
pattern of the 16 VCO edges of a reference period come from the Fourier
series of the locked pump pulses through the filter and the VCO. The PFD
sees a pattern that repeats every reference period as a constant error, so
the loop does not act on it. The series runs to 8192 harmonics, because the
VCO edges fall on the pulses' corners, where it converges slowly. The part of
the pattern that repeats on each phase is grid skew, and the rest is
the periodic error of the budget. Only the pump mismatch is counted, so the
predicted spur is a floor. Charge injection and leakage come with the drawn
pump. The periodic share of 1 ps allows a spur of −61.0 dBc, and the
stretch row's −40 dBc would allow 11.3 ps.

Second opinions
---------------

The tool's figures are checked against ngspice in
``tests/test_loop_xspice.py`` and against the reviews' worked values in
``tests/test_loop.py``. Each tolerance would catch a factor of 2.

The figures below were printed by ``pytest tests/test_loop.py
tests/test_loop_xspice.py`` at commit 3e4fe72. "Current loop" is 63 µA at
250 MHz/V synthesised for 1 MHz and 60°, and "at 1.5 K_vco" is the same
filter with 1.5 times the gain, as a corner would see it.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Second opinion
     - Tool
     - Tolerance
   * - crossover and margin, current loop at 1.5 K_vco
     - 1.4257 MHz, 58.45° (XSPICE .ac, s_xfer and a real R, C1, C2)
     - 1.4258 MHz, 58.45°
     - 10 %, 5°
   * - sampled crossover and margin, current loop
     - 1.0281 MHz, 56.00° (transient loop, reference phase modulated at 0.75 to 2 MHz)
     - 1.0340 MHz, 56.15°
     - 10 %, 5°
   * - sampled crossover and margin, at 1.5 K_vco
     - 1.4939 MHz, 52.18°
     - 1.5034 MHz, 52.16°
     - 10 %, 5°
   * - lock time, eight cases of preset and start
     - 1.08 to 3.00 µs (transient loop with d_osc, d_fdiv and a d_dff PFD)
     - the same, or one reference period apart
     - 15 % or 0.3 µs
   * - absolute jitter, noisy d_osc with a = 14.1 Hz
     - 6.215 ps
     - 6.182 ps
     - 20 %
   * - ph0 (divide-by-4) period jitter, same loop
     - 2.814 ps
     - 2.652 ps (free-running formula)
     - 20 %
   * - resistor jitter at 125 °C, current loop
     - 2.953 ps (.noise with a real resistor)
     - 2.954 ps
     - 10 %
   * - resistor jitter, 20 µA, 200 MHz/V, 27 and 125 °C
     - 4.1 and 4.7 ps (second review, case C1)
     - 4.07 and 4.69 ps
     - 3 %
   * - reference spur of 3 % mismatch
     - −117.10 dBc (hand calculation from the pulses' first moment)
     - −117.10 dBc
     - 0.5 dB
   * - periodic error and grid skew, doubled UP
     - 121.599 fs and 31.247 fs (the filter stepped in closed form through 200 periods)
     - 121.599 fs and 31.247 fs
     - 0.5 % and 1 %

The closed loop raises ph0's period jitter by 6 to 9 % over the free-running
formula, because the sampled PFD corrects the phase once a reference period.
The ceiling printed by the tool is the free-running figure, so a VCO that
sits exactly at it would read a few percent high in the jitter bench.

The loop for the first VCO
--------------------------

``mach-skew loop design/converter.toml`` at commit 3e4fe72 reads the extracted
VCO's tuning table (``data/vco_tuning_extracted.csv``). The VCO as first drawn
has 387 to 666 MHz/V at its lock point, and the loop cannot be closed around
it inside the plan.

.. list-table:: VCO and corner spreads
   :header-rows: 1

   * - Corner
     - v_lock (V)
     - K_vco (MHz/V)
     - VCO power (mW)
     - I_cp / I_cp,tt
     - R / R_tt
   * - tt
     - 0.868
     - 518
     - 0.091
     - 1.000
     - 1.000
   * - ss_cold
     - 1.017
     - 387
     - 0.091
     - 0.903
     - 1.070
   * - ss_hot
     - 0.903
     - 473
     - 0.095
     - 0.874
     - 1.169
   * - ff_cold
     - 0.825
     - 575
     - 0.090
     - 1.150
     - 0.857
   * - ff_hot
     - 0.811
     - 666
     - 0.113
     - 1.106
     - 0.936

ff_hot has the largest K_vco T / I_cp, and the resistor's 3 ps share there
sets I_cp to 147 µA. The filter is then 1.45 kΩ, 409 pF and 31.7 pF at tt,
440.9 pF of MIM in all, or 220,000 µm² against the 45,000 µm² of the
floorplan.

.. list-table:: The loop at each corner
   :header-rows: 1

   * - Corner
     - f_c (MHz)
     - sampled f_c (MHz)
     - margin (°)
     - sampled margin (°)
     - resistor (ps)
     - ring at the VCO's power (ps)
     - pump (ps)
     - control path ceiling (kΩ)
     - worst lock, up / down (µs)
   * - tt
     - 1.018
     - 1.054
     - 60.0
     - 56.0
     - 2.42
     - 8.42
     - 0.50
     - 1.51
     - 3.04 / 3.04
   * - ss_cold
     - 0.747
     - 0.763
     - 59.8
     - 57.5
     - 1.94
     - 8.64
     - 0.39
     - 2.60
     - 3.28 / 3.28
   * - ss_hot
     - 0.929
     - 0.953
     - 59.5
     - 56.6
     - 2.85
     - 10.08
     - 0.59
     - 1.22
     - 4.16 / 4.16
   * - ff_cold
     - 1.139
     - 1.194
     - 59.8
     - 54.4
     - 2.09
     - 7.00
     - 0.43
     - 1.79
     - 2.11 / 2.08
   * - ff_hot
     - 1.339
     - 1.414
     - 59.9
     - 53.4
     - 3.00
     - 7.63
     - 0.63
     - 0.90
     - 2.65 / 2.64

The static phase error is −6.0 ps at every corner (fb leads with 3 % more UP
current), and the spur of the pump mismatch lies between −113 and −121 dBc.
The ring's ceiling is 1.49 ps of ph0 period jitter, tightest at ss_cold, and
meeting the share at every corner needs 0.60 mW in the ring (at ss_hot, at
its own 125 °C) at 3 dB over the bound.

What is missed, and what the VCO must change:

* K_vco is over 250 MHz/V at every corner. The curve must be redrawn lower
  and more linear.
* C1 + C2 is about five times the area, because I_cp and the filter grow with
  K_vco. For the VCO of 180 to 245 MHz/V below, the same rule gives 69 pF.
* f_c leaves the window at ss_cold (0.747 MHz) and ff_hot (1.339 MHz). The
  loop gain spreads by 1.8 times over the corners, and the window allows
  1.56. The spread of K_vco itself must come down to about 1.4.
* The ring gives 7.0 to 10.1 ps at its own power of about 0.1 mW, against its
  4 ps share. It needs about 0.6 mW, more if the drawn stage is further from
  the bound than 3 dB.
* At ss_hot the lock takes 4.16 µs in both directions. The zero sits lowest
  there, with R and C both high, and the error creeps through the band on a
  slow tail on which the bench's stop rule does not fire.
* The control path's ceiling is 0.90 kΩ at ff_hot, which no practical
  V-to-I stage reaches. It grows as the VCO's gain falls, to
  6.05 kΩ for the VCO of the run below.

The same command with ``--tuning tests/cases/loop/target_vco_tuning.csv``, a
linear curve of 180 to 245 MHz/V at the same lock voltages, shows where the
redrawn VCO must land (at commit 3e4fe72). I_cp is 55.9 µA, the filter is
9.23 kΩ, 64.4 pF and 4.98 pF (69.4 pF, 34,700 µm²), f_c runs from 0.829 to
1.207 MHz and the sampled margin from 54.4° to 57.3°. The control-path
ceiling rises to 6.05 kΩ. The worst lock is 3.92 µs, at ss_hot, so lock
time stays the tightest row even then. Centring the crossover on f_ref / 12
(1.04 MHz), as the plan first had it, shortens that lock to 3.76 µs but puts
ff_hot at 1.257 MHz, outside the window (the same run with
crossover_divisor = 12). The crossover is therefore centred on 1.0 MHz, the
window's geometric centre.

The loop for the redrawn VCO
----------------------------

``mach-skew loop design/converter.toml`` at commit f255b2d reads the redrawn
VCO's extracted tuning table (``data/vco_tuning_extracted.csv``) and its
measured noise (``data/vco_noise.csv``, ``doc/vco.rst``). ss_hot has the
largest K_vco T / I_cp, and the resistor's 3 ps share there sets I_cp to
72.0 µA at tt. The filter is 6.42 kΩ, 92.5 pF and 7.16 pF at tt, centred on
234 MHz/V, the geometric mean of the extreme loop gains.

.. list-table:: VCO and corner spreads, mach-skew loop at f255b2d
   :header-rows: 1

   * - Corner
     - v_lock (V)
     - K_vco (MHz/V)
     - VCO power (mW)
     - I_cp / I_cp,tt
     - R / R_tt
     - C / C_tt
   * - tt
     - 0.966
     - 249
     - 0.743
     - 1.000
     - 1.000
     - 1.000
   * - ss_cold
     - 1.160
     - 214
     - 0.666
     - 0.900
     - 1.070
     - 1.115
   * - ss_hot
     - 1.019
     - 259
     - 0.763
     - 0.879
     - 1.169
     - 1.115
   * - ff_cold
     - 0.843
     - 241
     - 0.744
     - 1.144
     - 0.857
     - 0.890
   * - ff_hot
     - 0.779
     - 238
     - 0.901
     - 1.111
     - 0.936
     - 0.890

.. list-table:: The loop at each corner, mach-skew loop at f255b2d
   :header-rows: 1

   * - Corner
     - I_cp (µA)
     - f_c (MHz)
     - sampled f_c (MHz)
     - margin (°)
     - sampled margin (°)
     - resistor (ps)
     - control path / ceiling (kΩ)
     - ring (ps)
     - pump (ps)
     - worst lock, up / down (µs)
   * - tt
     - 72.0
     - 1.055
     - 1.094
     - 60.0
     - 55.8
     - 2.40
     - 7.61 / 6.75
     - 3.97
     - 0.81
     - 2.90 / 2.96
   * - ss_cold
     - 64.8
     - 0.876
     - 0.898
     - 60.0
     - 57.1
     - 2.06
     - 9.09 / 9.75
     - 3.35
     - 0.68
     - 3.45 / 3.52
   * - ss_hot
     - 63.3
     - 1.081
     - 1.115
     - 58.5
     - 54.9
     - 3.00
     - 6.50 / 4.63
     - 4.75
     - 0.98
     - 4.00 / 4.00
   * - ff_cold
     - 82.3
     - 1.042
     - 1.088
     - 59.3
     - 54.6
     - 1.94
     - 10.27 / 9.36
     - 3.70
     - 0.67
     - 1.92 / 1.85
   * - ff_hot
     - 80.0
     - 1.072
     - 1.117
     - 59.8
     - 55.1
     - 2.56
     - 6.72 / 5.76
     - 5.51
     - 0.89
     - 2.26 / 2.32

The run prints 57 verdicts met and 10 missed. f_c stays between 0.876 and
1.081 MHz, inside its window at every corner, and the sampled margin is at
least 54.6°. The four noise shares add to 5.92 ps against the 6.23 ps of
random jitter. The static phase error is −6.0 ps at every corner and the spur
of the pump mismatch lies between −114.9 and −119.6 dBc. The misses are
these:

* K_vco at the lock point is 259 MHz/V at ss_hot against 250
  (``mach-skew:loop:kvco_max``).
* C1 + C2 = 99.7 pF takes 49,847 µm² against the 45,000 µm² of the floorplan
  (``mach-skew:loop:filter_area``).
* The control path's noise at 1 MHz is over its ceiling at tt, ss_hot,
  ff_cold and ff_hot. Its white part is 2.9 to 3.2 kΩ, so the miss is the
  flicker noise of the V-to-I and floor nfets (``mach-skew:loop:control_path``).
* The ring gives 4.75 ps at ss_hot and 5.51 ps at ff_hot against its 4 ps
  share, at a measured excess of 6.1 and 8.3 dB over the bound
  (``mach-skew:loop:ring_jitter``). It would need 1.71 mW at ff_hot, and the
  ceiling on ph0 period jitter is 1.60 ps, tightest at ss_cold.
* At ss_hot the predicted lock takes 4.000 µs in both directions, on the slow
  tail on which the stop rule does not fire (``mach-skew:loop:lock_time``).
  ss_cold also ends with the stop rule not met, at 3.45 and 3.52 µs.

Those runs took a reset pulse of 200 ps. The PFD as drawn gives 251 to 362 ps
on its extracted cell (signoff run at b73e6ae), so reset_pulse_ps is now 360.
With it ``mach-skew loop`` at 7db7b3c keeps I_cp, the filter and every size,
and moves three things. The static phase error grows to −10.8 ps. The pump's
noise grows with its on-time, to 1.08 ps at tt, 1.31 ps at ss_hot and 1.19 ps
at ff_hot against its 1 ps share (``mach-skew:loop:pump_jitter``). The lock at
ss_hot takes 4.010 µs from above and 4.080 µs from below. The run prints 54
verdicts met and 13 missed.
