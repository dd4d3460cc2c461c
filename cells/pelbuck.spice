* pelbuck buck converter
.subckt pelbuck vin vdd vss pgnd sw vout vref clk bias_en drv_en ss_release
+ seg_en0 seg_en1 seg_en2 seg_en3 supply_ok

* sequencer output buffers
xbufbias bias_en bias_on vdd vss ctrlbuf
xbufdrive drv_en drive_on vdd vss ctrlbuf
xbufrelease ss_release release vdd vss ctrlbuf
xbufseg0 seg_en0 segment_on0 vdd vss ctrlbuf
xbufseg1 seg_en1 segment_on1 vdd vss ctrlbuf
xbufseg2 seg_en2 segment_on2 vdd vss ctrlbuf
xbufseg3 seg_en3 segment_on3 vdd vss ctrlbuf

* supplies and bias
xsupervisor vin pgnd vdd vss force_off supply_ok supervisor
xbias bias_on ibias_erramp ibias_pwmcomp ibias_ramp vdd vss bias

* error path
xsoftstart vref ss release vdd vss fb softstart
xcompnet vout fb vc vss compnet
xerramp ss fb vc release ibias_erramp vdd vss vout ramp_base erramp

* modulator
xramp vin vdd vss pulse bias_on ibias_ramp ramp ramp_base ramp
xpwmcomp ramp vc reset ibias_pwmcomp vdd vss pwmcomp
xpwmlogic clk reset drive_on pwm pulse vdd vss pwmlogic

* power path
xpowerpath pwm drive_on segment_on0 segment_on1 segment_on2 segment_on3 force_off sw vin pgnd
+ vdd vss powerpath

.ends pelbuck
