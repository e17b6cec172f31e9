* {cell} clock stage device capacitances along a switching transient
* ==============================================================================
* bias_caps.sp : operating-point capacitances sampled in three regions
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
{instances}

* ------------------------------------------------------------------------------
* Samples
* ------------------------------------------------------------------------------
.control
set noaskquit
{points}
.endc
.end
