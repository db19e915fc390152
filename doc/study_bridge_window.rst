Bridge window study
===================

Design
------

The bridge of CRBUF_X16 recycles charge only while X falls. The enable NAND
has a fourth input, ``sense``, which is X through two minimum inverters and
so holds the state of the last edge. It keeps the bridge off for the whole
rising half of the cycle by logic (Wisket architecture, section Clock
buffers of the study). Without it, only the timing of the chains and of the
NAND keeps the bridge off while X rises. This study measures what the sense
costs and whether a rising window opens without it.

It compares two netlists of the same cell on its schematic.

.. list-table::
   :header-rows: 1

   * - Variant
     - Netlist
   * - ``falling``
     - ``build/cdl/CRBUF_X16.cdl`` as committed, with the sense
   * - ``both``
     - the same netlist with the NAND's sense input tied to VDD and the two
       sense inverters removed, so that the bridge may open on both edges

The study is ``benches/bridge_window.py``. It writes the second netlist
itself from the first, so both always follow the committed cell.

Testbenches
-----------

Energy, far-end transition and delay come from the deck of the energy
testbench (Testbenches, section Energy testbench). The kit's sg13g2_buf_2
drives input A from a 40 MHz clock with 50 ps edges, and X drives the clock
spine at 0.5, 1 and 2 times its capacitance, as Table 1 of A Low Power
Charge-Recycling CMOS Clock Buffer compares three loads. The third cycle is
measured. The transition is the worse of the rising and falling 20 % to 80 %
transitions at the far end, and the delays run from A to the far end at
half VDD. The bridge gap is that of the overlap testbench, taken over the
third cycle from the node voltages of the same run. A rising window opens
when the bridge conducts in the rising half of the cycle.

The study also runs both variants through the four points of the overlap
testbench, whose ideal ramps include the largest input transition of the
tables, which the clock of the energy deck does not reach. There it records
the largest overdrive of the bridge in the rising half, which is negative
while the bridge stays off.

Each corner of the specification is run nominal, and the typical corner also
in 30 mismatch samples with the seeds 1 to 30. The headers are written as
``signoff`` writes them. The thresholds of each corner and sample come from
the DC sweep of the overlap testbench. The mismatch of the two variants is
not paired, since the second netlist has four devices fewer.

The run is::

    .venv/bin/python -m benches.bridge_window --jobs 6

Every figure of this page comes from that run on commit a57e87a, on a machine
of 8 cores. It made 484 ngspice runs in 227 s on 6 workers and wrote
``build/study/bridge_window/results.json``.

Results
-------

Nominal runs
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Variant
     - Corner
     - Spine
     - Energy (fJ)
     - Transition (ps)
     - Rise delay (ps)
     - Fall delay (ps)
     - Gap (ps)
     - Rising window
   * - falling
     - typical
     - 0.5x
     - 512.3
     - 83.5
     - 492.8
     - 745.2
     - 64.5
     - shut
   * - falling
     - typical
     - 1x
     - 783.6
     - 147.5
     - 540.2
     - 781.1
     - 64.4
     - shut
   * - falling
     - typical
     - 2x
     - 1328.2
     - 278.9
     - 633.3
     - 844.2
     - 64.4
     - shut
   * - falling
     - slow
     - 0.5x
     - 411.1
     - 129.2
     - 818.0
     - 1269.7
     - 116.7
     - shut
   * - falling
     - slow
     - 1x
     - 630.9
     - 227.6
     - 891.8
     - 1324.5
     - 116.7
     - shut
   * - falling
     - slow
     - 2x
     - 1072.0
     - 429.8
     - 1037.1
     - 1421.8
     - 116.6
     - shut
   * - both
     - typical
     - 0.5x
     - 508.3
     - 83.4
     - 498.6
     - 745.1
     - 61.2
     - shut
   * - both
     - typical
     - 1x
     - 779.6
     - 147.4
     - 546.0
     - 781.1
     - 61.2
     - shut
   * - both
     - typical
     - 2x
     - 1324.1
     - 279.0
     - 639.1
     - 844.2
     - 61.2
     - shut
   * - both
     - slow
     - 0.5x
     - 408.0
     - 129.1
     - 829.1
     - 1269.8
     - 111.1
     - shut
   * - both
     - slow
     - 1x
     - 627.8
     - 227.5
     - 902.9
     - 1324.6
     - 111.1
     - shut
   * - both
     - slow
     - 2x
     - 1068.9
     - 429.9
     - 1048.2
     - 1421.9
     - 111.0
     - shut

Mismatch at the typical corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each entry is the mean of 30 samples, with the sample sigma in brackets. The
gap is the least of the 30. No sample opened a rising window.

