Sizes
=====

``mach-skew size`` turns the loop's pump current and filter into the sizes of
the bias cell, the pump's mirrors and the loop filter, sizes phasegen's
retiming flops and output buffers for the phase skew, and writes them with the
hand-sized parts into ``design/pll_params.tcl``. xschem evaluates that file in
device properties and the Magic scripts source it, so both views of every cell
carry the same numbers. ``mach-skew design`` runs the budget, the loop and the
sizes in one go and prints all three reports, and ``make params`` runs it on
the converter file of the project:

.. code-block:: sh

   mach-skew size design/converter.toml --out /tmp/pll_params.tcl   # size tables, then the file
   mach-skew size design/converter.toml --json                       # the same figures in SI units
   make params                                                       # mach-skew design into design/pll_params.tcl

Besides the tables that the loop reads, the sizes come from the nfet and pfet
sweeps (``data/mos_nfet_01v8.csv``, ``data/mos_pfet_01v8.csv``, rows of
W = 2 µm), the resistor's end resistance and the MIM's perimeter density in
``data/passives.csv``, and the Pelgrom fits of ``data/pelgrom_fit.csv``. That
table has a long and a short group per device, and each part reads the fit
whose sizes hold its own length, or the nearest one when none does. The phase
path also reads each corner's cload_phase from ``signoff/pll.limits.toml``.
Every size but the phase path's is set at tt 27 °C. A bad input file or a choice that clashes with the loop's stops the
tool with one line on stderr and exit status 2, and then no parameter file is
written. A rule that the design
misses, such as the MIM area, is printed as MISSED and the file is still
written.

