Testbenches
===========

The energy and crowbar testbenches judge the output stages of the clock
drivers on the clock spine of Wisket architecture, section Clock-spine load
and benches. Both are command benches of ``signoff/wisket.toml``. ``signoff``
runs them on the extracted netlist of SCEBUF_X16 at each corner, and the
crowbar testbench also in 30 mismatch samples at each corner for the dead-time
row. The overlap testbench times the bridge of CRBUF_X16 and runs on its
schematic until the cell is drawn. The balance testbench is described in
Characterisation.

Crowbar testbench
-----------------

Design
~~~~~~

``benches/crowbar.py`` measures how much charge flows straight from VDD to
VSS through the output stage of a cell, and how long the stage's two devices
are both off between one edge and the next. It is the ``crowbar`` bench of
``signoff/wisket.toml``, a command bench with ``cell = "SCEBUF_X16"``, and it
gives the figures of the rows ``scebuf_crowbar`` and ``scebuf_dead_time`` of
the locked limits.

A stage is one PMOS and one NMOS, each named by its two channel nets. The
bench finds each device with ``wisket.probe`` in the extracted netlist that
``signoff`` passes in ``SIGNOFF_NETLIST``. A device is every finger of the
right kind whose channel nets are the named pair in either order, because
extraction writes about half of the fingers with drain and source exchanged.
The total width of the fingers must agree with the same device in the cell's
schematic within 1 %. The gate net is read from the gate terminals of the
fingers, and all fingers must share it. The bench never takes a gate net from
a label or a name, so a fault that rewires a gate is measured on the new gate.

A device conducts while its gate overdrive is positive. For an NMOS this is
the gate voltage less the lower of its two channel voltages, and for a PMOS
the higher channel voltage less the gate voltage, in each case less the
threshold of the device. Conduction is judged from node voltages only, since
a terminal current also carries displacement current while the gate is off.
Crossing times are interpolated linearly between samples.

The threshold is the constant-current threshold of the device at the corner
of the run, which is the gate voltage at which 100 nA times W/L flows with
0.1 V across the channel. A DC sweep of the gate in 1 mV steps, with the same header as the
transient runs, measures it on a copy of every finger of the device, so that
in a mismatch sample it is the threshold of the whole device rather than of
one finger.

The crowbar charge is the integral, over the time in which both devices
conduct, of the smaller of the two channel currents. Each channel current is
the sum over the fingers of the model's own ``ids``, read in ngspice as
``@n.xdut.FINGER.nsg13_lv_KIND[ids]``. This current carries no charging or
displacement current, and it has the same sign whichever terminal the netlist
writes first. The dead time is the least time from one device ceasing to
conduct to the other starting, over both edges. Where the two overlap it is
negative by the length of the overlap. The dead time of one edge is taken
on the half of the run that holds that edge, with the conduction intervals
cut at the start of the falling input ramp.

Each cell that the bench can measure is an entry of ``CELLS`` in the script,
with its figure prefix, its schematic, its stages and its drive. The drive
and the cell's ``min_capacitance`` in ``hdl/library.toml``, where it has one,
set the least load of its tables.

.. list-table::
   :header-rows: 1

   * - Cell
     - Figure prefix
     - Schematic
     - Stage ``out``
     - Drive
   * - CRBUF_X16
     - ``crbuf_x16``
     - ``build/cdl/CRBUF_X16.cdl``
     - PMOS on X and VDD, NMOS on X and VSS
     - 16
   * - SCEBUF_X16
     - ``scebuf_x16``
     - ``build/cdl/SCEBUF_X16.cdl``
     - PMOS on X and VDD, NMOS on X and VSS
     - 16
   * - CKBUF_X16
     - ``ckbuf_x16``
     - ``build/cdl/CKBUF_X16.cdl``
     - PMOS on X and VDD, NMOS on X and VSS
     - 16
   * - CKBUF_X8
     - ``ckbuf_x8``
     - ``build/cdl/CKBUF_X8.cdl``
     - PMOS on X and VDD, NMOS on X and VSS
     - 8
   * - sg13g2_buf_16
     - ``sg13g2_buf_16``
     - the kit's ``sg13g2_stdcell.cdl``
     - PMOS on X and VDD, NMOS on X and VSS
     - 16

