* Two asymmetric pairs linear range

* model and bias
.param ut=25.7m kappa=0.7 i0=1f
.param ib=20n vcm=0.7 vdd=1.5
.param m={2+sqrt(3)}

* subthreshold NMOS with the bulk at ground
.subckt weak_nmos d g s ratio=1
B1 d s I = {i0*ratio} * exp({kappa/ut} * v(g)) * (exp(-v(s)/{ut}) - exp(-v(d)/{ut}))
.ends

* split the input about the common mode
Vcm cm 0 {vcm}
Vdm dm 0 0
Binp inp 0 V = v(cm) + v(dm)/2
Binn inn 0 V = v(cm) - v(dm)/2

* drain supply, one ammeter per side
Vdd vdd 0 {vdd}
Vdp vdd dp 0
Vdn vdd dn 0

* pair A, wide device on inp
X1 dp inp sa weak_nmos ratio={m}
X2 dn inn sa weak_nmos ratio=1
Itaila sa 0 {ib/2}

* pair B, wide device on inn
X3 dp inp sb weak_nmos ratio=1
X4 dn inn sb weak_nmos ratio={m}
Itailb sb 0 {ib/2}

* Set abstol far below the nanoamp currents, because the default 1 pA would swamp the steps that G is taken from.
.options abstol=1e-18 reltol=1e-9 vntol=1e-12

.control
set num_threads=1
dc Vdm -50m 50m 0.1m

* take G as the slope of the differential drain current
let vd = v(dm)
let idm = i(vdp) - i(vdn)
let itotal = i(vdp) + i(vdn)
let g = deriv(idm)
let n = length(vd)

* find the zero-input point
let mid = 0
let k = 1
while k < n
  if abs(vd[k]) < abs(vd[mid])
    let mid = k
  end
  let k = k + 1
end

* walk out from zero until min(G)/max(G) falls below mmgr
* The last two points are skipped because deriv is one-sided at the sweep end.
let mmgr = 0.99
let glow = g[mid]
let ghigh = g[mid]
let level = 0
let k = mid + 1
while k < n - 2
  if g[k] < mmgr * ghigh
    let level = mmgr * ghigh
    break
  end
  if g[k] * mmgr > glow
    let level = glow / mmgr
    break
  end
  if g[k] < glow
    let glow = g[k]
  end
  if g[k] > ghigh
    let ghigh = g[k]
  end
  let k = k + 1
end

* interpolate the crossing between the two grid points
if level > 0
  let frac = (level - g[k-1]) / (g[k] - g[k-1])
  let x = vd[k-1] + frac * (vd[k] - vd[k-1])
  let idm_x = idm[k-1] + frac * (idm[k] - idm[k-1])
  let itotal_x = itotal[k-1] + frac * (itotal[k] - itotal[k-1])
  let lr_mv = 2000 * x
  let eff_pct = 100 * idm_x / itotal_x
  echo "lr_mv = $&lr_mv"
  echo "eff_pct = $&eff_pct"
else
  echo "lr_mv not found"
end
.endc

.end
