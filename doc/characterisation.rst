Characterisation
================

Design
------

``wisket.char`` characterises each cell on the netlist that ``signoff
extract`` writes from its layout, ``build/extracted/CELL.spice``, with the
kit's ngspice models. This is the netlist on which ``signoff`` simulates the
cell again, so the Liberty and the sign-off runs see the same devices and
wiring capacitance. ``wisket.liberty`` writes one Liberty file for each
corner from the results, and ``wisket.verilog`` writes a Verilog model of
each cell from the typical Liberty.

The corners, their supply and temperature, and the simulator options are read
from the sign-off configuration, ``signoff/wisket.toml`` and the locked limits
that it includes, so that the characteriser and ``signoff`` simulate with the
same settings.

.. list-table::
   :header-rows: 1
   :widths: 22 14 10 14 40

   * - Corner
     - Models
     - VDD
     - Temperature
     - Liberty file
   * - typ_1p20V_25C
     - mos_tt
     - 1.20 V
     - 25 C
     - ``build/lib/wisket_typ_1p20V_25C.lib``
   * - slow_1p08V_125C
     - mos_ss
     - 1.08 V
     - 125 C
     - ``build/lib/wisket_slow_1p08V_125C.lib``

The function and drive of each cell are in ``hdl/library.toml``. The
characteriser handles cells with one input A and one output, which is every
cell of the specification.

Table grid
----------

Every table is 8 by 9, indexed by input transition and output load. The
input transitions are the seven of the kit's ``sg13g2_stdcell`` Liberty,
from 0.0186 ns to 2.5074 ns, and 0.0424 ns, the geometric midpoint of the
kit's first step.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Index
     - Input transitions (ns)
   * - The kit's
     - 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074
   * - Wisket's
     - 0.0186, 0.0424, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074

The kit's first step spans a factor of 5.2 and its others 1.8 to 2.0. The
delay of a fast cell bends within the first step, where the input ramp passes
from shorter to longer than the cell's own delay, so a straight line between
the ends of so long a step reads its middle short. The added point splits
the step into two steps of 2.3.

The load index has 9 points in equal geometric steps
up to the kit's largest load of a drive 1 cell, 0.3 pF, times the drive. It
starts at 1 fF, or at the cell's ``min_capacitance`` where
``hdl/library.toml`` gives one, unless steps of 2.3 cannot reach the
largest load from there in 8 steps. The index then starts at the largest
load divided by 2.3 to the eighth power, rounded up to two digits.

.. list-table::
   :header-rows: 1
   :widths: 25 20 20 20

   * - Cell
     - Least load
     - Largest load
     - Step
   * - CKINV_X6
     - 2.3 fF
     - 1.8 pF
     - 2.300
   * - CKBUF_X8
     - 3.1 fF
     - 2.4 pF
     - 2.297
   * - SCEBUF_X16
     - 6.2 fF
     - 4.8 pF
     - 2.297

Delay does not grow linearly with the load, so a timing tool that reads the
tables by bilinear interpolation is optimistic between two loads. The
project's earlier grid, the kit's scaled by the drive, whose first step ran
from 1 fF to 140 fF for CKINV_X6, read that cell about 20 % short at 20 fF,
as the issue "Liberty load index that timing tools can interpolate, and a
parallel make", section What was measured, gives. At the largest input
transition delay grows about as the square root of the load, and the error
at the midpoint of a step grows with the step. The specification allows steps
of up to 2.5. In a trial run on 2026-12-20 of the tree of commit fa036b8 with
a step of 2.5 in place of 2.3, which gave steps of 2.49 from 1.2 fF to
1.8 pF, the interpolation check below read CKINV_X6 3.03 % short in delay at
the typical corner, past its 3 % limit, so the characteriser takes steps of
2.3. Nine points at that step span a ratio
of at most 783, less than 1 fF to the largest load of any cell of drive 3 or
more, which is why those cells start above 1 fF. A timing tool extends the
first step of the table to lighter loads. The grid is defined in
``wisket/char.py``.

Runs
----

