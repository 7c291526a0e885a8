kls_sense input offset by bisection

* =============================================================================
* offset.sp    sense amplifier input offset, bisection in one run
* =============================================================================

.param vin   = 0
.param vcm   = {vdd - 0.15}
.param vprim = {vdd - 0.35}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

vsup   vdd0  0     {vdd}
rsup   vdd0  vdd   1
vgnd   vss   0     0

* -----------------------------------------------------------------------------
* Stimulus through real drivers
* -----------------------------------------------------------------------------

* Two evaluations. The first reads rbl 200 mV below ref and sets dout high,
* the second reads rbl = ref + vin.
vclk   clk   0     pulse(0 {vdd} 1n 100p 100p 1.5n 4n)
xinv1  clk   vss   vss  vdd  vdd  clkb  sky130_fd_sc_hd__inv_2
xinv2  clkb  vss   vss  vdd  vdd  sae   sky130_fd_sc_hd__inv_2

vref   ref0  0     {vcm}
vrbl   rbl0  0     pwl(0 {vprim} 3n {vprim} 3.2n {vcm + vin})
rref   ref0  ref   2k
rrbl   rbl0  rbl   2k
cref   ref   vss   30f
crbl   rbl   vss   30f

* -----------------------------------------------------------------------------
* Device under test
* -----------------------------------------------------------------------------

xdut   rbl   ref   sae  vdd  dout  done  vdd  vss  kls_sense

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------

cdout  dout  vss   20f

* -----------------------------------------------------------------------------
* Analysis and measures
* -----------------------------------------------------------------------------

.csparam vddc = {vdd}

* A largest step of 10 ps keeps each offset within one halving (0.06 mV) of a
* 1 ps run, where 5 ps takes 40% longer for the same figure.
.control
set num_threads=1
save v(dout)
let vhalf = vddc / 2
let lo    = -0.06
let hi    = 0.06

* bracket
alterparam vin = $&lo
reset
tran 5p 7n 0 10p
let last = v(dout)[length(time) - 1]
set level = $&last
destroy all
setplot const
let declo = $level

alterparam vin = $&hi
reset
tran 5p 7n 0 10p
let last = v(dout)[length(time) - 1]
set level = $&last
destroy all
setplot const
let dechi = $level

let bracket = 0
if declo > vhalf
  if dechi < vhalf
    let bracket = 1
  end
end

* bisection, 11 halvings of the 120 mV bracket
if bracket = 1
  repeat 11
    let mid = (lo + hi) / 2
    alterparam vin = $&mid
    reset
    tran 5p 7n 0 10p
    let last = v(dout)[length(time) - 1]
    set level = $&last
    destroy all
    setplot const
    let decmid = $level
    if decmid > vhalf
      let lo = mid
    else
      let hi = mid
    end
  end
  let offset = 1000 * (lo + hi) / 2
  echo "offset_mv = $&offset"
else
  echo "no decision change between -60 mV and +60 mV"
end
.endc

.end
