Phase-frequency detector
========================

The PFD compares the rising edges of ``ref`` and ``fb`` and drives the pump's
four switch gates. Each input sets a resettable flop whose data input is tied
high, so ``up`` rises on a ``ref`` edge and ``dn`` on an ``fb`` edge. Once both
are high an AND gate resets both flops, so in lock the pump sees two short
pulses of equal length on every reference edge, and only the difference of
their lengths moves charge. Both pulses last until the reset has gone all the
way round, which keeps the pump's switches fully on for a while at zero phase
difference, so the detector has no dead zone.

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
   * - ref
     - input
     - metal2, bottom edge, left half
     - reference clock: a full-swing square clock with fast edges (100 ps in
       every bench). Slow edges, such as a sine's, make the ref-side flop
       fire on the falling edge too at 125 °C, and the PFD then no longer
       follows the phase.
   * - fb
     - input
     - metal2, bottom edge, right half
     - divided VCO clock from div16
   * - up, upb
     - output
     - metal2, top edge, left half
     - UP pulse, active high, and its complement, to the pump's pfet switches
   * - dn, dnb
     - output
     - metal2, top edge, right half
     - DN pulse, active high, and its complement, to the pump's nfet switches

Circuit
-------

Each side is a true single-phase clocked flop of six transistors. Node ``a`` is
precharged through two series pfets while the clock and ``rst`` are both low,
and ``rst`` pulls it low. The output node ``b`` is pulled low through the clock
and ``a`` on the rising clock edge, and pulled back up by a pfet on ``a`` when
the reset discharges ``a``. An inverter gives the static state ``x`` (``xu``
for the ref side and ``xd`` for the fb side). A NAND of ``xu`` and ``xd`` and
one inverter give ``rst``. There is no delay line: the reset pulse is the time
that the reset takes to go round the loop, from both states high through the
NAND, the inverter, the flops and their output inverters back to the NAND.

Every picosecond between a switch signal and its complement moves the pump's
net charge by about 1.3 ps (L3 in ``doc/design_review.rst``), so the
complement must come with its signal's own delay. From ``x`` the signal goes
through two inverters and the complement through an always-on transmission
gate and one inverter, and a pair of cross-coupled inverters between the two
outputs pulls their crossings together. The two output inverters of a side are
equal. The transmission gate of the DN side is wider than that of the UP side
because its load is lighter: the pump's DN switches are 4.8 µm nfets and its UP
switches 9.6 µm pfets. With the same gate on both sides, the DN pair came out
9.7 ps apart at ss 125 °C on the extracted cell.

.. list-table:: Sizes (hand values in the parameter file; L = 0.15 µm unless given)
   :header-rows: 1

   * - Devices
     - W µm (pfet / nfet)
   * - precharge pfets of ``a`` (pfd_core_p_w, L = pfd_hold_l = 0.25 µm)
     - 1.0
   * - pull-up of ``b`` (pfd_pull_p_w, L = 0.25 µm)
     - 3.0
   * - reset pulldown of ``a`` (pfd_reset_n_w)
     - 2.0
   * - clock and ``a`` pulldowns of ``b`` (pfd_core_n_w)
     - 1.0
   * - driver of ``x`` (pfd_drv_*)
     - 4.0 / 2.0
   * - first inverter of the signal (pfd_inv_*)
     - 4.0 / 2.0
   * - transmission gate, UP side (pfd_up_tg_*)
     - 4.0 / 2.0
   * - transmission gate, DN side (pfd_dn_tg_*)
     - 6.0 / 3.0
   * - output inverters (pfd_out_*)
     - 6.0 / 3.0
   * - cross-coupled pair (pfd_keep_*)
     - 2.0 / 1.0
   * - NAND and reset inverter (pfd_gate_*)
     - 2.0 / 2.0

The flops' pfets are 0.25 µm long because ``b`` must hold its low state against
the pull-up for a whole reference period when ``fb`` comes late, and ``a``
must stay low after a reset with both clocks high. The kit's pfet_01v8 at
0.15 µm leaks about 160 nA per µm at ff 125 °C with its gate off, and with
0.15 µm pfets the schematic lost ``up`` within 80 ns with ``ref`` held low at
that corner. At 0.25 µm the leakage is about 0.03 nA per µm.

