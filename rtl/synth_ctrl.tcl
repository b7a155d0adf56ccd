# dufband control synthesis
#
# Maps rtl/dufband_ctrl.sv onto the sg13g2 standard cells and writes the
# gate netlist as Verilog and as a SPICE subcircuit. From the repository
# root:
#
#   TMPDIR=/tmp TERM=xterm yosys -q -c rtl/synth_ctrl.tcl
#
# Every output port gets its own sg13g2_buf_4, because the outputs drive the
# gates of large MOS switches (a few pF on each rf_sw bit).

# stop on an unset kit path
if {![info exists ::env(PDK_ROOT)]} {
    error "synth_ctrl: PDK_ROOT is not set"
}

# keep abc away from a long TMPDIR and a dumb terminal, where it hangs
set ::env(TMPDIR) /tmp
if {![info exists ::env(TERM)] || $::env(TERM) in {"" dumb}} {
    set ::env(TERM) xterm
}

# work from the repository root
cd [file dirname [file dirname [file normalize [info script]]]]

set top dufband_ctrl
set output_buffer sg13g2_buf_4
set cell_dir $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $cell_dir/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set cell_spice $cell_dir/spice/sg13g2_stdcell.spice
set build_dir build/ctrl

# Delay, tristate, hold and antenna cells are not logic gates.
set dont_use {sg13g2_dlygate* sg13g2_ebufn_* sg13g2_einvn_* sg13g2_sighold sg13g2_antennanp}

set log_path $build_dir/synth_ctrl.log

# run a yosys command, logging to the build folder
proc run {args} {
    if {[catch {yosys tee -q -a $::log_path {*}$args}]} {
        error "synth_ctrl: `[join $args]` failed, see $::log_path"
    }
}

file mkdir $build_dir
file delete $log_path

# read cells and RTL
puts "synth_ctrl: reading $liberty"
run read_liberty -lib $liberty
puts "synth_ctrl: reading rtl/$top.sv"
run read_slang rtl/$top.sv
run hierarchy -check -top $top

# synthesise generic logic
puts "synth_ctrl: synthesising $top"
run synth -top $top -flatten
run opt_clean -purge

# list output ports in port order
run tee -q -o $build_dir/$top.outputs dump o:*
set dump_file [open $build_dir/$top.outputs]
set dump_text [read $dump_file]
close $dump_file
file delete $build_dir/$top.outputs
set outputs {}
set wire_pattern {wire (?:width (\d+) )?(?:upto )?(?:offset -?\d+ )?output (\d+) (?:signed )?\\(\S+)}
foreach {match width port_id name} [regexp -all -inline $wire_pattern $dump_text] {
    if {$width eq ""} {
        set width 1
    }
    lappend outputs [list $port_id $name $width]
}
set outputs [lsort -integer -index 0 $outputs]
if {[llength $outputs] == 0} {
    error "synth_ctrl: no output ports found in $top"
}

# split each output from its logic
# The logic moves to a <port>_core wire and the port is added again, so the
# ports keep their order (inputs first, then outputs in declaration order).
run cd $top
foreach output $outputs {
    lassign $output port_id name width
    run rename $name ${name}_core
    run delete -port w:${name}_core
}
foreach output $outputs {
    lassign $output port_id name width
    run add -output $name $width
    run connect -nomap -set $name ${name}_core
}
run cd ..

# buffer every output port
puts "synth_ctrl: buffering [llength $outputs] output ports with $output_buffer"
run insbuf -buf $output_buffer A X o:*
run opt_clean

# map logic onto standard cells
puts "synth_ctrl: mapping with abc"
set abc_options [list -liberty $liberty]
foreach pattern $dont_use {
    lappend abc_options -dont_use $pattern
}
run abc {*}$abc_options
run hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
run opt_clean -purge
run check -assert -mapped $top

# name cells after the nets they drive
run rename -wire -suffix _driver $top
run rename -unescape $top/t:*

# report cells
run tee -q -o $build_dir/$top.stat stat -liberty $liberty
set stat_file [open $build_dir/$top.stat]
set stat_text [read $stat_file]
close $stat_file
regsub {^\s*\d+\. Printing statistics\.\s*} $stat_text {} stat_text
puts [string trimright $stat_text]

# write netlists
puts "synth_ctrl: writing $build_dir/$top.v"
run write_verilog -noattr $build_dir/$top.v
run select $top
run write_json -selected $build_dir/$top.json
run select -clear
exec python3 rtl/write_ctrl_spice.py \
    --json $build_dir/$top.json \
    --cells $cell_spice \
    --top $top \
    --output $build_dir/$top.spice >@ stdout
puts "synth_ctrl: done"