A cell with more than one stage is measured in the same runs, one set of
figures for each stage. CRBUF_X16 has the stage ``a``, PP on node_a and VDD
with PN on node_a and VSS, whose dead time is printed as ``dead_a``, and the
stage ``b``, NP on node_b and VDD with NN on node_b and VSS, printed as
``dead_b``. The sign-off configuration does not run CRBUF_X16 through this
bench yet.

Operation
~~~~~~~~~

``signoff`` starts the bench once for each corner and mismatch sample, in the
project's root. The bench reads the models, seed, temperature and supply from
``SIGNOFF_HEADER``, the cell from ``SIGNOFF_NETLIST`` and the supply voltage
from ``SIGNOFF_VDD``, and it writes one folder for each ngspice run in
``SIGNOFF_DIR``. ``SIGNOFF_SEED`` is empty on the nominal run and holds the
seed on a mismatch sample. The option ``--cell NAME`` chooses the cell from
``CELLS``, and may be given once for each cell of the bench. Without it the
bench measures SCEBUF_X16.

For each cell the bench makes one DC run for the thresholds and one transient
run for each of four points. Input A is an ideal ramp from 0 V to VDD. It
rises at 0.1 ns, holds for 3 ns after the ramp, falls and holds again, so that
one run is one cycle of a rising and a falling edge.

.. list-table::
   :header-rows: 1

   * - Point
     - Load on X
     - Input ramp, 0 to 100 %
   * - ``spine_fast``
     - the clock spine of ``wisket.spine``
     - 50 ps
   * - ``spine_slow``
     - the clock spine of ``wisket.spine``
     - largest input transition of the tables over ``wisket.char.RAMP_SHARE``
   * - ``least_fast``
     - the least load of the cell's tables from ``wisket.char.drive_loads``,
       6.2 fF for a drive of 16 and 16.2 fF for CRBUF_X16
     - 50 ps
   * - ``least_slow``
     - the least load of the cell's tables from ``wisket.char.drive_loads``,
       6.2 fF for a drive of 16 and 16.2 fF for CRBUF_X16
     - largest input transition of the tables over ``wisket.char.RAMP_SHARE``

The loads and the slow ramp are read from ``wisket.char`` on every run, so the
bench follows any change of the Liberty grid. Each transient runs on one
thread with ngspice's own step control and saves only the node voltages and
finger currents that the bench reads. Output X must have settled within 1 % of
the rail before each edge and at the end of the run. A waveform is deleted
once it has been measured, and kept when a measurement fails.

On the nominal run of each corner the bench also measures the kit's
``sg13g2_buf_16`` through the same four points, from
``build/extracted/sg13g2_buf_16.spice`` with the kit's CDL as its schematic,
so that every sign-off report shows a conventional output stage beside the
cell. The mismatch samples leave it out.

The bench is run alone with ``signoff sim signoff/wisket.toml crowbar``.

Figures
~~~~~~~

