# ----------------------------------------------------------------------------
# pnr.tcl  placement and routing of the slice block
# ----------------------------------------------------------------------------
# Run from the project root: openroad -exit block/pnr.tcl

set design  slice_demo
set out     build/block
set kit     $::env(PDK_ROOT)/ihp-sg13g2
set seed    42
set threads 2

file mkdir $out
set_thread_count $threads

# --- views -------------------------------------------------------------------

read_lef $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef lef/bf_site.lef
foreach lef [lsort [glob lef/bf_*.lef]] {
    if {$lef ne "lef/bf_site.lef"} {
        read_lef $lef
    }
}
read_liberty lib/bf_slices_tt_1p20V_25C.lib
read_verilog block/$design.v
link_design $design

# --- floorplan ---------------------------------------------------------------
# Four bit rows of bf_site, R0 and MX alternately. The core starts a whole
# number of sites and rows from the die origin, so that the cells' pins land on
# the tracks below. The side margins hold the TopMetal1 straps.

initialize_floorplan -site bf_site \
    -die_area  {0 0 45.12 22.68} \
    -core_area {5.76 3.78 39.36 18.90}

# --- tracks ------------------------------------------------------------------
# Every line sits half a pitch off the cell edges, in both directions.

make_tracks Metal1    -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal2    -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal3    -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal4    -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal5    -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 3.28 -y_offset 1.64 -y_pitch 3.28
make_tracks TopMetal2 -x_offset 2.00 -x_pitch 4.00 -y_offset 2.00 -y_pitch 4.00

# --- taps --------------------------------------------------------------------
# tapcell spaces the taps of inner rows twice the distance, so 18 um gives
# 36 um in every row. bf_tap also closes both ends of each row.

tapcell -distance 18 -tapcell_master bf_tap -endcap_master bf_tap

# --- power -------------------------------------------------------------------
# The rails run out to the die edge. One TopMetal1 strap a net stands in each
# side margin, where the via stacks from the rails land clear of every cell. A
# strap over the core would land its stack on the Metal2 bit lines of
# bf_cfgbit, which stop just inside the row edges. The stripe offset counts
# from the core edge, so the first pair takes a negative one, and the pitch
# puts the second pair in the right margin.

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins TopMetal1
add_pdn_stripe -grid core -layer Metal1 -width 0.48 -followpins -extend_to_boundary
add_pdn_stripe -grid core -layer TopMetal1 -width 1.64 -spacing 1.64 \
    -pitch 39.92 -offset -4.8 -allow_out_of_core -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 TopMetal1}
pdngen

# --- pins --------------------------------------------------------------------
# Signal pins go on the top and bottom edges only, away from the strap stacks.

place_pins -hor_layers Metal3 -ver_layers Metal4 -corner_avoidance 6 \
    -exclude left:* -exclude right:*

# --- placement ---------------------------------------------------------------

global_placement -density 0.7 -skip_io
detailed_placement
filler_placement {bf_fill_4 bf_fill_2 bf_fill_1}
check_placement -verbose

# --- routing -----------------------------------------------------------------

set_routing_layers -signal Metal2-Metal4
file delete -force $out/route_drc.rpt
set route_start [clock milliseconds]
global_route -congestion_iterations 50
detailed_route -or_seed $seed -droute_end_iter 64 -output_drc $out/route_drc.rpt -verbose 1
puts [format "routing wall time %.1f s" [expr {([clock milliseconds] - $route_start) / 1000.0}]]

# The router leaves its last violations in the report and still returns
if {[file exists $out/route_drc.rpt] && [file size $out/route_drc.rpt] > 0} {
    error "detailed routing left violations, see $out/route_drc.rpt"
}

# --- results -----------------------------------------------------------------

report_design_area
write_def $out/$design.def
write_db  $out/$design.odb