.. list-table::
   :header-rows: 1

   * - Variant
     - Spine
     - Energy (fJ)
     - Transition (ps)
     - Rise delay (ps)
     - Fall delay (ps)
     - Least gap (ps)
   * - falling
     - 0.5x
     - 512.3 (0.6)
     - 83.7 (1.6)
     - 494.3 (8.8)
     - 748.5 (14.0)
     - 61.2
   * - falling
     - 1x
     - 783.6 (0.6)
     - 147.9 (3.0)
     - 541.9 (9.3)
     - 784.6 (14.0)
     - 61.2
   * - falling
     - 2x
     - 1328.2 (0.6)
     - 279.8 (5.9)
     - 635.2 (10.5)
     - 847.8 (14.0)
     - 61.1
   * - both
     - 0.5x
     - 508.4 (0.7)
     - 83.4 (1.6)
     - 500.4 (8.5)
     - 749.1 (14.3)
     - 55.9
   * - both
     - 1x
     - 779.6 (0.7)
     - 147.3 (3.1)
     - 547.8 (8.8)
     - 785.1 (14.4)
     - 55.8
   * - both
     - 2x
     - 1324.2 (0.7)
     - 278.7 (6.0)
     - 640.8 (9.7)
     - 848.1 (14.4)
     - 55.8

Points of the overlap testbench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each entry is the worst over the four points. No run of either variant
opened a rising window.

.. list-table::
   :header-rows: 1

   * - Variant
     - Runs
     - Least gap (ps)
     - Largest bridge overdrive in the rising half (V)
   * - falling
     - nominal, typical
     - 61.6
     - -0.343
   * - falling
     - nominal, slow
     - 110.1
     - -0.340
   * - falling
     - 30 samples, typical
     - 53.7
     - -0.325
   * - both
     - nominal, typical
     - 58.7
     - -0.318
   * - both
     - nominal, slow
     - 105.5
     - -0.316
   * - both
     - 30 samples, typical
     - 54.0
     - -0.289

Choice
------

Neither variant opens a rising window, nominal or in any sample, at any of
the three loads or the four points. Without the sense, the bridge stays at
least 0.289 V of overdrive short of conducting in the rising half, because
the PN side of the NAND falls before the PP and N sides have risen for long
enough to pull the bridge gate down through the stack of four. The sense
costs 4.0 fJ a cycle on the spine at the typical corner and 3.1 fJ at the
slow corner, 0.5 % of the energy. It widens the least gap by about 3 ps,
shortens the rise delay by about 6 ps and leaves the far-end transition and
the fall delay as they are.

CRBUF_X16 keeps the sense. On the schematic the rising window is shut by
timing alone with a margin of 0.289 V, but that margin rests on the delays
of the chains and the NAND, which the wire capacitance of the enable nets
moves by tens of picoseconds (Design review, finding U3). The sense shuts
the rising window by logic for 0.5 % of the energy. The study has been run
on the schematic only.

Energy against the architecture's sizing
----------------------------------------

Wisket architecture, section Clock buffers of the study, gives 704.2 fJ
(typical) and 565.8 fJ (slow) a cycle on the spine for its starting sizing.
The committed cell takes 783.6 fJ and 630.9 fJ, 11.3 % and 11.5 % more. To
find where the difference lies, the study also runs
``tests/cases/bridge_window/architecture_sizing.cdl``, the starting sizing
written out with values inside the ranges that the architecture gives, with
its NAND of three inputs and no input buffer. It takes 703.1 fJ and 565.1 fJ,
within 0.2 % of the architecture's figures, so the testbench and that
simulation agree, and the difference is the sizing's.

Each group of devices has its own VDD source in these runs. The table gives
the charge that each took from VDD in the nominal run on the 1x spine. The
groups add up to the whole cell within 0.01 %.

.. list-table::
   :header-rows: 1

   * - Group
     - Committed, typical (fC)
     - Starting sizing, typical (fC)
     - Committed, slow (fC)
     - Starting sizing, slow (fC)
   * - output stage, P
     - 506.7
     - 493.9
     - 455.8
     - 443.8
   * - node drivers, PP and NP
     - 36.5
     - 28.0
     - 31.6
     - 23.4
   * - input buffer
     - 19.3
     - 0
     - 16.6
     - 0
   * - control, shapers, chains, NAND and sense
     - 72.5
     - 39.1
     - 64.1
     - 34.2
   * - sg13g2_buf_2 driving A
     - 18.0
     - 24.9
     - 16.1
     - 21.8

At the typical corner the committed cell takes 67.1 fC more. The input buffer
and the control take 52.7 fC more, for the input buffer, the two more stages
of the PP and NP chains, the NAND of four inputs and the larger tap stages.
The sg13g2_buf_2 takes 6.9 fC less, as A drives the input inverter in place
of four shapers. The node drivers take 8.5 fC more, with PP of 1.5 um against
0.5 um and NN of 1.0 um against 0.5 um. The output stage takes 12.8 fC more.
Its P and N are the same, while the bridge of 3 um against 2 um and the
larger PP add drain capacitance on X and node A and the bridge stays on
longer. These causes were not run apart. CRBUF_X16 and its sizing are
described in CRBUF_X16.
