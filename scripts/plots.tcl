#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# plots.tcl  datasheet plots from the plot benches' runs
# ----------------------------------------------------------------------------
# Usage: tclsh scripts/plots.tcl wake   OUT.png RUN
#        tclsh scripts/plots.tcl read   OUT.png RUN
#        tclsh scripts/plots.tcl inrush OUT.png RUN [RUN ...]
# RUN is the folder of one signoff sim run of benches/plots/plots.toml.

namespace eval plots {
    variable root    [file normalize [file join [file dirname [info script]] ..]]
    variable gnuplot gnuplot
    variable largest 100000
}
source [file join $plots::root benches wave.tcl]
source [file join $plots::root scripts rom.tcl]

# ============================================================================
# Runs
# ============================================================================

proc plots::text_of {file} {
    if {[catch {open $file} handle]} { wave::fail "cannot read $file" }
    set text [read $handle]
    close $handle
    return $text
}

# corner, its conditions and the netlist of column 0 in the run folder DIR
proc plots::run_info {dir} {
    set deck [text_of [file join $dir run.sp]]
    if {![regexp {^\* run at ([^\n]+)} $deck -> conditions]} {
        wave::fail "[file join $dir run.sp] does not start with the run's corner"
    }
    set cells [text_of [file join $dir cells.spice]]
    if {[regexp -line {^\* agorom_col0, extracted} $cells]} {
        set column extracted
    } elseif {[regexp -line {^\.subckt agorom_col0 } $cells]} {
        set column schematic
    } else {
        wave::fail "[file join $dir cells.spice] holds no agorom_col0"
    }
    return [dict create corner [file tail [file normalize $dir]] conditions $conditions column $column]
}

proc plots::column_text {infos} {
    set kinds [lsort -unique [lmap info $infos { dict get $info column }]]
    if {[llength $kinds] > 1} { return "column 0 extracted in some runs only" }
    return "column 0 [lindex $kinds 0]"
}

# ============================================================================
# Measures
# ============================================================================

# First fall of PD and first rise of READY, in seconds, from the table read last
proc plots::wake_window {} {
    set supply [wave::maximum pd]
    if {$supply < 1.0} { wave::fail "PD never reaches a logic high ($supply V)" }
    set half [expr {$supply / 2.0}]
    set pd_fall [lindex [wave::crossings pd fall $half] 0]
    if {$pd_fall eq ""} { wave::fail "PD never falls" }
    set ready [lindex [wave::crossings ready rise $half] 0]
    if {$ready eq "" || $ready < $pd_fall} { wave::fail "READY never rises after PD falls" }
    return [list $pd_fall $ready $supply]
}

# Peak of i_vdd_ma (current drawn from VDD, positive) from the first PD fall
# to the first AZ fall, with the times of both
proc plots::inrush {} {
    set supply [wave::maximum pd]
    if {$supply < 1.0} { wave::fail "PD never reaches a logic high ($supply V)" }
    set pd_fall [lindex [wave::crossings pd fall [expr {$supply / 2.0}]] 0]
    if {$pd_fall eq ""} { wave::fail "PD never falls" }
    set az_fall ""
    foreach t [wave::crossings xdut.xcore.az fall [expr {0.9 * $supply}]] {
        if {$t > $pd_fall} { set az_fall $t; break }
    }
    if {$az_fall eq ""} { wave::fail "AZ never falls after PD falls" }

    set peak ""
    for {set i 0} {$i < $wave::count} {incr i} {
        set t [wave::value time $i]
        if {$t < $pd_fall || $t > $az_fall} continue
        set current [wave::value i_vdd_ma $i]
        if {$peak eq "" || $current > $peak} { set peak $current }
    }
    if {$peak eq ""} { wave::fail "no sample between PD fall and AZ fall" }
    return [list $peak $pd_fall $az_fall]
}

