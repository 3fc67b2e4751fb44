this is not an xschem schematic
C {devices/vsource.sym
