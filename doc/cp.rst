Charge pump
===========

The charge pump has a cascoded pfet source (UP) and a cascoded nfet sink (DN)
whose currents flow all the time. Each current reaches the output through a
pair of switches at its drain side, which steers it either into ``vctrl`` or
into an idle node. A unity-gain buffer holds the idle node at ``vctrl``, so the
drains of the cascodes see the same voltage in both states and nothing has to
charge or discharge when the PFD pulses arrive. The DN sink mirrors ``nbias``
from the bias cell directly. The UP source mirrors a pfet reference branch fed
by a replica of the DN sink, so that UP and DN share one reference. The
cascode biases are made inside the cell.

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
   * - nbias
     - input
     - gate and drain of the bias cell's nfet diode
   * - up, upb
     - input
     - UP pulse from the PFD and its complement, full swing, up active high
   * - dn, dnb
     - input
     - DN pulse and its complement, dn active high
   * - vctrl
     - inout
     - pump output, the top of the loop filter; 0.4 V to 1.4 V in use

Circuit
-------

``Mdn`` mirrors ``nbias`` and ``Mdnc`` cascodes it. ``Msdv`` (gate ``dn``) and
``Msdi`` (gate ``dnb``) form the DN steering pair between the cascode drain
``dn_d`` and either ``vctrl`` or ``idle``. The UP side is the same in pfets:
``Mup``, the cascode ``Mupc`` and the pair ``Msuv`` (gate ``upb``) and ``Msui``
(gate ``up``).

The reference of the UP side is fed by a copy of the DN sink. ``Mrn`` (the UP
feed) and ``Mrnc`` are identical to ``Mdn`` and ``Mdnc`` and share their gates,
so ``Mrn`` runs at the same drain voltage as ``Mdn`` and carries the same
current. That current flows
through the pfet cascode ``Mrpc`` and the pfet ``Mrp``, whose gate is tied to
the drain of the cascode (a wide-swing cascode mirror). ``Mrp`` then sits at the
same source-drain voltage as ``Mup``, and ``Mup`` copies it. Random mismatch
aside, I_up equals I_dn as long as both cascodes stay in saturation, and any
error of the bias cell moves both currents together.

The cascode gates come from two small diodes. ``Mcn`` (gate ``nbias``), one
copy of a bias diode finger, pulls about one finger's current (I_ref / 2)
through the pfet diode ``Mcp``, which gives ``vcasp``, and ``Mcm`` mirrors
``Mcp`` into the nfet diode ``Mcd``, which gives ``vcasn``. The chain starts
from ``nbias`` and has no loop, so it needs no start-up circuit. The diodes
were sized at the 60 µA pump so that the mirror devices sat at about 0.17 V
(nfet) and 0.22 V (pfet) at tt, the most that the 0.4 V of headroom at either
end of the control range leaves once the cascode and the switch have their
share. They were kept for the 72 µA pump, and ``mach-skew size`` counts the DN
sink's copies at a drain voltage of 0.2 V. The operating point of the drawn
pump at 72 µA has not been printed node by node.

Why the switches sit at the drains
----------------------------------

Switching a pump at the sources of its mirrors moves the source node by about
0.5 V on every pulse and dumps the mirror's gate charge onto ``vctrl``. In the
first plan that gave 22 fC for UP and 12 fC for DN per pulse at tt, and the
10 fC difference cost about 500 ps of static phase error at 20 µA, against a
budget of 60 ps × I_cp (4.3 fC at 72 µA) per reference cycle (DR2 in the
design review). With the steering pair at the drain the mirrors and cascodes
never switch. Only the switches' own channel and overlap charge reaches
``vctrl``, and the complementary gates of each pair cancel most of it.