# rows at the CLK rises, decoded from A[3:0] in the table read last
proc plots::rows_at_rises {supply} {
    set rows {}
    foreach rise [wave::crossings clk rise [expr {$supply / 2.0}]] {
        set row 0
        for {set bit 0} {$bit < 4} {incr bit} {
            set level [wave::level [wave::sample a$bit $rise] $supply]
            if {$level < 0} { wave::fail "A$bit between levels at [format %.2f [expr {$rise * 1e9}]] ns" }
            incr row [expr {$level << $bit}]
        }
        lappend rows $rise $row
    }
    return $rows
}

# ============================================================================
# gnuplot
# ============================================================================

# A gnuplot string. Backslashes pass, so that \n breaks a line.
proc plots::quoted {text} {
    return "\"[string map {\" \\\"} $text]\""
}

# gnuplot's column of NAME in the table read last
proc plots::column {name} {
    return "\$[expr {$wave::column($name) + 1}]"
}

# Range and tick step of an axis that shows LOW to HIGH with some room
proc plots::axis {low high} {
    set span [expr {$high - $low}]
    if {$span <= 0} { set span [expr {max(abs($high), 1e-3)}] }
    set raw [expr {$span / 3.0}]
    set decade [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 2.5 5 10} {
        set step [expr {$factor * $decade}]
        if {$step >= $raw} break
    }
    set room [expr {0.15 * $span}]
    return [list [expr {$low - $room}] [expr {$high + $room}] $step]
}

# lowest and highest of NAME between FROM and TO seconds in the table read last
proc plots::extent {name from to} {
    set low ""
    set high ""
    for {set i 0} {$i < $wave::count} {incr i} {
        set t [wave::value time $i]
        if {$t < $from || $t > $to} continue
        set value [wave::value $name $i]
        if {$low eq "" || $value < $low}  { set low $value }
        if {$high eq "" || $value > $high} { set high $value }
    }
    if {$low eq ""} { wave::fail "no sample of $name between $from and $to s" }
    return [list $low $high]
}

# Stacked panels over one time axis. Each of PANELS is {label curves axis
# ?keyed?}, each curve {file using title} and each axis {low high step}. A
# panel has a key when it asks or holds more than one curve.
proc plots::stack {title xlabel xrange panels {extra ""}} {
    set count [llength $panels]
    set height [expr {0.85 / $count}]
    set lines [list \
        "set termoption noenhanced" \
        "set multiplot title [quoted $title]" \
        "set lmargin at screen 0.10" \
        "set rmargin at screen 0.96" \
        "set xrange \[[join $xrange :]\]" \
        "set grid xtics ytics" \
        "set key inside right center samplen 2" \
        "set style data lines"]
    set index 0
    foreach panel $panels {
        lassign $panel label curves axis keyed
        lassign $axis low high step
        set top [expr {0.92 - $index * $height}]
        lappend lines \
            "set tmargin at screen [format %.4f $top]" \
            "set bmargin at screen [format %.4f [expr {$top - $height}]]" \
            "set ylabel [quoted $label]" \
            "set yrange \[[format %.4g $low]:[format %.4g $high]\]" \
            "set ytics [format %.4g $step]"
        if {$index == $count - 1} {
            lappend lines "set format x \"%g\"" "set xlabel [quoted $xlabel]"
        } else {
            lappend lines "set format x \"\"" "unset xlabel"
        }
        if {$index == 0} { lappend lines {*}$extra }
        set keyed [expr {$keyed eq "1" || [llength $curves] > 1}]
        set plots [lmap curve $curves {
            lassign $curve file using name
            string cat [quoted $file] " every ::1 using " $using \
                [expr {$keyed ? " title [quoted $name]" : " notitle"}] " lw 1.5"
        }]
        lappend lines "plot [join $plots {, }]"
        if {$index == 0 && [llength $extra]} { lappend lines "unset label" }
        incr index
    }
    lappend lines "unset multiplot"
    return [join $lines "\n"]
}

