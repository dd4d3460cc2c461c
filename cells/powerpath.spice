* Power path from PWM to the switch node
.subckt powerpath pwm drive_on segment_on0 segment_on1 segment_on2 segment_on3 force_off sw
+ vin pgnd vdd vss

* level shifters
xshiftpwm pwm pwm_high force_off vdd vss vin pgnd levelshift
xshiftdrive drive_on drive_high force_off vdd vss vin pgnd levelshift
xshiftseg0 segment_on0 segment_high0 force_off vdd vss vin pgnd levelshift
xshiftseg1 segment_on1 segment_high1 force_off vdd vss vin pgnd levelshift
xshiftseg2 segment_on2 segment_high2 force_off vdd vss vin pgnd levelshift
xshiftseg3 segment_on3 segment_high3 force_off vdd vss vin pgnd levelshift

* break-before-make and drivers
xdeadtime pwm_high drive_high pgate0 pgate1 pgate2 pgate3 ngate0 ngate1 ngate2 ngate3
+ pon non vin pgnd deadtime
xdriver0 pon non segment_high0 pdrive0 ndrive0 vin pgnd driver
xdriver1 pon non segment_high1 pdrive1 ndrive1 vin pgnd driver
xdriver2 pon non segment_high2 pdrive2 ndrive2 vin pgnd driver
xdriver3 pon non segment_high3 pdrive3 ndrive3 vin pgnd driver

* power stage
* Each segment's straps and gate nets leave the drawn stage as ports, joined here through the
* resistance that a capacitance-only extraction drops. The dead-time block senses pgateK and ngateK,
* the switch side of the gate resistors.
xpowerstage pdrive0 pdrive1 pdrive2 pdrive3 ndrive0 ndrive1 ndrive2 ndrive3
+ pout0 pout1 pout2 pout3 nout0 nout1 nout2 nout3 pgate0 pgate1 pgate2 pgate3
+ ngate0 ngate1 ngate2 ngate3 sw0 sw1 sw2 sw3 vin0 vin1 vin2 vin3 pgnd0 pgnd1 pgnd2 pgnd3
+ vin pgnd powerstage

* sheet resistance by corner and temperature
* Values below are at 27 C and typical sheet resistance (layout/resistance.py). A deck tells the
* corners apart by vdd: 1.62 V is the high-R slow corners, 1.98 V the low-R fast one. The factors
* are the ratios of the kit's combined sheet resistances, the slopes its temperature coefficients.
.param heat = {temperature - 27}
.param poly_scale = {(vdd < 1.7 ? 1.154 : (vdd > 1.9 ? 0.873 : 1))*(1 + 8.916e-4*heat + 8.443e-7*heat*heat)}
.param metal1_scale = {(vdd < 1.7 ? 1.153 : (vdd > 1.9 ? 0.847 : 1))*(1 + 3.179e-3*heat + 3.094e-7*heat*heat)}
.param metal3_scale = {(vdd < 1.7 ? 1.152 : (vdd > 1.9 ? 0.848 : 1))*(1 + 3.424e-3*heat - 7.739e-7*heat*heat)}
.param metal5_scale = {(vdd < 1.7 ? 1.164 : (vdd > 1.9 ? 0.800 : 1))*(1 + 3.5e-3*heat - 7.5e-7*heat*heat)}

* gate resistance of each segment
rpgate0 pout0 pgate0 {13.62*poly_scale + 0.30*metal1_scale + 0.63*metal3_scale} $ 50 poly fingers 85/0.5 um at R/12, two metal1 bars, metal3 column
rpgate1 pout1 pgate1 {13.62*poly_scale + 0.30*metal1_scale + 0.63*metal3_scale} $ as segment 0
rpgate2 pout2 pgate2 {13.62*poly_scale + 0.30*metal1_scale + 0.63*metal3_scale} $ as segment 0
rpgate3 pout3 pgate3 {13.62*poly_scale + 0.30*metal1_scale + 0.63*metal3_scale} $ as segment 0
rngate0 nout0 ngate0 {10.01*poly_scale + 0.30*metal1_scale + 0.28*metal3_scale} $ 40 poly fingers 50/0.5 um at R/12, two metal1 bars, metal3 column
rngate1 nout1 ngate1 {10.01*poly_scale + 0.30*metal1_scale + 0.28*metal3_scale} $ as segment 0
rngate2 nout2 ngate2 {10.01*poly_scale + 0.30*metal1_scale + 0.28*metal3_scale} $ as segment 0
rngate3 nout3 ngate3 {10.01*poly_scale + 0.30*metal1_scale + 0.28*metal3_scale} $ as segment 0

* metal inside each segment
* The high side's share of the switch-node stripes sits in the input resistor: the two are in
* series only while the PMOS conducts, so the switch-node resistor keeps the part both switches share.
rvin0 vin_segments vin0 {0.0867*metal3_scale + 0.0084*metal1_scale} $ VIN stripes 4 x 3.9 um metal3+4, the PMOS's extra switch-node length, fingers and straps
rvin1 vin_segments vin1 {0.0867*metal3_scale + 0.0084*metal1_scale} $ as segment 0
rvin2 vin_segments vin2 {0.0867*metal3_scale + 0.0084*metal1_scale} $ as segment 0
rvin3 vin_segments vin3 {0.0867*metal3_scale + 0.0084*metal1_scale} $ as segment 0
rsw0 sw0 sw_segments {0.0144*metal3_scale + 0.0138*metal1_scale} $ switch-node stripes from the NMOS straps, NMOS drain fingers and straps
rsw1 sw1 sw_segments {0.0144*metal3_scale + 0.0138*metal1_scale} $ as segment 0
rsw2 sw2 sw_segments {0.0144*metal3_scale + 0.0138*metal1_scale} $ as segment 0
rsw3 sw3 sw_segments {0.0144*metal3_scale + 0.0138*metal1_scale} $ as segment 0
rpgnd0 pgnd0 pgnd_segments {0.0381*metal3_scale + 0.0067*metal1_scale} $ PGND stripes 4 x 3.9 um metal3+4, NMOS source fingers and straps
rpgnd1 pgnd1 pgnd_segments {0.0381*metal3_scale + 0.0067*metal1_scale} $ as segment 0
rpgnd2 pgnd2 pgnd_segments {0.0381*metal3_scale + 0.0067*metal1_scale} $ as segment 0
rpgnd3 pgnd3 pgnd_segments {0.0381*metal3_scale + 0.0067*metal1_scale} $ as segment 0

* common straps to the pins
rvincommon vin vin_segments {0.0197*metal5_scale} $ 30 um metal5 bus, 240 um, pin in the middle
rswcommon sw_segments sw {0.0197*metal5_scale} $ 30 um metal5 bus, 240 um, pin in the middle
rpgndcommon pgnd_segments pgnd {0.0197*metal5_scale} $ 30 um metal5 bus, 240 um, pin in the middle

.ends powerpath
