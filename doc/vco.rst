VCO
===

The VCO is a five-stage inverter ring. The pull-up of each stage is a plain
pfet, and the pull-down current is set inside the stage itself. The nfet of
the inverter (``Mn``) has its source on a node ``m`` that reaches ground
through two branches in parallel: the stage's own V-to-I converter (``Mv``,
whose gate is ``vctrl``, over the degeneration resistor ``Rv``) and a floor
branch (``Mf``, whose gate is at VDD, over ``Rf``). A MOS capacitor (``Mc``)
loads every ring node. Two inverters buffer the last ring node to a
full-swing output. The cell sits inside a p+ substrate guard ring tied to
VSS, and its pfets share one n-well tied to VDD.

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

Stage ``k`` drives the ring node ``rk`` from ``r(k-1)``, and stage 1 takes
``r5``. Only the falling edge of a node is starved, so the period is set
mostly by the time that ``Mv`` and ``Mf`` take to pull the node down
through ``Mn``, and the rising edges add a nearly constant delay.

Why every stage has its own V-to-I
----------------------------------

The first VCO converted the control voltage into one current and mirrored it
into all five stages through a shared diode. The noise of that converter and
of the mirror diode moved every stage in the same direction at the same
time, so it added to the period coherently, and no affordable current
brought it under the control path's share of the jitter budget (the noise of
about 5.7 kΩ referred to vctrl). It also gave 388 to 675 MHz/V.

In this ring no bias node is shared. ``vctrl`` drives the gate of ``Mv`` in
every stage directly, and the noise of each ``Mv`` and ``Rv`` only moves its
own stage. Its white part is sampled at that stage's transitions and counts
as the ring's own noise. Its slow part, the flicker noise in the loop's band,
still moves every transition of that stage the same way and so reaches the
period much as a shared source would, only five times weaker in power for
five independent stages; the control-path table counts it (see Noise below).
The only common node is ``vctrl`` itself, which the loop filter drives. The resistor in the source of ``Mv`` makes the stage current close
to (vctrl − V_GS) / R, which is more linear than a bare nfet and less
sensitive to the nfet's corner, and it lowers the current noise of the
branch.

The floor
---------

``Mf`` has its gate at VDD and ``Rf`` in its source, so it sinks a current
at every control voltage. The ring therefore runs at 0.4 V at every corner,
the bench always has edges to time, and the PLL starts from a running VCO at
power-up when vctrl is still at 0 V.

At 0.4 V ``Mv`` is nearly off, so the floor alone sets f(0.4 V). With its
gate at VDD, ``Mf`` is far above threshold, and its current falls with
temperature as the mobility drops. A bare nfet at 0.4 V would do the
opposite, since subthreshold current rises steeply with temperature. ``Rf``
takes a part of the gate drive, and its resistance rises with temperature
(350 to 700 ppm/K in ``data/passives.csv``). Together these hold f(0.4 V)
within a few percent between −40 °C and 125 °C at each process corner (see
the results below). What remains is the process spread of the floor, about
1.4 between ff and ss, and it is the main limit of the tuning range (see
known weaknesses).

The MOS load capacitors
-----------------------

``Mc`` is an nfet with its gate on the ring node and its drain, source and
bulk on VSS. In inversion it gives about 8.5 fF/µm² of gate area, far more
than the inverter gates and the wiring, so it sets most of the node
capacitance. The frequency is then trimmed with ``vco_cap_w`` alone, and the
wiring (about 19 fF a node) and the junctions matter less. The capacitance
drops while the node is below the threshold, which makes the falling and
rising halves of the period differ. This does not move the rows, but note
that a linear capacitor of the same mean value would not give the same
frequency.

Sizes
-----

The sizes are set in ``design/pll_params.tcl``, which both the schematic
(``xschem/vco.sch``) and the layout script (``layout/vco.tcl``) read. Widths
are totals over the fingers.

