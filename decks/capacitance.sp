* {cell} input pin charge over swing, rising and falling
* ==============================================================================
* capacitance.sp : pin capacitance from the driving source's charge
* ==============================================================================
.lib {models} {corner}
.temp {temp}
.option num_threads=1 reltol=1e-4

* ------------------------------------------------------------------------------
* Cell under test
* ------------------------------------------------------------------------------
{subckts}

vsupply vpwr 0 {vdd}
vground vgnd 0 0
{sources}
{instance}

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.control
set noaskquit
{points}
.endc
.end
