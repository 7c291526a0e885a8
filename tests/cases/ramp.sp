known ramps for the raw-file reader
* up: 0 to 1.8 V from 1 ns to 2 ns; down: 1.8 V to 0 from 3 ns to 5 ns
vup   up    0  pwl(0 0 1n 0 2n 1.8 6n 1.8)
vdown down  0  pwl(0 1.8 3n 1.8 5n 0 6n 0)
rup   up    0  1k
rdown down  0  1k
.tran 10p 6n
.control
set num_threads=1
run
write ramp.raw v(up) v(down)
set filetype=ascii
write ramp_ascii.raw v(up) v(down)
.endc
.end
