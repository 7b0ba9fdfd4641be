wrdata format sample
* plain sources and resistors, no kit models
vsig sig 0 dc 0 sin(0 1 125meg) $ reference rate, zero crossings at whole periods
rsig sig 0 1k $ load only, keeps the node driven
vsupply supply 0 dc 1.2 $ nominal supply
rsupply supply 0 1k $ 1.2 mA, so 1.44 mW delivered
.control
set num_threads=1
option method=trap
tran 0.1n 30n
set wr_singlescale
set wr_vecnames
wrdata wrdata_sine.txt v(sig) i(vsupply)
.endc
.end
