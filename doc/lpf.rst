Loop filter
===========

The loop filter is the passive third-order network of the type-II loop. The
pump drives ``vctrl``, which C2 holds to VSS directly and C1 through the
resistor R. ``vc1`` is the node between R and C1. The resistor is a
res_high_po_0p35, and both capacitors are arrays of one square
cap_mim_m3_1 unit, so that their ratio follows the unit count. The top plates
carry the signal nodes and the bottom plates (metal3) are on VSS.

.. list-table:: Ports
   :header-rows: 1

   * - Pin
     - Direction
     - Layer and place
     - Description
   * - vctrl
     - inout
     - metal4, bottom edge, left of the resistor
     - control voltage: pump output, C2 and the VCO input
   * - vc1
     - inout
     - metal4, bottom edge, right of the resistor
     - node between R and C1, labelled at the top level for the benches
   * - VSS
     - inout
     - metal3, bottom left corner of the bottom-plate sheet
     - ground

Values
------

With the phase margin φ written as b = (1 + sin φ)/(1 − sin φ), the loop
needs C1 + C2 = K√b / ωc², C1 = (b − 1) C2 and R = √b / (ωc C1)
(``doc/loop.rst``). ``mach-skew loop`` with the target tuning curve of
180 to 245 MHz/V gives 9.23 kΩ, 64.4 pF and 4.98 pF at tt. Until
``mach-skew size`` writes the parameter file, the cell is drawn for 9.2 kΩ,
64 pF and 5 pF.

Every value comes from the ``# loop filter`` section of
``design/pll_params.tcl``:

* One unit of side u holds C_unit = c_area · u² + c_perimeter · 4u. At tt
  (``data/passives.csv``) that is 2.0 fF/µm² and 0.15 fF/µm, so a 20 µm unit
  is 812 fF.
* ``lpf_c1_units`` and ``lpf_c2_units`` are C1 / C_unit and C2 / C_unit,
  rounded. For 64 pF and 5 pF that is 79 and 6 units, 64.15 pF and 4.87 pF.
  Their ratio is 13.2 against b − 1 = 12.9, which moves the peak of the phase
  margin from 60.0° to 60.3°.
* ``lpf_res_l`` is (R − R_heads) / R_sheet × 0.35 µm, with R_sheet = 348 Ω/□
  and R_heads = 963 Ω for the two contact heads of one piece. 9.2 kΩ needs
  8.28 µm.

.. list-table:: Devices
   :header-rows: 1

   * - Device
     - Kind
     - Size
     - Value at tt
   * - R1
     - res_high_po_0p35
     - L = 8.28 µm, one piece
     - 9.20 kΩ
   * - C1
     - cap_mim_m3_1
     - 79 units of 20 µm × 20 µm
     - 64.15 pF
   * - C2
     - cap_mim_m3_1
     - 6 units of 20 µm × 20 µm
     - 4.87 pF

.. list-table:: Parameters
   :header-rows: 1

   * - Name
     - Value
     - Unit
     - Meaning
   * - lpf_unit_um
     - 20.0
     - µm
     - side of the square MIM unit
   * - lpf_c1_units
     - 79
     - count
     - units in C1
   * - lpf_c2_units
     - 6
     - count
     - units in C2
   * - lpf_res_l
     - 8.28
     - µm
     - length of one resistor piece (W = 0.35 µm)
   * - lpf_res_pieces
     - 1
     - count
     - resistor pieces; the schematic draws R1 as one piece, and the layout
       script stops with an error for any other count

Layout
------

The units sit on a square grid of 21.2 µm pitch, 1.2 µm between the MIM
edges, with ⌈√(n + 1)⌉ columns for n units so that the grid is nearly square
and at least one slot stays free (one column more where the bottom row would
otherwise be empty). For 85 units that is 10 columns by 9 rows, and the
bottom row holds 5 units and 5 free slots. The bottom plates of all units merge into one metal3 sheet on VSS.

The slots are filled along a snake. It starts in the bottom row next to the
free slots and runs left, then goes up and sweeps each row in turn. C2 takes
the first 6 slots and C1 the rest, so each capacitor is one chain of
neighbouring units. Each unit's top plate is contacted along a metal4 stripe
2 µm wide through its middle, and the stripe runs on across the gap to the
next unit of the same capacitor. No dummy units are needed, and all routing of
the top plates stays on metal4, so only metal5 may cross the filter at the top
level.

We contact the top plate with a stripe instead of a full metal4 plate because
of how Magic extracts the MIM. It counts every metal4 area over metal3 as
wiring capacitance, even where the top plate lies between them and screens
it. Under a full plate that added 36 fF to each unit, 4.4 % of C1, which is
not physical. The stripe leaves about 8 fF per unit, bridges included.

The resistor stands in the first free slot of the bottom row that lies under
a C1 unit (here the first free slot), inside a substrate ring of its own whose
metal1 is tied to the VSS sheet on metal3. Its lower head reaches the stripe
of C2's first unit on its left, and its upper head goes up into the C1 unit
above it. Runs of the script with 60 and 5, 100 and 8 (18 µm units) and 84 and
6 units were also clean in DRC and LVS. The two pins sit on the bottom edge below the resistor.
The other 4 free slots (about 85 µm × 21 µm at the bottom right) are empty and
can take other blocks at the top level.

The cell is 212.0 µm × 190.8 µm (40,450 µm²), of which 34,000 µm² is MIM,
inside the 45,000 µm² of the floorplan. It is clean in Magic's full DRC and
in ``signoff run --only drc,lvs,pex,lef``. A trial copy of the script with a
0.5 µm gap gave 154 capm.2a errors in Magic, so the MIM rules are checked. The cell has no MOS device, so it is
extracted with capacitance only (``parasitics = "c"``).

Extracted values
----------------

R, C1 and C2 below come from an ``.ac`` run at 1 MHz of a scratch deck under
``signoff sim``, on the extracted netlist of this layout and on the schematic.
One run drives ``vctrl`` with ``vc1`` held at AC ground, which gives R from
the real current and C2 from the imaginary one. A second run drives ``vc1``
with ``vctrl`` held, which gives C1. The extracted figures include the wiring
capacitance to VSS: 0.60 pF on ``vc1`` and 51 fF on ``vctrl``. The coupling
between the two nodes is 0.28 fF.

.. list-table:: Filter values at 1 MHz
   :header-rows: 1

   * - Corner
     - R (kΩ)
     - C1 extracted (pF)
     - C2 extracted (pF)
     - C1 schematic (pF)
     - C2 schematic (pF)
   * - tt
     - 9.201
     - 64.754
     - 4.924
     - 64.152
     - 4.872
   * - ss_cold
     - 9.866
     - 72.808
     - 5.535
     - 72.205
     - 5.484
   * - ss_hot
     - 10.707
     - 72.808
     - 5.535
     - 72.205
     - 5.484
   * - ff_cold
     - 7.912
     - 57.160
     - 4.347
     - 56.558
     - 4.296
   * - ff_hot
     - 8.586
     - 57.160
     - 4.347
     - 56.558
     - 4.296

Against the intended 9.2 kΩ, 64 pF and 5 pF, the extracted filter at tt is
+0.0 %, +1.2 % and −1.5 %. R is the same in both views because Magic extracts
the drawn length and adds no wire resistance under ``"c"``. C2 is low by the
rounding of 6.16 units to 6. A smaller unit would round more finely, but the
loop tool will recompute the counts in any case.
