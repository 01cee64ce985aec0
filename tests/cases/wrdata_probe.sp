* wrdata_probe.sp: writes wrdata_probe.txt, a sample of the wrdata format

* ---------------------------------------------------------------------------
* Supply pin with its current probe
* ---------------------------------------------------------------------------
.subckt probe_pin pin
vsrc   src    0      dc 1.8
rsrc   src    pkg    0.5
vamm   pkg    pin    dc 0
.ends probe_pin

* ---------------------------------------------------------------------------
* RC stage with an internal node
* ---------------------------------------------------------------------------
.subckt probe_dut inp vss
r1     inp    outp   1k
c1     outp   vss    1p
.ends probe_dut

xvdd   vdd           probe_pin
rload  vdd    0      1.8k
vin    in     0      pulse(0 1.8 1n 100p 100p 4n 10n)
xdut   in     0      probe_dut

.control
set wr_singlescale
set wr_vecnames
tran 0.5n 10n
echo "* written by ngspice -b wrdata_probe.sp (tests/cases)" > wrdata_probe.txt
set appendwrite
wrdata wrdata_probe.txt v(in) v(xdut.outp) i(v.xvdd.vamm)
.endc
.end