.. list-table:: The sizing choices, in the [size] table of design/converter.toml
   :header-rows: 1

   * - Key
     - Meaning
     - Default
   * - bias_reference_ua
     - reference current aimed at, before it is rounded to whole copies of a diode finger
     - 15
   * - bias_diode_fingers
     - fingers of the bias diode, a whole number of at least 1
     - 2
   * - bias_res_pieces
     - pieces of the bias resistor in series, as ``xschem/bias.sch`` draws them
     - 4
   * - pump_mirror_gm_over_id
     - gm/Id of the DN sink, equal to [loop] bias_gm_over_id
     - 10
   * - pump_up_gm_over_id
     - gm/Id of the UP source and its reference
     - 13
   * - pump_up_finger_um
     - widest finger of the UP source and its reference, at least 0.42 µm
     - 12
   * - pump_random_mismatch_pct
     - most random mismatch of each mirror pair, 1σ
     - 1.0
   * - mirror_vds_v
     - drain voltage at which the cascoded mirrors' output conductance is read
     - 0.45
   * - pump_sink_vds_v
     - drain voltage of the DN sink behind its cascode, at which its copies are counted
     - 0.2
   * - lpf_unit_um
     - side of the square MIM unit, 2 to 30 µm as the kit's generator allows
     - 20
   * - lpf_res_pieces
     - pieces of the filter resistor in series, as ``xschem/lpf.sch`` draws it
     - 1
   * - lpf_res_piece_um
     - longest res_high_po_0p35 piece allowed, for both resistors, at least 0.5 µm
     - 20
   * - phase_skew_sigma_ps
     - most delay sigma of one phase at its worst corner, half the phase_skew row
     - 1.5
   * - phase_route_ff
     - route from phasegen to each ph pin, added to cload_phase (about 150 µm of
       0.5 µm met2 at 0.084 fF/µm in the kit's Magic tech file)
     - 15

[noise] pump_gm_over_id must be at least the larger of the two pump gm/Id,
because the loop takes the pump's channel noise at that value. The pump's
output range is the loop's control range, 0.4 to 1.4 V.

Bias
----

The bias cell is a res_high_po_0p35 resistor from VDD into a diode-connected
nfet. The diode sits at [loop] bias_gm_over_id and bias_diode_l_um, on the
same nfet sweep that the loop reads for I_cp's spread over the corners (at a
drain voltage of 0.9 V, near the diode's own V_GS). The sweep gives V_GS and
the current density where gm/Id falls through 10.

The diode is drawn in bias_diode_fingers equal fingers, and the pump's DN sink,
its replica (the UP feed) and the cascode-bias sink are whole copies of one
such finger, never one wide device. The kit's current density grows with
width, and in the ngspice check below one DN sink of the same total width
carried about 10 % more than the copies.

Behind its cascode the DN sink's drain sits at about pump_sink_vds_v, far below
the diode's own V_DS, so a copy carries less than the finger. The nfet table
gives the ratio k of the two densities at the diode's V_GS, and the number of
copies is

.. math::

   n = \mathrm{round}\left(\frac{I_{cp} \cdot \mathrm{fingers}}{k \cdot I_{ref,aim}}\right)

rounded half up and at least 1. Each finger then carries I_cp / (k n) and the
reference becomes fingers × I_cp / (k n). At 72.0 µA, two fingers and
k = 0.9294 (L = 2 µm, 0.2 V) this gives n = 10 and I_ref = 15.485 µA. The
finger's width is its current over the density, rounded to the grid.

The resistor carries the reference with the rest of the supply across it,
R = (VDD − V_GS) / I_ref. It is drawn in exactly bias_res_pieces equal pieces,
because ``xschem/bias.sch`` draws it as the vector ``Rref[3:0]``. A piece of
length l has the sheet resistance times l / 0.35 µm plus one end resistance,
which is the characterised intercept (963 Ω at tt), so the piece length follows
from the target. A target under the ends' own resistance is refused.

Pump mirrors
------------

The DN sink mirrors ``nbias`` at the diode's length and gm/Id. The UP source
and its reference run at pump_up_gm_over_id, which leaves the UP side more
headroom at the top of the control range.

Each mirror output is cascoded by a device of its own width and length, so its
output conductance is g_ds1 g_ds2 / g_m2. With both devices at the same gm/Id
this is I (g_ds/I_d)² / (g_m/I_d), and the table's g_ds/I_d at mirror_vds_v
gives it without knowing the width. When vctrl moves 0.5 V from the middle of
its range, the UP current falls and the DN current rises by their output
conductances, so the UP/DN mismatch there is

.. math::

   \frac{(g_{out,p} + g_{out,n}) \cdot 0.5\,\mathrm{V}}{I_{cp}}

which must stay under [loop] updn_mismatch_pct at the corner where it is
largest. The tables give g_ds/I_d at each corner's process and temperature at
the same gm/Id.

Random mismatch is taken from the Pelgrom fit at the mirror's length (the long
group, which was fitted on 0.5 to 4 µm) for a pair of equal devices,

.. math::

   \frac{\sigma_I}{I} = \sqrt{2} \, \frac{\sqrt{(g_m/I_d \cdot A_{vt})^2 + A_\beta^2}}{\sqrt{W L}}

and each pair (DN sink with its replica, UP reference with the UP source) must
stay under pump_random_mismatch_pct. The bias diode's own mismatch is common
to UP and DN, so it does not enter.

The DN sink copies the bias diode and so has its length. If the sink fails
either rule at that length, the tool stops and names the length the sink
would need, because [loop] bias_diode_l_um and the [size] choices are then
inconsistent. The UP source and its reference take the shortest pfet length of
the table that meets both rules with the sink as it is, and their width is I_cp
over the pfet's current density there. A length at which some corner never
reaches pump_up_gm_over_id is skipped, and the report lists it with the
reason. When every length is skipped, the tool stops. The report also lists
every length tried.

The UP width is split into ceil(W / pump_up_finger_um) equal fingers, so
240 µm with 12 µm fingers is 20 fingers of 12 µm, and a hair more is 21 fingers
of 11.43 µm. The file gives the width of one finger and the count.

