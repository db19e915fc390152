Design review
=============

Design review of the architecture records ten findings against Wisket
architecture, made before any design work. It covers ordinary operation,
limits, errors and mode changes, and the budgets. Where a number decided a
finding, the review gives the short ngspice runs on the kit's models or the
``signoff`` runs on copies of kit cells that settled it. The architecture was
changed for each finding. The points that the review found to hold are not
repeated here.

This page restates the findings in the project's terms, with the test or run
that covers each and its state. It is kept as the design moves, so the fix
column gives the design as it now stands. Findings 1 to 10 are those of the
review. S1 to S3 are the cases of a second review of the architecture and the
specification, which was filed as an issue. Those cases were found by reading
the architecture and the specification, and nothing was simulated for them.
Their severities are graded here on the scale of the first review. R1 to R5
are the findings of Design review of the architecture, section Third review,
after the first landing, which came from simulations made after the first
cells landed and from one more reviewer. The locked limits and the pending
list were changed with them. T1 to T4 are the findings of Design review of the
architecture, section Fourth review, after the characterisation, tool and
block landings, which came from measurements of the characteriser, the
topology cases and a schematic sizing study of CRBUF_X16.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 13 24 7 24 16 12

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
     - State
   * - 1
     - Conduction read from terminal current
     - In a correct CRBUF_X16 with the bridge gate at VDD, displacement
       current in the drain capacitance reads as 94 to 222 ps of bridge
       overlap. A drain-side probe reads 20.2 fC of crowbar charge on a stage
       with 70 ps of dead time, where source-side probes read 0.03 fC.
     - high
     - A device conducts while its gate overdrive exceeds its constant-current
       threshold, which the testbench measures at each corner. Crowbar charge
       is taken from the channel currents of the devices, not from terminal
       or source-lead currents (R1).
     - Overlap testbench on CRBUF_X16 with the bridge gate tied to VDD reports
       0 ps. A unit test on synthetic waveforms with a known 10 ps overlap, in
       both device orders, reports 10 ps.
     - Built and run on the schematic of CRBUF_X16. ``tests/test_overlap.py``
       runs the overlap testbench on the schematic with the bridge gate tied
       to VDD, which reads 0 ps of overlap with PP, PN and N at all four
       points and prints no gap. On synthetic waveforms it reads a known
       10 ps overlap of the bridge with PP, PN or N as 10 ps in either order,
       as ``tests/test_conduction.py`` does for two devices. The overlap
       testbench measured thresholds of 0.433 V (bridge), 0.434 V (PP),
       0.439 V (PN) and 0.401 V (N) at the typical corner, and 0.424 V,
       0.425 V, 0.428 V and 0.385 V at the slow corner, in the overlap run
       named under States. The crowbar testbench measured 0.435 V (PMOS) and
       0.444 V (NMOS) for the output stage of SCEBUF_X16 at the typical
       corner and 0.426 V and 0.436 V at the slow corner.
   * - 2
     - Probe devices matched by ordered drain and source
     - The extracted kit inv_8 has four NMOS fingers written as VSS A Y and
       four as Y A VSS, so an ordered match finds half the fingers and the
       crowbar charge reads half. Under the whole-cell bridge fault the inner
       nets lose their names and the testbench crashes instead of failing the
       row.
     - high
     - The probe step matches a device by kind and the unordered pair of its
       channel nets, sums its fingers and checks the total width against the
       schematic. The bridge is the PMOS between X and node A. Inner nets that
       testbenches read carry Metal1 text labels (Row template, section Pin
       tracks).
     - Probe test on the extracted kit inv_8 finds 8 + 8 fingers and the full
       width. The whole-cell bridge fault fails the overlap row with a figure,
       not an error.
     - Partly built and run. ``tests/test_probe.py`` finds 8 PMOS and 8 NMOS
       fingers of 8.96 um and 5.92 um in all, on gate net A, in the extracted
       kit inv_8 of ``tests/fixtures/``, where four of the eight NMOS fingers
       and four of the eight PMOS fingers are written drain for source. A
       missing device, a width that does not add up, fingers on two gate nets
       and a garbled netlist fail. The crowbar testbench finds the 16 + 16
       output fingers of SCEBUF_X16 this way. The overlap testbench finds the
       bridge of CRBUF_X16 as the PMOS between X and node_a and reads its
       gate net from the gate terminal, on the schematic so far. The
       whole-cell bridge fault waits for the layout of CRBUF_X16.
   * - 3
     - Tap diffusion inset from the cell edge
     - A tap inset by the edge keep-out stands 0.105 um from the full-width
       tap of a kit neighbour, below Act.b. Abutment with kit cells and the
       routed block fail, while Wisket cells abutted to each other pass.
     - high
     - Rails and tap diffusion run the full cell width. Only device diffusion,
       poly and signal Metal1 keep the edge keep-out (Row template, section
       Edge keep-out).
     - Abutment check of ``signoff`` with the kit's cells. DRC of the routed
       block.
     - Built and run. The layout tool draws the rails and tap diffusion over
       the full cell width, and the abutment check judges them with the kit's
       cells. In the routed demonstrator block, CKBUF_X8 (flipped) and both
       CKINV_X6 stand between the kit's fill and decap cells, and the routed
       check of ``signoff`` finds no DRC violation there.
   * - 4
     - One early tap for each NAND input cannot time both edges of the bridge
     - With 25 ps a chain stage and a NAND2 of 35 ps rise and 40 ps fall, the
       bridge turns on about 35 ps before PN is off, and current flows from
       VDD through P, X, the bridge and PN to VSS.
     - high
     - The bridge is safe on both edges only if d_off < L < d_on with margin
       (Wisket architecture, section Clock buffers of the study). The enable
       path is skewed slow to turn on and fast to turn off, so that the gap
       of the specification holds at both corners and under mismatch. In
       CRBUF_X16 the PN side of the enable NAND is the output of the PN
       shaper, one stage ahead of the PN gate. The PP and N sides are the
       stage after their shapers, two stages ahead of the PP and NP gates.
       The NAND turns the bridge on through a stack of four NMOS and off
       through one PMOS.
     - Overlap testbench on CRBUF_X16 at both corners with 30 mismatch
       samples. Schematic sweep of tap depths of 1 to 4 stages, printing both
       margins.
     - Partly run, on the schematic. The overlap run named under States gave
       these figures at the point ``spine_fast``, where the gap was least at
       both corners and in every sample. Each is the nominal value and, in
       brackets, the least and greatest of 30 samples, in ps.

       .. list-table::
          :header-rows: 1

          * - Input
            - Corner
            - L
            - d_on or d_off
          * - PN side, rising
            - typical
            - 44.4 (40.5 to 48.0)
            - d_on 106.0 (101.8 to 111.4)
          * - PP side, falling
            - typical
            - 180.1 (168.4 to 191.0)
            - d_off 64.1 (40.8 to 76.8)
          * - N side, falling
            - typical
            - 189.3 (178.5 to 196.7)
            - d_off 60.4 (23.2 to 80.8)
          * - PN side, rising
            - slow
            - 68.8 (62.4 to 75.4)
            - d_on 178.8 (171.5 to 188.5)
          * - PP side, falling
            - slow
            - 321.8 (298.0 to 342.3)
            - d_off 109.0 (33.8 to 135.3)
          * - N side, falling
            - slow
            - 319.4 (301.0 to 331.4)
            - d_off 102.6 (20.0 to 147.0)

       The PP and N sides fall within a few picoseconds of each other, and
       either may close the bridge, so each off delay is taken to the bridge
       ceasing to conduct whichever side closed it. The wide spread of the
       off delays is that choice, not a spread of the bridge. The margins
       L less d_off and d_on less L stay above 53.7 ps (typical) and 96.9 ps
       (slow) in every sample. The sweep of tap depths was not run. A tap
       must be in phase with the gate that it stands for, so in chains of
       two and four stages only the taps described here qualify.
   * - 5
     - The PMOS bridge cannot pull node A low while X rises
     - While X rises, node A stalls at about 0.59 V (typical) and 0.57 V
       (slow). P then drives weakly, the far end of the spine is at 0.13 V
       after 200 ps, and only 20 to 30 fJ is recycled.
     - medium
     - The bridge recycles only while X falls. A third NAND input, high only
       while X is about to fall, closes the rising window, and S2 sets where
       it is taken from. A schematic testbench compares one window with two
       and prints delay, transition and energy.
     - One-window and two-window schematic testbench at both corners.
     - Run on the schematic. In CRBUF_X16 the fourth NAND input is X
       through two minimum inverters. Bridge window study compares the
       cell with a variant whose bridge may open on both edges, at both
       corners, three loads and the four points of the overlap testbench,
       and in 30 samples at the typical corner. Neither opens a rising
       window, the variant staying at least 0.289 V of bridge overdrive
       short of it, and the sense costs 4.0 fJ (typical) and 3.1 fJ (slow)
       a cycle on the spine. The cell keeps the sense, for the reason given
       in that study.
   * - 6
     - CRBUF_X16 falls non-monotonically at light loads
     - At 1 fF and at 20 fF, charge sharing pulls X to 0.77 V and P recharges
       it before N turns on. X crosses 80 % three times, and P and N may
       conduct together. The kit's X16 load index starts at 1 fF.
     - medium
     - CRBUF_X16 has a least load, written as min_capacitance in its Liberty,
       and its load index starts there. In the demonstrator block it drives
       the clock of the register of 64 flip-flops, and S1 keeps that load in
       place.
     - Monotonic testbench at the least load at both corners, with one
       crossing of each level an edge.
     - Partly run, on the schematic. At the typical corner the least load
       search of the overlap testbench found X falling to 0.736 of VDD at
       1 fF and to 0.812 at 20 fF, and the lightest load that keeps X above 0.8 of VDD with both
       input ramps is 16.1 fF at both corners. ``hdl/library.toml`` gives
       CRBUF_X16 a ``min_capacitance`` of 16.2 fF, which the overlap and
       crowbar testbenches take as their least load. The monotonic
       testbench and the Liberty of CRBUF_X16 are not built yet.
   * - 7
     - Built views overwrite committed views
     - With views built straight into ``views/``, each ``[[rebuilt]]`` entry
       compares a file with itself, so an uncommitted LEF with a moved pin
       passes.
     - medium
     - Views are built under ``build/`` and judged there. ``make views``
       copies them to ``views/``, and ``[[rebuilt]]`` pairs each committed
       view with its built twin.
     - A planted fault, a patch in ``tests/faults/`` that moves a pin of the
       committed CKINV_X6 LEF by 0.01 um, must fail the ``rebuilt`` check of
       the sign-off run.
     - Built and run.
   * - 8
     - A width netlisted in metres runs away
     - w = 6.72 without the micro prefix is 6.72 m, which folds into about six
       million fingers and exhausts memory or the CI budget without naming
       the device.
     - medium
     - Before folding, the stick step holds each device to the sg13_lv model
       range and each cell to the most fingers and most sites of the rule
       table. A device outside them stops the build with the cell and the
       device named, and no view is written.
     - pytest cases with w = 6.72 and w = 6.72n fail within seconds, naming
       the cell and the device (``tests/test_stick.py``).
     - Built and run.
   * - 9
     - Area targets of SCEBUF_X16 and CRBUF_X16 out of reach with full-height
       gate columns
     - At the contacted pitch of 0.51 um, 16 + 16 output fingers on different
       gate nets take 32 columns. SCEBUF_X16 needs 42 to 49 sites against 37
       at its first target of 1.50 x kit, and CRBUF_X16 about 78 against 62.
     - medium
     - A gate column may be split between the strips, each half with its own
       poly strap and the strap contacts staggered in the gap. The targets
       are 1.60 x kit for SCEBUF_X16 and 2.50 x kit for CRBUF_X16. The stick
       step predicts each cell's width from its column count.
     - Stick-model test of the column count and predicted width of both
       netlists. Area stretch rows of every sign-off run.
     - Partly built and run. The layout tool draws split columns, with the
       two straps at their own heights and the strap contacts at opposite ends
       of the run. The topology case SPLIT, an X16 output stage with separate
       gate nets, passes drc, lvs and lef in ``signoff/cases.toml`` at its
       predicted 22 sites. The predicted width of every library cell and
       every topology case is tested against the drawn width. SCEBUF_X16 is
       drawn at its predicted 33 sites, 59.875 um2 inside its placement
       boundary against the target of 72.576 um2 (1.32 x kit), and its area
       stretch row reads 71.645 um2 at the bounding box with the NWell
       overhang. CRBUF_X16 is drawn at its predicted 65 sites, 117.94 um2
       inside its placement boundary against the target of 113.4 um2, which
       its stretch row misses. The widths are those of the cases run named
       under States.
   * - 10
     - Binding energy savings cannot be met
     - A conventional X16 output stage conducts only 0.98 fC of crowbar charge
       a cycle, 0.16 % of 718 fJ. The second chain of SCEBUF_X16 switches
       about 6 fF more, so it takes about 1 % more energy than CKBUF_X16, and
       CRBUF_X16 can save about 6 % before paying for its NAND and extra
       chains. A binding saving of 0 % or more would never pass.
     - medium
     - The saving rows are stretch rows. The binding rows are crowbar charge
       (0.1 fC a cycle and stage), bridge overlap and gap, transition and
       monotonic edges.
     - Energy testbench on the spine at both corners, printed beside the
       figures of A Low Power Charge-Recycling CMOS Clock Buffer, Tables 1
       and 3.
     - Partly built and run. The energy testbench reads SCEBUF_X16 at 753.8 fJ
       a cycle against 725.6 fJ for sg13g2_buf_16 at the typical corner, and
       608.0 fJ against 585.6 fJ at the slow corner, 3.9 % more at both.
       CKBUF_X16 and the comparison with the paper's tables are not built
       yet.
   * - S1
     - Clock tree synthesis may take away the least load of CRBUF_X16
     - If the block's clock tree synthesis buffers the output net of
       CRBUF_X16, its load drops to 10 to 30 fF, below the least load. X sags
       during charge sharing and the register clock may be non-monotonic. No
       row checks the routed load.
     - high
     - The output net of CRBUF_X16 is kept out of clock tree synthesis and
       buffering. The block build fails if the routed load of that net is
       below the min_capacitance of the Liberty.
     - Load check of the block build on the routed output net of CRBUF_X16.
       Connection check of the block build, which fails when anything but
       the last cell of the chain drives the register's clock net.
     - Partly built and run. The demonstrator block keeps the clock nets of
       its chain out of clock tree synthesis and buffering (Demonstrator
       block, section Flow), and the connection check runs in every block
       build. The load check is not built, because CRBUF_X16 is not drawn.
   * - S2
     - An early phase signal taken from the chains cannot tell the edges
       apart with a slow input
     - With a 500 ps input edge and shaper thresholds 0.2 V apart, every chain
       tap is off for about 140 ps on both edges, so the phase signal has the
       same value on both. Either the bridge also turns on while X should
       rise, with crowbar current through P, X, the bridge and N, or nothing
       is recycled on falling edges. The testbenches use 50 ps edges and would
       not see it.
     - high
     - The third NAND input is taken from X through a non-inverting buffer,
       so that it holds the previous state. The crowbar and overlap
       testbenches also run at the largest input transition of the Liberty
       tables.
     - Crowbar and overlap testbenches on CRBUF_X16 at the largest input
       transition of the Liberty tables, besides the 50 ps edges.
     - Not built yet.
   * - S3
     - A shaper ratio of slow over fast delay does not catch a wrong skew
     - An SKINVH_X1 built with a weak pull-up instead of a weak pull-down
       passes the ratio row, LVS and the logic check, because its CDL and its
       layout come from the same wrong source.
     - medium
     - The ratio is the output fall delay over the rise delay for SKINVH_X1,
       and the rise delay over the fall delay for SKINVL_X1, so a wrong skew
       reads below 1.
     - Shaper testbench with the ratio defined for each cell as in the fix.
     - Not built yet.

   * - R1
     - Crowbar read from source-lead currents is wrong both ways
     - For the output stage of the kit's sg13g2_buf_16 on the spine, the
       smaller of the source-lead magnitudes gives 19.6 fC a cycle of gate
       displacement current, and the smaller of the signed source-lead
       currents 0.019 fC, against 1.1 fC from the channel currents while both
       devices conduct. A stage with both output gates joined would pass the
       0.1 fC row with the signed form.
     - high
     - The crowbar charge of a stage is the smaller of the summed channel
       currents of its PMOS and NMOS fingers (the model's ``ids``),
       integrated while both conduct by gate overdrive, and taken as the
       largest of four points: the spine and the least table load, each at a
       50 ps edge and at the largest input transition of the tables. The row
       scebuf_dead_time asks for at least 10 ps between one output device of
       SCEBUF_X16 ceasing to conduct and the other starting.
     - The planted fault scebuf_gates_joined must fail the crowbar row, at
       about 0.9 to 2.4 fC. The kit's sg13g2_buf_16 on the spine reads about
       1.1 fC in the crowbar testbench and in a second deck.
     - Built and run. The fault fails scebuf_crowbar at 2.94 fC (typical)
       and 1.56 fC (slow), where the cell reads 0 fC at all four points at
       both corners. With an ideal 50 ps ramp in place of sg13g2_buf_2, the
       kit's sg13g2_buf_16 on the spine reads 0.92 fC at the typical corner
       in the crowbar testbench and 0.99 fC in the deck of its own in
       ``tests/test_crowbar.py``, built from the kit's schematic netlist,
       within the 20 % that the test allows.
   * - R2
     - The energy saving of CRBUF_X16 is negative with a straightforward
       sizing
     - A schematic CRBUF_X16 at 1.2 V recycles 31.6 fC a cycle on the spine,
       about 5 % of the output charge, while its control takes about 78 fC.
       It uses 9.7 % more energy than a plain X16 buffer and 7.7 % more than
       sg13g2_buf_16 at the typical corner.
     - medium
     - The saving rows stay stretch rows. The energy testbench prints the
       charge of the output stage, the bridge and the control apart.
     - Energy testbench with the split by group, at both corners and three
       loads.
     - Partly built and run. The energy testbench runs at both corners on
       the spine alone and prints the energy of each cell whole, as for
       finding 10. The split by group, the other two loads and CRBUF_X16 are
       not built yet.
   * - R3
     - The testbench reads the wrong gate under the joined-gates fault
     - A testbench that reads gate overdrive from the labelled gate nets
       keeps the skew of the labelled net, which its own chain still drives,
       so the dead time stays positive and the fault is not caught. A patch
       that removes the chain removes the label and the testbench crashes.
     - high
     - The gate net of each output device is read from the gate terminal of
       its fingers, which the probe step finds by their channel nets, as for
       the bridge.
     - The fault run prints a negative dead time and a crowbar charge above
       0.5 fC.
     - Built and run. Under scebuf_gates_joined the testbench reads the gate
       net pmos_gate from the fingers of both output devices, and prints a
       dead time of -40.5 ps and 2.94 fC at the typical corner, and -34.9 ps
       and 1.56 fC at the slow corner.
   * - R4
     - A row with mismatch samples was judged at the typical corner only
     - ``signoff`` runs a row with samples and no corners at the typical
       corner alone, so bridge_gap and scebuf_dead_time were never judged at
       the slow corner, where the margins are smallest.
     - medium
     - Both rows name both corners in the locked limits.
     - The report of the sign-off run lists both rows at slow_1p08V_125C with
       30 samples.
     - Partly built and run. The report lists scebuf_dead_time with 60
       values, 30 samples at each corner, from 34.3 ps (typical corner) to
       84.4 ps, against at least 10 ps. bridge_gap waits for CRBUF_X16.
   * - R5
     - A second configuration run with the drawn group cannot pass
     - The drawn group includes the routed check, which needs a block with
       every row cell of the configuration, so a configuration of test cells
       fails on a clean tree.
     - high
     - Test cells are signed off with ``--only drc,lvs,lef``, and only the
       cells that pass are listed in that configuration. The others are on
       a printed list of misses.
     - The test-cell run ends in SIGNOFF PARTIAL with exit 0.
     - Built and run. ``make test`` runs ``signoff run signoff/cases.toml
       --only drc,lvs,lef`` on the twenty-three topology cases, which all
       pass, and prints the list of misses.
   * - T1
     - The starting sizing of CRBUF_X16 fails the bridge gap in mismatch
     - The study's sizing has a nominal bridge gap of 25.5 ps at the typical
       corner. In 30 mismatch samples the gap has a mean of 25.3 ps and a
       sigma of 4.4 ps, and four samples fall below the 20 ps row. Slower
       input ramps take the nominal gap down to 21.1 ps.
     - high
     - The study's sizing is a starting point only. CRBUF_X16 must reach a
       nominal gap of at least 33 ps at its worst point, with larger control
       devices where they cut the sigma.
     - Overlap testbench in 30 samples at both corners, at the 50 ps and
       largest-transition points.
     - Met on the schematic. In the overlap run named under States the
       least gap is at the point ``spine_fast`` at both corners. It is
       61.6 ps nominal at the typical corner and 110.1 ps at the slow corner.
       Over 30 samples it has a mean of 61.8 ps and a sigma of 3.45 ps, with
       its least at 53.7 ps (typical), and a mean of 110.6 ps and a sigma of
       5.91 ps, with its least at 96.9 ps (slow). The sizing that reached
       this is given under Changes to the starting sizing. The extracted
       cell is not run yet.
   * - T2
     - The bridge overlaps N, and P then conducts with N
     - Without an input from the N side, the bridge and N overlap for 44 ps
       with a 50 ps ramp and 129 ps with a 4.18 ns ramp. Node A is left
       floating at 0.88 V and P turns on again, for 5.25 fC of output crowbar
       charge on the spine and 32.6 fC at a quarter of its load.
     - high
     - The bridge turns off at least 20 ps before N conducts, through an
       enable input from the NP chain. The row bridge_n_overlap is judged in
       30 samples at both corners at the four crowbar points.
     - Overlap and crowbar testbenches at the largest table transition, on
       the spine and at the least load.
     - Met on the schematic. In the overlap run named under States the
       bridge and N overlap for 0 ps at all four points at both corners and
       in all 30 samples. The bridge stops conducting at least 129.0 ps
       (typical) and 216.8 ps (slow) before N starts, nominal, and at least
       105.1 ps and 165.8 ps over the samples. The crowbar run named under
       States reads 0 fC for P and N, PP and PN, and NP and NN at all four
       points at both corners, nominal, with least dead times of 23.6 ps,
       88.7 ps and 29.6 ps at the typical corner and 47.0 ps, 178.6 ps and
       82.1 ps at the slow corner. The extracted cell is not run yet.
   * - T3
     - A 7-point geometric load index cannot meet a 3 % interpolation check
     - At the largest input transition, delay grows about as the square root
       of the load, so a load step of 3.5 reads about 5 % optimistic at its
       midpoint. Inverters of the kit's devices read -5.5 % (X6) and -6.2 %
       (X16) at a 2.5 ns input.
     - medium
     - Tables of 8 by 9 with load steps of at most 2.5, and an interpolation
       check of the project's own at a middle input transition and at the
       largest. Nine points in steps of 2.5 reach only 1.53 pF from 1 fF,
       so the index keeps the kit's largest load times the drive, which is
       ``max_capacitance``, and starts above 1 fF where it must. In a trial
       run, steps of 2.49 read CKINV_X6 3.03 % short at the typical corner
       (Characterisation, section Table grid), so the characteriser takes
       steps of 2.3 and starts CKINV_X6 at 2.3 fF, CKBUF_X8 at 3.1 fF and
       SCEBUF_X16 at 6.2 fF.
     - The interpolation check on every cell at both corners.
     - Built and run. The worst delay error is -2.49 % (CKINV_X6, typical
       corner, at 2.5074 ns and 516 fF) and the worst transition error
       +2.67 % (CKINV_X6, slow corner). At the first of these points,
       OpenSTA's ``report_dcalc`` gave the delays and transitions of the
       project's look-up to the six digits that it prints.
   * - T4
     - The starting P and N widths of CRBUF_X16 are off the 5 nm grid
     - 14.336 um and 9.472 um fold into no finger count on the 5 nm grid, so
       a silent rounding would change the drawn widths unseen.
     - medium
     - The cell uses 14.40 um and 9.44 um. The stick step rounds a finger up
       to the grid only within the 1 % that LVS allows, prints each rounded
       device with its netlist and drawn widths, and refuses a rounding past
       1 %.
     - pytest cases: 14.336 um and 9.472 um print their rounding, 0.2971 um
       rounds to 0.30 um and is kept, 0.297 um is refused
       (``tests/test_stick.py``).
     - Built and run.
   * - U1
     - Routing room is counted as width, but the shortage is horizontal tracks
     - Room beside a column adds Metal2 columns, not a track across it. A
       held-out netlist of the CRBUF_X16 class failed to route with 8 sites
       of room for 11 passing nets.
     - high
     - The cost of an order is the excess of passing nets over the tracks
       that cross each column. An order with any excess is not drawn, and the
       predicted width is the device columns plus the margin of the cell
       table.
     - Placement tests in ``tests/test_stick.py``: a column at and one past
       its tracks, an order known by hand, two netlist orders that reach one
       cost, the count of moves, and an order with excess refused. Drawn
       widths against the prediction in ``make cases``.
     - Built and run. CRBUF_X16 is drawn at its predicted 65 sites with no
       margin. The dense case CRBUF_CHAINS_X16 is drawn at its predicted
       width and CRBUF_CONTROL_X8 three sites wider, a listed miss. The
       figures are those of the cases run named under States.
   * - U2
     - The cost does not lead to the placement that the architecture prescribed
     - Every order under 64 sites of the held-out netlist sends chain nets
       across the output columns.
     - high
     - No arrangement is prescribed. The search prefers short enable nets and
       is judged by the drawn width and the enable net lengths.
     - The drawn width of CRBUF_X16 in ``make cases``, with the enable net
       lengths that the stick step prints.
     - Built and run. The enable nets of CRBUF_X16 take 35.0 um in all after
       the search against 101.3 um in netlist order. Their lengths are in
       CRBUF_X16, section Layout. At most two nets pass a column of the 13
       output fingers, and up to five pass the columns of PP, PN and the
       bridge beside them.
   * - U3
     - The enable nets are long, and their capacitance moves the gap
     - At 0.07 to 0.09 fF/um, 1 fF on ``tap_pp`` and ``gate_pp`` moves the
       lead of the PP side by about 30 ps at the typical corner.
     - medium
     - The search prefers short enable nets, and the overlap rows are judged
       on the extracted cell of the drawn placement.
     - Overlap testbench on the extracted CRBUF_X16 at both corners in
       30 samples.
     - Part built. The stick step prints each enable net's length. The
       overlap testbench does not run on the extracted cell yet.
   * - U4
     - Making a port's own Metal2 an obstruction spoils access to that pin
     - With the rest of a pin's Metal2 made an obstruction, a one-instance
       route kept a Metal2 area violation at the landing.
     - medium
     - Metal2 that a via joins to a port stays in that pin. Each pin place of
       the track router carries a Metal2 keep-out of the track width and the
       least area over both landings, which other nets' Metal2 keeps the
       Metal2 space from.
     - The pin-access test in ``tests/test_layout.py`` with spacing and area,
       on every library cell and case, and its unit tests at and 5 nm past
       the space and the area.
     - Built and run. All four library cells pass. Six topology cases stay
       listed misses with the pins that fail.
   * - U5
     - The area target is set on a netlist that must still change
     - The held-out netlist with a fourth NAND input took 59 device sites.
     - low
     - The target stays at 62 sites as a stretch row, and the README gives the
       device and margin sites.
     - Area stretch row of CRBUF_X16 in every sign-off run.
     - Built and run. CRBUF_X16 takes 65 device sites and no margin,
       117.94 um2 against the stretch target of 113.4 um2.
   * - W1
     - Tables read short between the kit's first two input transitions
     - CKINV_X6 read 2.6 ps, 8 %, short at 0.0424 ns.
     - medium
     - 0.0424 ns joins the index.
     - Interpolation check at input-transition midpoints.
     - Built and run.
   * - W2
     - No input phases stated for CRBUF_X16
     - A low phase that ends before X has fallen lets the bridge conduct with
       PN.
     - medium
     - Phases of at least 3 ns are stated.
     - None, a change of documents.
     - Stated in CRBUF_X16 and the README.

States
------

The states are those after the schematic of CRBUF_X16 and the overlap
testbench landed. Built and run means that the test or run is in the
repository and runs in CI. Partly built and run names the part that was run
and the part that was not. Run on the schematic, met on the schematic and
partly run mean that the run was made on the schematic of CRBUF_X16 with the
commands below, outside CI, because the cell has no layout yet. Not run yet,
part not built, means that the test or run belongs to a part that does not
exist yet, which for these findings is the monotonic testbench or the layout
of CRBUF_X16. Not built yet marks the rules of the second review, which stand
in the table so that the later part is built to them. The rule table and its test against the kit's DRC deck, the
characteriser and the balance testbench answer no finding, and all of them
are built and run.

The figures of the states come from the library sign-off run in a ``make
-j4 test`` on a clean clone of commit fa036b8, on 2026-12-20 on a machine of
8 cores, and from the tests that it ran. That commit moved the least load of
the crowbar testbench for SCEBUF_X16 from 1 fF to 6.2 fF, the first load of
its new index.

The figures of CRBUF_X16 in findings 1, 2, 4, 5, 6, T1 and T2 come from
three runs on commit a57e87a, on 2026-12-20 on a machine of 8 cores. The
overlap run took 79 s and the crowbar run 14 s. The study is described in
Bridge window study.

The layout issue then gave the enable NAND one finger per device, a stack of
0.74 um and PMOS of 1.12 um on ``tap_pp`` and ``tap_np`` in place of 0.8 um
and 1.2 um (CRBUF_X16, section Changes to the starting sizing). The overlap,
crowbar and least load runs were made again on the sizing of commit 5dafb1e,
on the same machine and day. They read the figures below. The table of L,
d_on and d_off in finding 4 and the window study were not made again.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
   * - Nominal bridge gap at the worst point, ``spine_fast``
     - 63.9 ps
     - 114.2 ps
   * - Least bridge gap over 30 samples
     - 56.1 ps
     - 101.1 ps
   * - Sigma of the bridge gap over 30 samples
     - 3.47 ps
     - 5.96 ps
   * - Overlap of the bridge with PP, PN or N, all samples
     - 0 ps
     - 0 ps
   * - Least time from the bridge ceasing to N starting, all samples
     - 104.0 ps
     - 163.5 ps
   * - Crowbar charge of each stage, nominal
     - 0 fC
     - 0 fC
   * - Least dead time of P and N, PP and PN, NP and NN
     - 19.5, 87.8 and 32.6 ps
     - 40.1, 176.6 and 86.8 ps
   * - Least load
     - 15.6 fF
     - 15.9 fF

The least load stays below the ``min_capacitance`` of 16.2 fF that
``hdl/library.toml`` gives.

The figures of U1, U2, U4, U5 and finding 9 come from ``make cases`` and the
library sign-off run in the ``.ci/run`` on a clean clone of commit 1fd3270,
on 2026-12-20 on a machine of 8 cores.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
   * - overlap run
     - ``signoff sim signoff/crbuf_schematic.toml overlap --schematic --samples 30``
   * - crowbar run
     - ``signoff sim signoff/crbuf_schematic.toml crbuf_crowbar --schematic --samples 0``
   * - least load search
     - ``.venv/bin/python -m benches.overlap --least-load``

Dead time of SCEBUF_X16
-----------------------

The crowbar testbench prints the least dead time of each input edge over its
four points. On the rising edge it runs from the output NMOS ceasing to
conduct to the output PMOS starting, and on the falling edge from the PMOS
ceasing to the NMOS starting. These are the nominal figures of the same run.
Over the 30 mismatch samples at each corner the least dead time of either
edge was 34.3 ps, at the typical corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising edge, NMOS off to PMOS on (ps)
     - Falling edge, PMOS off to NMOS on (ps)
   * - typ_1p20V_25C
     - 50.3
     - 40.2
   * - slow_1p08V_125C
     - 112.4
     - 72.7
