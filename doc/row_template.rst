Row template
============

Design
------

Wisket cells sit in the rows of the kit's site ``CoreSite``, and every cell
width is a whole number of sites. The template fixes the edges of the rails,
taps, wells, implants and device strips at those of the kit's own rows, so a
Wisket cell abuts any ``sg13g2_stdcell`` cell on either side. The template is
the same at both vertical edges and the rails are centred on the row edges, so
the cells abut in either orientation and the rows flip as the kit's rows do.
Wells, implants, taps and rails then merge with the neighbour.

The tool reads every value below from the ``[template]`` section of the rule
table, ``rules/sg13g2.toml``, by the entry named in the last column. The table
restates them, and the rule table governs where the two differ. Lengths are in
um, y is measured from the bottom cell edge and x from the left cell edge.

.. list-table::
   :header-rows: 1
   :widths: 18 18 40 24

   * - Feature
     - Layer
     - Edges
     - Entries
   * - Site
     - \-
     - 0.48 wide
     - ``site_width``
   * - Row
     - \-
     - 3.78 high
     - ``row_height``
   * - Boundary
     - prBoundary 189/4
     - from (0, 0) to (cell width, row height)
     - \-
   * - VSS rail
     - Metal1
     - y = -0.22 to 0.22, full cell width, pin and label VSS
     - ``vss_rail_bottom``, ``vss_rail_top``
   * - VDD rail
     - Metal1
     - y = 3.56 to 4.00, full cell width, pin and label VDD
     - ``vdd_rail_bottom``, ``vdd_rail_top``
   * - Substrate tap
     - Activ in pSD
     - y = -0.15 to 0.15, full cell width, under the VSS rail
     - ``ptap_bottom``, ``ptap_top``
   * - N-well tap
     - Activ in NWell, outside pSD
     - y = 3.63 to 3.93, full cell width, under the VDD rail
     - ``ntap_bottom``, ``ntap_top``
   * - Tap contacts
     - Cont
     - one a site, centres at x = 0.24 plus multiples of 0.48
     - ``tap_cont_offset``, ``tap_cont_pitch``
   * - NWell
     - NWell
     - y = 1.75 to 4.17, x from 0.24 before the left edge to 0.24 past the
       right edge
     - ``nwell_bottom``, ``nwell_top``, ``nwell_overhang``
   * - pSD
     - pSD
     - y = -0.18 to 0.18 over the substrate tap and 1.76 to 3.60 over the
       PMOS strip, x from 0.07 before the left edge to 0.07 past the right
       edge
     - ``psd_tap_bottom``, ``psd_tap_top``, ``psd_bottom``, ``psd_top``,
       ``psd_overhang``
   * - NMOS strip
     - Activ
     - y = 0.59 to 1.33, fingers up to the strip height
     - ``nmos_bottom``, ``nmos_top``
   * - PMOS strip
     - Activ in pSD and NWell
     - y = 2.06 to 3.18, fingers up to the strip height
     - ``pmos_bottom``, ``pmos_top``
   * - Edge keep-out
     - Activ, GatPoly and signal Metal1
     - 0.105 from each vertical cell edge
     - ``edge_keepout``
   * - Metal1 tracks
     - Metal1
     - horizontal, pitch 0.42, first track at y = 0
     - ``metal1_pitch``
   * - Metal2 tracks
     - Metal2
     - vertical, pitch 0.48, first track at x = 0
     - ``metal2_pitch``

Pin tracks
----------

Pins are Metal1 shapes, and the routing tracks are those of the kit's
technology LEF. Every signal pin covers at least one Metal2 track at x = k
times the Metal2 pitch, with k from 1 to the number of sites less one, and
spans at least two Metal1 tracks there with room for a clear Via1 landing on
each. A landing is clear when a Metal2 rectangle of the Metal2 width on that
track, holding the landing's Metal2 pad and of at least the Metal2 least area,
keeps the Metal2 space from the Metal2 of every other net in the LEF, that is
from the obstructions and from the other pins. A block router can then land a
via there and draw a Metal2 pad of the least area around it. The tracks at
k = 0 and at the last site lie on the cell edges, inside the edge keep-out,
and are not counted. The track router does not find clear landings for every
pin of six topology cases at the width of their stick diagrams, and these
cases are listed misses of this test in ``tests/test_layout.py``.

Metal2 is drawn in a cell only where Metal1 cannot close a net. The LEF
declares the Metal2 that a via joins to a port's Metal1 as part of that pin,
and any other Metal2 as an obstruction. A router cannot reach a pin through
an obstruction of the pin's own net, and the block's router found no access
point on SCEBUF_X16/A while the Metal2 of A was an obstruction.

