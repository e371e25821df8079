Bias
====

The bias cell sets the reference current of the charge pump. A res_high_po
resistor runs from VDD into a diode-connected nfet, and the diode's gate and
drain are the output ``nbias``. The pump mirrors its DN sink and the feed of
its UP diode from ``nbias`` with L = 1 µm devices, so the pump current is a
fixed multiple of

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
     - gate and drain of the diode, about 0.77 V at tt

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
     - 4 pieces of L = 16.25 in series
     - sets I_ref, 68.5 kΩ at tt
   * - Mdiode
     - nfet_01v8
     - 2 fingers of 1.7 / 1.0
     - diode, gm/Id = 10 at tt
   * - Mcap
     - nfet_01v8
     - 3 fingers of 16 / 6
     - filter capacitor on nbias, about 2.1 pF

The diode is placed at gm/Id = 10 at tt 27 °C. The nfet table
(``data/mos_nfet_01v8.csv``, the W = 2 µm rows at L = 1 µm and
V_DS = 0.9 V) reaches that ratio at V_GS = 0.771 V with 4.4 µA per µm of
width. For 15 µA this gives 3.4 µm, which we draw as two fingers of 1.7 µm so
that the pump can mirror from the same finger. The resistor then needs
(1.8 − 0.771) V / 15 µA = 68.6 kΩ. Each piece carries about 963 Ω of contact
heads besides its body of 348 Ω/□ (``data/passives.csv``), and four pieces of
16.25 µm give 68.5 kΩ at tt. An operating-point run of the schematic at tt
gives 14.98 µA and gm/Id = 9.9.

The schematic draws the resistor as the vector ``Rref[3:0]``, so the number of
pieces is fixed at four. ``layout/bias.tcl`` stops with an error when
``bias_res_pieces`` says otherwise.

Each finger is drawn as its own nf = 1 device and is entered in the schematic
with ``mult``, not ``nf``. ngspice stops with a model-check error on this kit
for an nfet_01v8 of L = 1 µm given as nf = 2, while two nf = 1 devices
simulate normally.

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

Seen from ``nbias``, the cell is the diode's 1/gm in parallel with the
resistor, about 6.1 kΩ at tt. The pump's mirror gates add a few hundred fF,
which alone put the pole of the node at about 67 MHz. Mcap adds about 2.1 pF
and moves the pole to about 10.5 MHz, near f_ref. We added it for two reasons.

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
(``signoff extract``), once as drawn and once with Mcap removed from the
netlist, each loaded by 0.35 pF for the pump's mirror gates (an estimate from
the ``# charge pump`` section of the parameter file). They were not made by a
committed bench.

Results
-------

The operating point below comes from ``signoff sim`` of a scratch deck (an
``op`` of the cell from VDD) on the extracted netlist, at the five corners of
``signoff/pll.limits.toml``, on the layout of this commit. The ratio is
I_ref against tt. ``mach-skew loop`` predicts that spread from the nfet table
and the sheet resistance (``bias_spread`` in ``mach_skew/loop_design.py``),
and the last column is its figure. gm/Id comes from the same deck run on the
schematic, since the extracted devices are renumbered.

.. list-table:: Extracted bias cell, operating point
   :header-rows: 1

   * - Corner
     - I_ref (µA)
     - V(nbias) (V)
     - ratio to tt
     - predicted ratio
     - gm/Id (1/V)
   * - tt
     - 14.985
     - 0.7732
     - 1.000
     - 1.000
     - 9.9
   * - ss_cold
     - 13.495
     - 0.8095
     - 0.901
     - 0.903
     - 12.1
   * - ss_hot
     - 13.132
     - 0.7506
     - 0.876
     - 0.874
     - 8.6
   * - ff_cold
     - 17.206
     - 0.7878
     - 1.148
     - 1.150
     - 11.3
   * - ff_hot
     - 16.630
     - 0.7350
     - 1.110
     - 1.106
     - 8.0

The current moves by −12 % to +15 % over the corners, most of it with the
sheet resistance. The loop filter's resistor is the same material, so the
product of I_ref and the extracted filter resistor (``doc/lpf.rst``) moves
only by −3.4 % (ss_cold) to +3.6 % (ff_hot), with V_GS.

Layout
------

The four resistor pieces stand side by side on the left and are joined at
alternate ends on metal1. The diode fingers and then the cap fingers follow on
one baseline with their gate contacts on top. Sources and the cap's diffusion
drop to the ring on metal1, and a metal2 bar above the row joins the gates,
the diode drains and the last resistor piece as ``nbias``. The cell is
33.28 µm × 23.90 µm (810 µm²) and is clean in Magic's full DRC and in
``signoff run --only drc,lvs,pex,lef``. Scratch copies with 3 and 4 diode
fingers, 2 and 4 cap fingers and 10 µm resistor pieces were clean in DRC and
LVS too.

Parameters
----------

The sizes are set in the ``# bias`` section of ``design/pll_params.tcl``,
which ``xschem/bias.sch`` and ``layout/bias.tcl`` both read.

.. list-table:: Parameters
   :header-rows: 1

   * - Name
     - Value
     - Unit
     - Meaning
   * - bias_res_l
     - 16.25
     - µm
     - length of one resistor piece (W = 0.35 µm)
   * - bias_res_pieces
     - 4
     - count
     - resistor pieces in series, fixed by the schematic
   * - bias_diode_w
     - 1.7
     - µm
     - width of one diode finger
   * - bias_diode_l
     - 1.0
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