proc plots::render {out script {height 1000} {width 900}} {
    variable gnuplot
    variable largest
    set text "set terminal png size $width,$height font \",9\"\nset output [quoted $out]\n$script\nunset output\n"
    file delete $out
    if {[catch {exec $gnuplot << $text} message]} {
        wave::fail "gnuplot failed on $out: $message"
    }
    if {![file exists $out] || [file size $out] == 0} { wave::fail "gnuplot wrote no $out" }
    if {[file size $out] > $largest} {
        wave::fail "$out is [file size $out] bytes, over $largest"
    }
    puts "wrote $out ([file size $out] bytes)"
}

# ============================================================================
# Plots
# ============================================================================

# one curve of NAME in FILE against time in ns, less OFFSET seconds
proc plots::curve {file name title {offset 0}} {
    list $file "((\$1 - $offset) * 1e9):([column $name])" $title
}

proc plots::rail_axis {supply} {
    return [list -0.15 [expr {$supply + 0.3}] 0.5]
}

proc plots::wake {out dir} {
    set info [run_info $dir]
    set data [file join $dir wake_plot.dat]
    wave::read $data {pd xdut.xcore.vddr xdut.rden qv ready a0 a1 a2 a3 q0}
    lassign [wake_window] pd_fall ready supply

    set half [expr {$supply / 2.0}]
    set row [join [lmap bit {0 1 2 3} {
        string cat "([column a$bit] > $half ? [expr {1 << $bit}] : 0)"
    }] " + "]
    set rail [rail_axis $supply]
    set panels [list \
        [list "PD (V)"        [list [curve $data pd PD $pd_fall]] $rail] \
        [list "VDDR (V)"      [list [curve $data xdut.xcore.vddr VDDR $pd_fall]] $rail] \
        [list "RDEN (V)"      [list [curve $data xdut.rden RDEN $pd_fall]] $rail] \
        [list "QV (V)"        [list [curve $data qv QV $pd_fall]] $rail] \
        [list "A\[3:0\] (row)" [list [list $data "((\$1 - $pd_fall) * 1e9):($row)" "A\[3:0\]"]] {-2 17.5 5}] \
        [list "Q0 (V)"        [list [curve $data q0 Q0 $pd_fall]] $rail] \
        [list "READY (V)"     [list [curve $data ready READY $pd_fall]] $rail]]

    set span [expr {($ready - $pd_fall) * 1e9}]
    set title [format "Wake from power-down at %s (%s), %s\\nREADY %.1f ns after PD fall" \
                   [dict get $info corner] [dict get $info conditions] [column_text [list $info]] $span]
    render $out [stack $title "time from PD fall (ns)" [list -10 [format %.0f [expr {$span + 20}]]] $panels]
}