At the ends of the range one switch of each pair runs with little gate drive:
the DN nfet at 1.4 V and the UP pfet at 0.4 V. It then works as a source
follower, and its common node settles wherever the switch carries the full
current (0.8 V to 1.0 V for DN at 1.4 V and 0.8 V to 1.2 V for UP at 0.4 V
over the corners, in the runs of the 60 µA pump). Both switches of a pair see
the same drive in the idle and the active state, so the node does not move
when the current changes sides. The UP switches were drawn 8 µm wide at 60 µA
so that this node stays about 0.4 V below the UP cascode's source at 0.4 V and
ss −40 °C, where the pfets are weakest. They scale with I_cp, as the cascodes
do, so the current density is kept.

The idle-node buffer
--------------------

The buffer is two five-transistor amplifiers whose outputs are tied together
at ``idle``, both in unity gain. The nfet pair ``Mbn1``/``Mbn2`` with the
pfet mirror ``Mbl1``/``Mbl2`` covers the upper part of the range, and the pfet
pair ``Mbp1``/``Mbp2`` with the nfet mirror ``Mbk1``/``Mbk2`` the lower part.
Near the middle both work and their currents add.

In this kit a pfet_01v8 of L = 1 µm needs about 1.0 V of gate drive at tt to
reach 0.1 µA/□, and more at ss −40 °C, while a short pfet needs much less. A
pfet pair of L = 1 µm therefore stops working below the middle of the range,
and an nfet-pair amplifier with long pfet loads cannot reach 1.4 V. The pairs
and the pfet loads are short (0.35 µm and 0.5 µm), and the pfet pair sits in
an n-well of its own, tied to its sources, which removes its body effect. The
short pair costs offset, which is harmless here. The bench sees 12 mV to 19 mV
between ``idle`` and ``vctrl`` over the corners (results below).

The offset matters only through the capacitance of the two cascode drains. At
each pulse those nodes move from ``idle`` to ``vctrl`` and back, and the net
charge that ``vctrl`` delivers per pulse is about (C_up + C_dn) × offset. We
estimate 10 fF to 20 fF on each drain (not extracted node by node), so 20 mV
gives 0.4 fC to 0.8 fC. That is why the cascodes have narrow fingers (4.8 µm
and 7.2 µm at 72 µA) and why we kept the offset near 20 mV instead of accepting
the 50 mV that the first buffer had in the schematic runs.

The nfet tail (from ``nbias``) is two copies of a bias diode finger, about
I_ref, and the pfet tail (from ``pbias``) is the whole number of UP fingers
nearest 12 µA, two of twelve at 72 µA. The buffer can therefore source or sink
a few tens of µA at most. That covers the mismatch current, which is all that
flows into ``idle`` in lock. During a long UP-only or DN-only stretch the idle
node runs towards a rail (in the UP-only sweep of the 60 µA pump it sat near
0 V). Its recovery after such a stretch was not
simulated.

Devices
-------

All sizes are in ``design/pll_params.tcl`` under ``# charge pump``, which the
schematic (``xschem/cp.sch``) and the layout script (``layout/cp.tcl``) both
read. Multi-finger devices are drawn as one generated device of nf fingers
and appear in the schematic as the same width with mult equal to the finger
count.

