pelbuck power stage on-resistance, all four segments on, VGS = 3.3 V
* Each switch carries 50 mV from drain to source. Per-segment ports are joined here, so the figure
* is the devices' own full-width resistance without the straps' metal.

vrail rail 0 3.3

* high side on, low side off
xhigh 0 0 0 0 0 0 0 0 pouth pouth pouth pouth nouth nouth nouth nouth 0 0 0 0 0 0 0 0
+ swh swh swh swh rail rail rail rail 0 0 0 0 rail 0 powerstage
vswh swh 0 3.25

* low side on, high side off
xlow rail rail rail rail rail rail rail rail poutl poutl poutl poutl noutl noutl noutl noutl
+ rail rail rail rail rail rail rail rail swl swl swl swl rail rail rail rail 0 0 0 0 rail 0 powerstage
vswl swl 0 0.05

.control
set num_threads=1
op
let high_current = abs(i(vswh))
let low_current = abs(i(vswl))
if high_current > 1e-3
  let pmos_ohms = 0.05/high_current
else
  let pmos_ohms = 999
end
if low_current > 1e-3
  let nmos_ohms = 0.05/low_current
else
  let nmos_ohms = 999
end
echo "stageresistance: high side $&high_current A, low side $&low_current A at 50 mV"
echo "pmos_ohms = $&pmos_ohms"
echo "nmos_ohms = $&nmos_ohms"
.endc
.end
