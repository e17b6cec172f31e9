* {design} arrival of every timed path at the transistor level
* ==============================================================================
* path.sp : mapped netlist driven at the library slew
* ==============================================================================
.lib {models} {corner}
.temp {temp}
.option num_threads=1 reltol=1e-4

* ------------------------------------------------------------------------------
* Kit cells
* ------------------------------------------------------------------------------
{subckts}

* ------------------------------------------------------------------------------
* Mapped netlist
* ------------------------------------------------------------------------------
vsupply vpwr 0 {vdd}
vground vgnd 0 0
{instances}

* ------------------------------------------------------------------------------
* Stimulus and loads
* ------------------------------------------------------------------------------
{sources}
{loads}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set noaskquit
tran {step} {stop} 0 {step}
{measures}
.endc
.end
