=============
Design review
=============

benchfabric is a library of pitch-matched slice cells for the IHP SG13G2 PDK,
drawn with the 1.2 V sg13_lv devices for a digit-serial reconfigurable fabric,
together with the ring oscillators, configuration chain, switch-box array and
pad ring of a shuttle die that measures how well configuration and routing
cells hold matched delays. Its plan, benchfabric architecture, was examined for
faults before design work began and again after the first cells were drawn.

The table below lists each fault with a failing case. Rows R1 to R10 and P1
come from the first review of the plan, D1 to D3 were found by sign-off runs
while the first cells were drawn, S1 and S2 come from the second review of
the plan, A1 to A5 come from the review of the changes made while the
first cells were drawn, E1 to E4 were found by the characteriser, its
checks and the ring calibration, and F1 to F5 by the three-state and latch
cells. T1 to T3, C1 to C3, C5, C6 and C8 come from the review of the revised plan, G1
to G12 were found while the library was moved onto the 3.78 um template,
H1 to H8 while the lean configuration bit was chosen, drawn and benched, and
J1 to J7 while the Liberty was timed in OpenSTA and the slice block was
routed, K1 to K5 while the routing mux was chosen, drawn and benched, L1 and
L3 by the bit-line check, L2 on a line that also loads a mux input, and L4 by
the three-state disable check.
Section numbers refer to benchfabric architecture. Rows whose part is not
built yet name the test or run that will cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R1
     - Every ring oscillator had two inversions in its loop (the NAND2 enable
       plus an inverter behind the non-inverting mux, buffer or delay-line
       stages). An even loop latches, so no period could be measured.
     - serious
     - Every loop holds exactly one inversion, the bf_nand2_1 enable. The
       structure generator counts the inversions of each loop from the Verilog
       functions and refuses an even count (section 10.1).
     - Not built yet. A unit test of the generator with an odd and an even
       loop, and the ring bench at tt and ss, will cover it.
   * - R2
     - Word and bit lines that ran to the sides of bf_cfgbit joined WL of two
       bits placed side by side (and BL of rows above and below), so the
       routed block would fail LVS.
     - serious
     - Configuration pins end Mn.b / 2 inside the cell's sides and edges.
       Lines run edge to edge only inside an array drawn as its own cell
       (section 4).
     - Not built yet. Abutment of two bf_cfgbit on different WL nets with
       LVS, and LVS of the routed block, will cover it.
   * - R3
     - The Liberty ring prediction doubled a sum that already held rise and
       fall, giving twice the period (605.8 ps against 310.0 ps on a
       five-stage probe ring). On the kit's 7 by 7 index every ring operating
       point fell in the first grid cell, where interpolation was 3 to 11 %
       low, and a pin capacitance 1.31 times off moved the prediction by 8 %
       while still passing sign-off.
     - serious
     - The period is the sum over stages of cell_rise plus cell_fall, taken
       once. Inner index points sit in the ring operating range, and pin
       capacitance is charge over swing under a ramp. The 5 % limit is the sum
       of ramp bias (2.5 %), interpolation residual (1 %) and pin capacitance
       error (1.5 %) (sections 8 and 11).
     - Unit tests of char/ring.py against a five-stage case worked out on
       paper, with a doubled sum that must fail; the between-grid-point
       table check (``make midpoints``); the bf_inv_1 ring calibration at tt
       and ss (``make calibration``). The ring bench is not built yet.
   * - R4
     - Characterisation with 7 by 7 tables and setup and hold bisected at
       every point needed 14,000 to 16,000 runs a corner for constraints
       alone, one to two hours on two cores against a 12-minute budget. The
       stage budgets added up to the whole 60 minutes of CI.
     - serious
     - Table sizes are set from the measured cost of one run, and constraints
       use seeded bisection. Budgets are in core-minutes and
       add up to 46 minutes on two cores (sections 8 and 14).
     - CI's printed stage times. The delay tables are measured; constraint
       tables are not built yet. The planned library's estimate stands on the
       pending list (row E3).
   * - R5
     - The planted faults could not be caught as set up. Without a fault build
       sign-off re-simulated the clean layout, ``signoff extract`` refused a
       layout-only patch, a full ``make`` in each copy overran CI, and the
       storage node of bf_cfgbit had no label for a bench to probe.
     - serious
     - Each fault has a narrow build that redraws and re-extracts only what
       its patch touches. Bench and logic faults patch schematic and layout
       alike, the storage node is labelled on metal, and a bench prints a
       failing figure when an edge is missing (sections 6.1 and 13).
     - The sign-off faults check with dlyasym_bypass. The other three faults
       are not built yet.
   * - R6
     - In a probe run of the plan review, bf_cfgbit with its feedback cut
       kept its value through a 10 us hold (end-point droop 19 to 196 mV at ss
       with BL toggling, 49 mV at tt for a stored 1), so a 5 % droop limit
       passed the broken cell.
     - moderate
     - BL is held at the complement of the stored value, both values are run,
       the largest excursion over the hold is judged at 25 C and 125 C, and
       the limit is 10 mV (section 11).
     - Not built yet. Spec row cfgbit_retention with the feedback-cut fault
       will cover it.
   * - R7
     - ngspice trnoise does not repeat from run to run, even with a fixed seed
       (sigma over mean of 3.089e-3, 3.085e-3 and 3.193e-3 on one deck), so a
       limit near the figure would pass and fail on the same build.
     - moderate
     - The limit is 1 %, four times the expected figure, and the report gives
       the spread of three runs beside the figure (section 11).
     - Not built yet. The ring_*_noise spec rows and the matched-delay report
       will cover it.
   * - R8
     - OpenROAD ``tapcell -distance 36`` places taps 72 um apart in inner rows
       and none within 36 um of a row end, which breaks LU.a and LU.b
       (20 um to a tie).
     - moderate
     - ``tapcell -distance 18`` is used, and the script places the taps at
       both row ends (section 9).
     - Not built yet. DRC of the routed block will cover it, or a tool: row
       with the project's own tap-distance check on the DEF if sign-off does
       not judge LU rules there.
   * - R9
     - The kit's rule file holds text ("No value" for LBE_h), names rules with
       an underscore, and carries LU and Seal rules outside chapter 5. A
       loader that reads every entry as a number stops every build.
     - moderate
     - Only the listed rules are read, each key's first underscore becomes a
       dot, and each rule is cited with its chapter of SG13G2 Layout Rules
       (section 3).
     - Unit tests in tests/test_rules.py and tests/test_template.py.
   * - R10
     - DRC of the die took at least 400 core-seconds on a bare pad ring, and
       the noise bench at 200 periods on five rings took up to 2,800
       core-seconds. Together they filled the sign-off stage.
     - moderate
     - The die has its own sign-off configuration and budget line. The noise
       bench runs 100 periods of each ring core without its divider (sections
       10.4 and 14).
     - Not built yet. CI's printed stage times will cover it once the die and
       the noise bench exist.
   * - P1
     - A tap cell whose pSD stopped 0.10 um short of its sides broke pSD.a and
       pSD.b when abutted to itself in every flip. A probe made while the plan
       was written found it.
     - serious
     - pSD that reaches a cell side spans the whole cell width, and pSD that
       does not stays clear of the side, so that neighbours merge in every
       flip (section 4).
     - Sign-off abutment check.
   * - D1
     - A bf_tap with its ties centred on the row edges, or with its
       substrate-tie pSD past the VSS edge, broke pSD.j (pSD within 0.30 um of
       an NFET gate in the next row) and pSD.a (a pSD neck at a staggered tap)
       in the abutment check.
     - serious
     - The substrate tie sits on its own pSD island, pSD.b / 2 inside every
       edge of bf_tap. The upper pSD of every other cell spans its width plus
       psd_side_overhang. This replaces the ties on the row edge of section
       4; the NWell tie has since moved under the VDD rail (row C1).
     - Sign-off abutment check; bf_tapstack.
   * - D2
     - Drawn as the alternating NAND2 and NOR2 chain of section 6.4, the delay
       line takes AB for its NOR side inputs from its first stage, which is
       the only source of AB. The stage after it would then be a NOR2 with
       both inputs on AB.
     - moderate
     - The rising path is INV, INV, NAND2, NOR2, NAND2, NOR2, with A on the
       NAND2 side inputs and AB on the NOR2 side inputs. A falling input
       passes two stages, the first inverter and the last NOR2.
     - Sign-off logic check at tt and ss, and spec row dline_ratio with the
       dlyasym bench (2.86 at tt and 2.95 at ss).
   * - D3
     - The kit's rule file has no Mn.c1 (the Metal2 endcap over Via1), so
       the rule table cannot give the via primitive its upper endcap.
     - minor
     - The via primitive takes the upper endcap from Vn.c1, which holds the
       same 0.05 um endcap.
     - Sign-off drc check.
   * - S1
     - The 4 by 4 switch-box array cannot load or read back its 384
       configuration bits on the die (16 tiles of 4 tracks by 6 switches, each
       with its bf_cfgbit). bf_chain16 loads only its own sixteen bits, and
       even a 20 by 20 matrix of word and bit lines needs 80 lines against
       about 50 pads on a 1.4 mm ring. DRC and LVS still pass, so the array
       could ship unusable.
     - serious
     - None yet. bf_array4x4 will get a bf_cfgff data chain on BL and RBL and
       a strobed row-select chain for WL and RWL, both reached from pads.
     - Not built yet. A bench that loads the array, reads it back and passes
       a signal through it will cover it.
   * - S2
     - A mux ring (five inverting gates and one transmission gate, a period
       of about 300 ps at tt) runs about as fast as a bf_cfgff scan
       flop with Q fed back to D can toggle. The divider may then miss edges,
       while every ring row still passes because it measures the loop itself.
     - serious
     - The loops keep their natural length. The first divider stage is a
       toggle of the fastest latch pair (bf_latnn into bf_latpp with an
       inverter back), bf_cfgff stages follow, and the division ratio is
       fixed (section 10.1).
     - Not built yet. The ratio bench at tt and ss through sign-off, and at
       the fast corner as a project bench, will cover it.
   * - A1
     - The changed plan gave the NWell-tie window of bf_tap as 0.62 by
       0.40 um, which encloses 0.248 um2 of pSD-free area and breaks pSD.l
       (0.25 um2) in every tap. The drawn window is 0.70 by 0.36 um
       (0.252 um2), which the drc check passes.
     - serious
     - The window primitive refused a pSD window that enclosed less than
       pSD.l. On the 3.78 um template bf_tap draws no upper pSD and needs no
       window (row C1), so the primitive and its test were removed.
     - Sign-off drc check on bf_tap and bf_tapstack.
   * - A2
     - Three Metal2 crossing tracks between the device bands are too few for
       bf_cfgbit (the storage node must pass under RBL) and for the mirrored
       paths of bf_mux4 (five nets in one cut). Found by reasoning, not by a
       run.
     - moderate
     - None yet. In-cell Metal2 may use any track from 1 to 10 as an
       obstruction, and BL and RBL sit over outer contacts at opposite ends
       of bf_cfgbit. The template is settled again when those cells are
       drawn.
     - Not built yet. The drc and lvs checks of bf_cfgbit and bf_mux4 will
       cover it.
   * - A3
     - The changed plan put RWL at y = 0.63 um, which is track 1 and not
       track 2 (y = 1.05 um). The routing set {3, 5, 7, 8} becomes
       {3, 4, 6, 8} in an MX row.
     - minor
     - Routing uses tracks {3, 5, 6, 8}, and tech/template.py refuses a
       word-line or routing set that an MX flip does not map onto itself.
     - Unit tests of the template check with unmirrored sets.
   * - A4
     - Every template track lies half a pitch off the default tracks of the
       PDK technology LEF, so a 0.20 um word line blocks two router tracks.
       A trial route on both grids closed with no violation.
     - minor
     - The block script makes its tracks with a 0.21 um offset on Metal1, 3
       and 5 and a 0.24 um offset on Metal2 and 4.
     - Not built yet. The routed block will cover it.
   * - A5
     - Bypassing any one stage of bf_dlyasym leaves Z stuck low, or inverted
       for the last stage, so no bypass gives a finite ratio. The planted
       fault is caught only if the bench turns a missing edge into a failing
       figure.
     - minor
     - The dlyasym bench prints a failing ratio when Z has no edge or the
       wrong polarity.
     - The dlyasym bench and its tests with stuck, inverted and missing
       edges (tests/test_dlyasym_bench.py); the dlyasym_bypass fault in the
       sign-off faults check.
   * - E1
     - The characteriser ran ngspice with its default trtol, which let the
       step grow across slow input ramps. The fall transition of bf_dlyasym
       at 0.7 ns input slew came out 81.3 ps against 62.4 ps in the sign-off
       arcs check (30 % high), and 158 ps against 79.6 ps at 2.5 ns.
     - serious
     - Every characterisation deck uses Gear integration with trtol = 0.15.
       The same point then gives 62.4 ps.
     - Sign-off arcs check at tt and ss.
   * - E2
     - On a 7 by 7 index the tables of bf_inv_1 were up to 2 % off ngspice
       halfway between grid points inside the ring operating window (slew up
       to 80 ps, load up to 12 fF) and up to 6.5 % outside it, against the
       1 % interpolation share of the ring budget.
     - serious
     - The index is 11 slews by 10 loads, with five slews and seven loads
       inside the window. The midpoint check holds delays to 1 % and
       transitions to 2 % inside the window, and every table to the arcs
       check's 5 % or 2 ps outside it.
     - ``make midpoints`` (char/midpoints.py) at tt and ss, with its unit
       tests.
   * - E3
     - At 110 points a table the cost measured with char/characterise.py on
       one worker is 0.035 s a point for bf_inv_1 and 0.44 s for bf_dlyasym, or 0.018 to 0.022 s a transistor
       a point. The planned library holds about 540 transistor-arcs, which
       puts its delay tables at 36 to 44 core-minutes for both corners
       against the 30-minute budget, before constraint tables. With
       bf_cfgbit built, the library so far takes 36 core-minutes in
       ``make views``, about 22
       of them for bf_cfgbit and most of those in setup, hold and
       pulse-width bisection.
     - moderate
     - None yet. The estimate stands on the pending list. Decks already alter
       the source and load in place instead of parsing the netlist again for
       every point, which cut the cost by 30 %.
     - CI's printed stage times once the cells are built.
   * - E4
     - The five-stage bf_inv_1 ring runs 2.00 % slower at tt and 2.52 % slower
       at ss in ngspice than its Liberty prediction. Its stages switch with
       slews of about 16 ps, below the 18.6 ps end point of the index, so the
       prediction extrapolates. At ss this exceeds the 2.5 % ramp-bias share.
     - moderate
     - None yet. The ring structures will be judged by their own spec rows.
       The calibration now fails past the 2.5 % share unless its corner is
       listed (J7); it read -1.99 % at tt and -2.22 % at ss in the last
       sign-off run of the bit.
     - ``make calibration`` at tt and ss.
   * - F1
     - A slow enable edge moves a three-state output before the enable
       crosses 50 %, so the enable and disable delays of bf_tbuf at 1.2 ns
       input slew came out below zero, and the characteriser refused them.
     - minor
     - Delays may be negative, as Liberty allows; transitions must stay
       positive. The midpoint check judges a negative delay by its size.
     - Unit tests of the point parser and of the midpoint check.
   * - F2
     - The sign-off arcs check does not simulate three-state disable arcs,
       and OpenSTA warned on disable arcs without transition tables.
     - minor
     - A disable arc is timed from the enable at 50 % to the output moving
       10 % of the supply through 10 kohm to the other rail, and its
       transition is the 20 % to 80 % time of that release. The midpoint
       check compares these tables with ngspice.
     - ``make midpoints``; sign-off liberty check.
   * - F3
     - A closed latch has two stable states at DC. Leakage of bf_cfgbit from
       an operating point landed in a mid-level state at ss (17.9 uW in
       place of about 1.5 nW), and 20 ns after a write the supply current had
       not settled.
     - moderate
     - A latch writes its data level first, and leakage is read 2 us into a
       transient. The figures then agree with the arcs check within its
       factor of 1.35.
     - Sign-off arcs check (leakage items of bf_cfgbit).
   * - F4
     - About 0.1 fF of wiring between BL and the storage wire of bf_cfgbit let
       a 50 ps BL edge move S by 16.8 mV at ss during a hold.
     - moderate
     - Short VSS and VDD Metal1 strips between BL and the S wire cut the
       disturbance to 5.4 mV. The retention bench holds BL at the
       complement and reads 0.07 mV.
     - Spec row cfgbit_retention and the cfgbit_feedback_cut fault.
   * - F5
     - The three-state tables of bf_tbuf and the read tables of bf_cfgbit miss
       5 % or 2 ps between grid points at loads of 1 to 2 fF and at slow
       enable edges.
     - minor
     - None yet. The misses stand on the pending list, and the midpoint
       check fails on any miss that is not listed. Rings do not switch
       these arcs.
     - ``make midpoints``.
   * - T1
     - Measured against sg13g2_stdcell, the cells of the 5.04 um template
       were 1.33 to 3.85 times the area of their kit neighbours, with device
       Activ on 18 to 29 % of a cell against 28 to 38 % in the kit, every gate
       column 0.74 um from the next and a diffusion island for every stage.
       bf_inv_1 had 14 % more input capacitance than sg13g2_inv_1 with the
       same devices, from 4.6 um of poly.
     - serious
     - The template moved to a 3.78 um bit pitch with the contacted (0.51)
       and uncontacted (0.31) gate pitches, and every cell was redrawn on
       shared diffusion in an Euler order (section 4). The template cells
       are now as wide as their kit cells or narrower, and bf_inv_1 reads
       1.08 times the kit's input capacitance at tt.
     - Layout beside sg13g2_stdcell and the area table of Comparison with
       sg13g2_stdcell, both rewritten from the build; the area goals that
       are still missed stand on the pending list.
   * - T2
     - The LEF wrote metal but no cuts. With tracks on the cell edges
       OpenROAD placed its own vias beside drawn cuts under bf_tbuf OE and
       bf_dlyasym A, and the kit's deck then failed V1.a, V1.b and M2.c1.
       Output pins 0.16 um wide were narrower than a Via1 landing.
     - serious
     - The LEF writer puts every drawn Via1 and Via2 cut under its pin or
       OBS, and the build refuses a cell whose LEF leaves one out. Signal
       pins are at least 0.21 um wide (sections 4 and 9).
     - LEF writer tests with a cut dropped, moved or put on a metal layer,
       which must fail; sign-off lef check. The routed check is not built
       yet.
   * - C1
     - A tie centred on the row edge in a bf_tap that tapcell places under a
       logic cell of the next row overlaps that cell's Activ by 0.045 um,
       against Act.b of 0.21 um, and its pSD reaches 0.075 um onto NMOS
       Activ.
     - serious
     - Every cell keeps Activ Act.b / 2 and pSD pSD.b / 2 inside the row
       edges. bf_tap holds its substrate tie on an island 0.155 um inside
       every edge, and its NWell tie under the VDD rail 0.105 um inside.
     - bf_tapstack, every row cell with bf_tap above and below it in both
       flips, in the sign-off drc and abutment checks; template tests of
       the inset and the tie island against the next row's NMOS.
   * - C3
     - The planned library's characterisation came to about 240 core-minutes
       at the measured costs, against 120 for the whole CI on two cores. The
       setup, hold and pulse-width search of bf_cfgbit started one ngspice
       process for every trial.
     - serious
     - One ngspice process searches each constraint table, bisecting in its
       control script, and trials no longer carry a 1 ns search margin.
       The constraint runs of bf_cfgbit fell from 5.5 to 1.3 core-minutes,
       and the library from 37.6 to 26.1 core-minutes of make views. The
       characterisation datasheet keeps a cost model for each cell. It puts
       the planned library at 185.8 core-minutes against 30, most of it the
       long settling windows of the three-state and edge arcs, so the
       budget row stays on the pending list.
     - CI's printed stage times; the cost table of the characterisation
       datasheet; tests/test_sequential.py against a stand-in latch with a
       100 ps data delay.
   * - C5
     - A pSD that ends Mn.b clear of a cell side leaves a 0.21 um gap,
       under pSD.b (0.31 um), and a 0.06 um pSD strip in a one-site cell,
       under pSD.a.
     - moderate
     - pSD stops at least pSD.b / 2 short of a side or spans the full
       width. Only the tie island of bf_tap stops short.
     - Sign-off abutment check, which puts bf_fill_1 beside every cell, and
       bf_tapstack.
   * - C8
     - With 9 Metal3 tracks only track 4 maps onto itself under MX, and
       tracks 0 and 8 lie within M3.b of a rail via's Metal3 landing.
     - moderate
     - Word lines take the pairs 1 and 7 (WL, RWL) and 2 and 6 (WLB, RWLB),
       routing takes tracks 3, 4 and 5, and tracks 0 and 8 stay free. The
       complements get their pair now because a lean configuration bit saves
       four devices a bit with them as lines (section 4).
     - Template tests with a word line on track 0 and on track 8 and with
       unmirrored sets, which must fail. The routed block's DRC is not built
       yet.
   * - G1
     - With the pSD stopping pSD.b / 2 inside the VDD edge, a PMOS band
       up to 3.38 um leaves 0.245 um of pSD over the PFET gate, against
       pSD.i of 0.30 um.
     - serious
     - The PMOS band ends at 3.32 um, and tech/template.py refuses a band
       top that leaves less than pSD.i and pSD.c below the inset pSD.
     - Template tests just past the edge with pSD.i and pSD.c each the
       larger; sign-off drc check.
   * - G2
     - A gate pad at a finger whose neighbouring column carries a strap
       across the gap at the contacted pitch comes 0.0175 um from it, far
       under M1.b. A pad beside a finger over a column shared by two gates
       comes 0.04 um from the other finger, under Gat.b.
     - serious
     - Pads sit at a finger only where both neighbouring columns stay in
       their bands, or beside the finger over a supply column or an island
       end, and that column is widened until the pad's poly keeps Gat.b
       (0.05 um) or two pads on the two gate tracks keep M1.b diagonally
       (0.185 um).
     - Sign-off drc and abutment checks on every cell.
   * - G3
     - Where two devices of different width share a contacted column, a
       step in the Activ at the column centre leaves the wider device 0.19
       um of drain beside it, against Act.c of 0.23 um. Found while bf_cfgbit
       was drawn; a step at an uncontacted node cannot keep Act.c at all.
     - moderate
     - The strip builder carries the wider device's Activ to Gat.a / 2 +
       Act.c from its gate and refuses a step at an uncontacted node.
     - Strip builder tests of both; sign-off drc check.
   * - G4
     - In bf_tbuf the nets AN, OE and OEB all have to reach the output stage
       through a gap of two tracks that the Z strap crosses, and the output
       devices (1.00 and 1.50 um) exceed the widest single fingers that the
       bands hold (0.85 and 1.21 um).
     - moderate
     - The split gate of the output stage takes OE and OEB on poly bars that
       pass under the Z and OEB straps, and the output stage is one finger of
       0.84 and 1.20 um. The cell drives less than before and about half as
       hard as sg13g2_ebufn_2, which the datasheet states.
     - Sign-off drc, lvs and arcs checks of bf_tbuf; the kit comparison.
   * - G5
     - The side inputs A and AB of bf_dlyasym reach stages in all five
       islands, and with its chain on the two gap tracks they cannot share
       the gap.
     - moderate
     - A and AB run on Metal2 lines over the bands, on tracks 1 and 5, with
       drops to the side pads. The LEF writes the A line as pin metal and
       the AB line as an obstruction. The cell misses the 25 um2 goal for
       minimum-length stages.
     - Sign-off lef and drc checks; the area row on the pending list.
   * - G6
     - With the narrower output stages, bf_tbuf A to Z at ss and bf_dlyasym
       at 0.3 pF at ss had not settled within 2 % of a rail at the end of
       the characteriser's window, and the characteriser stopped.
     - moderate
     - The settling allowances of those arcs in char/cells.toml were raised
       (bf_tbuf 0.3 ns and 50 ns/pF, bf_dlyasym 40 ns/pF).
     - The characteriser itself, which refuses an unsettled point; sign-off
       arcs check.
   * - G7
     - A random draw of planted patches halved the NMOS of bf_inv_1 in
       schematic and layout alike, and once the views were refreshed only
       the midpoint test noticed, by chance. Nothing guarded a cell's drive.
     - serious
     - ``make kitcheck`` holds the delay of every compared arc and the input
       capacitance of every mapped pin at the common point to 1.15 times the
       kit cell's, unless char/cells.toml gives the cell another limit with
       its reason. A figure over its limit stands on the pending list.
     - Unit tests of the check (tests/test_kitcheck.py); the sign-off faults
       check with inv_weak_nmos.
   * - G8
     - The same draw cut the delay-line bench load from 5 fF to 1 fF. The
       ratio moved from 2.863 to 3.401 and still passed, because nothing
       stated the load and edge at which the ratio is measured.
     - moderate
     - A guard states the 20 ps edge and 5 fF load, checks the deck's
       parameters and requires the bench ratio to agree with the ratio of
       the typical Liberty at that point within 2 %.
     - tests/test_guards.py; the sign-off faults check with
       dlyasym_light_load.
   * - G9
     - The same draw exchanged A and B of bf_nand2_1 in schematic and layout
       alike, and it passed every check once the views were refreshed,
       because "A is the faster input" was only a comment.
     - moderate
     - A guard requires A to Y to be at least 2 % faster than B to Y on both
       edges at the common point and inside the ring window, at tt and ss.
     - tests/test_guards.py; the sign-off faults check with
       nand2_inputs_swapped.
   * - G10
     - The project's charge-over-swing capacitance read 3.748 fF on the
       kit's own sg13g2_inv_1 netlist at tt, against 2.867 fF in the kit's
       Liberty, so a capacitance ratio against the kit's Liberty carries
       the difference of the two methods.
     - minor
     - None yet. The capacitance misses stand on the pending list, and the
       pin-capacitance method is chosen in the next Liberty step
       (section 8).
     - ``make kitcheck``; the path check, not built yet.
   * - G11
     - The LEF writer took a macro's height from the row height, so
       bf_tapstack, six rows high, would have been written 3.78 um high.
     - minor
     - The LEF writer takes the height of the drawn boundary.
     - Sign-off lef check on bf_tapstack and bf_cfgbit2.
   * - G12
     - In the redrawn bf_cfgbit the NMOS and PMOS drains of S, SB and Q are
       joined through the finger of the gate that they drive, so each join
       carries two gate contacts and about 3 um of poly.
     - minor
     - None. S and SB hold static levels, and the poly of the Q join lies in
       series with the Q output. In the lean bit that replaced the cell only
       S is joined this way, through about 1.2 um of the forward inverter's
       finger.
     - Sign-off lvs and arcs checks; spec row cfgbit_retention.
   * - H1
     - The lean bit with a weak keeper (10 devices, keeper 0.15 um wide, an
       estimated 8 sites) failed its write in 6 of 40 mismatch samples at
       mos_fs, 1.08 V and 125 C, and at tt once its keeper was 0.25 um wide.
     - serious
     - The clocked keeper (12 devices, 9 sites, and 14 devices, 10 sites
       once it made its own WLB, row L1) is chosen. Its keeper is cut
       while WL is high, so the write never fights it, and none of its 40
       samples failed (slowest write 35 ps). See the candidates below.
     - ``python study/cfgbit/run.py --benches cfgwrite --corners fs
       --samples 40``; spec row cfgbit_write at tt and ss.
   * - H2
     - WL of the lean bit reads 3.74 fF at tt against 2.28 fF for GATE of
       sg13g2_dlhq_1. WL and WLB lie on neighbouring Metal3 tracks with
       1.10 fF between them in one bit, which counts twice because the lines
       switch in opposition.
     - moderate
     - None. The bit now makes its own WLB (L1), whose Metal3 segment still
       runs beside WL over part of the cell. The WL capacitance rows stand on
       the pending list.
     - ``make kitcheck``.
   * - H3
     - BL couples 14.4 aF into the stored node of the lean bit, against
       8.9 aF in the 20-device drawing, mostly from the BL line to the riser
       of S on the PMOS side.
     - minor
     - None. The supply shields are kept (54 aF without them), and the
       largest excursion over the retention hold is 0.12 mV. A Metal2 shield
       on track 1 would halve it but block that track.
     - Spec row cfgbit_retention.
   * - H4
     - In the first read bench the precharge of RBL for the second read
       started while RWL of the first read was still closing, and pulled a
       stored 1 down a further 3 mV. A stand-in bit with a known charge
       share showed it.
     - moderate
     - The precharge for the second read starts 0.3 ns after RWL closes.
     - tests/test_cfgbit_bench.py, the disturb against the charge-sharing
       calculation within 1 %.
   * - H5
     - Once trials lost their search margin, the new data of a pulse-width
       trial reached a slow latch only as the pulse opened, so the search
       measured a setup time. The stand-in latch read 59 ps against its
       31 ps floor.
     - moderate
     - The pulse opens 0.3 ns after its data has settled.
     - tests/test_sequential.py.
   * - H6
     - A write that crosses half the supply within the bench's 2 ps time
       step can be placed before WL's own midpoint, and then prints the
       failing figure of 1000 ns.
     - minor
     - None. The bit writes in 26 ps to 43 ps. The stand-in cases of the
       tests write in at least 20 ps.
     - tests/test_cfgbit_bench.py.
   * - H7
     - QB of the lean bit is the forward inverter's own output (0.40 um and
       0.60 um devices), and at ss it had not settled to 2 % of a rail at
       0.3 pF in the 25 ns/pF window of a drive-1 output.
     - minor
     - The arcs to QB settle for 50 ns/pF.
     - The characteriser, which refuses an unsettled point.
   * - H8
     - QB is also the bit's second storage node, and a switch gated by Q and
       QB moves it by 158 mV to 168 mV at each edge of the switch's channel,
       against 29 mV to 37 mV on S.
     - minor
     - None. The kick bench judges S and prints the QB and Q excursions.
       The keeper and the Q stage ride through them, and the bit holds at
       both corners.
     - Spec row cfgbit_kick.
   * - T3
     - An OpenSTA run of seven mixed cells, made in the review of the revised
       plan, read up to 14 % above ngspice at tt although every table agreed
       within 1 %. The three-state
       tables ignored the capacitance of Z that OpenSTA adds to its net, and
       the disable transitions held the RC of the characteriser's 10 kohm
       test resistor, which OpenSTA carried onto Z with OE tied high.
     - serious
     - Three-state tables are indexed by total load, the pin's own rise or
       fall capacitance included. Disable tables describe the driver
       turning off (J1). ``make paths`` measured the seven-cell path at
       +8.93 % (rise) and +13.49 % (fall) at tt with the Liberty of the
       previous commit, and at +1.35 % and +0.40 % with this one.
     - ``make paths`` at tt and ss; tests/test_tristate.py.
   * - C2
     - With three-state tables indexed by total load, sign-off's arcs check
       places the index value on the pin as an external capacitor, so at
       light loads it expects the delay of a load heavier by the pin's own
       capacitance.
     - serious
     - The index follows the kit's total-load convention. An arcs item that
       fails for this reason stands as a 'tool:' row with its figures, and
       the project's three-state index test stands in.
     - tests/test_tristate.py (table points at total load C against
       ngspice with C less the pin capacitance outside); the midpoint check
       of three-state arcs, which simulates the same way. The 33 arcs items
       that fail for this reason, four of them setup and pulse width of
       bf_cfgbit written with RWL high, stand as 'tool:' rows.
       tests/test_sequential.py finds those constraints unchanged with the
       read gate open and RBL loaded.
   * - C6
     - The 1.5 % pin-capacitance term of the 5 % ring budget assumed that
       charge over swing was within 2 % of the in-circuit charge.
     - moderate
     - The pin-capacitance study (J2) kept charge over swing. Its measured
       residual is the path check's error and the ring calibration's, which
       the characterisation datasheet gives.
     - ``make paths``; ``make calibration``.
   * - J1
     - A disable arc timed by the driver's current into an output held near
       its rail read the enable's kick through the gate-drain capacitance
       and the charge of the inner stack node: the current of bf_tbuf
       reversed its sign during a 19 ps enable edge. Timed by the output
       moving 10 % of the supply through 10 kohm with no load, it read
       -1.3 ns at a 2.5 ns enable edge, when the driver had only doubled its
       resistance.
     - moderate
     - Two copies of the cell share their inputs, and their outputs are held
       50 mV above and below the driven rail. The difference of the two
       currents is the driver's conductance alone. A disable ends when it
       falls to a tenth of its held value, and the transition is its 80 %
       to 20 % time. In the Liberty of this change bf_tbuf reads 26.6 ps
       (fall) and 1.7 ps (rise) at the fastest enable edge at tt, with
       transitions of 8.5 ps and 10.1 ps.
     - tests/test_tristate.py: a stand-in whose conductance follows OE
       linearly and as its square, with an OE kick, against the figures on
       paper.
   * - J2
     - Input capacitance taken as charge over the whole swing was thought to
       put gate-driving stages 8 to 21 % high. Once the three-state faults
       were mended, the pin-capacitance study found that charge over swing
       timed every path within 2.44 % of ngspice apart from the bit-line
       path, while charge to the 50 % point and a delay-matched capacitance
       (0.67 to 0.84 times it on the logic cells' pins, about equal on
       bf_cfgbit's) put the paths up to 11.5 % and the bf_inv_1 ring 17 % to
       19 % fast.
     - moderate
     - Charge over swing stays the library's method. The figures of all
       four methods are in the characterisation datasheet.
     - ``python study/pincap/run.py``; ``make paths``.
   * - J3
     - OpenSTA 3.1.0 keeps the slews of arcs whose input is tied, by tie
       cells and by case analysis alike, on the latest arrival: the disable
       transition of bf_tbuf landed on Z with OE tied high, and the tied
       B input of bf_nand2_1 raised the slew on Y from 19.30 ps to 21.75 ps.
     - moderate
     - The disable transitions are the driver's (J1). The other tied arcs
       are left as they are, and the path check includes their effect.
     - ``make paths``.
   * - J4
     - BL of an open bit loads its driver far more than the closed bit whose
       capacitance the Liberty states (1.54 fF at tt, sign-off's arcs check
       read 1.54 fF to 5.76 fF over the states), so a path that writes
       through an open bit times 8.7 % (tt) and 9.4 % (ss) fast on a rising
       edge.
     - moderate
     - None. A column presents closed bits but one, so the Liberty keeps the
       closed-bit load. The two rows stand on the pending list.
     - ``make paths`` (path cfgbit).
   * - J5
     - Power straps over the core would short bf_cfgbit's Metal2 BL and RBL,
       which stop 0.105 um inside the row edges, where a rail via's Metal2
       landing reaches 0.145 um (from the drawn dimensions; no strap over a
       bit was routed).
     - serious
     - The routed block keeps its TopMetal1 straps in the side margins. A
       block wider than a strap pitch needs BL and RBL to stop 0.355 um
       inside the row edges, or strap columns kept clear of bits.
     - The switch-box array and the die, whose routed DRC and LVS will judge
       it.
   * - J6
     - OpenROAD's initialize_floorplan snaps the core origin to whole rows: a
       5.46 um margin became 7.56 um and the block lost a row without a
       warning. pdngen sized a Metal5 ring with the width of TopMetal1,
       placed no TopVia1 at its corners and removed its Metal5 sides, so the
       block's grid has Metal1 rails and TopMetal1 straps only.
     - minor
     - Margins of whole rows. The block has no Metal5 ring.
     - The routed check of sign-off.
   * - J7
     - The Verilog models passed a floating input through (bf_dlyasym was
       ``assign Z = A``), where the transistors give an unknown, and the ring
       calibration exited 0 whatever its error.
     - moderate
     - The models are written with gate primitives and a latch primitive.
       The calibration fails past the 2.5 % ramp-bias share of the ring
       budget unless its corner stands on the pending list.
     - tests/test_verilog.py (an Icarus run of every model with each input
       floating); tests/test_ring.py.
   * - K1
     - The first two-level tree of bf_mux4 took the true gate of each
       transmission gate from the S pin and the complement from an inverter
       in the cell. Each input edge couples into the gates of its own path,
       and the stiff pin line and the soft inverter line answer differently,
       so the four paths spread 6.43 % (tt) and 6.70 % (ss) on the schematic
       at 20 ps and 5 fF, over the 5 % limit, and 1.74 % to 12.0 % as the
       select source went from 3 kohm to 10 kohm.
     - serious
     - Both gate lines of every transmission gate come from inverters in the
       cell (S to SB to ST). The schematic then spreads 0.09 % (tt) and
       0.16 % (ss) whatever drives S. Four more devices.
     - Spec row mux_spread (mux4 bench); ``python study/mux4/run.py``.
   * - K2
     - The drawn bf_mux4 mirrors its I0/I1 and I2/I3 halves about the S1
       chain, but the select lines and C reach the halves by different
       routes: I0 couples 0.028 fF into S0B against 0.367 fF from I1, and
       only I2 and I3 couple into C and CB. The extracted cell spreads
       1.64 % (tt) and 1.68 % (ss), inside the 5 % limit and over the 1 %
       goal.
     - moderate
     - None yet. The goal stands on the pending list.
     - Spec rows mux_spread and mux_spread_goal.
   * - K3
     - An input of a transmission-gate mux charges its whole selected path:
       I0 to I3 of bf_mux4 read 12.8 fF to 13.1 fF with the path selected,
       against 1.6 fF to 2.0 fF with it off and about 2.8 fF for the inputs of
       sg13g2_mux4_1. The selects pass two inverters before the gates, so S
       to Z is 1.5 to 2.3 times the kit cell's. The path resistance shields
       most of that charge from a driver's 50 % point: in the mux path of
       ``make paths`` OpenSTA times the bf_inv_1 that drives I0 80 % above
       ngspice and the mux stages behind bf_mux4 8 % to 11 % below, and the
       path comes within 3.03 % at tt and 2.45 % at ss.
     - moderate
     - None. The plan's mux is a pass-gate tree with a restoring output. The
       Liberty states the selected value, the datasheet prints both, and the
       kit rows stand on the pending list. The selects are configuration
       bits, static while the fabric runs.
     - ``make kitcheck``.
   * - K4
     - ngspice 45 draws agauss from a generator that ``set rndseed`` in
       .spiceinit leaves alone, so one seed gave a different mismatch sample
       on each run (seed 1: 7.96 % then 7.55 %). The mismatch samples of the
       configuration bit study were drawn that way.
     - moderate
     - Seeds are set with ``.option seed`` in the deck, which repeats, in
       both studies. The bit study's 40-sample write figures were drawn
       again with it.
     - tests/test_mux4_bench.py (one seed gives one figure twice).
   * - K5
     - bf_mux4 is 24 sites (43.55 um2) against 21 for sg13g2_mux4_1. Its 24
       devices on seven diffusion islands need 21 sites, and the select
       risers between pin straps and the moves that put every pin on a
       Metal2 track take three more. I1, I3 and S1 can be left on Metal2
       only between the cell's own Metal2 lines.
     - minor
     - None. The area goal stands on the pending list.
     - Stretch row mux4_area_goal; the routed block.
   * - L1
     - With WLB from an inverter of WL, the write PMOS passed BL until WLB
       rose. At tt a stored 0 needed -12.9 ps of hold where the Liberty
       allowed -151.1 ps.
     - serious
     - bf_cfgbit makes its own WLB.
     - ``make bithold``
   * - L2
     - The datasheet claimed every path but the bit-line path within its
       figure, but OpenSTA times a line that also loads a bf_mux4 input off
       the timed path slow, so hold checks there are optimistic.
     - minor
     - The sentence names it.
     - Reading.
   * - L3
     - Constraint tables ended at 0.5 ns while WL took 2.5 ns. There a
       written 1 needed -137.9 ps of hold, not the -400.1 ps allowed.
     - serious
     - 7 by 7 tables to a 1.1 ns max_transition.
     - ``make bithold``
   * - L4
     - The disable deck's two copies shared Q and QB, so RWL-to-RBL disable
       delays read a third of their value at tt and went negative at ss.
     - serious
     - Each copy has its own output nets.
     - ``make disable``

Configuration bit candidates
============================

Two lean forms of the configuration bit were simulated on their schematics
with the project's benches at tt and ss (``python study/cfgbit/run.py``). Both
make WLB from WL with an inverter of their own, take RWLB as a row line, take
QB from the forward inverter and Q from a stage that also feeds the read gate,
so that neither RBL nor a switch on Q reaches the stored node. The keeper form
cuts its keeper while WL is high. The ratioed form keeps a minimum-width keeper
that the write gate must overpower. The write is judged from WL at 50 % to the
stored node at 50 %, the disturb and kick as the largest stored-node
excursion, on the column and switch of the benches.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - Clocked keeper (chosen)
     - Weak keeper
   * - Devices
     - 14
     - 12
   * - Area
     - 4.71 um of diffusion, 10 sites; drawn 4.80 x 3.78 um, 18.14 um2
     - 4.08 um of diffusion, 9 sites (16.33 um2) estimated; not drawn
   * - Write, tt and ss
     - 47 ps, 69 ps
     - 65 ps, 92 ps
   * - Write at mos_fs, 1.08 V, 125 C, 40 mismatch samples
     - none failed, slowest 56 ps
     - 8 failed, slowest passing 680 ps
   * - Read disturb, tt and ss
     - 3.5 mV, 3.5 mV
     - 3.5 mV, 4.0 mV
   * - Kick, tt and ss
     - 25.8 mV, 32.4 mV
     - 24.1 mV, 36.8 mV
   * - Retention droop, tt and ss
     - 0.11 mV, 0.08 mV
     - 0.02 mV, 0.02 mV

The weak keeper saves two devices and a site but still misses the 15.42 um2
goal, and its write margin is too thin for the fabric's most repeated cell.
Its write failed in 8 of 40 mismatch samples at the skewed corner (seeds 1 to
40), and at tt once the keeper was widened from 0.15 um to 0.25 um. The
clocked keeper fights a write only until the bit's own WLB falls, so it was
chosen at the cost of one site.

On the extracted layout the chosen bit writes in 74 ps and 118 ps, reads in
0.76 ns and 1.24 ns with a disturb of 4.4 mV and 5.9 mV, holds 26.8 mV and
32.8 mV of kick and droops 0.09 mV at most over the hold, at tt and ss in the
sign-off run of this change.

Routing mux candidates
======================

Both forms of section 6.2 were simulated on their schematics with
``python study/mux4/run.py``, at 20 ps input slew and 5 fF on Z, with the
1.2 V sg13_lv devices. The first tree took the true gates from the S pins
(row K1). The area estimate fits cell width to device columns over five drawn
cells and reads low for transmission gates, whose split gates cost room: the
buffered tree was estimated at 30.8 um2 and drawn at 43.55 um2.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - Tree, gates from the pins
     - Tree, gates from inverters (chosen)
     - One transmission gate a path, one-hot decode
   * - Devices
     - 20
     - 24
     - 40
   * - Area estimate
     - 27.2 um2
     - 30.8 um2
     - 49.0 um2
   * - I to Z, tt (rise / fall)
     - 128.6 to 134.9 / 118.8 to 126.7 ps
     - 132.3 to 132.4 / 125.0 to 125.1 ps
     - 97.2 / 95.7 to 95.8 ps
   * - Spread, tt and ss
     - 6.43 % and 6.70 %
     - 0.09 % and 0.16 %
     - 0.05 % and 0.07 %
   * - S to Z, tt and ss
     - 161.5 and 257.7 ps
     - 191.6 and 304.5 ps
     - 219.7 and 349.9 ps
   * - Spread over 50 mismatch samples at tt (mean / sigma)
     - 6.89 % / 1.37 %
     - 2.51 % / 0.92 %
     - 2.47 % / 0.88 %

The tree with its gates from inverters was chosen. It matches the one-hot
form in spread, on the schematic and over mismatch, with 24 devices against 40
and a faster select. The one-hot form is about 27 % faster from I to Z, which
the matched-delay report does not need and which would move the mux ring
closer to the toggle limit of bf_cfgff. The mismatch rows were run on the
schematics with seeds 1 to 50; the extracted cell's figure is in the
characterisation datasheet.
