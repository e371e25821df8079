Characterisation tables
=======================

The loop synthesis and the sizing step never guess at a device or at the VCO.
They read measured tables in ``data/``, which ``mach-skew characterise`` makes
from ngspice runs on the sky130A kit under ``$PDK_ROOT``. The tables are
committed, and each one starts with a line that names its generator and what it
was made from, so a table can always be traced back to the command and the
netlist behind it.

.. code-block:: sh

   mach-skew characterise                       # every table, 4 ngspice runs at a time
   mach-skew characterise --only vco,vconoise   # the tuning tables and the VCO noise made from them
   mach-skew characterise --only vconoise       # the VCO's noise at the lock points
   mach-skew characterise --only mismatch       # the two Pelgrom tables
   make data                                    # extracts the VCO first, then all tables

.. list-table:: Options
   :header-rows: 1

   * - Option
     - Meaning
     - Default
   * - ``--only``
     - comma-separated kinds out of mos, noise, mismatch, passives, vco, vconoise
     - all six
   * - ``--jobs``
     - ngspice runs at a time, each in a run folder of its own
     - 4
   * - ``--out``
     - folder of the tables
     - ``data``
   * - ``--work``
     - folder of the run folders and decks
     - ``build/characterise``

Runs go through spicelib's runner for ngspice and its raw-file reader. Every run
folder has a ``.spiceinit`` with ``set num_threads=1`` and the HSPICE
compatibility that the kit and signoff use, and every seed is fixed. Progress
goes to stderr (``vco extracted ss_hot 12/31``). A table is written to a
temporary file and renamed only when all of its runs have passed, so a run that
fails leaves the committed table as it was. An error in an ngspice log, an
aborted analysis, a missing trace or a value that is not finite stops the table
with one line. When ``build/extracted/vco.spice`` does not exist, the extracted
tuning table is skipped with a message and the old one is kept.

The tables
----------

.. list-table::
   :header-rows: 1

   * - File
     - Holds
     - Made from
   * - ``mos_nfet_01v8.csv``, ``mos_pfet_01v8.csv``
     - id, gm and gds against process, temperature, L, Vds and Vgs
     - DC sweeps, ``.lib`` sections tt, ss and ff
   * - ``mos_noise_nfet_01v8.csv``, ``mos_noise_pfet_01v8.csv``
     - drain-current noise at 1 kHz, 10 MHz and 1 GHz and the noise factor
     - ``.noise`` at every bias point
   * - ``pelgrom.csv``, ``pelgrom_fit.csv``
     - threshold and current-factor spread per size, and a Pelgrom coefficient per device and length group
     - DC sweeps of many instances in section tt_mm
   * - ``passives.csv``
     - res_high_po_0p35 and cap_mim_m3_1 at the five corners of ``signoff/pll.limits.toml``
     - ``.ac`` at 1 MHz with signoff's corner header
   * - ``vco_tuning_schematic.csv``, ``vco_tuning_extracted.csv``
     - frequency and supply current against control voltage at the five corners
     - transients of ``build/netlist/vco.spice`` and ``build/extracted/vco.spice``
   * - ``vco_noise.csv``
     - the VCO's control-path noise referred to vctrl and the ring stage's excess over the phase-noise bound,
       at the five corners
     - ``.noise`` of decks built from the VCO sizes in ``design/pll_params.tcl``, at each corner's lock point

Devices
~~~~~~~

Every device is 2 µm wide with L of 0.15, 0.5, 1, 2 and 4 µm, at tt, ss and ff
and at −40, 27 and 125 °C. Drain-source voltages are 0.1, 0.2, 0.3, 0.45, 0.9,
1.35 and 1.8 V, and the gate is swept from 0 to 1.8 V in 25 mV steps. The steps
near the bottom are there for the pump's DN sink, which sits at about 0.2 V
behind its cascode. One deck holds all 35 length and drain combinations of a
process and temperature, each device with
its own drain source, so a table takes nine runs. The pfet's source and bulk sit
at 1.8 V and every voltage and current in its table is a magnitude. gm and gds
are the model's own operating-point values (``@m.xm0.msky130_fd_pr__nfet_01v8[gm]``),
not differences of the current. The instances carry the diffusion areas and
perimeters that xschem writes for nf = 1, so the tables match the schematics.