Inner nets that a testbench reads carry a Metal1 text label with their
schematic name in the top cell. For CRBUF_X16 these are node A, node B, the
bridge gate and the gates of P, N, PP, PN, NP and NN. The labels are needed
because ``signoff`` keeps only labelled net names when it extracts a faulted
layout. The cell table ``hdl/library.toml`` names them under ``labels``, the
stick diagram carries the list, and the layout step puts each label at the
centre of the largest Metal1 rectangle of its net. The layout step stops where
a labelled net has no Metal1. In the LEF the Metal1 of a labelled inner net is
an obstruction, and a label of any other net that is no port stops the
abstract step.

Edge keep-out
-------------

Device diffusion, poly and signal Metal1 keep the edge keep-out from each
vertical cell edge. PMOS diffusion keeps 0.11 um, because pSD reaches only its
overhang past the edge and pSD.c asks for 0.18 um of pSD around it. The keep-out is half of Act.b and more than half of Gat.b
and M1.b, so two abutted cells keep those spacings across the edge, as the
kit's cells do. Rails and tap diffusion are not inset and run the full cell
width, because an inset tap leaves a gap below Act.b to the tap of a kit
neighbour (Design review, finding 3).

Tap policy
----------

The tap policy is that of the kit. Every cell ties its N-well and its
substrate under its own rails, so a row needs no tap cell or end cell and the
``tap`` setting of ``signoff`` stays unset.

Layout in the cell
------------------

Gate columns are vertical GatPoly at a contacted pitch of 0.51 um, which is
the gate length of 0.13 um, twice the Cnt.f spacing of 0.11 um and one contact
of 0.16 um. A longer device widens the pitch of its own column by the extra
length, so every gate is drawn at the length of its netlist device. Where the
P and N fingers of one column differ in length, each half is drawn at its own
length and the two meet in the gap. Source and drain columns between the gates
carry the contacts. The stick step refuses a length off the 5 nm grid.

Before it folds anything, the stick step refuses a subcircuit without devices,
two devices of one name, a gate net that is neither a port nor the drain or
source of any device, and a PMOS whose body is not VDD or an NMOS whose body is
not VSS, because the template has one well and one substrate. The error names
the cell, the device and the cause, and no view is written.

Each device folds by its own width into the fewest fingers that fit its
strip, or into the finger count of its netlist device where that is more. A P
and an N device of one stage on one gate net take the larger of their two
counts, so that their fingers pair in full columns, but only where every
finger of both stays at least as wide as a contact column and neither width
is rounded past the tolerance below. Otherwise each device keeps its own
count, and the fingers left over stand in one-sided columns. The weak long
device of a shaper stage therefore stays one finger beside a strong device of
several.

Finger widths are multiples of 5 nm, and of 10 nm below 0.3 um. A width that
does not fold onto that grid is rounded up, and the stick step prints the
device with its netlist width and its drawn width. It refuses a device whose
drawn width exceeds the netlist width by more than the ``width_tolerance`` of
the rule table, the 1 % within which LVS matches sizes.

A diffusion column is as high as the highest finger beside it, and never lower
than a contact column of 0.30 um (one contact and its Cnt.c enclosure on each
side). A finger narrower than that therefore has its diffusion widened to a
contact column at each end. Where a column stands higher than a finger beside
it, the gate of that finger keeps Gat.d from the higher diffusion, 0.22 um
from the column's centre instead of 0.19 um, and the stick step counts this
room in the predicted width.

The stick step places the stages of a cell side by side, each a run of
columns on shared diffusion. Within a stage, it finds the gate orders with the
fewest breaks, up to the ``most_order_candidates`` of the rule table, and
keeps the first of those with the fewest tracks short, and then the fewest
nets across its busiest column, counted on the stage alone as described
below. The order and orientation of the stages is found by the placement
search of section Placement search.

A column crosses both strips where its P and N fingers share a gate net. A
split column holds a P finger and an N finger on different gate nets. Its N
half ends on a strap just above the NMOS strip and its P half on a strap just
below the PMOS strip, as the table gives, and the two straps run the length of
the split run. Their contacts stand at opposite ends of the run, each beyond
the end of the other strap, and the diffusion column at each end of a split
run is 0.28 um wider to make room for them. A run of one split pair costs more
than it saves, so a single pair is drawn as two one-sided columns instead.
Where a stage has several P and N gate nets left to pair, the longest runs
are paired first. A one-sided gate next to a split run whose strap carries its
own net joins that strap, so that it needs no contact of its own between the
contacts of the split runs around it. A
one-sided column has a finger in one strip only. Its poly reaches across the
gap, and the other strip has no diffusion under it, so the diffusion on either
side of it in that strip is cut.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Feature in the gap
     - y from (um)
     - y to (um)
   * - Strap of split N halves
     - 1.40
     - 1.53
   * - Strap of split P halves
     - 1.86
     - 1.99
   * - Gate contact, low
     - 1.47
     - 1.63
   * - Gate contact, middle
     - 1.615
     - 1.775
   * - Gate contact, high
     - 1.76
     - 1.92