The cascodes and the steering switches were drawn for 60 µA (``doc/cp.rst``)
and scale with I_cp / 60 µA from those widths (4, 6, 4 and 8 µm), so at
72.0 µA they are 4.795, 7.195, 4.795 and 9.595 µm on the grid. The buffer's nfet tail is one device
of two diode fingers' width, and its pfet tail is the whole number of UP
fingers nearest 12 µA, at least one.

Loop filter
-----------

R is built from exactly lpf_res_pieces equal res_high_po_0p35 pieces, as
``xschem/lpf.sch`` draws it, and the piece length follows from R as for the
bias resistor. C1 and C2 are whole numbers of square MIM units. One unit of
side s is s² times the area density plus 4s times the perimeter density,
0.8121 pF for 20 µm at tt, and each capacitor is rounded to the nearest unit.
The drawn MIM area, units times s², is judged against [loop] mim_area_um2.

Phase path
----------

Every phase leaves phasegen through its own retiming flop and two buffers, and
each device on that path adds its own random delay to the phase's edge. We size
these devices so that the delay sigma of one phase stays at or under
phase_skew_sigma_ps at the corner where it is largest. A rising ph is launched
by a rising vco_clk, and the device that switches alternates between nfet and
pfet along the way:

.. list-table:: Stages of a rising phase edge
   :header-rows: 1

   * - Stage
     - Edge
     - Switching device
     - Load
   * - clock inverter 1 (pg_rt_clk)
     - cb falls
     - nfet
     - clock inverter 2 and every gate on cb
   * - clock inverter 2 (pg_rt_clk)
     - c rises
     - pfet
     - every gate on c
   * - slave gate (pg_rt_tg)
     - s falls into mb
     - nfet on c and pfet on cb
     - slave inverter and the drains on s
   * - slave inverter (pg_rt_slv)
     - q rises
     - pfet
     - buffer 1 and the slave's feedback inverter
   * - buffer 1 (pg_buf1)
     - o falls
     - nfet
     - buffer 2
   * - buffer 2 (pg_buf2)
     - ph rises
     - pfet
     - cload_phase and phase_route_ff

The input buffer and the star driver are shared by the four phases, so they add
no skew, but we run them as well so that vco_clk arrives with the slope it has in
the cell. The clock input is a 100 ps ramp, as in the benches. The master's
output mb is a node of its own, which the slave gate pulls up when it opens and
the master's nfet pulls back down.

Each stage's output is integrated on the device tables with a 1 ps step. A
device's current per µm is read from the L = 0.15 µm sweeps of
``data/mos_nfet_01v8.csv`` and ``data/mos_pfet_01v8.csv`` at the corner's
process and temperature, interpolated in log(Id) over Vgs and Vds. Every stage is
driven by the waveform that the stage before it produced, so the sag of s before
c rises and the tail of a heavily loaded node reach the next stage as they are.
The load of each node is fixed: the gates it drives and its own drains. The
capacitances are those of the L = 0.15 µm bins of nshort_model and pshort_model
in ``continuous/models_fet.spice``, with the junctions of
``continuous/parameters_fet_tt.spice``, at every corner:

.. list-table:: Capacitances of the phase path's devices
   :header-rows: 1

   * - Part
     - nfet_01v8
     - pfet_01v8
   * - oxide, 3.9 ε0 / toxe
     - 8.33 fF/µm²
     - 8.16 fF/µm²
   * - channel length, L less 2 dlc
     - 0.130 µm
     - 0.156 µm
   * - overlap on each side, cgso (and cgsl for the pfet)
     - 0.245 fF/µm
     - 0.062 fF/µm
   * - gate, 2/3 of the oxide and both overlaps
     - 1.21 fF/µm
     - 0.97 fF/µm
   * - drain junction, cjs averaged over 0 to 1.8 V
     - 0.98 fF/µm²
     - 0.57 fF/µm²
   * - gate-edge junction, cjswgs averaged over 0 to 1.8 V
     - 0.15 fF/µm
     - 0.16 fF/µm
   * - drain in all at W = 2 µm
     - 0.97 fF/µm
     - 0.55 fF/µm

