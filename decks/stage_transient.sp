* {cell} clock stage output crossing times over input slew
* ==============================================================================
* stage_transient.sp : the clock stage output at held-out input slews
* ==============================================================================
.lib {models} {corner}
.temp {temp}
.option num_threads=1 reltol=1e-4

* ------------------------------------------------------------------------------
* Cell under test
* ------------------------------------------------------------------------------
{subckts}

{params}
vsupply vpwr 0 {vdd}
vground vgnd 0 0
{sources}
{instances}

* ------------------------------------------------------------------------------
* Points
* ------------------------------------------------------------------------------
.control
set noaskquit
{points}
.endc
.end
