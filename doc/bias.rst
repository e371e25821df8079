Bias
====

The bias cell sets the reference current of the charge pump. A res_high_po
resistor runs from VDD into a diode-connected nfet, and the diode's gate and
drain are the output ``nbias``. The pump mirrors its DN sink and the feed of
its UP diode from ``nbias`` with copies of one diode finger (L = 2 µm), so the
pump current is a fixed multiple of

.. math::

   I_{ref} = \frac{V_{DD} - V_{GS}}{R_{ref}}

A MOS capacitor on ``nbias`` filters the node. The cell sits in a p+
substrate ring tied to VSS.

.. list-table:: Ports
   :header-rows: 1

   * - Pin
     - Direction
     - Layer and place
     - Description
   * - VDD
     - supply
     - metal2, top edge, above the first resistor piece
     - 1.8 V, feeds only the resistor
   * - VSS
     - supply
     - metal1, the bottom side of the substrate ring
     - ground and substrate
   * - nbias
     - output
     - metal2, right edge near the top
     - gate and drain of the diode, about 0.75 V at tt

Circuit
-------

.. list-table:: Devices
   :header-rows: 1

   * - Device
     - Kind
     - Size (µm)
     - Role
   * - Rref[3:0]
     - res_high_po_0p35
     - 4 pieces of L = 16.055 in series
     - sets I_ref, 67.75 kΩ at tt
   * - Mdiode
     - nfet_01v8
     - 2 fingers of 3.495 / 2.0
     - diode, gm/Id = 10 at tt
   * - Mcap
     - nfet_01v8
     - 3 fingers of 16 / 6
     - filter capacitor on nbias, about 2.1 pF

``mach-skew size`` sets the resistor and the diode (``doc/size.rst``). The
diode is placed at gm/Id = 10 at tt 27 °C and L = 2 µm. The nfet table
(``data/mos_nfet_01v8.csv``, the W = 2 µm rows at V_DS = 0.9 V) reaches that
ratio at V_GS = 0.751 V. The pump's DN sink and UP feed are 10 copies of one
diode finger, and the reference is set so that those copies carry the loop's
72.0 µA at the sink's drain voltage of about 0.2 V, which gives 15.485 µA. Each finger carries half of it, and its width follows from the
table's current density, 3.495 µm. The resistor then needs
(1.8 − 0.751) V / 15.485 µA = 67.75 kΩ. Each piece carries about 963 Ω of
contact heads besides its body of 348 Ω/□ (``data/passives.csv``), and four
pieces of 16.055 µm give 67.748 kΩ at tt (``mach-skew size`` at f255b2d).

The schematic draws the resistor as the vector ``Rref[3:0]``, so the number of
pieces is fixed at four. ``layout/bias.tcl`` stops with an error when
``bias_res_pieces`` says otherwise.

Each finger is drawn as its own nf = 1 device and is entered in the schematic
with ``mult``, not ``nf``. With the first diode of L = 1 µm, ngspice stopped
with a model-check error on this kit for an nfet_01v8 given as nf = 2, while
two nf = 1 devices simulated normally.

No start-up circuit
-------------------

A resistor into a diode has exactly one operating point. Current flows as soon
as VDD exceeds the diode's threshold, and nothing in the cell feeds its own
current back to itself. A self-biased reference (a β-multiplier or a ΔV_BE
cell) has a second, zero-current solution and needs a start-up circuit to
leave it; this cell has none. The MOS capacitor only slows the first rise of
``nbias``, with a time constant of about 15 ns.

Filter capacitor
----------------

Mcap was added for the first sizes, and the figures of this section are from
those. Seen from ``nbias``, the cell was the diode's 1/gm in parallel with the
resistor, about 6.1 kΩ at tt. The pump's mirror gates added a few hundred fF,
which alone put the pole of the node at about 67 MHz. Mcap adds about 2.1 pF
and moved the pole to about 10.5 MHz, near f_ref. We added it for two reasons.

* The pump's currents reach vctrl only during the PFD pulses, once per
  reference period, so the pump samples ``nbias``. Noise above f_ref / 2
  folds into the loop band. The cap cuts the rms noise of ``nbias`` above
  6.25 MHz from 153 µV to 55 µV.
* Supply noise from the dividers and the phase path reaches ``nbias``
  through the resistor. At 200 MHz the cap improves the rejection from
  −30.9 dB to −46.6 dB. At low frequency both are −21 dB, the divider ratio of
  the resistor and 1/gm.