The reset pulse first had a delay of two more inverters and minimum-size gates.
On the extracted cell it came out 393 to 534 ps wide over the corners, against
the 200 ps that the loop then assumed, and the pump's noise power grows with its
on-time.
Without the delay and with the wider reset devices above it is 211 to 301 ps,
and the longer flop pfets added 40 to 60 ps. The loop now takes the widest
extracted pulse, 360 ps at ss 125 °C, as its reset_pulse_ps
(``design/converter.toml``).

Layout
------

The cell is one row between the VDD and VSS rails: the ref side, the NAND and
reset inverter in the middle, and the fb side drawn as the exact mirror of the
ref side, so that ``up``/``upb`` and ``dn``/``dnb`` have the same wiring. The
devices are drawn directly in a pfet strip and an nfet strip with a routing
channel between them (``layout/logic.tcl``, shared with div16). The four pump
signals leave at the top edge with equal lengths, and ``ref`` and ``fb`` enter
at the bottom. The cell is 27.72 µm × 6.695 µm (185.6 µm²).

Measured
--------

The PFD bench (``benches/pfd.spice``) drives the extracted PFD with ``ref``
and ``fb`` at 200 MHz with 100 ps edges and loads its four outputs with the
extracted pump and bias cells, so that the loads are the pump's own switch
gates. After one warm-up cycle ``fb`` comes 0, +50 ps, −50 ps, +1 ns and −1 ns
after ``ref``. The post script prints every pulse's width at VDD/2, the reset
pulse (the shorter pulse at zero phase difference), the smallest pulse of all
with its peak, and complement_skew_ps, the worst time between ``up`` or ``dn``
and its complement's crossing over both edges of every case, which our own row
holds to 10 ps. The figures below are from the full ``signoff run`` at b73e6ae.

.. list-table:: PFD bench, extracted, pump as the load
   :header-rows: 1

   * - Corner
     - Reset pulse ps
     - up − dn at +50 / −50 ps
     - Smallest pulse ps (peak % of VDD)
     - Complement skew up / dn ps
   * - tt
     - 297.8
     - 54.3 / −53.1
     - 272.3 (100.7)
     - 2.41 / 2.81
   * - ss_cold
     - 333.4
     - 55.7 / −52.3
     - 307.7 (101.5)
     - 4.13 / 4.41
   * - ss_hot
     - 362.0
     - 53.0 / −54.1
     - 324.0 (100.7)
     - 5.19 / 6.64
   * - ff_cold
     - 251.0
     - 54.9 / −52.6
     - 230.9 (105.0)
     - 2.65 / 4.09
   * - ff_hot
     - 269.8
     - 54.1 / −53.5
     - 243.8 (100.5)
     - 1.26 / 2.05

Every pulse reaches full swing, and 50 ps of phase difference gives 52 to 56 ps
of pulse difference, so there is no dead zone. The complement skew is 6.64 ps
at worst (ss_hot), against the row's 10 ps. Its second opinion is ngspice's own
``meas`` on the same run at tt, which agrees within 0.02 ps
(``tests/test_pfd_post.py``).

The cp bench now drives the pump with ``upb`` and ``dnb`` 20 ps early and
20 ps late against ``up`` and ``dn`` as well as exactly, and judges its
net_charge row on the worst case (``doc/cp.rst``). Over I_cp, and taking the
worst of 0.4, 0.9 and 1.4 V, it gave:

.. list-table:: Net charge over I_cp with skewed complements, ps
   :header-rows: 1

   * - Corner
     - Exact
     - 20 ps early
     - 20 ps late
   * - tt
     - −31.9
     - −53.8
     - −14.4
   * - ss_cold
     - −35.0
     - −60.1
     - −13.3
   * - ss_hot
     - −29.5
     - −49.3
     - −17.2
   * - ff_cold
     - −31.9
     - −53.6
     - −12.7
   * - ff_hot
     - −24.6
     - −39.5
     - +16.9

Early complements cost about 1.25 ps of net charge per picosecond at ss_cold
(−35.0 to −60.1 ps over 20 ps), in line with L3's 1.3 ps. The review expected
about −43 ps at ss −40 °C; the bench gives −49.8 ps at 0.9 V and −60.1 ps at
1.4 V, just past the stretch row's 60 ps. The PFD's own skew of at most
6.6 ps would move the net charge by about 8 ps.

The hold bench (``benches/hold.spice``) holds the PFD's dynamic states for
80 ns each: ``up`` with ``ref`` stopped low and then high while ``fb`` is late,
the reset state with both clocks stopped low and then high, and the same for
``dn``. No state was lost at any corner, the held outputs moved by at most
0.3 mV (ff_hot), and the pulses after each hold were within 0.92 % of their
width before it.