proc plots::read_cycles {out dir} {
    variable root
    set info [run_info $dir]
    set data [file join $dir access_plot.dat]
    wave::read $data {clk rden a0 a1 a2 a3 xcore.az xcore.kick xcore.wlen xcore.rd xcore.le
                      xcore.xarr.xcol0.x xcore.xarr.xcol0.bl xcore.xarr.xcol0.d q0}
    set supply [wave::maximum clk]
    if {$supply < 1.0} { wave::fail "CLK never reaches a logic high ($supply V)" }
    set half [expr {$supply / 2.0}]
    set code [rom::words [file join $root rom code.hex]]
    set from 25e-9
    set to   335e-9

    # bit 0 over each read, none while RDEN is low
    set labels {}
    set reads 0
    foreach {rise row} [rows_at_rises $supply] {
        if {$rise < $from || $rise > $to} continue
        if {[wave::sample rden $rise] < $half} continue
        incr reads
        lappend labels [format "set label \"%d\" at %.2f, graph 1.12 center" \
                            [expr {[lindex $code $row] & 1}] [expr {$rise * 1e9 + 5}]]
    }
    if {$reads == 0} { wave::fail "no read with RDEN high between $from and $to s" }

    set rail [rail_axis $supply]
    set panels [list \
        [list "CLK, RDEN (V)" [list [curve $data clk CLK] [curve $data rden RDEN]] $rail] \
        [list "AZ, KICK (V)"  [list [curve $data xcore.az AZ] [curve $data xcore.kick KICK]] $rail] \
        [list "WLEN (V)"      [list [curve $data xcore.wlen WLEN]] $rail] \
        [list "RD, LE (V)"    [list [curve $data xcore.rd RD] [curve $data xcore.le LE]] $rail] \
        [list "X, column 0 (V)"  [list [curve $data xcore.xarr.xcol0.x X]] \
             [axis {*}[extent xcore.xarr.xcol0.x $from $to]]] \
        [list "BL, column 0 (V)" [list [curve $data xcore.xarr.xcol0.bl BL]] \
             [axis {*}[extent xcore.xarr.xcol0.bl $from $to]]] \
        [list "D, column 0 (V)"  [list [curve $data xcore.xarr.xcol0.d D]] $rail] \
        [list "Q0 (V)"        [list [curve $data q0 Q0]] $rail]]

    set title [format "Reads of bit 0 at %s (%s), %s\\nbit 0 of each read above, RDEN low for two cycles" \
                   [dict get $info corner] [dict get $info conditions] [column_text [list $info]]]
    render $out [stack $title "time (ns)" [list [expr {$from * 1e9}] [expr {$to * 1e9}]] $panels $labels] 1100 1400
}

proc plots::inrush_plot {out dirs} {
    set infos {}
    set currents {}
    set rails {}
    set longest 0
    set low 0
    set high 0
    set supply 0
    foreach dir $dirs {
        set info [run_info $dir]
        lappend infos $info
        set data [file join $dir wake_plot.dat]
        wave::read $data {pd xdut.xcore.az xdut.xcore.vddr i_vdd_ma}
        lassign [inrush] peak pd_fall az_fall
        set longest [expr {max($longest, ($az_fall - $pd_fall) * 1e9)}]
        lassign [extent i_vdd_ma [expr {$pd_fall - 5e-9}] [expr {$az_fall + 15e-9}]] least most
        set low [expr {min($low, $least)}]
        set high [expr {max($high, $most)}]
        set supply [expr {max($supply, [wave::maximum pd])}]
        puts [format "inrush_ma %s = %.2f" [dict get $info corner] $peak]

        set name [format "%s (%s), peak %.1f mA" [dict get $info corner] [dict get $info conditions] $peak]
        lappend currents [curve $data i_vdd_ma $name $pd_fall]
        lappend rails [curve $data xdut.xcore.vddr [dict get $info corner] $pd_fall]
    }

    set corners [join [lmap info $infos { dict get $info corner }] " and "]
    set title "Current drawn from VDD in the wake, $corners, [column_text $infos]"
    set panels [list \
        [list "VDD current (mA)" $currents [axis $low $high] 1] \
        [list "VDDR (V)" $rails [rail_axis $supply]]]
    render $out [stack $title "time from PD fall (ns)" [list -5 [format %.0f [expr {$longest + 15}]]] $panels] 640
}

proc plots::main {argv} {
    lassign $argv kind out
    set dirs [lrange $argv 2 end]
    set usage "usage: plots.tcl wake|read|inrush OUT.png RUN \[RUN ...\]"
    if {$out eq "" || ![llength $dirs]} { wave::fail $usage }
    switch -- $kind {
        wake   { if {[llength $dirs] != 1} { wave::fail $usage }; wake $out [lindex $dirs 0] }
        read   { if {[llength $dirs] != 1} { wave::fail $usage }; read_cycles $out [lindex $dirs 0] }
        inrush { inrush_plot $out $dirs }
        default { wave::fail $usage }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    plots::main $argv
}