The noise inside the loop band does not change. It is the diode's flicker
noise (186 nV/√Hz at 10 kHz and 30 nV/√Hz at 1 MHz), and no cap of practical
size filters it. Because the pump conducts into vctrl only for about 200 ps
per reference period, its effect on the loop is small (see the pump's share in
``doc/loop.rst``).

These figures come from scratch ngspice runs at tt 27 °C on the extracted cell
of the first sizes (a diode of 2 × 1.7/1 µm at 15 µA and a 68.5 kΩ resistor),
once as drawn and once with Mcap removed from the netlist, each loaded by
0.35 pF for the mirror gates of the 60 µA pump. They were not made by a
committed bench and have not been repeated for the present sizes. The pump's
gates on ``nbias`` now have about 1.5 times the area (161 µm² against 105 µm²,
from the parameter files at f255b2d and 379fef8), so the pole of the node sits
lower than the figures above.

Results
-------

No bench measures the bias cell alone. The cp bench runs it with the pump, and
its icp_ua follows I_ref. The table below holds icp_ua from the full ``signoff
run signoff/pll.toml`` at f255b2d (``doc/cp.rst``) as a ratio to tt, beside
the spread that ``mach-skew loop`` at f255b2d predicts for I_cp from the nfet
table and the sheet resistance (``bias_spread`` in
``mach_skew/loop_design.py``).

.. list-table:: Pump current with the extracted bias cell
   :header-rows: 1

   * - Corner
     - icp_ua
     - ratio to tt
     - predicted ratio
   * - tt
     - 71.3
     - 1.000
     - 1.000
   * - ss_cold
     - 64.0
     - 0.897
     - 0.900
   * - ss_hot
     - 63.5
     - 0.891
     - 0.879
   * - ff_cold
     - 79.9
     - 1.121
     - 1.144
   * - ff_hot
     - 78.7
     - 1.104
     - 1.111

The current moves by −11 % to +12 % over the corners, most of it with the
sheet resistance, and the prediction is within about 2 % of the run at every
corner. The loop filter's resistor is the same material, so the product of
I_cp and R moves much less. With the loop's predicted R spread (1.070, 1.169,
0.857 and 0.936 of tt) the currents above give −4.0 % (ss_cold) to +4.1 %
(ss_hot).

The operating point of the cell alone at five corners (I_ref, V(nbias) and
gm/Id), which we reported for the first sizes, has not been run again.

Layout
------

The four resistor pieces stand side by side on the left and are joined at
alternate ends on metal1. The diode fingers and then the cap fingers follow on
one baseline with their gate contacts on top. Sources and the cap's diffusion
drop to the ring on metal1, and a metal2 bar above the row joins the gates,
the diode drains and the last resistor piece as ``nbias``. In the full
``signoff run signoff/pll.toml`` at f255b2d the cell is 35.28 µm × 23.71 µm in
its LEF (851 µm² by the area figure) and is clean in DRC and LVS (6 devices
and 3 ports). Its extracted wiring is 26.0 fF in all, 22.4 fF of it between
``nbias`` and VSS. Scratch copies of the script at the first sizes, with 3 and
4 diode fingers, 2 and 4 cap fingers and 10 µm resistor pieces, were clean in
DRC and LVS too.

Parameters
----------

The sizes are set in the ``# bias`` section of ``design/pll_params.tcl``,
which ``xschem/bias.sch`` and ``layout/bias.tcl`` both read. ``mach-skew
size`` writes the resistor and the diode, and the cap is a literal line of its
template.

.. list-table:: Parameters
   :header-rows: 1

   * - Name
     - Value
     - Unit
     - Meaning
   * - bias_res_l
     - 16.055
     - µm
     - length of one resistor piece (W = 0.35 µm)
   * - bias_res_pieces
     - 4
     - count
     - resistor pieces in series, fixed by the schematic
   * - bias_diode_w
     - 3.495
     - µm
     - width of one diode finger
   * - bias_diode_l
     - 2.0
     - µm
     - diode length
   * - bias_diode_nf
     - 2
     - count
     - diode fingers
   * - bias_cap_w
     - 16.0
     - µm
     - width of one cap finger
   * - bias_cap_l
     - 6.0
     - µm
     - cap length
   * - bias_cap_nf
     - 3
     - count
     - cap fingers