The gate takes 2/3 of the oxide capacitance, as in saturation. With all of it
the path came out about 15 % slower than in ngspice, and an ngspice transient
of a 24/12 µm inverter at tt gave 1.15 fF/µm (nfet) and 0.99 fF/µm (pfet) of
gate charge over a full swing. A drain carries its gate overlap twice, because
gate and drain swing in opposite directions, and its junctions with xschem's
diffusion of 0.29 µm. BSIM4 takes the gate-edge junction on the width, so it is
there even when a netlist gives no drain area.

To find one device's share we raise its threshold by 5 mV and lower it by 5 mV
(its gate drive changes by as much), run its stage and every stage after it
again, and take the change of the 50 % time of ph. A slower stage also hands a
slower edge to the next one, which moves the result by up to 40 % against the
stage's own shift. With σ_Vt = A_vt / sqrt(W L) from the L = 0.15 µm group of
``data/pelgrom_fit.csv``, the phase's sigma is the root-sum-square over the seven
switching devices. The long group would understate the nfets' mismatch by a
third (``doc/characterise.rst``). The kit varies only
the threshold between samples, so A_beta does not enter. The shifted runs start
and stop at the same steps as the plain one. A start that moved by one step made
a stage's share jump by up to three times between neighbouring widths.

The twelve widths are one scale times their base: 1/0.5 µm for the clock
inverters, the master inverter, the slave gate and the slave inverter, 2/1 µm for
buffer 1 and 6/3 µm for buffer 2. The master inverter's nfet only holds mb, so
its mismatch is not counted, but it keeps its ratio to the rest. The scale moves in steps of 0.01, which
keeps every width on the 0.005 µm grid, from 0.84 (0.42 µm, the kit's least) to
10. The tool bisects it on the corners found worst so far, then runs every corner
at the result, and a corner that fails there joins the search. It takes the
smallest scale that meets the limit, so the next smaller one misses it, and the
report prints both. If ten times the base still misses, the tool stops and asks
for a larger phase_skew_sigma_ps.

Buffer 2 stays on the common scale. In the model, a scale of its own between 0.5
and 3 times the common one saved at most 5 % of the total width (at 0.75, with a
slower ph edge), and a larger buffer 2 cost width, because it loads buffer 1.

Verdicts
--------

.. list-table::
   :header-rows: 1

   * - Item
     - Limit
   * - bias resistor piece, filter resistor piece
     - at least 0.5 µm, the kit's shortest res_high_po piece
   * - longest resistor piece
     - the longer of the two pieces at most lpf_res_piece_um
   * - narrowest device
     - at least 0.42 µm, the kit's narrowest fet
   * - pump lengths at least the noise estimate's
     - both pump mirror lengths at least [noise] pump_mirror_l_um, less 10 %,
       because the kit's γ falls with length
   * - C1 + C2 units in the MIM area
     - at most [loop] mim_area_um2
   * - phase skew sigma at the worst corner
     - at most [size] phase_skew_sigma_ps
   * - Pelgrom fit down to the phase path's length
     - the shortest device of the fit that the phase path reads at most
       0.15 µm, plus 10 %, for both devices

The parameter file
------------------

The file begins with a line that names the generator and the converter and
tuning files it came from, and it must not be edited. Lengths and widths are
rounded to the 0.005 µm grid and printed with three decimals. A device drawn in
fingers is given by the width of one finger and the count. The file holds no
date, so a second run writes the same bytes, and an unchanged file is left
alone so that make does not rebuild the netlists and layouts. The file is
written to a temporary name beside it and renamed.

.. list-table:: Computed parameters, from mach-skew size at f255b2d (design/pll_params.tcl)
   :header-rows: 1

   * - Name
     - Meaning
     - Value
   * - bias_res_l, bias_res_pieces
     - length of each bias resistor piece (µm) and the number of pieces
     - 16.055, 4
   * - bias_diode_w, bias_diode_l, bias_diode_nf
     - bias diode finger (µm) and its fingers
     - 3.495, 2.000, 2
   * - cp_dn_w, cp_dn_l, cp_dn_fingers
     - one finger of the DN sink and its replica, and their copies
     - 3.495, 2.000, 10
   * - cp_up_w, cp_up_l, cp_up_fingers
     - one finger of the UP source and its reference, and their fingers
     - 11.690, 1.000, 12
   * - cp_bias_sink_w
     - cascode-bias sink, one finger at cp_dn_l
     - 3.495
   * - cp_buf_ntail_w, cp_buf_ptail_fingers
     - buffer's nfet tail at cp_dn_l, and its pfet tail in UP fingers
     - 6.990, 2
   * - cp_ncas_w, cp_pcas_w, cp_nswitch_w, cp_pswitch_w
     - cascode and switch fingers, scaled with I_cp
     - 4.795, 7.195, 4.795, 9.595
   * - lpf_res_l, lpf_res_pieces
     - length of each filter resistor piece (µm) and the number of pieces
     - 5.485, 1
   * - lpf_unit_um, lpf_c1_units, lpf_c2_units
     - side of one MIM unit (µm) and the units of C1 and C2
     - 20.000, 114, 9

The other pump devices, the bias cell's filter capacitor and the VCO have fixed
sizes that the tool does not compute (doc/cp.rst, doc/bias.rst, doc/vco.rst),
and they appear in the template as literal lines under their own comments.
mach-skew size writes no VCO size (``mach-skew:tool:size``).

The present design
------------------

``mach-skew size design/converter.toml`` at f255b2d reads the redrawn VCO's
extracted tuning table, and the loop sets I_cp to 72.0 µA at tt
(``doc/loop.rst``). ``make params`` writes the same sizes into
``design/pll_params.tcl``.

.. list-table:: Devices at tt 27 °C and I_cp = 72.0 µA, mach-skew size at f255b2d
   :header-rows: 1

   * - Device
     - Fingers × W/L (µm)
     - gm/Id (1/V)
     - Current (µA)
     - σ (%)
   * - bias diode
     - 2 × 3.495/2
     - 10
     - 15.5
     - 1.08 alone
   * - DN sink and the UP feed
     - 10 × 3.495/2 each
     - 10
     - 72.0
     - 0.683 as a pair
   * - UP reference and UP source
     - 12 × 11.69/1 each
     - 13
     - 72.0
     - 0.902 as a pair

The bias diode sits at V_GS = 0.751 V, so the bias resistor is 67.75 kΩ, four
pieces of 16.055 µm. The pfet table never reaches gm/Id = 13 at ff 125 °C for
L = 0.15 µm, so that length is skipped. At 0.5 µm the UP pair has 1.74 % of
random mismatch, so the UP side takes 1 µm. The output conductance leaves
0.055 % of UP/DN mismatch at its worst corner, ff_cold, against 3 %, and the
two pairs give 1.13 % of random UP/DN mismatch together.

.. list-table:: Resistors and capacitors at tt, mach-skew size at f255b2d
   :header-rows: 1

   * - Part
     - Target
     - Drawn
     - Error
   * - bias resistor
     - 67.750 kΩ
     - 4 × 16.055 µm, 67.748 kΩ
     - −0.002 %
   * - filter resistor
     - 6.419 kΩ
     - 1 × 5.485 µm, 6.421 kΩ
     - +0.019 %
   * - C1
     - 92.529 pF
     - 114 units, 92.575 pF
     - +0.050 %
   * - C2
     - 7.157 pF
     - 9 units, 7.309 pF
     - +2.115 %

Five verdicts are met and one is missed. The 123 units take 49,200 µm² of MIM
against the 45,000 µm² of [loop] mim_area_um2 (``mach-skew:loop:filter_area``).
The pump lengths (UP 1 µm, DN 2 µm) now meet [noise] pump_mirror_l_um = 1 µm,
the bias piece of 16.055 µm is the longest, and the narrowest width that the
tool writes is the bias finger's 3.495 µm.

The phase path
~~~~~~~~~~~~~~

``mach-skew size design/converter.toml`` at b4d1919, with the phase path and
the short group of ``data/pelgrom_fit.csv`` added, reads A_vt of 6.10 mV·µm
(nfet) and 5.56 mV·µm (pfet) and sizes the retiming flops and buffers at 3.09
times their base widths. ``make params`` writes these widths into the retiming
section of ``design/pll_params.tcl``. The pump mirrors keep the long group's
A_vt, and their lines of the file did not change.

.. list-table:: One phase's rising edge at 3.09 times the base widths, 115 fF on ph
   :header-rows: 1

   * - Corner
     - vco_clk to ph (ps)
     - σ (ps)
     - ph edge, 20 to 80 % (ps)
   * - tt
     - 218.9
     - 1.167
     - 67
   * - ss_cold
     - 256.7
     - 1.499
     - 78
   * - ss_hot
     - 248.6
     - 1.298
     - 72
   * - ff_cold
     - 195.7
     - 1.041
     - 64
   * - ff_hot
     - 191.8
     - 0.962
     - 61

.. list-table:: Widths written, µm (pfet / nfet)
   :header-rows: 1

   * - Clock inverters
     - Master inverter
     - Slave gate
     - Slave inverter
     - Buffer 1
     - Buffer 2
   * - 3.090 / 1.545
     - 3.090 / 1.545
     - 3.090 / 1.545
     - 3.090 / 1.545
     - 6.180 / 3.090
     - 18.540 / 9.270

ss_cold is the worst corner, and at 3.08 times the base it gives 1.501 ps.
Clock inverter 1's nfet, the slave inverter's pfet and buffer 1's nfet take
the largest shares there (0.83, 0.81 and 0.72 ps). On the long group's A_vt the
tool had chosen 2.37 times the base. All eight verdicts but the MIM area are
met, and the narrowest width written is pg_rt_clk_n_w at 1.545 µm.

We checked the result with ngspice mismatch runs of phasegen at these widths,
with the kit's models, a 200 MHz clock of 100 ps edges, 115 fF on each phase and
24 fixed-seed samples (seeds 1 to 24) at ss_mm −40 °C and ss_mm 125 °C. Each
phase's edge is timed from its launching vco_clk edge, and one sample's
skew_sigma is the rms over the four phases of their deviation from the mean.
Its expected square is 3/4 of the per-phase variance, so the table gives the
rms of skew_sigma over the samples divided by sqrt(3/4). Twenty-four samples
leave about 8 % of statistical spread, twelve about 12 %. Two netlists were
run: the schematic netlist that xschem writes from the parameter file, and the
netlist of the earlier runs at 2.37 times the base. The latter has xschem's
drain areas but the kit's default nrd and nrs (0.14/W against xschem's
0.29/W), and without mismatch it is faster (253 against 272 ps from vco_clk to
ph at ss −40 °C).

