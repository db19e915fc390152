CRBUF_X16
=========

Design
------

CRBUF_X16 is a non-inverting clock buffer of drive 16 that recycles the
charge of its output X into node A, the gate of its output PMOS, on every
falling edge. It follows A Low Power Charge-Recycling CMOS Clock Buffer,
section 2, re-sized for 1.2 V sg13_lv devices, with the changes of Wisket
architecture, section Clock buffers of the study. Its schematic is
``hdl/CRBUF_X16.py``, which has 47 devices. The layout tool draws it at
65 sites, as section Layout describes. It has a layout and a LEF, and its
Liberty and Verilog are not built yet.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - X
     - output
     - X = A
   * - A
     - input
     - clock in
   * - VDD
     - supply
     -
   * - VSS
     - supply
     -

The output stage has six devices and the bridge. Every device is 0.13 um
long unless the table of the chains gives another length.

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - Channel nets
     - Gate net
     - Width (um)
   * - P
     - PMOS
     - X and VDD
     - node_a
     - 14.40
   * - N
     - NMOS
     - X and VSS
     - node_b
     - 9.44
   * - PP
     - PMOS
     - node_a and VDD
     - gate_pp
     - 1.5
   * - PN
     - NMOS
     - node_a and VSS
     - gate_pn
     - 1.2
   * - NP
     - PMOS
     - node_b and VDD
     - gate_np
     - 1.0
   * - NN
     - NMOS
     - node_b and VSS
     - gate_nn
     - 1.0
   * - bridge
     - PMOS
     - X and node_a
     - bridge_gate
     - 3.0

An input buffer of two inverters drives the four chains from one sharp edge,
``input_buffered``. Each chain starts with a shaper, an inverter with one
weak long device. The PP and NP chains rise fast and fall slow, and the PN
and NN chains rise slow and fall fast, so that in each pair of devices on
X, node A and node B the PMOS stops conducting before the NMOS starts, and
the reverse.

.. list-table::
   :header-rows: 1

   * - Chain
     - Stages, with PMOS and NMOS width in um
     - Nets
   * - PP
     - shaper 0.15 by 0.85 long and 0.6, tap 0.3 and 0.3, delay 0.15 by 0.2
       long and 0.6, driver 0.8 and 0.15
     - shape_pp, tap_pp, delay_pp, gate_pp
   * - NP
     - shaper 0.15 by 0.85 long and 0.6, tap 0.3 and 0.3, delay 0.3 and 0.6,
       driver 1.0 and 0.3
     - shape_np, tap_np, delay_np, gate_np
   * - PN
     - shaper 0.3 and 0.15 by 0.7 long, driver 0.4 and 1.0
     - shape_pn, gate_pn
   * - NN
     - shaper 0.3 and 0.15 by 1.2 long, driver 0.3 and 0.4
     - shape_nn, gate_nn
   * - input
     - inverter 0.6 and 0.4, inverter 1.0 and 0.6
     - input_inverted, input_buffered

The enable NAND drives the bridge gate. Its inputs are in the table below.
Its four NMOS of 0.74 um are in series, with ``shape_pn`` at the foot, so it
turns the bridge on slowly. Its PMOS on ``tap_pp`` and ``tap_np`` are 1.12 um
and those on ``sense`` and ``shape_pn`` are 0.3 um, so the PP and N sides
turn the bridge off fast. Each of its devices fits one finger of its strip. The X sense is two minimum inverters of 0.15 um,
from X to ``sense_inverted`` and ``sense``.

.. list-table::
   :header-rows: 1

   * - Input
     - High while
     - Stands for
   * - ``shape_pn``
     - PN is off, from one stage ahead of its gate
     - PN ceasing to conduct
   * - ``tap_pp``
     - PP is off, from two stages ahead of its gate
     - PP starting to conduct
   * - ``tap_np``
     - NP is off, from two stages ahead of its gate
     - N starting to conduct
   * - ``sense``
     - X is high
     - X about to fall

Normal operation
----------------

The cell is specified for an input A that stays high and low for at least
3 ns each after its edge, as the overlap testbench drives it. The 40 MHz
clock of the energy testbench meets this.

While A is high, X is high, node A is low and node B is low. When A falls,
the PN and NN chains fall first. PN turns off and node A floats low, with P
still on, and NN turns off. When ``shape_pn`` has risen, the NAND pulls the
bridge gate down through its stack and the bridge shares the charge of X
with node A, which rises and turns P off. The PP and NP chains fall later.
Their taps close the bridge, and two stages later PP pulls node A to VDD and
NP raises node B, so that N turns on and pulls X down. The sense falls after
X and keeps the bridge off until the next falling edge.

When A rises, the PP and NP chains rise first and turn PP and NP off. NN then
pulls node B down and turns N off, and PN pulls node A down and turns P on,
so X rises. The bridge stays off, since ``sense`` is low until X has risen
and ``shape_pn`` is low by then.

