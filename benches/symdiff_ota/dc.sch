v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {supply and supply-current probe} -40 -420 0 0 0.3 0.3 {}
T {shared-bias stand-in} 240 -420 0 0 0.3 0.3 {}
T {output held at mid-supply} 560 -420 0 0 0.3 0.3 {}
T {cell under test} 280 -120 0 0 0.3 0.3 {}
T {differential input around mid-supply} -80 -120 0 0 0.3 0.3 {}
N 0 -330 0 -350 {lab=vdd}
N 0 -270 0 -250 {lab=GND}
N 120 -330 120 -350 {lab=vdd}
N 120 -270 120 -250 {lab=vdd_cell}
N 280 -330 280 -350 {lab=vdd}
N 280 -270 280 -250 {lab=nbias}
N 420 -330 420 -350 {lab=nbias}
N 380 -300 360 -300 {lab=nbias}
N 420 -270 420 -250 {lab=GND}
N 420 -300 440 -300 {lab=GND}
N 600 -330 600 -350 {lab=out}
N 600 -270 600 -250 {lab=GND}
N 400 -80 400 -100 {lab=vdd_cell}
N 400 80 400 100 {lab=GND}
N 320 -30 300 -30 {lab=inp}
N 320 30 300 30 {lab=inn}
N 480 0 500 0 {lab=out}
N 360 80 360 100 {lab=nbias}
N -120 -30 -120 -50 {lab=cm}
N -120 30 -120 50 {lab=GND}
N -120 130 -120 110 {lab=vdm}
N -120 190 -120 210 {lab=GND}
N 40 -30 40 -50 {lab=inp}
N 40 30 40 50 {lab=cm}
N 0 -20 -20 -20 {lab=vdm}
N 0 20 -20 20 {lab=GND}
N 40 130 40 110 {lab=inn}
N 40 190 40 210 {lab=cm}
N 0 140 -20 140 {lab=vdm}
N 0 180 -20 180 {lab=GND}
C {devices/lab_pin.sym} 0 -350 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 -250 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} 0 -300 0 0 {name=Vvdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 120 -350 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l4 sig_type=std_logic lab=vdd_cell}
C {devices/vsource.sym} 120 -300 0 0 {name=Vidd value=0 savecurrent=false}
C {devices/lab_pin.sym} 280 -350 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -250 0 1 {name=l6 sig_type=std_logic lab=nbias}
C {devices/isource.sym} 280 -300 0 0 {name=Ibias value=\{ib/2\}}
C {devices/lab_pin.sym} 420 -350 0 1 {name=l7 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 360 -300 0 0 {name=l8 sig_type=std_logic lab=nbias}
C {devices/gnd.sym} 420 -250 0 0 {name=l9 lab=GND}
C {devices/gnd.sym} 440 -300 0 0 {name=l10 lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=Mbias
L=8
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -350 0 1 {name=l11 sig_type=std_logic lab=out}
C {devices/gnd.sym} 600 -250 0 0 {name=l12 lab=GND}
C {devices/vsource.sym} 600 -300 0 0 {name=Vout value=\{vdd/2\} savecurrent=false}
C {devices/lab_pin.sym} 400 -100 0 1 {name=l13 sig_type=std_logic lab=vdd_cell}
C {devices/gnd.sym} 400 100 0 0 {name=l14 lab=GND}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l15 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 300 30 0 0 {name=l16 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 500 0 0 1 {name=l17 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 360 100 0 1 {name=l18 sig_type=std_logic lab=nbias}
C {symdiff_ota/symdiff_ota.sym} 400 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -120 -50 0 1 {name=l19 sig_type=std_logic lab=cm}
C {devices/gnd.sym} -120 50 0 0 {name=l20 lab=GND}
C {devices/vsource.sym} -120 0 0 0 {name=Vcm value=\{vdd/2\} savecurrent=false}
C {devices/lab_pin.sym} -120 110 0 1 {name=l21 sig_type=std_logic lab=vdm}
C {devices/gnd.sym} -120 210 0 0 {name=l22 lab=GND}
C {devices/vsource.sym} -120 160 0 0 {name=Vdm value=0 savecurrent=false}
C {devices/lab_pin.sym} 40 -50 0 1 {name=l23 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 40 50 0 1 {name=l24 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} -20 -20 0 0 {name=l25 sig_type=std_logic lab=vdm}
C {devices/gnd.sym} -20 20 0 0 {name=l26 lab=GND}
C {devices/vcvs.sym} 40 0 0 0 {name=Einp value=0.5}
C {devices/lab_pin.sym} 40 110 0 1 {name=l27 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 40 210 0 1 {name=l28 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} -20 140 0 0 {name=l29 sig_type=std_logic lab=vdm}
C {devices/gnd.sym} -20 180 0 0 {name=l30 lab=GND}
C {devices/vcvs.sym} 40 160 0 0 {name=Einn value=-0.5}
C {devices/code_shown.sym} 760 -420 0 0 {name=control only_toplevel=false value=".control
* run on one thread
set num_threads=1
dc Vdm -0.1 0.1 0.5m

* take Gm as the slope of the current into the load
let vd = v(vdm)
let gm = deriv(i(vout))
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

* judge only a sweep that ran end to end
if vecmin(vd) < -0.0999999 and vecmax(vd) > 0.0999999 and abs(vd[mid]) < 1e-9
  let gm0 = gm[mid]
  let gm0_ns = gm0 * 1e9
  if gm0_ns > -1e30 and gm0_ns < 1e30
    echo \\"gm0_ns = $&gm0_ns\\"
  end
end

* walk out from zero on each side while Gm stays within 10 %
* A side that never leaves the band ends at the sweep end, 100 mV.
if gm0 > 0
  let band = abs(gm / gm0 - 1)
  let upper = 0
  let k = mid + 1
  while k < n
    if not (band[k] <= 0.1)
      break
    end
    let upper = vd[k]
    let k = k + 1
  end
  let lower = 0
  let k = mid - 1
  while k >= 0
    if not (band[k] <= 0.1)
      break
    end
    let lower = -vd[k]
    let k = k - 1
  end

  * report the worse side, rounded off the float error of the sweep
  let flat = upper
  if lower < upper
    let flat = lower
  end
  let flat_mv = floor(flat * 1e9 + 0.5) / 1e6
  echo \\"flat_mv = $&flat_mv\\"
end

* find the input nearest zero at which the output current changes sign
* A sweep that never crosses prints no figure, so the row fails.
if vecmin(vd) < -0.0999999 and vecmax(vd) > 0.0999999
  let iout = i(vout)
  let vos = 1
  let k = 0
  while k < n - 1
    if iout[k] * iout[k + 1] <= 0 and not (iout[k] = iout[k + 1])
      let cross = vd[k] - iout[k] * (vd[k + 1] - vd[k]) / (iout[k + 1] - iout[k])
      if abs(cross) < abs(vos)
        let vos = cross
      end
    end
    let k = k + 1
  end
  if abs(vos) < 1
    let vos_sys_mv = vos * 1e3
    echo \\"vos_sys_mv = $&vos_sys_mv\\"
  end
end
.endc"}