Each table point is one ngspice run of the cell with the load on its output
and a straight ramp at A. The ramp rises, holds and falls, so that one run
gives both edges of the arc. The full ramp lasts the input transition divided
by 0.6, because a straight ramp spends 60 % of its time between the 20 % and
80 % thresholds. After each edge the input holds for twice the ramp, 1 ns, and
up to 10 ns more in proportion to the load. The output must then be within
1 % of VDD of its rail, or the run fails. Two operating-point runs, one with A
low and one with A high, give the leakage. A cell at a corner thus takes 74
runs.

Each run has its own folder under ``build/char/runs/CORNER/CELL/``, with its
deck, the kit's ``.spiceinit`` and the ngspice log. The waveform file is
deleted once it has been measured, and kept where a measurement failed. Runs
are spread over a fixed count of workers, ``--jobs``, which ``make`` sets to
the number of cores. Each ngspice run uses one thread. The results of each
cell and corner are written to ``build/char/CORNER/CELL.json``.

ngspice keeps its own step control, with a print step of a tenth of the
ramp. The options of the ``[spice]`` table of the sign-off configuration,
``reltol=1e-5 chgtol=1e-18``, make its truncation-error control act at the
charge of a 1 fF load, which is below the default charge tolerance of
1e-14 C. In trial runs with ``reltol=1e-4`` alone, ngspice stepped 210 ps at
a time through an edge of CKINV_X6 into 1 fF. With the default options and a
print step of 160 ps, the fall delay of CKINV_X6 into 60 fF read 11 % short of
a run with a largest step of 1 ps. With the options above, twelve points of
CKINV_X6 across the grid came within 0.7 % of runs with a largest step of
0.2 ps.

Measurements
------------

Delays are taken between the 50 % crossings of the input and the output, and
transitions between the 20 % and 80 % crossings of the output, as in the
kit's Liberty files. Where the output crosses a level more than once during an
edge, the last crossing counts.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Liberty entry
     - Measurement
   * - ``cell_rise``, ``cell_fall``
     - Delay of the rising and falling output.
   * - ``rise_transition``, ``fall_transition``
     - 20 % to 80 % time of the rising and falling output.
   * - ``rise_power``, ``fall_power``
     - Energy drawn from VDD over the edge, less VDD times the charge that
       the load takes and less the leakage of the state after the edge, in
       pJ.
   * - ``rise_capacitance``, ``fall_capacitance``
     - Charge that the input source delivers over the rising or falling
       edge, divided by VDD. The value is the mean over the grid, and the
       range holds the least and the greatest.
   * - ``leakage_power``
     - VDD times the current from VDD at the operating point with A low and
       with A high, in pW. ``cell_leakage_power`` is the mean of the two.

The energy of a falling output of CKINV_X6 is negative at fast input edges.
The rising input pushes charge through the gate capacitance of the PMOS
fingers into VDD, and the same charge is drawn from VDD on the next rising
output, so only the sum of both edges is a cost.

Liberty
-------

Each library has the units of the kit's Liberty files (ns, pF, pJ and pW),
50 % delay thresholds, 20 % and 80 % transition thresholds and the operating
conditions of its corner. Each cell has its area, which is that of its
placement boundary, leakage for each input state, and one output pin with
its function, ``max_capacitance`` at the largest load, ``min_capacitance``
where the cell has one, the timing arc from A and its internal power. The
templates of the delay and energy tables hold the load index of a drive 1
cell, from 1 fF to 0.3 pF, and every table gives its own loads. The input pin has its capacitance and a
``max_transition`` of 2.5074 ns.

Verilog
-------

Each model is a Verilog primitive (``not`` or ``buf``) with a ``specify``
path from A to the output. The rise and fall delays are the ``cell_rise`` and
``cell_fall`` entries of the typical Liberty at the third input transition,
0.0966 ns, and the sixth load of the cell's index, 148 fF for CKINV_X6,
198 fF for CKBUF_X8 and 396 fF for SCEBUF_X16.

Interpolation check
-------------------

``signoff`` simulates the tables again only at their own points, so
``wisket.interpolation`` checks them between the points, where a timing tool
reads them. For every cell and corner it runs the characteriser's stimulus
at the points below, 30 ngspice runs a cell and corner. Every midpoint is
geometric.