A shorter low phase fails. If A rises again before ``tap_pp`` and
``tap_np`` have fallen, both stay high, and ``sense`` stays high because X
has not fallen. ``shape_pn`` is then the only NAND input left to close the
bridge. It falls through the weak pull-down of the PN shaper, and PN can turn
on while the bridge still conducts. Current then flows from VDD through P, X,
the bridge and PN, and X can dip below 80 % of VDD at the least load.

The timing of each enable input and the gap that it leaves are given in
Design review, findings 4, T1 and T2, with the runs that measured them. The
energy of the cell and the choice of the sense are in Bridge window study.

Least load
----------

Charge sharing pulls X down by a share of the swing that grows as the load
falls. The least load of CRBUF_X16 is the lightest at which X stays above
80 % of VDD after sharing, at both corners and with both ramps of the
overlap testbench. ``benches.overlap --least-load`` finds 16.1 fF on the
schematic, and ``hdl/library.toml`` gives 16.2 fF as its ``min_capacitance``.
The least load holds only for the input of section Normal operation.

Changes to the starting sizing
------------------------------

The architecture's starting sizing failed T1 and T2 in Design review. The
cell changes it as below. The reasons come from trial runs of the overlap
and crowbar testbenches on earlier sizings, which are not kept.

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
   * - PP and N side taps one stage after their shapers, two stages ahead of
       the gates, in place of a tap inverter beside the driver
     - With the tap and the driver both switching on the slow edge of the
       shaper, the lead of the PP side was 1 ps nominal with a sigma of
       23 ps at the typical corner, and the gap was negative.
   * - Input buffer of two inverters before the shapers
     - With each shaper reading A, the sigma of the gap at the largest input
       transition was twice that at the 50 ps ramp. With the buffer the two
       ramps read within 2 ps of each other.
   * - NAND of four inputs, with ``tap_np``
     - The N side of T2.
   * - PP of 1.5 um in place of 0.5 um
     - With 0.5 um, node A was still near 0.65 V when the bridge closed at
       the least load with the slowest ramp, P conducted again with N, and
       the output crowbar charge was 5.9 fC.
   * - NN of 1.0 um and a slower NN shaper
     - NN turned on 90 ps before NP turned off on the rising edge, for
       3.9 fC of crowbar charge in the stage of node B.
   * - Bridge of 3 um in place of 2 um, and NAND stack of 0.8 um in place of
       0.3 um
     - In a trial with a shorter window, the bridge gate fell only to 0.4 V
       and node A reached 0.2 V before the taps closed the bridge, so P was
       still on when N turned on. A wider bridge and a stronger stack charge
       node A sooner after the bridge opens.
   * - NAND stack of 0.74 um and PMOS on ``tap_pp`` and ``tap_np`` of
       1.12 um, in place of 0.8 um and 1.2 um
     - With two fingers each, every input of the NAND stood twice in its gate
       order and crossed the NAND's own columns, and the placement search
       found no order without passing nets over the tracks. With one finger
       each, the NAND takes four gate columns. The overlap run on the
       schematic reads a nominal gap of 63.9 ps (typical) and 114.2 ps (slow)
       at its worst point against 61.6 ps and 110.1 ps before.

Layout
------

The layout tool draws CRBUF_X16 from ``hdl/CRBUF_X16.py`` at 65 sites,
3.78 um by 31.2 um, or 117.94 um2 inside its placement boundary. The stick
step predicts 65 sites, all of them device columns and breaks, with no margin.
The area target of 62 sites (113.4 um2, 2.50 times sg13g2_buf_16) is a stretch
row and is missed by three sites. The P and N output devices are folded into
13 fingers each and paired in split columns, with the bridge beside them on
the strap of its gate.

The placement search of Row template, section Placement search, orders the
19 stages. From left to right they are the NN shaper, the input buffer, the NP
and PP shapers, the NN driver, the NP tap, the node B drivers NP and NN, the PN
shaper, the NP driver and delay, the PP tap and delay, the enable NAND, the
second sense inverter, the PN and PP drivers, the output stage with PP, PN and
the bridge, and the first sense inverter at the right edge. Netlist order
leaves 41 passing nets over the tracks, and the search none. The stick step
prints the enable net lengths below, 35.0 um in all against 101.3 um in the
netlist order.

.. list-table::
   :header-rows: 1

   * - Enable net
     - Length (um)
   * - ``bridge_gate``
     - 7.625
   * - ``sense``
     - 0.765
   * - ``tap_pp``
     - 2.455
   * - ``tap_np``
     - 7.765
   * - ``shape_pn``
     - 7.705
   * - ``gate_pp``
     - 1.275
   * - ``gate_pn``
     - 3.685
   * - ``gate_np``
     - 1.905
   * - ``gate_nn``
     - 1.815

Node A, node B, the bridge gate and the gates of PP, PN, NP and NN carry
Metal1 labels, as ``hdl/library.toml`` lists them. The cell passes drc, lvs,
pex, lef, abutment and original in the library sign-off. The fault
``bridge_gate_cell`` draws the layout with the bridge gate on ``sense`` and
leaves the schematic as it is, and lvs fails on it. The overlap, crowbar and
monotonic testbenches do not run on the extracted cell yet.
