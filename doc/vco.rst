VCO
===

The VCO is a five-stage current-starved ring. A V-to-I converter turns the
control voltage into a current in the pfet diode ``Mpd``, whose gate ``pb``
sets the pfet starving devices of every stage. A second mirror (``Mpn`` into
the nfet diode ``Mnd``) gives ``nb`` for the nfet starving devices, so each
stage charges and discharges its node with the same current. Two inverters
buffer the last ring node to a full-swing output. The cell sits inside a p+
substrate guard ring tied to VSS, and its pfets share one n-well tied to VDD.

.. list-table:: Ports
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 1.8 V
   * - VSS
     - supply
     - ground and substrate
   * - vctrl
     - input
     - control voltage, 0.4 V to 1.4 V in use
   * - out
     - output
     - full-swing VCO clock (vco_clk at the top level)

The V-to-I converter is an nfet (``Mvi``) with a res_xhigh_po degeneration
resistor in its source, so the current grows nearly linearly once the control
voltage is a threshold above ground. Two long nfets in series with their gates
at VDD (``Mfl1``, ``Mfl2``) add a floor current to ``pb``. The floor keeps the
ring running at 0.4 V at every corner, so the bench always has edges to time,
and the PLL starts from a running VCO at power-up.

Sizes
-----

The sizes are set in ``design/pll_params.tcl``, which both the schematic
(``xschem/vco.sch``) and the layout script (``layout/vco.tcl``) read. Until
``mach-skew size`` writes that file, the values come from the hand calculation
below, checked with ngspice sweeps of the schematic.

.. list-table:: Devices
   :header-rows: 1

   * - Device
     - Kind
     - W/L (µm)
     - Role
   * - Mvi
     - nfet_01v8
     - 2 / 0.5
     - V-to-I converter
   * - Rdeg
     - res_xhigh_po_0p35
     - L = 6
     - degeneration, about 34 kΩ
   * - Mfl1, Mfl2
     - nfet_01v8
     - 0.42 / 15 each
     - floor current
   * - Mpd
     - pfet_01v8
     - 4 / 0.5
     - diode, sets pb
   * - Mpn
     - pfet_01v8
     - 10 / 0.5
     - mirror into Mnd
   * - Mnd
     - nfet_01v8
     - 1 / 0.5
     - diode, sets nb
   * - Mps1 to Mps5
     - pfet_01v8
     - 10 / 0.5
     - pfet starving devices
   * - Mpi1 to Mpi5, Mni1 to Mni5
     - pfet_01v8, nfet_01v8
     - 1 / 0.15, 0.5 / 0.15
     - ring inverters
   * - Mb1p, Mb1n, Mb2p, Mb2n
     - pfet_01v8, nfet_01v8
     - 1, 0.5, 2, 1 / 0.15
     - output buffer

Hand calculation
----------------

A starved stage swings its node by about VDD/2 with the starving current
``I`` before the next stage switches, so the delay is ``C·VDD/(2I)`` and the
ring of ``N`` stages runs at

.. math::

   f = \frac{I}{N \, C \, V_{DD}}

The node capacitance ``C`` is the next inverter's gate, about
(1 + 0.5) µm × 0.15 µm × 8.4 fF/µm² ≈ 1.9 fF plus overlap, about 1 fF of
drain junction, and the wiring. The first layout of the ring showed about
5 fF of wiring per node, so we take ``C`` ≈ 8.5 fF. For 300 MHz at 1.4 V at
the slowest corner, with ``N`` = 5, the stage needs

.. math::

   I = f \, N \, C \, V_{DD} = 300\,\text{MHz} \times 5 \times 8.5\,\text{fF} \times 1.8\,\text{V} \approx 23\,\mu\text{A}

The degeneration resistor is 2 kΩ/□ × 6 µm / 0.35 µm ≈ 34 kΩ. At 1.4 V and
ss −40 °C, with ``V_GS`` ≈ 0.75 V, ``Mvi`` carries (1.4 − 0.75) / 34 kΩ ≈
19 µA, and the floor adds 1.5 to 3 µA. The starving devices mirror ``pb`` at
10/4 = 2.5 times, which gives about 50 µA of stage current. That is twice the
23 µA above, and it covers the loss of headroom of the pfet starving devices
at ss −40 °C, where ``V_SG`` is largest.

At 0.4 V the V-to-I nfet is below threshold at every corner, so the floor
alone sets the frequency. Its 2 µA at tt, times 2.5, is 5 µA of stage
current, which gives 5 µA / (5 × 8.5 fF × 1.8 V) ≈ 65 MHz, well under the
160 MHz limit. The floor current is highest at ff −40 °C, and that corner
sets f(0.4 V). Note that this differs from a VCO without a floor, where f(0.4 V)
peaks at ff 125 °C because the subthreshold current rises with temperature.

The diode ``Mpd`` is kept short (L = 0.5 µm) because ``pb`` carries the gates
of all five pfet starving devices. With L = 1 µm the larger gate area made
``pb`` settle for more than 400 ns at 0.4 V, and the period drifted by 1 % to
3 % across the window.

