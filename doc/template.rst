==============
Slice template
==============

The bf cells are full-custom slices drawn on a template of their own rather
than on sg13g2_stdcell rows. A slice holds one 4-bit digit as four bit rows of
3.78 um, the height of a kit row, and every cell uses the 1.2 V sg13_lv_nmos
and sg13_lv_pmos devices. Every generator reads the values below from
tech/template.toml, and tech/template.py checks them against the kit's rule
values when the table is loaded and refuses a value that breaks a rule. Rules
are named as in SG13G2 Layout Rules with their chapter in parentheses. Lengths
are in um, and heights are measured from the VSS edge of an R0 row.

The first template used a 5.04 um row with every gate column 0.74 um from the
next and a diffusion island for every stage. Its cells were 1.33 to 3.85 times
the area of their kit neighbours, so every cell was redrawn on the template
below, with shared diffusion and the contacted and uncontacted gate pitches
that the rules allow.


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
     - 9, track i centred at 0.42 × (i + 0.5)
     - tracks 0 and 8 lie under the rails
   * - Row height (bit pitch)
     - 3.78
     - 9 tracks
   * - Slice height
     - 15.12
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
     - 1.68
     - NW.c and NW.d (5.1) to the PMOS and NMOS bands
   * - NWell past the VDD edge
     - 0.31
     - merges with the NWell of the flipped row
   * - NWell past each side
     - 0.24
     - NW.c (5.1) at the outer PMOS, and NW.a (5.1) for a one-site cell
   * - pSD
     - from the NWell edge to 3.625
     - pSD.c and pSD.i (5.10) to the PMOS band, pSD.d and pSD.j (5.10) to the
       NMOS band
   * - pSD inside the VDD edge
     - 0.155
     - pSD.b / 2 (5.10)
   * - pSD past each side
     - 0.075
     - pSD.c (5.10) with the Activ side margin
   * - Activ from a cell side
     - 0.105
     - Act.b / 2 (5.5)
   * - Activ from a row edge
     - 0.105
     - Act.b / 2 (5.5)

The upper pSD of every cell spans its width plus the side overhang, so that
the pSD of neighbours merges and pSD.a and pSD.b (5.10) hold in every flip. It
stops pSD.b / 2 inside the VDD edge, so the pSD of two flipped rows keeps
pSD.b apart, and the PMOS band ends 0.305 below it for pSD.i. The only other
pSD is the substrate-tie island of bf_tap (section 6), which also stays pSD.b
/ 2 inside every edge.


3. Device bands and gate pitches
================================

NMOS devices are placed in the lower band and PMOS devices in the upper band.
Gate contacts sit on the two Metal1 tracks between the bands, and the inner
band limits and the reach of the diffusion straps are derived from those
tracks by tech/template.py.

.. list-table::
   :header-rows: 1
   :widths: 24 30 46

   * - Parameter
     - Value
     - Rule or reason
   * - NMOS band bottom
     - 0.40
     - drain straps clear the VSS rail by M1.b (5.16), and a tie island of the
       next row by pSD.j (5.10)
   * - Highest NMOS top
     - 1.25 (derived)
     - Cnt.e (5.14) to a gate contact on track 3
   * - Lowest PMOS bottom
     - 2.11 (derived)
     - Cnt.e (5.14) to a gate contact on track 4
   * - PMOS band top
     - 3.32
     - pSD.i (5.10) below the inset pSD edge
   * - Gate tracks
     - 3 and 4
     - the gap between the bands
   * - Diffusion straps
     - up to 1.145 in the NMOS band, from 2.215 in the PMOS band (derived)
     - M1.b (5.16) from a gate pad that holds a Via1 landing
   * - Contacted gate pitch
     - 0.51
     - Gat.a + 2 Cnt.f + Cnt.a (5.8, 5.14)
   * - Uncontacted gate pitch
     - 0.31
     - Gat.a + Gat.b (5.8)
   * - Gate pad
     - 0.32 × 0.29 Metal1
     - a Via1 landing with its endcaps (5.19), and M1.d (5.16)

The widest single finger is therefore 0.85 for NMOS and 1.21 for PMOS. The
strip builder in layout/cmos.py places the devices of a cell on shared
diffusion in the Euler order that the cell gives, a contacted column half the
contacted pitch from each gate and an uncontacted stack node at the
uncontacted pitch. Where the device widths of neighbouring gates differ, the
Activ steps at the column between them and the contacts stay within the
narrower device. A column may be widened where a gate pad beside a finger
needs Gat.b to the next finger. The builder refuses a strip that starts or
ends with a gate, a device that leaves its band and a width off the 10 nm
gate grid.

