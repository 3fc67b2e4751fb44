v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {supply} -40 -420 0 0 0.3 0.3 {}
T {PTAT bias into the shared-bias stand-in} 240 -420 0 0 0.3 0.3 {}
T {filter under test} 280 -120 0 0 0.3 0.3 {}
T {input at mid-supply with a 1 V AC signal} -160 -120 0 0 0.3 0.3 {}
N 0 -330 0 -350 {lab=vdd}
N 0 -270 0 -250 {lab=GND}
N 280 -330 280 -350 {lab=vdd}
N 280 -270 280 -250 {lab=nbias}
N 420 -330 420 -350 {lab=nbias}
N 380 -300 360 -300 {lab=nbias}
N 420 -270 420 -250 {lab=GND}
N 420 -300 440 -300 {lab=GND}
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
C {devices/code_shown.sym} 760 -560 0 0 {name=defaults only_toplevel=false value="* Bbias stands in for the bias generator, ib/2 at 27 C and PTAT.
* A corner that sets ib overrides this default, because signoff repeats
* its parameters after the deck.
.param ib=20n"}
C {devices/code_shown.sym} 760 -400 0 0 {name=control only_toplevel=false value=".control
* run on one thread
set num_threads=1
ac dec 200 1 100k

* take the gain in dB against the gain at 1 Hz
let f = real(frequency)
let gain = db(v(vout) / v(vin))

* write the response into the run's own folder, for the datasheet's plot
set wr_singlescale
wrdata bode.txt gain
let n = length(f)
let dc = gain[0]

* judge only a sweep that ran end to end
if n = 1001 and abs(f[0] - 1) < 1e-6 and abs(f[n - 1] / 1e5 - 1) < 1e-6
  if dc > -1e30 and dc < 1e30
    echo \\"dc_gain_db = $&dc\\"

    * take the peaking as the greatest rise above the gain at 1 Hz
    let peaking_db = vecmax(gain) - dc
    echo \\"peaking_db = $&peaking_db\\"

    * find the first point below half power and interpolate in log frequency
    * The sweep prints no fc_hz when the gain never falls that far.
    let edge = dc - 10 * log10(2)
    let k = 1
    while k < n
      if gain[k] < edge
        let ratio = (gain[k - 1] - edge) / (gain[k - 1] - gain[k])
        let fc_hz = f[k - 1] * (f[k] / f[k - 1]) ^ ratio
        echo \\"fc_hz = $&fc_hz\\"
        break
      end
      let k = k + 1
    end
  end
end
.endc"}