The noise tables use the same devices at 0.9 V drain and a gate from 0.4 to
1.8 V in 0.1 V steps. Each drain current runs through a 0 V source, and an H
element turns that current into a voltage, so ``.noise`` reads A²/Hz directly.
Gate, drain and source are all held by sources. The noise factor is
``gamma = sid_10mhz / (4 k T gm)`` with T in kelvin. Note that the kit's flicker
noise falls only as f^−0.84 (``ef = 0.84``), so at 10 MHz the short nfets are
still far from their white floor. At tt, 27 °C, 0.9 V on gate and drain and
L = 0.15 µm, gamma reads 26 at 10 MHz and 1.8 at 1 GHz. The table therefore also
holds ``sid_1ghz_a2_per_hz`` and ``gamma_1ghz``, and a noise budget for channel
thermal noise must read those two columns.

Mismatch
~~~~~~~~

Section tt_mm sets ``MC_MM_SWITCH=1``, and the nfet_01v8 and pfet_01v8
subcircuits then draw ``AGAUSS(0,1,1)`` in their own ``.param`` line, scaled by
``1/sqrt(l*w*mult)``. A deck of six identical 1/0.5 µm nfets at 0.8 V gate
shows that every instance gets a draw of its own. The six currents differ, two
runs with ``.option seed=1`` give identical currents, and a run with seed 2
gives other values. Each device and size then gets a deck of
200 instances with its own seed, so any row can be rerun alone.

The sizes come in two groups. The long devices (W/L of 1/0.5, 2/1, 4/2 and
8/4 µm, seeds 1 to 4 for the nfet and 5 to 8 for the pfet) serve the pump
mirrors. The short devices have L = 0.15 µm and widths of 1.2, 2.4, 4.8 and
9.6 µm (seeds 9 to 12 and 13 to 16), the range of the nfets and most of the
pfets in phasegen's retiming flops and buffers. The short group was added
later, and its seeds follow the long group's, so the long rows and their fit
stayed byte for byte as they were. A further group must go at the end in the
same way.

For each instance the threshold is the gate voltage at which the drain current
reaches 100 nA × W/L at 0.9 V drain, interpolated in log(Id) on a 1 mV grid. The
current factor is the drain current at 0.3 V above that instance's own
threshold. The fit uses the single-device form σ = A / √(W L), the same form as
the kit's constants (its ``models_global.spice`` notes that a pair differs by
√2 more). A is the mean of σ √(W L) over the sizes of one group, and
``pelgrom_fit.csv`` has one row per device and group. Its ``sizes`` column
lists the sizes of the group, so a reader picks the row whose lengths hold the
length it needs (``mach-skew size`` takes the long rows for the pump mirrors and
the short rows for the phase path, ``doc/size.rst``).

The kit varies only the threshold of these two devices (``delvto``). There is no
mobility or oxide term, so ``sigma_beta_pct`` comes out at 0.01 to 0.05 % on the
long devices and up to 0.56 % on the short ones (pfet 1.2/0.15 µm), which is a
by-product of the threshold definition. It must not be read as a real
current-factor mismatch. The nfet's threshold term also carries geometry factors
in 1/L, 1/W and 1/(W L), which make σ at 1/0.5 µm 1.5 times a pure Pelgrom law
and σ √(W L) at L = 0.15 µm fall from 7.45 mV·µm at 1.2 µm to 5.13 mV·µm at
9.6 µm. A single A therefore fits the nfet less well than the pfet, whose
σ √(W L) stays between 5.29 and 5.87 mV·µm at L = 0.15 µm. The rows per size
are the better input for small devices.

.. list-table:: σ(Vt) in the committed table against the kit's own formula
   :header-rows: 1

   * - W/L (µm)
     - nfet table (mV)
     - nfet kit (mV)
     - pfet table (mV)
     - pfet kit (mV)
   * - 1/0.5
     - 7.54
     - 7.15
     - 8.17
     - 8.28
   * - 2/1
     - 2.91
     - 2.80
     - 3.98
     - 4.14
   * - 4/2
     - 1.19
     - 1.25
     - 2.15
     - 2.07
   * - 8/4
     - 0.589
     - 0.596
     - 1.02
     - 1.04
   * - 1.2/0.15
     - 17.55
     - 17.19
     - 13.05
     - 13.80
   * - 2.4/0.15
     - 10.54
     - 9.78
     - 9.24
     - 9.76
   * - 4.8/0.15
     - 6.46
     - 6.14
     - 6.92
     - 6.90
   * - 9.6/0.15
     - 4.28
     - 4.08
     - 4.41
     - 4.88

