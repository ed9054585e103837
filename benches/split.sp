* ==========================================================================
* split.sp  leakage split of one cell against vcell
* ==========================================================================
* The cell stores q = 1. Bitlines sit at vcell as they do in retention, the
* n-well stays on the true supply.

.param vc = 1.8

vdd   vdd   0     {vdd}
vrail vc    0     {vc}
vcell vc    rail  0
vbl   vc    bl    0
vblb  vc    blb   0
vwl   wl    0     0
vss   vss   0     0

x1 bl blb wl rail vdd vss bitcell

.nodeset v(x1.qb)=0 v(x1.q)={vc}

.control
set num_threads=1
let base = 0
foreach v 1.8 1.7 1.6 1.5 1.4 1.3 1.2 1.1 1.0
  alterparam vc = $v
  reset
  op
  if abs(v(x1.q) - v(rail)) > 0.01 or v(x1.qb) > 0.01
    echo "split: cell not held at vcell = $v"
    quit 1
  end
  let pd  = @m.x1.xpdl.msky130_fd_pr__nfet_01v8[id]
  let pu  = @m.x1.xpur.msky130_fd_pr__pfet_01v8[id]
  let ax0 = @m.x1.xaxr.msky130_fd_pr__nfet_01v8[id]
  let ax1 = @m.x1.xaxl.msky130_fd_pr__nfet_01v8[id]
  let tot = i(vcell) + i(vbl) + i(vblb) - i(vdd)
  let jn  = tot - pd - abs(pu) - ax0 - ax1
  let pd  = 1e12 * pd
  let pu  = 1e12 * abs(pu)
  let ax0 = 1e12 * ax0
  let ax1 = 1e12 * ax1
  let jn  = 1e12 * jn
  if base = 0
    let base = tot
  end
  let tag = 10 * $v
  let totp = 1e12 * tot
  echo "total_pa_$&tag = $&totp"
  echo "pull_down_pa_$&tag = $&pd"
  echo "pull_up_pa_$&tag = $&pu"
  echo "access0_pa_$&tag = $&ax0"
  echo "access1_pa_$&tag = $&ax1"
  echo "junction_pa_$&tag = $&jn"
  let share = 100 * tot / base
  echo "share_pct_$&tag = $&share"
end
.endc
.end