.. list-table:: Per-phase σ (ps) of the mismatch runs and of the model
   :header-rows: 1

   * - Widths, netlist and corner
     - ngspice, seeds 1 to 12
     - ngspice, seeds 1 to 24
     - model
   * - 3.09 × base, schematic, ss −40 °C
     - 1.58
     - 1.88
     - 1.50
   * - 3.09 × base, schematic, ss 125 °C
     - 1.67
     - 1.90
     - 1.30
   * - 3.09 × base, earlier netlist, ss −40 °C
     - 1.50
     - 1.78
     - 1.50
   * - 3.09 × base, earlier netlist, ss 125 °C
     - 1.60
     - 1.83
     - 1.30
   * - 2.37 × base, earlier netlist, ss −40 °C
     - 1.84
     -
     - 1.50 (long group)
   * - 2.37 × base, earlier netlist, ss 125 °C
     - 2.00
     -
     - 1.18 (long group)

On the same twelve seeds the new widths take 18 % to 20 % off the earlier
ones. The second twelve seeds came out larger than the first, and with all 24
one phase's σ is 1.8 to 1.9 ps in the runs, against 1.5 ps, so the widths
written still miss the limit in simulation. The model reads 16 % (ss −40 °C)
to 29 % (ss 125 °C) under the runs of the earlier netlist, and it ranks
ss_cold worst while the runs put ss 125 °C slightly higher. At four times the
base, a ±20 mV shift of each switching device's threshold through a gate source,
in a transient of the whole cell, moved ph within 8 % of the model's
sensitivities at tt, ss −40 °C and ss 125 °C. The gap therefore most likely
lies in the parts that the model leaves out (Known limits).

