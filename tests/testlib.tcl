# ----------------------------------------------------------------------------
# testlib.tcl  helpers of the project's own tests
# ----------------------------------------------------------------------------

namespace eval test {
    variable passed  0
    variable failed  {}
    variable current ""
    variable root    [file normalize [file join [file dirname [info script]] ..]]
    variable scratch [file join $root build tests]
    file mkdir $scratch
}

proc test::record {name ok {detail ""}} {
    variable passed
    variable failed
    if {$ok} {
        incr passed
    } else {
        lappend failed [list $name $detail]
        puts "FAIL $name: $detail"
    }
}

proc test::near {name got want tolerance} {
    set ok [expr {[string is double -strict $got] && abs($got - $want) <= $tolerance}]
    record "$test::current: $name" $ok "got $got, want $want +/- $tolerance"
}

proc test::equal {name got want} {
    record "$test::current: $name" [expr {$got eq $want}] "got '$got', want '$want'"
}

# run a Tcl script with ARGS, return {exit-code stdout stderr}
proc test::script {path args} {
    variable root
    set out [file join $test::scratch out.txt]
    set err [file join $test::scratch err.txt]
    set code [catch {exec tclsh [file join $root $path] {*}$args >$out 2>$err}]
    set handle [open $out]; set stdout [read $handle]; close $handle
    set handle [open $err]; set stderr [read $handle]; close $handle
    return [list $code $stdout $stderr]
}

# the number printed as "NAME = number", or "" when absent
proc test::figure {text name} {
    if {[regexp -line "^$name = (\\S+)\$" $text -> value]} { return $value }
    return ""
}

# write TEXT to NAME in the scratch folder and return its path
proc test::write {name text} {
    set path [file join $test::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# write a wrdata-style table: NAMES are vectors, ROWS lists of numbers
proc test::table {file names rows} {
    set handle [open $file w]
    puts $handle [join [concat time [lmap name $names { string cat "v($name)" }]] " "]
    foreach row $rows { puts $handle [join $row " "] }
    close $handle
}

# sample piecewise-linear waveforms {t0 v0 t1 v1 ...} at TIMES
proc test::pwl {points t} {
    set previous_t [lindex $points 0]
    set previous_v [lindex $points 1]
    if {$t <= $previous_t} { return $previous_v }
    foreach {time value} [lrange $points 2 end] {
        if {$t <= $time} {
            return [expr {$previous_v + ($value - $previous_v) * ($t - $previous_t) / ($time - $previous_t)}]
        }
        set previous_t $time
        set previous_v $value
    }
    return $previous_v
}

proc test::summary {missfile} {
    variable passed
    variable failed
    set known {}
    if {[file exists $missfile]} {
        set handle [open $missfile]
        foreach line [split [read $handle] "\n"] {
            if {[regexp {^\s*(#|$)} $line]} continue
            lappend known [lindex [split $line "\t"] 0]
        }
        close $handle
    }
    set misses 0
    set new 0
    foreach item $failed {
        if {[lindex $item 0] in $known} {
            incr misses
            puts "known miss: [lindex $item 0]"
        } else {
            incr new
        }
    }
    if {$misses} { puts "$misses known misses, listed in tests/known_misses, not counted below" }
    puts "$passed passed, $new failed"
    return [expr {$new > 0}]
}
