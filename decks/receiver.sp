* {cell} input pin charge split at the delay threshold, over input slew
* ==============================================================================
* receiver.sp : receiver capacitance before and after the threshold
* ==============================================================================
* one deck per cell, one point per slew of the kit's index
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
{instance}

* ------------------------------------------------------------------------------
* Points
* ------------------------------------------------------------------------------
.control
set noaskquit
{points}
.endc
.end
