#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# power_code.tcl  read power of another code beside the test code
# ----------------------------------------------------------------------------
# Usage: tclsh scripts/power_code.tcl CODE [-out DIR] [-corner NAME]

namespace eval power {
    variable root    [file normalize [file join [file dirname [info script]] ..]]
    variable signoff signoff
    variable make    make
}
source [file join $power::root scripts plots.tcl]

proc power::fail {message} {
    puts stderr "power_code.tcl: $message"
    exit 1
}

# ============================================================================
# Reading what signoff sim printed
# ============================================================================

# Figure NAME from the line "BENCH CORNER: name=value, ..." in TEXT
proc power::figure {text bench corner name} {
    foreach line [split $text "\n"] {
        if {![string match "$bench $corner: *" $line]} continue
        set figures [string range $line [string length "$bench $corner: "] end]
        foreach pair [split $figures ","] {
            if {![regexp {^\s*(\w+)=(\S*)\s*$} $pair -> key value]} continue
            if {$key ne $name} continue
            if {![string is double -strict $value]} {
                fail "$name is '$value' in the line of $bench at $corner"
            }
            return $value
        }
        fail "$bench at $corner printed no $name"
    }
    fail "signoff printed no line for $bench at $corner"
}

# ============================================================================
# Copy of the project with another code
# ============================================================================

# Programmed cells of column 0 in NETLIST against the zeros of bit 0 in WORDS
proc power::check_column {netlist words} {
    if {[catch {open $netlist} handle]} { fail "cannot read $netlist" }
    set text [read $handle]
    close $handle
    set wanted [llength [lsearch -all [lmap word $words { expr {$word & 1} }] 0]]
    set found [regexp -all -line {^XC\d+\s+WL\d+\s+BL\s+VSS\s+agorom_cell_p\s*$} $text]
    set total [regexp -all -line {^XC\d+\s+WL\d+\s+BL\s+VSS\s+agorom_cell_[pu]\s*$} $text]
    if {$total != 16} { fail "$netlist holds $total cells, 16 expected" }
    if {$found != $wanted} { fail "$netlist holds $found programmed cells, the code $wanted" }
}

# The project without build/ and .git in TREE, with CODE as rom/code.hex
proc power::copy_project {tree code} {
    variable root
    file delete -force $tree
    file mkdir $tree
    foreach item [glob -nocomplain -tails -directory $root * .*] {
        if {$item in {. .. .git build}} continue
        file copy [file join $root $item] [file join $tree $item]
    }
    file copy -force $code [file join $tree rom code.hex]
    file delete [file join $tree spice agorom_col0.spice] [file join $tree spice agorom_array.spice]
}

# ============================================================================
# Runs
# ============================================================================

proc power::start {dir corner out} {
    variable signoff
    set command [list $signoff sim signoff/agorom.toml wake --corner $corner -j 1 --out $out]
    if {[catch {open "|[list sh -c {cd "$1" && shift && exec "$@"} sh $dir {*}$command] 2>@1" r} pipe]} {
        fail "cannot start signoff: $pipe"
    }
    return $pipe
}

# exit status and output of the run on PIPE, which is also written to LOG
proc power::finish {pipe log} {
    set text [read $pipe]
    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 127}]
    }
    set handle [open $log w]
    puts -nonewline $handle $text
    close $handle
    return [list $status $text]
}

proc power::main {argv} {
    variable root
    variable make
    set options [dict create -out build/power-code -corner tt]
    set argv [lassign $argv code]
    if {$code eq "" || [llength $argv] % 2} {
        fail "usage: power_code.tcl CODE \[-out DIR\] \[-corner NAME\]"
    }
    foreach {key value} $argv {
        if {![dict exists $options $key]} { fail "unknown option $key" }
        dict set options $key $value
    }
    set code   [file normalize $code]
    set out    [file normalize [file join $root [dict get $options -out]]]
    set corner [dict get $options -corner]
    set words  [rom::words $code]
    set name   [file rootname [file tail $code]]

    # copy with the array and the drawn column rebuilt from the code
    set tree [file join $out tree]
    copy_project $tree $code
    file mkdir $out
    set build_log [file join $out build.log]
    if {[catch {exec $make -C $tree array seq layout >$build_log 2>@1}]} {
        fail "building the copy failed, see $build_log"
    }
    check_column [file join $tree spice agorom_col0.spice] $words
    if {![file exists [file join $tree build layout agorom_col0.gds]]} {
        fail "the copy has no drawn column"
    }

    # both runs at once, one core each
    set runs [list \
        "rom/code.hex (test code)" $root test_code \
        "[file tail $code]"        $tree $name]
    set pipes {}
    foreach {label dir folder} $runs {
        set log [file join $out $folder.log]
        lappend pipes [start $dir $corner [file join $out $folder]] $log
    }

    # Every run is collected before any figure is read, so that a failure
    # leaves no run behind.
    set outcomes [lmap {pipe log} $pipes { finish $pipe $log }]

    set failed 0
    set lines [list [format "%-28s %10s %10s  %-10s  %s" code p_read_mw bit_errors "column 0" run]]
    foreach {label dir folder} $runs outcome $outcomes {
        lassign $outcome status text
        if {$status != 0} {
            puts stderr "power_code.tcl: signoff sim exited with $status for $label, see [file join $out $folder.log]"
            set failed 1
        }
        set power  [figure $text wake $corner p_read_mw]
        set errors [figure $text wake $corner bit_errors]
        if {$errors != 0} { set failed 1 }
        set column [dict get [plots::run_info [file join $out $folder spec wake $corner]] column]
        lappend lines [format "%-28s %10.4f %10s  %-10s  %s" $label $power $errors $column [file join $out $folder]]
    }
    set table "Wake bench at $corner, read power in mW over ten cycles of the first wake\n[join $lines \n]"
    puts $table
    set handle [open [file join $out power_code.txt] w]
    puts $handle $table
    close $handle
    return $failed
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [power::main $argv]
}