.. list-table:: Devices at I_cp = 72 µA
   :header-rows: 1

   * - Device
     - Kind
     - W/L per finger (µm) × fingers
     - Parameters
     - Role
   * - Mdn, Mrn
     - nfet_01v8
     - 3.495 / 2 × 10
     - cp_dn_w, cp_dn_l, cp_dn_fingers
     - DN sink and the UP feed, copies of a bias diode finger
   * - Mdnc, Mrnc
     - nfet_01v8
     - 4.795 / 0.5 × 4
     - cp_ncas_w, cp_ncas_l, cp_ncas_fingers
     - nfet cascodes
   * - Msdv, Msdi
     - nfet_01v8
     - 4.795 / 0.15
     - cp_nswitch_w, cp_nswitch_l
     - DN steering pair
   * - Mup, Mrp
     - pfet_01v8
     - 11.69 / 1 × 12
     - cp_up_w, cp_up_l, cp_up_fingers
     - UP source and its reference
   * - Mupc, Mrpc
     - pfet_01v8
     - 7.195 / 0.35 × 4
     - cp_pcas_w, cp_pcas_l, cp_pcas_fingers
     - pfet cascodes
   * - Msuv, Msui
     - pfet_01v8
     - 9.595 / 0.15
     - cp_pswitch_w, cp_pswitch_l
     - UP steering pair
   * - Mcn
     - nfet_01v8
     - 3.495 / 2
     - cp_bias_sink_w, cp_dn_l
     - current for the cascode biases, one diode finger
   * - Mcp, Mcm
     - pfet_01v8
     - 0.42 / 0.5
     - cp_pcas_diode_w, cp_pcas_diode_l
     - vcasp diode and its mirror
   * - Mcd
     - nfet_01v8
     - 0.5 / 1
     - cp_ncas_diode_w, cp_ncas_diode_l
     - vcasn diode
   * - Mbt
     - nfet_01v8
     - 6.99 / 2
     - cp_buf_ntail_w, cp_dn_l
     - tail of the nfet pair, two diode fingers wide
   * - Mbn1, Mbn2
     - nfet_01v8
     - 4 / 0.5 × 2
     - cp_buf_npair_w, cp_buf_npair_l, cp_buf_npair_fingers
     - nfet input pair
   * - Mbl1, Mbl2
     - pfet_01v8
     - 4 / 0.35 × 4
     - cp_buf_pload_w, cp_buf_pload_l, cp_buf_pload_fingers
     - its pfet mirror
   * - Mbpt
     - pfet_01v8
     - 11.69 / 1 × 2
     - cp_up_w, cp_up_l, cp_buf_ptail_fingers
     - tail of the pfet pair
   * - Mbp1, Mbp2
     - pfet_01v8
     - 4 / 0.35 × 4
     - cp_buf_ppair_w, cp_buf_ppair_l, cp_buf_ppair_fingers
     - pfet input pair, in its own well
   * - Mbk1, Mbk2
     - nfet_01v8
     - 4 / 1
     - cp_buf_nload_w, cp_buf_nload_l
     - its nfet mirror

The mirror widths, the tails and the scaled devices are written by ``mach-skew
size`` (``doc/size.rst``), and the cascode-bias diodes and the buffer's pairs
and loads are literal lines of its template. The loop asks for
I_cp = 72.0 µA at tt (``mach-skew loop`` at f255b2d). The bias diode is two
fingers of 3.495/2 µm at gm/Id = 10, and the DN sink and the UP feed are each
10 copies of one such finger. Behind its cascode the sink's drain sits near
0.2 V instead of at the diode's own V_GS of 0.751 V, and the nfet table gives a
copy 0.929 of the finger's current there, so ten copies carry 72 µA when
I_ref is 15.485 µA. The UP source and its reference run at gm/Id = 13 and
L = 1 µm, 140.3 µm in all, split into 12 fingers of 11.69 µm. The cascodes and
the steering switches keep their 60 µA widths (4, 6, 4 and 8 µm) scaled by
72/60. ``cp_dn_fingers`` sets both currents, since the UP side copies the UP
feed. The cascode bias and the buffer's pairs keep their drawn sizes.

Random mismatch between UP and DN comes from the two mirror pairs, ``Mdn``
against ``Mrn`` and ``Mup`` against ``Mrp``. An error of the bias cell moves
both currents together. With the Pelgrom coefficients of
``data/pelgrom_fit.csv`` at the design gm/Id, ``mach-skew size`` at f255b2d
gives 0.683 % (1σ) for the nfet pair and 0.902 % for the pfet pair, 1.13 %
together. The thirty mismatch samples that we ran on the schematic of the
60 µA pump have not been repeated for these sizes, and the signoff run
simulates no mismatch.

Layout
------

