v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {supply} -40 -420 0 0 0.3 0.3 {}
T {PTAT reference into the trim array} 240 -420 0 0 0.3 0.3 {}
T {filter under test, its trim found at 27 C and 1.8 V and held at the corner} 280 -120 0 0 0.3 0.3 {}
T {input at mid-supply with a 1 V AC signal} -160 -120 0 0 0.3 0.3 {}
N 0 -330 0 -350 {lab=vdd}
N 0 -270 0 -250 {lab=GND}
N 280 -330 280 -350 {lab=vdd}
N 280 -270 280 -250 {lab=nbias}
N 400 -80 400 -100 {lab=vdd}
N 400 80 400 100 {lab=GND}
N 320 0 300 0 {lab=vin}
N 480 0 500 0 {lab=vout}
N 360 80 360 100 {lab=nbias}
N -120 -30 -120 -50 {lab=cm}
N -120 30 -120 50 {lab=GND}
N 40 -30 40 -50 {lab=vin}
N 40 30 40 50 {lab=cm}
C {devices/lab_pin.sym} 0 -350 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 -250 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} 0 -300 0 0 {name=Vvdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 280 -350 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -250 0 1 {name=l6 sig_type=std_logic lab=nbias}
C {devices/bsource.sym} 280 -300 0 0 {name=Bbias VAR=I FUNC="iref*(temper+273.15)/300.15" m=1}
C {devices/lab_pin.sym} 400 -100 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 400 100 0 0 {name=l14 lab=GND}
C {devices/lab_pin.sym} 300 0 0 0 {name=l15 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 500 0 0 1 {name=l17 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 360 100 0 1 {name=l18 sig_type=std_logic lab=nbias}
C {gmc_lowpass/gmc_lowpass.sym} 400 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -120 -50 0 1 {name=l19 sig_type=std_logic lab=cm}
C {devices/gnd.sym} -120 50 0 0 {name=l20 lab=GND}
C {devices/vsource.sym} -120 0 0 0 {name=Vcm value=\{vdd/2\} savecurrent=false}
C {devices/lab_pin.sym} 40 -50 0 1 {name=l23 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 40 50 0 1 {name=l24 sig_type=std_logic lab=cm}
C {devices/vsource.sym} 40 0 0 0 {name=Vin value="0 ac 1" savecurrent=false}
C {devices/code_shown.sym} 760 -560 0 0 {name=defaults only_toplevel=false value="* Bbias stands in for the bias generator: the trim array's reference
* current of the filter's parameter file, iref at 27 C and PTAT. The trim
* pins hold the nominal code of the same file.
.param iref=17n code=15"}
C {devices/code_shown.sym} 760 -400 0 0 {name=control only_toplevel=false value=".control
* run on one thread
set num_threads=1

* read the corner's own supply and temperature off the circuit
op
let corner_vdd = v(vdd)
let corner_temp = v(tsense)
let corner_cm = v(cm)
set corner_cm = \\"$&corner_cm\\"
set corner_vdd = \\"$&corner_vdd\\"
set corner_temp = \\"$&corner_temp\\"

* search every code at 27 C and 1.8 V, as a production test finds the trim
* The code moves by alter on the pins' sources and never by a reset, which
* would reload the corner's own temperature (design review DR21).
option temp=27
alter Vvdd dc = 1.8
alter Vcm dc = 0.9
set best_code = -1
set best_error = 1e30
set code = 0
while $code < 32
  let code_now = $code
  let bit = floor(code_now / 1) - 2 * floor(code_now / 2)
  let level = 1.8 * bit
  alter Vtrim0 dc = $&level
  let bit = floor(code_now / 2) - 2 * floor(code_now / 4)
  let level = 1.8 * bit
  alter Vtrim1 dc = $&level
  let bit = floor(code_now / 4) - 2 * floor(code_now / 8)
  let level = 1.8 * bit
  alter Vtrim2 dc = $&level
  let bit = floor(code_now / 8) - 2 * floor(code_now / 16)
  let level = 1.8 * bit
  alter Vtrim3 dc = $&level
  let bit = floor(code_now / 16) - 2 * floor(code_now / 32)
  let level = 1.8 * bit
  alter Vtrim4 dc = $&level
  op
  let search_vdd = v(vdd)
  let search_temp = v(tsense)
  let search_cm = v(cm)
  echo \\"search: code $code at $&search_temp C and $&search_vdd V, common mode $&search_cm V\\"
  ac dec 100 1 100k
  let f = real(frequency)
  let gain = db(v(vout) / v(vin))
  let n = length(f)
  let dc = gain[0]
  let edge = dc - 10 * log10(2)
  let fc_search = -1
  let k = 1
  while k < n
    if gain[k] < edge
      let ratio = (gain[k - 1] - edge) / (gain[k - 1] - gain[k])
      let fc_search = f[k - 1] * (f[k] / f[k - 1]) ^ ratio
      break
    end
    let k = k + 1
  end
  echo \\"search: code $code gives $&fc_search Hz\\"
  if fc_search > 0
    let error = abs(fc_search - 1000)
    if error < $best_error
      set best_error = \\"$&error\\"
      set best_code = $code
    end
  end
  let next = $code + 1
  set code = \\"$&next\\"
end

* hold the code found at the corner's own temperature and supply
* A search that found no cutoff holds nothing and prints no figure.
if $best_code >= 0
  option temp=$corner_temp
  alter Vvdd dc = $corner_vdd
  alter Vcm dc = $corner_cm
  let code_now = $best_code
  let bit = floor(code_now / 1) - 2 * floor(code_now / 2)
  let level = $corner_vdd * bit
  alter Vtrim0 dc = $&level
  let bit = floor(code_now / 2) - 2 * floor(code_now / 4)
  let level = $corner_vdd * bit
  alter Vtrim1 dc = $&level
  let bit = floor(code_now / 4) - 2 * floor(code_now / 8)
  let level = $corner_vdd * bit
  alter Vtrim2 dc = $&level
  let bit = floor(code_now / 8) - 2 * floor(code_now / 16)
  let level = $corner_vdd * bit
  alter Vtrim3 dc = $&level
  let bit = floor(code_now / 16) - 2 * floor(code_now / 32)
  let level = $corner_vdd * bit
  alter Vtrim4 dc = $&level
  op
  let hold_vdd = v(vdd)
  let hold_temp = v(tsense)
  let hold_cm = v(cm)
  echo \\"hold: code $best_code at $&hold_temp C and $&hold_vdd V, common mode $&hold_cm V\\"
  ac dec 200 1 100k
  let f = real(frequency)
  let gain = db(v(vout) / v(vin))

  * write the held response into the run's own folder, for the datasheet's plot
  set wr_singlescale
  wrdata trimmed.txt gain
  let n = length(f)
  let dc = gain[0]
  let edge = dc - 10 * log10(2)
  let fc_hz = -1
  let k = 1
  while k < n
    if gain[k] < edge
      let ratio = (gain[k - 1] - edge) / (gain[k - 1] - gain[k])
      let fc_hz = f[k - 1] * (f[k] / f[k - 1]) ^ ratio
      break
    end
    let k = k + 1
  end
  if fc_hz > 0
    echo \\"trim_code = $best_code\\"
    echo \\"fc_hz = $&fc_hz\\"
  end
end
.endc"}
N 410 60 410 80 {lab=trim0}
N 420 60 420 80 {lab=trim1}
N 430 60 430 80 {lab=trim2}
N 440 60 440 80 {lab=trim3}
N 450 60 450 80 {lab=trim4}
C {devices/lab_pin.sym} 410 80 1 0 {name=l40 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 420 80 1 0 {name=l41 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 430 80 1 0 {name=l42 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 440 80 1 0 {name=l43 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 450 80 1 0 {name=l44 sig_type=std_logic lab=trim4}
N 620 -330 620 -350 {lab=trim0}
N 620 -270 620 -250 {lab=GND}
C {devices/lab_pin.sym} 620 -350 0 1 {name=l50 sig_type=std_logic lab=trim0}
C {devices/gnd.sym} 620 -250 0 0 {name=l60 lab=GND}
C {devices/vsource.sym} 620 -300 0 0 {name=Vtrim0 value=\{vdd*(floor(code/1)%2)\} savecurrent=false}
N 700 -330 700 -350 {lab=trim1}
N 700 -270 700 -250 {lab=GND}
C {devices/lab_pin.sym} 700 -350 0 1 {name=l51 sig_type=std_logic lab=trim1}
C {devices/gnd.sym} 700 -250 0 0 {name=l61 lab=GND}
C {devices/vsource.sym} 700 -300 0 0 {name=Vtrim1 value=\{vdd*(floor(code/2)%2)\} savecurrent=false}
N 780 -330 780 -350 {lab=trim2}
N 780 -270 780 -250 {lab=GND}
C {devices/lab_pin.sym} 780 -350 0 1 {name=l52 sig_type=std_logic lab=trim2}
C {devices/gnd.sym} 780 -250 0 0 {name=l62 lab=GND}
C {devices/vsource.sym} 780 -300 0 0 {name=Vtrim2 value=\{vdd*(floor(code/4)%2)\} savecurrent=false}
N 860 -330 860 -350 {lab=trim3}
N 860 -270 860 -250 {lab=GND}
C {devices/lab_pin.sym} 860 -350 0 1 {name=l53 sig_type=std_logic lab=trim3}
C {devices/gnd.sym} 860 -250 0 0 {name=l63 lab=GND}
C {devices/vsource.sym} 860 -300 0 0 {name=Vtrim3 value=\{vdd*(floor(code/8)%2)\} savecurrent=false}
N 940 -330 940 -350 {lab=trim4}
N 940 -270 940 -250 {lab=GND}
C {devices/lab_pin.sym} 940 -350 0 1 {name=l54 sig_type=std_logic lab=trim4}
C {devices/gnd.sym} 940 -250 0 0 {name=l64 lab=GND}
C {devices/vsource.sym} 940 -300 0 0 {name=Vtrim4 value=\{vdd*(floor(code/16)%2)\} savecurrent=false}
T {trim pins at the nominal code} 600 -420 0 0 0.3 0.3 {}
N -120 -290 -120 -310 {lab=tsense}
N -120 -230 -120 -210 {lab=GND}
C {devices/lab_pin.sym} -120 -310 0 1 {name=l70 sig_type=std_logic lab=tsense}
C {devices/gnd.sym} -120 -210 0 0 {name=l71 lab=GND}
C {devices/bsource.sym} -120 -260 0 0 {name=Btemp VAR=V FUNC="temper" m=1}
T {the circuit's temperature as a voltage} -240 -360 0 0 0.3 0.3 {}