The kit's formula is its ``sw_mm_vth0`` constant (3.356 mV·µm for the nfet and
5.856 mV·µm for the pfet) over √(W L), times the nfet's geometry factors. With
200 samples each σ has about 5 % of sampling scatter. The long rows lie within
that, and the short rows within 10 %.

.. list-table:: ``data/pelgrom_fit.csv``
   :header-rows: 1

   * - Device
     - Sizes (µm)
     - A_vt (mV·µm)
   * - nfet_01v8
     - 1/0.5 to 8/4
     - 4.04
   * - pfet_01v8
     - 1/0.5 to 8/4
     - 5.81
   * - nfet_01v8
     - 1.2/0.15 to 9.6/0.15
     - 6.10
   * - pfet_01v8
     - 1.2/0.15 to 9.6/0.15
     - 5.56

The short nfet's A is 1.5 times the long one's, so each part of the design
must read the group at its own length.

Passives
~~~~~~~~

Each corner runs three decks with signoff's header, at its own temperature and
5 K either side. Each deck holds res_high_po_0p35 of 10 and 50 µm and
cap_mim_m3_1 squares of 10 and 30 µm, each driven by its own AC source at
1 MHz. The resistance is the reciprocal of the real part of the admittance,
which the resistor's parasitic capacitance to the substrate does not touch, and
the capacitance is the imaginary part over 2πf. Two lengths separate the sheet
resistance from the ends. The sheet is given per drawn 0.35 µm square and the end
column holds both ends together. Two squares separate the area and perimeter
terms of the MIM. The temperature coefficients come from the decks either side.
The kit's MIM model has no temperature term, so its column is zero.

VCO tuning
~~~~~~~~~~

The VCO decks follow ``benches/vco.spice``. The output is loaded with 50 fF, the
ring is kicked with ``.ic v(xdut.r1)=0``, the step ceiling is 10 ps and the
control voltage runs from 0.30 to 1.80 V in 50 mV steps. Each point starts with
a 120 ns run. Rising edges of ``out`` at VDD/2 after the first 10 ns give the
frequency, which needs at least 8 edges and a mean period that moves by no more
than 1 % between the first and second half of the edges. A point with too few
edges is run again for twice as long, or longer where 11 periods after the first
10 ns need it (the period taken from the edges it did have), up to 1000 ns. A point that still has too few edges at 1000 ns gets ``f_mhz = 0`` and
the note ``stopped`` (no edge at all) or ``too_few_edges``, and a period that
drifts stops the table. ``supply_ua`` is the mean VDD current between the first
and last settled edges. No point of the committed tables needed the note.

The schematic netlist has no wiring capacitance and runs at about twice the
frequency of the extracted one (1085 against 492 MHz at tt with the control at
1.8 V). The loop must therefore read the extracted table.

VCO noise
~~~~~~~~~

The loop needs two noise figures of the VCO at every corner, and the
``vconoise`` kind measures both at the corner's own temperature. The decks are
written from the VCO sizes in ``design/pll_params.tcl`` (its ``set NAME VALUE``
lines, where a missing or garbled name stops the kind with one line) and the
kit's models under signoff's corner header. Each stage of the VCO has a pfet
pull-up ``Mp`` and an nfet switch ``Mn`` over two branches to ground: the
V-to-I device ``Mv``, driven by vctrl, with ``Rv`` in its source, and the floor
device ``Mf``, its gate at VDD, with ``Rf``. There is no shared bias node.

vctrl sits at the corner's lock point, the control voltage at which the
extracted tuning table reaches f_ref × divide = 200 MHz, found by the same
parabola as the loop uses. A corner that the tuning table lacks, or whose curve
never reaches 200 MHz, stops the kind before any run. When ``vco`` and
``vconoise`` run together, the tuning table that the first writes is the one
that the second reads. The loop refuses a noise table whose lock point lies
more than 5 mV, or whose supply current more than 2 %, from the tuning
table's own, since it then belongs to another VCO.

The control-path deck holds the pull-down branches of all five stages in
parallel, each ``Mn`` with its gate at VDD. Their common drain is held at VDD/2
by a source whose current an H element of 1 Ω turns into a voltage, as in the
device noise decks. ``.noise`` referred to the vctrl source then gives the
input-referred density, which the table gives as the resistance of the same
thermal noise, R = v²/(4kT). ``control_ohm`` is taken at 1 MHz, where the loop
is most sensitive, and the 10 kHz and 100 MHz figures are kept beside it.
``control_g_s`` is dI/dvctrl, the ratio of output to input noise at 1 MHz.
The deck holds every stage at its switching bias all the time. For noise that
is slow against the VCO period, such as the devices' flicker noise in the loop's
band, that is what the timing sees, because a stage's current matters at each
of its transitions and a slow fluctuation is the same at all of them. The white
part is different: a stage samples it only while it switches, and the ring
stage's figure below counts it in full. The white floor of this table
(``control_ohm_100mhz``) is therefore counted twice, once here and once in the
ring, which errs on the safe side.

