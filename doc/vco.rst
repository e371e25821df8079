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