Checks
------

``tests/test_size.py`` holds hand calculations on synthetic tables for the bias
diode and resistor, the copies and fingers, the mirrors, the resistor pieces
and the unit counts. It has a case just past each rule (copies rounded half up,
the UP split just past a multiple of the finger, the buffer's tail fingers, a
UP length that stops just short of its gm/Id, output conductance, Pelgrom area
of both mirrors, MIM area, the longest and the shortest resistor piece, the
narrowest finger and scaled width, the half unit), the worst corner and the
larger pump gm/Id picked in both orders, bad [size] keys and tables, bad --out
paths, a failed write that must keep the old file, and the committed parameter
file against a fresh ``mach-skew design design/converter.toml``.

``tests/test_mirrors.py`` renders the parameter file at 60 µA and 150 µA on the
committed tables and builds the bias cell and the pump's mirror paths as
``xschem/bias.sch`` and ``xschem/cp.sch`` draw them. It reads which parameter
sets each device's width, length and copies from the schematics, and it draws
the resistor in the schematic's pieces, the diode in its fingers, the DN sink
and its replica as cp_dn_fingers copies and the UP source and reference in
cp_up_fingers fingers, with the cascodes and the cascode bias. Sources at 0.9 V
stand in for the switches. The run is one ngspice operating point per current
at tt 27 °C with the kit's models, one thread in its own run folder.

