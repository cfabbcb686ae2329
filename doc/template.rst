==============
Slice template
==============

The bf cells are full-custom slices drawn on a template of their own rather
than on sg13g2_stdcell rows. A slice holds one 4-bit digit as four bit rows,
and every cell uses the 1.2 V sg13_lv_nmos and sg13_lv_pmos devices. Every
generator reads the values below from tech/template.toml, and tech/template.py
checks them against the kit's rule values when the table is loaded and refuses
a value that breaks a rule. Rules are named as in SG13G2 Layout Rules with
their chapter in parentheses. Lengths are in um, and heights are measured from
the VSS edge of an R0 row.


1. Site and rows
================

The site and the rows are set as follows.

.. list-table::
   :header-rows: 1
   :widths: 24 30 46

   * - Parameter
     - Value
     - Rule or reason
   * - SITE
     - bf_site, CLASS CORE, SYMMETRY X Y
     - own site of the library
   * - SITE width
     - 0.48
     - Metal2 pitch of the kit's technology LEF
   * - Track pitch
     - 0.42
     - Metal1 and Metal3 pitch of the technology LEF, at least M1.a + M1.b
       (5.16) and Mn.a + Mn.b (5.17)
   * - Tracks a row
     - 12, track i centred at 0.42 × (i + 0.5)
     - tracks 0 and 11 lie under the rails
   * - Row height (bit pitch)
     - 5.04
     - 12 tracks
   * - Slice height
     - 20.16
     - four rows, one 4-bit digit
   * - Row orientation
     - R0 and MX alternately
     - neighbouring rows share a rail, and rows that meet at VDD share the
       NWell

Every cell width is a multiple of the SITE width, and every shape lies on the
5 nm manufacturing grid (grid, 3.1).


2. Rails, wells and implants
============================

Every row cell draws its rails, its NWell and its upper pSD from the values
below, so that cells abut in any order and in either flip.

.. list-table::
   :header-rows: 1
   :widths: 24 30 46

   * - Parameter
     - Value
     - Rule or reason
   * - Metal1 rail width
     - 0.48, centred on the row edge
     - M1.a (5.16)
   * - NWell edge
     - 2.31
     - NW.c and NW.d (5.1) to the PMOS and NMOS bands
   * - NWell past the VDD edge
     - 0.31
     - merges with the NWell of the flipped row
   * - NWell past each side
     - 0.24
     - NW.a (5.1) for a one-site cell
   * - pSD edge
     - on the NWell edge, pSD up to the VDD edge
     - pSD.c and pSD.i (5.10) to the PMOS band, pSD.d and pSD.j (5.10) to the
       NMOS band
   * - pSD past each side
     - 0.07
     - pSD.c (5.10) with the Activ side margin
   * - Activ from a cell side
     - 0.12
     - Act.b / 2 (5.5)
   * - Activ from a row edge
     - 0.12
     - Act.b / 2 (5.5)

The upper pSD of every cell spans its width plus the side overhang, so that
the pSD of neighbours merges and pSD.a and pSD.b (5.10) hold in every flip.
The only pSD that stops short of a cell side is the substrate-tie island of
bf_tap (section 6).


3. Device bands
===============

NMOS devices are placed in the lower band and PMOS devices in the upper band.
Gate contacts sit on Metal1 tracks between the bands, and the two inner band
limits are derived from those tracks by tech/template.py.

.. list-table::
   :header-rows: 1
   :widths: 24 30 46

   * - Parameter
     - Value
     - Rule or reason
   * - NMOS band bottom
     - 0.40
     - drain straps clear the VSS rail by M1.b (5.16)
   * - Highest NMOS top
     - 1.67 (derived)
     - Cnt.e (5.14) to a gate contact on the lowest gate track
   * - Lowest PMOS bottom
     - 2.95 (derived)
     - Cnt.e (5.14) to a gate contact on the highest gate track
   * - PMOS band top
     - 4.64
     - drain straps clear the VDD rail by M1.b (5.16)
   * - Gate tracks
     - 4, 5 and 6
     - between the bands and clear of the rails
   * - Diffusion contact to gate centre
     - 0.37
     - M1.b (5.16) between a gate pad and a contact strap, and Cnt.f (5.14)
   * - Contacted gate pitch
     - 0.74
     - twice the diffusion contact to gate centre

A stage generator refuses a device that leaves its band. Gate finger widths
are multiples of 10 nm.


4. Configuration and routing tracks
===================================

Configuration lines and routing use fixed tracks in every row.

