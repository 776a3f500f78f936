Primitives library
==================

Design
------

Each primitive is a Python class in ``katrim/primitives/``, one file a
primitive, that takes its sizes and draws one cell. Drawing runs Magic in
batch twice. The first run asks Magic's sky130 device generator
(``magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8`` or
``pfet_01v8``) for each distinct single-finger device and saves it. The
generator reads the terminals of that device back from its ``.mag`` file
and computes placement and wiring. The second run places the devices,
paints the wiring, tap rings and port labels, and writes the ``.mag`` and
GDS. Coordinates are whole 5 nm units, so every shape is on the
manufacturing grid.

Every device is a single finger with its gate contact on one side. The
source and drain strips leave the device on the other side in metal1 and
drop through via1 onto horizontal metal2 buses. Straps between bus groups
run vertically in metal3. Every group of devices sits inside a closed tap
ring of 0.41 um diffusion with a continuous contact row, a p-tap ring on
vss around nfets and an n-tap ring on vdd, inside an n-well, around pfets.

The gencell devices leave metal1 islands below the minimum area of rule
met1.6, so every gate pad and strip is extended or merged by the wiring.

Sizes are checked before Magic starts. A size that is not a number, not
positive, off the 5 nm grid or below the device minimum (0.42 um width,
0.15 um length) raises ``SizeError``. Magic runs with standard input from
``/dev/null`` and a watchdog of 120 s, because a malformed command can
make it spin forever. A run that stops early, reports a Tcl error or
leaves out its GDS raises ``LayoutError``.

Building
--------

``python3 -m katrim.build`` builds every test cell listed in
``katrim/cells.py``, one run folder a worker under ``build/runs/``. It
copies the GDS to ``build/layout/`` and the ``.mag`` views to
``build/mag/``. ``make netlists`` netlists each schematic in ``xschem/``
into ``build/schematic/`` in xschem's LVS mode.

Common-centroid input pair
--------------------------

``CommonCentroidPair(name, width, length, rows=("ABBA", "BAAB"), kind="nfet")``
draws devices A and B as fingers of ``width`` by ``length`` in two rows,
with one dummy finger at each end of each row. Each row must hold equal
numbers of A and B fingers at equal mean positions, or the generator
raises. The lower row is the mirror image of the upper one about the
routing channel between them. Every finger is its own diffusion with the
same drain area and perimeter, and the sources of all fingers are joined
as one net in metal. Instances are named by row, letter and column
(``upper_A1``, ``lower_B1``, ``upper_D0`` for a dummy).

The channel holds seven metal2 tracks. From the top they are drain A and
source and drain B for the upper row, a body shield, then drain A, source
and drain B for the lower row. An upper A drain reaches the first track
and an upper B drain the third, while in the lower row the order is
reversed, so A and B drains run the same total length of metal1 and
cross the same buses. The dummies have gate, source and drain tied to the
tap ring.

The balance of the two drains after extraction is given under
`Balance of matched nets`_ below.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - function
   * - gate_a, gate_b
     - gates of A and B
   * - drain_a, drain_b
     - drains of A and B
   * - source
     - shared source of both sides
   * - vss
     - body and tap ring (vdd for a pfet pair)

Latch pair
----------

``LatchPair(name, nfet_width, pfet_width, length)`` draws two
cross-coupled inverters, side B the mirror image of side A. The nfets sit
in a p-tap ring with their drains toward the axis and their sources on
the ring. The pfets sit in an n-tap ring above, mirrored about the channel
between the rings. Drains and gates rise across the rings in metal2, and
the two cross connections run in metal3 in the channel. The cross
connections are on two tracks, so out_a and out_b differ in wiring by one
track position, which leaves them 0.08% apart after extraction (see
`Balance of matched nets`_). The pfet sources are separate ports so that
one latch tail device can feed each side, as the double-tail latch needs.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - function
   * - out_a, out_b
     - latch outputs, each driving the other side's gates
   * - supply_a, supply_b
     - pfet sources of side A and side B
   * - vdd
     - n-well and its tap ring
   * - vss
     - nfet sources, body and tap ring

Cross-coupled device pair
-------------------------

``CrossCoupledPair(name, width, length, kind="nfet")`` in the same file
draws the other form of the latch pair, two devices of one kind whose
gates sit on each other's drains. It is the regenerative pair that can be
stacked above the input pair of the preamp, where its outputs are the
preamp outputs dp and dn.

Side B is side A turned by a half turn about the centre of the cell, so
every shape of out_b is the image of a shape of out_a. Device A has its
gate contact above and its source leaving below, and device B the
reverse. out_a runs in one metal2 track below the row from the drain of A
to the gate of B, and out_b in the matching track above the row from the
drain of B to the gate of A. source_a leaves on a metal2 track to the
left below the row and source_b to the right above it. One tap ring
encloses both devices.

A mirror image about the vertical axis cannot balance the two outputs,
because each cross connection must pass the axis, and a shape on the axis
is its own mirror image. The first form of this generator ran both
crossings in metal3 on two tracks, like the inverter pair, and left out_b
about 2% heavier than out_a. When the pair sits in a mirror-symmetric
floor plan, the cells above and below it see out_b and out_a
respectively, so the block around it should treat both sides of the row
alike.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - function
   * - out_a, out_b
     - drains, each driving the other side's gate
   * - source_a, source_b
     - sources of side A and side B
   * - vss
     - body and tap ring (vdd for a pfet pair)

Reset switch set
----------------

