* {cell} {arc} arrival at the next-stage output, {run} run
* ==============================================================================
* playback.sp : driver or ECSM waveform into a clkinv_2
* ==============================================================================
* least points per deck: 35 for playback, the arc's own count for direct runs
.lib {models} {corner}
.temp {temp}
.option num_threads=1 reltol=1e-4

* ------------------------------------------------------------------------------
* Driver and next stage
* ------------------------------------------------------------------------------
{subckts}

{params}
vsupply vpwr 0 {vdd}
vground vgnd 0 0
{sources}
{driver}
{next}
cnext nxt vgnd 'cadd'

* ------------------------------------------------------------------------------
* Points
* ------------------------------------------------------------------------------
.control
set noaskquit
{points}
.endc
.end