The ring-stage deck is one stage with its input at VDD, so the pull-up is off
and the pull-down on, and its output held at VDD/2 by the same sensing source
(the MOS capacitor ``Mc`` sits on that output). It gives the pull-down current
I_n and its noise density S_n at 10 MHz. A ring whose falling (starved)
transitions take the whole period has a white FM of a = f0² S_n / (2 I_n²),
against the bound a = 7.33 kT f0² / P. With f0 = 200 MHz and P the tuning
table's supply current at the lock point times VDD,

.. math::

   \text{ring\_excess\_db} = 10 \log_{10} \frac{S_n P}{2 I_n^2 \cdot 7.33\, kT}

``stage_ua``, ``stage_a2_per_hz``, ``supply_ua`` and ``power_uw`` hold the
inputs of that ratio. The model is a simple one, and a measured excess may come
out below 0 dB. The loop takes it as it stands.

The committed table comes from ``mach-skew characterise --only vconoise`` at
commit f255b2d, on the redrawn VCO's sizes (``Mv`` 24/0.5 µm in 4 fingers over
``Rv`` of 2.4 µm, ``Mf`` 3/2 µm over ``Rf`` of 0.8 µm, ``Mn`` 12/0.15 µm in 2
fingers) and its own extracted tuning table from the same commit.
``tests/test_characterise.py`` reruns the tt control-path deck against the
committed row, so a table that no longer matches the parameter file fails
there.

.. list-table:: ``data/vco_noise.csv`` at f255b2d
   :header-rows: 1

   * - Corner
     - vctrl (V)
     - control_ohm at 1 MHz (kΩ)
     - at 10 kHz (kΩ)
     - at 100 MHz (kΩ)
     - g (mS)
     - I_n (µA)
     - S_n (A²/Hz)
     - P (µW)
     - ring excess (dB)
   * - tt
     - 0.966
     - 7.61
     - 236
     - 2.86
     - 0.977
     - 189.2
     - 1.09e-23
     - 743.1
     - 5.71
   * - ss_cold
     - 1.160
     - 9.09
     - 306
     - 2.90
     - 0.978
     - 224.2
     - 9.06e-24
     - 666.3
     - 4.05
   * - ss_hot
     - 1.019
     - 6.50
     - 164
     - 3.23
     - 0.850
     - 163.9
     - 1.15e-23
     - 763.0
     - 6.08
   * - ff_cold
     - 0.843
     - 10.27
     - 357
     - 3.03
     - 1.045
     - 203.2
     - 1.11e-23
     - 744.5
     - 6.26
   * - ff_hot
     - 0.779
     - 6.72
     - 174
     - 3.23
     - 0.917
     - 149.9
     - 1.36e-23
     - 901.1
     - 8.30

The control path is not white at 1 MHz: at f255b2d the 1 MHz figure is 2.0 to
3.4 times the floor at 100 MHz. The per-device split of one stage's ``.noise``
was read once, on the earlier sizes at c837ee0 (``Mv`` 32/0.5 µm), where it put
the flicker noise of ``Mv`` at 3.7 times its channel noise and that of ``Mf`` at
2.5 times at 1 MHz, with ``Mf``'s flicker noise the largest single part. The
flicker noise falls with the gate area of ``Mv`` and ``Mf``.


Second opinions
---------------

