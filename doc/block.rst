Demonstrator block
==================

The demonstrator block puts the library's cells into a placed and routed
design, so that ``signoff`` judges them as a user's block would use them. Its
clock enters on the port ``clk``, passes through every row cell of the library
in series and clocks a register of 64 kit ``sg13g2_dfrbp_1`` flip-flops. The
register is a ring of eight bytes, each mixed with a rotation of its
neighbour, so that every flip-flop reaches the output and none is swept away
in synthesis.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Use
   * - ``clk``
     - input
     - 1
     - clock, rising edge
   * - ``rst_n``
     - input
     - 1
     - asynchronous reset, asserted low
   * - ``data``
     - input
     - 8
     - byte mixed into the first stage
   * - ``sum``
     - output
     - 8
     - last stage of the ring

Clock chain
-----------

.. list-table::
   :header-rows: 1

   * - Stage
     - Instance
     - Cell
     - Output net
   * - 1
     - ``clock_buffer``
     - CKBUF_X8
     - ``clk_buffered``
   * - 2
     - ``clock_inverter_1``
     - CKINV_X6
     - ``clk_inverted``
   * - 3
     - ``clock_inverter_2``
     - CKINV_X6
     - ``clk_restored``
   * - 4
     - ``clock_driver``
     - SCEBUF_X16
     - ``clk_register``

The two inverters keep the register on the rising edge of ``clk``. The last
cell of the chain, SCEBUF_X16, drives the clock pins of all 64 flip-flops,
with nothing inserted between them. When CRBUF_X16 is drawn it becomes the
last cell of the chain.

Flow
----

``make block`` runs OpenROAD flow scripts on the kit's platform
``ihp-sg13g2`` with the platform's own routing tracks and power grid, in
``build/block/flow``. The project's LEF, GDS and typical Liberty are added to
the platform's through ``ADDITIONAL_LEFS``, ``ADDITIONAL_GDS`` and
``ADDITIONAL_TYP_LIBS``, and the block is timed at the typical corner only. The routed database and
GDS are copied to ``build/block/6_final.odb`` and ``build/block/6_final.gds``,
which the ``[routed]`` entry of ``signoff/wisket.toml`` names. The flow's own
``make lvs`` fails as installed and is not used.

The library cells are instantiated by name in ``block/demonstrator.v``.
Settings that keep them in place:

.. list-table::
   :header-rows: 1

   * - Setting
     - Effect
   * - ``DONT_USE_CELLS``
     - Synthesis and the resizer do not use the library cells for logic. The
       flip-flops without ``Q_N``, ``sg13g2_dfrbpq_1`` and ``sg13g2_dfrbpq_2``,
       are also excluded, so that the register maps to ``sg13g2_dfrbp_1``.
   * - ``block/keep.tcl`` after synthesis
     - ``set_dont_touch`` on the library cells and on the four clock nets, so
       that they are neither resized, removed nor buffered.
   * - ``block/release.tcl`` before the power grid
     - Releases the mark on the cells. OpenROAD skips a cell marked
       ``dont_touch`` in global connections (warning ODB-0383), which would
       leave its VDD and VSS open. ``block/keep.tcl`` sets the mark again
       after the power grid.
   * - ``CTS_ARGS``
     - Names the net of ``clk`` as the only clock root. That net has one
       sink, so clock tree synthesis inserts nothing. Left to find its roots,
       clock tree synthesis builds a tree on ``clk_register`` and stops with
       error ODB-0372 on the net marked ``dont_touch``.

The die is 160 um square and the core 120 um square, 20 um inside it, which
leaves room for the platform's power ring around the core.

Connection check
----------------

``python -m wisket.block`` reads the routed database through OpenROAD's
Python and stops the build when a connection is wrong. From the clock port it
follows the chain through the library cells to the net whose loads are all
flip-flops. It fails when a library cell is not in the block or not in the
chain, when a library cell's VDD or VSS pin is not on the net of that name,
when the register's clock net has any other driver than the last cell of the
chain, or when the register does not have exactly 64 ``sg13g2_dfrbp_1`` on
that net. ``tests/test_block.py`` runs it on the routed block and on copies
edited through OpenROAD's Python, with a supply pin disconnected, a kit buffer
inserted before the register, and a second driver on the register's clock
net.