.. list-table:: Devices, per stage unless noted
   :header-rows: 1

   * - Device
     - Kind
     - Size (µm)
     - Parameters
     - Role
   * - Mp1 to Mp5
     - pfet_01v8
     - 24 / 0.15, 4 fingers
     - vco_pi_w, vco_pi_nf, vco_inv_l
     - unstarved pull-up
   * - Mn1 to Mn5
     - nfet_01v8
     - 12 / 0.15, 2 fingers
     - vco_ni_w, vco_ni_nf, vco_inv_l
     - pull-down switch
   * - Mv1 to Mv5
     - nfet_01v8
     - 24 / 0.5, 4 fingers
     - vco_vi_w, vco_vi_nf, vco_vi_l
     - V-to-I converter
   * - Rv1 to Rv5
     - res_high_po_0p35
     - L = 2.4
     - vco_rdeg_l
     - degeneration, about 3.4 kΩ at tt with its contact heads
   * - Mf1 to Mf5
     - nfet_01v8
     - 3 / 2
     - vco_floor_w, vco_floor_l
     - floor current, gate at VDD
   * - Rf1 to Rf5
     - res_high_po_0p35
     - L = 0.8
     - vco_rfloor_l
     - floor degeneration, about 1.8 kΩ at tt, half of it the contact heads
   * - Mc1 to Mc5
     - nfet_01v8
     - 8.6 / 2, 2 fingers
     - vco_cap_w, vco_cap_nf, vco_cap_l
     - load capacitor
   * - Mb1p, Mb1n, Mb2p, Mb2n
     - pfet_01v8, nfet_01v8
     - 2, 1, 4, 2 / 0.15
     - vco_b1p_w, vco_b1n_w, vco_b2p_w, vco_b2n_w, vco_buf_l
     - output buffer

The resistances come from ``data/passives.csv`` (348 Ω/□ and 963 Ω for the
two contact heads of a piece at tt). The schematic gives the fingers with
``nf``. ngspice accepts every finger count and length above at all five
corners.

The first sizes (``Mv`` 8 / 0.5 in two fingers over ``Rv`` of L = 0.8, and
``Mc`` of 9 µm) met the rows on the schematic with little margin, and the
extracted layout adds about 19 fF to every node. A longer ``Rv`` with a
proportionally wider ``Mv`` turns the stage current on at a lower control
voltage at the slow corners, which widens the range at ss −40 °C, but the
tuning curve then bends upwards at high control and the slope at 200 MHz
grows at the slow hot corner. The sizes above are a compromise between the
two (see known weaknesses). Note that trims of ``vco_cap_w`` move every
frequency together, by about 8 % per µm.

Layout
------

Each stage is one column, and the five columns stand in the order 2, 4, 1,
3, 5 from the left, with r5 next to the buffer. From the top down a column
holds the VDD rail on its n-tap, ``Mp``, the ring channel, ``Mn`` with
``Mc`` beside it, the bars of ``m``, VDD and ``vctrl``, ``Mv`` with ``Mf``
beside it, and the two resistors. A p-tap stripe under every ``Mc`` ties its
diffusion to VSS and keeps every nfet within 15 µm of a substrate tap (the
n-well blocks the guard ring above). The ring channel holds one metal1 track
per node. Every input vertical lies half a column left of its stage's
outputs, so that all hops span nearly the same distance, and the shorter
tracks are lengthened to the longest, so every node carries the same length
of track. ``vctrl`` runs as a metal1 bar along the gates of ``Mv``, a whole
row away from the channel, and enters from the left side on metal2. The
floor gates take VDD from a bar of their own, fed down the left side.

The cell is 44.7 µm × 32.8 µm (1487 µm² from the signoff area figure), with
192 fF of extracted wiring in all.

.. list-table:: Extracted wiring of the ring nodes
   :header-rows: 1

   * - Node
     - Wiring (fF)
     - Of which to other ring nodes (fF)
   * - r1
     - 19.9
     - 7.0
   * - r2
     - 18.7
     - 6.4
   * - r3
     - 19.1
     - 6.9
   * - r4
     - 19.6
     - 7.5
   * - r5
     - 18.5
     - 4.8

Each ring node couples 0.02 fF to ``vctrl``, and each ``m`` node 0.95 fF.

Bench
-----

