* ==========================================================================
* offset.sp  input offset of the sense amplifier
* ==========================================================================

* --------------------------------------------------------------------------
* Supply and controls
* --------------------------------------------------------------------------

vdd vdd 0 {vdd}

* data-line precharge released at 1 ns, sense enable at 2 ns
* The amplifier has 2 ns to decide. With 1 ns a slow decision near the
* offset counted as a 0, which shifted the mean offset by about 7 mV at ss.
vpre pre_s 0 pwl(0 0 1n 0 1.1n {vdd})
vsae sae_s 0 pwl(0 0 2n 0 2.1n {vdd})
xbpre pre_s 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_8
xbsae sae_s 0 0 vdd vdd sae   sky130_fd_sc_hd__buf_4

* --------------------------------------------------------------------------
* Data lines
* --------------------------------------------------------------------------
* Once the precharge is released each data line is pulled towards its own
* level through 10 kohm, about the on resistance of a cell and mux leg, so
* the split is set when sense enable rises. The lines carry the 8 fF of
* wire of the array and about 12 fF of bitline and legs.

.param split=0 common=0.3
vlp lp 0 pwl(0 {vdd} 1n {vdd} 1.1n {vdd-common+split/2})
vln ln 0 pwl(0 {vdd} 1n {vdd} 1.1n {vdd-common-split/2})
rlp lp dl  10k
rln ln dlb 10k
cdl  dl  0 20f
cdlb dlb 0 20f

xsa  dl dlb sae pre_b sq sqb vdd 0 sense_amp
xout sq sqb q vdd 0 out_latch
cq   q 0 10f

.ic v(xout.qi)=0 v(xout.qbi)={vdd}

.control
set num_threads=1

* bisection on the split, dl - dlb at sense enable
* A positive split must read 1. The offset is the split at which the
* amplifier changes its decision, and 9 steps from +-80 mV leave 0.3 mV.
* Vectors go out of scope with each new analysis, so the bounds are kept
* in variables.
set low = -0.08
set high = 0.08
let steps = 0
while steps < 9
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam split = $middle
  reset
  tran 20p 4n
  let out = v(q)
  if out[length(out) - 1] gt v(vdd)[0] / 2
    set high = $middle
  else
    set low = $middle
  end
  let steps = steps + 1
  set steps = "$&steps"
  let steps = $steps
end

* the ends must decide both ways, else the offset lies outside the range
alterparam split = 0.08
reset
tran 20p 4n
let out = v(q)
let wrong = out[length(out) - 1] lt v(vdd)[0] / 2
set wrong = "$&wrong"
alterparam split = -0.08
reset
tran 20p 4n
let out = v(q)
let wrong = $wrong + (out[length(out) - 1] gt v(vdd)[0] / 2)
if wrong gt 0
  echo "offset: the amplifier does not decide both ways within 80 mV"
  quit 1
end

let offset_mv = 1000 * ($low + $high) / 2
echo "offset_mv = $&offset_mv"
.endc

.end