A column on VDD or VSS is joined to its rail by Metal1 and keeps its contacts
near the rail. Every other contacted column carries contacts at each row that
its fingers allow, under a vertical Metal1 strap. Before anything is drawn,
the tool checks that the drain, gate and source of every finger in the stick
diagram are those of its netlist device, and stops naming the device where
they differ.

Cells whose gate columns all cross both strips at 0.13 um are routed first
with bars. Every net that spans columns is joined by a
horizontal Metal1 bar at the inner edge of its strip. Where such a net has
devices in both strips, a vertical Metal1 link through the gap joins the two
bars. Gates are contacted on a poly strap at the middle height. The input pin
sits over the first source column of its stage, so that it covers the Metal1
tracks at y = 1.26 and 1.68 um, and the gate contact of the input lies under
it. The output pin is the vertical link of the output net, placed on the drain
column nearest a Metal2 track. CKINV_X6 and CKBUF_X8 are drawn this way.

Routing demand
~~~~~~~~~~~~~~

The stick step counts the routing demand at each diffusion column. A net
passes a column in metal where it has a column or gate run on each side and no
gate run of its own across it, because adjacent gates of one net are joined in
poly. The tracks that cross a column are the two Metal1 tracks of the gap, the
net bar of each strip where the column carries no signal contact, and the
``metal2_rows`` Metal2 rows of the rule table, and never more than its
``most_tracks``. A column that carries one routed net in both strips joins
them through the gap in Metal1, so the gap tracks do not cross it. The excess
of a column is the number of passing nets beyond its tracks.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Column
     - Tracks that cross it
   * - Supply in both strips
     - 2 + 2 + 4, at most 5
   * - Signal in one strip, supply or nothing in the other
     - 2 + 1 + 4, at most 5
   * - Two signal nets
     - 2 + 4, at most 5
   * - One signal net in both strips
     - 4

Room beside a column adds Metal2 columns but no track across it, so the
predicted width holds no room for routing. It is the width of the device
columns and breaks, plus the margin that the cell table gives for the cell.
The margin is a whole number of sites, measured on the drawn cell, and is zero
for every cell of the library so far.

Placement search
~~~~~~~~~~~~~~~~

The order and orientation of the stages is a linear placement problem. Its
cost compares, in this order, the excess summed over all columns, the
predicted sites, the number of cell edges at which an input gate stands beside
a column of signal contacts in both strips, and the summed length of the
enable nets. The enable nets of a cell are those that its entry in the cell
table names, for CRBUF_X16 the bridge gate, the NAND inputs and the gates of
PP, PN, NP and NN. The length of a net is the distance between its outermost
column or gate centre.

The search starts from one order. For a cell of up to
``most_ordered_stages`` stages this is the order that an exhaustive pass finds,
with the fewest diffusion breaks, then the fewest nets across the stage
boundaries, then no input gate at a closed edge, then the order nearest the
netlist. A longer cell starts from the netlist order, each stage flipped where
that lets it share diffusion with the one before. From there the search anneals
for the ``placement_moves`` of the rule table from its ``placement_seed``, so
that one netlist always gives one stick diagram. A move flips one stage, or
takes out a run of up to four stages and puts it back elsewhere, as it was or
reversed. A move that raises the cost is taken with a chance that falls as the
search cools, and the lowest cost found is kept. While the search is hot it
weighs the parts of the cost against each other, and it also counts the
summed length of all signal nets, so that the wires stay short where nothing
else decides.

Before the search, the stick step refuses a cell whose devices cannot fit the
``most_sites`` of the rule table even with every possible column shared. After
it, the stick step refuses an order with any excess, naming the number of
passing nets over the tracks. It prints the cost before and after the search
and the length of each enable net, and the stick diagram records them.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Bound
     - Value
     - Meaning
   * - ``metal2_rows``
     - 4
     - Metal2 rows that cross a column besides its free Metal1 tracks
   * - ``most_tracks``
     - 5
     - most tracks across one column that the track router finds room for
   * - ``placement_seed``
     - 2
     - seed of the placement search
   * - ``placement_moves``
     - 20000
     - moves of the placement search

