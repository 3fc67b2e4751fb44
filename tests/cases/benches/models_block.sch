v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/vsource.sym} 0 0 0 0 {name=Vvdd value=1.8 savecurrent=false}
C {devices/code.sym} 200 0 0 0 {name=TT_MODELS
only_toplevel=true
format="tcleval( @value )"
value=".lib $::SKYWATER_MODELS/sky130.lib.spice tt"
spice_ignore=false}
C {symdiff_ota/symdiff_ota.sym} 400 0 0 0 {name=xdut}
