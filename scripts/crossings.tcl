#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# crossings.tcl  runs every bench at every crossing and tabulates
# ----------------------------------------------------------------------------
# Usage: tclsh scripts/crossings.tcl [-config FILE] [-out DIR] [-jobs N]
#                                    [-bench NAMES] [-corner NAMES]

namespace eval crossings {
    variable root    [file normalize [file join [file dirname [info script]] ..]]
    variable signoff signoff
    variable queue   {}
    variable running 0
    variable runs    {}
}

# ============================================================================
# Configuration
# ============================================================================

# A TOML value as a Tcl value: strings unquoted, arrays as lists
proc crossings::toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"(.*)"$} $text -> inner]} { return $inner }
    if {[string index $text 0] eq "\["} {
        set items {}
        foreach {-> item} [regexp -all -inline {"([^"]*)"} $text] { lappend items $item }
        return $items
    }
    return $text
}

# The [[corner]], [[bench]], [[spec]] and [[cell]] tables of a configuration,
# as a dict of lists of dicts. Arrays spanning lines are skipped.
proc crossings::read_config {file} {
    set handle [open $file]
    set lines [split [read $handle] "\n"]
    close $handle

    set tables {corner {} bench {} spec {} cell {}}
    set kind ""
    set entry {}
    set depth 0
    foreach line [concat $lines {{[[end]]}}] {
        set line [string trim [regsub {\s+#.*$|^#.*$} $line ""]]
        if {$depth > 0} {
            incr depth [expr {[regexp -all {\[} $line] - [regexp -all {\]} $line]}]
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> next] || [regexp {^\[(\w+)\]$} $line -> next]} {
            if {[dict exists $tables $kind]} { dict lappend tables $kind $entry }
            set kind $next
            set entry {}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} continue
        set open [expr {[regexp -all {\[} $value] - [regexp -all {\]} $value]}]
        if {$open > 0} {
            set depth $open
            continue
        }
        dict set entry $key [toml_value $value]
    }
    return $tables
}

proc crossings::names {entries} {
    lmap entry $entries { dict get $entry name }
}

# rows of BENCH, each a dict with name, figure, stretch and cell
proc crossings::rows_of {tables bench} {
    set rows {}
    foreach entry [dict get $tables spec] {
        if {![dict exists $entry figure]} continue
        if {[lindex [split [dict get $entry figure] .] 0] ne $bench} continue
        lappend rows [dict create \
            name    [dict get $entry name] \
            figure  [lindex [split [dict get $entry figure] .] 1] \
            stretch [expr {[dict exists $entry stretch] && [dict get $entry stretch] eq "true"}] \
            cell    [expr {[dict exists $entry cell] ? [dict get $entry cell] : ""}]]
    }
    return $rows
}

# the layout of CELL from its [[cell]] table, or ""
proc crossings::layout_of {tables cell} {
    foreach entry [dict get $tables cell] {
        if {[dict get $entry name] eq $cell && [dict exists $entry layout]} {
            return [dict get $entry layout]
        }
    }
    return ""
}

# ============================================================================
# Reading what signoff sim printed
# ============================================================================

# The outcome of one run from its printed TEXT, its exit STATUS and the
# ROWS that its bench carries. Returns a dict: result (met, missed or
# failed), rows (name status value unit limits), reason.
proc crossings::read_log {text status rows bench corner} {
    set printed {}
    set summary ""
    foreach line [split $text "\n"] {
        if {[regexp {^row ([\w.+-]+), ([^:]+): (.*)$} $line -> name word rest]} {
            dict set printed $name [list [string trim $word] $rest]
        } elseif {[string match "$bench $corner*: *" $line]} {
            set summary [string range $line [expr {[string first ": " $line] + 2}] end]
        }
    }

    set table   {}
    set reasons {}
    set missed  0
    if {$summary eq ""} {
        set last [lindex [split [string trim $text] "\n"] end]
        lappend reasons [expr {$last eq "" ? "nothing was printed" : "no bench line was printed, last line: $last"}]
    } elseif {![regexp {^[A-Za-z_]\w*=} $summary]} {
        lappend reasons $summary
    }
    foreach row $rows {
        set name [dict get $row name]
        if {![dict exists $printed $name]} {
            lappend table [list $name absent "" "" ""]
            lappend reasons "row $name was not printed"
            continue
        }
        lassign [dict get $printed $name] word rest
        set value ""
        set unit  ""
        set limits ""
        regexp {^(\S+)\s*([^(\s]*)\s*\(([^)]*)\)} $rest -> value unit limits
        switch -glob -- $word {
            "met*"      { set state met }
            "measured*" { set state measured }
            "missed*"   { set state missed }
            default     { set state failed }
        }
        if {$state ne "failed" && ![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
            set state failed
        }
        if {$state eq "failed"} {
            lappend reasons "row $name $word: $rest"
            set value ""
        }
        if {$state eq "missed" && ![dict get $row stretch]} { incr missed }
        if {$state eq "missed" && [dict get $row stretch]} { set state "missed, stretch" }
        lappend table [list $name $state $value $unit $limits]
    }
    if {![llength $rows]} {
        lappend reasons "the configuration gives the bench no row"
    }

    if {$status ni {0 1}} {
        lappend reasons "signoff sim exited with $status"
    } elseif {$status == 1 && !$missed && ![llength $reasons]} {
        lappend reasons "signoff sim exited with 1 and no row was missed"
    } elseif {$status == 0 && $missed} {
        lappend reasons "signoff sim exited with 0 although a row was missed"
    }

    if {[llength $reasons]} {
        set result failed
    } elseif {$missed} {
        set result missed
    } else {
        set result met
    }
    return [dict create result $result rows $table rows_of [lmap row $rows { dict get $row figure }] \
                reason [join [lsort -unique $reasons] "; "]]
}

# ============================================================================
# Results table
# ============================================================================

proc crossings::cell_text {text} {
    string map {| \\| "\n" " "} $text
}

# one table line for a run: RUN holds bench, corner, netlist, seconds,
# command and the dict of read_log
proc crossings::table_line {run} {
    set outcome [dict get $run outcome]
    set figures {}
    set notes   {}
    foreach item [dict get $outcome rows] figure [dict get $outcome rows_of] {
        lassign $item name state value unit limits
        if {$value ne ""} {
            set shown [string trim "$figure = $value $unit"]
            if {$shown ni $figures} { lappend figures $shown }
        }
        if {$state ni {met measured}} {
            lappend notes [expr {$limits eq "" ? "$name $state" : "$name $state ($limits)"}]
        }
    }
    if {[dict get $outcome reason] ne ""} {
        lappend notes [dict get $outcome reason]
    }
    if {![llength $figures]} { set figures [list "none"] }
    if {![llength $notes]} { set notes [list "all rows met"] }
    set seconds [dict get $run seconds]
    set fields [list \
        [dict get $run bench] \
        [dict get $run corner] \
        [dict get $run netlist] \
        [dict get $outcome result] \
        [join $figures ", "] \
        [join $notes "; "] \
        [expr {$seconds eq "" ? "" : "$seconds s"}] \
        "`[dict get $run command]`"]
    return "| [join [lmap field $fields { cell_text $field }] { | }] |"
}

# results.md text for RUNS, with the run NAME and its HEADER lines
proc crossings::results_text {name header runs} {
    set count {met 0 missed 0 failed 0}
    foreach run $runs {
        dict incr count [dict get $run outcome result]
    }
    set lines [list "# Crossings, run $name" ""]
    lappend lines {*}$header
    lappend lines "" "[llength $runs] runs: [dict get $count met] met,\
        [dict get $count missed] missed, [dict get $count failed] failed." ""
    lappend lines "| Bench | Crossing | Netlist | Result | Figures | Rows not met, faults | Time | Command |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    foreach run $runs { lappend lines [table_line $run] }
    return "[join $lines "\n"]\n"
}

# ============================================================================
# Runs
# ============================================================================

proc crossings::command {config bench corner out} {
    variable signoff
    list $signoff sim $config $bench --corner $corner --samples 0 -j 1 --out $out
}

# start queued runs up to JOBS at once
proc crossings::start {jobs} {
    variable queue
    variable running
    while {$running < $jobs && [llength $queue]} {
        set queue [lassign $queue run]
        set log [open [dict get $run log] w]
        dict set run started [clock milliseconds]
        incr running
        if {[catch {open "|[dict get $run command] 2>@1" r} pipe]} {
            puts $log "crossings.tcl: cannot start signoff: $pipe"
            after idle [list crossings::finish $log $run 127 $jobs]
            continue
        }
        fconfigure $pipe -blocking 0 -buffering line
        fileevent $pipe readable [list crossings::collect $pipe $log $run $jobs]
    }
}

proc crossings::collect {pipe log run jobs} {
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} return

    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 127}]
    }
    finish $log $run $status $jobs
}

