#!/usr/bin/env tclsh
# ============================================================================
# ankaline_cal.tcl
# OpenROAD flow and timing of the calibration logic
# ============================================================================

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc env_or {name default} {
    expr {[info exists ::env($name)] && $::env($name) ne "" ? $::env($name) : $default}
}

# ---------------------------------------------------------------- sessions
# Run one openroad script in folder and return the figures it printed as
# "figure NAME VALUE" lines. Every name in wanted must be a finite number.
proc session {folder settings body wanted} {
    file mkdir $folder
    set script [open $folder/session.tcl w]
    dict for {name value} $settings {
        puts $script [list set $name $value]
    }
    puts $script $body
    puts $script {puts "figure done 1"}
    close $script

    if {[catch {exec openroad -no_init -no_splash -exit $folder/session.tcl >& $folder/session.log} \
             message]} {
        fail "openroad stopped ($message), see $folder/session.log"
    }

    set figures [dict create]
    set log [open $folder/session.log]
    foreach line [split [read $log] "\n"] {
        if {[regexp {^figure (\S+) (.*)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    close $log

    foreach name [linsert $wanted 0 done] {
        if {![dict exists $figures $name]} {
            fail "no $name in $folder/session.log"
        }
        set value [dict get $figures $name]
        if {![string is double -strict $value] || abs($value) > 1e6} {
            fail "$name reads '$value' in $folder/session.log"
        }
    }
    return $figures
}

# ---------------------------------------------------------------- settings
set root      [file normalize [file join [file dirname [info script]] ..]]
set design    ankaline_cal
set rtl       $root/rtl/$design.sv
set pdk_root  [env_or PDK_ROOT /opt/pdk]
set flow_home [env_or FLOW_HOME /opt/orfs/flow]
set lib_dir   $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib
set rc_dir    $pdk_root/sky130A/libs.tech/openlane

set period_ns      40.0
set hold_margin_ns 0.1
set utilisation    40
set seed           1
set cores          2

# Each corner is timed with its own Liberty and RC rules.
set corners {
    slow  sky130_fd_sc_hd__ss_100C_1v60.lib  rules.openrcx.sky130A.max.calibre
    fast  sky130_fd_sc_hd__ff_n40C_1v95.lib  rules.openrcx.sky130A.min.calibre
}

# ---------------------------------------------------------------- folders
if {$argc > 1} {
    fail "usage: tclsh flow/ankaline_cal.tcl \[FOLDER\]"
}
if {$argc == 1} {
    set work [file normalize [lindex $argv 0]]
} elseif {[env_or SIGNOFF_DIR ""] ne ""} {
    set work [file normalize $::env(SIGNOFF_DIR)]
} else {
    fail "no folder given and SIGNOFF_DIR is not set"
}

foreach {corner liberty rules} $corners {
    foreach path [list $lib_dir/$liberty $rc_dir/$rules] {
        if {![file isfile $path]} {
            fail "$path: no such file"
        }
    }
}
foreach path [list $rtl $flow_home/Makefile] {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
}
if {[auto_execok openroad] eq ""} {
    fail "openroad is not on PATH"
}

# Results of an earlier run would let make skip steps.
file mkdir $work
foreach folder {results logs reports objects checks} {
    file delete -force $work/$folder
}

# ---------------------------------------------------------------- constraints
set sdc [open $work/$design.sdc w]
puts $sdc [string map [list @PERIOD@ $period_ns] {current_design ankaline_cal

# ---------------------------------------------------------------- clock
create_clock -name clk -period @PERIOD@ [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# ---------------------------------------------------------------- inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]

# The StrongARM decides after cmp_clk rises, and the logic reads cmp_out one
# edge later. Half the period covers the cmp_clk path and a slow decision
# near the offset, and cmp_out never moves sooner than 1 ns after an edge.
set_input_delay -clock clk -max 20.0 [get_ports cmp_out]
set_input_delay -clock clk -min 1.0  [get_ports cmp_out]
set_input_delay -clock clk -max 10.0 [get_ports {rst_n start start_code[*]}]
set_input_delay -clock clk -min 0.5  [get_ports {rst_n start start_code[*]}]

# ---------------------------------------------------------------- outputs
# Each output drives a logic buffer of the analog core. The code steps on
# the edge that closes sample_a, so every output must settle within 3 ns of
# the edge, well inside the hold-off of the detector's output filter.
set_load 0.02 [all_outputs]

set_output_delay -clock clk -max 37.0 [all_outputs]
set_output_delay -clock clk -min 0.0  [all_outputs]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05}]
close $sdc

# ---------------------------------------------------------------- flow
set corner_names {}
foreach {corner liberty rules} $corners {
    lappend corner_names $corner
}

set config [open $work/config.mk w]
foreach {name value} [list \
        DESIGN_NAME       $design \
        DESIGN_NICKNAME   $design \
        PLATFORM          sky130hd \
        VERILOG_FILES     $rtl \
        SDC_FILE          $work/$design.sdc \
        CORE_UTILIZATION  $utilisation \
        HOLD_SLACK_MARGIN $hold_margin_ns \
        OR_SEED           $seed \
        CORNERS           $corner_names] {
    puts $config [format "export %-17s = %s" $name $value]
}
foreach {corner liberty rules} $corners {
    puts $config [format "export %-17s = %s" [string toupper $corner]_LIB_FILES $lib_dir/$liberty]
}
close $config

set ::env(FLOW_HOME) $flow_home
set ::env(NUM_CORES) $cores
set ::env(TMPDIR)    /tmp

cd $work
if {[catch {exec make -f $flow_home/Makefile DESIGN_CONFIG=$work/config.mk WORK_HOME=$work \
                >& $work/flow.log} message]} {
    fail "the flow stopped ($message), see $work/flow.log"
}

set odb $work/results/sky130hd/$design/base/6_final.odb
if {![file isfile $odb]} {
    fail "the flow wrote no $odb"
}

# ---------------------------------------------------------------- layout
# These checks run in a session of their own, because the router's DRC check
# reported 1121 false shorts on this design after extract_parasitics in the
# same session, where a session without extraction reported none.
set layout_script {
    read_db $odb
    set block [ord::get_db_block]

    # detailed-route DRC
    set die [$block getDieArea]
    drt::check_drc_cmd $folder/drc.rpt [$die xMin] [$die yMin] [$die xMax] [$die yMax] final
    set markers 0
    set drc [open $folder/drc.rpt]
    foreach line [split [read $drc] "\n"] {
        if {[string match "violation type:*" [string trim $line]]} {
            incr markers
        }
    }
    close $drc
    puts "figure drc_markers $markers"

    # antennas
    puts "figure antennas [check_antennas -report_file $folder/antennas.rpt]"

    # unrouted nets
    set unrouted 0
    foreach net [$block getNets] {
        if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
            continue
        }
        set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
        if {$pins > 1 && [$net getWire] eq "NULL"} {
            incr unrouted
        }
    }
    puts "figure unrouted $unrouted"
}

set layout [session $work/checks/layout [dict create odb $odb folder $work/checks/layout] \
                $layout_script {drc_markers antennas unrouted}]
set violations [expr {[dict get $layout drc_markers] + [dict get $layout antennas]
                      + [dict get $layout unrouted]}]
puts stderr "flow: [dict get $layout drc_markers] DRC markers,\
             [dict get $layout antennas] antenna violations,\
             [dict get $layout unrouted] unrouted nets"

# ---------------------------------------------------------------- timing
# One session for each corner, with that corner's Liberty alone, so that no
# slack mixes the two. Parasitics are extracted from the routed wires with
# the kit's RC rules for the corner.
set timing_script {
    read_liberty $liberty
    read_db      $odb
    read_sdc     $sdc
    set_propagated_clock [all_clocks]

    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $rules
    write_spef $folder/final.spef
    read_spef  $folder/final.spef

    report_checks -path_delay max -format full_clock_expanded -digits 4 > $folder/setup.rpt
    report_checks -path_delay min -format full_clock_expanded -digits 4 > $folder/hold.rpt
    report_check_types -violators > $folder/violators.rpt
    puts "figure setup_slack_ns [sta::time_sta_ui [sta::worst_slack_cmd max]]"
    puts "figure hold_slack_ns [sta::time_sta_ui [sta::worst_slack_cmd min]]"
}

set worst [dict create]
foreach {corner liberty rules} $corners {
    set folder  $work/checks/$corner
    set figures [session $folder [dict create liberty $lib_dir/$liberty rules $rc_dir/$rules \
                                      odb $odb sdc $work/$design.sdc folder $folder] \
                     $timing_script {setup_slack_ns hold_slack_ns}]
    foreach name {setup_slack_ns hold_slack_ns} {
        set value [dict get $figures $name]
        if {![dict exists $worst $name] || $value < [dict get $worst $name]} {
            dict set worst $name $value
        }
    }
    puts stderr [format "flow: %s corner, setup slack %.4f ns, hold slack %.4f ns" $corner \
                     [dict get $figures setup_slack_ns] [dict get $figures hold_slack_ns]]
}

# ---------------------------------------------------------------- figures
puts "violations = $violations"
puts [format "setup_slack_ns = %.4f" [dict get $worst setup_slack_ns]]
puts [format "hold_slack_ns = %.4f" [dict get $worst hold_slack_ns]]