.. list-table::
   :header-rows: 1
   :widths: 24 30 46

   * - Line
     - Layer
     - Position
   * - WL
     - Metal3
     - track 9
   * - RWL
     - Metal3
     - track 2
   * - BL
     - Metal2
     - 0.72 from the left side of bf_cfgbit
   * - RBL
     - Metal2
     - 0.72 from the right side of bf_cfgbit
   * - Horizontal routing
     - Metal3
     - tracks 3, 5, 6 and 8
   * - Vertical routing
     - Metal4
     - channel and block routing

Track k is centred at 0.42 (k + 0.5) um. Because an MX row turns track k into
track 11 - k, the word-line pair and the routing set each map onto themselves.
tech/template.py refuses a Metal3 track that is shared between a word line and
a routing track, that lies under a rail, or that breaks this symmetry. The
template's tracks lie half a pitch off the default tracks of the PDK
technology LEF (Metal1 and Metal3 at multiples of 0.42 um, Metal2 at multiples
of 0.48 um), so the block's place-and-route script must make its tracks with a
0.21 um offset on Metal1, Metal3 and Metal5 and a 0.24 um offset on Metal2 and
Metal4. Word-line and bit-line pins of a row cell must end Mn.b / 2 (5.17)
inside its sides and edges (config_pin_inset), so that two
configuration cells placed side by side never join their lines. Lines that run
from edge to edge exist only inside an array drawn as its own cell. bf_cfgbit,
the first cell with these pins, is not drawn yet.


5. Power straps
===============

The block and the die are powered by horizontal straps on Metal5 and a
vertical grid on TopMetal1. Their width and pitch will be set with the routed
block, which is not built yet.


6. Tap policy
=============

Row cells carry no well ties. The wells are tied by bf_tap, which is placed as
follows.

.. list-table::
   :header-rows: 1
   :widths: 24 30 46

   * - Parameter
     - Value
     - Rule or reason
   * - Tap cell
     - bf_tap, 1.44 wide, CLASS CORE WELLTAP
     - three sites
   * - Tap to tap in a row
     - at most 36
     - LU.a and LU.b (7.2) allow 20 um to a tie
   * - Row ends
     - a bf_tap at both ends of every row
     - LU.a and LU.b (7.2)
   * - Substrate tie
     - on its own pSD island, 0.155 inside every edge of bf_tap
     - pSD.b / 2 (5.10), and pSD.d (5.10) to the NMOS of the next cell with
       the Activ side margin
   * - NWell tie
     - in a pSD window in the PMOS band
     - pSD.l (5.10) for the window, pSD.d1 (5.10) to the tie

The pSD around the window matches every other cell at the sides and edges.
LVS of bf_tap alone does not judge its ties to the wells. The routed check of
sign-off compares the body of every transistor, and the routed block is not
built yet.


7. Cells drawn
==============

The cells below are drawn on the template now, each 5.04 high. The area is
that of the cell boundary, as the lvs check of signoff run signoff/slices.toml
reports it.

.. list-table::
   :header-rows: 1
   :widths: 18 30 12 14 26

   * - Cell
     - Function
     - Width
     - Area (um2)
     - Nearest sg13g2_stdcell cell
   * - bf_inv_1
     - inverter
     - 1.44
     - 7.2576
     - sg13g2_inv_1
   * - bf_tap
     - NWell and substrate tie
     - 1.44
     - 7.2576
     - none
   * - bf_fill_1
     - fill, one site
     - 0.48
     - 2.4192
     - sg13g2_fill_1
   * - bf_fill_2
     - fill, two sites
     - 0.96
     - 4.8384
     - sg13g2_fill_2
   * - bf_fill_4
     - fill, four sites
     - 1.92
     - 9.6768
     - sg13g2_fill_4
   * - bf_dlyasym
     - asymmetric delay line
     - 12.48
     - 62.8992
     - sg13g2_dlygate4sd3_1
   * - bf_tbuf
     - tri-state routing buffer
     - 5.28
     - 26.6112
     - sg13g2_ebufn_2
   * - bf_buf_1
     - buffer
     - 2.40
     - 12.0960
     - sg13g2_buf_1
   * - bf_nand2_1
     - NAND2, the ring enable
     - 2.40
     - 12.0960
     - sg13g2_nand2_1
   * - bf_tiehi, bf_tielo
     - tie cells
     - 1.44
     - 7.2576
     - sg13g2_tiehi, sg13g2_tielo
   * - bf_cfgbit
     - configuration bit
     - 9.60
     - 48.3840
     - sg13g2_dlhq_1

bf_cfgbit2, two bf_cfgbit and a bf_tap drawn as a block (20.64 um wide), shows
that the word and bit lines of two bits side by side stay apart. bf_dlyasym,
bf_cfgbit and bf_tbuf miss the specification's area goals (16.33, 15.42 and
18.14 um2) and stand on the pending list. Delay and energy against the kit
cells are compared in the kit comparison.
