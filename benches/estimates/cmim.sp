* cap_cmim unit capacitance
.include corner.inc
.param w_unit=10u l_unit=10u

Vm top 0 dc 0.6 ac 1
XC top 0 cap_cmim w={w_unit} l={l_unit}

.control
set num_threads=1
set rndseed=1

ac lin 1 1meg 1meg
let cmim_unit_f = imag(-i(vm)) / (2 * pi * 1e6)
print cmim_unit_f
.endc
.end