A Metal1 strap that joins NMOS and PMOS drains crosses the gap, so no gate pad
can sit at a finger next to it at the contacted pitch. Pads are therefore
placed at the finger where the neighbouring columns stay in their bands, or
beside the finger over a supply column or an island end, joined by a poly
stub of Gat.a height. A split gate takes its two halves on poly bars that pass
under the straps to pads of their own.


4. Configuration and routing tracks
===================================

Configuration lines and routing use fixed Metal3 tracks in every row.

.. list-table::
   :header-rows: 1
   :widths: 24 30 46

   * - Line
     - Layer
     - Position
   * - WL, RWL
     - Metal3
     - tracks 1 and 7
   * - RWLB
     - Metal3
     - track 6
   * - WLB, inside bf_cfgbit only
     - Metal3
     - track 2
   * - BL
     - Metal2
     - 0.24 from the left side of bf_cfgbit
   * - RBL
     - Metal2
     - 0.24 from the right side of bf_cfgbit
   * - Horizontal routing
     - Metal3
     - tracks 3, 4 and 5
   * - Vertical routing
     - Metal4
     - channel and block routing

Because an MX row turns track k into track 8 - k, the word-line tracks (the
WLB segment's track 2 among them) and the routing set map onto themselves.
Tracks 0 and 8 stay free, because a rail via's Metal3 landing lies within M3.b
(5.17) of them. tech/template.py refuses a Metal3 track that is shared between
a word line and a routing track, that lies at a rail or that breaks the
symmetry.

RWLB is a line made once per row, which saves two devices in each of the 384
bits of the 4 by 4 array. WLB is not a line. bf_cfgbit makes it from WL with
an inverter of its own, because its write gate passes BL until WLB rises, so
the bit's setup, hold and pulse width and its write time hold for WL alone,
whatever drives WL, and no skew between WL and a complement needs a limit.
Inside bf_cfgbit, track 2 carries the Metal3 segment that takes WLB from the
inverter back to the write gate, and the LEF writes it as an obstruction.
Tracks 2 and 6 therefore stay off the routing set in both flips, which
leaves three routing tracks a row, twelve a slice.

The template's tracks lie half a pitch off the default tracks of the kit's
technology LEF (Metal1 and Metal3 at multiples of 0.42 um, Metal2 at
multiples of 0.48 um), so the block's place-and-route script must make its
tracks with a 0.21 um offset on Metal1, Metal3 and Metal5 and a 0.24 um
offset on Metal2 and Metal4. Word-line and bit-line pins of a row cell end
Mn.b / 2 (5.17) inside its sides and edges (config_pin_inset), so that two
configuration cells placed side by side never join their lines. Lines that run
from edge to edge exist only inside an array drawn as its own cell.


5. Pins and abstracts
=====================

Signal pins are on Metal1 and at least 0.21 wide, a Via1 landing with its
enclosure (V1.c, V1.c1), and are centred on a Metal2 track of the row where
the device order allows. The LEF writer (layout/lef.py) writes every metal
shape and every drawn Via1 and Via2 cut under its pin's PORT or under OBS, and
the build refuses a cell whose LEF leaves out a drawn cut, because a router
that does not see a cut places its own via beside it and breaks V1.a, V1.b and
M2.c1. Metal2 that runs across a cell, the A and AB lines of bf_dlyasym, is
written as a pin shape or an obstruction.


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
     - bf_tap, 0.96 wide, CLASS CORE WELLTAP
     - two sites
   * - Tap to tap in a row
     - at most 36
     - LU.a and LU.b (7.2) allow 20 um to a tie
   * - Row ends
     - a bf_tap at both ends of every row
     - LU.a and LU.b (7.2)
   * - Substrate tie
     - on its own pSD island, 0.155 inside every edge of bf_tap
     - pSD.b / 2 (5.10), pSD.d and pSD.j (5.10) to the NMOS of the next cell
   * - NWell tie
     - under the VDD rail, 0.105 inside the cell sides and the VDD edge
     - Act.b / 2 (5.5), and pSD.d1 (5.10) to the pSD that a neighbour carries
       past its side

bf_tap draws no upper pSD. LVS of bf_tap alone does not judge its ties to the
wells; the routed check of sign-off compares the body of every transistor, and
the routed block is not built yet.


7. Cells drawn
==============

The cells below are drawn on the template, each 3.78 high. The area is that
of the cell boundary, and the ratio is the area over that of the nearest
sg13g2_stdcell cell. The figures are from the LEF views that ``make views``
writes.

.. list-table::
   :header-rows: 1
   :widths: 18 26 10 12 10 24

   * - Cell
     - Function
     - Width
     - Area (um2)
     - Ratio
     - Nearest sg13g2_stdcell cell
   * - bf_inv_1
     - inverter
     - 1.44
     - 5.4432
     - 1.00
     - sg13g2_inv_1
   * - bf_buf_1
     - buffer
     - 1.92
     - 7.2576
     - 1.00
     - sg13g2_buf_1
   * - bf_nand2_1
     - NAND2, the ring enable
     - 1.92
     - 7.2576
     - 1.00
     - sg13g2_nand2_1
   * - bf_tiehi, bf_tielo
     - tie cells
     - 1.44
     - 5.4432
     - 0.75
     - sg13g2_tiehi, sg13g2_tielo
   * - bf_tap
     - NWell and substrate tie
     - 0.96
     - 3.6288
     - none
     - none
   * - bf_fill_1, _2, _4
     - fill
     - 0.48, 0.96, 1.92
     - 1.8144, 3.6288, 7.2576
     - 1.00
     - sg13g2_fill_1, _2, _4
   * - bf_tbuf
     - tri-state routing buffer
     - 3.36
     - 12.7008
     - 0.70
     - sg13g2_ebufn_2
   * - bf_dlyasym
     - asymmetric delay line
     - 8.64
     - 32.6592
     - 2.00
     - sg13g2_dlygate4sd3_1
   * - bf_cfgbit
     - configuration bit
     - 4.80
     - 18.1440
     - 0.59
     - sg13g2_dlhq_1
   * - bf_mux4
     - 4:1 routing mux
     - 11.52
     - 43.5456
     - 1.14
     - sg13g2_mux4_1

Two blocks are drawn from these cells. bf_cfgbit2 holds two bits and a tap
(10.56 wide) and shows that the word and bit lines of two bits side by side
stay apart. bf_tapstack (54.24 by 22.68) holds every row cell between taps in
an MX row and in an R0 row, with rows of bf_tap above and below both, as
tapcell places taps in alternate rows. Sign-off judges both as cells.

The stretch rows of the specification measure a cell's bounding box, which
includes the NWell and pSD past the sides, so they read larger than the
boundary areas above (bf_tbuf 16.63, bf_dlyasym 39.49, bf_cfgbit 22.86 and
bf_mux4 51.96 um2 in the sign-off run of this datasheet).

Pictures of every cell beside its kit neighbour at one scale, with the Activ
share and pin access of both, are in Layout beside sg13g2_stdcell, and delay,
input capacitance and energy in Comparison with sg13g2_stdcell.

bf_tbuf is smaller than sg13g2_ebufn_2 because its output stage is one finger
of 0.84 um NMOS and 1.20 um PMOS, the widest that the bands hold, against two
fingers of twice that in the kit cell, so it drives about half as hard.
bf_dlyasym holds 20 minimum-length devices in five diffusion islands, because
its two side inputs reach every stage and the gap carries only two tracks.
Its A and AB side inputs therefore run on two Metal2 lines over the bands,
and it misses the 25 um2 goal for minimum-length stages. The kit cell makes
its delay with four stages, two of them long-channel devices. bf_cfgbit holds
14 devices on 4.80 um, 0.59 times the area of sg13g2_dlhq_1, and misses the
15.42 um2 goal by two sites. Two of its devices are the inverter that makes
WLB from WL, as the kit latch makes its gate complement. Its diffusion needs
one break and 4.71 um with its side margins, 0.39 um more than nine sites
hold. Its devices are 0.30 um to 0.75 um wide, so Activ covers 21 % of it
against 33 % of the kit latch, whose output and clock devices are 0.74 um to
1.12 um wide. bf_tiehi and bf_tielo
have less Activ than their kit cells (17 % and 13 % of the cell against 38 %
and 34 %), because each holds two small devices that only hold a rail, and
they are a quarter narrower. bf_mux4 is a two-level transmission-gate tree
with a restoring output and 24 devices on seven diffusion islands, which take
21 sites. Three select risers between pin straps and the moves that put every
pin on a Metal2 track take three more, so it is 1.14 times sg13g2_mux4_1,
whose inputs drive clocked inverters. Its devices are 0.40 um to 1.12 um wide,
so Activ covers 24 % of it against 39 % of the kit cell. Its I0/I1 and I2/I3
halves are mirror images about the S1 chain.

The Z pin of bf_tbuf lies off the Metal2 tracks of the row, because the
output column sits where the split gate and the enable inverter leave it, so
a router must land off a track or add a Metal1 jog. The routed block lands
on it without a violation in the kit's deck.
