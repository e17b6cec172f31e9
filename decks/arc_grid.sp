* {cell} {arc} output crossing times over input slew and load
* ==============================================================================
* arc_grid.sp : one arc over a list of slew and load points
* ==============================================================================
* least points per deck: 35 for a gate, 20 for a flip-flop or latch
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
cload {output} vgnd 'load'

* ------------------------------------------------------------------------------
* Points
* ------------------------------------------------------------------------------
.control
set noaskquit
{points}
.endc
.end