These figures come from ``.venv/bin/python -m pytest tests/test_characterise.py``
on the committed tables, which prints them after the run, and from signoff's own
vco bench.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Second opinion
     - Table
     - Note
   * - gm, nfet 2/1 µm, tt 27 °C, 0.9 V gate and drain
     - 142.9 µS, central difference of id_a over ±25 mV
     - 144.8 µS
     - +1.3 %, held to 2 % by the test
   * - gamma, nfet 2/4 µm, tt 27 °C, 1.2 V gate, 0.9 V drain
     - 2/3, the long-channel textbook value
     - 2.44 at 10 MHz, 2.09 at 1 GHz
     - the kit's channel noise (``tnoimod = 1``) is three times the textbook value even in a long device
   * - res_high_po_0p35 sheet, tt 27 °C
     - 300 Ω/sq, ``libs.tech/magic/sky130A.tech`` and the heading in ``models_resistors.spice``
     - 348.2 Ω per drawn square
     - the model's 325 Ω/sq applies over an effective width of 0.326 µm
   * - res_high_po_0p35 of 10 µm, tt 27 °C
     - 10912.74 Ω, ``libs.tech/combined/test/baseline_results.txt``
     - 10912.7 Ω
     - held to 0.1 % by the test
   * - cap_mim_m3_1 density, tt 27 °C
     - 2 fF/µm², ``libs.tech/magic/sky130A.tcl``
     - 2.000 fF/µm²
     -
   * - cap_mim_m3_1 of 1 × 1 µm, tt 27 °C
     - 2.645 fF, ``baseline_results.txt``
     - 2.606 fF
     - the area and perimeter terms leave out the kit's small corner term; held to 2 %
   * - VCO control path at tt, white floor (100 MHz)
     - 3923 Ω, a hand calculation from the deck's own operating point
     - 4030 Ω
     - +2.7 %, held to 15 % by the test; see below
   * - VCO control path at tt, g
     - 0.793 mS, the same hand calculation
     - 0.778 mS
     - −1.9 %, held to 5 %
   * - extracted VCO at ss_hot, 0.4 V and 1.4 V
     - 42.866 and 404.232 MHz, signoff's vco bench (``build/signoff/pll.sim.vco/spec/values.csv``)
     - 42.872 and 404.232 MHz
     - the same deck and edge rules, but the bench runs 400 ns at 0.4 V and the table 120 ns, then longer

The hand calculation of the control path takes gm, gmbs, gds and Id of ``Mv``
and ``Mf`` from the operating point of the tt deck, Rv and Rf from the sheet and
end resistance in ``passives.csv`` (4147 Ω for 3.2 µm and 1759 Ω for 0.8 µm),
and γ from ``gamma_1ghz`` of ``mos_noise_nfet_01v8.csv`` at each device's gm/Id
(1.68 for ``Mv`` at 18.6 V⁻¹, 2.86 for ``Mf`` at 1.45 V⁻¹). With the drain at AC ground, the source of a
degenerated branch follows through gm + gmbs + gds, so each branch gives

.. math::

   \overline{i^2} = 4kT\,\frac{\gamma g_m + (g_m + g_{mbs} + g_{ds})^2 R}{(1 + (g_m + g_{mbs} + g_{ds}) R)^2},
   \qquad g = \frac{g_m}{1 + (g_m + g_{mbs} + g_{ds}) R}

and R_eq = (i_v² + i_f²) / (4kT g_v²) / 5 for five stages. With gm alone in
the degeneration the figure is 3225 Ω, 20 % under the deck, mostly because the
body effect of ``Mv`` adds a fifth to its degeneration. The hand calculation
counts channel and resistor noise only, so it is held against the 100 MHz
figure. At 1 MHz the deck gives 9.79 kΩ, most of it flicker noise.

Run cost
--------

The committed tables come from one run of ``mach-skew characterise`` with four
jobs on the 8-core machine at hand, in 10 min 54 s of wall time, and the VCO
noise table from a later run of its own kind. The two Pelgrom tables with the
short group come from ``mach-skew characterise --only mismatch --jobs 2``, 16
runs in 245 s of ngspice CPU and 131 s of wall time, which gave the eight long
rows back unchanged. The CPU column counts the ngspice processes only.

.. list-table::
   :header-rows: 1

   * - Kind
     - Runs
     - ngspice CPU (s)
     - Wall (s)
   * - mos
     - 18
     - 163
     - 52
   * - noise
     - 18
     - 152
     - 48
   * - mismatch
     - 8
     - 136
     - 38
   * - passives
     - 15
     - 5
     - 2
   * - vco, both netlists
     - 310 points
     - 1977
     - 513
   * - vconoise
     - 10
     - 4
     - 2

A device deck spends about 6 s of its CPU loading its ``.lib`` section, while
signoff's corner header, which includes the same files one by one, loads in
under 0.3 s. ``tests/test_characterise.py`` reruns one deck of each kind against
the committed rows, and the mismatch kind twice (nfet 8/4 µm and 1.2/0.15 µm).
The seven reruns took 62 s of wall time and 63 s of CPU in one run, and the
short mismatch deck's test alone took 21 s of CPU.