``layout/cp.tcl`` places the nfets in one row over the VSS rail and its p-tap,
and the pfets in one row under the VDD rail and its n-tap, each device in a
slot of its own. Sources on a rail run straight down or up to it on metal1. The
other source and drain fingers are strapped on metal2 inside the slot, and
gate contacts are joined on metal1. Each net has a metal4 track over the nfet
row and one over the pfet row, and a metal3 drop joins every strap and gate
to its row's track, so that no drop of one row crosses a drop of the other.
A net with terminals in both rows joins its two tracks at the right end of the
cell. ``vctrl`` runs between the two quiet cascode-bias tracks, away from
``idle`` and from the switch drives. The signal ports are on metal4 at the
left edge, and VDD and VSS are the metal1 rails. The pfet pair of the buffer
sits in its own n-well at the right end of the pfet row, with its own tap.

In the full ``signoff run signoff/pll.toml`` at f255b2d the cell is
94.73 µm × 23.99 µm in its LEF (2,275 µm² by the area figure), with 406 fF of
extracted wiring in all. It passes DRC and LVS there (26 devices and 8 ports).

Bench
-----

``benches/cp.spice`` instantiates the bias cell and the pump as they meet at
the top level and holds ``vctrl`` with a voltage source, whose current is the
pump's output. The bias cell has a supply source of its own, so that the VDD
source carries the pump's current alone. The deck sweeps ``vctrl`` from 0.4 V
to 1.4 V in 50 mV steps three times: UP alone, DN alone and both idle. It then
runs one reference period (80 ns) at 0.4 V, 0.9 V and 1.4 V with UP and DN
pulsed together for 200 ps with 50 ps edges at 5 ns, starting from the
operating point with both idle. The pulsed runs use reltol = 1e-4 and a 20 ps
step ceiling. On the 60 µA pump at tt and 1.4 V the default reltol gave
−1.62 fC against −1.24 fC from a 1 ps run, and reltol = 1e-4 gave −1.30 fC,
within 5 %.

``benches/cp_post.py`` reads the files of the run and prints the figures
below. It fails, with a reason, on a missing or garbled file, on a sweep that
does not cover 0.4 V to 1.4 V, on a pump current under 1 µA or of the wrong
sign, and on a pulsed run that does not cover the whole period.

.. list-table:: Bench figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - updn_mismatch_pct
     - worst \|I_up − I_dn\| over their mean, 0.4 V to 1.4 V (row updn_mismatch,
       at most 3 %)
   * - icp_ua
     - mean of I_up and I_dn at 0.9 V
   * - buffer_offset_mv
     - worst \|V(idle) − V(vctrl)\| over the sweep, both idle
   * - cp_supply_ua
     - VDD current of the pump at 0.9 V, both idle
   * - idle_leak_pa
     - worst current into ``vctrl`` with both idle, leakage of the switches
   * - net_charge_4_fc, net_charge_9_fc, net_charge_14_fc
     - net charge into ``vctrl`` over the period at 0.4 V, 0.9 V and 1.4 V,
       positive into the filter
   * - net_charge_fc
     - the largest magnitude of the three
   * - net_charge_ps
     - net_charge_fc / icp_ua, in ps (our goal is at most 60 ps)

``tests/test_cp_post.py`` tests the script on made-up files and, after ``make
extract``, runs the bench on the extracted cells at tt and compares the charge
at the control with the largest charge with ngspice's own ``meas tran integ``
on a 5 ps step ceiling, within 10 %.

Results
-------

The figures below come from the full ``signoff run signoff/pll.toml`` at
commit f255b2d, which runs this bench on the extracted bias and pump cells at
the five corners of the specification (``build/signoff/pll/spec/cp``).