``benches/vco.spice`` runs the cell with the control voltage at every 0.1 V
from 0.4 V to 1.4 V and once at VDD. The output is loaded by 50 fF, an
estimate of the clock inputs of phasegen and div16 (two static flops of the
Johnson counter, four retiming flops through the clock star, the first
single-phase clocked flop of the divider, and about 100 µm of clock wiring)
until those cells exist. One ring node is held low in the operating point, so
the ring cannot rest at its balanced state. Without that kick the first
extracted ring did not start within 400 ns at 0.4 V at either hot corner
(see the start-up runs in ``doc/design_review.rst``).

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

The figures below come from the full ``signoff run signoff/pll.toml`` at
commit f255b2d, which runs the vco bench on the extracted layout (parasitic
capacitance) at the five corners of the specification
(``build/signoff/pll/spec/vco``). The cell and its sizes have not changed
since 379fef8, and the figures agree with the earlier ``signoff sim`` of it
within 0.1 MHz.

.. list-table:: Extracted VCO, signoff run at f255b2d
   :header-rows: 1

   * - Corner
     - f_min_mhz
     - f_max_mhz
     - f_vdd_mhz
     - vctrl_200mhz_v
     - kvco_mhz_per_v
     - supply_1v4_ua
   * - tt
     - 127.8
     - 326.0
     - 385.2
     - 0.966
     - 248.8
     - 610.5
   * - ss_cold
     - 112.4
     - 249.8
     - 283.5
     - 1.160
     - 212.8
     - 453.7
   * - ss_hot
     - 110.9
     - 313.7
     - 373.7
     - 1.019
     - 259.3
     - 586.6
   * - ff_cold
     - 156.5
     - 374.7
     - 443.7
     - 0.842
     - 241.8
     - 699.4
   * - ff_hot
     - 151.4
     - 431.0
     - 525.7
     - 0.779
     - 238.0
     - 859.4

.. list-table:: Rows judged on the vco bench in that run
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Verdict
   * - vco_low
     - at most 160 MHz
     - 156.5 MHz at ff_cold
     - met
   * - vco_high
     - at least 240 MHz
     - 249.8 MHz at ss_cold
     - met
   * - kvco (our own row)
     - at most 250 MHz/V
     - 259.3 MHz/V at ss_hot
     - missed (``pll:spec:kvco``)

vco_low has 3.5 MHz of margin at ff_cold and vco_high 9.8 MHz at ss_cold. The
tuning slope at 200 MHz lies between 212.8 and 259.3 MHz/V, a spread of 1.22
over the corners, against 388 to 675 MHz/V for the first VCO. It misses our
own kvco row at ss_hot only, and the loop takes the same table
(``mach-skew:loop:kvco_max``). The highest frequency that the divider must
follow is 525.7 MHz, at ff_hot. f(0.4 V) moves by 3 % between −40 °C and
125 °C at ff and by 1.4 % at ss.

Noise
-----

``data/vco_noise.csv`` at f255b2d holds the ``.noise`` runs of ``mach-skew
characterise --only vconoise`` on these sizes at each corner's lock point,
with the supply current of this VCO's extracted tuning table
(``doc/characterise.rst`` describes the decks). The control path is given as
the resistance at vctrl with the same thermal noise, and the ring stage as its
excess over the phase-noise bound 7.33 kT/P (f0/Δf)². The last three columns
are from ``mach-skew loop design/converter.toml`` at f255b2d, which reads the
table.

.. list-table:: VCO noise at the lock point, data/vco_noise.csv and mach-skew loop at f255b2d
   :header-rows: 1

   * - Corner
     - control path at 1 MHz (kΩ)
     - at 100 MHz (kΩ)
     - ceiling (kΩ)
     - ring excess (dB)
     - power at lock (µW)
     - ring jitter (ps)
   * - tt
     - 7.61
     - 2.86
     - 6.75
     - 5.71
     - 743
     - 3.97
   * - ss_cold
     - 9.09
     - 2.90
     - 9.75
     - 4.05
     - 666
     - 3.35
   * - ss_hot
     - 6.50
     - 3.23
     - 4.63
     - 6.08
     - 763
     - 4.75
   * - ff_cold
     - 10.27
     - 3.03
     - 9.36
     - 6.26
     - 744
     - 3.70
   * - ff_hot
     - 6.72
     - 3.23
     - 5.76
     - 8.30
     - 901
     - 5.51