Bench
-----

``benches/vco.spice`` runs the cell with the control voltage at every 0.1 V
from 0.4 V to 1.4 V and once at VDD. The output is loaded by 50 fF, an
estimate of the clock inputs of phasegen and div16 (two static flops of the
Johnson counter, four retiming flops through the clock star, the first
single-phase clocked flop of the divider, and about 100 µm of clock wiring)
until those cells exist. One ring node is held low in the operating point, so
the ring cannot rest at its balanced state. Without that kick the extracted
ring did not start within 400 ns at 0.4 V at either hot corner (see the
start-up runs in ``doc/design_review.rst``).

``benches/vco_post.py`` finds the rising edges of the output at VDD/2 and
takes the frequency from the first and last edges after 10 ns. The figure
fails, with a reason, when fewer than 8 edges follow that time or when the
mean period of the second half of the edges differs from that of the first
half by more than 1 %. A ring that starts late or a bias that still settles
therefore fails the row instead of reading low. A parabola through the three
grid points nearest 200 MHz gives the control voltage for 200 MHz and the
tuning slope there.

.. list-table:: Bench figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - f_min_mhz
     - frequency at 0.4 V control (row vco_low, at most 160 MHz)
   * - f_max_mhz
     - frequency at 1.4 V control (row vco_high, at least 240 MHz)
   * - f_vdd_mhz
     - frequency with the control at VDD, the highest that the divider must
       follow
   * - vctrl_200mhz_v
     - control voltage for 200 MHz
   * - kvco_mhz_per_v
     - tuning slope at 200 MHz
   * - supply_1v4_ua
     - mean VDD current at 1.4 V control, output loaded

``tests/test_vco_bench.py`` runs the same bench on the extracted netlist at
tt and compares its figures with ngspice's own measures. f(0.4 V), f(1.4 V)
and the supply current are compared with ``meas`` over ten periods (1 % and
3 %), and the tuning slope with a secant over ±20 mV around the control
voltage for 200 MHz (5 %).

Results
-------

The figures below come from ``signoff run signoff/pll.toml`` in ``.ci/run`` on
a fresh clone of commit 3851fb3, on the extracted layout (parasitic
capacitance) at the five corners of the specification. The run at f25ffe6,
after the schematic was redrawn with the same netlist, gave the same figures.

.. list-table:: Extracted VCO, signoff run at 3851fb3
   :header-rows: 1

   * - Corner
     - f_min_mhz
     - f_max_mhz
     - f_vdd_mhz
     - vctrl_200mhz_v
     - kvco_mhz_per_v
     - supply_1v4_ua
   * - tt
     - 68.2
     - 447.7
     - 491.7
     - 0.867
     - 514
     - 116.0
   * - ss_cold
     - 69.6
     - 332.4
     - 354.2
     - 1.017
     - 388
     - 87.5
   * - ss_hot
     - 42.9
     - 404.2
     - 469.3
     - 0.903
     - 475
     - 106.1
   * - ff_cold
     - 95.6
     - 502.4
     - 531.4
     - 0.825
     - 580
     - 128.6
   * - ff_hot
     - 44.9
     - 572.3
     - 662.7
     - 0.811
     - 675
     - 155.4

vco_low is worst at ff_cold, where the floor current is largest, with
95.6 MHz against 160 MHz (64.4 MHz of margin). vco_high is worst at ss_cold
with 332.4 MHz against 240 MHz (92.4 MHz of margin).

The tuning slope at 200 MHz lies between 388 and 675 MHz/V, two to three
times the 200 MHz/V that the loop plan assumed, and it spreads by 1.74 over
the corners. The loop synthesis will size the pump current for this slope,
and the VCO is to be re-sized by ``mach-skew size``. The highest frequency
that the divider must follow is 663 MHz, at ff_hot rather than ff_cold.

The layout is 17.2 µm × 19.6 µm (322 µm² from the signoff area figure) with
68 fF of extracted wiring in all. Each ring node carries 2.7 fF to 2.9 fF of
wiring (3.4 fF on r5, which also drives the buffer), of which about 1.7 fF
is coupling to other ring nodes.

.. list-table:: Run time on this machine (8 cores)
   :header-rows: 1

   * - Run
     - Wall time
   * - ngspice on the extracted VCO at tt, 0.9 V control, 10 ps step ceiling, one thread
     - 36 s per simulated µs, plus 0.7 s to load the models
   * - ``signoff run signoff/pll.toml`` (drc, lvs, pex, lef, and the vco bench at five corners in parallel)
     - 87 s (6 min 48 s of CPU)
   * - ``.ci/run`` on a fresh clone (build, pytest, sign-off)
     - 260 s at 3851fb3, 271 s at f25ffe6

Known weaknesses
----------------

The ring nodes r1 to r4 differ by about ±3.5 % in wiring capacitance, and r5
carries the buffer. The nb bias net couples 0.14 fF to r1, so the ring kicks
the nfet mirror slightly. The n-tap columns of the n-well reach VDD through
li only. None of these moves the rows, but they matter for jitter, which is
not measured yet.