.. list-table::
   :header-rows: 1
   :widths: 18 28 30 8 16

   * - Points
     - Input transitions
     - Loads
     - Runs
     - Limit
   * - Between loads
     - 0.3294 ns, the middle of the index, and 2.5074 ns, the largest
     - The midpoint of each of the 8 load steps
     - 16
     - 3 % in delay, 5 % in transition
   * - Between input transitions
     - The midpoint of each of the 7 steps of the index, from 0.0281 ns to
       1.780 ns
     - The midpoints of the first load step and of the fifth, 3.49 fF and
       97.6 fF for CKINV_X6
     - 14
     - 5 % or 2 ps, whichever is larger, in delay and in transition

The points between input transitions also lie between two loads, at the
centres of table cells, where a bilinear look-up errs along both indices at
once. Each delay and transition of a run is compared with the Liberty read
back through the range-checked bilinear look-up of ``wisket.liberty``. The
error is the table value less the ngspice value, and it is given as a share
of the ngspice value and in picoseconds. ``make interpolation`` prints, for
each cell and corner and for each kind of point, the worst delay and
transition error with its point, which is the error that takes the largest
part of its limit. It writes every error to
``build/interpolation/errors.json`` and fails where an error exceeds its
limit. ``make test`` runs it before pytest.

The limits between loads are those of Wisket architecture, section
Characterisation. Between input transitions the check holds the
specification's 5 % or 2 ps. The same section of the architecture gives 3 %
in delay for those points as well. The tables do not meet that figure, since
CKINV_X6 reads up to 4.12 % short in delay there, as the table below gives.

The worst errors below come from ``make interpolation`` in the ``.ci/run``
on a clean clone of commit f066e5a. The worst delay errors between loads of
CKINV_X6 lie at the largest input transition between 340 fF and 783 fF, where
delay grows more slowly than the load.

.. list-table:: Between loads
   :header-rows: 1
   :widths: 20 22 18 20 20

   * - Cell
     - Corner
     - Worst delay error
     - Worst transition error
     - Point of the worst delay
   * - CKINV_X6
     - typ_1p20V_25C
     - -2.49 %
     - -2.03 %
     - cell_rise, 2.5074 ns, 516 fF
   * - CKINV_X6
     - slow_1p08V_125C
     - -2.44 %
     - +2.67 %
     - cell_rise, 2.5074 ns, 516 fF
   * - CKBUF_X8
     - typ_1p20V_25C
     - -0.58 %
     - +2.17 %
     - cell_rise, 2.5074 ns, 131 fF
   * - CKBUF_X8
     - slow_1p08V_125C
     - -0.52 %
     - +1.87 %
     - cell_rise, 2.5074 ns, 131 fF
   * - SCEBUF_X16
     - typ_1p20V_25C
     - -0.12 %
     - +0.54 %
     - cell_fall, 0.3294 ns, 261 fF
   * - SCEBUF_X16
     - slow_1p08V_125C
     - -0.13 %
     - +0.54 %
     - cell_fall, 0.3294 ns, 114 fF

.. list-table:: Between input transitions
   :header-rows: 1
   :widths: 20 22 18 20 20

   * - Cell
     - Corner
     - Worst delay error
     - Worst transition error
     - Point of the worst delay
   * - CKINV_X6
     - typ_1p20V_25C
     - -3.86 %, -13.8 ps
     - -3.14 %, -7.4 ps
     - cell_rise, 1.780 ns, 97.6 fF
   * - CKINV_X6
     - slow_1p08V_125C
     - -4.12 %, -21.1 ps
     - -3.14 %, -13.8 ps
     - cell_rise, 1.780 ns, 97.6 fF
   * - CKBUF_X8
     - typ_1p20V_25C
     - -2.01 %, -8.3 ps
     - +1.44 %, +1.2 ps
     - cell_fall, 1.780 ns, 131 fF
   * - CKBUF_X8
     - slow_1p08V_125C
     - -1.97 %, -11.6 ps
     - +1.68 %, +2.3 ps
     - cell_fall, 1.780 ns, 131 fF
   * - SCEBUF_X16
     - typ_1p20V_25C
     - -0.95 %, -3.6 ps
     - +0.44 %, +0.3 ps
     - cell_fall, 0.4594 ns, 9.40 fF
   * - SCEBUF_X16
     - slow_1p08V_125C
     - -1.08 %, -7.2 ps
     - +0.40 %, +0.5 ps
     - cell_rise, 0.8996 ns, 9.40 fF

The output stage of a buffer is driven by its inner stage, whose edge
changes little with the input transition, which is the likely reason that
the buffers err less than the inverter at the largest input transition.

