v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {supply and supply-current probe} -40 -420 0 0 0.3 0.3 {}
T {PTAT reference into the trim array} 240 -420 0 0 0.3 0.3 {}
T {filter under test} 280 -120 0 0 0.3 0.3 {}
T {input at mid-supply} -160 -120 0 0 0.3 0.3 {}
N 0 -330 0 -350 {lab=vdd}
N 0 -270 0 -250 {lab=GND}
N 120 -330 120 -350 {lab=vdd}
N 120 -270 120 -250 {lab=vdd_block}
N 280 -330 280 -350 {lab=vdd}
N 280 -270 280 -250 {lab=nbias}
N 400 -80 400 -100 {lab=vdd_block}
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
C {devices/lab_pin.sym} 120 -350 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l4 sig_type=std_logic lab=vdd_block}
C {devices/vsource.sym} 120 -300 0 0 {name=Vidd value=0 savecurrent=false}
C {devices/lab_pin.sym} 280 -350 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -250 0 1 {name=l6 sig_type=std_logic lab=nbias}
C {devices/bsource.sym} 280 -300 0 0 {name=Bbias VAR=I FUNC="iref*(temper+273.15)/300.15" m=1}
C {devices/lab_pin.sym} 400 -100 0 1 {name=l13 sig_type=std_logic lab=vdd_block}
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
C {devices/vsource.sym} 40 0 0 0 {name=Vin value=0 savecurrent=false}
C {devices/code_shown.sym} 760 -560 0 0 {name=defaults only_toplevel=false value="* Bbias stands in for the bias generator: the trim array's reference
* current of the filter's parameter file, iref at 27 C and PTAT. The trim
* pins hold the nominal code of the same file.
.param iref=17n code=15"}
C {devices/code_shown.sym} 760 -400 0 0 {name=control only_toplevel=false value=".control
* run on one thread
set num_threads=1
op

* print the current into the block's own supply pin
* The shared bias hangs on vdd ahead of the probe, so it is left out.
if length(i(vidd)) = 1
  let idd_na = i(vidd) * 1e9
  echo \\"idd_na = $&idd_na\\"
end

* print the output's DC offset from the input
if length(v(vout)) = 1
  let vos_mv = (v(vout) - v(vin)) * 1e3
  echo \\"vos_mv = $&vos_mv\\"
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
