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
   mach-skew characterise --only vco --jobs 2   # the two tuning tables only
   make data                                    # extracts the VCO first, then all tables

.. list-table:: Options
   :header-rows: 1

   * - Option
     - Meaning
     - Default
   * - ``--only``
     - comma-separated kinds out of mos, noise, mismatch, passives, vco
     - all five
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
     - threshold and current-factor spread per size, and a Pelgrom coefficient per device
     - DC sweeps of many instances in section tt_mm
   * - ``passives.csv``
     - res_high_po_0p35 and cap_mim_m3_1 at the five corners of ``signoff/pll.limits.toml``
     - ``.ac`` at 1 MHz with signoff's corner header
   * - ``vco_tuning_schematic.csv``, ``vco_tuning_extracted.csv``
     - frequency and supply current against control voltage at the five corners
     - transients of ``build/netlist/vco.spice`` and ``build/extracted/vco.spice``

Devices
~~~~~~~

Every device is 2 µm wide with L of 0.15, 0.5, 1, 2 and 4 µm, at tt, ss and ff
and at −40, 27 and 125 °C. Drain-source voltages are 0.1, 0.45, 0.9, 1.35 and
1.8 V, and the gate is swept from 0 to 1.8 V in 25 mV steps. One deck holds all
25 length and drain combinations of a process and temperature, each device with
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
200 instances with its own seed (1 to 4 for the nfet sizes, 5 to 8 for the
pfet), so any row can be rerun alone.

For each instance the threshold is the gate voltage at which the drain current
reaches 100 nA × W/L at 0.9 V drain, interpolated in log(Id) on a 1 mV grid. The
current factor is the drain current at 0.3 V above that instance's own
threshold. The fit uses the single-device form σ = A / √(W L), the same form as
the kit's constants (its ``models_global.spice`` notes that a pair differs by
√2 more). A is the mean of σ √(W L) over the sizes.

The kit varies only the threshold of these two devices (``delvto``). There is no
mobility or oxide term, so ``sigma_beta_pct`` comes out at 0.01 to 0.05 %, which
is a by-product of the threshold definition. It must not be read as a real
current-factor mismatch. The nfet's threshold term also carries geometry factors,
which make σ at 1/0.5 µm 1.5 times a pure Pelgrom law. A single A therefore fits
the nfet less well than the pfet. The rows per size are the better input for
small devices.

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

With 200 samples each σ has about 5 % of sampling scatter, and every row lies
within that. The fit gives 4.04 mV·µm for the nfet and 5.81 mV·µm for the pfet,
against the kit's pfet constant of 5.856 mV·µm.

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
   * - extracted VCO at ss_hot, 0.4 V and 1.4 V
     - 42.866 and 404.232 MHz, signoff's vco bench (``build/signoff/pll.sim.vco/spec/values.csv``)
     - 42.872 and 404.232 MHz
     - the same deck and edge rules, but the bench runs 400 ns at 0.4 V and the table 120 ns, then longer

Run cost
--------

The committed tables come from one run of ``mach-skew characterise`` with four
jobs on the 8-core machine at hand, in 10 min 54 s of wall time. The CPU column
counts the ngspice processes only.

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

A device deck spends about 6 s of its CPU loading its ``.lib`` section, while
signoff's corner header, which includes the same files one by one, loads in
under 0.3 s. ``tests/test_characterise.py`` reruns one deck of each kind against
the committed rows and takes about 38 s of wall time and 53 s of CPU.