Balance testbench
-----------------

``benches/balance.sp`` drives CKINV_X6 and CKBUF_X8 with a straight ramp of
100 ps, 20 % to 80 %, into a load of n times 10 fF, that is 60 fF and 80 fF.
It prints the rise delay, the fall delay and their difference as
``balance.CELL_dcd_ps``, which the balance rows of the specification judge.
``signoff`` runs it at both corners on the extracted netlists.

Checks
------

The tests in ``tests/`` check the measurements as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Test
     - What it compares
   * - ``test_char.py``
     - An ideal switched RC stage, pulled up through 1 kOhm and down through
       2 kOhm, run through the characteriser with ngspice. Delays must be RC
       ln 2 and transitions RC ln 4 within 1 %, the energy beyond the load
       must be under 0.1 % of CV², the input capacitance 5 fF and the leakage
       VDD² over 1 TOhm. Missing or garbled netlists, models and ngspice
       results must fail. The load index of drive 1 and of drive 16 and one
       that starts at a ``min_capacitance``, and library entries whose
       ``min_capacitance`` is not a load below the largest, which must fail.
   * - ``test_measure.py``
     - Crossings, delays and transitions of exponential edges against RC ln 2
       and RC ln 4, glitches in both orders, windows and integrals, and
       garbled waveform files.
   * - ``test_liberty.py``
     - A written library read back, ``min_capacitance`` where a cell has
       one, templates of 9 loads, the capacitance range with the larger
       edge either way, table look-up just past each end of both indices,
       garbled Liberty text, and the Verilog delays of the built views
       against their table entries. A library without the input transition
       of 0.0966 ns must fail to give a Verilog model.
   * - ``test_interpolation.py``
     - The points of a small table and of the library's grid. The check's
       limits with a delay and a transition error just past 3 % and 5 % of
       either sign between loads, and just past 5 % at 100 ps and 2 ps at
       20 ps between input transitions. The worse of two unequal errors in
       both orders, between input transitions one with the larger share and
       the other with the larger part of its limit. A missing, negative or
       not-a-number result, a group of points with no errors, a point off
       the table and a missing or garbled Liberty, which must fail. The
       check on CKINV_X6 at both corners against the Liberty of commit
       30f9283 in ``tests/cases/kit_grid/``, characterised on the kit's
       index alone, which must fail between input transitions within the
       kit's first step and pass between loads. The switched RC stage
       characterised and checked at its 30 points, where the table and
       ngspice must both give RC ln 2 and RC ln 4 within 1 % between the two
       largest loads. OpenSTA reads the built typical
       Liberty through ``report_dcalc`` at the point of the worst delay
       error of CKINV_X6, and its delays and transitions must agree with the
       project's look-up within 0.5 %.
   * - ``test_balance.py``
     - The balance testbench at the typical corner against the characteriser
       run at the same point, 100 ps and n times 10 fF, for each edge within
       2 % or 1 ps, and the printed difference against the rise and fall of
       the same run. The inverter's rise is the slower edge and the buffer's
       fall, so the difference is taken in both orders.

The balance testbench is compared with the characteriser at its own point,
which is not a point of the load index.

``signoff`` simulates every table again at one grid point and at each sharp
bend (check ``arcs``), and the pin capacitance, leakage and energy within a
factor of 1.35. The planted fault ``liberty_edges_swapped`` writes the
falling tables under the rising names and must fail ``arcs``.

Run time
--------

In the ``.ci/run`` on a clean clone of commit f066e5a, on 2026-12-21 on a
machine of 8 cores, the characteriser made 444 ngspice runs for the three
cells at both corners in 77.9 s on 8 workers, and the interpolation check
made its 180 runs in 26.6 s. On the same machine and tree, held to two cores
with ``taskset`` and run with 2 workers, the characteriser took 247.9 s, or
1.12 worker-seconds a run and 82.6 worker-seconds a cell and corner, and the
check 105.5 s, or 1.17 worker-seconds a run. At these rates the ten cells of
the specification at both corners, 1,480 runs of the characteriser and 600 of
the check, would take about 20 minutes on 2 cores, over the 16 minutes that
Wisket architecture, section Budgets, allows them. The runs of each cell were
not timed apart, so the estimate takes the mean of these three cells.