proc crossings::finish {log run status jobs} {
    variable running
    variable runs
    close $log
    dict set run status $status
    dict set run seconds [expr {([clock milliseconds] - [dict get $run started]) / 1000}]
    lappend runs $run
    incr running -1
    puts "[dict get $run bench] [dict get $run corner]: exit $status,\
        [dict get $run seconds] s, [llength $runs] done"
    start $jobs
    if {!$running} { set ::crossings::done 1 }
}

# name of the run from the input files, with no date in it
proc crossings::run_name {files listing} {
    variable root
    set commit unknown
    catch {set commit [exec git -C $root rev-parse --short=10 HEAD]}
    set lines {}
    foreach file [lsort -unique $files] {
        if {[file exists [file join $root $file]]} {
            lappend lines "[lindex [exec sha1sum [file join $root $file]] 0]  $file"
        } else {
            lappend lines "missing  $file"
        }
    }
    set handle [open $listing w]
    puts $handle [join $lines "\n"]
    close $handle
    set digest [string range [lindex [exec sha1sum $listing] 0] 0 7]
    return "crossings-$commit-$digest"
}

proc crossings::main {argv} {
    variable root
    variable queue
    variable runs

    set options [dict create -config benches/crossings.toml -out build/crossings -jobs 2 -bench "" -corner ""]
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            puts stderr "usage: crossings.tcl \[-config FILE\] \[-out DIR\] \[-jobs N\] \[-bench NAMES\] \[-corner NAMES\]"
            exit 2
        }
        dict set options $key $value
    }
    cd $root
    set config [dict get $options -config]
    set out    [dict get $options -out]
    set jobs   [dict get $options -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        puts stderr "crossings.tcl: -jobs takes a count of 1 or more"
        exit 2
    }
    set tables [read_config $config]

    set benches [names [dict get $tables bench]]
    set corners [names [dict get $tables corner]]
    if {[dict get $options -bench] ne ""}  { set benches [split [dict get $options -bench] ,] }
    if {[dict get $options -corner] ne ""} { set corners [split [dict get $options -corner] ,] }

    # column netlist
    set layout [layout_of $tables agorom_col0]
    set column [expr {$layout eq "" ? "schematic" : "extracted"}]

    # inputs and run name
    file mkdir $out
    set files [list $config benches/column_fixture.spice benches/wave.tcl benches/access_check.tcl \
                   scripts/rom.tcl rom/code.hex build/spice/agorom_seq.spice]
    foreach entry [dict get $tables bench] { lappend files [dict get $entry deck] }
    lappend files {*}[glob -nocomplain spice/*.spice]
    if {$layout ne ""} { lappend files $layout }
    set name [run_name $files [file join $out inputs.txt]]

    # runs
    set order [concat {*}[lmap bench $benches { lmap corner $corners { list $bench $corner } }]]
    foreach pair $order {
        lassign $pair bench corner
        set folder [file join $out $bench $corner]
        set cells [lsort -unique [lmap row [rows_of $tables $bench] { dict get $row cell }]]
        lappend queue [dict create bench $bench corner $corner \
            netlist [expr {"agorom_col0" in $cells ? "column $column" : "schematic"}] \
            log "$folder.log" command [command $config $bench $corner $folder] seconds ""]
        file mkdir [file join $out $bench]
    }

    puts "run $name: [llength $queue] runs, $jobs at once"
    set started [clock seconds]
    set ::crossings::done 0
    start $jobs
    if {$::crossings::running} { vwait ::crossings::done }
    set wall [expr {[clock seconds] - $started}]

    # table in the order of the configuration
    set finished {}
    foreach bench $benches {
        foreach corner $corners {
            foreach run $runs {
                if {[dict get $run bench] ne $bench || [dict get $run corner] ne $corner} continue
                set handle [open [dict get $run log]]
                set text [read $handle]
                close $handle
                dict set run outcome [read_log $text [dict get $run status] \
                    [rows_of $tables $bench] $bench $corner]
                lappend finished $run
            }
        }
    }
    set header [list \
        "Configuration $config, inputs listed in [file join $out inputs.txt]." \
        "Column 0 netlist: [expr {$layout eq "" ? "schematic" : "extracted from $layout"}]." \
        "Wall time [expr {$wall / 60}] min [expr {$wall % 60}] s, $jobs runs at once, one core each."]
    set handle [open [file join $out results.md] w]
    puts -nonewline $handle [results_text $name $header $finished]
    close $handle
    puts "wrote [file join $out results.md]"

    set bad [llength [lsearch -all -not -exact [lmap run $finished { dict get $run outcome result }] met]]
    return [expr {$bad > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [crossings::main $argv]
}