The control path misses its ceiling at tt, ss_hot, ff_cold and ff_hot and
meets it only at ss_cold. The 100 MHz column is the white floor of the same
path, 2.9 to 3.2 kΩ, which is under every ceiling, so the miss is the flicker
noise of the five ``Mv`` and ``Mf`` (at 10 kHz the path reads 164 to 357 kΩ).
More gate area on those devices is the next step
(``mach-skew:loop:control_path``).

The ring sits 4.1 to 8.3 dB over the bound. At the VCO's own power the loop
puts its jitter at 3.35 to 5.51 ps against the 4 ps share, missed at ss_hot
and ff_hot. Held to that share, the ring would need 1.71 mW at ff_hot at its
measured excess, and the period jitter of ph0 must stay under 1.60 ps at
ss_cold, the tightest corner (``mach-skew:loop:ring_jitter``). Which device of
the stage dominates its noise has not been resolved.

Run time
--------

.. list-table:: Run time on this machine (8 cores, shared)
   :header-rows: 1

   * - Run
     - Wall time
   * - vco bench on the extracted VCO, one corner (11 transients, 1.88 µs simulated, one thread)
     - 174 s to 206 s, four corners in parallel
   * - ``signoff sim`` of the vco bench, five corners with ``-j 4``
     - 365 s (16 min of CPU)
   * - ``signoff run --only drc,lvs,pex,lef`` on the vco alone
     - 11 s
   * - spec stage of the full ``signoff run signoff/pll.toml`` at f255b2d (vco and cp benches, five corners each)
     - 211 s

The extracted ring now has 69 devices (every finger extracts as a device)
against 24 for the first VCO, so the bench costs about 100 s per simulated µs
instead of 36 s.

Known weaknesses
----------------

The margins are smaller than the targets that we keep against the rows.
f(0.4 V) is within 10 MHz of its limit at both ff corners, and the tuning
slope at 200 MHz exceeds the 250 MHz/V of our kvco row at ss_hot (259.3) and
nearly reaches it at tt (248.8). The process spread of the floor (about 1.4 between ff
and ss) and of the V-to-I slope sets this. A longer ``Rv`` with a wider
``Mv`` widened the range but raised the slope at tt and ss_hot to 270 to
290 MHz/V, and a shorter one lost f(1.4 V) at ss_cold.

The curve bends upwards at high control. Between 1.3 V and 1.4 V the slope
reaches 450 MHz/V at ff_hot, which the loop sees while it pulls in from
above.

The ring draws 454 to 859 µA at 1.4 V control and 370 to 501 µA at its lock
point (the tuning table), over the 400 µA budget of the plan for the VCO at
every corner but ss_cold. Most of it charges the MOS load capacitors. Even so,
the ring's noise misses its jitter share at ss_hot and ff_hot, because the
stage sits 6.1 and 8.3 dB over the bound there.

The control path's flicker noise misses its ceiling at four corners. Note
that ``data/vco_noise.csv`` counts each stage's pull-down as if it acted all
the time, while it sets the timing only while its stage switches, so the
figure overstates the control path (``doc/characterise.rst``). How much has
not been worked out.

The load capacitors are MOS gates, so the node capacitance depends on the
node voltage, and their share of the frequency spread follows the oxide
corner.

The ring nodes carry 18.5 fF to 19.9 fF of wiring (±3.6 %), and r5 also
drives the buffer. The five ``Mv`` gates load ``vctrl`` with their gate
capacitance, and each ``m`` node, which jumps at every falling edge of its
stage, reaches ``vctrl`` through the gate-drain overlap of ``Mv`` and 0.95 fF
of wiring. The jitter above is the loop's estimate from ``.noise`` runs. No
transient jitter bench and no measurement of the ripple on ``vctrl`` exist for
this ring yet (``mach-skew:bench:jitter``).
