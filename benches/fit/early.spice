* Output conductance of the unit devices at their operating points
.param vdd=1.8 w_n=2 w_p=2 l_n=4 l_p=8

* nfet with gate and drain at mid-supply, as an input unit of the cell
Vgn gaten 0 {vdd/2}
Vdn drainn 0 {vdd/2}
Vsn sourcen 0 0
XMN drainn gaten sourcen 0 sky130_fd_pr__nfet_01v8 W={w_n} L={l_n} nf=1 mult=1 m=1

* pfet with source at the rail and drain at mid-supply, as a load of the cell
Vsupply supply 0 {vdd}
Vgp gatep 0 0
Vdp drainp 0 {vdd/2}
XMP drainp gatep supply supply sky130_fd_pr__pfet_01v8 W={w_p} L={l_p} nf=1 mult=1 m=1

.control
* run on one thread
set num_threads=1
option gmin=1e-15

echo "device l_um id_a vds_v gds_s" > early.txt
foreach length 1 2 4 8 16
  alterparam l_n = $length
  alterparam l_p = $length
  reset

  * set the nfet source for an input unit's 5 nA at Ib = 20 nA, then step the drain
  dc Vsn 0 0.9 0.002
  let idn = -i(vdn)
  meas dc vsn when idn=5e-9 fall=1
  alter Vsn = vsn
  dc Vdn 0.88 0.92 0.01
  let idn = -i(vdn)
  let gdsn = (idn[4] - idn[0]) / 0.04
  let idmid = idn[2]
  let vdsn = v(drainn)[2] - v(sourcen)[2]
  echo "nfet_01v8 $length $&idmid $&vdsn $&gdsn" >> early.txt

  * set the pfet gate for a load's 10 nA at Ib = 20 nA, then step the drain
  dc Vgp 1.8 0 -0.002
  let idp = i(vdp)
  meas dc vgp when idp=10e-9 rise=1
  alter Vgp = vgp
  dc Vdp 0.88 0.92 0.01
  let idp = i(vdp)
  let gdsp = (idp[0] - idp[4]) / 0.04
  let idmid = idp[2]
  let vdsp = v(supply)[2] - v(drainp)[2]
  echo "pfet_01v8 $length $&idmid $&vdsp $&gdsp" >> early.txt
end
.endc

.end
