v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/vsource.sym} 0 0 0 0 {name=Vvdd value=1.8 savecurrent=false}
C {symdiff_ota/no_such_cell.sym} 200 0 0 0 {name=xdut}
