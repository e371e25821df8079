Divide-by-16
============

div16 divides the VCO clock by 16 into ``fb``, the PFD's feedback input. It is
a ripple counter of four divide-by-2 stages. Each stage is a true single-phase
clocked flop whose inverted output is fed back to its data input, and a static
inverter after it clocks the next stage. The last stage's inverter drives
``fb``. The counter has no reset: any state of the four stages is one of the
sixteen states of the count, so ``fb`` runs at f_vco / 16 from the first edges
on and only its phase against the reference is arbitrary. The loop removes that
phase during acquisition.

.. list-table:: Ports
   :header-rows: 1

   * - Pin
     - Direction
     - Layer and place
     - Description
   * - VDD
     - supply
     - metal1, top rail
     - 1.8 V
   * - VSS
     - supply
     - metal1, bottom rail
     - ground and substrate
   * - clk
     - input
     - metal2, left edge
     - VCO clock
   * - fb
     - output
     - metal2, right edge
     - f_vco / 16, to the PFD

Circuit
-------

A stage has three dynamic stages in the usual single-phase form. With the
clock low the first stage samples the inverted data on ``x`` and the second
precharges ``y``. On the rising edge the second stage evaluates ``y`` from
``x`` and the third stage drives ``qb``, which holds while the clock is low.
``qb`` is the toggle feedback, and the inverter from ``qb`` gives the stage's
static output, the next stage's clock. Eleven transistors per stage and 44 in
all, which keeps the simulation cost of the top level down.

.. list-table:: Sizes (hand values in the parameter file)
   :header-rows: 1

   * - Devices
     - W µm
     - L µm
   * - core pfets P1, P2, P4, P7 (div_p_w, div_p_l)
     - 1.0
     - 0.25
   * - core nfets N3, N5, N6, N8, N9 (div_n_w, div_l)
     - 1.0
     - 0.15
   * - output inverter (div_out_p_w, div_out_n_w, div_l)
     - 1.0 / 0.5
     - 0.15

The core pfets are 0.25 µm long because of leakage. The kit's pfet_01v8 at
0.15 µm leaks about 160 nA per µm of width at ff 125 °C with its gate off,
against 6.8 nA at 0.18 µm, 1 nA at 0.2 µm and 0.03 nA at 0.25 µm (single-device
operating points, 1.8 V across). With 0.15 µm pfets a stage's ``y`` and ``qb``
lost their state within 40 ns of a clock held high at ff 125 °C, and on the
schematic the last stage could not hold the 20 ns half period of a 200 MHz VCO
there, so the counter divided by 8. The nfets leak about 0.2 nA per µm and stay
at 0.15 µm.

Layout
------

The four stages sit in one row between the VDD and VSS rails, each stage's
output feeding the next stage's clock, with ``clk`` entering at the left edge
and ``fb`` leaving at the right. The devices are drawn directly in a pfet
strip and an nfet strip with a routing channel between them
(``layout/logic.tcl``, shared with the PFD), and tap stripes run under both
rails. The cell is 20.44 µm × 5.695 µm (116.4 µm²).

Measured
--------

Two benches prove the counter, both on the extracted cell in the full
``signoff run`` at b73e6ae. The dividers bench (``benches/dividers.spice``)
runs the extracted vco with div16 and phasegen on its output and vctrl at VDD,
the fastest the loop can ever drive the VCO, which happens at power-up when
vctrl overshoots (second review, case 2). Its post script counts the VCO's
rising edges between successive ``fb`` edges, which must be exactly 16, and
prints the number of missing or extra edges, which our own row divider_edges
holds at 0. The counter has no reset, so the first 16 VCO edges are taken as
start-up and three ``fb`` edges must follow. At ss_cold that takes 225 ns, so
the run is 240 ns long.

.. list-table:: Dividers bench, control at VDD
   :header-rows: 1

   * - Corner
     - f_vco MHz
     - Missing or extra edges
   * - tt
     - 385.1
     - 0
   * - ss_cold
     - 283.5
     - 0
   * - ss_hot
     - 373.6
     - 0
   * - ff_cold
     - 443.6
     - 0
   * - ff_hot
     - 525.5
     - 0

The hold bench (``benches/hold.spice``) drives div16 with a 200 MHz clock
and stops it for 80 ns, a whole reference period, once low and once high. It
stops at points where the first three stages' outputs are all low, and all
high, so that each stage's dynamic nodes are held in the state that leaks.
Every ``fb`` period must still hold exactly 16 clock edges. No state was lost at
any corner, and ``fb`` moved by at most 0.33 mV during the stops (ff_hot). The
same bench holds the PFD's flops (``doc/pfd.rst``).

On its own, div16 was also run from an ideal 700 MHz clock (extracted cell,
ngspice at tt, ss and ff at −40 °C and 125 °C), and ``fb`` came out at
43.75 MHz at every one of them.