I_ref rests on the resistor and V_GS alone, so it is held to 2 %. The copies
with their drains at the diode's own V_DS get the same. f_c moves with I_cp,
and the loop is centred with about 4 % to spare at either end of its window,
so the currents as drawn are held to 3 % of I_cp.

.. list-table:: ngspice at tt 27 °C, ``pytest tests/test_mirrors.py`` at f255b2d (14 passed)
   :header-rows: 1

   * - Circuit
     - I_cp 60 µA
     - I_cp 150 µA
   * - bias resistor into its diode, against I_ref
     - +0.3 %
     - +0.3 %
   * - DN copies at the diode's V_DS, against I_cp / k
     - +0.3 %
     - +0.3 %
   * - DN sink as drawn, cascoded, output at 0.9 V
     - −2.3 %
     - −1.2 %
   * - UP source as drawn, output at 0.9 V
     - −2.5 %
     - −1.4 %
   * - one DN device of the same total width
     - +8.9 %
     - +10.3 %

Before the copies were counted at the sink's drain voltage, the same test on
the work tree at 7d18a35 found both pump currents about 8 % low (−8.0 % and
−8.2 % at 60 µA), and it failed.

``tests/test_phase_size.py`` checks the phase path. The gate and junction
capacitances and the table currents are held to hand values, and the widths to
the grid and the kit's least. The limit is set exactly to the sigma of 2.00
times the base, which the tool takes, and a hair under it, which moves the
tool to 2.01. The worst corner is picked with ss_cold and ff_hot in both
orders, and a corner that is worse only at small widths (tt with 800 fF) joins
the search. Device tables without the short length, without one corner's sweep, without
the top of the gate or drain sweep, or with a gap in one sweep are refused with
one line, and
so are limits files without cload_phase. A Pelgrom table with a garbled A_vt in
either group or without the pfet, and a converter file whose
phase_skew_sigma_ps cannot be met, stop ``mach-skew size`` with one line that
names the cause. A table without the short pfet row is sized on the long one,
and the Pelgrom verdict is then missed.

