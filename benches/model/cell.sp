agorom model characterisation of the bitcell and keeper currents
* ----------------------------------------------------------------------------
* cell.sp              cell on and off current, keeper current, at vbl
* ----------------------------------------------------------------------------
* vbl, the bitline level midway from the word line to D's fall in a 0-read,
* and vblw, midway through the column run's slope under a cell at 55% of
* VDDR, are set by the model bench from the column run.

* supplies
VDDR VDDR 0 {vdd}
VSS  VSS  0 0

* selected programmed cell
VBLON BLON 0 {vbl}
XON VDDR BLON VSS agorom_cell_p

* programmed cell at 55% of VDDR on its word line
VBLW BLW 0 {vblw}
VWLW WLW 0 {0.55*vdd}
XWEAK WLW BLW VSS agorom_cell_p

* one unselected programmed cell on a bitline held high by its keeper
VBLOFF BLOFF 0 {vdd}
XOFF VSS BLOFF VSS agorom_cell_p

* keeper on, at both levels: X high holds Y low, auto-zero off
VBLK BLK 0 {vbl}
VX   XK  0 {vdd}
XSENSE BLK XK YK DK VSS VDDR VSS VSS VDDR VSS VDDR VSS agorom_sense
VBLKW BLKW 0 {vblw}
XSENSEW BLKW XK YKW DKW VSS VDDR VSS VSS VDDR VSS VDDR VSS agorom_sense

.control
set num_threads=1
op
let i_cell_ua = 1e6 * abs(i(vblon))
let i_off_na  = 1e9 * abs(i(vbloff))
let i_keep_ua = 1e6 * abs(i(vblk))
let i_weak_ua = 1e6 * abs(i(vblw))
let i_keep_weak_ua = 1e6 * abs(i(vblkw))
let y_keep = v(yk)
print i_cell_ua i_off_na i_keep_ua i_weak_ua i_keep_weak_ua y_keep
.endc
.end
