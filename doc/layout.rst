Layout
======

Three blocks are drawn, each by a short Magic script in ``layout/`` that places the kit's device generators
and draws the wiring by hand: the mirror array with its loads, the comparator and the trim reference.
``make layout`` writes their GDS and placement listings into ``build/``, and ``make layout-figure`` draws the
pictures below. Each block has a sign-off configuration of its own (``signoff/tanphi_array.toml``,
``signoff/tanphi_comp.toml``, ``signoff/tanphi_ref.toml``) with zero DRC errors in the kit's KLayout deck
and in Magic's full rules, an LVS match, one locked row on the block alone and a planted layout fault, and the
converter's configuration simulates all three from their extraction. DRC, LVS and the rows cannot see
placement, so each script writes a listing of its devices and a unit test checks the centroids that its
matching promises.

Extraction is capacitance only. A drawn block moves the converter's figures through its wiring capacitance:
an uneven load on one side of the comparator is a trip offset that no trim removes, and the wiring on the
reference's OTA output moves its loop's dominant pole.

Mirror array
------------

``layout/tanphi_array.tcl`` draws the 288 node units (260 units and 28 dummies, 18 on each of the 16 nodes)
of 1.5/8 um on an 18 by 16 grid inside a ring of dummy units, in 218 x 147 um. Each node's units, and each
node's share from one gate line, are placed point-symmetric about the array's centre, so a linear gradient
moves every projection alike. Sources sit on a VSS mesh, the four gate lines and the 16 node tracks run on
straight shielded tracks of equal length, and the 16 loads are pairs of res_high_po strips 1.41 um wide side by
side above the grid, with a dummy strip at each end. ``tests/test_layout.py`` checks every node's and every
share's centroid.

.. figure:: tanphi_array_layout.png

   The mirror array and its loads (``make layout-figure``).

Comparator
----------

``layout/tanphi_comp.tcl`` draws the comparator in 11.0 x 25.5 um, the inputs at the bottom edge and q, qb
and clk at the top. The cell is drawn about the clock axis: the n side (midn, outn, q) lies left, the p side
right, and every wire of one side has its mirror image on the other.

- **Input pair.** Two rows of six 2.5/1 um fingers with a dummy at each row end. XMINP and XMINN cross between
  the rows, so each has one pair of fingers in each row on each side and both centroids fall on one point on
  the axis. The gate tracks of inp and inn are mirror images and cross on the axis, inn passing under on
  metal1.
- **Latch, loads, resets and NAND latch.** Exact mirror images about the axis, with the tail device on it and
  the clock on metal3 down the axis to the reset gates and the tail.
- **Crossings.** Where an n net must cross its p partner, each takes one run of the same length between
  shields (tail shields for midn and midp, VDD shields for outn, outp, q and qb), so both see the same
  neighbours up to the NAND latch.

In the schematic at tt, 1 fF more on outn moves the trip point by 5.9 mV, so the pairs must match to a few
hundredths of a femtofarad. The extraction gives (fF of wiring a net):

.. list-table::
   :header-rows: 1

   * - Net
     - n side
     - p side
   * - outn, outp
     - 5.0704
     - 5.0667
   * - midn, midp
     - 6.6863
     - 6.6825
   * - q, qb
     - 3.6208
     - 3.6230
   * - inp, inn
     - 5.2041
     - 5.2084

``tests/test_comp_layout.py`` checks that both input devices share one centroid on the axis and that every
latch, load, reset and NAND pair is a mirror image about it.

.. figure:: tanphi_comp_layout.png

   The comparator (``make layout-figure``).

Trim reference
--------------

``layout/tanphi_ref.tcl`` draws the trim reference in 177.9 x 152.1 um. The PMOS block (the mirror on vgp and
the OTA's load) sits on top in one n-well, the OTA pair below it, then a band with the tail mirror and the
start-up, and at the bottom the resistor strips with the PNPs on their left. Nets that join the blocks run on
metal3: the collectors of a, b, p1, p2, pi, pq, iout_i and iout_q on the left, and the da, t and vgp spines
through the middle.

- **Mirror.** Fourteen rows of ten 2/16 um lvt fingers, each row VDD B p A out A p B VDD on each side with a
  VDD-tied dummy gate at each end, and a dummy row above and below. The rows of P1, P2, PI and PQ are
  point-symmetric about the block's centre, so every group sits on it. The OTA load MLA/MLB takes two rows of
  1/16 fingers, AABBAABB over BBAABBAA.
- **OTA pair.** Two rows of eight 10/16 um fingers, ABBAABBA over BAABBAAB, so MA and MB share the centre in
  both directions, with a VSS dummy finger at each row end.
- **Resistors.** 25 res_high_po strips 1.41 um wide, the width of the transconductor's degeneration: a VSS
  dummy, R1A's eleven and R1B's eleven interleaved so that each averages to R0's position in the middle, and a
  dummy. R1A's strips are 130.37 um long, R1B's 127.8 um and R0's 131.61 um.
- **PNPs.** The kit's 3 x 3 array at its own step, Q1 in the middle and Q2's eight units around it, each base
  ring tied to its collector ring and the outer collector ring strapped to VSS.
- **vgp.** One metal3 spine through the middle of the block into the 112 mirror gates. Its extracted wiring is
  904 fF at tt, 4.4% of the 20.4 pF that the gates present, so the loop's dominant pole barely moves.

``tests/test_ref_layout.py`` checks the centroids from the placement listing: Q2's eight around Q1, R1A and
R1B on R0, the OTA pair, the load pair and the four mirror groups on their block's centre.

.. figure:: tanphi_ref_layout.png

   The trim reference (``make layout-figure``).

Gate-line diodes
----------------

Each transconductor ends in two NMOS diodes, MDN and MDP, of 40 units of 1.5/8 um each. They are the input
devices of the mirror array: every unit on a gate line copies its diode's current, so a threshold step between a
diode and the array's units is a gain error of that whole line. A difference between the two lines of one path
is a DC offset of that path (I or Q), which the trim removes with the rest of the offset. A difference between the
I pair and the Q pair is a gain mismatch of I against Q, which no trim removes and which moves the boundaries: 1% of
I/Q gain mismatch moves the worst boundary by about 0.3 deg.

The transconductors are not drawn yet. When they are, the four diodes must be drawn as array units and placed
with the array:

- The 160 diode units use the array's unit cell (1.5/8 um, gate along x, the same orientation and pitch) and sit
  inside the array's ring of dummy units, in rows added above and below the 16 rows of the array, so every diode
  unit sees the same neighbours as an array unit.
- Each diode's 40 units are split 20 above and 20 below, each unit point-symmetric with one of the other half
  through the array's centre, so every diode's centroid is the centre of the array, as every node's is. A linear
  gradient then moves all four lines alike, which is a common gain and leaves the boundaries where they are.
- In each added row the four lines alternate (gIp, gIn, gQp, gQn, then the reverse), so a gradient along a row
  also moves the four alike.
- Each diode's drain and gate join its gate line on the line's own metal3 track over the column, so no diode adds
  wire that the other three do not have, and the four lines keep equal capacitance.
- The array's placement listing then holds the diode units too, and its test (``tests/test_layout.py``) checks
  each diode's centroid against the array's centre with the node tolerance.