The bench prints its figures as ``name = value`` lines, and no other line of
that form. PREFIX is the figure prefix of the cell, STAGE the name of the
stage and POINT the name of the point. The dead time of a stage is printed
under the name that its entry in ``CELLS`` gives, which is ``dead`` for the
stage ``out``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - ``PREFIX_STAGE_fc``
     - fC
     - largest crowbar charge per cycle over the four points
   * - ``PREFIX_dead_ps``
     - ps
     - least dead time over both edges and the four points, negative where
       the devices overlap
   * - ``PREFIX_dead_rise_ps``
     - ps
     - least dead time of the rising input edge over the four points, from
       the NMOS ceasing to conduct to the PMOS starting
   * - ``PREFIX_dead_fall_ps``
     - ps
     - least dead time of the falling input edge over the four points, from
       the PMOS ceasing to conduct to the NMOS starting
   * - ``PREFIX_STAGE_POINT_fc``
     - fC
     - crowbar charge per cycle at one point
   * - ``PREFIX_dead_POINT_ps``
     - ps
     - least dead time over both edges at one point
   * - ``sg13g2_buf_16_out_fc``, ``sg13g2_buf_16_dead_ps``, their edges and their points
     - fC, ps
     - the same figures for the kit's buffer, on the nominal run only

The bench also prints, for each device, the fingers found, their total width,
their gate net and the measured threshold, and at the end its run time.

Errors
~~~~~~

When a run or a measurement fails, the bench prints one line starting with
``benches.crowbar:`` on standard error, prints no figure and exits with
status 1, so that ``signoff`` fails the rows that read it.

.. list-table::
   :header-rows: 1

   * - Message
     - Cause
   * - ``SIGNOFF_NAME is not set`` or ``names no file``
     - the bench was started outside ``signoff`` or with a missing header or
       netlist
   * - ``CELL: the KIND on NET and NET: no such device``
     - no finger of that kind joins the two channel nets, in the schematic or
       in the extracted netlist
   * - ``N fingers of W um in all ... against W um in the schematic``
     - the extracted device differs from the schematic by more than 1 %
   * - ``its fingers have the gate nets ...``
     - the fingers of one device sit on more than one gate net
   * - ``FILE:LINE: ...``
     - a netlist line that the probe cannot read, or a subcircuit without
       ``.ends``
   * - ``ngspice failed in FOLDER``
     - ngspice stopped with an error; its log is ``ngspice.log`` in that
       folder
   * - ``no threshold``
     - the device does not reach 100 nA times W/L anywhere in the DC sweep
   * - ``X is ... V at ... ns, not settled``
     - the output did not reach the rail within the hold time
   * - ``never conducts``
     - a device of the stage did not conduct at all in a run

Overlap testbench
-----------------

Design
~~~~~~

``benches/overlap.py`` measures how the bridge of CRBUF_X16 is timed against
the devices that drive node A and X. It gives the figures of the rows
``bridge_overlap``, ``bridge_gap`` and ``bridge_n_overlap`` of the locked
limits. It is a command bench with ``cell = "CRBUF_X16"``. Until the cell has
a layout it stands in ``signoff/crbuf_schematic.toml``, which includes
``signoff/wisket.toml`` and adds CRBUF_X16 as a cell without a layout, so that
``signoff sim`` can run it on the schematic. In ``signoff/wisket.toml`` such
an entry would fail drc, lvs, pex, lef and original for the missing layout.

The bench finds four devices with ``wisket.probe``, by kind and the unordered
pair of their channel nets, and checks their widths against the schematic as
the crowbar testbench does. Each gate net is read from the gate terminals of
the fingers found.

.. list-table::
   :header-rows: 1

   * - Role
     - Kind
     - Channel nets
     - Gate net in the schematic
   * - bridge
     - PMOS
     - X and node_a
     - bridge_gate
   * - PP
     - PMOS
     - node_a and VDD
     - gate_pp
   * - PN
     - NMOS
     - node_a and VSS
     - gate_pn
   * - N
     - NMOS
     - X and VSS
     - node_b

Conduction is decided from gate overdrive against the constant-current
threshold of each device at the corner, measured by the DC sweep of the
crowbar testbench. The bench runs at the four points of the crowbar
testbench, with the least load of CRBUF_X16 from ``hdl/library.toml``. One
run is one cycle of a rising and a falling input edge.

