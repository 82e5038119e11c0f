# Synthesis of mudlark_ctrl onto the kit's standard cells (sg13g2_stdcell, typical corner,
# 1.2 V, 25 C) by Yosys with read_slang.  Run from the project's root:
#     yosys -c rtl/synth.tcl          (make logic-synth; TMPDIR=/tmp for abc)
# Writes build/logic/mudlark_ctrl_syn.v and build/logic/stat.txt and prints
#     cells = N      latches = N      flops = N      area_um2 = A
# A latch anywhere fails the script (the logic has none by design).
yosys -import
set pdk  $::env(PDK_ROOT)
set lib  "$pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
# out: build/logic, or $SYNTH_OUT when a bench gives its own run folder
set out  [expr {[info exists ::env(SYNTH_OUT)] ? $::env(SYNTH_OUT) : "build/logic"}]
file mkdir $out
set srcs {rtl/reset_sync.sv rtl/cdc_sync.sv rtl/fb_monitor.sv rtl/mudlark_regs.sv
          rtl/freq_calc.sv rtl/lock_detect.sv rtl/mudlark_seq.sv rtl/dlf.sv rtl/mudlark_ctrl.sv}

read_slang {*}$srcs --top mudlark_ctrl
hierarchy -check -top mudlark_ctrl
synth -top mudlark_ctrl -flatten
# latches left by synthesis, before mapping (generic cells)
tee -q -o $out/latches_generic.txt select -count t:\$_DLATCH* t:\$dlatch* t:\$adlatch* t:\$_SR*
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
tee -q -o $out/stat.txt stat -liberty $lib
write_verilog -noattr $out/mudlark_ctrl_syn.v

# figures from the reports
proc grab {file pattern} {
    set f [open $file r]; set t [read $f]; close $f
    if {![regexp -line $pattern $t -> v]} { error "synth.tcl: no '$pattern' in $file" }
    return $v
}
set lat_generic [grab $out/latches_generic.txt {(\d+) objects}]
set f [open $out/stat.txt r]; set stat [read $f]; close $f
set cells [grab $out/stat.txt {^\s+(\d+)\s+[\d.E+]*\s*cells$}]
set lat_cells 0
set flops 0
foreach line [split $stat "\n"] {
    if {[regexp {^\s+(\d+)\s+\S+\s+sg13g2_(dl\w+)} $line -> k name] && ![string match dly* $name]} {
        incr lat_cells $k
    }
    if {[regexp {^\s+(\d+)\s+\S+\s+sg13g2_(s?dfr\w+|sdfbbp\w+)} $line -> k]} { incr flops $k }
}
set area [grab $out/stat.txt {Chip area for module .*: ([\d.]+)}]
set latches [expr {$lat_generic + $lat_cells}]
puts "cells = $cells"
puts "latches = $latches"
puts "flops = $flops"
puts "area_um2 = $area"
if {$latches != 0} { error "synth.tcl: $latches latches" }
