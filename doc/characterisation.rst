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

Every table is 7 by 7, indexed by input transition and output load on the
grid of the kit's ``sg13g2_stdcell`` Liberty. The input transitions are those
of the kit, from 0.0186 ns to 2.5074 ns. The loads are the kit's X1 loads
times the drive of the cell, except the first, which stays at 0.001 pF, as in
the kit's larger cells. CKINV_X6 is indexed from 0.001 pF to 1.8 pF,
CKBUF_X8 from 0.001 pF to 2.4 pF and SCEBUF_X16 from 0.001 pF to 4.8 pF. The grid is defined in ``wisket/char.py``.

Runs
----

Each table point is one ngspice run of the cell with the load on its output
and a straight ramp at A. The ramp rises, holds and falls, so that one run
gives both edges of the arc. The full ramp lasts the input transition divided
by 0.6, because a straight ramp spends 60 % of its time between the 20 % and
80 % thresholds. After each edge the input holds for twice the ramp, 1 ns, and
up to 10 ns more in proportion to the load. The output must then be within
1 % of VDD of its rail, or the run fails. Two operating-point runs, one with A
low and one with A high, give the leakage. A cell at a corner thus takes 51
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
its function, ``max_capacitance`` at the largest load, the timing arc from A
and its internal power. The input pin has its capacitance and a
``max_transition`` of 2.5074 ns.

Verilog
-------

Each model is a Verilog primitive (``not`` or ``buf``) with a ``specify``
path from A to the output. The rise and fall delays are the ``cell_rise`` and
``cell_fall`` entries of the typical Liberty at the second input transition,
0.0966 ns, and the second load of the cell, 0.0234 pF times the drive.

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
       results must fail.
   * - ``test_measure.py``
     - Crossings, delays and transitions of exponential edges against RC ln 2
       and RC ln 4, glitches in both orders, windows and integrals, and
       garbled waveform files.
   * - ``test_liberty.py``
     - A written library read back, the capacitance range with the larger
       edge either way, table look-up just past each end of both indices,
       garbled Liberty text, and the Verilog delays of the built views
       against their table entries.
   * - ``test_balance.py``
     - The balance testbench at the typical corner against the characteriser
       run at the same point, 100 ps and n times 10 fF, for each edge within
       2 % or 1 ps, and the printed difference against the rise and fall of
       the same run. The inverter's rise is the slower edge and the buffer's
       fall, so the difference is taken in both orders.

The balance testbench is compared with the characteriser at its own point
and not with the Liberty, because the Liberty's bilinear interpolation
between the loads of 0.001 pF and 0.1404 pF reads the delays of CKINV_X6 at
60 fF about 19 % short of the simulation. The delay does not grow linearly
with the load over that first interval of the grid.

``signoff`` simulates every table again at one grid point and at each sharp
bend (check ``arcs``), and the pin capacitance, leakage and energy within a
factor of 1.35. The planted fault ``liberty_edges_swapped`` writes the
falling tables under the rising names and must fail ``arcs``.

Run time
--------

In ``make test`` on 2026-12-19, on a machine of 8 cores, the characteriser
made 204 ngspice runs for both cells at both corners in 12.3 s on 8 workers,
or 0.48 worker-seconds a run and 24.5 worker-seconds a cell and corner. A
separate run of ``wisket.char --jobs 2`` on the same machine took 52.1 s for
the same 204 runs and wrote the same results, byte for byte. At 0.51
worker-seconds a run, the ten cells of the specification at both corners,
about 1,020 runs, would take about 4.5 minutes on 2 cores against the 12
minutes of the budget. The X16 cells have more devices and will take longer a
run than these two, which has not been measured yet.