The overlap with PP or PN is the time in the cycle in which the bridge
conducts together with either device, and the overlap with N likewise. The
gap is the least time from the end of one conducting interval to the start
of the other, over every pair of intervals of the bridge and PP and of the
bridge and PN. Where two intervals overlap, the gap is negative by the
overlap. A bridge that never conducts has overlaps of 0 ps and no gap.

The enable NAND of CRBUF_X16 has four inputs. Each stands for one device
event on the falling edge of X, which is the only edge on which the bridge
opens. The bench times each input by its crossing of half VDD on that edge.
The lead L of an input is the time from that crossing to the event of its
device. The on delay d_on is the time from a rising input to the bridge
starting to conduct, and the off delay d_off the time from a falling input to
the bridge ceasing to conduct. The bridge turns on after PN is off when
L < d_on for the PN side, and turns off before PP or N turns on when
L > d_off for that side (Wisket architecture, section Clock buffers of the
study).

.. list-table::
   :header-rows: 1

   * - Input net
     - Edge
     - Device event
     - Delay printed
   * - ``shape_pn``
     - rising
     - PN ceases to conduct
     - d_on
   * - ``tap_pp``
     - falling
     - PP starts to conduct
     - d_off
   * - ``tap_np``
     - falling
     - N starts to conduct
     - d_off
   * - ``sense``
     - falling
     - none
     - d_off

Normal operation
~~~~~~~~~~~~~~~~

``signoff`` starts the bench once for each corner and mismatch sample, with
the variables of the crowbar testbench::

    .venv/bin/python -m benches.overlap

On the schematic, before the layout exists, the rows are run with::

    signoff sim signoff/crbuf_schematic.toml overlap --schematic --samples 30

The bench makes one DC run for the thresholds and one transient run for each
point, each in its own folder of ``SIGNOFF_DIR``. It prints the devices found
and their thresholds, the worst point of each row and its corner, its
figures, and its run time. A waveform is deleted once it has been measured.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - ``bridge_overlap_ps``
     - ps
     - largest overlap of the bridge with PP or PN over the four points
   * - ``bridge_gap_ps``
     - ps
     - least gap over the four points, absent when the bridge never conducts
   * - ``bridge_n_overlap_ps``
     - ps
     - largest overlap of the bridge with N over the four points
   * - ``POINT_bridge_overlap_ps``, ``POINT_bridge_gap_ps``, ``POINT_bridge_n_overlap_ps``
     - ps
     - the same at one point
   * - ``POINT_bridge_n_gap_ps``
     - ps
     - least time between the bridge and N at one point
   * - ``POINT_bridge_on_ps``
     - ps
     - time for which the bridge conducts on the falling edge of X
   * - ``POINT_rising_window``
     -
     - 1 when the bridge conducts during the rising half of the cycle, else 0
   * - ``POINT_rising_overdrive_v``
     - V
     - largest overdrive of the bridge during the rising half of the cycle,
       negative while the bridge stays off
   * - ``POINT_x_shared_share``
     -
     - lowest X, as a share of VDD, from the falling input edge until N
       starts to conduct
   * - ``POINT_NET_lead_ps``, ``POINT_NET_on_ps``, ``POINT_NET_off_ps``
     - ps
     - L, d_on and d_off of the enable input NET

Only the first three figures are judged by rows.

Least load
~~~~~~~~~~

Until CRBUF_X16 has a Liberty, its least load is found on the schematic::

    .venv/bin/python -m benches.overlap --least-load

For each corner of ``signoff/wisket.toml`` it writes a nominal header and
searches for the lightest load at which ``x_shared_share`` stays above 0.8
with both the 50 ps and the slowest input ramp. The search halves the
interval from 1 fF to 400 fF on a log scale ten times and prints each load
that it tried. The larger result of the two corners is entered by hand as
``min_capacitance`` of CRBUF_X16 in ``hdl/library.toml``, where the crowbar
and overlap testbenches read it.

Errors
~~~~~~

