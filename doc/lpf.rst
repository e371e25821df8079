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
(``doc/loop.rst``). ``mach-skew loop`` at f255b2d, on the redrawn VCO's
extracted tuning table, gives 6.42 kΩ, 92.5 pF and 7.16 pF at tt, and
``mach-skew size`` at the same commit draws them as below.

Every value comes from the ``# loop filter`` section of
``design/pll_params.tcl``, which ``mach-skew size`` writes:

* One unit of side u holds C_unit = c_area · u² + c_perimeter · 4u. At tt
  (``data/passives.csv``) that is 2.0 fF/µm² and 0.15 fF/µm, so a 20 µm unit
  is 0.8121 pF.
* ``lpf_c1_units`` and ``lpf_c2_units`` are C1 / C_unit and C2 / C_unit,
  rounded. For 92.53 pF and 7.157 pF that is 114 and 9 units, 92.575 pF
  (+0.05 %) and 7.309 pF (+2.1 %). Their ratio is 12.67 against
  b − 1 = 12.93, which moves the peak of the phase margin from 60.0° to
  59.7° (a hand calculation).
* ``lpf_res_l`` is (R − R_heads) / R_sheet × 0.35 µm, with R_sheet = 348 Ω/□
  and R_heads = 963 Ω for the two contact heads of one piece. 6.419 kΩ needs
  one piece of 5.485 µm, which draws 6.421 kΩ.

.. list-table:: Devices
   :header-rows: 1

   * - Device
     - Kind
     - Size
     - Value at tt
   * - R1
     - res_high_po_0p35
     - L = 5.485 µm, one piece
     - 6.421 kΩ
   * - C1
     - cap_mim_m3_1
     - 114 units of 20 µm × 20 µm
     - 92.575 pF
   * - C2
     - cap_mim_m3_1
     - 9 units of 20 µm × 20 µm
     - 7.309 pF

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
     - 114
     - count
     - units in C1
   * - lpf_c2_units
     - 9
     - count
     - units in C2
   * - lpf_res_l
     - 5.485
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
otherwise be empty). For 123 units that is 12 columns by 11 rows, and the
bottom row holds 3 units and 9 free slots. The bottom plates of all units
merge into one metal3 sheet on VSS.

The slots are filled along a snake. It starts in the bottom row next to the
free slots and runs left, then goes up and sweeps each row in turn. C2 takes
the first 9 slots (the 3 of the bottom row and 6 of the next) and C1 the
rest, so each capacitor is one chain of neighbouring units. Each unit's top
plate is contacted along a metal4 stripe 2 µm wide through its middle, and
the stripe runs on across the gap to the next unit of the same capacitor. No
dummy units are needed, and all routing of the top plates stays on metal4, so
only metal5 may cross the filter at the top level.

We contact the top plate with a stripe instead of a full metal4 plate because
of how Magic extracts the MIM. It counts every metal4 area over metal3 as
wiring capacitance, even where the top plate lies between them and screens
it. Under a full plate that added 36 fF to each unit, 4.4 % of C1, which is
not physical. The stripe leaves about 7.5 fF per unit, bridges included.

The resistor stands in the first free slot of the bottom row that lies under
a C1 unit, here the seventh slot from the left, inside a substrate ring of its
own whose metal1 is tied to the VSS sheet on metal3. Its lower head runs left
to the stripe of C2's first unit, and its upper head goes up into the C1 unit
above it. The two pins sit on the bottom edge below the resistor. The other
8 free slots (3 between C2 and the resistor, and 5 at the bottom right, about
106 µm × 21 µm) are empty and can take other blocks at the top level. Runs of
the script with 60 and 5, 79 and 6, 100 and 8 (18 µm units) and 84 and 6
units were also clean in DRC and LVS.

In the full ``signoff run signoff/pll.toml`` at f255b2d the cell is
254.4 µm × 233.2 µm (59,326 µm²), of which 49,200 µm² is MIM. That misses the
45,000 µm² that the floorplan gives the MIM (``mach-skew:loop:filter_area``),
and the cell alone takes three quarters of the 80,000 µm² area row. The cell
is clean in DRC and LVS there (3 devices and 3 ports), and the planted fault
``lpf_resistor_open_lvs`` is caught by LVS. A trial copy of the script with a
0.5 µm gap gave 154 capm.2a errors in Magic, so the MIM rules are checked. The
cell has no MOS device, so it is extracted with capacitance only
(``parasitics = "c"``).

Extracted values
----------------

The run extracts 860 fF of wiring from ``vc1`` to VSS, 78 fF from ``vctrl`` to
VSS and 0.28 fF between the two, 938 fF in all. Added to the drawn units at
tt, that makes C1 93.44 pF and C2 7.39 pF, +1.0 % and +3.2 % over the loop's
92.53 pF and 7.157 pF (arithmetic on the run's netlist, not a simulation). R
is the drawn length, because Magic adds no wire resistance under ``"c"``. No
bench of the signoff run measures this cell.

The ``.ac`` runs that we reported before, which gave R, C1 and C2 at the five
corners on the extracted netlist, were of the first filter (9.2 kΩ, 79 and 6
units) and have not been repeated for these sizes. The corner spread of R and
C follows ``data/passives.csv``, as the loop takes it.
