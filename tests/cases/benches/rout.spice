* Output-resistance deck: both inputs at vdd/2, the output swept 10 mV about vdd/2
* Its body is run with the cell netlist ahead of it, as the bench tests run a committed deck.
Vvdd vdd GND {vdd}
Vidd vdd vdd_cell 0
Ibias vdd nbias {ib/2}
XMbias nbias nbias GND GND sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vin in GND {vdd/2}
Vhalf half GND {vdd/2}
Vdo out half 0
xdut vdd_cell GND in in out nbias symdiff_ota

.control
set num_threads=1
dc Vdo -10m 10m 0.5m

* the current into the cell's output falls as the output rises: gout = -dI/dV
let vo = v(out) - v(half)
let gout = -deriv(i(vdo))
let n = length(vo)
let mid = floor(n / 2)
if n = 41 and abs(vo[mid]) < 1e-9
  let gout_ns = gout[mid] * 1e9
  echo "gout_ns = $&gout_ns"
end
.endc
.end
