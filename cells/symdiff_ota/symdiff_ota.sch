v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror load} 80 -540 0 0 0.3 0.3 {}
T {input pair, two units each} 80 -360 0 0 0.3 0.3 {}
T {symmetric diffusors, one unit each} 220 -240 0 0 0.3 0.3 {}
T {tails from the shared bias} 80 60 0 0 0.3 0.3 {}
N 180 -390 180 -370 {lab=d1}
N 180 -450 180 -470 {lab=vdd}
N 140 -420 120 -420 {lab=d1}
N 180 -420 200 -420 {lab=vdd}
N 540 -390 540 -370 {lab=out}
N 540 -450 540 -470 {lab=vdd}
N 500 -420 480 -420 {lab=d1}
N 540 -420 560 -420 {lab=vdd}
N 180 -290 180 -310 {lab=d1}
N 180 -230 180 -210 {lab=s1}
N 140 -260 120 -260 {lab=inp}
N 180 -260 200 -260 {lab=vss}
N 540 -290 540 -310 {lab=out}
N 540 -230 540 -210 {lab=s2}
N 500 -260 480 -260 {lab=inn}
N 540 -260 560 -260 {lab=vss}
N 300 -170 300 -190 {lab=s1}
N 300 -110 300 -90 {lab=s2}
N 260 -140 240 -140 {lab=inp}
N 300 -140 320 -140 {lab=vss}
N 420 -170 420 -190 {lab=s1}
N 420 -110 420 -90 {lab=s2}
N 380 -140 360 -140 {lab=inn}
N 420 -140 440 -140 {lab=vss}
N 180 -50 180 -70 {lab=s1}
N 180 10 180 30 {lab=vss}
N 140 -20 120 -20 {lab=nbias}
N 180 -20 200 -20 {lab=vss}
N 540 -50 540 -70 {lab=s2}
N 540 10 540 30 {lab=vss}
N 500 -20 480 -20 {lab=nbias}
N 540 -20 560 -20 {lab=vss}
C {devices/lab_pin.sym} 180 -370 0 1 {name=p1 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 180 -470 0 1 {name=p2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -420 0 0 {name=p3 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 200 -420 0 1 {name=p4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 -420 0 0 {name=M7
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -370 0 1 {name=p5 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 540 -470 0 1 {name=p6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -420 0 0 {name=p7 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 560 -420 0 1 {name=p8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 -420 0 0 {name=M8
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -310 0 1 {name=p9 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 180 -210 0 1 {name=p10 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 120 -260 0 0 {name=p11 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 200 -260 0 1 {name=p12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 -260 0 0 {name=M1
L=4
W=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -310 0 1 {name=p13 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 540 -210 0 1 {name=p14 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 480 -260 0 0 {name=p15 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 560 -260 0 1 {name=p16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 -260 0 0 {name=M2
L=4
W=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -190 0 1 {name=p17 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 300 -90 0 1 {name=p18 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 240 -140 0 0 {name=p19 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 320 -140 0 1 {name=p20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 -140 0 0 {name=M3
L=4
W=2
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
C {devices/lab_pin.sym} 420 -190 0 1 {name=p21 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 420 -90 0 1 {name=p22 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 360 -140 0 0 {name=p23 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 440 -140 0 1 {name=p24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -140 0 0 {name=M4
L=4
W=2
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
C {devices/lab_pin.sym} 180 -70 0 1 {name=p25 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 180 30 0 1 {name=p26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -20 0 0 {name=p27 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 200 -20 0 1 {name=p28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 -20 0 0 {name=M5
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
C {devices/lab_pin.sym} 540 -70 0 1 {name=p29 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 540 30 0 1 {name=p30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -20 0 0 {name=p31 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 560 -20 0 1 {name=p32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 -20 0 0 {name=M6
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
C {devices/iopin.sym} -160 -440 0 0 {name=p100 lab=vdd}
C {devices/iopin.sym} -160 -400 0 0 {name=p101 lab=vss}
C {devices/ipin.sym} -160 -360 0 0 {name=p102 lab=inp}
C {devices/ipin.sym} -160 -320 0 0 {name=p103 lab=inn}
C {devices/opin.sym} -160 -280 0 0 {name=p104 lab=out}
C {devices/ipin.sym} -160 -240 0 0 {name=p105 lab=nbias}
