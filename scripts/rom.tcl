# ----------------------------------------------------------------------------
# rom.tcl  reads the ROM code file
# ----------------------------------------------------------------------------

namespace eval rom {}

proc rom::fail {message} {
    puts stderr "[file tail $::argv0]: $message"
    exit 1
}

# The 16 words of FILE, one hex word of up to four digits a line. Blank
# lines and lines starting with # are skipped.
proc rom::words {file} {
    if {![file exists $file]} { fail "$file: no such file" }
    if {[catch {open $file} handle]} { fail "$file: cannot be read" }
    set lines [split [read $handle] "\n"]
    close $handle

    set words  {}
    set number 0
    set last   0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} continue
        set last $number
        if {![regexp {^[0-9A-Fa-f]+$} $text]} {
            fail "$file line $number: '$text' is not a hex word"
        }
        if {[string length [string trimleft $text 0]] > 4} {
            fail "$file line $number: '$text' is over 16 bits"
        }
        if {[llength $words] == 16} {
            fail "$file line $number: a 17th word, 16 expected"
        }
        lappend words [scan $text %x]
    }
    if {[llength $words] != 16} {
        fail "$file line $last: the file ends after [llength $words] words, 16 expected"
    }
    return $words
}
