* {cell} clock stage drain current of both networks against VGS and VDS
* ==============================================================================
* iv_sweep.sp : DC current of the clock stage pull-up and pull-down networks
* ==============================================================================
.lib {models} {corner}
.temp {temp}
.option num_threads=1 reltol=1e-4

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
vpwr     vpwr    0     {vdd}
vgate    gn      0     {vdd}
vdrain   dsource 0     {vdd}
vsense_n dsource dn    0
egate    gp      vpwr  gn      0 -1
edrain   dpsource vpwr dsource 0 -1
vsense_p dp      dpsource 0

* ------------------------------------------------------------------------------
* Networks
* ------------------------------------------------------------------------------
{networks}

* ------------------------------------------------------------------------------
* Sweeps
* ------------------------------------------------------------------------------
.control
set noaskquit
{points}
.endc
.end
