* {cell} {arc} delay samples under seeded supply and ground noise
* ==============================================================================
* noise.sp : one transient with stepped rail noise
* ==============================================================================
.lib {models} {corner}
.temp {temp}
.option num_threads=1 reltol=1e-4

* ------------------------------------------------------------------------------
* Cell under test
* ------------------------------------------------------------------------------
{subckts}

* {noise_note}
{rails}
{sources}
{instance}
cload {output} vgnd {load}

* ------------------------------------------------------------------------------
* Samples
* ------------------------------------------------------------------------------
.control
set noaskquit
save {saves}
tran {step} {stop} 0 {step}
{measures}
.endc
.end