The bench stops in the same way as the crowbar testbench, with one line
starting with ``benches.overlap:`` on standard error and exit status 1, for
the causes listed there. It also stops when PP, PN or N never conducts in a
run, when N does not start to conduct on the falling edge, and when an enable
input does not cross half VDD on that edge. The least load search also stops
when X falls below 80 % of VDD even at 400 fF.

Verification
~~~~~~~~~~~~

``tests/test_overlap.py`` reads synthetic waveforms with a known 10 ps
overlap of the bridge with PP, PN and N, in both orders, as 10 ps, and a
known 25 ps gap as 25 ps whichever edge comes first. It checks that the worst
point is taken over points given in either order, the lead and delays of a
rising and a falling input, the count of halvings of the least load search
and a share just above and just below 0.8. A missing bridge, a garbled width
and an ngspice failure each stop the bench with a message naming the cause.
Two tests run ngspice on the schematic. With the bridge gate tied to VDD the
bench reads 0 ps of overlap with PP, PN and N at every point and prints no
gap, as finding 1 of Design review asks. At the point ``spine_fast`` at the
typical corner, a deck of the test's own with ``.measure`` statements on the
same overdrive expressions gives the bench's gap and its time from the bridge
to N within 1 ps, and its lowest X after sharing within 1 mV. A further test
reads the largest overdrive of the bridge in the rising half of a synthetic
waveform.

Energy testbench
----------------

Design
~~~~~~

``benches/energy.py`` measures the energy per cycle of a clock buffer that
drives the stated clock spine, and the transition at the far end of that
spine. Each cell under test runs in its own ngspice run on its extracted
netlist. An ideal clock source drives the kit's driver cell, the driver drives
input A of the cell under test, and the output of the cell drives the near end
of the spine. One supply, VDD, feeds the driver and the cell under test. The
clock source is an ideal voltage source, so neither it nor any supply behind it
is counted.

The spine, the clock and the driver are defined once, in ``wisket/spine.py``.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Constant
     - Value
     - Meaning
   * - ``SECTIONS``
     - 10
     - RC sections in series from the near end to the far end
   * - ``SECTION_OHMS``
     - 7
     - resistance of one section, in ohms
   * - ``SECTION_FF``
     - 20
     - wire capacitance of one section, in fF
   * - ``CLOCK_PINS``
     - 64
     - flip-flop clock pins, spread evenly over the section ends
   * - ``CLOCK_PIN_FF``
     - 2.8
     - capacitance of one clock pin, in fF
   * - ``PERIOD_NS``
     - 25
     - clock period in ns (40 MHz)
   * - ``EDGE_NS``
     - 0.05
     - rise and fall time of the clock source in ns
   * - ``DRIVER``
     - sg13g2_buf_2
     - kit cell between the clock source and the cell under test

The spine thus has 70 ohm and 379.2 fF in all, and each section end carries a
tenth of the clock pins. ``total_ff()`` gives the total capacitance and
``subcircuit()`` writes the spine as a subcircuit with the ports near and far.

Each run lasts three clock periods. The clock starts to rise a quarter of the
way into each period and starts to fall three quarters of the way into it,
with a duty cycle of 50 %. The third period is measured. Its energy is the
charge that VDD gives over the whole period times VDD, and so includes both
edges, the crowbar current and the leakage of the driver and the cell under
test. Its transition is the time from 20 % to 80 % of VDD at the far end of
the spine, taken on the rising and on the falling edge, and the larger of the
two is printed.

ngspice keeps its own step control. The print step is a fiftieth of the run,
which leaves ngspice its default maximum step, and the run saves only the far
end voltage and the supply current. Each run uses one thread.

Normal operation
~~~~~~~~~~~~~~~~

``signoff`` runs the testbench as a command bench with ``cell =
"SCEBUF_X16"``, from the project's root, once for each corner and mismatch
sample::

    .venv/bin/python -m benches.energy