``tests/test_size.py`` reads the fit by length with the long and the short rows
in both orders: a length inside a group, one on either side of the geometric
middle between two groups (0.27 and 0.28 µm between 0.15 and 0.5 µm), and a tie,
which takes the shorter group. Two rows of one device whose lengths overlap or
touch are refused. On a table with both groups the pump mirrors get the long
A_vt and the phase path the short one, and the Pelgrom verdict has cases just
past 0.15 µm with one group and with two.

The same file runs one stage of the committed widths against ngspice at
ss −40 °C: the slave inverter and buffer 1 on a 90 ps input ramp, each driving
the real devices after it, twice in one deck, the second copy with its switching
device's threshold 20 mV higher through a gate source. The model runs the same
stage on the same ramp. The delay is held to 15 % and the shift to 25 %, so a
model that is off by a factor of 2 fails.

.. list-table:: Model and ngspice at ss −40 °C on the widths of 3.09 times the base, ``pytest tests/test_phase_size.py`` at b4d1919 with the phase path and the short Pelgrom group (37 passed)
   :header-rows: 1

   * - Stage
     - Delay, model / ngspice (ps)
     - Shift for 20 mV, model / ngspice (ps)
   * - slave inverter
     - 59.9 / 61.7
     - 1.480 / 1.520
   * - buffer 1
     - 45.2 / 44.5
     - 1.015 / 0.999

Known limits
------------

The copies are counted at one drain voltage, pump_sink_vds_v = 0.2 V, while the
drawn sink's drain follows the cascode bias, the corner and the output
voltage. The pump currents as drawn land 1 % to 3 % low in the test above, and
the cp bench gives 71.3 µA at tt against 72.0 µA (``doc/cp.rst``). The output
conductance is still read at mirror_vds_v = 0.45 V, well above the mirrors'
drawn drain voltages of about 0.2 V.

The output conductance and the Pelgrom rule are taken at the same gm/Id at
every corner, while the real mirrors follow the bias's current over the
corners.

The phase path's model stays 16 % to 32 % under the mismatch runs of both
netlists at the widths written, so one phase's σ is about 1.9 ps in the
schematic netlist against the 1.5 ps limit. Only the seven switching devices are counted. In the
gate-source runs the other device of each inverter moved the edge by at most
15 % as much as the switching one, the master's nfet by up to a third as much
as the slave gate's nfet, and the slave's feedback devices by under 10 % as
much as the slave inverter's pfet. The model's delays were matched against
decks with the kit's default nrd and nrs, while xschem's are twice those and
make the schematic netlist about 7 % slower.

A_vt is one mean per device over the short group. By the kit's formula the
path's 1.545 µm nfets have about 9 % more than the nfet mean and buffer 1's
3.09 µm nfet about 9 % less, which together raise the σ at ss_cold by 1.5 %.
Buffer 2's pfet (18.54 µm) lies above the group's widest device, while the
pfet's σ √(W L) stays between 5.29 and 5.87 mV·µm across the group. The capacitances are taken at tt for every
corner, and phase_route_ff is an estimate until the top cell's routes are
extracted.
