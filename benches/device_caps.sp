kaplinestore device capacitance: charge drawn by one terminal on a rail ramp

* =============================================================================
* device_caps.sp    gate, drain and MIM capacitance of the kit devices
* =============================================================================

* Each device has one terminal ramped from 0 V to its rail between 1 and 2 ns
* while the others sit on their rails. The charge that the ramp source gives
* up to 4 ns, over the swing, is the large-signal capacitance in fF that
* python/kls/loads.py takes. The figures hold at tt only, since the ramps
* are written for 1.8 V and 3.3 V.
* The ramps are ideal sources on purpose, since the charge that each source
* gives up is the measure.

vd0 rd0 0 pwl(0 0 1n 0 2n 1.8 4n 1.8)
xd0 sd0 rd0 sd0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
vsd0 sd0 0 0.0
vd1 rd1 0 pwl(0 0 1n 0 2n 1.8 4n 1.8)
xd1 sd1 rd1 sd1 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
vsd1 sd1 0 0.0
vd2 rd2 0 pwl(0 0 1n 0 2n 1.8 4n 1.8)
xd2 sd2 rd2 sd2 0 sky130_fd_pr__nfet_01v8 w=1.0 l=1.0
vsd2 sd2 0 0.0
vd3 rd3 0 pwl(0 0 1n 0 2n 1.8 4n 1.8)
xd3 rd3 0 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0 as=0 pd=0 ps=0
vd4 rd4 0 pwl(0 0 1n 0 2n 1.8 4n 1.8)
xd4 rd4 0 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=1 as=0 pd=0 ps=0
vd5 rd5 0 pwl(0 0 1n 0 2n 1.8 4n 1.8)
xd5 rd5 0 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0 as=0 pd=2 ps=0
vd6 rd6 0 pwl(0 0 1n 0 2n 1.8 4n 1.8)
xd6 sd6 rd6 sd6 bd6 sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
vsd6 sd6 0 1.8
vbd6 bd6 0 1.8
vd7 rd7 0 pwl(0 0 1n 0 2n 1.8 4n 1.8)
xd7 sd7 rd7 sd7 bd7 sky130_fd_pr__pfet_01v8 w=1.0 l=1.0
vsd7 sd7 0 1.8
vbd7 bd7 0 1.8
vd8 rd8 0 pwl(0 0 1n 0 2n 1.8 4n 1.8)
xd8 rd8 hd8 hd8 hd8 sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0 as=0 pd=0 ps=0
vhd8 hd8 0 1.8
vd9 rd9 0 pwl(0 0 1n 0 2n 1.8 4n 1.8)
xd9 rd9 hd9 hd9 hd9 sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=1 as=0 pd=0 ps=0
vhd9 hd9 0 1.8
vd10 rd10 0 pwl(0 0 1n 0 2n 1.8 4n 1.8)
xd10 rd10 hd10 hd10 hd10 sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0 as=0 pd=2 ps=0
vhd10 hd10 0 1.8
vd11 rd11 0 pwl(0 0 1n 0 2n 1.8 4n 1.8)
xd11 sd11 rd11 sd11 bd11 sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
vsd11 sd11 0 1.8
vbd11 bd11 0 1.8
vd12 rd12 0 pwl(0 0 1n 0 2n 1.8 4n 1.8)
xd12 rd12 hd12 hd12 hd12 sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0 as=0 pd=0 ps=0
vhd12 hd12 0 1.8
vd13 rd13 0 pwl(0 0 1n 0 2n 1.8 4n 1.8)
xd13 rd13 hd13 hd13 hd13 sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=1 as=0 pd=0 ps=0
vhd13 hd13 0 1.8
vd14 rd14 0 pwl(0 0 1n 0 2n 1.8 4n 1.8)
xd14 rd14 hd14 hd14 hd14 sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0 as=0 pd=2 ps=0
vhd14 hd14 0 1.8
vd15 rd15 0 pwl(0 0 1n 0 2n 1.8 4n 1.8)
xd15 sd15 rd15 sd15 0 sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
vsd15 sd15 0 0.0
vd16 rd16 0 pwl(0 0 1n 0 2n 1.8 4n 1.8)
xd16 rd16 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0 as=0 pd=0 ps=0
vd17 rd17 0 pwl(0 0 1n 0 2n 1.8 4n 1.8)
xd17 rd17 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=1 as=0 pd=0 ps=0
vd18 rd18 0 pwl(0 0 1n 0 2n 1.8 4n 1.8)
xd18 rd18 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0 as=0 pd=2 ps=0
vd19 rd19 0 pwl(0 0 1n 0 2n 1.8 4n 1.8)
xd19 sd19 rd19 sd19 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
vsd19 sd19 0 0.0
vd20 rd20 0 pwl(0 0 1n 0 2n 1.8 4n 1.8)
xd20 rd20 0 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0 as=0 pd=0 ps=0
vd21 rd21 0 pwl(0 0 1n 0 2n 1.8 4n 1.8)
xd21 rd21 0 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=1 as=0 pd=0 ps=0
vd22 rd22 0 pwl(0 0 1n 0 2n 1.8 4n 1.8)
xd22 rd22 0 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0 as=0 pd=2 ps=0
vd23 rd23 0 pwl(0 0 1n 0 2n 3.3 4n 3.3)
xd23 sd23 rd23 sd23 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
vsd23 sd23 0 0.0
vd24 rd24 0 pwl(0 0 1n 0 2n 1.8 4n 1.8)
xd24 rd24 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5 ad=0 as=0 pd=0 ps=0
vd25 rd25 0 pwl(0 0 1n 0 2n 1.8 4n 1.8)
xd25 rd25 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5 ad=1 as=0 pd=0 ps=0
vd26 rd26 0 pwl(0 0 1n 0 2n 1.8 4n 1.8)
xd26 rd26 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5 ad=0 as=0 pd=2 ps=0
vd27 rd27 0 pwl(0 0 1n 0 2n 3.3 4n 3.3)
xd27 sd27 rd27 sd27 bd27 sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
vsd27 sd27 0 3.3
vbd27 bd27 0 3.3
vd28 rd28 0 pwl(0 0 1n 0 2n 3.3 4n 3.3)
xd28 sd28 rd28 sd28 bd28 sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=1.0
vsd28 sd28 0 3.3
vbd28 bd28 0 3.3
vd29 rd29 0 pwl(0 0 1n 0 2n 3.3 4n 3.3)
xd29 rd29 hd29 hd29 hd29 sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 ad=0 as=0 pd=0 ps=0
vhd29 hd29 0 3.3
vd30 rd30 0 pwl(0 0 1n 0 2n 3.3 4n 3.3)
xd30 rd30 hd30 hd30 hd30 sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 ad=1 as=0 pd=0 ps=0
vhd30 hd30 0 3.3
vd31 rd31 0 pwl(0 0 1n 0 2n 3.3 4n 3.3)
xd31 rd31 hd31 hd31 hd31 sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 ad=0 as=0 pd=2 ps=0
vhd31 hd31 0 3.3
vd32 rd32 0 pwl(0 0 1n 0 2n 3.3 4n 3.3)
xd32 sd32 rd32 sd32 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4
vsd32 sd32 0 1.8
vd33 rd33 0 pwl(0 0 1n 0 2n 3.3 4n 3.3)
xd33 sd33 rd33 sd33 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4
vsd33 sd33 0 0.0
vd34 rd34 0 pwl(0 0 1n 0 2n 1.8 4n 1.8)
xd34 rd34 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vd35 rd35 0 pwl(0 0 1n 0 2n 1.8 4n 1.8)
xd35 rd35 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm99 rm99 0 pwl(0 0 1n 0 2n 1.8 4n 1.8)
xm99 rm99 0 sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
vm100 rm100 0 pwl(0 0 1n 0 2n 1.8 4n 1.8)
xm100 rm100 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
vm102 rm102 0 pwl(0 0 1n 0 2n 1.8 4n 1.8)
xm102 rm102 0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
vm104 rm104 0 pwl(0 0 1n 0 2n 1.8 4n 1.8)
xm104 rm104 0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
vm106 rm106 0 pwl(0 0 1n 0 2n 1.8 4n 1.8)
xm106 rm106 0 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
vm108 rm108 0 pwl(0 0 1n 0 2n 1.8 4n 1.8)
xm108 rm108 0 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
vm110 rm110 0 pwl(0 0 1n 0 2n 1.8 4n 1.8)
xm110 rm110 0 sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
.tran 1p 4n
.control
set num_threads=1
run
meas tran q_d0 integ i(vd0) from=0.5n to=4n
let c_d0 = -q_d0 / 1.8 * 1e15
echo "n18_gate_l0.15 $&c_d0"
meas tran q_d1 integ i(vd1) from=0.5n to=4n
let c_d1 = -q_d1 / 1.8 * 1e15
echo "n18_gate_l0.5 $&c_d1"
meas tran q_d2 integ i(vd2) from=0.5n to=4n
let c_d2 = -q_d2 / 1.8 * 1e15
echo "n18_gate_l1.0 $&c_d2"
meas tran q_d3 integ i(vd3) from=0.5n to=4n
let c_d3 = -q_d3 / 1.8 * 1e15
echo "n18_drain_a0_p0 $&c_d3"
meas tran q_d4 integ i(vd4) from=0.5n to=4n
let c_d4 = -q_d4 / 1.8 * 1e15
echo "n18_drain_a1_p0 $&c_d4"
meas tran q_d5 integ i(vd5) from=0.5n to=4n
let c_d5 = -q_d5 / 1.8 * 1e15
echo "n18_drain_a0_p2 $&c_d5"
meas tran q_d6 integ i(vd6) from=0.5n to=4n
let c_d6 = -q_d6 / 1.8 * 1e15
echo "p18_gate_l0.15 $&c_d6"
meas tran q_d7 integ i(vd7) from=0.5n to=4n
let c_d7 = -q_d7 / 1.8 * 1e15
echo "p18_gate_l1.0 $&c_d7"
meas tran q_d8 integ i(vd8) from=0.5n to=4n
let c_d8 = -q_d8 / 1.8 * 1e15
echo "p18_drain_a0_p0 $&c_d8"
meas tran q_d9 integ i(vd9) from=0.5n to=4n
let c_d9 = -q_d9 / 1.8 * 1e15
echo "p18_drain_a1_p0 $&c_d9"
meas tran q_d10 integ i(vd10) from=0.5n to=4n
let c_d10 = -q_d10 / 1.8 * 1e15
echo "p18_drain_a0_p2 $&c_d10"
meas tran q_d11 integ i(vd11) from=0.5n to=4n
let c_d11 = -q_d11 / 1.8 * 1e15
echo "phvt_gate_l0.15 $&c_d11"
meas tran q_d12 integ i(vd12) from=0.5n to=4n
let c_d12 = -q_d12 / 1.8 * 1e15
echo "phvt_drain_a0_p0 $&c_d12"
meas tran q_d13 integ i(vd13) from=0.5n to=4n
let c_d13 = -q_d13 / 1.8 * 1e15
echo "phvt_drain_a1_p0 $&c_d13"
meas tran q_d14 integ i(vd14) from=0.5n to=4n
let c_d14 = -q_d14 / 1.8 * 1e15
echo "phvt_drain_a0_p2 $&c_d14"
meas tran q_d15 integ i(vd15) from=0.5n to=4n
let c_d15 = -q_d15 / 1.8 * 1e15
echo "nlvt_gate_l0.15 $&c_d15"
meas tran q_d16 integ i(vd16) from=0.5n to=4n
let c_d16 = -q_d16 / 1.8 * 1e15
echo "nlvt_drain_a0_p0 $&c_d16"
meas tran q_d17 integ i(vd17) from=0.5n to=4n
let c_d17 = -q_d17 / 1.8 * 1e15
echo "nlvt_drain_a1_p0 $&c_d17"
meas tran q_d18 integ i(vd18) from=0.5n to=4n
let c_d18 = -q_d18 / 1.8 * 1e15
echo "nlvt_drain_a0_p2 $&c_d18"
meas tran q_d19 integ i(vd19) from=0.5n to=4n
let c_d19 = -q_d19 / 1.8 * 1e15
echo "nspc_gate_l0.15 $&c_d19"
meas tran q_d20 integ i(vd20) from=0.5n to=4n
let c_d20 = -q_d20 / 1.8 * 1e15
echo "nspc_drain_a0_p0 $&c_d20"
meas tran q_d21 integ i(vd21) from=0.5n to=4n
let c_d21 = -q_d21 / 1.8 * 1e15
echo "nspc_drain_a1_p0 $&c_d21"
meas tran q_d22 integ i(vd22) from=0.5n to=4n
let c_d22 = -q_d22 / 1.8 * 1e15
echo "nspc_drain_a0_p2 $&c_d22"
meas tran q_d23 integ i(vd23) from=0.5n to=4n
let c_d23 = -q_d23 / 3.3 * 1e15
echo "n5_gate_l0.5 $&c_d23"
meas tran q_d24 integ i(vd24) from=0.5n to=4n
let c_d24 = -q_d24 / 1.8 * 1e15
echo "n5_drain_a0_p0 $&c_d24"
meas tran q_d25 integ i(vd25) from=0.5n to=4n
let c_d25 = -q_d25 / 1.8 * 1e15
echo "n5_drain_a1_p0 $&c_d25"
meas tran q_d26 integ i(vd26) from=0.5n to=4n
let c_d26 = -q_d26 / 1.8 * 1e15
echo "n5_drain_a0_p2 $&c_d26"
meas tran q_d27 integ i(vd27) from=0.5n to=4n
let c_d27 = -q_d27 / 3.3 * 1e15
echo "p5_gate_l0.5 $&c_d27"
meas tran q_d28 integ i(vd28) from=0.5n to=4n
let c_d28 = -q_d28 / 3.3 * 1e15
echo "p5_gate_l1.0 $&c_d28"
meas tran q_d29 integ i(vd29) from=0.5n to=4n
let c_d29 = -q_d29 / 3.3 * 1e15
echo "p5_drain_a0_p0 $&c_d29"
meas tran q_d30 integ i(vd30) from=0.5n to=4n
let c_d30 = -q_d30 / 3.3 * 1e15
echo "p5_drain_a1_p0 $&c_d30"
meas tran q_d31 integ i(vd31) from=0.5n to=4n
let c_d31 = -q_d31 / 3.3 * 1e15
echo "p5_drain_a0_p2 $&c_d31"
meas tran q_d32 integ i(vd32) from=0.5n to=4n
let c_d32 = -q_d32 / 3.3 * 1e15
echo "n5_cell_gate_sd18 $&c_d32"
meas tran q_d33 integ i(vd33) from=0.5n to=4n
let c_d33 = -q_d33 / 3.3 * 1e15
echo "n5_cell_gate_sd0 $&c_d33"
meas tran q_d34 integ i(vd34) from=0.5n to=4n
let c_d34 = -q_d34 / 1.8 * 1e15
echo "n5_cell_drain $&c_d34"
meas tran q_d35 integ i(vd35) from=0.5n to=4n
let c_d35 = -q_d35 / 1.8 * 1e15
echo "n18_cell_drain $&c_d35"
meas tran q_m99 integ i(vm99) from=0.5n to=4n
let c_m99 = -q_m99 / 1.8 * 1e15
echo "mim_1.0 $&c_m99"
meas tran q_m100 integ i(vm100) from=0.5n to=4n
let c_m100 = -q_m100 / 1.8 * 1e15
echo "mim_1.5 $&c_m100"
meas tran q_m102 integ i(vm102) from=0.5n to=4n
let c_m102 = -q_m102 / 1.8 * 1e15
echo "mim_2.0 $&c_m102"
meas tran q_m104 integ i(vm104) from=0.5n to=4n
let c_m104 = -q_m104 / 1.8 * 1e15
echo "mim_2.3 $&c_m104"
meas tran q_m106 integ i(vm106) from=0.5n to=4n
let c_m106 = -q_m106 / 1.8 * 1e15
echo "mim_4.4 $&c_m106"
meas tran q_m108 integ i(vm108) from=0.5n to=4n
let c_m108 = -q_m108 / 1.8 * 1e15
echo "mim_5.2 $&c_m108"
meas tran q_m110 integ i(vm110) from=0.5n to=4n
let c_m110 = -q_m110 / 1.8 * 1e15
echo "mim_11.0 $&c_m110"
.endc
.end
