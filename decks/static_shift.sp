* {cell} {arc} delay under static supply and ground shifts
* ==============================================================================
* static_shift.sp : delay under static rail shifts
* ==============================================================================
.lib {models} {corner}
.temp {temp}
.option num_threads=1 reltol=1e-4

* ------------------------------------------------------------------------------
* Cell under test
* ------------------------------------------------------------------------------
{subckts}

* inputs are driven from the true ground, so a ground shift moves only the cell
.param dv=0 dg=0
vsupply vpwr 0 '{vdd}+dv'
vground vgnd 0 'dg'
{sources}
{instance}
cload {output} vgnd {load}

* ------------------------------------------------------------------------------
* Shift points
* ------------------------------------------------------------------------------
.control
set noaskquit
{points}
.endc
.end