The two track bounds and the seed were chosen in trial runs on CRBUF_X16,
which are not kept. With four Metal2 rows and no limit, the search placed the
cell at 64 to 65 sites, and the track router closed none of four such orders
in 100 rounds at that width. With the limit of five, seeds 1, 2, 5, 8 and 9
reach an order without excess. In those trials the track router closed only
the order from seed 2 at its predicted width, and the others needed room that
the layout step adds.
From seeds 3, 4, 6 and 7 the search stops with three passing nets over the
tracks, which a test lists as a miss. The placement of a dense cell is
therefore sound in its count of tracks but not yet in the room that its vias
and gate contacts need, and the seed is the part of the rule table that
carries this.

The track router
~~~~~~~~~~~~~~~~

Every cell that is not routed with bars, and a cell whose bars cannot close a
net, goes to the track router. Its graph has a node at each crossing of the
cell's tracks. The Metal1 rows are the contact rows, the net bars, the two gap
tracks, the three gate contact heights and the rows of the Metal1 pitch. The
second gap track lies one wire and one space above the low gate contacts. The
columns are the diffusion columns, the gates, the places where a gate contact
may stand and the Metal2 tracks. Metal1 runs along both, and a turn costs as
much as 0.25 um of wire. Metal2 runs along the Metal2 tracks and, where no
Metal2 track meets a strap or a gate at full width, along that column too. It
runs along the rows between these columns at twice the cost. Vias are the edges
between the two layers, each with its landings either along y or along x, and a
via costs as much as 1.2 um of wire. Section Pin tracks gives how the LEF
declares this Metal2.

The terminals of a net are the contact straps of its columns, its gate runs and
its pin. A gate run takes one contact, at the low, middle or high height, over
any of its gates or up to two steps of the rule table's ``gate_contact_step``
to either side of one, where the poly beside it leaves room. The Metal1 of a
gate contact takes its end caps along x, so that it lies within the gap track
at its height. The contacts of split runs are placed before routing, each at
the end nearer the rest of its net. A pin may stand on any Metal2 track over
two adjacent rows of the Metal1 pitch. A place more than one Metal2 pitch
beyond the outermost terminal of its net costs as much as the wire that would
take the pin there. Each place of a pin carries a keep-out,
a Metal2 rectangle of the track width on that track that holds the Metal2 pads
of both landings and has the Metal2 least area, which makes it 0.72 um long.
The keep-out is not drawn. A supply net that stands in the other strip, such as
VDD on the source of a feedback NMOS, takes the columns that tie it to its rail
as terminals instead of a pin, and its rail stays its pin. Such a cell never
takes the bars.

Every node, via, gate contact place and pin place is a resource, and two
resources conflict where their shapes on one layer come nearer than the spacing
of the rule table. All nets are routed together by negotiated congestion for at
most 100 rounds. In each round every net is ripped up and routed again, joining
its terminals one at a time along the cheapest path from what it already holds.
A resource costs its length plus its history cost, times one plus the present
factor times the number of resources of other nets that it conflicts with. The
present factor starts at 0.3 and grows by 5 % each round, and every resource
still shared at the end of a round adds to its history. The contacts and vias
of one net keep Cnt.b and V1.b from each other as well, and the poly of a gate
contact overlaps the poly of its own net or keeps Gat.b from it. A net that
still shares a resource after the last round stops the layout, and the error
names the net, the other nets, the layer and the place.

The first round in which no resource is shared settles the routing. A pin is
covered where the Metal2 of another net comes nearer than the Metal2 space to
the keep-out of its place. From the settled round on, keep-outs conflict with
the Metal2 of other nets as well, for at most twenty more rounds, even past the
last routing round, and of the rounds that share nothing the one with the
fewest covered pins is kept. In these rounds a pin pays nothing for standing
beyond the reach of its terminals. The search ends early at a round without
covered pins, and after the fifteenth round in a row that shares nothing and
covers no fewer pins than the kept one. Then the
net of each pin that is still covered and the nets over its keep-out are routed
again among themselves for at most ten rounds, with the keep-outs counting and
all other nets held where they are. Their new routes are kept where they settle
without sharing or covering. The keep-outs thus never make the negotiation
fail, and a pin that stays covered is drawn as routed.

Once routed, the cell is drawn and checked for spacing, width and shorts on
Metal1, Metal2, Via1 and GatPoly. Gaps of less than a space within a net are
filled first, and a piece below its least area is lengthened, or one of its
parts is, where it keeps clear of other nets and of the keep-outs of the pins
that are clear. The check also stops the layout where the Metal2 of another net
comes nearer than the Metal2 space to such a keep-out.

When the routing or the check fails, the layout step tries again, up to eight
times in all. Where at least half of the places of failure lie within two sites
of a cell edge, and a position further right keeps the predicted width, it
moves the first column right by the rule table's ``first_column_step``.
Otherwise it adds a site of room beside the column where most of those places
lie, or before it where that is the last column. Each room added here makes the
cell wider than predicted, and the layout step prints it.