It reads the variables that ``signoff`` sets and the kit's location from
``PDK_ROOT``.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Variable
     - Use
   * - ``SIGNOFF_HEADER``
     - models, seed, options, temperature and ``vdd``, included at the top of each deck
   * - ``SIGNOFF_NETLIST``
     - extracted netlist of the bench's cell, SCEBUF_X16
   * - ``SIGNOFF_DIR``
     - folder that holds one run folder for each cell under test
   * - ``SIGNOFF_VDD``
     - supply voltage of the deck and of the measurement
   * - ``SIGNOFF_CORNER``
     - corner name, written in the title of each deck

The cells under test are a table in ``benches/energy.py``, with the cell's
name, the prefix of its figures and its netlist. A cell whose netlist is not
given yet prints nothing. The driver's netlist is
``build/extracted/sg13g2_buf_2.spice`` and that of the kit's sg13g2_buf_16 is
``build/extracted/sg13g2_buf_16.spice``. ``make models`` writes both with
``signoff extract``. Each cell is connected by the names of its ports A, VDD
and VSS, and its one other port is taken as the output.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Cell
     - Netlist
     - Figure prefix
   * - CKBUF_X16
     - not given yet
     - ``ckbuf_x16``
   * - SCEBUF_X16
     - ``$SIGNOFF_NETLIST``
     - ``scebuf_x16``
   * - CRBUF_X16
     - not given yet
     - ``crbuf_x16``
   * - sg13g2_buf_16
     - ``build/extracted/sg13g2_buf_16.spice``
     - ``sg13g2_buf_16``

Once every run has been measured, the testbench prints two figures for each
cell under test. ``signoff`` reads every line of the form ``name = value`` as
a figure, so the testbench prints no other line of that form.

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Figure
     - Unit
     - Meaning
   * - ``PREFIX_fj``
     - fJ
     - energy per cycle taken from VDD by the driver and the cell under test
   * - ``PREFIX_slew_ps``
     - ps
     - larger of the rising and falling 20 % to 80 % transitions at the far end of the spine

Each run folder, ``$SIGNOFF_DIR/CELL/``, holds the deck, the kit's
``.spiceinit`` and the ngspice log. The waveform file is deleted once it has
been measured, and kept when a measurement fails.

While designing, ``--cell NAME`` runs the cell NAME of ``$SIGNOFF_NETLIST`` in
place of SCEBUF_X16, with the figure prefix NAME in lower case, so that the
testbench can be tried on a cell that is already drawn. The sign-off
configuration does not use it. A cell named twice runs once.

Errors
~~~~~~

The testbench stops at the first error, prints no figure, writes one line that
starts with ``benches.energy:`` and names the cause to standard error, and
exits with status 1, which ``signoff`` takes as a failed run. It fails on any
of these conditions.

- A ``SIGNOFF_*`` variable is not set, or ``SIGNOFF_VDD`` is not a number
  above 0 V.
- The header, the run folder, the kit or a netlist is missing, or a netlist
  lacks the cell's subcircuit or its ``.ends``.
- The ports of a cell are not A, VDD, VSS and one output.
- ngspice exits with an error or prints a line that starts with ``error``.
- The waveform file is missing, lacks a vector or holds a value that is not a
  finite number.
- The far end is more than 1 % of VDD from its rail at the start of either
  clock edge or at the end of the measured cycle. This is how a missed or late
  edge is seen.
- The energy over the cycle is not positive.

Verification
~~~~~~~~~~~~

``tests/test_energy.py`` runs the same deck with an ideal capacitor of the
spine's total capacitance in place of the spine, switched by the kit's
sg13g2_buf_16 at the typical corner, and again with no load. The energy of the
first run must be within 5 % of C times VDD squared plus the energy of the
second, which catches a factor of 2 or a missed edge. The tests also run the
testbench end to end on sg13g2_buf_16, and check the choice of the larger
transition in both orders, each limit above just inside and just past it, and
the errors.
