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
xpowerstage pdrive0 pdrive1 pdrive2 pdrive3 ndrive0 ndrive1 ndrive2 ndrive3
+ pgate0 pgate1 pgate2 pgate3 ngate0 ngate1 ngate2 ngate3 sw_stage vin_stage pgnd_stage powerstage

* estimated wire loads
* The straps are estimated from the kit's metal sheet resistance for a 300 um wide stage: 80 mohm in
* the current path, 1.5 pF on the switch strap and 0.3 pF on each gate net. They go once the stage is
* drawn and extracted.
rwirevin vin vin_stage 0.040
rwirepgnd pgnd_stage pgnd 0.025
rwiresw sw_stage sw 0.015
cwiresw sw_stage pgnd 1.5p
cwirepgate0 pgate0 vin 0.3p
cwirepgate1 pgate1 vin 0.3p
cwirepgate2 pgate2 vin 0.3p
cwirepgate3 pgate3 vin 0.3p
cwirengate0 ngate0 pgnd 0.3p
cwirengate1 ngate1 pgnd 0.3p
cwirengate2 ngate2 pgnd 0.3p
cwirengate3 ngate3 pgnd 0.3p

.ends powerpath
