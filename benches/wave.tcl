# ----------------------------------------------------------------------------
# wave.tcl  waveform tables written by ngspice wrdata
# ----------------------------------------------------------------------------
# Sourced by the bench scripts. A table has one header line of vector names
# (wr_vecnames, wr_singlescale) and one row of numbers for each time point.

namespace eval wave {
    variable data   {}
    variable column
    variable count  0
}

proc wave::fail {message} {
    puts stderr "[file tail $::argv0]: $message"
    exit 1
}

# the table named first in ARGS, else NAME in the run folder of signoff
proc wave::data_file {args name} {
    if {[llength $args] > 0} { return [lindex $args 0] }
    if {[info exists ::env(SIGNOFF_DIR)]} { return [file join $::env(SIGNOFF_DIR) $name] }
    fail "no data file and no SIGNOFF_DIR"
}

# read FILE and check that every name in WANTED is a column
proc wave::read {file wanted} {
    variable data
    variable column
    variable count
    if {[catch {open $file} handle]} { fail "cannot read $file" }
    set rows [split [string trim [::read $handle]] "\n"]
    close $handle
    if {[llength $rows] < 3} { fail "$file holds no samples" }

    set names {}
    foreach name [lindex $rows 0] {
        lappend names [string tolower [regsub {^v\((.*)\)$} $name {\1}]]
    }
    foreach name [concat time $wanted] {
        set index [lsearch -exact $names $name]
        if {$index < 0} { fail "column $name missing from $file" }
        set column($name) $index
    }

    set width [llength $names]
    set data {}
    foreach row [lrange $rows 1 end] {
        if {[llength $row] != $width} { fail "row of [llength $row] values, $width expected" }
        foreach value $row {
            if {![string is double -strict $value]} { fail "unparsed value '$value'" }
        }
        lappend data $row
    }
    set count [llength $data]
}

proc wave::value {name index} {
    variable data
    variable column
    return [lindex $data $index $column($name)]
}

proc wave::last_time {} {
    variable count
    return [value time [expr {$count - 1}]]
}

proc wave::maximum {name} {
    variable count
    set result -1e99
    for {set i 0} {$i < $count} {incr i} {
        set result [expr {max($result, [value $name $i])}]
    }
    return $result
}

# times where NAME crosses LEVEL going DIRECTION (rise or fall)
proc wave::crossings {name direction level} {
    variable count
    set times {}
    for {set i 1} {$i < $count} {incr i} {
        set before [value $name [expr {$i - 1}]]
        set after  [value $name $i]
        set falls [expr {$before > $level && $after <= $level}]
        set rises [expr {$before < $level && $after >= $level}]
        if {($direction eq "fall" && $falls) || ($direction eq "rise" && $rises)} {
            set t0 [value time [expr {$i - 1}]]
            set t1 [value time $i]
            lappend times [expr {$t0 + ($t1 - $t0) * ($level - $before) / ($after - $before)}]
        }
    }
    return $times
}

# NAME at time T, by linear interpolation
proc wave::sample {name t} {
    variable count
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[value time $middle] <= $t} { set low $middle } else { set high $middle }
    }
    set t0 [value time $low]
    set t1 [value time $high]
    set v0 [value $name $low]
    set v1 [value $name $high]
    if {$t1 == $t0} { return $v0 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# logic level against SUPPLY, or -1 inside the 10% to 90% band
proc wave::level {voltage supply} {
    if {$voltage >= 0.9 * $supply} { return 1 }
    if {$voltage <= 0.1 * $supply} { return 0 }
    return -1
}

# time in (FROM, TO] after which NAME stays within 10% of SUPPLY around its
# final value EXPECTED (0 or 1), interpolated at the band's edge, or FROM
# when it never leaves the band
proc wave::settled {name expected from to supply} {
    variable count
    set target [expr {$expected * $supply}]
    set band   [expr {0.1 * $supply}]
    set last -1
    for {set i 0} {$i < $count} {incr i} {
        set t [value time $i]
        if {$t <= $from || $t > $to} continue
        if {abs([value $name $i] - $target) > $band} { set last $i }
    }
    if {$last < 0} { return $from }
    if {$last == $count - 1} { return [value time $last] }

    set t0 [value time $last]
    set t1 [value time [expr {$last + 1}]]
    set v0 [value $name $last]
    set v1 [value $name [expr {$last + 1}]]
    set edge [expr {$v0 > $target ? $target + $band : $target - $band}]
    if {$v1 == $v0} { return $t1 }
    return [expr {$t0 + ($t1 - $t0) * ($edge - $v0) / ($v1 - $v0)}]
}

# extreme of NAME over samples in [FROM, TO), with the ends interpolated;
# KIND is max or min
proc wave::extreme {kind name from to} {
    variable count
    set result [sample $name $from]
    set result [expr {$kind eq "max" ? max($result, [sample $name $to]) : min($result, [sample $name $to])}]
    for {set i 0} {$i < $count} {incr i} {
        set t [value time $i]
        if {$t < $from || $t >= $to} continue
        set v [value $name $i]
        set result [expr {$kind eq "max" ? max($result, $v) : min($result, $v)}]
    }
    return $result
}
