v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {supply and supply-current probe} -40 -420 0 0 0.3 0.3 {}
T {PTAT bias into the shared-bias stand-in} 240 -420 0 0 0.3 0.3 {}
T {filter under test} 280 -120 0 0 0.3 0.3 {}
T {input at mid-supply} -160 -120 0 0 0.3 0.3 {}
N 0 -330 0 -350 {lab=vdd}
N 0 -270 0 -250 {lab=GND}
N 120 -330 120 -350 {lab=vdd}
N 120 -270 120 -250 {lab=vdd_block}
N 280 -330 280 -350 {lab=vdd}
N 280 -270 280 -250 {lab=nbias}
N 420 -330 420 -350 {lab=nbias}
N 380 -300 360 -300 {lab=nbias}
N 420 -270 420 -250 {lab=GND}
N 420 -300 440 -300 {lab=GND}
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
C {devices/bsource.sym} 280 -300 0 0 {name=Bbias VAR=I FUNC="ib/2*(temper+273.15)/300.15" m=1}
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
C {devices/code_shown.sym} 760 -560 0 0 {name=defaults only_toplevel=false value="* Bbias stands in for the bias generator, ib/2 at 27 C and PTAT.
* A corner that sets ib overrides this default, because signoff repeats
* its parameters after the deck.
.param ib=20n"}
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
.endc"}
