# ----------------------------------------------------------------------------
# test_gen_array.tcl  ROM column generator and code file checks
# ----------------------------------------------------------------------------

set outdir [file join $test::scratch array]
file delete -force $outdir
file mkdir $outdir
set cases [file join $test::root tests cases code]

proc generate {code} {
    return [test::script scripts/gen_array.tcl $code $::outdir]
}
# both outputs, less comment lines, which name the code file
proc contents {} {
    set text ""
    foreach name {agorom_col0.spice agorom_array.spice} {
        set handle [open [file join $::outdir $name]]
        foreach line [split [read $handle] "\n"] {
            if {[string index $line 0] ne "*"} { append text $line "\n" }
        }
        close $handle
    }
    return $text
}

# cell kinds of column BIT in TEXT, row 0 first
proc column_cells {text bit} {
    set body [lindex [regexp -inline "\\.subckt agorom_col$bit .*?\\.ends agorom_col$bit" $text] 0]
    return [lmap {match kind} [regexp -all -inline {XC\d+\s+WL\d+\s+BL VSS (agorom_cell_\w)} $body] { set kind }]
}

# ---- the test code ---------------------------------------------------------
lassign [generate [file join $test::root rom code.hex]] status out err
test::equal "test code runs" $status 0
set good [contents]
# bit 0 is a lone 1 in row 5, bit 15 a lone 0 in row 10
set expected [lrepeat 16 agorom_cell_p]
lset expected 5 agorom_cell_u
test::equal "column 0" [column_cells $good 0] $expected
set expected [lrepeat 16 agorom_cell_u]
lset expected 10 agorom_cell_p
test::equal "column 15" [column_cells $good 15] $expected
test::equal "sixteen columns" [regexp -all {\.subckt agorom_col\d+ } $good] 16
test::equal "array of sixteen" [regexp -all -line {^XCOL\d+ } $good] 16

lassign [generate [file join $cases spaced.hex]] status out err
test::equal "blanks, padding and comments" [expr {$status == 0 && [contents] eq $good}] 1

# ---- broken code files stop the script and keep the old outputs ------------
foreach {name line} {short.hex 15 long.hex 17 nonhex.hex 4 wide.hex 7 missing.hex ""} {
    lassign [generate [file join $cases $name]] status out err
    set named [expr {$line eq "" ? [string match "*no such file*" $err] : [string match "*line $line:*" $err]}]
    test::record "$test::current: $name fails naming its line" [expr {$status != 0 && $named}] $err
    test::equal "$name keeps the old outputs" [expr {[contents] eq $good}] 1
}

# ---- every column as a schematic, for a code other than the drawn one -------
set every [file join $test::scratch every]
file delete -force $every
file mkdir $every
lassign [test::script scripts/gen_array.tcl [file join $test::root rom all_programmed.hex] $every -every-column] status out err
test::equal "every-column runs" $status 0
test::equal "every-column writes the array alone" [lsort [glob -nocomplain -tails -directory $every *]] agorom_array.spice
set handle [open [file join $every agorom_array.spice]]
set text [read $handle]
close $handle
test::equal "sixteen schematic columns" [regexp -all {\.subckt code_col\d+ } $text] 16
test::equal "column 0 among them, all programmed" [column_cells [string map {code_col agorom_col} $text] 0] [lrepeat 16 agorom_cell_p]
test::equal "drawn wires on every column" [list [regexp -all -line {^CBLW BL VSS 15f$} $text] [regexp -all -line {^CWX  X  VSS 15f$} $text]] {16 16}
test::equal "array uses the schematic columns" [regexp -all -line {^XCOL\d+ .* code_col\d+$} $text] 16
test::equal "no drawn column in it" [regexp -all {agorom_col0} $text] 0
lassign [test::script scripts/gen_array.tcl [file join $test::root rom code.hex] $every extra -every-column] status out err
test::record "$test::current: a stray argument fails" [expr {$status != 0}] $err