``ResetSwitches(name, width, length, count=2, fingers=1)`` draws ``count``
pfet switches of ``fingers`` single-finger devices each, with one common
gate and every source on vdd. Fingers are placed in passes that reverse
direction on every other pass, so with an even finger count all switches
share one centroid along the row.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - function
   * - gate
     - common gate
   * - node0 ... node(count-1)
     - the reset nodes, one drain bus each
   * - vdd
     - sources, n-well and tap ring

Balance of matched nets
-----------------------

Each matched pair of nets is compared after extraction by
``katrim.checks.extracted``. It sums the wiring capacitance that Magic
extracts on each net and the zero-bias junction capacitance of every
drain and source diffusion on it, from the extracted area and perimeter
and the kit's cj, cjsw and cjswg at tt for each device kind. Gate
capacitance is left out, so the relative figures below are larger than
those of the whole node. ``tests/test_extracted.py`` holds each pair
within 1% of each other, and prints the figures below. They come from
``python3 -m pytest -s tests/test_extracted.py`` on the landing that
re-routed the cross-coupled pair.

.. list-table:: Load of matched nets, tt, zero junction bias
   :header-rows: 1

   * - cell
     - nets
     - wiring a, b (fF)
     - junction each (fF)
     - difference a - b
   * - pair_w4_l0p15
     - drain_a, drain_b
     - 6.6706, 6.6698
     - 2.7511
     - +0.008%
   * - pair_w8_l0p5
     - drain_a, drain_b
     - 8.1092, 8.1083
     - 5.4170
     - +0.007%
   * - latch_w1_l0p15
     - out_a, out_b
     - 3.8074, 3.8028
     - 1.8536
     - +0.082%
   * - latch_w2_l0p15
     - out_a, out_b
     - 4.7619, 4.7549
     - 3.6284
     - +0.084%
   * - cross_w1_l0p15
     - out_a, out_b
     - 1.2497, 1.2497
     - 0.6878
     - 0.000%
   * - cross_w2_l0p15
     - out_a, out_b
     - 1.5603, 1.5603
     - 1.3542
     - 0.000%

The first form of the cross-coupled pair, with both crossings in metal3,
was measured by the same test before it was re-routed. out_a and out_b of
cross_w1_l0p15 carried 2.572 and 2.633 fF, 2.33% apart, and those of
cross_w2_l0p15 3.548 and 3.614 fF, 1.86% apart.

The difference is referred to the input by hand. A node that is larger
by a fraction dC/C charges more slowly, like a device whose current is
smaller by the same fraction, and a gate difference of (I/gm)·dC/C on
that device cancels it. In the double-tail latch the inverter pair's
outputs are charged by the latch tail pfets, which are gated by dp and dn
and conduct at a small overdrive when regeneration starts. I/gm of those
pfets is then at most about 100 mV (0.2 V of overdrive in the square law,
and about 35 mV in weak inversion). The latch offset at dp and dn is
divided by the preamp gain, about 9 in the plan's probe decks.

.. list-table:: Input-referred offset from the extracted imbalance
   :header-rows: 1

   * - cell
     - dC/C
     - offset at dp and dn
     - at the input
   * - latch_w1_l0p15
     - 0.082%
     - 82 uV
     - 9 uV
   * - latch_w2_l0p15
     - 0.084%
     - 84 uV
     - 9 uV
   * - cross_w1_l0p15, first form
     - 2.33%
     - 2.3 mV
     - 0.26 mV
   * - cross_w2_l0p15, first form
     - 1.86%
     - 1.9 mV
     - 0.21 mV

The inverter pair stays as drawn, since its 0.08% is well inside the 1%
that would call for a change. The cross-coupled pair is meant to sit on
dp and dn themselves, where its imbalance adds to the preamp outputs
without the gain in between. There, 0.061 and 0.067 fF would each be
about 1.2 mV by the plan's figure of about 1 mV for 0.05 fF between dp
and dn. That is why the pair was re-routed, and it now extracts equal to
the last digit.

The extracted wiring capacitance was compared once with a hand
calculation in ``tests/test_wiring.py``. A metal3 track of 20 by 0.3 um
with its tap ring 10 um away, beyond the extraction halo, is drawn and
extracted by ``signoff extract``. The hand value from the area and
fringe capacitance of metal3 in the kit's Magic extraction rules (12.37
aF/um2 and 40.99 aF/um) is 1.738 fF, and the extracted value is the same
to four digits. The test holds them within 5%, and a value of half or
twice the hand value fails it.

Test cells
----------

Each test cell has a layout from its generator and a schematic drawn apart
in ``xschem/``. The areas are the figures of ``signoff run
signoff/comparator.toml`` on the landing that re-routed the cross-coupled
pair, where all eight passed DRC, LVS and extraction.

.. list-table::
   :header-rows: 1

   * - cell
     - primitive and sizes
     - area (um2)
   * - pair_w4_l0p15
     - input pair, four fingers of 1/0.15 um a side (4/0.15 um)
     - 127.6
   * - pair_w8_l0p5
     - input pair, four fingers of 2/0.5 um a side (8/0.5 um)
     - 178.1
   * - latch_w1_l0p15
     - latch pair, nfet 1/0.15 um, pfet 2/0.15 um
     - 100.0
   * - latch_w2_l0p15
     - latch pair, nfet 2/0.15 um, pfet 4/0.15 um
     - 126.5
   * - cross_w1_l0p15
     - cross-coupled nfet pair, 1/0.15 um a side
     - 44.3
   * - cross_w2_l0p15
     - cross-coupled nfet pair, 2/0.15 um a side
     - 52.3
   * - reset_w1_l0p15
     - two reset switches of 1/0.15 um
     - 33.7
   * - reset_w2_l0p15
     - two reset switches of two 1/0.15 um fingers
     - 49.1