.. list-table:: Extracted pump with the bias cell, signoff run at f255b2d
   :header-rows: 1

   * - Corner
     - updn_mismatch_pct
     - icp_ua
     - net_charge_fc (0.4 / 0.9 / 1.4 V)
     - net_charge_ps
     - buffer_offset_mv
     - cp_supply_ua
   * - tt
     - 0.52
     - 71.3
     - −0.85 / −1.24 / −2.27
     - 31.9
     - 14.7
     - 178
   * - ss_cold
     - 0.45
     - 64.0
     - −1.06 / −1.26 / −2.24
     - 35.0
     - 17.2
     - 156
   * - ss_hot
     - 0.78
     - 63.5
     - −0.32 / −0.99 / −1.87
     - 29.5
     - 12.4
     - 165
   * - ff_cold
     - 0.72
     - 79.9
     - −1.02 / −1.41 / −2.55
     - 31.9
     - 19.4
     - 196
   * - ff_hot
     - 1.54
     - 78.7
     - 0.02 / −1.01 / −1.94
     - 24.6
     - 16.2
     - 205

Every corner meets the 3 % of the updn_mismatch row and the 60 ps of our
net_charge row, and the run lists both stretch rows as met. The worst
mismatch is 1.54 % at ff_hot, where the sweep files of the run put it at
0.4 V (78.8 µA UP against 77.6 µA DN), with 0.06 % at 0.9 V and 0.71 % at
1.4 V. At the other corners the worst point is at 1.4 V, with DN the stronger,
except at ss_hot, where it is 0.78 % at 0.4 V. I_cp at tt is 71.3 µA, 1 %
under the loop's 72.0 µA, and it moves from 63.5 µA to 79.9 µA over the
corners. The leakage into ``vctrl`` with both idle is 1.0 pA at tt and the cold
corners and 22 pA at the hot corners.

The net charge is negative at every corner and control voltage but one, so
the DN pulse delivers more charge than the UP pulse. At 72 µA it is −1.9 fC to
−2.5 fC at 1.4 V, and net_charge_ps is 24.6 ps to 35.0 ps, worst at ss_cold.
Note that this is well above the 6 ps of static phase error that the loop
takes from a 3 % current mismatch.

Every picosecond between a switch signal and its complement moves the net
charge by about 1.3 ps (L3 in ``doc/design_review.rst``), so the bench also
runs each pulse pair with ``upb`` and ``dnb`` 20 ps early and 20 ps late, on
both edges, and net_charge_fc and net_charge_ps are the worst over all nine
cases. In the full ``signoff run`` at b73e6ae the early complements give
−39.5 ps (ff_hot) to −60.1 ps (ss_cold, at 1.4 V), which misses the 60 ps of
the stretch row by 0.1 ps, and the late ones −17.2 ps to +16.9 ps. The table of
every corner is in ``doc/pfd.rst``, beside the PFD's own complement skew of at
most 6.6 ps. The figures above with exact complements are unchanged.

Known weaknesses
----------------

- The nfet mirrors run at about 0.2 V across them, at the edge of
  saturation, because of the 0.4 V of headroom at 0.4 V output. The UP feed
  keeps UP and DN equal, but I_cp depends on ``vcasn`` more than it would in
  full saturation.
- The systematic mismatch reaches 1.54 % at ff 125 °C and the random part is
  estimated at 1.13 % (1σ). The row is judged without mismatch samples, and
  a sample at a hot corner near either end of the range can pass 3 %.
- I_cp moves from 63.5 µA to 79.9 µA over the corners with the bias cell as
  drawn.
- The mirror pairs are not interdigitated. Every device stands in a slot of
  its own along its row, so a process gradient adds to their mismatch.
- The net charge at 1.4 V is −1.9 fC to −2.5 fC at every corner, more DN
  charge than UP. It was −1.0 fC to −1.5 fC for the 60 µA pump (signoff sim on
  the work tree at 7d18a35). We
  did not trace it to one device.
- The pulse pairs are 200 ps long, the reset pulse that the loop assumed
  when the bench was written. The PFD as drawn gives 251 ps to 362 ps
  (``doc/pfd.rst``).
- The buffer holds the idle node only for currents up to a few tens of µA, so
  it runs to a rail during long UP-only or DN-only stretches in acquisition.
- The pump's noise is not simulated here, and its flicker noise is not yet in
  the loop's estimate (``mach-skew:tool:pump_flicker``).
